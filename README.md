# hogslice

hogslice is the receive lane of a 1.25 GBd NRZ copper-cable extender in IHP SG13G2 1.2 V CMOS. It takes
data from the pads, through a 100 ohm termination, one CTLE stage and a resistive fan-out, to twelve
half-rate StrongARM slicers. Each UI is seen by six of them, at two sampling phases and three thresholds
each, and their bits go straight to a decision-feedback per-bit MAP detector in the logic, which
delivers a 16-bit word at 78.125 MHz. Each slicer's threshold is set by its own 7-bit signed current
DAC on an auxiliary input pair, which also trims the slicer's offset.

```
            bench: 100 ohm source, 800 mVppd, 80 ps edges, DC blocks
                |
        25 m 28 AWG twinax + 2 paddle cards (RLGC ladder + delay line)
                |
 RXP/RXN --[hs_term]--[hs_ctle]--[hs_fanout]--+--> 12 x [hs_slicer]-->[hs_srlatch]-->[hs_demux] --Q[23:0]--> logic
            pads, ESD, 100 ohm, VCM, CAL       |        StrongARM,      NAND SR         two flops             capture, order,
            series switches                    |        aux pair,       latch           1:2                   MAP detector,
                                               |        7-bit DAC                                             1:16, PRBS7
 CKA/CKB 625 MHz --[hs_clkbuf x4]--[hs_clkctl]--[hs_div2 x4]--> CKL 312.5 MHz
 IREF -------------[hs_bias]
```

## Results

