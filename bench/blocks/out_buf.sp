out_buf testbench, 3.2 GHz from the output ring_buf into the serializer clock input
.param fclk=3.2e9 per={1/fclk} edge=30p
.option method=trap rshunt=1e9
Vcc vcc 0 {vcc}
Vcco vcco 0 {vcc}

* RING PHASE THROUGH THE OUTPUT RING_BUF
Vsp sp 0 PULSE({vcc-0.3} {vcc} 0 {edge} {edge} {per/2-edge} {per})
Vsn sn 0 PULSE({vcc} {vcc-0.3} 0 {edge} {edge} {per/2-edge} {per})
Rsp sp in_p 50
Rsn sn in_n 50
Ib vcc ibb 50u
Xbuf in_p in_n ibb b_p b_n vcc 0 ring_buf

* BUFFER UNDER TEST
* serializer clock input, 150 fF per side
Io vcc ibo 50u
Xout b_p b_n ibo clk_out_p clk_out_n vcco 0 out_buf
Cp clk_out_p 0 150f
Cn clk_out_n 0 150f

* An ideal 50 uA source into a bias diode at 0 V overflows the first Newton step,
* so every bias input starts near its diode voltage.
.nodeset v(ibb)=1 v(ibo)=1

.control
set num_threads=1
tran 1p 6n
let vb = v(b_p) - v(b_n)
let vo = v(clk_out_p) - v(clk_out_n)
meas tran tb_r when vb=0 rise=12
meas tran to_r when vo=0 rise=12
meas tran tb_f when vb=0 fall=12
meas tran to_f when vo=0 fall=12
let delay_ps = (to_r - tb_r) * 1e12
let delay_fall_ps = (to_f - tb_f) * 1e12
meas tran vhi max v(clk_out_p) from=4n to=6n
meas tran vlo min v(clk_out_p) from=4n to=6n
let swing_mv = (vhi - vlo) * 1e3
meas tran t20 when vo=-0.18 rise=12
meas tran t80 when vo=0.18 rise=12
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
