import cocotb
from cocotb.triggers import FallingEdge, Timer

from bench.logic import checks
from bench.logic import plant as model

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
SEARCH_STATES = (4, 5, 6)

# Trim written before each start: a = 8 codes, b = +1/8 code a band, c = -1/4 code a unit of N
TRIM = (64, 4, -8)

SEARCH_CYCLES = 9000
LOCK_CYCLES = 6000
CONTROLS = ("bias_en", "mon_en", "preset", "cp_en", "band", "rs", "code", "p", "s")


def scaled(data, scale):
    return data | {"band_ghz": [[value * scale for value in row] for row in data["band_ghz"]]}


class Harness:
    """Reference clock, feedback clock and the cycle model of the analog top around the RTL."""

    def __init__(self, dut, corner, frequency_scale=1.0):
        self.dut = dut
        self.data = scaled(model.load_corner(model.corner_path(corner)), frequency_scale)
        self.plant = model.Plant(self.data)
        self.reference_running = True
        self.pe_big_forced = None
        self.log = []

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
        while True:
            if self.reference_running:
                dut.ref_clk.value = 1
            await Timer(5, unit="ns")
            dut.ref_clk.value = 0
            row = self.controls()
            cmp, pe_big = self.plant.step(row, self.reference_running)
            if self.pe_big_forced is not None:
                pe_big = self.pe_big_forced(len(self.log))
            dut.cmp.value = int(cmp)
            dut.pe_big.value = int(pe_big)
            row.update(lock=int(dut.lock.value), cal_fail=int(dut.cal_fail.value),
                       ref_lost=int(dut.ref_lost.value), vctrl=self.plant.vctrl,
                       frequency=self.plant.frequency, error_ns=self.plant.error_ns,
                       reference=self.reference_running)
            self.log.append(row)
            await Timer(5, unit="ns")

    async def feedback(self):
        dut = self.dut
        while True:
            period = self.plant.feedback_period_ns()
            if period is None:
                dut.fb_clk.value = 0
                await Timer(10, unit="ns")
                continue
            half = max(round(period * 500), 100)
            dut.fb_clk.value = 1
            await Timer(half, unit="ps")
            dut.fb_clk.value = 0
            await Timer(half, unit="ps")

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

    # FREQUENCY AND BAND
    target = ratio / model.REFERENCE_PERIOD_NS
    plant = harness.plant
    expect(plant.ratio == ratio, f"divider code gives N = {plant.ratio}, not {ratio}")
    # Realignment holds the phase, so the free-running ring may sit slightly off N x fref while the
    # pump's slow path finishes.
    expect(abs(plant.frequency / target - 1) < 3e-3, f"ring at {plant.frequency:.4f} GHz, not {target:.2f}")
    expect(abs(plant.error_ns) < model.PE_WINDOW_NS, f"phase error {plant.error_ns:.3f} ns in lock")
    band = int(dut.band.value)
    window = model.centre_window(harness.data, ratio)
    settled = window["settled"].get(band)
    expect(settled is not None and window["low"] <= settled <= window["high"],
           f"band {band} settles at {settled} V, outside {window['low']:.3f} to {window['high']:.3f} V "
           f"(band {window['band']} is nearest the centre)")
    worse = abs(settled - model.CENTRE_V) - abs(window["vctrl"] - model.CENTRE_V)
    expect(worse <= model.SAR_STEP_V, f"band {band} is {worse * 1e3:.0f} mV further from the centre than "
           f"band {window['band']}")
    expect(await harness.read(BAND) == band, "BAND read-back differs from the band output")

    # STRENGTH AND SEQUENCE
    expected = model.strength_code(*TRIM, band, ratio)
    expect(int(dut.rs.value) == expected, f"rs = {int(dut.rs.value)}, trim law gives {expected}")
    expect(await harness.read(STATUS) & 0x1, "STATUS shows no lock")
    pump_wait = await harness.read(PUMP_WAIT) * 8
    faults = checks.sequence_faults(harness.since_start(), pump_wait)
    expect(not faults, "; ".join(faults))
    dut._log.info("N = %d locked in band %d (settles at %.3f V), rs = %d, %d cycles after start", ratio, band,
                  settled, expected, lock_cycles)
    return band


# LOCK AT EVERY CORNER

def lock_case(corner, ratio):
    async def case(dut):
        harness = Harness(dut, corner)
        await harness.start()
        await harness.configure(ratio)
        await harness.start_sequence()
        await expect_lock(harness, ratio)
    return case