All figures come from transistor-level ngspice runs unless they say *model* or *logic*. The slicer is
drawn: every bench that holds a slicer (lane, model, slicer, mismatch, dac, power, wake, clocks,
demux) simulates its extracted layout, capacitance only, with its parallel fingers merged; bench dac
splits them again, one transistor a finger, as the layout has them (the slicer note, DAC steps of
merged fingers). The other blocks are schematics with junction areas, and the wires between blocks
carry estimated loads. The figures are those of the whole `.ci/run` on a clean clone of commit
7caafda (vm, 8 cores, AMD EPYC), each from the bench named in the last column, except the threshold errors
at slow and fast, which come from `make mismatch-corners` on commit d4623d6 (the mismatch note). The
drawn slicer's own figures come from `signoff run signoff/hs_slicer.toml` in the same run. The lane
ran on the codes, tables and order bits that the logic found by its own calibration and training on
that corner's model. The whole-lane transient starts from the operating point with EN high and the
trained codes applied, so every counted bit is decided on settled thresholds.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 errors, pad to word, through the channel | 0 | 0 | 0 | 0 | bench lane |
| PRBS7 bits counted after the fill | 144 | 144 | 144 | 127 or more | bench lane |
| Sampling margin at the slicers, transistors / model | 141.4 / 133.8 mV | 152.1 / 141.9 mV | 115.7 / 113.0 mV |  | bench lane |
| Sampling margin, model against transistors | 5.4% | 6.7% | 2.3% | 20% at most | bench lane |
| Main cursor at the slicers | 166.9 mV | 178.2 mV | 152.9 mV |  | bench lane |
| Phase B after phase A, chosen by the model | 75 ps | 100 ps | 100 ps |  | bench lane |
| Order bits from the clock path, the logic's training and the capture | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 | all equal | bench lane |
| Least capture setup / hold at the logic's edges | 904 / 1354 ps | 906 / 1318 ps | 865 / 1380 ps | positive | bench lane |
| The same with every divider in its other phase (BSEL low) | 892 / 1361 ps | 889 / 1326 ps | 858 / 1384 ps | positive | bench lane |
| Largest distance of a slicer's threshold from its settled value, mean over the clock period before its first counted decision | 0.26 mV | 0.30 mV | 0.32 mV | 2 mV at most (own row) | bench lane |
| The same at the clock edges themselves, kickback included | 3.4 mV | 3.5 mV | 3.0 mV | printed | bench lane |
| Estimated BER on the logic's codes and tables (*model*) | below 1e-300 | below 1e-300 | 1e-202.0 |  | bench lane |
| Threshold step | 3.40 mV | 3.45 mV | 3.39 mV | 2.7 to 4.0 mV | bench slicer |
| Threshold step at slow and -40 C |  | 3.32 mV |  | 2.7 to 4.0 mV (own row) | bench slicer |
| Code steps that do not rise, of 12 codes with every major carry | 0 | 0 | 0 | 0 | bench slicer |
| Threshold range, smaller side | 207.1 mV | 212.2 mV | 207.1 mV | 120 mV or more | bench slicer |
| 20 mV resolved at the lane's input level, codes -64 / 0 / +63, loaded by the demux | 398 / 396 / 397 ps | 574 / 567 / 573 ps | 282 / 280 / 283 ps | 700 ps at slow, worst code | bench slicer |
| The same at slow and -40 C |  | 626 / 614 / 622 ps |  | 700 ps, worst code | bench slicer |
| Offset of the extracted slicer, code 0 | -5.5 mV | -4.4 mV | -5.5 mV |  | bench slicer |
| Slicer clock pin, measured on the extracted slicer, and each group's clock load (three pins and the lane's wire) | 45.0 fF, 175.0 fF | 44.0 fF, 171.9 fF | 46.2 fF, 178.6 fF |  | bench clocks |
| Demux setup margin after a 700 ps decision, with that clock load |  | 256 ps |  | positive | bench demux |
| DAC code steps that do not rise, 12 samples, each finger its own transistor | 0 | 0 | 0 | 0 | bench dac |
| Threshold error after trim, worst of 12 samples | 14.6 mV | 14.7 mV | 14.8 mV | 20 mV at most | bench mismatch (slow and fast: `make mismatch-corners`) |
| Threshold error before trim, worst of 12 samples | 49.4 mV | 46.0 mV | 51.1 mV | printed | bench mismatch (the same) |
| Trimmed range, smaller side, least of 12 samples | 161.5 mV | 176.6 mV | 152.2 mV | 120 mV or more | bench mismatch (the same) |
| Reference step against the corner's nominal netlist | 3.2361 against 3.2343 mV | 3.4419 against 3.4180 mV | 3.1644 against 3.1359 mV | within 1% (own row at typical) | bench mismatch (the same) |
| Energy per bit at 1.25 GBd, from VDDA, IREF not counted | 7.95 pJ/bit (9.93 mW) | |  | 20 pJ/bit at most | bench power |
| Energy per bit at 625 MBd, HALF set, 625 MHz clocks, from VDDA, IREF not counted | 15.76 pJ/bit (9.85 mW) | |  | 28 pJ/bit (stretch) | bench power |
| Idle power from VDDA, EN low, codes held, bench clocks running (IREF not counted) | 0.104 mW | 0.133 mW | 0.128 mW | 1 mW at most | bench power |
| Thresholds within 2 mV of their trained values after EN, input referred, DAC and auxiliary common mode together | 216 ns | 248 ns | 188 ns | 500 ns | bench wake |
| The DAC's differential voltage alone | 194 ns | 234 ns | 165 ns |  | bench wake |
| Auxiliary common mode within 2 mV of its trained level after EN | 213 ns | 233 ns | 187 ns |  | bench wake |
| Pad common mode in idle and after wake, largest excursion | 899.3 mV, 1.3 mV | 854.8 mV, 0.8 mV | 943.6 mV, 2.1 mV |  | bench wake |
| Data resumes after the SLEEP-clear write, worst of 8 wakes (*model*, *logic*) | 654.3 ns | 654.3 ns | 654.3 ns | 1000 ns | bench model |
| Estimated BER, six slicers, full and half speed, 6 samples (*model*) |  | below 1e-300 and 1e-254.1 |  | 1e-12 at most | bench model |
| Noise for 1e-12: six slicers, four, 4-bit flash within the DAC's range, least of 6 samples (*model*) |  | 26.3, 22.7, 25.3 mV rms |  |  | bench model |
| The same for the flash clipped to the DAC's range, and for six, four and the flash with all noise in the front end (*model*) |  | 20.0; 20.4, 19.8, 19.6 mV rms |  |  | bench model |
| Differential return loss to 625 MHz, pad and ESD at 200 fF | 31.6 dB | 26.0 dB | 25.8 dB | 14 dB or better | bench frontend |
| CTLE / fan-out tail current | 377 / 1169 uA | 350 / 1067 uA | 411 / 1291 uA |  | bench frontend |
| Wakes with a divider in another phase, of 24 | 0 | 0 | 0 | 0 | bench clocks |
| Logic bench checks failed (*logic*) | 0 | |  | 0 | bench logic |
| Slicers flagged with an offset beyond the trim (*logic*) | 1 | |  | 1 or more | bench logic |
| Outputs unknown after reset, Icarus (*logic*) | 0 | |  | 0 | bench logic |
| Logic cells and flip-flops after the flow's synthesis (*logic*) | 9,272, 1,685 | |  |  | bench flow |
| Routing violations of the placed and routed logic (*logic*) | 0 | |  | 0 | bench flow |
| Setup / hold slack of the routed logic, slow library (*logic*) |  | +0.139 / +0.268 ns |  | 0 ns or more | bench flow |
| Setup / hold slack of the routed logic, fast library (*logic*) |  | | +0.840 / +0.071 ns | 0 ns or more | bench flow |
| Channel loss at 625 MHz (*model*) | 16.0 dB | |  |  | `make channel` |

