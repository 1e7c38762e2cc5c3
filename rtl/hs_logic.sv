// Logic top of the receive lane: sequencer, calibration, training, registers and data path.
`timescale 1ps / 1ps

module hs_logic #(
    parameter int BIAS_CYCLES     = 250,  // CKC, bias start-up after EN rises
    parameter int CLOCK_TIMEOUT   = 250,  // CKC, for CKL to answer
    parameter int WAKE_CYCLES     = 13,   // CKC, DAC settling after wake
    parameter int START_TIMEOUT   = 64,   // CKC, for the detector to run
    parameter int SIGNS_TIMEOUT   = 1024, // CKC, for the decision table
    parameter int SETTLE_CYCLES   = 13,   // CKC, from a code change to counting
    parameter int COUNT_TIMEOUT   = 1024, // CKC, each step of the count handshake
    parameter int ALIGN_CYCLES    = 128,  // CKL
    parameter int PLACE_CYCLES    = 512,  // CKL
    parameter int TABLE_CYCLES    = 2032, // CKL, 16 PRBS7 periods
    parameter int SEED_TRIES      = 4,
    parameter int RANGE_CODES     = 45,
    parameter int DETECTOR_SETTLE = 4     // CKL
) (
    input  logic        CKL,
    input  logic        CKC,
    input  logic        RSTN,
    input  logic [23:0] Q,
    output logic [83:0] D,
    output logic        EN,
    output logic        CAL,
    output logic        HALF,
    output logic        BSEL,
    output logic [15:0] WORD,
    output logic        WORD_VALID,
    input  logic [7:0]  ADDR,
    input  logic [15:0] WDATA,
    input  logic        WRITE,
    output logic [15:0] RDATA,
    output logic        LOCKED,
    output logic [11:0] CAL_FLAG,
    output logic [15:0] ERRORS
);

    // CKC NETS
    logic         sleep;
    logic         retrain;
    logic         mode_changed;
    logic         held;
    logic [3:0]   state;
    logic [3:0]   status_code;
    logic         ckl_hold;
    logic         run;
    logic         ping;
    logic         ping_echo;
    logic         running;
    logic         training;

    logic         cal_start;
    logic         cal_done;
    logic         cal_timed_out;
    logic         trim_clear;
    logic         trim_write;
    logic [3:0]   trim_index;
    logic [6:0]   trim_value;
    logic         flag_write;
    logic         flag_value;
    logic [83:0]  trim;
    logic         cal_request;
    logic         cal_clear;
    logic [3:0]   cal_address;

    logic         train_start;
    logic         train_done;
    logic         train_failed;
    logic [3:0]   train_reason;
    logic         threshold_clear;
    logic         threshold_write;
    logic [3:0]   threshold_index;
    logic [6:0]   threshold_value;
    logic         table_write;
    logic [5:0]   table_index;
    logic [7:0]   table_value;
    logic         order_load;
    logic [3:0]   order_value;
    logic [83:0]  threshold;
    logic [383:0] tables;
    logic         tables_changed;
    logic [3:0]   order;
    logic [255:0] signs;
    logic         signs_ready;

    logic         train_request;
    logic [2:0]   train_mode;
    logic         train_clear;
    logic [1:0]   train_group;
    logic [2:0]   train_levels;
    logic [11:0]  train_cycles;
    logic [3:0]   train_address;
    logic [7:0]   best;

    logic         counters_load;
    logic [15:0]  errors_snapshot;
    logic [15:0]  bits_snapshot;

    // CKL NETS
    logic               ckl_reset_n;
    logic               ckl_domain_reset_n;
    logic               detector_running;
    logic [23:0]        slicer_bits;
    logic [15:0]        checker_errors;
    logic [15:0]        checker_bits;
    logic               measure_request;
    logic               measure_acknowledge;
    logic [2:0]         measure_mode;
    logic               measure_clear;
    logic [2:0]         measure_levels;
    logic [11:0]        measure_cycles;
    logic [3:0]         measure_address;
    logic signed [11:0] bin;

    // REGISTERS
    hs_regs registers (
        .CKC             (CKC),
        .RSTN            (RSTN),
        .ADDR            (ADDR),
        .WDATA           (WDATA),
        .WRITE           (WRITE),
        .RDATA           (RDATA),
        .HELD            (held),
        .SLEEP           (sleep),
        .RETRAIN         (retrain),
        .HALF            (HALF),
        .BSEL            (BSEL),
        .EN              (EN),
        .MODE_CHANGED    (mode_changed),
        .STATE           (state),
        .STATUS_CODE     (status_code),
        .LOCKED          (LOCKED),
        .TRIM_CLEAR      (trim_clear),
        .TRIM_WRITE      (trim_write),
        .TRIM_INDEX      (trim_index),
        .TRIM_IN         (trim_value),
        .FLAG_WRITE      (flag_write),
        .FLAG_IN         (flag_value),
        .TRIM            (trim),
        .CAL_FLAG        (CAL_FLAG),
        .THRESHOLD_CLEAR (threshold_clear || cal_start),
        .THRESHOLD_WRITE (threshold_write),
        .THRESHOLD_INDEX (threshold_index),
        .THRESHOLD_IN    (threshold_value),
        .TABLE_WRITE     (table_write),
        .TABLE_INDEX     (table_index),
        .TABLE_IN        (table_value),
        .ORDER_LOAD      (order_load),
        .ORDER_IN        (order_value),
        .THRESHOLD       (threshold),
        .TABLE           (tables),
        .TABLE_CHANGED   (tables_changed),
        .ORDER           (order),
        .CODE            (D),
        .COUNTERS_LOAD   (counters_load),
        .ERRORS_IN       (errors_snapshot),
        .BITS_IN         (bits_snapshot),
        .ERRORS          (ERRORS),
        .BITS            ()
    );

    // SEQUENCER
    hs_sequencer #(
        .BIAS_CYCLES   (BIAS_CYCLES),
        .CLOCK_TIMEOUT (CLOCK_TIMEOUT),
        .WAKE_CYCLES   (WAKE_CYCLES),
        .START_TIMEOUT (START_TIMEOUT),
        .SIGNS_TIMEOUT (SIGNS_TIMEOUT)
    ) sequencer (
        .CKC           (CKC),
        .RSTN          (RSTN),
        .SLEEP         (sleep),
        .RETRAIN       (retrain),
        .MODE_CHANGED  (mode_changed),
        .EN            (EN),
        .CAL           (CAL),
        .CKL_HOLD      (ckl_hold),
        .RUN           (run),
        .HELD          (held),
        .PING          (ping),
        .PING_ECHO     (ping_echo),
        .RUNNING       (running),
        .CAL_START     (cal_start),
        .CAL_DONE      (cal_done),
        .CAL_TIMED_OUT (cal_timed_out),
        .TRAIN_START   (train_start),
        .TRAIN_DONE    (train_done),
        .TRAIN_FAILED  (train_failed),
        .TRAIN_REASON  (train_reason),
        .SIGNS_READY   (signs_ready),
        .STATE         (state),
        .STATUS_CODE   (status_code),
        .LOCKED        (LOCKED),
        .TRAINING      (training)
    );

    // CALIBRATION
    logic acknowledge_sync;

    hs_calibrate #(
        .RANGE_CODES    (RANGE_CODES),
        .SETTLE_CYCLES  (SETTLE_CYCLES),
        .TIMEOUT_CYCLES (COUNT_TIMEOUT)
    ) calibration (
        .CKC         (CKC),
        .RSTN        (RSTN),
        .START       (cal_start),
        .BUSY        (),
        .DONE        (cal_done),
        .TIMED_OUT   (cal_timed_out),
        .TRIM        (trim),
        .TRIM_CLEAR  (trim_clear),
        .TRIM_WRITE  (trim_write),
        .TRIM_INDEX  (trim_index),
        .TRIM_VALUE  (trim_value),
        .FLAG_WRITE  (flag_write),
        .FLAG_VALUE  (flag_value),
        .REQUEST     (cal_request),
        .CLEAR       (cal_clear),
        .ADDRESS     (cal_address),
        .ACKNOWLEDGE (acknowledge_sync && !training),
        .BIN         (bin)
    );

    // TRAINING
    hs_train #(
        .RANGE_CODES    (RANGE_CODES),
        .SETTLE_CYCLES  (SETTLE_CYCLES),
        .TIMEOUT_CYCLES (COUNT_TIMEOUT),
        .ALIGN_CYCLES   (ALIGN_CYCLES),
        .PLACE_CYCLES   (PLACE_CYCLES),
        .TABLE_CYCLES   (TABLE_CYCLES),
        .SEED_TRIES     (SEED_TRIES)
    ) trainer (
        .CKC             (CKC),
        .RSTN            (RSTN),
        .START           (train_start),
        .HALF            (HALF),
        .BUSY            (),
        .DONE            (train_done),
        .FAILED          (train_failed),
        .REASON          (train_reason),
        .FLAGS           (CAL_FLAG),
        .THRESHOLDS      (threshold),
        .THRESHOLD_CLEAR (threshold_clear),
        .THRESHOLD_WRITE (threshold_write),
        .THRESHOLD_INDEX (threshold_index),
        .THRESHOLD_VALUE (threshold_value),
        .TABLE_WRITE     (table_write),
        .TABLE_INDEX     (table_index),
        .TABLE_VALUE     (table_value),
        .ORDER_LOAD      (order_load),
        .ORDER_VALUE     (order_value),
        .BEST            (best),
        .REQUEST         (train_request),
        .MODE            (train_mode),
        .CLEAR           (train_clear),
        .GROUP           (train_group),
        .LEVELS          (train_levels),
        .CYCLES          (train_cycles),
        .ADDRESS         (train_address),
        .ACKNOWLEDGE     (acknowledge_sync && training),
        .BIN             (bin)
    );

    // DECISION TABLE
    hs_signs sign_table (
        .CLK     (CKC),
        .RSTN    (RSTN),
        .LLR     (tables),
        .CHANGED (tables_changed),
        .HOLD    (held),
        .HALF    (HALF),
        .SIGNS   (signs),
        .READY   (signs_ready)
    );

    // COUNT PORT
    // The command fields and the bin address are CKC registers of the loop
    // that owns the port, the trainer while TRAINING and calibration
    // otherwise. The bank sees the fields only while REQUEST is high, and
    // they are set at least a CKC cycle before it rises. CKC reads a bin
    // only while ACKNOWLEDGE holds the bank static.
    // REQUEST leaves a register of its own, because the TRAINING select ahead of the
    // synchroniser could pass a short pulse when the owner changes.
    always_ff @(posedge CKC or negedge RSTN) begin
        if (!RSTN)
            measure_request <= 1'b0;
        else
            measure_request <= training ? train_request : cal_request;
    end

    assign measure_mode    = training ? train_mode : 3'd0;
    assign measure_clear   = training ? train_clear : cal_clear;
    assign measure_levels  = training ? train_levels : 3'b000;
    assign measure_cycles  = training ? train_cycles : 12'd32;
    assign measure_address = training ? train_address : cal_address;

    hs_sync acknowledge_synchroniser (.CLK(CKC), .RSTN(RSTN), .D(measure_acknowledge), .Q(acknowledge_sync));
    hs_sync running_synchroniser (.CLK(CKC), .RSTN(RSTN), .D(detector_running), .Q(running));

    // CKL PRESENCE
    // The echo runs on RSTN alone, so it answers while the CKL domain is held.
    logic ping_ckl;

    hs_sync ping_synchroniser (.CLK(CKL), .RSTN(RSTN), .D(ping), .Q(ping_ckl));
    hs_sync echo_synchroniser (.CLK(CKC), .RSTN(RSTN), .D(ping_ckl), .Q(ping_echo));

    // CKL DOMAIN
    // Its reset is asserted at once by the sequencer's hold and released on
    // CKL inside hs_datapath. HALF enters without a synchroniser, because it
    // changes only while EN is low, when CKL is stopped and this domain is
    // held in reset.
    assign ckl_reset_n = RSTN && !ckl_hold;

    hs_datapath #(
        .DETECTOR_SETTLE (DETECTOR_SETTLE)
    ) datapath (
        .CKL          (CKL),
        .RSTN         (ckl_reset_n),
        .Q            (Q),
        .ORDER        (order),
        .SIGNS        (signs),
        .RUN          (run),
        .HALF         (HALF),
        .COUNT_FROM   (16'd2),
        .COUNT_WORDS  (16'd0),
        .WORD         (WORD),
        .WORD_VALID   (WORD_VALID),
        .ERRORS       (checker_errors),
        .BITS         (checker_bits),
        .RUNNING      (detector_running),
        .SLICER_BITS  (slicer_bits),
        .SLICER_VALID (),
        .RESET_N      (ckl_domain_reset_n)
    );

    hs_measure measure (
        .CKL         (CKL),
        .RSTN        (ckl_domain_reset_n),
        .SLICER_BITS (slicer_bits),
        .HALF        (HALF),
        .REQUEST     (measure_request),
        .MODE        (measure_mode),
        .CLEAR       (measure_clear),
        .GROUP       (train_group),
        .LEVELS      (measure_levels),
        .BEST        (best),
        .CYCLES      (measure_cycles),
        .ACKNOWLEDGE (measure_acknowledge),
        .ADDRESS     (measure_address),
        .BIN         (bin)
    );

    // CHECKER COUNTS
    // A four-phase handshake copies the checker's counters into CKC. The
    // copy is skipped while the CKL domain is held, because its reset clears
    // the snapshot at a time unrelated to CKC.
    logic counters_request;
    logic counters_request_ckl;
    logic counters_acknowledge;
    logic counters_acknowledge_sync;

    hs_sync counters_request_synchroniser (
        .CLK  (CKL),
        .RSTN (ckl_domain_reset_n),
        .D    (counters_request),
        .Q    (counters_request_ckl)
    );

    always_ff @(posedge CKL or negedge ckl_domain_reset_n) begin
        if (!ckl_domain_reset_n) begin
            counters_acknowledge <= 1'b0;
            errors_snapshot      <= '0;
            bits_snapshot        <= '0;
        end else if (counters_request_ckl && !counters_acknowledge) begin
            counters_acknowledge <= 1'b1;
            errors_snapshot      <= checker_errors;
            bits_snapshot        <= checker_bits;
        end else if (!counters_request_ckl) begin
            counters_acknowledge <= 1'b0;
        end
    end

    hs_sync counters_acknowledge_synchroniser (
        .CLK  (CKC),
        .RSTN (RSTN),
        .D    (counters_acknowledge),
        .Q    (counters_acknowledge_sync)
    );

    always_ff @(posedge CKC or negedge RSTN) begin
        if (!RSTN)
            counters_request <= 1'b0;
        else if (ckl_hold)
            counters_request <= 1'b0;
        else if (counters_request == counters_acknowledge_sync)
            counters_request <= !counters_request;
    end

    assign counters_load = counters_request && counters_acknowledge_sync && !ckl_hold;

endmodule
