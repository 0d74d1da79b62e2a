// ----------------------------------------------------------------------------
// tx_gearbox_tb.sv    serialiser nibbles of the TX gearbox
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module tx_gearbox_tb;

    parameter int          CYCLES   = 400;
    parameter logic [15:0] PREAMBLE = 16'hF350;
    parameter int          SEND     = 1;

    logic       clk2g = 1'b0;
    logic       rst_n = 1'b1;
    logic [3:0] q;
    int         cycles = 0;

    always #250 clk2g = ~clk2g;

    tx_gearbox dut (
        .clk2g    (clk2g),
        .rst_n    (rst_n),
        .preamble (PREAMBLE),
        .send_prbs(SEND != 0),
        .q        (q)
    );

    initial begin
        #0 rst_n = 1'b0;
        #3100 rst_n = 1'b1;
    end

    always @(posedge clk2g) begin
        if (rst_n) begin
            $display("q %h", q);
            cycles++;
            if (cycles == CYCLES)
                $finish(0);
        end
    end

endmodule
