#!/usr/bin/env python3
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from box_tc import box_tc  # noqa: E402
from pick_trim import CODE_COUNT, farthest, pick_code  # noqa: E402
from spice_run import BenchError, print_figures, read_settings, run_deck, write_table  # noqa: E402

TOP = ROOT / "spice" / "captwin.spice"
TARGET_V = 1.2
NOMINAL_CODE = 16
TRIM_BITS = 5
TRIM_TEMP_C = 27
TRIM_VDD_V = 3.3
SUPPLIES_V = (3.0, 3.3, 3.6)
TC_TEMPS_C = (0, 10, 20, 27, 30, 40, 50, 60, 70)
WORKING_VREF_V = (1.0, 1.4)

# TIMING
RAMP_S = 100e-6
EDGE_S = 10e-9
SUPPLY_EDGE_S = 1e-6
CODE_STEP_S = 30e-6
HOLD_S = 60e-6
WINDOW_S = 10e-6
LOW_POWER_STOP_S = 1.5e-3
LOW_POWER_WINDOW_S = 200e-6
STEP_S = 1e-6

# LIMITS
SETTLE_LIMIT_V = 50e-6  # VREF peak to peak inside a reading's window
AGREEMENT_LIMIT_V = 0.2e-3  # same code, temperature and supply in both runs

VREF_LOAD = "XCL VREF 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1"  # 2 pF
READY_LOAD = "XCR READY 0 cap_cmim w=8.12e-6 l=8.12e-6 m=1"  # 100 fF

MEASURE_LINE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(\S+)\s+from=\s*(\S+)\s+to=\s*(\S+)", re.IGNORECASE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INSTANCE_LINE = re.compile(r"^\s*x[^\n]*?\s(\w+)\s*$", re.IGNORECASE | re.MULTILINE)


@dataclass
class Analysis:
    name: str
    temp_c: float
    stop_s: float
    readings: dict  # name to averaging window (start, end)
    sources: dict = field(default_factory=dict)  # source to new PWL points, altered before the run


# SETTINGS
def captwin_settings():
    settings = read_settings(extra_files=(("top level", TOP),))
    check_cells(settings.netlist)
    return settings


def subcircuits(text):
    return {match.group(1).lower() for match in SUBCKT_LINE.finditer(text)}


def check_cells(netlist):
    top = TOP.read_text(encoding="utf-8")
    used = {match.group(1).lower() for match in INSTANCE_LINE.finditer(top)}
    defined = subcircuits(top) | subcircuits(netlist.read_text(encoding="utf-8", errors="replace"))
    missing = sorted(used - defined)
    if missing:
        listed = ", ".join(missing)
        raise BenchError(f"{netlist} does not define {listed}, so the bench must list every leaf cell that captwin uses")


# SOURCES
def pwl(points):
    return " ".join(f"{time:.9g} {level:.9g}" for time, level in points)


def ramp(level):
    return [(0.0, 0.0), (RAMP_S, level)]


def low():
    return [(0.0, 0.0), (RAMP_S, 0.0)]


def bit_is_set(code, bit):
    return code >> bit & 1 == 1


def swept_bit(bit, vdd):
    def level(code):
        return vdd if bit_is_set(code, bit) else 0.0

    points = [(0.0, 0.0), (RAMP_S, 0.0)]
    for code in range(1, CODE_COUNT):
        if level(code) != level(code - 1):
            start = RAMP_S + code * CODE_STEP_S
            points += [(start, level(code - 1)), (start + EDGE_S, level(code))]
    return points


def supply_steps(levels):
    points = ramp(levels[0])
    ends = [RAMP_S + HOLD_S]
    for level in levels[1:]:
        start = ends[-1]
        points += [(start, points[-1][1]), (start + SUPPLY_EDGE_S, level)]
        ends.append(start + SUPPLY_EDGE_S + HOLD_S)
    return points, ends


