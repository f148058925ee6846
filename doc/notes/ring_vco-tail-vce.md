# ring_vco: tail transistor Vce at the fast corner

With 0.2 V of emitter degeneration the tail transistors reached Vce = 1.68 V at the fast corner (2.625 V, -40 C). The tail node sits one Vbe below VCC, and the cross-coupled tail is the worst case because its small current at high VCTRL leaves little drop across its emitter resistor. We raised the degeneration to 0.3 V at the full signal-tail current, so the worst tail now sees 1.64 V. Strength units that are switched off have their base grounded and carry no current, and they see the same 1.64 V.
