// ============================================================================
// input_noise_tb.sv  Writes samples of the input noise source
// ============================================================================
// +floor=V2_PER_HZ +flicker=V2 +seed=N +samples=N +out=FILE, one sample a
// line, each taken after the rising edge that made it.
`timescale 1ns / 1ps

module input_noise_tb;

    localparam real PERIOD = 40.0;

    logic  clk = 1'b0;
    real   noise;
    real   floor, flicker;
    int    seed, samples, output_file;
    int    written = 0;
    string path;

    ermo_input_noise source (.clk(clk), .noise(noise));

    initial begin
        if (!$value$plusargs("floor=%f", floor))     $fatal(1, "input_noise_tb: no +floor=V2_PER_HZ");
        if (!$value$plusargs("flicker=%f", flicker)) $fatal(1, "input_noise_tb: no +flicker=V2");
        if (!$value$plusargs("seed=%d", seed))       $fatal(1, "input_noise_tb: no +seed=N");
        if (!$value$plusargs("samples=%d", samples)) $fatal(1, "input_noise_tb: no +samples=N");
        if (!$value$plusargs("out=%s", path))        $fatal(1, "input_noise_tb: no +out=FILE");
        if (samples <= 0) $fatal(1, "input_noise_tb: samples must be positive");
        output_file = $fopen(path, "w");
        if (output_file == 0) $fatal(1, "input_noise_tb: cannot write %s", path);
        source.configure(floor, flicker, seed);
    end

    always #(PERIOD / 2) clk = ~clk;

    always @(negedge clk) begin
        $fdisplay(output_file, "%.9e", noise);
        written = written + 1;
        if (written == samples) begin
            $fclose(output_file);
            $display("input_noise_tb: %0d samples", written);
            $finish;
        end
    end

endmodule
