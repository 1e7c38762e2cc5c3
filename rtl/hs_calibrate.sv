// Offset trim of all twelve slicers at once by a binary search for half ones with the line isolated.
`timescale 1ps / 1ps

module hs_calibrate #(
    parameter int RANGE_CODES    = 45,   // codes needed for 120 mV on either side of the trim
    parameter int SETTLE_CYCLES  = 13,   // CKC cycles from a code change to counting
    parameter int TIMEOUT_CYCLES = 1024  // CKC cycles for each step of the count handshake
) (
    input  logic               CKC,
    input  logic               RSTN,
    input  logic               START,
    output logic               BUSY,
    output logic               DONE,         // one cycle, trims and flags written
    output logic               TIMED_OUT,    // one cycle, the count handshake stalled
    input  logic [83:0]        TRIM,         // codes now in the trim registers
    output logic               TRIM_CLEAR,   // every trim to code 0
    output logic               TRIM_WRITE,
    output logic [3:0]         TRIM_INDEX,
    output logic [6:0]         TRIM_VALUE,
    output logic               FLAG_WRITE,   // with TRIM_WRITE, flag of slicer TRIM_INDEX
    output logic               FLAG_VALUE,
    output logic               REQUEST,
    output logic               CLEAR,        // the count clears the bins first
    output logic [3:0]         ADDRESS,
    input  logic               ACKNOWLEDGE,  // synchronised to CKC
    input  logic signed [11:0] BIN
);

    // Sixty-four decisions are two a cycle for 32 CKL cycles, and bin k
    // counts the ones of slicer k. A bit of the offset-binary code u = c + 64
    // is kept when more than 32 are ones; flipping the sign bit of a 7-bit
    // code gives u. The search ends on the highest code with more than half
    // ones, so the trim is then rounded from two counts in the same bins:
    // one at u, cleared first, and one at high = min(u + 1, 127) added to
    // it. The trim stays at high when the bin holds more than 64 ones, and
    // goes back to high - 1 otherwise.
    localparam int DECISIONS  = 64;
    localparam int WAIT_WIDTH = $clog2(TIMEOUT_CYCLES + SETTLE_CYCLES + 1);

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, UPDATE, RELEASE, FINISH} state_t;
    typedef enum logic [1:0] {SEARCH, AT_TRIM, ABOVE_TRIM} pass_t;

    state_t                state;
    pass_t                 pass;
    logic [2:0]            bit_index;
    logic [WAIT_WIDTH-1:0] wait_count;
    logic [3:0]            slicer;

    function automatic logic [6:0] offset_binary(input logic [6:0] code);
        return {~code[6], code[5:0]};
    endfunction

    // TRIM UPDATE
    // One slicer a cycle, the one whose bin is addressed.
    logic [6:0] u;
    logic [6:0] u_next;

    assign u = offset_binary(TRIM[7 * slicer +: 7]);

    always_comb begin
        u_next = u;
        case (pass)
            SEARCH: begin
                if (BIN <= 12'sd32)
                    u_next[bit_index] = 1'b0;
                if (bit_index != 3'd0)
                    u_next[bit_index - 3'd1] = 1'b1;
            end
            AT_TRIM:
                if (u != 7'd127)
                    u_next = u + 7'd1;
            default:
                if (BIN <= 12'(DECISIONS))
                    u_next = u - 7'd1;
        endcase
    end

    assign TRIM_INDEX = slicer;
    assign TRIM_VALUE = offset_binary(u_next);
    assign ADDRESS    = slicer;
    assign CLEAR      = pass != ABOVE_TRIM;

    // FLAG
    logic signed [7:0] final_code;

    assign final_code = 8'(signed'(TRIM_VALUE));
    assign FLAG_VALUE = final_code > 8'sd63 - 8'(RANGE_CODES) || final_code < 8'(RANGE_CODES) - 8'sd64;

    // SEQUENCE
    always_ff @(posedge CKC or negedge RSTN) begin
        if (!RSTN) begin
            state      <= IDLE;
            pass       <= SEARCH;
            bit_index  <= '0;
            wait_count <= '0;
            slicer     <= '0;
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
                        pass       <= SEARCH;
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
                        state      <= UPDATE;
                        wait_count <= '0;
                        slicer     <= '0;
                    end else if (wait_count == WAIT_WIDTH'(TIMEOUT_CYCLES)) begin
                        state     <= IDLE;
                        REQUEST   <= 1'b0;
                        TIMED_OUT <= 1'b1;
                    end
                end
                UPDATE: begin
                    slicer <= slicer + 4'd1;
                    if (slicer == 4'd11) begin
                        state   <= RELEASE;
                        REQUEST <= 1'b0;
                    end
                end
                RELEASE: begin
                    wait_count <= wait_count + 1'b1;
                    if (!ACKNOWLEDGE) begin
                        wait_count <= '0;
                        state      <= SETTLE;
                        if (pass == ABOVE_TRIM)
                            state <= FINISH;
                        else if (pass == AT_TRIM)
                            pass <= ABOVE_TRIM;
                        else if (bit_index == 3'd0)
                            pass <= AT_TRIM;
                        else
                            bit_index <= bit_index - 3'd1;
                    end else if (wait_count == WAIT_WIDTH'(TIMEOUT_CYCLES)) begin
                        state     <= IDLE;
                        TIMED_OUT <= 1'b1;
                    end
                end
                default: begin
                    state <= IDLE;
                    DONE  <= 1'b1;
                end
            endcase
        end
    end

    assign BUSY       = state != IDLE;
    assign TRIM_CLEAR = state == IDLE && START;
    assign TRIM_WRITE = state == UPDATE;
    assign FLAG_WRITE = state == UPDATE && pass == ABOVE_TRIM;

endmodule
