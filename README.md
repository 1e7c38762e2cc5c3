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
drawn: every bench that holds a slicer (lane, model, slicer, mismatch, dac, power, wake) simulates its
extracted layout, capacitance only, with its parallel fingers merged. The other blocks are schematics
with junction areas, and the wires between blocks carry estimated loads. The figures are those of the
whole `.ci/run` on a clean clone of commit 4970621, each from the bench named in the last column; the
drawn slicer's own figures come from `signoff run signoff/hs_slicer.toml` in the same run. The lane
ran on the codes, tables and order bits that the logic found by its own calibration and training on
that corner's model.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 errors, pad to word, through the channel | 0 | 0 | 0 | 0 | bench lane |
| PRBS7 bits counted after the fill | 144 | 144 | 144 | 127 or more | bench lane |
| Sampling margin at the slicers, transistors | 125.7 mV | 155.1 mV | 117.1 mV | | bench lane |
| Sampling margin, model against transistors | 8.5% | 6.0% | 2.8% | 20% at most | bench lane |
| Main cursor at the slicers | 166.9 mV | 177.9 mV | 152.9 mV | | bench lane |
| Phase B after phase A, chosen by the model | 50 ps | 75 ps | 75 ps | | bench lane |
| Order bits from the clock path, the logic's training and the capture | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 | all equal | bench lane |
| Least capture setup / hold at the logic's edges | 933 / 1348 ps | 930 / 1315 ps | 891 / 1376 ps | positive | bench lane |
| The same with every divider in its other phase (BSEL low) | 920 / 1361 ps | 913 / 1325 ps | 886 / 1381 ps | positive | bench lane |
| Estimated BER on the logic's codes and tables (*model*) | below 1e-300 | below 1e-300 | 1e-249.5 | | bench lane |
| Threshold step | 3.41 mV | 3.09 mV | 3.85 mV | 2.7 to 4.0 mV | bench slicer |
| Threshold step at slow and -40 C | | 2.99 mV | | 2.7 to 4.0 mV | bench slicer |
| Code steps that do not rise, of 12 codes with every major carry | 0 | 0 | 0 | 0 | bench slicer |
| Threshold range, smaller side | 208.8 mV | 189.1 mV | 237.1 mV | 120 mV or more | bench slicer |
| 20 mV resolved, loaded by the demux | 456 ps | 619 ps | 337 ps | 700 ps at slow | bench slicer |
| Offset of the extracted slicer, code 0 | -5.5 mV | -4.4 mV | -4.4 mV | | bench slicer |
| Demux setup margin after a 700 ps decision | | 291 ps | | positive | bench demux |
| DAC code steps that do not rise, 12 samples | 0 | 0 | 0 | 0 | bench dac |
| Threshold error after trim, worst of 12 samples | 17.1 mV | | | 20 mV at most | bench mismatch |
| Threshold error before trim, worst of 12 samples | 49.5 mV | | | printed | bench mismatch |
| Trimmed range, smaller side, least of 12 samples | 159.6 mV | | | 120 mV or more | bench mismatch |
| Reference step, nominal netlist | 3.2593 mV | | | 3.2343 mV within 1% | bench mismatch |
| Energy per bit at 1.25 GBd | 7.89 pJ/bit (9.86 mW) | | | 20 pJ/bit at most | bench power |
| Energy per bit at 625 MBd, HALF set, 625 MHz clocks | 15.65 pJ/bit (9.78 mW) | | | 28 pJ/bit (stretch) | bench power |
| Idle power, EN low, codes held, clocks running | 0.104 mW | 0.102 mW | 0.128 mW | 1 mW at most | bench power |
| Thresholds within 2 mV of their trained values after EN, input referred, DAC and auxiliary common mode together | 227 ns | 388 ns | 172 ns | 500 ns | bench wake |
| The DAC's differential voltage alone | 206 ns | 275 ns | 157 ns | | bench wake |
| Auxiliary common mode within 2 mV of its trained level after EN | 225 ns | 395 ns | 168 ns | | bench wake |
| Pad common mode in idle and after wake, largest excursion | 899.3 mV, 1.3 mV | 854.8 mV, 0.7 mV | 943.6 mV, 2.1 mV | | bench wake |
| Data resumes after the SLEEP-clear write, worst of 8 wakes (*model*, *logic*) | 654.3 ns | 654.3 ns | 654.3 ns | 1000 ns | bench model |
| Estimated BER, six slicers, full and half speed, 6 samples (*model*) | | below 1e-300 and 1e-280.6 | | 1e-12 at most | bench model |
| Noise for 1e-12: six slicers, four, 4-bit flash within the DAC's range, least of 6 samples (*model*) | | 28.2, 25.6, 26.5 mV rms | | | bench model |
| The same for the flash clipped to the DAC's range, and for six, four and the flash with all noise in the front end (*model*) | | 20.9; 20.6, 20.2, 19.7 mV rms | | | bench model |
| Differential return loss to 625 MHz, pad and ESD at 200 fF | 31.6 dB | 26.0 dB | 25.8 dB | 14 dB or better | bench frontend |
| CTLE / fan-out tail current | 377 / 1169 uA | 350 / 1067 uA | 411 / 1291 uA | | bench frontend |
| Wakes with a divider in another phase, of 24 | 0 | 0 | 0 | 0 | bench clocks |
| Logic bench checks failed (*logic*) | 0 | | | 0 | bench logic |
| Slicers flagged with an offset beyond the trim (*logic*) | 1 | | | 1 or more | bench logic |
| Outputs unknown after reset, Icarus (*logic*) | 0 | | | 0 | bench logic |
| Logic cells and flip-flops after the flow's synthesis (*logic*) | 9,272, 1,685 | | | | bench flow |
| Routing violations of the placed and routed logic (*logic*) | 0 | | | 0 | bench flow |
| Setup / hold slack of the routed logic, slow library (*logic*) | | +0.139 / +0.268 ns | | 0 ns or more | bench flow |
| Setup / hold slack of the routed logic, fast library (*logic*) | | | +0.840 / +0.071 ns | 0 ns or more | bench flow |
| Channel loss at 625 MHz (*model*) | 16.0 dB | | | | `make channel` |

