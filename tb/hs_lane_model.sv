// Receive lane as the logic sees it, with slicer decisions taken from the model's samples.
`timescale 1ps / 1ps

module hs_lane_model #(
    parameter int MAX_PERIOD = 254            // UIs of the longest repeating pattern
) (
    input  logic [83:0] D,
    input  logic        EN,
    input  logic        CAL,
    input  logic        HALF,   // the lane file holds the half-speed samples
    input  logic        BSEL,   // B dividers always release after A
    output logic [23:0] Q,
    output logic        CKL
);

    localparam longint UI          = 800;
    localparam longint CKA_PERIOD  = 1600;
    localparam longint CKL_PERIOD  = 3200;
    localparam longint CHANGE_LEAD = 400;     // even outputs of groups 0 and 2 change this far ahead of CKL rising
    localparam longint CLOCK_WAKE  = 4800;    // EN rising to the first divider edge: three CKA periods, the latest of the two to three that the gated receivers take ("Clock path: where the B release samples", Release after wake)

    // CASE SETTINGS
    // The bench loads these before EN first rises and may change the
    // switches between cases.
    int     period    = 127;                  // UIs of the pattern, 254 at half speed
    real    value     [4][MAX_PERIOD];        // V, noiseless sample of each group at each UI of the pattern
    real    slope     [4][MAX_PERIOD];        // V/ps
    logic   pattern   [MAX_PERIOD];
    real    offset    [12];                   // V, slicer threshold at code 0
    real    step      [12];                   // V/code
    real    sigma_front    = 0.0;             // V rms, common to the slicers of one instant
    real    sigma_slicer   = 0.0;             // V rms, each slicer's own
    real    correlation    = 0.0;             // front-end noise between phases A and B
    real    sigma_jitter   = 0.0;             // ps rms, common to both phases
    real    cal_residual   = 0.0;             // V, line pattern leaking through in CAL
    real    bias_tau       = 100000.0;        // ps, DAC current after wake
    real    code_tau       = 10000.0;         // ps, DAC output after a code change
    logic [3:0] swapped    = '0;              // group divider woke one half-rate edge late
    logic   clock_dead     = 1'b0;            // CKL never starts
    logic   line_dead      = 1'b0;            // no pattern on the line
    logic [3:0] group_dead = '0;              // no pattern at these groups' instants
    int     seed           = 1;
    logic   loaded         = 1'b0;

    // STATE
    logic   clock_running = 1'b0;
    longint wake_time     = 0;
    longint cycles        = 0;                // CKL rising edges since time zero
    longint dac_time      = 0;
    real    dac [12];                         // V, each DAC's input-referred output
    real    threshold [12];                   // V, each slicer's threshold now
    logic   decision [4][12];                 // [UI of the cycle][slicer]
    logic   calibrated    = 1'b0;             // CAL has been high

    always @(posedge CAL)
        calibrated = 1'b1;

    assign CKL = clock_running & EN;

    initial Q = '0;

    // LANE FILE
    task automatic load(input string name);
        int    file;
        int    found;
        int    count;
        int    bit_value;
        real   read [8];
        string key;

        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "cannot open lane file '%s'", name);
        found = $fscanf(file, "%s %d\n", key, count);
        if (found != 2 || key != "hs_lane" || (count != 127 && count != 254) || count > MAX_PERIOD)
            $fatal(1, "%s: expected 'hs_lane 127' or 'hs_lane 254' first", name);
        period = count;
        for (int n = 0; n < period; n++) begin
            found = $fscanf(file, "%d %f %f %f %f %f %f %f %f\n", bit_value,
                            read[0], read[1], read[2], read[3], read[4], read[5], read[6], read[7]);
            if (found != 9 || (bit_value != 0 && bit_value != 1))
                $fatal(1, "%s: UI %0d is not a bit and eight numbers", name, n);
            pattern[n] = bit_value[0];
            for (int g = 0; g < 4; g++) begin
                value[g][n] = read[2 * g];
                slope[g][n] = read[2 * g + 1];
            end
        end
        found = $fscanf(file, "%s %d\n", key, count);
        if (found != 2 || key != "slicers" || count != 12)
            $fatal(1, "%s: expected 'slicers 12' after the pattern", name);
        for (int k = 0; k < 12; k++) begin
            found = $fscanf(file, "%f %f\n", read[0], read[1]);
            if (found != 2 || read[1] <= 0.0)
                $fatal(1, "%s: slicer %0d needs an offset and a positive step", name, k);
            offset[k] = read[0];
            step[k]   = read[1];
        end
        found = $fscanf(file, "%s %f %f %f %f\n", key, read[0], read[1], read[2], read[3]);
        if (found != 5 || key != "noise" || read[0] < 0.0 || read[1] < 0.0 || read[2] < -1.0 || read[2] > 1.0
            || read[3] < 0.0)
            $fatal(1, "%s: expected 'noise' with two rms values, a correlation and the jitter", name);
        sigma_front  = read[0];
        sigma_slicer = read[1];
        correlation  = read[2];
        sigma_jitter = read[3];
        found = $fscanf(file, "%s\n", key);
        if (found != 1 || key != "end")
            $fatal(1, "%s: expected 'end' after the noise", name);
        $fclose(file);
        loaded = 1'b1;
    endtask

    // NOISE
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Front-end noise of both phases, common jitter and the six slicers' own
    // noise of one UI (phase A levels 0 to 2, then phase B).
    real front_a;
    real front_b;
    real jitter;
    real own [6];

    task automatic draw();
        real common;
        common  = normal();
        front_a = sigma_front * common;
        front_b = sigma_front * (correlation * common + $sqrt(1.0 - correlation * correlation) * normal());
        jitter  = sigma_jitter * normal();
        for (int i = 0; i < 6; i++)
            own[i] = sigma_slicer * normal();
    endtask

    // SLICERS
    // Each DAC output follows its code with code_tau, scaled by the bias
    // current that starts with bias_tau after wake.
    task automatic update_thresholds();
        logic signed [6:0] code;
        real bias;
        real follow;
        bias     = 1.0 - $exp(($itor(wake_time) - $realtime) / bias_tau);
        follow   = 1.0 - $exp(($itor(dac_time) - $realtime) / code_tau);
        dac_time = $time;
        for (int k = 0; k < 12; k++) begin
            code     = D[7 * k +: 7];
            dac[k]   = dac[k] + (step[k] * $itor(code) * bias - dac[k]) * follow;
            threshold[k] = offset[k] + dac[k];
        end
    endtask

    // Decisions of the four UIs of one cycle, UI index first at the given pattern position.
    task automatic decide(input longint first);
        real sample;
        int  position;
        int  group;
        int  k;

        // HALF is judged only once calibration has run, because the logic may set it
        // while the bias starts.
        if (calibrated && !CAL && HALF !== (period == 254))
            $fatal(1, "HALF is %b with a lane file of %0d UIs", HALF, period);
        update_thresholds();
        for (int ui = 0; ui < 4; ui++) begin
            position = int'((first + ui) % period);
            draw();
            for (int phase = 0; phase < 2; phase++) begin
                group = 2 * phase + ui % 2;
                for (int level = 0; level < 3; level++) begin
                    k = 3 * group + level;
                    if (CAL)
                        sample = cal_residual * (pattern[position] ? 1.0 : -1.0);
                    else if (line_dead || group_dead[group])
                        sample = 0.0;
                    else
                        sample = value[group][position] + slope[group][position] * jitter;
                    sample += (phase == 0 ? front_a : front_b) + own[3 * phase + level];
                    decision[ui][k] = sample > threshold[k];
                end
            end
        end
    endtask

    // OUTPUT EDGES
    // A group's QE and QO swap places, timing included, when its divider
    // woke one half-rate edge late.
    task automatic drive(input int ui);
        int group;
        int slot;
        for (int k = 0; k < 12; k++) begin
            group = k / 3;
            if (group % 2 == ui % 2) begin
                slot = (ui / 2) ^ swapped[group];
                Q[2 * k + slot] = decision[ui][k];
            end
        end
    endtask

    // CLOCK AND DATA
    // CKL rises on multiples of two UIs, so every wake keeps the even UIs on
    // the even groups. Each output changes half a CKL period away from the
    // edge that captures it: QE of groups 0 and 2 ahead of CKL rising, QE of
    // groups 1 and 3 after it, and the odd outputs likewise around CKL
    // falling. CKL follows EN at once, so EN falling inside a high phase
    // leaves a runt pulse.
    always begin
        longint rise;
        wait (EN === 1'b1 && loaded && !clock_dead);
        wake_time = $time;
        dac_time  = $time;
        foreach (dac[k])
            dac[k] = 0.0;
        rise = (($time + CLOCK_WAKE + CHANGE_LEAD + CKA_PERIOD - 1) / CKA_PERIOD) * CKA_PERIOD;
        #(rise - CHANGE_LEAD - $time);
        while (EN === 1'b1 && !clock_dead) begin
            decide(rise / UI);
            drive(0);
            #(CHANGE_LEAD);
            if (EN !== 1'b1) break;
            clock_running = 1'b1;
            cycles++;
            #(CHANGE_LEAD);
            if (EN !== 1'b1) break;
            drive(1);
            #(CKA_PERIOD / 2);
            if (EN !== 1'b1) break;
            drive(2);
            #(CHANGE_LEAD);
            if (EN !== 1'b1) break;
            clock_running = 1'b0;
            #(CHANGE_LEAD);
            if (EN !== 1'b1) break;
            drive(3);
            #(CKL_PERIOD / 2 - 2 * CHANGE_LEAD);
            rise += CKL_PERIOD;
        end
        clock_running = 1'b0;
        wait (EN !== 1'b1 || clock_dead);
    end

endmodule
