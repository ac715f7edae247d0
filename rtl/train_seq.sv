// Training sequencer from power-on to run, with a time-out in every waiting state.
module train_seq (
    input  logic        clk,
    input  logic        rst,
    input  logic        start,
    input  logic        line_quiet,
    input  logic [31:0] hold_words,
    input  logic [31:0] timeout_quiet,
    input  logic [31:0] timeout_cal,
    input  logic [31:0] timeout_signal,
    input  logic [31:0] timeout_adapt,
    input  logic        cal_finished,
    input  logic        cal_failed,
    input  logic        adapt_finished,
    input  logic        adapt_no_signal,
    input  logic        clip_now,
    output logic [3:0]  state,
    output logic [3:0]  timed_out_state,
    output logic        clear,
    output logic        done,
    output logic        cal_fail,
    output logic        clip,
    output logic        timeout,
    output logic [31:0] train_words
);

    // STATES
    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] HOLD        = 4'd1;
    localparam logic [3:0] WAIT_QUIET  = 4'd2;
    localparam logic [3:0] CAL         = 4'd3;
    localparam logic [3:0] WAIT_SIGNAL = 4'd4;
    localparam logic [3:0] ADAPT       = 4'd5;
    localparam logic [3:0] RUN         = 4'd6;
    localparam logic [3:0] STOP        = 4'd7;

    logic [1:0]  quiet_sync;
    logic        quiet;
    logic [31:0] timer;
    logic [31:0] limit;
    logic        expired;
    logic [3:0]  next_state;
    logic        fail_now;
    logic        time_out_now;

    // LINE STATE
    always_ff @(posedge clk or posedge rst)
        if (rst) quiet_sync <= 2'b00;
        else     quiet_sync <= {quiet_sync[0], line_quiet};

    assign quiet = quiet_sync[1];

    // TIME LIMIT OF THE STATE
    always_comb begin
        case (state)
            HOLD:        limit = hold_words;
            WAIT_QUIET:  limit = timeout_quiet;
            CAL:         limit = timeout_cal;
            WAIT_SIGNAL: limit = timeout_signal;
            ADAPT:       limit = timeout_adapt;
            default:     limit = '1;
        endcase
    end

    assign expired = timer >= limit;

    // NEXT STATE
    always_comb begin
        next_state = state;
        fail_now = 1'b0;
        time_out_now = 1'b0;
        case (state)
            HOLD:
                if (expired) next_state = WAIT_QUIET;
            WAIT_QUIET:
                if (quiet) next_state = CAL;
                else if (expired) time_out_now = 1'b1;
            CAL:
                if (cal_finished && cal_failed) fail_now = 1'b1;
                else if (cal_finished) next_state = WAIT_SIGNAL;
                else if (expired) time_out_now = 1'b1;
            WAIT_SIGNAL:
                if (!quiet) next_state = ADAPT;
                else if (expired) time_out_now = 1'b1;
            ADAPT:
                if (clip_now) fail_now = 1'b1;
                else if (adapt_no_signal) time_out_now = 1'b1;
                else if (adapt_finished) next_state = RUN;
                else if (expired) time_out_now = 1'b1;
            RUN:
                if (clip_now) fail_now = 1'b1;
            default: ;
        endcase
        if (fail_now || time_out_now) next_state = STOP;
    end

    // SEQUENCE
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            state           <= IDLE;
            timed_out_state <= IDLE;
            clear           <= 1'b0;
            done            <= 1'b0;
            cal_fail        <= 1'b0;
            clip            <= 1'b0;
            timeout         <= 1'b0;
            timer           <= 32'd1;
            train_words     <= '0;
        end else if (start) begin
            state           <= HOLD;
            timed_out_state <= IDLE;
            clear           <= 1'b1;
            done            <= 1'b0;
            cal_fail        <= 1'b0;
            clip            <= 1'b0;
            timeout         <= 1'b0;
            timer           <= 32'd1;
            train_words     <= '0;
        end else begin
            clear <= 1'b0;
            state <= next_state;

            // The timer counts the words spent in the state, the present one included
            if (next_state != state) timer <= 32'd1;
            else if (timer != '1)    timer <= timer + 32'd1;

            if (state == CAL && cal_finished && cal_failed) cal_fail <= 1'b1;
            if ((state == ADAPT || state == RUN) && clip_now) clip <= 1'b1;
            if (time_out_now) begin
                timeout         <= 1'b1;
                timed_out_state <= state;
            end
            done <= next_state == RUN;

            // Training time runs from the entry into CAL until RUN
            if (next_state == CAL && state != CAL) train_words <= '0;
            else if ((state == CAL || state == WAIT_SIGNAL || state == ADAPT) && train_words != '1)
                train_words <= train_words + 32'd1;
        end

endmodule
