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

* CODE BITS FROM THE LOGIC
* Each bit leaves the logic through a buffer of two kit inverters on VDD, with 100 ps edges at its input and
* an estimated 10 fF of wire. The bits hold the decision cases for 500 ns each from 5.6 us, then step
* through the settling codes every 400 ns from 9.6 us.
.subckt logic_buf in out VDD
XP1 mid in VDD VDD sg13_lv_pmos w=1e-6 l=1.3e-7 ng=1 m=1
XN1 mid in 0 0 sg13_lv_nmos w=5e-7 l=1.3e-7 ng=1 m=1
XP2 out mid VDD VDD sg13_lv_pmos w=2e-6 l=1.3e-7 ng=1 m=1
XN2 out mid 0 0 sg13_lv_nmos w=1e-6 l=1.3e-7 ng=1 m=1
.ends logic_buf
Vlogic0 logic0 0 pwl(0 0 5600n 0 5600.1n {vdd} 6100n {vdd} 6100.1n {vdd} 6600n {vdd} 6600.1n 0 7100n 0 7100.1n 0 7600n 0 
+ 7600.1n {vdd} 8100n {vdd} 8100.1n {vdd} 8600n {vdd} 8600.1n {vdd} 9100n {vdd} 9100.1n {vdd} 9600n {vdd} 9600.1n 0 10000n 0 10000.1n {vdd} 
+ 10400n {vdd} 10400.1n 0 10800n 0 10800.1n 0 11200n 0 11200.1n 0 11600n 0 11600.1n 0 12000n 0 12000.1n 0 12400n 0 
+ 12400.1n 0 12800n 0 12800.1n {vdd} 13200n {vdd} 13200.1n 0 13600n 0 13600.1n {vdd} 14000n {vdd} 14000.1n 0)
Xbuf0 logic0 code0 VDD logic_buf
Ccode0 code0 0 10f
Vlogic1 logic1 0 pwl(0 0 5600n 0 5600.1n {vdd} 6100n {vdd} 6100.1n {vdd} 6600n {vdd} 6600.1n 0 7100n 0 7100.1n 0 7600n 0 
+ 7600.1n {vdd} 8100n {vdd} 8100.1n {vdd} 8600n {vdd} 8600.1n {vdd} 9100n {vdd} 9100.1n {vdd} 9600n {vdd} 9600.1n 0 10000n 0 10000.1n {vdd} 
+ 10400n {vdd} 10400.1n 0 10800n 0 10800.1n 0 11200n 0 11200.1n 0 11600n 0 11600.1n 0 12000n 0 12000.1n 0 12400n 0 
+ 12400.1n 0 12800n 0 12800.1n {vdd} 13200n {vdd} 13200.1n 0 13600n 0 13600.1n {vdd} 14000n {vdd} 14000.1n 0)
Xbuf1 logic1 code1 VDD logic_buf
Ccode1 code1 0 10f
Vlogic2 logic2 0 pwl(0 0 5600n 0 5600.1n {vdd} 6100n {vdd} 6100.1n {vdd} 6600n {vdd} 6600.1n 0 7100n 0 7100.1n 0 7600n 0 
+ 7600.1n {vdd} 8100n {vdd} 8100.1n {vdd} 8600n {vdd} 8600.1n {vdd} 9100n {vdd} 9100.1n {vdd} 9600n {vdd} 9600.1n 0 10000n 0 10000.1n {vdd} 
+ 10400n {vdd} 10400.1n 0 10800n 0 10800.1n 0 11200n 0 11200.1n 0 11600n 0 11600.1n 0 12000n 0 12000.1n 0 12400n 0 
+ 12400.1n 0 12800n 0 12800.1n {vdd} 13200n {vdd} 13200.1n 0 13600n 0 13600.1n {vdd} 14000n {vdd} 14000.1n 0)
Xbuf2 logic2 code2 VDD logic_buf
Ccode2 code2 0 10f
Vlogic3 logic3 0 pwl(0 0 5600n 0 5600.1n {vdd} 6100n {vdd} 6100.1n {vdd} 6600n {vdd} 6600.1n 0 7100n 0 7100.1n 0 7600n 0 
+ 7600.1n {vdd} 8100n {vdd} 8100.1n {vdd} 8600n {vdd} 8600.1n 0 9100n 0 9100.1n 0 9600n 0 9600.1n 0 10000n 0 10000.1n {vdd} 
+ 10400n {vdd} 10400.1n 0 10800n 0 10800.1n 0 11200n 0 11200.1n {vdd} 11600n {vdd} 11600.1n 0 12000n 0 12000.1n {vdd} 12400n {vdd} 
+ 12400.1n 0 12800n 0 12800.1n {vdd} 13200n {vdd} 13200.1n 0 13600n 0 13600.1n {vdd} 14000n {vdd} 14000.1n 0)
Xbuf3 logic3 code3 VDD logic_buf
Ccode3 code3 0 10f
Vlogic4 logic4 0 pwl(0 0 5600n 0 5600.1n 0 6100n 0 6100.1n 0 6600n 0 6600.1n 0 7100n 0 7100.1n 0 7600n 0 
+ 7600.1n {vdd} 8100n {vdd} 8100.1n {vdd} 8600n {vdd} 8600.1n 0 9100n 0 9100.1n 0 9600n 0 9600.1n 0 10000n 0 10000.1n {vdd} 
+ 10400n {vdd} 10400.1n 0 10800n 0 10800.1n {vdd} 11200n {vdd} 11200.1n {vdd} 11600n {vdd} 11600.1n {vdd} 12000n {vdd} 12000.1n 0 12400n 0 
+ 12400.1n {vdd} 12800n {vdd} 12800.1n 0 13200n 0 13200.1n {vdd} 13600n {vdd} 13600.1n {vdd} 14000n {vdd} 14000.1n {vdd})
Xbuf4 logic4 code4 VDD logic_buf
Ccode4 code4 0 10f

