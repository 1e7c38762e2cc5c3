.subckt hs_clkctl CKA CKB EN BSEL RSTA RSTB VDDA VSSA

* GATED RECEIVER, PHASE A
* EN low holds every local clock still, so in idle nothing past the pins toggles.
xmca1p clocka_n CKA VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 4 fF on the bench clock
xmca3p clocka_n EN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; EN low holds clocka_n high
xmca1n clocka_n CKA clocka_stack VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; clock device on top of the stack, twice the inverter's width
xmca3n clocka_stack EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; static EN device at the rail
xmca2p clocka_p clocka_n VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives two flops
xmca2n clocka_p clocka_n VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* GATED RECEIVER, PHASE B
xmcb1p clockb_inverted CKB VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as on phase A
xmcb4p clockb_inverted EN VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcb1n clockb_inverted CKB clockb_stack VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcb4n clockb_stack EN VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* EDGE SELECT, PHASE B
* The rising-edge gate passes CKB itself and opens only with EN, so that path gains no gate delay from the gating.
xmen1p enable_n EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static
xmen1n enable_n EN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsel1p bsel_n BSEL VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static select
xmsel1n bsel_n BSEL VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtk1p take_stack BSEL VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; NOR, series pair twice the inverter
xmtk2p take_rising enable_n take_stack VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmtk1n take_rising BSEL VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtk2n take_rising enable_n VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmtk3p take_rising_n take_rising VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static
xmtk3n take_rising_n take_rising VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsel2p clockb_selected take_rising_n CKB VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; rising edge when BSEL is low and EN high
xmsel2n clockb_selected take_rising CKB VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsel3p clockb_selected bsel_n clockb_inverted VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; falling edge when BSEL is high
xmsel3n clockb_selected BSEL clockb_inverted VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhold1n clockb_selected enable_n hold_stack VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; holds the select low in idle with BSEL low
xmhold2n hold_stack bsel_n VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcb2p clockb_n clockb_selected VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as on phase A
xmcb2n clockb_n clockb_selected VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcb3p clockb_p clockb_n VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcb3n clockb_p clockb_n VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SYNCHRONIZER ON CKA
* Every flop is cleared by EN low, so the dividers stay in reset while their clocks are gated off.
xm11p first_master clocka_p VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small latch, ample at 625 MHz at slow
xm11n first_master clocka_n VDDA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xm12p first_masterb first_master VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; EN clears the master
xm13p first_masterb EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm12n first_masterb first_master first_mstack VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm13n first_mstack EN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm14p first_masterf first_masterb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; weak keeper
xm14n first_masterf first_masterb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm15p first_master clocka_n first_masterf VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm15n first_master clocka_p first_masterf VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

xm16p first_slave clocka_n first_masterb VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the input gate
xm16n first_slave clocka_p first_masterb VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm17p first_q first_slave VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm17n first_q first_slave VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm18p first_slavef first_q VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; EN clears the slave keeper
xm19p first_slavef EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm18n first_slavef first_q first_sstack VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm19n first_sstack EN VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm110p first_slave clocka_p first_slavef VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm110n first_slave clocka_n first_slavef VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

xm21p second_master clocka_p first_q VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the first flop
xm21n second_master clocka_n first_q VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xm22p second_masterb second_master VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the first flop
xm23p second_masterb EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm22n second_masterb second_master second_mstack VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm23n second_mstack EN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm24p second_masterf second_masterb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as the first flop
xm24n second_masterf second_masterb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm25p second_master clocka_n second_masterf VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm25n second_master clocka_p second_masterf VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

xm26p second_slave clocka_n second_masterb VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the first flop
xm26n second_slave clocka_p second_masterb VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm27p second_q second_slave VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm27n second_q second_slave VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm28p second_slavef second_q VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as the first flop
xm29p second_slavef EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm28n second_slavef second_q second_sstack VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm29n second_sstack EN VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm210p second_slave clocka_p second_slavef VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm210n second_slave clocka_n second_slavef VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RETIMING ON THE SELECTED CKB EDGE
* The flop samples the phase-A release after its RC, so with BSEL high its sampling edge
* stays at least 0.2 ns from that transition, at every corner, for every offset of B from 0 to 0.8 ns.
xm31p third_master clockb_p delaya_out VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the first flop
xm31n third_master clockb_n delaya_out VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xm32p third_masterb third_master VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the first flop
xm33p third_masterb EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm32n third_masterb third_master third_mstack VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm33n third_mstack EN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm34p third_masterf third_masterb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as the first flop
xm34n third_masterf third_masterb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm35p third_master clockb_n third_masterf VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm35n third_master clockb_p third_masterf VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

xm36p third_slave clockb_n third_masterb VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the first flop
xm36n third_slave clockb_p third_masterb VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm37p third_q third_slave VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm37n third_q third_slave VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm38p third_slavef third_q VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as the first flop
xm39p third_slavef EN VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm38n third_slavef third_q third_sstack VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm39n third_sstack EN VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm310p third_slave clockb_p third_slavef VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm310n third_slave clockb_n third_slavef VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* RELEASE DELAY AND DRIVER, RSTA
* RSTA rises about 0.6 ns after the CKA rising edge at the pin, midway between the rising edges of the two A dividers'
* clocks (about 0.2 and 1.0 ns after it). An RC carries part of that delay because it moves less over the corners than gates.
* CKA and CKB must come from the bench pins ahead of the buffers, since the buffered clocks would push the release 0.2 ns later.
* EN must stay low for 2 ns or more, so that the RC has discharged before the next wake.
xmda1p delaya_in second_q VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the RC
xmda1n delaya_in second_q VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrda delaya_in delaya_rc VSSA rppd w=0.5u l=16u m=1 b=0 ; about 8 kohm
xcda delaya_rc VSSA cap_cmim w=3.6u l=3.6u ; about 20 fF, with the resistor about 0.2 ns
xmda2p delaya_out delaya_rc VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the slow RC edge
xmda2n delaya_out delaya_rc VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmda3p reseta_n delaya_out VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; EN low asserts at once, bypassing the delay
xmda4p reseta_n EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmda3n reseta_n delaya_out reseta_stack VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmda4n reseta_stack EN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmda5p RSTA reseta_n VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two dividers and the reset wire
xmda5n RSTA reseta_n VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RELEASE DELAY AND DRIVER, RSTB
xmdb1p delayb_in third_q VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the RC
xmdb1n delayb_in third_q VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdb delayb_in delayb_rc VSSA rppd w=0.5u l=16u m=1 b=0 ; about 8 kohm
xcdb delayb_rc VSSA cap_cmim w=3.6u l=3.6u ; about 20 fF, with the resistor about 0.2 ns
xmdb2p delayb_out delayb_rc VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; restores the slow RC edge
xmdb2n delayb_out delayb_rc VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdb3p resetb_n delayb_out VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; EN low asserts at once, bypassing the delay
xmdb4p resetb_n EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdb3n resetb_n delayb_out resetb_stack VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdb4n resetb_stack EN VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdb5p RSTB resetb_n VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two dividers and the reset wire
xmdb5n RSTB resetb_n VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends hs_clkctl
