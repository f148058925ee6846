import cocotb
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from bench.logic import checks
from bench.logic import plant
from model import logic, loop

# REGISTER MAP
CTRL = 0x0
RATIO = 0x1
TRIM_A = 0x2
TRIM_B = 0x3
TRIM_C = 0x4
PUMP_WAIT = 0x5
STATUS = 0x9
BAND = 0xA
STATE = 0xD

STATE_IDLE = 0
STATE_STEP_PRESET = 4
SEARCH_STATES = (4, 5, 6)

# Trim written before each start: a = 8 codes, b = +1/8 code a band, c = -1/4 code a unit of N
TRIM = (64, 4, -8)

SEARCH_CYCLES = 9000
LOCK_CYCLES = 6000
REFERENCE_PS = round(loop.PERIOD * 1e12)
LOST_FEEDBACK_CYCLES = 20   # silent limit, synchroniser and the toggle's last change before the stop
LONG_LOSS_CYCLES = 300
CONTROLS = ("bias_en", "mon_en", "preset", "cp_en", "band", "rs", "code", "p", "s")


class Harness:
    """Reference clock, feedback clock and the model's analog top around the RTL.

    The plant steps on each falling reference edge. Feedback edges lie on a grid of the divided ring
    period through the plant's edge error at the next reference edge, so in lock they sit on the
    reference edges, as the detector holds them.
    """

    def __init__(self, dut, corner, frequency_scale=1.0):
        self.dut = dut
        self.model = plant.parameters(plant.load_fit(corner), frequency_scale)
        self.top = logic.AnalogTop(self.model)
        self.reference_running = True
        self.pe_big_forced = None
        self.feedback_anchor_ps = 0.0
        self.feedback_period_ps = None
        self.feedback_edges = 0
        self.edges_at_reference = 0   # feedback edges up to the last reference edge
        self.log = []
        self.mark = 0

    async def start(self):
        dut = self.dut
        dut.ref_clk.value = 0
        dut.fb_clk.value = 0
        dut.rst_n.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.reg_we.value = 0
        dut.cmp.value = 0
        dut.pe_big.value = 0
        cocotb.start_soon(self.reference())
        cocotb.start_soon(self.feedback())
        await Timer(35, unit="ns")
        dut.rst_n.value = 1
        await self.cycles(4)

    def controls(self):
        return {name: int(getattr(self.dut, name).value) for name in CONTROLS}

    async def reference(self):
        dut = self.dut
        half = REFERENCE_PS // 2
        while True:
            if self.reference_running:
                dut.ref_clk.value = 1
                self.edges_at_reference = self.feedback_edges
            await Timer(half, unit="ps")
            dut.ref_clk.value = 0
            row = self.controls()
            cmp, pe_big = self.top.step(row, self.reference_running)
            if self.pe_big_forced is not None:
                pe_big = self.pe_big_forced(len(self.log))
            dut.cmp.value = int(cmp)
            dut.pe_big.value = int(pe_big)
            period = self.top.feedback_period()
            self.feedback_period_ps = None if period is None else period * 1e12
            self.feedback_anchor_ps = get_sim_time(unit="ps") + half + self.top.error * 1e12
            row.update(lock=int(dut.lock.value), cal_fail=int(dut.cal_fail.value),
                       ref_lost=int(dut.ref_lost.value), vctrl=self.top.vctrl, frequency=self.top.frequency,
                       error=self.top.error, reference=self.reference_running)
            self.log.append(row)
            await Timer(half, unit="ps")

    async def feedback(self):
        dut = self.dut
        while True:
            period = self.feedback_period_ps
            if period is None:
                dut.fb_clk.value = 0
                await Timer(REFERENCE_PS, unit="ps")
                continue
            now = get_sim_time(unit="ps")
            edge = max(round(plant.next_feedback_edge_ps(self.feedback_anchor_ps, period, now)), now + 1)
            await Timer(edge - now, unit="ps")
            dut.fb_clk.value = 1
            self.feedback_edges += 1
            await Timer(max(round(period / 2), 1), unit="ps")
            dut.fb_clk.value = 0

    async def cycles(self, count):
        for _ in range(count):
            await FallingEdge(self.dut.ref_clk)

    async def write(self, address, value):
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_addr.value = address
        self.dut.reg_wdata.value = value & 0xFF
        self.dut.reg_we.value = 1
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_we.value = 0

    async def read(self, address):
        await FallingEdge(self.dut.ref_clk)
        self.dut.reg_addr.value = address
        await Timer(1, unit="ns")
        return int(self.dut.reg_rdata.value)

    async def until(self, condition, limit):
        """Cycles until the condition holds, or None after the limit."""
        for count in range(limit):
            if condition():
                return count
            await FallingEdge(self.dut.ref_clk)
        return None

    async def configure(self, ratio):
        for address, value in zip((TRIM_A, TRIM_B, TRIM_C), TRIM):
            await self.write(address, value)
        await self.write(RATIO, ratio)

    async def start_sequence(self):
        self.mark = len(self.log)
        await self.write(CTRL, 1)

    def since_start(self):
        return self.log[self.mark:]


