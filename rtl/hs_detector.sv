// Per-bit MAP detector with one-bit decision feedback, four UIs per CKL cycle.
`timescale 1ps / 1ps

module hs_detector (
    input  logic         CKL,
    input  logic         RSTN,        // asynchronous clear, released on CKL
    input  logic [23:0]  SLICER_BITS, // [2k] even and [2k+1] odd decision of slicer k
    input  logic         SLICER_VALID,
    input  logic [383:0] LLR,         // entry k*4 + prev*2 + out, signed
    output logic [3:0]   DECISIONS,   // bit u is UI u, UI 0 first in time
    output logic         DECISIONS_VALID
);

    // UI u is seen by groups u % 2 (phase A) and 2 + u % 2 (phase B),
    // from the even decisions for UI 0 and 1 and the odd ones for UI 2 and 3.
    function automatic logic slicer_bit(input logic [23:0] bits, input int ui, input int group, input int level);
        return bits[2 * (3 * group + level) + (ui / 2)];
    endfunction

    function automatic logic signed [7:0] table_entry(input logic [383:0] table_flat, input int slicer,
                                                      input int previous, input logic out);
        return table_flat[8 * (4 * slicer + 2 * previous + out) +: 8];
    endfunction

    // GROUP SUM TABLES
    // Every sum of one group's three entries is formed from LLR alone, so
    // the slicer bits only select a sum. LLR is static while data flows,
    // so these adders need a false path from the table registers.
    // Sums go through a scalar first, because Icarus drops the sign when
    // adding into an element of an unpacked array.
    logic signed [9:0] group_sum [4][2][8]; // [group][previous][level bits]

    always_comb begin
        logic signed [9:0] sum;
        for (int group = 0; group < 4; group++)
            for (int previous = 0; previous < 2; previous++)
                for (int outputs = 0; outputs < 8; outputs++) begin
                    sum = '0;
                    for (int level = 0; level < 3; level++)
                        sum = sum + table_entry(LLR, 3 * group + level, previous, outputs[level]);
                    group_sum[group][previous][outputs] = sum;
                end
    end

    // STAGE 1: SELECT EACH PHASE SUM
    logic signed [9:0] partial_next [4][2][2]; // [ui][previous][phase]
    logic signed [9:0] partial_sum  [4][2][2];
    logic              stage1_valid;

    always_comb begin
        int group;
        logic [2:0] outputs;
        for (int ui = 0; ui < 4; ui++)
            for (int phase = 0; phase < 2; phase++) begin
                group = 2 * phase + ui % 2;
                for (int level = 0; level < 3; level++)
                    outputs[level] = slicer_bit(SLICER_BITS, ui, group, level);
                for (int previous = 0; previous < 2; previous++)
                    partial_next[ui][previous][phase] = group_sum[group][previous][outputs];
            end
    end

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            stage1_valid <= 1'b0;
            for (int ui = 0; ui < 4; ui++)
                for (int previous = 0; previous < 2; previous++)
                    for (int phase = 0; phase < 2; phase++)
                        partial_sum[ui][previous][phase] <= '0;
        end else begin
            stage1_valid <= SLICER_VALID;
            for (int ui = 0; ui < 4; ui++)
                for (int previous = 0; previous < 2; previous++)
                    for (int phase = 0; phase < 2; phase++)
                        partial_sum[ui][previous][phase] <= partial_next[ui][previous][phase];
        end
    end

    // STAGE 2: ADD PHASES AND DECIDE BOTH HYPOTHESES
    // The sign test is taken before the select, which is the same as
    // testing the selected sum and leaves only single bits in the loop.
    // A sum of exactly zero decides 0.
    logic [1:0] hypothesis_next [4]; // [ui][previous]
    logic [1:0] hypothesis      [4];
    logic       stage2_valid;

    always_comb begin
        for (int ui = 0; ui < 4; ui++)
            for (int previous = 0; previous < 2; previous++)
                hypothesis_next[ui][previous] = 11'(partial_sum[ui][previous][0]) + 11'(partial_sum[ui][previous][1]) > 0;
    end

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            stage2_valid <= 1'b0;
            for (int ui = 0; ui < 4; ui++)
                hypothesis[ui] <= '0;
        end else begin
            stage2_valid <= stage1_valid;
            for (int ui = 0; ui < 4; ui++)
                hypothesis[ui] <= hypothesis_next[ui];
        end
    end

    // STAGE 3: SELECT CHAIN
    logic [3:0] chain;
    logic       last_decision;

    always_comb begin
        logic previous;
        previous = last_decision;
        for (int ui = 0; ui < 4; ui++) begin
            chain[ui] = hypothesis[ui][previous];
            previous  = chain[ui];
        end
    end

    // The last decision is held through invalid cycles, so UI 0 of the
    // next valid cycle still sees UI 3 of the last valid one.
    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            DECISIONS       <= '0;
            DECISIONS_VALID <= 1'b0;
            last_decision   <= 1'b0;
        end else begin
            DECISIONS_VALID <= stage2_valid;
            if (stage2_valid) begin
                DECISIONS     <= chain;
                last_decision <= chain[3];
            end
        end
    end

endmodule
