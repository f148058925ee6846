# Closed loop at typical: charge out of VCTRL at every comparison

## What failed

The first closed transistor loop at the typical corner (band 13, N = 28, strength code 8) did not lock. The
phase error at the detector started at 107 ps with the feedback late, grew to about 900 ps within 15
cycles and was still 358 ps after 40 cycles. The divider counted 28 in every cycle.

Every comparison took about 31 fC out of VCTRL. In cycle 1 the up pulse was 403 ps wide and dn 238 ps, so
the pump should have added about 3 fC, and the pfd and pump testbench gives +4.2 fC at +100 ps. Instead
VCTRL fell by 21 mV within 300 ps, while both pulses fell on their slow edges, which is a current of about
100 uA out of the filter. The filter charge over the first five pumped cycles was -5.4 times the nominal
pump charge for the measured errors.

## What we know

- The same pfd, cp and lpf in their own testbench, with vpre at 1.25 V or at the 0.16 V that the idle
  monitor gives in the loop, deliver +4.2 fC at +100 ps. vpre is therefore not the cause.
- The same testbench with en and preset driven through level_up gives the same charges to 0.01 fC, so the
  level shifters are not the cause either.
- In the loop, iref comes from the bias block, the detector's inputs come from cml2cmos, and the pump
  starts from the power-up snapshot taken with the pump disabled. These are still to be tried.
- The loop runs from the old and the new CML blocks fail in the same way.

## Next

Run the pfd, cp and lpf testbench with each remaining loop source in turn (bias iref, cml2cmos inputs,
restart from a snapshot) to find which one turns the pump's charge, then fix the cause and rerun the loop.
