// ============================================================================
// ermo_input_noise.sv  Seeded white and 1/f input noise
// ============================================================================
// One-sided density floor + flicker / f (V^2/Hz), one sample a clock. The
// white draw has variance floor fs / 2. Each 1/f source follows
//   x[n] = a x[n-1] + sqrt(1 - a^2) sigma w[n],  a = exp(-2 pi fk / fs),
// with sigma^2 = flicker ln(10) and one corner fk a decade from 1 Hz to 10 MHz.
module ermo_input_noise (
    input  logic clk,
    output real  noise
);

    localparam int  SOURCES = 8;
    localparam int  DRAWS   = 65536;
    localparam real CLOCK   = 25.0e6;
    localparam real PI      = 3.14159265358979323846;
    localparam real LN10    = 2.30258509299404568402;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------
    // Stream 0 feeds the white draw and stream k the source with corner
    // 10^(k-1) Hz. All streams index one table of normal values.
    real       normal [0:DRAWS-1];
    bit [63:0] state  [0:SOURCES];
    real       pole   [1:SOURCES];
    real       drive  [1:SOURCES];
    real       level  [1:SOURCES];
    real       white;
    bit        active = 1'b0;

    // splitmix64, so that Icarus and Verilator fill the same table
    bit [63:0] counter;

    function automatic bit [63:0] next_mixed();
        bit [63:0] z;
        counter = counter + 64'h9e3779b97f4a7c15;
        z = counter;
        z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
        z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
        return z ^ (z >> 31);
    endfunction

    function automatic real uniform();
        return (real'(next_mixed() >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // xorshift64 step, then the top 16 bits pick a table entry
    function automatic real draw(input int stream);
        bit [63:0] s;
        s = state[stream];
        s = s ^ (s << 13);
        s = s ^ (s >> 7);
        s = s ^ (s << 17);
        state[stream] = s;
        return normal[s[63:48]];
    endfunction

    // ------------------------------------------------------------------------
    // Set-up
    // ------------------------------------------------------------------------
    // Both densities zero leave the source idle at exactly 0.0, with no draws.
    task automatic configure(input real floor, input real flicker, input int seed);
        real sum, squares, sigma, corner, radius, angle;

        if (!(floor >= 0.0) || !(flicker >= 0.0))
            $fatal(1, "ermo_input_noise: floor %g and flicker %g must not be negative", floor, flicker);
        noise  = 0.0;
        active = floor > 0.0 || flicker > 0.0;
        if (!active) return;

        counter = 64'($unsigned(seed)) * 64'h2545f4914f6cdd1d + 64'h5851f42d4c957f2d;
        sum = 0.0;
        squares = 0.0;
        for (int i = 0; i < DRAWS; i += 2) begin
            radius = $sqrt(-2.0 * $ln(uniform()));
            angle  = 2.0 * PI * uniform();
            normal[i]     = radius * $cos(angle);
            normal[i + 1] = radius * $sin(angle);
        end
        for (int i = 0; i < DRAWS; i++) sum += normal[i];
        for (int i = 0; i < DRAWS; i++) begin
            normal[i] -= sum / DRAWS;
            squares += normal[i] * normal[i];
        end
        for (int i = 0; i < DRAWS; i++) normal[i] /= $sqrt(squares / DRAWS);
        for (int k = 0; k <= SOURCES; k++) state[k] = next_mixed() | 64'd1;

        white = $sqrt(floor * CLOCK / 2.0);
        sigma = $sqrt(flicker * LN10);
        corner = 1.0;
        for (int k = 1; k <= SOURCES; k++) begin
            pole[k]  = $exp(-2.0 * PI * corner / CLOCK);
            drive[k] = $sqrt(1.0 - pole[k] * pole[k]) * sigma;
            level[k] = sigma * draw(k);
            corner   = corner * 10.0;
        end
        noise = sample();
    endtask

    function automatic real sample();
        real value;
        value = white * draw(0);
        for (int k = 1; k <= SOURCES; k++) value += level[k];
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Clocked update
    // ------------------------------------------------------------------------
    always @(posedge clk)
        if (active) begin
            for (int k = 1; k <= SOURCES; k++) level[k] = pole[k] * level[k] + drive[k] * draw(k);
            noise <= sample();
        end

endmodule
