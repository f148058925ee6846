* pfd with cp and lpf: pulse widths, charge per cycle and lock flag against phase offset

* SUPPLIES
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
Iref VCC iref 20u
Ven en 0 {vcc}
Vpreset preset 0 0
Vpre vpre 0 1.25

* REFERENCE AND FEEDBACK
* Both come through 50 Ohm with 50 ps edges and 10 fF of wire. fb lags ref by each offset for three
* cycles in turn (-200 to 200 ps), and every figure is taken in the third cycle of its offset.
Vref refs 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Rref refs ref 50
Cref ref 0 10f
Vfb fbs 0 pwl(
+ 0 0 1800p 0 1850p {vdd} 6800p {vdd} 6850p 0 11800p 0
+ 11850p {vdd} 16800p {vdd} 16850p 0 21800p 0 21850p {vdd} 26800p {vdd}
+ 26850p 0 31850p 0 31900p {vdd} 36850p {vdd} 36900p 0 41850p 0
+ 41900p {vdd} 46850p {vdd} 46900p 0 51850p 0 51900p {vdd} 56850p {vdd}
+ 56900p 0 61900p 0 61950p {vdd} 66900p {vdd} 66950p 0 71900p 0
+ 71950p {vdd} 76900p {vdd} 76950p 0 81900p 0 81950p {vdd} 86900p {vdd}
+ 86950p 0 91950p 0 92000p {vdd} 96950p {vdd} 97000p 0 101950p 0
+ 102000p {vdd} 106950p {vdd} 107000p 0 111950p 0 112000p {vdd} 116950p {vdd}
+ 117000p 0 122000p 0 122050p {vdd} 127000p {vdd} 127050p 0 132000p 0
+ 132050p {vdd} 137000p {vdd} 137050p 0 142000p 0 142050p {vdd} 147000p {vdd}
+ 147050p 0 152050p 0 152100p {vdd} 157050p {vdd} 157100p 0 162050p 0
+ 162100p {vdd} 167050p {vdd} 167100p 0 172050p 0 172100p {vdd} 177050p {vdd}
+ 177100p 0 182100p 0 182150p {vdd} 187100p {vdd} 187150p 0 192100p 0
+ 192150p {vdd} 197100p {vdd} 197150p 0 202100p 0 202150p {vdd} 207100p {vdd}
+ 207150p 0 212150p 0 212200p {vdd} 217150p {vdd} 217200p 0 222150p 0
+ 222200p {vdd} 227150p {vdd} 227200p 0 232150p 0 232200p {vdd} 237150p {vdd}
+ 237200p 0 242200p 0 242250p {vdd} 247200p {vdd} 247250p 0 252200p 0
+ 252250p {vdd} 257200p {vdd} 257250p 0 262200p 0 262250p {vdd} 267200p {vdd}
+ 267250p 0
+ )
Rfb fbs fb 50
Cfb fb 0 10f

* DEVICES UNDER TEST
Xpfd ref fb up dn pe_big VCC VDD 0 pfd
Xcp up dn en preset vpre iref pump c1 VCC 0 cp
Vmeter pump vctrl 0
Xlpf vctrl c1 0 lpf
* pe_big drives the lock logic's synchroniser, estimated at 5 fF
Cpe pe_big 0 5f

.ic v(vctrl)=1.25 v(c1)=1.25