* VCTRL ON THE LOOP FILTER
* C1 is set to each case level 30 mV off its tap and VCTRL follows through R1 and C2 as in the loop. The
* monitor's kick-back reaches C1 only through R1, and on 60 pF it moves C1 by microvolts, so the source on C1
* hides nothing that the pump would show.
Vc1 c1 0 pwl(0 1.25 5600n 1.25 5600.1n 1.28 6100n 1.28 6100.1n 1.22 6600n 1.22 6600.1n 0.68 7100n 0.68 
+ 7100.1n 0.62 7600n 0.62 7600.1n 1.93 8100n 1.93 8100.1n 1.85 8600n 1.85 8600.1n 0.96 9100n 0.96 9100.1n 0.89 
+ 9600n 0.89 9600.1n 1.25 10000n 1.25 10000.1n 1.25 10400n 1.25 10400.1n 1.25 10800n 1.25 10800.1n 1.25 
+ 11200n 1.25 11200.1n 1.25 11600n 1.25 11600.1n 1.25 12000n 1.25 12000.1n 1.25 12400n 1.25 12400.1n 1.25 
+ 12800n 1.25 12800.1n 1.25 13200n 1.25 13200.1n 1.25 13600n 1.25 13600.1n 1.25 14000n 1.25 14000.1n 1.25)
Xlpf vctrl c1 0 lpf
Xw_vctrl vctrl 0 cparasitic C=30f
Xw_c1 c1 0 cparasitic C=8f

* DEVICE UNDER TEST
* vmid feeds the pump's preset switches, about 50 fF of junctions while they are open, plus its wire.
Xmon vctrl code0 code1 code2 code3 code4 en vbg vmid cmp VCCM VDD 0 vctrl_mon
Cvmid vmid 0 50f
Xw_vmid vmid 0 cparasitic C=15f
Xw_vbg vbg 0 cparasitic C=15f
Xw_cmp cmp 0 cparasitic C=4f

.control
set num_threads=1
save v(cmp) v(vmid) v(xmon.tsel) v(vctrl) v(VDD) v(VCCM) i(VCCM) v(code0) v(code4)
tran 1n 14400n 0 1n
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

* TAP SETTLING AFTER EACH CODE STEP
* The LSB comes from the settled taps at codes 31 and 0, and each step settles when the tap stays within half
* an LSB of its value at the end of the hold.
meas tran tap_code31 AVG v(xmon.tsel) FROM=10370n TO=10395n
meas tran tap_code0 AVG v(xmon.tsel) FROM=10770n TO=10795n
let lsb = (tap_code31 - tap_code0) / 31
let lsb_mv = lsb * 1e3
echo "tap_lsb_mv = $&lsb_mv"
let worst = 0
meas tran final_00_31 AVG v(xmon.tsel) FROM=10370n TO=10395n
let error_00_31 = abs(v(xmon.tsel) - final_00_31) - lsb / 2
meas tran out_00_31 WHEN error_00_31=0 CROSS=LAST FROM=10000n TO=10395n
let settle_00_31 = (out_00_31 - 10000e-9) * 1e9
echo "tap_settle_ns_00_31 = $&settle_00_31"
if settle_00_31 > worst
  let worst = settle_00_31
end
meas tran final_31_00 AVG v(xmon.tsel) FROM=10770n TO=10795n
let error_31_00 = abs(v(xmon.tsel) - final_31_00) - lsb / 2
meas tran out_31_00 WHEN error_31_00=0 CROSS=LAST FROM=10400n TO=10795n
let settle_31_00 = (out_31_00 - 10400e-9) * 1e9
echo "tap_settle_ns_31_00 = $&settle_31_00"
if settle_31_00 > worst
  let worst = settle_31_00
