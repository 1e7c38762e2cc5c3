// Lane sequence on CKC: power-up, calibration, training, run, idle and wake, each wait with a time-out.
`timescale 1ps / 1ps

module hs_sequencer #(
    parameter int BIAS_CYCLES    = 250, // bias start-up after EN rises
    parameter int CLOCK_TIMEOUT  = 250, // for CKL to answer after power-up or wake
    parameter int WAKE_CYCLES    = 13,  // DAC settling after EN rises on wake
    parameter int START_TIMEOUT  = 64,  // for the detector to run after RUN rises
    parameter int SIGNS_TIMEOUT  = 1024 // for the decision table to follow the tables
) (
    input  logic       CKC,
    input  logic       RSTN,

    input  logic       SLEEP,
    input  logic       RETRAIN,
    input  logic       MODE_CHANGED,  // HALF or BSEL changed, the lane must train again

    output logic       EN,
    output logic       CAL,
    output logic       CKL_HOLD,      // holds the CKL domain in reset
    output logic       RUN,           // releases the detector
    output logic       HELD,          // RUN low for a whole cycle, tables may change
    output logic       PING,          // toggled, echoed by CKL
    input  logic       PING_ECHO,     // synchronised to CKC
    input  logic       RUNNING,       // synchronised to CKC

    output logic       CAL_START,
    input  logic       CAL_DONE,
    input  logic       CAL_TIMED_OUT,
    output logic       TRAIN_START,
    input  logic       TRAIN_DONE,
    input  logic       TRAIN_FAILED,
    input  logic [3:0] TRAIN_REASON,
    input  logic       SIGNS_READY,

    output logic [3:0] STATE,
    output logic [3:0] STATUS_CODE,
    output logic       LOCKED,
    output logic       TRAINING       // the trainer owns the count port, else calibration does
);

    // STATES (STATUS[3:0])
    localparam logic [3:0] POWER_UP    = 4'd0;
    localparam logic [3:0] CLOCK_WAIT  = 4'd1;
    localparam logic [3:0] CALIBRATE   = 4'd2;
    localparam logic [3:0] TRAIN       = 4'd3;
    localparam logic [3:0] SIGNS       = 4'd4;
    localparam logic [3:0] START       = 4'd5;
    localparam logic [3:0] RUN_STATE   = 4'd6;
    localparam logic [3:0] SLEEP_ENTER = 4'd7;
    localparam logic [3:0] IDLE        = 4'd8;
    localparam logic [3:0] WAKE        = 4'd9;
    localparam logic [3:0] FAULT       = 4'd10;

    // STATUS CODES (STATUS[7:4]), 3 to 6 come from the trainer
    localparam logic [3:0] NO_CLOCK        = 4'd1;
    localparam logic [3:0] CAL_TIMEOUT     = 4'd2;
    localparam logic [3:0] NO_WAKE_CLOCK   = 4'd7;
    localparam logic [3:0] NOT_RUNNING     = 4'd8;
    localparam logic [3:0] SIGNS_NOT_READY = 4'd9;

    // Two round trips of PING prove CKL, because a runt pulse when EN fell
    // can have left the echo flop at either value.
    localparam int ROUND_TRIPS = 2;
    localparam int WAIT_WIDTH  = $clog2(BIAS_CYCLES + CLOCK_TIMEOUT + WAKE_CYCLES + START_TIMEOUT + SIGNS_TIMEOUT + 2);

    logic [WAIT_WIDTH-1:0] wait_count;
    logic [1:0]            round_trips;
    logic                  clock_seen;
    logic                  trained;
    logic                  run_before;
    logic                  wake_ready;

    assign clock_seen = round_trips == 2'(ROUND_TRIPS);

    // A wake ends only when the decision table follows the tables, because
    // the host may write a table while the detector is held in WAKE.
    assign wake_ready = clock_seen && wait_count >= WAIT_WIDTH'(WAKE_CYCLES) && SIGNS_READY;

    always_ff @(posedge CKC or negedge RSTN) begin
        if (!RSTN) begin
            STATE       <= POWER_UP;
            STATUS_CODE <= '0;
            EN          <= 1'b1;
            CAL         <= 1'b0;
            CKL_HOLD    <= 1'b1;
            RUN         <= 1'b0;
            PING        <= 1'b0;
            round_trips <= '0;
            wait_count  <= '0;
            trained     <= 1'b0;
            run_before  <= 1'b0;
        end else begin
            run_before <= RUN;
            wait_count <= wait_count + 1'b1;
            if (MODE_CHANGED)
                trained <= 1'b0;

            // CKL answers: count round trips of PING
            if (!clock_seen && PING_ECHO == PING) begin
                PING        <= ~PING;
                round_trips <= round_trips + 2'd1;
            end

            case (STATE)
                // SLEEP here lets a host reach idle before the first
                // calibration, to set HALF or BSEL there
                POWER_UP:
                    if (SLEEP) begin
                        STATE <= SLEEP_ENTER;
                    end else if (wait_count == WAIT_WIDTH'(BIAS_CYCLES)) begin
                        STATE       <= CLOCK_WAIT;
                        wait_count  <= '0;
                        round_trips <= '0;
                    end

                CLOCK_WAIT:
                    if (SLEEP) begin
                        STATE <= SLEEP_ENTER;
                    end else if (clock_seen) begin
                        STATE    <= CALIBRATE;
                        CKL_HOLD <= 1'b0;
                        CAL      <= 1'b1;
                    end else if (wait_count == WAIT_WIDTH'(CLOCK_TIMEOUT)) begin
                        STATE       <= FAULT;
                        STATUS_CODE <= NO_CLOCK;
                    end

                CALIBRATE:
                    if (CAL_DONE) begin
                        STATE <= TRAIN;
                        CAL   <= 1'b0;
                    end else if (CAL_TIMED_OUT) begin
                        STATE       <= FAULT;
                        CAL         <= 1'b0;
                        STATUS_CODE <= CAL_TIMEOUT;
                    end

                TRAIN:
                    if (TRAIN_DONE) begin
                        STATE      <= SIGNS;
                        wait_count <= '0;
                        trained    <= 1'b1;
                    end else if (TRAIN_FAILED) begin
                        STATE       <= FAULT;
                        STATUS_CODE <= TRAIN_REASON;
                    end

                // the table writes of training are still being summed
                SIGNS:
                    if (SIGNS_READY) begin
                        STATE      <= START;
                        RUN        <= 1'b1;
                        wait_count <= '0;
                    end else if (wait_count == WAIT_WIDTH'(SIGNS_TIMEOUT)) begin
                        STATE       <= FAULT;
                        STATUS_CODE <= SIGNS_NOT_READY;
                    end

                START:
                    if (RUNNING) begin
                        STATE <= RUN_STATE;
                    end else if (wait_count == WAIT_WIDTH'(START_TIMEOUT)) begin
                        STATE       <= FAULT;
                        RUN         <= 1'b0;
                        STATUS_CODE <= NOT_RUNNING;
                    end

                RUN_STATE:
                    if (RETRAIN) begin
                        STATE       <= POWER_UP;
                        STATUS_CODE <= '0;
                        RUN         <= 1'b0;
                        CKL_HOLD    <= 1'b1;
                        trained     <= 1'b0;
                        wait_count  <= '0;
                    end else if (SLEEP) begin
                        STATE    <= SLEEP_ENTER;
                        RUN      <= 1'b0;
                        CKL_HOLD <= 1'b1;
                    end

                // the CKL domain is in reset a cycle before EN falls
                SLEEP_ENTER: begin
                    STATE <= IDLE;
                    EN    <= 1'b0;
                end

                IDLE:
                    if (RETRAIN) begin
                        STATE       <= POWER_UP;
                        STATUS_CODE <= '0;
                        EN          <= 1'b1;
                        trained     <= 1'b0;
                        wait_count  <= '0;
                    end else if (!SLEEP && SIGNS_READY) begin
                        STATE       <= WAKE;
                        EN          <= 1'b1;
                        wait_count  <= '0;
                        round_trips <= '0;
                    end

                WAKE:
                    if (wake_ready) begin
                        CKL_HOLD   <= 1'b0;
                        wait_count <= '0;
                        if (trained) begin
                            STATE <= START;
                            RUN   <= 1'b1;
                        end else begin
                            STATE <= CALIBRATE;
                            CAL   <= 1'b1;
                        end
                    end else if (!clock_seen && wait_count == WAIT_WIDTH'(CLOCK_TIMEOUT)) begin
                        STATE       <= FAULT;
                        STATUS_CODE <= NO_WAKE_CLOCK;
                    end else if (clock_seen && wait_count >= WAIT_WIDTH'(WAKE_CYCLES + SIGNS_TIMEOUT)) begin
                        STATE       <= FAULT;
                        STATUS_CODE <= SIGNS_NOT_READY;
                    end

                default: begin
                    RUN      <= 1'b0;
                    CKL_HOLD <= 1'b1;
                    if (RETRAIN) begin
                        STATE       <= POWER_UP;
                        STATUS_CODE <= '0;
                        trained     <= 1'b0;
                        wait_count  <= '0;
                    end else if (SLEEP) begin
                        STATE <= SLEEP_ENTER;
                    end
                end
            endcase
        end
    end

    assign HELD        = !RUN && !run_before;
    assign LOCKED      = STATE == RUN_STATE;
    assign CAL_START   = STATE == CLOCK_WAIT && clock_seen && !SLEEP || STATE == WAKE && !trained && wake_ready;
    assign TRAIN_START = STATE == CALIBRATE && CAL_DONE;
    assign TRAINING    = STATE == TRAIN;

endmodule
