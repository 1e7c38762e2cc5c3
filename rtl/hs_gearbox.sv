// Four decisions per CKL cycle into one 16-bit word every fourth cycle, or every eighth at half speed.
`timescale 1ps / 1ps

module hs_gearbox (
    input  logic        CKL,
    input  logic        RSTN,
    input  logic        HALF,           // static, changed only while the detector is held
    input  logic [3:0]  DECISIONS,      // bit u is UI u, UI 0 first in time
    input  logic        DECISIONS_VALID,
    output logic [15:0] WORD,           // first bit in time in WORD[0]
    output logic        WORD_VALID      // one cycle in four, or in eight at half speed
);

    // At half speed a symbol spans UIs 0 and 1, or 2 and 3, and the
    // detector repeats its decision of UI 0 and 2 in the odd UIs, so only
    // the even UIs are kept.
    logic [2:0]  slot;
    logic [13:0] collected;
    logic [1:0]  symbols;

    assign symbols = {DECISIONS[2], DECISIONS[0]};

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            slot       <= '0;
            collected  <= '0;
            WORD       <= '0;
            WORD_VALID <= 1'b0;
        end else begin
            WORD_VALID <= 1'b0;
            if (DECISIONS_VALID && HALF) begin
                slot <= slot + 3'd1;
                if (slot == 3'd7) begin
                    WORD       <= {symbols, collected};
                    WORD_VALID <= 1'b1;
                end else begin
                    collected[2 * slot +: 2] <= symbols;
                end
            end else if (DECISIONS_VALID) begin
                slot <= {1'b0, slot[1:0] + 2'd1};
                if (slot[1:0] == 2'd3) begin
                    WORD       <= {DECISIONS, collected[11:0]};
                    WORD_VALID <= 1'b1;
                end else begin
                    collected[4 * slot[1:0] +: 4] <= DECISIONS;
                end
            end
        end
    end

endmodule