def expect(condition, message):
    assert condition, message


async def expect_lock(harness, ratio, limit=SEARCH_CYCLES + LOCK_CYCLES):
    dut = harness.dut
    waited = await harness.until(lambda: int(dut.lock.value) or int(dut.cal_fail.value), limit)
    expect(waited is not None, f"neither lock nor cal_fail after {limit} cycles")
    lock_cycles = len(harness.log) - harness.mark
    expect(not int(dut.cal_fail.value), f"cal_fail at N = {ratio}")
    await harness.cycles(300)
    expect(int(dut.lock.value), "lock lost within 300 cycles")

    # FREQUENCY AND PHASE
    top = harness.top
    target = ratio * loop.REFERENCE_HZ
    expect(top.ratio == ratio, f"divider code gives N = {top.ratio}, not {ratio}")
    # Realignment holds the phase, so the free-running ring may sit slightly off N x fref while the
    # pump's slow path finishes.
    expect(abs(top.frequency / target - 1) < 3e-3, f"ring at {top.frequency / 1e9:.4f} GHz, not {target / 1e9:.2f}")
    early, late = harness.model.pe_big_ps
    expect(-early < top.error * 1e12 < late, f"phase error {top.error * 1e12:.1f} ps in lock")

    # BAND AGAINST THE MODEL'S SEARCH
    band = int(dut.band.value)
    wanted, read, accepted = plant.expected_search(harness.model, ratio)
    settled = plant.settled_vctrl(harness.model, band, ratio)
    expect(accepted, f"the model's search fails calibration at N = {ratio}, the logic locked in band {band}")
    expect(band == wanted, f"band {band} (settles at {settled:.3f} V), the model's search gives band {wanted} "
           f"(reads {read:.2f} V)")
    low, high = (logic.TAPS[code] for code in logic.WINDOW_CODES)
    expect(low <= settled < high + logic.TAP_STEP, f"band {band} settles at {settled:.3f} V, outside the window")
    expect(await harness.read(BAND) == band, "BAND read-back differs from the band output")

    # STRENGTH AND SEQUENCE
    expected = plant.strength_code(TRIM, band, ratio)
    expect(int(dut.rs.value) == expected, f"rs = {int(dut.rs.value)}, trim law gives {expected}")
    expect(await harness.read(STATUS) & 0x1, "STATUS shows no lock")
    pump_wait = await harness.read(PUMP_WAIT) * 8
    faults = checks.sequence_faults(harness.since_start(), pump_wait)
    expect(not faults, "; ".join(faults))
    dut._log.info("N = %d locked in band %d (settles at %.3f V), rs = %d, %d cycles after start", ratio, band,
                  settled, expected, lock_cycles)
    return band