The drawn slicer, from `signoff run signoff/hs_slicer.toml`:

| Figure | Value | Limit |
|---|---|---|
| DRC, kit's KLayout deck | no violation | none |
| LVS against `cells/hs_slicer.spice` | 78 devices and 16 ports match | match |
| Area | 19,661 um2 (74.5 by 263.9 um) | |
| Extracted wiring capacitance | 916.2 fF | |
| 20 mV resolved at slow, extracted slicer alone, loaded by its SR latch and demux | 500.9 ps | 700 ps |
| Planted layout fault (two input-row gates swapped) | caught by LVS | caught |

Four planted faults are caught in the same run: the logic's placement taking the first candidate of
its run (row logic_bench, 88 failed checks), the slicer layout's swapped gates (LVS), termination legs
sized for 100 ohm each (row return_loss, 9.2 to 11.8 dB), and the DAC reference's sink lengthened at
the same width (row wake_resume, 1,268.7 ns at slow, where the DACs had not settled 1.2 us after
EN).

The lane at 625 MBd ran by `make lane-half` at typical, on commit d8fd45c, with HALF set and the
codes and tables that the logic trained with HALF set on the half-speed model: 0 PRBS7 errors in 144
symbols counted, a sampling margin of 105.1 mV against the model's 103.8 mV (1.3%), and capture setup
and hold of 938 and 1354 ps. It took about 53 CPU minutes and is not part of CI. It has not been run
since the bank of bins and the CONTROL rule, nor since the lane deck starts with EN high (that target
still raises EN 2 ns into its transient), and slow and fast were not run. In CI, bench logic brings the
logic up at half speed from reset and trains it with HALF set on the 625 MBd lane model (0 errors in
16,537 bits in the same run), then clears HALF in idle and trains again at full speed.

The lane bench counts 144 bits a corner, so it shows that the lane carries data, not a low error
rate. The error rate is the model's estimate at slow over six mismatch samples, each with its own
slicers' threshold errors after the calibration search, taken against the slow corner's own nominal
step, 1.5 mV rms of noise split in the ratio that `.noise` gives for the front end and one slicer, and
8 ps rms of jitter common to both phases. At this channel most arrangements sit at the model's floor,
so the noise at which the estimate reaches 1e-12 is the figure that compares six slicers, four slicers
and the flash. Each arrangement is placed by the summed detector's own estimate under the same noise
model, its detector tables are formed once at the design point and held while the noise is raised,
and the flash spreads its fifteen thresholds evenly over the smaller of its noiseless reach and the
DAC's range.

