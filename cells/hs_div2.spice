.subckt hs_div2 CK RSTN CKD VDDA VSSA

* LOCAL CLOCK
xmc1p clockn CK VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 3 fF on the buffer output
xmc1n clockn CK VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmc2p clockp clockn VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the four pass gates
xmc2n clockp clockn VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MASTER, OPEN WHILE CK LOW
xmm1p master clockp toggle VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum-style latch devices, 625 MHz at slow
xmm1n master clockn toggle VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reset forces the master output high, so a release while CK is high leaves the output low until the next rising edge.
xmm2p masterb master VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset NAND
xmm3p masterb RSTN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmm2n masterb master mstack VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; doubled for the series stack
xmm3n mstack RSTN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

xmm4p masterf masterb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; keeper, overdriven by the input gate
xmm4n masterf masterb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmm5p master clockn masterf VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmm5n master clockp masterf VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SLAVE, OPEN WHILE CK HIGH
xms1p slave clockn masterb VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms1n slave clockp masterb VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xms2p state slave VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms2n state slave VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xms3p slavef state VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; reset NAND in the keeper
xms4p slavef RSTN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms3n slavef state sstack VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms4n sstack RSTN VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms5p slave clockp slavef VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xms5n slave clockn slavef VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* FEEDBACK AND OUTPUT
xmf1p toggle state VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; also drives the output stage
xmf1n toggle state VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo1p CKD toggle VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; four demux flops and 30 fF of wire
xmo1n CKD toggle VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends hs_div2
