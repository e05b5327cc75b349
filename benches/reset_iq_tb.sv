// ============================================================================
// reset_iq_tb.sv  ermo_cic_iq reset from unknown inputs
// ============================================================================
`timescale 1ns / 1ps

module reset_iq_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        osr_sel = 1'bx;
    logic [3:0]  count_i = 4'bx;
    logic [3:0]  count_q = 4'bx;
    logic [31:0] data_i, data_q;
    logic        valid;

    // clock period (ns), then schedule in clocks
    localparam real PERIOD = 40.0;
    localparam int  HELD = 5, CLOCKS = 8000, CHANGE = 3077, MIDWAY = 4869;

    integer clock, unknown, sampled, words;

    ermo_cic_iq dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    // Inputs stay unknown while reset is asserted, and the first reset comes
    // before any clock edge. The second reset runs with the clock and with
    // osr_sel high, and lands on the clock after a tick, where Q is half
    // served and a valid word is due.
    initial begin
        unknown = 0;
        sampled = 0;
        words = 0;
        repeat (HELD) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        osr_sel = 1'b0;
        for (clock = 0; clock < CLOCKS; clock = clock + 1) begin
            count_i = 4'($urandom_range(15));
            count_q = 4'($urandom_range(15));
            if (clock == CHANGE)
                osr_sel = 1'b1;
            if (clock == MIDWAY) begin
                rst_n = 1'b0;
                count_i = 4'bx;
                count_q = 4'bx;
                repeat (HELD) @(negedge clk);
                rst_n = 1'b1;
                count_i = 4'($urandom_range(15));
                count_q = 4'($urandom_range(15));
            end
            @(posedge clk);
            #1;
            check();
            @(negedge clk);
        end

        $display("reset_iq_tb: %0d clocks sampled, %0d valid words", sampled, words);
        if (words == 0) begin
            $display("reset_iq_tb: no valid word, so the outputs were never exercised");
            $fatal(1);
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Check
    // ------------------------------------------------------------------------
    task automatic check;
        integer bit_index;
        sampled = sampled + 1;
        for (bit_index = 0; bit_index < 32; bit_index = bit_index + 1) begin
            if ($isunknown(data_i[bit_index]))
                unknown = unknown + 1;
            if ($isunknown(data_q[bit_index]))
                unknown = unknown + 1;
        end
        if ($isunknown(valid))
            unknown = unknown + 1;
        else if (valid)
            words = words + 1;
    endtask

endmodule
