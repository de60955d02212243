#!/usr/bin/env python3
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from box_tc import TcError, box_tc  # noqa: E402
from pick_trim import CODE_COUNT, TrimError, pick_code  # noqa: E402
from spice_run import BenchError, read_settings, run_deck, write_table  # noqa: E402

TARGET_V = 1.2
DIVIDER_GAIN = 1.15  # VREF over VB, the divider's Rtop / Rbot of 0.150
TRIM_BITS = 5
TRIM_TEMP_C = 27
TC_TEMPS_C = (0, 5, 10, 15, 20, 25, 27, 30, 35, 40, 45, 50, 55, 60, 65, 70)
COLLECTOR_V = 1.3

# RUNNING STATE
IC_RANGE_A = (1e-6, 20e-6)  # one branch in low-noise mode, 5 uA nominal
VB_RANGE_V = (0.8, 1.3)
BALANCE_LIMIT = 1e-3  # IC1 against IC2, share of IC1

SHORT_OHM = 1e-3
OPEN_OHM = 1e12
SERVO_GAIN = 1e3  # base current per unit of collector current difference
POINT_LINE = re.compile(r"^point\s+(\S+)\s+vb=(\S+)\s+ic1=(\S+)\s+ic2=(\S+)\s*$", re.MULTILINE)


# DECK
def deck_text(settings, title, points):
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
        "xcore c1 c2 b e2 r1m ne re1 re2 t1 t2 t3 t4 0 l0 l1 l2 l3 l4 captwin_core",
        "",
        "* LOW-NOISE MODE, the low-power parts of R1 and RE shorted",
        f"rmode_r1 r1m ne {SHORT_OHM}",
        f"rmode_re re1 re2 {SHORT_OHM}",
        "",
        "* TRIM TAPS, a bit at 0 shorts its segment",
        ".param " + " ".join(f"bit{bit}=0" for bit in range(TRIM_BITS)),
    ]
    taps = ["re2", "t1", "t2", "t3", "t4", "0"]
    for bit in range(TRIM_BITS):
        value = f"'bit{bit} > 0.5 ? {OPEN_OHM:g} : {SHORT_OHM:g}'"
        lines.append(f"rtrim{bit} {taps[bit]} {taps[bit + 1]} r={value}")

    # The servo pulls the bases down while IC1 exceeds IC2, which is negative feedback because
    # R1 degenerates Q2. Below the working point IC2 leads, so the servo lifts an all-off core.
    lines += [
        "",
        "* BASE SERVO",
        f"gservo b 0 cur='(i(vsense1) - i(vsense2)) * {SERVO_GAIN:g}'",
        "rpull b c1_source 1g",
        ".nodeset v(b)=1.04",
        "",
        ".control",
    ]
    for label, code, temp_c in points:
        for bit in range(TRIM_BITS):
            lines.append(f"alterparam bit{bit}={code >> bit & 1}")
        lines += [
            "reset",
            f"option temp={temp_c:g}",
            "op",
            "let vb = v(b)",
            "let ic1 = i(vsense1)",
            "let ic2 = i(vsense2)",
            f"echo point {label} vb=$&vb ic1=$&ic1 ic2=$&ic2",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_points(settings, name, points):
    output, log = run_deck(settings, name, deck_text(settings, name, points), [temp for _, _, temp in points])
    found = {}
    for match in POINT_LINE.finditer(output):
        try:
            found[match.group(1)] = tuple(float(text) for text in match.group(2, 3, 4))
        except ValueError:
            raise BenchError(f"{log}: cannot read '{match.group(0).strip()}'") from None
    missing = [label for label, _, _ in points if label not in found]
    if missing:
        raise BenchError(f"{len(missing)} points missing from {log}, the first {missing[0]}")

    for label, _, _ in points:
        check_running(f"{name}, {label}", *found[label])
    return {label: found[label] for label, _, _ in points}


def check_running(label, vb, ic1, ic2):
    low, high = IC_RANGE_A
    if not low <= ic1 <= high:
        raise BenchError(f"{label}: IC1 is {ic1:.4g} A, outside {low:g} to {high:g} A, so the core is not running")
    low, high = VB_RANGE_V
    if not low <= vb <= high:
        raise BenchError(f"{label}: VB is {vb:.5f} V, outside {low} to {high} V, so the core is not running")
    if abs(ic1 - ic2) > BALANCE_LIMIT * ic1:
        raise BenchError(f"{label}: IC1 {ic1:.5g} A and IC2 {ic2:.5g} A differ, so the servo did not balance them")


# FIGURES
def run(settings):
    sweep = run_points(settings, "sweep", [(f"code_{code}", code, TRIM_TEMP_C) for code in range(CODE_COUNT)])
    vref_by_code = {code: DIVIDER_GAIN * sweep[f"code_{code}"][0] for code in range(CODE_COUNT)}
    sweep_path = settings.run_dir / "core_sweep.txt"
    write_table(sweep_path, f"code vref_volts, 1.15 VB at {TRIM_TEMP_C} C, low-noise mode", vref_by_code)
    code, _ = pick_code(sweep_path, TARGET_V)

    held = run_points(settings, "held", [(f"temp_{temp_c}c", code, temp_c) for temp_c in TC_TEMPS_C])
    vref_by_temp = {temp_c: DIVIDER_GAIN * held[f"temp_{temp_c}c"][0] for temp_c in TC_TEMPS_C}
    tc_path = settings.run_dir / "core_temp.txt"
    write_table(tc_path, f"temp_c vref_volts, 1.15 VB at code {code}", vref_by_temp)

    vb_27c, ic1_27c, _ = held[f"temp_{TRIM_TEMP_C}c"]
    balance_ppm = max(abs(ic1 - ic2) / ic1 for _, ic1, ic2 in held.values()) * 1e6
    return {
        "trim_code": f"{code}",
        "vb_27c_v": f"{vb_27c:.6f}",
        "ic_27c_ua": f"{ic1_27c * 1e6:.4f}",
        "balance_ppm": f"{balance_ppm:.3f}",
        "tc_ppm": f"{box_tc(tc_path):.3f}",
    }


def main():
    try:
        figures = run(read_settings())
    except (BenchError, TrimError, TcError) as error:
        print(f"core bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
