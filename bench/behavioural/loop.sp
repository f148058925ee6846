Apprel behavioural loop at band 16 and N = 28

* SUPPLIES
Vvcc vcc_source 0 {vcc}
Rvcc vcc_source VCC 0.5
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source VDD 0.5
Vcml_low VCC cml_low 0.3 $ low CML level for tied inputs

* REFERENCE
* The first edge puts the pulse centre 100 ps ahead of the stage 0 crossing that the counter, starting
* from its reset state, sends to the detector, so the loop starts with 100 ps of phase error.
Vref ref_source 0 PULSE(0 {vdd} 0.462n 100p 100p 4.9n 10n)
Rref ref_source ref_in 50

* CONTROL BITS AND BIAS
* Band 16, strength 8 and preset off.
x_lvl 0 0 0 0 VDD 0 0 0 VDD 0 b0 b1 b2 b3 b4 rs0 rs1 rs2 rs3 preset VCC VDD 0 level_up
x_bias VDD ib_vco ib_rlp ib_ref ib_rb0 ib_rb1 ib_rb2 ib_rb3 ib_psc ib_dff0 ib_dff1 ib_dff2
+ ib_c2c0 ib_c2c1 ib_c2c2 ib_m2c0 ib_m2c1 ib_out iref_cp vbg VCC VDD 0 bias

* REFERENCE PATH
x_ref_buf ref_in ib_ref ref_p ref_n VCC VDD 0 ref_buf
x_pulse ref_p ref_n ib_rlp rl_p rl_n ctr_p ctr_n clr_p clr_n VCC 0 rl_pulsegen
x_rb_rep ctr_p ctr_n ib_rb3 rep_clk_p rep_clk_n VCC 0 ring_buf
x_dff_rep VCC cml_low rep_clk_p rep_clk_n clr_p clr_n ib_dff2 ref_cml_p ref_cml_n VCC 0 cml_dff
x_c2c_ref ref_cml_p ref_cml_n ib_c2c2 ref_pfd VCC VDD 0 cml2cmos

* OSCILLATOR
x_vi vctrl ib_vco isig icc VCC 0 vco_vi
x_ring isig icc b0 b1 b2 b3 b4 rl_p rl_n rs0 rs1 rs2 rs3 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n VCC 0 ring_vco
x_rb_ret ph0p ph0n ib_rb0 ret_clk_p ret_clk_n VCC 0 ring_buf
x_rb_psc ph1p ph1n ib_rb1 psc_clk_p psc_clk_n VCC 0 ring_buf
x_rb_out ph3p ph3n ib_rb2 out_in_p out_in_n VCC 0 ring_buf
x_out out_in_p out_in_n ib_out clk_out_p clk_out_n VCC 0 out_buf
Cout_p clk_out_p 0 150f
Cout_n clk_out_n 0 150f

* DIVIDER, N = 4P + S WITH P = 7 AND S = 0
x_psc psc_clk_p psc_clk_n mc_cml_p mc_cml_n ib_psc psc_out_p psc_out_n VCC 0 presc45
x_c2c_clk psc_out_p psc_out_n ib_c2c0 count_clk VCC VDD 0 cml2cmos
x_cnt count_clk VDD 0 0 0 mc tc VDD 0 swallow_cnt
x_m2c_mc mc ib_m2c0 mc_cml_p mc_cml_n VCC VDD 0 cmos2cml
x_m2c_tc tc ib_m2c1 tc_cml_p tc_cml_n VCC VDD 0 cmos2cml

* FEEDBACK RETIMING
x_dff_psc tc_cml_p tc_cml_n psc_out_p psc_out_n cml_low VCC ib_dff0 tc_psc_p tc_psc_n VCC 0 cml_dff
x_dff_ret tc_psc_p tc_psc_n ret_clk_p ret_clk_n cml_low VCC ib_dff1 fb_cml_p fb_cml_n VCC 0 cml_dff
x_c2c_fb fb_cml_p fb_cml_n ib_c2c1 fb_pfd VCC VDD 0 cml2cmos

* DETECTOR, PUMP AND FILTER
x_pfd ref_pfd fb_pfd up dn pe_big VCC VDD 0 pfd
x_cp up dn VCC preset vmid iref_cp vctrl c1 VCC 0 cp
x_lpf vctrl c1 0 lpf
x_mon vctrl 0 0 0 0 VDD VDD vbg vmid cmp VCC VDD 0 vctrl_mon

* RUN
* VCTRL starts at 1.25 V, which gives 2.8 GHz in band 16.
.ic v(vctrl)=1.25 v(c1)=1.25
.save v(ref_pfd) v(fb_pfd) v(vctrl) v(clk_out_p) v(clk_out_n)
.tran 1p 400n 0 7p

.control
run
wrdata loop.txt v(ref_pfd) v(fb_pfd) v(vctrl) v(clk_out_p) v(clk_out_n)
.endc

.end
