#!/usr/bin/env python3
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from box_tc import bow, box_tc  # noqa: E402
from core_tc import bit_of_code  # noqa: E402
from pick_trim import CODE_COUNT, farthest, pick_code  # noqa: E402
from spice_run import BenchError, print_figures, read_columns, read_settings, run_deck, write_table  # noqa: E402

TOP = ROOT / "spice" / "captwin.spice"
GUIDE = ROOT / "benches" / "operating_point.inc"
ADC_LOAD = ROOT / "benches" / "adc_load.inc"
TARGET_V = 1.2
NOMINAL_CODE = 16
TRIM_BITS = 5
TRIM_TEMP_C = 27
TRIM_VDD_V = 3.3
SUPPLIES_V = (3.0, 3.3, 3.6)
SUPPLY_STEP_V = 0.3
TC_TEMPS_C = tuple(range(0, 71))
LOW_NOISE, LOW_POWER = 1, 0  # MODE

# RUNNING STATE
WORKING_VREF_V = (1.0, 1.4)
IC1_RANGE_A = {LOW_NOISE: (2.5e-6, 10e-6), LOW_POWER: (20e-9, 100e-9)}  # 5 uA and 45 nA nominal
AGREEMENT_LIMIT_V = 0.2e-3  # same code, temperature and supply in two analyses
SCALE_TOLERANCE = 1e-6
RELAXED_GMIN = 1e-12  # S, for a low-noise deck that KLU does not solve at the sign-off gmin

# Q1's collector is fed only through the two cascode sections, whose drain currents keep
# their names when the core is extracted.
IC1_PROBES = ("@n.xdut.xopen.xamp.xmc1.nsg13_hv_nmos[ids]", "@n.xdut.xopen.xamp.xmc1s.nsg13_hv_nmos[ids]")
VECTORS = ("v(vref)", "ic1", "v(vrefbuf)")
READY_VECTORS = ("ready_share",)  # READY over VDD, in a file of its own beside each analysis

VREF_LOAD = "XCL VREF 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1"  # 2 pF
READY_LOAD = "XCR READY 0 cap_cmim w=8.12e-6 l=8.12e-6 m=1"  # 100 fF
# VREFBUF is read with the ADC drawing its full current, as while it converts. In low-power mode
# the ADC draws nothing, since the buffer is held off.
ADC_CURRENT = {LOW_NOISE: "2u", LOW_POWER: "0"}

WRITTEN_FILE = re.compile(r"^wrdata\s+(\S+)", re.MULTILINE)
SUBCKT_LINE = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INSTANCE_LINE = re.compile(r"^\s*x[^\n]*?\s(\w+)\s*$", re.IGNORECASE | re.MULTILINE)


# SETTINGS
def captwin_settings():
    settings = read_settings(extra_files=(("top level", TOP), ("operating point guide", GUIDE), ("ADC load", ADC_LOAD)))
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


# DECKS
def adc_load_line(mode):
    return f"XADC VREFBUF adc_load cl_pf=200 idc={ADC_CURRENT[mode]} kicks=0"


ADC_LOAD_LINE = adc_load_line(LOW_NOISE)


