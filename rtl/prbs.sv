// ----------------------------------------------------------------------------
// prbs.sv    PRBS7 word generator and checker
// ----------------------------------------------------------------------------

// The generator and the checker share this file, so the name matches neither module.
/* verilator lint_off DECLFILENAME */

// x^7 + x^6 + 1 from seed 7'h7F, sixteen bits a word, bit 15 first
module prbs_gen (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    output logic [15:0] word
);

    localparam logic [6:0] SEED = 7'h7F;

    logic [6:0] state;
    logic [6:0] advanced;

    always_comb begin
        advanced = state;
        for (int index = 15; index >= 0; index--) begin
            word[index] = advanced[6];
            advanced    = {advanced[5:0], advanced[6] ^ advanced[5]};
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= SEED;
        else if (run)
            state <= advanced;
        else
            state <= SEED;
    end

endmodule


// Locks onto the first received word that obeys the recurrence throughout and does not end in seven
// zeros (an idle line of zeros obeys it too), then runs free and counts every bit that differs from
// its prediction.
module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic        valid,
    input  logic [15:0] word,
    output logic [15:0] errors
);

    logic [6:0]  history;
    logic        synced;
    logic [15:0] predicted;
    logic [6:0]  advanced;
    logic        consistent;
    logic [4:0]  wrong;

    // prediction from the last seven bits
    always_comb begin
        advanced = history;
        for (int index = 15; index >= 0; index--) begin
            predicted[index] = advanced[6] ^ advanced[5];
            advanced         = {advanced[5:0], predicted[index]};
        end
    end

    // bit n = bit n-7 xor bit n-6 within the word
    always_comb begin
        consistent = 1'b1;
        for (int index = 8; index >= 0; index--)
            if (word[index] != (word[index + 7] ^ word[index + 6]))
                consistent = 1'b0;
    end

    always_comb begin
        wrong = 5'd0;
        for (int index = 0; index < 16; index++)
            wrong = wrong + {4'd0, predicted[index] ^ word[index]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= 7'd0;
            synced  <= 1'b0;
            errors  <= 16'd0;
        end else begin
            if (!enable || !valid) begin
                synced <= 1'b0;
            end else if (!synced) begin
                if (consistent && word[6:0] != 7'd0) begin
                    synced  <= 1'b1;
                    history <= word[6:0];
                end
            end else begin
                history <= advanced;
            end

            // saturating count
            if (clear)
                errors <= 16'd0;
            else if (enable && valid && synced)
                errors <= ({1'b0, errors} + {12'd0, wrong} > 17'hFFFF) ? 16'hFFFF : errors + {11'd0, wrong};
        end
    end

endmodule
