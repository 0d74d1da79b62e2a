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

    localparam logic [5:0] LOCK_TRANSITIONS  = 6'd32;
    localparam logic [5:0] MIXED_TRANSITIONS = 6'd32;
    localparam logic [2:0] AGREE             = 3'd4;
    localparam logic [3:0] WALK_LIMIT        = 4'd7;

    typedef enum logic [2:0] {WALK, ACQUIRE, STEP_LATER, CENTRE_OUT, CENTRE_BACK, TRACK, TIMEOUT} mode_t;

    // ------------------------------------------------------------------------
    // Ring arithmetic
    // ------------------------------------------------------------------------

    function automatic logic [3:0] gray(input logic [3:0] position);
        return position ^ (position >> 1);
    endfunction

    // one step toward target, the short way round
    function automatic logic [3:0] toward(input logic [3:0] position, input logic [3:0] target);
        logic [3:0] ahead;
        ahead = target - position;
        if (ahead == 4'd0)
            return position;
        else if (ahead <= 4'd8)
            return position + 4'd1;
        else
            return position - 4'd1;
    endfunction

    function automatic logic wraps(input logic [3:0] from, input logic [3:0] to);
        return (from == 4'd7 && to == 4'd8) || (from == 4'd8 && to == 4'd7)
            || (from == 4'd15 && to == 4'd0) || (from == 4'd0 && to == 4'd15);
    endfunction

    // In tracking two positions, or three where two would span a wrap's half step
    function automatic logic [3:0] early_target(input logic [3:0] position);
        logic spans;
        spans = position == 4'd8 || position == 4'd9 || position == 4'd0 || position == 4'd1;
        return position - (spans ? 4'd3 : 4'd2);
    endfunction

    function automatic logic [3:0] late_target(input logic [3:0] position);
        logic spans;
        spans = position == 4'd6 || position == 4'd7 || position == 4'd14 || position == 4'd15;
        return position + (spans ? 4'd3 : 4'd2);
    endfunction

    // acquisition keeps early and late exactly two positions away
    function automatic logic [3:0] early_two(input logic [3:0] position);
        return position - 4'd2;
    endfunction

    function automatic logic [3:0] late_two(input logic [3:0] position);
        return position + 4'd2;
    endfunction

    // Time in half steps: a step is two, each wrap one, so a period is 30
    function automatic logic [5:0] half_steps(input logic [3:0] position);
        return position[3] ? {1'b0, position, 1'b0} - 6'd1 : {1'b0, position, 1'b0};
    endfunction

    // Position nearest the middle in time of the clean pair, a tie to the later one
    function automatic logic [3:0] middle(input logic [3:0] first, input logic [3:0] last);
        logic [6:0] span, centre, offset;
        logic [5:0] best_distance, distance;
        logic [3:0] best;
        span   = {1'b0, half_steps(last)} + 7'd30 - {1'b0, half_steps(first)};
        span   = (span >= 7'd30) ? span - 7'd30 : span;
        centre = {half_steps(first), 1'b0} + span;
        centre = (centre >= 7'd60) ? centre - 7'd60 : centre;
        best          = first;
        best_distance = 6'd63;
        for (int index = 0; index < 16; index++) begin
            offset = {half_steps(4'(index)), 1'b0} + 7'd60 - centre;
            offset = (offset >= 7'd60) ? offset - 7'd60 : offset;
            distance = (offset >= 7'd30) ? 6'(7'd60 - offset) : offset[5:0];
            if (distance < best_distance || (distance == best_distance && offset != 7'd0 && offset < 7'd30)) begin
                best          = 4'(index);
                best_distance = distance;
            end
        end
        return best;
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    mode_t      mode;
    logic [1:0] quiet;
    logic [2:0] count;
    logic       count_later;
    logic       last_rise;
    logic [3:0] anchor, other;
    logic       other_valid;
    logic [5:0] clean, mixed;
    logic [7:0] timer;
    logic       early_done, late_done;
    logic [3:0] early_clean, late_clean;
    logic [3:0] target;
    logic       from_reset;

    // ------------------------------------------------------------------------
    // Votes of one word
    // ------------------------------------------------------------------------

    // Bits are taken oldest first. A move ends the word, as the loop latency after it would.
    logic       moved, move_later;
    logic [2:0] word_count;
    logic       word_later;
    logic [5:0] clean_seen, mixed_seen;
    logic       any_transition, any_later, any_earlier, early_differs, late_differs;

    always_comb begin
        logic previous, sample, early_sample, late_sample, transition, later, earlier;
        moved          = 1'b0;
        move_later     = 1'b0;
        word_count     = count;
        word_later     = count_later;
        clean_seen     = 6'd0;
        mixed_seen     = 6'd0;
        any_transition = 1'b0;
        any_later      = 1'b0;
        any_earlier    = 1'b0;
        early_differs  = 1'b0;
        late_differs   = 1'b0;
        previous       = last_rise;
        for (int index = 7; index >= 0; index--) begin
            sample       = rise[index];
            early_sample = early[index];
            late_sample  = late[index];
            transition   = sample != previous;
            later        = early_sample != sample && late_sample == sample;
            earlier      = late_sample != sample && early_sample == sample;
            previous     = sample;
            any_transition = any_transition | transition;
            any_later      = any_later | later;
            any_earlier    = any_earlier | earlier;
            early_differs  = early_differs | (early_sample != sample);
            late_differs   = late_differs | (late_sample != sample);
            if (!moved) begin
                if (transition && early_sample == sample && late_sample == sample)
                    clean_seen = clean_seen + 6'd1;
                if (transition && (later || earlier))
                    mixed_seen = mixed_seen + 6'd1;
                if (later || earlier) begin
                    if (word_count == 3'd0 || word_later != later) begin
                        word_count = 3'd1;
                        word_later = later;
                    end else begin
                        word_count = word_count + 3'd1;
                    end
                    if (word_count == AGREE) begin
                        moved      = 1'b1;
                        move_later = word_later;
                        word_count = 3'd0;
                    end
                end
            end
        end
    end

    // ------------------------------------------------------------------------
    // Next positions
    // ------------------------------------------------------------------------

    mode_t      mode_next;
    logic [3:0] data_next, early_next, late_next;
    logic [2:0] count_next;
    logic       count_later_next;
    logic [3:0] anchor_next, other_next;
    logic       other_valid_next;
    logic [5:0] clean_next, mixed_next;
    logic       early_done_next, late_done_next;
    logic [3:0] early_clean_next, late_clean_next, target_next;
    logic [5:0] clean_total, mixed_total;
    logic [3:0] walk_target, stepped;

    assign clean_total = clean + clean_seen;
    assign mixed_total = mixed + mixed_seen;
    // from reset the walk ends at the start position, on retraining at the held one
    assign walk_target = from_reset ? start_position : target;

    always_comb begin
        mode_next        = mode;
        data_next        = data;
        early_next       = early_pos;
        late_next        = late_pos;
        count_next       = count;
        count_later_next = count_later;
        anchor_next      = anchor;
        other_next       = other;
        other_valid_next = other_valid;
        clean_next       = clean;
        mixed_next       = mixed;
        early_done_next  = early_done;
        late_done_next   = late_done;
        early_clean_next = early_clean;
        late_clean_next  = late_clean;
        target_next      = target;
        stepped          = data;

        if (quiet == 2'd0) begin
            case (mode)

                // Walk to the start position in single steps. A step across a wrap waits for the
                // trims, because a line far from its trimmed delay can run a wrap backwards.
                WALK: begin
                    stepped = toward(data, walk_target);
                    if (!start && wraps(data, stepped))
                        stepped = data;
                    data_next  = stepped;
                    early_next = toward(early_pos, early_two(stepped));
                    if (!start && wraps(early_pos, early_next))
                        early_next = early_pos;
                    late_next = toward(late_pos, late_two(stepped));
                    if (!start && wraps(late_pos, late_next))
                        late_next = late_pos;
                    if (start && data == walk_target && early_pos == early_two(data) && late_pos == late_two(data)) begin
                        mode_next        = ACQUIRE;
                        anchor_next      = data;
                        other_valid_next = 1'b0;
                        clean_next       = 6'd0;
                        mixed_next       = 6'd0;
                        count_next       = 3'd0;
                    end
                end

                // all three move together on the votes, lock on clean transitions
                ACQUIRE: begin
                    count_next       = word_count;
                    count_later_next = word_later;
                    clean_next       = clean_total;
                    mixed_next       = mixed_total;
                    if (moved) begin
                        data_next  = move_later ? data + 4'd1 : data - 4'd1;
                        early_next = toward(early_pos, early_two(data_next));
                        late_next  = toward(late_pos, late_two(data_next));
                        mixed_next = 6'd0;

                        // the count restarts once data leaves a pair of adjacent positions
                        if (!other_valid) begin
                            other_next       = data_next;
                            other_valid_next = 1'b1;
                        end else if (data_next != anchor && data_next != other) begin
                            anchor_next      = data_next;
                            other_valid_next = 1'b0;
                            clean_next       = 6'd0;
                        end
                    end else begin
                        early_next = toward(early_pos, early_two(data));
                        late_next  = toward(late_pos, late_two(data));
                    end
                    if (clean_next >= LOCK_TRANSITIONS) begin
                        mode_next       = CENTRE_OUT;
                        early_done_next = 1'b0;
                        late_done_next  = 1'b0;
                    end else if (mixed_next >= MIXED_TRANSITIONS) begin
                        mode_next = STEP_LATER;
                    end
                end

                // Started on the crossing: step later until a word's votes are no longer mixed. In a
                // narrow eye one of early and late always sits in a crossing, so the votes never stop
                // altogether, but from inside the eye they all point one way.
                STEP_LATER: begin
                    if (any_transition && !(any_later && any_earlier)) begin
                        mode_next        = ACQUIRE;
                        anchor_next      = data;
                        other_valid_next = 1'b0;
                        clean_next       = 6'd0;
                        mixed_next       = 6'd0;
                        count_next       = 3'd0;
                    end else if (any_later && any_earlier) begin
                        data_next  = data + 4'd1;
                        early_next = toward(early_pos, early_two(data_next));
                        late_next  = toward(late_pos, late_two(data_next));
                    end
                end

                // walk early earlier and late later until each first disagrees with the data
                CENTRE_OUT: begin
                    if (any_transition) begin
                        if (!early_done) begin
                            if (early_differs) begin
                                early_done_next  = 1'b1;
                                early_clean_next = early_pos + 4'd1;
                            end else if (data - early_pos >= WALK_LIMIT) begin
                                early_done_next  = 1'b1;
                                early_clean_next = early_pos;
                            end else begin
                                early_next = early_pos - 4'd1;
                            end
                        end
                        if (!late_done) begin
                            if (late_differs) begin
                                late_done_next  = 1'b1;
                                late_clean_next = late_pos - 4'd1;
                            end else if (late_pos - data >= WALK_LIMIT) begin
                                late_done_next  = 1'b1;
                                late_clean_next = late_pos;
                            end else begin
                                late_next = late_pos + 4'd1;
                            end
                        end
                    end
                    if (early_done_next && late_done_next) begin
                        mode_next   = CENTRE_BACK;
                        target_next = middle(early_clean_next, late_clean_next);
                    end
                end

                // data to the middle, early and late back beside it
                CENTRE_BACK: begin
                    data_next  = toward(data, target);
                    early_next = toward(early_pos, early_target(target));
                    late_next  = toward(late_pos, late_target(target));
                    if (data == target && early_pos == early_target(target) && late_pos == late_target(target)) begin
                        mode_next  = TRACK;
                        count_next = 3'd0;
                    end
                end

                TRACK: begin
                    count_next       = word_count;
                    count_later_next = word_later;
                    if (moved)
                        data_next = move_later ? data + 4'd1 : data - 4'd1;
                    early_next = toward(early_pos, early_target(data_next));
                    late_next  = toward(late_pos, late_target(data_next));
                end

                default: ;
            endcase
        end

        if (start && (mode == WALK || mode == ACQUIRE || mode == STEP_LATER) && timer >= timeout_limit)
            mode_next = TIMEOUT;
    end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic position_moved;

    assign position_moved = data_next != data || early_next != early_pos || late_next != late_pos;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode        <= WALK;
            data        <= 4'd0;
            early_pos   <= 4'd0;
            late_pos    <= 4'd0;
            data_gray   <= 4'd0;
            early_gray  <= 4'd0;
            late_gray   <= 4'd0;
            quiet       <= 2'd0;
            count       <= 3'd0;
            count_later <= 1'b0;
            last_rise   <= 1'b0;
            anchor      <= 4'd0;
            other       <= 4'd0;
            other_valid <= 1'b0;
            clean       <= 6'd0;
            mixed       <= 6'd0;
            timer       <= 8'd0;
            early_done  <= 1'b0;
            late_done   <= 1'b0;
            early_clean <= 4'd0;
            late_clean  <= 4'd0;
            target      <= 4'd0;
            from_reset  <= 1'b1;
            locked      <= 1'b0;
            timed_out   <= 1'b0;
        end else begin
            last_rise <= rise[0];
            if (restart) begin
                // retraining starts from the held position
                mode      <= WALK;
                target     <= data;
                from_reset <= 1'b0;
                quiet      <= 2'd0;
                count     <= 3'd0;
                timer     <= 8'd0;
                locked    <= 1'b0;
                timed_out <= 1'b0;
            end else begin
                mode        <= mode_next;
                data        <= data_next;
                early_pos   <= early_next;
                late_pos    <= late_next;
                data_gray   <= gray(data_next);
                early_gray  <= gray(early_next);
                late_gray   <= gray(late_next);
                count       <= position_moved ? 3'd0 : count_next;
                count_later <= count_later_next;
                anchor      <= anchor_next;
                other       <= other_next;
                other_valid <= other_valid_next;
                clean       <= clean_next;
                mixed       <= mixed_next;
                early_done  <= early_done_next;
                late_done   <= late_done_next;
                early_clean <= early_clean_next;
                late_clean  <= late_clean_next;
                target      <= target_next;
                locked      <= mode_next == TRACK;
                timed_out   <= mode_next == TIMEOUT;
                if (position_moved)
                    quiet <= loop_latency;
                else if (quiet != 2'd0)
                    quiet <= quiet - 2'd1;
                if (start && (mode == WALK || mode == ACQUIRE || mode == STEP_LATER) && timer != 8'hFF)
                    timer <= timer + 8'd1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stage for the status register
    // ------------------------------------------------------------------------

    always_comb begin
        case (mode)
            ACQUIRE:                 stage = (clean != 6'd0) ? 3'd3 : 3'd2;
            CENTRE_OUT, CENTRE_BACK: stage = 3'd4;
            TRACK:                   stage = 3'd5;
            default:                 stage = 3'd2;
        endcase
    end

endmodule
