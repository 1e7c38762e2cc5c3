// Self-checking testbench of hs_gearbox bit order and word strobe.
`timescale 1ps / 1ps

module tb_hs_gearbox;

    localparam int PERIOD = 3200;

    logic        CKL = 1'b0;
    logic        RSTN = 1'b0;
    logic        HALF = 1'b0;
    logic [3:0]  DECISIONS = '0;
    logic        DECISIONS_VALID = 1'b0;
    logic [15:0] WORD;
    logic        WORD_VALID;

    hs_gearbox gearbox (.*);

    always #(PERIOD / 2) CKL = ~CKL;

    int passed = 0;
    int failed = 0;

    task automatic report(input string name, input bit ok);
        if (ok) begin
            passed++;
            $display("pass: %s", name);
        end else begin
            failed++;
            $display("FAIL: %s", name);
        end
    endtask

    // OUTPUT LOG
    logic [15:0] words [$];
    int          strobe_cycles [$];
    int          cycle;

    always @(posedge CKL) begin
        cycle++;
        if (WORD_VALID === 1'b1) begin
            words.push_back(WORD);
            strobe_cycles.push_back(cycle);
        end
    end

    task automatic restart();
        RSTN = 1'b0;
        DECISIONS_VALID = 1'b0;
        repeat (2) @(negedge CKL);
        RSTN = 1'b1;
        words.delete();
        strobe_cycles.delete();
    endtask

    // CASES
    int seed = 5;

    initial begin
        logic [15:0] sent [$];
        logic [15:0] word;
        bit          ok;

        void'($urandom(seed));

        // one marked bit at each position
        restart();
        for (int position = 0; position < 16; position++)
            for (int slot = 0; slot < 4; slot++) begin
                @(negedge CKL);
                DECISIONS_VALID = 1'b1;
                DECISIONS = (position / 4 == slot) ? 4'(1 << (position % 4)) : 4'b0;
            end
        @(negedge CKL);
        DECISIONS_VALID = 1'b0;
        repeat (3) @(negedge CKL);
        ok = words.size() == 16;
        for (int position = 0; position < 16 && ok; position++)
            ok = words[position] == 16'(1 << position);
        report("first bit in time lands in WORD[0]", ok);

        // strobe one cycle in four
        ok = strobe_cycles.size() == 16;
        for (int i = 1; i < strobe_cycles.size() && ok; i++)
            ok = strobe_cycles[i] - strobe_cycles[i - 1] == 4;
        report("WORD_VALID one cycle in four", ok);

        // random words with gaps in the input
        restart();
        sent.delete();
        for (int w = 0; w < 200; w++) begin
            word = $urandom;
            sent.push_back(word);
            for (int slot = 0; slot < 4; slot++) begin
                @(negedge CKL);
                while ($urandom % 4 == 0) begin
                    DECISIONS_VALID = 1'b0;
                    DECISIONS = $urandom;
                    @(negedge CKL);
                end
                DECISIONS_VALID = 1'b1;
                DECISIONS = word[4 * slot +: 4];
            end
        end
        @(negedge CKL);
        DECISIONS_VALID = 1'b0;
        repeat (3) @(negedge CKL);
        ok = words.size() == sent.size();
        foreach (sent[i])
            if (ok && words[i] !== sent[i])
                ok = 0;
        report("random words through input gaps", ok);

        // half speed: UIs 0 and 2 carry the symbols, UIs 1 and 3 are noise
        HALF = 1'b1;
        restart();
        sent.delete();
        for (int w = 0; w < 100; w++) begin
            word = $urandom;
            sent.push_back(word);
            for (int slot = 0; slot < 8; slot++) begin
                @(negedge CKL);
                while ($urandom % 4 == 0) begin
                    DECISIONS_VALID = 1'b0;
                    DECISIONS = $urandom;
                    @(negedge CKL);
                end
                DECISIONS_VALID = 1'b1;
                DECISIONS = {1'($urandom), word[2 * slot + 1], 1'($urandom), word[2 * slot]};
            end
        end
        @(negedge CKL);
        DECISIONS_VALID = 1'b0;
        repeat (3) @(negedge CKL);
        ok = words.size() == sent.size();
        foreach (sent[i])
            if (ok && words[i] !== sent[i])
                ok = 0;
        report("half speed keeps UIs 0 and 2, first symbol in WORD[0]", ok);

        // half speed strobe one cycle in eight
        restart();
        for (int cycle = 0; cycle < 64; cycle++) begin
            @(negedge CKL);
            DECISIONS_VALID = 1'b1;
            DECISIONS = $urandom;
        end
        @(negedge CKL);
        DECISIONS_VALID = 1'b0;
        repeat (3) @(negedge CKL);
        ok = strobe_cycles.size() == 8;
        for (int i = 1; i < strobe_cycles.size() && ok; i++)
            ok = strobe_cycles[i] - strobe_cycles[i - 1] == 8;
        report("half speed WORD_VALID one cycle in eight", ok);
        HALF = 1'b0;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_hs_gearbox failed");
        $finish;
    end

endmodule
