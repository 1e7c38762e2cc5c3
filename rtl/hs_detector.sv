// Per-bit MAP detector with one-bit decision feedback, four UIs per CKL cycle.
`timescale 1ps / 1ps

module hs_detector #(
    parameter int SETTLE_CYCLES = 4   // CKL cycles after RUN is seen before data is taken
) (
    input  logic         CKL,
    input  logic         RSTN,         // asynchronous clear, released on CKL
    input  logic [23:0]  SLICER_BITS,  // [2k] even and [2k+1] odd decision of slicer k
    input  logic         SLICER_VALID,
    input  logic [255:0] SIGNS,        // decision of pair, previous bit and pattern, from hs_signs
    input  logic         RUN,          // from CKC, low holds the detector
    output logic         RUNNING,      // RUN seen and the sign table settled
    output logic [3:0]   DECISIONS,    // bit u is UI u, UI 0 first in time
    output logic         DECISIONS_VALID
);

    // HOLD
    // SIGNS and the codes change only while RUN is low. They reach the
    // select below as multicycle paths, which have SETTLE_CYCLES after the
    // synchronised RUN before any data is taken.
    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);

    logic                    run_sync;
    logic [SETTLE_WIDTH-1:0] settle_count;

    hs_sync run_synchroniser (.CLK(CKL), .RSTN(RSTN), .D(RUN), .Q(run_sync));

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            settle_count <= '0;
            RUNNING      <= 1'b0;
        end else if (!run_sync) begin
            settle_count <= '0;
            RUNNING      <= 1'b0;
        end else if (settle_count != SETTLE_WIDTH'(SETTLE_CYCLES)) begin
            settle_count <= settle_count + 1'b1;
        end else begin
            RUNNING <= 1'b1;
        end
    end

    // STAGE 1: SELECT BOTH HYPOTHESES
    // UI u is seen by groups u % 2 (phase A) and 2 + u % 2 (phase B), from
    // the even decisions for UI 0 and 1 and the odd ones for UI 2 and 3.
    // The six bits pick the decision for each previous bit from SIGNS.
    logic [7:0] hypothesis_next; // bit 2 ui + previous
    logic [7:0] hypothesis;
    logic       stage1_valid;

    for (genvar ui = 0; ui < 4; ui++) begin : select
        logic [5:0] pattern;
        for (genvar phase = 0; phase < 2; phase++) begin : phases
            for (genvar level = 0; level < 3; level++) begin : levels
                assign pattern[3 * phase + level] = SLICER_BITS[2 * (3 * (2 * phase + ui % 2) + level) + ui / 2];
            end
        end
        for (genvar previous = 0; previous < 2; previous++) begin : hypotheses
            assign hypothesis_next[2 * ui + previous] = SIGNS[{ui[0], previous[0], pattern}];
        end
    end

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            stage1_valid <= 1'b0;
            hypothesis   <= '0;
        end else begin
            stage1_valid <= SLICER_VALID && RUNNING;
            hypothesis   <= hypothesis_next;
        end
    end

    // STAGE 2: SELECT CHAIN
    logic       last_decision;
    logic       decision0;
    logic       decision1;
    logic       decision2;
    logic       decision3;
    logic [3:0] chain;

    assign decision0 = hypothesis[{2'd0, last_decision}];
    assign decision1 = hypothesis[{2'd1, decision0}];
    assign decision2 = hypothesis[{2'd2, decision1}];
    assign decision3 = hypothesis[{2'd3, decision2}];
    assign chain     = {decision3, decision2, decision1, decision0};

    // The last decision is held through invalid cycles, so UI 0 of the
    // next valid cycle still sees UI 3 of the last valid one.
    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            DECISIONS       <= '0;
            DECISIONS_VALID <= 1'b0;
            last_decision   <= 1'b0;
        end else begin
            DECISIONS_VALID <= stage1_valid;
            if (stage1_valid) begin
                DECISIONS     <= chain;
                last_decision <= chain[3];
            end
        end
    end

endmodule
