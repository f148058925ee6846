import pathlib

from bench import spice

CELLS = ["bias", "cml2cmos", "level_up", "pfd", "cp", "lpf", "vctrl_mon"]
FIRST_EDGE = 60e-9     # the preset ends at 40 ns, so the pump starts settled
CYCLE = 10e-9
EDGE = 60e-12
SWING = 0.25
MAX_STEP = 8e-12       # twice the block deck's own, which moves the slope near zero by about 5 %

CIRCUIT = """* SUPPLIES
VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
Vbias_en bias_en 0 {vdd}
Vload bload 0 1
* The operating point fails without a path to ground at every node, and 1 TOhm adds 1 pA/V.
.option rshunt=1e12
* With the default abstol the transient stops with a time step too small at the first fb edge.
.option method=gear abstol=1e-10

* BIAS
Xbias bias_en bload bload bload bload bload bload bload bload bload bload bload bload ib_c2c1 ib_c2c2 bload bload bload
+ iref_cp vbg VCC VDD 0 bias

* DETECTOR INPUTS
.param hi={vcc} lo={vcc - 0.25}
__SOURCES__
xw_refq_p refq_p 0 cparasitic C=8f
xw_refq_n refq_n 0 cparasitic C=8f
xw_fbq_p fbq_p 0 cparasitic C=8f
xw_fbq_n fbq_n 0 cparasitic C=8f
Xc2c_ref refq_p refq_n ib_c2c2 ref_pfd VCC VDD 0 cml2cmos
Xc2c_fb fbq_p fbq_n ib_c2c1 fb_pfd VCC VDD 0 cml2cmos
xw_ref_pfd ref_pfd 0 cparasitic C=15f
xw_fb_pfd fb_pfd 0 cparasitic C=15f

* CONTROL BITS
Vpreset_logic preset_logic 0 pwl(0 {vdd} 40n {vdd} 40.02n 0)
Xlvl preset_logic VDD 0 0 0 0 0 0 0 0
+ preset_h en_h spare0 spare1 spare2 spare3 spare4 spare5 spare6 spare7 VCC VDD 0 level_up

* DETECTOR, PUMP, FILTER AND MONITOR
Xpfd ref_pfd fb_pfd up dn pe_big VCC VDD 0 pfd
Xcp up dn en_h preset_h vmid iref_cp pump c1 VCC 0 cp
Vmeter pump vctrl 0
Xlpf vctrl c1 0 lpf
Xmon vctrl VDD VDD VDD VDD 0 VDD vbg vmid cmp VCC VDD 0 vctrl_mon
Cpe pe_big 0 5f
"""


def tag(offset_ps):
    return "0" if offset_ps == 0 else f"{'m' if offset_ps < 0 else 'p'}{abs(offset_ps):g}"


def clock(name, rises, high=CYCLE / 2):
    """PWL of a CML clock pair with a rising edge at each of rises (s), high for high seconds."""
    points = {"p": ["0 {lo}"], "n": ["0 {hi}"]}
    for rise in rises:
        fall = rise + high
        for side, (before, after) in (("p", ("lo", "hi")), ("n", ("hi", "lo"))):
            points[side] += [f"{rise * 1e12:.3f}p {{{before}}}", f"{(rise + EDGE) * 1e12:.3f}p {{{after}}}",
                             f"{fall * 1e12:.3f}p {{{after}}}", f"{(fall + EDGE) * 1e12:.3f}p {{{before}}}"]
    return "\n".join(f"V{name}_{side} {name}_{side} 0 pwl(\n+ " + "\n+ ".join(values) + " )"
                     for side, values in points.items())


def circuit(sources):
    """Detector, pump, filter and their drivers, with the CML sources of refq and fbq given."""
    return CIRCUIT.replace("__SOURCES__", sources)


