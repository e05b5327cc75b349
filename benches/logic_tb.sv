// ============================================================================
// logic_tb.sv  ermo_cic behind the ring model, self-checking
// ============================================================================
`timescale 1ns / 1ps

module logic_tb;

    localparam real    PERIOD   = 40.0;
    localparam longint MASK     = (64'd1 << 31) - 1;
    localparam longint SCALE    = 64'd1 << 27;
    localparam int     HISTORY  = 1 << 16;
    localparam int     SKIP     = 3;
    localparam int     SETTLE   = 2;
    localparam int     REPORTED = 20;

    // ------------------------------------------------------------------------
    // Schedule
    // ------------------------------------------------------------------------
    // One row a segment: clocks, osr_sel, input (V), sine amplitude (V),
    // whether the input is steady. Segment lengths are not whole words, so
    // the ratio changes land mid-word.
    localparam int SEGMENTS = 6;
    int  length    [SEGMENTS] = '{6200, 5300, 4100, 10300, 15500, 5400};
    bit  ratio_bit [SEGMENTS] = '{1'b0, 1'b0, 1'b1, 1'b1,  1'b0,  1'b0};
    real level     [SEGMENTS] = '{1.0,  0.6,  0.8,  0.8,   0.8,   0.7};
    real amplitude [SEGMENTS] = '{0.0,  0.0,  0.0,  0.15,  0.15,  0.0};
    bit  steady    [SEGMENTS] = '{1'b1, 1'b1, 1'b1, 1'b0,  1'b0,  1'b1};
    localparam real SINE_HZ = 2.4e3;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        osr_sel = 1'b0;
    logic [3:0]  count;
    logic [31:0] data;
    logic        valid;
    real         vin = 1.0;

    ermo_ring_model model (.clk(clk), .rst_n(rst_n), .vin(vin), .pull_hz(0.0), .y(count), .turns());
    ermo_cic dut (.clk(clk), .rst_n(rst_n), .osr_sel(osr_sel), .count(count), .data(data), .valid(valid));

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    logic [3:0] history [HISTORY];
    int  failures = 0;
    int  checked = 0;
    int  steady_checked = 0;

    function automatic longint pairs(longint n);
        return n < 2 ? 0 : n * (n - 1) / 2;
    endfunction

    // Tap j of three cascaded boxcars of length ratio.
    function automatic longint tap(int ratio, int j);
        return pairs(j + 2) - 3 * pairs(j - ratio + 2) + 3 * pairs(j - 2 * ratio + 2) - pairs(j - 3 * ratio + 2);
    endfunction

    // The word set by edge k holds the counts of edges k - 4 and earlier:
    // one register for the count and three for the integrators.
    function automatic longint expected_word(int ratio, int k);
        longint sum = 0;
        for (int j = 0; j <= 3 * ratio - 3; j++)
            sum += tap(ratio, j) * history[k - 4 - j];
        sum &= MASK;
        return ratio == 256 ? (sum << 3) & MASK : sum;
    endfunction

    task automatic fail(string what);
        if (failures < REPORTED)
            $display("logic_tb: %s", what);
        failures++;
    endtask

    // ------------------------------------------------------------------------
    // Stimulus and check
    // ------------------------------------------------------------------------
    int     edge_index, restart, words, ratio, first_steady, segment_start;
    longint word, steady_sum, steady_words [$];
    int     steady_clocks [$];
    real    mean, error, limit;
    bit     expect_valid;

    initial begin
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        edge_index = 0;
        restart = 0;
        words = 0;
        for (int segment = 0; segment < SEGMENTS; segment++) begin
            segment_start = edge_index;
            steady_sum = 0;
            steady_words.delete();
            steady_clocks.delete();

            for (int clock = 0; clock < length[segment]; clock++) begin
                // inputs for this edge, set at the falling edge before it
                if (osr_sel !== ratio_bit[segment] && edge_index > 0) begin
                    restart = edge_index;
                    words = 0;
                end
                osr_sel = ratio_bit[segment];
                vin = level[segment] + amplitude[segment] * $sin(2.0 * 3.14159265358979 * SINE_HZ * $realtime * 1e-9);
                history[edge_index] = count;
                ratio = osr_sel ? 256 : 512;

                @(posedge clk);
                #1;

                // valid timing: the restart edge is the first clock of a word
                expect_valid = 1'b0;
                if ((edge_index - restart + 1) % ratio == 0) begin
                    words++;
                    expect_valid = words > SKIP;
                end
                if (valid !== expect_valid)
                    fail($sformatf("edge %0d: valid %b, expected %b", edge_index, valid, expect_valid));
                else if (valid) begin
                    checked++;
                    word = expected_word(ratio, edge_index);
                    if (data !== word)
                        fail($sformatf("edge %0d, OSR %0d: word %0d, reference %0d", edge_index, ratio, data, word));
                    first_steady = segment_start + SETTLE * ratio;
                    if (steady[segment] && edge_index - 4 - (3 * ratio - 3) >= first_steady) begin
                        steady_words.push_back(data);
                        steady_clocks.push_back(edge_index);
                    end
                end
                if (steady[segment] && edge_index >= segment_start + SETTLE * ratio)
                    steady_sum += history[edge_index];

                @(negedge clk);
                edge_index++;
            end

            // steady input: every word is the segment's mean count times 2^27
            if (steady[segment]) begin
                mean = real'(steady_sum) / (edge_index - segment_start - SETTLE * ratio);
                limit = 4.0 / ratio;
                if (steady_words.size() < 4)
                    fail($sformatf("segment %0d: %0d steady words, expected at least 4", segment, steady_words.size()));
                foreach (steady_words[n]) begin
                    error = real'(steady_words[n]) / SCALE - mean;
                    if (error > limit || error < -limit)
                        fail($sformatf("edge %0d at %.2f V: word reads %.5f counts, mean count %.5f",
                                       steady_clocks[n], level[segment], real'(steady_words[n]) / SCALE, mean));
                end
                steady_checked += steady_words.size();
                $display("logic_tb: %.2f V at OSR %0d, mean count %.4f, %0d steady words", level[segment], ratio, mean,
                         steady_words.size());
            end
        end

        $display("logic_tb: %0d edges, %0d words checked, %0d of them steady", edge_index, checked, steady_checked);
        if (checked < 100)
            fail($sformatf("%0d words checked, expected at least 100", checked));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
