# vctrl_mon: ladder driver rang at the fast corner

The ladder driver first had its 1 pF compensation capacitor from the amplifier output to VCC. At the fast corner (-40 C, 2.625 V) the loop rang with tap 10 swinging between 0.94 and 1.14 V at about 1.2 MHz, so every tap and vmid moved by up to 100 mV. The ladder adds a second low pole at the drain of the pass device. We moved the capacitor to sit between the amplifier output and the top of the ladder, which splits the two poles, and the taps now settle at typical. The fast corner could not be rerun yet (see the bias note on the bandgap's transient trouble).
