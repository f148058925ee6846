.subckt bias en ib_vco ib_rlp ib_ref ib_rb0 ib_rb1 ib_rb2 ib_rb3 ib_psc ib_dff0 ib_dff1 ib_dff2 ib_c2c0 ib_c2c1 ib_c2c2 ib_m2c0 ib_m2c1 ib_out iref_cp vbg VCC VDD GND
.model clamp D(is=1e-15)
Benable enable GND V=V(en)>V(VDD)/2

* OUTPUT CURRENTS
* A clamp diode to VCC holds an unloaded output just above VCC.
Gib_vco VCC ib_vco enable GND 50u
Dib_vco ib_vco VCC clamp
Gib_rlp VCC ib_rlp enable GND 50u
Dib_rlp ib_rlp VCC clamp
Gib_ref VCC ib_ref enable GND 50u
Dib_ref ib_ref VCC clamp
Gib_rb0 VCC ib_rb0 enable GND 50u
Dib_rb0 ib_rb0 VCC clamp
Gib_rb1 VCC ib_rb1 enable GND 50u
Dib_rb1 ib_rb1 VCC clamp
Gib_rb2 VCC ib_rb2 enable GND 50u
Dib_rb2 ib_rb2 VCC clamp
Gib_rb3 VCC ib_rb3 enable GND 50u
Dib_rb3 ib_rb3 VCC clamp
Gib_psc VCC ib_psc enable GND 50u
Dib_psc ib_psc VCC clamp
Gib_dff0 VCC ib_dff0 enable GND 50u
Dib_dff0 ib_dff0 VCC clamp
Gib_dff1 VCC ib_dff1 enable GND 50u
Dib_dff1 ib_dff1 VCC clamp
Gib_dff2 VCC ib_dff2 enable GND 50u
Dib_dff2 ib_dff2 VCC clamp
Gib_c2c0 VCC ib_c2c0 enable GND 50u
Dib_c2c0 ib_c2c0 VCC clamp
Gib_c2c1 VCC ib_c2c1 enable GND 50u
Dib_c2c1 ib_c2c1 VCC clamp
Gib_c2c2 VCC ib_c2c2 enable GND 50u
Dib_c2c2 ib_c2c2 VCC clamp
Gib_m2c0 VCC ib_m2c0 enable GND 50u
Dib_m2c0 ib_m2c0 VCC clamp
Gib_m2c1 VCC ib_m2c1 enable GND 50u
Dib_m2c1 ib_m2c1 VCC clamp
Gib_out VCC ib_out enable GND 50u
Dib_out ib_out VCC clamp
Giref_cp VCC iref_cp enable GND 20u
Diref_cp iref_cp VCC clamp

* BANDGAP
Ebandgap bandgap GND enable GND 1.2
Rbandgap bandgap vbg 100

Isupply VCC GND 0.1m
.ends
