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

All figures come from transistor-level ngspice runs of the schematics (junction areas and estimated
wire loads, nothing drawn) unless they say *model* or *logic*. They are the figures of the whole
`signoff run` that `.ci/run` made on a clean clone of commit cb64caf, each from the bench named in
the last column. The lane ran on the codes, tables and order bits that the logic found by its own
calibration and training on that corner's model.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 errors, pad to word, through the channel | 0 | 0 | 0 | 0 | bench lane |
| PRBS7 bits counted after the fill | 144 | 144 | 144 | 127 or more | bench lane |
| Sampling margin at the slicers, transistors | 141.5 mV | 150.2 mV | 123.3 mV | | bench lane |
| Sampling margin, model against transistors | 2.4% | 2.9% | 1.9% | 20% at most | bench lane |
| Main cursor at the slicers | 168.4 mV | 173.4 mV | 161.1 mV | | bench lane |
| Order bits from the clock path, the logic's training and the capture | 4, 4, 4 | 4, 4, 4 | 4, 4, 4 | all equal | bench lane |
| Least capture setup / hold at the logic's edges | 954 / 1346 ps | 979 / 1311 ps | 946 / 1377 ps | positive | bench lane |
| Estimated BER on the logic's codes and tables (*model*) | below 1e-300 | below 1e-300 | 1e-291 | | bench lane |
| Threshold step | 3.40 mV | 3.06 mV | 3.81 mV | 2.7 to 4.0 mV | bench slicer |
| Threshold step at slow and -40 C | | 2.94 mV | | 2.7 to 4.0 mV | bench slicer |
| Code steps that do not rise, of 12 codes with every major carry | 0 | 0 | 0 | 0 | bench slicer |
| Threshold range, smaller side | 214.7 mV | 192.8 mV | 239.9 mV | 120 mV or more | bench slicer |
| 20 mV resolved, loaded by the demux | 307 ps | 435 ps | 223 ps | 700 ps at slow | bench slicer |
| Demux setup margin after a 700 ps decision | | 291 ps | | positive | bench demux |
| DAC code steps that do not rise, 12 samples | 0 | 0 | 0 | 0 | bench dac |
| Threshold error after trim, worst of 12 samples | 12.4 mV | | | 20 mV at most | bench mismatch |
| Threshold error before trim, worst of 12 samples | 58.8 mV | | | printed | bench mismatch |
| Trimmed range, smaller side, least of 12 samples | 155.2 mV | | | 120 mV or more | bench mismatch |
| Reference step, nominal netlist | 3.2343 mV | | | 3.2343 mV within 1% | bench mismatch |
| Estimated BER, six slicers, full and half speed, 6 samples (*model*) | | below 1e-300 | | 1e-12 at most | bench model |
| Noise for 1e-12: six slicers, four, 4-bit flash, least of 6 samples (*model*) | | 27.3, 24.7, 23.5 mV rms | | | bench model |
| Noise at the slicers by `.noise`: front end, one slicer (sample 1) | | 0.88, 1.60 mV rms | | | bench model |
| Front-end noise correlation between the phases, 25 ps apart | | 0.90 to 0.91 | | | bench model |
| Differential return loss to 625 MHz | 33.3 dB | 26.4 dB | 26.1 dB | 14 dB or better | bench frontend |
| Wakes with a divider in another phase, of 24 | 0 | 0 | 0 | 0 | bench clocks |
| Logic bench checks failed (*logic*) | 0 | | | 0 | bench logic |
| Slicers flagged with an offset beyond the trim (*logic*) | 1 | | | 1 or more | bench logic |
| Outputs unknown after reset, Icarus (*logic*) | 0 | | | 0 | bench logic |
| Channel loss at 625 MHz (*model*) | 16.0 dB | | | | `make channel` |

The lane bench counts 144 bits a corner, so it shows that the lane carries data, not a low error
rate. The error rate is the model's estimate at slow over six mismatch samples, each with its own
slicers' threshold errors after the calibration search, 1.5 mV rms of noise split in the ratio that
`.noise` gives for the front end and one slicer, and 8 ps rms of jitter common to both phases. At
this channel every arrangement sits at the model's floor, so the noise at which the estimate reaches
1e-12 is the figure that compares six slicers, four slicers and the flash. The measured noise (1.8
mV rms at slow) is above the 1.5 mV that the specification's error-rate rows assume. The logic's
placement differs from the model's error-minimising one (-78, +3 and +82 mV against -31, -20
and +21 mV at phase A even, typical), because in this open eye every hit count is 0 or N and the
logic's rule then takes the middles of the tied runs. Every open row is listed in `signoff/pending`
with its reason.

Plots: `doc/plots/channel_loss.png` (`make channel`), `doc/plots/lane_eye_*.png` (the first lane's
runs, by `benches/plot_eye.py`), `doc/plots/training_trace.png` (each slicer's code against training
step in the logic bench, by `benches/plot_training.py`) and `doc/plots/margin_scan_slow.png` (the
model's estimate at slow against a shift of both sampling instants, with three samples' threshold
errors, by `benches/plot_margin.py`).

### CPU time

The same `.ci/run` used 16,654 CPU seconds (278 minutes) in `signoff run` and 2,681 s of wall time on
eight cores, against the budget of 200 CPU minutes, so the budget is not met and stands in
`signoff/pending`. Bench model's figures are its own CPU time (`bench_cpu_s`). The others are the
summed run times of their single-threaded ngspice runs in that run, with eight or more runs sharing
eight cores, so they are upper bounds on CPU time.

| Bench | Runs | CPU minutes | Target |
|---|---|---|---|
| lane | 3 corners | 29, 27, 31 | 12 a corner |
| model | 3 nominal runs, 6 samples at slow | 5.6 a nominal run, 15.9 a sample, 112 in all | 4 and 6 |
| mismatch | 12 samples and the nominal | 2.9 a run, 38 in all | 3 a sample |
| slicer | 3 corners and the cold row | 7.2 a run, 29 in all | 4 a corner |
| dac | 12 samples at 3 corners | 13 in all | 0.3 a sample |
| clocks | 3 corners | 4.0 a corner | 4 a corner |
| demux, frontend, logic, planted fault | | 2, 0.5, 1.5, 1.5 | 5 for logic |

## Running it

Two commands set up the tools and run the lane at the typical corner:

```
python3 -m pip install -r requirements.txt
make lane
```

The tests of the measurement code, the channel model and the logic run with:

```
make test
```

`make logic` runs the logic bench, `make crossed` runs the shortest benches at the crossed corners
(by hand, never in CI; results in `doc/notes/corners.md`), and `make signoff` runs the whole sign-off,
as CI does (`.ci/run`). `make layout` draws the slicer into `build/layout/hs_slicer.gds`, `make
extract` has signoff extract it and merges its parallel fingers for the lane benches, and `make plots`
renders the layout plot.

## Tools

The project needs ngspice 45, Icarus Verilog 13, Verilator 5, Yosys with `read_slang`, KLayout 0.30
with the kit's PCells, the SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages in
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
| `signoff/` | configurations of the lane and the drawn slicer, locked limits and the pending list |
| `doc/` | datasheet, design review table, notes and plots |
| `tests/` | short tests of the measurement code, with `tests/cases/` |
