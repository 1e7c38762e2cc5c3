# Demux

The demux is a pair of true single-phase clock (TSPC) flops, each followed by a static inverter. The even flop captures D on CKD rising and drives QE, the odd flop captures on CKD falling and drives QO. Each flop is a clocked input stage, a precharged (even) or predischarged (odd) evaluation stage and a clocked output stage, so CKD drives the flops directly and the cell needs no local clock inverters. Every node before the output inverters is dynamic and holds for one CKD phase. This is acceptable because CKD runs whenever the outputs are read, and the inverters keep QE and QO driven at all times.

The cell has 22 MOSFETs, against 36 in the static transmission-gate flops it replaces. The whole-lane transient costs roughly in proportion to the number of PSP transistors, and the demux was 27% of the lane's devices, so the twelve demuxes now add 264 transistors instead of 432. In a 100 ns transient of twelve copies with the same stimulus (typical corner, 5 ps step), the old cell took 277 s and 65,323 iterations and the new one 151 s and 66,628 iterations, with 21,490 time points in both. Each cell was run once on a machine shared with other simulations, so the times carry its load, but the iteration counts show that the saving comes from the cheaper iterations.

We first tried 20 devices, with one inverter on D shared by both flops and the flops' own output stages driving the load. The inverter added its delay to the setup time, which was about 200 ps at slow, and the outputs floated for half a period with a dip of 0.2 V at their own edge. Moving the inversion to the outputs fixed both at the cost of two devices.

## Timing

The figures below come from one transient testbench per corner. D comes from hs_srlatch driven by inverters, CKD from a two-inverter driver with the divider's output stage, loaded by 30 fF of wire and two more demuxes, and each output carries 25 fF. Fourteen captures cover a rising, a falling and an unchanged output on each flop. Setup and hold are taken between the 50% points of D and CKD at the cell's pins, and clock-to-output from CKD to the output's 50% point.

| Figure | Slow | Typical | Fast | Old cell, slow |
|---|---|---|---|---|
| setup, clock-to-output unchanged | 115 ps | 79 ps | 55 ps | 29 ps |
| setup, correct but delayed | 96 ps | 60 ps | 36 ps | 9 ps |
| first failing setup | 77 ps | 41 ps | 16 ps | not reached |
| clock-to-output | 214 to 260 ps | 152 to 182 ps | 108 to 131 ps | 310 to 403 ps |
| largest output excursion away from its own edge | 7 mV | 2 mV | 3 mV | |
| output dip at its own edge, value unchanged | 19 mV | 21 mV | 22 mV | |
| CKD input capacitance | 8.5 to 9.0 fF | 8.9 to 9.4 fF | 9.1 to 9.9 fF | 3.0 fF (typical) |
| D input capacitance | 4.8 to 5.2 fF | 5.1 to 5.5 fF | 5.4 to 5.8 fF | 5.4 fF (typical) |

The hold check changes D again after each capture edge. The weak case is the even flop capturing a 0 while D rises, because the rising D discharges the input node through the unclocked NMOS while the evaluation stage is still falling. At slow it captures correctly with D changing 48 ps after the edge (QE delayed to 338 ps) and fails at 29 ps. At fast every capture was correct down to 28 ps. The odd flop held down to 9 ps at slow, the smallest tried. In the lane, D does not change until the next slicer decision, several hundred picoseconds after the capture edge.

Note that the setup at slow is about 90 ps longer than that of the old cell, because the clocked input stack must settle before the evaluation stage starts to conduct, which happens before CKD reaches its 50% point. The CKD load per demux triples, so each divider output carries about 27 fF of demux gates and 30 fF of wire.
