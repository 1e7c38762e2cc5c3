.subckt hs_lane RXP RXN CKA CKB IREF EN CAL HALF BSEL D0_6 D0_5 D0_4 D0_3 D0_2 D0_1 D0_0 D1_6 D1_5
+ D1_4 D1_3 D1_2 D1_1 D1_0 D2_6 D2_5 D2_4 D2_3 D2_2 D2_1 D2_0 D3_6 D3_5 D3_4 D3_3 D3_2 D3_1 D3_0
+ D4_6 D4_5 D4_4 D4_3 D4_2 D4_1 D4_0 D5_6 D5_5 D5_4 D5_3 D5_2 D5_1 D5_0 D6_6 D6_5 D6_4 D6_3 D6_2
+ D6_1 D6_0 D7_6 D7_5 D7_4 D7_3 D7_2 D7_1 D7_0 D8_6 D8_5 D8_4 D8_3 D8_2 D8_1 D8_0 D9_6 D9_5 D9_4
+ D9_3 D9_2 D9_1 D9_0 D10_6 D10_5 D10_4 D10_3 D10_2 D10_1 D10_0 D11_6 D11_5 D11_4 D11_3 D11_2 D11_1
+ D11_0 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 Q16 Q17 Q18 Q19 Q20 Q21 Q22 Q23 CKL
+ VDDA VSSA

* FRONT END
xterm RXP RXN TP TN CAL EN VDDA VSSA hs_term
cw_term_p TP VSSA 15f
cw_term_n TN VSSA 15f
xctle TP TN CP CN ICTLE HALF VDDA VSSA hs_ctle
cw_ctle_p CP VSSA 20f
cw_ctle_n CN VSSA 20f
xfan CP CN FP FN IFAN VDDA VSSA hs_fanout
* fan-out wire runs past all twelve slicers
cw_fan_p FP VSSA 100f
cw_fan_n FN VSSA 100f

* BIAS
xbias IREF EN ICTLE IFAN IDAC11 IDAC10 IDAC9 IDAC8 IDAC7 IDAC6 IDAC5 IDAC4 IDAC3 IDAC2 IDAC1 IDAC0 VDDA VSSA hs_bias
cw_bias_ctle ICTLE VSSA 10f
cw_bias_fan IFAN VSSA 10f
cw_bias_dac0 IDAC0 VSSA 10f
cw_bias_dac1 IDAC1 VSSA 10f
cw_bias_dac2 IDAC2 VSSA 10f
cw_bias_dac3 IDAC3 VSSA 10f
cw_bias_dac4 IDAC4 VSSA 10f
cw_bias_dac5 IDAC5 VSSA 10f
cw_bias_dac6 IDAC6 VSSA 10f
cw_bias_dac7 IDAC7 VSSA 10f
cw_bias_dac8 IDAC8 VSSA 10f
cw_bias_dac9 IDAC9 VSSA 10f
cw_bias_dac10 IDAC10 VSSA 10f
cw_bias_dac11 IDAC11 VSSA 10f

* CLOCKS
xclk_a0 CKA CK_a0 CKB_a0 EN VDDA VSSA hs_clkbuf
cw_clk_a0 CK_a0 VSSA 40f
cw_clkb_a0 CKB_a0 VSSA 40f
xclk_a1 CKA CK_a1 CKB_a1 EN VDDA VSSA hs_clkbuf
cw_clk_a1 CK_a1 VSSA 40f
cw_clkb_a1 CKB_a1 VSSA 40f
xclk_b0 CKB CK_b0 CKB_b0 EN VDDA VSSA hs_clkbuf
cw_clk_b0 CK_b0 VSSA 40f
cw_clkb_b0 CKB_b0 VSSA 40f
xclk_b1 CKB CK_b1 CKB_b1 EN VDDA VSSA hs_clkbuf
cw_clk_b1 CK_b1 VSSA 40f
cw_clkb_b1 CKB_b1 VSSA 40f
* the release flops take the bench clocks at the pins through receivers of their own, which EN gates as well
xclkctl CKA CKB EN BSEL RSTA RSTB VDDA VSSA hs_clkctl
cw_rsta RSTA VSSA 20f
cw_rstb RSTB VSSA 20f
* dividers clock on the edge opposite their slicers
xdiv_a0 CKB_a0 RSTA CKD_a0 VDDA VSSA hs_div2
cw_ckd_a0 CKD_a0 VSSA 30f
xdiv_a1 CK_a1 RSTA CKD_a1 VDDA VSSA hs_div2
cw_ckd_a1 CKD_a1 VSSA 30f
xdiv_b0 CKB_b0 RSTB CKD_b0 VDDA VSSA hs_div2
cw_ckd_b0 CKD_b0 VSSA 30f
xdiv_b1 CK_b1 RSTB CKD_b1 VDDA VSSA hs_div2
cw_ckd_b1 CKD_b1 VSSA 30f
* logic clock from the phase-A even divider
xclk_logic CKD_a0 CKL CKLB EN VDDA VSSA hs_clkbuf
cw_ckl CKL VSSA 50f
cw_cklb CKLB VSSA 5f