async def stop_reference(harness, cycles):
    """Stop the reference for a number of its cycles; ref_lost must be set within the monitor's limit.

    Returns the log row at which ref_lost was seen and the feedback edges after the last reference edge
    until then. No reference edge falls while it is stopped, so the wait is timed.
    """
    dut = harness.dut
    harness.reference_running = False
    waited_ps = 0
    while not int(dut.ref_lost.value):
        if harness.feedback_edges - harness.edges_at_reference > LOST_FEEDBACK_CYCLES:
            break
        await Timer(100, unit="ps")
        waited_ps += 100
    edges = harness.feedback_edges - harness.edges_at_reference
    expect(int(dut.ref_lost.value), f"ref_lost not set {LOST_FEEDBACK_CYCLES} feedback cycles after the "
           "last reference edge")
    expect(not int(dut.lock.value), "lock set with ref_lost")
    seen = len(harness.log)
    await Timer(max(cycles * REFERENCE_PS - waited_ps, 100), unit="ps")
    harness.reference_running = True
    return seen, edges


# LOCK AT EVERY CORNER

def lock_case(corner, ratio):
    async def case(dut):
        harness = Harness(dut, corner)
        await harness.start()
        await harness.configure(ratio)
        await harness.start_sequence()
        await expect_lock(harness, ratio)
    return case


for _corner in plant.CORNERS:
    for _ratio in (24, 28, 32):
        _name = f"lock_{_corner}_{_ratio}"
        globals()[_name] = cocotb.test(name=_name)(lock_case(_corner, _ratio))


# TARGET BETWEEN TWO BANDS

@cocotb.test()
async def band_boundary(dut):
    """The ring scaled so that N x fref settles two adjacent bands equally far from the centre."""
    ratio = 28
    scale = plant.boundary_scale(plant.load_fit("tt"), ratio)
    harness = Harness(dut, "tt", frequency_scale=scale)
    settled = [plant.settled_vctrl(harness.model, band, ratio) for band in range(logic.BANDS)]
    nearest = min(range(logic.BANDS), key=lambda band: abs(settled[band] - logic.CENTRE))
    dut._log.info("ring scaled by %.5f, band %d settles at %.3f V", scale, nearest, settled[nearest])
    await harness.start()
    await harness.configure(ratio)
    await harness.start_sequence()
    band = await expect_lock(harness, ratio)
    expect(abs(band - nearest) <= 1, f"band {band} is not beside the centre band {nearest}")


# CALIBRATION THAT CANNOT SUCCEED

@cocotb.test()
async def calibration_fails(dut):
    """At slow with the ring at 0.8 of its schematic, no band reaches 3.2 GHz."""
    ratio = 32
    harness = Harness(dut, "slow", frequency_scale=0.8)
    expect(not plant.expected_search(harness.model, ratio)[2], "the model's search still accepts the scaled ring")
    await harness.start()
    await harness.configure(ratio)
    await harness.start_sequence()
    waited = await harness.until(lambda: int(dut.cal_fail.value), SEARCH_CYCLES)
    expect(waited is not None, f"no cal_fail after {SEARCH_CYCLES} cycles")
    await harness.cycles(LOCK_CYCLES)
    expect(not any(row["lock"] for row in harness.since_start()), "lock asserted after a failed calibration")
    expect(not int(dut.cp_en.value), "pump left on after a failed calibration")
    expect(await harness.read(STATUS) & 0x2, "STATUS shows no cal_fail")


# REFERENCE LOST AND RETURNED

