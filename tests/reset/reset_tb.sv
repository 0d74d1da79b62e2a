// ----------------------------------------------------------------------------
// reset_tb.sv    reset of the link logic with every input driven
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_tb;

    parameter int RELEASE = 10000;
    parameter int CHECKS  = 4000;

    // ------------------------------------------------------------------------
    // Inputs, known from time zero
    // ------------------------------------------------------------------------

    logic        tx_clk2g = 1'b0;
    logic        rx_clk1g = 1'b0;
    logic        tx_rst_n = 1'b1;
    logic        rx_rst_n = 1'b1;
    logic [3:0]  rx_rise = 4'd0, rx_fall = 4'd0, rx_early = 4'd0, rx_late = 4'd0;
    logic        up_rise = 1'b0, up_fall = 1'b0, dup = 1'b0;
    logic [7:0]  reg_addr = 8'h00;
    logic [15:0] reg_wdata = 16'd0;
    logic        reg_write = 1'b0;

    logic [3:0]  tx_q;
    logic        clk_word;
    logic [5:0]  duty_code, trim_code;
    logic        chop, dump;
    logic [3:0]  pos_data, pos_early, pos_late;
    logic [15:0] rx_word;
    logic        rx_word_valid;
    logic [15:0] reg_rdata;
    logic        trained, train_timeout, locked;

    knitphase_top dut (.*);

    always #250 tx_clk2g = ~tx_clk2g;
    always #500 rx_clk1g = ~rx_clk1g;

    // reset asserted by an edge at time zero, released on no clock edge
    initial begin
        #0 tx_rst_n = 1'b0;
        rx_rst_n = 1'b0;
        #(RELEASE) tx_rst_n = 1'b1;
        #(137) rx_rst_n = 1'b1;
        $display("release tx %0d rx %0d", RELEASE, RELEASE + 137);
    end

    // ------------------------------------------------------------------------
    // Stimulus: a PRBS on the nibbles and detector outputs, reads of every register
    // ------------------------------------------------------------------------

    logic [14:0] pattern = 15'h1234;
    int          reads = 0;

    // 0x00 to 0x06, then the status registers 0x10 to 0x14
    function automatic logic [7:0] address(input int index);
        return (index < 7) ? 8'(index) : 8'(index + 9);
    endfunction

    always @(negedge rx_clk1g) begin
        for (int step = 0; step < 19; step++)
            pattern = {pattern[13:0], pattern[14] ^ pattern[13]};
        rx_rise  <= pattern[3:0];
        rx_fall  <= pattern[7:4];
        rx_early <= pattern[11:8];
        rx_late  <= {pattern[14:12], pattern[0]};
        up_rise  <= pattern[1];
        up_fall  <= pattern[2];
        dup      <= pattern[3];
        reg_addr <= address(reads % 12);
        reads++;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    logic [66:0] outputs;
    logic [66:0] ever_unknown = '0;
    int          checks = 0;
    longint      checked = 0;

    assign outputs = {tx_q, clk_word, duty_code, trim_code, chop, dump, pos_data, pos_early, pos_late,
                      rx_word, rx_word_valid, reg_rdata, trained, train_timeout, locked};

    function automatic string name(input int index);
        if (index >= 63) return $sformatf("tx_q[%0d]", index - 63);
        if (index == 62) return "clk_word";
        if (index >= 56) return $sformatf("duty_code[%0d]", index - 56);
        if (index >= 50) return $sformatf("trim_code[%0d]", index - 50);
        if (index == 49) return "chop";
        if (index == 48) return "dump";
        if (index >= 44) return $sformatf("pos_data[%0d]", index - 44);
        if (index >= 40) return $sformatf("pos_early[%0d]", index - 40);
        if (index >= 36) return $sformatf("pos_late[%0d]", index - 36);
        if (index >= 20) return $sformatf("rx_word[%0d]", index - 20);
        if (index == 19) return "rx_word_valid";
        if (index >= 3)  return $sformatf("reg_rdata[%0d]", index - 3);
        if (index == 2)  return "trained";
        if (index == 1)  return "train_timeout";
        return "locked";
    endfunction

    // every 2 GHz falling edge after release, between the two clocks' rising edges
    always @(negedge tx_clk2g) begin
        if ($time > RELEASE + 137) begin
            for (int index = 0; index < 67; index++) begin
                if ($isunknown(outputs[index])) begin
                    if (!ever_unknown[index])
                        $display("unknown %s at %0d", name(index), $time);
                    ever_unknown[index] = 1'b1;
                end
            end
            checks++;
            checked += 67;
            if (checks == CHECKS) begin
                $display("summary checks %0d checked_outputs %0d unknown_outputs %0d",
                         checks, checked, $countones(ever_unknown));
                $finish(0);
            end
        end
    end

endmodule
