// Slicer offset calibration by bisection of each threshold code on 64-vote majorities.
module offset_cal (
    input  logic        clk,
    input  logic        rst,
    input  logic        clear,
    input  logic        enable,
    input  logic [15:0] dac_wait,
    input  logic [31:0] data_word,
    input  logic [15:0] err_word,
    output logic [7:0]  code_ep,
    output logic [7:0]  code_em,
    output logic [7:0]  code_op,
    output logic [7:0]  code_om,
    output logic [7:0]  code_err,
    output logic        minus_pass,     // the -h1 slicers are being calibrated
    output logic        finished,
    output logic [4:0]  fail,           // ep, em, op, om, err
    output logic [7:0]  trim_ep,
    output logic [7:0]  trim_em,
    output logic [7:0]  trim_op,
    output logic [7:0]  trim_om,
    output logic [7:0]  trim_err
);

    localparam int LAST_BISECTION = 7;
    localparam int CHECK_ABOVE = 8;
    localparam int CHECK_BELOW = 9;

    logic        running;
    logic [3:0]  step;
    logic [7:0]  trial_bit;
    logic [16:0] settle;
    logic [1:0]  vote_words;
    logic [7:0]  even_code, odd_code, error_code;
    logic [6:0]  even_ones, odd_ones, error_ones;
    logic        even_fail, odd_fail, error_fail;
    logic [6:0]  even_total, odd_total, error_total;
    logic [7:0]  even_next, odd_next, error_next;
    logic [7:0]  even_out, odd_out, error_out;

    function automatic logic [4:0] count_ones(input logic [15:0] bits);
        logic [1:0] pairs [8];
        logic [2:0] quads [4];
        logic [3:0] octets [2];
        for (int i = 0; i < 8; i++) pairs[i] = 2'(bits[2*i]) + 2'(bits[2*i+1]);
        for (int i = 0; i < 4; i++) quads[i] = 3'(pairs[2*i]) + 3'(pairs[2*i+1]);
        for (int i = 0; i < 2; i++) octets[i] = 4'(quads[2*i]) + 4'(quads[2*i+1]);
        return 5'(octets[0]) + 5'(octets[1]);
    endfunction

    function automatic logic [15:0] even_bits(input logic [31:0] word);
        for (int j = 0; j < 16; j++) even_bits[j] = word[2*j];
    endfunction

    function automatic logic [15:0] odd_bits(input logic [31:0] word);
        for (int j = 0; j < 16; j++) odd_bits[j] = word[2*j+1];
    endfunction

    // More than 32 ones puts the threshold below the input, so the trial bit is kept and the next one tried
    function automatic logic [7:0] bisect(input logic [7:0] code, input logic [7:0] bit_mask, input logic [6:0] ones);
        logic [7:0] kept;
        kept = (ones > 7'd32) ? code : (code & ~bit_mask);
        return kept | (bit_mask >> 1);
    endfunction

    // Final code moved by 4 for the two checks
    function automatic logic [7:0] step_code(input logic [7:0] code, input logic [3:0] index);
        if (index == 4'(CHECK_ABOVE)) return (code > 8'd251) ? 8'd255 : code + 8'd4;
        if (index == 4'(CHECK_BELOW)) return (code < 8'd4) ? 8'd0 : code - 8'd4;
        return code;
    endfunction

    // Final code at either end, or check votes not below 10 % (6 of 64) and not above 90 % (58 of 64)
    function automatic logic check_fail(input logic [7:0] code, input logic [3:0] index, input logic [6:0] ones);
        if (index == 4'(LAST_BISECTION)) return code == 8'd0 || code == 8'd255;
        if (index == 4'(CHECK_ABOVE)) return ones > 7'd6;
        if (index == 4'(CHECK_BELOW)) return ones < 7'd58;
        return 1'b0;
    endfunction

    // VOTES
    assign even_total  = even_ones + 7'(count_ones(even_bits(data_word)));
    assign odd_total   = odd_ones + 7'(count_ones(odd_bits(data_word)));
    assign error_total = error_ones + 7'(count_ones(err_word));

    assign even_next  = bisect(even_code, trial_bit, even_total);
    assign odd_next   = bisect(odd_code, trial_bit, odd_total);
    assign error_next = bisect(error_code, trial_bit, error_total);

    // Codes of the present step
    assign even_out  = step_code(even_code, step);
    assign odd_out   = step_code(odd_code, step);
    assign error_out = step_code(error_code, step);

    // STEPS
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            running    <= 1'b0;
            finished   <= 1'b0;
            minus_pass <= 1'b0;
            step       <= '0;
            trial_bit  <= '0;
            settle     <= '0;
            vote_words <= '0;
            even_code  <= 8'd128;
            odd_code   <= 8'd128;
            error_code <= 8'd128;
            even_ones  <= '0;
            odd_ones   <= '0;
            error_ones <= '0;
            even_fail  <= 1'b0;
            odd_fail   <= 1'b0;
            error_fail <= 1'b0;
            fail       <= '0;
            trim_ep    <= '0;
            trim_em    <= '0;
            trim_op    <= '0;
            trim_om    <= '0;
            trim_err   <= '0;
        end else if (clear || !enable) begin
            running    <= 1'b0;
            finished   <= 1'b0;
            minus_pass <= 1'b0;
            step       <= '0;
            settle     <= '0;
            vote_words <= '0;
            if (clear) begin
                fail     <= '0;
                trim_ep  <= '0;
                trim_em  <= '0;
                trim_op  <= '0;
                trim_om  <= '0;
                trim_err <= '0;
            end
        end else if (!running && !finished) begin
            running    <= 1'b1;
            minus_pass <= 1'b0;
            step       <= '0;
            trial_bit  <= 8'h80;
            settle     <= 17'(dac_wait) + 17'd1;
            vote_words <= '0;
            even_code  <= 8'd128;
            odd_code   <= 8'd128;
            error_code <= 8'd128;
            even_ones  <= '0;
            odd_ones   <= '0;
            error_ones <= '0;
            even_fail  <= 1'b0;
            odd_fail   <= 1'b0;
            error_fail <= 1'b0;
            fail       <= '0;
        end else if (running) begin
            if (settle != '0) begin
                settle <= settle - 17'd1;
            end else if (vote_words != 2'd3) begin
                vote_words <= vote_words + 2'd1;
                even_ones  <= even_total;
                odd_ones   <= odd_total;
                error_ones <= error_total;
            end else begin
                settle     <= 17'(dac_wait) + 17'd1;
                vote_words <= '0;
                even_ones  <= '0;
                odd_ones   <= '0;
                error_ones <= '0;
                step       <= step + 4'd1;

                // Bisection
                if (step <= 4'(LAST_BISECTION)) begin
                    even_code  <= even_next;
                    odd_code   <= odd_next;
                    error_code <= error_next;
                    trial_bit  <= trial_bit >> 1;
                end

                // Checks
                even_fail  <= even_fail | check_fail(even_next, step, even_total);
                odd_fail   <= odd_fail | check_fail(odd_next, step, odd_total);
                error_fail <= error_fail | check_fail(error_next, step, error_total);

                // End of a pass
                if (step == 4'(CHECK_BELOW)) begin
                    step       <= '0;
                    trial_bit  <= 8'h80;
                    even_code  <= 8'd128;
                    odd_code   <= 8'd128;
                    even_fail  <= 1'b0;
                    odd_fail   <= 1'b0;
                    minus_pass <= 1'b1;
                    if (!minus_pass) begin
                        trim_ep  <= even_code ^ 8'h80;
                        trim_op  <= odd_code ^ 8'h80;
                        trim_err <= error_code ^ 8'h80;
                        fail[4]  <= even_fail | check_fail(even_code, step, even_total);
                        fail[2]  <= odd_fail | check_fail(odd_code, step, odd_total);
                        fail[0]  <= error_fail | check_fail(error_code, step, error_total);
                    end else begin
                        trim_em  <= even_code ^ 8'h80;
                        trim_om  <= odd_code ^ 8'h80;
                        fail[3]  <= even_fail | check_fail(even_code, step, even_total);
                        fail[1]  <= odd_fail | check_fail(odd_code, step, odd_total);
                        running  <= 1'b0;
                        finished <= 1'b1;
                    end
                end
            end
        end

    // CODES
    always_comb begin
        code_ep  = trim_ep ^ 8'h80;
        code_em  = trim_em ^ 8'h80;
        code_op  = trim_op ^ 8'h80;
        code_om  = trim_om ^ 8'h80;
        code_err = trim_err ^ 8'h80;
        if (running && !minus_pass) begin
            code_ep  = even_out;
            code_op  = odd_out;
            code_err = error_out;
        end else if (running) begin
            code_em = even_out;
            code_om = odd_out;
        end
    end

endmodule
