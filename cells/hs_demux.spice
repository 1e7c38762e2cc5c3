.subckt hs_demux D CKD QE QO VDDA VSSA

* True single-phase flops. Every node before the output inverters is dynamic and holds for one CKD phase,
* so QE and QO are valid only while CKD runs.

* EVEN FLOP, CAPTURES ON CKD RISING
XPE1 evenp D VDDA VDDA sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u       $ PMOS stack, the slow half of the setup
XPE2 evena CKD evenp VDDA sg13_lv_pmos w=1.4u l=0.13u as=0.476p ad=0.476p ps=3.48u pd=3.48u     $ matches XPE1
XNE1 evena D VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ single device, small load on the latch
XPE3 evenb CKD VDDA VDDA sg13_lv_pmos w=0.4u l=0.13u as=0.136p ad=0.136p ps=1.48u pd=1.48u      $ precharge, has half a period
XNE2 evenb evena evenn VSSA sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u   $ evaluates before XNE4 opens
XNE3 evenn CKD VSSA VSSA sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u      $ matches XNE2
XPE4 evenc evenb VDDA VDDA sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u    $ drives the output inverter only
XNE4 evenc CKD evenq VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u     $ clocked device on the node side, no charge sharing
XNE5 evenq evenb VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ matches XNE4
XPE6 QE evenc VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u         $ static output, 25 fF of wire and flop
XNE6 QE evenc VSSA VSSA sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u      $ half the PMOS, balanced edges

* ODD FLOP, CAPTURES ON CKD FALLING
XNO1 oddn D VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u         $ NMOS stack, twice the single device
XNO2 odda CKD oddn VSSA sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u       $ matches XNO1
XPO1 odda D VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u         $ single device, small load on the latch
XNO3 oddb CKD VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ discharge, has half a period
XPO2 oddp odda VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u      $ PMOS stack, 1.5 times the even NMOS
XPO3 oddb CKD oddp VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u       $ matches XPO2
XNO4 oddc oddb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ drives the output inverter only
XPO4 oddq oddb VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u      $ PMOS stack, kept small for the CKD load
XPO5 oddc CKD oddq VDDA sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u       $ clocked device on the node side, no charge sharing
XPO6 QO oddc VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ static output, 25 fF of wire and flop
XNO6 QO oddc VSSA VSSA sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u       $ half the PMOS, balanced edges
.ends
