# pfd: lock window flag never set

pe_big first sampled copies of up and dn that had passed four extra inverters. Because the shifter loads up and dn heavily, their own rising edges take about 200 ps, and the delayed copies had not risen even when the other input came 200 ps later, so pe_big stayed low at every offset in the pfd testbench. Each sampling flop now takes the undelayed up or dn. At typical, pe_big is set at offsets of 150 ps and more and stays clear at 100 ps and less (single pfd with 20 fF loads, schematic). The window follows the edge flops' clock-to-output delay, so it will move with corner.