# DECKS
def deck_text(settings, title, sources, analyses):
    seed = f", sample {settings.seed}" if settings.seed else ""
    lines = [
        f"* trim bench {title}, corner {settings.corner}{seed}",
        f'.include "{settings.header}"',
        f'.include "{settings.netlist}"',
        f'.include "{TOP}"',
        f".temp {TRIM_TEMP_C}",
        "",
        "* SUPPLY AND CONTROLS",
        f"VSUP supply 0 PWL({pwl(sources['VSUP'])})",
        "RSUP supply VDD 1",
        f"VMODE mode_drive 0 PWL({pwl(sources['VMODE'])})",
        "RMODE mode_drive MODE 1k",
    ]
    for bit in reversed(range(TRIM_BITS)):
        lines += [
            f"VTRIM{bit} trim{bit}_drive 0 PWL({pwl(sources[f'VTRIM{bit}'])})",
            f"RTRIM{bit} trim{bit}_drive TRIM{bit} 1k",
        ]
    lines += [
        "",
        "* LOADS",
        VREF_LOAD,
        READY_LOAD,
        "",
        "XDUT VDD 0 VREF MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY captwin",
        "",
        ".save v(VREF)",
        ".control",
    ]

    # Every plot is destroyed after its measures, so a transient that dies early leaves
    # failed measures behind instead of readings from the run before.
    for analysis in analyses:
        lines.append(f"* {analysis.name.upper().replace('_', ' ')}")
        for source, points in analysis.sources.items():
            lines.append(f"alter @{source}[pwl] = [ {pwl(points)} ]")
        lines += [
            f"option temp={analysis.temp_c:g}",
            f"tran {STEP_S:.9g} {analysis.stop_s:.9g} uic",
        ]
        for reading, (start, end) in analysis.readings.items():
            lines += [
                f"meas tran {reading} avg v(VREF) from={start:.9g} to={end:.9g}",
                f"meas tran {reading}_pp pp v(VREF) from={start:.9g} to={end:.9g}",
            ]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_deck(settings, name, text, analyses):
    # A changed temperature that ngspice did not take would flatten the box TC, so the
    # runner checks the temperature of every analysis.
    output, log = run_deck(settings, name, text, [analysis.temp_c for analysis in analyses])

    windows = {}
    for analysis in analyses:
        for reading, window in analysis.readings.items():
            windows[reading] = window
            windows[f"{reading}_pp"] = window

    # An average over a window that the run never reached can come back without an error,
    # so a value counts only if the span that ngspice reports covers the window asked for.
    values = {}
    for line in output.splitlines():
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in windows:
            continue
        measure = match.group(1).lower()
        try:
            value, start, end = (float(text) for text in match.group(2, 3, 4))
        except ValueError:
            raise BenchError(f"{log}: cannot read '{line.strip()}'") from None
        wanted_start, wanted_end = windows[measure]
        covered = start <= wanted_start + 1e-12 and end >= wanted_end - 1e-12
        if math.isfinite(value) and covered:
            values[measure] = value
    missing = [measure for measure in windows if measure not in values]
    if missing:
        raise BenchError(f"{len(missing)} measures missing from {log}, the first {missing[0]}")

    readings = {}
    for reading in (reading for analysis in analyses for reading in analysis.readings):
        check_reading(f"{name}, {reading}", values[reading], values[f"{reading}_pp"])
        readings[reading] = values[reading]
    return readings


def check_reading(label, vref, swing):
    low_limit, high_limit = WORKING_VREF_V
    if not low_limit <= vref <= high_limit:
        outside = f"outside {low_limit} to {high_limit} V"
        raise BenchError(f"{label}: VREF is {vref:.6f} V, {outside}, so the core is not running")
    if swing > SETTLE_LIMIT_V:
        moves = f"moves {swing * 1e6:.1f} uV inside its window, more than {SETTLE_LIMIT_V * 1e6:.0f} uV"
        raise BenchError(f"{label}: VREF {moves}, so it has not settled")


def check_agreement(label, first, second, meaning):
    if abs(first - second) > AGREEMENT_LIMIT_V:
        limit_mv = AGREEMENT_LIMIT_V * 1e3
        raise BenchError(f"{label}: {first:.6f} V and {second:.6f} V differ by more than {limit_mv:g} mV, so {meaning}")


# CODE SWEEP
def sweep_codes(settings):
    readings = {}
    for code in range(CODE_COUNT):
        end = RAMP_S + (code + 1) * CODE_STEP_S
        readings[f"code_{code}"] = (end - WINDOW_S, end)
    sweep = Analysis("code sweep", TRIM_TEMP_C, RAMP_S + CODE_COUNT * CODE_STEP_S, readings)

    sources = {"VSUP": ramp(TRIM_VDD_V), "VMODE": ramp(TRIM_VDD_V)}
    sources |= {f"VTRIM{bit}": swept_bit(bit, TRIM_VDD_V) for bit in range(TRIM_BITS)}
    text = deck_text(settings, "code sweep", sources, [sweep])
    values = measure_deck(settings, "sweep", text, [sweep])

    vref_by_code = {code: values[f"code_{code}"] for code in range(CODE_COUNT)}
    path = settings.run_dir / "trim_sweep.txt"
    write_table(path, f"code vref_volts at {TRIM_TEMP_C} C and {TRIM_VDD_V:g} V, low-noise mode", vref_by_code)
    return path, vref_by_code


