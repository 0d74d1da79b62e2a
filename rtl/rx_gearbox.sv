// ----------------------------------------------------------------------------
// rx_gearbox.sv    demux4 nibbles to aligned 16-bit words
// ----------------------------------------------------------------------------

module rx_gearbox (
    input  logic        clk1g,
    input  logic        rst_n,
    input  logic [3:0]  rise,
    input  logic [3:0]  fall,
    input  logic [3:0]  early,
    input  logic [3:0]  late,
    input  logic [3:0]  offset,
    output logic        clk_word,
    output logic        rst_word_n,
    output logic [15:0] word,
    output logic [7:0]  data_rise,
    output logic [7:0]  data_early,
    output logic [7:0]  data_late
);

    // ------------------------------------------------------------------------
    // Reset release and word clock
    // ------------------------------------------------------------------------

    logic rst1g_n;

    reset_sync release1g (.clk(clk1g), .rst_n(rst_n), .rst_sync_n(rst1g_n));

    always_ff @(posedge clk1g or negedge rst1g_n) begin
        if (!rst1g_n)
            clk_word <= 1'b0;
        else
            clk_word <= ~clk_word;
    end

    reset_sync release_word (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));

    // ------------------------------------------------------------------------
    // Serial order at 1 GHz
    // ------------------------------------------------------------------------

    // The falling sampler's demux4 delivers each bit one bit of its own stream late, so the last
    // bit of a nibble pair is q3 of the next falling nibble.
    logic [3:0]  rise_held, early_held, late_held;
    logic [2:0]  fall_held;
    logic [7:0]  chunk;
    logic [7:0]  last_chunk;
    logic [7:0]  rise_history, early_history, late_history;

    assign chunk = {rise_held[3], fall_held[2], rise_held[2], fall_held[1],
                    rise_held[1], fall_held[0], rise_held[0], fall[3]};

    always_ff @(posedge clk1g or negedge rst1g_n) begin
        if (!rst1g_n) begin
            rise_held     <= 4'd0;
            fall_held     <= 3'd0;
            early_held    <= 4'd0;
            late_held     <= 4'd0;
            last_chunk    <= 8'd0;
        end else begin
            rise_held  <= rise;
            fall_held  <= fall[2:0];
            early_held <= early;
            late_held  <= late;
            last_chunk <= chunk;
        end
    end

    // Handed over on the 1 GHz edge where the word clock falls, so the word clock rises a whole
    // 1 GHz period after they change, whatever order a simulator updates the two in.
    logic [15:0] serial_pair;

    always_ff @(posedge clk1g or negedge rst1g_n) begin
        if (!rst1g_n) begin
            serial_pair   <= 16'd0;
            rise_history  <= 8'd0;
            early_history <= 8'd0;
            late_history  <= 8'd0;
        end else if (clk_word) begin
            serial_pair   <= {last_chunk, chunk};
            rise_history  <= {rise_held, rise};
            early_history <= {early_held, early};
            late_history  <= {late_held, late};
        end
    end

    // ------------------------------------------------------------------------
    // Barrel shift at the word clock
    // ------------------------------------------------------------------------

    logic [15:0] current, previous;
    logic [31:0] joined;

    assign joined = {previous, current};

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            current    <= 16'd0;
            previous   <= 16'd0;
            word       <= 16'd0;
            data_rise  <= 8'd0;
            data_early <= 8'd0;
            data_late  <= 8'd0;
        end else begin
            current    <= serial_pair;
            previous   <= current;
            word       <= joined[{1'b0, offset} +: 16];
            data_rise  <= rise_history;
            data_early <= early_history;
            data_late  <= late_history;
        end
    end

endmodule
