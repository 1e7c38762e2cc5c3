// Logic top of the receive lane: sequencer, calibration, training, registers and data path.
`timescale 1ps / 1ps

module hs_logic (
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

    assign D          = '0;
    assign EN         = 1'b0;
    assign CAL        = 1'b0;
    assign HALF       = 1'b0;
    assign BSEL       = 1'b1;
    assign WORD       = '0;
    assign WORD_VALID = 1'b0;
    assign RDATA      = '0;
    assign LOCKED     = 1'b0;
    assign CAL_FLAG   = '0;
    assign ERRORS     = '0;

endmodule
