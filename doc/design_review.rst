Design review
=============

The plan was reviewed before any circuit was drawn, and a second review of the plan added five cases
(R17 to R21). The first closed transistor loop was then reviewed from its netlists and waveforms (R22 to
R33), and the fixes proposed there were reviewed once more (R34 to R38). The split run and the corners
were reviewed from the netlists, benches and pending list with a few probed runs (R39 to R54), and the
revision that followed once more (R55 to R60). Each row gives the failing case, its severity, the fix, and
the run that covers it on this revision. A row whose cover is "none on this revision" has its part listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reference-path flop is clocked once per reference cycle, so its output can only toggle and
       the detector would see 50 MHz.
     - serious
     - ``cml_dff`` has a clear. The replica has D high, is clocked by ctr and is cleared by clr after the
       reference's falling edge. The feedback copies tie their clears off.
     - ``cml_dff`` replica bench (one ref_pfd edge per cycle); loop bench at typical
   * - R2
     - The feedback retimer is clocked through ``ring_buf`` and the pulse centre sits one AND delay after
       ctr, while the replica took ctr directly, so the detector null sits 25 to 50 ps from the
       realignment null.
     - serious
     - The reference path copies the feedback path from the null on: a dummy AND and a ``ring_buf``
       loaded like the retimer clock in the ctr path.
     - skew bench, nominal at every corner (``realign_skew_corners``); loop bench phase error at lock
   * - R3
     - A pump on 1.2 V leaves its cascodes in triode at the slow corner, and 1 % mismatch times a long
       on-time costs 5 to 7 ps of static offset.
     - serious
     - Pump and filter on VCC with sg13_hv devices, replica feedback for up/dn matching, on-time at
       most 300 ps typical.
     - ``cp`` bench (currents and mismatch over the window); loop bench spur at typical
   * - R4
     - Three stacked levels in a stage leave no headroom for the tail at 2.375 V and -40 C, and a
       realignment pair beside the steering pair makes the correction one-sided.
     - serious
     - Separate signal and cross-coupled tails, so every stage switches on one level, and realignment
       pairs on both tails of stage 0, driven through emitter followers. The realignment later became a
       one-polarity injection with a cascode (R31).
     - ring bench prints the least Vce; crossing run slow_cold (2.375 V, -40 C) in the crossing runs' record
   * - R5
     - After calibration at one temperature end the band can sit a whole step off centre, so the drift
       no longer fits and loss of lock fires at the window edge.
     - serious
     - SAR read of VCTRL, the neighbour nearer the centre is chosen, only the centre window is
       accepted, loss-of-lock limits lie outside the tuning window.
     - logic bench case ``band_boundary``; model bench ramp rows at every corner
   * - R6
     - The pump path alone crossed over at about 2 MHz, pushing the combined bandwidth over 6 MHz,
       and a trim by band alone cannot hold 4 to 6 MHz for every N.
     - serious
     - Pump path cut to about 0.8 MHz (20 uA, 12 kOhm, 60 pF), strength centred on beta = 0.23, trim
       law in band and N.
     - model bench ``jtf_bandwidth`` at every corner (trim coefficients fitted at tt so far)
   * - R7
     - A lost reference leaves lock asserted while the ring drifts.
     - serious
     - A monitor on the feedback clock clears lock and sets ref_lost.
     - logic bench case ``reference_lost``
   * - R8
     - Sixteen bands 5 % apart do not span the RC spread plus the extraction slow-down.
     - serious
     - 32 bands at most 4 % apart with a span of at least 2.6 on the schematic.
     - ``ring_low_end``, ``ring_high_end`` and ``ring_band_overlap`` at every corner (schematic); the
       extracted ring is not drawn yet
   * - R9
     - The power tally left out converters, replicas and the dummy path and reached 45 to 52 mW.
     - serious
     - Every VCC instance is counted, replicas and converters run at reduced current, 10 % reserve.
     - loop bench power at typical
   * - R10
     - A VCTRL preset a few mV off makes realignment hold a large offset and the slow loop mode takes
       20 to 40 minutes of simulation to settle.
     - serious
     - C1 and C2 are preset from the loop's own ring frequency, measured with the pump off, to within
       20 ppm (about 0.5 mV), and the CPU time of the closed run is logged.
     - loop bench log
   * - R11
     - A 32-cycle preset equals R1 C1, so C1 keeps a third of its error.
     - minor
     - Switches preset C1 and VCTRL directly, for 64 cycles.
     - ``cp`` bench preset transient
   * - R12
     - The MC path was budgeted against the whole prescaler period, while a 4/5 prescaler samples MC
       three input periods after its output edge.
     - minor
     - The counter is clocked on the edge that opens the window, the path is at most 0.6 ns at slow,
       MC is retimed in CML if needed.
     - ``divider_count`` at every corner for N = 24 to 32; the MC path at slow is listed (763 ps for
       N = 31 against 0.6 ns)
   * - R13
     - Register fields allowed N = 33 to 35, P = 0 and P below S.
     - minor
     - The register holds N, values outside 24 to 32 set cfg_error, P is coded as P - 6.
     - logic bench case ``ratio_illegal``
   * - R14
     - The ramp needs tuning curves at both temperature ends at every corner.
     - minor
     - The model bench runs the ring, ``vco_vi`` and pulse generator at -40, 27 and 125 C.
     - model bench, which runs the ring bench's band table at -40, 27 and 125 C at each corner
   * - R15
     - The skew budget left no room for the standard error of a 30-sample 3 sigma.
     - minor
     - Skew budgeted as a mean within about 2.5 ps and a path sigma of about 2.5 ps. The 200-seed
       path Monte Carlo gives 1.76 ps for buffers and flops and 9.38 ps for the converters (R39).
     - ``realign_skew`` (30 samples at tt)
   * - R16
     - The sampled skew row runs at typical only, while the systematic part moves with corner.
     - minor
     - A nominal skew row at every corner.
     - ``realign_skew_corners``
   * - R17
     - With realignment on, C1 takes a detector offset up with a time constant of about 400 reference
       cycles. A run of 40 cycles from a preset at N x fref looks settled while the ring still sits far
       from its final offset, so the spur reads several dB too good.
     - serious
     - The loop bench prints the net charge into the filter over the last ten cycles as pump on-time, and
       the row ``settled_charge`` holds it within 2 ps, so a spur read from an unsettled loop fails. The
       behavioural loop showed the case (-19 ps of charge still flowing with VCTRL moving 0.03 mV in ten
       cycles). The preset that gives zero net charge is not searched yet. On transistors at typical the
       pump still moves 0.42 fC a cycle after 40 cycles, because the detector's null sits about 18 ps from
       realignment's stable point.
     - ``settled_charge`` row, which now reads the ten transistor cycles' charge (R42)
   * - R18
     - With N = 24, 28 or 32 the prescaler never divides by 5, so crossed swallow bits or a late MC pass
       every run.
     - serious
     - The loop bench fails lock on any reference cycle whose ring count differs from N, and the divider
       bench counts every N from 24 to 32 at every corner.
     - ``divider_count`` row (divider bench, every corner); loop bench count test
   * - R19
     - Coverage judged at the ends of the VCTRL window hides a band that calibration rejects because
       its centre window misses N x fref.
     - serious
     - The ring bench measures fmin and fmax within the VCTRL window that calibration accepts.
     - ring bench at every corner (window from the logic's codes, 1.05 to 1.45 V); model ramps count cal_fail
   * - R20
     - A reversed or dead pump passes 40 cycles of a preset loop, because realignment alone removes the
       step.
     - serious
     - The loop bench measures the charge into both filter capacitors over the first five pumped cycles
       against the nominal pump charge for the measured phase errors. The row ``pump_response`` fails a
       reversed pump (negative ratio) and a dead one (zero). The 20 % comparison with the model waits for
       the model.
     - ``pump_response`` row (loop bench at typical); the model comparison is not built
   * - R21
     - Start-up reads N once, 20 us after reset, and nothing can restart it.
     - serious
     - A start bit, clear after reset, latches N and the trim coefficients and runs the whole sequence.
       Clearing it returns to idle from any state. N is ignored while running.
     - logic bench cases ``start_cleared`` and ``reset_in_search``
   * - R22
     - Every loop run restarted from a 15 ns power-up snapshot that held the pump's unsettled internal
       nodes, so each comparison took about 35 fC out of VCTRL instead of adding 4 to 7 fC.
     - serious
     - A restart leaves the pump's nodes to the operating point, solved with the pump disabled and VCTRL
       and C1 held. The loop bench checks vdump and vrep within 5 mV of VCTRL before the phase step and
       stops otherwise.
     - loop bench at typical (the check, and the charge per comparison in its log); ``pump_response`` row
   * - R23
     - The lock test looked only at the spread of the phase error, so a loop parked 850 ps from its null
       counted as locked.
     - serious
     - Lock also needs the mean error over the last ten cycles within 25 ps and N ring cycles in every
       reference cycle.
     - pytest of the lock test (constant errors of 500 and 850 ps are not locked); ``lock_typical``
   * - R24
     - The pump's residual charge at zero offset (0.7 fC at typical, 2 fC at slow) is nulled by a static
       offset that realignment turns into a spur near -25 dBc at slow.
     - serious
     - Partly fixed. A fourth inverter turns the up dump switch off after the main switch is on, and the
       switches were resized. The residue is -0.00, 0.48 and -0.41 fC at tt, slow and fast. Switches below
       the cascodes were tried in six versions and did not shield VCTRL (note on the pump's switch charge).
       More pump current with a scaled filter is the route left.
     - ``pfd_cp`` testbench at every corner (residue and static-offset line); ``ref_spur``
   * - R25
     - The pulse generator's delay stages have fixed loads and bandgap tails, so ctr drifts from the
       realignment null with process, temperature and N.
     - serious
     - The pulse path runs through a quarter-scale copy of a ring stage with band loads switched by the
       band bits and tails mirrored from isig and icc, and ctr through an unloaded copy, so the fixed
       delays cancel. The nominal skew is -3.6, +5.5 and +6.4 ps at worst at tt, slow and fast over
       N = 24 and 32 and codes 5 and 15. The trim is held to codes 5 to 15. Three samples at tt span
       -30.8 to +11.0 ps as mean and 3 sigma, mostly from the two cml2cmos.
     - skew bench, nominal at every corner and 30 samples at tt
   * - R26
     - The top band does not reach 3.2 GHz at slow inside the VCTRL window that calibration accepts once a
       layout slows the ring.
     - serious
     - Not fixed yet. The top band at slow reaches 3.42 GHz inside the accepted window on the schematic.
     - ring bench at every corner
   * - R27
     - The bias block's start-up stops with a time step too small at slow and starts too late for the
       loop's hand-over.
     - serious
     - A current-mode start-up that a copy of the core current switches off. The block starts within
       0.57 to 1.15 us at every corner and temperature end.
     - ``bias`` testbench at every corner and three temperatures; crossing runs
   * - R28
     - Block decks fed from ideal sources and light loads hide what the loop shows.
     - serious
     - Every block testbench is driven by the blocks that drive it in the loop (or a replay of the ring's
       recorded phases, stated in the deck) and loaded by the blocks it drives, with the top level's wire
       loads. Bias currents come from the bias block.
     - the block testbenches themselves; the ``pfd_cp`` testbench fed by cml2cmos and bias
   * - R29
     - The first 40-cycle transistor loop cost 2509 s of CPU at typical, and a run long enough for C1 to
       settle is out of reach.
     - serious
     - The split run: settling runs on the transistor detector, pump and filter with a ring and divider
       stand-in fitted at the corner, then ten transistor cycles from the settled state. The stand-in's
       correction curve comes from one train of 16 pulses after an 8-pulse guide. The bench runs two
       ngspice jobs at a time and costs 1881 to 2351 s of CPU a corner (tt and slow on this revision), over
       the plan's 25 minutes, most of it the transistor runs and the run made again when the first ten
       cycles still move.
     - loop bench at every corner, with the CPU time of each step in its log
   * - R30
     - The detector and pump give about 1.75 times their nominal gain, because the level shifter turns off
       later the longer a pulse was high.
     - serious
     - The detector now runs on VCC, with latch shifters on ref and fb, whose delay is the same every
       cycle and cancels, so up and dn reach the pump without a shifter and the short reset is back. The
       gain is 1.11, 1.01 and 1.23 times nominal at tt, slow and fast, with on-times of 310, 467 and
       221 ps. At fast the pump's own current is 22.5 uA.
     - ``pfd_cp`` testbench charge against offset, both signs, every corner; ``pump_response``
   * - R31
     - Realignment on both of stage 0's tails held a rising and a falling crossing alike, so from a +100 ps
       step the ring settled with the wrong polarity, 157 ps from the detector's null.
     - serious
     - Realignment is now a fixed-sign injection into one output of stage 0. The correction curve over a
       whole ring period has exactly one stable point, so capture works from any phase.
     - ring bench correction curve over one period (one stable point, tested); loop bench step runs from
       +100 ps and from 60 ps before the settled error
   * - R32
     - The dump follower sources only about half the pump current, and no deck runs the pump's enable from
       cold.
     - serious
     - The follower's tail, pair and mirror are four times wider (40 uA tail). From cold the pump settles
       10, 478 and 0 ns after enable at tt, slow and fast (the fast run now powers the supplies from the
       start, because unpowered blocks stopped its operating point).
     - ``cp`` testbench enable from cold; the logic's PUMP_WAIT register
   * - R33
     - The open runs measured the ring while the bias lines still settled after a restart, so the preset
       was about 0.3 % high, more than realignment holds.
     - serious
     - A restart also solves the bias block, the bias lines, vco_vi, isig and icc at the operating point.
       The open run measures the ring in three windows from 14 to 31 ns and stops unless they agree within
       20 ppm. The hold range is measured on the ring bench.
     - loop bench log (window frequencies); ring bench hold range at typical
   * - R34
     - A fixed-sign injection was expected to hold stage 0's peak, a quarter period after the crossing,
       which would have moved the detector null 78 to 104 ps.
     - serious
     - The stable point was measured rather than assumed. The cross-coupled pairs latch stage 0 soon after
       each crossing, so the stable point lies 12 to 28 ps after ph0's rising crossing, and the retimer
       stays on ph0.
     - ring bench correction curves at typical, N = 24, 28 and 32; skew bench at every corner
   * - R35
     - With a fixed-sign injection, swapping the pair's inputs moves the stable point half a period but
       keeps beta, so the planted fault no longer moves a model row.
     - serious
     - The planted fault swaps two strength weights (m = 4 and 8), aimed at the bandwidth row.
     - the ``strength_weights`` fault (8.52 MHz on a patched copy at tt)
   * - R36
     - Skew, pump residue and pump mismatch add to about 32 ps of static offset, a spur near -30 dBc at the
       largest beta.
     - serious
     - The budget is printed on the ``pfd_cp`` testbench at every corner: 13.2, 38.9 and 34.7 ps against
       17.6 ps. Met at tt only, because of the pump's residue at slow and fast (R24).
     - ``pfd_cp`` testbench at every corner
   * - R37
     - A linear behavioural stand-in has no hold range and no unstable point, so a split run cannot show a
       slip.
     - serious
     - The stand-in follows a table of the correction over one ring period, with its hold range and unstable
       point, and the spur is read from the last eight transistor cycles after a 2 ps settling check.
       The transistor ring runs 17 to 29 ppm faster between pulses than the stand-in at the same VCTRL,
       so cycles that still move are made again with VCTRL and C1 moved by what that excess needs.
     - loop bench at every corner; the stand-in test that slips through the null from a 0.3 % preset
   * - R38
     - Thirty mismatch samples over both polarities, several N and codes cost about 20 CPU hours.
     - serious
     - Samples at one N, code and band, the full sweep's worst case at tt (N = 24, code 10, band 18),
       from composed single-pulse runs; sweeps over N and the trimmed codes with nominal devices. A sample
       finds its own VCTRL on its own deck and costs 38 to 67 s of CPU, a corner 222 to 305 s.
     - skew bench log (wall and CPU time); .ci/run
   * - R39
     - The two detector paths differ by 10.1 ps sigma under mismatch (40 seeds), nearly all of it the
       two cml2cmos converters, so 3 sigma is about 30 ps whatever the mean.
     - critical
     - Not fixed on this revision. The comparison moves into CML: the PFD's flops are npn13G2 CML flops
       clocked by the replica and retimer flops, with no converter in either timing path.
     - ``realign_skew`` (30 samples at tt); the path-only Monte Carlo (``make detector-paths``)
   * - R40
     - The pump's charge at zero offset is the difference of its main switches' conduction windows
       (0.855 fC at tt, 2.82 fC at a passive crossing).
     - critical
     - Not fixed on this revision. Switches at the current sources with matched drive, residue within
       0.10 fC at every corner and crossing.
     - none on this revision (``pfd_cp`` testbench prints the residue)
   * - R41
     - The lock test counted ring edges between feedback edges (N by construction), allowed 6.8 fC a
       cycle through its VCTRL test, and began at the stand-in's preset.
     - serious
     - Lock counts ring cycles between reference edges and needs the ten transistor cycles' net charge
       within 2 ps of on-time, beside the steady error and the 25 ps mean.
     - pytest of the lock test, with a drifting run that the old count passed; ``lock_typical`` and ``lock_corners``
   * - R42
     - ``settled_charge`` read the stand-in's settling run, which stops only once that figure is within
       1 ps, so it passed by construction.
     - serious
     - The row reads the ten transistor cycles' net charge.
     - ``settled_charge`` (loop bench at tt)
   * - R43
     - ``pump_response`` divided the charge by the nominal pump times the raw error, so it gave about 1.5
       from a late step and 0.3 from an early one.
     - serious
     - The charge is regressed against the error less the settled error, from steps of both signs.
     - ``pump_response`` (loop bench at tt, step runs from +100 ps and from 60 ps before the settled error)
   * - R44
     - The realignment stable point sits on the pulse's leading edge from code 8 up while ctr sits near
       the centre, so the skew is -23 ps at N = 28, code 8.
     - critical
     - Not fixed on this revision (ring, pulse generator and retimer pairing).
     - skew bench at every corner, N = 24 and 32 and the ends of the trimmed codes
   * - R45
     - Skew samples took VCTRL from the ring bench, so a sample's ring ran up to 2.4 % off and half the
       samples stopped at a 5 % gate; samples ran N = 28, code 8 rather than the worst case.
     - serious
     - Each sample finds its VCTRL on the skew deck itself, with no frequency gate (a sample fails only if
       four warm runs leave its ring more than 0.5 % off), and runs the full sweep's worst case at tt
       (N = 24, code 10, band 18). Every repeated run is printed.
     - ``realign_skew`` (30 samples at tt)
   * - R46
     - CI took 6946 s of its 7200 s, 59 minutes of it the strength fault rerunning the whole model bench.
     - critical
     - The model bench prints only the jitter-transfer rows, and the jitter and ramp rows have benches of
       their own. Each bench prints its CPU time. Full sweeps are make targets with recorded results.
     - .ci/run wall time and each bench's CPU, recorded in the note on CI time
   * - R47
     - The model bench stopped at every corner on faults of its own (pulse slots counted in nominal
       periods, a sweep centred off the stable point, a second stable point read).
     - serious
     - Pulse slots come from the free run's measured crossings, eight periods apart, positions are
       unwrapped about the aimed offset and refused within T/16 of the crossing, and fine sweeps are
       centred by a two-pulse secant search, then five pulses with two on each side. A failure cancels the
       queued jobs.
     - model bench at every corner
   * - R48
     - The model's stored fit predated the detector change, and the filter and noise deck were typed in.
     - serious
     - Every committed fit records a hash of the block netlists (comments dropped) and is refused when
       they differ. R1, C1 and C2 come from an operating point of lpf at the corner, and the jitter
       bench's noise deck takes its operating point from the ring run and vco_vi's current from the bias
       block.
     - model, jitter and ramp benches at every corner; pytest of the hash refusal
   * - R49
     - A trim law fitted at typical alone cannot hold 4 to 6 MHz at every corner.
     - serious
     - The reset values are fitted over the three corners' fits (``make trim``): rs = 6.375 + 0.1875 x
       band. The model bench gives 5.50, 5.49 and 4.50 MHz worst at tt, slow and fast.
     - ``jtf_bandwidth`` at every corner
   * - R50
     - The logic bench closed its loops around a plant of its own with other constants than the model's.
     - serious
     - The cocotb bench closes around the model's own plant on each corner's fit. The ladder, window
       and loss-limit constants are defined once and tested against the RTL's. The loss limits are the
       ladder's taps at 0.69 and 1.81 V.
     - logic bench at N = 24, 28 and 32 on each corner's fit; pytest of the constants against the RTL
   * - R51
     - The reference monitor sampled a toggle that changes every cycle with a clock aligned to it, and
       gave false ref_lost under 1 ps of jitter.
     - serious
     - The toggle changes every four reference cycles, the silent limit is 16 feedback cycles, and the
       monitor's enable is the bias enable flop, so no decoded state crosses clocks.
     - logic bench case with the locked feedback clock and jitter
   * - R52
     - The reference monitor ran only in service, so a loss during band search gave a wrong band.
     - serious
     - The monitor runs whenever the bias is on. A loss during search restarts the search from the
       preset when the reference returns, and a loss in service restarts lock detection with the band held.
     - logic bench case with a loss during search
   * - R53
     - The settled VCTRL moves 0.33 to 0.55 V over temperature, so lock is lost from a window edge for N
       of 30 and more.
     - serious
     - Not fixed in the circuit on this revision. The ramp bench now ramps the worst N from the window
       edge that drift pushes against, at every corner.
     - ``ramp_lock`` and ``ramp_band`` at every corner
   * - R54
     - The jitter estimate is dominated by the flicker of vco_vi and the signal tails' mirror.
     - serious
     - Not fixed in the circuit on this revision.
     - ``jitter`` at every corner
   * - R55
     - ctr on the pulse's leading edge and the retimer at ph0 + T/16 correct the same offset twice.
     - critical
     - Not fixed on this revision. ctr's point and the retimer's clock are to be chosen as one pair on
       the skew bench.
     - skew bench at every corner
   * - R56
     - CML levels cannot steer the pump's MOS switches without leakage at 125 C.
     - critical
     - Not fixed on this revision (the detector is still CMOS on VCC).
     - none on this revision
   * - R57
     - With switches below the cascodes an off cascode drains its own source node, so each pulse's charge
       spreads over about 8 ns.
     - serious
     - Not fixed on this revision.
     - none on this revision
   * - R58
     - A drift target of 0.30 V does not fit the accepted window and the pump's headroom.
     - serious
     - Not fixed in the circuit on this revision. The ramp bench's tuning tables cover 0.69 to 1.81 V, the loss-limit taps, so the ramps never
       extrapolate.
     - ``ramp_lock`` and ``ramp_band`` at every corner
   * - R59
     - The CI budget did not close at 60 minutes on measured figures.
     - serious
     - Each bench prints its CPU seconds, the strength fault reruns only the model bench, and the timed
       clean-clone run is recorded with each bench's CPU.
     - .ci/run wall time and each bench's CPU, recorded in the note on CI time
   * - R60
     - With narrow ref or fb pulses neither flop was reset, so the detector pumped up with the feedback
       1 % fast.
     - serious
     - up and dn now hold from their edges until the reset (design note on frequency detection).
     - ``frequency_detect_fast`` and ``frequency_detect_slow`` at every corner