end
meas tran final_00_16 AVG v(xmon.tsel) FROM=11170n TO=11195n
let error_00_16 = abs(v(xmon.tsel) - final_00_16) - lsb / 2
meas tran out_00_16 WHEN error_00_16=0 CROSS=LAST FROM=10800n TO=11195n
let settle_00_16 = (out_00_16 - 10800e-9) * 1e9
echo "tap_settle_ns_00_16 = $&settle_00_16"
if settle_00_16 > worst
  let worst = settle_00_16
end
meas tran final_16_24 AVG v(xmon.tsel) FROM=11570n TO=11595n
let error_16_24 = abs(v(xmon.tsel) - final_16_24) - lsb / 2
meas tran out_16_24 WHEN error_16_24=0 CROSS=LAST FROM=11200n TO=11595n
let settle_16_24 = (out_16_24 - 11200e-9) * 1e9
echo "tap_settle_ns_16_24 = $&settle_16_24"
if settle_16_24 > worst
  let worst = settle_16_24
end
meas tran final_24_16 AVG v(xmon.tsel) FROM=11970n TO=11995n
let error_24_16 = abs(v(xmon.tsel) - final_24_16) - lsb / 2
meas tran out_24_16 WHEN error_24_16=0 CROSS=LAST FROM=11600n TO=11995n
let settle_24_16 = (out_24_16 - 11600e-9) * 1e9
echo "tap_settle_ns_24_16 = $&settle_24_16"
if settle_24_16 > worst
  let worst = settle_24_16
end
meas tran final_16_08 AVG v(xmon.tsel) FROM=12370n TO=12395n
let error_16_08 = abs(v(xmon.tsel) - final_16_08) - lsb / 2
meas tran out_16_08 WHEN error_16_08=0 CROSS=LAST FROM=12000n TO=12395n
let settle_16_08 = (out_16_08 - 12000e-9) * 1e9
echo "tap_settle_ns_16_08 = $&settle_16_08"
if settle_16_08 > worst
  let worst = settle_16_08
end
meas tran final_08_16 AVG v(xmon.tsel) FROM=12770n TO=12795n
let error_08_16 = abs(v(xmon.tsel) - final_08_16) - lsb / 2
meas tran out_08_16 WHEN error_08_16=0 CROSS=LAST FROM=12400n TO=12795n
let settle_08_16 = (out_08_16 - 12400e-9) * 1e9
echo "tap_settle_ns_08_16 = $&settle_08_16"
if settle_08_16 > worst
  let worst = settle_08_16
end
meas tran final_16_15 AVG v(xmon.tsel) FROM=13170n TO=13195n
let error_16_15 = abs(v(xmon.tsel) - final_16_15) - lsb / 2
meas tran out_16_15 WHEN error_16_15=0 CROSS=LAST FROM=12800n TO=13195n
let settle_16_15 = (out_16_15 - 12800e-9) * 1e9
echo "tap_settle_ns_16_15 = $&settle_16_15"
if settle_16_15 > worst
  let worst = settle_16_15
end
meas tran final_15_16 AVG v(xmon.tsel) FROM=13570n TO=13595n
let error_15_16 = abs(v(xmon.tsel) - final_15_16) - lsb / 2
meas tran out_15_16 WHEN error_15_16=0 CROSS=LAST FROM=13200n TO=13595n
let settle_15_16 = (out_15_16 - 13200e-9) * 1e9
echo "tap_settle_ns_15_16 = $&settle_15_16"
if settle_15_16 > worst
  let worst = settle_15_16
end
meas tran final_16_31 AVG v(xmon.tsel) FROM=13970n TO=13995n
let error_16_31 = abs(v(xmon.tsel) - final_16_31) - lsb / 2
meas tran out_16_31 WHEN error_16_31=0 CROSS=LAST FROM=13600n TO=13995n
let settle_16_31 = (out_16_31 - 13600e-9) * 1e9
echo "tap_settle_ns_16_31 = $&settle_16_31"
if settle_16_31 > worst
  let worst = settle_16_31
end
meas tran final_31_16 AVG v(xmon.tsel) FROM=14370n TO=14395n
let error_31_16 = abs(v(xmon.tsel) - final_31_16) - lsb / 2
meas tran out_31_16 WHEN error_31_16=0 CROSS=LAST FROM=14000n TO=14395n
let settle_31_16 = (out_31_16 - 14000e-9) * 1e9
echo "tap_settle_ns_31_16 = $&settle_31_16"
if settle_31_16 > worst
  let worst = settle_31_16
end
echo "tap_settle_worst_ns = $&worst"
.endc
.end
