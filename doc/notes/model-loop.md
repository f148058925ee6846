# Loop model

The loop model (model/) is a sampled model with one update per reference cycle. Every parameter except the filter comes from block simulations that the model bench runs at the corner in hand, on the schematic netlists. The filter's drawn values are the only numbers typed in: R1 = 12 kOhm, C1 = 60 pF, C2 = 1.5 pF.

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

- Band search takes the settled VCTRL of each trial band, read through the 5-bit SAR on vctrl_mon's ladder (0.65 to 1.85 V). A binary search from the top bit keeps a bit while VCTRL reads at or below 1.25 V, then the last band is compared with its neighbour on the side VCTRL points to. The result is accepted only within the centre window, otherwise cal_fail is set. The window is the ring bench's accepted window (centre plus or minus half the median band step and 40 mV).
- Strength trim is rs = a + b x band + c x (N - 28), rounded to the nearest code and held to 0 to 15. The coefficients are the register block's reset values, so one set serves every corner. They are fitted over every band and N from 24 to 32 that the search returns at tt, slow and fast, minimising the worst distance of the bandwidth from 5 MHz with a penalty outside 4 to 6 MHz or above 1 dB of peaking, in steps of 1/16.
- Lock is declared after 256 cycles with pe_big clear. It is lost on four pe_big cycles within 64, or on VCTRL outside 0.70 to 1.80 V for 64 cycles.

## Parameters from the blocks

| Parameter | Simulation | Notes |
|---|---|---|
| Tuning curves at -40, 27 and 125 C | bench.ring.band_table, ring_vco with vco_vi and level_up | the corner's process and supplies at all three temperatures |
| beta by code | fine realignment sweeps, nine pulses 2 ps apart, rl_pulsegen's pulse replayed | codes 2, 5, 8, 11 and 15 at N = 28, others interpolated; code 8 at N = 24 and 32 sets the ratio against N = 28 |
| Whole-period correction, hold range | 16 pulses over one ring period | codes 2, 8 and 15 at N = 28 |
| Kpd, charge at zero, pe_big window, on-time | pfd_cp deck | offsets -150 to 150 ps |
| Ring sensitivity | 60 charge kicks of 2 fC into ph0p and the tails of stage 0 | band and VCTRL for N = 28, 200 steps a period |
| Device noise | .noise at the operating point, default solver | each tail's own noise, a tail fed through vco_vi and the isig mirror, load resistor, pump with up and dn on |

A sweep places several pulses in one transient, six ring periods apart, on the crossings of a free run of the same deck. A steady progression of positions would not do, because realignment then pulls the ring onto the pulse train. The edges on either side of a pulse are fitted with their own period, because the free ring's period still creeps by about 0.4 ps over the first 20 ns of the ring deck. At typical, code 8 at N = 28 gives beta 0.197 with its null 23.8 ps after ph0's rising crossing, and a hold range of 17.4 ps early and 17.1 ps late. The single-pulse runs of the one-polarity realignment note gave 0.202, 24.5 ps and 16.6 / 17.1 ps.

## Jitter estimate

The jitter is an estimate from simulated sensitivities and device noise. It follows the impulse sensitivity function of Hajimiri and Lee ("A General Theory of Phase Noise in Electrical Oscillators", sections III and IV) and the sampled treatment of realignment by Ye, Jansson and Galton ("A Multiple-Crystal Interface PLL With VCO Realignment to Reduce Phase Noise", section II). The ring's white noise is the load resistors' 4kT/R and the collector shot noise at the mean current of each output node, through mean(h^2) of the output sensitivity, plus the tails' white noise through their own sensitivity. Flicker of each tail goes through mean(h). The noise that vco_vi and the isig mirror put on the signal tails is common to all four, so it goes through four times the mean sensitivity of a signal tail. R1's thermal noise is taken as a voltage across C2 through the ring's gain. These sources act on the ring's frequency, so they reach the output through the same transfer as the ring's own noise. The noise of vco_vi's icc branch is not yet in the estimate. The pump's noise with up and dn both on is integrated over the measured on-time as a charge per cycle. Output edges between reference edges carry what the ring gathered since the last one, and we add that variance (D T / 2) in whole.

The reference is assumed to be a crystal oscillator with -140 dBc/Hz at 10 kHz, -150 dBc/Hz at 100 kHz and a floor of -155 dBc/Hz from 1 MHz, at 100 MHz. The noise of ref_buf, the pulse generator and the detector's gates is not simulated and is not in the estimate.

## Ramp

After calibration at -40 or 125 C, the loop locks for 4096 cycles at that temperature and then runs one reference cycle at a time through a 10 C/ms ramp to the other end (1.65 million cycles), at N = 24 and 32. The tuning curves are interpolated in temperature through the three tables (quadratic), and beyond the table's 0.80 to 1.70 V they follow the end slopes. A cycle counts as out of lock whenever the lock flag is clear, and a failed calibration counts every cycle of that ramp. The band never changes in service, so the band-change figure counts the excursions of VCTRL beyond 0.70 to 1.80 V for 64 cycles or more, each of which only another band could end.

