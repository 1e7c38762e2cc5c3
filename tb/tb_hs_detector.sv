// Self-checking testbench of hs_detector and hs_signs against a plain sum, select and decide.
`timescale 1ps / 1ps

module tb_hs_detector;

    localparam int PERIOD = 3200;

    logic         CKL = 1'b0;
    logic         RSTN = 1'b0;
    logic [23:0]  SLICER_BITS = '0;
    logic         SLICER_VALID = 1'b0;
    logic [383:0] LLR = '0;
    logic [255:0] SIGNS;
    logic         RUN = 1'b0;
    logic         HALF = 1'b0;
    logic         RUNNING;
    logic [3:0]   DECISIONS;
    logic         DECISIONS_VALID;

    hs_detector detector (.*);

    always #(PERIOD / 2) CKL = ~CKL;

    // DECISION TABLE
    logic table_clock = 1'b0;
    logic table_reset_n = 1'b1;
    logic table_changed = 1'b0;
    logic table_ready;

    hs_signs signs (
        .CLK     (table_clock),
        .RSTN    (table_reset_n),
        .LLR     (LLR),
        .CHANGED (table_changed),
        .HOLD    (!RUN),
        .HALF    (HALF),
        .SIGNS   (SIGNS),
        .READY   (table_ready)
    );

    always #(20000) table_clock = ~table_clock;

    initial begin
        #(1000) table_reset_n = 1'b0;
        #(1000) table_reset_n = 1'b1;
    end

    int passed = 0;
    int failed = 0;

    // REFERENCE
    int          table_value [48];
    logic        reference_previous;
    logic [3:0]  expected [$];
    int          feedback_matters;

    // The table is written while the detector is held, then the decision
    // table is formed on its own clock before RUN rises.
    task automatic load_table();
        RUN = 1'b0;
        repeat (2) @(negedge table_clock);
        for (int i = 0; i < 48; i++)
            LLR[8 * i +: 8] = table_value[i][7:0];
        table_changed = 1'b1;
        @(negedge table_clock);
        table_changed = 1'b0;
        for (int tick = 0; tick < 300 && table_ready !== 1'b1; tick++)
            @(negedge table_clock);
        if (table_ready !== 1'b1)
            $fatal(1, "decision table not ready after 300 cycles");
    endtask

    task automatic set_half(input logic value);
        RUN  = 1'b0;
        HALF = value;
        @(negedge table_clock);
        for (int tick = 0; tick < 300 && table_ready !== 1'b1; tick++)
            @(negedge table_clock);
    endtask

    task automatic release_detector();
        RUN = 1'b1;
        for (int cycle = 0; cycle < 16 && RUNNING !== 1'b1; cycle++)
            @(negedge CKL);
        if (RUNNING !== 1'b1)
            $fatal(1, "detector not running 16 cycles after RUN");
    endtask

    function automatic logic [3:0] reference(input logic [23:0] bits);
        logic [3:0] decided;
        for (int ui = 0; ui < 4; ui++) begin
            int sum [2];
            if (HALF && ui % 2 == 1) begin
                decided[ui] = reference_previous;
                continue;
            end
            sum = '{0, 0};
            for (int group = ui % 2; group < 4; group += 2)
                for (int level = 0; level < 3; level++) begin
                    int k;
                    logic out;
                    k   = 3 * group + level;
                    out = (ui < 2) ? bits[2 * k] : bits[2 * k + 1];
                    for (int hypothesis = 0; hypothesis < 2; hypothesis++)
                        sum[hypothesis] += table_value[4 * k + 2 * hypothesis + out];
                end
            if (ui == 0 && (sum[0] > 0) != (sum[1] > 0))
                feedback_matters++;
            decided[ui]        = sum[reference_previous] > 0;
            reference_previous = decided[ui];
        end
        return decided;
    endfunction

    // OUTPUT CHECK
    int mismatches;
    int received;

    always @(posedge CKL) begin
        if (RSTN && DECISIONS_VALID === 1'b1) begin
            logic [3:0] wanted;
            received++;
            if (expected.size() == 0) begin
                mismatches++;
            end else begin
                wanted = expected.pop_front();
                if (DECISIONS !== wanted) begin
                    if (mismatches < 5)
                        $display("  mismatch: got %b, expected %b (UI 3 to 0)", DECISIONS, wanted);
                    mismatches++;
                end
            end
        end
    end

    // CASE RUNNER
    // fill: 0 random, 1 every slicer output 1, 2 every output 0
    task automatic run_case(input string name, input int cycles, input int gap_percent,
                            input int fill, input logic need_feedback);
        int sent;
        RSTN = 1'b0;
        SLICER_VALID = 1'b0;
        expected.delete();
        mismatches = 0;
        received = 0;
        feedback_matters = 0;
        reference_previous = 1'b0;
        load_table();
        repeat (2) @(negedge CKL);
        RSTN = 1'b1;
        release_detector();

        sent = 0;
        while (sent < cycles) begin
            @(negedge CKL);
            SLICER_VALID = ($urandom % 100) >= gap_percent;
            case (fill)
                1: SLICER_BITS = '1;
                2: SLICER_BITS = '0;
                default: SLICER_BITS = $urandom;
            endcase
            if (SLICER_VALID) begin
                expected.push_back(reference(SLICER_BITS));
                sent++;
            end
        end
        @(negedge CKL);
        SLICER_VALID = 1'b0;
        repeat (6) @(negedge CKL);

        if (received != cycles)
            mismatches++;
        if (need_feedback && feedback_matters == 0) begin
            $display("  no cycle where UI 0 depends on the previous cycle");
            mismatches++;
        end
        if (mismatches == 0 && expected.size() == 0) begin
            passed++;
            $display("pass: %s (%0d cycles)", name, cycles);
        end else begin
            failed++;
            $display("FAIL: %s (%0d mismatches, %0d of %0d cycles out)", name, mismatches, received, cycles);
        end
    endtask

    // Checks that every decision of a case was the forced value.
    logic [3:0] forced_value;
    logic       check_forced = 1'b0;
    int         forced_misses;

    always @(posedge CKL)
        if (check_forced && DECISIONS_VALID === 1'b1 && DECISIONS !== forced_value)
            forced_misses++;

    task automatic run_forced(input string name, input int fill, input logic [3:0] value);
        forced_value  = value;
        forced_misses = 0;
        check_forced  = 1'b1;
        run_case(name, 64, 0, fill, 1'b0);
        check_forced  = 1'b0;
        if (forced_misses != 0) begin
            failed++;
            $display("FAIL: %s gave %0d cycles other than %b", name, forced_misses, value);
        end
    endtask

    // CASES
    int seed = 11;

    initial begin
        void'($urandom(seed));

        // random tables and bits
        for (int trial = 0; trial < 4; trial++) begin
            foreach (table_value[i])
                table_value[i] = int'($urandom % 256) - 128;
            run_case($sformatf("random tables %0d, continuous", trial), 1000, 0, 0, 1'b1);
            run_case($sformatf("random tables %0d, with gaps", trial), 1000, 30, 0, 1'b1);
        end

        // half speed: UIs 1 and 3 repeat the decision before them, and UI 0 and 2 feed back from it
        // A change of HALF alone must rebuild the decision table.
        set_half(1'b1);
        if (table_ready === 1'b1 && SIGNS[{1'b1, 1'b1, 6'd0}] === 1'b1 && SIGNS[{1'b1, 1'b0, 6'd63}] === 1'b0) begin
            passed++;
            $display("pass: HALF alone rebuilds the decision table");
        end else begin
            failed++;
            $display("FAIL: decision table after HALF alone (ready %b)", table_ready);
        end
        for (int trial = 0; trial < 2; trial++) begin
            foreach (table_value[i])
                table_value[i] = int'($urandom % 256) - 128;
            run_case($sformatf("half speed, random tables %0d", trial), 1000, 30, 0, 1'b1);
        end
        set_half(1'b0);

        // extreme entries
        foreach (table_value[i])
            table_value[i] = (i % 3 == 0) ? -128 : 127;
        run_case("extreme entries", 500, 0, 0, 1'b1);

        // all positive
        foreach (table_value[i])
            table_value[i] = 1 + int'($urandom % 127);
        run_forced("all-positive tables", 0, 4'b1111);

        // exact tie, decided 0
        foreach (table_value[i]) begin
            int k;
            k = i / 4;
            table_value[i] = (k / 3 < 2 ? 1 : -1) * (10 * (k % 3) + 20 * ((i / 2) % 2) + 5);
        end
        run_forced("tie between phases", 0, 4'b0000);

        // one above the tie
        table_value[0] = 6;
        table_value[1] = 6;
        run_forced("tie broken by one", 1, 4'b0101);

        // held: no decision while RUN is low, none before the settle count
        begin
            int held_decisions;
            int first_decision;
            RSTN = 1'b0;
            RUN  = 1'b0;
            SLICER_VALID = 1'b0;
            repeat (2) @(negedge CKL);
            RSTN = 1'b1;
            SLICER_VALID = 1'b1;
            held_decisions = 0;
            repeat (20) begin
                @(negedge CKL);
                SLICER_BITS = $urandom;
                held_decisions += (DECISIONS_VALID === 1'b1 || RUNNING !== 1'b0);
            end
            RUN = 1'b1;
            first_decision = -1;
            for (int cycle = 0; cycle < 20; cycle++) begin
                @(negedge CKL);
                if (first_decision < 0 && RUNNING === 1'b1)
                    first_decision = cycle;
            end
            RUN = 1'b0;
            repeat (3) @(negedge CKL);
            SLICER_VALID = 1'b0;
            // two synchroniser flops, then the settle count
            if (held_decisions == 0 && first_decision == 2 + detector.SETTLE_CYCLES && RUNNING === 1'b0) begin
                passed++;
                $display("pass: held while RUN is low, released after the settle count");
            end else begin
                failed++;
                $display("FAIL: hold (%0d outputs while held, running after %0d cycles)", held_decisions, first_decision);
            end
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_hs_detector failed");
        $finish;
    end

endmodule
