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
wire loads, nothing drawn) unless they say *model*. They are the figures of the whole `signoff run`
that `.ci/run` made on a clean clone of commit 26c3ea7, each from the bench named in the last column.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 errors, pad to word, through the channel | 0 | 0 | 0 | 0 | bench lane |
| PRBS7 bits counted after the fill | 144 | 144 | 144 | 127 or more | bench lane |
| Sampling margin at the slicers, transistors | 143.9 mV | 150.6 mV | 122.8 mV | | bench lane |
| Sampling margin, model against transistors | 1.9% | 3.2% | 0.9% | 20% at most | bench lane |
| Main cursor at the slicers | 171.3 mV | 176.5 mV | 163.7 mV | | bench lane |
| Clock pin to sampling instant, even / odd group | 227 / 245 ps | 320 / 330 ps | 170 / 180 ps | | bench lane |
| Threshold step | 3.17 mV | 3.05 mV | 3.33 mV | 2.7 to 4.0 mV | bench slicer |
| Code steps that do not rise, of 12 codes with every major carry | 0 | 0 | 0 | 0 | bench slicer |
| Threshold range, smaller side | 199.9 mV | 192.5 mV | 210.5 mV | 120 mV or more | bench slicer |
| 20 mV resolved, loaded by the demux | 302 ps | 424 ps | 222 ps | 700 ps at slow | bench slicer |
| Differential return loss to 625 MHz | 33.3 dB | 26.4 dB | 26.1 dB | 14 dB or better | bench frontend |
| Wakes with a divider in another phase, of 80 | 0 | 0 | 0 | 0 | bench clocks |
| Channel loss at 625 MHz (*model*) | 16.0 dB | | | | `make channel` |

`.ci/run` took 1,540 s on eight cores, and the lane bench 23 minutes a corner there, with every
bench and corner running side by side. In earlier `signoff sim` runs at typical with one other
bench beside it, it took 15 to 16 minutes, so the plan's 15-minute bound for one lane run is not met
with margin yet.

The lane bench counts 144 bits a corner, so it shows that the lane carries data, not a low error
rate. Its estimated error rate from the model is below 1e-15 at typical with 1.5 mV rms of noise and
8 ps rms of jitter and no threshold errors; the rows that hold the error rate with the mismatch run's
threshold errors are not built yet. Every open row is listed in `signoff/pending` with its reason.
`doc/plots/lane_eye_typical.png`, `lane_eye_slow.png` and `lane_eye_fast.png` show the slicer input
over the counted bits of that run's lane bench at each corner, with the sampling instants and
thresholds of the even groups, made by `benches/plot_eye.py` from the run's folders.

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

`make signoff` runs the whole sign-off, as CI does (`.ci/run`).

## Tools

The project needs ngspice 45, Icarus Verilog 13, Yosys with `read_slang`, the SG13G2 kit under
`$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and the sign-off command `signoff`.
`signoff run signoff/hogslice.toml` judges every figure against the specification's limits, which are
locked in `signoff/hogslice.limits.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, each with its reason, and that list
is printed by CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf blocks, one SPICE subcircuit a file |
| `lane/` | the lane top, `hs_lane`, with estimated wire loads `cw_*` |
| `benches/` | ngspice decks, command benches and their measurement code (ngspice runs, waveform reading, characterisation, capture, the lane bench), and the generated channel netlist |
| `model/` | the channel and the statistical model: eye, detector tables, placement and superposed waveforms |
| `rtl/`, `tb/` | logic and its self-checking benches |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, design review table, notes and plots |
| `tests/` | short tests of the measurement code, with `tests/cases/` |
