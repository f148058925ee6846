* The ring's realignment input: its steering pair, the cascode and bias of its collector and the
* strength-coded tail, as in ring_vco, with the cascode's collector on VCC in place of ph0n
.subckt ring_input rl_p rl_n rs0 rs1 rs2 rs3 isig VCC GND
XQIA rlc rl_p erl GND npn13G2 Nx=1
XQIB rlx rl_n erl GND npn13G2 Nx=1
XQDX VCC VCC rlx GND npn13G2 Nx=1
XQKA VCC vcas rlc GND npn13G2 Nx=1
XMBA rlc isig GND GND sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 m=1
XRCB VCC vcas GND rppd w=1e-6 l=38e-6 m=1 b=0
XMUB vcas isig GND GND sg13_hv_nmos w=2e-6 l=0.5e-6 ng=1 m=2
XMQI0 erl rs0 net1 GND sg13_hv_nmos w=8e-6 l=0.45e-6 ng=1 m=1
XMUI0 net1 isig GND GND sg13_hv_nmos w=8e-6 l=0.5e-6 ng=1 m=1
XMQI1 erl rs1 net2 GND sg13_hv_nmos w=8e-6 l=0.45e-6 ng=1 m=2
XMUI1 net2 isig GND GND sg13_hv_nmos w=8e-6 l=0.5e-6 ng=1 m=2
XMQI2 erl rs2 net3 GND sg13_hv_nmos w=8e-6 l=0.45e-6 ng=1 m=4
XMUI2 net3 isig GND GND sg13_hv_nmos w=8e-6 l=0.5e-6 ng=1 m=4
XMQI3 erl rs3 net4 GND sg13_hv_nmos w=8e-6 l=0.45e-6 ng=1 m=8
XMUI3 net4 isig GND GND sg13_hv_nmos w=8e-6 l=0.5e-6 ng=1 m=8
.ends ring_input
