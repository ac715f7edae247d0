// Sign-sign adaptation of the error slicer's two levels, which give tap 1 and the data level, and of tap 2.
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
    input  logic signed [6:0]  tap2,           // tap-2 code on the pins
    output logic signed [9:0]  level_pp,
    output logic signed [9:0]  level_mp,
    output logic signed [9:0]  h1,
    output logic signed [9:0]  level,
    output logic signed [9:0]  error_term,     // level now on the error slicer
    output logic               tap2_load,      // the tap-2 code takes tap2_next
    output logic signed [6:0]  tap2_next,
    output logic               tap2_clip,      // tap 2 at its end, its votes still outward
    output logic [7:0]         steps,
    output logic [3:0]         reversals_pp,
    output logic [3:0]         reversals_mp,
    output logic [3:0]         reversals_t2,
    output logic               finished,
    output logic               no_signal
);

    localparam logic signed [9:0] LEVEL_MAX = 10'sd511;
    localparam logic signed [9:0] LEVEL_MIN = -10'sd512;
    localparam logic signed [6:0] TAP2_MAX = 7'sd63;
    localparam logic signed [8:0] CLIP_BALANCE = 9'sd64;
    localparam logic [5:0] STEP_VOTES = 6'd32;
    localparam logic [4:0] WINDOW = 5'd16;

    logic               running, settling;
    logic               target_mp;            // 0 while L++ is adapted, 1 while L-+ is
    logic [5:0]         settle;
    logic [1:0]         last_bits;            // bits 31 and 30 of the word before
    logic [4:0]         word_votes, word_ones;
    logic [5:0]         votes, ones;
    logic [5:0]         votes_total, ones_total;
    logic               closing, up;
    logic               direction_pp, direction_mp, direction_t2;
    logic               moved_pp, moved_mp, moved_t2;
    logic [4:0]         window;               // pairs of steps summed since the window opened
    logic signed [13:0] sum_pp, sum_mp;
    logic signed [10:0] sum_t2;
    logic signed [9:0]  stepped, next_level;
    logic               at_limit, reversal;
    logic signed [8:0]  balance;              // tap-2 votes for less votes against, over a pair of steps or more
    logic               up_t2, tie_t2, at_limit_t2, outward_t2, holding_t2, moving_t2, reversal_t2;
    logic signed [6:0]  stepped_t2, next_t2;
    logic               tap2_running, pair_end, finishing;
    logic               opened, settled, long_enough, converged, signal_low;
    logic signed [9:0]  mean_pp, mean_mp;
    logic signed [6:0]  mean_t2;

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
        logic signed [11:0] adjusted;
        adjusted = 12'(value) + {11'd0, !value[10]};
        return 10'(adjusted >>> 1);
    endfunction

    function automatic logic signed [9:0] rounded_mean(input logic signed [13:0] sum);
        return 10'((sum + 14'sd8) >>> 4);
    endfunction

    // Half of two window means added or subtracted, taken from the window sums with their four fractional bits and
    // rounded once, ties away from zero. Halving the two rounded means rounds twice and can be a code out.
    function automatic logic signed [9:0] rounded_half(input logic signed [14:0] sums);
        logic signed [15:0] adjusted;
        adjusted = 16'(sums) + (sums[14] ? 16'sd15 : 16'sd16);
        return 10'(adjusted >>> 5);
    endfunction

    function automatic logic signed [6:0] rounded_tap2(input logic signed [10:0] sum);
        logic signed [11:0] adjusted;
        adjusted = 12'(sum) + (sum[10] ? 12'sd7 : 12'sd8);
        return 7'(adjusted >>> 4);
    endfunction

    // VOTES OF A WORD
    // Even samples whose previous bit and own bit fit the level now adapted, counted with their error decisions.
    // The next bit must repeat the sample's own, so the pre-cursor adds to the level instead of splitting the samples
    // into two humps, between which sign-sign votes balance anywhere.
    logic [31:0] previous_bits;
    logic [15:0] matching, agreeing;

    assign previous_bits = {data_word[30:0], last_bits[1]};

    for (genvar j = 0; j < 16; j++) begin : sample
        assign matching[j] = data_word[2*j] && data_word[2*j+1] && previous_bits[2*j] == !target_mp;
        if (j == 0) begin : first
            assign agreeing[j] = matching[j] && err_word[j] == last_bits[0];
        end else begin : later
            assign agreeing[j] = matching[j] && err_word[j] == data_word[2*j-2];
        end
    end

    always_ff @(posedge clk) begin
        last_bits  <= data_word[31:30];
        word_votes <= count_ones(matching);
        word_ones  <= count_ones(matching & err_word);
    end

    // Tap 2 votes on e[n] d[n-2] over the same samples. Its votes are added as each word arrives, with no pipeline
    // register, so they come from the words one later than the level's.
    function automatic logic signed [6:0] word_balance(input logic [15:0] samples, input logic [15:0] agree);
        return $signed({1'b0, count_ones(agree), 1'b0}) - $signed({2'b00, count_ones(samples)});
    endfunction

    // A step takes the votes of whole words until it has 32, and moves the level up when most of them are 1. With
    // 16, tap 2's final code on the 24 dB line spread from 10 to 13 over seeds against an optimum of 12.
    assign votes_total = votes + 6'(word_votes);
    assign ones_total = ones + 6'(word_ones);
    assign up = {ones, 1'b0} > 7'(votes);
    assign stepped = target_mp ? level_mp : level_pp;
    assign at_limit = up ? stepped == LEVEL_MAX : stepped == LEVEL_MIN;
    assign next_level = at_limit ? stepped : up ? stepped + 10'sd1 : stepped - 10'sd1;
    assign reversal = (target_mp ? moved_mp && up != direction_mp : moved_pp && up != direction_pp);

    // TERMS
    // While the levels step, h1 and the level are half their difference and sum. Once adaptation has finished they
    // come from the two window sums.
    assign h1 = finished ? rounded_half(15'(sum_pp) - 15'(sum_mp)) : half_rounded(11'(level_pp) - 11'(level_mp));
    assign level = finished ? rounded_half(15'(sum_pp) + 15'(sum_mp)) : half_rounded(11'(level_pp) + 11'(level_mp));
    assign error_term = target_mp ? level_mp : level_pp;

    // TAP 2
    // Tap 2 steps once a pair, at the end of each step of L-+, on the votes of both steps. It holds on a tie rather
    // than step down as a level does, because ties are frequent once h2 is cancelled. It waits until both levels have
    // reversed: while a level climbs, every error decision is 1, the votes follow d[n-2] alone, and the reversals
    // they cause would count towards the end of adaptation.
    assign tap2_running = reversals_pp != '0 && reversals_mp != '0;
    assign up_t2 = balance > 9'sd0;
    assign tie_t2 = balance == 9'sd0;
    assign at_limit_t2 = !tie_t2 && (up_t2 ? tap2 >= TAP2_MAX : tap2 <= -TAP2_MAX);
    assign moving_t2 = tap2_running && !tie_t2;
    assign stepped_t2 = up_t2 ? tap2 + 7'sd1 : tap2 - 7'sd1;
    assign next_t2 = tie_t2 || at_limit_t2 ? tap2 : stepped_t2;
    assign reversal_t2 = moved_t2 && up_t2 != direction_t2;

    // CLIP OF TAP 2
    // At the end of its range tap 2 keeps its balance from pair to pair while the balance points outward, and
    // clips once it reaches CLIP_BALANCE votes. One outward pair at the end does not clip, because the dither
    // reaches code 63 when the optimum is 62. A balance that turns inward steps tap 2 back as usual, and a tie clears
    // it. A pair adds fewer than 96 votes to less than 64 carried, so the balance stays within its 9 bits.
    assign outward_t2 = up_t2 ? balance >= CLIP_BALANCE : balance <= -CLIP_BALANCE;
    assign holding_t2 = tap2_running && at_limit_t2 && !outward_t2;

    // END CONDITIONS
    // One window of 16 pairs of steps sums the values of L++, L-+ and tap 2. It opens once each of them has
    // reversed, so that the climbs stay out of it, and opens again while any of them has reversed fewer than 8
    // times.
    assign long_enough = steps >= steps_min;
    assign opened = reversals_pp != '0 && reversals_mp != '0 && reversals_t2 != '0;
    assign settled = reversals_pp >= 4'd8 && reversals_mp >= 4'd8 && reversals_t2 >= 4'd8;
    assign converged = long_enough && settled && window == WINDOW;
    assign signal_low = long_enough && level_pp < $signed({2'b00, signal_min});
    assign mean_pp = rounded_mean(sum_pp);
    assign mean_mp = rounded_mean(sum_mp);
    assign mean_t2 = rounded_tap2(sum_t2);

    assign finishing = running && !signal_low && converged;
    assign pair_end = running && !signal_low && !converged && closing && target_mp;
    assign tap2_clip = pair_end && tap2_running && at_limit_t2 && outward_t2;

    // Once adaptation has finished, the pins take the window's mean on every word, so that releasing an override
    // restores the trained code as it restores the thresholds.
    assign tap2_load = finishing || finished || (pair_end && moving_t2 && !at_limit_t2);
    assign tap2_next = finishing || finished ? mean_t2 : next_t2;

    // STEPS
    always_ff @(posedge clk)
        if (rst || clear) begin
            running      <= 1'b0;
            settling     <= 1'b0;
            finished     <= 1'b0;
            no_signal    <= 1'b0;
            target_mp    <= 1'b0;
            settle       <= '0;
            votes        <= '0;
            ones         <= '0;
            balance      <= '0;
            closing      <= 1'b0;
            steps        <= '0;
            level_pp     <= '0;
            level_mp     <= '0;
            direction_pp <= 1'b0;
            direction_mp <= 1'b0;
            direction_t2 <= 1'b0;
            moved_pp     <= 1'b0;
            moved_mp     <= 1'b0;
            moved_t2     <= 1'b0;
            reversals_pp <= '0;
            reversals_mp <= '0;
            reversals_t2 <= '0;
            window       <= '0;
            sum_pp       <= '0;
            sum_mp       <= '0;
            sum_t2       <= '0;
        end else if (!enable) begin
            running   <= 1'b0;
            target_mp <= 1'b0;
            closing   <= 1'b0;
        end else if (!running && !finished && !no_signal) begin
            // Both levels start at SIGNAL_MIN, and the first step of L++ is a signal check: on a quiet line the
            // error slicer then sits well above the noise and every decision is 0, where a random walk from 0
            // could pass the check. Equal levels keep h1 at 0, since an h1 on a quiet line makes the data slicers
            // alternate and leaves no sample for L++.
            running   <= 1'b1;
            target_mp <= 1'b0;
            level_pp  <= $signed({2'b00, signal_min});
            level_mp  <= $signed({2'b00, signal_min});
            settling  <= 1'b1;
            settle    <= 6'(dac_wait) + 6'(LATENCY);
            votes     <= '0;
            ones      <= '0;
            balance   <= '0;
            closing   <= 1'b0;
        end else if (running && signal_low) begin
            running   <= 1'b0;
            no_signal <= 1'b1;
            target_mp <= 1'b0;
        end else if (running && converged) begin
            running   <= 1'b0;
            finished  <= 1'b1;
            target_mp <= 1'b0;
            level_pp  <= mean_pp;
            level_mp  <= mean_mp;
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

            if (!at_limit) begin
                if (target_mp) level_mp <= next_level;
                else           level_pp <= next_level;
            end

            // Reversals
            if (target_mp) begin
                if (reversal && reversals_mp != 4'd15) reversals_mp <= reversals_mp + 4'd1;
                direction_mp <= up;
                moved_mp     <= 1'b1;
            end else begin
                if (reversal && reversals_pp != 4'd15) reversals_pp <= reversals_pp + 4'd1;
                direction_pp <= up;
                moved_pp     <= 1'b1;
            end

            // Tap 2 and the window, once a pair
            if (target_mp) begin
                if (!holding_t2) balance <= '0;
                if (moving_t2) begin
                    if (reversal_t2 && reversals_t2 != 4'd15) reversals_t2 <= reversals_t2 + 4'd1;
                    direction_t2 <= up_t2;
                    moved_t2     <= 1'b1;
                end
                if (window == '0 ? opened : window == WINDOW && !settled) begin
                    window <= 5'd1;
                    sum_pp <= 14'(level_pp);
                    sum_mp <= 14'(next_level);
                    sum_t2 <= 11'(next_t2);
                end else if (window != '0 && window != WINDOW) begin
                    window <= window + 5'd1;
                    sum_pp <= sum_pp + 14'(level_pp);
                    sum_mp <= sum_mp + 14'(next_level);
                    sum_t2 <= sum_t2 + 11'(next_t2);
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
                balance <= balance + 9'(word_balance(matching, agreeing));
                closing <= votes_total >= STEP_VOTES;
            end
        end

endmodule