## Phase step

`model.parameters.phase_step(fitted, n, band, code, vctrl, step_ps, cycles, realign=True)` gives the model's edge error (ps, positive when the feedback is late) at each reference edge after a phase step, from the given band, code and VCTRL, with realignment on or off. It runs the nonlinear cycle: the band's tuning curve, the whole-period realignment curve and the detector's measured charge. The loop bench compares it with the transistor loop from the same start.

## Results

All figures below come from the model fitted to the schematic at typical (tt, 1.2 and 2.5 V, 27 C). The block simulations are those of `signoff sim signoff/apprel.toml model --corner tt`. That run stopped on the detector deck, which printed no pe_big flags while it was being changed, so its folder was read again by the same code with the detector deck run once more, and `python3 -m model --corner tt --from-fitted simulated.json --fitted model/fitted/tt.json` made the file. The slow and fast corners have not been run yet.

| Fitted parameter, tt | Value |
|---|---|
| Bands for N = 24, 28, 32 | 18, 13, 9 (all accepted) |
| Centre window | 1.138 to 1.362 V (band step 0.145 V) |
| beta at codes 2, 5, 8, 11, 15, N = 28 | 0.069, 0.155, 0.197, 0.279, 0.399 |
| beta at code 8, N = 24 and 32 against N = 28 | 0.94, 1.19 |
| Hold range, codes 2, 8, 15 (early / late) | 3.2 / 2.9, 17.4 / 17.1, 30.2 / 36.2 ps |
| Detector and pump near zero | 40.5 fC/ns, +0.71 fC at zero offset, on-time 281 ps |
| pe_big window | 125 ps on either side |
| Trim (reset values, fitted at tt only) | a = 4.5, b = 0, c = 0, so code 5 at every band and N |

| Row | tt | Limit |
|---|---|---|
| jtf_bw_mhz (worst of N = 24, 28, 32) | 5.31 (4.80, 4.87, 5.31) | 4 to 6 |
| jtf_peak_db | 0.15 | at most 1 |
| jitter_rms_ps, estimate (worst N, 24) | 7.71 | at most 4, stretch 3 |
| ramp_unlocked_cycles | 0 | 0 |
| ramp_band_changes | 0 | 0 |

| Jitter source at N = 24, estimate | ps rms |
|---|---|
| Ring, white (outputs and tails) | 3.94 |
| Ring tails, flicker | 0.83 |
| vco_vi and the isig mirror | 6.57 |
| Filter R1 | 0.24 |
| Pump | 0.12 |
| Reference, assumed profile | 0.11 |
| Total | 7.71 |

The jitter misses the specification's 4 ps. The largest term is the flicker noise of vco_vi and the isig mirror, which moves all four signal tails together and so reaches the phase through the full mean sensitivity of the tails. The ring's white term is probably high, because the collector shot noise is taken at the mean current at every phase and the kicks (2 fC) are larger than the 1 % of the node charge that the method asks for.

In the ramps at N = 32 the loop holds lock, but VCTRL ends at 1.784 V after -40 to 125 C and at 0.781 V after 125 to -40 C. Both lie outside the tuning table, where the curves follow their end slopes, and 1.784 V is 16 mV from the loss-of-lock limit.

The beta that the fine sweeps give at code 15 (0.399) and at N = 32 (0.235 at code 8) is higher than the ring note's single-pulse runs (0.308 and 0.210). The curve bends at the null and the pulses of one sweep land unevenly, so the straight-line fits on either side weigh the bend differently.

## Planted fault

The fault swaps the strength units MUI2 and MUI3 of ring_vco (m = 4 and 8). Code 5 then carries nine units instead of five, and beta at N = 28 rises from 0.155 to 0.318. On a patched copy, `signoff sim signoff/apprel.toml model --corner tt` gives a bandwidth of 8.0 to 8.5 MHz over N = 24 to 32 at the reset trim, so jtf_bandwidth fails (8.52 MHz at N = 32). The trim is not fitted again under the fault, because its coefficients are the register block's reset values.

## Run time

The patched run above, which does the same work as a clean one, took 1847 s of wall time and 3198 s of CPU with two workers at tt. The ramps take about 130 s of that, in Python.

## Limits of the model

- beta at codes between the five measured ones is interpolated, and beta at other N is scaled by the ratio measured at code 8.
- The realignment curve of a code is the whole-period curve of the nearest measured code, scaled to its beta.
- The pump's charge is taken as an impulse at the reference edge, which the 300 ps on-time against 18 ns for R1 C2 allows.
- beta and the detector are taken at the corner's own temperature during the ramp.
