// One bring-up of the control logic on the emulated slicers

module ovaleye_train;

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

    ovaleye_emulator emulator (
        .clk250(clk250),
        .p0_lo(p0_lo), .p0_mid(p0_mid), .p0_hi(p0_hi),
        .p1_lo(p1_lo), .p1_mid(p1_mid), .p1_hi(p1_hi),
        .cal(cal),
        .d(d)
    );

    localparam logic [4:0] STATUS = 5'h01;
    localparam logic [4:0] ZERO = 5'h02;
    localparam logic [4:0] CODE = 5'h08;
    localparam logic [4:0] PRBS_ERRORS = 5'h0e;

    string  table_path;
    string  trace_path;
    integer trace;
    integer limit;
    integer start;
    integer cycles;
    bit     running;

    always #2 if (running) clk250 = ~clk250;

    always @(posedge clk250)
        cycles <= cycles + 1;

    // Read one register through the port
    task automatic read(input logic [4:0] address, output logic [15:0] value);
        @(negedge clk250);
        reg_addr = address;
        @(posedge clk250);
        #1 value = reg_rdata;
    endtask

    // Write a row at every code change
    logic [41:0] last_codes;
    always @(posedge clk250) begin
        if (trace != 0 && {p0_lo, p0_mid, p0_hi, p1_lo, p1_mid, p1_hi} != last_codes) begin
            last_codes = {p0_lo, p0_mid, p0_hi, p1_lo, p1_mid, p1_hi};
            $fdisplay(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d", cycles, p0_lo, p0_mid, p0_hi, p1_lo, p1_mid,
                      p1_hi, cal, dut.sequencer.step);
        end
    end

    initial begin
        logic [15:0] status;
        logic [15:0] value;
        integer flags;
        integer end_cycle;

        clk250 = 0;
        rst = 1;
        running = 0;
        cycles = 0;
        reg_addr = STATUS;
        reg_wdata = '0;
        reg_write = 0;
        trace = 0;
        last_codes = '1;

        // Read the table and the options once the emulator has started
        #1;
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "train: no +table=PATH given");
        emulator.load_table(table_path);
        if (!emulator.table_ok)
            $fatal(1, "train: table %0s could not be read", table_path);
        if (!$value$plusargs("limit=%d", limit))
            limit = 1000000;
        if ($value$plusargs("start=%d", start))
            emulator.set_start(start);
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0)
                $fatal(1, "train: cannot write trace %0s", trace_path);
            $fdisplay(trace, "# cycle p0_lo p0_mid p0_hi p1_lo p1_mid p1_hi cal step");
        end

        // Release reset with the clock still, then start it
        #10 rst = 0;
        #10 running = 1;

        // Run until the sequence stops, or until calibration ends with +calibration_only
        status = '0;
        while (cycles < limit) begin
            read(STATUS, status);
            if (cycles > 8 && (status[2:0] == 3'd0 || ($test$plusargs("calibration_only") && status[2:0] != 3'd1)))
                break;
            repeat (63) @(posedge clk250);
        end
        end_cycle = cycles;
        if (cycles >= limit)
            $fdisplay(32'h8000_0002, "train: no end of bring-up within %0d cycles", limit);

        for (int i = 0; i < 6; i++) begin
            read(CODE + 5'(i), value);
            $display("%0s_code = %0d", slicer_name(i), value);
        end
        for (int i = 0; i < 6; i++) begin
            read(ZERO + 5'(i), value);
            $display("%0s_zero = %0d", slicer_name(i), value);
        end
        flags = status[5] + status[6] + status[7] + status[8] + status[9];
        $display("calibration_timeout = %0d", status[5]);
        $display("centring_timeout = %0d", status[6]);
        $display("check_timeout = %0d", status[7]);
        $display("centring_flag = %0d", status[8]);
        $display("check_flag = %0d", status[9]);
        $display("flags = %0d", flags);
        $display("trained = %0d", status[4]);
        read(PRBS_ERRORS, value);
        $display("prbs_errors = %0d", value);
        $display("cycles = %0d", end_cycle);
        $display("train: done");
        if (trace != 0)
            $fclose(trace);
        $finish;
    end

    function automatic string slicer_name(input integer i);
        case (i)
            0: return "p0_lo";
            1: return "p0_mid";
            2: return "p0_hi";
            3: return "p1_lo";
            4: return "p1_mid";
            default: return "p1_hi";
        endcase
    endfunction

endmodule
