// Training on PRBS7 from the far end: alignment, order bits, greedy threshold placement and tables.
`timescale 1ps / 1ps

module hs_train #(
    parameter int RANGE_CODES    = 45,   // candidate offsets run over -RANGE_CODES..RANGE_CODES
    parameter int SETTLE_CYCLES  = 13,   // CKC cycles from a code change to counting
    parameter int TIMEOUT_CYCLES = 1024, // CKC cycles for each step of the count handshake
    parameter int ALIGN_CYCLES   = 128,  // CKL cycles of an alignment count, at most 1023
    parameter int PLACE_CYCLES   = 512,  // CKL cycles of a placement count, at most 1023
    parameter int TABLE_CYCLES   = 2032, // CKL cycles of a table count, whole PRBS7 periods, at most 3937
    parameter int SEED_TRIES     = 4,
    parameter int TABLE_SCALE    = 127 / $clog2(2 * TABLE_CYCLES) // table units per bit of log2
) (
    input  logic               CKC,
    input  logic               RSTN,
    input  logic               START,
    input  logic               HALF,         // train groups 0 and 2 alone
    output logic               BUSY,
    output logic               DONE,         // one cycle, tables and thresholds written
    output logic               FAILED,       // one cycle, with REASON
    output logic [3:0]         REASON,
    input  logic [11:0]        FLAGS,
    input  logic [83:0]        THRESHOLDS,   // offsets now in the threshold registers
    output logic               THRESHOLD_CLEAR,
    output logic               THRESHOLD_WRITE,
    output logic [3:0]         THRESHOLD_INDEX,
    output logic [6:0]         THRESHOLD_VALUE,
    output logic               TABLE_WRITE,
    output logic [5:0]         TABLE_INDEX,  // 4k + 2 prev + out
    output logic [7:0]         TABLE_VALUE,
    output logic               ORDER_LOAD,
    output logic [3:0]         ORDER_VALUE,
    output logic [7:0]         BEST,         // [2g+1:2g] level of group g's best slicer
    output logic               REQUEST,
    output logic [2:0]         MODE,
    output logic               CLEAR,
    output logic [1:0]         GROUP,
    output logic [2:0]         LEVELS,
    output logic [11:0]        CYCLES,
    output logic [3:0]         ADDRESS,
    input  logic               ACKNOWLEDGE,  // synchronised to CKC
    input  logic signed [11:0] BIN
);

    // REASONS (status codes)
    localparam logic [3:0] TIMED_OUT    = 4'd3;
    localparam logic [3:0] NO_SLICER    = 4'd4;
    localparam logic [3:0] NO_ALIGNMENT = 4'd5;
    localparam logic [3:0] NO_ORDER     = 4'd6;

    // COUNT MODES
    localparam logic [2:0] SEED  = 3'd1;
    localparam logic [2:0] AGREE = 3'd2;
    localparam logic [2:0] JOINT = 3'd3;
    localparam logic [2:0] HITS  = 3'd4;

    localparam int AGREE_MIN   = 2 * ALIGN_CYCLES - 2 * ALIGN_CYCLES / 8;
    localparam int WAIT_WIDTH  = $clog2(TIMEOUT_CYCLES + SETTLE_CYCLES + 1);
    localparam int ERROR_WIDTH = $clog2(2 * PLACE_CYCLES + 1);
    localparam int COUNT_WIDTH = 11;     // bins of a hits count are not negative
    localparam int LOG_WIDTH   = $clog2(COUNT_WIDTH + 1) + 5;
    localparam int TRIES_WIDTH = $clog2(SEED_TRIES + 1);

    typedef enum logic [4:0] {
        IDLE, CHOOSE, ALIGN, SETTLE, COUNT, RELEASE,
        SEED_CHECK, SWAP, ORDER_READ, ORDER_CHECK,
        PLACE_START, CANDIDATE, SUM, TRACK, NEXT_CANDIDATE, PLACE_DONE,
        TABLE_START, TABLE_CALCULATE, TABLE_NEXT, FINISH
    } state_t;

    state_t state;
    state_t after_settle;
    state_t after_count;
    state_t after_release;

    logic [WAIT_WIDTH-1:0]  wait_count;
    logic [TRIES_WIDTH-1:0] tries;

    // The one register that holds a bin for the next one: the plain-order
    // agreement in the order check, the placement error as it is summed, and
    // a condition count N while a table term is formed.
    logic [11:0] operand;

    // BEST SLICERS
    // The middle slicer of each group, or the low and then the high one
    // when it is flagged.
    logic no_slicer;

    always_comb begin
        no_slicer = 1'b0;
        for (int group = 0; group < 4; group++) begin
            if (!FLAGS[3 * group + 1])
                BEST[2 * group +: 2] = 2'd1;
            else if (!FLAGS[3 * group])
                BEST[2 * group +: 2] = 2'd0;
            else
                BEST[2 * group +: 2] = 2'd2;
            if (&FLAGS[3 * group +: 3])
                no_slicer = 1'b1;
        end
    end

    // ORDER
    // Bin g holds group g's agreement in plain order and bin 4 + g in
    // swapped order. They are read in turn, g, then 4 + g. At half speed the
    // odd groups sample 800 ps after the even ones, which can be on a symbol
    // edge, so they are not trained and their order bits are left plain.
    logic [2:0] order_read;
    logic [1:0] order_group;
    logic       order_skip;
    logic       swapped_wins;
    logic [3:0] order_found;
    logic       order_weak;

    assign order_group  = order_read[2:1];
    assign order_skip   = HALF && order_group[0];
    assign swapped_wins = 12'(BIN) > operand[11:0];

    // PLACEMENT
    // Levels are placed in the order middle, low, high.
    logic [1:0]              place_group;
    logic [1:0]              place_step;
    logic [1:0]              place_level;
    logic [2:0]              placed;
    logic signed [7:0]       candidate;
    logic                    taken;
    logic [3:0]              place_slicer;
    logic                    track_clear;
    logic                    track_step;
    logic signed [7:0]       track_best;
    logic [3:0]              mask;
    logic [3:0]              next_address;
    logic [11:0]             magnitude;

    assign place_level  = (place_step == 2'd0) ? 2'd1 : (place_step == 2'd1) ? 2'd0 : 2'd2;
    assign place_slicer = 4'(3 * place_group + place_level);

    always_comb begin
        taken = 1'b0;
        for (int level = 0; level < 3; level++)
            if (placed[level] && 8'(signed'(THRESHOLDS[7 * (3 * place_group + level) +: 7])) == candidate)
                taken = 1'b1;
    end

    // The error 2 PLACE_CYCLES - sum of |bin| is twice the MAP error of the
    // joint counts. Only bins {b1, p} with p inside LEVELS can be nonzero,
    // so the sum steps through those alone.
    assign mask         = {1'b1, LEVELS};
    assign next_address = ((ADDRESS | ~mask) + 4'd1) & mask;
    assign magnitude    = BIN[11] ? 12'(-BIN) : 12'(BIN);

    hs_place #(
        .ERROR_WIDTH (ERROR_WIDTH)
    ) tracker (
        .CLK   (CKC),
        .RSTN  (RSTN),
        .CLEAR (track_clear),
        .STEP  (track_step),
        .TAKEN (taken),
        .VALUE (candidate),
        .ERROR (operand[ERROR_WIDTH-1:0]),
        .FOUND (),
        .BEST  (track_best)
    );

    // TABLES
    // Entry = S (log2 P(out | 1, prev) - log2 P(out | 0, prev)) with
    // P(1 | b0, b1) = h / N and P(0 | b0, b1) = (N - h) / N, each count
    // floored at one. Bin 4 level + 2 b0 + b1 holds h and bin 12 + 2 b0 + b1
    // holds N. Terms 0 and 2 read N for b0 = 1 and 0 and keep it, terms 1
    // and 3 read h, and term 4 writes the entry. The logarithms are in 1/32
    // units.
    logic [1:0]                   table_group;
    logic [1:0]                   table_level;
    logic [1:0]                   table_entry;   // {prev, out}
    logic [2:0]                   table_term;
    logic [COUNT_WIDTH-1:0]       chosen;
    logic [COUNT_WIDTH-1:0]       log_input;
    logic [LOG_WIDTH-1:0]         log_output;
    logic signed [LOG_WIDTH+2:0]  log_sum;
    logic signed [LOG_WIDTH+10:0] scaled;
    logic signed [LOG_WIDTH+10:0] rounded;

    function automatic logic [3:0] term_address(input logic [1:0] level, input logic previous, input logic [2:0] term);
        logic b0;
        b0 = term < 3'd2;
        return term[0] ? {level, b0, previous} : {2'b11, b0, previous};
    endfunction

    always_comb begin
        if (table_term[0])
            chosen = table_entry[0] ? COUNT_WIDTH'(BIN) : COUNT_WIDTH'(operand) - COUNT_WIDTH'(BIN);
        else
            chosen = COUNT_WIDTH'(BIN);
        log_input = (chosen == '0) ? COUNT_WIDTH'(1) : chosen;
    end

    hs_log2 #(
        .WIDTH (COUNT_WIDTH)
    ) logarithm (
        .VALUE (log_input),
        .LOG   (log_output)
    );

    always_comb begin
        scaled = (LOG_WIDTH + 11)'(log_sum) * (LOG_WIDTH + 11)'(TABLE_SCALE);
        // halves away from zero: -((16 - x) >> 5) is (x + 15) >> 5
        rounded = (scaled + ((scaled < 0) ? 15 : 16)) >>> 5;
        if (rounded > 127)
            TABLE_VALUE = 8'sd127;
        else if (rounded < -127)
            TABLE_VALUE = -8'sd127;
        else
            TABLE_VALUE = 8'(rounded);
    end

    assign TABLE_INDEX = {4'(3 * table_group + table_level), table_entry};
    assign TABLE_WRITE = state == TABLE_CALCULATE && table_term == 3'd4;

    // SEQUENCE
    always_ff @(posedge CKC or negedge RSTN) begin
        if (!RSTN) begin
            state         <= IDLE;
            after_settle  <= IDLE;
            after_count   <= IDLE;
            after_release <= IDLE;
            wait_count    <= '0;
            tries         <= '0;
            REQUEST       <= 1'b0;
            MODE          <= SEED;
            CLEAR         <= 1'b1;
            GROUP         <= '0;
            LEVELS        <= '0;
            CYCLES        <= '0;
            ADDRESS       <= '0;
            DONE          <= 1'b0;
            FAILED        <= 1'b0;
            REASON        <= '0;
            operand       <= '0;
            order_read    <= '0;
            order_found   <= '0;
            order_weak    <= 1'b0;
            place_group   <= '0;
            place_step    <= '0;
            placed        <= '0;
            candidate     <= '0;
            table_group   <= '0;
            table_level   <= '0;
            table_entry   <= '0;
            table_term    <= '0;
            log_sum       <= '0;
        end else begin
            DONE   <= 1'b0;
            FAILED <= 1'b0;
            case (state)
                IDLE:
                    if (START)
                        state <= CHOOSE;

                CHOOSE:
                    if (no_slicer) begin
                        state  <= IDLE;
                        FAILED <= 1'b1;
                        REASON <= NO_SLICER;
                    end else begin
                        state <= ALIGN;
                    end

                // thresholds at the trims, plain order, then seed and count
                ALIGN: begin
                    state        <= SETTLE;
                    wait_count   <= '0;
                    tries        <= '0;
                    MODE         <= SEED;
                    CLEAR        <= 1'b1;
                    CYCLES       <= 12'(ALIGN_CYCLES);
                    ADDRESS      <= '0;
                    after_settle <= COUNT;
                    after_count  <= SEED_CHECK;
                end

                SETTLE: begin
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == WAIT_WIDTH'(SETTLE_CYCLES)) begin
                        state      <= after_settle;
                        wait_count <= '0;
                    end
                end

                COUNT: begin
                    REQUEST    <= 1'b1;
                    wait_count <= wait_count + 1'b1;
                    if (ACKNOWLEDGE && REQUEST) begin
                        state      <= after_count;
                        wait_count <= '0;
                    end else if (wait_count == WAIT_WIDTH'(TIMEOUT_CYCLES)) begin
                        state   <= IDLE;
                        REQUEST <= 1'b0;
                        FAILED  <= 1'b1;
                        REASON  <= TIMED_OUT;
                    end
                end

                RELEASE: begin
                    REQUEST    <= 1'b0;
                    wait_count <= wait_count + 1'b1;
                    if (!ACKNOWLEDGE && !REQUEST) begin
                        state      <= after_release;
                        wait_count <= '0;
                    end else if (wait_count == WAIT_WIDTH'(TIMEOUT_CYCLES)) begin
                        state  <= IDLE;
                        FAILED <= 1'b1;
                        REASON <= TIMED_OUT;
                    end
                end

                // alignment on group 0, whose plain-order count is in bin 0
                SEED_CHECK: begin
                    state <= RELEASE;
                    if (12'(BIN) >= 12'(AGREE_MIN)) begin
                        after_release <= SWAP;
                    end else if (tries == TRIES_WIDTH'(SEED_TRIES - 1)) begin
                        state   <= IDLE;
                        REQUEST <= 1'b0;
                        FAILED  <= 1'b1;
                        REASON  <= NO_ALIGNMENT;
                    end else begin
                        tries         <= tries + 1'b1;
                        after_release <= COUNT;
                    end
                end

                // the swapped-order count goes into bins 4 to 7 beside the plain one
                SWAP: begin
                    state       <= COUNT;
                    MODE        <= AGREE;
                    CLEAR       <= 1'b0;
                    ADDRESS     <= 4'd0;
                    order_read  <= '0;
                    order_weak  <= 1'b0;
                    after_count <= ORDER_READ;
                end

                ORDER_READ: begin
                    order_read <= order_read + 3'd1;
                    ADDRESS    <= {1'b0, !order_read[0], order_read[0] ? order_group + 2'd1 : order_group};
                    if (!order_read[0]) begin
                        operand <= 12'(BIN);
                    end else begin
                        order_found[order_group] <= swapped_wins && !order_skip;
                        if ((swapped_wins ? 12'(BIN) : operand[11:0]) < 12'(AGREE_MIN) && !order_skip)
                            order_weak <= 1'b1;
                        if (order_read == 3'd7)
                            state <= ORDER_CHECK;
                    end
                end

                ORDER_CHECK:
                    if (order_weak) begin
                        state   <= IDLE;
                        REQUEST <= 1'b0;
                        FAILED  <= 1'b1;
                        REASON  <= NO_ORDER;
                    end else begin
                        state         <= RELEASE;
                        after_release <= PLACE_START;
                    end

                // greedy placement, one group and one slicer at a time
                PLACE_START: begin
                    state       <= CANDIDATE;
                    candidate   <= -8'(RANGE_CODES);
                    MODE        <= JOINT;
                    CLEAR       <= 1'b1;
                    GROUP       <= place_group;
                    LEVELS      <= placed | 3'(1 << place_level);
                    CYCLES      <= 12'(PLACE_CYCLES);
                    after_count <= SUM;
                end

                CANDIDATE:
                    if (taken) begin
                        state <= NEXT_CANDIDATE;
                    end else begin
                        state         <= SETTLE;
                        after_settle  <= COUNT;
                        after_release <= NEXT_CANDIDATE;
                        ADDRESS       <= '0;
                        operand       <= 12'(2 * PLACE_CYCLES);
                    end

                SUM: begin
                    operand <= operand - magnitude;
                    ADDRESS <= next_address;
                    if (next_address == 4'd0)
                        state <= TRACK;
                end

                TRACK:
                    state <= RELEASE;

                NEXT_CANDIDATE:
                    if (candidate == 8'(RANGE_CODES)) begin
                        state <= PLACE_DONE;
                    end else begin
                        state     <= CANDIDATE;
                        candidate <= candidate + 8'sd1;
                    end

                PLACE_DONE: begin
                    state <= PLACE_START;
                    if (place_step == 2'd2) begin
                        place_step  <= '0;
                        placed      <= '0;
                        place_group <= place_group + (HALF ? 2'd2 : 2'd1);
                        if (place_group == (HALF ? 2'd2 : 2'd3))
                            state <= TABLE_START;
                    end else begin
                        place_step <= place_step + 2'd1;
                        placed     <= placed | 3'(1 << place_level);
                    end
                end

                // tables at the final codes, one group of three slicers a count
                TABLE_START: begin
                    state        <= SETTLE;
                    MODE         <= HITS;
                    CLEAR        <= 1'b1;
                    GROUP        <= '0;
                    CYCLES       <= 12'(TABLE_CYCLES);
                    ADDRESS      <= term_address(2'd0, 1'b0, 3'd0);
                    after_settle <= COUNT;
                    after_count  <= TABLE_CALCULATE;
                    table_group  <= '0;
                    table_level  <= '0;
                    table_entry  <= '0;
                    table_term   <= '0;
                end

                TABLE_CALCULATE: begin
                    table_term <= table_term + 3'd1;
                    ADDRESS    <= term_address(table_level, table_entry[1], table_term + 3'd1);
                    case (table_term)
                        3'd0: begin
                            operand <= 12'(BIN);
                            log_sum <= -(LOG_WIDTH + 3)'(log_output);
                        end
                        3'd1: log_sum <= log_sum + (LOG_WIDTH + 3)'(log_output);
                        3'd2: begin
                            operand <= 12'(BIN);
                            log_sum <= log_sum + (LOG_WIDTH + 3)'(log_output);
                        end
                        3'd3: log_sum <= log_sum - (LOG_WIDTH + 3)'(log_output);
                        default: begin
                            table_term  <= '0;
                            table_entry <= table_entry + 2'd1;
                            ADDRESS     <= term_address(table_level, table_entry[1] ^ table_entry[0], 3'd0);
                            if (table_entry == 2'd3) begin
                                table_level <= table_level + 2'd1;
                                if (table_level == 2'd2) begin
                                    table_level   <= '0;
                                    state         <= RELEASE;
                                    after_release <= TABLE_NEXT;
                                end
                            end
                        end
                    endcase
                end

                TABLE_NEXT:
                    if (table_group == (HALF ? 2'd2 : 2'd3)) begin
                        state <= FINISH;
                    end else begin
                        state       <= COUNT;
                        table_group <= table_group + (HALF ? 2'd2 : 2'd1);
                        GROUP       <= table_group + (HALF ? 2'd2 : 2'd1);
                    end

                default: begin
                    state <= IDLE;
                    DONE  <= 1'b1;
                end
            endcase
        end
    end

    // REGISTER WRITES
    assign THRESHOLD_CLEAR = state == ALIGN;
    assign THRESHOLD_WRITE = (state == CANDIDATE && !taken) || state == PLACE_DONE;
    assign THRESHOLD_INDEX = place_slicer;
    assign THRESHOLD_VALUE = 7'(state == PLACE_DONE ? track_best : candidate);
    assign ORDER_LOAD      = state == ALIGN || state == SWAP || (state == ORDER_CHECK && !order_weak);
    assign ORDER_VALUE     = (state == ALIGN) ? 4'b0000 : (state == SWAP) ? 4'b1111 : order_found;
    assign track_clear     = state == PLACE_START;
    assign track_step      = (state == CANDIDATE && taken) || state == TRACK;
    assign BUSY            = state != IDLE;

endmodule
