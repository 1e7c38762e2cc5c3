// Four decisions per CKL cycle into one 16-bit word every fourth cycle.
`timescale 1ps / 1ps

module hs_gearbox (
    input  logic        CKL,
    input  logic        RSTN,
    input  logic [3:0]  DECISIONS,      // bit u is UI u, UI 0 first in time
    input  logic        DECISIONS_VALID,
    output logic [15:0] WORD,           // first bit in time in WORD[0]
    output logic        WORD_VALID      // one cycle in four
);

    logic [1:0]  slot;
    logic [11:0] collected;

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            slot       <= '0;
            collected  <= '0;
            WORD       <= '0;
            WORD_VALID <= 1'b0;
        end else begin
            WORD_VALID <= 1'b0;
            if (DECISIONS_VALID) begin
                slot <= slot + 2'd1;
                if (slot == 2'd3) begin
                    WORD       <= {DECISIONS, collected};
                    WORD_VALID <= 1'b1;
                end else begin
                    collected[4 * slot +: 4] <= DECISIONS;
                end
            end
        end
    end

endmodule
