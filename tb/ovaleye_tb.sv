// Self-checking testbench of the control logic on a training table

module ovaleye_tb;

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
    logic [15:0] lane_d;

    ovaleye_ctrl dut (.*);

    ovaleye_emulator emulator (
        .clk250(clk250),
        .p0_lo(p0_lo), .p0_mid(p0_mid), .p0_hi(p0_hi),
        .p1_lo(p1_lo), .p1_mid(p1_mid), .p1_hi(p1_hi),
        .cal(cal),
        .d(lane_d)
    );

    // Faults on the lane's word: a dead input, or one symbol's lsb flipped every flip_every lane words
    bit          dead_input;
    bit          flipping;
    integer      flip_every;
    integer      flip_timer;
    integer      flips;
    logic [15:0] flip_mask;

    always @(posedge clk250) begin
        flip_mask <= '0;
        if (flipping) begin
            if (flip_timer == 0) begin
                flip_mask <= 16'h4000 >> (2 * (flips % 8));
                flips <= flips + 1;
                flip_timer <= flip_every - 1;
            end else begin
                flip_timer <= flip_timer - 1;
            end
        end
    end

    assign d = dead_input ? '0 : lane_d ^ flip_mask;

    // Registers
    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] STATUS = 5'h01;
    localparam logic [4:0] ZERO = 5'h02;
    localparam logic [4:0] CODE = 5'h08;
    localparam logic [4:0] PRBS_ERRORS = 5'h0e;
    localparam logic [4:0] PRBS_WORDS = 5'h0f;
    localparam logic [4:0] CALIBRATION_TIMEOUT = 5'h10;
    localparam logic [4:0] CENTRING_TIMEOUT = 5'h11;
    localparam logic [4:0] CHECK_TIMEOUT = 5'h12;
    localparam logic [4:0] SETTLE_WAIT = 5'h13;
    localparam logic [4:0] CHECK_WINDOW = 5'h15;

    // Control bits
    localparam logic [15:0] RESTART = 16'h1;
    localparam logic [15:0] CONTINUE = 16'h2;
    localparam logic [15:0] HOLD = 16'h4;
    localparam logic [15:0] OVERRIDE = 16'h8;

    // Status fields
    localparam int WAITING = 3;
    localparam int TRAINED = 4;
    localparam int CALIBRATION_FLAG = 5;
    localparam int CENTRING_TIMEOUT_FLAG = 6;
    localparam int CHECK_TIMEOUT_FLAG = 7;
    localparam int CENTRING_FLAG = 8;
    localparam int CHECK_FLAG = 9;
    localparam int LOCKED = 10;

    localparam int PERIOD = 127;
    localparam int LIMIT = 400000;
    localparam int DEFAULT_WAIT = 32;

    string  table_path;
    string  selected;

    // Codes and zeros read back, and the reference's
    integer got [0:5];
    integer reference_zeros [0:5];
    integer reference [0:5];
    integer reference_first [0:5];
    integer reference_width [0:5];
    integer cycles;
    bit     running;
    integer failures;
    integer cases;

    always #2 if (running) clk250 = ~clk250;

    always @(posedge clk250)
        cycles <= cycles + 1;

    // Cycles between two steps of one code up in a row on a pin, which is the cost of one code in a sweep
    logic [6:0] pin_code [0:5];
    integer     pin_changed [0:5];
    bit         pin_stepped [0:5];
    integer     step_shortest;
    integer     step_longest;
    integer     steps;

    // Count only steps that follow a step made after this
    task automatic clear_steps();
        step_shortest = 1 << 30;
        step_longest = 0;
        steps = 0;
        for (int i = 0; i < 6; i++)
            pin_stepped[i] = 0;
    endtask

    always @(posedge clk250) begin
        logic [6:0] now [0:5];
        now = '{p0_lo, p0_mid, p0_hi, p1_lo, p1_mid, p1_hi};
        for (int i = 0; i < 6; i++)
            if (now[i] != pin_code[i]) begin
                if (now[i] == pin_code[i] + 8'd1 && pin_stepped[i]) begin
                    steps++;
                    if (cycles - pin_changed[i] < step_shortest)
                        step_shortest = cycles - pin_changed[i];
                    if (cycles - pin_changed[i] > step_longest)
                        step_longest = cycles - pin_changed[i];
                end
                pin_stepped[i] = (now[i] == pin_code[i] + 8'd1);
                pin_code[i] = now[i];
                pin_changed[i] = cycles;
            end
    end

    // Register port
    task automatic write_register(input logic [4:0] address, input logic [15:0] value);
        @(negedge clk250);
        reg_addr = address;
        reg_wdata = value;
        reg_write = 1;
        @(negedge clk250);
        reg_write = 0;
        reg_addr = STATUS;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] value);
        @(negedge clk250);
        reg_addr = address;
        @(posedge clk250);
        #1 value = reg_rdata;
    endtask

    task automatic read_codes();
        logic [15:0] value;
        for (int i = 0; i < 6; i++) begin
            read_register(CODE + 5'(i), value);
            got[i] = value;
        end
    endtask

    // Reset with the clock still, on a fresh copy of the table
    task automatic reset_all();
        running = 0;
        rst = 1;
        #10;
        emulator.load_table(table_path);
        if (!emulator.table_ok)
            $fatal(1, "ovaleye_tb: table %0s could not be read", table_path);
        emulator.set_start(0);
        emulator.miscount_slicer = -1;
        for (int i = 0; i < 6; i++)
            emulator.stuck[i] = 0;
        emulator.refresh();
        dead_input = 0;
        flipping = 0;
        reg_addr = STATUS;
        reg_write = 0;
        reg_wdata = '0;
        #10 rst = 0;
        #10 running = 1;
        cycles = 0;

        // Let the reset synchronizer release before the first register write
        repeat (4) @(posedge clk250);
    endtask

    // Poll the status until its masked bits match, or give up after limit cycles
    task automatic wait_status(input logic [15:0] mask, input logic [15:0] value, input integer limit,
                               output logic [15:0] status, output bit reached);
        integer stop;
        stop = cycles + limit;
        reached = 0;
        while (cycles < stop) begin
            read_register(STATUS, status);
            if ((status & mask) == value) begin
                reached = 1;
                return;
            end
            repeat (15) @(posedge clk250);
        end
    endtask

    // Run until the sequence stops
    task automatic run_to_end(output logic [15:0] status, output bit reached);
        repeat (8) @(posedge clk250);
        wait_status(16'h000f, 16'h0000, LIMIT, status, reached);
    endtask

    // Bring up with hold, and stay held after the centring of phase 1
    task automatic hold_before_check(output bit reached);
        logic [15:0] status;
        write_register(CONTROL, HOLD | RESTART);
        for (int held = 2; held <= 4; held++) begin
            repeat (8) @(posedge clk250);
            wait_status(16'h000f, 16'h0008, LIMIT, status, reached);
            if (!reached)
                return;
            if (held < 4)
                write_register(CONTROL, HOLD | CONTINUE);
        end
    endtask

    // Poll the status every cycle until the checker locks
    task automatic wait_locked(input integer limit, output bit reached);
        logic [15:0] status;
        reached = 0;
        repeat (limit) begin
            read_register(STATUS, status);
            if (status[LOCKED]) begin
                reached = 1;
                return;
            end
        end
    endtask

    // Run the check to its end, noting whether the checker ever locked
    task automatic watch_check(output logic [15:0] status, output bit reached, output bit seen_locked);
        integer stop;
        stop = cycles + LIMIT;
        reached = 0;
        seen_locked = 0;
        repeat (8) @(posedge clk250);
        while (cycles < stop && !reached) begin
            read_register(STATUS, status);
            seen_locked |= status[LOCKED];
            reached = (status[3:0] == 0);
        end
    endtask

    task automatic report(input string name, input string reason);
        cases++;
        if (reason == "") begin
            $display("case %0s: pass", name);
        end else begin
            failures++;
            $display("case %0s: FAIL %0s", name, reason);
        end
        $fflush();
    endtask

    function automatic string flag_text(input logic [15:0] status);
        return $sformatf("time-outs cal %0d centring %0d check %0d, flags centring %0d check %0d, trained %0d step %0d",
                         status[CALIBRATION_FLAG], status[CENTRING_TIMEOUT_FLAG], status[CHECK_TIMEOUT_FLAG],
                         status[CENTRING_FLAG], status[CHECK_FLAG], status[TRAINED], status[2:0]);
    endfunction

    function automatic string got_text();
        return $sformatf("%0d %0d %0d %0d %0d %0d", got[0], got[1], got[2], got[3], got[4], got[5]);
    endfunction

    function automatic string runs_text();
        string text;
        text = "";
        for (int i = 0; i < 6; i++)
            text = {text, $sformatf("%0s%0d..%0d", (i == 0) ? "" : " ", reference_first[i],
                                    reference_first[i] + reference_width[i] - 1)};
        return text;
    endfunction

    function automatic string reference_text();
        return $sformatf("%0d %0d %0d %0d %0d %0d", reference[0], reference[1], reference[2], reference[3],
                         reference[4], reference[5]);
    endfunction

    // Table values, read into signed locals because Icarus takes hierarchical integers as unsigned
    function automatic integer data(input integer p, input integer k);
        integer value;
        value = emulator.data_uv[p * PERIOD + k];
        return value;
    endfunction

    function automatic integer calibration(input integer p, input integer k);
        integer value;
        value = emulator.cal_uv[p * PERIOD + k];
        return value;
    endfunction

    // Input at which a settled slicer flips at a code, on its own transfer
    function automatic integer flip_uv(input integer slicer, input integer code);
        return emulator.flip_uv(slicer, code);
    endfunction

    // Middle of a phase's cal samples, which the midway rule takes as zero input
    function automatic integer cal_centre(input integer p);
        integer low, high;
        low = calibration(p, 0);
        high = low;
        for (int k = 1; k < PERIOD; k++) begin
            if (calibration(p, k) < low)
                low = calibration(p, k);
            if (calibration(p, k) > high)
                high = calibration(p, k);
        end
        return (low + high) / 2;
    endfunction

    // Reference: symbols above a settled slicer in one window, faults included
    function automatic integer window_count(input integer slicer, input integer code, input bit calibrating);
        integer total, flip, sample, band, k;
        bit high, previous;
        flip = flip_uv(slicer, code);
        band = emulator.memory_uv[slicer];
        total = 0;

        // Walk twice round the phase's positions in time order, with the threshold moved by half
        // the memory band toward the previous decision, and count the second round
        k = PERIOD - 2;
        previous = (calibrating ? calibration(slicer / 3, k) : data(slicer / 3, k)) > flip;
        for (int n = 0; n < 2 * PERIOD; n++) begin
            k = (k + 2) % PERIOD;
            sample = calibrating ? calibration(slicer / 3, k) : data(slicer / 3, k);
            high = 2 * sample > 2 * flip + (previous ? band : -band);
            previous = high;
            if (!calibrating && slicer == emulator.miscount_slicer && code == emulator.miscount_code
                && k == emulator.miscount_position)
                high = !high;
            if (n >= PERIOD)
                total += high;
        end
        if (emulator.stuck[slicer] != 0)
            total = (emulator.stuck[slicer] == 2) ? PERIOD : 0;
        return total * 8;
    endfunction

    // Reference: zero midway between the last all-ones code and the first code with none
    function automatic integer reference_zero(input integer slicer);
        integer last_all, count;
        last_all = -1;
        for (int code = 32; code <= 96; code++) begin
            count = window_count(slicer, code, 1);
            if (count == 1016)
                last_all = code;
            else if (count == 0 && last_all >= 0)
                return (last_all + code) / 2;
        end
        return -1;
    endfunction

    // Reference: one centring sweep, with the widest run at the target and the early stop
    task automatic reference_sweep(input integer slicer, input integer target, input integer first,
                                   input integer last, output integer code, output integer run_first,
                                   output integer width);
        integer start, length, below, count;
        run_first = 0;
        width = 0;
        length = 0;
        below = 0;
        start = 0;
        for (int c = first; c <= last; c++) begin
            count = window_count(slicer, c, 0);
            if (count == target) begin
                if (length == 0)
                    start = c;
                length++;
                below = 0;
            end else begin
                if (length > width) begin
                    width = length;
                    run_first = start;
                end
                length = 0;
                below = (count < target) ? below + 1 : 0;
                if (below == 4)
                    break;
            end
        end
        if (length > width) begin
            width = length;
            run_first = start;
        end
        code = (width == 0) ? -1 : run_first + (width - 1) / 2;
    endtask

    // Reference: the six trained codes for the given zeros, and each slicer's widest run
    task automatic reference_codes();
        integer code, first, width, bound;
        for (int i = 0; i < 6; i++) begin
            reference_first[i] = 0;
            reference_width[i] = 0;
        end
        for (int p = 0; p < 2; p++) begin
            reference_sweep(3 * p + 1, 512, 0, 127, code, first, width);
            reference[3 * p + 1] = (code < 0) ? reference_zeros[3 * p + 1] : code;
            reference_first[3 * p + 1] = first;
            reference_width[3 * p + 1] = width;
            bound = reference_zeros[3 * p] + reference[3 * p + 1] - reference_zeros[3 * p + 1] - 1;
            reference[3 * p] = 0;
            if (bound >= 0) begin
                reference_sweep(3 * p, 768, 0, (bound > 127) ? 127 : bound, code, first, width);
                reference[3 * p] = (code < 0) ? 0 : code;
                reference_first[3 * p] = first;
                reference_width[3 * p] = width;
            end
            bound = reference_zeros[3 * p + 2] + reference[3 * p + 1] - reference_zeros[3 * p + 1] + 1;
            reference[3 * p + 2] = 127;
            if (bound <= 127) begin
                reference_sweep(3 * p + 2, 256, (bound < 0) ? 0 : bound, 127, code, first, width);
                reference[3 * p + 2] = (code < 0) ? 127 : code;
                reference_first[3 * p + 2] = first;
                reference_width[3 * p + 2] = width;
            end
        end
    endtask

    // Whether a slicer's widest reference run reaches code 0 or 127
    function automatic bit run_at_end(input integer slicer);
        return reference_width[slicer] > 0
               && (reference_first[slicer] == 0 || reference_first[slicer] + reference_width[slicer] - 1 == 127);
    endfunction

    task automatic reference_all();
        for (int i = 0; i < 6; i++)
            reference_zeros[i] = reference_zero(i);
        reference_codes();
    endtask

    // Check a finished bring-up against the reference
    task automatic check_trained(input logic [15:0] status, input bit reached, inout string reason);
        logic [15:0] errors;
        read_codes();
        read_register(PRBS_ERRORS, errors);
        if (!reached)
            reason = {reason, " no end of bring-up;"};
        else if (!status[TRAINED] || status[9:5] != 0 || fault)
            reason = {reason, " ", flag_text(status), ";"};
        if (errors != 0)
            reason = {reason, $sformatf(" %0d PRBS errors;", errors)};
        if (cal || !calb)
            reason = {reason, " cal still asserted;"};
        for (int i = 0; i < 6; i++)
            if (got[i] != reference[i]) begin
                reason = {reason, $sformatf(" codes %0s, reference %0s;", got_text(), reference_text())};
                break;
            end
    endtask

    integer nominal_cycles;

    // Words taken on the rising edge of word_clk must continue the PRBS7 from word to word
    task automatic check_word_stream(inout string reason);
        logic [31:0] previous, current;
        logic [38:0] chain;
        integer wrong;
        wrong = 0;
        @(posedge word_clk);
        previous = word;
        repeat (64) begin
            @(posedge word_clk);
            current = word;
            chain[38:32] = previous[6:0];
            for (int i = 31; i >= 0; i--)
                chain[i] = chain[i + 7] ^ chain[i + 6];
            if (chain[31:0] != current)
                wrong++;
            previous = current;
        end
        if (wrong != 0)
            reason = {reason, $sformatf(" %0d of 64 words do not continue the PRBS7;", wrong)};
    endtask

    // Nominal bring-up, and calibration under the table's residual of live data
    task automatic case_nominal();
        logic [15:0] status, value;
        bit reached;
        integer flip_code, model, zero;
        string reason, cal_reason;
        real flip, best;
        reason = "";
        cal_reason = "";
        reset_all();
        reference_all();
        run_to_end(status, reached);
        nominal_cycles = cycles;
        check_trained(status, reached, reason);
        for (int i = 0; i < 6; i++) begin
            model = emulator.model_codes[i];
            if (got[i] - model > 1 || model - got[i] > 1) begin
                reason = {reason, $sformatf(" codes %0s against the model's %0d %0d %0d %0d %0d %0d;", got_text(),
                          emulator.model_codes[0], emulator.model_codes[1], emulator.model_codes[2],
                          emulator.model_codes[3], emulator.model_codes[4], emulator.model_codes[5])};
                break;
            end
        end
        check_word_stream(reason);
        if (nominal_cycles > 260000)
            reason = {reason, $sformatf(" bring-up took %0d cycles;", nominal_cycles)};
        if (reason == "")
            $display("nominal: codes %0s in %0d cycles, widest runs %0s", got_text(), nominal_cycles, runs_text());
        report("nominal", reason);

        // Zeros: the count rule's, and within a code of where each slicer flips at zero input
        for (int i = 0; i < 6; i++) begin
            read_register(ZERO + 5'(i), value);
            best = 1.0e12;
            flip_code = -1;
            for (int c = 0; c < 128; c++) begin
                flip = flip_uv(i, c);
                if (flip < best && -flip < best) begin
                    best = (flip < 0) ? -flip : flip;
                    flip_code = c;
                end
            end
            zero = value;
            if (zero != reference_zeros[i] || zero - flip_code > 1 || flip_code - zero > 1)
                cal_reason = {cal_reason, $sformatf(
                    " zero %0d is %0d, reference %0d, flip code %0d, cal samples centred at %0d uV;", i, zero,
                    reference_zeros[i], flip_code, cal_centre(i / 3))};
        end
        report("cal_under_data", cal_reason);
    endtask

    // The pattern started at other word offsets trains the same codes
    task automatic case_word_offsets();
        logic [15:0] status;
        bit reached;
        integer starts [0:2];
        string reason, this_reason;
        starts[0] = 1;
        starts[1] = 37;
        starts[2] = 126;
        reason = "";
        for (int s = 0; s < 3; s++) begin
            this_reason = "";
            reset_all();
            emulator.set_start(starts[s]);
            reference_all();
            run_to_end(status, reached);
            check_trained(status, reached, this_reason);
            if (this_reason != "")
                reason = {reason, $sformatf(" start %0d:%0s", starts[s], this_reason)};
        end
        report("word_offsets", reason);
    endtask

    // A stuck slicer never finds both edges and ends in the calibration time-out
    task automatic case_stuck_slicer();
        logic [15:0] status;
        bit reached;
        string reason;
        reason = "";
        reset_all();
        emulator.stuck[4] = 2;
        emulator.refresh();
        run_to_end(status, reached);
        if (!reached)
            reason = " no end of bring-up;";
        else if (!status[CALIBRATION_FLAG] || status[TRAINED] || !fault)
            reason = {" ", flag_text(status), ";"};
        if (cal || !calb)
            reason = {reason, " cal still asserted;"};
        if (cycles < 110 * 1024)
            reason = {reason, $sformatf(" stopped after %0d cycles, before the time-out;", cycles)};
        report("stuck_slicer", reason);
    endtask

    // Scale each phase's ISI about its level means until the mid sub-eye is closed by 25 mV
    real level_mean [0:7];

    task automatic close_mid_eye(output real scale);
        integer members, level;
        real top, bottom, spread, gap, needed;
        scale = 0.0;
        for (int p = 0; p < 2; p++) begin
            for (int l = 0; l < 4; l++) begin
                level_mean[4 * p + l] = 0.0;
                members = 0;
                for (int k = 0; k < PERIOD; k++)
                    if ((emulator.level_of(k) + 3) / 2 == l) begin
                        level_mean[4 * p + l] = level_mean[4 * p + l] + $itor(data(p, k));
                        members++;
                    end
                level_mean[4 * p + l] = level_mean[4 * p + l] / members;
            end
            top = 1.0e12;
            bottom = -1.0e12;
            for (int k = 0; k < PERIOD; k++) begin
                if (emulator.level_of(k) == 1 && data(p, k) < top)
                    top = data(p, k);
                if (emulator.level_of(k) == -1 && data(p, k) > bottom)
                    bottom = data(p, k);
            end
            spread = (level_mean[4 * p + 2] - top) + (bottom - level_mean[4 * p + 1]);
            gap = level_mean[4 * p + 2] - level_mean[4 * p + 1];
            if (spread > 0.0) begin
                needed = (gap + 25000.0) / spread;
                if (needed > scale)
                    scale = needed;
            end
        end
        for (int p = 0; p < 2 && scale > 0.0; p++)
            for (int k = 0; k < PERIOD; k++) begin
                level = 4 * p + (emulator.level_of(k) + 3) / 2;
                emulator.data_uv[p * PERIOD + k] = $rtoi(level_mean[level] + scale * (data(p, k) - level_mean[level]));
            end
    endtask

    // A closed mid sub-eye must not end trained
    task automatic case_closed_mid();
        logic [15:0] status;
        bit reached;
        real scale;
        string reason;
        reason = "";
        reset_all();
        close_mid_eye(scale);
        emulator.refresh();
        if (scale <= 1.0) begin
            report("closed_mid", "the table's ISI could not be scaled to close the mid sub-eye");
            return;
        end
        write_register(CONTROL, RESTART);
        run_to_end(status, reached);
        if (!reached)
            reason = " no end of bring-up;";
        else if (status[TRAINED] || !fault ||
                 !(status[CENTRING_FLAG] || status[CHECK_FLAG] || status[CHECK_TIMEOUT_FLAG]))
            reason = {" ", flag_text(status), ";"};
        if (cal || !calb)
            reason = {reason, " cal still asserted;"};
        if (reason == "")
            $display("closed_mid: ISI scaled by %0.2f, %0s", scale, flag_text(status));
        report("closed_mid", reason);
    endtask

    // One miscount inside the mid band must not end the sweep
    task automatic case_miscount();
        logic [15:0] status;
        bit reached;
        integer code, first, width, lower_middle, flip;
        string reason;
        reason = "";
        reset_all();
        reference_sweep(1, 512, 0, 127, code, first, width);
        if (width < 8) begin
            report("miscount", $sformatf("the p0 mid band is %0d codes, too narrow for the case", width));
            return;
        end

        // Drop one symbol at the sixth code of the band, or nearer the bottom of a narrow one
        emulator.miscount_slicer = 1;
        emulator.miscount_code = first + ((width >= 12) ? 5 : width / 2 - 1);
        flip = flip_uv(1, emulator.miscount_code);
        emulator.miscount_position = -1;
        for (int k = 0; k < PERIOD && emulator.miscount_position < 0; k++)
            if (data(0, k) > flip)
                emulator.miscount_position = k;
        emulator.refresh();
        lower_middle = first + (emulator.miscount_code - first - 1) / 2;
        reference_all();
        if (reference[1] <= emulator.miscount_code)
            reason = $sformatf(" the reference keeps the lower run (code %0d);", reference[1]);
        write_register(CONTROL, RESTART);
        run_to_end(status, reached);
        check_trained(status, reached, reason);
        if (got[1] == lower_middle)
            reason = {reason, " the sweep stopped at the miscount;"};
        if (reason == "")
            $display("miscount: band %0d to %0d, miscount at %0d, p0 mid at %0d", first, first + width - 1,
                     emulator.miscount_code, got[1]);
        report("miscount", reason);
    endtask

    // Outer samples beyond the ends of the DAC range
    task automatic case_outer_samples();
        logic [15:0] status;
        bit reached;
        integer shift, top, bottom, beyond;
        string reason;
        reason = "";
        reset_all();

        // Push the +3 and -3 samples out until most lie past codes 127 and 0
        shift = 0;
        for (int p = 0; p < 2; p++) begin
            top = flip_uv(3 * p + 2, 127);
            bottom = flip_uv(3 * p, 0);
            for (int k = 0; k < PERIOD; k++) begin
                if (emulator.level_of(k) == 3 && top + 20000 - data(p, k) > shift)
                    shift = top + 20000 - data(p, k);
                if (emulator.level_of(k) == -3 && data(p, k) - bottom + 20000 > shift)
                    shift = data(p, k) - bottom + 20000;
            end
        end
        shift = shift / 2;
        beyond = 0;
        for (int p = 0; p < 2; p++) begin
            top = flip_uv(3 * p + 2, 127);
            for (int k = 0; k < PERIOD; k++) begin
                if (emulator.level_of(k) == 3)
                    emulator.data_uv[p * PERIOD + k] = data(p, k) + shift;
                if (emulator.level_of(k) == -3)
                    emulator.data_uv[p * PERIOD + k] = data(p, k) - shift;
                if (emulator.level_of(k) == 3 && data(p, k) > top)
                    beyond++;
            end
        end
        emulator.refresh();
        if (beyond < 20)
            reason = $sformatf(" only %0d +3 samples lie beyond code 127;", beyond);
        reference_all();
        write_register(CONTROL, RESTART);
        run_to_end(status, reached);
        check_trained(status, reached, reason);
        if (reason == "")
            $display("outer_samples: %0d of 64 +3 samples beyond code 127", beyond);
        report("outer_samples", reason);
    endtask

    // A known positive offset moves its slicer's code down by offset/step
    task automatic case_offset_sign();
        logic [15:0] status;
        bit reached;
        integer added, moved;
        real step;
        integer unshifted [0:5];
        real predicted;
        string reason;
        reason = "";
        reset_all();
        reference_all();
        for (int i = 0; i < 6; i++)
            unshifted[i] = reference[i];
        added = 12000;
        emulator.offset_uv[1] = flip_uv(1, 64) + added;
        emulator.refresh();
        reference_all();
        write_register(CONTROL, RESTART);
        run_to_end(status, reached);
        check_trained(status, reached, reason);
        moved = got[1] - unshifted[1];
        // Take p0 mid's own threshold step over the eight codes below its code
        step = (flip_uv(1, unshifted[1]) - flip_uv(1, unshifted[1] - 8)) / 8.0;
        predicted = -1.0 * added / step;
        if (moved - predicted > 1.0 || predicted - moved > 1.0)
            reason = {reason, $sformatf(" p0 mid moved %0d codes for %0.2f;", moved, predicted)};
        for (int i = 0; i < 6; i++)
            if (i != 1 && got[i] != unshifted[i])
                reason = {reason, $sformatf(" slicer %0d moved as well;", i)};
        if (reason == "")
            $display("offset_sign: +%0d uV on p0 mid moved its code by %0d (%0.2f expected)", added, moved,
                     predicted);
        report("offset_sign", reason);
    endtask

    // A DAC slower than the default wait, with the wait raised to eight time constants
    task automatic case_slow_dac();
        logic [15:0] status;
        bit reached;
        integer tau, wait_cycles;
        string reason;
        reason = "";
        reset_all();
        tau = emulator.tau_ps;
        tau = 4 * tau;
        emulator.set_tau(tau);
        wait_cycles = (8 * tau + 3999) / 4000;
        if (wait_cycles <= DEFAULT_WAIT)
            reason = $sformatf(" tau %0d ps is not slower than the default wait;", tau);
        if (nominal_cycles == 0)
            reason = {reason, " the nominal case did not run first;"};
        reference_all();
        write_register(SETTLE_WAIT, 16'(wait_cycles));
        write_register(CONTROL, RESTART);
        cycles = 0;
        run_to_end(status, reached);
        check_trained(status, reached, reason);
        if (cycles < nominal_cycles + 300 * (wait_cycles - DEFAULT_WAIT))
            reason = {reason, $sformatf(" bring-up took %0d cycles, too few for a wait of %0d;", cycles, wait_cycles)};
        if (reason == "")
            $display("slow_dac: tau %0d ps, wait %0d cycles, %0d cycles", tau, wait_cycles, cycles);
        report("slow_dac", reason);
    endtask

    // Hold, continue, restart, override and every time-out
    task automatic case_control();
        logic [15:0] status, value;
        bit reached;
        integer mid_before;
        string reason;
        reason = "";
        reset_all();
        reference_all();

        // Hold after calibration, with an override early in it
        write_register(CONTROL, HOLD);
        repeat (1000) @(posedge clk250);
        mid_before = p0_mid;
        write_register(CONTROL, HOLD | OVERRIDE);
        write_register(CODE, 16'd100);
        repeat (4) @(posedge clk250);
        read_register(STATUS, status);
        if (p0_lo != 100 || p0_mid != mid_before || status[2:0] != 1 || !cal)
            reason = {reason, $sformatf(" override during calibration gave p0_lo %0d, step %0d, cal %0d;", p0_lo,
                      status[2:0], cal)};
        write_register(CONTROL, HOLD);
        write_register(CODE + 5'd1, 16'd5);
        repeat (4) @(posedge clk250);
        if (p0_lo == 100 || p0_mid == 5)
            reason = {reason, " codes kept the override or took a write without it;"};
        wait_status(16'h000f, 16'h0008, LIMIT, status, reached);
        if (!reached || cal || !calb)
            reason = {reason, " no hold after calibration, or cal asserted in it;"};
        for (int i = 0; i < 6; i++) begin
            read_register(ZERO + 5'(i), value);
            if (value != reference_zeros[i])
                reason = {reason, $sformatf(" zero %0d is %0d, reference %0d;", i, value, reference_zeros[i])};
        end

        // A write with neither restart nor continue starts nothing
        write_register(CONTROL, HOLD);
        repeat (1000) @(posedge clk250);
        read_register(STATUS, status);
        if (status[3:0] != 4'h8)
            reason = {reason, " a plain control write moved the sequence on;"};

        // Centring time-out
        write_register(CENTRING_TIMEOUT, 16'd1);
        write_register(CONTROL, HOLD | CONTINUE);
        run_to_end(status, reached);
        if (!reached || !status[CENTRING_TIMEOUT_FLAG] || status[TRAINED] || cal || !calb || !fault)
            reason = {reason, " centring time-out: ", flag_text(status), ";"};

        // Continue after a time-out starts nothing
        write_register(CONTROL, CONTINUE);
        repeat (1000) @(posedge clk250);
        read_register(STATUS, status);
        if (status[3:0] != 0 || !status[CENTRING_TIMEOUT_FLAG])
            reason = {reason, " continue after a time-out moved the sequence;"};

        // Restart with hold, step by step, into the check time-out
        write_register(CENTRING_TIMEOUT, 16'd144);
        write_register(CHECK_TIMEOUT, 16'd1);
        write_register(CONTROL, HOLD | RESTART);
        repeat (4) @(posedge clk250);
        read_register(STATUS, status);
        if (status[9:5] != 0 || !cal)
            reason = {reason, " restart kept the flags or did not assert cal;"};
        for (int held = 2; held <= 4; held++) begin
            wait_status(16'h000f, 16'h0008, LIMIT, status, reached);
            if (!reached || status[9:5] != 0 || cal)
                reason = {reason, $sformatf(" no hold before step %0d: %0s;", held, flag_text(status))};
            write_register(CONTROL, HOLD | CONTINUE);
            repeat (4) @(posedge clk250);
            read_register(STATUS, status);
            if (status[2:0] != held)
                reason = {reason, $sformatf(" continue went to step %0d, not %0d;", status[2:0], held)};
        end
        run_to_end(status, reached);
        if (!reached || !status[CHECK_TIMEOUT_FLAG] || status[TRAINED] || cal || !calb || !fault)
            reason = {reason, " check time-out: ", flag_text(status), ";"};
        read_codes();
        for (int i = 0; i < 6; i++)
            if (got[i] != reference[i]) begin
                reason = {reason, $sformatf(" held codes %0s, reference %0s;", got_text(), reference_text())};
                break;
            end

        // Calibration time-out releases cal
        write_register(CHECK_TIMEOUT, 16'd5);
        write_register(CALIBRATION_TIMEOUT, 16'd1);
        write_register(CONTROL, RESTART);
        repeat (100) @(posedge clk250);
        if (!cal)
            reason = {reason, " restart did not assert cal;"};
        run_to_end(status, reached);
        if (!reached || !status[CALIBRATION_FLAG] || status[TRAINED] || cal || !calb || !fault)
            reason = {reason, " calibration time-out: ", flag_text(status), ";"};

        // Restart into a full bring-up, then override the trained codes
        write_register(CALIBRATION_TIMEOUT, 16'd110);
        write_register(CONTROL, RESTART);
        run_to_end(status, reached);
        check_trained(status, reached, reason);
        write_register(CONTROL, OVERRIDE);
        write_register(CODE + 5'd5, 16'd3);
        repeat (4) @(posedge clk250);
        read_register(STATUS, status);
        if (p1_hi != 3 || p0_mid != reference[1] || !status[TRAINED] || status[3:0] != 0 || cal)
            reason = {reason, $sformatf(" override after training gave p1_hi %0d, %0s;", p1_hi, flag_text(status))};
        write_register(CONTROL, 16'h0);
        repeat (4) @(posedge clk250);
        read_codes();
        if (got[5] != reference[5] || !trained)
            reason = {reason, " the trained codes did not return after the override;"};
        report("control", reason);
    endtask

    // Flipped symbols after lock are counted, read back and raise the check flag
    task automatic case_prbs_errors();
        localparam int EVERY = 129;
        logic [15:0] status, errors, words;
        bit reached;
        integer expected;
        string reason;
        reason = "";
        reset_all();
        hold_before_check(reached);
        if (!reached) begin
            report("prbs_errors", " no hold before the check;");
            return;
        end

        // Flip one lsb every 129 lane words once locked, so the flips fall in both halves of a word
        write_register(CONTROL, CONTINUE);
        wait_locked(4000, reached);
        if (!reached)
            reason = " the checker did not lock;";
        flip_every = EVERY;
        flip_timer = 0;
        flips = 0;
        flipping = 1;
        run_to_end(status, reached);
        flipping = 0;
        read_register(PRBS_ERRORS, errors);
        read_register(PRBS_WORDS, words);

        // Expect one wrong bit for each flip inside the check window
        expected = 2 * words / EVERY;
        if (!reached)
            reason = {reason, " no end of the check;"};
        else if (!status[CHECK_FLAG] || status[TRAINED] || status[CHECK_TIMEOUT_FLAG] || !fault || trained)
            reason = {reason, " ", flag_text(status), ";"};
        if (words < 1024)
            reason = {reason, $sformatf(" %0d words checked;", words)};
        if (errors == 0 || errors + 1 < expected || errors > expected + 1 || errors > flips)
            reason = {reason, $sformatf(" %0d errors read back for %0d flips, %0d expected in %0d words;", errors,
                      flips, expected, words)};
        if (cal || !calb)
            reason = {reason, " cal still asserted;"};
        if (reason == "")
            $display("prbs_errors: %0d errors in %0d words, %0d flips, %0s", errors, words, flips, flag_text(status));
        report("prbs_errors", reason);
    endtask

    // An input that dies after centring must not lock, and ends in the check time-out
    task automatic case_dead_input();
        logic [15:0] status, errors;
        bit reached, seen_locked;
        integer started;
        string reason;
        reason = "";
        reset_all();
        hold_before_check(reached);
        if (!reached) begin
            report("dead_input", " no hold before the check;");
            return;
        end
        dead_input = 1;
        started = cycles;
        write_register(CONTROL, CONTINUE);
        watch_check(status, reached, seen_locked);
        read_register(PRBS_ERRORS, errors);
        if (!reached)
            reason = " no end of the check;";
        else if (!status[CHECK_TIMEOUT_FLAG] || status[TRAINED] || !fault || trained)
            reason = {" ", flag_text(status), ";"};
        if (seen_locked)
            reason = {reason, $sformatf(" the checker locked on an all-zero input, %0d errors;", errors)};
        if (cycles - started < 5 * 1024)
            reason = {reason, $sformatf(" the check ended after %0d cycles, before its time-out;", cycles - started)};
        if (cal || !calb)
            reason = {reason, " cal still asserted;"};
        if (reason == "")
            $display("dead_input: no lock, %0s after %0d cycles", flag_text(status), cycles - started);
        report("dead_input", reason);
    endtask

    // A slicer stuck low: before the check it stops the lock, after lock its wrong bits are counted
    task automatic case_stuck_low();
        logic [15:0] status, errors, words;
        bit reached, seen_locked;
        integer plus3, expected;
        string reason;
        reason = "";

        // p1 hi stuck low after centring reads every +3 of phase 1 as +1
        reset_all();
        hold_before_check(reached);
        emulator.stuck[5] = 1;
        emulator.refresh();
        write_register(CONTROL, CONTINUE);
        watch_check(status, reached, seen_locked);
        if (!reached || !status[CHECK_TIMEOUT_FLAG] || status[TRAINED] || seen_locked || !fault || trained)
            reason = {" p1 hi stuck before the check: ", flag_text(status),
                      seen_locked ? ", locked;" : ";"};

        // p0 hi stuck low after lock: one wrong bit for every +3 of phase 0
        reset_all();
        hold_before_check(reached);
        write_register(CONTROL, CONTINUE);
        wait_locked(4000, reached);
        if (!reached)
            reason = {reason, " the checker did not lock before p0 hi stuck;"};
        emulator.stuck[2] = 1;
        emulator.refresh();
        run_to_end(status, reached);
        read_register(PRBS_ERRORS, errors);
        read_register(PRBS_WORDS, words);
        plus3 = 0;
        for (int k = 0; k < PERIOD; k++)
            plus3 += (emulator.level_of(k) == 3);
        expected = 8 * words * plus3 / PERIOD;
        if (!reached || !status[CHECK_FLAG] || status[TRAINED] || status[CHECK_TIMEOUT_FLAG] || !fault || trained)
            reason = {reason, " p0 hi stuck after lock: ", flag_text(status), ";"};
        if (errors + plus3 < expected || errors > expected + plus3)
            reason = {reason, $sformatf(" %0d errors in %0d words, about %0d expected;", errors, words, expected)};
        if (cal || !calb)
            reason = {reason, " cal still asserted;"};
        if (reason == "")
            $display("stuck_low: stuck before the check, no lock; stuck after lock, %0d errors in %0d words (%0d expected)",
                     errors, words, expected);
        report("stuck_low", reason);
    endtask

    // Time-outs of 0 act as 1: calibration runs 1024 cycles, and a short check window still trains
    task automatic case_timeout_zero();
        logic [15:0] status, words;
        bit reached;
        integer started, calibration_cycles;
        string reason;
        reason = "";
        reset_all();
        reference_all();

        // Calibration with a time-out of 0
        write_register(CALIBRATION_TIMEOUT, 16'd0);
        write_register(CONTROL, RESTART);
        started = cycles;
        repeat (600) @(posedge clk250);
        read_register(STATUS, status);
        if (status[2:0] != 1 || status[9:5] != 0 || !cal)
            reason = {" calibration with a time-out of 0 after 600 cycles: ", flag_text(status), ";"};
        run_to_end(status, reached);
        calibration_cycles = cycles - started;
        if (!reached || !status[CALIBRATION_FLAG] || calibration_cycles < 1024)
            reason = {reason, $sformatf(" calibration time-out after %0d cycles: %0s;", calibration_cycles,
                      flag_text(status))};

        // Check with a time-out of 0 and a window of 256 words
        write_register(CALIBRATION_TIMEOUT, 16'd110);
        write_register(CHECK_TIMEOUT, 16'd0);
        write_register(CHECK_WINDOW, 16'd256);
        write_register(CONTROL, RESTART);
        run_to_end(status, reached);
        check_trained(status, reached, reason);
        read_register(PRBS_WORDS, words);
        if (words < 256)
            reason = {reason, $sformatf(" %0d words checked;", words)};
        if (reason == "")
            $display("timeout_zero: calibration timed out after %0d cycles, check of %0d words trained",
                     calibration_cycles, words);
        report("timeout_zero", reason);
    endtask

    // A settling wait of 0 acts as 3: every code costs 260 cycles, and a fast DAC trains the reference codes
    task automatic case_short_wait();
        logic [15:0] status;
        bit reached;
        string reason;
        reason = "";
        reset_all();
        emulator.set_tau(100);
        emulator.refresh();
        reference_all();
        write_register(SETTLE_WAIT, 16'd0);
        write_register(CONTROL, RESTART);
        repeat (2) @(posedge clk250);
        clear_steps();
        run_to_end(status, reached);
        check_trained(status, reached, reason);
        if (steps < 100 || step_shortest != 260 || step_longest != 260)
            reason = {reason, $sformatf(" %0d steps of one code took %0d to %0d cycles, not 260;", steps, step_shortest,
                      step_longest)};
        if (reason == "")
            $display("short_wait: wait 0 with a 100 ps DAC trained codes %0s, %0d steps of one code each of 260 cycles",
                     got_text(), steps);
        report("short_wait", reason);
    endtask

    // A check window of 0 acts as 1: the check counts a word before it ends
    task automatic case_window_zero();
        logic [15:0] status, window, words;
        bit reached;
        string reason;
        reason = "";
        reset_all();
        reference_all();
        write_register(CHECK_WINDOW, 16'd0);
        write_register(CONTROL, RESTART);
        run_to_end(status, reached);
        check_trained(status, reached, reason);
        read_register(CHECK_WINDOW, window);
        read_register(PRBS_WORDS, words);
        if (window != 0)
            reason = {reason, $sformatf(" the check window reads %0d, not the 0 written;", window)};
        if (words < 1 || words > 2)
            reason = {reason, $sformatf(" %0d words checked, not 1 or 2;", words)};
        if (reason == "")
            $display("window_zero: a window of 0 checked %0d words and trained", words);
        report("window_zero", reason);
    endtask

    // Move a phase's -3 or +3 samples past the DAC's end, so that one outer slicer's band runs into code 0 or 127
    task automatic push_past_end(input integer slicer, input integer margin_uv);
        integer p, level, end_flip, sample, shift;
        p = slicer / 3;
        level = (slicer % 3 == 0) ? -3 : 3;
        end_flip = flip_uv(slicer, (level < 0) ? 0 : 127);
        shift = 0;
        for (int k = 0; k < PERIOD; k++)
            if (emulator.level_of(k) == level) begin
                sample = data(p, k);
                if (level < 0 && sample - end_flip + margin_uv > shift)
                    shift = sample - end_flip + margin_uv;
                if (level > 0 && end_flip - sample + margin_uv > shift)
                    shift = end_flip - sample + margin_uv;
            end
        for (int k = 0; k < PERIOD; k++)
            if (emulator.level_of(k) == level)
                emulator.data_uv[p * PERIOD + k] = data(p, k) + ((level < 0) ? -shift : shift);
        emulator.refresh();
    endtask

    // A band cut off by the DAC's end raises the centring flag; the other slicers train as usual
    task automatic band_at_end(input string name, input integer slicer, output string reason);
        logic [15:0] status, errors;
        bit reached;
        reason = "";
        reset_all();
        reference_all();
        for (int i = 0; i < 6; i++)
            if (run_at_end(i))
                reason = {reason, $sformatf(" slicer %0d reaches an end of the DAC on the unchanged table;", i)};
        push_past_end(slicer, 10000);
        reference_all();
        if (!run_at_end(slicer))
            reason = {reason, $sformatf(" slicer %0d's widest run is %0d to %0d, short of the DAC's end;", slicer,
                      reference_first[slicer], reference_first[slicer] + reference_width[slicer] - 1)};
        if (reference_width[slicer] < 8)
            reason = {reason, $sformatf(" slicer %0d's run is only %0d codes wide;", slicer, reference_width[slicer])};
        write_register(CONTROL, RESTART);
        run_to_end(status, reached);
        read_codes();
        read_register(PRBS_ERRORS, errors);

        // Expect the centring flag alone, with the check run to its end
        if (!reached)
            reason = {reason, " no end of bring-up;"};
        else if (!status[CENTRING_FLAG] || status[TRAINED] || status[CALIBRATION_FLAG] || status[CENTRING_TIMEOUT_FLAG]
                 || status[CHECK_TIMEOUT_FLAG] || status[CHECK_FLAG] || !fault || trained)
            reason = {reason, " ", flag_text(status), ";"};
        if (errors != 0)
            reason = {reason, $sformatf(" %0d PRBS errors;", errors)};
        if (cal || !calb)
            reason = {reason, " cal still asserted;"};
        for (int i = 0; i < 6; i++)
            if (got[i] != reference[i]) begin
                reason = {reason, $sformatf(" codes %0s, reference %0s;", got_text(), reference_text())};
                break;
            end
        if (reason == "")
            $display("%0s: slicer %0d's run %0d to %0d raised the centring flag, codes %0s", name, slicer,
                     reference_first[slicer], reference_first[slicer] + reference_width[slicer] - 1, got_text());
    endtask

    // Run p0 lo's band into code 0, and p1 hi's into code 127
    task automatic case_band_at_bottom();
        string reason;
        band_at_end("band_at_bottom", 0, reason);
        report("band_at_bottom", reason);
    endtask

    task automatic case_band_at_top();
        string reason;
        band_at_end("band_at_top", 5, reason);
        report("band_at_top", reason);
    endtask

    // Whether a case is in the +cases list
    function automatic bit chosen(input string name);
        integer from;
        if (selected == "all")
            return 1;
        from = 0;
        for (int i = 0; i <= selected.len(); i++)
            if (i == selected.len() || selected[i] == ",") begin
                if (selected.substr(from, i - 1) == name)
                    return 1;
                from = i + 1;
            end
        return 0;
    endfunction

    initial begin
        clk250 = 0;
        rst = 1;
        running = 0;
        cycles = 0;
        failures = 0;
        cases = 0;
        nominal_cycles = 0;
        reg_addr = STATUS;
        reg_wdata = '0;
        reg_write = 0;
        for (int i = 0; i < 6; i++) begin
            pin_code[i] = 7'd64;
            pin_changed[i] = 0;
        end
        clear_steps();
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "ovaleye_tb: no +table=PATH given");
        if (!$value$plusargs("cases=%s", selected))
            selected = "all";

        if (chosen("nominal")) case_nominal();
        if (chosen("word_offsets")) case_word_offsets();
        if (chosen("stuck_slicer")) case_stuck_slicer();
        if (chosen("closed_mid")) case_closed_mid();
        if (chosen("miscount")) case_miscount();
        if (chosen("outer_samples")) case_outer_samples();
        if (chosen("offset_sign")) case_offset_sign();
        if (chosen("slow_dac")) case_slow_dac();
        if (chosen("control")) case_control();
        if (chosen("prbs_errors")) case_prbs_errors();
        if (chosen("dead_input")) case_dead_input();
        if (chosen("stuck_low")) case_stuck_low();
        if (chosen("timeout_zero")) case_timeout_zero();
        if (chosen("short_wait")) case_short_wait();
        if (chosen("window_zero")) case_window_zero();
        if (chosen("band_at_bottom")) case_band_at_bottom();
        if (chosen("band_at_top")) case_band_at_top();
        $display("ovaleye_tb: %0d cases, %0d failed", cases, failures);
        $finish;
    end

endmodule
