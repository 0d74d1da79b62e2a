// ----------------------------------------------------------------------------
// word.sv    word alignment on the preamble
// ----------------------------------------------------------------------------

module word (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        start,
    input  logic [1:0]  loop_latency,
    input  logic [7:0]  timeout_limit,
    input  logic [15:0] preamble,
    input  logic [15:0] word,
    output logic [3:0]  offset,
    output logic        aligned,
    output logic        timed_out
);

    logic [1:0] quiet;
    logic       missed;
    logic [7:0] slips;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset    <= 4'd0;
            aligned   <= 1'b0;
            timed_out <= 1'b0;
            quiet     <= 2'd0;
            missed    <= 1'b0;
            slips     <= 8'd0;
        end else if (restart) begin
            aligned   <= 1'b0;
            timed_out <= 1'b0;
            quiet     <= 2'd0;
            missed    <= 1'b0;
            slips     <= 8'd0;
        end else if (start && !aligned && !timed_out) begin
            if (quiet != 2'd0) begin
                quiet <= quiet - 2'd1;
            end else if (word == preamble) begin
                aligned <= 1'b1;
            end else if (!missed) begin
                missed <= 1'b1;
            end else begin
                // second miss in a row
                missed <= 1'b0;
                offset <= offset + 4'd1;
                quiet  <= loop_latency;
                slips  <= slips + 8'd1;
                if (slips + 8'd1 >= timeout_limit)
                    timed_out <= 1'b1;
            end
        end
    end

endmodule
