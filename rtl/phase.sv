// ----------------------------------------------------------------------------
// phase.sv    data, early and late positions
// ----------------------------------------------------------------------------

module phase (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       start,
    input  logic [1:0] loop_latency,
    input  logic [3:0] start_position,
    input  logic [7:0] timeout_limit,
    input  logic [7:0] rise,
    input  logic [7:0] early,
    input  logic [7:0] late,
    output logic [3:0] data,
    output logic [3:0] early_pos,
    output logic [3:0] late_pos,
    output logic [3:0] data_gray,
    output logic [3:0] early_gray,
    output logic [3:0] late_gray,
    output logic       locked,
    output logic       timed_out,
    output logic [2:0] stage
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data      <= 4'd0;
            early_pos <= 4'd0;
            late_pos  <= 4'd0;
            locked    <= 1'b0;
            timed_out <= 1'b0;
        end
    end

    assign data_gray  = data ^ (data >> 1);
    assign early_gray = early_pos ^ (early_pos >> 1);
    assign late_gray  = late_pos ^ (late_pos >> 1);
    assign stage      = 3'd2;

endmodule
