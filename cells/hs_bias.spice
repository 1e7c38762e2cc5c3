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

* DAC REFERENCE
* The DAC current is mirrored from the bench reference and not set by a fraction of VDDA over a resistor,
* so the step I*R in the slicer follows the rppd corner, which moves against the DAC mirrors' process share at slow and fast
* and adds to it where fast transistors meet slow resistors (4.025 mV at that crossing, the corners note).
xdacsink DACDRAIN IREF VSSA VSSA sg13_lv_nmos w=2.05u l=2u ng=2 as=0.697p ad=0.39p ps=5.46u pd=2.81u   $ 2.05 of xref's 1 um fingers, 10.25 uA for a typical step of 3.23 mV
xdacon DACGATE EN DACDRAIN VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ series switch, opens the mirror in idle
xdacdiode DACGATE DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u     $ the same two units as each DAC output
xgateup DACGATE EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ turns every DAC source off in idle

* DAC CURRENTS
xidac11 IDAC11 DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10.25 uA
xidac10 IDAC10 DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10.25 uA
xidac9 IDAC9 DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10.25 uA
xidac8 IDAC8 DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10.25 uA
xidac7 IDAC7 DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10.25 uA
xidac6 IDAC6 DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10.25 uA
xidac5 IDAC5 DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10.25 uA
xidac4 IDAC4 DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10.25 uA
xidac3 IDAC3 DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10.25 uA
xidac2 IDAC2 DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10.25 uA
xidac1 IDAC1 DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10.25 uA
xidac0 IDAC0 DACGATE VDDA VDDA sg13_lv_pmos w=2u l=1u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u    $ 2 units, 10.25 uA

.ends hs_bias
