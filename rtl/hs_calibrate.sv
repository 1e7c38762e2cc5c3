// Offset trim of all twelve slicers at once by a binary search for half ones with the line isolated.
`timescale 1ps / 1ps

module hs_calibrate #(
    parameter int RANGE_CODES    = 45,   // codes needed for 120 mV on either side of the trim
    parameter int SETTLE_CYCLES  = 13,   // CKC cycles from a code change to counting
    parameter int TIMEOUT_CYCLES = 1024, // CKC cycles for each step of the count handshake
    parameter int COUNT_WIDTH    = 13
) (
    input  logic                      CKC,
    input  logic                      RSTN,
    input  logic                      START,
    output logic                      BUSY,
    output logic                      DONE,         // one cycle, trims and flags loaded
    output logic                      TIMED_OUT,    // one cycle, the count handshake stalled
    input  logic [83:0]               TRIM,         // codes now in the trim registers
    output logic                      TRIM_LOAD,
    output logic [83:0]               TRIM_NEXT,
    output logic                      FLAG_LOAD,
    output logic [11:0]               FLAGS,
    output logic                      REQUEST,
    input  logic                      ACKNOWLEDGE,  // synchronised to CKC
    input  logic [32*COUNT_WIDTH-1:0] COUNTS
);

    // Sixty-four decisions are two a cycle for 32 CKL cycles, and a bit of
    // the offset-binary code u = c + 64 is kept when more than 32 are ones.
    // Flipping the sign bit of a 7-bit code gives u.
    // The search ends on the highest code with more than half ones, which
    // leaves the threshold up to a step low. Its last kept trial counted u
    // and its last cleared trial counted u + 1, so the trim rounds to u + 1
    // when the two counts put the half-ones point nearer to it.
    localparam int DECISIONS  = 64;
    localparam int WAIT_WIDTH = $clog2(TIMEOUT_CYCLES + SETTLE_CYCLES + 1);

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, RELEASE, ROUND, FINISH} state_t;

    state_t      state;
    logic [2:0]  bit_index;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic [6:0]  kept_count [12];      // ones at the last kept trial, code u
    logic [6:0]  cleared_count [12];   // ones at the last cleared trial, code u + 1
    logic [11:0] kept_seen;
    logic [11:0] cleared_seen;

    function automatic logic [6:0] offset_binary(input logic [6:0] code);
        return {~code[6], code[5:0]};
    endfunction

    // TRIM UPDATE
    // At START every trial code is 0 (u = 64). After a count the bit under
    // test is kept or cleared and the next lower bit is set for its trial.
    always_comb begin
        logic [6:0] u;
        logic [6:0] ones;
        for (int k = 0; k < 12; k++) begin
            u    = offset_binary(TRIM[7 * k +: 7]);
            ones = 7'(COUNTS[COUNT_WIDTH * k +: COUNT_WIDTH]);
            if (state == IDLE) begin
                u = 7'd64;
            end else if (state == ROUND) begin
                if (kept_seen[k] && cleared_seen[k] && 8'(kept_count[k]) + 8'(cleared_count[k]) > 8'(DECISIONS))
                    u = u + 7'd1;
            end else begin
                if (ones <= 7'(DECISIONS / 2))
                    u[bit_index] = 1'b0;
                if (bit_index != 3'd0)
                    u[bit_index - 3'd1] = 1'b1;
            end
            TRIM_NEXT[7 * k +: 7] = offset_binary(u);
        end
    end

    // FLAGS
    always_comb begin
        logic signed [7:0] code;
        for (int k = 0; k < 12; k++) begin
            code     = 8'(signed'(TRIM[7 * k +: 7]));
            FLAGS[k] = code > 8'sd63 - 8'(RANGE_CODES) || code < 8'(RANGE_CODES) - 8'sd64;
        end
    end

    // COUNTS AT THE ENDS
    always_ff @(posedge CKC or negedge RSTN) begin
        if (!RSTN) begin
            kept_seen    <= '0;
            cleared_seen <= '0;
            for (int k = 0; k < 12; k++) begin
                kept_count[k]    <= '0;
                cleared_count[k] <= '0;
            end
        end else if (state == IDLE && START) begin
            kept_seen    <= '0;
            cleared_seen <= '0;
        end else if (state == COUNT && ACKNOWLEDGE) begin
            for (int k = 0; k < 12; k++) begin
                logic [6:0] ones;
                ones = 7'(COUNTS[COUNT_WIDTH * k +: COUNT_WIDTH]);
                if (ones > 7'(DECISIONS / 2)) begin
                    kept_count[k] <= ones;
                    kept_seen[k]  <= 1'b1;
                end else begin
                    cleared_count[k] <= ones;
                    cleared_seen[k]  <= 1'b1;
                end
            end
        end
    end

    // SEQUENCE
    always_ff @(posedge CKC or negedge RSTN) begin
        if (!RSTN) begin
            state      <= IDLE;
            bit_index  <= '0;
            wait_count <= '0;
            REQUEST    <= 1'b0;
            DONE       <= 1'b0;
            TIMED_OUT  <= 1'b0;
        end else begin
            DONE      <= 1'b0;
            TIMED_OUT <= 1'b0;
            case (state)
                IDLE:
                    if (START) begin
                        state      <= SETTLE;
                        bit_index  <= 3'd6;
                        wait_count <= '0;
                    end
                SETTLE: begin
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == WAIT_WIDTH'(SETTLE_CYCLES)) begin
                        state      <= COUNT;
                        wait_count <= '0;
                        REQUEST    <= 1'b1;
                    end
                end
                COUNT: begin
                    wait_count <= wait_count + 1'b1;
                    if (ACKNOWLEDGE) begin
                        state      <= RELEASE;
                        wait_count <= '0;
                        REQUEST    <= 1'b0;
                    end else if (wait_count == WAIT_WIDTH'(TIMEOUT_CYCLES)) begin
                        state     <= IDLE;
                        REQUEST   <= 1'b0;
                        TIMED_OUT <= 1'b1;
                    end
                end
                RELEASE: begin
                    wait_count <= wait_count + 1'b1;
                    if (!ACKNOWLEDGE) begin
                        wait_count <= '0;
                        if (bit_index == 3'd0) begin
                            state     <= ROUND;
                        end else begin
                            state     <= SETTLE;
                            bit_index <= bit_index - 3'd1;
                        end
                    end else if (wait_count == WAIT_WIDTH'(TIMEOUT_CYCLES)) begin
                        state     <= IDLE;
                        TIMED_OUT <= 1'b1;
                    end
                end
                ROUND:
                    state <= FINISH;
                default: begin
                    state     <= IDLE;
                    DONE      <= 1'b1;
                end
            endcase
        end
    end

    assign BUSY      = state != IDLE;
    assign TRIM_LOAD = (state == IDLE && START) || (state == COUNT && ACKNOWLEDGE) || state == ROUND;
    assign FLAG_LOAD = state == FINISH;

endmodule