def deck_text(settings, title, mode, code, vdd, control):
    seed = f", sample {settings.seed}" if settings.seed else ""
    lines = [
        f"* trim bench {title}, corner {settings.corner}{seed}",
        f'.include "{settings.header}"',
        f'.include "{settings.netlist}"',
        f'.include "{TOP}"',
        f'.include "{ADC_LOAD}"',
        "",
        "* SUPPLY AND CONTROLS",
        f"VSUP supply 0 dc {vdd:g}",
        "RSUP supply VDD 1",
        f"VCODE code 0 dc {code}",
        f"EMODE mode_drive 0 supply 0 {mode}",
        "RMODE mode_drive MODE 1k",
        "EBUFEN bufen_drive 0 supply 0 1",
        "RBUFEN bufen_drive BUFEN 1k",
    ]
    for bit in reversed(range(TRIM_BITS)):
        lines += [
            f"BTRIM{bit} trim{bit}_drive 0 v='v(supply) * {bit_of_code(bit)}'",
            f"RTRIM{bit} trim{bit}_drive TRIM{bit} 1k",
        ]

    # The loads are open at DC, but each draws its own capacitance mismatch, so they stay in
    # the place they hold in the other whole-circuit decks, or a seed would draw another sample.
    lines += [
        "",
        "* LOADS",
        VREF_LOAD,
        READY_LOAD,
        "",
        "XDUT VDD 0 VREF MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY BUFEN VREFBUF captwin",
        adc_load_line(mode),
        "",
        f".save v(VREF) v(VREFBUF) v(READY) v(VDD) {' '.join(IC1_PROBES)}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def analysis(command, temp_c, file_name):
    """One operating point or DC sweep, written to file_name as VREF, IC1 and VREFBUF against its scale,
    and to ready_file(file_name) as READY's share of VDD."""
    return [
        f"option temp={temp_c:g}",
        command,
        f"let ic1 = {' + '.join(IC1_PROBES)}",
        f"wrdata {file_name} {' '.join(VECTORS)}",
        "let ready_share = v(ready) / v(vdd)",
        f"wrdata {ready_file(file_name)} {' '.join(READY_VECTORS)}",
        "destroy all",
    ]


def ready_file(file_name):
    return f"ready_{file_name}"


# RUNNING STATE
def points_at(rows, wanted, path):
    """The vectors at each wanted scale value, from rows of the scale and the vectors."""
    points = {}
    for scale, *values in rows:
        matches = [key for key in wanted if abs(scale - key) <= SCALE_TOLERANCE]
        if not matches:
            raise BenchError(f"{path}: a point at {scale:g} that the sweep should not hold")
        if matches[0] in points:
            raise BenchError(f"{path}: two points at {scale:g}")
        points[matches[0]] = tuple(values)
    missing = [key for key in wanted if key not in points]
    if missing:
        raise BenchError(f"{path}: no point at {missing[0]:g}, so the sweep did not finish")
    return {key: points[key] for key in wanted}


def check_running(label, vref, ic1, mode):
    low, high = WORKING_VREF_V
    if not low <= vref <= high:
        raise BenchError(f"{label}: VREF is {vref:.6f} V, outside {low} to {high} V, so the core is not running")
    low, high = IC1_RANGE_A[mode]
    if not low <= ic1 <= high:
        raise BenchError(f"{label}: IC1 is {ic1:.4g} A, outside {low:g} to {high:g} A, so the core is not running")


def check_buffer(label, vrefbuf):
    low, high = WORKING_VREF_V
    if not low <= vrefbuf <= high:
        raise BenchError(f"{label}: VREFBUF is {vrefbuf:.6f} V, outside {low} to {high} V, so the buffer is not running")


def read_points(settings, file_name, scale, wanted, mode, buffer=False):
    """VREF, or VREFBUF where buffer is set, at each wanted point of a written analysis, once every
    point shows the running state."""
    path = settings.run_dir / file_name
    points = points_at(read_columns(path, VECTORS, scale), wanted, path)
    for key, (vref, ic1, vrefbuf) in points.items():
        check_running(f"{file_name}, {key:g}", vref, ic1, mode)
        if buffer:
            check_buffer(f"{file_name}, {key:g}", vrefbuf)
    return {key: vrefbuf if buffer else vref for key, (vref, _, vrefbuf) in points.items()}


def read_ready(settings, file_name, scale, wanted):
    """READY's share of VDD at each wanted point of a written analysis."""
    path = settings.run_dir / ready_file(file_name)
    points = points_at(read_columns(path, READY_VECTORS, scale), wanted, path)
    for key, (share,) in points.items():
        if not -0.05 <= share <= 1.05:
            raise BenchError(f"{path}, {key:g}: READY reads {share:.4g} of VDD, outside its supply")
    return {key: share for key, (share,) in points.items()}


def check_agreement(label, first, second, meaning):
    if abs(first - second) > AGREEMENT_LIMIT_V:
        limit_mv = AGREEMENT_LIMIT_V * 1e3
        raise BenchError(f"{label}: {first:.6f} V and {second:.6f} V differ by more than {limit_mv:g} mV, so {meaning}")


# SOLVER
def solved(settings, name, text, temps_c, read, mode, vdd):
    """Runs a deck of DC analyses with KLU and returns read(); where KLU finds no operating point,
    or not the running state, the same deck runs again on the attempts of solver_attempts.

    KLU reaches the first operating point of a sweep fastest with no guide at all, but in some
    samples its gmin stepping toward the 1e-14 S of the sign-off options ends in a singular
    matrix. SPARSE with the guide reached the running state in every case tried on the first
    core, at several times the cost."""
    written = WRITTEN_FILE.findall(text)
    attempts = solver_attempts(name, text, mode, vdd)
    for index, (solver, deck_name, deck) in enumerate(attempts):
        for file_name in written:
            (settings.run_dir / file_name).unlink(missing_ok=True)
        try:
            run_deck(settings, deck_name, deck, temps_c)
            return read()
        except BenchError as failure:
            if index == len(attempts) - 1:
                raise
            print(f"trim bench: {name} with {solver}: {failure}; running it again with {attempts[index + 1][0]}", file=sys.stderr)


def solver_attempts(name, text, mode, vdd):
    """Solver, deck name and deck text of each attempt, in order.

    On a first cut of the curvature-corrected core, which had a series switch beside each bit's
    shunt switch, the code sweep at ff on the schematic failed under KLU from code 17 to 18 and
    under SPARSE with the guide at code 11, and SPARSE alone took 5 min to run it through. KLU
    with gmin at 1e-12 S ran it in 40 s, within 3.1 uV of SPARSE alone at every code. A base current
    in low-power mode is only some 100 pA, so that attempt is left to low-noise mode."""
    attempts = [("KLU", name, text)]
    if mode == LOW_NOISE:
        attempts.append((f"KLU at gmin {RELAXED_GMIN:g} S", f"{name}_gmin", with_option(text, f"gmin={RELAXED_GMIN:g}")))
    attempts += [
        ("SPARSE with the guide", f"{name}_sparse", guided_sparse(text, mode, vdd)),
        ("SPARSE", f"{name}_plain", with_option(text, "sparse")),
    ]
    return attempts


def control_start(text):
    if text.count("\n.control\n") != 1:
        raise BenchError("a deck without exactly one .control section")
    return text.index("\n.control\n")


def guided_sparse(text, mode, vdd):
    # The guide sets pg and fd from vdd, so vdd is the supply of this deck.
    start = control_start(text)
    guide = [f".param mode={mode} vdd={vdd:g}", f'.include "{GUIDE}"', ".option sparse noopiter"]
    return text[:start] + "\n" + "\n".join(guide) + text[start:]


def with_option(text, option):
    start = control_start(text)
    return text[:start] + f"\n.option {option}" + text[start:]


# OUTWARD SWEEPS
def outward(source, start, low, high, step):
    """Two sweeps from start, the nominal point, down to low and up to high, so that no sweep
    begins with a fresh operating point far from the running state at nominal."""
    count = round((high - low) / step)
    scale = [round(low + index * step, 6) for index in range(count + 1)]
    start = round(start, 6)
    if start not in scale:
        raise BenchError(f"{source} sweep: {start:g} is not on the grid from {low:g} to {high:g} in steps of {step:g}")
    below = [level for level in scale if level <= start][::-1]
    above = [level for level in scale if level >= start]
    return [(f"dc {source} {start:g} {low:g} {-step:g}", below), (f"dc {source} {start:g} {high:g} {step:g}", above)]


def sweep_analyses(sweep, temp_c):
    control = []
    for index, (command, _) in enumerate(outward(*sweep.grid)):
        control += analysis(command, temp_c, f"{sweep.stem}_{index}.txt")
    return control


def read_outward(settings, sweep, mode, buffer=False):
    """VREF, or VREFBUF where buffer is set, over the whole range from both halves, which must agree
    at their shared start."""
    halves = []
    for index, (_, wanted) in enumerate(outward(*sweep.grid)):
        halves.append(read_points(settings, f"{sweep.stem}_{index}.txt", sweep.scale, wanted, mode, buffer))
    start = round(sweep.grid[1], 6)
    check_agreement(f"{sweep.stem} at {start:g}, both halves", halves[0][start], halves[1][start], "the two sweeps found two states")
    return dict(sorted((halves[0] | halves[1]).items()))


def ready_outward(settings, sweep):
    """READY's share of VDD over the whole range from both halves."""
    levels = {}
    for index, (_, wanted) in enumerate(outward(*sweep.grid)):
        levels |= read_ready(settings, f"{sweep.stem}_{index}.txt", sweep.scale, wanted)
    return dict(sorted(levels.items()))


@dataclass
class Sweep:
    stem: str
    scale: str  # name of the scale vector in the written file
    grid: tuple  # source, start, low, high, step


# CODE SWEEP
def sweep_codes(settings):
    # Each step starts from the code before, which costs a tenth of a fresh operating point.
    codes = Sweep("codes", "v-sweep", ("vcode", NOMINAL_CODE, 0, CODE_COUNT - 1, 1))
    text = deck_text(settings, "code sweep", LOW_NOISE, NOMINAL_CODE, TRIM_VDD_V, sweep_analyses(codes, TRIM_TEMP_C))
    swept = solved(settings, "sweep", text, [TRIM_TEMP_C] * 2, lambda: read_outward(settings, codes, LOW_NOISE),
                   LOW_NOISE, TRIM_VDD_V)
    vref_by_code = {round(code): vref for code, vref in swept.items()}

    path = settings.run_dir / "trim_sweep.txt"
    write_table(path, f"code vref_volts at {TRIM_TEMP_C} C and {TRIM_VDD_V:g} V, low-noise mode", vref_by_code)
    return path, vref_by_code


# HELD CODE
def held_code(settings, code):
    """VREF at code over temperature at the corner's supply, VREF and VREFBUF over supply at 27 C, and
    READY's lowest share of VDD over both sweeps."""
    temps = Sweep("temps", "temp-sweep", ("temp", TRIM_TEMP_C, TC_TEMPS_C[0], TC_TEMPS_C[-1], 1))
    supplies = Sweep("supplies", "v-sweep", ("vsup", settings.vdd, SUPPLIES_V[0], SUPPLIES_V[-1], SUPPLY_STEP_V))
    control = sweep_analyses(temps, TRIM_TEMP_C) + sweep_analyses(supplies, TRIM_TEMP_C)
    text = deck_text(settings, f"at code {code}", LOW_NOISE, code, settings.vdd, control)
    read = lambda: (  # noqa: E731
        read_outward(settings, temps, LOW_NOISE),
        read_outward(settings, supplies, LOW_NOISE),
        read_outward(settings, supplies, LOW_NOISE, buffer=True),
        min(min(ready_outward(settings, temps).values()), min(ready_outward(settings, supplies).values())),
    )
    return solved(settings, "held", text, [TRIM_TEMP_C] * 4, read, LOW_NOISE, settings.vdd)


def low_power_point(settings, code):
    """Low-power VREF and READY's share of VDD at 27 C.

    Only 27 C: a second sweep out of 27 C restarts the operating point, which KLU lost at ss in
    low-power mode, and SPARSE then ran past its time limit."""
    # A sweep of one point writes its temperature as the scale, which an operating point does not.
    control = analysis(f"dc temp {TRIM_TEMP_C} {TRIM_TEMP_C} 1", TRIM_TEMP_C, "low_power.txt")
    text = deck_text(settings, f"low-power mode at code {code}", LOW_POWER, code, settings.vdd, control)

    def read():
        vref = read_points(settings, "low_power.txt", "temp-sweep", [TRIM_TEMP_C], LOW_POWER)[TRIM_TEMP_C]
        return vref, read_ready(settings, "low_power.txt", "temp-sweep", [TRIM_TEMP_C])[TRIM_TEMP_C]

    return solved(settings, "low_power", text, [TRIM_TEMP_C], read, LOW_POWER, settings.vdd)


# FIGURES
def run(settings):
    sweep_path, vref_by_code = sweep_codes(settings)
    code, _ = pick_code(sweep_path, TARGET_V)
    untrimmed_err_mv = (vref_by_code[NOMINAL_CODE] - TARGET_V) * 1e3

    temp_vref, supply_vref, supply_vrefbuf, ready_low_noise = held_code(settings, code)
    low_power, ready_low_power = low_power_point(settings, code)

    # The two runs must draw the same mismatch sample, and VREF must not depend on the
    # sweep that reached it.
    check_agreement(
        f"code {code} at {TRIM_VDD_V:g} V, swept and held",
        vref_by_code[code],
        supply_vref[TRIM_VDD_V],
        "the held run did not simulate the circuit that was trimmed",
    )
    if settings.vdd in supply_vref:
        check_agreement(
            f"{settings.vdd:g} V at {TRIM_TEMP_C} C, temperature and supply sweeps",
            temp_vref[TRIM_TEMP_C],
            supply_vref[settings.vdd],
            "VREF depends on the path to its operating point",
        )

    supply_path = settings.run_dir / "supply_vref.txt"
    write_table(supply_path, f"vdd_v vref_volts at code {code} and {TRIM_TEMP_C} C", supply_vref)
    buffer_path = settings.run_dir / "supply_vrefbuf.txt"
    write_table(buffer_path, f"vdd_v vrefbuf_volts at code {code} and {TRIM_TEMP_C} C", supply_vrefbuf)
    tc_path = settings.run_dir / "temp_vref.txt"
    write_table(tc_path, f"temp_c vref_volts at code {code} and {settings.vdd:g} V", temp_vref)

    vref_27c = farthest(list(supply_vref.values()), TARGET_V)
    vrefbuf_27c = farthest(list(supply_vrefbuf.values()), TARGET_V)
    tc_ppm = box_tc(tc_path)
    lp_delta_mv = abs(low_power - temp_vref[TRIM_TEMP_C]) * 1e3
    lp_err_mv = abs(low_power - TARGET_V) * 1e3

    return {
        "trim_code": f"{code}",
        "untrimmed_err_mv": f"{untrimmed_err_mv:.3f}",
        "vref_27c_v": f"{vref_27c:.6f}",
        "vrefbuf_27c_v": f"{vrefbuf_27c:.6f}",
        "tc_ppm": f"{tc_ppm:.3f}",
        "bow_uv": f"{bow(tc_path) * 1e6:.2f}",
        "lp_delta_mv": f"{lp_delta_mv:.3f}",
        "lp_err_mv": f"{lp_err_mv:.3f}",
        "ready_min_pct": f"{min(ready_low_noise, ready_low_power) * 100:.2f}",
    }


if __name__ == "__main__":
    sys.exit(print_figures("trim bench", run, captwin_settings))
