// ----------------------------------------------------------------------------
// trim.sv    duty and delay trim searches and tracking
// ----------------------------------------------------------------------------

module trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       up_rise,
    input  logic       up_fall,
    input  logic       dup,
    output logic [5:0] duty_code,
    output logic [5:0] duty_mean,
    output logic [5:0] trim_code,
    output logic       chop,
    output logic       dump,
    output logic       done
);

    // ------------------------------------------------------------------------
    // Timing in word clocks
    // ------------------------------------------------------------------------

    // A duty decision takes slots 0 to 3: a word clock for the new code to act with dump high, two
    // of integration (16 periods) and one with dump high while the comparator decides, read as slot
    // 3 ends. A delay decision takes slots 0 and 1: the code acts, then dl_pd's vote is read. In
    // tracking, slots 4 to 7 hold the mean of the two phase codes.
    localparam logic [2:0] DUTY_DECIDE  = 3'd3;
    localparam logic [2:0] DELAY_DECIDE = 3'd1;
    localparam logic [2:0] TRACK_LAST   = 3'd7;
    localparam logic [1:0] DELAY_SETTLE = 2'd2;
    localparam logic [2:0] AGREE        = 3'd4;
    localparam logic [5:0] MID          = 6'd32;

    typedef enum logic [1:0] {DUTY_SEARCH, DELAY_SEARCH, TRACK} mode_t;

    mode_t      mode;
    logic [2:0] slot;
    logic       side;
    logic [2:0] bit_index;
    logic [5:0] found;
    logic [5:0] phase_code [2];
    logic [5:0] rise_code;
    logic [5:0] half_zone;

    // ------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------

    logic       decision;
    logic       vote;
    logic [5:0] trial, kept, next_trial;
    logic [5:0] duty_searched, delay_searched, zone;
    logic [5:0] tracked, tracked_mean;

    function automatic logic [5:0] mean_up(input logic [5:0] first, input logic [5:0] second);
        logic [6:0] sum;
        sum = {1'b0, first} + {1'b0, second} + 7'd1;
        return 6'(sum >> 1);
    endfunction

    // dup is the cell's raw output, inverted while chop is high
    assign decision   = dup ^ chop;
    assign vote       = (mode == DUTY_SEARCH) ? decision : (side ? up_fall : up_rise);
    assign trial      = found | (6'd1 << bit_index);
    assign kept       = vote ? trial : found;
    assign next_trial = kept | (6'd1 << (bit_index - 3'd1));

    assign duty_searched  = mean_up(phase_code[0], kept);
    assign delay_searched = mean_up(rise_code, kept);
    assign zone           = (rise_code > kept) ? rise_code - kept : kept - rise_code;

    always_comb begin
        if (decision)
            tracked = (phase_code[side] == 6'd63) ? 6'd63 : phase_code[side] + 6'd1;
        else
            tracked = (phase_code[side] == 6'd0) ? 6'd0 : phase_code[side] - 6'd1;
        tracked_mean = side ? mean_up(phase_code[0], tracked) : mean_up(tracked, phase_code[1]);
    end

    // ------------------------------------------------------------------------
    // Delay tracking votes
    // ------------------------------------------------------------------------

    logic [2:0] agree_count;
    logic       agree_up;
    logic [1:0] settle;
    logic [5:0] delay_next;

    always_comb begin
        if (agree_up)
            delay_next = (trim_code > 6'd63 - half_zone) ? 6'd63 : trim_code + half_zone;
        else
            delay_next = (trim_code < half_zone) ? 6'd0 : trim_code - half_zone;
    end

    // ------------------------------------------------------------------------
    // Searches and tracking
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode          <= DUTY_SEARCH;
            slot          <= 3'd0;
            side          <= 1'b0;
            bit_index     <= 3'd5;
            found         <= 6'd0;
            phase_code[0] <= MID;
            phase_code[1] <= MID;
            rise_code     <= MID;
            half_zone     <= 6'd1;
            duty_code     <= MID;
            duty_mean     <= MID;
            trim_code     <= MID;
            chop          <= 1'b0;
            dump          <= 1'b1;
            done          <= 1'b0;
            agree_count   <= 3'd0;
            agree_up      <= 1'b0;
            settle        <= 2'd0;
        end else if (restart) begin
            mode        <= DUTY_SEARCH;
            slot        <= 3'd0;
            side        <= 1'b0;
            bit_index   <= 3'd5;
            found       <= 6'd0;
            duty_code   <= MID;
            trim_code   <= MID;
            chop        <= 1'b0;
            dump        <= 1'b1;
            done        <= 1'b0;
            agree_count <= 3'd0;
            settle      <= 2'd0;
        end else begin
            case (mode)

                // one binary search in each chop phase, at mid-scale delay
                DUTY_SEARCH: begin
                    slot <= slot + 3'd1;
                    dump <= !(slot == 3'd0 || slot == 3'd1);
                    if (slot == DUTY_DECIDE) begin
                        slot <= 3'd0;
                        if (bit_index != 3'd0) begin
                            found     <= kept;
                            bit_index <= bit_index - 3'd1;
                            duty_code <= next_trial;
                        end else if (!side) begin
                            phase_code[0] <= kept;
                            side          <= 1'b1;
                            chop          <= 1'b1;
                            found         <= 6'd0;
                            bit_index     <= 3'd5;
                            duty_code     <= MID;
                        end else begin
                            phase_code[1] <= kept;
                            mode          <= DELAY_SEARCH;
                            side          <= 1'b0;
                            chop          <= 1'b0;
                            found         <= 6'd0;
                            bit_index     <= 3'd5;
                            duty_code     <= duty_searched;
                            duty_mean     <= duty_searched;
                        end
                    end
                end

                // one binary search on each race at the searched duty code
                DELAY_SEARCH: begin
                    slot <= slot + 3'd1;
                    if (slot == DELAY_DECIDE) begin
                        slot <= 3'd0;
                        if (bit_index != 3'd0) begin
                            found     <= kept;
                            bit_index <= bit_index - 3'd1;
                            trim_code <= next_trial;
                        end else if (!side) begin
                            rise_code <= kept;
                            side      <= 1'b1;
                            found     <= 6'd0;
                            bit_index <= 3'd5;
                            trim_code <= MID;
                        end else begin
                            mode      <= TRACK;
                            slot      <= TRACK_LAST;
                            side      <= 1'b0;
                            done      <= 1'b1;
                            trim_code <= delay_searched;
                            half_zone <= (zone < 6'd2) ? 6'd1 : zone >> 1;
                        end
                    end
                end

                // each chop phase decides at its own code, and the mean is applied between decisions
                TRACK: begin
                    slot <= slot + 3'd1;
                    dump <= !(slot == 3'd0 || slot == 3'd1);
                    if (slot == TRACK_LAST)
                        duty_code <= phase_code[side];
                    if (slot == DUTY_DECIDE) begin
                        phase_code[side] <= tracked;
                        duty_code        <= tracked_mean;
                        duty_mean        <= tracked_mean;
                        side             <= ~side;
                        chop             <= ~side;
                    end

                    // delay moves on four agreeing votes of both races in a row
                    if (settle != 2'd0) begin
                        settle      <= settle - 2'd1;
                        agree_count <= 3'd0;
                    end else if (up_rise != up_fall) begin
                        agree_count <= 3'd0;
                    end else if (agree_count == 3'd0 || up_rise != agree_up) begin
                        agree_count <= 3'd1;
                        agree_up    <= up_rise;
                    end else if (agree_count == AGREE - 3'd1) begin
                        agree_count <= 3'd0;
                        trim_code   <= delay_next;
                        settle      <= DELAY_SETTLE;
                    end else begin
                        agree_count <= agree_count + 3'd1;
                    end
                end

                default: mode <= DUTY_SEARCH;
            endcase
        end
    end

endmodule
