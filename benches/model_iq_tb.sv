// ============================================================================
// model_iq_tb.sv  Coupled I and Q ring models with ermo_cic_iq
// ============================================================================
// The stimulus file holds one line:
//   osr_sel offset_v amplitude_v frequency_hz words pull_i_hz pull_q_hz
// I is offset + A cos(2 pi f t) and Q is offset + A sin(2 pi f t), so a
// negative frequency gives a tone at -f. Each word pair goes to PREFIX.txt as
// "data_i data_q", and +phases=FILE with +clocks=N writes the ring phases and
// counts of every clock instead.
`timescale 1ns / 1ps

module model_iq_tb;

    localparam real CLOCK  = 25.0e6;
    localparam real PERIOD = 40.0;
    localparam real PI     = 3.14159265358979323846;
    localparam int  RESET_CLOCKS = 4;

    logic clk   = 1'b0;
    logic rst_n = 1'b0;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------
    logic osr_sel;
    real  offset, amplitude, frequency, pull_i_hz, pull_q_hz;
    int   wanted;
    int   written = 0;
    int   output_file = 0;
    int   phases_file = 0;
    int   clocks_wanted = 0;
    int   ticks = 0;

    initial begin
        string path, prefix, line;
        int    fd, select;

        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "model_iq_tb: no +stimulus=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model_iq_tb: cannot open %s", path);
        if ($fgets(line, fd) <= 0) $fatal(1, "model_iq_tb: %s is empty", path);
        if ($sscanf(line, "%d %f %f %f %d %f %f", select, offset, amplitude, frequency, wanted,
                    pull_i_hz, pull_q_hz) != 7)
            $fatal(1, "model_iq_tb: %s is not seven values", path);
        $fclose(fd);
        osr_sel = select[0];

        if ($value$plusargs("out=%s", prefix)) begin
            output_file = $fopen({prefix, ".txt"}, "w");
            if (output_file == 0) $fatal(1, "model_iq_tb: cannot write %s.txt", prefix);
        end
        if ($value$plusargs("phases=%s", path)) begin
            phases_file = $fopen(path, "w");
            if (phases_file == 0) $fatal(1, "model_iq_tb: cannot write %s", path);
            if (!$value$plusargs("clocks=%d", clocks_wanted)) $fatal(1, "model_iq_tb: +phases needs +clocks=N");
        end
        if (output_file == 0 && phases_file == 0) $fatal(1, "model_iq_tb: neither +out nor +phases is given");
    end

    // ------------------------------------------------------------------------
    // Clock and reset
    // ------------------------------------------------------------------------
    always #(PERIOD / 2) clk = ~clk;

    initial begin
        repeat (RESET_CLOCKS) @(negedge clk);
        rst_n <= 1'b1;
    end

    always @(posedge clk) if (rst_n) ticks <= ticks + 1;

    // ------------------------------------------------------------------------
    // Rings and decimator
    // ------------------------------------------------------------------------
    real         vin_i, vin_q, pull_i, pull_q, turns_i, turns_q;
    logic [3:0]  count_i, count_q;
    logic [31:0] data_i, data_q;
    logic        valid;

    ermo_ring_model #(.CHANNEL(0), .PLUSARG("model_i")) ring_i (
        .clk(clk), .rst_n(rst_n), .vin(vin_i), .pull_hz(pull_i), .y(count_i), .turns(turns_i)
    );

    ermo_ring_model #(.CHANNEL(0), .PLUSARG("model_q")) ring_q (
        .clk(clk), .rst_n(rst_n), .vin(vin_q), .pull_hz(pull_q), .y(count_q), .turns(turns_q)
    );

    ermo_cic_iq cic (
        .clk(clk), .rst_n(rst_n), .osr_sel(osr_sel), .count_i(count_i), .count_q(count_q),
        .data_i(data_i), .data_q(data_q), .valid(valid)
    );

    // ------------------------------------------------------------------------
    // Inputs and coupling
    // ------------------------------------------------------------------------
    // Both are set at the falling edge from the phases of the last rising
    // edge, so each ring steps with the pull of the phases it starts from.
    // The rotation is model_tb's, so Q matches a model_tb channel bit for bit.
    real sine, cosine, turn_sin, turn_cos, next_sine;

    initial begin
        #0;
        turn_sin = $sin(2.0 * PI * frequency / CLOCK);
        turn_cos = $cos(2.0 * PI * frequency / CLOCK);
        sine     = $sin(PI * frequency / CLOCK);
        cosine   = $cos(PI * frequency / CLOCK);
        vin_i    = offset;
        vin_q    = offset;
        pull_i   = 0.0;
        pull_q   = 0.0;
    end

    always @(negedge clk)
        if (rst_n) begin
            vin_i     = offset + amplitude * cosine;
            vin_q     = offset + amplitude * sine;
            next_sine = sine * turn_cos + cosine * turn_sin;
            cosine    = cosine * turn_cos - sine * turn_sin;
            sine      = next_sine;

            pull_i = pull_i_hz * $sin(2.0 * PI * (turns_q - turns_i));
            pull_q = pull_q_hz * $sin(2.0 * PI * (turns_i - turns_q));
        end

    // ------------------------------------------------------------------------
    // Records and end of run
    // ------------------------------------------------------------------------
    always @(posedge clk)
        if (valid && output_file != 0 && written < wanted) begin
            $fdisplay(output_file, "%0d %0d", data_i, data_q);
            written = written + 1;
        end

    always @(negedge clk) begin
        bit done;

        if (phases_file != 0 && ticks > 0)
            $fdisplay(phases_file, "%.17e %.17e %0d %0d", turns_i, turns_q, count_i, count_q);

        done = phases_file != 0 ? ticks >= clocks_wanted : written >= wanted;
        if (done) begin
            if (output_file != 0) $fclose(output_file);
            if (phases_file != 0) $fclose(phases_file);
            $finish;
        end
    end

endmodule