async def lost_in_service(dut, cycles):
    ratio = 28
    harness = Harness(dut, "tt")
    await harness.start()
    await harness.configure(ratio)
    await harness.start_sequence()
    band = await expect_lock(harness, ratio)

    stopped = len(harness.log)
    seen, edges = await stop_reference(harness, cycles)
    dut._log.info("ref_lost %d feedback edges after the last reference edge, VCTRL %.3f V at the return",
                  edges, harness.top.vctrl)
    expect(not any(row["lock"] for row in harness.log[seen:]), "lock set while the reference was away")

    returned = len(harness.log)
    waited = await harness.until(lambda: not int(dut.ref_lost.value), 50)
    expect(waited is not None, "ref_lost still set 50 cycles after the reference returned")
    waited = await harness.until(lambda: int(dut.lock.value), LOCK_CYCLES)
    expect(waited is not None, f"no lock {LOCK_CYCLES} cycles after the reference returned")
    bands = {row["band"] for row in harness.log[stopped:]}
    expect(bands == {band}, f"band moved from {band} to {sorted(bands)}")
    expect(not any(row["preset"] for row in harness.log[stopped:]), "preset in service after the return")
    dut._log.info("relocked %d cycles after the reference returned", len(harness.log) - returned)


@cocotb.test()
async def reference_lost(dut):
    await lost_in_service(dut, 42)


@cocotb.test()
async def reference_lost_long(dut):
    """Long enough for the pump to take VCTRL to its floor."""
    await lost_in_service(dut, LONG_LOSS_CYCLES)


@cocotb.test()
async def reference_lost_in_search(dut):
    """The reference stops for 3 us just before the third search read, and the search starts again."""
    ratio = 28
    harness = Harness(dut, "tt")
    await harness.start()
    await harness.configure(ratio)
    await harness.start_sequence()
    waited = await harness.until(lambda: len(checks.falls(harness.since_start(), "preset")) >= 3, SEARCH_CYCLES)
    expect(waited is not None, "the third search step never ran")
    await harness.cycles(logic.RUN_CYCLES - 20)
    state = await harness.read(STATE)
    expect(state in SEARCH_STATES, f"sequencer in state {state}, not in the search")

    seen, edges = await stop_reference(harness, LONG_LOSS_CYCLES)
    floor = harness.top.vctrl
    expect(floor < logic.TAPS[logic.WINDOW_CODES[0]], f"VCTRL at {floor:.3f} V after the loss, still in the window")
    waited = await harness.until(lambda: int(dut.preset.value) and int(dut.band.value) == 16, 20)
    expect(waited is not None, "the search did not return to its first band after the reference came back")
    expect(await harness.read(STATE) == STATE_STEP_PRESET, "the search did not restart from the preset")
    dut._log.info("ref_lost %d feedback edges after the last reference edge, VCTRL %.3f V at the return",
                  edges, floor)
    await expect_lock(harness, ratio)


# LOSS OF LOCK

@cocotb.test()
async def loss_on_phase_error(dut):
    """Four pe_big cycles within 64 clear lock, three do not."""
    ratio = 24
    harness = Harness(dut, "tt")
    await harness.start()
    await harness.configure(ratio)
    await harness.start_sequence()
    band = await expect_lock(harness, ratio)

    first = len(harness.log) + 5
    harness.pe_big_forced = lambda cycle: cycle in (first, first + 20, first + 40)
    await harness.cycles(100)
    expect(all(row["lock"] for row in harness.log[first:]), "three pe_big cycles in 64 cleared lock")

    first = len(harness.log) + 5
    harness.pe_big_forced = lambda cycle: cycle in (first, first + 20, first + 40, first + 60)
    await harness.cycles(70)
    expect(not int(dut.lock.value), "four pe_big cycles in 64 left lock set")
    harness.pe_big_forced = None
    waited = await harness.until(lambda: int(dut.lock.value), LOCK_CYCLES)
    expect(waited is not None, "no relock after the phase error cleared")
    expect(int(dut.band.value) == band, "band changed after loss of lock")


