* pfd_cp: charge per cycle against phase offset, from CML edges through cml2cmos, the pfd, pump and filter

* SUPPLIES
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
Vbias_en bias_en 0 {vdd}
Vload bload 0 1
* The operating point fails without a path to ground at every node, and 1 TOhm adds 1 pA/V.
.option rshunt=1e12
* With the default abstol, the transient stops with a time step too small at the first fb edge (trap and
* gear alike). 100 pA is 0.001 fC over a cycle.
.option method=gear abstol=1e-10

* BIAS
* iref_cp feeds the pump and ib_c2c1, ib_c2c2 the two converters, as in the loop. The other outputs feed a 1 V node.
Xbias bias_en bload bload bload bload bload bload bload bload bload bload bload bload ib_c2c1 ib_c2c2 bload bload bload
+ iref_cp vbg VCC VDD 0 bias

* DETECTOR INPUTS
* CML edges at the retimer flops' 250 mV swing with 60 ps edges. fb lags ref by each offset for two
* cycles in turn (-150 to 150 ps), and every charge is taken over the second cycle of its offset.
.param hi={vcc} lo={vcc - 0.25}
Vrefq_p refq_p 0 pwl(
+ 0 {lo} 60000p {lo} 60060p {hi} 65000p {hi} 65060p {lo} 70000p {lo} 70060p {hi} 75000p {hi}
+ 75060p {lo} 80000p {lo} 80060p {hi} 85000p {hi} 85060p {lo} 90000p {lo} 90060p {hi} 95000p {hi}
+ 95060p {lo} 100000p {lo} 100060p {hi} 105000p {hi} 105060p {lo} 110000p {lo} 110060p {hi}
+ 115000p {hi} 115060p {lo} 120000p {lo} 120060p {hi} 125000p {hi} 125060p {lo} 130000p {lo}
+ 130060p {hi} 135000p {hi} 135060p {lo} 140000p {lo} 140060p {hi} 145000p {hi} 145060p {lo}
+ 150000p {lo} 150060p {hi} 155000p {hi} 155060p {lo} 160000p {lo} 160060p {hi} 165000p {hi}
+ 165060p {lo} 170000p {lo} 170060p {hi} 175000p {hi} 175060p {lo} 180000p {lo} 180060p {hi}
+ 185000p {hi} 185060p {lo} 190000p {lo} 190060p {hi} 195000p {hi} 195060p {lo}
+ )
Vrefq_n refq_n 0 pwl(
+ 0 {hi} 60000p {hi} 60060p {lo} 65000p {lo} 65060p {hi} 70000p {hi} 70060p {lo} 75000p {lo}
+ 75060p {hi} 80000p {hi} 80060p {lo} 85000p {lo} 85060p {hi} 90000p {hi} 90060p {lo} 95000p {lo}
+ 95060p {hi} 100000p {hi} 100060p {lo} 105000p {lo} 105060p {hi} 110000p {hi} 110060p {lo}
+ 115000p {lo} 115060p {hi} 120000p {hi} 120060p {lo} 125000p {lo} 125060p {hi} 130000p {hi}
+ 130060p {lo} 135000p {lo} 135060p {hi} 140000p {hi} 140060p {lo} 145000p {lo} 145060p {hi}
+ 150000p {hi} 150060p {lo} 155000p {lo} 155060p {hi} 160000p {hi} 160060p {lo} 165000p {lo}
+ 165060p {hi} 170000p {hi} 170060p {lo} 175000p {lo} 175060p {hi} 180000p {hi} 180060p {lo}
+ 185000p {lo} 185060p {hi} 190000p {hi} 190060p {lo} 195000p {lo} 195060p {hi}
+ )
Vfbq_p fbq_p 0 pwl(
+ 0 {lo} 59850p {lo} 59910p {hi} 64850p {hi} 64910p {lo} 69850p {lo} 69910p {hi} 74850p {hi}
+ 74910p {lo} 79900p {lo} 79960p {hi} 84900p {hi} 84960p {lo} 89900p {lo} 89960p {hi} 94900p {hi}
+ 94960p {lo} 99950p {lo} 100010p {hi} 104950p {hi} 105010p {lo} 109950p {lo} 110010p {hi}
+ 114950p {hi} 115010p {lo} 120000p {lo} 120060p {hi} 125000p {hi} 125060p {lo} 130000p {lo}
+ 130060p {hi} 135000p {hi} 135060p {lo} 140050p {lo} 140110p {hi} 145050p {hi} 145110p {lo}
+ 150050p {lo} 150110p {hi} 155050p {hi} 155110p {lo} 160100p {lo} 160160p {hi} 165100p {hi}
+ 165160p {lo} 170100p {lo} 170160p {hi} 175100p {hi} 175160p {lo} 180150p {lo} 180210p {hi}
+ 185150p {hi} 185210p {lo} 190150p {lo} 190210p {hi} 195150p {hi} 195210p {lo}
+ )
Vfbq_n fbq_n 0 pwl(
+ 0 {hi} 59850p {hi} 59910p {lo} 64850p {lo} 64910p {hi} 69850p {hi} 69910p {lo} 74850p {lo}
+ 74910p {hi} 79900p {hi} 79960p {lo} 84900p {lo} 84960p {hi} 89900p {hi} 89960p {lo} 94900p {lo}
+ 94960p {hi} 99950p {hi} 100010p {lo} 104950p {lo} 105010p {hi} 109950p {hi} 110010p {lo}
+ 114950p {lo} 115010p {hi} 120000p {hi} 120060p {lo} 125000p {lo} 125060p {hi} 130000p {hi}
+ 130060p {lo} 135000p {lo} 135060p {hi} 140050p {hi} 140110p {lo} 145050p {lo} 145110p {hi}
+ 150050p {hi} 150110p {lo} 155050p {lo} 155110p {hi} 160100p {hi} 160160p {lo} 165100p {lo}
+ 165160p {hi} 170100p {hi} 170160p {lo} 175100p {lo} 175160p {hi} 180150p {hi} 180210p {lo}
+ 185150p {lo} 185210p {hi} 190150p {hi} 190210p {lo} 195150p {lo} 195210p {hi}
+ )
xw_refq_p refq_p 0 cparasitic C=8f
xw_refq_n refq_n 0 cparasitic C=8f
xw_fbq_p fbq_p 0 cparasitic C=8f
xw_fbq_n fbq_n 0 cparasitic C=8f
Xc2c_ref refq_p refq_n ib_c2c2 ref_pfd VCC VDD 0 cml2cmos
Xc2c_fb fbq_p fbq_n ib_c2c1 fb_pfd VCC VDD 0 cml2cmos
xw_ref_pfd ref_pfd 0 cparasitic C=15f
xw_fb_pfd fb_pfd 0 cparasitic C=15f

