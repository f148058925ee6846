# Loop model

The loop model (model/) is a sampled model with one update per reference cycle. Every parameter comes from block simulations at the corner in hand, on the schematic netlists, the filter's R1, C1 and C2 included, which come from lpf at its operating point (12.00 kOhm, 59.99 pF and 1.514 pF at tt). The model bench and its full fit are described in the note on the jitter-transfer bench, and the tables below of the earlier bench, which made every row in one run, are kept as its record.

## Equations

We count time errors at the ring's edge, positive when the edge is late. At reference edge k the ring's edge arrives with error e[k] against the reference edge r[k], and three things happen at once:

- The detector and pump put a charge Q(e[k]) on VCTRL. Q is the measured charge against offset of the pfd_cp deck (pfd, cp and lpf fed through cml2cmos, as in the loop). Near zero it is linear with gain Kpd.
- Realignment moves the edge by c(e[k]). Within 8 ps of the null c(e) = -beta e. Further out c follows the correction measured over a whole ring period on the ring bench, whose extremes are the hold range.
- The lock detector sees pe_big when e[k] lies outside the detector's window, which the same deck gives as the offsets at which pe_big is set.

Between edges the filter state x = (VCTRL, C1) evolves exactly. With tau = R1 C1 C2 / (C1 + C2), the total charge is held and the difference between the nodes decays with tau, so

    x[k+1] = Phi x+[k],      Phi = M + exp(-T/tau) D,
    integral of x over T = Gamma x+[k],      Gamma = T M + tau (1 - exp(-T/tau)) D,

where x+ is the state just after the charge lands (the jump is Q/C2 on VCTRL), M is the projection on the common charge and D on the difference. The ring's edge moves by

    e[k+1] = e+[k] + N / f(VCTRL mean over the cycle) - T,

with f the band's tuning curve at the corner and temperature, so a faster ring moves its edges earlier. Linearised with the ring's gain Kv at the lock point, the three states (edge time, VCTRL, C1) give a 3 x 3 state matrix. The jitter transfer is the response of the edge time after realignment to the reference's edge time, sampled at the reference edges. With the pump off it reduces to beta / (1 - (1 - beta) z^-1), which the tests hold to 1e-9.

The divider delay needs no parameter: the retimer makes the detector see the ring's own edge.

## Calibration, trim and lock

The model repeats the logic's sequence as the architecture defines it:

- Band search takes the settled VCTRL of each trial band, read through the 5-bit SAR on vctrl_mon's ladder (taps 40 mV apart from 0.65 V, code 15 at 1.25 V). A binary search from the top bit keeps a bit while VCTRL reads at or below 1.25 V, then the last band is compared with its neighbour on the side VCTRL points to. The result is accepted only within the centre window, otherwise cal_fail is set. The window is the ring bench's accepted window (centre plus or minus half the median band step and 40 mV).
- Strength trim is rs = a + b x band + c x (N - 28), rounded to the nearest code and held to 5 to 15. The coefficients are the register block's reset values, so one set serves every corner. They are fitted over every band and N from 24 to 32 that the search returns at tt, slow and fast, minimising the worst distance of the bandwidth from 5 MHz with a penalty outside 4 to 6 MHz or above 1 dB of peaking. a moves in steps of 1/8 and b and c in steps of 1/16, which the register block holds exactly.
- The pump acquires the frequency alone for 512 cycles, then realignment is enabled at the trimmed code. Lock is declared after 256 cycles with pe_big clear. It is lost on four pe_big cycles within 64, or on VCTRL outside 0.70 to 1.80 V for 64 cycles.

## Parameters from the blocks (earlier bench)