Six slicers win at the specified channel. In every one of the six slow samples of this run they reach 1e-12 at 26.3 to 27.2 mV rms, against 25.3 to 26.4 mV for the flash (six lead by 0.7 to 1.1 mV within each sample) and 22.7 to 23.9 mV for four slicers (3.2 to 4.0 mV behind six). The flash that spreads over its whole reach and stacks its outer thresholds on the DAC's limits reaches only 20.0 to 20.5 mV. Most of the lead of six slicers comes from averaging the slicers' own noise: with all the noise in the front end, six slicers reach 20.4 to 21.3 mV, four 19.8 to 20.9 mV and the flash 19.6 to 20.6 mV, so six slicers still lead four in every sample, by less than with the measured split (every placement was made for the measured split). The joint-count detector's bound, which uses no tables, lies 1.7 to 2.6 mV above the summed detector for six slicers, because the tables are held at the design point while the noise is raised (the model note, Noise margin with held tables), and the six slicers' margin with unquantised tables is the same as theirs with the logic's quantised tables to the printed digits.

The logic is placed and routed by the kit's stock OpenROAD flow inside CI (bench flow, one thread),
with no routing violation and every setup and hold path met at the slow and fast libraries with a 5%
derate (`doc/notes/flow.md`). Every row of the specification is met in this run at the three locked corners. `signoff/pending` lists the threshold step at one crossing that the locked corners leave out (4.025 mV at ff transistors with wcs passives, 1.26 V and -40 C, against 4.0 mV; the corners note) and the two front-end cells that are drawn next, hs_ctle and hs_fanout, whose locked limits are copied and included by no configuration yet; the open items of this version are in the datasheet (Open items).

Plots: `doc/plots/channel_loss.png` (`make channel`), `doc/plots/lane_eye_*.png` (bench lane's
transients in the same run, by `benches/plot_eye.py`),
`doc/plots/training_trace.png` (each slicer's code against training step in bench logic of the same
run, by `benches/plot_training.py`), `doc/plots/margin_scan_slow.png` (the model's estimate at slow
against a shift of both sampling instants, for slow samples 1 to 3 of bench model in the same run, by
`benches/plot_margin.py`) and `doc/plots/slicer_layout.png` (the built GDS of the resized slicer, by
`make plots`).

### CPU time

The budget of 200 CPU minutes (12,000 s) for the whole sign-off is met on this machine. The clean-clone `.ci/run` of commit 7caafda used 10,511 CPU s (175.2 minutes) in its sign-off runs, flow included, and 2,130 s of wall time on eight cores, with no other job beside it, on `vm, 8 cores, AMD EPYC, 2445.406 MHz, bogomips 4890.81`, as its CPU line prints. Each bench's CPU time below is the sum of the `bench_cpu_s` (or `cpu_seconds`) that it printed in every run that CI made in that run, against the plan's target for those runs.

| Bench | Runs in CI | CPU s | CPU minutes | Target, minutes |
|---|---|---|---|---|
| lane | 3 corners | 2,957 | 49.3 | 45 |
| model | 3 nominal runs (352 s) and 6 slow samples (3,453 s) | 3,805 | 63.4 | 39 |
| mismatch | nominal run and 12 samples | 1,002 | 16.7 | 26 |
| slicer | 3 corners and slow at -40 C | 551 | 9.2 | 10 |
| flow | 1 | 578 | 9.6 | 25 |
| dac | 12 samples at 3 corners | 211 | 3.5 | 9 |
| clocks | 3 corners | 341 | 5.7 | 20 for clocks, frontend, demux, power, wake and logic |
| power | 3 corners | 203 | 3.4 | (in the 20 above) |
| wake | 3 corners | 190 | 3.2 | (in the 20 above) |
| logic | 1 | 51 | 0.8 | (in the 20 above) |
| demux | slow | 36 | 0.6 | (in the 20 above) |
| planted faults | DAC sink (bench model, 3 corners, 427 s), placement (bench logic, 57 s), termination (frontend decks, not printed) | 484 | 8.1 | 10 |
| frontend decks, the drawn slicer's configuration and signoff's own work |  | 102 | 1.7 | 5 for the drawn slicer |
| all sign-off runs |  | 10,511 | 175.2 | 200 |