* CONTROL BITS
* preset holds the filter at vmid until 40 ns, so the pump starts settled. The pump stays enabled.
Vpreset_logic preset_logic 0 pwl(0 {vdd} 40n {vdd} 40.02n 0)
Xlvl preset_logic VDD 0 0 0 0 0 0 0 0
+ preset_h en_h spare0 spare1 spare2 spare3 spare4 spare5 spare6 spare7 VCC VDD 0 level_up

* DETECTOR, PUMP, FILTER AND MONITOR
Xpfd ref_pfd fb_pfd up dn pe_big VCC VDD 0 pfd
Xcp up dn en_h preset_h vmid iref_cp pump c1 VCC 0 cp
Vmeter pump vctrl 0
Xlpf vctrl c1 0 lpf
Xmon vctrl VDD VDD VDD VDD 0 VDD vbg vmid cmp VCC VDD 0 vctrl_mon
* pe_big drives the lock logic's synchroniser, estimated at 5 fF
Cpe pe_big 0 5f

.control
set num_threads=1
save v(up) v(dn) v(vctrl) v(VCC) v(VDD) v(pe_big) i(Vmeter)
tran 4p 200n 0 4p

* CHARGE PER CYCLE
meas tran q_m150 INTEG i(Vmeter) FROM=68n TO=78n
let charge_fc_m150 = q_m150 * 1e15
echo "charge_fc_m150 = $&charge_fc_m150"
meas tran flag_m150 FIND v(pe_big) AT=78n
let pe_big_m150 = flag_m150 / v(VDD)[0]
echo "pe_big_m150 = $&pe_big_m150"
meas tran q_m100 INTEG i(Vmeter) FROM=88n TO=98n
let charge_fc_m100 = q_m100 * 1e15
echo "charge_fc_m100 = $&charge_fc_m100"
meas tran flag_m100 FIND v(pe_big) AT=98n
let pe_big_m100 = flag_m100 / v(VDD)[0]
echo "pe_big_m100 = $&pe_big_m100"
meas tran q_m50 INTEG i(Vmeter) FROM=108n TO=118n
let charge_fc_m50 = q_m50 * 1e15
echo "charge_fc_m50 = $&charge_fc_m50"
meas tran flag_m50 FIND v(pe_big) AT=118n
let pe_big_m50 = flag_m50 / v(VDD)[0]
echo "pe_big_m50 = $&pe_big_m50"
meas tran q_0 INTEG i(Vmeter) FROM=128n TO=138n
let charge_fc_0 = q_0 * 1e15
echo "charge_fc_0 = $&charge_fc_0"
meas tran flag_0 FIND v(pe_big) AT=138n
let pe_big_0 = flag_0 / v(VDD)[0]
echo "pe_big_0 = $&pe_big_0"
meas tran q_p50 INTEG i(Vmeter) FROM=148n TO=158n
let charge_fc_p50 = q_p50 * 1e15
echo "charge_fc_p50 = $&charge_fc_p50"
meas tran flag_p50 FIND v(pe_big) AT=158n
let pe_big_p50 = flag_p50 / v(VDD)[0]
echo "pe_big_p50 = $&pe_big_p50"
meas tran q_p100 INTEG i(Vmeter) FROM=168n TO=178n
let charge_fc_p100 = q_p100 * 1e15
echo "charge_fc_p100 = $&charge_fc_p100"
meas tran flag_p100 FIND v(pe_big) AT=178n
let pe_big_p100 = flag_p100 / v(VDD)[0]
echo "pe_big_p100 = $&pe_big_p100"
meas tran q_p150 INTEG i(Vmeter) FROM=188n TO=198n
let charge_fc_p150 = q_p150 * 1e15
echo "charge_fc_p150 = $&charge_fc_p150"
meas tran flag_p150 FIND v(pe_big) AT=198n
let pe_big_p150 = flag_p150 / v(VDD)[0]
echo "pe_big_p150 = $&pe_big_p150"