@cocotb.test()
async def loss_on_vctrl(dut):
    """The ring drifts slow until VCTRL leaves the loss-of-lock limits; pe_big is held clear."""
    ratio = 28
    harness = Harness(dut, "tt")
    await harness.start()
    await harness.configure(ratio)
    await harness.start_sequence()
    band = await expect_lock(harness, ratio)

    harness.pe_big_forced = lambda cycle: False
    limit = logic.VCTRL_LIMITS[1]
    outside = None
    for _ in range(400):
        harness.top.scale *= 0.9995
        await harness.cycles(5)
        if outside is None and harness.top.vctrl > limit:
            outside = len(harness.log)
        if not int(dut.lock.value):
            break
    expect(outside is not None, f"VCTRL never passed the upper limit of {limit} V")
    dropped = len(harness.log)
    expect(not int(dut.lock.value), "lock kept with VCTRL outside the limits")
    delay = dropped - outside
    dut._log.info("lock cleared %d cycles after VCTRL passed %.2f V", delay, limit)
    expect(logic.VCTRL_CYCLES <= delay <= logic.VCTRL_CYCLES + 120,
           f"lock cleared {delay} cycles after VCTRL passed the limit")
    expect(int(dut.band.value) == band, "band changed in service")


# ILLEGAL N

@cocotb.test()
async def ratio_illegal(dut):
    harness = Harness(dut, "tt")
    await harness.start()
    for ratio in (0, 23, 33):
        await harness.write(RATIO, ratio)
        await harness.write(CTRL, 1)
        await harness.cycles(200)
        expect(await harness.read(CTRL) == 0, f"start accepted with N = {ratio}")
        expect(await harness.read(STATUS) & 0x8, f"no cfg_error with N = {ratio}")
        expect(not int(dut.bias_en.value) and await harness.read(STATE) == STATE_IDLE,
               f"sequence started with N = {ratio}")

    ratio = 31
    await harness.configure(ratio)
    expect(not await harness.read(STATUS) & 0x8, "cfg_error with N = 31")
    await harness.start_sequence()
    await harness.cycles(100)
    await harness.write(RATIO, 24)
    expect(await harness.read(RATIO) == ratio, "N written while running")
    await expect_lock(harness, ratio)


# RESET DURING THE SEARCH

@cocotb.test()
async def reset_in_search(dut):
    ratio = 28
    harness = Harness(dut, "tt")
    await harness.start()
    await harness.configure(ratio)
    await harness.start_sequence()
    await harness.cycles(logic.BIAS_CYCLES + 1800)
    state = await harness.read(STATE)
    expect(state in SEARCH_STATES, f"sequencer in state {state}, not in the search, when reset")

    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    for name in ("bias_en", "mon_en", "preset", "cp_en", "rs", "lock", "cal_fail"):
        expect(int(getattr(dut, name).value) == 0, f"{name} not cleared at once by reset")
    await harness.cycles(5)
    dut.rst_n.value = 1
    await harness.cycles(4)
    expect(await harness.read(CTRL) == 0, "start bit set after reset")
    expect(await harness.read(RATIO) == 28, "N not at its reset value")
    expect(await harness.read(STATE) == STATE_IDLE, "sequencer not idle after reset")
    await harness.cycles(100)
    expect(not int(dut.bias_en.value), "sequence restarted by itself after reset")

    await harness.configure(ratio)
    await harness.start_sequence()
    await expect_lock(harness, ratio)


# START BIT CLEARED

@cocotb.test()
async def start_cleared(dut):
    ratio = 24
    harness = Harness(dut, "tt")
    await harness.start()
    await harness.configure(ratio)
    await harness.start_sequence()
    waited = await harness.until(lambda: int(dut.preset.value) and int(dut.cp_en.value), SEARCH_CYCLES)
    expect(waited is not None, "search never began")
    await harness.cycles(700)

    for stage in ("search", "lock"):
        await harness.write(CTRL, 0)
        await harness.cycles(2)
        for name in ("bias_en", "mon_en", "preset", "cp_en", "rs", "lock"):
            expect(int(getattr(dut, name).value) == 0, f"{name} still set after start cleared in {stage}")
        expect(await harness.read(STATE) == STATE_IDLE, f"not idle after start cleared in {stage}")
        await harness.cycles(200)
        expect(not int(dut.bias_en.value), f"sequence resumed by itself after {stage}")
        await harness.start_sequence()
        await expect_lock(harness, ratio)