* SLICERS
xslicer0 FP FN CK_a0 SP0 SN0 D0_6 D0_5 D0_4 D0_3 D0_2 D0_1 D0_0 IDAC0 EN VDDA VSSA hs_slicer
xlatch0 SP0 SN0 L0 LB0 VDDA VSSA hs_srlatch
xdemux0 L0 CKD_a0 Q0 Q1 VDDA VSSA hs_demux
cw_latch0 L0 VSSA 5f
cw_q0 Q0 VSSA 20f
cw_q1 Q1 VSSA 20f
xslicer1 FP FN CK_a0 SP1 SN1 D1_6 D1_5 D1_4 D1_3 D1_2 D1_1 D1_0 IDAC1 EN VDDA VSSA hs_slicer
xlatch1 SP1 SN1 L1 LB1 VDDA VSSA hs_srlatch
xdemux1 L1 CKD_a0 Q2 Q3 VDDA VSSA hs_demux
cw_latch1 L1 VSSA 5f
cw_q2 Q2 VSSA 20f
cw_q3 Q3 VSSA 20f
xslicer2 FP FN CK_a0 SP2 SN2 D2_6 D2_5 D2_4 D2_3 D2_2 D2_1 D2_0 IDAC2 EN VDDA VSSA hs_slicer
xlatch2 SP2 SN2 L2 LB2 VDDA VSSA hs_srlatch
xdemux2 L2 CKD_a0 Q4 Q5 VDDA VSSA hs_demux
cw_latch2 L2 VSSA 5f
cw_q4 Q4 VSSA 20f
cw_q5 Q5 VSSA 20f
xslicer3 FP FN CKB_a1 SP3 SN3 D3_6 D3_5 D3_4 D3_3 D3_2 D3_1 D3_0 IDAC3 EN VDDA VSSA hs_slicer
xlatch3 SP3 SN3 L3 LB3 VDDA VSSA hs_srlatch
xdemux3 L3 CKD_a1 Q6 Q7 VDDA VSSA hs_demux
cw_latch3 L3 VSSA 5f
cw_q6 Q6 VSSA 20f
cw_q7 Q7 VSSA 20f
xslicer4 FP FN CKB_a1 SP4 SN4 D4_6 D4_5 D4_4 D4_3 D4_2 D4_1 D4_0 IDAC4 EN VDDA VSSA hs_slicer
xlatch4 SP4 SN4 L4 LB4 VDDA VSSA hs_srlatch
xdemux4 L4 CKD_a1 Q8 Q9 VDDA VSSA hs_demux
cw_latch4 L4 VSSA 5f
cw_q8 Q8 VSSA 20f
cw_q9 Q9 VSSA 20f
xslicer5 FP FN CKB_a1 SP5 SN5 D5_6 D5_5 D5_4 D5_3 D5_2 D5_1 D5_0 IDAC5 EN VDDA VSSA hs_slicer
xlatch5 SP5 SN5 L5 LB5 VDDA VSSA hs_srlatch
xdemux5 L5 CKD_a1 Q10 Q11 VDDA VSSA hs_demux
cw_latch5 L5 VSSA 5f
cw_q10 Q10 VSSA 20f
cw_q11 Q11 VSSA 20f
xslicer6 FP FN CK_b0 SP6 SN6 D6_6 D6_5 D6_4 D6_3 D6_2 D6_1 D6_0 IDAC6 EN VDDA VSSA hs_slicer
xlatch6 SP6 SN6 L6 LB6 VDDA VSSA hs_srlatch
xdemux6 L6 CKD_b0 Q12 Q13 VDDA VSSA hs_demux
cw_latch6 L6 VSSA 5f
cw_q12 Q12 VSSA 20f
cw_q13 Q13 VSSA 20f
xslicer7 FP FN CK_b0 SP7 SN7 D7_6 D7_5 D7_4 D7_3 D7_2 D7_1 D7_0 IDAC7 EN VDDA VSSA hs_slicer
xlatch7 SP7 SN7 L7 LB7 VDDA VSSA hs_srlatch
xdemux7 L7 CKD_b0 Q14 Q15 VDDA VSSA hs_demux
cw_latch7 L7 VSSA 5f
cw_q14 Q14 VSSA 20f
cw_q15 Q15 VSSA 20f
xslicer8 FP FN CK_b0 SP8 SN8 D8_6 D8_5 D8_4 D8_3 D8_2 D8_1 D8_0 IDAC8 EN VDDA VSSA hs_slicer
xlatch8 SP8 SN8 L8 LB8 VDDA VSSA hs_srlatch
xdemux8 L8 CKD_b0 Q16 Q17 VDDA VSSA hs_demux
cw_latch8 L8 VSSA 5f
cw_q16 Q16 VSSA 20f
cw_q17 Q17 VSSA 20f
xslicer9 FP FN CKB_b1 SP9 SN9 D9_6 D9_5 D9_4 D9_3 D9_2 D9_1 D9_0 IDAC9 EN VDDA VSSA hs_slicer
xlatch9 SP9 SN9 L9 LB9 VDDA VSSA hs_srlatch
xdemux9 L9 CKD_b1 Q18 Q19 VDDA VSSA hs_demux
cw_latch9 L9 VSSA 5f
cw_q18 Q18 VSSA 20f
cw_q19 Q19 VSSA 20f
xslicer10 FP FN CKB_b1 SP10 SN10 D10_6 D10_5 D10_4 D10_3 D10_2 D10_1 D10_0 IDAC10 EN VDDA VSSA hs_slicer
xlatch10 SP10 SN10 L10 LB10 VDDA VSSA hs_srlatch
xdemux10 L10 CKD_b1 Q20 Q21 VDDA VSSA hs_demux
cw_latch10 L10 VSSA 5f
cw_q20 Q20 VSSA 20f
cw_q21 Q21 VSSA 20f
xslicer11 FP FN CKB_b1 SP11 SN11 D11_6 D11_5 D11_4 D11_3 D11_2 D11_1 D11_0 IDAC11 EN VDDA VSSA hs_slicer
xlatch11 SP11 SN11 L11 LB11 VDDA VSSA hs_srlatch
xdemux11 L11 CKD_b1 Q22 Q23 VDDA VSSA hs_demux
cw_latch11 L11 VSSA 5f
cw_q22 Q22 VSSA 20f
cw_q23 Q23 VSSA 20f
.ends hs_lane
