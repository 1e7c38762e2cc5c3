// Self-checking testbench of the hs_prbs generator and word checker.
`timescale 1ps / 1ps

module tb_hs_prbs;

    localparam int PERIOD = 3200;
    localparam int SEQUENCE_LENGTH = 4096;

    logic        CKL = 1'b0;
    logic        RSTN = 1'b0;
    logic        GENERATOR_STEP = 1'b0;
    logic [15:0] GENERATOR_WORD;
    logic [15:0] WORD = '0;
    logic        WORD_VALID = 1'b0;
    logic [15:0] COUNT_FROM = '0;
    logic [15:0] COUNT_WORDS = '0;
    logic [15:0] ERRORS;
    logic [15:0] BITS;
    logic [5:0]  narrow_errors;
    logic [5:0]  narrow_bits;

    hs_prbs prbs (.*);

    hs_prbs #(.COUNTER_WIDTH(6)) narrow_prbs (
        .CKL            (CKL),
        .RSTN           (RSTN),
        .GENERATOR_STEP (1'b0),
        .GENERATOR_WORD (),
        .WORD           (WORD),
        .WORD_VALID     (WORD_VALID),
        .COUNT_FROM     (COUNT_FROM),
        .COUNT_WORDS    (COUNT_WORDS),
        .ERRORS         (narrow_errors),
        .BITS           (narrow_bits)
    );

    always #(PERIOD / 2) CKL = ~CKL;

`include "hs_report.svh"

    // REFERENCE SEQUENCE
    // Bit-serial x^7 + x^6 + 1 from an all-ones start, kept apart from the
    // word-parallel form in the design.
    bit reference [SEQUENCE_LENGTH];

    initial begin
        for (int n = 0; n < 7; n++)
            reference[n] = 1'b1;
        for (int n = 7; n < SEQUENCE_LENGTH; n++)
            reference[n] = reference[n - 6] ^ reference[n - 7];
    end

    // The reference repeats every 127 bits (checked below), so long runs wrap into it.
    function automatic logic [15:0] reference_word(input int start);
        logic [15:0] word;
        for (int i = 0; i < 16; i++)
            word[i] = reference[(start + i) % 127];
        return word;
    endfunction

    // CHECKER DRIVE
    // Word w of a run is the reference from bit offset + 16w, XOR the
    // error mask for that word. The strobe comes one cycle in four unless
    // a run asks for fewer idle cycles.
    localparam int MAX_WORDS = 320;

    logic [15:0] error_mask [MAX_WORDS];

    task automatic restart(input int count_from, input int count_words);
        RSTN = 1'b0;
        WORD_VALID = 1'b0;
        COUNT_FROM = 16'(count_from);
        COUNT_WORDS = 16'(count_words);
        foreach (error_mask[w])
            error_mask[w] = 16'h0000;
        repeat (2) @(negedge CKL);
        RSTN = 1'b1;
        @(negedge CKL);
    endtask

    task automatic send_words(input int offset, input int words, input int slip_word = -1, input int idle = 3);
        for (int w = 0; w < words; w++) begin
            int start;
            start = offset + 16 * w + ((slip_word >= 0 && w >= slip_word) ? 1 : 0);
            WORD = reference_word(start) ^ error_mask[w];
            WORD_VALID = 1'b1;
            @(negedge CKL);
            WORD_VALID = 1'b0;
            WORD = $urandom;
            repeat (idle) @(negedge CKL);
        end
        repeat (6) @(negedge CKL);
    endtask

    // Words of the reference from bit offset, every bit of each inverted.
    task automatic send_inverted(input int offset, input int words);
        for (int w = 0; w < words; w++) begin
            WORD = ~reference_word(offset + 16 * w);
            WORD_VALID = 1'b1;
            @(negedge CKL);
            WORD_VALID = 1'b0;
            repeat (3) @(negedge CKL);
        end
        repeat (6) @(negedge CKL);
    endtask

    task automatic send_constant(input logic [15:0] value, input int words);
        WORD = value;
        repeat (words) begin
            WORD_VALID = 1'b1;
            @(negedge CKL);
            WORD_VALID = 1'b0;
            repeat (3) @(negedge CKL);
        end
        repeat (6) @(negedge CKL);
    endtask

    function automatic void flip(input int word, input int bit_index);
        error_mask[word][bit_index] = ~error_mask[word][bit_index];
    endfunction

    // COUNTER STEPS
    // A count added over two cycles must never be seen half done: between
    // two CKL edges ERRORS and BITS only rise, together, by at most one
    // word's 16, or they stay at all ones.
    logic [15:0] errors_before;
    logic [15:0] bits_before;
    logic [5:0]  narrow_errors_before;
    logic [5:0]  narrow_bits_before;
    int          bad_steps = 0;
    int          carries   = 0;  // steps that carried into the high half of ERRORS

    function automatic bit good_step(input int errors_old, input int errors_new, input int bits_old,
                                     input int bits_new, input int full);
        if (errors_new == errors_old)
            return bits_new == bits_old || bits_new == bits_old + 16 || (bits_new == full && bits_new - bits_old < 16);
        if (errors_new < errors_old || errors_new - errors_old > 16)
            return 1'b0;
        return bits_new == bits_old + 16 || (bits_new == full && bits_new - bits_old <= 16);
    endfunction

    always @(posedge CKL) begin
        #(1);
        if (RSTN === 1'b1) begin
            if (!good_step(errors_before, ERRORS, bits_before, BITS, 16'hFFFF))
                bad_steps++;
            if (!good_step(narrow_errors_before, narrow_errors, narrow_bits_before, narrow_bits, 6'h3F))
                bad_steps++;
            if (ERRORS[15:8] != errors_before[15:8])
                carries++;
        end
        errors_before        = ERRORS;
        bits_before          = BITS;
        narrow_errors_before = narrow_errors;
        narrow_bits_before   = narrow_bits;
    end

    // CASES
    int seed = 7;

    initial begin
        bit ok;
        int flips;

        void'($urandom(seed));

        // generator against the reference
        restart(0, 0);
        ok = 1;
        for (int w = 0; w < 40; w++) begin
            GENERATOR_STEP = 1'b1;
            @(negedge CKL);
            GENERATOR_STEP = 1'b0;
            if (GENERATOR_WORD !== reference_word(7 + 16 * w))
                ok = 0;
            repeat ($urandom % 3) @(negedge CKL);
        end
        report("generator follows the reference over 640 bits", ok);

        // period 127
        ok = 1;
        for (int n = 0; n + 127 < SEQUENCE_LENGTH; n++)
            if (reference[n] != reference[n + 127])
                ok = 0;
        for (int shift = 1; shift < 127; shift++) begin
            bit same;
            same = 1;
            for (int n = 0; n < 127; n++)
                if (reference[n] != reference[n + shift])
                    same = 0;
            if (same)
                ok = 0;
        end
        report("reference period is exactly 127", ok);

        // clean stream
        restart(3, 0);
        send_words(45, 40);
        report("clean stream counts no error", ERRORS == 0 && BITS == 16 * 37,
               $sformatf("(%0d errors, %0d bits)", ERRORS, BITS));

        // exact count of flipped bits
        restart(3, 0);
        flip(3, 0);
        flip(39, 15);
        flips = 2;
        for (int i = 0; i < 23; i++) begin
            int word;
            int bit_index;
            word = 3 + $urandom % 37;
            bit_index = $urandom % 16;
            if (!error_mask[word][bit_index]) begin
                flip(word, bit_index);
                flips++;
            end
        end
        send_words(200, 40);
        report($sformatf("%0d flipped bits counted exactly", flips), ERRORS == flips && BITS == 16 * 37,
               $sformatf("(%0d errors, %0d bits)", ERRORS, BITS));

        // whole words from the start word only
        restart(5, 0);
        flip(0, 3);
        flip(2, 12);
        flip(4, 0);   // seed word, outside the seven bits that seed
        flip(4, 8);
        flip(5, 0);
        flip(5, 15);
        send_words(11, 20);
        report("only words from COUNT_FROM on are counted", ERRORS == 2 && BITS == 16 * 15,
               $sformatf("(%0d errors, %0d bits)", ERRORS, BITS));

        // the last seven bits of the word before COUNT_FROM seed the checker
        restart(5, 0);
        flip(4, 15);
        send_words(11, 20);
        report("a flip among the seed bits breaks the prediction", ERRORS > 40,
               $sformatf("(%0d errors)", ERRORS));

        // seed at word 0 when counting from word 0
        restart(0, 0);
        flip(1, 0);
        send_words(90, 10);
        report("COUNT_FROM of 0 seeds on word 0 and counts from word 1", ERRORS == 1 && BITS == 16 * 9,
               $sformatf("(%0d errors, %0d bits)", ERRORS, BITS));

        // word limit
        restart(3, 4);
        flip(6, 6);
        flip(7, 1);
        send_words(33, 20);
        report("COUNT_WORDS stops counting", ERRORS == 1 && BITS == 64,
               $sformatf("(%0d errors, %0d bits)", ERRORS, BITS));

        // no resynchronisation after a slip
        restart(3, 0);
        send_words(70, 40, 10);
        report("a slipped bit is never resynchronised", ERRORS > 16 * 30 / 4 && BITS == 16 * 37,
               $sformatf("(%0d errors, %0d bits)", ERRORS, BITS));

        // stuck lanes
        restart(3, 0);
        send_constant(16'h0000, 20);
        report("a stream stuck at 0 counts errors", ERRORS > 16 * 17 / 4 && BITS == 16 * 17,
               $sformatf("(%0d errors, %0d bits)", ERRORS, BITS));

        restart(3, 0);
        send_constant(16'hFFFF, 20);
        report("a stream stuck at 1 counts errors", ERRORS > 16 * 17 / 4 && BITS == 16 * 17,
               $sformatf("(%0d errors, %0d bits)", ERRORS, BITS));

        // saturation
        restart(1, 0);
        for (int w = 1; w < 10; w++)
            error_mask[w] = 16'hFFFF;
        send_words(0, 10);
        report("counters saturate", narrow_errors == 6'h3F && narrow_bits == 6'h3F
               && ERRORS == 16 * 9 && BITS == 16 * 9,
               $sformatf("(%0d and %0d of 63, %0d and %0d)", narrow_errors, narrow_bits, ERRORS, BITS));

        // the word index stops at COUNT_FROM
        report("word index stopped at COUNT_FROM", prbs.word_index == 16'd1 && narrow_prbs.word_index == 16'd1,
               $sformatf("(%0d after 10 words)", prbs.word_index));

        restart(300, 0);
        flip(298, 4);
        flip(299, 0);   // seed word, outside the seven bits that seed
        flip(300, 9);
        flip(306, 2);
        flip(306, 13);
        send_words(17, 310);
        report("counting from word 300 past the index's low half", ERRORS == 3 && BITS == 16 * 10
               && prbs.word_index == 16'd300,
               $sformatf("(%0d errors, %0d bits, index %0d)", ERRORS, BITS, prbs.word_index));

        // two-cycle count at the closest strobes, across carries into the high half
        restart(3, 0);
        for (int w = 3; w < 40; w++)
            error_mask[w] = 16'hFFFF;
        flip(20, 6);
        send_words(51, 40, -1, 2);
        report("whole-word errors counted exactly with strobes one cycle in three", ERRORS == 16 * 37 - 1
               && BITS == 16 * 37, $sformatf("(%0d errors, %0d bits)", ERRORS, BITS));

        // saturation of the 16-bit counters
        restart(1, 0);
        send_words(0, 1);
        send_inverted(16, 4095);
        ok = ERRORS == 16'd65520 && BITS == 16'd65520;
        send_inverted(16 * 4096, 1);
        ok = ok && ERRORS == 16'hFFFF && BITS == 16'hFFFF;
        send_inverted(16 * 4097, 3);
        report("16-bit counters reach 65520 exactly, then saturate and stay", ok && ERRORS == 16'hFFFF && BITS == 16'hFFFF,
               $sformatf("(%0d errors, %0d bits)", ERRORS, BITS));

        report("ERRORS and BITS step together and never half done", bad_steps == 0 && carries > 250,
               $sformatf("(%0d bad steps, %0d carries into the high half)", bad_steps, carries));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_hs_prbs failed");
        $finish;
    end

endmodule
