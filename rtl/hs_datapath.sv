// Receive data path from the lane's demux outputs to the word and its PRBS7 check.
`timescale 1ps / 1ps

module hs_datapath #(
    parameter int DETECTOR_SETTLE = 4   // CKL cycles after RUN is seen
) (
    input  logic         CKL,
    input  logic         RSTN,        // asynchronous assert, released on CKL
    input  logic [23:0]  Q,           // [2k] QE and [2k+1] QO of slicer k
    input  logic [3:0]   ORDER,       // per group, swaps its QE and QO ahead of capture
    input  logic [255:0] SIGNS,       // detector decision table from hs_signs
    input  logic         RUN,         // low holds the detector
    input  logic         HALF,        // 625 MBd, static while the detector runs
    input  logic [15:0]  COUNT_FROM,  // first counted word after reset
    input  logic [15:0]  COUNT_WORDS, // words to count, 0 for no limit
    output logic [15:0]  WORD,
    output logic         WORD_VALID,
    output logic [15:0]  ERRORS,
    output logic [15:0]  BITS,
    output logic         RUNNING,     // detector released and settled
    output logic [23:0]  SLICER_BITS, // captured bits, for training
    output logic         SLICER_VALID,
    output logic         RESET_N      // synchronised reset of the CKL domain
);

    // RESET SYNCHRONISER
    logic reset_meta;
    logic reset_n;

    assign RESET_N = reset_n;

    always_ff @(posedge CKL or negedge RSTN) begin
        if (!RSTN) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end
    end

    // ORDER SWAP
    logic [11:0] even_in;
    logic [11:0] odd_in;

    for (genvar k = 0; k < 12; k++) begin : swap
        assign even_in[k] = ORDER[k / 3] ? Q[2 * k + 1] : Q[2 * k];
        assign odd_in[k]  = ORDER[k / 3] ? Q[2 * k]     : Q[2 * k + 1];
    end

    // CAPTURE
    // Even outputs are taken on the falling edge and odd outputs on the
    // following rising edge, which is also where the even ones are retimed,
    // so one CKL cycle of data lines up after that rising edge. The detector
    // takes a cycle only when it was running at that edge.
    logic [11:0] even_capture;
    logic [11:0] even_retimed;
    logic [11:0] odd_capture;
    logic        capture_valid;
    logic        capture_run;

    always_ff @(negedge CKL or negedge reset_n) begin
        if (!reset_n)
            even_capture <= '0;
        else
            even_capture <= even_in;
    end

    always_ff @(posedge CKL or negedge reset_n) begin
        if (!reset_n) begin
            even_retimed  <= '0;
            odd_capture   <= '0;
            capture_valid <= 1'b0;
            capture_run   <= 1'b0;
        end else begin
            even_retimed  <= even_capture;
            odd_capture   <= odd_in;
            capture_valid <= 1'b1;
            capture_run   <= RUNNING;
        end
    end

    // CAPTURED BITS
    for (genvar k = 0; k < 12; k++) begin : interleave
        assign SLICER_BITS[2 * k]     = even_retimed[k];
        assign SLICER_BITS[2 * k + 1] = odd_capture[k];
    end

    assign SLICER_VALID = capture_valid;

    // DETECTOR
    logic [3:0] decisions;
    logic       decisions_valid;

    hs_detector #(
        .SETTLE_CYCLES   (DETECTOR_SETTLE)
    ) detector (
        .CKL             (CKL),
        .RSTN            (reset_n),
        .SLICER_BITS     (SLICER_BITS),
        .SLICER_VALID    (capture_run),
        .SIGNS           (SIGNS),
        .RUN             (RUN),
        .RUNNING         (RUNNING),
        .DECISIONS       (decisions),
        .DECISIONS_VALID (decisions_valid)
    );

    // GEARBOX
    hs_gearbox gearbox (
        .CKL             (CKL),
        .RSTN            (reset_n),
        .HALF            (HALF),
        .DECISIONS       (decisions),
        .DECISIONS_VALID (decisions_valid),
        .WORD            (WORD),
        .WORD_VALID      (WORD_VALID)
    );

    // CHECKER
    hs_prbs #(
        .COUNTER_WIDTH (16)
    ) prbs (
        .CKL            (CKL),
        .RSTN           (reset_n),
        .GENERATOR_STEP (1'b0),
        .GENERATOR_WORD (),
        .WORD           (WORD),
        .WORD_VALID     (WORD_VALID),
        .COUNT_FROM     (COUNT_FROM),
        .COUNT_WORDS    (COUNT_WORDS),
        .ERRORS         (ERRORS),
        .BITS           (BITS)
    );

endmodule
