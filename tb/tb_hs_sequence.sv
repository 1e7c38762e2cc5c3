// Self-checking testbench of hs_logic's sequence on a scripted lane: calibration, training, data, idle and wake.
`timescale 1ps / 1ps

module tb_hs_sequence;

    localparam int CKC_HALF     = 20000;
    localparam int CKL_HALF     = 1600;
    localparam int PIN_DELAY    = 300;   // demux clock-to-out after the logic's edge
    localparam int SWAPPED      = 2;     // group whose demux outputs are swapped
    localparam real MAIN        = 10.0;  // main cursor in codes
    localparam real POST        = 3.0;   // first post-cursor in codes
    localparam real NOISE       = 1.4;   // peak of uniform noise in codes
    localparam int RANGE        = 16;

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
        .BIAS_CYCLES   (8),
        .CLOCK_TIMEOUT (40),
        .WAKE_CYCLES   (13),
        .SETTLE_CYCLES (2),
        .COUNT_TIMEOUT (200),
        .ALIGN_CYCLES  (32),
        .PLACE_CYCLES  (32),
        .TABLE_CYCLES  (256),
        .RANGE_CODES   (RANGE)
    ) lane_logic (.*);

`include "hs_report.svh"

    // CLOCKS
    // CKL runs only while EN is high, as the lane's divider does.
    bit clock_alive = 1'b1;

    always #(CKC_HALF) CKC = ~CKC;

    always begin
        #(CKL_HALF);
        if (EN === 1'b1 && clock_alive)
            CKL = ~CKL;
        else
            CKL = 1'b0;
    end

    // SCRIPTED LANE
    // Slicer k decides 1 when its input plus its offset exceeds its code.
    // PRBS7 is sent at four UIs a CKL cycle; group g sees UIs g % 2 and
    // g % 2 + 2, the even demux output carrying the first.
    real offsets [12] = '{3.3, -5.4, 2.2, -1.6, 50.2, 4.1, 0.4, 4.3, -6.2, 1.1, -3.3, 5.4};

    `include "hs_prbs_source.svh"
    bit  previous_bit;

    function automatic real noise();
        return NOISE * (real'($urandom % 2048) / 1024.0 - 1.0);
    endfunction


    bit scrambled = 1'b0;  // random bits instead of PRBS7
    bit noisy_group = 1'b0; // random outputs from group 3 outside CAL

    function automatic bit decide(input int slicer, input real signal);
        int code;
        code = $signed(D[7 * slicer +: 7]);
        return (CAL ? 0.0 : signal) + offsets[slicer] + noise() > real'(code);
    endfunction

    logic [11:0] even_data;
    logic [11:0] odd_data;

    always @(posedge CKL) begin
        real signal [4];
        for (int ui = 0; ui < 4; ui++) begin
            bit value;
            value = scrambled ? 1'($urandom) : next_prbs();
            signal[ui] = MAIN * (2.0 * value - 1.0) + POST * (2.0 * previous_bit - 1.0);
            previous_bit = value;
        end
        for (int k = 0; k < 12; k++) begin
            even_data[k] = decide(k, signal[(k / 3) % 2]);
            odd_data[k]  = decide(k, signal[(k / 3) % 2 + 2]);
            // the group calibrates normally, so that its slicers are never all flagged by chance
            if (noisy_group && k / 3 == 3 && !CAL) begin
                even_data[k] = $urandom;
                odd_data[k]  = $urandom;
            end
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
    task automatic write_register(input logic [7:0] address, input logic [15:0] data);
        @(negedge CKC);
        ADDR  = address;
        WDATA = data;
        WRITE = 1'b1;
        @(negedge CKC);
        WRITE = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] address, output logic [15:0] data);
        @(negedge CKC);
        ADDR = address;
        @(posedge CKC);
        #(1000);
        data = RDATA;
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit_us, output bit reached);
        reached = 1'b0;
        for (int i = 0; i < limit_us * 25 && !reached; i++) begin
            @(posedge CKC);
            reached = lane_logic.sequencer.STATE == wanted;
        end
    endtask

    // CONTROL as read back, SLEEP at [0], HALF at [2] and BSEL at [3]
    function automatic string control_detail(input logic [15:0] value);
        return $sformatf("(CONTROL %04h, HALF %b, BSEL %b)", value, HALF, BSEL);
    endfunction

    task automatic wait_locked(input int limit_us, output bit locked);
        locked = 1'b0;
        for (int i = 0; i < limit_us * 25 && !locked; i++) begin
            @(posedge CKC);
            locked = LOCKED === 1'b1;
        end
    endtask

    // Retrains, waits for the fault state and checks its status code.
    task automatic expect_fault(input string name, input logic [3:0] code, input int limit_us);
        logic [15:0] value;
        bit          faulted;
        write_register(8'h00, 16'h000A);
        for (int i = 0; i < 10 && lane_logic.sequencer.STATE == 4'd10; i++)
            @(posedge CKC);
        faulted = 1'b0;
        for (int i = 0; i < limit_us * 25 && !faulted; i++) begin
            @(posedge CKC);
            faulted = lane_logic.sequencer.STATE == 4'd10;
        end
        read_register(8'h01, value);
        report(name, faulted && value[7:4] == code && LOCKED === 1'b0 && EN === 1'b1 && CAL === 1'b0,
               $sformatf("(status %04h)", value));
    endtask

    // PLACEMENT COUNTS
    // At each candidate the trainer's error must be 2 PLACE_CYCLES less the
    // sum of |bin| over the whole bank, and the bins must fit the window:
    // their magnitudes add up to at most its 64 UIs, with the same parity.
    localparam int PLACE_UIS = 2 * 32;

    int candidates;
    int count_mismatches;

    always @(posedge CKC) begin
        if (lane_logic.trainer.state == lane_logic.trainer.TRACK) begin
            int magnitudes;
            int value;
            magnitudes = 0;
            for (int i = 0; i < 16; i++) begin
                value = $signed({lane_logic.measure.high[6 * i +: 6], lane_logic.measure.low[6 * i +: 6]});
                magnitudes += (value < 0) ? -value : value;
            end
            candidates++;
            if (lane_logic.trainer.operand != PLACE_UIS - magnitudes || magnitudes > PLACE_UIS || magnitudes % 2 != 0)
                count_mismatches++;
        end
    end

    // IDLE ENTRY
    // The CKL domain must be in reset for at least one CKC cycle when EN falls.
    time reset_fall;
    int  early_en_falls;
    int  en_falls;

    always @(negedge lane_logic.ckl_reset_n)
        reset_fall = $time;

    always @(negedge EN) begin
        en_falls++;
        if (lane_logic.ckl_reset_n !== 1'b0 || $time - reset_fall < 2 * CKC_HALF)
            early_en_falls++;
    end

    // DECISION TABLE UNDER THE DETECTOR
    // The decision table must never be rebuilt while RUN is high.
    int rebuilt_while_running;

    always @(posedge CKC)
        if (lane_logic.run === 1'b1 && lane_logic.sign_table.busy === 1'b1)
            rebuilt_while_running++;

    // TABLE WRITE IN WAKE
    // Entry 5 is written again with its own value, so only the rebuild that the write starts is
    // seen. RUN must wait for the rebuilt decision table, which is never rebuilt under RUN.
    task automatic table_write_in_wake(input string name, input bit last_edge);
        logic [15:0] entry;
        longint      written;
        bit          locked;
        write_register(8'h00, 16'h0009);
        #(2us);
        write_register(8'h00, 16'h0008);
        if (last_edge)
            do
                @(negedge CKC);
            while (!(lane_logic.sequencer.STATE == 4'd9 && lane_logic.sequencer.clock_seen
                     && lane_logic.sequencer.wait_count >= 13));
        else begin
            wait (lane_logic.sequencer.STATE == 4'd9);
            @(negedge CKC);
        end
        entry = {{8{lane_logic.registers.TABLE[8 * 5 + 7]}}, lane_logic.registers.TABLE[8 * 5 +: 8]};
        ADDR    = 8'h45;
        WDATA   = entry;
        WRITE   = 1'b1;
        written = $time;
        @(negedge CKC);
        WRITE = 1'b0;
        fork : rebuild_wait
            @(posedge lane_logic.run);
            #(50us);
        join_any
        disable rebuild_wait;
        report({name, " holds RUN until the decision table is rebuilt"},
               lane_logic.run === 1'b1 && lane_logic.sign_table.READY === 1'b1 && $time - written > 256 * 2 * CKC_HALF,
               $sformatf("(RUN %0d ns after the write)", ($time - written) / 1000));
        wait_locked(10, locked);
        report({name, ": decision table never rebuilt while RUN is high"}, locked && rebuilt_while_running == 0,
               $sformatf("(%0d CKC cycles)", rebuilt_while_running));
    endtask

    // CALIBRATION AND TRAINING SEEN
    bit cal_seen;
    bit train_seen;

    always @(posedge CKC) begin
        if (CAL === 1'b1)
            cal_seen = 1'b1;
        if (lane_logic.sequencer.STATE == 4'd3)
            train_seen = 1'b1;
    end

    // WORD CHECK
    // Each word must continue PRBS7 from the word before it.
    int   words_seen;
    int   word_errors;
    bit   history_known;
    bit   word_history [7];

    always @(posedge CKL) begin
        if (WORD_VALID === 1'b1) begin
            for (int i = 0; i < 16; i++) begin
                if (history_known && WORD[i] !== (word_history[1] ^ word_history[0]))
                    word_errors++;
                for (int j = 0; j < 6; j++)
                    word_history[j] = word_history[j + 1];
                word_history[6] = WORD[i];
            end
            history_known = 1'b1;
            words_seen++;
        end
    end

    // CASES
    int seed = 3;

    initial begin
        logic [15:0] value;
        bit          locked;
        bit          ok;
        int          middle [4];
        time         en_rise;
        time         first_word;

        void'($urandom(seed));
        #(100000) RSTN = 1'b1;

        // power-up, calibration, training
        wait_locked(3000, locked);
        read_register(8'h01, value);
        report("locked after power-up", locked, $sformatf("(status %04h at %0t ps)", value, $time));

        ok = 1'b1;
        for (int k = 0; k < 12; k++) begin
            int trim;
            trim = $signed(lane_logic.registers.TRIM[7 * k +: 7]);
            if (trim < $rtoi(offsets[k]) - 2 || trim > $rtoi(offsets[k]) + 2)
                ok = 1'b0;
        end
        report("trims within 2 codes of the offsets", ok);
        report("only the slicer beyond the range is flagged", CAL_FLAG == 12'b0000_0001_0000, $sformatf("(%03h)", CAL_FLAG));

        read_register(8'h02, value);
        report("order bit found for the swapped group", value == 16'(1 << SWAPPED), $sformatf("(%h)", value));

        ok = 1'b1;
        for (int group = 0; group < 4; group++) begin
            int low;
            int high;
            low           = $signed(lane_logic.registers.THRESHOLD[7 * (3 * group) +: 7]);
            middle[group] = $signed(lane_logic.registers.THRESHOLD[7 * (3 * group + 1) +: 7]);
            high          = $signed(lane_logic.registers.THRESHOLD[7 * (3 * group + 2) +: 7]);
            $display("  group %0d thresholds %0d %0d %0d", group, low, middle[group], high);
            if (group != 1 && (middle[group] < -3 || middle[group] > 3))
                ok = 1'b0;
        end
        report("middle thresholds at the centre of the open eye", ok);
        report("MAP error of every candidate from its own bins", candidates == 12 * (2 * RANGE + 1) - 12 && count_mismatches == 0,
               $sformatf("(%0d candidates, %0d mismatches)", candidates, count_mismatches));

        // a middle slicer in an open eye: output 1 speaks for a 1, output 0 for a 0
        ok = 1'b1;
        for (int group = 0; group < 4; group++) begin
            int entry [4];
            for (int i = 0; i < 4; i++)
                entry[i] = $signed(lane_logic.registers.TABLE[8 * (4 * (3 * group + 1) + i) +: 8]);
            $display("  group %0d middle table %0d %0d %0d %0d", group, entry[0], entry[1], entry[2], entry[3]);
            if (group != 1 && (entry[0] > -60 || entry[1] < 60 || entry[2] > -60 || entry[3] < 60))
                ok = 1'b0;
        end
        report("middle slicer tables strongly signed", ok);

        // data
        words_seen = 0;
        word_errors = 0;
        history_known = 1'b0;
        #(20us);
        report("PRBS7 words without error", words_seen > 1000 && word_errors == 0,
               $sformatf("(%0d words, %0d errors)", words_seen, word_errors));
        report("checker counts no error", ERRORS == 0 && lane_logic.registers.BITS > 16000,
               $sformatf("(%0d errors, %0d bits)", ERRORS, lane_logic.registers.BITS));

        // idle and wake
        write_register(8'h00, 16'h0009);
        #(2us);
        report("idle: EN low, not locked", EN === 1'b0 && LOCKED === 1'b0);
        report("CKL domain in reset a CKC cycle before EN falls", en_falls == 1 && early_en_falls == 0);
        write_register(8'h00, 16'h0008);
        @(posedge EN);
        en_rise = $time;
        @(posedge WORD_VALID);
        first_word = $time;
        report("data resumes within 1 us of EN rising", first_word - en_rise < 1us,
               $sformatf("(%0d ns)", (first_word - en_rise) / 1000));
        wait_locked(10, locked);
        report("locked after wake without training", locked && lane_logic.sequencer.STATE == 4'd6);
        words_seen = 0;
        word_errors = 0;
        history_known = 1'b0;
        #(10us);
        report("PRBS7 words without error after wake", words_seen > 500 && word_errors == 0,
               $sformatf("(%0d words, %0d errors)", words_seen, word_errors));

        // writes while running are dropped
        write_register(8'h21, 16'h0011);
        report("threshold write while running dropped", $signed(lane_logic.registers.THRESHOLD[7 +: 7]) != 17);

        // a table write during WAKE, and one at the very edge that would end WAKE
        table_write_in_wake("a table write in WAKE", 1'b0);
        words_seen = 0;
        word_errors = 0;
        history_known = 1'b0;
        #(10us);
        report("locked after that wake, PRBS7 words without error", LOCKED === 1'b1 && words_seen > 500 && word_errors == 0,
               $sformatf("(%0d words, %0d errors)", words_seen, word_errors));
        table_write_in_wake("a table write at WAKE's last edge", 1'b1);

        // HALF and BSEL are not taken while EN is high
        write_register(8'h00, 16'h0034);
        read_register(8'h00, value);
        report("HALF and BSEL written while running are not taken",
               HALF === 1'b0 && BSEL === 1'b1 && value[3:0] == 4'b1000 && LOCKED === 1'b1 && lane_logic.sequencer.trained,
               control_detail(value));
        write_register(8'h00, 16'h0035);
        #(2us);
        read_register(8'h00, value);
        report("a sleep write from RUN does not take HALF or BSEL",
               EN === 1'b0 && HALF === 1'b0 && BSEL === 1'b1 && value[3:0] == 4'b1001 && lane_logic.sequencer.trained,
               control_detail(value));

        // each field alone keeps the other, and a change clears the trained state
        write_register(8'h00, 16'h0021);
        read_register(8'h00, value);
        report("BSEL written in idle is taken and clears the trained state",
               HALF === 1'b0 && BSEL === 1'b0 && value[3:0] == 4'b0001 && !lane_logic.sequencer.trained,
               control_detail(value));
        write_register(8'h00, 16'h001D);
        read_register(8'h00, value);
        report("HALF written alone keeps BSEL", HALF === 1'b1 && BSEL === 1'b0 && value[3:0] == 4'b0101,
               control_detail(value));
        write_register(8'h00, 16'h0011);
        write_register(8'h00, 16'h002D);
        read_register(8'h00, value);
        report("BSEL written alone keeps HALF", HALF === 1'b0 && BSEL === 1'b1 && value[3:0] == 4'b1001,
               control_detail(value));

        // The wake after the change must calibrate and train. The training
        // is cut short by a reset, because the logic bench trains to the end.
        cal_seen = 1'b0;
        train_seen = 1'b0;
        write_register(8'h00, 16'h0000);
        wait_state(4'd3, 3000, ok);
        report("the wake after a change calibrates and trains", ok && cal_seen && train_seen,
               $sformatf("(state %0d)", lane_logic.sequencer.STATE));

        // bring-up at half speed from reset: SLEEP in POWER_UP, then HALF in idle
        cal_seen = 1'b0;
        RSTN = 1'b0;
        #(100000) RSTN = 1'b1;
        write_register(8'h00, 16'h0015);
        wait_state(4'd8, 5, ok);
        report("SLEEP in POWER_UP reaches idle before calibration, HALF not taken there",
               ok && EN === 1'b0 && !cal_seen && HALF === 1'b0 && BSEL === 1'b1, $sformatf("(state %0d)", lane_logic.sequencer.STATE));
        write_register(8'h00, 16'h0015);
        report("HALF taken in idle after that", HALF === 1'b1 && BSEL === 1'b1);
        write_register(8'h00, 16'h0011);
        wait (lane_logic.sign_table.READY === 1'b1);
        report("CKL domain in reset a CKC cycle before every EN fall", en_falls == 5 && early_en_falls == 0,
               $sformatf("(%0d falls)", en_falls));

        // CKL absent on wake
        write_register(8'h00, 16'h0009);
        #(1us);
        clock_alive = 1'b0;
        write_register(8'h00, 16'h0008);
        #(5us);
        read_register(8'h01, value);
        report("no CKL on wake ends in status 7", value[7:4] == 4'd7 && value[3:0] == 4'd10 && LOCKED === 1'b0,
               $sformatf("(status %04h)", value));
        clock_alive = 1'b1;

        // every other wait ends in its own status code
        scrambled = 1'b1;
        expect_fault("no alignment on random data ends in status 5", 4'd5, 200);
        scrambled = 1'b0;

        noisy_group = 1'b1;
        expect_fault("a group without PRBS7 in either order ends in status 6", 4'd6, 200);
        noisy_group = 1'b0;

        fork
            begin
                wait (CAL === 1'b1);
                #(2us);
                clock_alive = 1'b0;
            end
            expect_fault("CKL lost in calibration ends in status 2", 4'd2, 200);
        join
        clock_alive = 1'b1;

        fork
            begin
                wait (lane_logic.sequencer.STATE == 4'd3);
                #(2us);
                clock_alive = 1'b0;
            end
            expect_fault("CKL lost in training ends in status 3", 4'd3, 200);
        join
        clock_alive = 1'b1;

        offsets[9]  = 60.0;
        offsets[10] = -60.0;
        offsets[11] = 55.0;
        expect_fault("a group with every slicer flagged ends in status 4", 4'd4, 200);

        clock_alive = 1'b0;
        expect_fault("no CKL after power-up ends in status 1", 4'd1, 200);
        clock_alive = 1'b1;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "tb_hs_sequence failed");
        $finish;
    end

    initial begin
        #(20ms);
        $fatal(1, "tb_hs_sequence timed out");
    end

endmodule