for _corner in ("tt", "slow", "fast"):
    for _ratio in (24, 28, 32):
        _name = f"lock_{_corner}_{_ratio}"
        globals()[_name] = cocotb.test(name=_name)(lock_case(_corner, _ratio))


# TARGET BETWEEN TWO BANDS

@cocotb.test()
async def band_boundary(dut):
    """The ring scaled so that N x fref falls halfway between two bands at the centre."""
    ratio = 28
    data = model.load_corner(model.corner_path("tt"))
    low, high = 0.9, 1.1
    for _ in range(40):
        scale = 0.5 * (low + high)
        window = model.centre_window(scaled(data, scale), ratio)
        below = [volts for volts in window["settled"].values() if volts <= model.CENTRE_V]
        above = [volts for volts in window["settled"].values() if volts > model.CENTRE_V]
        if model.CENTRE_V - max(below) > min(above) - model.CENTRE_V:
            high = scale
        else:
            low = scale
    harness = Harness(dut, "tt", frequency_scale=scale)
    dut._log.info("ring scaled by %.5f", scale)
    await harness.start()
    await harness.configure(ratio)
    await harness.start_sequence()
    band = await expect_lock(harness, ratio)
    window = model.centre_window(harness.data, ratio)
    expect(abs(band - window["band"]) <= 1, f"band {band} is not beside the centre band {window['band']}")


# CALIBRATION THAT CANNOT SUCCEED

@cocotb.test()
async def calibration_fails(dut):
    """At slow with the ring at 0.8 of its schematic, no band reaches 3.2 GHz."""
    ratio = 32
    harness = Harness(dut, "slow", frequency_scale=0.8)
    expect(model.centre_window(harness.data, ratio) is None, "the scaled ring still reaches N x fref")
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

@cocotb.test()
async def reference_lost(dut):
    ratio = 28
    harness = Harness(dut, "tt")
    await harness.start()
    await harness.configure(ratio)
    await harness.start_sequence()
    band = await expect_lock(harness, ratio)

    # REFERENCE STOPS
    harness.reference_running = False
    stopped = len(harness.log)
    feedback_period = harness.plant.feedback_period_ns()
    waited_ns = 0
    while int(dut.lock.value) and waited_ns < 12 * feedback_period:
        await Timer(1, unit="ns")
        waited_ns += 1
    expect(not int(dut.lock.value), "lock still set 12 feedback cycles after the reference stopped")
    dut._log.info("lock cleared %d ns (%.1f feedback cycles) after the last reference edge", waited_ns + 5,
                  (waited_ns + 5) / feedback_period)
    await Timer(round(12 * feedback_period * 1000), unit="ps")
    expect(int(dut.ref_lost.value), "ref_lost not set 12 feedback cycles after the reference stopped")
    await Timer(300, unit="ns")
    expect(not any(row["lock"] for row in harness.log[stopped + 12:]), "lock set while the reference was away")

    # REFERENCE RETURNS
    harness.reference_running = True
    returned = len(harness.log)
    waited = await harness.until(lambda: not int(dut.ref_lost.value), 50)
    expect(waited is not None, "ref_lost still set 50 cycles after the reference returned")
    waited = await harness.until(lambda: int(dut.lock.value), LOCK_CYCLES)
    expect(waited is not None, f"no lock {LOCK_CYCLES} cycles after the reference returned")
    bands = {row["band"] for row in harness.log[stopped:]}
    expect(bands == {band}, f"band moved from {band} to {sorted(bands)}")
    dut._log.info("relocked %d cycles after the reference returned", len(harness.log) - returned)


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
    outside = None
    for step in range(400):
        harness.plant.frequency_scale *= 0.9995
        await harness.cycles(5)
        if outside is None and harness.plant.vctrl > model.tap_v(29):
            outside = len(harness.log)
        if not int(dut.lock.value):
            break
    expect(outside is not None, "VCTRL never passed the upper limit")
    dropped = len(harness.log)
    expect(not int(dut.lock.value), "lock kept with VCTRL outside the limits")
    delay = dropped - outside
    dut._log.info("lock cleared %d cycles after VCTRL passed 1.81 V", delay)
    expect(64 <= delay <= 64 + 120, f"lock cleared {delay} cycles after VCTRL passed the limit")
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
    await harness.cycles(checks.BIAS_CYCLES + 1800)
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