* GAIN AGAINST 20 UA TIMES THE OFFSET
let gain_ratio = (q_p100 - q_m100) / (2 * 20u * 100p)
let gain_ratio_lead = (q_p100 - q_0) / (20u * 100p)
let gain_ratio_lag = (q_0 - q_m100) / (20u * 100p)
echo "gain_ratio = $&gain_ratio"
echo "gain_ratio_lead = $&gain_ratio_lead"
echo "gain_ratio_lag = $&gain_ratio_lag"

* STATIC OFFSET AT ZERO
* The on-time is the width of up at the pump's input in the zero-offset cycle.
let half = v(VCC)[0] / 2
meas tran up_rise WHEN v(up)=$&half RISE=1 FROM=129n
meas tran up_fall WHEN v(up)=$&half FALL=1 FROM=129n
meas tran vctrl_v FIND v(vctrl) AT=130n
let on_time_ps = (up_fall - up_rise) * 1e12
let residue_fc = charge_fc_0
let static_offset_ps = 10 + abs(q_0) / 20u * 1e12 + 0.01 * on_time_ps
echo "vctrl_v = $&vctrl_v"
echo "on_time_ps = $&on_time_ps"
echo "residue_fc = $&residue_fc"
echo "static_offset_ps = $&static_offset_ps"
echo "static_offset_budget_ps = 17.6"
.endc
.end
