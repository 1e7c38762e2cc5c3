.subckt hs_demux D CKD QE QO VDDA VSSA

* CLOCK PHASES
XPC1 ckb CKD VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ local clock, one load for the divider
XNC1 ckb CKD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                  $ half the PMOS, balanced edges
XPC2 ck ckb VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                     $ second phase for the pass gates
XNC2 ck ckb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                   $ half the PMOS, balanced edges

* Transmission-gate master-slave flops with clocked keepers are used here because they are static, take the
* fewest devices on D and CKD, and have a short setup for the 800 ps window at slow.

* EVEN FLOP MASTER
XTEN1 D ckb evenm VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                  $ input pass gate, light load on the latch
XTEP1 D ck evenm VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                   $ matches its NMOS partner
XEPM evenmb evenm VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u           $ master forward inverter
XENM evenmb evenm VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u           $ half the PMOS, balanced edges
XEPF evenmf evenmb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u          $ minimum keeper
XENF evenmf evenmb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u          $ minimum keeper
XTEN2 evenmf ck evenm VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u            $ keeper pass gate, minimum
XTEP2 evenmf ckb evenm VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u           $ minimum, matches its NMOS partner

* EVEN FLOP SLAVE
XTEN3 evenmb ck evens VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u              $ slave pass gate
XTEP3 evenmb ckb evens VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u             $ matches its NMOS partner
XEPS QE evens VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                   $ drives QE to the logic
XENS QE evens VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                 $ half the PMOS, balanced edges
XEPG evensf QE VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ minimum keeper
XENG evensf QE VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ minimum keeper
XTEN4 evensf ckb evens VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u           $ keeper pass gate, minimum
XTEP4 evensf ck evens VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u            $ minimum, matches its NMOS partner

* ODD FLOP MASTER
XTON1 D ck oddm VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                    $ input pass gate, light load on the latch
XTOP1 D ckb oddm VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                   $ matches its NMOS partner
XOPM oddmb oddm VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u             $ master forward inverter
XONM oddmb oddm VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u             $ half the PMOS, balanced edges
XOPF oddmf oddmb VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u            $ minimum keeper
XONF oddmf oddmb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u            $ minimum keeper
XTON2 oddmf ckb oddm VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u             $ keeper pass gate, minimum
XTOP2 oddmf ck oddm VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ minimum, matches its NMOS partner

* ODD FLOP SLAVE
XTON3 oddmb ckb odds VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u               $ slave pass gate
XTOP3 oddmb ck odds VDDA sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                $ matches its NMOS partner
XOPS QO odds VDDA VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u                    $ drives QO to the logic
XONS QO odds VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u                  $ half the PMOS, balanced edges
XOPG oddsf QO VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u               $ minimum keeper
XONG oddsf QO VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u               $ minimum keeper
XTON4 oddsf ck odds VSSA sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u              $ keeper pass gate, minimum
XTOP4 oddsf ckb odds VDDA sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u             $ minimum, matches its NMOS partner
.ends
