ring_vco testbench, free-running ring with vco_vi and level_up at one band, VCTRL and strength
.param band=16 vctrl=1.25 strength=0
.param b0={floor(band/1)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)} b2={floor(band/4)-2*floor(band/8)}
.param b3={floor(band/8)-2*floor(band/16)} b4={floor(band/16)-2*floor(band/32)}
.param s0={floor(strength/1)-2*floor(strength/2)} s1={floor(strength/2)-2*floor(strength/4)}
.param s2={floor(strength/4)-2*floor(strength/8)} s3={floor(strength/8)-2*floor(strength/16)}
.option method=trap
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
* the bias block and the buffers draw from vccb, so i(vcc) is the ring's own with vco_vi and level_up
Vccb vccb 0 {vcc}

* CONTROL
* VCTRL is held on C1 and reaches vco_vi through R1 and C2 of the loop filter, so the ring's kick-back
* onto VCTRL sees the filter's impedance and not a 0 Ohm source.
Vctrl c1 0 {vctrl}
Xlpf vctrl c1 0 lpf
Xwv vctrl 0 cparasitic C=30f

* BIAS
* Every tail current comes from the bias block's own mirrors, so that its corner and temperature
* drift reach the tuning curve. The outputs that the ring does not use share one diode load.
Xbias vdd ibias sp sp ib0 ib1 ib3 sp sp sp sp sp sp sp sp sp sp sp sp vbg vccb vdd 0 bias
XMsp sp sp 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=14
Xwib ibias 0 cparasitic C=15f
Xwib0 ib0 0 cparasitic C=15f
Xwib1 ib1 0 cparasitic C=15f
Xwib3 ib3 0 cparasitic C=15f

* BAND AND STRENGTH BITS
Vb0 in0 0 {b0*vdd}
Vb1 in1 0 {b1*vdd}
Vb2 in2 0 {b2*vdd}
Vb3 in3 0 {b3*vdd}
Vb4 in4 0 {b4*vdd}
Vs0 in5 0 {s0*vdd}
Vs1 in6 0 {s1*vdd}
Vs2 in7 0 {s2*vdd}
Vs3 in8 0 {s3*vdd}
Vp in9 0 0

* REALIGNMENT IDLE, EMITTER-FOLLOWER LEVELS THROUGH 50 OHM
* Between pulses rl_pulsegen holds rl_p near VCC - 1.13 V and rl_n near VCC - 0.82 V (tt), so the pairs
* are off. These sources hold them off at about the same levels, which is all that a tuning curve sees.
Vrp rp 0 {vcc-1.15}
Vrn rn 0 {vcc-0.85}
Rrp rp rl_p 50
Rrn rn rl_n 50

* UNDER TEST
Xshift in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 bh0 bh1 bh2 bh3 bh4 sh0 sh1 sh2 sh3 preset vcc vdd 0 level_up
Xvi vctrl ibias isig icc vcc 0 vco_vi
Xring isig icc bh0 bh1 bh2 bh3 bh4 rl_p rl_n sh0 sh1 sh2 sh3 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vcc 0 ring_vco

* LOADS
* ph0 (retimer clock), ph1 (prescaler) and ph3 (output) each drive a ring_buf. The flop, prescaler and
* output buffer behind them are an estimated 20 fF of input each, plus the top level's wiring, because
* they reach the ring only through the buffers' small Miller capacitance.
Xbuf0 ph0p ph0n ib0 o0p o0n vccb 0 ring_buf
Xbuf1 ph1p ph1n ib1 o1p o1n vccb 0 ring_buf
Xbuf3 ph3p ph3n ib3 o3p o3n vccb 0 ring_buf
Co0p o0p 0 20f
Co0n o0n 0 20f
Co1p o1p 0 20f
Co1n o1n 0 20f
Co3p o3p 0 20f
Co3n o3n 0 20f
Xwo0p o0p 0 cparasitic C=8f
Xwo0n o0n 0 cparasitic C=8f
Xwo1p o1p 0 cparasitic C=8f
Xwo1n o1n 0 cparasitic C=8f
Xwo3p o3p 0 cparasitic C=15f
Xwo3n o3n 0 cparasitic C=15f
* The top level carries 8 fF of wiring on every phase net and ph2 drives nothing else
Xw0p ph0p 0 cparasitic C=8f
Xw0n ph0n 0 cparasitic C=8f
Xw1p ph1p 0 cparasitic C=8f
Xw1n ph1n 0 cparasitic C=8f
Xw2p ph2p 0 cparasitic C=8f
Xw2n ph2n 0 cparasitic C=8f
Xw3p ph3p 0 cparasitic C=8f
Xw3n ph3n 0 cparasitic C=8f
* Tail, bit and realignment nets as wired at the top level
Xwsig isig 0 cparasitic C=15f
Xwcc icc 0 cparasitic C=15f
Xwb0 bh0 0 cparasitic C=4f
Xwb1 bh1 0 cparasitic C=4f
Xwb2 bh2 0 cparasitic C=4f
Xwb3 bh3 0 cparasitic C=4f
Xwb4 bh4 0 cparasitic C=4f
Xwrp rl_p 0 cparasitic C=15f
Xwrn rl_n 0 cparasitic C=15f

* START-UP KICK
Ikick ph0n 0 PULSE(0 0.3m 0.1n 20p 20p 60p 1)

.control
set num_threads=1
tran 3p 12n
meas tran ivcc_ma avg i(vcc) from=4n to=12n
meas tran ivdd_ma avg i(vdd) from=4n to=12n
let ivcc_ma = -ivcc_ma*1e3
let ivdd_ma = -ivdd_ma*1e3
meas tran t_first when v(ph0p)=v(ph0n) rise=4
meas tran t_last when v(ph0p)=v(ph0n) rise=14
let frequency_ghz = 10/(t_last - t_first)/1e9
let power_mw = ivcc_ma*vcc + ivdd_ma*vdd
meas tran swing_max max v(ph0p) from=4n to=12n
meas tran swing_min min v(ph0p) from=4n to=12n
let swing_mv = (swing_max - swing_min)*1e3
echo "frequency_ghz = $&frequency_ghz"
echo "ivcc_ma = $&ivcc_ma"
echo "ivdd_ma = $&ivdd_ma"
echo "power_mw = $&power_mw"
echo "swing_mv = $&swing_mv"
wrdata ring.dat v(ph0p) v(ph0n) v(isig) v(icc)
.endc
.end
