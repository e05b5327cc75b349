// ============================================================================
// ermo_cic.sv  Third-order CIC decimator, 512 or 256
// ============================================================================
module ermo_cic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osr_sel,
    input  logic [3:0]  count,
    output logic [31:0] data,
    output logic        valid
);

    localparam int WIDTH = 31;
    localparam int SKIP  = 3;

    logic [3:0]       count_q;
    logic [WIDTH-1:0] integ1, integ2, integ3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] comb1, comb2, comb3, word;
    logic [WIDTH-1:0] result;
    logic [8:0]       phase;
    logic [1:0]       skip;
    logic             osr_q;
    logic             restart, tick;

    // ------------------------------------------------------------------------
    // Rate control
    // ------------------------------------------------------------------------
    // A change of osr_sel restarts the word count, and that clock counts as
    // the first of the new word.
    assign restart = osr_sel != osr_q;
    assign tick    = !restart && (osr_q ? phase[7:0] == 8'd255 : phase == 9'd511);

    // ------------------------------------------------------------------------
    // Combs, delay 1
    // ------------------------------------------------------------------------
    assign comb1 = integ3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;
    assign word  = osr_q ? comb3 << 3 : comb3;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_q <= '0;
            integ1  <= '0;
            integ2  <= '0;
            integ3  <= '0;
            delay1  <= '0;
            delay2  <= '0;
            delay3  <= '0;
            result  <= '0;
            phase   <= '0;
            skip    <= 2'(SKIP);
            osr_q   <= 1'b0;
            valid   <= 1'b0;
        end else begin
            // integrators at the clock rate
            count_q <= count;
            integ1  <= integ1 + WIDTH'(count_q);
            integ2  <= integ2 + integ1;
            integ3  <= integ3 + integ2;

            osr_q <= osr_sel;
            valid <= 1'b0;
            if (restart) begin
                phase <= 9'd1;
                skip  <= 2'(SKIP);
            end else if (tick) begin
                phase  <= '0;
                delay1 <= integ3;
                delay2 <= comb1;
                delay3 <= comb2;
                if (skip != 0) begin
                    skip <= skip - 2'd1;
                end else begin
                    result <= word;
                    valid  <= 1'b1;
                end
            end else begin
                phase <= phase + 9'd1;
            end
        end
    end

    assign data = {1'b0, result};

endmodule
