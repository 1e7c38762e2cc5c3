// Wake of hs_logic from idle on a scripted lane, timed from the wake command to the first correct word.
`timescale 1ps / 1ps

module tb_hs_wake #(
    parameter int WORDS = 48   // words recorded after each wake
);

    // BENCH SETTINGS
    // Training waits and windows are cut short to reach RUN quickly. Every
    // parameter on the wake path keeps its product value.
    localparam int BIAS_CYCLES   = 8;
    localparam int SETTLE_CYCLES = 2;
    localparam int COUNT_TIMEOUT = 200;
    localparam int ALIGN_CYCLES  = 32;
    localparam int PLACE_CYCLES  = 32;
    localparam int TABLE_CYCLES  = 32;
    localparam int RANGE_CODES   = 3;

    localparam longint CKC_HALF      = 20000;
    localparam longint CKL_HALF      = 1600;
    localparam longint PIN_DELAY     = 300;   // demux clock-to-out after the logic's edge
    localparam int     SWAPPED       = 2;     // group whose demux outputs are swapped
    localparam real    MAIN          = 10.0;  // main cursor in codes
    localparam real    POST          = 3.0;   // first post-cursor in codes
    localparam int     WAKES         = 8;
    localparam int     CHECKED_WORDS = 16;    // a good start is followed by this many good words
    localparam int     LOCK_CYCLES   = 40000; // CKC watchdog of the first training

    logic        CKL = 1'b0;
    logic        CKC = 1'b0;
    logic        RSTN = 1'b0;
    logic [23:0] Q = '0;
    logic [83:0] D;
    logic        EN;
    logic        CAL;
    logic        HALF;
    logic        BSEL;
    logic [15:0] WORD;
    logic        WORD_VALID;
    logic [7:0]  ADDR = '0;
    logic [15:0] WDATA = '0;
    logic        WRITE = 1'b0;
    logic [15:0] RDATA;
    logic        LOCKED;
    logic [11:0] CAL_FLAG;
    logic [15:0] ERRORS;

    hs_logic #(
        .BIAS_CYCLES   (BIAS_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .COUNT_TIMEOUT (COUNT_TIMEOUT),
        .ALIGN_CYCLES  (ALIGN_CYCLES),
        .PLACE_CYCLES  (PLACE_CYCLES),
        .TABLE_CYCLES  (TABLE_CYCLES),
        .RANGE_CODES   (RANGE_CODES)
    ) lane_logic (.*);

    // CLOCKS
    // CKL starts release_delay after EN rises, standing in for the clock
    // buffers, hs_clkctl's release flops and the divider, and stops with EN.
    longint release_delay = 2000;
    longint settle_ps     = 0;
    longint en_rise       = 0;

    always #(CKC_HALF) CKC = ~CKC;

    always @(posedge EN) begin
        en_rise = $time;
        #(release_delay);
        while (EN === 1'b1) begin
            CKL = 1'b1;
            #(CKL_HALF);
            CKL = 1'b0;
            #(CKL_HALF);
        end
    end

    // SCRIPTED LANE
    // Slicer k decides 1 when its input plus its offset exceeds its code.
    // Until the DAC has settled after a wake every slicer gives random bits.
    real offsets [12] = '{2.3, -3.4, 1.2, -1.6, 3.2, 0.1, 0.4, 2.3, -2.2, 1.1, -1.3, 2.4};
    `include "hs_prbs_source.svh"
    bit  previous_bit;


    function automatic bit decide(input int slicer, input real signal);
        int code;
        if ($time < en_rise + settle_ps)
            return 1'($urandom);
        code = $signed(D[7 * slicer +: 7]);
        return (CAL ? 0.0 : signal) + offsets[slicer] + 0.6 * (real'($urandom % 2048) / 1024.0 - 1.0) > real'(code);
    endfunction

    logic [11:0] even_data;
    logic [11:0] odd_data;

    always @(posedge CKL) begin
        real signal [4];
        for (int ui = 0; ui < 4; ui++) begin
            bit value;
            value = next_prbs();
            signal[ui] = MAIN * (2.0 * value - 1.0) + POST * (2.0 * previous_bit - 1.0);
            previous_bit = value;
        end
        for (int k = 0; k < 12; k++) begin
            even_data[k] = decide(k, signal[(k / 3) % 2]);
            odd_data[k]  = decide(k, signal[(k / 3) % 2 + 2]);
        end
        #(PIN_DELAY);
        for (int k = 0; k < 12; k++)
            Q[2 * k + (k / 3 == SWAPPED)] = even_data[k];
    end

    always @(negedge CKL) begin
        #(PIN_DELAY);
        for (int k = 0; k < 12; k++)
            Q[2 * k + (k / 3 != SWAPPED)] = odd_data[k];
    end

    // REGISTER PORT
    // Returns the CKC edge that takes the write.
    task automatic write_register(input logic [7:0] address, input logic [15:0] data, output longint taken);
        @(negedge CKC);
        ADDR  = address;
        WDATA = data;
        WRITE = 1'b1;
        @(posedge CKC);
        taken = $time;
        @(negedge CKC);
        WRITE = 1'b0;
    endtask

    // WORD RECORD
    logic [15:0] words [WORDS];
    longint      word_times [WORDS];
    int          word_count = WORDS;

    always @(posedge CKL) begin
        if (WORD_VALID === 1'b1 && word_count < WORDS) begin
            words[word_count]      = WORD;
            word_times[word_count] = $time;
            word_count++;
        end
    end

    // The first bit of WORD is the earliest, as the word check of the
    // sequence bench reads it.
    function automatic bit word_consistent(input logic [15:0] word);
        for (int i = 7; i < 16; i++)
            if (word[i] !== (word[i - 6] ^ word[i - 7]))
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic bit words_continue(input logic [15:0] earlier, input logic [15:0] later);
        logic [31:0] bits;
        bits = {later, earlier};
        for (int i = 16; i < 32; i++)
            if (bits[i] !== (bits[i - 6] ^ bits[i - 7]))
                return 1'b0;
        return 1'b1;
    endfunction

    // index of the first word that starts CHECKED_WORDS correct words, or -1
    function automatic int first_good_word();
        int found;
        int run;
        found = -1;
        for (int start = WORDS - CHECKED_WORDS - 1; start >= 0; start--) begin
            run = 0;
            while (run < CHECKED_WORDS && words_continue(words[start + run], words[start + run + 1]))
                run++;
            if (run == CHECKED_WORDS && word_consistent(words[start]))
                found = start;
        end
        return found;
    endfunction

    // RETRAINING WATCH
    // power-up, calibration or training after a wake
    bit retrain_seen = 1'b0;

    always @(posedge CKC)
        if (lane_logic.sequencer.STATE == 4'd0 || lane_logic.sequencer.STATE == 4'd2 || lane_logic.sequencer.STATE == 4'd3)
            retrain_seen = 1'b1;

    // CASES
    int seed = 5;

    initial begin
        longint command;
        longint unused;
        int     cycles;
        int     good;
        int     failures;
        int     retrained;
        longint worst_command;
        longint worst_en;
        real    delay_ns;

        void'($urandom(seed));
        if (!$value$plusargs("settle_ps=%d", settle_ps)) begin
            $display("error: no +settle_ps");
            $fatal(1, "tb_hs_wake needs +settle_ps");
        end

        #(100000) RSTN = 1'b1;
        cycles = 0;
        while (LOCKED !== 1'b1 && cycles < LOCK_CYCLES) begin
            @(posedge CKC);
            cycles++;
        end
        if (LOCKED !== 1'b1) begin
            $display("error: no lock after power-up");
            $fatal(1, "tb_hs_wake did not lock");
        end
        $display("lock_us = %0.3f", $time / 1.0e6);
        $display("wake_cycles = %0d", lane_logic.sequencer.WAKE_CYCLES);
        $display("ckc_period_ns = %0.3f", 2 * CKC_HALF / 1000.0);

        failures      = 0;
        retrained     = 0;
        worst_command = 0;
        worst_en      = 0;
        for (int wake = 0; wake < WAKES; wake++) begin
            // release delays from 0.5 to 10.7 ns cover every CKL phase against CKC
            release_delay = 500 + wake * 1450;
            write_register(8'h00, 16'h0009, unused);
            wait (EN === 1'b0);
            repeat (10 + wake) @(posedge CKC);
            retrain_seen = 1'b0;
            word_count   = 0;
            write_register(8'h00, 16'h0008, command);
            wait (word_count == WORDS);
            good = first_good_word();
            delay_ns = release_delay / 1000.0;
            if (good < 0) begin
                failures++;
                $display("wake %0d: release %0.2f ns, no run of %0d correct words", wake, delay_ns, CHECKED_WORDS);
            end else begin
                $display("wake %0d: release %0.2f ns, EN %0.1f ns after the command, first word %0.1f ns and first correct word %0.1f ns after EN",
                         wake, delay_ns, (en_rise - command) / 1000.0, (word_times[0] - en_rise) / 1000.0,
                         (word_times[good] - en_rise) / 1000.0);
                if (word_times[good] - command > worst_command)
                    worst_command = word_times[good] - command;
                if (word_times[good] - en_rise > worst_en)
                    worst_en = word_times[good] - en_rise;
            end
            if (retrain_seen || LOCKED !== 1'b1)
                retrained++;
        end

        $display("wakes = %0d", WAKES);
        $display("wakes_without_data = %0d", failures);
        $display("wakes_retrained = %0d", retrained);
        $display("command_to_data_ns = %0.1f", worst_command / 1000.0);
        $display("en_to_data_ns = %0.1f", worst_en / 1000.0);
        $finish;
    end

    initial begin
        #(5ms);
        $display("error: watchdog");
        $fatal(1, "tb_hs_wake timed out");
    end

endmodule
