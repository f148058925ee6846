* cp: up and dn currents, dump follower drive, enable from cold, and the preset of the filter from vmid

* SUPPLIES
* The pumps of the DC sweeps run from VCC and VDD, those of the transient from VCCT and VDDT.
* VCCT and VDDT are up from the start, and the transient's pumps start cold with their bias blocks off.
* With VCCT and VDDT at zero in the operating point, the unpowered blocks left the fast corner's operating
* point without a solution (gmin and source stepping failed on the powered bandgap).
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
VCCT VCCT 0 {vcc}
VDDT VDDT 0 {vdd}
Ven_bias en_bias 0 {vdd}
Ven_cold en_cold 0 pwl(0 0 1.5u 0 1.6u {vdd})
Vload bload 0 1
* The operating point fails without a path to ground at every node, and 1 TOhm adds 1 pA/V.
.option rshunt=1e12

* PUMP UNDER DC TEST
* Unused bias outputs feed a 1 V node.
Xbias en_bias bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload
+ iref vbg VCC VDD 0 bias
Vup up 0 0
Vdn dn 0 0
Xcp up dn VCC 0 c1 iref pump c1 VCC 0 cp
Vforce pump 0 1.25
Vc1 c1 0 1.25

* DUMP FOLLOWER DRIVE
* vdump of a second pump is held 200 mV from vctrl, so the follower gives its full current.
Xbias_drive en_bias bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload
+ bload iref_drive vbg_drive VCC VDD 0 bias
Xdrive 0 0 VCC 0 drive_c1 iref_drive drive_vctrl drive_c1 VCC 0 cp
Vdrive_vctrl drive_vctrl 0 1.25
Vdrive_c1 drive_c1 0 1.25
Vdrive xdrive.vdump drive_vctrl 0

* BIAS, MONITOR AND CONTROL BITS OF THE TRANSIENT
* Each pump has its own bias block for iref. vmid is at code 15, with the monitor on the cold pump's vctrl.
* en and preset come from the logic through level_up, as in the loop.
Xbias_cold en_cold bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload
+ iref_cold vbg_cold VCCT VDDT 0 bias
Xbias_low en_cold bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload
+ iref_low vbg_low VCCT VDDT 0 bias
Xbias_high en_cold bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload bload
+ iref_high vbg_high VCCT VDDT 0 bias
Xmon cold VDDT VDDT VDDT VDDT 0 en_cold vbg_cold vpre cmp VCCT VDDT 0 vctrl_mon
Xlvl preset_logic en_logic preset_on 0 0 0 0 0 0 0
+ preset_h en_h preset_on_h spare0 spare1 spare2 spare3 spare4 spare5 spare6 VCCT VDDT 0 level_up
Vpreset_logic preset_logic 0 pwl(0 0 5u 0 5.02u {vdd} 8u {vdd} 8.02u 0)
Ven_logic en_logic 0 pwl(0 0 5.64u 0 5.66u {vdd})
Vpreset_on preset_on 0 pwl(0 0 10u 0 10.02u {vdd})
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ENABLE FROM COLD
* The filter starts discharged, and the pump disabled with its bias off. Preset rises at 5 us and en at
* 5.64 us (64 reference cycles later), as the sequencer does.
Xcold 0 0 en_h preset_h vpre iref_cold cold cold_c1 VCCT 0 cp
Xlpf_cold cold cold_c1 0 lpf
Vdischarge discharge 0 pwl(0 1 1.5u 1 1.51u 0)
Se cold 0 discharge 0 hold_switch
Sf cold_c1 0 discharge 0 hold_switch

* PRESET FROM BELOW AND ABOVE THE WINDOW
* Bench switches hold each filter at its start voltage until 9 us, and preset runs from 10 us for 640 ns.
Vhold hold 0 pwl(0 1 9u 1 9.01u 0)
Vstart_low start_low 0 0.8
Vstart_high start_high 0 1.7
Sa low start_low hold 0 hold_switch
Sb c1low start_low hold 0 hold_switch
Sc high start_high hold 0 hold_switch
Sd c1high start_high hold 0 hold_switch
Xlow 0 0 0 preset_on_h vpre iref_low low c1low VCCT 0 cp
Xlpflow low c1low 0 lpf
Xhigh 0 0 0 preset_on_h vpre iref_high high c1high VCCT 0 cp
Xlpfhigh high c1high 0 lpf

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
alter @Vdn[dc] = 0

