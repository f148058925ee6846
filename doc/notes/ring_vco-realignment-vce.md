# ring_vco: collector voltage of the realignment pairs

The transistors that divert the realignment current (QAS, QAC) first had their collectors on VCC. Their emitters sit one Vbe below rl_p, about VCC - 1.8 V, so at the fast corner (2.625 V, -40 C) their Vce reached 1.8 V against the model's vce_max of 1.6 V. Their collectors now go to VCC through a diode-connected npn (QDX), which takes about 0.9 V while the pulse is high. Between pulses the diode carries only leakage and stays at about 0.5 V.
