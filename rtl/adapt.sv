// Sign-sign adaptation of the error slicer's two levels, which give tap 1 and the data level.
module adapt #(
    parameter int LATENCY = 5              // words from a level register to the vote counts
) (
    input  logic               clk,
    input  logic               rst,
    input  logic               clear,
    input  logic               enable,
    input  logic [4:0]         dac_wait,
    input  logic [7:0]         signal_min,
    input  logic [7:0]         steps_min,
    input  logic [31:0]        data_word,
    input  logic [15:0]        err_word,
    output logic signed [9:0]  level_pp,
    output logic signed [9:0]  level_mp,
    output logic signed [9:0]  h1,
    output logic signed [9:0]  level,
    output logic signed [9:0]  error_term,     // level now on the error slicer
    output logic [7:0]         steps,
    output logic [3:0]         reversals_pp,
    output logic [3:0]         reversals_mp,
    output logic               finished,
    output logic               no_signal
);

    localparam logic signed [9:0] LEVEL_MAX = 10'sd511;
    localparam logic signed [9:0] LEVEL_MIN = -10'sd512;
    localparam logic [5:0] STEP_VOTES = 6'd16;
    localparam logic [4:0] WINDOW = 5'd16;

    logic               running, settling;
    logic               target_mp;            // 0 while L++ is adapted, 1 while L-+ is
    logic [5:0]         settle;
    logic               last_bit;
    logic [4:0]         word_votes, word_ones;
    logic [5:0]         votes, ones;
    logic [5:0]         votes_total, ones_total;
    logic               closing, up;
    logic signed [10:0] level_difference, level_sum;
    logic               direction_pp, direction_mp;
    logic               moved_pp, moved_mp;
    logic [4:0]         window_pp, window_mp;      // values summed since the window opened
    logic signed [13:0] sum_pp, sum_mp;
    logic signed [9:0]  stepped, next_level;
    logic               at_limit, reversal;
    logic               long_enough, converged, signal_low;
    logic signed [9:0]  mean_pp, mean_mp;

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
        return 10'((sum + 14'sd8) >>> 4);
    endfunction

    // Twice the rounded half of two window means added or subtracted, ties away from zero. It works on the window
    // sums, which keep four fractional bits, because halving the two rounded means rounds twice and can be a code out.
    function automatic logic signed [10:0] twice_rounded_half(input logic signed [14:0] sums);
        logic [14:0] magnitude;
        logic [9:0]  rounded;
        magnitude = sums[14] ? 15'(-sums) : 15'(sums);
        rounded = 10'((magnitude + 15'd16) >> 5);
        return sums[14] ? -{rounded, 1'b0} : {rounded, 1'b0};
    endfunction

    // VOTES OF A WORD
    // Even samples whose previous bit and own bit fit the level now adapted, counted with their error decisions
    logic [31:0] previous_bits;
    logic [15:0] matching;

    assign previous_bits = {data_word[30:0], last_bit};

    for (genvar j = 0; j < 16; j++) begin : sample
        assign matching[j] = data_word[2*j] && previous_bits[2*j] == !target_mp;
    end

    always_ff @(posedge clk) begin
        last_bit   <= data_word[31];
        word_votes <= count_ones(matching);
        word_ones  <= count_ones(matching & err_word);
    end

    // A step takes the votes of whole words until it has 16, and moves the level up when most of them are 1.
    assign votes_total = votes + 6'(word_votes);
    assign ones_total = ones + 6'(word_ones);
    assign up = {ones, 1'b0} > 7'(votes);
    assign stepped = target_mp ? level_mp : level_pp;
    assign at_limit = up ? stepped == LEVEL_MAX : stepped == LEVEL_MIN;
    assign next_level = at_limit ? stepped : up ? stepped + 10'sd1 : stepped - 10'sd1;
    assign reversal = (target_mp ? moved_mp && up != direction_mp : moved_pp && up != direction_pp);

    // TERMS
    // Sum and difference follow the levels step by step to keep an adder out of the code path.
    assign h1 = half_rounded(level_difference);
    assign level = half_rounded(level_sum);
    assign error_term = target_mp ? level_mp : level_pp;

    // END CONDITIONS
    // Each level's mean is taken over a window of 16 of its values, opened at its first reversal so that the climb
    // stays out of it, and opened again while the level has reversed fewer than 8 times.
    assign long_enough = steps >= steps_min;
    assign converged = long_enough && reversals_pp >= 4'd8 && reversals_mp >= 4'd8 && window_pp == WINDOW
                       && window_mp == WINDOW;
    assign signal_low = long_enough && level_pp < $signed({2'b00, signal_min});
    assign mean_pp = rounded_mean(sum_pp);
    assign mean_mp = rounded_mean(sum_mp);

    // STEPS
    always_ff @(posedge clk)
        if (rst || clear) begin
            running          <= 1'b0;
            settling         <= 1'b0;
            finished         <= 1'b0;
            no_signal        <= 1'b0;
            target_mp        <= 1'b0;
            settle           <= '0;
            votes            <= '0;
            ones             <= '0;
            closing          <= 1'b0;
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
            window_pp        <= '0;
            window_mp        <= '0;
            sum_pp           <= '0;
            sum_mp           <= '0;
        end else if (!enable) begin
            running   <= 1'b0;
            target_mp <= 1'b0;
            closing   <= 1'b0;
        end else if (!running && !finished && !no_signal) begin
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
            settling         <= 1'b1;
            settle           <= 6'(dac_wait) + 6'(LATENCY);
            votes            <= '0;
            ones             <= '0;
            closing          <= 1'b0;
        end else if (running && signal_low) begin
            running   <= 1'b0;
            no_signal <= 1'b1;
            target_mp <= 1'b0;
        end else if (running && converged) begin
            running          <= 1'b0;
            finished         <= 1'b1;
            target_mp        <= 1'b0;
            level_pp         <= mean_pp;
            level_mp         <= mean_mp;
            // The sum and difference end as twice the final terms, which half_rounded then passes unchanged.
            level_sum        <= twice_rounded_half(15'(sum_pp) + 15'(sum_mp));
            level_difference <= twice_rounded_half(15'(sum_pp) - 15'(sum_mp));
        end else if (running && closing && steps == '0 && !up) begin
            running   <= 1'b0;
            no_signal <= 1'b1;
            target_mp <= 1'b0;
        end else if (running && closing) begin
            settling  <= 1'b1;
            settle    <= 6'(dac_wait) + 6'(LATENCY);
            votes     <= '0;
            ones      <= '0;
            closing   <= 1'b0;
            target_mp <= !target_mp;
            if (steps != '1) steps <= steps + 8'd1;

            // Level, its sum and difference
            if (!at_limit) begin
                if (target_mp) level_mp <= next_level;
                else           level_pp <= next_level;
                level_sum <= up ? level_sum + 11'sd1 : level_sum - 11'sd1;
                if (up == target_mp) level_difference <= level_difference - 11'sd1;
                else                 level_difference <= level_difference + 11'sd1;
            end

            // Reversals and the window of the mean
            if (target_mp) begin
                if (reversal && reversals_mp != 4'd15) reversals_mp <= reversals_mp + 4'd1;
                direction_mp <= up;
                moved_mp     <= 1'b1;
                if (window_mp == '0 ? reversal : window_mp == WINDOW && reversals_mp < 4'd8) begin
                    window_mp <= 5'd1;
                    sum_mp    <= 14'(next_level);
                end else if (window_mp != '0 && window_mp != WINDOW) begin
                    window_mp <= window_mp + 5'd1;
                    sum_mp    <= sum_mp + 14'(next_level);
                end
            end else begin
                if (reversal && reversals_pp != 4'd15) reversals_pp <= reversals_pp + 4'd1;
                direction_pp <= up;
                moved_pp     <= 1'b1;
                if (window_pp == '0 ? reversal : window_pp == WINDOW && reversals_pp < 4'd8) begin
                    window_pp <= 5'd1;
                    sum_pp    <= 14'(next_level);
                end else if (window_pp != '0 && window_pp != WINDOW) begin
                    window_pp <= window_pp + 5'd1;
                    sum_pp    <= sum_pp + 14'(next_level);
                end
            end
        end else if (running) begin
            // Votes count from the first word whose samples all saw the new level.
            if (settling) begin
                if (settle == '0) settling <= 1'b0;
                else              settle <= settle - 6'd1;
            end else if (!closing) begin
                votes   <= votes_total;
                ones    <= ones_total;
                closing <= votes_total >= STEP_VOTES;
            end
        end

endmodule