| Parameter | Simulation | Notes |
|---|---|---|
| Tuning curves at -40, 27 and 125 C | ring_vco with vco_vi and level_up, fitted as the ring bench's band table | 30 time steps a guessed cycle, read from 1 ns over eight edges at 0.7 of the guessed frequency (1.2 to 2.2 ns); bands 0 and 31 at every point, band 12 at 0.80 and 1.70 V, the single-bit bands and 7 and 24 at 1.25 V only, two checks; the other two temperatures add band 12 at 1.25 V and one check; up to ten points share one ngspice run |
| beta by code | fine realignment sweeps, rl_pulsegen's pulse replayed | codes 5, 8 and 15 at N = 28 (eight pulses 2 ps apart), others interpolated with code 0 at zero; code 5 at N = 24 and 32 (seven pulses 2.5 ps apart) sets the ratio against N = 28 |
| Whole-period correction, hold range | 12 pulses over one ring period | codes 5 and 15 at N = 28 |
| Kpd, charge at zero, pe_big window, on-time | pfd_cp deck with an 8 ps largest step | offsets -150 to 150 ps |
| Ring sensitivity | 36 charge kicks of 2 fC into ph0p and the tails of stage 0 | band and VCTRL for N = 28, 120 steps a period |
| Device noise | .noise at the operating point, default solver | each tail's own noise, a tail fed through vco_vi and the isig mirror, load resistor, pump with up and dn on |

The realignment pulse is rl_pulsegen's, fed by ref_buf, recorded from the first pulse after the first reference period, and the rl_pulsegen deck is cut 2.5 ns after that period. The record must hold exactly one excursion of rl_p - rl_n and start and end on the same idle level (within 20 mV, at least 100 mV off), or the bench stops.

A sweep places several pulses in one transient at 3 ps time steps, on the crossings that a short free run of the same deck predicts. The free run holds rl_p and rl_n at the recorded pulse's idle levels, as the sweeps do between pulses. A steady progression of positions would not do, because realignment then pulls the ring onto the pulse train, so the positions are interleaved. Each pulse lands in the ring period that ends at its slot. Slots are six periods apart in a whole-period curve and five in a fine sweep, so two pulses are never closer than one period less. The edges on either side of a pulse are fitted with their own period, from 2.5 periods after it. The ring's period still creeps by about 1000 ppm over the first 15 ns, as vco_vi's bias settles, so a fine sweep follows the creep measured in the whole-period curve of its nearest code and the shift that curve predicts for each pulse. Each position is then taken within half a period of the offset that it was aimed at, so a sweep that crosses ph0's crossing does not wrap.

A fine sweep must hold exactly one rising zero and no falling one, with two samples on each side; a whole-period curve must hold exactly one stable point a period. Otherwise the bench stops and prints the sweep (position and shift of every pulse). Two more zeros within 2.5 ps of the first, with the samples between them within 0.1 ps of zero, are taken as the simulator's scatter on a flat side, and those samples are set aside.

## Stops of the earlier bench

Four stops were seen, three on the netlists of the previous runs.

- Typical, "1 stable and 1 unstable points in the sweep": the fine sweep of code 2 straddled ph0's crossing (null at about 2 ps), and the pulses before the crossing were read as positions near a whole period (352 to 356 ps). Positions are now unwrapped about their aimed offsets.
- Slow, "fewer than two ring edges between two events": pulses were placed on the first free crossing after each slot, so an offset late in one period followed by an early one left four periods between two pulses, and the window after a pulse (2.5 periods) left one edge. Pulses now land in the period that ends at their slot.
- Fast, "0 stable points a period": the replayed pulse was the supplies' start-up ramp (rl_p from 0.29 to 1.15 V), taken before the pulse record skipped the first reference period. The ring then lost up to half a period at each pulse and rang for five periods afterwards. The record is now checked before it is replayed.
- Fast, "2 stable and 1 unstable points in the sweep" on this revision's netlists (code 5, N = 24, after its second transient): the late side rises by 0.06 ps a ps, and three samples between 11.2 and 12.5 ps scattered by 0.05 ps about zero. Such a wiggle is now set aside, as above.

The cheaper sweeps brought up four more, each fixed before the runs below.

