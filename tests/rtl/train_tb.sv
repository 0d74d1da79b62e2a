// ----------------------------------------------------------------------------
// train_tb.sv    training smoke test on a behavioural lane
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module train_tb;

    // skew of the data against position 0 in thousandths of a UI, closed part of each UI either side
    // of a crossing in thousandths, trim flips, and the cycle limit
    parameter int SKEW        = 300;
    parameter int CLOSED      = 180;
    parameter int TRANSITIONS = 1;
    parameter int DUTY_FLIP0  = 37;
    parameter int DUTY_FLIP1  = 41;
    parameter int RISE_FLIP   = 28;
    parameter int FALL_FLIP   = 34;
    parameter int WORDS       = 600;
    parameter int RETRAIN_AT  = 0;
    parameter int START       = 4;
    // bits the receiver runs behind the transmitter
    parameter int LAG         = 64;
    // detector flips moved by this many codes from word SHIFT_AT on
    parameter int RACE_SHIFT  = 0;
    parameter int DUTY_SHIFT  = 0;
    parameter int SHIFT_AT    = 400;
    // skew drift in thousandths of a UI per 100 word clocks, from DRIFT_FROM on
    parameter int DRIFT       = 0;
    parameter int DRIFT_FROM  = 300;

    // ------------------------------------------------------------------------
    // Clocks and the top
    // ------------------------------------------------------------------------

    logic        tx_clk2g = 1'b0, rx_clk1g = 1'b0;
    logic        tx_rst_n, rx_rst_n;
    logic [3:0]  tx_q;
    logic [3:0]  rx_rise = 4'd0, rx_fall = 4'd0, rx_early = 4'd0, rx_late = 4'd0;
    logic        up_rise, up_fall, dup;
    logic        clk_word;
    logic [5:0]  duty_code, trim_code;
    logic        chop, dump;
    logic [3:0]  pos_data, pos_early, pos_late;
    logic [15:0] rx_word;
    logic        rx_word_valid;
    logic [7:0]  reg_addr = 8'h00;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;
    logic [15:0] reg_rdata;
    logic        trained, train_timeout, locked;

    always #250 tx_clk2g = ~tx_clk2g;
    always #500 rx_clk1g = ~rx_clk1g;

    knitphase_top dut (.*);

    // ------------------------------------------------------------------------
    // Transmitted bits, in order, from the serialiser nibbles
    // ------------------------------------------------------------------------

    bit tx_bits [0:65535];
    int tx_count = 0;

    always @(posedge tx_clk2g) begin
        for (int lane = 0; lane < 4; lane++) begin
            tx_bits[tx_count] = (TRANSITIONS != 0) ? tx_q[lane] : 1'b1;
            tx_count++;
        end
    end

    // ------------------------------------------------------------------------
    // Behavioural samplers
    // ------------------------------------------------------------------------

    function automatic int binary(input logic [3:0] code);
        logic [3:0] value;
        value[3] = code[3];
        for (int index = 2; index >= 0; index--)
            value[index] = value[index + 1] ^ code[index];
        return int'(value);
    endfunction

    // instant of a position in thousandths of a UI after the period starts (2 UI = 30 half steps)
    function automatic int instant(input int position);
        int half;
        half = (position < 8) ? 2 * position : 2 * position - 1;
        return half * 2000 / 30;
    endfunction

    // early and late sample the same bit as the data sampler, so their instants lie within a UI of it
    function automatic int beside(input int position, input int data);
        int apart;
        apart = instant(position) - instant(data);
        if (apart > 1000) apart -= 2000;
        if (apart <= -1000) apart += 2000;
        return apart;
    endfunction

    int skew = SKEW;

    function automatic bit sample(input int moment);
        int shifted, index, fraction;
        shifted  = moment - skew + 500;
        index    = shifted / 1000;
        fraction = shifted % 1000;
        if (index < 0)
            return 1'b0;
        if (fraction < CLOSED || fraction >= 1000 - CLOSED)
            return 1'($urandom % 2);
        return tx_bits[index];
    endfunction

    // RX period k samples transmitted bits 2k and 2k+1, LAG bits behind the TX. The wrap 15 to 0
    // moves the data clock half a step later, and the samplers see no extra or missing edge, so the
    // instant is unwrapped by a period there.
    int rx_period = 0;
    bit fall_last = 1'b0;
    int data_last = 0;
    int unwrapped = 0;

    always @(negedge rx_clk1g) begin
        int data, early, late, base;
        data  = binary(pos_data);
        early = binary(pos_early);
        late  = binary(pos_late);
        if (data_last == 15 && data == 0) unwrapped += 2000;
        if (data_last == 0 && data == 15) unwrapped -= 2000;
        data_last = data;
        for (int slot = 0; slot < 4; slot++) begin
            base = (2 * rx_period - LAG) * 1000 + unwrapped;
            if (base < 0) begin
                rx_rise[3 - slot]  = 1'b0;
                rx_early[3 - slot] = 1'b0;
                rx_late[3 - slot]  = 1'b0;
                rx_fall[3 - slot]  = fall_last;
                fall_last = 1'b0;
            end else begin
                rx_rise[3 - slot]  = sample(base + instant(data));
                rx_early[3 - slot] = sample(base + instant(data) + beside(early, data));
                rx_late[3 - slot]  = sample(base + instant(data) + beside(late, data));
                // the falling stream runs one bit of its own late
                rx_fall[3 - slot]  = fall_last;
                fall_last = sample(base + 1000 + instant(data));
            end
            rx_period++;
        end
    end

    // ------------------------------------------------------------------------
    // Trim detectors
    // ------------------------------------------------------------------------

    int race_shift = 0, duty_shift = 0;

    assign up_rise = trim_code < RISE_FLIP + race_shift;
    assign up_fall = trim_code < FALL_FLIP + race_shift;
    assign dup     = (duty_code < (chop ? DUTY_FLIP1 : DUTY_FLIP0) + duty_shift) ^ chop;

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    int words = 0, trained_at = -1, locked_at = -1, trim_at = -1;
    int searched_duty = -1, searched_delay = -1;
    int stage_seen [0:7];

    initial begin
        for (int index = 0; index < 8; index++) stage_seen[index] = 0;
        tx_rst_n = 1'b1;
        rx_rst_n = 1'b1;
        #1;
        tx_rst_n = 1'b0;
        rx_rst_n = 1'b0;
        #5000;
        tx_rst_n = 1'b1;
        rx_rst_n = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Rule monitors: single steps at least four word clocks apart, no offset change once aligned
    // ------------------------------------------------------------------------

    int          violations = 0;
    logic [3:0]  codes_before [3];
    int          moved_at [3] = '{-100, -100, -100};
    logic [3:0]  offset_aligned = 4'bx;
    int          errors_trained = -1;

    function automatic int ring_distance(input int first, input int second);
        int apart;
        apart = (second - first + 16) % 16;
        return (apart > 8) ? 16 - apart : apart;
    endfunction

    always @(posedge clk_word) begin
        logic [3:0] codes [3];
        logic [3:0] changed;
        codes[0] = pos_data;
        codes[1] = pos_early;
        codes[2] = pos_late;
        for (int mux = 0; mux < 3; mux++) begin
            if (words > 1 && codes[mux] !== codes_before[mux]) begin
                // Icarus miscounts $countones of an expression, so the difference is held first
                changed = codes[mux] ^ codes_before[mux];
                if ($countones(changed) != 1
                    || ring_distance(binary(codes[mux]), binary(codes_before[mux])) != 1) begin
                    $display("violation mux %0d jumps %0d to %0d at word %0d", mux,
                             binary(codes_before[mux]), binary(codes[mux]), words);
                    violations++;
                end
                if (words - moved_at[mux] < 4) begin
                    $display("violation mux %0d moves %0d word clocks after its last move at word %0d", mux,
                             words - moved_at[mux], words);
                    violations++;
                end
                moved_at[mux] = words;
            end
            codes_before[mux] = codes[mux];
        end
        if (trained && offset_aligned === 4'bx)
            offset_aligned = dut.offset;
        if (trained && dut.offset !== offset_aligned) begin
            $display("violation offset %0d to %0d at word %0d", offset_aligned, dut.offset, words);
            violations++;
            offset_aligned = dut.offset;
        end
        if (words == SHIFT_AT) begin
            race_shift = RACE_SHIFT;
            duty_shift = DUTY_SHIFT;
        end
        if (DRIFT != 0 && words > DRIFT_FROM && words % 10 == 0)
            skew = SKEW + DRIFT * (words - DRIFT_FROM) / 100;
        if (trained && errors_trained < 0 && words == trained_at + 40)
            errors_trained = dut.errors;
    end

    always @(posedge clk_word) begin
        words++;
        stage_seen[dut.stage]++;
        if (dut.trim_done && trim_at < 0) begin
            trim_at        = words;
            searched_duty  = dut.duty_mean;
            searched_delay = dut.trim_code;
        end
        if (locked && locked_at < 0) locked_at = words;
        if (trained && trained_at < 0) trained_at = words;
        if (START != 4 && words == 2) begin
            reg_addr  <= 8'h02;
            reg_wdata <= 16'(START);
            reg_write <= 1'b1;
        end else if (RETRAIN_AT != 0 && words == RETRAIN_AT) begin
            reg_addr  <= 8'h00;
            reg_wdata <= 16'h0001;
            reg_write <= 1'b1;
        end else begin
            reg_write <= 1'b0;
        end
        if (words == WORDS) begin
            $display("skew %0d closed %0d trim_at %0d locked_at %0d trained_at %0d timeout %0d",
                     SKEW, CLOSED, trim_at, locked_at, trained_at, train_timeout);
            $display("duty %0d trim %0d data %0d early %0d late %0d offset %0d errors %0d valid %0d",
                     duty_code, trim_code, binary(pos_data), binary(pos_early), binary(pos_late),
                     dut.offset, dut.errors, rx_word_valid);
            $display("stage_words reset_%0d trim_%0d acquire_%0d coarse_%0d centre_%0d align_%0d data_%0d",
                     stage_seen[0], stage_seen[1], stage_seen[2], stage_seen[3], stage_seen[4],
                     stage_seen[5], stage_seen[6]);
            $display("final skew %0d violations %0d errors_after_40 %0d searched_duty %0d searched_delay %0d duty_mean %0d",
                     skew, violations, errors_trained, searched_duty, searched_delay, dut.duty_mean);
            $finish(0);
        end
    end

endmodule
