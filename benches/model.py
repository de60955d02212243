#!/usr/bin/env python3
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import core_tc  # noqa: E402
import trim  # noqa: E402
from box_tc import bow_from_lists  # noqa: E402
from pick_trim import CODE_COUNT, pick_code  # noqa: E402
from spice_run import BenchError, print_figures, read_columns, run_deck  # noqa: E402

TEMPS_C = (0, 10, 20, 27, 30, 40, 50, 60, 70)
SUPPLIES_V = trim.SUPPLIES_V
NOMINAL_TEMP_C = 27
NOMINAL_VDD_V = 3.3
LOW_POWER_TEMPS_C = (0, 27, 70)
LOW_POWER_RUN_S = (100e-6, 1.5e-3, 100e-6)  # supply ramp, run, averaging window
LOW_POWER_DRIFT_V = 20e-6  # VREF settled over the window
LOW_POWER_VECTORS = ("vref", "ic1", "vrefbuf")
MIRROR_TEMPS_C = (0, 27, 70)
NOISE_HZ = 10e3
NOISE_CODE = 16
MODES = ("ln", "lp")
MODE_NAMES = {"ln": "low-noise", "lp": "low-power"}
TRIM_BITS = 5
AREA_RATIO = 8

# BLOCK STIMULI
COLLECTOR_V = 1.3
SERVO_GAIN = 1e3  # base current per unit of collector current difference
TIE_OHM = 1e9  # holds the switch cell's channel nodes that no resistor reaches in a block run
CHANNEL_NODES = ("r1m", "q1e", "re1", "re2", "t1", "t2", "t3", "t4")
SEGMENT_CURRENT_A = {"ln": 20e-6, "lp": 0.5e-6}
EMITTER_CURRENT_A = 10e-6  # IC1 + IC2 in low-noise mode, through RE
FOOT_CURRENT_A = 8e-6  # the low-noise divider's current at 1.2 V
DIVIDER_DRIVE_V = 1.2
RESISTOR_TEMPS_C = (0, 27, 70)
BASE_TEST_CURRENT_A = {"ln": 100e-9, "lp": 1e-9}
NG_SWEEP_V = (1.3, 2.7, 0.002)
NOISE_SWEEP = "dec 10 10 100k"
TEMP_SWEEP = "dc temp 0 70 5"  # the extracted core makes each point slow

# BUFFER AND ITS LOAD
# The model's VREFBUF carries the load that the trim bench's whole-circuit decks put on VREFBUF.
ADC_LOAD_CALL = trim.ADC_LOAD_LINE.split(None, 2)[2]
LOAD_A = 2e-6  # the ADC's full current
BUFFER_VECTORS = ("v(vrefbuf)", "v(vref_in)")

# RUNNING STATE
IC_RANGE_A = {"ln": core_tc.IC_RANGE_A, "lp": (5e-9, 0.3e-6)}
MIRROR_LIMIT = 0.05  # a mirror ratio further from one than this is a broken block run
MODE_SWITCH_LIMIT = 0.01  # share of RE left to the MODE switch once its resistors and trim switches are known
DIVIDER_LIMIT = 20e-6  # relative distance between the low-noise divider's law and its block run
BUFFER_LIMIT_V = 0.05  # running, VREFBUF further than this from VREF is a broken run
# Off, the pull-down carries the block run's test current, so VREFBUF sits below VSS. Beyond
# this the junctions at VREFBUF would start to conduct, and the reading would not be the
# pull-down's.
OFF_LIMIT_V = 0.4

# CARD
RUN_VARIABLE = "MODEL_RUN"  # words naming the run, such as the CI run of a commit

# KLU returns no noise spectrum, and under KLU the core block's first operating point at tt
# ended in NaN, so those decks go back to SPARSE.
SPARSE = ".option sparse"


# TEXT FILES
def at_scale(rows, scale, path):
    for row in rows:
        if abs(row[0] - scale) < 1e-6:
            return row[1:]
    raise BenchError(f"{path}: no point at {scale:g}")


# COMPARISON
def worst_difference(model, circuit):
    """Largest model minus circuit difference over the keys both hold, with its key."""
    if not model or set(model) != set(circuit):
        raise BenchError(f"model and circuit hold different points: {sorted(model)} and {sorted(circuit)}")
    key = max(model, key=lambda point: abs(model[point] - circuit[point]))
    return key, model[key] - circuit[key]


def error_mv(model, circuit):
    """Worst distance between the model and the circuit, in mV."""
    _, difference = worst_difference(model, circuit)
    return abs(difference) * 1e3


def compared_mv(model, circuit):
    """Worst distance in mV over the circuit's points, each of which the model must hold."""
    missing = [key for key in circuit if key not in model]
    if missing:
        raise BenchError(f"the model was not run at {missing[0]}")
    return error_mv({key: model[key] for key in circuit}, circuit)


def check_buffer(label, vrefbuf, vref, running):
    """VREFBUF must follow VREF while the buffer runs and sit near VSS while it is off."""
    distance = vrefbuf - vref if running else vrefbuf
    if not math.isfinite(distance) or abs(distance) > (BUFFER_LIMIT_V if running else OFF_LIMIT_V):
        state = f"{distance * 1e3:.4g} mV from VREF" if running else f"at {vrefbuf * 1e3:.4g} mV"
        raise BenchError(f"{label}: VREFBUF is {state}, so the buffer is not {'running' if running else 'off'}")


