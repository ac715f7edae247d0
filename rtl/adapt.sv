// Sign-sign adaptation of the error slicer's two levels, which give tap 1 and the data level.
module adapt (
    input  logic               clk,
    input  logic               rst,
    input  logic               clear,
    input  logic               enable,
    input  logic [15:0]        dac_wait,
    input  logic [7:0]         signal_min,
    input  logic [15:0]        steps_min,
    input  logic [31:0]        data_word,
    input  logic [15:0]        err_word,
    output logic signed [9:0]  level_pp,
    output logic signed [9:0]  level_mp,
    output logic signed [9:0]  h1,
    output logic signed [9:0]  level,
    output logic signed [9:0]  error_term,     // level now on the error slicer
    output logic [15:0]        steps,
    output logic [3:0]         reversals_pp,
    output logic [3:0]         reversals_mp,
    output logic               finished,
    output logic               no_signal
);

    localparam logic signed [9:0] LEVEL_MAX = 10'sd511;
    localparam logic signed [9:0] LEVEL_MIN = -10'sd512;

    logic                running, averaging, settling, counting;
    logic                target_mp;            // 0 while L++ is adapted, 1 while L-+ is
    logic [16:0]         settle;
    logic                last_bit;
    logic [15:0]         match, match_error;
    logic [4:0]          remaining;            // decisions still to take in this step
    logic [4:0]          rank [16];            // matches ahead of each sample in its word
    logic [4:0]          match_count;
    logic [15:0]         taken_error;
    logic                closing;
    logic [4:0]          ones;
    logic signed [10:0]  level_difference, level_sum;
    logic                direction_pp, direction_mp;
    logic                moved_pp, moved_mp;
    logic [15:0]         history_pp, history_mp;
    logic [4:0]          history_count_pp, history_count_mp;
    logic [4:0]          dither_pp, dither_mp;     // steps since the first reversal
    logic [3:0]          average_index;
    logic signed [9:0]   walk_pp, walk_mp;
    logic signed [13:0]  sum_pp, sum_mp;

    logic [15:0]         taken;
    logic [4:0]          ones_total;
    logic                up;
    logic signed [9:0]   stepped;
    logic                at_limit;
    logic                long_enough, converged, signal_low;
    logic signed [13:0]  total_pp, total_mp;
    logic signed [9:0]   mean_pp, mean_mp;

    function automatic logic [4:0] count_ones(input logic [15:0] bits);
        logic [1:0] pairs [8];
        logic [2:0] quads [4];
        logic [3:0] octets [2];
        for (int i = 0; i < 8; i++) pairs[i] = 2'(bits[2*i]) + 2'(bits[2*i+1]);
        for (int i = 0; i < 4; i++) quads[i] = 3'(pairs[2*i]) + 3'(pairs[2*i+1]);
        for (int i = 0; i < 2; i++) octets[i] = 4'(quads[2*i]) + 4'(quads[2*i+1]);
        return 5'(octets[0]) + 5'(octets[1]);
    endfunction

    // Halves round to the nearer code, ties away from zero, so that a difference of 7 gives an h1 of 4 rather than 3.
    function automatic logic signed [9:0] half_rounded(input logic signed [10:0] value);
        logic [10:0] magnitude;
        magnitude = value[10] ? 11'(-value) : 11'(value);
        magnitude = (magnitude + 11'd1) >> 1;
        return value[10] ? -10'(magnitude) : 10'(magnitude);
    endfunction

    function automatic logic signed [9:0] rounded_mean(input logic signed [13:0] sum);
        logic signed [13:0] biased;
        biased = sum + 14'sd8;
        return 10'(biased >>> 4);
    endfunction

    // MATCHING DECISIONS
    // Even samples whose previous bit and own bit fit the level now adapted, registered with their error
    // decisions and their rank among the matches of the word
    logic [31:0] previous_bits;
    logic [15:0] matching;

    assign previous_bits = {data_word[30:0], last_bit};

    for (genvar j = 0; j < 16; j++) begin : sample
        assign matching[j] = data_word[2*j] && previous_bits[2*j] == !target_mp;
    end

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            last_bit    <= 1'b0;
            match       <= '0;
            match_error <= '0;
            match_count <= '0;
            for (int j = 0; j < 16; j++) rank[j] <= '0;
        end else begin
            last_bit    <= data_word[31];
            match       <= matching;
            match_error <= matching & err_word;
            match_count <= count_ones(matching);
            for (int j = 0; j < 16; j++) rank[j] <= count_ones(matching & ((16'd1 << j) - 16'd1));
        end

    // Matches are taken in time order until the step has its 16, so a word can close a step part way through.
    assign counting = running && !settling && !closing;

    for (genvar j = 0; j < 16; j++) begin : take
        assign taken[j] = counting && match[j] && rank[j] < remaining;
    end

    // The ones of each word are added one word later, and the step closes on the word after its last match.
    assign ones_total = ones + count_ones(taken_error);
    assign up = ones_total > 5'd8;
    assign stepped = target_mp ? level_mp : level_pp;
    assign at_limit = up ? stepped == LEVEL_MAX : stepped == LEVEL_MIN;

    // TERMS
    // Sum and difference follow the levels step by step to keep an adder out of the code path.
    assign h1 = half_rounded(level_difference);
    assign level = half_rounded(level_sum);
    assign error_term = target_mp ? level_mp : level_pp;

    // END CONDITIONS
    assign long_enough = steps >= steps_min;
    // The mean must not reach back into the climb, so 16 steps of dither are needed besides the 8 reversals.
    assign converged = long_enough && reversals_pp >= 4'd8 && reversals_mp >= 4'd8 && dither_pp == 5'd16
                       && dither_mp == 5'd16;
    assign signal_low = long_enough && level_pp < $signed({2'b00, signal_min});

    assign total_pp = sum_pp + 14'(walk_pp);
    assign total_mp = sum_mp + 14'(walk_mp);
    assign mean_pp = rounded_mean(total_pp);
    assign mean_mp = rounded_mean(total_mp);

    // STEPS
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            running          <= 1'b0;
            averaging        <= 1'b0;
            settling         <= 1'b0;
            finished         <= 1'b0;
            no_signal        <= 1'b0;
            target_mp        <= 1'b0;
            settle           <= '0;
            remaining        <= '0;
            taken_error      <= '0;
            closing          <= 1'b0;
            ones             <= '0;
            steps            <= '0;
            level_pp         <= '0;
            level_mp         <= '0;
            level_difference <= '0;
            level_sum        <= '0;
            direction_pp     <= 1'b0;
            direction_mp     <= 1'b0;
            moved_pp         <= 1'b0;
            moved_mp         <= 1'b0;
            reversals_pp     <= '0;
            reversals_mp     <= '0;
            history_pp       <= '0;
            history_mp       <= '0;
            history_count_pp <= '0;
            history_count_mp <= '0;
            dither_pp        <= '0;
            dither_mp        <= '0;
            average_index    <= '0;
            walk_pp          <= '0;
            walk_mp          <= '0;
            sum_pp           <= '0;
            sum_mp           <= '0;
        end else if (clear) begin
            running          <= 1'b0;
            averaging        <= 1'b0;
            settling         <= 1'b0;
            finished         <= 1'b0;
            no_signal        <= 1'b0;
            target_mp        <= 1'b0;
            taken_error      <= '0;
            closing          <= 1'b0;
            steps            <= '0;
            level_pp         <= '0;
            level_mp         <= '0;
            level_difference <= '0;
            level_sum        <= '0;
            moved_pp         <= 1'b0;
            moved_mp         <= 1'b0;
            reversals_pp     <= '0;
            reversals_mp     <= '0;
            history_pp       <= '0;
            history_mp       <= '0;
            history_count_pp <= '0;
            history_count_mp <= '0;
            dither_pp        <= '0;
            dither_mp        <= '0;
        end else if (!enable) begin
            running     <= 1'b0;
            averaging   <= 1'b0;
            target_mp   <= 1'b0;
            taken_error <= '0;
            closing     <= 1'b0;
        end else if (!running && !averaging && !finished && !no_signal) begin
            // Both levels start at SIGNAL_MIN, and the first step of L++ is a signal check: on a quiet line the
            // error slicer then sits well above the noise and every decision is 0, where a random walk from 0
            // could pass the check. Equal levels keep h1 at 0, since an h1 on a quiet line makes the data slicers
            // alternate and leaves no sample for L++.
            running          <= 1'b1;
            target_mp        <= 1'b0;
            level_pp         <= $signed({2'b00, signal_min});
            level_mp         <= $signed({2'b00, signal_min});
            level_sum        <= $signed({2'b00, signal_min, 1'b0});
            level_difference <= '0;
            settling    <= 1'b1;
            settle      <= 17'(dac_wait) + 17'd1;
            remaining   <= 5'd16;
            taken_error <= '0;
            closing     <= 1'b0;
            ones        <= '0;
        end else if (running && signal_low) begin
            running   <= 1'b0;
            no_signal <= 1'b1;
            target_mp <= 1'b0;
        end else if (running && converged) begin
            running       <= 1'b0;
            averaging     <= 1'b1;
            target_mp     <= 1'b0;
            average_index <= '0;
            walk_pp       <= level_pp;
            walk_mp       <= level_mp;
            sum_pp        <= '0;
            sum_mp        <= '0;
        end else if (running && closing && steps == '0 && !up) begin
            running   <= 1'b0;
            no_signal <= 1'b1;
            target_mp <= 1'b0;
        end else if (running && closing) begin
            settling    <= 1'b1;
            settle      <= 17'(dac_wait) + 17'd1;
            remaining   <= 5'd16;
            taken_error <= '0;
            closing     <= 1'b0;
            ones        <= '0;
            target_mp   <= !target_mp;
            if (steps != '1) steps <= steps + 16'd1;

            // Level, its sum and difference
            if (!at_limit) begin
                if (target_mp) level_mp <= up ? stepped + 10'sd1 : stepped - 10'sd1;
                else           level_pp <= up ? stepped + 10'sd1 : stepped - 10'sd1;
                level_sum <= up ? level_sum + 11'sd1 : level_sum - 11'sd1;
                if (up == target_mp) level_difference <= level_difference - 11'sd1;
                else                 level_difference <= level_difference + 11'sd1;
            end

            // Reversals and history
            if (target_mp) begin
                if (moved_mp && up != direction_mp && reversals_mp != 4'd15) reversals_mp <= reversals_mp + 4'd1;
                direction_mp <= up;
                moved_mp     <= 1'b1;
                history_mp   <= {history_mp[14:0], up};
                if (history_count_mp != 5'd16) history_count_mp <= history_count_mp + 5'd1;
                if (dither_mp != 5'd16 && (dither_mp != '0 || (moved_mp && up != direction_mp)))
                    dither_mp <= dither_mp + 5'd1;
            end else begin
                if (moved_pp && up != direction_pp && reversals_pp != 4'd15) reversals_pp <= reversals_pp + 4'd1;
                direction_pp <= up;
                moved_pp     <= 1'b1;
                history_pp   <= {history_pp[14:0], up};
                if (history_count_pp != 5'd16) history_count_pp <= history_count_pp + 5'd1;
                if (dither_pp != 5'd16 && (dither_pp != '0 || (moved_pp && up != direction_pp)))
                    dither_pp <= dither_pp + 5'd1;
            end
        end else if (running) begin
            // The match register lags data_word by one word, so settling lasts one word more than DAC_WAIT.
            if (settling) begin
                if (settle == '0) settling <= 1'b0;
                else              settle <= settle - 17'd1;
            end
            if (counting && match_count < remaining) remaining <= remaining - match_count;
            taken_error <= taken & match_error;
            closing     <= counting && match_count >= remaining;
            ones        <= ones_total;
        end else if (averaging) begin
            // Mean of the last 16 values, walked back from the newest one step at a time
            sum_pp        <= total_pp;
            sum_mp        <= total_mp;
            average_index <= average_index + 4'd1;
            if (history_count_pp != '0) begin
                walk_pp          <= history_pp[0] ? walk_pp - 10'sd1 : walk_pp + 10'sd1;
                history_pp       <= history_pp >> 1;
                history_count_pp <= history_count_pp - 5'd1;
            end
            if (history_count_mp != '0) begin
                walk_mp          <= history_mp[0] ? walk_mp - 10'sd1 : walk_mp + 10'sd1;
                history_mp       <= history_mp >> 1;
                history_count_mp <= history_count_mp - 5'd1;
            end
            if (average_index == 4'd15) begin
                averaging        <= 1'b0;
                finished         <= 1'b1;
                level_pp         <= mean_pp;
                level_mp         <= mean_mp;
                level_sum        <= 11'(mean_pp) + 11'(mean_mp);
                level_difference <= 11'(mean_pp) - 11'(mean_mp);
            end
        end

endmodule
