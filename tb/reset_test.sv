`timescale 1ns/1ps

module reset_test;

    localparam real HALF_PERIOD = 0.5;
    localparam int RESET_CYCLES = 20;
    localparam int SETTLE_EDGES = 4;
    localparam real TRAIN_BOUND_NS = 40_000.0;
    localparam int RUN_WORDS = 200;

    // Line in DAC codes (2 mV): main cursor, tap 1, and each slicer's offset
    localparam int H0 = 40;
    localparam int H1 = 6;
    localparam int OFFSET_EP = 3;
    localparam int OFFSET_EM = -2;
    localparam int OFFSET_OP = 1;
    localparam int OFFSET_OM = -4;
    localparam int OFFSET_ERR = 2;

    localparam int STATES = 8;
    localparam int RUN = 6;
    localparam int WAIT_SIGNAL = 4;

    logic        rst = 1'b0;
    logic        ck1g = 1'b0;
    logic [7:0]  d = '0;
    logic [3:0]  e = '0;
    logic        line_quiet = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;

    wire  [31:0] prdata;
    wire         pready;
    wire         word_clk;
    wire  [31:0] data_word;
    wire  [7:0]  code_ep, code_em, code_op, code_om, code_err;
    wire  [6:0]  code_tap2;
    wire  [1:0]  code_boost;
    wire         cal_short;
    wire  [1:0]  sel_force, sel_value;
    wire         done, cal_fail, clip, timeout, prbs_lock;

    falrake_logic dut (.*);

    // CLOCK
    always #(HALF_PERIOD) ck1g = ~ck1g;

    // LINE AND SLICERS
    // A PRBS7 line whose far end sends once the link layer says so, sampled by the four data slicers with tap 1
    // unrolled and by the error slicer on the even samples. Codes are read as they stand on the pins. The line has no
    // h2, and tap 2 takes half a DAC code a code from each sample on d[n-2], as it does in the lane. A tap left out of
    // the line has nothing to cancel, so its votes wander and can carry it to the end of its range.
    bit         sending = 1'b0;
    logic [6:0] prbs = 7'h7F;
    bit         symbol_before = 1'b0;
    bit         decision_before = 1'b0;
    bit         decision_two_before = 1'b0;

    // Levels in half codes
    function automatic bit above(input int input_half_codes, input logic [7:0] code, input int offset);
        return input_half_codes > 2 * (int'(code) - 128 + offset);
    endfunction

    function automatic int tap2_term(input logic [6:0] code, input bit decision);
        int magnitude;
        magnitude = int'(code[5:0]);
        return (code[6] ? -magnitude : magnitude) * (decision ? 1 : -1);
    endfunction

    initial begin
        #(HALF_PERIOD / 2);
        forever begin
            logic [7:0] group;
            logic [3:0] errors;
            for (int i = 0; i < 8; i++) begin
                bit symbol, plus, minus, pick;
                int level;
                symbol = prbs[6] ^ prbs[5];
                prbs = {prbs[5:0], symbol};
                level = sending ? 2 * ((symbol ? H0 : -H0) + (symbol_before ? H1 : -H1)) : 0;
                level -= tap2_term(code_tap2, decision_two_before);
                symbol_before = symbol;
                if (i % 2 == 0) begin
                    plus = above(level, code_ep, OFFSET_EP);
                    minus = above(level, code_em, OFFSET_EM);
                    errors[i / 2] = above(level, code_err, OFFSET_ERR);
                end else begin
                    plus = above(level, code_op, OFFSET_OP);
                    minus = above(level, code_om, OFFSET_OM);
                end
                pick = sel_force[i % 2] ? sel_value[i % 2] : decision_before;
                group[i] = pick ? plus : minus;
                decision_two_before = decision_before;
                decision_before = group[i];
            end
            d = group;
            e = errors;
            #(HALF_PERIOD);
        end
    end

    // UNKNOWN OUTPUTS
    localparam int PORTS = 19;
    function automatic string port_name(input int index);
        case (index)
            0:       return "prdata";
            1:       return "pready";
            2:       return "word_clk";
            3:       return "data_word";
            4:       return "code_ep";
            5:       return "code_em";
            6:       return "code_op";
            7:       return "code_om";
            8:       return "code_err";
            9:       return "cal_short";
            10:      return "sel_force";
            11:      return "sel_value";
            12:      return "done";
            13:      return "cal_fail";
            14:      return "clip";
            15:      return "timeout";
            16:      return "prbs_lock";
            17:      return "code_tap2";
            18:      return "code_boost";
            default: return "?";
        endcase
    endfunction

    function automatic string state_name(input int index);
        case (index)
            0:       return "IDLE";
            1:       return "HOLD";
            2:       return "WAIT_QUIET";
            3:       return "CAL";
            4:       return "WAIT_SIGNAL";
            5:       return "ADAPT";
            6:       return "RUN";
            7:       return "STOP";
            default: return "?";
        endcase
    endfunction

    bit unknown [PORTS];
    int reset_checks = 0;
    int state_checks [STATES];
    int state_now = 0;
    bit checking = 1'b0;
    bit released = 1'b0;

    // x or z in any bit makes the reduction x
    function automatic bit [PORTS-1:0] unknown_now();
        unknown_now = '0;
        unknown_now[0]  = ^prdata === 1'bx;
        unknown_now[1]  = ^pready === 1'bx;
        unknown_now[2]  = ^word_clk === 1'bx;
        unknown_now[3]  = ^data_word === 1'bx;
        unknown_now[4]  = ^code_ep === 1'bx;
        unknown_now[5]  = ^code_em === 1'bx;
        unknown_now[6]  = ^code_op === 1'bx;
        unknown_now[7]  = ^code_om === 1'bx;
        unknown_now[8]  = ^code_err === 1'bx;
        unknown_now[9]  = ^cal_short === 1'bx;
        unknown_now[10] = ^sel_force === 1'bx;
        unknown_now[11] = ^sel_value === 1'bx;
        unknown_now[12] = ^done === 1'bx;
        unknown_now[13] = ^cal_fail === 1'bx;
        unknown_now[14] = ^clip === 1'bx;
        unknown_now[15] = ^timeout === 1'bx;
        unknown_now[16] = ^prbs_lock === 1'bx;
        unknown_now[17] = ^code_tap2 === 1'bx;
        unknown_now[18] = ^code_boost === 1'bx;
    endfunction

    // Outputs are looked at between edges, a quarter period after each ck1g edge
    always @(ck1g) begin
        bit [PORTS-1:0] now;
        #(HALF_PERIOD / 2);
        if (checking) begin
            now = unknown_now();
            state_now = ^dut.state === 1'bx ? 0 : int'(dut.state);
            if (released) state_checks[state_now]++;
            else reset_checks++;
            for (int i = 0; i < PORTS; i++)
                if (now[i] && !unknown[i]) begin
                    unknown[i] = 1'b1;
                    if (released) $display("unknown output %s at %0.3f ns, in %s", port_name(i), $realtime,
                                           state_name(state_now));
                    else          $display("unknown output %s at %0.3f ns, during reset", port_name(i), $realtime);
                end
        end
    end

    // REGISTER PORT
    task automatic apb_access(input logic write, input logic [7:0] address, input logic [31:0] data,
                              output logic [31:0] read);
        @(posedge word_clk);
        #(HALF_PERIOD / 2);
        psel = 1'b1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(posedge word_clk);
        #(HALF_PERIOD / 2);
        penable = 1'b1;
        @(negedge word_clk);
        read = prdata;
        @(posedge word_clk);
        #(HALF_PERIOD / 2);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    // SEQUENCE
    initial begin
        int count;
        logic [31:0] value;
        bit reached_run;

        // rst rises after time zero so that every asynchronous reset sees an edge
        #(HALF_PERIOD / 5);
        rst = 1'b1;
        repeat (SETTLE_EDGES) @(ck1g);
        checking = 1'b1;
        repeat (2 * RESET_CYCLES - SETTLE_EDGES) @(ck1g);
        #(HALF_PERIOD / 3);
        rst = 1'b0;
        released = 1'b1;

        // A short hold, then the link layer's part: a quiet line for calibration, data once the logic waits for it.
        // Every register is read in turn while the logic trains, so that prdata shows each of them.
        reached_run = 1'b0;
        fork
            begin
                apb_access(1'b1, 8'h24, 32'd5, value);
                apb_access(1'b1, 8'h00, 32'h1, value);
                while (!reached_run)
                    for (int address = 0; address < 8'h50 && !reached_run; address += 4) begin
                        apb_access(1'b0, 8'h04, '0, value);
                        if (value[7:4] == WAIT_SIGNAL && !sending) begin
                            sending = 1'b1;
                            line_quiet = 1'b0;
                        end
                        if (value[7:4] == RUN) reached_run = 1'b1;
                        apb_access(1'b0, 8'(address), '0, value);
                    end
                repeat (RUN_WORDS) @(posedge word_clk);
            end
            #(TRAIN_BOUND_NS);
        join_any
        disable fork;
        checking = 1'b0;

        if (!reached_run)
            $fatal(1, "training did not reach RUN within %0.0f ns; last state %s", TRAIN_BOUND_NS, state_name(state_now));
        if (reset_checks == 0)
            $fatal(1, "outputs were not looked at during reset");
        $display("checked %0d instants during reset", reset_checks);
        for (int state = 0; state < STATES; state++)
            if (state_checks[state] != 0) $display("checked %0d instants in %s", state_checks[state], state_name(state));
        for (int state = 1; state <= RUN; state++)
            if (state_checks[state] == 0)
                $fatal(1, "outputs were not looked at in %s", state_name(state));

        count = 0;
        for (int i = 0; i < PORTS; i++) count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