# DECKS
def deck(settings, title, body, control, osdi=False, solver=None):
    seed = f", sample {settings.seed}" if settings.seed else ""
    lines = [f"* model bench {title}, corner {settings.corner}{seed}", f'.include "{settings.header}"']
    if not osdi:
        lines.append(f'.include "{settings.netlist}"')
    if solver:
        lines.append(solver)
    lines += ["", *body, "", ".control", "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mode_level(mode, vdd):
    return vdd if mode == "ln" else 0.0


def string_nodes(prefix, vss="0"):
    """Taps of the low-power string, L0 to L4, and the nodes that end the low-noise segments, which
    the top level joins to the next tap (T1 to T4, then VSS)"""
    return [f"{prefix}l{index}" for index in range(TRIM_BITS)], [f"{prefix}t{index}" for index in range(1, TRIM_BITS)] + [vss]


def switch_cell(prefix, mode_node, trim_nodes, ties=True):
    """captwin_switch with its channel nodes named after prefix; trim_nodes run TRIM4 to TRIM0."""
    nodes = [f"{prefix}{name}" for name in CHANNEL_NODES]
    lower, _ = string_nodes(prefix)
    line = (
        f"x{prefix}switch vdd 0 {mode_node} {' '.join(trim_nodes)} {prefix}modei {prefix}modeb "
        f"{' '.join(nodes)} {prefix}tap {prefix}b {prefix}foot {' '.join(lower)} captwin_switch"
    )
    if not ties:
        return [line]
    return [line] + [f"r{node}_tie {node} 0 {TIE_OHM:g}" for node in nodes + lower]


def core_cell(prefix, c1, c2, b, vss="0"):
    """captwin_core on the channel nodes of switch_cell with the same prefix"""
    nodes = [f"{prefix}{name}" for name in CHANNEL_NODES]
    lower, ends = string_nodes(prefix, vss)
    return f"x{prefix}core {c1} {c2} {b} {prefix}e2 {' '.join(nodes)} {vss} {' '.join(lower)} {' '.join(ends)} captwin_core"


def core_block(mode, vdd, code, guide=None):
    trims = ["vdd" if code >> bit & 1 else "0" for bit in reversed(range(TRIM_BITS))]
    body = [
        f"vsupply vdd 0 dc {vdd} ac 1",
        f"vmode mode 0 {mode_level(mode, vdd)}",
        *switch_cell("", "mode", trims, ties=False),
        f"rtap_tie tap 0 {TIE_OHM:g}",
        f"rfoot_tie foot 0 {TIE_OHM:g}",
        core_cell("", "c1", "c2", "b"),
        "",
        "* COLLECTORS AT THE CASCODES' LEVEL",
        f"vcollector1 c1_source 0 {COLLECTOR_V}",
        f"vcollector2 c2_source 0 {COLLECTOR_V}",
        "vsense1 c1_source c1 0",
        "vsense2 c2_source c2 0",
        "",
        # Negative feedback, as in the core bench: the bases fall while IC1 leads.
        "* BASE SERVO",
        f"gservo bdrive 0 cur='(i(vsense1) - i(vsense2)) * {SERVO_GAIN:g}'",
        "rpull bdrive c1_source 1g",
        "vbase bdrive b 0",
    ]

    # A lone operating point of the drawn core needs every emitter guided, or gmin
    # stepping can leave the self-heating nodes at NaN.
    if guide:
        body.append(".nodeset " + " ".join(f"v({node})={level:.4f}" for node, level in guide.items()))
    else:
        body.append(".nodeset v(b)=1.04")
    return body


CORE_VECTORS = ("v(b)", "v(q1e)", "v(e2)", "i(vsense1)", "i(vsense2)", "i(vbase)")


# BLOCK RUNS
def run_core(settings, mode):
    """VB, VBE1, R1, RE and the base current at code 0 over temperature, at each supply."""
    control = []
    for index, vdd in enumerate(SUPPLIES_V):
        control += [
            f"alter vsupply dc = {vdd}",
            f"alter vmode dc = {mode_level(mode, vdd)}",
            TEMP_SWEEP,
            f"wrdata core_{mode}_{index}.txt {' '.join(CORE_VECTORS)}",
            "destroy all",
        ]
    text = deck(settings, f"core block, {MODE_NAMES[mode]} mode, code 0", core_block(mode, NOMINAL_VDD_V, 0), control, solver=SPARSE)
    run_deck(settings, f"core_{mode}", text)

    points = {}
    for index, vdd in enumerate(SUPPLIES_V):
        path = settings.run_dir / f"core_{mode}_{index}.txt"
        for temp_c, vb, ne, e2, ic1, ic2, ib in read_columns(path, CORE_VECTORS):
            core_tc.check_running(f"{path.name}, {temp_c:g} C", vb, ic1, ic2, IC_RANGE_A[mode])
            emitters = ic1 + ic2 + ib
            points[(round(temp_c), vdd)] = {
                "vbe1": vb - ne,
                "dvbe": e2 - ne,
                "ic1": ic1,
                "ic2": ic2,
                "ib": ib,
                "r1": (e2 - ne) / (ic2 + ib / 2),
                "re": ne / emitters,
                "vb": vb,
            }
    return points


def run_segments(settings):
    """Unit segment and closed switches of each trim string, and the MODE switch at FOOT, over
    temperature and supply.

    The first segment carries its own end straps, 1.7 % of a unit on the drawn core, so each unit
    is read from the whole string over 31."""
    body = ["vsupply vdd 0 3.3"]
    cases = {
        # prefix: mode, code, node driven, node grounded
        "a": ("ln", CODE_COUNT - 1, "re2", None),
        "s": ("ln", 0, "re2", None),
        "c": ("lp", CODE_COUNT - 1, "l0", "re2"),
        "d": ("lp", CODE_COUNT - 2, "l0", "re2"),
    }
    for prefix, (mode, code, driven, grounded) in cases.items():
        trims = ["vdd" if code >> bit & 1 else "0" for bit in reversed(range(TRIM_BITS))]
        mode_node = "vdd" if mode == "ln" else "0"
        body += [
            f"* {prefix.upper()}: {MODE_NAMES[mode]} string at code {code}",
            *switch_cell(prefix, mode_node, trims, ties=False),
            f"r{prefix}tap_tie {prefix}tap 0 {TIE_OHM:g}",
            f"r{prefix}foot_tie {prefix}foot 0 {TIE_OHM:g}",
            f"r{prefix}b_tie {prefix}b 0 {TIE_OHM:g}",
            core_cell(prefix, "0", "0", "0"),
            f"i{prefix} 0 {prefix}{driven} dc {SEGMENT_CURRENT_A[mode]:g}",
        ]
        if grounded:
            body.append(f"v{prefix}ground {prefix}{grounded} 0 0")
    body.append(f"ifoot 0 sfoot dc {FOOT_CURRENT_A:g}")

    full = ["v(are2)"]
    vectors = (*full, "v(sre2)", "v(sfoot)", "v(cl0)", "v(cl1)", "v(dl0)", "v(dl1)")
    control = []
    for index, vdd in enumerate(SUPPLIES_V):
        control += [f"alter vsupply dc = {vdd}", TEMP_SWEEP, f"wrdata segments_{index}.txt {' '.join(vectors)}", "destroy all"]
    run_deck(settings, "segments", deck(settings, "trim segments and switches", body, control))

    points = {}
    for index, vdd in enumerate(SUPPLIES_V):
        path = settings.run_dir / f"segments_{index}.txt"
        for temp_c, *levels in read_columns(path, vectors):
            unit, shunt = low_noise_string(levels[0], levels[len(full)], SEGMENT_CURRENT_A["ln"], path)
            foot, string_lp, first_end, both_top, both_end = levels[len(full) + 1 :]
            current_lp = SEGMENT_CURRENT_A["lp"]
            first_lp, both_lp = (string_lp - first_end) / current_lp, (both_top - both_end) / current_lp
            points[(round(temp_c), vdd)] = {
                "unit_ln": unit,
                "shunt_ln": shunt,
                "foot_ln": foot / FOOT_CURRENT_A,
                "unit_lp": string_lp / current_lp / (2**TRIM_BITS - 1),
                "switch_lp": parallel_part(both_lp, first_lp, path),
            }
    return points


def low_noise_string(code_31, code_0, current, path):
    """Unit and shunt switch of the low-noise string, in ohm, from the level at RE2 with every bit at 1,
    where the current runs through all 31 units, and with every bit at 0, where it runs through the
    five shunt switches alone."""
    unit = code_31 / current / (2**TRIM_BITS - 1)
    shunt = code_0 / current / TRIM_BITS
    if not 0 < shunt < unit:
        raise BenchError(f"{path}: a shunt switch reads {shunt:.6g} ohm against a unit of {unit:.6g} ohm, so it is not closed")
    return unit, shunt


def parallel_part(both, known, path):
    if not 0 < both < known:
        raise BenchError(f"{path}: {both:.6g} ohm with the switch on is not below the segment's {known:.6g} ohm")
    return 1 / (1 / both - 1 / known)


def run_divider(settings):
    """The divider's gain and its resistance seen from the bases, in each mode."""
    body = ["vsupply vdd 0 3.3", "vref_source vref 0 1.2"]
    for mode in MODES:
        mode_node = "vdd" if mode == "ln" else "0"
        for prefix, current in ((f"{mode}o", 0.0), (f"{mode}i", BASE_TEST_CURRENT_A[mode])):
            body += [
                *switch_cell(prefix, mode_node, ["0"] * TRIM_BITS),
                f"x{prefix}divider vref {prefix}b {prefix}tap {prefix}foot 0 captwin_divider",
                f"i{prefix}base {prefix}b 0 dc {current:g}",
            ]
    vectors = ("v(lnob)", "v(lnib)", "v(lpob)", "v(lpib)")
    control = []
    for index, vdd in enumerate(SUPPLIES_V):
        control += [f"alter vsupply dc = {vdd}", TEMP_SWEEP, f"wrdata divider_{index}.txt {' '.join(vectors)}", "destroy all"]
    run_deck(settings, "divider", deck(settings, "divider", body, control))

    points = {}
    for index, vdd in enumerate(SUPPLIES_V):
        path = settings.run_dir / f"divider_{index}.txt"
        for temp_c, open_ln, loaded_ln, open_lp, loaded_lp in read_columns(path, vectors):
            points[(round(temp_c), vdd)] = {
                "gain_ln": 1.2 / open_ln,
                "rth_ln": (open_ln - loaded_ln) / BASE_TEST_CURRENT_A["ln"],
                "gain_lp": 1.2 / open_lp,
                "rth_lp": (open_lp - loaded_lp) / BASE_TEST_CURRENT_A["lp"],
            }
    return points


def run_resistors(settings):
    """The low-noise parts of RE and of the divider at RESISTOR_TEMPS_C, each material apart.

    RE's rppd part is RC with RCX and its rsil part RS, split at the cell's nodes re_sil and
    re_short. Rtop's rhigh part is RH and its rppd part RN, split at top_high, and Rbot is RM."""
    body = [
        f"iemitters 0 q1e dc {EMITTER_CURRENT_A:g}",
        "vre1 re1 0 0",
        core_cell("", "0", "0", "0"),
        *(f"r{node}_tie {node} 0 {TIE_OHM:g}" for node in ("t1", "t2", "t3", "t4")),
        f"vdrive vref 0 {DIVIDER_DRIVE_V:g}",
        "vfoot foot 0 0",
        "xdivider vref b tap foot 0 captwin_divider",
    ]
    vectors = ("v(q1e)", "v(xcore.re_sil)", "v(xcore.re_short)", "v(xdivider.top_high)", "v(tap)", "i(vfoot)")
    control = []
    for temp_c in RESISTOR_TEMPS_C:
        control += [f"option temp={temp_c}", f"dc temp {temp_c} {temp_c} 1", f"wrdata resistors_{temp_c}.txt {' '.join(vectors)}", "destroy all"]
    run_deck(settings, "resistors", deck(settings, "low-noise resistors", body, control), RESISTOR_TEMPS_C)

    points = {}
    for temp_c in RESISTOR_TEMPS_C:
        path = settings.run_dir / f"resistors_{temp_c}.txt"
        rows = read_columns(path, vectors)
        if len(rows) != 1 or abs(rows[0][0] - temp_c) > 1e-6:
            raise BenchError(f"{path}: expected one point at {temp_c} C")
        points[temp_c] = resistor_parts(*rows[0][1:], path)
    return points


def resistor_parts(emitter, silicide, short, high, tap, divider_current, path):
    """Each part in ohm from the levels of the resistor block"""
    if not divider_current > 0:
        raise BenchError(f"{path}: {divider_current:.4g} A through the low-noise divider, so FOOT is not its return")
    parts = {
        "re_rppd": (emitter - silicide + short) / EMITTER_CURRENT_A,
        "re_rsil": (silicide - short) / EMITTER_CURRENT_A,
        "top_rppd": (high - tap) / divider_current,
        "top_rhigh": (DIVIDER_DRIVE_V - high) / divider_current,
        "bottom_rppd": tap / divider_current,
    }
    for name, value in parts.items():
        if not value > 0:
            raise BenchError(f"{path}: {name} reads {value:.6g} ohm")
    return parts


def loop_cells(mode_node):
    return [
        *switch_cell("", mode_node, ["0"] * TRIM_BITS),
        "xdivider vref b tap foot 0 captwin_divider",
        "xamp vdd 0 pg ng vcg c1 c2 vref fd modei modeb captwin_amp",
        "xbias vdd 0 pg ng vcg b captwin_bias",
        "xstartup vdd 0 pg ng b x c2 captwin_startup",
        "xready vdd 0 pg ng fd x ready captwin_ready",
    ]


def mirror_body(mode, vdd, ic2, ng):
    return [
        f"vsupply vdd 0 dc {vdd} ac 1",
        f"vmode mode 0 {mode_level(mode, vdd)}",
        *loop_cells("mode"),
        "",
        # Both collectors sink IC2, and NG is held, so the current that the source at NG
        # takes is the mirror's output less IC2. With VCG taken from the bases, a fresh operating
        # point here can need more than 100 direct Newton iterations, and the gmin stepping that
        # follows ends in a singular matrix at the collectors.
        "* CORE STAND-IN",
        ".option itl1=500",
        f"isink1 c1 0 dc {ic2:.6g}",
        f"isink2 c2 0 dc {ic2:.6g}",
        f"vng ng 0 {ng:.6g}",
        "hcurrent mirror_out 0 vng 1",
    ]


def run_mirror(settings, mode, core):
    """IC1 over IC2 that the mirror sets with VREF at 1.200 V, over temperature and supply."""
    low, high, step = NG_SWEEP_V
    control = []
    cases = [(temp_c, vdd) for temp_c in MIRROR_TEMPS_C for vdd in SUPPLIES_V]
    for index, (temp_c, vdd) in enumerate(cases):
        control += [
            f"option temp={temp_c}",
            f"alter vsupply dc = {vdd}",
            f"alter vmode dc = {mode_level(mode, vdd)}",
            f"alter isink1 dc = {at_temp(core, temp_c, vdd, 'ic2'):.6g}",
            f"alter isink2 dc = {at_temp(core, temp_c, vdd, 'ic2'):.6g}",
            f"dc vng {low} {high} {step}",
            f"wrdata mirror_{mode}_{index}.txt v(vref) i(vng)",
            "destroy all",
        ]
    body = mirror_body(mode, NOMINAL_VDD_V, at_temp(core, NOMINAL_TEMP_C, NOMINAL_VDD_V, "ic2"), 2.0)
    run_deck(settings, f"mirror_{mode}", deck(settings, f"mirror, {MODE_NAMES[mode]} mode", body, control), [c[0] for c in cases])

    points = {}
    for index, (temp_c, vdd) in enumerate(cases):
        path = settings.run_dir / f"mirror_{mode}_{index}.txt"
        ng, current = crossing(read_columns(path, ("v(vref)", "i(vng)")), trim.TARGET_V, path)
        ratio = current / at_temp(core, temp_c, vdd, "ic2")
        if abs(ratio) > MIRROR_LIMIT:
            raise BenchError(f"{path}: IC1 over IC2 is {1 + ratio:.4f}, so the mirror block did not run as the loop does")
        points[(temp_c, vdd)] = {"mirror": ratio, "ng": ng}
    return points


def at_temp(points, temp_c, vdd, name):
    """A block figure at any temperature, by linear interpolation over the sweep's grid"""
    temps = sorted(temp for temp, level in points if level == vdd)
    if not temps or not temps[0] <= temp_c <= temps[-1]:
        raise BenchError(f"{name} was not swept at {temp_c:g} C and {vdd:g} V")
    return float(np.interp(temp_c, temps, [points[(temp, vdd)][name] for temp in temps]))


def crossing(rows, level, path):
    """Scale and second vector where the first vector crosses level, by linear interpolation."""
    for (scale_a, first_a, second_a), (scale_b, first_b, second_b) in zip(rows, rows[1:]):
        if (first_a - level) * (first_b - level) <= 0 and first_a != first_b:
            share = (level - first_a) / (first_b - first_a)
            return scale_a + share * (scale_b - scale_a), second_a + share * (second_b - second_a)
    raise BenchError(f"{path}: VREF never crosses {level} V in the sweep")


def buffer_body(vdd, ic2, ng, vref):
    return [
        *mirror_body("ln", vdd, ic2, ng),
        "",
        "* BUFFER, VREF from a source",
        f"vref_source vref_in 0 {vref:.6g}",
        f"vbufen bufen_source 0 {vdd}",
        "rbufen bufen_source bufen 1k",
        "xbuffer vdd 0 pg vref_in modei modeb bufen vrefbuf vrefbuf captwin_buffer",
        "iload vrefbuf 0 dc 0",
    ]


def run_buffer(settings, mirror_ln, core_ln, vref):
    """VREFBUF at no load and at the ADC's current with the mirror's own PG, running over temperature
    and supply and off over temperature."""
    cases = [(temp_c, NOMINAL_VDD_V) for temp_c in MIRROR_TEMPS_C]
    cases += [(NOMINAL_TEMP_C, vdd) for vdd in SUPPLIES_V if vdd != NOMINAL_VDD_V]
    control, temps = [], []
    for index, (temp_c, vdd) in enumerate(cases):
        ic2 = at_temp(core_ln, temp_c, vdd, "ic2")
        control += [
            f"option temp={temp_c}",
            f"alter vsupply dc = {vdd}",
            f"alter vmode dc = {vdd}",
            f"alter isink1 dc = {ic2:.6g}",
            f"alter isink2 dc = {ic2:.6g}",
            f"alter vng dc = {mirror_ln[(temp_c, vdd)]['ng']:.6g}",
            f"alter vbufen dc = {vdd}",
            f"dc iload 0 {LOAD_A:g} {LOAD_A:g}",
            f"wrdata buffer_on_{index}.txt {' '.join(BUFFER_VECTORS)}",
            "destroy all",
        ]
        temps.append(temp_c)
        if vdd == NOMINAL_VDD_V:
            control += [
                "alter vbufen dc = 0",
                f"dc iload 0 {LOAD_A:g} {LOAD_A:g}",
                f"wrdata buffer_off_{index}.txt {' '.join(BUFFER_VECTORS)}",
                "destroy all",
            ]
            temps.append(temp_c)
    temp_c, vdd = cases[0]
    body = buffer_body(vdd, at_temp(core_ln, temp_c, vdd, "ic2"), mirror_ln[cases[0]]["ng"], vref)
    run_deck(settings, "buffer", deck(settings, "buffer with the mirror's bias", body, control), temps)

    points = {}
    for index, (temp_c, vdd) in enumerate(cases):
        running = buffer_reading(settings.run_dir / f"buffer_on_{index}.txt", True)
        points[(temp_c, vdd)] = {"offset": running["offset"], "rout": running["resistance"]}
        if vdd == NOMINAL_VDD_V:
            points[(temp_c, vdd)]["roff"] = buffer_reading(settings.run_dir / f"buffer_off_{index}.txt", False)["resistance"]
    return points


def buffer_reading(path, running):
    """Offset at no load and the resistance seen at VREFBUF from the step to the load current.

    Running, VREFBUF must follow VREF, and off it must sit near VSS, or the block ran in
    another state than the one read."""
    rows = read_columns(path, BUFFER_VECTORS)
    if [round(row[0] / LOAD_A, 6) for row in rows] != [0, 1]:
        raise BenchError(f"{path}: expected the loads 0 and {LOAD_A:g} A, found {' '.join(f'{row[0]:g}' for row in rows)}")
    idle, loaded = rows[0][1:], rows[1][1:]
    for (vrefbuf, vref), load in ((idle, 0), (loaded, LOAD_A)):
        check_buffer(f"{path}, {load:g} A", vrefbuf, vref, running)
    resistance = (idle[0] - loaded[0]) / LOAD_A
    if not resistance > 0:
        raise BenchError(f"{path}: VREFBUF rises by {-resistance * LOAD_A * 1e6:.4g} uV under load")
    return {"offset": idle[0] - idle[1], "resistance": resistance}


# FITS
def kelvin(temp_c):
    return temp_c + 273.15


def thermal_voltage(temp_c):
    return 1.380649e-23 * kelvin(temp_c) / 1.602176634e-19


def least_squares(columns, target):
    matrix = np.column_stack(columns)
    solution, *_ = np.linalg.lstsq(matrix, np.asarray(target), rcond=None)
    return solution


def temp_fit(temps, values):
    """value = value0 (1 + tc1 dT + tc2 dT^2) about 27 C"""
    dtemp = np.asarray(temps, dtype=float) - NOMINAL_TEMP_C
    base, linear, square = least_squares([np.ones_like(dtemp), dtemp, dtemp**2], values)
    return base, linear / base, square / base


def line_fit(temps, values):
    """value = value0 (1 + tc1 dT) about 27 C"""
    dtemp = np.asarray(temps, dtype=float) - NOMINAL_TEMP_C
    base, linear = least_squares([np.ones_like(dtemp), dtemp], values)
    return base, linear / base


def supply_slope(values_by_vdd):
    """relative change per volt about 3.3 V, from the ends of the supply range"""
    low, high = SUPPLIES_V[0], SUPPLIES_V[-1]
    return (values_by_vdd[high] - values_by_vdd[low]) / ((high - low) * values_by_vdd[NOMINAL_VDD_V])


# parameter stems by block reading
SWITCHES = {"shunt_ln": "trim_shunt", "switch_lp": "lp_trim_switch", "foot_ln": "ln_foot"}
UNITS = {"unit_ln": "trim_unit", "unit_lp": "lp_trim_unit"}
RESISTORS = {"re_rppd": "ln_re", "re_rsil": "ln_re_sil", "top_rppd": "ln_top", "top_rhigh": "ln_top_high", "bottom_rppd": "ln_bottom"}


def fit_segments(segments):
    temps = sorted({temp for temp, _ in segments})
    nominal = [segments[(temp, NOMINAL_VDD_V)] for temp in temps]
    parameters = {}
    for name, stem in UNITS.items():
        unit, unit_tc1, unit_tc2 = temp_fit(temps, [point[name] for point in nominal])
        parameters |= {stem: unit, f"{stem}_tc1": unit_tc1, f"{stem}_tc2": unit_tc2}
    for name, stem in SWITCHES.items():
        switch, switch_tc1, _ = temp_fit(temps, [point[name] for point in nominal])
        at_27c = {vdd: at_temp(segments, NOMINAL_TEMP_C, vdd, name) for vdd in SUPPLIES_V}
        parameters |= {stem: switch, f"{stem}_tc1": switch_tc1, f"{stem}_kv": supply_slope(at_27c)}
    return parameters


def fit_resistors(resistors):
    """Value at 27 C, TC1 and TC2 of each part, from its three temperatures"""
    temps = sorted(resistors)
    if len(temps) != 3 or NOMINAL_TEMP_C not in temps:
        raise BenchError(f"the resistors were run at {temps} C; their laws need three temperatures with {NOMINAL_TEMP_C} C among them")
    parameters = {}
    for name, stem in RESISTORS.items():
        value, tc1, tc2 = temp_fit(temps, [resistors[temp][name] for temp in temps])
        parameters |= {stem: value, f"{stem}_tc1": tc1, f"{stem}_tc2": tc2}
    return parameters


def switch_law(parameters, stem, temp_c, vdd):
    dtemp = temp_c - NOMINAL_TEMP_C
    return parameters[stem] * (1 + parameters[f"{stem}_tc1"] * dtemp) * (1 + parameters[f"{stem}_kv"] * (vdd - NOMINAL_VDD_V))


def resistor_law(parameters, stem, temp_c):
    dtemp = temp_c - NOMINAL_TEMP_C
    return parameters[stem] * (1 + parameters[f"{stem}_tc1"] * dtemp + parameters[f"{stem}_tc2"] * dtemp**2)


def trim_string(parameters, code, temp_c, vdd):
    """The low-noise trim string in ohm: bit k inserts 2^k units and opens its shunt switch."""
    zeros = TRIM_BITS - bin(code).count("1")
    return code * resistor_law(parameters, "trim_unit", temp_c) + zeros * switch_law(parameters, "trim_shunt", temp_c, vdd)


def low_noise_gain(parameters, temp_c, vdd):
    """VREF over VB in low-noise mode, with the low-power divider on B, as the model computes it"""
    dtemp = temp_c - NOMINAL_TEMP_C
    top = resistor_law(parameters, "ln_top", temp_c) + resistor_law(parameters, "ln_top_high", temp_c)
    bottom = resistor_law(parameters, "ln_bottom", temp_c) + switch_law(parameters, "ln_foot", temp_c, vdd)
    share = parameters["ln_rth"] * (1 + parameters["ln_rth_tc1"] * dtemp) / (parameters["lp_rth"] * (1 + parameters["lp_rth_tc1"] * dtemp))
    gain_lp = parameters["lp_gain"] * (1 + parameters["lp_gain_tc1"] * dtemp)
    return 1 / ((1 - share) / (1 + top / bottom) + share / gain_lp)


def fit_core(mode, core, fitted):
    """Q1's saturation current law, NF(T), beta(T), R1 and RE at code 0 from the core block, with
    the trim switches and the low-noise resistors already fitted."""
    temps = sorted({temp for temp, vdd in core if vdd == NOMINAL_VDD_V})
    points = [core[(temp, NOMINAL_VDD_V)] for temp in temps]
    temp_k = np.array([kelvin(temp) for temp in temps])
    ratio_t = temp_k / kelvin(NOMINAL_TEMP_C)
    vt = np.array([thermal_voltage(temp) for temp in temps])
    dtemp = np.array(temps, dtype=float) - NOMINAL_TEMP_C

    # NF(T) from dVBE = NF VT ln(area IC1/IC2)
    nf_t = np.array([p["dvbe"] for p in points]) / (vt * np.log([AREA_RATIO * p["ic1"] / p["ic2"] for p in points]))
    nf, slope = least_squares([np.ones_like(dtemp), dtemp], nf_t)

    # VBE1 = NF VT ln IC1 - NF VT ln IS - XTI VT ln(T/T0) - EG (1 + EG_TC1 dT) (T/T0 - 1)
    nf_law = nf + slope * dtemp
    target = nf_law * vt * np.log([p["ic1"] for p in points]) - np.array([p["vbe1"] for p in points])
    log_is, xti, eg, eg_slope = least_squares([nf_law * vt, vt * np.log(ratio_t), ratio_t - 1, (ratio_t - 1) * dtemp], target)

    # beta(T) = beta (T/T0)^XTB exp(BETA_EG (1/VT0 - 1/VT))
    beta_t = np.array([(p["ic1"] + p["ic2"]) / p["ib"] for p in points])
    activation = 1 / thermal_voltage(NOMINAL_TEMP_C) - 1 / vt
    log_beta, xtb, beta_eg = least_squares([np.ones_like(dtemp), np.log(ratio_t), activation], np.log(beta_t))

    r1, r1_tc1, r1_tc2 = temp_fit(temps, [p["r1"] for p in points])
    parameters = {
        f"{mode}_is": math.exp(log_is),
        f"{mode}_eg": eg,
        f"{mode}_eg_tc1": eg_slope / eg,
        f"{mode}_xti": xti,
        f"{mode}_nf": nf,
        f"{mode}_tnf": slope / nf,
        f"{mode}_beta": math.exp(log_beta),
        f"{mode}_xtb": xtb,
        f"{mode}_beta_eg": beta_eg,
        f"{mode}_r1": r1,
        f"{mode}_r1_tc1": r1_tc1,
        f"{mode}_r1_tc2": r1_tc2,
        f"{mode}_r1_kv": supply_slope({vdd: at_temp(core, NOMINAL_TEMP_C, vdd, "r1") for vdd in SUPPLIES_V}),
    }
    return parameters | (mode_switch(core, fitted) if mode == "ln" else low_power_re(core, fitted))


def quadratic_law(stem, temps, reading):
    """Value, TC1 and TC2 over temps at the nominal supply, and the supply term at the nominal temperature"""
    value, tc1, tc2 = temp_fit(temps, [reading(temp, NOMINAL_VDD_V) for temp in temps])
    return {
        stem: value,
        f"{stem}_tc1": tc1,
        f"{stem}_tc2": tc2,
        f"{stem}_kv": supply_slope({vdd: reading(NOMINAL_TEMP_C, vdd) for vdd in SUPPLIES_V}),
    }


def mode_switch(core, fitted):
    """The MODE switch in low-noise RE: RE at code 0 less its rppd and rsil parts and five shunt switches"""

    def left(temp_c, vdd):
        re = at_temp(core, temp_c, vdd, "re")
        switch = (re - resistor_law(fitted, "ln_re", temp_c) - resistor_law(fitted, "ln_re_sil", temp_c)
                  - TRIM_BITS * switch_law(fitted, "trim_shunt", temp_c, vdd))
        if not 0 < switch < MODE_SWITCH_LIMIT * re:
            raise BenchError(f"RE at code 0 leaves {switch:.4g} ohm of its {re:.6g} ohm at {temp_c:g} C and {vdd:g} V "
                             "to the MODE switch, so its resistors or trim switches were misread")
        return switch

    temps = sorted({temp for temp, vdd in core if vdd == NOMINAL_VDD_V})
    for temp_c, vdd in core:
        left(temp_c, vdd)  # every point must leave a plausible switch
    return quadratic_law("ln_re_switch", temps, left)


def low_power_re(core, fitted):
    """Low-power RE at code 0 less its ten closed switches, five shunt switches in each string"""

    def fixed(temp_c, vdd):
        switches = switch_law(fitted, "trim_shunt", temp_c, vdd) + switch_law(fitted, "lp_trim_switch", temp_c, vdd)
        return at_temp(core, temp_c, vdd, "re") - TRIM_BITS * switches

    temps = sorted({temp for temp, vdd in core if vdd == NOMINAL_VDD_V})
    return quadratic_law("lp_re", temps, fixed)


def fit_divider(divider):
    """Resistance seen from the bases in each mode, and the low-power gain; the low-noise gain
    follows from the resistors."""
    temps = sorted({temp for temp, _ in divider})
    nominal = [divider[(temp, NOMINAL_VDD_V)] for temp in temps]
    gain, gain_tc1, _ = temp_fit(temps, [point["gain_lp"] for point in nominal])
    parameters = {"lp_gain": gain, "lp_gain_tc1": gain_tc1}
    for mode in MODES:
        rth, rth_tc1, _ = temp_fit(temps, [point[f"rth_{mode}"] for point in nominal])
        parameters |= {f"{mode}_rth": rth, f"{mode}_rth_tc1": rth_tc1}
    return parameters


def check_divider(parameters, divider):
    """The low-noise gain from the resistors must match the divider block at every point."""
    for (temp_c, vdd), point in sorted(divider.items()):
        law = low_noise_gain(parameters, temp_c, vdd)
        if abs(law / point["gain_ln"] - 1) > DIVIDER_LIMIT:
            raise BenchError(f"the low-noise divider's resistors give a gain of {law:.7f} at {temp_c:g} C and {vdd:g} V, "
                             f"and its block {point['gain_ln']:.7f}, so its law misses a part")


def fit_mirror(mode, mirror):
    keys = sorted(mirror)
    dtemp = np.array([temp - NOMINAL_TEMP_C for temp, _ in keys], dtype=float)
    supply = np.array([vdd - NOMINAL_VDD_V for _, vdd in keys])
    base, kv, tc1 = least_squares([np.ones_like(dtemp), supply, dtemp], [mirror[key]["mirror"] for key in keys])
    return {f"{mode}_mirror": base, f"{mode}_mirror_kv": kv, f"{mode}_mirror_tc1": tc1}


def fit_buffer(buffer):
    temps = sorted({temp for temp, vdd in buffer if vdd == NOMINAL_VDD_V})
    nominal = [buffer[(temp, NOMINAL_VDD_V)] for temp in temps]
    dtemp = np.array(temps, dtype=float) - NOMINAL_TEMP_C
    offset, offset_tc1, offset_tc2 = least_squares([np.ones_like(dtemp), dtemp, dtemp**2], [p["offset"] for p in nominal])
    rout, rout_tc1 = line_fit(temps, [p["rout"] for p in nominal])
    roff, roff_tc1 = line_fit(temps, [p["roff"] for p in nominal])
    low, high = SUPPLIES_V[0], SUPPLIES_V[-1]
    offset_kv = (buffer[(NOMINAL_TEMP_C, high)]["offset"] - buffer[(NOMINAL_TEMP_C, low)]["offset"]) / (high - low)
    return {
        "buf_offset": offset,
        "buf_offset_tc1": offset_tc1,
        "buf_offset_tc2": offset_tc2,
        "buf_offset_kv": offset_kv,
        "buf_rout": rout,
        "buf_rout_tc1": rout_tc1,
        "buf_roff": roff,
        "buf_roff_tc1": roff_tc1,
    }


# NOISE
def run_noise(settings, code, mirror_ln, core_ln, parameters):
    """Noise at VREF from the block runs: the core at the bases, the divider, and the mirror's ratio."""
    temp_c = float(settings.environment.get("SIGNOFF_TEMP", NOMINAL_TEMP_C))
    vdd = settings.vdd
    nearest_temp = min(MIRROR_TEMPS_C, key=lambda temp: abs(temp - temp_c))
    ng = mirror_ln[(nearest_temp, nearest_supply(vdd))]["ng"]
    ic2 = at_temp(core_ln, temp_c, nearest_supply(vdd), "ic2")
    supply = nearest_supply(vdd)
    vb = at_temp(core_ln, temp_c, supply, "vb")
    q1e = vb - at_temp(core_ln, temp_c, supply, "vbe1")
    emitters = at_temp(core_ln, temp_c, supply, "ic1") + at_temp(core_ln, temp_c, supply, "ic2")
    string = emitters * trim_string(parameters, code, temp_c, supply)
    lower, _ = string_nodes("")
    guide = {"b": vb, "bdrive": vb, "q1e": q1e, "r1m": q1e, "e2": q1e + at_temp(core_ln, temp_c, supply, "dvbe")}
    guide |= {node: string for node in ("re1", "re2", "t1", "t2", "t3", "t4", *lower)}
    spectra = {}
    for name, body, output in (
        ("core", core_block("ln", vdd, code, guide), "v(b)"),
        ("divider", [f"vsupply vdd 0 dc {vdd} ac 1", *switch_cell("d", "vdd", ["0"] * TRIM_BITS),
                     "xddivider vref db dtap dfoot 0 captwin_divider", "vref_source vref 0 1.2"], "v(db)"),
        ("mirror", mirror_body("ln", vdd, ic2, ng), "v(mirror_out)"),
    ):
        # .noise solves its own operating point from the nodesets, so an op before it only doubled
        # the gmin stepping, about 50 s on the drawn core.
        control = [f"option temp={temp_c:g}", f"noise {output} vsupply {NOISE_SWEEP}", "setplot noise1",
                   f"wrdata noise_{name}.txt onoise_spectrum"]
        text = deck(settings, f"{name} noise, low-noise mode", body, control, solver=SPARSE)
        run_deck(settings, f"noise_{name}", text, [temp_c])
        spectra[name] = read_columns(settings.run_dir / f"noise_{name}.txt", ("onoise_spectrum",))
    return spectra, ic2


def nearest_supply(vdd):
    return min(SUPPLIES_V, key=lambda level: abs(level - vdd))


def fit_noise(spectra, ic1, gain, vref_per_ratio):
    """white + flicker / f at VREF, from the three block spectra"""
    frequencies = np.array([row[0] for row in spectra["core"]])
    density = np.zeros_like(frequencies)
    for name, scale in (("core", gain), ("divider", gain), ("mirror", vref_per_ratio / ic1)):
        rows = spectra[name]
        if [row[0] for row in rows] != list(frequencies):
            raise BenchError(f"the {name} noise run used other frequencies")
        density += (scale * np.array([row[1] for row in rows])) ** 2
    weights = 1 / density
    white, flicker = least_squares([weights, weights / frequencies], density * weights)
    return max(white, 0.0), max(flicker, 0.0), dict(zip(frequencies, np.sqrt(density)))


# MODEL RUNS
def model_card(parameters):
    lines = [".model captwin_fit captwin_model"]
    lines += [f"+ {name}={value:.10g}" for name, value in sorted(parameters.items())]
    return lines


def model_instance(name, vdd_node, mode, code, bufen=False):
    bits = [(f"{vdd_node}" if code >> bit & 1 else "0") for bit in reversed(range(TRIM_BITS))]
    mode_node = vdd_node if mode == "ln" else "0"
    bufen_node = vdd_node if bufen else "0"
    return f"n{name} {vdd_node} 0 vref_{name} {mode_node} {' '.join(bits)} {bufen_node} vrefbuf_{name} captwin_fit"


def run_model(settings, parameters, code):
    """The model at every point that the whole circuit is run at, VREF and VREFBUF."""
    body = [f'.include "{trim.ADC_LOAD}"', *model_card(parameters)]
    vectors = []
    for index, vdd in enumerate(SUPPLIES_V):
        body.append(f"vsupply{index} supply{index} 0 {vdd}")
        for mode in MODES:
            name = f"{mode}{index}"
            body += [model_instance(name, f"supply{index}", mode, code, bufen=True), f"xadc_{name} vrefbuf_{name} {ADC_LOAD_CALL}"]
            vectors += [f"v(vref_{name})", f"v(vrefbuf_{name})"]
    nominal = SUPPLIES_V.index(NOMINAL_VDD_V)
    for each in range(CODE_COUNT):
        body.append(model_instance(f"code{each}", f"supply{nominal}", "ln", each))
        vectors.append(f"v(vref_code{each})")
    control = ["dc temp 0 70 1", f"wrdata model_points.txt {' '.join(vectors)}"]
    run_deck(settings, "model", deck(settings, "model points", body, control, osdi=True))
    rows = read_columns(settings.run_dir / "model_points.txt", vectors)

    points, buffered = {}, {}
    for temp_c in range(0, 71):
        values = dict(zip(vectors, at_scale(rows, temp_c, "model_points.txt")))
        for index, vdd in enumerate(SUPPLIES_V):
            for mode in MODES:
                points[(mode, temp_c, vdd, code)] = values[f"v(vref_{mode}{index})"]
                buffered[(mode, temp_c, vdd, code)] = values[f"v(vrefbuf_{mode}{index})"]
        for each in range(CODE_COUNT):
            points[("ln", temp_c, NOMINAL_VDD_V, each)] = values[f"v(vref_code{each})"]
    return points, buffered


def model_sensitivity(settings, parameters, code):
    """dVREF over the mirror ratio, low-noise mode, from two model runs"""
    step = 1e-3
    body = model_card(parameters)
    shifted = dict(parameters, ln_mirror=parameters["ln_mirror"] + step)
    body += [line.replace("captwin_fit", "captwin_shift", 1) for line in model_card(shifted)]
    body += [f"vsupply supply 0 {settings.vdd}", model_instance("base", "supply", "ln", code)]
    body.append(model_instance("shift", "supply", "ln", code).replace("captwin_fit", "captwin_shift"))
    temp_c = float(settings.environment.get("SIGNOFF_TEMP", NOMINAL_TEMP_C))
    control = [f"option temp={temp_c:g}", "op", "print v(vref_base) v(vref_shift)"]
    output, _ = run_deck(settings, "sensitivity", deck(settings, "mirror sensitivity", body, control, osdi=True))
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("v(vref_base)", "v(vref_shift)"):
            values[name.strip()] = float(value)
    if len(values) != 2:
        raise BenchError("the sensitivity run printed no VREF")
    return (values["v(vref_shift)"] - values["v(vref_base)"]) / step


def model_noise(settings, parameters):
    temp_c = float(settings.environment.get("SIGNOFF_TEMP", NOMINAL_TEMP_C))
    body = model_card(parameters) + [f"vsupply supply 0 dc {settings.vdd} ac 1", model_instance("noise", "supply", "ln", NOISE_CODE)]
    control = [f"option temp={temp_c:g}", f"noise v(vref_noise) vsupply {NOISE_SWEEP}", "setplot noise1",
               "wrdata model_noise.txt onoise_spectrum"]
    run_deck(settings, "model_noise", deck(settings, "model noise", body, control, osdi=True, solver=SPARSE))
    return at_scale(read_columns(settings.run_dir / "model_noise.txt", ("onoise_spectrum",)), NOISE_HZ, "model_noise.txt")[0]


# WHOLE CIRCUIT
def read_buffered(settings, sweep, vref, running):
    """VREFBUF over the sweep from both halves of the trim bench's files, which must agree at their shared start."""
    if "v(vrefbuf)" not in trim.VECTORS:
        raise BenchError(f"the trim bench writes {' '.join(trim.VECTORS)}, without VREFBUF")
    column = trim.VECTORS.index("v(vrefbuf)")
    halves = []
    for index, (_, wanted) in enumerate(trim.outward(*sweep.grid)):
        path = settings.run_dir / f"{sweep.stem}_{index}.txt"
        rows = read_columns(path, trim.VECTORS, sweep.scale)
        halves.append({key: values[column] for key, values in trim.points_at(rows, wanted, path).items()})
    start = round(sweep.grid[1], 6)
    trim.check_agreement(f"{sweep.stem} VREFBUF at {start:g}, both halves", halves[0][start], halves[1][start],
                         "the two sweeps found two states")
    points = dict(sorted((halves[0] | halves[1]).items()))
    if set(points) != set(vref):
        raise BenchError(f"{sweep.stem}: VREFBUF and VREF were read at other points")
    for key, level in points.items():
        check_buffer(f"{sweep.stem}, {key:g}", level, vref[key], running)
    return points


def circuit_points(settings, code):
    """VREF and VREFBUF of the whole circuit at the picked code: 0 C to 70 C at each supply, and low-power mode,
    and low-noise VREF at every degree by supply."""
    grid = (trim.TRIM_TEMP_C, trim.TC_TEMPS_C[0], trim.TC_TEMPS_C[-1], 1)
    decks = [(f"circuit_ln_{index}", trim.LOW_NOISE, vdd) for index, vdd in enumerate(SUPPLIES_V)]
    vref, buffered = {}, {}
    for stem, mode, vdd in decks:
        sweep = trim.Sweep(stem, "temp-sweep", ("temp", *grid))
        title = f"model comparison at code {code}, {'low-noise' if mode == trim.LOW_NOISE else 'low-power'} mode, {vdd:g} V"
        text = trim.deck_text(settings, title, mode, code, vdd, trim.sweep_analyses(sweep, NOMINAL_TEMP_C))

        def read():
            levels = trim.read_outward(settings, sweep, mode)
            return levels, read_buffered(settings, sweep, levels, mode == trim.LOW_NOISE)

        vref[stem], buffered[stem] = trim.solved(settings, stem, text, [NOMINAL_TEMP_C] * 2, read, mode, vdd)

    points, buffer_points, curves = {}, {}, {}
    for index, vdd in enumerate(SUPPLIES_V):
        stem = f"circuit_ln_{index}"
        curves[vdd] = vref[stem]
        points |= {("ln", temp_c, vdd, code): vref[stem][temp_c] for temp_c in TEMPS_C}
        buffer_points |= {("ln", temp_c, vdd, code): buffered[stem][temp_c] for temp_c in TEMPS_C}
    low_power = low_power_points(settings, code)
    points |= {("lp", temp_c, settings.vdd, code): low_power[temp_c][0] for temp_c in LOW_POWER_TEMPS_C}
    buffer_points |= {("lp", temp_c, settings.vdd, code): low_power[temp_c][1] for temp_c in LOW_POWER_TEMPS_C}
    return points, buffer_points, curves


def low_power_points(settings, code):
    """Low-power VREF and VREFBUF at each of LOW_POWER_TEMPS_C, averaged over the end of a power-up
    transient from all nodes at zero.

    DC sweeps of the extracted core in low-power mode lost the running state at ss near 15 C, where
    npn13G2's self-heating nodes carry almost no current, and no solver setting held it at every
    corner, while power-up transients reach it at every corner."""
    ramp_s, stop_s, window_s = LOW_POWER_RUN_S
    control = []
    for index, temp_c in enumerate(LOW_POWER_TEMPS_C):
        control += [
            f"option temp={temp_c:g}",
            f"tran 1u {stop_s:g} uic",
            f"let ic1 = {' + '.join(trim.IC1_PROBES)}",
            "set run_plot = $curplot",
            "setplot new",
            f"compose time start={stop_s - window_s:g} stop={stop_s:g} step={window_s / 10:g}",
            "setscale time",
            "let vref = interpolate({$run_plot}.v(vref))",
            "let ic1 = interpolate({$run_plot}.ic1)",
            "let vrefbuf = interpolate({$run_plot}.v(vrefbuf))",
            f"wrdata circuit_lp_{index}.txt {' '.join(LOW_POWER_VECTORS)}",
            "destroy all",
        ]
    title = f"model comparison at code {code}, low-power mode, {settings.vdd:g} V, power-up"
    text = trim.deck_text(settings, title, trim.LOW_POWER, code, settings.vdd, control)
    steady = f"VSUP supply 0 dc {settings.vdd:g}\n"
    if text.count(steady) != 1:
        raise BenchError("the trim bench's deck has no supply line to ramp")
    text = text.replace(steady, f"VSUP supply 0 pwl(0 0 {ramp_s:g} {settings.vdd:g})\n")
    run_deck(settings, "circuit_lp", text, list(LOW_POWER_TEMPS_C))

    return {temp_c: read_low_power(settings.run_dir / f"circuit_lp_{index}.txt", temp_c)
            for index, temp_c in enumerate(LOW_POWER_TEMPS_C)}


def read_low_power(path, temp_c):
    """VREF and VREFBUF averaged over the end of a low-power power-up, once the core runs, VREF has
    settled and the buffer is off."""
    rows = read_columns(path, LOW_POWER_VECTORS, "time")
    levels = [[row[column] for row in rows] for column in (1, 2, 3)]
    vref, ic1, vrefbuf = (sum(level) / len(level) for level in levels)
    trim.check_running(f"{path.name}, {temp_c:g} C", vref, ic1, trim.LOW_POWER)
    drift = max(levels[0]) - min(levels[0])
    if drift > LOW_POWER_DRIFT_V:
        raise BenchError(f"{path}: VREF moves {drift * 1e6:.3g} uV over the window, so it has not settled")
    check_buffer(f"{path.name}, {temp_c:g} C", vrefbuf, vref, False)
    return vref, vrefbuf


def circuit_noise(settings):
    # The fixture's own includes name files from the project's root.
    fixture = (ROOT / "benches" / "low_noise_fixture.inc").read_text(encoding="utf-8")
    fixture = fixture.replace(".include spice/", f".include {ROOT}/spice/").replace(".include benches/", f".include {ROOT}/benches/")
    text = "\n".join(
        [
            f"* model bench whole-circuit noise, corner {settings.corner}",
            f'.include "{settings.header}"',
            f'.include "{settings.netlist}"',
            fixture,
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"noise v(vref) vsupply {NOISE_SWEEP}",
            "setplot noise1",
            "wrdata circuit_noise.txt onoise_spectrum",
            ".endc",
            ".end",
        ]
    )
    run_deck(settings, "circuit_noise", text + "\n")
    return at_scale(read_columns(settings.run_dir / "circuit_noise.txt", ("onoise_spectrum",)), NOISE_HZ, "circuit_noise.txt")[0]


def bows(model, curves, vdd, code):
    """Bow of the model's and the circuit's low-noise VREF at the corner's supply, over the circuit's temperatures"""
    if vdd not in curves:
        raise BenchError(f"the whole circuit was swept at {sorted(curves)} V, not at the corner's {vdd:g} V")
    curve = curves[vdd]
    missing = [temp_c for temp_c in curve if ("ln", temp_c, vdd, code) not in model]
    if missing:
        raise BenchError(f"the model was not run at {missing[0]:g} C and {vdd:g} V")
    temps = sorted(curve)
    return bow_from_lists(temps, [model[("ln", temp_c, vdd, code)] for temp_c in temps]), bow_from_lists(temps, [curve[t] for t in temps])


# CARD
def commit_text():
    try:
        result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True, text=True, check=False)
    except FileNotFoundError:
        return "no git"
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "no git"


