// Bring-up sequencer: offset calibration, centring and PRBS7 check

module ovaleye_sequencer (
    input  logic            clk,
    input  logic            reset,
    input  logic [15:0]     d,
    input  logic [31:0]     word,
    input  logic            word_valid,
    input  logic            restart,
    input  logic            resume,
    input  logic            hold,
    input  logic [15:0]     calibration_timeout,
    input  logic [15:0]     centring_timeout,
    input  logic [15:0]     check_timeout,
    input  logic [15:0]     settle_wait,
    input  logic [6:0]      window_bottom,
    input  logic [6:0]      window_top,
    input  logic [15:0]     check_words,
    output logic [5:0][6:0] codes,
    output logic [5:0][6:0] zeros,
    output logic            cal,
    output logic [2:0]      step,
    output logic            waiting,
    output logic [4:0]      flags,
    output logic            trained,
    output logic            locked,
    output logic [15:0]     errors,
    output logic [15:0]     words
);

    // Steps, as read in the status register
    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] CALIBRATE = 3'd1;
    localparam logic [2:0] CENTRE0 = 3'd2;
    localparam logic [2:0] CENTRE1 = 3'd3;
    localparam logic [2:0] CHECK = 3'd4;

    // Flag bits
    localparam int CALIBRATION_TIMEOUT = 0;
    localparam int CENTRING_TIMEOUT = 1;
    localparam int CHECK_TIMEOUT = 2;
    localparam int CENTRING_FLAG = 3;
    localparam int CHECK_ERRORS = 4;

    // Slicer levels
    localparam logic [1:0] LO = 2'd0;
    localparam logic [1:0] MID = 2'd1;
    localparam logic [1:0] HI = 2'd2;

    // Measurement states
    localparam logic [3:0] PREPARE = 4'd0;
    localparam logic [3:0] LIMIT = 4'd1;
    localparam logic [3:0] START = 4'd2;
    localparam logic [3:0] SETTLE = 4'd3;
    localparam logic [3:0] COUNT = 4'd4;
    localparam logic [3:0] JUDGE = 4'd5;
    localparam logic [3:0] EVALUATE = 4'd6;
    localparam logic [3:0] PLACE = 4'd7;
    localparam logic [3:0] VERIFY = 4'd8;

    localparam logic [15:0] WINDOW_LAST = 16'd253;
    localparam logic [9:0] ALL_ONES = 10'd1016;
    localparam logic [7:0] NARROWEST = 8'd4;
    localparam logic [2:0] STOP_AFTER = 3'd4;
    localparam logic [6:0] BOTTOM = 7'd0;
    localparam logic [6:0] TOP = 7'd127;
    localparam logic [6:0] MIDSCALE = 7'd64;
    localparam logic [15:0] SHORTEST_WAIT = 16'd3;

    logic             boot;
    logic [2:0]       next_step;
    logic [1:0]       level;
    logic [3:0]       measure;
    logic [15:0]      timer;
    logic [26:0]      step_cycles;
    logic [1:0][9:0]  count;
    logic [2:0]       hits0, hits1;
    logic             check_enable;
    logic             check_clear;

    // Calibration sweeps, one in each phase
    logic [1:0][6:0]  probe;
    logic [1:0]       seen_all;
    logic [1:0][6:0]  last_all;
    logic [1:0]       found;
    logic [1:0]       edge_found;
    logic [1:0][6:0]  zero_found;

    // Centring sweep of one slicer
    logic [6:0]       code;
    logic [6:0]       sweep_end;
    logic [6:0]       run_first;
    logic [7:0]       run_length;
    logic [6:0]       best_first;
    logic [7:0]       best_length;
    logic             best_top;
    logic [2:0]       below;

    // Compares of the last count, taken in JUDGE
    logic             at_target;
    logic             under;
    logic             last_code;
    logic             code_at_top;
    logic             longer;
    logic             not_shorter;
    logic [1:0]       empty;
    logic [1:0]       full;
    logic [1:0]       at_top;

    // Index of a slicer in p0_lo .. p1_hi order
    function automatic logic [2:0] slicer(input logic phase_of, input logic [1:0] which);
        return (phase_of ? 3'd3 : 3'd0) + {1'b0, which};
    endfunction

    // Split d by phase, phase 1 holding the older symbol of each pair
    logic [3:0] msb0, lsb0, msb1, lsb1;
    logic [3:0] above0, above1;

    assign msb0 = {d[13], d[9], d[5], d[1]};
    assign lsb0 = {d[12], d[8], d[4], d[0]};
    assign msb1 = {d[15], d[11], d[7], d[3]};
    assign lsb1 = {d[14], d[10], d[6], d[2]};

    // Count on the decoded level, never on one Gray bit
    assign above0 = (level == LO) ? (msb0 | lsb0) : (level == MID) ? msb0 : (msb0 & ~lsb0);
    assign above1 = (level == LO) ? (msb1 | lsb1) : (level == MID) ? msb1 : (msb1 & ~lsb1);
    assign hits0 = {2'b0, above0[0]} + {2'b0, above0[1]} + {2'b0, above0[2]} + {2'b0, above0[3]};
    assign hits1 = {2'b0, above1[0]} + {2'b0, above1[1]} + {2'b0, above1[2]} + {2'b0, above1[3]};

    // Check at least one word
    // A window of 0 would end the check at lock with no word counted, so it acts as 1.
    logic [15:0]      check_limit;

    assign check_limit = (check_words == '0) ? 16'd1 : check_words;

    // Select the slicer under centring and its target count
    logic             phase;
    logic [9:0]       target;
    logic [9:0]       total;
    logic [6:0]       next_first;
    logic [7:0]       next_length;
    logic [6:0]       kept_first;
    logic [7:0]       kept_length;
    logic             kept_top;
    logic             sweep_done;
    logic [6:0]       centre;
    logic [2:0]       following;

    assign phase = (step == CENTRE1);
    assign total = count[phase];

    always_comb begin
        case (level)
            LO: target = 10'd768;
            MID: target = 10'd512;
            default: target = 10'd256;
        endcase
    end

    // Track the runs of codes at the target, keeping the widest and the lower on a tie
    // A run that ended before this code never reaches code 127, so only a run still at the target on
    // the last code can.
    assign next_first = (at_target && run_length == '0) ? code : run_first;
    assign next_length = at_target ? run_length + 8'd1 : '0;
    assign sweep_done = (under && below == STOP_AFTER - 3'd1) || last_code;

    always_comb begin
        if (!at_target && longer) begin
            kept_first = run_first;
            kept_length = run_length;
            kept_top = 1'b0;
        end else if (sweep_done && at_target && not_shorter) begin
            kept_first = next_first;
            kept_length = next_length;
            kept_top = code_at_top;
        end else begin
            kept_first = best_first;
            kept_length = best_length;
            kept_top = best_top;
        end
    end
    assign centre = best_first + 7'((best_length - 8'd1) >> 1);

    // Find the calibration edges of both phases
    for (genvar p = 0; p < 2; p++) begin : edges
        assign edge_found[p] = !found[p] && empty[p] && seen_all[p];
        assign zero_found[p] = 7'(({1'b0, last_all[p]} + {1'b0, probe[p]}) >> 1);
    end

    // Place lo's sweep below mid and hi's above it, each from its own zero
    logic [6:0]       mid_code;
    logic [8:0]       lo_offset;
    logic [8:0]       hi_offset;
    logic [8:0]       lo_last;
    logic [8:0]       hi_first;
    logic [6:0]       hi_start;

    assign mid_code = codes[slicer(phase, MID)];
    assign hi_start = hi_first[8] ? BOTTOM : hi_first[6:0];

    // Wait at least 3 cycles after a code change
    // The pins change a cycle after the code, and the lane word loaded at the next edge still holds
    // symbols decided before that, so a shorter wait counts stale words.
    logic [15:0]      wait_cycles;

    assign wait_cycles = (settle_wait < SHORTEST_WAIT) ? SHORTEST_WAIT : settle_wait;

    // Compare the time in this step with its time-out, in units of 1024 cycles
    // The compare is registered, so a time-out stops the step one cycle late. No step times out in its
    // first 1024 cycles, so a time-out of 0 acts as 1.
    logic [15:0]      timeout;
    logic             timed_out;

    always_comb begin
        case (step)
            CALIBRATE: timeout = calibration_timeout;
            CENTRE0, CENTRE1: timeout = centring_timeout;
            default: timeout = check_timeout;
        endcase
    end

    always_comb begin
        case (step)
            CALIBRATE: following = CENTRE0;
            CENTRE0: following = CENTRE1;
            default: following = CHECK;
        endcase
    end

    ovaleye_prbs_check prbs (
        .clk(clk),
        .reset(reset),
        .enable(check_enable),
        .clear(check_clear),
        .word(word),
        .word_valid(word_valid),
        .locked(locked),
        .errors(errors),
        .words(words)
    );

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            boot <= 1'b1;
            step <= IDLE;
            next_step <= IDLE;
            waiting <= 1'b0;
            level <= LO;
            measure <= PREPARE;
            timer <= '0;
            step_cycles <= '0;
            count <= '0;
            check_enable <= 1'b0;
            check_clear <= 1'b0;
            probe <= '0;
            seen_all <= '0;
            last_all <= '0;
            found <= '0;
            code <= '0;
            sweep_end <= '0;
            run_first <= '0;
            run_length <= '0;
            best_first <= '0;
            best_length <= '0;
            best_top <= 1'b0;
            below <= '0;
            lo_offset <= '0;
            hi_offset <= '0;
            lo_last <= '0;
            hi_first <= '0;
            at_target <= 1'b0;
            under <= 1'b0;
            last_code <= 1'b0;
            code_at_top <= 1'b0;
            longer <= 1'b0;
            not_shorter <= 1'b0;
            empty <= '0;
            full <= '0;
            at_top <= '0;
            timed_out <= 1'b0;
            codes <= {6{MIDSCALE}};
            zeros <= {6{MIDSCALE}};
            cal <= 1'b0;
            flags <= '0;
            trained <= 1'b0;
        end else begin
            boot <= 1'b0;
            check_clear <= 1'b0;
            timed_out <= (step_cycles[26:10] >= {1'b0, timeout}) && (step_cycles[26:10] != '0);

            // Start from calibration after reset or on restart
            if (boot || restart) begin
                step <= CALIBRATE;
                level <= LO;
                measure <= PREPARE;
                step_cycles <= '0;
                timed_out <= 1'b0;
                waiting <= 1'b0;
                flags <= '0;
                trained <= 1'b0;
                check_enable <= 1'b0;
                check_clear <= 1'b1;

            // Go on to the held step on continue
            end else if (waiting) begin
                if (resume) begin
                    step <= next_step;
                    level <= (next_step == CHECK) ? LO : MID;
                    measure <= PREPARE;
                    step_cycles <= '0;
                    timed_out <= 1'b0;
                    waiting <= 1'b0;
                end

            end else if (step != IDLE) begin
                if (step_cycles != '1)
                    step_cycles <= step_cycles + 27'd1;

                // Stop on a time-out and release cal
                if (timed_out) begin
                    case (step)
                        CALIBRATE: flags[CALIBRATION_TIMEOUT] <= 1'b1;
                        CENTRE0, CENTRE1: flags[CENTRING_TIMEOUT] <= 1'b1;
                        default: flags[CHECK_TIMEOUT] <= 1'b1;
                    endcase
                    step <= IDLE;
                    cal <= 1'b0;
                    check_enable <= 1'b0;
                end else begin
                    case (measure)

                        // Find the ends of lo's and hi's sweeps in two steps
                        PREPARE: begin
                            measure <= LIMIT;
                            lo_offset <= {2'b0, mid_code} - {2'b0, zeros[slicer(phase, MID)]} - 9'd1;
                            hi_offset <= {2'b0, mid_code} - {2'b0, zeros[slicer(phase, MID)]} + 9'd1;
                        end
                        LIMIT: begin
                            measure <= START;
                            lo_last <= {2'b0, zeros[slicer(phase, LO)]} + lo_offset;
                            hi_first <= {2'b0, zeros[slicer(phase, HI)]} + hi_offset;
                        end

                        // Set the codes for a new sweep
                        START: begin
                            measure <= SETTLE;
                            timer <= wait_cycles;
                            run_first <= '0;
                            run_length <= '0;
                            best_first <= '0;
                            best_length <= '0;
                            best_top <= 1'b0;
                            below <= '0;
                            case (step)
                                CALIBRATE: begin
                                    cal <= 1'b1;
                                    probe <= {2{window_bottom}};
                                    seen_all <= '0;
                                    found <= '0;
                                    for (int p = 0; p < 2; p++) begin
                                        codes[slicer(p[0], LO)] <= (level == LO) ? window_bottom : BOTTOM;
                                        codes[slicer(p[0], MID)] <= (level == MID) ? window_bottom
                                                                  : (level == LO) ? TOP : BOTTOM;
                                        codes[slicer(p[0], HI)] <= (level == HI) ? window_bottom : TOP;
                                    end
                                end
                                CENTRE0, CENTRE1: begin
                                    cal <= 1'b0;
                                    case (level)
                                        MID: begin
                                            code <= BOTTOM;
                                            sweep_end <= TOP;
                                            codes[slicer(phase, LO)] <= BOTTOM;
                                            codes[slicer(phase, MID)] <= BOTTOM;
                                            codes[slicer(phase, HI)] <= TOP;
                                        end
                                        LO: begin
                                            code <= BOTTOM;
                                            sweep_end <= (lo_last > {2'b0, TOP}) ? TOP : lo_last[6:0];
                                            codes[slicer(phase, LO)] <= BOTTOM;

                                            // Skip a sweep that has no codes below mid
                                            if (lo_last[8]) begin
                                                flags[CENTRING_FLAG] <= 1'b1;
                                                level <= HI;
                                                measure <= PREPARE;
                                            end
                                        end
                                        default: begin
                                            code <= hi_start;
                                            sweep_end <= TOP;
                                            codes[slicer(phase, HI)] <= hi_start;

                                            // Skip a sweep that has no codes above mid
                                            if (!hi_first[8] && hi_first > {2'b0, TOP}) begin
                                                flags[CENTRING_FLAG] <= 1'b1;
                                                codes[slicer(phase, HI)] <= TOP;
                                                step_end();
                                            end
                                        end
                                    endcase
                                end
                                default: begin
                                    cal <= 1'b0;
                                    check_enable <= 1'b0;
                                end
                            endcase
                        end

                        // Wait for the DAC, then count or check
                        SETTLE: begin
                            if (timer == '0) begin
                                count <= '0;
                                timer <= WINDOW_LAST;
                                measure <= (step == CHECK) ? VERIFY : COUNT;
                                if (step == CHECK)
                                    check_enable <= 1'b1;
                            end else begin
                                timer <= timer - 16'd1;
                            end
                        end

                        // Count 254 words of d
                        COUNT: begin
                            count[0] <= count[0] + {7'b0, hits0};
                            count[1] <= count[1] + {7'b0, hits1};
                            if (timer == '0)
                                measure <= JUDGE;
                            else
                                timer <= timer - 16'd1;
                        end

                        // Register the compares on the count
                        JUDGE: begin
                            measure <= EVALUATE;
                            at_target <= (total == target);
                            under <= (total < target);
                            last_code <= (code == sweep_end);
                            code_at_top <= (code == TOP);
                            longer <= (run_length > best_length);
                            not_shorter <= (run_length >= best_length);
                            for (int p = 0; p < 2; p++) begin
                                empty[p] <= (count[p] == '0);
                                full[p] <= (count[p] == ALL_ONES);
                                at_top[p] <= (probe[p] >= window_top);
                            end
                        end

                        EVALUATE: begin
                            measure <= SETTLE;
                            timer <= wait_cycles;
                            if (step == CALIBRATE) begin

                                // Step each phase's slicer up, back to the bottom after the top
                                for (int p = 0; p < 2; p++) begin
                                    if (edge_found[p]) begin
                                        found[p] <= 1'b1;
                                        zeros[slicer(p[0], level)] <= zero_found[p];
                                    end else if (!found[p]) begin
                                        if (full[p]) begin
                                            seen_all[p] <= 1'b1;
                                            last_all[p] <= probe[p];
                                        end
                                        if (at_top[p]) begin
                                            probe[p] <= window_bottom;
                                            seen_all[p] <= 1'b0;
                                            codes[slicer(p[0], level)] <= window_bottom;
                                        end else begin
                                            probe[p] <= probe[p] + 7'd1;
                                            codes[slicer(p[0], level)] <= probe[p] + 7'd1;
                                        end
                                    end
                                end

                                // Go on once both phases have their zero, leaving every DAC at its zero after hi
                                if ((found | edge_found) == 2'b11) begin
                                    if (level == HI) begin
                                        codes <= zeros;
                                        for (int p = 0; p < 2; p++)
                                            if (edge_found[p])
                                                codes[slicer(p[0], HI)] <= zero_found[p];
                                        step_end();
                                    end else begin
                                        level <= level + 2'd1;
                                        measure <= PREPARE;
                                    end
                                end

                            end else begin
                                run_first <= next_first;
                                run_length <= next_length;
                                best_first <= kept_first;
                                best_length <= kept_length;
                                best_top <= kept_top;
                                below <= under ? below + 3'd1 : '0;

                                if (!sweep_done) begin
                                    code <= code + 7'd1;
                                    codes[slicer(phase, level)] <= code + 7'd1;
                                end else begin
                                    measure <= PLACE;
                                end
                            end
                        end

                        // Set the slicer at the middle of the widest run
                        // A run that reaches code 0 or 127 may be a band cut off by the DAC's range, so it
                        // raises the flag as a narrow run does. The middle of the part in reach is still the
                        // safest code, and the other slicers are centred and checked as usual.
                        PLACE: begin
                            if (best_length < NARROWEST || best_first == BOTTOM || best_top)
                                flags[CENTRING_FLAG] <= 1'b1;
                            case (level)
                                MID: begin
                                    codes[slicer(phase, MID)] <= (best_length == '0)
                                                                 ? zeros[slicer(phase, MID)] : centre;
                                    level <= LO;
                                    measure <= PREPARE;
                                end
                                LO: begin
                                    codes[slicer(phase, LO)] <= (best_length == '0) ? BOTTOM : centre;
                                    level <= HI;
                                    measure <= PREPARE;
                                end
                                default: begin
                                    codes[slicer(phase, HI)] <= (best_length == '0) ? TOP : centre;
                                    step_end();
                                end
                            endcase
                        end

                        // Check until the window of words is done
                        default: begin
                            if (locked && words >= check_limit) begin
                                if (errors != '0)
                                    flags[CHECK_ERRORS] <= 1'b1;
                                trained <= (flags == '0) && (errors == '0);
                                check_enable <= 1'b0;
                                step <= IDLE;
                            end
                        end
                    endcase
                end
            end
        end
    end

    // End a step: go on, or hold until continue is written
    task automatic step_end();
        cal <= 1'b0;
        step_cycles <= '0;
        timed_out <= 1'b0;
        if (hold) begin
            step <= IDLE;
            waiting <= 1'b1;
            next_step <= following;
        end else begin
            step <= following;
            level <= (following == CHECK) ? LO : MID;
            measure <= PREPARE;
        end
    endtask

endmodule
