.subckt hs_demux D CKD QE QO VDDA VSSA

* LOCAL CLOCK
XPC ckdb CKD VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ ckdb within 60 ps of CKD at slow, since it opens the PMOS halves
XNC ckdb CKD VSSA VSSA sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u       $ half the PMOS, balanced edges

* EVEN MASTER, OPEN WHILE CKD LOW
XNEM evenm ckdb D VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u          $ input pass gate, light load on the latch
XPEM evenm CKD D VDDA sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u         $ wider, it alone writes the top of a 1
XPEI evenmb evenm VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u     $ drives the slave node through its pass gate
XNEI evenmb evenm VSSA VSSA sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  $ half the PMOS, balanced edges
XPEK evenm evenmb VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ keeper, overdriven by the pass gate
XNEK evenm evenmb VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ keeper, long so a 1 is written at slow

* EVEN SLAVE, OPEN WHILE CKD HIGH
XNES evens CKD evenmb VSSA sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u   $ opens first, on CKD itself
XPES evens ckdb evenmb VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ carries a rising node past the NMOS threshold
XPEO QE evens VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u         $ 25 fF of wire and capture flop
XNEO QE evens VSSA VSSA sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u      $ half the PMOS, balanced edges
XPEF evens QE VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ keeper, overdriven by the pass gate
XNEF evens QE VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u       $ keeper, overdriven by the pass gate

* ODD MASTER, OPEN WHILE CKD HIGH
XNOM oddm CKD D VSSA sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u            $ input pass gate, light load on the latch
XPOM oddm ckdb D VDDA sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u         $ wider, it alone writes the top of a 1
XPOI oddmb oddm VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ drives the slave node through its pass gate
XNOI oddmb oddm VSSA VSSA sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u    $ half the PMOS, balanced edges
XPOK oddm oddmb VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ keeper, overdriven by the pass gate
XNOK oddm oddmb VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u     $ keeper, long so a 1 is written at slow

* ODD SLAVE, OPEN WHILE CKD LOW
XNOS odds ckdb oddmb VSSA sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u    $ matches the even slave
XPOS odds CKD oddmb VDDA sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ opens first, on CKD itself
XPOO QO odds VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u          $ 25 fF of wire and capture flop
XNOO QO odds VSSA VSSA sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u       $ half the PMOS, balanced edges
XPOF odds QO VDDA VDDA sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u        $ keeper, overdriven by the pass gate
XNOF odds QO VSSA VSSA sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u        $ keeper, overdriven by the pass gate
.ends
