// ============================================================================
// cic_tb.sv  ermo_cic driven from a stimulus file
// ============================================================================
`timescale 1ns / 1ps

module cic_tb;

    localparam real PERIOD = 40.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        osr_sel = 1'b0;
    logic [3:0]  count = '0;
    logic [31:0] data;
    logic        valid;

    string  stimulus_name, words_name;
    integer stimulus, words, fields, clock;
    integer select, value;

    ermo_cic dut (.*);

    always #(PERIOD / 2) clk = !clk;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("words=%s", words_name)) begin
            $display("cic_tb: +stimulus=FILE and +words=FILE are needed");
            $fatal(1);
        end
        stimulus = $fopen(stimulus_name, "r");
        words = $fopen(words_name, "w");
        if (stimulus == 0 || words == 0) begin
            $display("cic_tb: cannot open %s or %s", stimulus_name, words_name);
            $fatal(1);
        end

        // reset, released half a clock before edge 0
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        // one line a clock: osr_sel, then count in hex
        clock = 0;
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%d %h\n", select, value);
            if (fields != 2) begin
                $display("cic_tb: line %0d of %s is unreadable", clock + 1, stimulus_name);
                $fatal(1);
            end
            osr_sel = select[0];
            count = value[3:0];
            @(posedge clk);
            @(negedge clk);
            if (valid !== 1'b0) begin
                if (valid === 1'b1 && !$isunknown(data))
                    $fdisplay(words, "%0d %0d", clock, data);
                else
                    $fdisplay(words, "%0d x", clock);
            end
            clock = clock + 1;
        end

        $fdisplay(words, "end %0d", clock);
        $fclose(words);
        $finish;
    end

endmodule
