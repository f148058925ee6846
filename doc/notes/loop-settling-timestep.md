# Loop: settling runs stop with a time step too small

With the new bias start-up, the dump follower for the full pump current and the longer detector reset in the
netlists, the split run's settling runs stop in ngspice before the loop has settled:

- tt: the third settling run (settle2) stops at 93.3 ns with "timestep too small" in the feedback cml2cmos
  (x_c2c_fb, device xqgn), which the ring and divider stand-in drives.
- slow: the first settling run (settle0) stops at 3.35 ns in the bias block's xq1.

The loop bench was run by signoff in CI on revision 47439bf. The earlier lock at tt and fast (the loop
design note on the split run) was made on netlists from before these block changes.

## What was tried on the tt deck

| Change to the settle2 deck | Result |
|---|---|
| none (KLU, trap, largest step 20 ps) | stops at 93.3 ns |
| default sparse solver instead of KLU | the operating point fails (singular matrix at the bias block's xq2) |
| gear integration | stops at 13.3 ns |
| largest step 23 ps | stops at 23.3 ns |
| largest step 17 ps | runs to the end |

The failure moves with the time step, so it is numerical rather than a circuit that stops working, but it is
not understood yet. The stand-in drives fbq with B-sources whose edges are much sharper than a cml_dff's, and
both failing devices sit where a sharp edge or a supply step meets an HBT pair. The next step is to give the
stand-in's fbq and bias-line edges the flop's own rise time and rerun every corner, rather than to retry
with another step.
