cml2cmos: delay, edges and current into the detector input at 800 MHz, fed by the retimer flops

.param fin=800e6
.param tin={1/fin}
.param fclk=3.2e9
.param tclk={1/fclk}
.param edge=60p

* RING PHASE LEVELS AT THE CORNER
* Top level and swing of the ring phases near 3.2 GHz on the ring_vco testbench: band 9 at typical, 2 at slow
* and 17 at fast, VCTRL 1.3 V, strength 0. The shape is the typical one, within 6 mV of the others.
.param ring_top={vcc < 2.45 ? 0.0142 : 0.0160}
.param ring_swing={vcc < 2.45 ? 0.2500 : (vcc > 2.55 ? 0.2940 : 0.2650)}

* SUPPLIES
* The blocks' supplies ramp from zero, because the operating point with the bias block fails on full
* supplies. The bias block sits on its own steady supplies so that the operating point solves its loop.
Vcc VCC 0 PWL(0 0 1n {vcc})
Vdd VDD 0 PWL(0 0 1n {vdd})
Vcvt VCCX 0 PWL(0 0 1n {vcc})
Vdvt VDDX 0 PWL(0 0 1n {vdd})
Vcc_bias vcc_bias 0 {vcc}
Vdd_bias vdd_bias 0 {vdd}

* BIAS
Xbias vdd_bias sp sp sp ibrb sp sp sp sp sp ibdf ibdr sp ibfb ibref ibm sp sp iref_cp vbg vcc_bias vdd_bias 0 bias
XMsp sp sp 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=11
XMcp iref_cp iref_cp 0 0 sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=1
Cvbg vbg 0 20f

* RING PHASES
* Running the ring with its control and bias costs more than the converters, so ph0 replays
* the ring's own waveform (ph1 of the ring_vco testbench near 3.2 GHz) as its first five harmonics, at 3.2 GHz.
.subckt ring_phase out VCC delay=0
Bphase out 0 V=max(v(VCC) - {ring_top} - {ring_swing}*(0.5019
+ + 0.5025*cos({2*pi/tclk}*(time - {delay}) + 1.5378) + 0.0395*cos({4*pi/tclk}*(time - {delay}) - 1.7897)
+ + 0.0271*cos({6*pi/tclk}*(time - {delay}) + 2.3552) + 0.0074*cos({8*pi/tclk}*(time - {delay}) + 0.2973)
+ + 0.0093*cos({10*pi/tclk}*(time - {delay}) - 1.9297)), 0)
.ends ring_phase
Xph0p ph0p VCC ring_phase delay={0.873*tclk}
Xph0n ph0n VCC ring_phase delay={0.373*tclk}
Xrb_ret ph0p ph0n ibrb ck_p ck_n VCC 0 ring_buf

* CML DATA AT 800 MHZ FROM THE RETIMER FLOPS
* The square wave stands for the once-a-cycle feedback and reference edges, at the counter clock's rate.
Vd d 0 PULSE(0 {vdd} 0.6n {edge} {edge} {tin/2-edge} {tin})
Xm2c d ibm d_p d_n VCC VDD 0 cmos2cml
Xdff_ref d_p d_n ck_p ck_n VCC VCC ibdr in_p in_n VCC 0 cml_dff
Xdff_fb d_p d_n ck_p ck_n VCC VCC ibdf fbq_p fbq_n VCC 0 cml_dff

* TWO CONVERTERS INTO THE TWO DETECTOR INPUTS, THE MEASURED ONE ON ITS OWN SUPPLIES
Xref in_p in_n ibref ref VCCX VDDX 0 cml2cmos
Xfb fbq_p fbq_n ibfb fb VCC VDD 0 cml2cmos
Xpfd ref fb up dn pe_big VCC VDD 0 pfd

* WIRE LOADS
Xw_ph0p ph0p 0 cparasitic C=8f
Xw_ph0n ph0n 0 cparasitic C=8f
Xw_ck_p ck_p 0 cparasitic C=8f
Xw_ck_n ck_n 0 cparasitic C=8f
Xw_d_p d_p 0 cparasitic C=8f
Xw_d_n d_n 0 cparasitic C=8f
Xw_refq_p in_p 0 cparasitic C=8f
Xw_refq_n in_n 0 cparasitic C=8f
Xw_fbq_p fbq_p 0 cparasitic C=8f
Xw_fbq_n fbq_n 0 cparasitic C=8f
Xw_ref_pfd ref 0 cparasitic C=15f
Xw_fb_pfd fb 0 cparasitic C=15f
Xw_up up 0 cparasitic C=8f
Xw_dn dn 0 cparasitic C=8f
Xw_pe_big pe_big 0 cparasitic C=4f
Xw_ibref ibref 0 cparasitic C=15f
Xw_ibfb ibfb 0 cparasitic C=15f

.tran 4p 12n 0 4p
.options method=trap

.control
set num_threads=1
run
let vccv = v(VCCX)[length(v(VCCX)) - 1]
let vddv = v(VDDX)[length(v(VDDX)) - 1]
let input_mid = vccv - 0.15
let half = vddv / 2
let low_level = 0.2 * vddv
let high_level = 0.8 * vddv

* EDGES AFTER THE SUPPLY RAMP, EACH OUTPUT EDGE FROM ITS OWN INPUT EDGE
meas tran t_in_rise when v(in_p)=$&input_mid rise=1 from=5n
meas tran t_in_fall when v(in_p)=$&input_mid fall=1 from=$&t_in_rise
meas tran t_out_rise when v(ref)=$&half rise=1 from=$&t_in_rise
meas tran t_out_fall when v(ref)=$&half fall=1 from=$&t_in_fall
meas tran t_20 when v(ref)=$&low_level rise=1 from=$&t_in_rise
meas tran t_80 when v(ref)=$&high_level rise=1 from=$&t_20
meas tran t_80f when v(ref)=$&high_level fall=1 from=$&t_in_fall
meas tran t_20f when v(ref)=$&low_level fall=1 from=$&t_80f
meas tran t_next when v(ref)=$&half rise=1 from=$&t_out_fall
let delay_rise = t_out_rise - t_in_rise
let delay_fall = t_out_fall - t_in_fall
let high_time = t_out_fall - t_out_rise
meas tran out_max max v(ref) from=5n to=12n
meas tran out_min min v(ref) from=5n to=12n
meas tran icc avg i(Vcvt) from=5n to=10n
meas tran idd avg i(Vdvt) from=5n to=10n
let delay_rise_ps = delay_rise * 1e12
let delay_fall_ps = delay_fall * 1e12
let rise_ps = (t_80 - t_20) * 1e12
let fall_ps = (t_20f - t_80f) * 1e12
let duty_pct = 100 * high_time / (t_next - t_out_rise)
let vcc_mw = -1000 * icc * vccv
let vdd_mw = -1000 * idd * vddv
echo delay_rise = $&delay_rise
echo delay_fall = $&delay_fall
echo high_time = $&high_time
echo delay_rise_ps = $&delay_rise_ps
echo delay_fall_ps = $&delay_fall_ps
echo rise_ps = $&rise_ps
echo fall_ps = $&fall_ps
echo duty_pct = $&duty_pct
echo vcc_mw = $&vcc_mw
echo vdd_mw = $&vdd_mw
* Batch mode runs the deck again after this block unless it quits here.
quit
.endc

.end
