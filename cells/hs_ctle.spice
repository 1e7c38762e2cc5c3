.subckt hs_ctle INP INN OUTP OUTN IBIAS HALF VDDA VSSA

* TAIL MIRROR
xdiode IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u          $ 50 uA reference, long for matching
xtailp SP IBIAS VSSA VSSA sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u      $ 8 x diode, 400 uA
xtailn SN IBIAS VSSA VSSA sg13_lv_nmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u      $ 8 x diode, 400 uA

* INPUT PAIR
xinp OUTN INP SP VSSA sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u      $ gm near 4 mS at 400 uA
xinn OUTP INN SN VSSA sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u      $ gm near 4 mS at 400 uA

* LOADS
xloadp VDDA OUTP VSSA rppd w=2u l=5.13u    $ 700 ohm, output pole near 2 GHz
xloadn VDDA OUTN VSSA rppd w=2u l=5.13u    $ 700 ohm, output pole near 2 GHz

* DEGENERATION
xdegr SP SN VSSA rppd w=1u l=9.46u         $ 2.5 kohm, DC gain near 0.5
xdegc SP SN cap_cmim w=13.4u l=13.4u       $ 270 fF, zero near 300 MHz alone

* HALF-RATE PEAKING
* The extra degeneration capacitance goes to ground on each side through an NMOS whose source is at VSSA, so the switch sees a full gate drive.
xhalfcp SP BOOSTP cap_cmim w=19u l=19u   $ 540 fF a side, equal to 270 fF across, zero to 150 MHz
xhalfcn SN BOOSTN cap_cmim w=19u l=19u   $ 540 fF a side, equal to 270 fF across, zero to 150 MHz
xboostp BOOSTP FULL VSSA VSSA sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ 40 ohm, keeps its zero above 9 GHz
xboostn BOOSTN FULL VSSA VSSA sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ 40 ohm, keeps its zero above 9 GHz
xfulln FULL HALF VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ minimum logic
xfullp FULL HALF VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ minimum logic

.ends hs_ctle
