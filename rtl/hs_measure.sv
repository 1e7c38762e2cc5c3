// One bank of sixteen signed bins that counts slicer bits against the local PRBS7, next to the slicer bits.
`timescale 1ps / 1ps

module hs_measure #(
    parameter int FLUSH_CYCLES = 4    // cycles between a request and counting
) (
    input  logic               CKL,
    input  logic               RSTN,         // synchronised reset of the CKL domain
    input  logic [23:0]        SLICER_BITS,  // [2k] even and [2k+1] odd decision of slicer k
    input  logic               HALF,         // static, changed only while no count runs
    input  logic               REQUEST,      // from CKC, held until ACKNOWLEDGE
    input  logic [2:0]         MODE,         // 0 ones, 1 seed, 2 agreement, 3 joint, 4 hits
    input  logic               CLEAR,        // clear the bins at the request, else add to them
    input  logic [1:0]         GROUP,        // group of a joint or hits count
    input  logic [2:0]         LEVELS,       // slicers of GROUP in a joint count
    input  logic [7:0]         BEST,         // [2g+1:2g] level of group g's best slicer
    input  logic [11:0]        CYCLES,       // CKL cycles counted
    output logic               ACKNOWLEDGE,  // bins final, held until REQUEST falls
    input  logic [3:0]         ADDRESS,      // bin read on CKC
    output logic signed [11:0] BIN
);

    // The command fields and ADDRESS are CKC registers. The fields are set
    // a CKC cycle before REQUEST rises and held until ACKNOWLEDGE falls, so
    // they reach this domain as static values, and CKC reads BIN only while
    // ACKNOWLEDGE holds the bins static.
    localparam logic [2:0] ONES  = 3'd0;
    localparam logic [2:0] SEED  = 3'd1;
    localparam logic [2:0] AGREE = 3'd2;
    localparam logic [2:0] JOINT = 3'd3;
    localparam logic [2:0] HITS  = 3'd4;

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

    // UIS OF GROUP
    // The first UI of a cycle is the even decision of GROUP and the second
    // the odd one, each with its sent bit b0 and the bit b1 before it. The
    // capture flops also drive the detector's select trees and arrive late
    // through their buffers, so these bits and the agreements of every group
    // are registered before any vote is formed. Every count but a ones count
    // then sees its window a cycle later, which is the same window of the
    // stream.
    logic [2:0] first_group;
    logic [2:0] second_group;
    logic [2:0] first_bits;
    logic [2:0] second_bits;
    logic [1:0] first_condition;   // {b0, b1}
    logic [1:0] second_condition;

    for (genvar level = 0; level < 3; level++) begin : group_bits
        assign first_group[level]  = SLICER_BITS[2 * (3 * GROUP + level)];
        assign second_group[level] = SLICER_BITS[2 * (3 * GROUP + level) + 1];
    end

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            first_bits       <= '0;
            second_bits      <= '0;
            first_condition  <= '0;
            second_condition <= '0;
        end else begin
            first_bits       <= first_group;
            second_bits      <= second_group;
            first_condition  <= GROUP[0] ? {expected[1], expected[0]} : {expected[0], last_expected};
            second_condition <= GROUP[0] ? {expected[3], expected[2]} : {expected[2], expected[1]};
        end
    end

    // AGREEMENTS
    // Bits {odd, even} of group g agree with the local PRBS7 at [2g+1:2g].
    logic [7:0] agreement_next;
    logic [7:0] agreed;

    for (genvar group = 0; group < 4; group++) begin : agreement
        logic [1:0] level;
        assign level = BEST[2 * group +: 2];
        assign agreement_next[2 * group]     = SLICER_BITS[2 * (3 * group + level)] == expected[group % 2];
        assign agreement_next[2 * group + 1] = SLICER_BITS[2 * (3 * group + level) + 1] == expected[group % 2 + 2];
    end

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN)
            agreed <= '0;
        else
            agreed <= agreement_next;
    end

    // Joint counts use bin {b1, p}, with p the group's bits under LEVELS.
    logic [3:0] first_joint;
    logic [3:0] second_joint;

    assign first_joint  = {first_condition[0], first_bits & LEVELS};
    assign second_joint = {second_condition[0], second_bits & LEVELS};

    // INCREMENTS
    // Each UI gives a bin a vote of +1, -1 (joint count, sent 0) or none, and
    // the two votes of a cycle are summed into a 3-bit increment.
    logic [47:0] increment;

    for (genvar i = 0; i < 16; i++) begin : votes
        logic [1:0] ones;       // first and second UI
        logic [1:0] agreements;
        logic [1:0] hits;
        logic [1:0] joint;
        logic [1:0] vote;
        logic [1:0] down;

        if (i < 12) begin : slicer
            assign ones = {SLICER_BITS[2 * i + 1], SLICER_BITS[2 * i]};
            assign hits = {second_condition == 2'(i % 4) && second_bits[i / 4],
                           first_condition == 2'(i % 4) && first_bits[i / 4]};
        end else begin : condition
            assign ones = 2'b00;
            assign hits = {second_condition == 2'(i % 4), first_condition == 2'(i % 4)};
        end

        if (i < 8) begin : group
            assign agreements = agreed[2 * (i % 4) +: 2];
        end else begin : no_group
            assign agreements = 2'b00;
        end

        assign joint = {second_joint == 4'(i), first_joint == 4'(i)};

        always_comb begin
            case (MODE)
                ONES:    vote = ones;
                SEED:    vote = (i < 4) ? agreements : 2'b00;
                AGREE:   vote = (i >= 4) ? agreements : 2'b00;
                JOINT:   vote = joint;
                HITS:    vote = hits;
                default: vote = 2'b00;
            endcase
        end

        assign down = (MODE == JOINT) ? ~{second_condition[1], first_condition[1]} : 2'b00;
        assign increment[3 * i +: 3] = (vote[0] ? (down[0] ? 3'b111 : 3'b001) : 3'b000)
                                       + (vote[1] ? (down[1] ? 3'b111 : 3'b001) : 3'b000);
    end

    // SEQUENCE
    // The cycle count is two 6-bit halves, and the high half steps in the
    // cycle after the low one has reached zero, which a register holds. The
    // end of a count is a registered test. ADD takes the last increment into
    // the low parts of the bins and CARRY the last carries into the high
    // parts.
    typedef enum logic [2:0] {IDLE, FLUSH, COUNT, ADD, CARRY, DONE} state_t;

    state_t      state;
    logic [11:0] cycle_count;
    logic [11:0] cycle_next;
    logic        low_zero;     // cycle_count[5:0] is zero
    logic        last_cycle;
    logic        counting;

    assign seed_now = state == IDLE && request_sync && MODE == SEED;
    assign counting = state == COUNT;
    assign cycle_next = {low_zero ? cycle_count[11:6] - 6'd1 : cycle_count[11:6], cycle_count[5:0] - 6'd1};

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            state       <= IDLE;
            cycle_count <= '0;
            low_zero    <= 1'b1;
            last_cycle  <= 1'b0;
            jumping     <= 1'b0;
            ACKNOWLEDGE <= 1'b0;
        end else begin
            case (state)
                IDLE:
                    if (request_sync) begin
                        state       <= FLUSH;
                        cycle_count <= (MODE == SEED) ? 12'(JUMP_CYCLES + FLUSH_CYCLES) : 12'(FLUSH_CYCLES);
                        low_zero    <= 1'b0;
                        last_cycle  <= 1'b0;
                        jumping     <= MODE == SEED && !HALF;
                    end
                FLUSH: begin
                    cycle_count <= cycle_next;
                    low_zero    <= cycle_count[5:0] == 6'd1;
                    last_cycle  <= cycle_count == 12'd2;
                    if (cycle_count == 12'(FLUSH_CYCLES + 1))
                        jumping <= 1'b0;
                    if (last_cycle) begin
                        state       <= COUNT;
                        cycle_count <= CYCLES;
                        low_zero    <= CYCLES[5:0] == 6'd0;
                        last_cycle  <= CYCLES <= 12'd1;
                    end
                end
                COUNT: begin
                    cycle_count <= cycle_next;
                    low_zero    <= cycle_count[5:0] == 6'd1;
                    last_cycle  <= cycle_count == 12'd2;
                    if (last_cycle)
                        state <= ADD;
                end
                ADD:
                    state <= CARRY;
                CARRY: begin
                    state       <= DONE;
                    ACKNOWLEDGE <= 1'b1;
                end
                default:
                    if (!request_sync) begin
                        state       <= IDLE;
                        ACKNOWLEDGE <= 1'b0;
                    end
            endcase
        end
    end

    // BINS
    // A bin is a 6-bit low part and a signed 6-bit high part. The low part
    // takes the registered increment and leaves its carry or borrow in a
    // register, which the high part takes in the next cycle, so that no
    // cycle holds more than a 6-bit sum.
    logic [47:0] increments;
    logic        clearing;
    logic [95:0] low;
    logic [95:0] high;
    logic [15:0] carry_up;
    logic [15:0] carry_down;
    logic [95:0] low_next;
    logic [95:0] high_next;
    logic [15:0] up_next;
    logic [15:0] down_next;

    for (genvar i = 0; i < 16; i++) begin : bank
        logic [7:0] sum;
        assign sum          = {2'b00, low[6 * i +: 6]} + {{5{increments[3 * i + 2]}}, increments[3 * i +: 3]};
        assign low_next[6 * i +: 6]  = clearing ? 6'd0 : sum[5:0];
        assign up_next[i]            = !clearing && sum[7:6] == 2'b01;
        assign down_next[i]          = !clearing && sum[7];
        assign high_next[6 * i +: 6] = clearing ? 6'd0
                                       : high[6 * i +: 6] + {{5{carry_down[i]}}, carry_up[i] | carry_down[i]};
    end

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            increments <= '0;
            clearing   <= 1'b0;
            low        <= '0;
            high       <= '0;
            carry_up   <= '0;
            carry_down <= '0;
        end else begin
            increments <= counting ? increment : '0;
            clearing   <= state == IDLE && request_sync && CLEAR;
            low        <= low_next;
            high       <= high_next;
            carry_up   <= up_next;
            carry_down <= down_next;
        end
    end

    // READ PORT
    assign BIN = {high[6 * ADDRESS +: 6], low[6 * ADDRESS +: 6]};

endmodule
