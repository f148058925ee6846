* Apprel analog top: every leaf block and the estimated wire load of each net between them
* Wire loads use the kit's cparasitic: 4 fF a static or short net, 8 fF a CML net beside the ring,
* 15 fF a net that crosses the block, 30 fF the reference and output nets to the pads.

.subckt pll_top ref_in clk_out_p clk_out_n
+ band0 band1 band2 band3 band4 rs0 rs1 rs2 rs3 preset cp_en bias_en
+ p0 p1 s0 s1 code0 code1 code2 code3 code4 mon_en cmp pe_big fb_pfd
+ VCC VDD GND

* BIAS
x_bias bias_en ib_vco ib_rlp ib_ref ib_rb0 ib_rb1 ib_rb2 ib_rb3 ib_psc ib_dff0 ib_dff1 ib_dff2
+ ib_c2c0 ib_c2c1 ib_c2c2 ib_m2c0 ib_m2c1 ib_out iref_cp vbg VCC VDD GND bias

* CONTROL BITS TO VCC
x_lvl band0 band1 band2 band3 band4 rs0 rs1 rs2 rs3 GND
+ b0h b1h b2h b3h b4h rs0h rs1h rs2h rs3h spare0h VCC VDD GND level_up
x_lvl_cp preset cp_en GND GND GND GND GND GND GND GND
+ preseth cp_enh spare1h spare2h spare3h spare4h spare5h spare6h spare7h spare8h VCC VDD GND level_up

* REFERENCE PATH
x_ref_buf ref_in ib_ref ref_p ref_n VCC VDD GND ref_buf
x_pulse ref_p ref_n ib_rlp isig icc b0h b1h b2h b3h b4h rl_p rl_n ctr_p ctr_n clr_p clr_n VCC GND rl_pulsegen
x_rb_rep ctr_p ctr_n ib_rb3 ctrb_p ctrb_n VCC GND ring_buf
x_dff_rep VCC clr_p ctrb_p ctrb_n clr_p clr_n ib_dff2 refq_p refq_n VCC GND cml_dff
x_c2c_ref refq_p refq_n ib_c2c2 ref_pfd VCC VDD GND cml2cmos

* OSCILLATOR
x_vi vctrl ib_vco isig icc VCC GND vco_vi
x_ring isig icc b0h b1h b2h b3h b4h rl_p rl_n rs0h rs1h rs2h rs3h
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n VCC GND ring_vco

* RING BUFFERS
x_rb_ret ph0p ph0n ib_rb0 retclk_p retclk_n VCC GND ring_buf
x_rb_psc ph1p ph1n ib_rb1 pscclk_p pscclk_n VCC GND ring_buf
x_rb_out ph3p ph3n ib_rb2 outclk_p outclk_n VCC GND ring_buf
x_out outclk_p outclk_n ib_out clk_out_p clk_out_n VCC GND out_buf

* FEEDBACK DIVIDER
x_psc pscclk_p pscclk_n mc_p mc_n ib_psc pout_p pout_n VCC GND presc45
x_c2c_clk pout_p pout_n ib_c2c0 cntclk VCC VDD GND cml2cmos
x_cnt cntclk p0 p1 s0 s1 mc tc VDD GND swallow_cnt
x_m2c_mc mc ib_m2c0 mc_p mc_n VCC VDD GND cmos2cml
x_m2c_tc tc ib_m2c1 tc_p tc_n VCC VDD GND cmos2cml
x_dff_psc tc_p tc_n pout_p pout_n VCC VCC ib_dff0 tcq_p tcq_n VCC GND cml_dff
x_dff_ret tcq_p tcq_n retclk_p retclk_n VCC VCC ib_dff1 fbq_p fbq_n VCC GND cml_dff
x_c2c_fb fbq_p fbq_n ib_c2c1 fb_pfd VCC VDD GND cml2cmos

* DETECTOR, PUMP, FILTER
x_pfd ref_pfd fb_pfd up dn pe_big VCC VDD GND pfd
x_cp up dn cp_enh preseth vmid iref_cp vctrl c1 VCC GND cp
x_lpf vctrl c1 GND lpf
x_mon vctrl code0 code1 code2 code3 code4 mon_en vbg vmid cmp VCC VDD GND vctrl_mon

