# presc45 and divider operating point

## What failed

The divider testbench stopped before the transient started, with "timestep too small" at the initial time point. The presc45 testbench failed in the same way at the fast corner only.

## Cause

Both circuits hold loops with several stable states (the CML latches of the prescaler and the TSPC flops of the swallow counter), so the operating point has no unique solution to converge to.

## Fix

Our testbenches ramp every supply from 0 V over 1 ns and start the transient with `uic`. This is also the power-up case that the swallow counter must survive, since it has no reset, and every figure is taken after the third terminal count.
