cml_dff testbench, toggling at 3.2 GHz and cleared as in the reference path
.param fclk=3.2e9 per={1/fclk} edge=30p
.option method=trap rshunt=1e9
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vcct vcct 0 {vcc}
Vccr vccr 0 {vcc}

* RETIMER CLOCK THROUGH ITS OWN RING_BUF
Vsp sp 0 PULSE({vcc-0.3} {vcc} 0 {edge} {edge} {per/2-edge} {per})
Vsn sn 0 PULSE({vcc} {vcc-0.3} 0 {edge} {edge} {per/2-edge} {per})
Rsp sp in_p 50
Rsn sn in_n 50
Ib vcc ibb 50u
Xbuf in_p in_n ibb ck_p ck_n vcc 0 ring_buf

* TOGGLE FLOP, UNUSED CLEAR TIED TO VCC ON BOTH SIDES
It vcc ibt 50u
Xt tq_n tq_p ck_p ck_n vcc vcc ibt tq_p tq_n vcct 0 cml_dff
.ic v(tq_p)={vcc} v(tq_n)={vcc-0.3}
Ikt vcc ibkt 50u
Xkt tq_p tq_n ibkt tq_cmos vcc vdd 0 cml2cmos

* REPLICA TIE-OFF, D_P AT VCC AND D_N ON ITS OWN CLEAR
* 200 MHz clock and an 800 ps clear at 3.2 ns, both from 50 Ohm. The clear has the levels of rl_pulsegen,
* both sides 0.2 V below VCC when idle and 0.4 V apart while asserted.
Vrp rp 0 PULSE({vcc-0.3} {vcc} 0.5n {edge} {edge} {2.5n-edge} 5n)
Vrn rn 0 PULSE({vcc} {vcc-0.3} 0.5n {edge} {edge} {2.5n-edge} 5n)
Rrp rp rck_p 50
Rrn rn rck_n 50
Vcp cp 0 PULSE({vcc-0.2} {vcc} 3.2n {edge} {edge} {800p-edge} 20n)
Vcn cn 0 PULSE({vcc-0.2} {vcc-0.4} 3.2n {edge} {edge} {800p-edge} 20n)
Rcp cp clr_p 50
Rcn cn clr_n 50
Ir vcc ibr 50u
Xr vcc clr_p rck_p rck_n clr_p clr_n ibr rq_p rq_n vccr 0 cml_dff
Ikr vcc ibkr 50u
Xkr rq_p rq_n ibkr rq_cmos vcc vdd 0 cml2cmos

* An ideal 50 uA source into a bias diode at 0 V overflows the first Newton step,
* so every bias input starts near its diode voltage.
.nodeset v(ibb)=1 v(ibt)=1 v(ibkt)=1 v(ibr)=1 v(ibkr)=1

.control
set num_threads=1
tran 2p 8n
let vck = v(ck_p) - v(ck_n)
let vtq = v(tq_p) - v(tq_n)
let vrck = v(rck_p) - v(rck_n)
let vclr = v(clr_p) - v(clr_n)
let vrq = v(rq_p) - v(rq_n)

* TOGGLE AT 3.2 GHZ
meas tran tq1 when vtq=0 rise=6
meas tran tq2 when vtq=0 rise=7
meas tran tck_r when vck=0 rise=13
meas tran tckq when vtq=0 cross=13
meas tran tck1 when vck=0 rise=14
meas tran tckq1 when vtq=0 cross=14
let q_period_ps = (tq2 - tq1) * 1e12
let clk_to_q_ps = (tckq - tck_r) * 1e12
let clk_to_q_next_ps = (tckq1 - tck1) * 1e12
meas tran tq_hi max v(tq_p) from=5n to=8n
meas tran tq_lo min v(tq_p) from=5n to=8n
let q_swing_mv = (tq_hi - tq_lo) * 1e3
meas tran ccmos_hi max v(tq_cmos) from=5n to=8n
meas tran ccmos_lo min v(tq_cmos) from=5n to=8n

* CLEAR
meas tran tclr when vclr=0.2 rise=1
meas tran tclrq when vrq=0 fall=1 from=3.1n
meas tran trck when vrck=0 rise=2
meas tran trq when vrq=0 rise=1 from=4.5n
let clear_to_q_ps = (tclrq - tclr) * 1e12
let clk_to_q_after_clear_ps = (trq - trck) * 1e12

* HEADROOM
let vce_clear = v(xr.sclc) - v(xr.stail)
let vce_cascode = v(rq_p) - v(xr.sclc)
let vce_clear_ref = v(vccr) - v(xr.clrt)
let vce_clear_pair = v(xr.clry) - v(xr.clrt)
let vce_clock_follower = v(vccr) - v(xr.ckp)
meas tran vce_clear_max max vce_clear
meas tran vce_cascode_max max vce_cascode
meas tran vce_clear_ref_max max vce_clear_ref
meas tran vce_clear_pair_min min vce_clear_pair
meas tran vce_clock_follower_max max vce_clock_follower
meas tran vds_latch_tail_min min v(xr.stail)
let clock_high = (v(xt.ckp) + v(xt.ckn)) / 2 + abs(v(xt.ckp) - v(xt.ckn)) / 2
let tied_margin = clock_high - v(xt.clrv)
meas tran tied_margin_min min tied_margin from=1n to=8n
let replica_high = (v(xr.ckp) + v(xr.ckn)) / 2 + abs(v(xr.ckp) - v(xr.ckn)) / 2
let asserted_margin = v(xr.clrv) - replica_high
meas tran asserted_margin_max max asserted_margin from=3.1n to=4.1n

* SUPPLY
meas tran icc_t avg i(Vcct) from=5n to=8n
meas tran vsup avg v(vcct) from=5n to=8n
let current_ma = -icc_t * 1e3
let power_mw = -icc_t * vsup * 1e3

echo q_period_ps = $&q_period_ps
echo clk_to_q_ps = $&clk_to_q_ps
echo clk_to_q_next_ps = $&clk_to_q_next_ps
echo q_swing_mv = $&q_swing_mv
echo clear_to_q_ps = $&clear_to_q_ps
echo clk_to_q_after_clear_ps = $&clk_to_q_after_clear_ps
echo vce_clear_max = $&vce_clear_max
echo vce_cascode_max = $&vce_cascode_max
echo vce_clear_ref_max = $&vce_clear_ref_max
echo vce_clear_pair_min = $&vce_clear_pair_min
echo vce_clock_follower_max = $&vce_clock_follower_max
echo vds_latch_tail_min = $&vds_latch_tail_min
echo tied_clear_margin_v = $&tied_margin_min
echo asserted_clear_margin_v = $&asserted_margin_max
echo cmos_high = $&ccmos_hi
echo cmos_low = $&ccmos_lo
echo current_ma = $&current_ma
echo power_mw = $&power_mw
.endc
.end
