.subckt hs_slicer INP INN CK OUTP OUTN D6 D5 D4 D3 D2 D1 D0 IDAC EN VDDA VSSA

* STRONGARM CORE
XTAIL tail CK VSSA VSSA sg13_lv_nmos w=6.75u l=0.13u ng=2 as=2.3p ad=1.28p ps=14.9u pd=7.51u             $ a little wider than the main and auxiliary pairs together, for a fast start at slow and -40 C
XINP drainp INP tail VSSA sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u             $ main pair, integrates 2 mV into the drawn drain wiring in time at slow and -40 C
XINN drainn INN tail VSSA sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u             $ main pair
XAUXP drainp auxp tail VSSA sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u           $ copy of the main pair, so the gm ratio stays near 1 at every corner and sample
XAUXN drainn auxn tail VSSA sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u           $ copy of the main pair
XLNP latchp latchn drainp VSSA sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u            $ both latch nodes stall near 0.65 V at slow and -40 C, so regeneration there follows this width
XLNN latchn latchp drainn VSSA sg13_lv_nmos w=4.5u l=0.13u as=1.53p ad=1.53p ps=9.68u pd=9.68u            $ regeneration
XLPP latchp latchn VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ holds the high side, narrower because more pull-up raised that stall
XLPN latchn latchp VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                $ hold of the high side

* PRECHARGE
XPOP latchp CK VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u                $ resets the drawn latch node before the next edge at slow, so no decision is remembered
XPON latchn CK VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u                $ resets the output
XPDP drainp CK VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u              $ clears the last decision from the internal node
XPDN drainn CK VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u              $ clears the internal node

* OUTPUT BUFFERS
* The core drives matched inverters and never the SR latch itself. The NAND inputs load OUTP and OUTN
* unequally according to the held state, which shifted the threshold by more than 30 mV towards the last decision.
XBPP bufferp latchp VDDA VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u               $ skewed high, so it trips early as latchp falls
XBNP bufferp latchp VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u           $ resets bufferp in the precharge half only
XBPN buffern latchn VDDA VDDA sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u               $ matched to XBPP
XBNN buffern latchn VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u           $ matched to XBNP
XDPP OUTP bufferp VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u             $ returns OUTP high in the precharge half only
XDNP OUTP bufferp VSSA VSSA sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                 $ skewed low, pulls the SR latch input down as soon as bufferp rises
XDPN OUTN buffern VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u             $ matched to XDPP
XDNN OUTN buffern VSSA VSSA sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u                 $ matched to XDNP

* DAC LOADS
XRLP cmtop auxp VSSA rppd w=0.5e-6 l=2.8e-6                                                               $ about 1.6 kohm, 1 uA a unit gives 3.2 mV a code at the gates
XRLN cmtop auxn VSSA rppd w=0.5e-6 l=2.8e-6                                                               $ matched to XRLP
XCAP auxp VSSA cap_cmim w=8u l=8u                                                                         $ 0.1 pF, holds the gates against the tail's kickback
XCAN auxn VSSA cap_cmim w=8u l=8u                                                                         $ matched to XCAP

* AUXILIARY COMMON MODE
* A loop holds the auxiliary gates at the inputs' common mode, so the two pairs take equal shares of the tail
* at every corner. Both levels are sensed through resistors, because a pair of gates in parallel reads the
* larger input once the differential voltage reaches the threshold range.
XCMR VDDA cmtop VSSA rppd w=0.5e-6 l=4.6e-6                                                               $ 2.5 kohm, alone it gives the largest drop (ff 1.26 V -40 C wcs)
XCMTOP cmtop cmgate VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u         $ shunts XCMR down to the lowest drop at ss -40 C
XSIP INP inmid VSSA rhigh w=0.5u l=100u                                                                   $ about 300 kohm, 12 slicers load the fan-out by 1.3%
XSIN INN inmid VSSA rhigh w=0.5u l=100u                                                                   $ matched to XSIP
XSAP auxp auxmid VSSA rhigh w=0.5u l=100u                                                                 $ about 300 kohm, 0.5% of the DAC step
XSAN auxn auxmid VSSA rhigh w=0.5u l=100u                                                                 $ matched to XSAP
XCMTAIL cmtail IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=4u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ two DAC units, 2 uA
XCMI cmgate inmid cmtail VSSA sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ long for a few mV of offset
XCMA cmmirror auxmid cmtail VSSA sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u              $ matched to XCMI
XCMDIODE cmmirror cmmirror VDDA VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ long mirror load
XCMLOAD cmgate cmmirror VDDA VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ long mirror load
XCMCAP cmgate VDDA cap_cmim w=8u l=8u                                                                     $ 0.1 pF, dominant pole of the loop

* DAC REFERENCE
XDIODE IDAC IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=4u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ ten units take the 10 uA reference, 1 uA a unit
XOFF IDAC enb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                $ holds every unit off in idle

* DAC UNITS
* The sign bit steers 64 units to auxp when it is clear, and XUC adds one unit to auxn, so code 0 is balanced
* and a code step moves two units across.
XU0 sink0 IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ unit of 2 um2, long for matching
XU1 sink1 IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=4u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ two units
XU2 sink2 IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=4u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ four units
XU3 sink3 IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=4u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ eight units
XU4 sink4 IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=4u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ 16 units
XU5 sink5 IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=4u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ 32 units
XU6 sink6 IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=4u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ 64 units, steered by the sign bit
XUC sinkc IDAC VSSA VSSA sg13_lv_nmos w=0.5u l=4u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ fixed unit that centres code 0

* STEERING
XSP0 auxp D0 sink0 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                $ 1 uA, minimum
XSN0 auxn D0B sink0 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ matches XSP of the same bit
XSP1 auxp D1 sink1 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                $ 2 uA, minimum
XSN1 auxn D1B sink1 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ matches XSP of the same bit
XSP2 auxp D2 sink2 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                $ 4 uA, minimum
XSN2 auxn D2B sink2 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ matches XSP of the same bit
XSP3 auxp D3 sink3 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                $ 8 uA, minimum
XSN3 auxn D3B sink3 VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ matches XSP of the same bit
XSP4 auxp D4 sink4 VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                  $ 16 uA with the unit out of triode
XSN4 auxn D4B sink4 VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ matches XSP of the same bit
XSP5 auxp D5 sink5 VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ 32 uA with the unit out of triode
XSN5 auxn D5B sink5 VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                  $ matches XSP of the same bit
XSP6 auxp D6B sink6 VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ 64 uA with the unit out of triode
XSN6 auxn D6 sink6 VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u                   $ matches XSP of the same bit
XSC auxn EN sinkc VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                 $ matches the drain of the fixed unit to the others

* CODE INVERTERS
XIP0 D0B D0 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ minimum, static
XIN0 D0B D0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                 $ minimum, static
XIP1 D1B D1 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                   $ minimum, static
XIN1 D1B D1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                 $ minimum, static
XIP2 D2B D2 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                   $ minimum, static
XIN2 D2B D2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                 $ minimum, static
XIP3 D3B D3 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                   $ minimum, static
XIN3 D3B D3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                 $ minimum, static
XIP4 D4B D4 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                   $ minimum, static
XIN4 D4B D4 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                 $ minimum, static
XIP5 D5B D5 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                   $ minimum, static
XIN5 D5B D5 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                 $ minimum, static
XIP6 D6B D6 VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                   $ minimum, static
XIN6 D6B D6 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                 $ minimum, static
XIPE enb EN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ minimum, static
XINE enb EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u                 $ minimum, static
.ends
