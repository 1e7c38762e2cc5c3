.subckt hs_term RXP RXN OUTP OUTN CAL EN VDDA VSSA

* PADS AND ESD
cpadp RXP VSSA 148f                 $ the kit pad model is empty, so this estimate makes 200 fF with the ESD diodes' 52 fF at VCM
cpadn RXN VSSA 148f                 $ the kit pad model is empty, so this estimate makes 200 fF with the ESD diodes' 52 fF at VCM
xesdup VDDA RXP VSSA diodevdd_2kv
xesddp VDDA RXP VSSA diodevss_2kv
xesdun VDDA RXN VSSA diodevdd_2kv
xesddn VDDA RXN VSSA diodevss_2kv

* TERMINATION
xtermp RXP VCM VSSA rppd w=10u l=1.65u  $ 50 ohm, wide to keep the contact share small
xtermn RXN VCM VSSA rppd w=10u l=1.65u  $ 50 ohm, wide to keep the contact share small

* VCM DIVIDER
* The divider is never switched off, because the AC-coupling capacitors outside must keep their charge in idle.
xvcmtop VDDA VCM VSSA rppd w=1u l=13.33u  $ 3.5 kohm, VCM at 0.75 VDDA for the CTLE tail headroom
xvcmbot VCM VSSA VSSA rppd w=1u l=40.4u   $ 10.5 kohm, 14 kohm total for 0.1 mW
xvcmcap VCM VSSA cap_cmim w=32u l=32u    $ 1.5 pF, holds VCM against switch kick

* CONTROL
xenbn ENB EN VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ minimum logic
xenbp ENB EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ minimum logic
xnorn1 CLOSE ENB VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
xnorn2 CLOSE CAL VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ minimum logic
xnorp1 NORMID ENB VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ series pair, twice the inverter
xnorp2 CLOSE CAL NORMID VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series pair, twice the inverter
xopenn OPEN CLOSE VSSA VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ drives the switch gates
xopenp OPEN CLOSE VDDA VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ drives the switch gates

* SERIES SWITCHES
xserpn RXP CLOSE OUTP VSSA sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ weak at VCM, helps near the low swing
xserpp RXP OPEN OUTP VDDA sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u     $ carries the path, PMOS has the drive at VCM
xsernn RXN CLOSE OUTN VSSA sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ weak at VCM, helps near the low swing
xsernp RXN OPEN OUTN VDDA sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u     $ carries the path, PMOS has the drive at VCM

* CALIBRATION TIES
xtiepn OUTP OPEN VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ small, holds DC only
xtiepp OUTP CLOSE VCM VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ small, holds DC only
xtienn OUTN OPEN VCM VSSA sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ small, holds DC only
xtienp OUTN CLOSE VCM VDDA sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ small, holds DC only
xshortn OUTP OPEN OUTN VSSA sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ shorts the differential residual
xshortp OUTP CLOSE OUTN VDDA sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ shorts the differential residual

.ends hs_term
