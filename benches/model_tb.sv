// ============================================================================
// model_tb.sv  Ring model and decimator driven by sines
// ============================================================================
// Each line of the stimulus file sets one channel:
//   osr_sel offset_v amplitude_v frequency_hz words
// Channel c writes its valid words to PREFIX_c.txt, and with +counts=FILE the
// model counts of every channel go to FILE, one line a clock.
`timescale 1ns / 1ps

module model_tb;

    parameter int CHANNELS = 1;

    localparam real CLOCK  = 25.0e6;
    localparam real PERIOD = 40.0;
    localparam real PI     = 3.14159265358979323846;
    localparam int  RESET_CLOCKS = 4;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    logic osr_sel   [0:CHANNELS-1];
    real  offset    [0:CHANNELS-1];
    real  amplitude [0:CHANNELS-1];
    real  frequency [0:CHANNELS-1];
    int   wanted    [0:CHANNELS-1];
    int   written   [0:CHANNELS-1];
    int   outputs   [0:CHANNELS-1];
    logic [3:0] counts [0:CHANNELS-1];
    int   counts_file = 0;
    int   clocks_wanted = 0;
    int   ticks = 0;
    int   finished = 0;

    initial begin
        string path, prefix, line;
        int    fd, got, select;

        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "model_tb: no +stimulus=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_tb: cannot open %s", path);
        for (int c = 0; c < CHANNELS; c++) begin
            if ($fgets(line, fd) <= 0) $fatal(1, "model_tb: %s holds fewer than %0d channels", path, CHANNELS);
            got = $sscanf(line, "%d %f %f %f %d", select, offset[c], amplitude[c], frequency[c], wanted[c]);
            if (got != 5) $fatal(1, "model_tb: %s line %0d is not five values", path, c + 1);
            osr_sel[c] = select[0];
            written[c] = 0;
        end
        $fclose(fd);

        if ($value$plusargs("out=%s", prefix))
            for (int c = 0; c < CHANNELS; c++) begin
                outputs[c] = $fopen($sformatf("%s_%0d.txt", prefix, c), "w");
                if (outputs[c] == 0) $fatal(1, "model_tb: cannot write %s_%0d.txt", prefix, c);
            end
        if ($value$plusargs("counts=%s", path)) begin
            counts_file = $fopen(path, "w");
            if (counts_file == 0) $fatal(1, "model_tb: cannot write %s", path);
            if (!$value$plusargs("clocks=%d", clocks_wanted)) $fatal(1, "model_tb: +counts needs +clocks=N");
        end
    end

    // ------------------------------------------------------------------------
    // Clock and reset
    // ------------------------------------------------------------------------
    always #(PERIOD / 2) clk = ~clk;

    // Released with a nonblocking write, so that the input process on the
    // same falling edge sees reset still low in every simulator.
    initial begin
        repeat (RESET_CLOCKS) @(negedge clk);
        rst_n <= 1'b1;
    end

    always @(posedge clk) if (rst_n) ticks <= ticks + 1;

    // ------------------------------------------------------------------------
    // Channels
    // ------------------------------------------------------------------------
    // The input is set at the falling edge, so the model's step at the next
    // rising edge takes the input at the middle of the clock.
    for (genvar c = 0; c < CHANNELS; c++) begin : channel
        real         vin;
        logic [3:0]  count;
        logic [31:0] data;
        logic        valid;

        ermo_ring_model #(.CHANNEL(c)) model (
            .clk(clk), .rst_n(rst_n), .vin(vin), .pull_hz(0.0), .y(count), .turns()
        );

        ermo_cic cic (
            .clk(clk), .rst_n(rst_n), .osr_sel(osr_sel[c]),
            .count(count), .data(data), .valid(valid)
        );

        assign counts[c] = count;

        // The sine turns by a fixed angle each clock, so no $sin is called per
        // clock. The rotation drifts by about 1e-16 a clock, far below any
        // record's noise.
        real sine, cosine, turn_sin, turn_cos, next_sine;

        initial begin
            #0;
            turn_sin = $sin(2.0 * PI * frequency[c] / CLOCK);
            turn_cos = $cos(2.0 * PI * frequency[c] / CLOCK);
            sine     = $sin(PI * frequency[c] / CLOCK);
            cosine   = $cos(PI * frequency[c] / CLOCK);
            vin      = offset[c];
        end

        always @(negedge clk)
            if (rst_n) begin
                vin       = offset[c] + amplitude[c] * sine;
                next_sine = sine * turn_cos + cosine * turn_sin;
                cosine    = cosine * turn_cos - sine * turn_sin;
                sine      = next_sine;
            end

        always @(posedge clk)
            if (valid && outputs[c] != 0 && written[c] < wanted[c]) begin
                $fdisplay(outputs[c], "%0d", data);
                written[c] = written[c] + 1;
                if (written[c] == wanted[c]) finished = finished + 1;
            end
    end

    // ------------------------------------------------------------------------
    // Counts and end of run
    // ------------------------------------------------------------------------
    always @(negedge clk) begin
        string line;
        bit    done;

        // ticks counts the rising edges since reset, so the first line is the
        // count of the first clock and no line falls on the release itself.
        if (counts_file != 0 && ticks > 0) begin
            line = "";
            for (int c = 0; c < CHANNELS; c++) line = {line, $sformatf(" %0d", counts[c])};
            $fdisplay(counts_file, "%s", line.substr(1, line.len() - 1));
        end

        done = counts_file != 0 ? ticks >= clocks_wanted : finished == CHANNELS;
        if (done) begin
            for (int c = 0; c < CHANNELS; c++) if (outputs[c] != 0) $fclose(outputs[c]);
            if (counts_file != 0) $fclose(counts_file);
            $finish;
        end
    end

endmodule
