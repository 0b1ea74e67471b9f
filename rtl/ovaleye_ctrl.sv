// Ovaleye control logic

module ovaleye_ctrl (
    input  logic        clk250,
    input  logic        rst,
    input  logic [15:0] d,
    output logic [6:0]  p0_lo,
    output logic [6:0]  p0_mid,
    output logic [6:0]  p0_hi,
    output logic [6:0]  p1_lo,
    output logic [6:0]  p1_mid,
    output logic [6:0]  p1_hi,
    output logic        cal,
    output logic        calb,
    output logic [31:0] word,
    output logic        word_clk,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic        trained,
    output logic        fault
);

    // Register addresses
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
    localparam logic [4:0] CALIBRATION_WINDOW = 5'h14;
    localparam logic [4:0] CHECK_WINDOW = 5'h15;

    // Defaults: twice each step's normal length in units of 1024 cycles
    localparam logic [15:0] CALIBRATION_TIMEOUT_DEFAULT = 16'd110;
    localparam logic [15:0] CENTRING_TIMEOUT_DEFAULT = 16'd144;
    localparam logic [15:0] CHECK_TIMEOUT_DEFAULT = 16'd5;
    localparam logic [15:0] SETTLE_WAIT_DEFAULT = 16'd32;
    localparam logic [6:0]  WINDOW_BOTTOM_DEFAULT = 7'd32;
    localparam logic [6:0]  WINDOW_TOP_DEFAULT = 7'd96;
    localparam logic [15:0] CHECK_WINDOW_DEFAULT = 16'd1024;

    // Release reset two edges after rst falls; clk250 is still while rst is high
    logic [1:0] reset_sync;
    logic       reset;

    always_ff @(posedge clk250 or posedge rst) begin
        if (rst)
            reset_sync <= 2'b11;
        else
            reset_sync <= {reset_sync[0], 1'b0};
    end
    assign reset = reset_sync[1];

    // Take d on the falling edge, half a cycle after it changes
    logic [15:0] d_fall;

    always_ff @(negedge clk250 or posedge reset) begin
        if (reset)
            d_fall <= '0;
        else
            d_fall <= d;
    end

    // Retime d to the rising edge before the sequencer counts on it, to give the counters a whole cycle
    logic [15:0] d_rise;

    always_ff @(posedge clk250 or posedge reset) begin
        if (reset)
            d_rise <= '0;
        else
            d_rise <= d_fall;
    end

    // Join two words of d, the older in the upper half
    logic        second;
    logic [15:0] older;
    logic        word_valid;

    always_ff @(posedge clk250 or posedge reset) begin
        if (reset) begin
            second <= 1'b0;
            older <= '0;
            word <= '0;
            word_clk <= 1'b0;
            word_valid <= 1'b0;
        end else begin
            second <= ~second;
            word_valid <= second;
            word_clk <= ~second;
            if (second)
                word <= {older, d_fall};
            else
                older <= d_fall;
        end
    end

    // Registers
    logic            hold;
    logic            override;
    logic            restart;
    logic            resume;
    logic [15:0]     calibration_timeout;
    logic [15:0]     centring_timeout;
    logic [15:0]     check_timeout;
    logic [15:0]     settle_wait;
    logic [6:0]      window_bottom;
    logic [6:0]      window_top;
    logic [15:0]     check_window;
    logic [5:0][6:0] override_codes;
    logic [5:0][6:0] pin_codes;

    logic [5:0][6:0] sequence_codes;
    logic [5:0][6:0] zeros;
    logic            sequence_cal;
    logic [2:0]      step;
    logic            waiting;
    logic [4:0]      flags;
    logic            locked;
    logic [15:0]     errors;
    logic [15:0]     words;
    logic [15:0]     status;

    always_ff @(posedge clk250 or posedge reset) begin
        if (reset) begin
            hold <= 1'b0;
            override <= 1'b0;
            restart <= 1'b0;
            resume <= 1'b0;
            calibration_timeout <= CALIBRATION_TIMEOUT_DEFAULT;
            centring_timeout <= CENTRING_TIMEOUT_DEFAULT;
            check_timeout <= CHECK_TIMEOUT_DEFAULT;
            settle_wait <= SETTLE_WAIT_DEFAULT;
            window_bottom <= WINDOW_BOTTOM_DEFAULT;
            window_top <= WINDOW_TOP_DEFAULT;
            check_window <= CHECK_WINDOW_DEFAULT;
            override_codes <= {6{7'd64}};
        end else begin
            restart <= 1'b0;
            resume <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    CONTROL: begin
                        restart <= reg_wdata[0];
                        resume <= reg_wdata[1];
                        hold <= reg_wdata[2];
                        override <= reg_wdata[3];

                        // Start the override from the codes on the pins
                        if (reg_wdata[3] && !override)
                            override_codes <= pin_codes;
                    end
                    CALIBRATION_TIMEOUT: calibration_timeout <= reg_wdata;
                    CENTRING_TIMEOUT: centring_timeout <= reg_wdata;
                    CHECK_TIMEOUT: check_timeout <= reg_wdata;
                    SETTLE_WAIT: settle_wait <= reg_wdata;
                    CALIBRATION_WINDOW: begin
                        window_bottom <= reg_wdata[6:0];
                        window_top <= reg_wdata[14:8];
                    end
                    CHECK_WINDOW: check_window <= reg_wdata;
                    default: begin
                        if (override && reg_addr >= CODE && reg_addr < CODE + 5'd6)
                            override_codes[reg_addr - CODE] <= reg_wdata[6:0];
                    end
                endcase
            end
        end
    end

    ovaleye_sequencer sequencer (
        .clk(clk250),
        .reset(reset),
        .d(d_rise),
        .word(word),
        .word_valid(word_valid),
        .restart(restart),
        .resume(resume),
        .hold(hold),
        .calibration_timeout(calibration_timeout),
        .centring_timeout(centring_timeout),
        .check_timeout(check_timeout),
        .settle_wait(settle_wait),
        .window_bottom(window_bottom),
        .window_top(window_top),
        .check_words(check_window),
        .codes(sequence_codes),
        .zeros(zeros),
        .cal(sequence_cal),
        .step(step),
        .waiting(waiting),
        .flags(flags),
        .trained(trained),
        .locked(locked),
        .errors(errors),
        .words(words)
    );

    // Drive the pins from registers
    always_ff @(posedge clk250 or posedge reset) begin
        if (reset) begin
            pin_codes <= {6{7'd64}};
            cal <= 1'b0;
            calb <= 1'b1;
            fault <= 1'b0;
        end else begin
            pin_codes <= override ? override_codes : sequence_codes;
            cal <= sequence_cal;
            calb <= ~sequence_cal;
            fault <= |flags;
        end
    end
    assign {p1_hi, p1_mid, p1_lo, p0_hi, p0_mid, p0_lo} = pin_codes;

    // Read back one cycle after the address
    assign status = {5'b0, locked, flags[4], flags[3], flags[2], flags[1], flags[0], trained, waiting, step};

    always_ff @(posedge clk250 or posedge reset) begin
        if (reset) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CONTROL: reg_rdata <= {12'b0, override, hold, 2'b0};
                STATUS: reg_rdata <= status;
                PRBS_ERRORS: reg_rdata <= errors;
                PRBS_WORDS: reg_rdata <= words;
                CALIBRATION_TIMEOUT: reg_rdata <= calibration_timeout;
                CENTRING_TIMEOUT: reg_rdata <= centring_timeout;
                CHECK_TIMEOUT: reg_rdata <= check_timeout;
                SETTLE_WAIT: reg_rdata <= settle_wait;
                CALIBRATION_WINDOW: reg_rdata <= {1'b0, window_top, 1'b0, window_bottom};
                CHECK_WINDOW: reg_rdata <= check_window;
                default: begin
                    if (reg_addr >= ZERO && reg_addr < ZERO + 5'd6)
                        reg_rdata <= {9'b0, zeros[reg_addr - ZERO]};
                    else if (reg_addr >= CODE && reg_addr < CODE + 5'd6)
                        reg_rdata <= {9'b0, pin_codes[reg_addr - CODE]};
                    else
                        reg_rdata <= '0;
                end
            endcase
        end
    end

endmodule
