`timescale 1ns/1ps

module reset_test;

    localparam real HALF_PERIOD = 0.5;
    localparam int RESET_CYCLES = 20;
    localparam int SETTLE_EDGES = 4;
    localparam real RUN_NS = 400.0;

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
    wire         cal_short;
    wire  [1:0]  sel_force, sel_value;
    wire         done, cal_fail, clip, timeout, prbs_lock;

    falrake_logic dut (.*);

    // CLOCK AND LANES
    always #(HALF_PERIOD) ck1g = ~ck1g;

    logic [6:0] prbs = 7'h7F;

    // A new group a quarter period after every edge, so each edge sits in the middle of its group
    initial begin
        #(HALF_PERIOD / 2);
        forever begin
            logic [7:0] group;
            for (int i = 0; i < 8; i++) begin
                group[i] = prbs[6] ^ prbs[5];
                prbs = {prbs[5:0], group[i]};
            end
            d = group;
            e = {group[6], group[4], group[2], group[0]};
            #(HALF_PERIOD);
        end
    end

    // UNKNOWN OUTPUTS
    localparam int PORTS = 17;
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
            default: return "?";
        endcase
    endfunction

    bit unknown [PORTS];
    int reset_checks = 0;
    int run_checks = 0;
    bit checking = 1'b0;
    bit released = 1'b0;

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
    endfunction

    // Outputs are looked at between edges, a quarter period after each ck1g edge
    always @(ck1g) begin
        bit [PORTS-1:0] now;
        #(HALF_PERIOD / 2);
        if (checking) begin
            now = unknown_now();
            if (released) run_checks++;
            else reset_checks++;
            for (int i = 0; i < PORTS; i++)
                if (now[i] && !unknown[i]) begin
                    unknown[i] = 1'b1;
                    if (released) $display("unknown output %s at %0.3f ns, after release", port_name(i), $realtime);
                    else          $display("unknown output %s at %0.3f ns, during reset", port_name(i), $realtime);
                end
        end
    end

    // REGISTER PORT
    task automatic apb_access(input logic write, input logic [7:0] address, input logic [31:0] data);
        @(posedge word_clk);
        #(HALF_PERIOD / 2);
        psel = 1'b1;
        pwrite = write;
        paddr = address;
        pwdata = data;
        @(posedge word_clk);
        #(HALF_PERIOD / 2);
        penable = 1'b1;
        @(posedge word_clk);
        #(HALF_PERIOD / 2);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    // SEQUENCE
    initial begin
        int count;

        // rst rises after time zero so that every asynchronous reset sees an edge
        #(HALF_PERIOD / 5);
        rst = 1'b1;
        repeat (SETTLE_EDGES) @(ck1g);
        checking = 1'b1;
        repeat (2 * RESET_CYCLES - SETTLE_EDGES) @(ck1g);
        #(HALF_PERIOD / 3);
        rst = 1'b0;
        released = 1'b1;

        // A short hold and no DAC wait take the sequencer through calibration, which fails on these lanes
        fork
            begin
                apb_access(1'b1, 8'h24, 32'd8);
                apb_access(1'b1, 8'h20, 32'd0);
                apb_access(1'b1, 8'h00, 32'h1);
                forever
                    for (int address = 0; address < 8'h50; address += 4)
                        apb_access(1'b0, 8'(address), '0);
            end
            #(RUN_NS);
        join_any
        disable fork;
        checking = 1'b0;

        if (reset_checks == 0 || run_checks == 0)
            $fatal(1, "outputs were not looked at: %0d checks during reset and %0d after release", reset_checks,
                   run_checks);
        $display("checked %0d instants during reset and %0d after release", reset_checks, run_checks);

        count = 0;
        for (int i = 0; i < PORTS; i++) count += unknown[i];
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
