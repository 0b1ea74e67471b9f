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
    localparam int WRITTEN = 5;

    localparam logic [4:0] CODE = 5'h08;
    localparam logic [4:0] SETTLE_WAIT = 5'h13;

    // Registers written before the second reset (control, check time-out, settling wait and the two
    // windows), what they read then, and their reset values
    logic [4:0]  addresses [0:WRITTEN-1] = '{5'h00, 5'h12, 5'h13, 5'h14, 5'h15};
    logic [15:0] written_values [0:WRITTEN-1] = '{16'h000c, 16'h0009, 16'h0040, 16'h5010, 16'h0200};
    logic [15:0] reset_values [0:WRITTEN-1] = '{16'h0000, 16'h0005, 16'h0020, 16'h6020, 16'h0400};

    bit     running;
    bit     watching;
    bit     walking;
    integer mismatches;
    bit     unknown [0:PORTS-1];
    integer seed;
    integer cycles;

    always #2 if (running) clk250 = ~clk250;

    // Feed known words and walk the register addresses
    always @(posedge clk250) begin
        d <= 16'($urandom(seed));
        if (walking)
            reg_addr <= reg_addr + 5'd1;
        cycles <= cycles + 1;
    end

    // Register port, driven from the falling edge
    task automatic write_register(input logic [4:0] address, input logic [15:0] value);
        @(negedge clk250);
        reg_addr = address;
        reg_wdata = value;
        reg_write = 1;
        @(negedge clk250);
        reg_write = 0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] value);
        @(negedge clk250);
        reg_addr = address;
        @(posedge clk250);
        #1 value = reg_rdata;
    endtask

    // Read back each register of the list against what it should hold
    task automatic expect_registers(input string when, input bit after_write);
        logic [15:0] value, wanted;
        for (int i = 0; i < WRITTEN; i++) begin
            read_register(addresses[i], value);
            wanted = after_write ? written_values[i] : reset_values[i];
            if (value !== wanted) begin
                mismatches++;
                $display("reset: FAIL register 0x%02h reads 0x%04h %0s, not 0x%04h", addresses[i], value, when,
                         wanted);
            end
        end
    endtask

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
        logic [15:0] value;
        seed = 7;
        clk250 = 0;
        running = 0;
        watching = 0;
        walking = 1;
        mismatches = 0;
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

        // Write registers and an override code in the middle of calibration, and read them back
        walking = 0;
        for (int i = 0; i < WRITTEN; i++)
            write_register(addresses[i], written_values[i]);
        write_register(CODE, 16'd17);
        expect_registers("after its write", 1);
        if (p0_lo !== 7'd17) begin
            mismatches++;
            $display("reset: FAIL p0_lo is %0d under override, not 17", p0_lo);
        end
        if (mismatches == 0)
            $display("reset: %0d registers and an override code written and read back", WRITTEN);

        // Hold a write of the settling wait from before rst rises to the second edge after it falls
        @(negedge clk250);
        reg_addr = SETTLE_WAIT;
        reg_wdata = 16'h0077;
        reg_write = 1;
        repeat (2) @(posedge clk250);
        #1 if (reg_rdata !== 16'h0077) begin
            mismatches++;
            $display("reset: FAIL the settling wait written before reset reads 0x%04h", reg_rdata);
        end

        // Assert rst in the middle of calibration with the write held and the clock running, stop it, and release
        @(negedge clk250);
        rst = 1;
        #1 check_outputs("just after rst rose with the clock running");
        repeat (2) @(posedge clk250);
        running = 0;
        watching = 0;
        #40 check_outputs("in the second reset with the clock still");
        if (cal !== 1'b0 || trained !== 1'b0 || fault !== 1'b0)
            $display("reset: FAIL cal, trained or fault did not clear in reset");
        if ({p0_lo, p0_mid, p0_hi, p1_lo, p1_mid, p1_hi} !== {6{7'd64}}) begin
            mismatches++;
            $display("reset: FAIL the codes are not all 64 in reset");
        end
        rst = 0;
        #20 running = 1;
        watching = 1;

        // The write is lost until the synchronizer releases, two edges after rst falls
        repeat (2) @(posedge clk250);
        @(negedge clk250);
        reg_write = 0;
        expect_registers("after the second reset", 0);
        write_register(SETTLE_WAIT, 16'h0033);
        read_register(SETTLE_WAIT, value);
        if (value !== 16'h0033) begin
            mismatches++;
            $display("reset: FAIL a write after the release reads back 0x%04h", value);
        end
        if (mismatches == 0)
            $display("reset: registers written before and during reset read their reset values");
        walking = 1;
        repeat (3000) @(posedge clk250);

        total = 0;
        for (int i = 0; i < PORTS; i++)
            total += unknown[i];
        $display("reset_unknown = %0d", total);
        $finish;
    end

endmodule