The drawn slicer, from `signoff run signoff/hs_slicer.toml`:

| Figure | Value | Limit |
|---|---|---|
| DRC, kit's KLayout deck | no violation | none |
| LVS against `cells/hs_slicer.spice` | 78 devices and 16 ports match | match |
| Area | 19,549 um2 (74.5 by 262 um) | |
| Extracted wiring capacitance | 914 fF | |
| 20 mV resolved at slow, extracted slicer alone, loaded by its SR latch and demux | 554.4 ps | 700 ps |
| Planted layout fault (two input-row gates swapped) | caught by LVS | caught |

Four planted faults are caught in the same run: the logic's placement taking the first candidate of
its run (row logic_bench, 88 failed checks), the slicer layout's swapped gates (LVS), termination legs
sized for 100 ohm each (row return_loss, 9.2 to 11.8 dB), and the bias loop's tail lengthened at the
same width (row wake_resume, 1,268.7 ns at slow, where the wake had not settled 1.2 us after EN).

The lane at 625 MBd ran by `make lane-half` at typical, on commit d8fd45c, with HALF set and the
codes and tables that the logic trained with HALF set on the half-speed model: 0 PRBS7 errors in 144
symbols counted, a sampling margin of 105.1 mV against the model's 103.8 mV (1.3%), and capture setup
and hold of 938 and 1354 ps. It took about 53 CPU minutes and is not part of CI. It has not been run
since the bank of bins and the CONTROL rule, and slow and fast were not run. In CI, bench logic
brings the logic up at half speed from reset and trains it with HALF set on the 625 MBd lane model
(0 errors in 16,537 bits in the same run), then clears HALF in idle and trains again at full speed.

The lane bench counts 144 bits a corner, so it shows that the lane carries data, not a low error
rate. The error rate is the model's estimate at slow over six mismatch samples, each with its own
slicers' threshold errors after the calibration search, 1.5 mV rms of noise split in the ratio that
`.noise` gives for the front end and one slicer, and 8 ps rms of jitter common to both phases. At
this channel most arrangements sit at the model's floor, so the noise at which the estimate reaches
1e-12 is the figure that compares six slicers, four slicers and the flash. Each arrangement is
placed by the summed detector's own estimate under the same noise model, and the flash spreads its
fifteen thresholds evenly over the smaller of its noiseless reach and the DAC's range.

Six slicers win at the specified channel. In every one of the six slow samples of this run they
reach 1e-12 at 28.2 to 29.4 mV rms, against 26.5 to 27.9 mV for the flash (six lead by 1.4 to 2.0 mV
within each sample) and 25.6 to 27.0 mV for four slicers (1.8 to 2.9 mV behind six). The flash that
spreads over its whole reach and stacks its outer thresholds on the DAC's limits reaches only 20.9
to 22.0 mV. Most of the lead of six slicers comes from averaging the slicers' own noise, which the
measured split puts at 57% to 63% of the noise power: with all the noise in the front end, four
slicers lead in five of the six samples (20.2 to 23.0 mV, against 20.6 to 22.4 mV for six and 19.7
to 21.1 mV for the flash), although every placement was made for the measured split. The
joint-count detector's bound lies within 0.10 mV of the summed detector for six slicers and 0.04 mV
for four, and the six slicers' margin with unquantised tables lies within 0.10 mV of theirs with
the logic's quantised tables.

