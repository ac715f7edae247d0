// Slicer offset calibration by bisection of each threshold code on 64-vote majorities.
module offset_cal #(
    parameter int LATENCY = 4              // words from a code register to data_word: pins, lane and deserialiser
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        clear,
    input  logic        enable,
    input  logic [4:0]  dac_wait,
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
    output logic [7:0]  trim_err,
    output logic        mirror          // error slicer's trim above mid-scale, set at the end of calibration
);

    localparam logic [3:0] LAST_BISECTION = 4'd7;
    localparam logic [3:0] CHECK_ABOVE = 4'd8;
    localparam logic [3:0] CHECK_BELOW = 4'd9;
    localparam logic [7:0] CENTRE = 8'd128;

    logic        running;
    logic [3:0]  step;
    logic [7:0]  trial_bit;
    logic [5:0]  settle;
    logic [1:0]  vote_words;
    logic [7:0]  found_ep, found_em, found_op, found_om, found_err;   // codes found so far
    logic [7:0]  even_code, odd_code;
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
        if (index == CHECK_ABOVE) return (code > 8'd251) ? 8'd255 : code + 8'd4;
        if (index == CHECK_BELOW) return (code < 8'd4) ? 8'd0 : code - 8'd4;
        return code;
    endfunction

    // Final code at either end, or check votes not below 10 % (6 of 64) and not above 90 % (58 of 64)
    function automatic logic check_fail(input logic [7:0] code, input logic [3:0] index, input logic [6:0] ones);
        if (index == LAST_BISECTION) return code == 8'd0 || code == 8'd255;
        if (index == CHECK_ABOVE) return ones > 7'd6;
        if (index == CHECK_BELOW) return ones < 7'd58;
        return 1'b0;
    endfunction

    // VOTES
    // The first pass takes ep, op and the error slicer, the second em and om.
    assign trial_bit = 8'h80 >> step[2:0];
    assign even_code = minus_pass ? found_em : found_ep;
    assign odd_code = minus_pass ? found_om : found_op;

    assign even_total  = even_ones + 7'(count_ones(even_bits(data_word)));
    assign odd_total   = odd_ones + 7'(count_ones(odd_bits(data_word)));
    assign error_total = error_ones + 7'(count_ones(err_word));

    assign even_next  = bisect(even_code, trial_bit, even_total);
    assign odd_next   = bisect(odd_code, trial_bit, odd_total);
    assign error_next = bisect(found_err, trial_bit, error_total);

    assign even_out  = step_code(even_code, step);
    assign odd_out   = step_code(odd_code, step);
    assign error_out = step_code(found_err, step);

    // STEPS
    always_ff @(posedge clk)
        if (rst || clear) begin
            running    <= 1'b0;
            finished   <= 1'b0;
            minus_pass <= 1'b0;
            step       <= '0;
            settle     <= '0;
            vote_words <= '0;
            even_ones  <= '0;
            odd_ones   <= '0;
            error_ones <= '0;
            even_fail  <= 1'b0;
            odd_fail   <= 1'b0;
            error_fail <= 1'b0;
            fail       <= '0;
            mirror     <= 1'b0;
            found_ep   <= CENTRE;
            found_em   <= CENTRE;
            found_op   <= CENTRE;
            found_om   <= CENTRE;
            found_err  <= CENTRE;
        end else if (!enable) begin
            running    <= 1'b0;
            finished   <= 1'b0;
            minus_pass <= 1'b0;
        end else if (!running && !finished) begin
            running    <= 1'b1;
            minus_pass <= 1'b0;
            step       <= '0;
            settle     <= 6'(dac_wait) + 6'(LATENCY);
            vote_words <= '0;
            even_ones  <= '0;
            odd_ones   <= '0;
            error_ones <= '0;
            even_fail  <= 1'b0;
            odd_fail   <= 1'b0;
            error_fail <= 1'b0;
            fail       <= '0;
            mirror     <= 1'b0;
            found_ep   <= CENTRE;
            found_em   <= CENTRE;
            found_op   <= CENTRE;
            found_om   <= CENTRE;
            found_err  <= CENTRE;
        end else if (running) begin
            if (settle != '0) begin
                settle <= settle - 6'd1;
            end else if (vote_words != 2'd3) begin
                vote_words <= vote_words + 2'd1;
                even_ones  <= even_total;
                odd_ones   <= odd_total;
                error_ones <= error_total;
            end else begin
                settle     <= 6'(dac_wait) + 6'(LATENCY);
                vote_words <= '0;
                even_ones  <= '0;
                odd_ones   <= '0;
                error_ones <= '0;
                step       <= step + 4'd1;

                // Bisection
                if (step <= LAST_BISECTION) begin
                    if (minus_pass) begin
                        found_em <= even_next;
                        found_om <= odd_next;
                    end else begin
                        found_ep  <= even_next;
                        found_op  <= odd_next;
                        found_err <= error_next;
                    end
                end

                // Checks
                even_fail  <= even_fail | check_fail(even_next, step, even_total);
                odd_fail   <= odd_fail | check_fail(odd_next, step, odd_total);
                error_fail <= error_fail | check_fail(error_next, step, error_total);

                // End of a pass
                if (step == CHECK_BELOW) begin
                    step       <= '0;
                    even_fail  <= 1'b0;
                    odd_fail   <= 1'b0;
                    minus_pass <= 1'b1;
                    if (!minus_pass) begin
                        fail[4] <= even_fail | check_fail(even_code, step, even_total);
                        fail[2] <= odd_fail | check_fail(odd_code, step, odd_total);
                        fail[0] <= error_fail | check_fail(found_err, step, error_total);
                    end else begin
                        fail[3]  <= even_fail | check_fail(even_code, step, even_total);
                        fail[1]  <= odd_fail | check_fail(odd_code, step, odd_total);
                        mirror   <= found_err > CENTRE;
                        running  <= 1'b0;
                        finished <= 1'b1;
                    end
                end
            end
        end

    // CODES AND TRIMS
    assign trim_ep  = found_ep ^ CENTRE;
    assign trim_em  = found_em ^ CENTRE;
    assign trim_op  = found_op ^ CENTRE;
    assign trim_om  = found_om ^ CENTRE;
    assign trim_err = found_err ^ CENTRE;

    always_comb begin
        code_ep  = found_ep;
        code_em  = found_em;
        code_op  = found_op;
        code_om  = found_om;
        code_err = found_err;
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
