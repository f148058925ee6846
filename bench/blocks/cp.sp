* cp: up and dn currents across the vctrl window, and the preset of the filter from vmid

* SUPPLIES
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
Ven_bias en_bias 0 {vdd}

* Bias and monitor supply the pump's iref and the preset level vmid (code 15)
Xbias en_bias b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 iref vbg VCC VDD 0 bias
Vb1 b1 0 1
Vb2 b2 0 1
Vb3 b3 0 1
Vb4 b4 0 1
Vb5 b5 0 1
Vb6 b6 0 1
Vb7 b7 0 1
Vb8 b8 0 1
Vb9 b9 0 1
Vb10 b10 0 1
Vb11 b11 0 1
Vb12 b12 0 1
Vb13 b13 0 1
Vb14 b14 0 1
Vb15 b15 0 1
Vb16 b16 0 1
Vb17 b17 0 1
Vcode0 code0 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode2 code2 0 {vdd}
Vcode3 code3 0 {vdd}
Vcode4 code4 0 0
Xmon pump code0 code1 code2 code3 code4 en_bias vbg vpre cmp VCC VDD 0 vctrl_mon

* PUMP
Vup up 0 0
Vdn dn 0 0
Ven en 0 {vcc}
Vpreset preset 0 0
Xcp up dn en preset vpre iref pump c1 VCC 0 cp
Vforce pump 0 1.25
Vc1 c1 0 1.25

* PRESET FROM BELOW AND ABOVE THE WINDOW
* Bench switches hold each filter at its start voltage until 5 ns, and preset runs from 10 ns for 640 ns.
Vpulse preset_on 0 pulse(0 {vcc} 10n 1n 1n 640n 2u)
Vhold hold 0 pulse(1 0 5n 1n 1n 1u 2u)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
Vstart_low start_low 0 0.8
Vstart_high start_high 0 1.7
Sa low start_low hold 0 hold_switch
Sb c1low start_low hold 0 hold_switch
Sc high start_high hold 0 hold_switch
Sd c1high start_high hold 0 hold_switch
Xlow 0 0 0 preset_on vpre iref_low low c1low VCC 0 cp
Xlpflow low c1low 0 lpf
Xhigh 0 0 0 preset_on vpre iref_high high c1high VCC 0 cp
Xlpfhigh high c1high 0 lpf
Iref_low VCC iref_low 20u
Iref_high VCC iref_high 20u

.control
set num_threads=1

* CURRENTS
op
let level = v(VCC)
alter @Vup[dc] = level
dc Vforce 0.8 1.7 0.01
let iup = dc1.vforce#branch
alter @Vup[dc] = 0
alter @Vdn[dc] = op1.level
dc Vforce 0.8 1.7 0.01
let idn = -dc2.vforce#branch
let iup = dc1.vforce#branch
setplot dc2
let mismatch = abs(200 * (iup - idn) / (iup + idn))
meas dc iup_080 FIND iup AT=0.8
meas dc iup_125 FIND iup AT=1.25
meas dc iup_170 FIND iup AT=1.7
meas dc idn_080 FIND idn AT=0.8
meas dc idn_125 FIND idn AT=1.25
meas dc idn_170 FIND idn AT=1.7
meas dc mismatch_max_pct MAX mismatch
let iup_080_ua = iup_080 * 1e6
let iup_125_ua = iup_125 * 1e6
let iup_170_ua = iup_170 * 1e6
let idn_080_ua = idn_080 * 1e6
let idn_125_ua = idn_125 * 1e6
let idn_170_ua = idn_170 * 1e6
echo "iup_080_ua = $&iup_080_ua"
echo "iup_125_ua = $&iup_125_ua"
echo "iup_170_ua = $&iup_170_ua"
echo "idn_080_ua = $&idn_080_ua"
echo "idn_125_ua = $&idn_125_ua"
echo "idn_170_ua = $&idn_170_ua"
echo "mismatch_max_pct = $&mismatch_max_pct"

* PRESET
save v(low) v(c1low) v(high) v(c1high) v(vpre)
tran 1n 660n 0 1n
meas tran vpre_v FIND v(vpre) AT=650n
meas tran low_v FIND v(low) AT=650n
meas tran c1low_v FIND v(c1low) AT=650n
meas tran high_v FIND v(high) AT=650n
meas tran c1high_v FIND v(c1high) AT=650n
let preset_err_low_mv = 1000 * max(abs(low_v - vpre_v), abs(c1low_v - vpre_v))
let preset_err_high_mv = 1000 * max(abs(high_v - vpre_v), abs(c1high_v - vpre_v))
let vmid_v = vpre_v
echo "vmid_v = $&vmid_v"
echo "preset_err_low_mv = $&preset_err_low_mv"
echo "preset_err_high_mv = $&preset_err_high_mv"
.endc
.end
