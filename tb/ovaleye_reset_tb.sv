// Reset test with clk250 held still

module ovaleye_reset_tb;

    logic        clk250;
    logic        rst;
    logic [15:0] d;
    logic [6:0]  p0_lo, p0_mid, p0_hi, p1_lo, p1_mid, p1_hi;
    logic        cal, calb;
    logic [31:0] word;
    logic        word_clk;
    logic [4:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_write;
    logic [15:0] reg_rdata;
    logic        trained, fault;

    ovaleye_ctrl dut (.*);

    localparam int PORTS = 13;

    bit     running;
    bit     watching;
    bit     unknown [0:PORTS-1];
    integer seed;
    integer cycles;

    always #2 if (running) clk250 = ~clk250;

    // Feed known words and walk the register addresses
    always @(posedge clk250) begin
        d <= 16'($urandom(seed));
        reg_addr <= reg_addr + 5'd1;
        cycles <= cycles + 1;
    end

    // Note every output that is unknown at a check
    task automatic check_outputs(input string when);
        logic [PORTS-1:0] bad;
        bad = {$isunknown(p0_lo), $isunknown(p0_mid), $isunknown(p0_hi), $isunknown(p1_lo), $isunknown(p1_mid),
               $isunknown(p1_hi), $isunknown(cal), $isunknown(calb), $isunknown(word), $isunknown(word_clk),
               $isunknown(reg_rdata), $isunknown(trained), $isunknown(fault)};
        for (int i = 0; i < PORTS; i++)
            if (bad[PORTS - 1 - i] && !unknown[i]) begin
                unknown[i] = 1;
                $display("reset: %0s unknown %0s", name(i), when);
            end
    endtask

    function automatic string name(input integer i);
        case (i)
            0: return "p0_lo";
            1: return "p0_mid";
            2: return "p0_hi";
            3: return "p1_lo";
            4: return "p1_mid";
            5: return "p1_hi";
            6: return "cal";
            7: return "calb";
            8: return "word";
            9: return "word_clk";
            10: return "reg_rdata";
            11: return "trained";
            default: return "fault";
        endcase
    endfunction

    always @(negedge clk250)
        if (watching)
            check_outputs($sformatf("at cycle %0d", cycles));

    initial begin
        integer total;
        bit cal_seen;
        seed = 7;
        clk250 = 0;
        running = 0;
        watching = 0;
        cycles = 0;
        d = '0;
        reg_addr = '0;
        reg_wdata = '0;
        reg_write = 0;
        for (int i = 0; i < PORTS; i++)
            unknown[i] = 0;

        // Assert rst with the clock still, as clkdiv4 holds clk250
        #1 rst = 1;
        #20 check_outputs("in reset with the clock still");
        #20 rst = 0;
        #20 check_outputs("after release with the clock still");

        // Start the clock and watch every cycle
        $display("reset: clock started after release");
        running = 1;
        watching = 1;
        cal_seen = 0;
        repeat (3000) begin
            @(posedge clk250);
            cal_seen |= (cal === 1'b1);
        end
        if (!cal_seen)
            $display("reset: FAIL calibration did not start after release");

        // Assert rst in the middle of calibration, stop the clock, and release again
        @(negedge clk250);
        rst = 1;
        #1 check_outputs("just after rst rose with the clock running");
        running = 0;
        watching = 0;
        #40 check_outputs("in the second reset with the clock still");
        if (cal !== 1'b0 || trained !== 1'b0 || fault !== 1'b0)
            $display("reset: FAIL cal, trained or fault did not clear in reset");
        rst = 0;
        #20 running = 1;
        watching = 1;
        repeat (3000) @(posedge clk250);

        total = 0;
        for (int i = 0; i < PORTS; i++)
            total += unknown[i];
        $display("reset_unknown = %0d", total);
        $finish;
    end

endmodule
