// ============================================================================
// ermo_cic_iq.sv  Third-order CIC decimator for the I/Q pair
// ============================================================================
module ermo_cic_iq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osr_sel,
    input  logic [3:0]  count_i,
    input  logic [3:0]  count_q,
    output logic [31:0] data_i,
    output logic [31:0] data_q,
    output logic        valid
);

    localparam int WIDTH = 31;
    localparam int SKIP  = 3;

    logic [3:0]       sample_i, sample_q;
    logic [WIDTH-1:0] integ1_i, integ2_i, integ3_i;
    logic [WIDTH-1:0] integ1_q, integ2_q, integ3_q;
    logic [WIDTH-1:0] delay1_i, delay2_i, delay3_i;
    logic [WIDTH-1:0] delay1_q, delay2_q, delay3_q;
    logic [WIDTH-1:0] held_q, pending_i;
    logic [WIDTH-1:0] comb_in, comb1, comb2, comb3, word;
    logic [WIDTH-1:0] result_i, result_q;
    logic [8:0]       phase;
    logic [1:0]       skip;
    logic             osr_q;
    logic             restart, tick;
    logic             serve_q, emit;

    // ------------------------------------------------------------------------
    // Rate control
    // ------------------------------------------------------------------------
    // A change of osr_sel restarts the word count, and that clock counts as
    // the first of the new word.
    assign restart = osr_sel != osr_q;
    assign tick    = !restart && (osr_q ? phase[7:0] == 8'd255 : phase == 9'd511);

    // ------------------------------------------------------------------------
    // Shared combs, delay 1
    // ------------------------------------------------------------------------
    // I is served on the tick and Q on the clock after it, from integ3_q as
    // it stood at the tick. osr_q cannot change between the two, because a
    // tick needs osr_sel equal to osr_q.
    assign comb_in = serve_q ? held_q : integ3_i;
    assign comb1   = comb_in - (serve_q ? delay1_q : delay1_i);
    assign comb2   = comb1 - (serve_q ? delay2_q : delay2_i);
    assign comb3   = comb2 - (serve_q ? delay3_q : delay3_i);
    assign word    = osr_q ? comb3 << 3 : comb3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sample_i  <= '0;
            sample_q  <= '0;
            integ1_i  <= '0;
            integ2_i  <= '0;
            integ3_i  <= '0;
            integ1_q  <= '0;
            integ2_q  <= '0;
            integ3_q  <= '0;
            delay1_i  <= '0;
            delay2_i  <= '0;
            delay3_i  <= '0;
            delay1_q  <= '0;
            delay2_q  <= '0;
            delay3_q  <= '0;
            held_q    <= '0;
            pending_i <= '0;
            result_i  <= '0;
            result_q  <= '0;
            phase     <= '0;
            skip      <= 2'(SKIP);
            osr_q     <= 1'b0;
            serve_q   <= 1'b0;
            emit      <= 1'b0;
            valid     <= 1'b0;
        end else begin
            // integrators at the clock rate
            sample_i <= count_i;
            integ1_i <= integ1_i + WIDTH'(sample_i);
            integ2_i <= integ2_i + integ1_i;
            integ3_i <= integ3_i + integ2_i;

            sample_q <= count_q;
            integ1_q <= integ1_q + WIDTH'(sample_q);
            integ2_q <= integ2_q + integ1_q;
            integ3_q <= integ3_q + integ2_q;

            // word count and the I half of the combs
            osr_q <= osr_sel;
            if (restart) begin
                phase <= 9'd1;
                skip  <= 2'(SKIP);
            end else if (tick) begin
                phase     <= '0;
                delay1_i  <= integ3_i;
                delay2_i  <= comb1;
                delay3_i  <= comb2;
                held_q    <= integ3_q;
                pending_i <= word;
                emit      <= skip == 0;
                if (skip != 0)
                    skip <= skip - 2'd1;
            end else begin
                phase <= phase + 9'd1;
            end

            // Q half of the combs, then both words on one valid
            serve_q <= tick;
            valid   <= serve_q && emit;
            if (serve_q) begin
                delay1_q <= held_q;
                delay2_q <= comb1;
                delay3_q <= comb2;
                if (emit) begin
                    result_i <= pending_i;
                    result_q <= word;
                end
            end
        end
    end

    assign data_i = {1'b0, result_i};
    assign data_q = {1'b0, result_q};

endmodule
