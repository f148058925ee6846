* bias: start-up, vbg and output currents at three temperatures, and output compliance

* SUPPLIES
* Both supplies ramp from zero in 1 us and en rises at 1.5 us, so every run starts the bandgap from zero.
VCC VCC 0 pwl(0 0 1u {vcc})
VDD VDD 0 pwl(0 0 1u {vdd})
Ven en 0 pwl(0 0 1.5u 0 1.6u {vdd})

* LOADS
* Every output feeds a consumer's diode-connected input, here an sg13_hv_nmos diode sized for about 0.9 V.
* ib_vco is held by a source that sweeps the compliance range after the bias has settled.
Xbias en ib_vco ib_rlp ib_ref ib_rb0 ib_rb1 ib_rb2 ib_rb3 ib_psc ib_dff0 ib_dff1 ib_dff2 ib_c2c0 ib_c2c1 ib_c2c2
+ ib_m2c0 ib_m2c1 ib_out iref_cp vbg VCC VDD 0 bias
Vcomp ib_vco 0 pwl(0 1 10u 1 10.1u 0.6 11u 0.6 12u 1.6 13u 1.6)
XMrlp ib_rlp ib_rlp 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMref ib_ref ib_ref 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMrb0 ib_rb0 ib_rb0 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMrb1 ib_rb1 ib_rb1 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMrb2 ib_rb2 ib_rb2 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMrb3 ib_rb3 ib_rb3 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMpsc ib_psc ib_psc 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMdff0 ib_dff0 ib_dff0 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMdff1 ib_dff1 ib_dff1 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMdff2 ib_dff2 ib_dff2 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMc2c0 ib_c2c0 ib_c2c0 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMc2c1 ib_c2c1 ib_c2c1 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMc2c2 ib_c2c2 ib_c2c2 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMm2c0 ib_m2c0 ib_m2c0 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMm2c1 ib_m2c1 ib_m2c1 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMout ib_out ib_out 0 0 sg13_hv_nmos w=10e-6 l=1e-6 ng=1 m=1
XMcp iref_cp iref_cp 0 0 sg13_hv_nmos w=4e-6 l=1e-6 ng=1 m=1
* vbg goes to the monitor's amplifier gate, about 20 fF with its wire
Cvbg vbg 0 20f

.control
set num_threads=1
save v(vbg) v(ib_out) v(VCC) i(Vcomp) i(VCC) i(VDD) @n.xbias.xmnsd.nsg13_hv_nmos[ids]
compose temperatures values -40 27 125
let index = 0
foreach label cold room hot
  let temperature = temperatures[index]
  option temp = $&temperature
  tran 5n 13u 0 5n
  meas tran vbg_v FIND v(vbg) AT=9.9u
  meas tran ib_vco_1v FIND i(Vcomp) AT=9.9u
  meas tran ib_vco_06v FIND i(Vcomp) AT=10.9u
  meas tran ib_vco_16v FIND i(Vcomp) AT=12.9u
  meas tran ib_out_v FIND v(ib_out) AT=9.9u
  meas tran supply AVG i(VCC) FROM=9u TO=9.9u

  * started once vbg and ib_vco stay within 1 % of their settled values
  * A meas that finds nothing keeps its last value, so the times are cleared first.
  let vbg_settled = 0
  let ib_settled = 0
  let vbg_error = abs(v(vbg) - vbg_v) - 0.01 * abs(vbg_v)
  let ib_error = abs(i(Vcomp) - ib_vco_1v) - 0.01 * abs(ib_vco_1v)
  meas tran vbg_settled WHEN vbg_error=0 FROM=1.6u TO=9.9u CROSS=LAST
  meas tran ib_settled WHEN ib_error=0 FROM=1.6u TO=9.9u CROSS=LAST
  let start_time = vbg_settled
  if ib_settled > start_time
    let start_time = ib_settled
  end

  * start-up current left over once the core runs
  let startup = @n.xbias.xmnsd.nsg13_hv_nmos[ids]
  meas tran startup_max MAX startup FROM=1.6u TO=9.9u
  meas tran startup_left FIND startup AT=9.9u

  let ib_ua = ib_vco_1v * 1e6
  let compliance_pct = 100 * (ib_vco_06v - ib_vco_16v) / ib_vco_1v
  let start_us = (start_time - 1.6e-6) * 1e6
  let startup_max_ua = startup_max * 1e6
  let startup_left_na = startup_left * 1e9
  let supply_ma = -supply * 1e3
  echo "vbg_v_$label = $&vbg_v"
  echo "ib_vco_ua_$label = $&ib_ua"
  echo "compliance_pct_$label = $&compliance_pct"
  echo "start_us_$label = $&start_us"
  echo "startup_max_ua_$label = $&startup_max_ua"
  echo "startup_left_na_$label = $&startup_left_na"
  echo "vcc_ma_$label = $&supply_ma"
  let index = index + 1
end
.endc
.end
