// Self-checking testbench of the hs_measure bins on a scripted PRBS7 line.
`timescale 1ps / 1ps

module tb_hs_measure;

    localparam int CKL_HALF = 1600;

    logic               CKL = 1'b0;
    logic               RSTN = 1'b0;
    logic [23:0]        SLICER_BITS = '0;
    logic               HALF = 1'b0;
    logic               REQUEST = 1'b0;
    logic [2:0]         MODE = '0;
    logic               CLEAR = 1'b1;
    logic [1:0]         GROUP = '0;
    logic [2:0]         LEVELS = '0;
    logic [7:0]         BEST = 8'b01_01_01_01;
    logic [11:0]        CYCLES = '0;
    logic               ACKNOWLEDGE;
    logic [3:0]         ADDRESS = '0;
    logic signed [11:0] BIN;

    hs_measure measure (.*);

`include "hs_report.svh"

    localparam logic [2:0] ONES  = 3'd0;
    localparam logic [2:0] SEED  = 3'd1;
    localparam logic [2:0] AGREE = 3'd2;
    localparam logic [2:0] JOINT = 3'd3;
    localparam logic [2:0] HITS  = 3'd4;

    always #(CKL_HALF) CKL = ~CKL;

    // SCRIPTED LINE
    // PRBS7 at four UIs a cycle. Group g sees UI g % 2 in its even
    // decisions and UI g % 2 + 2 in its odd ones. In every group level 0
    // always decides 1, level 1 decides the sent bit and level 2 always 0.
    `include "hs_prbs_source.svh"

    always @(posedge CKL) begin
        bit sent [4];
        for (int ui = 0; ui < 4; ui++)
            sent[ui] = next_prbs();
        #(200);
        for (int k = 0; k < 12; k++) begin
            int group;
            group = k / 3;
            SLICER_BITS[2 * k]     <= (k % 3 == 0) || (k % 3 == 1 && sent[group % 2]);
            SLICER_BITS[2 * k + 1] <= (k % 3 == 0) || (k % 3 == 1 && sent[group % 2 + 2]);
        end
    end

    // COUNT AND READ
    int bank [16];

    task automatic count(input logic [2:0] mode, input bit clear, input logic [1:0] group, input logic [2:0] levels,
                         input int cycles);
        @(negedge CKL);
        MODE    = mode;
        CLEAR   = clear;
        GROUP   = group;
        LEVELS  = levels;
        CYCLES  = 12'(cycles);
        repeat (8) @(negedge CKL);
        REQUEST = 1'b1;
        for (int i = 0; i < cycles + 100 && ACKNOWLEDGE !== 1'b1; i++)
            @(negedge CKL);
        for (int i = 0; i < 16; i++) begin
            ADDRESS = 4'(i);
            #(100);
            bank[i] = BIN;
        end
        REQUEST = 1'b0;
        for (int i = 0; i < 20 && ACKNOWLEDGE !== 1'b0; i++)
            @(negedge CKL);
    endtask

    function automatic string shown();
        string text;
        text = "(";
        for (int i = 0; i < 16; i++)
            text = {text, $sformatf(" %0d", bank[i])};
        return {text, " )"};
    endfunction

    // CASES
    // Over 2,032 cycles, 16 PRBS7 periods, a group sees N[b0][b1] of 992,
    // 1,024, 1,024 and 1,024 UIs for (0, 0), (0, 1), (1, 0) and (1, 1),
    // whatever the start.
    int condition [4] = '{992, 1024, 1024, 1024};   // index 2 b0 + b1

    initial begin
        bit ok;

        repeat (3) @(negedge CKL);
        RSTN = 1'b1;

        count(SEED, 1'b1, 2'd0, 3'b000, 127);
        report("seed: every group agrees with the local PRBS7 in all 254 UIs",
               bank[0] == 254 && bank[1] == 254 && bank[2] == 254 && bank[3] == 254 && bank[4] == 0 && bank[15] == 0,
               shown());

        count(AGREE, 1'b0, 2'd0, 3'b000, 127);
        report("agreement goes into bins 4 to 7 and keeps bins 0 to 3",
               bank[0] == 254 && bank[3] == 254 && bank[4] == 254 && bank[7] == 254 && bank[8] == 0, shown());

        count(ONES, 1'b1, 2'd0, 3'b000, 32);
        ok = bank[12] == 0 && bank[15] == 0;
        for (int k = 0; k < 12; k++)
            if (k % 3 == 0 && bank[k] != 64 || k % 3 == 2 && bank[k] != 0)
                ok = 1'b0;
        report("ones: 64 decisions of each slicer in 32 cycles", ok, shown());

        count(ONES, 1'b0, 2'd0, 3'b000, 32);
        report("a second count without CLEAR adds, carrying past the low part",
               bank[0] == 128 && bank[9] == 128 && bank[2] == 0, shown());

        for (int group = 0; group < 2; group++) begin
            count(HITS, 1'b1, 2'(group), 3'b000, 2032);
            ok = 1'b1;
            for (int c = 0; c < 4; c++)
                if (bank[12 + c] != condition[c] || bank[c] != condition[c] || bank[4 + c] != (c >= 2 ? condition[c] : 0)
                    || bank[8 + c] != 0)
                    ok = 1'b0;
            report($sformatf("hits of group %0d: exact N in bins 12 to 15 and each level's ones", group), ok, shown());
        end

        count(JOINT, 1'b1, 2'd2, 3'b010, 2032);
        report("joint on the middle slicer: -N for a sent 0, +N for a sent 1",
               bank[0] == -992 && bank[8] == -1024 && bank[2] == 1024 && bank[10] == 1024 && bank[1] == 0 && bank[9] == 0,
               shown());

        count(JOINT, 1'b1, 2'd3, 3'b001, 2032);
        report("joint on a slicer stuck at 1: N[1][b1] - N[0][b1] in bins 1 and 9",
               bank[1] == 32 && bank[9] == 0 && bank[0] == 0 && bank[8] == 0, shown());

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_hs_measure failed");
        $finish;
    end

    initial begin
        #(200us);
        $fatal(1, "tb_hs_measure timed out");
    end

endmodule