def run_name(environment):
    name = " ".join(environment.get(RUN_VARIABLE, "").split())
    return name or f"unnamed ({RUN_VARIABLE} was not set)"


def card_text(corner, code, run, commit, parameters):
    # A card leaves this machine with the model, so it names a run and a commit and never a folder.
    lines = [
        f"* fitted at {corner}, trim code {code}",
        f"* written by python3 benches/model.py, the model bench of signoff/captwin.toml, at commit {commit}",
        f"* run: {run}",
        *model_card(parameters),
    ]
    return "\n".join(lines) + "\n"


# FIGURES
def fit_parameters(settings, vref):
    parameters = fit_segments(run_segments(settings)) | fit_resistors(run_resistors(settings))
    core = {mode: run_core(settings, mode) for mode in MODES}
    for mode in MODES:
        parameters |= fit_core(mode, core[mode], parameters)
    divider = run_divider(settings)
    parameters |= fit_divider(divider)
    check_divider(parameters, divider)
    mirror = {mode: run_mirror(settings, mode, core[mode]) for mode in MODES}
    for mode in MODES:
        parameters |= fit_mirror(mode, mirror[mode])
    parameters |= fit_buffer(run_buffer(settings, mirror["ln"], core["ln"], vref))
    return parameters, core, mirror


