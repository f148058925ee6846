divider: prescaler, converters and swallow counter closed on themselves

.param fin=2.8e9
.param n_div=28
.param tin={1/fin}
.param edge=30p
.param tstop=62n

* PROGRAM WORDS FROM N
.param pcode={floor(n_div/4)-6}
.param scode={n_div-4*floor(n_div/4)}
.param p1v={floor(pcode/2)}
.param p0v={pcode-2*floor(pcode/2)}
.param s1v={floor(scode/2)}
.param s0v={scode-2*floor(scode/2)}

* SUPPLIES RAMPED FROM ZERO, SO THE COUNTER STARTS FROM WHATEVER STATE POWER-UP LEAVES
Vcc VCC 0 PWL(0 0 1n {vcc})
Vdd VDD 0 PWL(0 0 1n {vdd})
Vpsc VCCP 0 PWL(0 0 1n {vcc})
Vcnt VDDC 0 PWL(0 0 1n {vdd})
Ibuf VCC ibuf 50u
Ipsc VCCP ibias 50u
Ic2c VCC ibc2c 50u
Imc VCC ibmc 50u
Itc VCC ibtc 50u

* RING CLOCK THROUGH 50 OHM AND ITS RING_BUF
Vckp srcp 0 PULSE({vcc-0.3} {vcc} 0 {edge} {edge} {tin/2-edge} {tin})
Vckn srcn 0 PULSE({vcc} {vcc-0.3} 0 {edge} {edge} {tin/2-edge} {tin})
Rckp srcp inp 50
Rckn srcn inn 50
Xbuf inp inn ibuf clk_p clk_n VCC 0 ring_buf

* PROGRAM PINS
Vp0 p0 0 {p0v*vdd}
Vp1 p1 0 {p1v*vdd}
Vs0 s0 0 {s0v*vdd}
Vs1 s1 0 {s1v*vdd}

* DIVIDER LOOP
Xpsc clk_p clk_n mc_p mc_n ibias out_p out_n VCCP 0 presc45
Xc2c out_p out_n ibc2c cnt_clk VCC VDD 0 cml2cmos
Xcnt cnt_clk p0 p1 s0 s1 mc tc VDDC 0 swallow_cnt
Xmc mc ibmc mc_p mc_n VCC VDD 0 cmos2cml
Xtc tc ibtc tc_p tc_n VCC VDD 0 cmos2cml

* ESTIMATED LOADS OF THE TWO CML_DFF INPUTS, 5 FF A SIDE
Cdffp out_p 0 5f
Cdffn out_n 0 5f
Ctcp tc_p 0 5f
Ctcn tc_n 0 5f

.tran 5p {tstop} 0 5p uic
.options method=trap

.meas tran period_a trig v(tc) val={vdd/2} rise=3 targ v(tc) val={vdd/2} rise=4
.meas tran period_b trig v(tc) val={vdd/2} rise=4 targ v(tc) val={vdd/2} rise=5
.meas tran count_a param='period_a*fin'
.meas tran count_b param='period_b*fin'
.meas tran ipsc avg i(Vpsc) from=10n to={tstop}
.meas tran icnt avg i(Vcnt) from=10n to={tstop}
.meas tran presc_mw param='-1000*ipsc*vcc'
.meas tran counter_mw param='-1000*icnt*vdd'

.control
set num_threads=1
run
let outd = v(out_p) - v(out_n)
let ckd = v(clk_p) - v(clk_n)
let mcd = v(mc_p) - v(mc_n)
let tcd = v(tc_p) - v(tc_n)
wrdata divider_waves outd ckd mcd tcd v(tc) v(cnt_clk)

* INPUT PERIOD FROM THE CLOCK ITSELF
meas tran t_ck5 when ckd=0 rise=20
meas tran t_ck6 when ckd=0 rise=21
let tin_s = t_ck6 - t_ck5

* PATH FROM THE COUNTER CLOCK EDGE TO TC AT THE CML SIDE
* Edges are taken after the third terminal count to skip the power-up transient.
meas tran t_settled when v(tc)=0.6 rise=3
meas tran t_tc when tcd=0 rise=1 from=$&t_settled
meas tran t_out when outd=0 rise=last to=$&t_tc
meas tran t_clk when ckd=0 rise=last to=$&t_out
let presc_delay_ps = 1e12*(t_out - t_clk)
let tc_path_ps = 1e12*(t_tc - t_out)
print presc_delay_ps tc_path_ps

* MC PATH, ONLY WHEN S IS NOT ZERO
* The window closes four input periods after the sampling edge, setup not subtracted.
let swallow = vecmax(v(s0)) + vecmax(v(s1))
if swallow > 0.1
  meas tran t_mc when mcd=0 rise=1 from=$&t_settled
  meas tran t_mcout when outd=0 rise=last to=$&t_mc
  meas tran t_mcf when mcd=0 fall=1 from=$&t_settled
  meas tran t_mcfout when outd=0 rise=last to=$&t_mcf
  let mc_path_ps = 1e12*(t_mc - t_mcout)
  let mc_fall_ps = 1e12*(t_mcf - t_mcfout)
  if mc_fall_ps > mc_path_ps
    let mc_path_ps = mc_fall_ps
  end
  let mc_margin_ps = 1e12*4*tin_s - presc_delay_ps - mc_path_ps
  print mc_path_ps mc_margin_ps
end
let path_margin_ps = 1e12*4*tin_s - presc_delay_ps - tc_path_ps
print path_margin_ps
* Batch mode runs the deck again after this block unless it quits here.
quit
.endc

.end
