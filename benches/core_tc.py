#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from box_tc import bow, box_tc  # noqa: E402
from pick_trim import CODE_COUNT, pick_code  # noqa: E402
from spice_run import BenchError, print_figures, read_settings, run_deck, write_table  # noqa: E402

TARGET_V = 1.2
DIVIDER_GAIN = 1.1705  # VREF over VB at 27 C, the low-noise divider's Rtop / Rbot
TRIM_BITS = 5
TRIM_TEMP_C = 27
TC_STEP_C = 1
TC_RANGE_C = (0, 70)
COLLECTOR_V = 1.3

# RUNNING STATE
IC_RANGE_A = (1e-6, 20e-6)  # one branch in low-noise mode, 5 uA nominal
VB_RANGE_V = (0.8, 1.3)
BALANCE_LIMIT = 1e-3  # IC1 against IC2, share of IC1

SHORT_OHM = 1e-3
OPEN_OHM = 1e12
SERVO_GAIN = 1e3  # base current per unit of collector current difference
COLUMNS = ("vb", "ic1", "ic2")


# DECK
def bit_of_code(bit):
    # vcode holds a whole code, so a small offset keeps floor() off its steps
    return f"(floor(v(code)/{2**bit} + 1e-3) - 2*floor(v(code)/{2**(bit + 1)} + 1e-3))"


def deck_text(settings, title, analysis, code=0):
    seed = f", sample {settings.seed}" if settings.seed else ""
    lines = [
        f"* core bench {title}, corner {settings.corner}{seed}",
        f'.include "{settings.header}"',
        f'.include "{settings.netlist}"',
        "",
        "* COLLECTORS AT THE CASCODES' LEVEL",
        f"vcollector1 c1_source 0 {COLLECTOR_V}",
        f"vcollector2 c2_source 0 {COLLECTOR_V}",
        "vsense1 c1_source c1 0",
        "vsense2 c2_source c2 0",
        "xcore c1 c2 b e2 r1m ne re1 re2 t1 t2 t3 t4 0 l0 l1 l2 l3 l4 t1 t2 t3 t4 0 captwin_core",
        "",
        "* LOW-NOISE MODE, the low-power parts of R1 and RE shorted",
        f"rmode_r1 r1m ne {SHORT_OHM}",
        f"rmode_re re1 re2 {SHORT_OHM}",
        "",
        "* TRIM TAPS, a bit at 0 shorts its segment",
        f"vcode code 0 {code}",
    ]
    taps = ["re2", "t1", "t2", "t3", "t4", "0"]
    for bit in range(TRIM_BITS):
        lines.append(f"rtrim{bit} {taps[bit]} {taps[bit + 1]} r='{SHORT_OHM:g} + {OPEN_OHM:g} * {bit_of_code(bit)}'")

    # The servo pulls the bases down while IC1 exceeds IC2, which is negative feedback because
    # R1 degenerates Q2. Below the working point IC2 leads, so the servo lifts an all-off core.
    # Each sweep starts from one operating point and steps on from there, because the
    # zero-bias dummies of the drawn array send every fresh operating point into gmin stepping.
    lines += [
        "",
        "* BASE SERVO",
        f"gservo b 0 cur='(i(vsense1) - i(vsense2)) * {SERVO_GAIN:g}'",
        "rpull b c1_source 1g",
        ".nodeset v(b)=1.04",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        f"wrdata {title}.txt v(b) i(vsense1) i(vsense2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_points(path, keys):
    try:
        lines = path.read_text(encoding="utf-8").split("\n")
    except FileNotFoundError:
        raise BenchError(f"{path} was not written, so the sweep did not finish") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows or len(rows[0]) != 1 + len(COLUMNS):
        raise BenchError(f"{path}: expected a header of {1 + len(COLUMNS)} columns")
    points = {}
    for row in rows[1:]:
        try:
            values = [float(text) for text in row]
        except ValueError:
            raise BenchError(f"{path}: cannot read '{' '.join(row)}'") from None
        if len(values) != 1 + len(COLUMNS):
            raise BenchError(f"{path}: '{' '.join(row)}' does not have {1 + len(COLUMNS)} columns")
        points[round(values[0], 6)] = tuple(values[1:])
    missing = [key for key in keys if round(key, 6) not in points]
    if missing or len(points) != len(keys):
        raise BenchError(f"{path}: holds {len(points)} points, not the {len(keys)} of the sweep")
    return {key: points[round(key, 6)] for key in keys}


def run_sweep(settings, title, analysis, keys, code=0):
    run_deck(settings, title, deck_text(settings, title, analysis, code))
    points = read_points(settings.run_dir / f"{title}.txt", keys)
    for key, point in points.items():
        check_running(f"{title}, point {key:g}", *point)
    return points


def check_running(label, vb, ic1, ic2, ic_range=IC_RANGE_A):
    low, high = ic_range
    if not low <= ic1 <= high:
        raise BenchError(f"{label}: IC1 is {ic1:.4g} A, outside {low:g} to {high:g} A, so the core is not running")
    low, high = VB_RANGE_V
    if not low <= vb <= high:
        raise BenchError(f"{label}: VB is {vb:.5f} V, outside {low} to {high} V, so the core is not running")
    if abs(ic1 - ic2) > BALANCE_LIMIT * ic1:
        raise BenchError(f"{label}: IC1 {ic1:.5g} A and IC2 {ic2:.5g} A differ, so the servo did not balance them")


# FIGURES
def run(settings):
    codes = list(range(CODE_COUNT))
    sweep = run_sweep(settings, "sweep", f"option temp={TRIM_TEMP_C}\ndc vcode 0 {CODE_COUNT - 1} 1", codes)
    vref_by_code = {code: DIVIDER_GAIN * sweep[code][0] for code in codes}
    sweep_path = settings.run_dir / "core_sweep.txt"
    write_table(sweep_path, f"code vref_volts, {DIVIDER_GAIN:g} VB at {TRIM_TEMP_C} C, low-noise mode", vref_by_code)
    code, _ = pick_code(sweep_path, TARGET_V)

    low, high = TC_RANGE_C
    temps = list(range(low, high + 1, TC_STEP_C))
    held = run_sweep(settings, "held", f"dc temp {low} {high} {TC_STEP_C}", temps, code)
    vref_by_temp = {temp: DIVIDER_GAIN * held[temp][0] for temp in temps}
    tc_path = settings.run_dir / "core_temp.txt"
    write_table(tc_path, f"temp_c vref_volts, {DIVIDER_GAIN:g} VB at code {code}", vref_by_temp)

    # The held run must see the code that the sweep picked.
    if abs(held[TRIM_TEMP_C][0] - sweep[code][0]) > 1e-5:
        raise BenchError(f"VB at code {code} and {TRIM_TEMP_C} C differs between the sweep and the held run")

    vb_27c, ic1_27c, _ = held[TRIM_TEMP_C]
    balance_ppm = max(abs(ic1 - ic2) / ic1 for _, ic1, ic2 in held.values()) * 1e6
    return {
        "trim_code": f"{code}",
        "vb_27c_v": f"{vb_27c:.6f}",
        "ic_27c_ua": f"{ic1_27c * 1e6:.4f}",
        "balance_ppm": f"{balance_ppm:.3f}",
        "tc_ppm": f"{box_tc(tc_path):.3f}",
        "bow_uv": f"{bow(tc_path) * 1e6:.2f}",
    }


if __name__ == "__main__":
    sys.exit(print_figures("core bench", run, read_settings))