# HELD CODE
def held_code(settings, code):
    vdd = settings.vdd
    held = {f"VTRIM{bit}": ramp(vdd) if bit_is_set(code, bit) else low() for bit in range(TRIM_BITS)}
    sources = {"VSUP": ramp(vdd), "VMODE": ramp(vdd)} | held
    analyses = []

    for temp_c in TC_TEMPS_C:
        stop = RAMP_S + HOLD_S
        analyses.append(Analysis(f"temp_{temp_c}c", temp_c, stop, {f"temp_{temp_c}c": (stop - WINDOW_S, stop)}))

    # MODE and the set TRIM bits follow every supply step, as CMOS drivers on VDD would.
    steps, ends = supply_steps(SUPPLIES_V)
    stepped = {"VSUP": steps, "VMODE": steps}
    stepped |= {f"VTRIM{bit}": steps for bit in range(TRIM_BITS) if bit_is_set(code, bit)}
    supply_readings = {supply_name(level): (end - WINDOW_S, end) for level, end in zip(SUPPLIES_V, ends)}
    analyses.append(Analysis("supply steps", TRIM_TEMP_C, ends[-1], supply_readings, stepped))

    low_power = {"VSUP": ramp(vdd), "VMODE": low()} | held
    window = (LOW_POWER_STOP_S - LOW_POWER_WINDOW_S, LOW_POWER_STOP_S)
    analyses.append(Analysis("low power", TRIM_TEMP_C, LOW_POWER_STOP_S, {"low_power": window}, low_power))

    text = deck_text(settings, f"at code {code}", sources, analyses)
    return measure_deck(settings, "held", text, analyses)


def supply_name(level):
    return f"supply_{level:.1f}".replace(".", "v")


# FIGURES
def run(settings):
    sweep_path, vref_by_code = sweep_codes(settings)
    code, _ = pick_code(sweep_path, TARGET_V)
    untrimmed_err_mv = (vref_by_code[NOMINAL_CODE] - TARGET_V) * 1e3

    values = held_code(settings, code)
    supply_vref = {level: values[supply_name(level)] for level in SUPPLIES_V}
    temp_vref = {temp_c: values[f"temp_{temp_c}c"] for temp_c in TC_TEMPS_C}

    # The two runs must draw the same mismatch sample, and VREF must not depend on how a
    # supply or code was reached.
    check_agreement(
        f"code {code} at {TRIM_VDD_V:g} V, swept and held",
        vref_by_code[code],
        supply_vref[TRIM_VDD_V],
        "the held run did not simulate the circuit that was trimmed",
    )
    if settings.vdd in supply_vref:
        check_agreement(
            f"{settings.vdd:g} V at {TRIM_TEMP_C} C, ramped and stepped",
            temp_vref[TRIM_TEMP_C],
            supply_vref[settings.vdd],
            "VREF depends on the path to its supply",
        )

    supply_path = settings.run_dir / "supply_vref.txt"
    write_table(supply_path, f"vdd_v vref_volts at code {code} and {TRIM_TEMP_C} C", supply_vref)
    tc_path = settings.run_dir / "temp_vref.txt"
    write_table(tc_path, f"temp_c vref_volts at code {code} and {settings.vdd:g} V", temp_vref)

    vref_27c = farthest(list(supply_vref.values()), TARGET_V)
    tc_ppm = box_tc(tc_path)
    lp_delta_mv = abs(values["low_power"] - temp_vref[TRIM_TEMP_C]) * 1e3
    lp_err_mv = abs(values["low_power"] - TARGET_V) * 1e3

    return {
        "trim_code": f"{code}",
        "untrimmed_err_mv": f"{untrimmed_err_mv:.3f}",
        "vref_27c_v": f"{vref_27c:.6f}",
        "tc_ppm": f"{tc_ppm:.3f}",
        "lp_delta_mv": f"{lp_delta_mv:.3f}",
        "lp_err_mv": f"{lp_err_mv:.3f}",
    }


if __name__ == "__main__":
    sys.exit(print_figures("trim bench", run, captwin_settings))
