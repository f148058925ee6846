presc45: divide ratio, output swing and supply current at 3.2 GHz

.param fin=3.2e9
.param tin={1/fin}
.param edge=30p
.param tmode=20n

* SUPPLIES RAMPED FROM ZERO, BECAUSE THE OPERATING POINT OF THE LATCHES FAILS AT THE FAST CORNER
Vcc VCC 0 PWL(0 0 1n {vcc})
Vdd VDD 0 PWL(0 0 1n {vdd})
Vpsc VCCP 0 PWL(0 0 1n {vcc})
Ibuf VCC ibuf 50u
Ipsc VCCP ibias 50u
Imc VCC ibmc 50u
Ic2c VCC ibc2c 50u

* RING CLOCK THROUGH 50 OHM AND ITS RING_BUF
Vckp srcp 0 PULSE({vcc-0.3} {vcc} 0 {edge} {edge} {tin/2-edge} {tin})
Vckn srcn 0 PULSE({vcc} {vcc-0.3} 0 {edge} {edge} {tin/2-edge} {tin})
Rckp srcp inp 50
Rckn srcn inn 50
Xbuf inp inn ibuf clk_p clk_n VCC 0 ring_buf

* MODE CONTROL, DIVIDE BY 4 THEN BY 5
Vmode mode_src 0 PULSE(0 {vdd} {tmode} 50p 50p 1 2)
Rmode mode_src mode 50
Xmc mode ibmc mc_p mc_n VCC VDD 0 cmos2cml

* DEVICE UNDER TEST
Xpsc clk_p clk_n mc_p mc_n ibias out_p out_n VCCP 0 presc45

* LOADS, THE COUNTER CONVERTER AND AN ESTIMATED 5 FF FOR THE RETIMER CLOCK INPUT
Xc2c out_p out_n ibc2c cnt_clk VCC VDD 0 cml2cmos
Cdffp out_p 0 5f
Cdffn out_n 0 5f
Ccnt cnt_clk 0 3f

.tran 5p 52n 0 5p uic
.options method=trap

.meas tran t4 trig v(out_p) val={vcc-0.15} rise=10 targ v(out_p) val={vcc-0.15} rise=14
.meas tran t5 trig v(out_p) val={vcc-0.15} rise=30 targ v(out_p) val={vcc-0.15} rise=34
.meas tran ratio_mc_low param='t4/(4*tin)'
.meas tran ratio_mc_high param='t5/(4*tin)'
.meas tran out_high max v(out_p) from=5n to=15n
.meas tran out_low min v(out_p) from=5n to=15n
.meas tran swing_mv param='1000*(out_high-out_low)'
.meas tran icc_avg avg i(Vpsc) from=5n to=50n
.meas tran power_mw param='-1000*icc_avg*vcc'

.control
set num_threads=1
run
wrdata presc45_waves v(out_p) v(out_n) v(clk_p) v(mc_n)
* Batch mode runs the deck again after this block unless it quits here.
quit
.endc

.end
