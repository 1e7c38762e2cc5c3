.subckt hs_clkbuf CKIN CKOUT CKOUTB EN VDDA VSSA

* RECEIVER AND GATING
xmgp1 gate CKIN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 4 fF on the 50 ohm bench line
xmgp2 gate EN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; EN low holds gate high
xmgn1 gate CKIN stack VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; clock device on top of the stack
xmgn2 stack EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static EN device at the rail

* PREDRIVER
xmbp split gate VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 m=3 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; fanout about 3 into the split
xmbn split gate VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* TRUE AND COMPLEMENT SPLIT
* The pass gate stands in for an inverter on the CKOUTB side, so both outputs are two stages past the split and cross at nearly the same instant.
xmap inverted split VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; sized with the pass gate for equal delay
xman inverted split VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmtp passed VSSA split VDDA sg13_lv_pmos w=3u l=0.13u ng=1 m=2 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; always on, matched to the inverter above
xmtn passed VDDA split VSSA sg13_lv_nmos w=3u l=0.13u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* ALIGNMENT LATCH
xmkp1 inverted passed VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak, pulls the two crossings together
xmkn1 inverted passed VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkp2 passed inverted VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmkn2 passed inverted VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* OUTPUT DRIVERS
xmop CKOUT inverted VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 m=5 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three slicers and 50 fF of wire in under 60 ps
xmon CKOUT inverted VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=1 m=3 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmobp CKOUTB passed VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 m=5 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same drive, either output may carry the slicers
xmobn CKOUTB passed VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=1 m=3 as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends hs_clkbuf
