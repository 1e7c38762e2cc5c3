// Counts of slicer bits against the local PRBS7 for calibration and training, next to the slicer bits.
`timescale 1ps / 1ps

module hs_measure #(
    parameter int COUNT_WIDTH  = 13,
    parameter int FLUSH_CYCLES = 4    // cycles between a request and counting
) (
    input  logic                      CKL,
    input  logic                      RSTN,         // synchronised reset of the CKL domain
    input  logic [23:0]               SLICER_BITS,  // [2k] even and [2k+1] odd decision of slicer k
    input  logic                      HALF,         // static, changed only while no count runs
    input  logic                      REQUEST,      // from CKC, held until ACKNOWLEDGE
    input  logic [1:0]                MODE,         // 0 ones, 1 seed, 2 agreement, 3 joint
    input  logic [1:0]                GROUP,        // group of a joint count
    input  logic [2:0]                LEVELS,       // slicers of GROUP in a joint count
    input  logic [7:0]                BEST,         // [2g+1:2g] level of group g's best slicer
    input  logic [15:0]               CYCLES,       // CKL cycles counted
    output logic                      ACKNOWLEDGE,  // counts final, held until REQUEST falls
    output logic [32*COUNT_WIDTH-1:0] COUNTS,
    output logic [COUNT_WIDTH:0]      ERROR         // sum over b1, p of min(n[0][b1][p], n[1][b1][p]), read on CKC
);

    // Every command field is set in CKC before REQUEST rises and held until
    // ACKNOWLEDGE is seen, so it reaches this domain as a static value.
    localparam logic [1:0] ONES  = 2'd0;
    localparam logic [1:0] SEED  = 2'd1;
    localparam logic [1:0] JOINT = 2'd3;

    localparam int JUMP_CYCLES = 32;

    // History bit i is b[n-7+i], so bit 6 is the newest and b[n] = b[n-6] ^ b[n-7].
    function automatic logic [6:0] step(input logic [6:0] history);
        return {history[0] ^ history[1], history[6:1]};
    endfunction

    // REQUEST SYNCHRONISER
    logic request_sync;

    hs_sync request_synchroniser (.CLK(CKL), .RSTN(RSTN), .D(REQUEST), .Q(request_sync));

    // LOCAL PRBS7
    // The group 0 stream o[j] = r[2j] of PRBS7 r is PRBS7 again, and the odd
    // UIs follow r[2j+1] = o[j+64], because the period is 127. So one state
    // tracks the even UIs from group 0's best slicer, and a second one runs
    // 64 steps ahead of it for the odd UIs. The second state is brought
    // ahead by stepping it twice as fast for JUMP_CYCLES after a seed.
    // At half speed a symbol spans two UIs and group 0 sees each symbol
    // once, so the odd UIs expect the symbol of the even UI before them and
    // the second state stays with the first.
    logic [4:0] history;       // the five newest bits
    logic [6:0] history_next;
    logic [6:0] even_state;
    logic [6:0] odd_state;
    logic [3:0] expected;      // sent bit of UI u in this cycle
    logic       last_expected; // UI 3 of the previous cycle
    logic       seed_now;
    logic       jumping;
    logic [1:0] reference_level;

    assign reference_level = BEST[1:0];
    assign history_next    = {SLICER_BITS[2 * reference_level + 1], SLICER_BITS[2 * reference_level], history};

    assign expected[0] = even_state[0] ^ even_state[1];
    assign expected[1] = odd_state[0] ^ odd_state[1];
    assign expected[2] = even_state[1] ^ even_state[2];
    assign expected[3] = odd_state[1] ^ odd_state[2];

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            history       <= '0;
            even_state    <= '0;
            odd_state     <= '0;
            last_expected <= 1'b0;
        end else begin
            history       <= history_next[6:2];
            last_expected <= expected[3];
            if (seed_now) begin
                even_state <= history_next;
                odd_state  <= history_next;
            end else begin
                even_state <= step(step(even_state));
                odd_state  <= jumping ? step(step(step(step(odd_state)))) : step(step(odd_state));
            end
        end
    end

    // INCREMENTS
    // Joint counts index a counter by 16 b0 + 8 b1 + p, with b0 the sent bit
    // of the UI, b1 the one before and p the group's masked slicer bits.
    logic [2:0] even_bits;
    logic [2:0] odd_bits;
    logic [4:0] first_index;
    logic [4:0] second_index;

    for (genvar level = 0; level < 3; level++) begin : joint_bits
        assign even_bits[level] = SLICER_BITS[2 * (3 * GROUP + level)] && LEVELS[level];
        assign odd_bits[level]  = SLICER_BITS[2 * (3 * GROUP + level) + 1] && LEVELS[level];
    end

    assign first_index  = GROUP[0] ? {expected[1], expected[0], even_bits} : {expected[0], last_expected, even_bits};
    assign second_index = GROUP[0] ? {expected[3], expected[2], odd_bits} : {expected[2], expected[1], odd_bits};

    logic [1:0] increment [32];

    for (genvar i = 0; i < 32; i++) begin : counter_inputs
        logic [1:0] ones;
        logic [1:0] agreements;
        logic [1:0] hits;

        if (i < 12) begin : slicer
            assign ones = 2'(SLICER_BITS[2 * i]) + 2'(SLICER_BITS[2 * i + 1]);
        end else begin : no_slicer
            assign ones = '0;
        end

        if (i < 4) begin : group
            logic [1:0] level;
            assign level      = BEST[2 * i +: 2];
            assign agreements = 2'(SLICER_BITS[2 * (3 * i + level)] == expected[i % 2])
                                + 2'(SLICER_BITS[2 * (3 * i + level) + 1] == expected[i % 2 + 2]);
        end else begin : no_group
            assign agreements = '0;
        end

        assign hits         = 2'(first_index == 5'(i)) + 2'(second_index == 5'(i));
        assign increment[i] = (MODE == ONES) ? ones : (MODE == JOINT) ? hits : agreements;
    end

    // SEQUENCE
    typedef enum logic [2:0] {IDLE, FLUSH, COUNT, DRAIN, SUM, DONE} state_t;

    state_t      state;
    logic [15:0] cycle_count;
    logic [4:0]  pair;
    logic        counting;

    assign seed_now = state == IDLE && request_sync && MODE == SEED;
    assign counting = state == COUNT;

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            state       <= IDLE;
            cycle_count <= '0;
            pair        <= '0;
            jumping     <= 1'b0;
            ACKNOWLEDGE <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (request_sync) begin
                        state       <= FLUSH;
                        cycle_count <= (MODE == SEED) ? 16'(JUMP_CYCLES + FLUSH_CYCLES) : 16'(FLUSH_CYCLES);
                        jumping     <= MODE == SEED && !HALF;
                    end
                FLUSH: begin
                    cycle_count <= cycle_count - 16'd1;
                    if (cycle_count == 16'(FLUSH_CYCLES + 1))
                        jumping <= 1'b0;
                    if (cycle_count == 16'd1) begin
                        state       <= COUNT;
                        cycle_count <= CYCLES;
                    end
                end
                COUNT: begin
                    cycle_count <= cycle_count - 16'd1;
                    if (cycle_count <= 16'd1)
                        state <= DRAIN;
                end
                DRAIN: begin
                    state <= SUM;
                    pair  <= '0;
                end
                SUM: begin
                    pair <= pair + 5'd1;
                    if (pair == 5'd17) begin
                        state       <= DONE;
                        ACKNOWLEDGE <= 1'b1;
                    end
                end
                default:
                    if (!request_sync) begin
                        state       <= IDLE;
                        ACKNOWLEDGE <= 1'b0;
                    end
            endcase
        end
    end

    // ERROR OF A MAP DECISION ON THE COUNTS
    // Counter 16 b0 + 8 b1 + p holds n[b0][b1][p]. Pair i is selected in
    // cycle i of SUM, compared in the next and its smaller count added in
    // the one after. The sum is kept in carry-save form, so a cycle holds
    // one full adder, and its two halves are added only for the reader on
    // CKC, which takes them while ACKNOWLEDGE holds them static.
    logic [COUNT_WIDTH-1:0] zero_count;
    logic [COUNT_WIDTH-1:0] one_count;
    logic [COUNT_WIDTH-1:0] zero_compared;
    logic [COUNT_WIDTH-1:0] one_compared;
    logic                   zero_smaller;
    logic [COUNT_WIDTH:0]   addend;
    logic [COUNT_WIDTH:0]   error_sum;
    logic [COUNT_WIDTH:0]   error_carry;

    assign addend = (COUNT_WIDTH + 1)'(zero_smaller ? zero_compared : one_compared);
    assign ERROR  = error_sum + error_carry;

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            zero_count    <= '0;
            one_count     <= '0;
            zero_compared <= '0;
            one_compared  <= '0;
            zero_smaller  <= 1'b0;
            error_sum     <= '0;
            error_carry   <= '0;
        end else if (state == SUM) begin
            zero_count    <= COUNTS[COUNT_WIDTH * {1'b0, pair[3:0]} +: COUNT_WIDTH];
            one_count     <= COUNTS[COUNT_WIDTH * {1'b1, pair[3:0]} +: COUNT_WIDTH];
            zero_compared <= zero_count;
            one_compared  <= one_count;
            zero_smaller  <= zero_count < one_count;
            if (pair >= 5'd2) begin
                error_sum   <= error_sum ^ error_carry ^ addend;
                error_carry <= {(error_sum[COUNT_WIDTH-1:0] & error_carry[COUNT_WIDTH-1:0])
                                | (error_sum[COUNT_WIDTH-1:0] & addend[COUNT_WIDTH-1:0])
                                | (error_carry[COUNT_WIDTH-1:0] & addend[COUNT_WIDTH-1:0]), 1'b0};
            end
        end else if (state == IDLE) begin
            error_sum   <= '0;
            error_carry <= '0;
        end
    end

    // COUNTERS
    // The increments and both controls are registered ahead of the adders,
    // so that a cycle holds only the carry of a count. The last increment
    // is added in DRAIN, and the clear comes a cycle after the request,
    // well before FLUSH ends.
    logic [32*COUNT_WIDTH-1:0] counts_next;
    logic [63:0]               increments;
    logic                      adding;
    logic                      clearing;

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            increments <= '0;
            adding     <= 1'b0;
            clearing   <= 1'b0;
        end else begin
            for (int i = 0; i < 32; i++)
                increments[2 * i +: 2] <= increment[i];
            adding   <= counting;
            clearing <= state == IDLE && request_sync;
        end
    end

    for (genvar i = 0; i < 32; i++) begin : counters
        logic [COUNT_WIDTH-1:0] value;
        assign value = COUNTS[COUNT_WIDTH * i +: COUNT_WIDTH];
        assign counts_next[COUNT_WIDTH * i +: COUNT_WIDTH] = clearing ? '0
                                                             : adding ? value + COUNT_WIDTH'(increments[2 * i +: 2])
                                                             : value;
    end

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN)
            COUNTS <= '0;
        else
            COUNTS <= counts_next;
    end

endmodule
