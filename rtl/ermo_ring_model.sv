// ============================================================================
// ermo_ring_model.sv  Real-number model of ring, readout and adder
// ============================================================================
// The ring phase is kept in cycles, modulo 1. Phase k rises where the ring
// phase passes k/22 + rise[k] and falls where it passes 1/2 + k/22 + fall[k],
// so 2 phi crosses an even integer plus k/11 on a rising edge and an odd one
// on a falling edge, and the offsets (in cycles) carry mismatch and duty.
//
// White frequency noise of one-sided density sf (Hz^2/Hz) integrated over one
// clock of 1/fs gives a phase increment of variance sf / (2 fs) cycles^2,
// because the two-sided density sf / 2 is integrated over a time of 1/fs.
// The rails' low-frequency noise, floor + flicker / f (V^2/Hz), is added to
// vin ahead of the polynomial, so it stays input-referred as .noise gives it.
//
// pull_hz is added to the ring frequency each clock, so a bench can couple
// two rings through their phases (turns, the ring phase in cycles). Each
// instance reads its parameter file from +PLUSARG=FILE.
module ermo_ring_model #(
    parameter int    CHANNEL = 0,
    parameter string PLUSARG = "model"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  real        pull_hz,
    output logic [3:0] y,
    output real        turns
);

    localparam int  PHASES = 11;
    localparam int  ORDER  = 5;
    localparam real CLOCK  = 25.0e6;
    localparam real PI     = 3.14159265358979323846;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    real poly [0:ORDER];            // Hz against volts, highest power first
    real rise [0:PHASES-1];         // cycles
    real fall [0:PHASES-1];         // cycles
    real sf;                        // Hz^2/Hz, an estimate from .noise
    real start;                     // cycles, ring phase at the first clock
    int  seed;
    real floor;                     // V^2/Hz, input-referred, an estimate from .noise
    real flicker;                   // V^2, input-referred 1/f term, an estimate too

    // Nominal values from the model bench at tt on the extracted core
    task automatic nominal();
        poly  = '{-1.059222934039e7, 4.371407019967e7, -7.028201478363e7,
                   5.507751128172e7, -1.096657879327e7, -2.437187258485e5};
        rise  = '{ 0.00066,  0.00056,  0.00050,  0.00025, -0.00007, -0.00031,
                  -0.00031, -0.00021, -0.00025, -0.00040, -0.00042};
        fall  = '{ 0.00251,  0.00274,  0.00267,  0.00245,  0.00277,  0.00318,
                   0.00328,  0.00349,  0.00348,  0.00364,  0.00404};
        sf    = 0.0554;
        start = 0.0;
        seed  = 1;
        floor   = 0.0;
        flicker = 0.0;
    endtask

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    // Every key must appear once, so a short or garbled file stops the run.
    string names [0:7];
    bit    seen  [0:7];

    task automatic load(input string path);
        int    fd, got, line_number, index;
        string line, key;
        real   v [0:PHASES-1];

        names = '{"poly", "rise", "fall", "sf", "start", "seed", "floor", "flicker"};
        foreach (seen[i]) seen[i] = 1'b0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "ermo_ring_model: cannot open %s", path);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", key) != 1 || key.substr(0, 0) == "#") continue;
            index = -1;
            foreach (names[i]) if (names[i] == key) index = i;
            if (index < 0) $fatal(1, "%s:%0d: unknown key %s", path, line_number, key);
            if (seen[index]) $fatal(1, "%s:%0d: %s given twice", path, line_number, key);
            seen[index] = 1'b1;

            if (index == 0) begin
                got = $sscanf(line, "%s %f %f %f %f %f %f", key,
                              poly[0], poly[1], poly[2], poly[3], poly[4], poly[5]);
                if (got != ORDER + 2) $fatal(1, "%s:%0d: poly needs %0d values", path, line_number, ORDER + 1);
            end else if (index <= 2) begin
                got = $sscanf(line, "%s %f %f %f %f %f %f %f %f %f %f %f", key,
                              v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8], v[9], v[10]);
                if (got != PHASES + 1) $fatal(1, "%s:%0d: %s needs %0d values", path, line_number, key, PHASES);
                foreach (v[k]) begin
                    if (index == 1) rise[k] = v[k];
                    else fall[k] = v[k];
                end
            end else if (index == 5) begin
                if ($sscanf(line, "%s %d", key, seed) != 2) $fatal(1, "%s:%0d: seed needs a value", path, line_number);
            end else begin
                got = $sscanf(line, "%s %f", key, v[0]);
                if (got != 2) $fatal(1, "%s:%0d: %s needs a value", path, line_number, key);
                case (index)
                    3: sf = v[0];
                    4: start = v[0];
                    6: floor = v[0];
                    default: flicker = v[0];
                endcase
            end
        end
        $fclose(fd);
        foreach (seen[i])
            if (!seen[i]) $fatal(1, "%s: no %s line", path, names[i]);
        if (sf < 0.0) $fatal(1, "%s: sf is negative", path);
        if (floor < 0.0 || flicker < 0.0) $fatal(1, "%s: floor or flicker is negative", path);
    endtask

    // ------------------------------------------------------------------------
    // Ring
    // ------------------------------------------------------------------------
    // The phase is a 64-bit fraction of a cycle, so it wraps by itself and
    // each phase level is one unsigned compare. The levels are written out
    // in one two-state expression because loops, four-state vectors and
    // system calls dominate the run time in Icarus.
    localparam real FRACTION = 18446744073709551616.0;    // 2^64

    bit   [63:0]       phase;
    bit   [31:0]       turn;
    bit   [31:0]       edge_at [0:PHASES-1];
    bit   [31:0]       width   [0:PHASES-1];
    bit   [3:0]        ones    [0:2**PHASES-1];
    bit   [PHASES-1:0] sampled, levels;
    real               spread, hertz, step;

    // Noise draws
    // A table of 65536 normal values, scaled to unit variance, is indexed by
    // a xorshift generator. Per clock that costs a table read instead of the
    // four system calls of Box-Muller, which took half of the run time.
    localparam int DRAWS = 65536;

    real       normal [0:DRAWS-1];
    bit [63:0] state;

    task automatic fill_normal();
        real first_draw, second_draw, sum, squares;
        sum = 0.0;
        squares = 0.0;
        for (int i = 0; i < DRAWS; i++) begin
            first_draw  = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
            second_draw = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
            normal[i] = $sqrt(-2.0 * $ln(first_draw)) * $cos(2.0 * PI * second_draw);
            sum += normal[i];
        end
        for (int i = 0; i < DRAWS; i++) begin
            normal[i] -= sum / DRAWS;
            squares += normal[i] * normal[i];
        end
        for (int i = 0; i < DRAWS; i++) normal[i] /= $sqrt(squares / DRAWS);
        state = 64'($unsigned($random(seed))) << 32 | 64'($unsigned($random(seed))) | 64'd1;
    endtask

    function automatic bit [63:0] cycles(input real value);
        real wrapped = value - $floor(value);
        return wrapped >= 0.5 ? 64'(longint'((wrapped - 1.0) * FRACTION)) : 64'(longint'(wrapped * FRACTION));
    endfunction

    // Input noise
    real input_noise, volts;

    ermo_input_noise source (.clk(clk), .noise(input_noise));

    initial begin
        string path;
        nominal();
        if ($value$plusargs({PLUSARG, "=%s"}, path)) load(path);
        seed = seed + 7919 * CHANNEL;
        source.configure(floor, flicker, seed);
        spread = $sqrt(sf / (2.0 * CLOCK));
        if (spread > 0.0) fill_normal();
        for (int k = 0; k < PHASES; k++) begin
            if (rise[k] < -0.25 || rise[k] > 0.25 || fall[k] < -0.25 || fall[k] > 0.25)
                $fatal(1, "ermo_ring_model: an offset of phase %0d lies beyond a quarter cycle", k);
            edge_at[k] = 32'(cycles(k / 22.0 + rise[k]) >> 32);
            width[k]   = 32'(cycles(0.5 + fall[k] - rise[k]) >> 32);
        end
        foreach (ones[pattern]) ones[pattern] = 4'($countones(pattern));
    end

    // Both flip-flops of a phase reset low, as the kit's dfrbp cells do.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled  <= '0;
            y        <= '0;
            phase    <= cycles(start);
        end else begin
            turn = phase[63:32];
            levels = {turn - edge_at[10] < width[10], turn - edge_at[9] < width[9],
                      turn - edge_at[8]  < width[8],  turn - edge_at[7] < width[7],
                      turn - edge_at[6]  < width[6],  turn - edge_at[5] < width[5],
                      turn - edge_at[4]  < width[4],  turn - edge_at[3] < width[3],
                      turn - edge_at[2]  < width[2],  turn - edge_at[1] < width[1],
                      turn - edge_at[0]  < width[0]};
            sampled  <= levels;

            // XORs and adder, a table of bit counts, since the previous
            // sample is still in sampled
            y <= ones[levels ^ sampled];

            // input_noise stays exactly 0.0 when floor and flicker are zero
            volts = vin + input_noise;
            hertz = ((((poly[0] * volts + poly[1]) * volts + poly[2]) * volts + poly[3]) * volts + poly[4]) * volts + poly[5]
                  + pull_hz;
            if (hertz < 0.0 || hertz >= CLOCK / 2.0)
                $fatal(1, "ermo_ring_model: %g Hz at %g V lies outside 0 to fs / 2", hertz, volts);
            step = hertz / CLOCK;

            if (spread > 0.0) begin
                state = state ^ (state << 13);
                state = state ^ (state >> 7);
                state = state ^ (state << 17);
                step += spread * normal[state[63:48]];
            end
            phase <= phase + 64'(longint'(step * FRACTION));
        end
    end

    assign turns = real'(phase) / FRACTION;

endmodule
