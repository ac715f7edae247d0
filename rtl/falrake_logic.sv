// Receiver slice logic: deserialiser, offset calibration, adaptation, PRBS checker, registers and training.
module falrake_logic (
    input  logic        rst,
    input  logic        ck1g,
    input  logic [7:0]  d,
    input  logic [3:0]  e,
    input  logic        line_quiet,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        word_clk,
    output logic [31:0] data_word,
    output logic [7:0]  code_ep,
    output logic [7:0]  code_em,
    output logic [7:0]  code_op,
    output logic [7:0]  code_om,
    output logic [7:0]  code_err,
    output logic [6:0]  code_tap2,
    output logic [1:0]  code_boost,
    output logic        cal_short,
    output logic [1:0]  sel_force,
    output logic [1:0]  sel_value,
    output logic        done,
    output logic        cal_fail,
    output logic        clip,
    output logic        timeout,
    output logic        prbs_lock
);

    localparam logic [2:0] HOLD       = 3'd1;
    localparam logic [2:0] WAIT_QUIET = 3'd2;
    localparam logic [2:0] CAL        = 3'd3;
    localparam logic [2:0] ADAPT      = 3'd5;

    // Words from a code register to data_word: the code pins, the lane's DAC input and 2:8 demultiplexer, and
    // the deserialiser's three stages. The votes after a code change wait DAC_WAIT words of settling besides.
    localparam int LATENCY = 4;

    logic               word_rst;
    logic [15:0]        err_word;

    logic               start, override, prbs_clear;
    logic [31:0]        override_codes;
    logic [7:0]         override_err;
    logic [6:0]         override_tap2;
    logic [4:0]         dac_wait, hold_shift;
    logic [7:0]         timeout_quiet, timeout_cal, timeout_signal, timeout_adapt;
    logic [7:0]         signal_min, steps_min;

    logic [2:0]         state, timed_out_state;
    logic               clear;
    logic [15:0]        train_words;

    logic [7:0]         cal_ep, cal_em, cal_op, cal_om, cal_err;
    logic               minus_pass, cal_finished;
    logic [4:0]         cal_fail_slicers;
    logic [7:0]         trim_ep, trim_em, trim_op, trim_om, trim_err;
    logic               mirror;

    logic signed [9:0]  level_pp, level_mp, h1, level, error_term;
    logic [7:0]         steps;
    logic [3:0]         reversals_pp, reversals_mp, reversals_t2;
    logic               adapt_finished, no_signal;
    logic signed [6:0]  tap2, tap2_next;
    logic               tap2_load, tap2_clip;

    logic [15:0]        errors;

    logic signed [11:0] sum_ep, sum_em, sum_op, sum_om, sum_err;
    logic               clip_now;

    // DESERIALISER AND CLOCKS
    deser deser (
        .rst       (rst),
        .ck1g      (ck1g),
        .d         (d),
        .e         (e),
        .word_clk  (word_clk),
        .word_rst  (word_rst),
        .data_word (data_word),
        .err_word  (err_word)
    );

    // REGISTERS
    regs regs (
        .clk              (word_clk),
        .rst              (word_rst),
        .psel             (psel),
        .penable          (penable),
        .pwrite           (pwrite),
        .paddr            (paddr),
        .pwdata           (pwdata),
        .prdata           (prdata),
        .pready           (pready),
        .start            (start),
        .override         (override),
        .prbs_clear       (prbs_clear),
        .override_codes   (override_codes),
        .override_err     (override_err),
        .override_tap2    (override_tap2),
        .dac_wait         (dac_wait),
        .hold_shift       (hold_shift),
        .timeout_quiet    (timeout_quiet),
        .timeout_cal      (timeout_cal),
        .timeout_signal   (timeout_signal),
        .timeout_adapt    (timeout_adapt),
        .signal_min       (signal_min),
        .steps_min        (steps_min),
        .code_boost       (code_boost),
        .done             (done),
        .cal_fail         (cal_fail),
        .clip             (clip),
        .timeout          (timeout),
        .state            (state),
        .timed_out_state  (timed_out_state),
        .prbs_lock        (prbs_lock),
        .no_signal        (no_signal),
        .mirror           (mirror),
        .cal_fail_slicers (cal_fail_slicers),
        .trim_ep          (trim_ep),
        .trim_em          (trim_em),
        .trim_op          (trim_op),
        .trim_om          (trim_om),
        .trim_err         (trim_err),
        .h1               (h1),
        .level            (level),
        .level_pp         (level_pp),
        .level_mp         (level_mp),
        .codes            ({code_om, code_op, code_em, code_ep}),
        .code_err         (code_err),
        .code_tap2        (code_tap2),
        .train_words      (train_words),
        .errors           (errors),
        .steps            (steps),
        .reversals_pp     (reversals_pp),
        .reversals_mp     (reversals_mp),
        .reversals_t2     (reversals_t2)
    );

    // SEQUENCER
    train_seq train_seq (
        .clk             (word_clk),
        .rst             (word_rst),
        .start           (start),
        .line_quiet      (line_quiet),
        .hold_shift      (hold_shift),
        .timeout_quiet   (timeout_quiet),
        .timeout_cal     (timeout_cal),
        .timeout_signal  (timeout_signal),
        .timeout_adapt   (timeout_adapt),
        .cal_finished    (cal_finished),
        .cal_failed      (cal_fail_slicers != '0),
        .adapt_finished  (adapt_finished),
        .adapt_no_signal (no_signal),
        .clip_now        (clip_now),
        .state           (state),
        .timed_out_state (timed_out_state),
        .clear           (clear),
        .done            (done),
        .cal_fail        (cal_fail),
        .clip            (clip),
        .timeout         (timeout),
        .train_words     (train_words)
    );

    // OFFSET CALIBRATION
    offset_cal #(.LATENCY(LATENCY)) offset_cal (
        .clk        (word_clk),
        .rst        (word_rst),
        .clear      (clear),
        .enable     (state == CAL),
        .dac_wait   (dac_wait),
        .data_word  (data_word),
        .err_word   (err_word),
        .code_ep    (cal_ep),
        .code_em    (cal_em),
        .code_op    (cal_op),
        .code_om    (cal_om),
        .code_err   (cal_err),
        .minus_pass (minus_pass),
        .finished   (cal_finished),
        .fail       (cal_fail_slicers),
        .trim_ep    (trim_ep),
        .trim_em    (trim_em),
        .trim_op    (trim_op),
        .trim_om    (trim_om),
        .trim_err   (trim_err),
        .mirror     (mirror)
    );

    // ADAPTATION
    // With mirror set the error slicer adapts the levels of (-1, -1) and (+1, -1), below zero, so that a trim above
    // mid-scale and the level never add up past code 255. Both words are inverted, so adapt steps their magnitudes
    // as it steps those of (+1, +1) and (-1, +1), and h1, the level and tap 2 keep their signs.
    adapt #(.LATENCY(LATENCY)) adapt (
        .clk          (word_clk),
        .rst          (word_rst),
        .clear        (clear),
        .enable       (state == ADAPT),
        .dac_wait     (dac_wait),
        .signal_min   (signal_min),
        .steps_min    (steps_min),
        .data_word    (data_word ^ {32{mirror}}),
        .err_word     (err_word ^ {16{mirror}}),
        .tap2         (tap2),
        .level_pp     (level_pp),
        .level_mp     (level_mp),
        .h1           (h1),
        .level        (level),
        .error_term   (error_term),
        .tap2_load    (tap2_load),
        .tap2_next    (tap2_next),
        .tap2_clip    (tap2_clip),
        .steps        (steps),
        .reversals_pp (reversals_pp),
        .reversals_mp (reversals_mp),
        .reversals_t2 (reversals_t2),
        .finished     (adapt_finished),
        .no_signal    (no_signal)
    );

    // PRBS CHECKER
    prbs_check prbs_check (
        .clk       (word_clk),
        .rst       (word_rst),
        .clear     (prbs_clear),
        .data_word (data_word),
        .lock      (prbs_lock),
        .errors    (errors)
    );

    // CODE SUMS
    // Before adaptation the levels are zero, so every state outside CAL shows trim plus the current terms.
    assign sum_ep  = 12'sd128 + 12'($signed(trim_ep)) + 12'(h1);
    assign sum_em  = 12'sd128 + 12'($signed(trim_em)) - 12'(h1);
    assign sum_op  = 12'sd128 + 12'($signed(trim_op)) + 12'(h1);
    assign sum_om  = 12'sd128 + 12'($signed(trim_om)) - 12'(h1);
    assign sum_err = 12'sd128 + 12'($signed(trim_err)) + (mirror ? -12'(error_term) : 12'(error_term));

    function automatic logic out_of_range(input logic signed [11:0] sum);
        return sum < 12'sd0 || sum > 12'sd255;
    endfunction

    function automatic logic [7:0] saturated(input logic signed [11:0] sum);
        if (sum < 12'sd0) return 8'd0;
        if (sum > 12'sd255) return 8'd255;
        return sum[7:0];
    endfunction

    assign clip_now = out_of_range(sum_ep) || out_of_range(sum_em) || out_of_range(sum_op) || out_of_range(sum_om)
                      || out_of_range(sum_err) || tap2_clip;

    // SLICER CONTROLS
    always_ff @(posedge word_clk or posedge word_rst)
        if (word_rst) begin
            code_ep   <= 8'd128;
            code_em   <= 8'd128;
            code_op   <= 8'd128;
            code_om   <= 8'd128;
            code_err  <= 8'd128;
            cal_short <= 1'b0;
            sel_force <= 2'b00;
            sel_value <= 2'b00;
        end else begin
            cal_short <= state == CAL;
            sel_force <= {2{state == CAL}};
            sel_value <= {2{state == CAL && !minus_pass}};
            if (override) begin
                {code_om, code_op, code_em, code_ep} <= override_codes;
                code_err <= override_err;
            end else if (state == CAL) begin
                code_ep  <= cal_ep;
                code_em  <= cal_em;
                code_op  <= cal_op;
                code_om  <= cal_om;
                code_err <= cal_err;
            end else begin
                code_ep  <= saturated(sum_ep);
                code_em  <= saturated(sum_em);
                code_op  <= saturated(sum_op);
                code_om  <= saturated(sum_om);
                code_err <= saturated(sum_err);
            end
        end

    // TAP 2
    // The code pins hold the tap's state, in sign and magnitude, and keep it outside training. The code is held at
    // zero from start until calibration ends, because with the selects forced a live tap 2 brings each slicer's own
    // decision back 2 UI later and the calibration votes alternate.
    function automatic logic [6:0] sign_magnitude(input logic signed [6:0] value);
        return value < 7'sd0 ? {1'b1, 6'(-value)} : {1'b0, value[5:0]};
    endfunction

    assign tap2 = code_tap2[6] ? -$signed({1'b0, code_tap2[5:0]}) : $signed({1'b0, code_tap2[5:0]});

    always_ff @(posedge word_clk or posedge word_rst)
        if (word_rst)                                                code_tap2 <= '0;
        else if (override)                                           code_tap2 <= override_tap2;
        else if (state == HOLD || state == WAIT_QUIET || state == CAL) code_tap2 <= '0;
        else if (tap2_load)                                          code_tap2 <= sign_magnitude(tap2_next);

endmodule
