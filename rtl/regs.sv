// Register port on the word clock, APB style with no wait states.
module regs (
    input  logic        clk,
    input  logic        rst,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,

    // control
    output logic        start,
    output logic        override,
    output logic        prbs_clear,
    output logic [31:0] override_codes,
    output logic [7:0]  override_err,
    output logic [6:0]  override_tap2,
    output logic [4:0]  dac_wait,
    output logic [4:0]  hold_shift,
    output logic [7:0]  timeout_quiet,
    output logic [7:0]  timeout_cal,
    output logic [7:0]  timeout_signal,
    output logic [7:0]  timeout_adapt,
    output logic [7:0]  signal_min,
    output logic [7:0]  steps_min,
    output logic [1:0]  code_boost,

    // status
    input  logic        done,
    input  logic        cal_fail,
    input  logic        clip,
    input  logic        timeout,
    input  logic [2:0]  state,
    input  logic [2:0]  timed_out_state,
    input  logic        prbs_lock,
    input  logic        no_signal,
    input  logic        mirror,
    input  logic [4:0]  cal_fail_slicers,
    input  logic [7:0]  trim_ep,
    input  logic [7:0]  trim_em,
    input  logic [7:0]  trim_op,
    input  logic [7:0]  trim_om,
    input  logic [7:0]  trim_err,
    input  logic [9:0]  h1,
    input  logic [9:0]  level,
    input  logic [9:0]  level_pp,
    input  logic [9:0]  level_mp,
    input  logic [31:0] codes,
    input  logic [7:0]  code_err,
    input  logic [6:0]  code_tap2,
    input  logic [15:0] train_words,
    input  logic [15:0] errors,
    input  logic [7:0]  steps,
    input  logic [3:0]  reversals_pp,
    input  logic [3:0]  reversals_mp,
    input  logic [3:0]  reversals_t2
);

    // ADDRESSES
    localparam logic [5:0] CTRL           = 6'h00;
    localparam logic [5:0] STATUS         = 6'h01;
    localparam logic [5:0] TRIMS          = 6'h02;
    localparam logic [5:0] ADAPT          = 6'h03;
    localparam logic [5:0] CODES          = 6'h04;
    localparam logic [5:0] CODE_ERR       = 6'h05;
    localparam logic [5:0] OVERRIDE_CODES = 6'h06;
    localparam logic [5:0] OVERRIDE_ERR   = 6'h07;
    localparam logic [5:0] DAC_WAIT       = 6'h08;
    localparam logic [5:0] HOLD_SHIFT     = 6'h09;
    localparam logic [5:0] TIMEOUT_QUIET  = 6'h0A;
    localparam logic [5:0] TIMEOUT_CAL    = 6'h0B;
    localparam logic [5:0] TIMEOUT_SIGNAL = 6'h0C;
    localparam logic [5:0] TIMEOUT_ADAPT  = 6'h0D;
    localparam logic [5:0] SIGNAL_MIN     = 6'h0E;
    localparam logic [5:0] TRAIN_WORDS    = 6'h0F;
    localparam logic [5:0] ERRORS         = 6'h10;
    localparam logic [5:0] LEVELS         = 6'h11;
    localparam logic [5:0] ADAPT_STEPS    = 6'h12;
    localparam logic [5:0] BOOST          = 6'h13;

    logic        write;
    logic [5:0]  word_address;
    logic [7:0]  h1_byte, level_byte, level_pp_byte, level_mp_byte;
    logic [15:0] level_pp_half, level_mp_half;

    // Signed 10-bit values are shown saturated to a byte
    function automatic logic [7:0] byte_of(input logic [9:0] value);
        if (!value[9] && value[8:7] != 2'b00) return 8'h7F;
        if (value[9] && value[8:7] != 2'b11)  return 8'h80;
        return value[7:0];
    endfunction

    assign h1_byte = byte_of(h1);
    assign level_byte = byte_of(level);
    assign level_pp_byte = byte_of(level_pp);
    assign level_mp_byte = byte_of(level_mp);
    assign level_pp_half = {{6{level_pp[9]}}, level_pp};
    assign level_mp_half = {{6{level_mp[9]}}, level_mp};

    assign pready = 1'b1;
    assign write = psel && penable && pwrite;
    assign word_address = paddr[7:2];

    // WRITES
    always_ff @(posedge clk)
        if (rst) begin
            start          <= 1'b0;
            override       <= 1'b0;
            prbs_clear     <= 1'b0;
            override_codes <= 32'h8080_8080;
            override_err   <= 8'h80;
            override_tap2  <= '0;
            dac_wait       <= 5'd10;            // 20 ns, the DAC's settling to 0.5 LSB
            hold_shift     <= 5'd22;            // 8.4 ms
            timeout_quiet  <= 8'd255;
            timeout_cal    <= 8'd16;
            timeout_signal <= 8'd128;
            timeout_adapt  <= 8'd128;
            signal_min     <= 8'd8;
            steps_min      <= 8'd128;
        end else begin
            start      <= write && word_address == CTRL && pwdata[0];
            prbs_clear <= write && word_address == CTRL && pwdata[2];
            if (write) begin
                case (word_address)
                    CTRL:           override <= pwdata[1];
                    OVERRIDE_CODES: override_codes <= pwdata;
                    OVERRIDE_ERR: begin
                        override_err  <= pwdata[7:0];
                        override_tap2 <= pwdata[14:8];
                    end
                    DAC_WAIT:       dac_wait <= pwdata[4:0];
                    HOLD_SHIFT:     hold_shift <= pwdata[4:0];
                    TIMEOUT_QUIET:  timeout_quiet <= pwdata[7:0];
                    TIMEOUT_CAL:    timeout_cal <= pwdata[7:0];
                    TIMEOUT_SIGNAL: timeout_signal <= pwdata[7:0];
                    TIMEOUT_ADAPT:  timeout_adapt <= pwdata[7:0];
                    SIGNAL_MIN: begin
                        signal_min <= pwdata[7:0];
                        steps_min  <= pwdata[23:16];
                    end
                    default: ;
                endcase
            end
        end

    // code_boost leaves the logic, so it takes the reset asynchronously and is known before the word clock runs.
    always_ff @(posedge clk or posedge rst)
        if (rst)                                 code_boost <= 2'd0;
        else if (write && word_address == BOOST) code_boost <= pwdata[1:0];

    // READS
    // prdata reads 0 while the logic is in reset, so that it is known before the word clock runs.
    always_comb begin
        prdata = '0;
        if (!rst) case (word_address)
            CTRL:           prdata = {29'd0, 1'b0, override, 1'b0};
            STATUS:         prdata = {11'd0, cal_fail_slicers, 1'b0, mirror, no_signal, prbs_lock, 1'b0,
                                      timed_out_state, 1'b0, state, timeout, clip, cal_fail, done};
            TRIMS:          prdata = {trim_om, trim_op, trim_em, trim_ep};
            ADAPT:          prdata = {level_mp_byte, level_byte, h1_byte, trim_err};
            CODES:          prdata = codes;
            CODE_ERR:       prdata = {9'd0, code_tap2, level_pp_byte, code_err};
            OVERRIDE_CODES: prdata = override_codes;
            OVERRIDE_ERR:   prdata = {17'd0, override_tap2, override_err};
            DAC_WAIT:       prdata = {27'd0, dac_wait};
            HOLD_SHIFT:     prdata = {27'd0, hold_shift};
            TIMEOUT_QUIET:  prdata = {24'd0, timeout_quiet};
            TIMEOUT_CAL:    prdata = {24'd0, timeout_cal};
            TIMEOUT_SIGNAL: prdata = {24'd0, timeout_signal};
            TIMEOUT_ADAPT:  prdata = {24'd0, timeout_adapt};
            SIGNAL_MIN:     prdata = {8'd0, steps_min, 8'd0, signal_min};
            TRAIN_WORDS:    prdata = {16'd0, train_words};
            ERRORS:         prdata = {16'd0, errors};
            LEVELS:         prdata = {level_mp_half, level_pp_half};
            ADAPT_STEPS:    prdata = {4'd0, reversals_t2, reversals_mp, reversals_pp, 8'd0, steps};
            BOOST:          prdata = {30'd0, code_boost};
            default:        prdata = '0;
        endcase
    end

endmodule
