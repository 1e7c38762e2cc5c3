// Register block on CKC: control, status, trims, thresholds, codes and tables that survive idle.
`timescale 1ps / 1ps

module hs_regs (
    input  logic         CKC,
    input  logic         RSTN,

    // register port
    input  logic [7:0]   ADDR,
    input  logic [15:0]  WDATA,
    input  logic         WRITE,
    output logic [15:0]  RDATA,          // one CKC cycle after ADDR
    input  logic         HELD,           // detector held, THRESHOLD and TABLE writes taken

    // control and status
    output logic         SLEEP,
    output logic         RETRAIN,        // one cycle
    output logic         HALF,
    output logic         BSEL,
    input  logic         EN,
    output logic         MODE_CHANGED,   // one cycle after a write that changed HALF or BSEL
    input  logic [3:0]   STATE,
    input  logic [3:0]   STATUS_CODE,
    input  logic         LOCKED,

    // calibration, one slicer a write
    input  logic         TRIM_CLEAR,
    input  logic         TRIM_WRITE,
    input  logic [3:0]   TRIM_INDEX,
    input  logic [6:0]   TRIM_IN,
    input  logic         FLAG_WRITE,     // flag of slicer TRIM_INDEX
    input  logic         FLAG_IN,
    output logic [83:0]  TRIM,           // 7-bit signed code of slicer k at [7k+6:7k]
    output logic [11:0]  CAL_FLAG,

    // training
    input  logic         THRESHOLD_CLEAR,
    input  logic         THRESHOLD_WRITE,
    input  logic [3:0]   THRESHOLD_INDEX,
    input  logic [6:0]   THRESHOLD_IN,
    input  logic         TABLE_WRITE,
    input  logic [5:0]   TABLE_INDEX,
    input  logic [7:0]   TABLE_IN,
    input  logic         ORDER_LOAD,
    input  logic [3:0]   ORDER_IN,
    output logic [83:0]  THRESHOLD,      // 7-bit signed offset of slicer k from its trim
    output logic [383:0] TABLE,          // entry 4k + 2 prev + out, signed
    output logic         TABLE_CHANGED,  // a table write in this cycle
    output logic [3:0]   ORDER,

    // lane codes and counters
    output logic [83:0]  CODE,           // saturate(TRIM + THRESHOLD)
    input  logic         COUNTERS_LOAD,
    input  logic [15:0]  ERRORS_IN,
    input  logic [15:0]  BITS_IN,
    output logic [15:0]  ERRORS,
    output logic [15:0]  BITS
);

    // ADDRESSES
    localparam logic [7:0] CONTROL_ADDRESS  = 8'h00;
    localparam logic [7:0] STATUS_ADDRESS   = 8'h01;
    localparam logic [7:0] ORDER_ADDRESS    = 8'h02;
    localparam logic [7:0] FLAG_ADDRESS     = 8'h03;
    localparam logic [7:0] ERRORS_ADDRESS   = 8'h04;
    localparam logic [7:0] BITS_ADDRESS     = 8'h05;

    function automatic logic [15:0] extend7(input logic [6:0] value);
        return {{9{value[6]}}, value};
    endfunction

    // A 16-bit threshold write saturates to the 7-bit range.
    function automatic logic [6:0] saturate7(input logic signed [15:0] value);
        if (value > 16'sd63)
            return 7'h3F;
        if (value < -16'sd64)
            return 7'h40;
        return value[6:0];
    endfunction

    logic host_threshold;
    logic host_table;

    assign host_threshold = WRITE && HELD && ADDR[7:4] == 4'h2 && ADDR[3:0] < 4'd12;
    assign host_table     = WRITE && HELD && ADDR[7:6] == 2'b01;

    // CONTROL
    // HALF and BSEL are written only with their own enable bits, and taken
    // only in idle with SLEEP still set and no RETRAIN pending, so EN is low
    // before and after the edge that takes them.
    logic control_write;
    logic mode_open;
    logic half_write;
    logic bsel_write;

    assign control_write = WRITE && ADDR == CONTROL_ADDRESS;
    assign mode_open     = !EN && SLEEP && !RETRAIN;
    assign half_write    = control_write && mode_open && WDATA[4];
    assign bsel_write    = control_write && mode_open && WDATA[5];

    always_ff @(posedge CKC or negedge RSTN) begin
        if (!RSTN) begin
            SLEEP        <= 1'b0;
            RETRAIN      <= 1'b0;
            HALF         <= 1'b0;
            BSEL         <= 1'b1;
            MODE_CHANGED <= 1'b0;
        end else begin
            RETRAIN      <= 1'b0;
            MODE_CHANGED <= half_write && WDATA[2] != HALF || bsel_write && WDATA[3] != BSEL;
            if (control_write) begin
                SLEEP   <= WDATA[0];
                RETRAIN <= WDATA[1];
            end
            if (half_write)
                HALF <= WDATA[2];
            if (bsel_write)
                BSEL <= WDATA[3];
        end
    end

    // TRIMS, FLAGS AND ORDER
    for (genvar k = 0; k < 12; k++) begin : trims
        always_ff @(posedge CKC or negedge RSTN) begin
            if (!RSTN) begin
                TRIM[7 * k +: 7] <= '0;
                CAL_FLAG[k]      <= 1'b0;
            end else begin
                if (TRIM_CLEAR)
                    TRIM[7 * k +: 7] <= '0;
                else if (TRIM_WRITE && TRIM_INDEX == 4'(k))
                    TRIM[7 * k +: 7] <= TRIM_IN;
                if (FLAG_WRITE && TRIM_INDEX == 4'(k))
                    CAL_FLAG[k] <= FLAG_IN;
            end
        end
    end

    always_ff @(posedge CKC or negedge RSTN) begin
        if (!RSTN)
            ORDER <= '0;
        else if (ORDER_LOAD)
            ORDER <= ORDER_IN;
    end

    // THRESHOLDS AND TABLES
    // The trainer's writes come only while the detector is held, and win
    // over a host write in the same cycle, which is then dropped.
    logic       threshold_enable;
    logic [3:0] threshold_index;
    logic [6:0] threshold_value;
    logic       table_enable;
    logic [5:0] table_index;
    logic [7:0] table_value;

    assign threshold_enable = THRESHOLD_WRITE || host_threshold;
    assign threshold_index  = THRESHOLD_WRITE ? THRESHOLD_INDEX : ADDR[3:0];
    assign threshold_value  = THRESHOLD_WRITE ? THRESHOLD_IN : saturate7(WDATA);
    assign table_enable     = TABLE_WRITE || host_table;
    assign table_index      = TABLE_WRITE ? TABLE_INDEX : ADDR[5:0];
    assign table_value      = TABLE_WRITE ? TABLE_IN : WDATA[7:0];

    for (genvar k = 0; k < 12; k++) begin : thresholds
        always_ff @(posedge CKC or negedge RSTN) begin
            if (!RSTN)
                THRESHOLD[7 * k +: 7] <= '0;
            else if (THRESHOLD_CLEAR)
                THRESHOLD[7 * k +: 7] <= '0;
            else if (threshold_enable && threshold_index == 4'(k))
                THRESHOLD[7 * k +: 7] <= threshold_value;
        end
    end

    for (genvar entry = 0; entry < 48; entry++) begin : tables
        always_ff @(posedge CKC or negedge RSTN) begin
            if (!RSTN)
                TABLE[8 * entry +: 8] <= '0;
            else if (table_enable && table_index == 6'(entry))
                TABLE[8 * entry +: 8] <= table_value;
        end
    end

    // Flagged in the cycle of the write, so that the decision table is never reported current at
    // the edge that changes a table entry.
    assign TABLE_CHANGED = table_enable;

    // CODES
    // The sums drive D without a register of their own, because TRIM and
    // THRESHOLD change only between counts, each change followed by the
    // DAC settling time, and stay static while the detector runs.
    // A sum outside -64..63 is one whose two top bits differ.
    for (genvar k = 0; k < 12; k++) begin : codes
        logic [7:0] sum;
        assign sum = {TRIM[7 * k + 6], TRIM[7 * k +: 7]} + {THRESHOLD[7 * k + 6], THRESHOLD[7 * k +: 7]};
        assign CODE[7 * k +: 7] = (sum[7] == sum[6]) ? sum[6:0] : {sum[7], {6{!sum[7]}}};
    end

    // COUNTERS
    always_ff @(posedge CKC or negedge RSTN) begin
        if (!RSTN) begin
            ERRORS <= '0;
            BITS   <= '0;
        end else if (COUNTERS_LOAD) begin
            ERRORS <= ERRORS_IN;
            BITS   <= BITS_IN;
        end
    end

    // READ
    // A code is read through one adder of its own, because a multiplexer
    // behind the twelve sums of D costs more than the sum.
    logic [15:0] read_value;
    logic [6:0]  trim_read;
    logic [6:0]  threshold_read;
    logic [7:0]  read_sum;
    logic [6:0]  code_read;

    assign trim_read      = TRIM[7 * ADDR[3:0] +: 7];
    assign threshold_read = THRESHOLD[7 * ADDR[3:0] +: 7];
    assign read_sum       = {trim_read[6], trim_read} + {threshold_read[6], threshold_read};
    assign code_read      = (read_sum[7] == read_sum[6]) ? read_sum[6:0] : {read_sum[7], {6{!read_sum[7]}}};

    always_comb begin
        read_value = '0;
        case (ADDR[7:4])
            4'h0:
                case (ADDR)
                    CONTROL_ADDRESS: read_value = {12'd0, BSEL, HALF, 1'b0, SLEEP};
                    STATUS_ADDRESS:  read_value = {7'd0, LOCKED, STATUS_CODE, STATE};
                    ORDER_ADDRESS:   read_value = {12'd0, ORDER};
                    FLAG_ADDRESS:    read_value = {4'd0, CAL_FLAG};
                    ERRORS_ADDRESS:  read_value = ERRORS;
                    BITS_ADDRESS:    read_value = BITS;
                    default:         read_value = '0;
                endcase
            4'h1: if (ADDR[3:0] < 4'd12) read_value = extend7(trim_read);
            4'h2: if (ADDR[3:0] < 4'd12) read_value = extend7(threshold_read);
            4'h3: if (ADDR[3:0] < 4'd12) read_value = extend7(code_read);
            4'h4, 4'h5, 4'h6, 4'h7: read_value = {{8{TABLE[8 * ADDR[5:0] + 7]}}, TABLE[8 * ADDR[5:0] +: 8]};
            default: read_value = '0;
        endcase
    end

    always_ff @(posedge CKC or negedge RSTN) begin
        if (!RSTN)
            RDATA <= '0;
        else
            RDATA <= read_value;
    end

endmodule
