.subckt hs_bias IREF EN ICTLE IFAN IDAC11 IDAC10 IDAC9 IDAC8 IDAC7 IDAC6 IDAC5 IDAC4 IDAC3 IDAC2 IDAC1 IDAC0 VDDA VSSA

* REFERENCE INPUT
xref IREF IREF VSSA VSSA sg13_lv_nmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u        $ 50 uA from the bench in ten 1 um fingers, long so the drain level matters little
xsink PBDRAIN IREF VSSA VSSA sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ one finger of xref, 5 uA into the PMOS diode
xsinkon PB EN PBDRAIN VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ series switch, opens the chain in idle

* PMOS DIODE
xpdiode PB PB VDDA VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u               $ one unit, 5 uA
xpbup PB EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ pulls the mirror gates to the rail in idle

* BLOCK CURRENTS
xictle ICTLE PB VDDA VDDA sg13_lv_pmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u       $ 10 units, 50 uA
xifan IFAN PB VDDA VDDA sg13_lv_pmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u         $ 10 units, 50 uA

* DAC REFERENCE VOLTAGE
* The reference is a resistor ratio of VDDA, so the DAC current is a fraction of VDDA over an rppd resistor and the DAC step I*R in the slicer follows the supply, not the resistor corner.
xdivtop VDDA VREF VSSA rppd w=0.5u l=230u      $ 120 kohm, three units of the bottom leg
xdivbot VREF DIVFOOT VSSA rppd w=0.5u l=76.5u  $ 40 kohm, VREF a quarter of VDDA at 7.5 uA
xdivon DIVFOOT EN VSSA VSSA sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ 300 ohm, 0.2% of the divider

* LOOP AMPLIFIER
xotatail TAIL PB VDDA VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ one unit, 5 uA
xotaref GATE VREF TAIL VDDA sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u   $ wide and long for low offset
xotasense MIRROR SENSE TAIL VDDA sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ wide and long for low offset
xotadiode MIRROR MIRROR VSSA VSSA sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ long mirror load
xotaload GATE MIRROR VSSA VSSA sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ long mirror load
xcomp GATE VDDA cap_cmim w=11.5u l=11.5u                                                           $ 0.2 pF, dominant pole of the loop
xgateup GATE EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ turns every DAC source off in idle

* REFERENCE RESISTOR
xforce SENSE GATE VDDA VDDA sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u                $ one unit, 5 uA, half a DAC output
xrdac SENSE VSSA VSSA rppd w=0.5u l=116u                                                           $ 60 kohm, VREF/R gives 5 uA

* DAC CURRENTS
xidac11 IDAC11 GATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10 uA
xidac10 IDAC10 GATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10 uA
xidac9 IDAC9 GATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10 uA
xidac8 IDAC8 GATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10 uA
xidac7 IDAC7 GATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10 uA
xidac6 IDAC6 GATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10 uA
xidac5 IDAC5 GATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10 uA
xidac4 IDAC4 GATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10 uA
xidac3 IDAC3 GATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10 uA
xidac2 IDAC2 GATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10 uA
xidac1 IDAC1 GATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10 uA
xidac0 IDAC0 GATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10 uA

.ends hs_bias
