// ============================================================================
// cic_iq_tb.sv  ermo_cic_iq driven from a stimulus file
// ============================================================================
`timescale 1ns / 1ps

module cic_iq_tb;

    localparam real PERIOD = 40.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        osr_sel = 1'b0;
    logic [3:0]  count_i = '0;
    logic [3:0]  count_q = '0;
    logic [31:0] data_i, data_q;
    logic        valid;

    string  stimulus_name, words_name;
    integer stimulus, words, fields, clock;
    integer select, value_i, value_q;

    ermo_cic_iq dut (.*);

    always #(PERIOD / 2) clk = !clk;

    task automatic write_word(input logic [31:0] data);
        if ($isunknown(data))
            $fwrite(words, " x");
        else
            $fwrite(words, " %0d", data);
    endtask

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("words=%s", words_name)) begin
            $display("cic_iq_tb: +stimulus=FILE and +words=FILE are needed");
            $fatal(1);
        end
        stimulus = $fopen(stimulus_name, "r");
        words = $fopen(words_name, "w");
        if (stimulus == 0 || words == 0) begin
            $display("cic_iq_tb: cannot open %s or %s", stimulus_name, words_name);
            $fatal(1);
        end

        // reset, released half a clock before edge 0
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        // one line a clock: osr_sel, then count_i and count_q in hex
        clock = 0;
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%d %h %h\n", select, value_i, value_q);
            if (fields != 3) begin
                $display("cic_iq_tb: line %0d of %s is unreadable", clock + 1, stimulus_name);
                $fatal(1);
            end
            osr_sel = select[0];
            count_i = value_i[3:0];
            count_q = value_q[3:0];
            @(posedge clk);
            @(negedge clk);
            if (valid !== 1'b0) begin
                $fwrite(words, "%0d", clock);
                write_word(valid === 1'b1 ? data_i : 'x);
                write_word(valid === 1'b1 ? data_q : 'x);
                $fwrite(words, "\n");
            end
            clock = clock + 1;
        end

        $fdisplay(words, "end %0d", clock);
        $fclose(words);
        $finish;
    end

endmodule