The last row is `.ci/run`'s own line, and the frontend row is what remains of it after the benches and planted faults that print their CPU time. Bench model is over its own target: its six slow samples took 526 to 623 CPU s each, about 90 s more each since their staircases warm up for three clock cycles (the model note, Cause: one warm cycle). Bench dac simulates each finger of the slicer as its own transistor (the slicer note, DAC steps of merged fingers). The clean-clone run of commit a419a49, before the three warm cycles, used 9,155 CPU s on the same host with no other job beside it, bench lane 2,523 s against 2,957 s here for the same decks, so the benches' CPU seconds move by about a sixth between runs of one host. The runs recorded earlier in this table (22,780 CPU s for commit 4970621 and 22,528 s for commit 4cee71f) were taken in earlier sessions on a host of the same name and processor string, where commit e84de03 used 22,528 CPU s against 9,084 s on another machine (the fourth review), so they do not compare with this run.

## Running it

Two commands set up the tools and run the lane at the typical corner:

```
python3 -m pip install -r requirements.txt
make lane
```

In a fresh clone of commit b4970d9 with an empty HOME, `python3 -m pip install -r requirements.txt`
then `make lane` built the channel, drew and extracted the slicer and ran bench lane at typical to
its end in 22 minutes (1,131 CPU s of user time for the whole `make`): 0 PRBS7 errors in 144 bits,
margin agreement 5.4% and settled thresholds within 0.26 mV, as in CI. It ran beside a clean-clone
`.ci/run` of the same commit.

The tests of the measurement code, the channel model and the logic run with:

```
make test
```

In another fresh clone of the same commit with an empty HOME, `make test` passed 701 tests, with the
one expected failure that the model note lists, in about three minutes.

`make logic` runs the logic bench, `make flow` takes the logic through the OpenROAD flow as bench
flow does in CI, `make crossed` runs the shortest benches and the model's pulse response at the crossed corners
(by hand, never in CI; results in `doc/notes/corners.md`), and `make signoff` runs the whole sign-off, as CI does
(`.ci/run`). `make lane-half` runs the lane at 625 MBd at typical; it runs far longer than the CI
budget allows, so it adds its bench to a copy of the configuration under `build/` and CI does not run
it. `make mismatch-corners` runs bench mismatch at slow and fast in the same way (results in
`doc/notes/mismatch.md`); it exits with an error, because `signoff sim` also judges the own row
mismatch_reference_step, which holds the typical step, at those corners. `make layout` draws the slicer into `build/layout/hs_slicer.gds`, `make extract` has signoff
extract it and merges its parallel fingers for the lane benches, and `make plots` renders the layout
plot.

## Tools

The project needs ngspice 45, Icarus Verilog 13, Verilator 5, Yosys with `read_slang`, KLayout 0.30
with the kit's PCells, OpenROAD with the OpenROAD-flow-scripts in `$FLOW_HOME` (for bench flow), the SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages in
`requirements.txt`, and the sign-off command `signoff`. `signoff run signoff/hogslice.toml` judges
every figure of the lane against the specification's limits, which are locked in
`signoff/hogslice.limits.toml`; `signoff run signoff/hs_slicer.toml` judges the drawn slicer's DRC,
LVS and extraction and its resolve time on the extracted cell, against
`signoff/hs_slicer.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, each with its reason, and that list is
printed by CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, one SPICE subcircuit a file |
| `lane/` | the lane top, `hs_lane`, with estimated wire loads `cw_*` between blocks |
| `layout/` | the slicer's layout script, its plot and the finger merge of its extraction |
| `benches/` | ngspice decks, command benches and their measurement code (ngspice runs, waveform reading, characterisation, capture, the lane bench), and the generated channel netlist |
| `model/` | the channel and the statistical model: eye, detector tables, placement and superposed waveforms |
| `rtl/`, `tb/` | logic and its self-checking benches |
| `flow/` | the logic's OpenROAD flow: script, configuration and constraints |
| `signoff/` | configurations of the lane and the drawn slicer, locked limits and the pending list |
| `doc/` | datasheet, design review table, notes and plots |
| `tests/` | short tests of the measurement code, with `tests/cases/` |