.control
set num_threads=1
save v(up) v(dn) v(pe_big) v(VCC) v(VDD) i(Vmeter)
tran 2p 272n 0 2p
let half = v(VCC)[0] / 2
let logic = v(VDD)[0]
let up_width_m200 = -1
let dn_width_m200 = -1
meas tran up_width_m200 TRIG v(up) VAL=$&half TD=21.5n RISE=1 TARG v(up) VAL=$&half TD=21.5n FALL=1
meas tran dn_width_m200 TRIG v(dn) VAL=$&half TD=21.5n RISE=1 TARG v(dn) VAL=$&half TD=21.5n FALL=1
meas tran q_m200 INTEG i(Vmeter) FROM=20.5n TO=30.5n
meas tran flag_m200 FIND v(pe_big) AT=30.5n
let up_width_ps_m200 = up_width_m200 * 1e12
let dn_width_ps_m200 = dn_width_m200 * 1e12
let charge_fc_m200 = q_m200 * 1e15
let pe_big_m200 = flag_m200 / logic
echo "up_width_ps_m200 = $&up_width_ps_m200"
echo "dn_width_ps_m200 = $&dn_width_ps_m200"
echo "charge_fc_m200 = $&charge_fc_m200"
echo "pe_big_m200 = $&pe_big_m200"
let up_width_m150 = -1
let dn_width_m150 = -1
meas tran up_width_m150 TRIG v(up) VAL=$&half TD=51.5n RISE=1 TARG v(up) VAL=$&half TD=51.5n FALL=1
meas tran dn_width_m150 TRIG v(dn) VAL=$&half TD=51.5n RISE=1 TARG v(dn) VAL=$&half TD=51.5n FALL=1
meas tran q_m150 INTEG i(Vmeter) FROM=50.5n TO=60.5n
meas tran flag_m150 FIND v(pe_big) AT=60.5n
let up_width_ps_m150 = up_width_m150 * 1e12
let dn_width_ps_m150 = dn_width_m150 * 1e12
let charge_fc_m150 = q_m150 * 1e15
let pe_big_m150 = flag_m150 / logic
echo "up_width_ps_m150 = $&up_width_ps_m150"
echo "dn_width_ps_m150 = $&dn_width_ps_m150"
echo "charge_fc_m150 = $&charge_fc_m150"
echo "pe_big_m150 = $&pe_big_m150"
let up_width_m100 = -1
let dn_width_m100 = -1
meas tran up_width_m100 TRIG v(up) VAL=$&half TD=81.5n RISE=1 TARG v(up) VAL=$&half TD=81.5n FALL=1
meas tran dn_width_m100 TRIG v(dn) VAL=$&half TD=81.5n RISE=1 TARG v(dn) VAL=$&half TD=81.5n FALL=1
meas tran q_m100 INTEG i(Vmeter) FROM=80.5n TO=90.5n
meas tran flag_m100 FIND v(pe_big) AT=90.5n
let up_width_ps_m100 = up_width_m100 * 1e12
let dn_width_ps_m100 = dn_width_m100 * 1e12
let charge_fc_m100 = q_m100 * 1e15
let pe_big_m100 = flag_m100 / logic
echo "up_width_ps_m100 = $&up_width_ps_m100"
echo "dn_width_ps_m100 = $&dn_width_ps_m100"
echo "charge_fc_m100 = $&charge_fc_m100"
echo "pe_big_m100 = $&pe_big_m100"
let up_width_m050 = -1
let dn_width_m050 = -1
meas tran up_width_m050 TRIG v(up) VAL=$&half TD=111.5n RISE=1 TARG v(up) VAL=$&half TD=111.5n FALL=1
meas tran dn_width_m050 TRIG v(dn) VAL=$&half TD=111.5n RISE=1 TARG v(dn) VAL=$&half TD=111.5n FALL=1
meas tran q_m050 INTEG i(Vmeter) FROM=110.5n TO=120.5n
meas tran flag_m050 FIND v(pe_big) AT=120.5n
let up_width_ps_m050 = up_width_m050 * 1e12
let dn_width_ps_m050 = dn_width_m050 * 1e12
let charge_fc_m050 = q_m050 * 1e15
let pe_big_m050 = flag_m050 / logic
echo "up_width_ps_m050 = $&up_width_ps_m050"
echo "dn_width_ps_m050 = $&dn_width_ps_m050"
echo "charge_fc_m050 = $&charge_fc_m050"
echo "pe_big_m050 = $&pe_big_m050"
let up_width_0 = -1
let dn_width_0 = -1
meas tran up_width_0 TRIG v(up) VAL=$&half TD=141.5n RISE=1 TARG v(up) VAL=$&half TD=141.5n FALL=1
meas tran dn_width_0 TRIG v(dn) VAL=$&half TD=141.5n RISE=1 TARG v(dn) VAL=$&half TD=141.5n FALL=1
meas tran q_0 INTEG i(Vmeter) FROM=140.5n TO=150.5n
meas tran flag_0 FIND v(pe_big) AT=150.5n
let up_width_ps_0 = up_width_0 * 1e12
let dn_width_ps_0 = dn_width_0 * 1e12
let charge_fc_0 = q_0 * 1e15
let pe_big_0 = flag_0 / logic
echo "up_width_ps_0 = $&up_width_ps_0"
echo "dn_width_ps_0 = $&dn_width_ps_0"
echo "charge_fc_0 = $&charge_fc_0"
echo "pe_big_0 = $&pe_big_0"
let up_width_p050 = -1
let dn_width_p050 = -1
meas tran up_width_p050 TRIG v(up) VAL=$&half TD=171.5n RISE=1 TARG v(up) VAL=$&half TD=171.5n FALL=1
meas tran dn_width_p050 TRIG v(dn) VAL=$&half TD=171.5n RISE=1 TARG v(dn) VAL=$&half TD=171.5n FALL=1
meas tran q_p050 INTEG i(Vmeter) FROM=170.5n TO=180.5n
meas tran flag_p050 FIND v(pe_big) AT=180.5n
let up_width_ps_p050 = up_width_p050 * 1e12
let dn_width_ps_p050 = dn_width_p050 * 1e12
let charge_fc_p050 = q_p050 * 1e15
let pe_big_p050 = flag_p050 / logic
echo "up_width_ps_p050 = $&up_width_ps_p050"
echo "dn_width_ps_p050 = $&dn_width_ps_p050"
echo "charge_fc_p050 = $&charge_fc_p050"
echo "pe_big_p050 = $&pe_big_p050"
let up_width_p100 = -1
let dn_width_p100 = -1
meas tran up_width_p100 TRIG v(up) VAL=$&half TD=201.5n RISE=1 TARG v(up) VAL=$&half TD=201.5n FALL=1
meas tran dn_width_p100 TRIG v(dn) VAL=$&half TD=201.5n RISE=1 TARG v(dn) VAL=$&half TD=201.5n FALL=1
meas tran q_p100 INTEG i(Vmeter) FROM=200.5n TO=210.5n
meas tran flag_p100 FIND v(pe_big) AT=210.5n
let up_width_ps_p100 = up_width_p100 * 1e12
let dn_width_ps_p100 = dn_width_p100 * 1e12
let charge_fc_p100 = q_p100 * 1e15
let pe_big_p100 = flag_p100 / logic
echo "up_width_ps_p100 = $&up_width_ps_p100"
echo "dn_width_ps_p100 = $&dn_width_ps_p100"
echo "charge_fc_p100 = $&charge_fc_p100"
echo "pe_big_p100 = $&pe_big_p100"
let up_width_p150 = -1
let dn_width_p150 = -1
meas tran up_width_p150 TRIG v(up) VAL=$&half TD=231.5n RISE=1 TARG v(up) VAL=$&half TD=231.5n FALL=1
meas tran dn_width_p150 TRIG v(dn) VAL=$&half TD=231.5n RISE=1 TARG v(dn) VAL=$&half TD=231.5n FALL=1
meas tran q_p150 INTEG i(Vmeter) FROM=230.5n TO=240.5n
meas tran flag_p150 FIND v(pe_big) AT=240.5n
let up_width_ps_p150 = up_width_p150 * 1e12
let dn_width_ps_p150 = dn_width_p150 * 1e12
let charge_fc_p150 = q_p150 * 1e15
let pe_big_p150 = flag_p150 / logic
echo "up_width_ps_p150 = $&up_width_ps_p150"
echo "dn_width_ps_p150 = $&dn_width_ps_p150"
echo "charge_fc_p150 = $&charge_fc_p150"
echo "pe_big_p150 = $&pe_big_p150"
let up_width_p200 = -1
let dn_width_p200 = -1
meas tran up_width_p200 TRIG v(up) VAL=$&half TD=261.5n RISE=1 TARG v(up) VAL=$&half TD=261.5n FALL=1
meas tran dn_width_p200 TRIG v(dn) VAL=$&half TD=261.5n RISE=1 TARG v(dn) VAL=$&half TD=261.5n FALL=1
meas tran q_p200 INTEG i(Vmeter) FROM=260.5n TO=270.5n
meas tran flag_p200 FIND v(pe_big) AT=270.5n
let up_width_ps_p200 = up_width_p200 * 1e12
let dn_width_ps_p200 = dn_width_p200 * 1e12
let charge_fc_p200 = q_p200 * 1e15
let pe_big_p200 = flag_p200 / logic
echo "up_width_ps_p200 = $&up_width_ps_p200"
echo "dn_width_ps_p200 = $&dn_width_ps_p200"
echo "charge_fc_p200 = $&charge_fc_p200"
echo "pe_big_p200 = $&pe_big_p200"
.endc
.end
