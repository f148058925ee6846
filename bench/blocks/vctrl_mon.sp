* vctrl_mon: tap voltages and comparator decisions around a few taps

* SUPPLIES
* Supplies ramp from zero and the bias starts from en, as in the IP.
VCC VCC 0 pwl(0 0 1u {vcc})
VCCM VCCM 0 pwl(0 0 1u {vcc})
VDD VDD 0 pwl(0 0 1u {vdd})
Ven en 0 pwl(0 0 1.5u 0 1.6u {vdd})

* BIAS
* The real bandgap supplies vbg, its current outputs sink into diode loads.
Xbias en b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 vbg VCC VDD 0 bias
XMb1 b1 b1 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb2 b2 b2 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb3 b3 b3 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb4 b4 b4 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb5 b5 b5 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb6 b6 b6 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb7 b7 b7 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb8 b8 b8 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb9 b9 b9 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb10 b10 b10 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb11 b11 b11 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb12 b12 b12 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb13 b13 b13 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb14 b14 b14 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb15 b15 b15 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb16 b16 b16 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb17 b17 b17 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMb18 b18 b18 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1

* CODES AND VCTRL
* Each case holds a code and a vctrl level 30 mV off its tap for 500 ns. vctrl comes from a 12 kOhm source, like the
* filter's zero resistor, and the code bits from the logic, estimated as 10 fF gates with 100 ps edges.
Vcode0 code0 0 pwl(0 0 5600n {0*vdd} 5600.1n {1*vdd} 6100n {1*vdd} 6100.1n {1*vdd} 6600n {1*vdd} 6600.1n {0*vdd} 7100n {0*vdd} 7100.1n {0*vdd} 7600n {0*vdd} 7600.1n {1*vdd} 8100n {1*vdd} 8100.1n {1*vdd} 8600n {1*vdd} 8600.1n {1*vdd} 9100n {1*vdd} 9100.1n {1*vdd})
Ccode0 code0 0 10f
Vcode1 code1 0 pwl(0 0 5600n {0*vdd} 5600.1n {1*vdd} 6100n {1*vdd} 6100.1n {1*vdd} 6600n {1*vdd} 6600.1n {0*vdd} 7100n {0*vdd} 7100.1n {0*vdd} 7600n {0*vdd} 7600.1n {1*vdd} 8100n {1*vdd} 8100.1n {1*vdd} 8600n {1*vdd} 8600.1n {1*vdd} 9100n {1*vdd} 9100.1n {1*vdd})
Ccode1 code1 0 10f
Vcode2 code2 0 pwl(0 0 5600n {0*vdd} 5600.1n {1*vdd} 6100n {1*vdd} 6100.1n {1*vdd} 6600n {1*vdd} 6600.1n {0*vdd} 7100n {0*vdd} 7100.1n {0*vdd} 7600n {0*vdd} 7600.1n {1*vdd} 8100n {1*vdd} 8100.1n {1*vdd} 8600n {1*vdd} 8600.1n {1*vdd} 9100n {1*vdd} 9100.1n {1*vdd})
Ccode2 code2 0 10f
Vcode3 code3 0 pwl(0 0 5600n {0*vdd} 5600.1n {1*vdd} 6100n {1*vdd} 6100.1n {1*vdd} 6600n {1*vdd} 6600.1n {0*vdd} 7100n {0*vdd} 7100.1n {0*vdd} 7600n {0*vdd} 7600.1n {1*vdd} 8100n {1*vdd} 8100.1n {1*vdd} 8600n {1*vdd} 8600.1n {0*vdd} 9100n {0*vdd} 9100.1n {0*vdd})
Ccode3 code3 0 10f
Vcode4 code4 0 pwl(0 0 5600n {0*vdd} 5600.1n {0*vdd} 6100n {0*vdd} 6100.1n {0*vdd} 6600n {0*vdd} 6600.1n {0*vdd} 7100n {0*vdd} 7100.1n {0*vdd} 7600n {0*vdd} 7600.1n {1*vdd} 8100n {1*vdd} 8100.1n {1*vdd} 8600n {1*vdd} 8600.1n {0*vdd} 9100n {0*vdd} 9100.1n {0*vdd})
Ccode4 code4 0 10f
Vvctrl vsrc 0 pwl(0 1.25 5600n 1.25 5600.1n 1.28 6100n 1.28 6100.1n 1.22 6600n 1.22 6600.1n 0.68 7100n 0.68 7100.1n 0.62 7600n 0.62 7600.1n 1.93 8100n 1.93 8100.1n 1.85 8600n 1.85 8600.1n 0.96 9100n 0.96 9100.1n 0.89)
Rvctrl vsrc vctrl 12k
Cvctrl vctrl 0 1.5p