The logic is placed and routed by the kit's stock OpenROAD flow inside CI (bench flow, one thread),
with no routing violation and every setup and hold path met at the slow and fast libraries with a 5%
derate (`doc/notes/flow.md`). The only open item is the CPU budget, listed in `signoff/pending` with
its reason.

Plots: `doc/plots/channel_loss.png` (`make channel`), `doc/plots/lane_eye_*.png` (bench lane's
transients in the CI run of commit 4970621, by `benches/plot_eye.py`), `doc/plots/training_trace.png`
(each slicer's code against training step in bench logic of the same run, by
`benches/plot_training.py`), `doc/plots/margin_scan_slow.png` (the model's estimate at slow against a
shift of both sampling instants, for slow samples 1 to 3 of bench model in the same run, by
`benches/plot_margin.py`) and `doc/plots/slicer_layout.png` (the built GDS, by `make plots`).

### CPU time

The budget of 200 CPU minutes for the whole sign-off is not met after three recorded attempts
(`doc/notes/cpu.md`) and stands in `signoff/pending`. The run of commit 4970621 used 22,780 CPU s
(380 minutes) in its sign-off runs, flow included, and 4,678 s of wall time on eight cores, with no
other job beside it but in its last 12 minutes, when a fresh clone ran the README's `make lane`.
Each bench's CPU time below is the sum of the `bench_cpu_s` (or `cpu_seconds`) that it printed in
every run that CI made, against the plan's target for those runs. A second clean-clone run, of commit 4cee71f
(which only adds a check of the smear's pads), printed the same figures from every bench and
used 22,528 CPU s in 4,532 s of wall time.

| Bench | Runs in CI | CPU s | CPU minutes | Target, minutes |
|---|---|---|---|---|
| lane | 3 corners | 6,316 | 105.3 | 45 |
| model | 3 nominal runs (842 s) and 6 slow samples (7,477 s) | 8,318 | 138.6 | 39 |
| mismatch | nominal run and 12 samples | 2,353 | 39.2 | 26 |
| slicer | 3 corners and slow at -40 C | 1,076 | 17.9 | 10 |
| flow | 1 | 1,300 | 21.7 | 25 |
| dac | 12 samples at 3 corners | 336 | 5.6 | 9 |
| clocks | 3 corners | 666 | 11.1 | 20 for clocks, frontend, demux, power, wake and logic |
| power | 3 corners | 413 | 6.9 | (in the 20 above) |
| wake | 3 corners | 444 | 7.4 | (in the 20 above) |
| logic | 1 | 121 | 2.0 | (in the 20 above) |
| demux | slow | 103 | 1.7 | (in the 20 above) |
| planted faults | bias tail (bench model, 3 corners, 978 s), placement (bench logic, 113 s), termination (frontend decks, not printed) | 1,091 | 18.2 | 10 |
| frontend decks, the drawn slicer's configuration and signoff's own work | | 242 | 4.0 | 5 for the drawn slicer |
| all sign-off runs | | 22,780 | 379.7 | 200 |

The last row is `.ci/run`'s own line, and the frontend row is what remains of it after the benches
that print their CPU time. Against the run of commit f9165e3 (20,351 CPU s), the slow model samples
took 3,006 s more: placement now scores each candidate by the summed detector's estimate on the
joint eye, and each sample prints seven more noise margins for the fair comparison above. That
Python was made a third cheaper without changing a figure (the CPU note, on the model's slow
samples), and each sample still took 1,172 to 1,290 CPU s. Bench dac took 574 s less, once its
sweep held the slicer's inverted code inputs, and bench mismatch, whose decks did not change, 759 s
less on a machine that other jobs no longer shared.

## Running it

Two commands set up the tools and run the lane at the typical corner:

```
python3 -m pip install -r requirements.txt
make lane
```

In a fresh clone of commit 4970621 with an empty HOME, `make lane` built the channel, drew and
extracted the slicer and ran bench lane at typical to its end in 34 minutes (2,153 CPU s): 0 PRBS7
errors in 144 bits, as in CI.

The tests of the measurement code, the channel model and the logic run with:

```
make test
```

In another fresh clone of the same commit, `make test` passed 633 tests in about six minutes.

`make logic` runs the logic bench, `make flow` takes the logic through the OpenROAD flow as bench
flow does in CI, `make crossed` runs the shortest benches and the model's pulse response at the crossed corners
(by hand, never in CI; results in `doc/notes/corners.md`), and `make signoff` runs the whole sign-off, as CI does
(`.ci/run`). `make lane-half` runs the lane at 625 MBd at typical; it runs far longer than the CI
budget allows, so it adds its bench to a copy of the configuration under `build/` and CI does not run
it. `make mismatch-corners` runs bench mismatch at slow and fast in the same way (results in
`doc/notes/mismatch.md`). `make layout` draws the slicer into `build/layout/hs_slicer.gds`, `make extract` has signoff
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