def deck(offsets_ps, max_step=MAX_STEP):
    """pfd and cp deck: fb lags ref by each offset (ps) for two cycles in turn, and the charge through
    the pump is taken over the second cycle of each, with pe_big at its end."""
    offsets_ps = list(offsets_ps)
    if not offsets_ps or len(set(offsets_ps)) != len(offsets_ps):
        raise spice.SimulationError("detector deck needs distinct offsets")
    delays = [offset * 1e-12 for offset in offsets_ps for _ in range(2)]
    rises = [FIRST_EDGE + index * CYCLE for index in range(len(delays))]
    sources = clock("refq", rises) + "\n" + clock("fbq", [rise + delay for rise, delay in zip(rises, delays)])
    stop = FIRST_EDGE + len(delays) * CYCLE
    lines = ["set num_threads=1", "save v(up) v(dn) v(vctrl) v(VCC) v(VDD) v(pe_big) i(Vmeter)",
             f"tran {max_step * 1e12:g}p {stop * 1e9:g}n 0 {max_step * 1e12:g}p"]
    for index, offset in enumerate(offsets_ps):
        start = FIRST_EDGE + (2 * index + 1) * CYCLE - 2e-9
        end = start + CYCLE
        name = tag(offset)
        lines += [f"meas tran q_{name} INTEG i(Vmeter) FROM={start * 1e9:g}n TO={end * 1e9:g}n",
                  f"let charge_fc_{name} = q_{name} * 1e15",
                  f'echo "charge_fc_{name} = $&charge_fc_{name}"',
                  f"meas tran flag_{name} FIND v(pe_big) AT={end * 1e9:g}n",
                  f"let pe_big_{name} = flag_{name} / v(VDD)[0]",
                  f'echo "pe_big_{name} = $&pe_big_{name}"']
        if offset == 0:
            edge = FIRST_EDGE + (2 * index + 1) * CYCLE
            lines += ["let half = v(VCC)[0] / 2",
                      f"meas tran up_rise WHEN v(up)=$&half RISE=1 FROM={(edge - 1e-9) * 1e9:g}n",
                      f"meas tran up_fall WHEN v(up)=$&half FALL=1 FROM={(edge - 1e-9) * 1e9:g}n",
                      "let on_time_ps = (up_fall - up_rise) * 1e12",
                      'echo "on_time_ps = $&on_time_ps"']
    control = "\n".join(lines)
    return f"{circuit(sources)}\n.control\n{control}\n.endc\n.end\n"


def run(corner, offsets_ps, folder, max_step=MAX_STEP):
    """Charge (fC) and pe_big at each offset, and the on-time (ps) when zero is among them."""
    title = "* pfd and cp: charge per cycle against phase offset, from CML edges through cml2cmos"
    log = spice.run(f"{title}\n{spice.header(corner)}\n{spice.cells(CELLS)}\n{deck(offsets_ps, max_step)}", folder)
    figures = spice.figures(log)
    rows = []
    for offset in offsets_ps:
        name = tag(offset)
        if f"charge_fc_{name}" not in figures or f"pe_big_{name}" not in figures:
            raise spice.SimulationError(f"detector deck in {folder} printed no charge or pe_big at {offset} ps")
        rows.append((float(offset), figures[f"charge_fc_{name}"], figures[f"pe_big_{name}"]))
    rows.sort()
    on_time = figures.get("on_time_ps") if 0 in offsets_ps else None
    if 0 in offsets_ps and on_time is None:
        raise spice.SimulationError(f"detector deck in {folder} printed no on-time")
    return {"deck": "model.detector", "on_time_ps": on_time,
            "offset_ps": [row[0] for row in rows], "charge_fc": [row[1] for row in rows],
            "pe_big": [row[2] for row in rows], "source_log": f"{pathlib.Path(folder).name}/deck.log"}


def gain(offsets_ps, charges_fc, near_ps=50):
    """Charge slope (C/s) of the offsets within near_ps of zero, which must hold one on each side."""
    pairs = [(offset, charge) for offset, charge in zip(offsets_ps, charges_fc) if abs(offset) <= near_ps]
    if not any(offset < 0 for offset, _ in pairs) or not any(offset > 0 for offset, _ in pairs):
        raise spice.SimulationError(f"detector sweep needs an offset on each side of zero within {near_ps} ps")
    offsets = [offset for offset, _ in pairs]
    charges = [charge for _, charge in pairs]
    mean_offset = sum(offsets) / len(offsets)
    mean_charge = sum(charges) / len(charges)
    slope = sum((o - mean_offset) * (c - mean_charge) for o, c in zip(offsets, charges)) / \
        sum((o - mean_offset) ** 2 for o in offsets)
    return slope * 1e-15 / 1e-12
