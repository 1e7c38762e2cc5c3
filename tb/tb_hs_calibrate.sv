// Self-checking testbench of the hs_calibrate search and flag rule on scripted slicers.
`timescale 1ps / 1ps

module tb_hs_calibrate;

    localparam int PERIOD      = 40000;
    localparam int COUNT_WIDTH = 13;
    localparam int RANGE       = 45;

    logic                      CKC = 1'b0;
    logic                      RSTN = 1'b0;
    logic                      START = 1'b0;
    logic                      BUSY;
    logic                      DONE;
    logic                      TIMED_OUT;
    logic [83:0]               TRIM = '0;
    logic                      TRIM_LOAD;
    logic [83:0]               TRIM_NEXT;
    logic                      FLAG_LOAD;
    logic [11:0]               FLAGS;
    logic                      REQUEST;
    logic                      ACKNOWLEDGE = 1'b0;
    logic [32*COUNT_WIDTH-1:0] COUNTS = '0;

    hs_calibrate #(
        .RANGE_CODES    (RANGE),
        .SETTLE_CYCLES  (3),
        .TIMEOUT_CYCLES (50),
        .COUNT_WIDTH    (COUNT_WIDTH)
    ) calibration (.*);

    always #(PERIOD / 2) CKC = ~CKC;

`include "hs_report.svh"

    // SCRIPTED SLICERS
    // Slicer k gives 64 ones of 64 decisions while its code is below its
    // offset and none above, except at the codes either side of the offset:
    // slicer 0 splits 25 of 64 just above it, so the trim rounds up, and
    // slicer 1 gives 40 just below it and none above, so it stays. The last
    // one gives 33 below and 32 above, to pin the strict comparison with
    // half, and then rounds up because 32 is exactly half.
    real offsets [12] = '{5.5, -3.5, 18.5, 19.5, -18.5, -19.5, 100.0, -100.0, 0.5, 62.5, -63.5, 33.5};
    int  below   [12] = '{64, 40, 64, 64, 64, 64, 64, 64, 64, 64, 64, 33};
    int  above   [12] = '{25, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 32};
    int  trims   [12] = '{6, -4, 18, 19, -19, -20, 63, -64, 0, 62, -64, 34};
    bit  answer = 1'b1;
    int  counts_taken;

    always @(posedge CKC)
        if (TRIM_LOAD)
            TRIM <= TRIM_NEXT;

    always @(posedge CKC) begin
        if (REQUEST && !ACKNOWLEDGE && answer) begin
            repeat (4) @(posedge CKC);
            for (int k = 0; k < 12; k++) begin
                int code;
                code = $signed(TRIM[7 * k +: 7]);
                if (k == 11)
                    COUNTS[COUNT_WIDTH * k +: COUNT_WIDTH] <= (real'(code) < offsets[k]) ? 33 : 32;
                else if (real'(code) < offsets[k] - 1.0)
                    COUNTS[COUNT_WIDTH * k +: COUNT_WIDTH] <= 64;
                else if (real'(code) < offsets[k])
                    COUNTS[COUNT_WIDTH * k +: COUNT_WIDTH] <= below[k];
                else if (real'(code) < offsets[k] + 1.0)
                    COUNTS[COUNT_WIDTH * k +: COUNT_WIDTH] <= above[k];
                else
                    COUNTS[COUNT_WIDTH * k +: COUNT_WIDTH] <= 0;
            end
            counts_taken++;
            ACKNOWLEDGE <= 1'b1;
        end else if (!REQUEST && ACKNOWLEDGE) begin
            repeat (3) @(posedge CKC);
            ACKNOWLEDGE <= 1'b0;
        end
    end

    bit done_seen;
    bit timed_out_seen;

    always @(posedge CKC) begin
        if (DONE)
            done_seen = 1'b1;
        if (TIMED_OUT)
            timed_out_seen = 1'b1;
    end

    initial begin
        bit ok;
        logic [11:0] expected_flags;

        repeat (2) @(negedge CKC);
        RSTN = 1'b1;

        // search
        @(negedge CKC);
        START = 1'b1;
        @(negedge CKC);
        START = 1'b0;
        for (int i = 0; i < 2000 && !done_seen; i++)
            @(negedge CKC);
        report("search ends with DONE after seven counts", done_seen && !timed_out_seen && counts_taken == 7,
               $sformatf("(%0d counts)", counts_taken));

        ok = 1'b1;
        expected_flags = '0;
        for (int k = 0; k < 12; k++) begin
            int trim;
            trim = $signed(TRIM[7 * k +: 7]);
            if (trim != trims[k]) begin
                ok = 1'b0;
                $display("  slicer %0d: trim %0d, expected %0d", k, trim, trims[k]);
            end
            expected_flags[k] = trims[k] + RANGE > 63 || trims[k] - RANGE < -64;
        end
        report("each trim is the code nearest the half-ones point, saturated at -64 and 63", ok);
        report("flagged exactly where fewer than 45 codes remain on a side", FLAGS == expected_flags && expected_flags == 12'b1110_1110_1000,
               $sformatf("(%03h, expected %03h)", FLAGS, expected_flags));

        // stalled handshake
        answer = 1'b0;
        done_seen = 1'b0;
        timed_out_seen = 1'b0;
        @(negedge CKC);
        START = 1'b1;
        @(negedge CKC);
        START = 1'b0;
        for (int i = 0; i < 200 && !timed_out_seen; i++)
            @(negedge CKC);
        @(negedge CKC);
        report("a count that never comes ends in TIMED_OUT", timed_out_seen && !done_seen && !BUSY && !REQUEST);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_hs_calibrate failed");
        $finish;
    end

endmodule
