import xml.etree.ElementTree as ElementTree

from model.logic import BIAS_CYCLES, PRESET_CYCLES, RUN_CYCLES


def rises(log, key):
    return [index for index in range(1, len(log)) if log[index][key] and not log[index - 1][key]]


def falls(log, key):
    return [index for index in range(1, len(log)) if not log[index][key] and log[index - 1][key]]


def sequence_faults(log, pump_wait_cycles):
    """Timing faults of one start-up, from the controls recorded once per reference cycle."""
    faults = []
    bias = rises(log, "bias_en")
    presets = rises(log, "preset")
    releases = falls(log, "preset")
    pumps = rises(log, "cp_en")
    if not bias or not presets or not pumps:
        return ["the sequence never enabled bias, preset and pump"]

    # BIAS, PRESET AND PUMP
    if presets[0] - bias[0] < BIAS_CYCLES:
        faults.append(f"preset {presets[0] - bias[0]} cycles after bias_en, under {BIAS_CYCLES}")
    if pumps[0] - presets[0] < PRESET_CYCLES:
        faults.append(f"cp_en {pumps[0] - presets[0]} cycles after preset, under {PRESET_CYCLES}")
    first_release = next((index for index in releases if index > pumps[0]), None)
    if first_release is None or first_release - pumps[0] < pump_wait_cycles:
        faults.append(f"preset released before the pump's settling time of {pump_wait_cycles} cycles")

    # EVERY SEARCH STEP
    for start in presets:
        end = next((index for index in releases if index > start), None)
        if end is not None and end - start < PRESET_CYCLES:
            faults.append(f"preset at cycle {start} lasted {end - start} cycles")
    for end in (index for index in releases if not log[index]["rs"]):
        changes = [index for index in range(end + 1, min(end + RUN_CYCLES, len(log)))
                   if log[index]["code"] != log[index - 1]["code"]]
        if changes:
            faults.append(f"monitor code changed {changes[0] - end} cycles after preset, inside the run")
    for index, row in enumerate(log):
        if row["preset"] and not row["mon_en"]:
            faults.append(f"preset without the monitor at cycle {index}")
            break

    # REALIGNMENT AND BAND IN SERVICE
    service = next((index for index, row in enumerate(log) if row["rs"]), None)
    if service is not None:
        if any(log[index]["preset"] for index in range(service, len(log))):
            faults.append("preset while realignment is on")
        bands = {log[index]["band"] for index in range(service, len(log))}
        if len(bands) > 1:
            faults.append(f"band changed in service: {sorted(bands)}")
    return faults


def case_results(path):
    """Passed and failed case names from a cocotb results file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ValueError(f"{path}: {error}") from None
    passed, failed = [], []
    for case in root.iter("testcase"):
        name = case.get("name")
        if name is None:
            raise ValueError(f"{path}: a test case without a name")
        if case.find("failure") is not None or case.find("error") is not None:
            failed.append(name)
        elif case.find("skipped") is not None:
            failed.append(name)
        else:
            passed.append(name)
    return passed, failed


def failure_count(expected, passed):
    """Cases not seen to pass count as failed, so a crash is never a pass."""
    return sum(1 for name in expected if name not in passed)
