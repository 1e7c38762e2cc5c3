// Self-checking testbench of the hs_calibrate search, rounding and flag rule on scripted slicers.
`timescale 1ps / 1ps

module tb_hs_calibrate;

    localparam int PERIOD = 40000;
    localparam int RANGE  = 45;

    logic               CKC = 1'b0;
    logic               RSTN = 1'b0;
    logic               START = 1'b0;
    logic               BUSY;
    logic               DONE;
    logic               TIMED_OUT;
    logic [83:0]        TRIM = '0;
    logic               TRIM_CLEAR;
    logic               TRIM_WRITE;
    logic [3:0]         TRIM_INDEX;
    logic [6:0]         TRIM_VALUE;
    logic               FLAG_WRITE;
    logic               FLAG_VALUE;
    logic               REQUEST;
    logic               CLEAR;
    logic [3:0]         ADDRESS;
    logic               ACKNOWLEDGE = 1'b0;
    logic signed [11:0] BIN;

    hs_calibrate #(
        .RANGE_CODES    (RANGE),
        .SETTLE_CYCLES  (3),
        .TIMEOUT_CYCLES (50)
    ) calibration (.*);

    always #(PERIOD / 2) CKC = ~CKC;

`include "hs_report.svh"

    // REGISTERS
    logic [11:0] flags = '0;

    always @(posedge CKC) begin
        if (TRIM_CLEAR)
            TRIM <= '0;
        else if (TRIM_WRITE)
            TRIM[7 * TRIM_INDEX +: 7] <= TRIM_VALUE;
        if (FLAG_WRITE)
            flags[TRIM_INDEX] <= FLAG_VALUE;
    end

    // SCRIPTED SLICERS
    // Slicer k gives 64 ones of 64 decisions while its code is below its
    // offset and none above, except at the codes either side of the offset,
    // where it gives below[set][k] and above[set][k]. In set 0 slicer 0
    // splits 25 of 64 just above its offset, so the trim rounds up, and
    // slicer 1 gives 40 just below it and none above, so it stays. Slicer 11
    // gives 33 below and 32 above, to pin the strict comparison with half,
    // and then rounds up because the two counts add up to 65.
    //
    // Set 1: the ends of the range and counts that sum to exactly 64.
    // Slicer 0 clears every bit of the search, yet 40 and 30 ones at -64 and
    // -63 put the half-ones point nearer to -63. Slicer 1 keeps every bit,
    // and high stays 63 with 33 ones there twice. Slicer 2 sums to 64, which
    // is not more than 64, so it goes back a code.
    real offsets [2][12] = '{'{5.5, -3.5, 18.5, 19.5, -18.5, -19.5, 100.0, -100.0, 0.5, 62.5, -63.5, 33.5},
                             '{-63.5, 63.5, 10.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5, 0.5}};
    int  below   [2][12] = '{'{64, 40, 64, 64, 64, 64, 64, 64, 64, 64, 64, 33},
                             '{40, 33, 36, 64, 64, 64, 64, 64, 64, 64, 64, 64}};
    int  above   [2][12] = '{'{25, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 32},
                             '{30, 0, 28, 0, 0, 0, 0, 0, 0, 0, 0, 0}};
    int  trims   [2][12] = '{'{6, -4, 18, 19, -19, -20, 63, -64, 0, 62, -64, 34},
                             '{-63, 63, 10, 0, 0, 0, 0, 0, 0, 0, 0, 0}};
    int  set = 0;

    bit  answer = 1'b1;
    int  counts_taken;
    int  clear_pattern;      // bit i set when count i cleared the bins

    function automatic int ones(input int k, input int code);
        if (set == 0 && k == 11)
            return (real'(code) < offsets[set][k]) ? 33 : 32;
        else if (real'(code) < offsets[set][k] - 1.0)
            return 64;
        else if (real'(code) < offsets[set][k])
            return below[set][k];
        else if (real'(code) < offsets[set][k] + 1.0)
            return above[set][k];
        return 0;
    endfunction

    // The bank: CLEAR empties it at the request, else a count adds to it.
    int bank [16];

    assign BIN = 12'(bank[ADDRESS]);

    always @(posedge CKC) begin
        if (REQUEST && !ACKNOWLEDGE && answer) begin
            repeat (4) @(posedge CKC);
            if (CLEAR) begin
                foreach (bank[i])
                    bank[i] = 0;
                clear_pattern |= 1 << counts_taken;
            end
            for (int k = 0; k < 12; k++)
                bank[k] += ones(k, $signed(TRIM[7 * k +: 7]));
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

    task automatic run_search();
        counts_taken  = 0;
        clear_pattern = 0;
        done_seen     = 1'b0;
        @(negedge CKC);
        START = 1'b1;
        @(negedge CKC);
        START = 1'b0;
        for (int i = 0; i < 3000 && !done_seen; i++)
            @(negedge CKC);
    endtask

    function automatic bit trims_expected();
        bit ok;
        ok = 1'b1;
        for (int k = 0; k < 12; k++) begin
            int trim;
            trim = $signed(TRIM[7 * k +: 7]);
            if (trim != trims[set][k]) begin
                ok = 1'b0;
                $display("  slicer %0d: trim %0d, expected %0d", k, trim, trims[set][k]);
            end
        end
        return ok;
    endfunction

    initial begin
        logic [11:0] expected_flags;

        repeat (2) @(negedge CKC);
        RSTN = 1'b1;

        // search and rounding
        run_search();
        report("search ends with DONE after seven counts and two for the rounding",
               done_seen && !timed_out_seen && counts_taken == 9, $sformatf("(%0d counts)", counts_taken));
        report("every count clears the bins but the last", clear_pattern == 9'b0_1111_1111,
               $sformatf("(pattern %03h)", clear_pattern));
        report("each trim is the code nearest the half-ones point, saturated at -64 and 63", trims_expected());

        expected_flags = '0;
        for (int k = 0; k < 12; k++)
            expected_flags[k] = trims[0][k] + RANGE > 63 || trims[0][k] - RANGE < -64;
        report("flagged exactly where fewer than 45 codes remain on a side", flags == expected_flags && expected_flags == 12'b1110_1110_1000,
               $sformatf("(%03h, expected %03h)", flags, expected_flags));

        // the ends of the range and an exact sum of 64
        set = 1;
        run_search();
        report("rounding from the two counts at the ends of the range", done_seen && trims_expected());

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
