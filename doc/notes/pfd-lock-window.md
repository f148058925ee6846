# pfd: lock window flag

pe_big tells the lock logic that the phase error is larger than the window. Two flops on VCC sample the set state of each detector flop at the other input's rising edge: fa samples u_y (low while up is set) on fb, and fr samples d_y on ref. Each clock passes two sg13_hv inverters (2.4 um / 1.2 um) first. A NOR of the two flop outputs is brought back to VDD by an sg13_hv inverter on VDD, which drives pe_big.

The window is the time from the early input's edge to the fall of u_y (or d_y), less the clock delay and the flop's setup time. With the undelayed clock the flag stayed clear at 150 ps at typical, and with two 1.2 um / 0.6 um inverters it was already set at 100 ps. The chosen inverters place the edge of the window between 100 and 125 ps at typical.

| Offset, either sign (ps) | tt | slow | fast |
|---|---|---|---|
| 50 | clear | clear | clear |
| 100 | clear | clear | set |
| 150 | set | clear | set |

The figures come from the pfd, pump and filter testbench (schematic, `python3 -m bench.spice bench/blocks/pfd_cp.sp --corner C --cells bias,vctrl_mon,level_up,cml2cmos,pfd,cp,lpf`). A shortened copy of it set the flag at 125 ps at typical. The window follows the flops' delays, so it moves with corner as before: the earlier VDD detector also stayed clear up to 150 ps at slow and was set at 100 ps at fast.

## History

pe_big first sampled copies of up and dn that had passed four extra inverters. Their rising edges took about 200 ps, and the delayed copies had not risen even when the other input came 200 ps later, so pe_big stayed low at every offset. The VDD detector then sampled the undelayed up and dn, which set pe_big at 150 ps and more at typical and left it clear at 100 ps and less.