- The ring's period creeps by about 1000 ppm over the first 15 ns (356.7 to 357.1 ps at typical), so pulses aimed from a short free run landed up to 8 ps early by the end of a fine sweep. The sweeps now follow the creep measured in a whole-period curve.
- At the slow corner code 15 moves the ring by up to 57 ps a pulse, and the whole-period curve bunched into 180 to 325 ps with a gap of more than a quarter period. Its pulses are now placed with the shifts that the code 5 curve predicts, scaled by 15/5.
- Two pulses of a sweep can land within 0.1 ps of each other on one side of the null, and a straight line through two such points has any slope (typical, N = 32). Each side's slope is now fitted through a common zero.
- At the fast corner the curve rises steeply just before the null and is nearly flat after it, so the zero interpolated from the whole-period curve (24.9 ps at code 15) lay well after the true null (about 10 ps), and every shift of the fine sweep was positive. A sweep whose shifts all have one sign, or whose zero lies at its end, is now followed by one more on the side that holds the null, and the two are taken together.
- At the slow corner pe_big is not set anywhere within the detector deck's +-150 ps. The ramps then take pe_big as set beyond 150 ps, which can only overstate lost lock, and the log says so.

## Jitter estimate

The jitter is an estimate from simulated sensitivities and device noise. It follows the impulse sensitivity function of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", sections III and IV) and the sampled treatment of realignment by Ye, Jansson and Galton ("A Multiple-Crystal Interface PLL With VCO Realignment to Reduce Phase Noise", section II). The ring's white noise is the load resistors' 4kT/R and the collector shot noise at the mean current of each output node, through mean(h^2) of the output sensitivity, plus the tails' white noise through their own sensitivity. Flicker of each tail goes through mean(h). The noise that vco_vi and the isig mirror put on the signal tails is common to all four, so it goes through four times the mean sensitivity of a signal tail. R1's thermal noise is taken as a voltage across C2 through the ring's gain. These sources act on the ring's frequency, so they reach the output through the same transfer as the ring's own noise. The noise of vco_vi's icc branch is not yet in the estimate. The pump's noise with up and dn both on is integrated over the measured on-time as a charge per cycle. Output edges between reference edges carry what the ring gathered since the last one, and we add that variance (D T / 2) in whole.

The reference is assumed to be a crystal oscillator with -140 dBc/Hz at 10 kHz, -150 dBc/Hz at 100 kHz and a floor of -155 dBc/Hz from 1 MHz, at 100 MHz. The noise of ref_buf, the pulse generator and the detector's gates is not simulated and is not in the estimate.

## Ramp

After calibration at -40 or 125 C, the loop starts from the settled VCTRL, where the pump's acquisition leaves it, locks for 4096 cycles at that temperature and then runs one reference cycle at a time through a 10 C/ms ramp to the other end (1.65 million cycles), at N = 24 and 32. The tuning curves are interpolated in temperature through the three tables (quadratic), and beyond the table's 0.80 to 1.70 V they follow the end slopes. A cycle counts as out of lock whenever the lock flag is clear, and a failed calibration counts every cycle of that ramp. The band never changes in service, so the band-change figure counts the excursions of VCTRL beyond 0.70 to 1.80 V for 64 cycles or more, each of which only another band could end.

## Phase step

`model.parameters.phase_step(fitted, n, band, code, vctrl, step_ps, cycles, realign=True)` gives the model's edge error (ps, positive when the feedback is late) at each reference edge after a phase step, from the given band, code and VCTRL, with realignment on or off. It runs the nonlinear cycle: the band's tuning curve, the whole-period realignment curve and the detector's measured charge. The loop bench compares it with the transistor loop from the same start.

## Results of the earlier bench

