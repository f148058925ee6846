.subckt ring_vco isig icc b0 b1 b2 b3 b4 rl_p rl_n rs0 rs1 rs2 rs3 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n VCC GND
.param centre=2.8 bandstep=1.03 gain={0.6/2.8} width=0.06 edge=4 start=0.0625

* INPUT LOADS
Risig isig GND 100k
Ricc icc GND 100k

* BAND AND STRENGTH CODES
Bband band GND V=(V(b0)>V(VCC)/2) + 2*(V(b1)>V(VCC)/2)
+ + 4*(V(b2)>V(VCC)/2) + 8*(V(b3)>V(VCC)/2)
+ + 16*(V(b4)>V(VCC)/2)
Bcode code GND V=(V(rs0)>V(VCC)/2) + 2*(V(rs1)>V(VCC)/2)
+ + 4*(V(rs2)>V(VCC)/2) + 8*(V(rs3)>V(VCC)/2)

* Code 0 turns realignment off, so beta steps from 0 to 0.10 at code 1.
Brate rate GND V=(0.08+0.32*V(code)/15)*(V(code)>0.5)/{width}

* FREQUENCY IN GHZ
Bfreq freq GND V={centre}*exp((V(band)-16)*ln({bandstep}))*(1+{gain}*(V(isig)-1.25))

* PHASE DEVIATION IN CYCLES
* The ring phase is centre*time plus this node, which stays small, so the integrator keeps its precision
* over a long run. The node is held at its start value in the operating point.
Bphase GND theta I=(time > 0) ? 1m*(V(freq)-{centre}-V(pull)) : -1m*(V(theta)-{start})
Cphase theta GND 1p
Rphase theta GND 1t

* STAGE 0 PHASE
Bsine sine GND V=sin(2*pi*({centre}*1e9*time+V(theta)+V(kick)))
Bcosine cosine GND V=cos(2*pi*({centre}*1e9*time+V(theta)+V(kick)))

* REALIGNMENT
* The pull is the stage 0 phase, wrapped to plus or minus half a cycle with a smoothed step at the
* falling crossing, and weighted by the pulse, which it follows linearly so that the time step resolves
* its edges. While the pulse is high the kick node holds back what the pull has taken, so the outputs
* and the pull keep the phase from before the pulse. Across a symmetric pulse the pull then integrates
* to beta times the error at the pulse centre, linear within 7% out to a quarter cycle, with its null at
* the centre. The kick drains in about 30 ps once the pulse has ended, which is when the edges move.
Bpull pull GND V=V(rate)*min(max((V(rl_p)-V(rl_n)+0.29)/0.58,0),1)*atan(1.1*V(sine)/(1.2+V(cosine)))/pi
Bkick GND kick I=1m*V(pull)-0.1*min(max((-0.28-V(rl_p)+V(rl_n))/0.01,0),1)*V(kick)
Ckick kick GND 1p
Rkick kick GND 1g

* PHASE OUTPUTS
Bstage0 stage0 GND V=tanh({edge}*V(sine))
Bstage1 stage1 GND V=tanh({edge}*0.70711*(V(sine)-V(cosine)))
Bstage2 stage2 GND V=-tanh({edge}*V(cosine))
Bstage3 stage3 GND V=-tanh({edge}*0.70711*(V(sine)+V(cosine)))
Vcommon VCC common 0.15
Eph0p ph0p common stage0 GND 0.15
Eph0n ph0n common stage0 GND -0.15
Eph1p ph1p common stage1 GND 0.15
Eph1n ph1n common stage1 GND -0.15
Eph2p ph2p common stage2 GND 0.15
Eph2n ph2n common stage2 GND -0.15
Eph3p ph3p common stage3 GND 0.15
Eph3n ph3n common stage3 GND -0.15

Isupply VCC GND 3.95m
.ends