* DEVICE UNDER TEST
* vmid feeds the pump's preset switches, about 50 fF of wire and junctions while they are open.
Xmon vctrl code0 code1 code2 code3 code4 en vbg vmid cmp VCCM VDD 0 vctrl_mon
Cvmid vmid 0 50f
* cmp feeds the logic's synchroniser, estimated at 5 fF
Ccmp cmp 0 5f

.control
set num_threads=1
save v(cmp) v(vmid) v(xmon.tsel) v(vctrl) v(VDD) v(VCCM) i(VCCM)
tran 5n 10u 0 5n
let logic = v(VDD)[length(v(VDD)) - 1]
meas tran vmid_v FIND v(vmid) AT=5.5u
meas tran mon_supply AVG i(VCCM) FROM=5u TO=5.5u
let mon_power_mw = -mon_supply * 1e3 * v(VCCM)[length(v(VCCM)) - 1]
echo "vmid_v = $&vmid_v"
echo "mon_power_mw = $&mon_power_mw"
meas tran tap_c15_above FIND v(xmon.tsel) AT=5995n
meas tran decision_c15_above FIND v(cmp) AT=5995n
let cmp_c15_above = decision_c15_above / logic
echo "tap_v_c15_above = $&tap_c15_above"
echo "cmp_c15_above = $&cmp_c15_above"
meas tran tap_c15_below FIND v(xmon.tsel) AT=6495n
meas tran decision_c15_below FIND v(cmp) AT=6495n
let cmp_c15_below = decision_c15_below / logic
echo "tap_v_c15_below = $&tap_c15_below"
echo "cmp_c15_below = $&cmp_c15_below"
meas tran tap_c00_above FIND v(xmon.tsel) AT=6995n
meas tran decision_c00_above FIND v(cmp) AT=6995n
let cmp_c00_above = decision_c00_above / logic
echo "tap_v_c00_above = $&tap_c00_above"
echo "cmp_c00_above = $&cmp_c00_above"
meas tran tap_c00_below FIND v(xmon.tsel) AT=7495n
meas tran decision_c00_below FIND v(cmp) AT=7495n
let cmp_c00_below = decision_c00_below / logic
echo "tap_v_c00_below = $&tap_c00_below"
echo "cmp_c00_below = $&cmp_c00_below"
meas tran tap_c31_above FIND v(xmon.tsel) AT=7995n
meas tran decision_c31_above FIND v(cmp) AT=7995n
let cmp_c31_above = decision_c31_above / logic
echo "tap_v_c31_above = $&tap_c31_above"
echo "cmp_c31_above = $&cmp_c31_above"
meas tran tap_c31_below FIND v(xmon.tsel) AT=8495n
meas tran decision_c31_below FIND v(cmp) AT=8495n
let cmp_c31_below = decision_c31_below / logic
echo "tap_v_c31_below = $&tap_c31_below"
echo "cmp_c31_below = $&cmp_c31_below"
meas tran tap_c07_above FIND v(xmon.tsel) AT=8995n
meas tran decision_c07_above FIND v(cmp) AT=8995n
let cmp_c07_above = decision_c07_above / logic
echo "tap_v_c07_above = $&tap_c07_above"
echo "cmp_c07_above = $&cmp_c07_above"
meas tran tap_c07_below FIND v(xmon.tsel) AT=9495n
meas tran decision_c07_below FIND v(cmp) AT=9495n
let cmp_c07_below = decision_c07_below / logic
echo "tap_v_c07_below = $&tap_c07_below"
echo "cmp_c07_below = $&cmp_c07_below"
.endc
.end
