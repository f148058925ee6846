cmos2cml: levels, delay and current at 400 MHz

.param fin=400e6
.param tin={1/fin}
.param edge=50p

* SUPPLIES AND BIAS
Vcc VCC 0 {vcc}
Vdd VDD 0 {vdd}
Vcvt VCCX 0 {vcc}
Vdvt VDDX 0 {vdd}
Ib VCC ib 50u

* CMOS DATA THROUGH 50 OHM
Vin src 0 PULSE(0 {vdd} 0 {edge} {edge} {tin/2-edge} {tin})
Rin src in 50

* DEVICE UNDER TEST, LOADED BY 5 FF A SIDE FOR THE NEXT CML INPUT (ESTIMATED)
Xdut in ib out_p out_n VCCX VDDX 0 cmos2cml
Cp out_p 0 5f
Cn out_n 0 5f

.tran 4p 12n 0 4p
.options method=trap

.meas tran high find v(out_p) at=10.9n
.meas tran low find v(out_p) at=9.6n
.meas tran peak max v(out_p) from=6n to=12n
.meas tran overshoot_mv param='1000*(peak-vcc)'
.meas tran swing_mv param='1000*(high-low)'
.meas tran top_drop_mv param='1000*(vcc-high)'
.meas tran delay_rise trig v(in) val={vdd/2} td=6n rise=1 targ par('v(out_p)-v(out_n)') val=0 td=6n rise=1
.meas tran delay_fall trig v(in) val={vdd/2} td=6n fall=1 targ par('v(out_p)-v(out_n)') val=0 td=6n fall=1
.meas tran delay_rise_ps param='delay_rise*1e12'
.meas tran delay_fall_ps param='delay_fall*1e12'
.meas tran icc avg i(Vcvt) from=5n to=10n
.meas tran idd avg i(Vdvt) from=5n to=10n
.meas tran vcc_mw param='-1000*icc*vcc'
.meas tran vdd_mw param='-1000*idd*vdd'

.control
set num_threads=1
run
* Batch mode runs the deck again after this block unless it quits here.
quit
.endc

.end
