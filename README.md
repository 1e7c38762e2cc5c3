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

RESULTS_TABLE

Figures marked *schematic* come from transistor-level ngspice runs of the schematics with junction
areas and estimated wire loads; none of the lane is drawn yet. Figures marked *model* come from the
statistical-eye model. A lane run counts a few hundred bits, so it proves no low error rate; the
model's error rates are estimates with 1.5 mV rms noise and 8 ps rms jitter.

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
| `benches/` | ngspice decks and command benches, and the generated channel netlist |
| `model/` | channel model, statistical eye, placement, detector model and the lane bench |
| `rtl/`, `tb/` | logic and its self-checking benches |
| `signoff/` | configuration, locked limits and the pending list |
| `doc/` | datasheet, design review table, notes and plots |
| `tests/` | short tests of the measurement code, with `tests/cases/` |
