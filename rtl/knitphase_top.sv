// ----------------------------------------------------------------------------
// knitphase_top.sv    link logic: gearboxes, training, registers
// ----------------------------------------------------------------------------

module knitphase_top (
    input  logic        tx_clk2g,
    input  logic        tx_rst_n,
    output logic [3:0]  tx_q,

    input  logic        rx_clk1g,
    input  logic        rx_rst_n,
    input  logic [3:0]  rx_rise,
    input  logic [3:0]  rx_fall,
    input  logic [3:0]  rx_early,
    input  logic [3:0]  rx_late,
    input  logic        up_rise,
    input  logic        up_fall,
    input  logic        dup,

    output logic        clk_word,
    output logic [5:0]  duty_code,
    output logic [5:0]  trim_code,
    output logic        chop,
    output logic        dump,
    output logic [3:0]  pos_data,
    output logic [3:0]  pos_early,
    output logic [3:0]  pos_late,
    output logic [15:0] rx_word,
    output logic        rx_word_valid,

    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    output logic        trained,
    output logic        train_timeout,
    output logic        locked
);

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic        rst_word_n;
    logic        retrain;
    logic [15:0] preamble;

    // half-speed and idle are register bits only, for the analog side
    /* verilator lint_off UNUSEDSIGNAL */
    logic        half_speed;
    logic        idle;
    /* verilator lint_on UNUSEDSIGNAL */

    logic [1:0]  loop_latency;
    logic [3:0]  start_position;
    logic [7:0]  phase_timeout;
    logic [7:0]  word_timeout;
    logic        check_enable;
    logic        check_clear;
    logic [5:0]  duty_mean;
    logic [3:0]  data_binary, early_binary, late_binary;
    logic [3:0]  offset;
    logic        aligned;
    logic        phase_timed_out, word_timed_out;
    logic [15:0] errors;
    logic [2:0]  stage;

    regs registers (
        .clk           (clk_word),
        .rst_n         (rst_word_n),
        .addr          (reg_addr),
        .wdata         (reg_wdata),
        .write         (reg_write),
        .rdata         (reg_rdata),
        .retrain       (retrain),
        .half_speed    (half_speed),
        .idle          (idle),
        .loop_latency  (loop_latency),
        .start_position(start_position),
        .phase_timeout (phase_timeout),
        .word_timeout  (word_timeout),
        .preamble      (preamble),
        .check_enable  (check_enable),
        .check_clear   (check_clear),
        .trim_code     (trim_code),
        .duty_code     (duty_mean),
        .pos_data      (data_binary),
        .pos_early     (early_binary),
        .pos_late      (late_binary),
        .offset        (offset),
        .aligned       (aligned),
        .locked        (locked),
        .train_timeout (train_timeout),
        .trained       (trained),
        .errors        (errors),
        .stage         (stage)
    );

    // ------------------------------------------------------------------------
    // Transmitter
    // ------------------------------------------------------------------------

    tx_gearbox transmitter (
        .clk2g    (tx_clk2g),
        .rst_n    (tx_rst_n),
        .preamble (preamble),
        .send_prbs(aligned),
        .q        (tx_q)
    );

    // ------------------------------------------------------------------------
    // Receiver
    // ------------------------------------------------------------------------

    logic [15:0] word;
    logic [7:0]  data_rise, data_early, data_late;

    rx_gearbox receiver (
        .clk1g     (rx_clk1g),
        .rst_n     (rx_rst_n),
        .rise      (rx_rise),
        .fall      (rx_fall),
        .early     (rx_early),
        .late      (rx_late),
        .offset    (offset),
        .clk_word  (clk_word),
        .rst_word_n(rst_word_n),
        .word      (word),
        .data_rise (data_rise),
        .data_early(data_early),
        .data_late (data_late)
    );

    // ------------------------------------------------------------------------
    // Training
    // ------------------------------------------------------------------------

    logic       trim_done;
    logic [2:0] phase_stage;

    trim trims (
        .clk      (clk_word),
        .rst_n    (rst_word_n),
        .restart  (retrain),
        .up_rise  (up_rise),
        .up_fall  (up_fall),
        .dup      (dup),
        .duty_code(duty_code),
        .duty_mean(duty_mean),
        .trim_code(trim_code),
        .chop     (chop),
        .dump     (dump),
        .done     (trim_done)
    );

    phase phases (
        .clk           (clk_word),
        .rst_n         (rst_word_n),
        .restart       (retrain),
        .start         (trim_done),
        .loop_latency  (loop_latency),
        .start_position(start_position),
        .timeout_limit (phase_timeout),
        .rise          (data_rise),
        .early         (data_early),
        .late          (data_late),
        .data          (data_binary),
        .early_pos     (early_binary),
        .late_pos      (late_binary),
        .data_gray     (pos_data),
        .early_gray    (pos_early),
        .late_gray     (pos_late),
        .locked        (locked),
        .timed_out     (phase_timed_out),
        .stage         (phase_stage)
    );

    word alignment (
        .clk          (clk_word),
        .rst_n        (rst_word_n),
        .restart      (retrain),
        .start        (locked),
        .loop_latency (loop_latency),
        .timeout_limit(word_timeout),
        .preamble     (preamble),
        .word         (word),
        .offset       (offset),
        .aligned      (aligned),
        .timed_out    (word_timed_out)
    );

    // ------------------------------------------------------------------------
    // Data and status
    // ------------------------------------------------------------------------

    prbs_check error_check (
        .clk   (clk_word),
        .rst_n (rst_word_n),
        .enable(check_enable),
        .clear (check_clear),
        .valid (rx_word_valid),
        .word  (rx_word),
        .errors(errors)
    );

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            rx_word       <= 16'd0;
            rx_word_valid <= 1'b0;
        end else begin
            rx_word       <= word;
            rx_word_valid <= aligned;
        end
    end

    assign trained       = aligned;
    assign train_timeout = phase_timed_out | word_timed_out;

    always_comb begin
        if (!rst_word_n)
            stage = 3'd0;
        else if (aligned)
            stage = 3'd6;
        else if (locked)
            stage = 3'd5;
        else if (trim_done)
            stage = phase_stage;
        else
            stage = 3'd1;
    end

endmodule
