// Self-checking testbench of hs_log2 against the real logarithm.
`timescale 1ps / 1ps

module tb_hs_log2;

    logic [12:0] VALUE = '0;
    logic [8:0]  LOG;

    hs_log2 #(.WIDTH(13)) logarithm (.*);

`include "hs_report.svh"

    initial begin
        real worst;
        int  worst_value;
        bit  exact;
        bit  monotonic;
        int  last;

        // every count: error and order
        worst     = 0.0;
        exact     = 1'b1;
        monotonic = 1'b1;
        last      = -1;
        for (int value = 1; value < 8192; value++) begin
            real error;
            VALUE = 13'(value);
            #(1);
            error = real'(LOG) / 32.0 - $ln(real'(value)) / $ln(2.0);
            if (error < 0.0)
                error = -error;
            if (error > worst) begin
                worst       = error;
                worst_value = value;
            end
            if ((value & (value - 1)) == 0 && LOG != 32 * $clog2(value))
                exact = 1'b0;
            if (int'(LOG) < last)
                monotonic = 1'b0;
            last = LOG;
        end
        report("within 0.04 of log2 over 1 to 8191", worst < 0.04,
               $sformatf("(worst %.4f at %0d)", worst, worst_value));
        report("exact at powers of two", exact);
        report("never decreasing", monotonic);

        // known values
        VALUE = 13'd3;
        #(1);
        report("log2(3) = 51/32", LOG == 9'd51, $sformatf("(%0d)", LOG));
        VALUE = 13'd4095;
        #(1);
        report("log2(4095) rounds up to 12", LOG == 9'd384, $sformatf("(%0d)", LOG));
        VALUE = 13'd0;
        #(1);
        report("zero is taken as one", LOG == 9'd0, $sformatf("(%0d)", LOG));

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_hs_log2 failed");
        $finish;
    end

endmodule
