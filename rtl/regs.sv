// ----------------------------------------------------------------------------
// regs.sv    control and status registers of the link
// ----------------------------------------------------------------------------

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,

    output logic        retrain,
    output logic        half_speed,
    output logic        idle,
    output logic [1:0]  loop_latency,
    output logic [3:0]  start_position,
    output logic [7:0]  phase_timeout,
    output logic [7:0]  word_timeout,
    output logic [15:0] preamble,
    output logic        check_enable,
    output logic        check_clear,

    input  logic [5:0]  trim_code,
    input  logic [5:0]  duty_code,
    input  logic [3:0]  pos_data,
    input  logic [3:0]  pos_early,
    input  logic [3:0]  pos_late,
    input  logic [3:0]  offset,
    input  logic        aligned,
    input  logic        locked,
    input  logic        train_timeout,
    input  logic        trained,
    input  logic [15:0] errors,
    input  logic [2:0]  stage
);

    // ------------------------------------------------------------------------
    // Addresses
    // ------------------------------------------------------------------------

    localparam logic [7:0] CONTROL          = 8'h00;
    localparam logic [7:0] LOOP_LATENCY     = 8'h01;
    localparam logic [7:0] START_POSITION   = 8'h02;
    localparam logic [7:0] PHASE_TIMEOUT    = 8'h03;
    localparam logic [7:0] WORD_TIMEOUT     = 8'h04;
    localparam logic [7:0] PREAMBLE         = 8'h05;
    localparam logic [7:0] PRBS_CONTROL     = 8'h06;
    localparam logic [7:0] STATUS_TRIM      = 8'h10;
    localparam logic [7:0] STATUS_POSITIONS = 8'h11;
    localparam logic [7:0] STATUS_WORD      = 8'h12;
    localparam logic [7:0] STATUS_ERRORS    = 8'h13;
    localparam logic [7:0] STATUS_STAGE     = 8'h14;

    // ------------------------------------------------------------------------
    // Writable registers
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            retrain        <= 1'b0;
            half_speed     <= 1'b0;
            idle           <= 1'b0;
            loop_latency   <= 2'd3;
            start_position <= 4'd4;
            phase_timeout  <= 8'd128;
            word_timeout   <= 8'd16;
            preamble       <= 16'hF350;
            check_enable   <= 1'b1;
            check_clear    <= 1'b0;
        end else begin
            retrain <= 1'b0;
            if (write) begin
                case (addr)
                    CONTROL: begin
                        retrain    <= wdata[0];
                        half_speed <= wdata[1];
                        idle       <= wdata[2];
                    end
                    LOOP_LATENCY:   loop_latency   <= wdata[1:0];
                    START_POSITION: start_position <= wdata[3:0];
                    PHASE_TIMEOUT:  phase_timeout  <= wdata[7:0];
                    WORD_TIMEOUT:   word_timeout   <= wdata[7:0];
                    PREAMBLE:       preamble       <= wdata;
                    PRBS_CONTROL: begin
                        check_enable <= wdata[0];
                        check_clear  <= wdata[1];
                    end
                    default: ;
                endcase
            end
        end
    end

    // ------------------------------------------------------------------------
    // Read port
    // ------------------------------------------------------------------------

    always_comb begin
        case (addr)
            CONTROL:          rdata = {13'd0, idle, half_speed, 1'b0};
            LOOP_LATENCY:     rdata = {14'd0, loop_latency};
            START_POSITION:   rdata = {12'd0, start_position};
            PHASE_TIMEOUT:    rdata = {8'd0, phase_timeout};
            WORD_TIMEOUT:     rdata = {8'd0, word_timeout};
            PREAMBLE:         rdata = preamble;
            PRBS_CONTROL:     rdata = {14'd0, check_clear, check_enable};
            STATUS_TRIM:      rdata = {2'd0, duty_code, 2'd0, trim_code};
            STATUS_POSITIONS: rdata = {4'd0, pos_late, pos_early, pos_data};
            STATUS_WORD:      rdata = {4'd0, trained, train_timeout, locked, aligned, 4'd0, offset};
            STATUS_ERRORS:    rdata = errors;
            STATUS_STAGE:     rdata = {13'd0, stage};
            default:          rdata = 16'd0;
        endcase
    end

endmodule
