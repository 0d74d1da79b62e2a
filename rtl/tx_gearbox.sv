// ----------------------------------------------------------------------------
// tx_gearbox.sv    16-bit words to the 2 GHz serialiser nibbles
// ----------------------------------------------------------------------------

module tx_gearbox (
    input  logic        clk2g,
    input  logic        rst_n,
    input  logic [15:0] preamble,
    input  logic        send_prbs,
    output logic [3:0]  q
);

    // ------------------------------------------------------------------------
    // Reset release and word clock
    // ------------------------------------------------------------------------

    logic        rst2g_n;
    logic [1:0]  count;
    logic        clk_word;
    logic        rst_word_n;

    reset_sync release2g (.clk(clk2g), .rst_n(rst_n), .rst_sync_n(rst2g_n));

    always_ff @(posedge clk2g or negedge rst2g_n) begin
        if (!rst2g_n)
            count <= 2'd0;
        else
            count <= count + 2'd1;
    end

    assign clk_word = count[1];

    reset_sync release_word (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));

    // ------------------------------------------------------------------------
    // Word source
    // ------------------------------------------------------------------------

    // send_prbs comes from the receiver's word clock
    logic [1:0]  send_sync;
    logic [15:0] prbs_word;
    logic [15:0] source;

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)
            send_sync <= 2'b00;
        else
            send_sync <= {send_sync[0], send_prbs};
    end

    prbs_gen generator (
        .clk  (clk_word),
        .rst_n(rst_word_n),
        .run  (send_sync[1]),
        .word (prbs_word)
    );

    // preamble is static while the link trains, so it is taken without a synchroniser
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)
            source <= 16'd0;
        else
            source <= send_sync[1] ? prbs_word : preamble;
    end

    // ------------------------------------------------------------------------
    // Nibbles, word bit 15 first on the line
    // ------------------------------------------------------------------------

    // source changes as count enters 2 and is loaded as count leaves 3, a 2 GHz period later
    logic [15:0] shift;

    always_ff @(posedge clk2g or negedge rst2g_n) begin
        if (!rst2g_n)
            shift <= 16'd0;
        else if (count == 2'd3)
            shift <= source;
        else
            shift <= {shift[11:0], 4'd0};
    end

    assign q = {shift[12], shift[13], shift[14], shift[15]};

endmodule
