// Slicer emulator on a training table

module ovaleye_emulator (
    input  logic        clk250,
    input  logic [6:0]  p0_lo,
    input  logic [6:0]  p0_mid,
    input  logic [6:0]  p0_hi,
    input  logic [6:0]  p1_lo,
    input  logic [6:0]  p1_mid,
    input  logic [6:0]  p1_hi,
    input  logic        cal,
    output logic [15:0] d
);

    localparam int PERIOD = 127;
    localparam real SYMBOL_PS = 500.0;

    // Table, as read
    integer step_uv;
    integer tau_ps;
    integer dac_uv [0:127];
    integer offset_uv [0:5];
    integer gain_ppm [0:11];           // below and above code 64, slicer by slicer
    integer memory_uv [0:5];
    integer data_uv [0:2*PERIOD-1];
    integer cal_uv [0:2*PERIOD-1];
    integer model_codes [0:5];
    bit     table_ok;

    // Pattern bits of each position
    bit     pattern_msb [0:PERIOD-1];
    bit     pattern_lsb [0:PERIOD-1];

    // Deliberate faults of a case
    integer stuck [0:5];              // 0 free, 1 stuck low, 2 stuck high
    integer miscount_slicer;
    integer miscount_code;
    integer miscount_position;

    // Emulation state
    integer start;
    integer position;
    real    threshold [0:5];
    real    decay [0:8];
    bit     last_high [0:5];

    // Start clean; a testbench reads its table and sets its case after time 0
    initial begin
        table_ok = 0;
        start = 0;
        position = 1;
        miscount_slicer = -1;
        miscount_code = -1;
        miscount_position = -1;
        d = '0;
        for (int i = 0; i < 6; i++) begin
            stuck[i] = 0;
            threshold[i] = 0.0;
            last_high[i] = 0;
        end
        make_pattern();
    end

    // Map PRBS7 pairs onto positions, first bit as msb
    task automatic make_pattern();
        logic [6:0] state;
        bit b;
        state = 7'h7f;
        for (int k = 0; k < PERIOD; k++) begin
            for (int half = 0; half < 2; half++) begin
                b = state[6] ^ state[5];
                state = {state[5:0], b};
                if (half == 0)
                    pattern_msb[k] = b;
                else
                    pattern_lsb[k] = b;
            end
        end
    endtask

    function automatic integer level_of(input integer k);
        case ({pattern_msb[k], pattern_lsb[k]})
            2'b00: return -3;
            2'b01: return -1;
            2'b11: return 1;
            default: return 3;
        endcase
    endfunction

    task automatic set_tau(input integer value_ps);
        tau_ps = value_ps;
        for (int j = 0; j <= 8; j++)
            decay[j] = $exp(-j * SYMBOL_PS / tau_ps);
    endtask

    // Start the pattern at a symbol offset
    task automatic set_start(input integer symbols);
        start = symbols;
        position = (1 + symbols) % PERIOD;
    endtask

    // Read one item: key, count, then the values
    task automatic read_item(input integer fd, input string key, input integer count, output integer values [],
                             inout bit ok);
        reg [8*32-1:0] name;
        integer n, r, value;
        values = new[count];
        if (!ok)
            return;
        name = '0;
        n = -1;
        r = $fscanf(fd, "%s %d", name, n);
        if (r != 2 || $sformatf("%0s", name) != key || n != count) begin
            $display("emulator: expected %0s %0d in the table, found %0s %0d", key, count, name, n);
            ok = 0;
            return;
        end
        for (int i = 0; i < count; i++) begin
            r = $fscanf(fd, "%d", value);
            if (r != 1) begin
                $display("emulator: %0s holds fewer than %0d values", key, count);
                ok = 0;
                return;
            end
            values[i] = value;
        end
    endtask

    task automatic load_table(input string path);
        integer fd, r;
        string line;
        integer values [];
        bit ok;
        ok = 1;
        table_ok = 0;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("emulator: cannot open table %0s", path);
            return;
        end
        r = $fgets(line, fd);
        if (r == 0 || line.substr(0, 0) != "#") begin
            $display("emulator: table %0s does not begin with a comment line", path);
            $fclose(fd);
            return;
        end

        read_item(fd, "step_uv", 1, values, ok);
        if (ok) step_uv = values[0];
        read_item(fd, "tau_ps", 1, values, ok);
        if (ok) set_tau(values[0]);
        read_item(fd, "dac_uv", 128, values, ok);
        if (ok) for (int i = 0; i < 128; i++) dac_uv[i] = values[i];
        read_item(fd, "offset_uv", 6, values, ok);
        if (ok) for (int i = 0; i < 6; i++) offset_uv[i] = values[i];
        read_item(fd, "gain_ppm", 12, values, ok);
        if (ok) for (int i = 0; i < 12; i++) gain_ppm[i] = values[i];
        read_item(fd, "memory_uv", 6, values, ok);
        if (ok) for (int i = 0; i < 6; i++) memory_uv[i] = values[i];
        for (int p = 0; p < 2; p++) begin
            read_item(fd, p ? "data1_uv" : "data0_uv", PERIOD, values, ok);
            if (ok) for (int k = 0; k < PERIOD; k++) data_uv[p * PERIOD + k] = values[k];
        end
        for (int p = 0; p < 2; p++) begin
            read_item(fd, p ? "cal1_uv" : "cal0_uv", PERIOD, values, ok);
            if (ok) for (int k = 0; k < PERIOD; k++) cal_uv[p * PERIOD + k] = values[k];
        end
        read_item(fd, "model_codes", 6, values, ok);
        if (ok) for (int i = 0; i < 6; i++) model_codes[i] = values[i];
        $fclose(fd);

        // Check what a later step relies on
        if (ok && (step_uv <= 0 || tau_ps <= 0)) begin
            $display("emulator: step_uv and tau_ps must be positive");
            ok = 0;
        end
        for (int i = 0; ok && i < 12; i++)
            if (gain_ppm[i] <= 0) begin
                $display("emulator: gain_ppm of slicer %0d is %0d, not positive", i / 2, gain_ppm[i]);
                ok = 0;
            end
        for (int i = 1; ok && i < 128; i++)
            if (dac_uv[i] <= dac_uv[i - 1]) begin
                $display("emulator: dac_uv does not rise at code %0d", i);
                ok = 0;
            end
        // Take -1 as a threshold that the model's own centring could not place
        for (int i = 0; ok && i < 6; i++)
            if (model_codes[i] < -1 || model_codes[i] > 127) begin
                $display("emulator: model code %0d is outside -1 to 127", model_codes[i]);
                ok = 0;
            end
        if (ok)
            for (int i = 0; i < 6; i++)
                threshold[i] = dac_uv[64];
        table_ok = ok;
    endtask

    // Flip input of a slicer with its DAC at level_uv, on the gain of that side of code 64
    function automatic real flip_at(input integer slicer, input real level_uv);
        real swing;
        swing = level_uv - dac_uv[64];
        return offset_uv[slicer] + gain_ppm[2 * slicer + (swing < 0.0 ? 0 : 1)] * swing / 1.0e6;
    endfunction

    // Flip input of a settled slicer at a code, to the nearest microvolt
    function automatic integer flip_uv(input integer slicer, input integer code);
        real flip;
        flip = flip_at(slicer, dac_uv[code]);
        return $rtoi(flip < 0.0 ? flip - 0.5 : flip + 0.5);
    endfunction

    // Shift of a slicer's threshold by half its memory band toward its previous decision
    function automatic real memory_shift(input integer slicer, input bit previous_high);
        return (previous_high ? 0.5 : -0.5) * memory_uv[slicer];
    endfunction

    // Decide one symbol of one slicer with its DAC at level_uv
    function automatic bit decide(input integer slicer, input integer code, input integer k, input real level_uv,
                                  input bit calibrating);
        integer p;
        real flip;
        bit high;
        p = slicer / 3;
        flip = flip_at(slicer, level_uv) + memory_shift(slicer, last_high[slicer]);
        if (calibrating)
            high = cal_uv[p * PERIOD + k] > flip;
        else
            high = data_uv[p * PERIOD + k] > flip;
        if (!calibrating && slicer == miscount_slicer && code == miscount_code && k == miscount_position)
            high = !high;
        if (stuck[slicer] == 1)
            high = 0;
        else if (stuck[slicer] == 2)
            high = 1;
        return high;
    endfunction

    // Settled decisions of each slicer at every position, kept until its code or cal changes
    logic [PERIOD-1:0] settled [0:5];
    logic [2*PERIOD-1:0] msb_twice [0:1];
    logic [2*PERIOD-1:0] lsb_twice [0:1];
    logic [42:0] settled_key;
    logic [42:0] key;
    bit moving;

    integer table_code [0:5];
    bit     table_cal [0:5];
    real    margin [0:5];
    real    flip_code [0:5];
    integer codes [0:5];
    real    residue [0:5];
    bit     decision [0:2];
    real    moved;
    logic [15:0] next_d;
    logic [7:0] msb_bits, lsb_bits;

    // Rebuild the tables of the slicers whose code or cal has changed
    task automatic make_tables();
        integer base;
        integer flip;
        integer k;
        real sample, shifted;
        bit previous;
        for (int i = 0; i < 6; i++) begin
            if (table_code[i] != codes[i] || table_cal[i] != cal) begin
                base = (i / 3) * PERIOD;
                flip = flip_uv(i, codes[i]);
                flip_code[i] = flip;
                margin[i] = 1.0e12;

                // Go twice round the phase's positions in time order, two apart, because each
                // decision moves the next one's threshold by the memory band
                k = PERIOD - 2;
                sample = cal ? cal_uv[base + k] : data_uv[base + k];
                previous = sample > flip;
                for (int n = 0; n < 2 * PERIOD; n++) begin
                    k = (k + 2) % PERIOD;
                    sample = cal ? cal_uv[base + k] : data_uv[base + k];
                    shifted = flip + memory_shift(i, previous);
                    previous = sample > shifted;
                    settled[i][k] = previous;
                    if (n >= PERIOD && sample - shifted < margin[i] && shifted - sample < margin[i])
                        margin[i] = previous ? sample - shifted : shifted - sample;
                end
                if (!cal && i == miscount_slicer && codes[i] == miscount_code)
                    settled[i][miscount_position] = !settled[i][miscount_position];
                if (stuck[i] != 0) begin
                    settled[i] = (stuck[i] == 2) ? '1 : '0;
                    margin[i] = 1.0e12;
                end
                table_code[i] = codes[i];
                table_cal[i] = cal;
            end
        end
        for (int p = 0; p < 2; p++) begin
            msb_twice[p] = {2{settled[3 * p + 1]}};
            lsb_twice[p] = {2{settled[3 * p] ^ settled[3 * p + 2]}};
        end
    endtask

    // Place bit j of eight at d[15 - 2j] or d[14 - 2j]
    logic [15:0] spread_msb [0:255];
    logic [15:0] spread_lsb [0:255];

    initial begin
        refresh();
        for (int value = 0; value < 256; value++) begin
            spread_msb[value] = '0;
            spread_lsb[value] = '0;
            for (int j = 0; j < 8; j++) begin
                spread_msb[value][15 - 2 * j] = value[j];
                spread_lsb[value][14 - 2 * j] = value[j];
            end
        end
    end

    // Emulate eight symbols a cycle, the oldest from phase 1 into d[15:14]
    always @(posedge clk250) begin
        key = {cal, p0_lo, p0_mid, p0_hi, p1_lo, p1_mid, p1_hi};
        if (key != settled_key) begin
            codes[0] = p0_lo;
            codes[1] = p0_mid;
            codes[2] = p0_hi;
            codes[3] = p1_lo;
            codes[4] = p1_mid;
            codes[5] = p1_hi;
            make_tables();
            settled_key = key;
            moving = 1;
        end

        // Take the word from the tables once no decision can differ from them
        if (!moving) begin
            msb_bits = (msb_twice[1][position +: 8] & 8'h55) | (msb_twice[0][position +: 8] & 8'haa);
            lsb_bits = (lsb_twice[1][position +: 8] & 8'h55) | (lsb_twice[0][position +: 8] & 8'haa);
            d <= spread_msb[msb_bits] | spread_lsb[lsb_bits];
            for (int l = 0; l < 3; l++) begin
                last_high[3 + l] = settled[3 + l][(position + 6) % PERIOD];
                last_high[l] = settled[l][(position + 7) % PERIOD];
            end
            position = (position >= PERIOD - 8) ? position + 8 - PERIOD : position + 8;

        // Otherwise decide the settling slicers symbol by symbol
        end else begin
            moving = 0;
            for (int i = 0; i < 6; i++) begin
                residue[i] = threshold[i] - dac_uv[codes[i]];
                moved = flip_at(i, threshold[i]) - flip_code[i];
                if ((moved < margin[i] && moved > -margin[i]) || (residue[i] < 0.001 && residue[i] > -0.001))
                    residue[i] = 0.0;
                else
                    moving = 1;
            end
            for (int j = 0; j < 8; j++) begin
                int p;
                p = (j % 2 == 0) ? 1 : 0;
                for (int l = 0; l < 3; l++) begin
                    if (residue[3 * p + l] == 0.0)
                        decision[l] = settled[3 * p + l][position];
                    else
                        decision[l] = decide(3 * p + l, codes[3 * p + l], position,
                                             dac_uv[codes[3 * p + l]] + residue[3 * p + l] * decay[j + 1], cal);
                    last_high[3 * p + l] = decision[l];
                end
                next_d[15 - 2 * j] = decision[1];
                next_d[14 - 2 * j] = decision[0] ^ decision[2];
                position = (position == PERIOD - 1) ? 0 : position + 1;
            end
            for (int i = 0; i < 6; i++)
                threshold[i] = dac_uv[codes[i]] + residue[i] * decay[8];
            d <= next_d;
        end
    end

    // Rebuild the tables after a case changes the table or its faults
    task automatic refresh();
        settled_key = '1;
        moving = 1;
        for (int i = 0; i < 6; i++)
            table_code[i] = -1;
    endtask

endmodule