* DUMP FOLLOWER DRIVE
alter @Vdrive[dc] = -0.2
dc Vdrive_vctrl 0.8 1.7 0.45
let source = dc3.vdrive#branch
alter @Vdrive[dc] = 0.2
dc Vdrive_vctrl 0.8 1.7 0.45
let sink = -dc4.vdrive#branch
let source = dc3.vdrive#branch
let dump_source_080_ua = source[0] * 1e6
let dump_source_125_ua = source[1] * 1e6
let dump_source_170_ua = source[2] * 1e6
let dump_sink_080_ua = sink[0] * 1e6
let dump_sink_125_ua = sink[1] * 1e6
let dump_sink_170_ua = sink[2] * 1e6
echo "dump_source_080_ua = $&dump_source_080_ua"
echo "dump_source_125_ua = $&dump_source_125_ua"
echo "dump_source_170_ua = $&dump_source_170_ua"
echo "dump_sink_080_ua = $&dump_sink_080_ua"
echo "dump_sink_125_ua = $&dump_sink_125_ua"
echo "dump_sink_170_ua = $&dump_sink_170_ua"

* ENABLE FROM COLD AND PRESET
save v(cold) v(cold_c1) v(xcold.vdump) v(xcold.vrep) v(xcold.vbp) v(low) v(c1low) v(high) v(c1high) v(vpre)
tran 1n 10.7u 0 1n

* settled once vdump and vrep stay within 5 mV of vctrl
* A meas that finds nothing keeps its last value, so the times are cleared first.
let dump_gap = abs(v(xcold.vdump) - v(cold)) - 5m
let rep_gap = abs(v(xcold.vrep) - v(cold)) - 5m
let dump_settled = 0
let rep_settled = 0
meas tran dump_settled WHEN dump_gap=0 FROM=5u TO=8u CROSS=LAST
meas tran rep_settled WHEN rep_gap=0 FROM=5u TO=8u CROSS=LAST
meas tran dump_gap_end FIND dump_gap AT=7.99u
meas tran rep_gap_end FIND rep_gap AT=7.99u
meas tran cold_vctrl FIND v(cold) AT=7.99u
if dump_gap_end > 0 or rep_gap_end > 0
  echo "error: vdump or vrep of the cold pump not within 5 mV of vctrl at 8 us"
end
if dump_settled < 5u or rep_settled < 5u
  echo "error: cold pump settling not found"
end
let settled = dump_settled
if rep_settled > settled
  let settled = rep_settled
end
let pump_settle_preset_ns = (settled - 5.02u) * 1e9
let pump_settle_en_ns = (settled - 5.66u) * 1e9
if pump_settle_en_ns < 0
  let pump_settle_en_ns = 0
end
let cold_vctrl_v = cold_vctrl
echo "cold_vctrl_v = $&cold_vctrl_v"
echo "pump_settle_preset_ns = $&pump_settle_preset_ns"
echo "pump_settle_en_ns = $&pump_settle_en_ns"
wrdata cold.dat v(cold) v(xcold.vdump) v(xcold.vrep) v(xcold.vbp)

* PRESET
meas tran vpre_v FIND v(vpre) AT=10.65u
meas tran low_v FIND v(low) AT=10.65u
meas tran c1low_v FIND v(c1low) AT=10.65u
meas tran high_v FIND v(high) AT=10.65u
meas tran c1high_v FIND v(c1high) AT=10.65u
let preset_err_low_mv = 1000 * max(abs(low_v - vpre_v), abs(c1low_v - vpre_v))
let preset_err_high_mv = 1000 * max(abs(high_v - vpre_v), abs(c1high_v - vpre_v))
let vmid_v = vpre_v
echo "vmid_v = $&vmid_v"
echo "preset_err_low_mv = $&preset_err_low_mv"
echo "preset_err_high_mv = $&preset_err_high_mv"
.endc
.end
