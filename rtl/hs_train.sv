// Training on PRBS7 from the far end: alignment, order bits, greedy threshold placement and tables.
`timescale 1ps / 1ps

module hs_train #(
    parameter int RANGE_CODES    = 45,   // candidate offsets run over -RANGE_CODES..RANGE_CODES
    parameter int SETTLE_CYCLES  = 13,   // CKC cycles from a code change to counting
    parameter int TIMEOUT_CYCLES = 1024, // CKC cycles for each step of the count handshake
    parameter int ALIGN_CYCLES   = 128,  // CKL cycles of an alignment count
    parameter int PLACE_CYCLES   = 512,  // CKL cycles of a placement count
    parameter int TABLE_CYCLES   = 2048, // CKL cycles of a table count
    parameter int SEED_TRIES     = 4,
    parameter int COUNT_WIDTH    = 13,
    parameter int TABLE_SCALE    = 127 / $clog2(2 * TABLE_CYCLES) // table units per bit of log2
) (
    input  logic                      CKC,
    input  logic                      RSTN,
    input  logic                      START,
    input  logic                      HALF,         // train groups 0 and 2 alone
    output logic                      BUSY,
    output logic                      DONE,         // one cycle, tables and thresholds written
    output logic                      FAILED,       // one cycle, with REASON
    output logic [3:0]                REASON,
    input  logic [11:0]               FLAGS,
    input  logic [83:0]               THRESHOLDS,   // offsets now in the threshold registers
    output logic                      THRESHOLD_CLEAR,
    output logic                      THRESHOLD_WRITE,
    output logic [3:0]                THRESHOLD_INDEX,
    output logic [6:0]                THRESHOLD_VALUE,
    output logic                      TABLE_WRITE,
    output logic [5:0]                TABLE_INDEX,  // 4k + 2 prev + out
    output logic [7:0]                TABLE_VALUE,
    output logic                      ORDER_LOAD,
    output logic [3:0]                ORDER_VALUE,
    output logic [7:0]                BEST,         // [2g+1:2g] level of group g's best slicer
    output logic                      REQUEST,
    output logic [1:0]                MODE,
    output logic [1:0]                GROUP,
    output logic [2:0]                LEVELS,
    output logic [15:0]               CYCLES,
    input  logic                      ACKNOWLEDGE,  // synchronised to CKC
    input  logic [32*COUNT_WIDTH-1:0] COUNTS,
    input  logic [COUNT_WIDTH:0]      ERROR         // error of a MAP decision on the joint counts
);

    // REASONS (status codes)
    localparam logic [3:0] TIMED_OUT    = 4'd3;
    localparam logic [3:0] NO_SLICER    = 4'd4;
    localparam logic [3:0] NO_ALIGNMENT = 4'd5;
    localparam logic [3:0] NO_ORDER     = 4'd6;

    localparam logic [1:0] SEED  = 2'd1;
    localparam logic [1:0] AGREE = 2'd2;
    localparam logic [1:0] JOINT = 2'd3;

    localparam int AGREE_MIN   = 2 * ALIGN_CYCLES - 2 * ALIGN_CYCLES / 8;
    localparam int WAIT_WIDTH  = $clog2(TIMEOUT_CYCLES + SETTLE_CYCLES + 1);
    localparam int ERROR_WIDTH = COUNT_WIDTH + 1;
    localparam int LOG_WIDTH   = $clog2(COUNT_WIDTH + 1) + 5;
    localparam int TRIES_WIDTH = $clog2(SEED_TRIES + 1);

    typedef enum logic [4:0] {
        IDLE, CHOOSE, CLEAR, SETTLE, COUNT, RELEASE,
        SEED_CHECK, SWAP, ORDER_CHECK,
        PLACE_START, CANDIDATE, TRACK, NEXT_CANDIDATE, PLACE_DONE,
        TABLE_START, TABLE_CALCULATE, TABLE_NEXT, FINISH
    } state_t;

    state_t state;
    state_t after_settle;
    state_t after_count;
    state_t after_release;

    logic [WAIT_WIDTH-1:0] wait_count;
    logic [TRIES_WIDTH-1:0] tries;

    function automatic logic [COUNT_WIDTH-1:0] count(input logic [32*COUNT_WIDTH-1:0] counts, input int index);
        return counts[COUNT_WIDTH * index +: COUNT_WIDTH];
    endfunction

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
    // At half speed the odd groups sample 800 ps after the even ones, which
    // can be on a symbol edge, so they are not trained and their order bits
    // are left plain.
    logic [COUNT_WIDTH-1:0] plain_agreement [4];
    logic [3:0]             order_found;
    logic                   order_weak;

    always_comb begin
        order_weak = 1'b0;
        for (int group = 0; group < 4; group++) begin
            order_found[group] = count(COUNTS, group) > plain_agreement[group] && !(HALF && group % 2 == 1);
            if ((order_found[group] ? count(COUNTS, group) : plain_agreement[group]) < COUNT_WIDTH'(AGREE_MIN)
                && !(HALF && group % 2 == 1))
                order_weak = 1'b1;
        end
    end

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

    assign place_level  = (place_step == 2'd0) ? 2'd1 : (place_step == 2'd1) ? 2'd0 : 2'd2;
    assign place_slicer = 4'(3 * place_group + place_level);

    always_comb begin
        taken = 1'b0;
        for (int level = 0; level < 3; level++)
            if (placed[level] && 8'(signed'(THRESHOLDS[7 * (3 * place_group + level) +: 7])) == candidate)
                taken = 1'b1;
    end

    hs_place #(
        .ERROR_WIDTH (ERROR_WIDTH)
    ) tracker (
        .CLK   (CKC),
        .RSTN  (RSTN),
        .CLEAR (track_clear),
        .STEP  (track_step),
        .TAKEN (taken),
        .VALUE (candidate),
        .ERROR (ERROR),
        .FOUND (),
        .BEST  (track_best)
    );

    // TABLES
    // Entry = S (log2 P(out | 1, prev) - log2 P(out | 0, prev)), each P a
    // hit count over its condition count, both floored at one. The four
    // logarithms are summed one a cycle in 1/32 units.
    logic [3:0]                   table_slicer;
    logic [1:0]                   table_level;
    logic [1:0]                   table_entry;   // {prev, out}
    logic [2:0]                   table_term;
    logic [COUNT_WIDTH-1:0]       log_input;
    logic [LOG_WIDTH-1:0]         log_output;
    logic signed [LOG_WIDTH+2:0]  log_sum;
    logic signed [LOG_WIDTH+10:0] scaled;
    logic signed [LOG_WIDTH+10:0] rounded;

    logic [3:0]                   next_slicer;

    assign table_level = 2'(table_slicer % 3);
    assign next_slicer = (HALF && table_slicer == 4'd2) ? 4'd6 : table_slicer + 4'd1;

    always_comb begin
        logic                   b0;
        int                     base;
        logic [COUNT_WIDTH-1:0] hits;
        logic [COUNT_WIDTH-1:0] misses;
        logic [COUNT_WIDTH-1:0] chosen;
        b0     = table_term == 3'd0 || table_term == 3'd1;
        base   = 16 * b0 + 8 * table_entry[1];
        hits   = count(COUNTS, base + (1 << table_level));
        misses = count(COUNTS, base);
        chosen = (table_term == 3'd0 || table_term == 3'd2) ? (table_entry[0] ? hits : misses) : hits + misses;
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
        if (scaled < 0)
            rounded = -((-scaled + 16) >>> 5);
        else
            rounded = (scaled + 16) >>> 5;
        if (rounded > 127)
            TABLE_VALUE = 8'sd127;
        else if (rounded < -127)
            TABLE_VALUE = -8'sd127;
        else
            TABLE_VALUE = 8'(rounded);
    end

    assign TABLE_INDEX = 6'(4 * table_slicer) + 6'(table_entry);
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
            GROUP         <= '0;
            LEVELS        <= '0;
            CYCLES        <= '0;
            DONE          <= 1'b0;
            FAILED        <= 1'b0;
            REASON        <= '0;
            for (int group = 0; group < 4; group++)
                plain_agreement[group] <= '0;
            place_group   <= '0;
            place_step    <= '0;
            placed        <= '0;
            candidate     <= '0;
            table_slicer  <= '0;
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
                        state <= CLEAR;
                    end

                // thresholds at the trims, plain order, then seed and count
                CLEAR: begin
                    state        <= SETTLE;
                    wait_count   <= '0;
                    tries        <= '0;
                    MODE         <= SEED;
                    CYCLES       <= 16'(ALIGN_CYCLES);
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

                // alignment on group 0, which also gives every group's count in plain order
                SEED_CHECK: begin
                    state <= RELEASE;
                    for (int group = 0; group < 4; group++)
                        plain_agreement[group] <= count(COUNTS, group);
                    if (count(COUNTS, 0) >= COUNT_WIDTH'(AGREE_MIN)) begin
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

                SWAP: begin
                    state       <= COUNT;
                    MODE        <= AGREE;
                    after_count <= ORDER_CHECK;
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
                    GROUP       <= place_group;
                    LEVELS      <= placed | 3'(1 << place_level);
                    CYCLES      <= 16'(PLACE_CYCLES);
                    after_count <= TRACK;
                end

                CANDIDATE:
                    if (taken) begin
                        state <= NEXT_CANDIDATE;
                    end else begin
                        state         <= SETTLE;
                        after_settle  <= COUNT;
                        after_release <= NEXT_CANDIDATE;
                    end

                // the count engine leaves the error with the counts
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

                // tables at the final codes, one slicer at a time
                TABLE_START: begin
                    state        <= SETTLE;
                    table_slicer <= '0;
                    MODE         <= JOINT;
                    GROUP        <= '0;
                    LEVELS       <= 3'b001;
                    CYCLES       <= 16'(TABLE_CYCLES);
                    after_settle <= COUNT;
                    after_count  <= TABLE_CALCULATE;
                    table_entry  <= '0;
                    table_term   <= '0;
                end

                TABLE_CALCULATE: begin
                    table_term <= table_term + 3'd1;
                    case (table_term)
                        3'd0: log_sum <= (LOG_WIDTH + 3)'(log_output);
                        3'd1, 3'd2: log_sum <= log_sum - (LOG_WIDTH + 3)'(log_output);
                        3'd3: log_sum <= log_sum + (LOG_WIDTH + 3)'(log_output);
                        default: begin
                            table_term  <= '0;
                            table_entry <= table_entry + 2'd1;
                            if (table_entry == 2'd3) begin
                                state         <= RELEASE;
                                after_release <= TABLE_NEXT;
                            end
                        end
                    endcase
                end

                TABLE_NEXT:
                    if (table_slicer == (HALF ? 4'd8 : 4'd11)) begin
                        state <= FINISH;
                    end else begin
                        state        <= COUNT;
                        table_slicer <= next_slicer;
                        GROUP        <= 2'(next_slicer / 4'd3);
                        LEVELS       <= 3'(1 << (next_slicer % 4'd3));
                    end

                default: begin
                    state <= IDLE;
                    DONE  <= 1'b1;
                end
            endcase
        end
    end

    // REGISTER WRITES
    assign THRESHOLD_CLEAR = state == CLEAR;
    assign THRESHOLD_WRITE = (state == CANDIDATE && !taken) || state == PLACE_DONE;
    assign THRESHOLD_INDEX = place_slicer;
    assign THRESHOLD_VALUE = 7'(state == PLACE_DONE ? track_best : candidate);
    assign ORDER_LOAD      = state == CLEAR || state == SWAP || (state == ORDER_CHECK && !order_weak);
    assign ORDER_VALUE     = (state == CLEAR) ? 4'b0000 : (state == SWAP) ? 4'b1111 : order_found;
    assign track_clear     = state == PLACE_START;
    assign track_step      = (state == CANDIDATE && taken) || state == TRACK;
    assign BUSY            = state != IDLE;

endmodule
