// ----------------------------------------------------------------------------
// rx_gearbox_tb.sv    demux4 nibbles through the RX gearbox
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module rx_gearbox_tb;

    parameter int NIBBLES = 256;
    parameter int OFFSET  = 0;

    logic        clk1g = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  rise, fall, early, late;
    logic        clk_word, rst_word_n;
    logic [15:0] word;
    logic [7:0]  data_rise, data_early, data_late;

    // one line a nibble: rise, fall, early, late
    logic [15:0] stimulus [NIBBLES];
    int          nibble = 0;
    string       path;

    always #500 clk1g = ~clk1g;

    rx_gearbox dut (
        .clk1g     (clk1g),
        .rst_n     (rst_n),
        .rise      (rise),
        .fall      (fall),
        .early     (early),
        .late      (late),
        .offset    (4'(OFFSET)),
        .clk_word  (clk_word),
        .rst_word_n(rst_word_n),
        .word      (word),
        .data_rise (data_rise),
        .data_early(data_early),
        .data_late (data_late)
    );

    initial begin
        if (!$value$plusargs("stimulus=%s", path)) begin
            $display("error no stimulus file");
            $finish(0);
        end
        $readmemh(path, stimulus);
        {rise, fall, early, late} = 16'd0;
        #0 rst_n = 1'b0;
        #2300 rst_n = 1'b1;
    end

    always @(negedge clk1g) begin
        if (rst_n) begin
            if (nibble == NIBBLES)
                $finish(0);
            {rise, fall, early, late} = stimulus[nibble];
            nibble++;
        end
    end

    always @(posedge clk_word) begin
        if (rst_word_n)
            $display("word %h rise %h early %h late %h", word, data_rise, data_early, data_late);
    end

endmodule