All figures below come from the model fitted to the schematic netlists in build/ of this revision. The block simulations are those of `signoff sim signoff/apprel.toml model --corner C --out runs/model/final_C` (bench command `python3 -m model --workers 2`). At fast the first run stopped on a wiggle next to a null (see Stops of the bench), and the figures come from its rerun (runs/model/final_fast2). The trim was then fitted over all three corners (`python3 -m model.trim model/fitted/tt.json model/fitted/slow.json model/fitted/fast.json`), and every corner was evaluated with it from its own simulations (`python3 -m model --corner C --from-fitted model/fitted/C.json --fitted model/fitted/C.json`, logs in runs/model/final_C_trimmed.log). model/fitted/C.json names both commands.

| Fitted parameter | tt | slow | fast |
|---|---|---|---|
| Bands for N = 24, 28, 32 | 18, 13, 9 | 10, 5, 1 | 26, 20, 16 |
| beta at codes 5, 8, 15, N = 28 | 0.148, 0.216, 0.365 | 0.183, 0.277, 0.482 | 0.154, 0.239, 0.587 |
| beta at code 5, N = 24 and 32 against N = 28 | 0.91, 1.34 | 0.95, 0.98 | 0.86, 1.25 |
| Null of code 8, N = 28 (ps after ph0's crossing) | 22.0 | 30.6 | 11.9 |
| Hold range, codes 5 and 15 (early / late, ps) | 10.6 / 9.2, 27.5 / 37.3 | 14.9 / 14.3, 35.0 / 59.4 | 6.0 / 5.2, 20.8 / 21.2 |
| Detector and pump near zero (fC/ns) | 22.0 | 20.5 | 24.0 |
| Charge at zero offset (fC) | -0.00 | +0.47 | -0.31 |
| On-time (ps) | 318 | 478 | 226 |
| pe_big window (ps, early / late) | 125 / 125 | 150 / 150 (the sweep's ends) | 75 / 75 |

That bench's trim was rs = 6.5 - 0.0625 (N - 28), rounded, which gives code 7 for N = 24 to 28 and code 6 for N = 29 to 32 at every band and corner. The register block's reset values have since been fitted again (see the note on the logic's registers).

| Row | tt | slow | fast | Limit |
|---|---|---|---|---|
| jtf_bw_mhz (worst of N = 24, 28, 32) | 4.31 (4.31, 4.59, 5.24) | 5.42 (5.37, 5.42, 4.63) | 5.44 (4.61, 5.17, 5.44) | 4 to 6 |
| jtf_peak_db | 0.09 | 0.05 | 0.09 | at most 1 |
| jitter_rms_ps, estimate (worst N) | 7.55 (N = 24) | 7.53 (N = 32) | 6.56 (N = 24) | at most 4 |
| ramp_unlocked_cycles | 0 | 727255 | 0 | 0 |
| ramp_band_changes | 0 | 1 | 0 | 0 |

| Jitter source, estimate, ps rms | tt (N = 24) | slow (N = 32) | fast (N = 24) |
|---|---|---|---|
| Ring, white (outputs and tails) | 3.85 | 3.76 | 3.55 |
| Ring tails, flicker | 0.91 | 0.78 | 0.91 |
| vco_vi and the isig mirror | 6.43 | 6.48 | 5.43 |
| Filter R1 | 0.24 | 0.19 | 0.22 |
| Pump | 0.13 | 0.12 | 0.10 |
| Reference, assumed profile | 0.11 | 0.11 | 0.11 |
| Total | 7.55 | 7.53 | 6.56 |

With the previous trim (rs = 7 - 0.25 (N - 28)) the same runs print jtf_bw_mhz = 4.59, 5.98 and 5.44 MHz, jitter_rms_ps = 7.16, 7.53 and 6.07 ps and 727255 cycles out of lock at slow. Against the CI run of the previous revision (4.61, 5.97 and 5.02 MHz, 7.17, 7.57 and 6.10 ps, 724035 cycles) tt and slow are within 0.5 %. Fast moves by 8 % in bandwidth, for two reasons. The tuning table's 30 time steps a cycle and shorter reads raise the band frequencies at -40 C by up to 0.66 % (0.35 % for bands 25 and 26 at fast, 0.32 % at most at tt and 0.17 % at slow), and at fast, whose own temperature that is, the search at N = 24 now returns band 26 instead of 25, so the N = 24 sweep runs at another VCTRL (ratio 0.86 against 0.90). At fast every fine sweep also takes a second transient, and where its pulses land decides beta (code 8 gives 0.239 against 0.224, see Run time).

The jitter misses the specification's 4 ps at every corner. The largest term is the noise that vco_vi and the isig mirror put on all four signal tails together, and most of it is white. Its flicker corner is 0.77 MHz at tt, 0.62 MHz at slow and 0.91 MHz at fast. Without vco_vi's noise the estimate would be 3.96 ps at tt (N = 24), 3.84 ps at slow and 3.68 ps at fast, so vco_vi's whole output noise density (white and flicker together) must fall to 0.007, 0.029 and 0.085 of the present. The lower trim code raised the tt estimate from 7.16 to 7.55 ps and left little room under 4 ps, so the ring's own white noise has to come down too. A lower flicker alone cannot meet 4 ps.

The noise through the shared mirror is the output noise of the chain that ends in XMRS and the four XMTS tails (a gain of 46/7), fed by XMPD and XMPS in vco_vi (36/10). Both densities of a mirror's output scale with the square of its current gain and with its gm, and flicker also with 1/(W L). An 11 dB lower density needs about 3.5 of gm R in source degeneration of the mirror devices, or a gm/I of a quarter of the present with four times the gate length, and twelve times the gate area for the flicker part. The ring's white term (3.85 ps at tt) is likely high because the 2 fC kicks are large.

At slow, calibrated at 125 C for N = 32 (band 1, code 6), the loop leaves lock on the ramp to -40 C for 727255 cycles. The ring speeds up beyond what VCTRL can take back, and another band would be needed once.

## Planted fault in the earlier bench

The fault swaps the strength units MUI2 and MUI3 of ring_vco (m = 4 and 8), so code 5 carries nine units instead of five, code 8 four instead of eight and code 15 all fifteen. On a patched copy of the tree (runs/model/fault_tree2, netlisted with `make netlists`), `signoff sim signoff/apprel.toml model --corner tt --out ../fault_tt2` measured beta = 0.237, 0.127 and 0.376 at codes 5, 8 and 15 (0.148, 0.216 and 0.365 clean). With the previous reset trim that run gave 3.15 MHz at N = 24. Evaluated with the trim above from the same simulations (runs/model/fault_tt2_trimmed.log), code 7 at N = 24 gives 3.74 MHz (4.04 and 5.35 MHz at N = 28 and 32), so jtf_bandwidth fails, while the clean typical run gives 4.31 MHz with the same trim and passes. The trim is not fitted again under the fault, because its coefficients are the register block's reset values.

## Run time of the earlier bench

Each step's wall and CPU time is printed in the bench's log, with the total CPU of the bench (ngspice and Python) at its end. The bench runs two workers, so two ngspice jobs run at once: the realignment pulse and the detector run beside the tuning table, and the kicks and the noise are queued ahead of the fine sweeps, which wait for both whole-period curves. The total CPU is exact with any number of workers. A step's own CPU is exact only with one worker, so the table gives each step's wall time, which with one ngspice job to a step is about its CPU.

| Step (wall time, s, two workers) | tt | slow | fast |
|---|---|---|---|
| Tuning table, 55 points at three temperatures | 189 | 241 | 189 |
| Realignment pulse (rl_pulsegen deck to 12.5 ns), beside the table | 59 | 66 | 63 |
| Detector and pump, beside the table | 153 | 210 | 148 |
| Free ring at N = 24, 28 and 32 | 36 | 31 | 60 |
| Whole-period curves, codes 5 and 15 | 216 | 245 | 281 |
| Device noise | 6 | 5 | 5 |
| Charge kicks, two transients | 128 | 153 | 187 |
| Fine sweeps, codes 5, 8 and 15 at N = 28 and code 5 at N = 24 and 32 | 306 | 390 | 846 |
| Model, trim targets and ramps (Python) | 33 | 40 | 39 |
| Whole bench, wall | 632 | 773 | 996 |
| Whole bench, CPU (ngspice and Python) | 1104 | 1339 | 1795 |

The machine was fully loaded by other benches during these runs (load average 7 to 8 on 8 cores). The realignment pulse's deck, for one, took 59 to 66 s against 48 s in an earlier run on a quieter machine. The CI runs of the previous revision, with one worker, took 1361 s (tt), 1479 s (slow) and 1942 s (fast) of CPU.

The bench stays above the 720 s a corner that we aim at. The changes that held the figures are small:

- The tuning points of one temperature share ngspice runs of up to ten points, which saves the kit load (about 1 s a point), and are read over eight edges at 30 time steps a guessed cycle instead of 2.2 ns at 40. This moves the band frequencies by -0.13 to +0.66 %, most at -40 C, which turned one band choice at fast. Two of the four checks at the corner's temperature were dropped.
- The ramps look up the whole-period curve in a closed table instead of calling a periodic interpolation every cycle, which took the fast corner's Python time from 220 s to 66 s with the same results to 1e-26 s.
- The realignment pulse and the detector no longer wait for the tuning table, and the kicks no longer wait behind the sweeps.

The levers that would have paid did not hold the figures, or did not pay:

- The fine sweeps' beta depends on where the pulses land around the null. At typical the code 8 null lies at 22.0 ps. Eight pulses centred 1.2 ps late (the CI run) gave beta = 0.216, six pulses over the same span centred 0.8 ps early gave 0.232, and eight pulses centred 2.4 ps early gave 0.239 (runs/model/t2_tt, where every sweep was aimed at the null of the first one and the code 15 curve was dropped). In that run the N = 32 sweep gave 0.221 against 0.199 and jtf_bw rose from 4.61 to 6.04 MHz. Fewer pulses, a secant on the null, or a better aim therefore move jtf_bw by 5 to 30 %, so the sweeps are kept as they were. The estimator needs a placement fixed against each sweep's own null before the sweeps can be cut.
- A ring deck's cost follows its simulated time, at the time steps that the ring's edges need. A recorded pulse thinned from 275 to 44 PWL points (within 1 mV) halved the time points of a whole-period curve but did not lower its CPU measurably, and a 4 ps time step instead of 3 ps saved 6 % and moved beta by 1.2 %.
- The band bits reach the loads through level_up with about 3 ns of settling, so several bands cannot share one transient.
- Deriving the curves at the other two temperatures from bands 0 and 31 at 0.80, 1.25 and 1.70 V and the shape of the corner's own curves misses by up to 3.7 % at slow (-40 C against 125 C near 1.55 V), so every point stays measured.
- Kicks at six of the twelve phases give a tail's mean(h) between 0.08 and 1.9 times its value from all twelve, and on the earlier typical fit a 10 % lower detector slope moved the worst bandwidth from 5.38 to 4.58 MHz, so neither the kicks nor the detector deck's 8 ps step can be thinned.

## Limits of the model

- The jitter-transfer rows use beta measured at each N's trimmed code. In the full fit, beta at codes between the measured ones (5, 10, 15 and the trimmed code at N = 28, with code 0 at zero) is interpolated, and beta at other N is scaled by the ratio measured at that N's trimmed code.
- beta is the mean of the slopes on either side of the null within 7 ps of it. The curve bends at the null, so beta depends on where the pulses land about it. The secant centring puts every sweep's pulses at the same distances from its own null.
- The realignment curve of a code is the whole-period curve at the trimmed code at N = 28, scaled to its beta.
- The pump's charge is taken as an impulse at the reference edge, which the 300 ps on-time against 18 ns for R1 C2 allows.
- beta and the detector are taken at the corner's own temperature during the ramp.
