# Ring frequency in the loop against the ring bench

At band 15 the ring bench gave 2.8 GHz at VCTRL = 1.241 V, while the same ring in the whole loop ran at
2.653 GHz, 5.2 % slower. The loop carries an estimated 8 fF of wiring on every phase net between the ring
and its buffers, which the ring bench did not have. The preset therefore needed four open-loop runs and
still ended 470 ppm off, because KVCO steepens above 1.4 V.

The ring bench must carry the same wire loads as the top level, so that its VCTRL for N x fref is a good
start for the loop's own preset.