* WIRE LOADS
xw_ref_in ref_in GND cparasitic C=30f
xw_clk_out_p clk_out_p GND cparasitic C=30f
xw_clk_out_n clk_out_n GND cparasitic C=30f
xw_ref_p ref_p GND cparasitic C=15f
xw_ref_n ref_n GND cparasitic C=15f
xw_rl_p rl_p GND cparasitic C=15f
xw_rl_n rl_n GND cparasitic C=15f
xw_ctr_p ctr_p GND cparasitic C=8f
xw_ctr_n ctr_n GND cparasitic C=8f
xw_clr_p clr_p GND cparasitic C=8f
xw_clr_n clr_n GND cparasitic C=8f
xw_ctrb_p ctrb_p GND cparasitic C=8f
xw_ctrb_n ctrb_n GND cparasitic C=8f
xw_retclk_p retclk_p GND cparasitic C=8f
xw_retclk_n retclk_n GND cparasitic C=8f
xw_refq_p refq_p GND cparasitic C=8f
xw_refq_n refq_n GND cparasitic C=8f
xw_fbq_p fbq_p GND cparasitic C=8f
xw_fbq_n fbq_n GND cparasitic C=8f
xw_ref_pfd ref_pfd GND cparasitic C=15f
xw_fb_pfd fb_pfd GND cparasitic C=15f
xw_ph0p ph0p GND cparasitic C=8f
xw_ph0n ph0n GND cparasitic C=8f
xw_ph1p ph1p GND cparasitic C=8f
xw_ph1n ph1n GND cparasitic C=8f
xw_ph2p ph2p GND cparasitic C=8f
xw_ph2n ph2n GND cparasitic C=8f
xw_ph3p ph3p GND cparasitic C=8f
xw_ph3n ph3n GND cparasitic C=8f
xw_pscclk_p pscclk_p GND cparasitic C=8f
xw_pscclk_n pscclk_n GND cparasitic C=8f
xw_outclk_p outclk_p GND cparasitic C=15f
xw_outclk_n outclk_n GND cparasitic C=15f
xw_pout_p pout_p GND cparasitic C=15f
xw_pout_n pout_n GND cparasitic C=15f
xw_mc_p mc_p GND cparasitic C=8f
xw_mc_n mc_n GND cparasitic C=8f
xw_tc_p tc_p GND cparasitic C=8f
xw_tc_n tc_n GND cparasitic C=8f
xw_tcq_p tcq_p GND cparasitic C=8f
xw_tcq_n tcq_n GND cparasitic C=8f
xw_cntclk cntclk GND cparasitic C=8f
xw_mc mc GND cparasitic C=4f
xw_tc tc GND cparasitic C=4f
xw_up up GND cparasitic C=8f
xw_dn dn GND cparasitic C=8f
xw_vctrl vctrl GND cparasitic C=30f
xw_c1 c1 GND cparasitic C=8f
xw_isig isig GND cparasitic C=15f
xw_icc icc GND cparasitic C=15f
xw_vmid vmid GND cparasitic C=15f
xw_vbg vbg GND cparasitic C=15f
xw_iref_cp iref_cp GND cparasitic C=15f
xw_ib_vco ib_vco GND cparasitic C=15f
xw_ib_rlp ib_rlp GND cparasitic C=15f
xw_ib_ref ib_ref GND cparasitic C=15f
xw_ib_rb0 ib_rb0 GND cparasitic C=15f
xw_ib_rb1 ib_rb1 GND cparasitic C=15f
xw_ib_rb2 ib_rb2 GND cparasitic C=15f
xw_ib_rb3 ib_rb3 GND cparasitic C=15f
xw_ib_psc ib_psc GND cparasitic C=15f
xw_ib_dff0 ib_dff0 GND cparasitic C=15f
xw_ib_dff1 ib_dff1 GND cparasitic C=15f
xw_ib_dff2 ib_dff2 GND cparasitic C=15f
xw_ib_c2c0 ib_c2c0 GND cparasitic C=15f
xw_ib_c2c1 ib_c2c1 GND cparasitic C=15f
xw_ib_c2c2 ib_c2c2 GND cparasitic C=15f
xw_ib_m2c0 ib_m2c0 GND cparasitic C=15f
xw_ib_m2c1 ib_m2c1 GND cparasitic C=15f
xw_ib_out ib_out GND cparasitic C=15f
xw_b0h b0h GND cparasitic C=4f
xw_b1h b1h GND cparasitic C=4f
xw_b2h b2h GND cparasitic C=4f
xw_b3h b3h GND cparasitic C=4f
xw_b4h b4h GND cparasitic C=4f
xw_rs0h rs0h GND cparasitic C=4f
xw_rs1h rs1h GND cparasitic C=4f
xw_rs2h rs2h GND cparasitic C=4f
xw_rs3h rs3h GND cparasitic C=4f
xw_preseth preseth GND cparasitic C=4f
xw_cp_enh cp_enh GND cparasitic C=4f
xw_pe_big pe_big GND cparasitic C=4f
xw_cmp cmp GND cparasitic C=4f
.ends pll_top
