out_buf testbench, ph3 at 3.2 GHz through the output ring_buf into the pads and the serializer clock input
.param fclk=3.2e9 tin={1/fclk}
.option method=trap rshunt=1e9

* RING PHASE LEVELS AT THE CORNER
* Top level and swing of the ring phases near 3.2 GHz on the ring_vco testbench: band 9 at typical, 2 at slow
* and 17 at fast, VCTRL 1.3 V, strength 0. The shape is the typical one, within 6 mV of the others.
.param ring_top={vcc < 2.45 ? 0.0142 : 0.0160}
.param ring_swing={vcc < 2.45 ? 0.2500 : (vcc > 2.55 ? 0.2940 : 0.2650)}

* SUPPLIES
Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vcco vcco 0 {vcc}

* BIAS
* With the bias block in place the operating point fails at the fast corner, with or without a supply ramp.
* Its two outputs are ideal sources set to what the bias block delivers at each corner on the bias testbench
* (50.4 uA at 27 C, 45.3 uA slow at 125 C, 56.2 uA fast at -40 C). The bias lines carry DC and are solved at
* the operating point, so the sources hide only the bias block's own start-up.
.param ibias={vcc < 2.45 ? 45.3u : (vcc > 2.55 ? 56.2u : 50.4u)}
Ib vcc ibb {ibias}
Io vcc ibo {ibias}
* An ideal source into a bias diode at 0 V overflows the first Newton step, so both start near their diode voltage.
.nodeset v(ibb)=1 v(ibo)=1

* RING PHASES
* Running the ring with its control and bias costs more than the buffers, so ph3 replays
* the ring's own waveform (ph1 of the ring_vco testbench near 3.2 GHz) as its first five harmonics, at fclk.
.subckt ring_phase out VCC delay=0
Bphase out 0 V=max(v(VCC) - {ring_top} - {ring_swing}*(0.5019
+ + 0.5025*cos({2*pi/tin}*(time - {delay}) + 1.5378) + 0.0395*cos({4*pi/tin}*(time - {delay}) - 1.7897)
+ + 0.0271*cos({6*pi/tin}*(time - {delay}) + 2.3552) + 0.0074*cos({8*pi/tin}*(time - {delay}) + 0.2973)
+ + 0.0093*cos({10*pi/tin}*(time - {delay}) - 1.9297)), 0)
.ends ring_phase
Xph3p ph3p vcc ring_phase delay=0
Xph3n ph3n vcc ring_phase delay={0.5*tin}
Xbuf ph3p ph3n ibb b_p b_n vcc 0 ring_buf

* BUFFER UNDER TEST
* pads and the serializer's clock input, 150 fF a side
Xout b_p b_n ibo clk_out_p clk_out_n vcco 0 out_buf
Cp clk_out_p 0 150f
Cn clk_out_n 0 150f

* WIRE LOADS
Xw_ph3p ph3p 0 cparasitic C=8f
Xw_ph3n ph3n 0 cparasitic C=8f
Xw_outclk_p b_p 0 cparasitic C=15f
Xw_outclk_n b_n 0 cparasitic C=15f
Xw_clk_out_p clk_out_p 0 cparasitic C=30f
Xw_clk_out_n clk_out_n 0 cparasitic C=30f
Xw_ibb ibb 0 cparasitic C=15f
Xw_ibo ibo 0 cparasitic C=15f

.control
set num_threads=1
tran 1p 6n
let vb = v(b_p) - v(b_n)
let vo = v(clk_out_p) - v(clk_out_n)
meas tran tb_r when vb=0 rise=12
meas tran to_r when vo=0 rise=1 from=$&tb_r
meas tran tb_f when vb=0 fall=12
meas tran to_f when vo=0 fall=1 from=$&tb_f
let delay_ps = (to_r - tb_r) * 1e12
let delay_fall_ps = (to_f - tb_f) * 1e12
meas tran vhi max v(clk_out_p) from=4n to=6n
meas tran vlo min v(clk_out_p) from=4n to=6n
let swing_mv = (vhi - vlo) * 1e3
meas tran t20 when vo=-0.18 rise=12
meas tran t80 when vo=0.18 rise=1 from=$&t20
let rise_20_80_ps = (t80 - t20) * 1e12
meas tran icc avg i(Vcco) from=4n to=6n
meas tran vsup avg v(vcco) from=4n to=6n
let current_ma = -icc * 1e3
let power_mw = -icc * vsup * 1e3
echo delay_ps = $&delay_ps
echo delay_fall_ps = $&delay_fall_ps
echo swing_mv = $&swing_mv
echo rise_20_80_ps = $&rise_20_80_ps
echo current_ma = $&current_ma
echo power_mw = $&power_mw
.endc
.end
