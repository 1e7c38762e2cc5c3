// PRBS7 (x^7 + x^6 + 1) word generator and word checker with saturating counters.
`timescale 1ps / 1ps

module hs_prbs #(
    parameter int COUNTER_WIDTH = 16
) (
    input  logic                     CKL,
    input  logic                     RSTN,

    input  logic                     GENERATOR_STEP,
    output logic [15:0]              GENERATOR_WORD, // next 16 bits on each step, first in [0]

    input  logic [15:0]              WORD,
    input  logic                     WORD_VALID,
    input  logic [15:0]              COUNT_FROM,     // index of the first counted word, 0 after reset
    input  logic [15:0]              COUNT_WORDS,    // words to count, 0 for no limit
    output logic [COUNTER_WIDTH-1:0] ERRORS,
    output logic [COUNTER_WIDTH-1:0] BITS
);

    // History bit i is b[n-7+i], so bit 6 is the newest and b[n] = b[n-6] ^ b[n-7].
    function automatic logic [22:0] advance(input logic [6:0] history);
        logic [22:0] sequence_bits;
        sequence_bits[6:0] = history;
        for (int i = 7; i < 23; i++)
            sequence_bits[i] = sequence_bits[i - 6] ^ sequence_bits[i - 7];
        return sequence_bits;
    endfunction

    // GENERATOR
    logic [6:0]  generator_history;
    // verilator lint_off UNUSEDSIGNAL
    logic [22:0] generator_next;  // the seven oldest bits are the history itself
    // verilator lint_on UNUSEDSIGNAL

    assign generator_next = advance(generator_history);

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            generator_history <= 7'h7F;
            GENERATOR_WORD    <= '0;
        end else if (GENERATOR_STEP) begin
            generator_history <= generator_next[22:16];
            GENERATOR_WORD    <= generator_next[22:7];
        end
    end

    // CHECKER WORD INDEX
    // The checker seeds from the last seven bits of the word just before
    // COUNT_FROM (word 0 when COUNT_FROM is 0), then runs free, so an error
    // is counted once and never resynchronises the prediction. An all-zero
    // seed is replaced by all ones, because the zero state would predict
    // zeros forever and pass a dead lane.
    logic [15:0] word_index;      // stops at COUNT_FROM
    logic [15:0] seed_index;
    logic [15:0] counted_words;
    logic        index_reached;
    logic        seeded;
    logic        seed_due;
    logic        count_due;
    logic        seed_now;
    logic        count_now;
    logic [6:0]  checker_history;
    // verilator lint_off UNUSEDSIGNAL
    logic [22:0] checker_next;
    // verilator lint_on UNUSEDSIGNAL

    assign seed_index   = (COUNT_FROM == 16'd0) ? 16'd0 : COUNT_FROM - 16'd1;
    assign checker_next = advance(checker_history);
    assign seed_now     = WORD_VALID && seed_due;
    assign count_now    = WORD_VALID && seeded && count_due;

    // The two word counters step in halves, the low half with the word and
    // the high half with its carry a cycle later, because a 16-bit increment
    // in one cycle missed 3.2 ns at the slow library. Their compares are
    // registered a cycle after that, so WORD_VALID needs at least two idle
    // cycles between strobes (the gearbox gives three), and a compare made
    // while a carry is pending is replaced before the next strobe.
    logic index_carry;
    logic counted_carry;

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            index_reached <= 1'b0;
            seed_due      <= 1'b0;
            count_due     <= 1'b0;
        end else begin
            index_reached <= word_index == COUNT_FROM;
            seed_due      <= !seeded && !seed_now && word_index == seed_index;
            count_due     <= word_index == COUNT_FROM && (COUNT_WORDS == 16'd0 || counted_words < COUNT_WORDS);
        end
    end

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            word_index    <= '0;
            index_carry   <= 1'b0;
            counted_words <= '0;
            counted_carry <= 1'b0;
        end else begin
            index_carry <= 1'b0;
            if (WORD_VALID && !index_reached)
                {index_carry, word_index[7:0]} <= {1'b0, word_index[7:0]} + 9'd1;
            if (index_carry)
                word_index[15:8] <= word_index[15:8] + 8'd1;

            counted_carry <= 1'b0;
            if (count_now)
                {counted_carry, counted_words[7:0]} <= {1'b0, counted_words[7:0]} + 9'd1;
            if (counted_carry)
                counted_words[15:8] <= counted_words[15:8] + 8'd1;
        end
    end

    // COMPARE
    logic [15:0] mismatch;
    logic        mismatch_valid;

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            seeded          <= 1'b0;
            checker_history <= '0;
            mismatch        <= '0;
            mismatch_valid  <= 1'b0;
        end else begin
            mismatch_valid <= count_now;
            if (seed_now) begin
                seeded          <= 1'b1;
                checker_history <= (WORD[15:9] == 7'd0) ? 7'h7F : WORD[15:9];
            end else if (WORD_VALID && seeded) begin
                checker_history <= checker_next[22:16];
                mismatch        <= WORD ^ checker_next[22:7];
            end
        end
    end

    // POPULATION COUNT
    // Counted in two registered steps, nibbles then their sum, because a
    // 16-bit count in one cycle had no setup margin at the slow library.
    logic [2:0] nibble_errors [4];
    logic       nibble_errors_valid;
    logic [4:0] word_errors;
    logic       word_errors_valid;

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            for (int i = 0; i < 4; i++)
                nibble_errors[i] <= '0;
            nibble_errors_valid <= 1'b0;
            word_errors         <= '0;
            word_errors_valid   <= 1'b0;
        end else begin
            for (int i = 0; i < 4; i++)
                nibble_errors[i] <= 3'(mismatch[4 * i]) + 3'(mismatch[4 * i + 1])
                                    + 3'(mismatch[4 * i + 2]) + 3'(mismatch[4 * i + 3]);
            nibble_errors_valid <= mismatch_valid;
            word_errors         <= 5'(nibble_errors[0]) + 5'(nibble_errors[1])
                                   + 5'(nibble_errors[2]) + 5'(nibble_errors[3]);
            word_errors_valid   <= nibble_errors_valid;
        end
    end

    // SATURATING COUNTERS
    // A count is added over two cycles, the low half with a note of whether
    // the high half is full, then the high half with the carry, because the
    // 16-bit sum and saturation in one cycle missed 3.2 ns at the slow
    // library. A word comes at most once in four cycles, so both halves are
    // current when the next count arrives. ERRORS and BITS change together.
    localparam int LOW_WIDTH = COUNTER_WIDTH / 2 > 5 ? COUNTER_WIDTH / 2 : 5; // carries at most one

    logic [LOW_WIDTH:0] errors_low;
    logic [LOW_WIDTH:0] bits_low;
    logic               errors_full;
    logic               bits_full;
    logic               low_valid;

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            errors_low  <= '0;
            bits_low    <= '0;
            errors_full <= 1'b0;
            bits_full   <= 1'b0;
            low_valid   <= 1'b0;
            ERRORS      <= '0;
            BITS        <= '0;
        end else begin
            low_valid <= word_errors_valid;
            if (word_errors_valid) begin
                errors_low  <= {1'b0, ERRORS[LOW_WIDTH-1:0]} + (LOW_WIDTH + 1)'(word_errors);
                bits_low    <= {1'b0, BITS[LOW_WIDTH-1:0]} + (LOW_WIDTH + 1)'(16);
                errors_full <= &ERRORS[COUNTER_WIDTH-1:LOW_WIDTH];
                bits_full   <= &BITS[COUNTER_WIDTH-1:LOW_WIDTH];
            end
            if (low_valid) begin
                if (errors_low[LOW_WIDTH] && errors_full)
                    ERRORS <= '1;
                else
                    ERRORS <= {ERRORS[COUNTER_WIDTH-1:LOW_WIDTH] + (COUNTER_WIDTH - LOW_WIDTH)'(errors_low[LOW_WIDTH]),
                               errors_low[LOW_WIDTH-1:0]};
                if (bits_low[LOW_WIDTH] && bits_full)
                    BITS <= '1;
                else
                    BITS <= {BITS[COUNTER_WIDTH-1:LOW_WIDTH] + (COUNTER_WIDTH - LOW_WIDTH)'(bits_low[LOW_WIDTH]),
                             bits_low[LOW_WIDTH-1:0]};
            end
        end
    end

endmodule
