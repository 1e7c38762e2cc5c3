// Logic top trained in closed loop on the lane model, with each case checking itself.
`timescale 1ps / 1ps

module tb_hs_logic;

    // BENCH SETTINGS
    // Waits and windows shorter than the product's keep a training run near
    // a CPU minute; the DAC settling after wake keeps its product count.
    localparam int BIAS_CYCLES   = 8;
    localparam int CLOCK_TIMEOUT = 64;
    localparam int WAKE_CYCLES   = 13;
    localparam int SETTLE_CYCLES = 3;
    localparam int COUNT_TIMEOUT = 256;
    localparam int ALIGN_CYCLES  = 128;
    localparam int PLACE_CYCLES  = 64;
    localparam int TABLE_CYCLES  = 254;   // two PRBS7 periods
    localparam int RANGE_CODES   = 45;

    localparam longint CKC_HALF       = 20000;
    localparam longint CKC_START      = 7300;   // puts CKC edges off the CKL grid
    localparam int     LOCK_TIMEOUT   = 200000; // CKC cycles, bench watchdog of a training
    localparam int     STATUS_TIMEOUT = 4000;   // CKC cycles, bench watchdog of a time-out case

    // STATES AND STATUS CODES
    localparam int RUN_STATE = 6;
    localparam int IDLE      = 8;
    localparam int FAULT     = 10;

    localparam int NO_CLOCK      = 1;
    localparam int CAL_TIMEOUT   = 2;
    localparam int COUNT_STALLED = 3;
    localparam int NO_SLICER     = 4;
    localparam int NO_ALIGNMENT  = 5;
    localparam int NO_ORDER      = 6;
    localparam int NO_WAKE_CLOCK = 7;
    localparam int NOT_RUNNING   = 8;

    // DEVICE AND LANE
    logic        CKC = 1'b0;
    logic        RSTN;
    logic [23:0] Q;
    logic        CKL;
    logic [83:0] D;
    logic        EN;
    logic        CAL;
    logic        HALF;
    logic        BSEL;
    logic [15:0] WORD;
    logic        WORD_VALID;
    logic [7:0]  ADDR;
    logic [15:0] WDATA;
    logic        WRITE;
    logic [15:0] RDATA;
    logic        LOCKED;
    logic [11:0] CAL_FLAG;
    logic [15:0] ERRORS;

    logic [23:0] lane_q;
    logic        lane_ckl;
    logic        unknown_inputs = 1'b0;

    assign Q   = unknown_inputs ? 'x : lane_q;
    assign CKL = unknown_inputs ? 1'bx : lane_ckl;

    hs_logic #(
        .BIAS_CYCLES   (BIAS_CYCLES),
        .CLOCK_TIMEOUT (CLOCK_TIMEOUT),
        .WAKE_CYCLES   (WAKE_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .COUNT_TIMEOUT (COUNT_TIMEOUT),
        .ALIGN_CYCLES  (ALIGN_CYCLES),
        .PLACE_CYCLES  (PLACE_CYCLES),
        .TABLE_CYCLES  (TABLE_CYCLES),
        .RANGE_CODES   (RANGE_CODES)
    ) dut (.*);

    hs_lane_model lane (
        .D    (D),
        .EN   (EN),
        .CAL  (CAL),
        .HALF (HALF),
        .BSEL (BSEL),
        .Q    (lane_q),
        .CKL  (lane_ckl)
    );

    // CONFIGURATION CLOCK
    // In the runt case each CKC rising edge is put 100 ps after a CKL rising
    // edge, so that EN, which changes on CKC, falls inside a CKL high phase.
    logic snap_ckc = 1'b0;

    initial begin
        #(CKC_START);
        forever begin
            #(CKC_HALF) CKC = 1'b0;
            if (snap_ckc && lane_ckl !== 1'bx && EN === 1'b1) begin
                logic previous;
                #(CKC_HALF - 3400);
                previous = lane_ckl;
                for (int i = 0; i < 80; i++) begin
                    #(50);
                    if (lane_ckl === 1'b1 && previous === 1'b0)
                        break;
                    previous = lane_ckl;
                end
                #(100) CKC = 1'b1;
            end else begin
                #(CKC_HALF) CKC = 1'b1;
            end
        end
    end

    // CHECKS
    int    failures = 0;
    string case_name = "none";

    task automatic check(input bit good, input string name, input string detail = "");
        if (!good) begin
            failures++;
            $display("fail: %s.%s %s", case_name, name, detail);
        end
    endtask

    task automatic figure(input string name, input real value);
        $display("%s.%s = %0g", case_name, name, value);
    endtask

    // REGISTER PORT
    // RDATA is registered on CKC, so it is read at the falling edge after
    // the rising edge that takes ADDR.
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
        ADDR  = address;
        WRITE = 1'b0;
        @(negedge CKC);
        data = RDATA;
    endtask

    function automatic int signed7(input logic [15:0] value);
        return $signed(value[6:0]);
    endfunction

    // WORD MONITOR
    // Every received bit is checked against b[n] = b[n-6] ^ b[n-7] of the
    // bits before it, independently of the logic's own checker.
    logic   history [7];
    int     monitor_seen   = 0;
    int     monitor_bits   = 0;
    int     monitor_errors = 0;
    int     monitor_ones   = 0;
    longint first_word_time = -1;

    task automatic monitor_clear();
        monitor_seen    = 0;
        monitor_bits    = 0;
        monitor_errors  = 0;
        monitor_ones    = 0;
        first_word_time = -1;
    endtask

    always @(posedge CKL) begin
        if (WORD_VALID === 1'b1) begin
            if (first_word_time < 0)
                first_word_time = $time;
            for (int i = 0; i < 16; i++) begin
                if (monitor_seen >= 7) begin
                    monitor_bits++;
                    if (WORD[i] !== (history[1] ^ history[0]))
                        monitor_errors++;
                end
                monitor_ones += WORD[i] === 1'b1;
                for (int j = 0; j < 6; j++)
                    history[j] = history[j + 1];
                history[6] = WORD[i];
                monitor_seen++;
            end
        end
    end

    // CKL EDGES AND CALIBRATIONS
    int ckl_edges = 0;
    int cal_rises = 0;

    always @(posedge lane_ckl)
        ckl_edges++;

    always @(posedge CAL)
        cal_rises++;

    // TRACE OF CODES
    int     trace_file = 0;
    int     trace_step = 0;

    always @(D) begin
        if (trace_file != 0 && (CAL === 1'b1 || LOCKED !== 1'b1)) begin
            $fwrite(trace_file, "%0d %0.3f", trace_step, $time / 1000.0);
            for (int k = 0; k < 12; k++)
                $fwrite(trace_file, " %0d", $signed(D[7 * k +: 7]));
            $fwrite(trace_file, "\n");
            trace_step++;
        end
    end

    // SEQUENCE HELPERS
    task automatic status(output int state, output int code, output bit locked);
        logic [15:0] value;
        read_register(8'h01, value);
        state  = value[3:0];
        code   = value[7:4];
        locked = value[8];
    endtask

    // HALF is taken only in idle, so at half speed the host sleeps at once,
    // sets HALF alone and wakes into calibration.
    bit half_speed = 1'b0;

    task automatic reset_device();
        unknown_inputs = 1'b0;
        ADDR  = '0;
        WDATA = '0;
        WRITE = 1'b0;
        RSTN  = 1'b0;
        repeat (4) @(posedge CKC);
        #(1000) RSTN = 1'b1;
        if (half_speed)
            bring_up_half();
    endtask

    // Waits for LOCKED or a fault; returns the CKC cycles it took, -1 on the watchdog.
    task automatic wait_locked(input int limit, output int cycles);
        int state;
        int code;
        bit locked;
        cycles = -1;
        for (int i = 0; i < limit; i += 16) begin
            repeat (16) @(posedge CKC);
            if (LOCKED === 1'b1) begin
                cycles = i + 16;
                return;
            end
            if (i % 256 == 0) begin
                status(state, code, locked);
                if (state == FAULT) begin
                    $display("note: %s ended in a fault with status code %0d", case_name, code);
                    return;
                end
            end
        end
    endtask

    task automatic wait_state(input int wanted, input int limit, output bit reached);
        int state;
        int code;
        bit locked;
        reached = 1'b0;
        for (int i = 0; i < limit; i++) begin
            status(state, code, locked);
            if (state == wanted) begin
                reached = 1'b1;
                return;
            end
        end
    endtask

    // Counts words for a number of CKL cycles and checks them and the logic's checker.
    task automatic check_data(input string name, input int words);
        logic [15:0] errors;
        logic [15:0] bits;
        logic [15:0] errors_after;
        logic [15:0] bits_after;
        read_register(8'h04, errors);
        read_register(8'h05, bits);
        monitor_clear();
        repeat ((half_speed ? 8 : 4) * words) @(posedge CKL);
        repeat (4) @(posedge CKC);
        read_register(8'h04, errors_after);
        read_register(8'h05, bits_after);
        check(monitor_bits >= 16 * words - 64, {name, "_bits"}, $sformatf("%0d bits seen", monitor_bits));
        check(monitor_errors == 0, {name, "_errors"}, $sformatf("%0d of %0d bits break PRBS7", monitor_errors, monitor_bits));
        check(monitor_ones > monitor_bits / 3 && monitor_ones < 2 * monitor_bits / 3, {name, "_balance"},
              $sformatf("%0d ones in %0d bits", monitor_ones, monitor_bits));
        check(errors_after == 0 && ERRORS == 0, {name, "_checker_errors"}, $sformatf("ERRORS %0d", errors_after));
        // BITS saturates, and then it can only be seen to hold there
        check(bits == 16'hFFFF ? bits_after == 16'hFFFF : bits_after >= bits + 16 * (words - 8), {name, "_checker_bits"},
              $sformatf("BITS %0d then %0d", bits, bits_after));
        figure({name, "_bits"}, monitor_bits);
        figure({name, "_errors"}, monitor_errors + errors_after);
    endtask

    // Prints trims, offsets, codes, tables, order and flags for the bench to judge.
    task automatic report_training();
        logic [15:0] value;
        for (int k = 0; k < 12; k++) begin
            read_register(8'h10 + k, value);
            figure($sformatf("trim_%0d", k), signed7(value));
            read_register(8'h20 + k, value);
            figure($sformatf("threshold_%0d", k), signed7(value));
            read_register(8'h30 + k, value);
            figure($sformatf("code_%0d", k), signed7(value));
            check(signed7(value) == $signed(D[7 * k +: 7]), $sformatf("code_%0d_port", k));
        end
        for (int entry = 0; entry < 48; entry++) begin
            read_register(8'h40 + entry, value);
            figure($sformatf("table_%0d", entry), $signed(value));
        end
        read_register(8'h02, value);
        figure("order", value[3:0]);
        read_register(8'h03, value);
        figure("flags", value[11:0]);
        check(value[11:0] === CAL_FLAG, "flag_port");
    endtask

    task automatic snapshot(output logic [83:0] codes, output logic [383:0] tables, output logic [15:0] order);
        logic [15:0] value;
        codes = D;
        for (int entry = 0; entry < 48; entry++) begin
            read_register(8'h40 + entry, value);
            tables[8 * entry +: 8] = value[7:0];
        end
        read_register(8'h02, order);
    endtask

    // SLEEP alone; HALF and BSEL keep their values without their enable bits.
    task automatic sleep();
        write_register(8'h00, 16'h0001);
    endtask

    task automatic wake();
        write_register(8'h00, 16'h0000);
    endtask

    task automatic bring_up_half();
        bit          reached;
        logic [15:0] value;
        write_register(8'h00, 16'h0001);
        wait_state(IDLE, STATUS_TIMEOUT, reached);
        write_register(8'h00, 16'h0015);
        read_register(8'h00, value);
        check(reached && EN === 1'b0 && CAL === 1'b0 && HALF === 1'b1 && BSEL === 1'b1 && value[3:0] == 4'b1101,
              "half_bring_up", $sformatf("idle %b, CONTROL %04h", reached, value));
        wake();
    endtask

    // CASE: RESET WITH EVERY INPUT UNKNOWN
    task automatic case_reset();
        int unknown;
        logic [5:0] single;
        case_name = "reset";
        unknown_inputs = 1'b1;
        ADDR  = 'x;
        WDATA = 'x;
        WRITE = 1'bx;
        RSTN  = 1'bx;
        repeat (3) @(posedge CKC);
        RSTN = 1'b0;
        repeat (4) @(posedge CKC);
        #(1000) RSTN = 1'b1;
        repeat (8) @(posedge CKC);
        unknown = 0;
        single  = {EN, CAL, HALF, BSEL, WORD_VALID, LOCKED};
        foreach (D[i])        unknown += (D[i] !== 1'b0 && D[i] !== 1'b1);
        foreach (WORD[i])     unknown += (WORD[i] !== 1'b0 && WORD[i] !== 1'b1);
        foreach (CAL_FLAG[i]) unknown += (CAL_FLAG[i] !== 1'b0 && CAL_FLAG[i] !== 1'b1);
        foreach (ERRORS[i])   unknown += (ERRORS[i] !== 1'b0 && ERRORS[i] !== 1'b1);
        foreach (single[i])   unknown += (single[i] !== 1'b0 && single[i] !== 1'b1);

        // a read of an unknown address is unknown, so RDATA is taken at STATUS
        ADDR = 8'h01;
        repeat (2) @(posedge CKC);
        foreach (RDATA[i]) unknown += (RDATA[i] !== 1'b0 && RDATA[i] !== 1'b1);
        check(unknown == 0, "outputs_known", $sformatf("%0d output bits unknown", unknown));
        $display("reset_unknowns = %0d", unknown);
        unknown_inputs = 1'b0;
    endtask

    // CASE: CALIBRATE, TRAIN AND RUN
    task automatic case_train(input string name, input logic [3:0] expected_order, input int words);
        int cycles;
        logic [15:0] value;
        case_name = name;
        reset_device();
        wait_locked(LOCK_TIMEOUT, cycles);
        check(cycles > 0, "locked", "no lock");
        figure("lock_us", $time / 1.0e6);
        if (cycles <= 0)
            return;
        read_register(8'h02, value);
        if (half_speed)
            check(value[3:0] == (expected_order & 4'b0101), "order", $sformatf("ORDER %h, lane swapped %h", value[3:0], expected_order));
        else
            check(value[3:0] == expected_order, "order", $sformatf("ORDER %h, lane swapped %h", value[3:0], expected_order));
        report_training();
        check_data("data", words);
    endtask

    // CASE: CALIBRATION ALONE
    task automatic case_calibration(input string name);
        logic [15:0] value;
        case_name = name;
        reset_device();
        wait (CAL === 1'b1);
        wait (CAL === 1'b0);
        repeat (2) @(posedge CKC);
        for (int k = 0; k < 12; k++) begin
            read_register(8'h10 + k, value);
            figure($sformatf("trim_%0d", k), signed7(value));
        end
        read_register(8'h03, value);
        figure("flags", value[11:0]);
    endtask

    // CASE: IDLE AND WAKE WITH HELD CODES
    task automatic case_idle_wake(input int words);
        logic [83:0]  codes_before;
        logic [383:0] tables_before;
        logic [15:0]  order_before;
        logic [83:0]  codes_after;
        logic [383:0] tables_after;
        logic [15:0]  order_after;
        longint       en_rise;
        int           cycles;
        bit           cal_seen;
        int           edges_before;
        case_name = "idle_wake";
        snapshot(codes_before, tables_before, order_before);
        sleep();
        wait (EN === 1'b0);
        edges_before = ckl_edges;
        repeat (50) @(posedge CKC);
        check(ckl_edges == edges_before, "clock_stopped", $sformatf("%0d CKL edges in 2 us of idle", ckl_edges - edges_before));
        check(EN === 1'b0 && LOCKED === 1'b0, "idle");
        monitor_clear();
        cal_seen = 1'b0;
        fork
            begin
                wake();
                wait (EN === 1'b1);
                en_rise = $time;
            end
        join
        fork : watch
            begin
                wait (CAL === 1'b1);
                cal_seen = 1'b1;
            end
            begin
                wait_locked(STATUS_TIMEOUT, cycles);
            end
        join_any
        disable watch;
        check(cycles > 0, "relocked", "no lock after wake");
        check(!cal_seen, "no_calibration", "CAL rose on wake");
        wait (first_word_time >= 0);
        $display("resume_logic_ns = %0.1f", (first_word_time - en_rise) / 1000.0);
        snapshot(codes_after, tables_after, order_after);
        check(codes_after == codes_before, "codes_held");
        check(tables_after == tables_before, "tables_held");
        check(order_after == order_before, "order_held");
        check_data("data", words);
    endtask

    // CASE: HALF CLEARED IN IDLE AFTER A HALF-SPEED TRAINING
    // The lane model takes the full-speed lane while EN is low, and the wake
    // must calibrate and train again before the lane runs.
    task automatic case_half_change(input string full_lane, input logic [3:0] expected_order, input int words);
        logic [15:0] value;
        int          cycles;
        int          cal_before;
        case_name = "half_change";
        sleep();
        wait (EN === 1'b0);
        repeat (4) @(posedge CKC);
        write_register(8'h00, 16'h0011);
        read_register(8'h00, value);
        check(HALF === 1'b0 && BSEL === 1'b1 && value[3:0] == 4'b1001, "half_cleared", $sformatf("CONTROL %04h", value));
        lane.load(full_lane);
        half_speed = 1'b0;
        cal_before = cal_rises;
        wake();
        wait_locked(LOCK_TIMEOUT, cycles);
        check(cal_rises > cal_before, "calibrated", "no calibration after HALF changed");
        check(cycles > 0, "locked", "no lock after HALF changed");
        figure("lock_us", $time / 1.0e6);
        if (cycles <= 0)
            return;
        read_register(8'h02, value);
        check(value[3:0] == expected_order, "order", $sformatf("ORDER %h, lane swapped %h", value[3:0], expected_order));
        report_training();
        check_data("data", words);
    endtask

    // CASE: EN FALLS INSIDE A CKL HIGH PHASE
    task automatic case_runt(input int words);
        int  cycles;
        bit  runt;
        int  slot_errors;
        longint last_valid;
        longint gap;
        case_name = "runt";
        snap_ckc = 1'b1;
        repeat (3) @(posedge CKC);
        sleep();
        wait (EN === 1'b0);
        runt = lane.clock_running === 1'b1;
        check(runt, "runt_made", "CKL was low when EN fell");
        snap_ckc = 1'b0;
        repeat (20) @(posedge CKC);
        wake();
        wait_locked(STATUS_TIMEOUT, cycles);
        check(cycles > 0, "relocked", "no lock after wake");

        // gearbox slot: one word every four CKL cycles from the first
        slot_errors = 0;
        last_valid  = -1;
        repeat (64 * (half_speed ? 8 : 4)) begin
            @(posedge CKL);
            if (WORD_VALID === 1'b1) begin
                if (last_valid >= 0) begin
                    gap = ($time - last_valid + 1600) / 3200;
                    slot_errors += gap != (half_speed ? 8 : 4);
                end
                last_valid = $time;
            end
        end
        check(slot_errors == 0 && last_valid >= 0, "gearbox_slot", $sformatf("%0d word gaps of the wrong length", slot_errors));
        check_data("data", words);
    endtask

    // CASE: WAITS THAT TIME OUT
    task automatic expect_fault(input string name, input int code);
        bit reached;
        int state;
        int found;
        bit locked;
        wait_state(FAULT, STATUS_TIMEOUT, reached);
        status(state, found, locked);
        check(reached && found == code, {name, "_status"}, $sformatf("state %0d, status code %0d, expected %0d", state, found, code));
        repeat (64) @(posedge CKC);
        status(state, found, locked);
        check(state == FAULT && found == code && !locked && CAL === 1'b0, {name, "_stays"},
              $sformatf("state %0d, status code %0d", state, found));
        figure({name, "_code"}, found);
    endtask

    task automatic case_timeouts();
        case_name = "timeout";

        // no CKL after power-up
        lane.clock_dead = 1'b1;
        reset_device();
        expect_fault("no_clock", NO_CLOCK);
        lane.clock_dead = 1'b0;

        // CKL stops inside calibration
        reset_device();
        wait (CAL === 1'b1);
        repeat (20) @(posedge CKC);
        lane.clock_dead = 1'b1;
        expect_fault("calibration_stall", CAL_TIMEOUT);
        lane.clock_dead = 1'b0;

        // CKL stops inside training
        reset_device();
        wait (CAL === 1'b1);
        wait (CAL === 1'b0);
        repeat (20) @(posedge CKC);
        lane.clock_dead = 1'b1;
        expect_fault("training_stall", COUNT_STALLED);
        lane.clock_dead = 1'b0;

        // no pattern on the line
        lane.line_dead = 1'b1;
        reset_device();
        expect_fault("no_data", NO_ALIGNMENT);
        lane.line_dead = 1'b0;

        // one group without the pattern
        lane.group_dead = 4'b1000;
        reset_device();
        expect_fault("group_dead", NO_ORDER);
        lane.group_dead = 4'b0000;

        // all three slicers of a group out of range
        for (int level = 0; level < 3; level++)
            lane.offset[6 + level] += 0.2;
        reset_device();
        expect_fault("no_slicer", NO_SLICER);
        for (int level = 0; level < 3; level++)
            lane.offset[6 + level] -= 0.2;
    endtask

    // Both wake waits, after training: CKL stops once it has answered, then never answers.
    task automatic case_wake_timeouts(input int words);
        int cycles;
        case_name = "timeout";
        sleep();
        wait (EN === 1'b0);
        repeat (20) @(posedge CKC);
        wake();
        wait (dut.sequencer.STATE == 4'd5);
        lane.clock_dead = 1'b1;
        expect_fault("detector_start", NOT_RUNNING);

        // a fault is left by idle and wake, without training again
        lane.clock_dead = 1'b0;
        sleep();
        wait (EN === 1'b0);
        repeat (20) @(posedge CKC);
        wake();
        wait_locked(STATUS_TIMEOUT, cycles);
        check(cycles > 0, "fault_recovered", "no lock after a fault and a wake");
        if (cycles > 0)
            check_data("recovered_data", words);

        sleep();
        wait (EN === 1'b0);
        lane.clock_dead = 1'b1;
        repeat (20) @(posedge CKC);
        wake();
        expect_fault("no_wake_clock", NO_WAKE_CLOCK);
        lane.clock_dead = 1'b0;
    endtask

    // RUN
    initial begin
        string lane_name;
        string full_lane;
        string trace_name;
        string run;
        string name;
        int    order_value;
        int    words;

        if (!$value$plusargs("lane=%s", lane_name))
            $fatal(1, "missing +lane=FILE");
        if (!$value$plusargs("run=%s", run))
            $fatal(1, "missing +run=NAME");
        if (!$value$plusargs("order=%h", order_value))
            order_value = 0;
        if (!$value$plusargs("words=%d", words))
            words = 1024;
        if ($value$plusargs("trace=%s", trace_name)) begin
            trace_file = $fopen(trace_name, "w");
            if (trace_file == 0)
                $fatal(1, "cannot write trace file '%s'", trace_name);
        end
        if (!$value$plusargs("seed=%d", lane.seed))
            lane.seed = 1;
        void'($value$plusargs("cal_residual=%f", lane.cal_residual));
        half_speed = $test$plusargs("half");
        lane.load(lane_name);
        lane.swapped = order_value[3:0];

        $display("place_cycles = %0d", PLACE_CYCLES);
        $display("table_cycles = %0d", TABLE_CYCLES);
        $display("range_codes = %0d", RANGE_CODES);
        $display("table_scale = %0d", dut.trainer.TABLE_SCALE);

        if (!$value$plusargs("name=%s", name))
            name = run;

        if (run == "reset") begin
            case_reset();
        end else if (run == "typical") begin
            case_train(name, order_value[3:0], words);
            if (trace_file != 0) begin
                $fclose(trace_file);
                trace_file = 0;
            end
            case_idle_wake(words);
            case_runt(words);
            case_wake_timeouts(words / 4);
        end else if (run == "train") begin
            case_train(name, order_value[3:0], words);
        end else if (run == "half") begin
            if (!half_speed || !$value$plusargs("full_lane=%s", full_lane))
                $fatal(1, "run half needs +half and +full_lane=FILE");
            case_train("half", order_value[3:0], words);
            case_half_change(full_lane, order_value[3:0], words);
        end else if (run == "calibration") begin
            case_calibration(name);
        end else if (run == "timeouts") begin
            case_timeouts();
        end else begin
            $fatal(1, "unknown run '%s'", run);
        end

        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        longint limit;
        if (!$value$plusargs("limit_us=%d", limit))
            limit = 20000;
        #(limit * 1000000);
        $display("fail: watchdog at %0d us", limit);
        $fatal(1, "watchdog");
    end

endmodule
