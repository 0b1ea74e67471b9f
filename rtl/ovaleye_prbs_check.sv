// PRBS7 word checker

module ovaleye_prbs_check (
    input  logic        clk,
    input  logic        reset,
    input  logic        enable,
    input  logic        clear,
    input  logic [31:0] word,
    input  logic        word_valid,
    output logic        locked,
    output logic [15:0] errors,
    output logic [15:0] words
);

    localparam logic [3:0] LOCK_WORDS = 4'd15;

    logic [6:0]  state;
    logic        seeded;
    logic [3:0]  good;
    logic [31:0] mismatch;
    logic        dead;
    logic        compared;
    logic [31:0] expected;
    logic [4:0]  wrong_upper;
    logic [4:0]  wrong_lower;
    logic        halved;
    logic [5:0]  wrong;
    logic        counted;
    logic [16:0] sum;

    // Predict 32 bits from the last seven, oldest bit in word[31]
    logic [38:0] chain;

    assign chain[38:32] = state;
    for (genvar i = 0; i < 32; i++) begin : prbs7
        assign chain[i] = chain[i + 7] ^ chain[i + 6];
    end
    assign expected = chain[31:0];
    assign sum = {1'b0, errors} + {11'b0, wrong};

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state <= '0;
            seeded <= 1'b0;
            good <= '0;
            mismatch <= '0;
            dead <= 1'b0;
            compared <= 1'b0;
            wrong_upper <= '0;
            wrong_lower <= '0;
            halved <= 1'b0;
            wrong <= '0;
            counted <= 1'b0;
            locked <= 1'b0;
            errors <= '0;
            words <= '0;
        end else if (!enable) begin
            seeded <= 1'b0;
            good <= '0;
            compared <= 1'b0;
            halved <= 1'b0;
            counted <= 1'b0;
            locked <= 1'b0;
            if (clear) begin
                errors <= '0;
                words <= '0;
            end
        end else begin
            compared <= 1'b0;
            halved <= 1'b0;
            counted <= 1'b0;

            // Compare each new word with the prediction
            if (word_valid) begin
                seeded <= 1'b1;
                if (seeded) begin
                    mismatch <= expected ^ word;
                    dead <= (state == '0);
                    compared <= 1'b1;
                end

                // Run free once locked, so one wrong bit is counted once
                state <= (seeded && locked) ? expected[6:0] : word[6:0];
            end

            // Count a locked word's wrong bits by halves, or lock after sixteen clean words
            // A word predicted from an all-zero seed never counts as clean, because that seed predicts zeros
            // for ever and a dead input would lock. PRBS7 never holds seven zeros in a row.
            if (compared) begin
                if (locked) begin
                    wrong_upper <= 5'($countones(mismatch[31:16]));
                    wrong_lower <= 5'($countones(mismatch[15:0]));
                    halved <= 1'b1;
                end else if (mismatch == '0 && !dead) begin
                    good <= good + 4'd1;
                    if (good == LOCK_WORDS) begin
                        locked <= 1'b1;
                        errors <= '0;
                        words <= '0;
                    end
                end else begin
                    good <= '0;
                end
            end

            // Join the halves
            if (halved) begin
                wrong <= {1'b0, wrong_upper} + {1'b0, wrong_lower};
                counted <= 1'b1;
            end

            // Add them up, both counts stopping at full scale
            if (counted) begin
                errors <= sum[16] ? 16'hffff : sum[15:0];
                if (words != 16'hffff)
                    words <= words + 16'd1;
            end
        end
    end

endmodule
