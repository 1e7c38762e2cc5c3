// Self-checking testbench of the hs_place tie rule on scripted error sequences.
`timescale 1ps / 1ps

module tb_hs_place;

    localparam int PERIOD = 40000;

    logic              CLK = 1'b0;
    logic              RSTN = 1'b0;
    logic              CLEAR = 1'b0;
    logic              STEP = 1'b0;
    logic              TAKEN = 1'b0;
    logic signed [7:0] VALUE = '0;
    logic [13:0]       ERROR = '0;
    logic              FOUND;
    logic signed [7:0] BEST;

    hs_place #(.ERROR_WIDTH(14)) tracker (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    int passed = 0;
    int failed = 0;

    // Errors for t = first, first + 1, ...; -1 marks a taken t.
    int errors [$];

    task automatic run_case(input string name, input int first, input int expected);
        @(negedge CLK);
        CLEAR = 1'b1;
        @(negedge CLK);
        CLEAR = 1'b0;
        foreach (errors[i]) begin
            STEP  = 1'b1;
            TAKEN = errors[i] < 0;
            VALUE = 8'(first + i);
            ERROR = 14'(errors[i] < 0 ? 0 : errors[i]);
            @(negedge CLK);
        end
        STEP = 1'b0;
        @(negedge CLK);
        if (FOUND && BEST == expected) begin
            passed++;
            $display("pass: %s (%0d)", name, BEST);
        end else begin
            failed++;
            $display("FAIL: %s (got %0d, found %b, expected %0d)", name, BEST, FOUND, expected);
        end
    endtask

    initial begin
        repeat (2) @(negedge CLK);
        RSTN = 1'b1;

        errors = '{5, 4, 2, 4, 5};
        run_case("single least", -3, -1);
        errors = '{3, 0, 0, 0, 3};
        run_case("odd run, middle", -4, -2);
        errors = '{3, 0, 0, 0, 0, 3};
        run_case("even run, lower middle", 0, 2);
        errors = '{0, 1, 0, 0, 0, 1};
        run_case("longest run wins over an earlier shorter one", 10, 13);
        errors = '{0, 0, 1, 1, 0, 0};
        run_case("first run wins a tie of lengths", -5, -5);
        errors = '{1, 1, 1, 1, 1, 0, 2};
        run_case("a lower error later replaces a long run", 0, 5);
        errors = '{0, 0, 0, -1, 0, 0, 0, 0};
        run_case("a taken t splits a run", -3, 2);
        errors = '{-1, 0, 0, 0, -1};
        run_case("taken first and last", -2, 0);
        errors.delete();
        repeat (91)
            errors.push_back(0);
        run_case("open eye: every t ties", -45, 0);
        errors[45] = -1;
        run_case("one side of a placed middle", -45, -23);
        errors[22] = -1;
        run_case("outside two placed slicers", -45, 23);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_hs_place failed");
        $finish;
    end

endmodule
