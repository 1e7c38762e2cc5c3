.subckt hs_fanout INP INN OUTP OUTN IBIAS VDDA VSSA

* TAIL MIRROR
xdiode IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u            $ 50 uA reference, long for matching
xtailp SP IBIAS VSSA VSSA sg13_lv_nmos w=200u l=0.5u ng=100 as=38.6p ad=38p ps=242.6u pd=238u       $ 25 x diode, 1.25 mA
xtailn SN IBIAS VSSA VSSA sg13_lv_nmos w=200u l=0.5u ng=100 as=38.6p ad=38p ps=242.6u pd=238u       $ 25 x diode, 1.25 mA

* INPUT PAIR
xinp OUTN INP SP VSSA sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u     $ wide, so little Vgs and tail headroom left
xinn OUTP INN SN VSSA sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u     $ wide, so little Vgs and tail headroom left

* LOADS
xloadp VDDA OUTP VSSA rppd w=4u l=4.7u      $ 320 ohm, output common mode 0.8 V
xloadn VDDA OUTN VSSA rppd w=4u l=4.7u      $ 320 ohm, output common mode 0.8 V

* DEGENERATION
xdegr SP SN VSSA rppd w=4u l=2.51u          $ 180 ohm, sets the gain of 1.5

.ends hs_fanout
