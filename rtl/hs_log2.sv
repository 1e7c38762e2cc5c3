// Base-2 logarithm of a count in fixed point with five fraction bits.
`timescale 1ps / 1ps

module hs_log2 #(
    parameter int WIDTH     = 13,
    parameter int LOG_WIDTH = $clog2(WIDTH + 1) + 5
) (
    input  logic [WIDTH-1:0]     VALUE,  // 0 is taken as 1
    output logic [LOG_WIDTH-1:0] LOG     // log2(VALUE) * 32, rounded
);

    // round(32 * log2(1 + i / 32)), entry 31 first
    localparam logic [159:0] FRACTION = {
        5'd31, 5'd31, 5'd30, 5'd29, 5'd28, 5'd27, 5'd27, 5'd26,
        5'd25, 5'd24, 5'd23, 5'd22, 5'd22, 5'd21, 5'd20, 5'd19,
        5'd18, 5'd17, 5'd16, 5'd15, 5'd14, 5'd13, 5'd11, 5'd10,
        5'd9, 5'd8, 5'd7, 5'd5, 5'd4, 5'd3, 5'd1, 5'd0
    };

    // The six bits below the leading one are rounded to five, and a
    // mantissa that rounds up to 32 moves to the next power of two.
    always_comb begin
        logic [LOG_WIDTH-1:0] exponent;
        // verilator lint_off UNUSEDSIGNAL
        logic [WIDTH+5:0]     shifted;  // bits below the mantissa drop out
        // verilator lint_on UNUSEDSIGNAL
        logic [5:0]           mantissa;
        logic [5:0]           rounded;

        exponent = '0;
        for (int i = 0; i < WIDTH; i++)
            if (VALUE[i])
                exponent = LOG_WIDTH'(i);
        shifted  = {VALUE, 6'b0} << (LOG_WIDTH'(WIDTH - 1) - exponent);
        mantissa = shifted[WIDTH+4 -: 6];
        rounded  = 6'(({1'b0, mantissa} + 7'd1) >> 1);
        if (rounded[5])
            LOG = (exponent + 1'b1) << 5;
        else
            LOG = (exponent << 5) + LOG_WIDTH'(FRACTION[5 * rounded[4:0] +: 5]);
    end

endmodule