def run(settings):
    sweep_path, vref_by_code = trim.sweep_codes(settings)
    code, _ = pick_code(sweep_path, trim.TARGET_V)

    parameters, core, mirror = fit_parameters(settings, vref_by_code[code])
    sensitivity = model_sensitivity(settings, parameters, code)
    spectra, ic = run_noise(settings, NOISE_CODE, mirror["ln"], core["ln"], parameters)
    temp_c = float(settings.environment.get("SIGNOFF_TEMP", NOMINAL_TEMP_C))
    gain = low_noise_gain(parameters, temp_c, settings.vdd)
    white, flicker, _ = fit_noise(spectra, ic, gain, sensitivity)
    parameters |= {"ln_white": white, "ln_flicker": flicker}
    card = card_text(settings.corner, code, run_name(settings.environment), commit_text(), parameters)
    (settings.run_dir / "captwin_model.lib").write_text(card, encoding="utf-8")

    model, model_buffered = run_model(settings, parameters, code)
    circuit, buffered, curves = circuit_points(settings, code)
    model_bow, circuit_bow = bows(model, curves, settings.vdd, code)
    low_noise = {key: value for key, value in circuit.items() if key[0] == "ln"}
    low_power = {key: value for key, value in circuit.items() if key[0] == "lp"}
    codes = {("ln", NOMINAL_TEMP_C, NOMINAL_VDD_V, each): vref for each, vref in vref_by_code.items()}
    ends = {key: codes[key] for key in codes if key[3] in (0, CODE_COUNT - 1)}
    running = {key: value for key, value in buffered.items() if key[0] == "ln"}
    off = {key: value for key, value in buffered.items() if key[0] == "lp"}

    noise_model = model_noise(settings, parameters)
    noise_circuit = circuit_noise(settings)
    return {
        "trim_code": f"{code}",
        "vref_err_mv": f"{compared_mv(model, low_noise):.4f}",
        "model_bow_uv": f"{model_bow * 1e6:.2f}",
        "circuit_bow_uv": f"{circuit_bow * 1e6:.2f}",
        "lp_err_mv": f"{compared_mv(model, low_power):.4f}",
        "code_err_mv": f"{compared_mv(model, codes):.4f}",
        "code_end_err_mv": f"{compared_mv(model, ends):.4f}",
        "vrefbuf_err_mv": f"{compared_mv(model_buffered, running):.4f}",
        "vrefbuf_off_err_mv": f"{compared_mv(model_buffered, off):.4f}",
        "noise_model_nv": f"{noise_model * 1e9:.2f}",
        "noise_circuit_nv": f"{noise_circuit * 1e9:.2f}",
        "noise_err_pct": f"{abs(noise_model / noise_circuit - 1) * 100:.2f}",
    }


if __name__ == "__main__":
    sys.exit(print_figures("model bench", run, trim.captwin_settings))
