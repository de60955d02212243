#!/usr/bin/env python3
"""Mismatch of one block at a time through the single trim at 27 C, over the samples of a
finished signoff trim run."""
import argparse
import csv
import os
import resource
import shutil
import statistics
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import trim  # noqa: E402
from box_tc import box_tc, read_points  # noqa: E402
from spice_run import BenchError, Settings, prepare_simulator, write_table  # noqa: E402

CORNER = "tt_3v3_27c"
SEEDS = tuple(range(1, 31))
MAX_JOBS = 3
SEED_FREE_SPREAD = 1e-3  # the last printed digit of every figure
KELVIN = 273.15

# Kit devices whose mismatch the instance parameter mm_ok turns off
MISMATCH_MODELS = {
    "npn13g2", "npn13g2l", "npn13g2v",
    "rppd", "rhigh", "rsil",
    "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos",
    "cap_cmim", "cap_rfcmim",
}
PLAIN_MODELS = {"cparasitic", "rparasitic"}
HBT_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}


# GROUPS
@dataclass(frozen=True)
class Group:
    name: str
    about: str
    cells: tuple = ()
    models: frozenset = frozenset()  # empty for every kit device of the cells
    everything: bool = False

    def holds(self, cell, model):
        if self.everything:
            return True
        return cell in self.cells and (not self.models or model in self.models)


GROUPS = (
    Group("all", "every device, as in the signoff samples", everything=True),
    Group("none", "no device", cells=()),
    Group("core_hbt", "Q1 and Q2 units in captwin_core", ("captwin_core",), frozenset(HBT_MODELS)),
    Group("core_res", "R1, RE and the trim strings in captwin_core", ("captwin_core",), frozenset(RESISTOR_MODELS)),
    Group("divider", "captwin_divider", ("captwin_divider",)),
    Group("amp_bias", "mirror, amplifier and bias: captwin_amp and captwin_bias", ("captwin_amp", "captwin_bias")),
    Group("switch", "captwin_switch", ("captwin_switch",)),
    Group("rest", "start-up, READY and buffer", ("captwin_startup", "captwin_ready", "captwin_buffer")),
    Group("amp_pmos", "PMOS of captwin_amp: mirror sections and their mode switches", ("captwin_amp",),
          frozenset({"sg13_hv_pmos"})),
)
GROUP_BY_NAME = {group.name: group for group in GROUPS}
PARTITION = ("core_hbt", "core_res", "divider", "amp_bias", "switch", "rest")


# NETLIST
def logical_lines(text):
    """Physical lines grouped so that each entry holds a line and the '+' lines that continue it."""
    entries = []
    for line in text.splitlines():
        if line.startswith("+") and entries:
            entries[-1].append(line)
        else:
            entries.append([line])
    return entries


def instance_parts(tokens):
    """Nodes, model and parameters of an instance line written as name, nodes, model, parameters."""
    bare = [token for token in tokens[1:] if "=" not in token]
    if not bare:
        raise BenchError(f"instance {tokens[0]} has no model")
    count = len(bare)
    if any("=" in token for token in tokens[1:count + 1]):
        raise BenchError(f"instance {tokens[0]} has a parameter before its model")
    return bare[:-1], bare[-1], tokens[count + 1:]


def shadow_line(name, nodes, model, parameters):
    return " ".join([f"Xshadow_{name[1:]}", *["0"] * len(nodes), model, *parameters])


def select_mismatch(text, group):
    """The netlist with every kit device outside the group set to mm_ok=0, and the count of
    devices left with mismatch and set off.

    A device with mm_ok=0 draws no random numbers, so the draws of every later device would
    move to another device. Each one set off is therefore preceded by a copy of itself with its
    pins on ground and mm_ok left on, which takes the same draws and carries no current."""
    defined = {line.split()[1].lower() for line in text.splitlines() if line.lower().startswith(".subckt")}
    out = []
    cell = None
    kept = dropped = 0
    for entry in logical_lines(text):
        first = entry[0]
        tokens = first.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt":
            cell = tokens[1].lower()
        elif keyword == ".ends":
            cell = None
        elif keyword.startswith("x"):
            nodes, model_name, parameters = instance_parts(tokens)
            model = model_name.lower()
            if model in MISMATCH_MODELS:
                if len(entry) > 1:
                    raise BenchError(f"{tokens[0]} in {cell}: a kit device on more than one line")
                if any(token.lower().startswith("mm_ok=") for token in tokens):
                    raise BenchError(f"{tokens[0]} in {cell} already sets mm_ok")
                if cell is None:
                    raise BenchError(f"{tokens[0]}: a kit device outside any cell")
                if group.holds(cell, model):
                    kept += 1
                else:
                    dropped += 1
                    out.append(shadow_line(tokens[0], nodes, model_name, parameters))
                    entry = [first + " mm_ok=0"]
            elif model not in PLAIN_MODELS and model not in defined:
                raise BenchError(f"{tokens[0]} in {cell}: model {model} is neither a kit device nor a cell")
        out.extend(entry)
    return "\n".join(out) + "\n", kept, dropped


def check_selection(group, kept, dropped):
    if group.everything:
        if dropped:
            raise BenchError(f"group {group.name} set {dropped} devices off")
    elif group.cells and not kept:
        raise BenchError(f"group {group.name} found no kit device in {', '.join(group.cells)}")
    elif not group.cells and kept:
        raise BenchError(f"group {group.name} left {kept} devices with mismatch")


# FIGURES
def line_slope(xs, ys):
    """Least-squares slope of ys against xs."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError(f"{len(xs)} and {len(ys)} points, two or more pairs needed")
    x_mean = sum(xs) / len(xs)
    y_mean = sum(ys) / len(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("all points at one x")
    return sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys)) / spread


def slope_ppm(temps, vrefs, reference, vref_27c):
    """Straight-line slope of VREF less a reference curve, in ppm/C of VREF at 27 C."""
    if list(temps) != list(reference[0]):
        raise ValueError("the curve and its reference are at different temperatures")
    return line_slope(temps, [vref - bow for vref, bow in zip(vrefs, reference[1])]) / vref_27c * 1e6


def farthest_from(values, centre=0.0):
    # A tie goes to the first value, so the result follows the seed order.
    return max(values, key=lambda value: abs(value - centre))


FIGURES = (
    # name, unit, worst as the value farthest from this centre (None for the largest)
    ("trim_code", "", trim.NOMINAL_CODE),
    ("untrimmed_err_mv", "mV", 0.0),
    ("tc_ppm", "ppm/C", None),
    ("slope_ppm", "ppm/C", 0.0),
    ("slope_vs_tt_ppm", "ppm/C", 0.0),
    ("residue_27c_mv", "mV", 0.0),
    ("block_slope_ppm", "ppm/C", 0.0),
)


def summary(values, centre):
    worst = max(values) if centre is None else farthest_from(values, centre)
    sigma = statistics.stdev(values) if len(values) > 1 else float("nan")
    return statistics.fmean(values), sigma, worst


# ONE SAMPLE
@dataclass
class Sample:
    group: str
    seed: int
    run_dir: Path
    reused: bool = False


CODES = trim.Sweep("codes", "v-sweep", ("vcode", trim.NOMINAL_CODE, 0, trim.CODE_COUNT - 1, 1))
TEMPS = trim.Sweep("temps", "temp-sweep", ("temp", trim.TRIM_TEMP_C, trim.TC_TEMPS_C[0], trim.TC_TEMPS_C[-1], 1))


def sample_settings(sample, spice_init):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SPICE_USERINIT_DIR"] = str(spice_init)
    settings = Settings(
        run_dir=sample.run_dir.resolve(),
        header=(sample.run_dir / "header.spice").resolve(),
        netlist=(sample.run_dir / "cells.spice").resolve(),
        corner=CORNER,
        vdd=trim.TRIM_VDD_V,
        seed=str(sample.seed),
        environment=environment,
    )
    prepare_simulator(settings)
    trim.check_cells(settings.netlist)
    return settings


def simulate(settings):
    """The trim bench's code sweep, and its temperature sweep at the picked code without the
    supply and low-power decks."""
    sweep_path, _ = trim.sweep_codes(settings)
    code, _ = trim.pick_code(sweep_path, trim.TARGET_V)
    text = trim.deck_text(settings, f"at code {code}", trim.LOW_NOISE, code, settings.vdd,
                          trim.sweep_analyses(TEMPS, trim.TRIM_TEMP_C))
    temp_vref = trim.solved(settings, "temps", text, [trim.TRIM_TEMP_C] * 2,
                            lambda: trim.read_outward(settings, TEMPS, trim.LOW_NOISE), trim.LOW_NOISE, settings.vdd)
    write_table(settings.run_dir / "temp_vref.txt", f"temp_c vref_volts at code {code} and {settings.vdd:g} V", temp_vref)


def ptat_share(temps_c, delta_v):
    """A difference of delta_v at 27 C that grows with absolute temperature, as the trim's own steps do."""
    return [delta_v * (temp + KELVIN) / (trim.TRIM_TEMP_C + KELVIN) for temp in temps_c]


def sample_figures(settings, typical):
    """Figures from the written sweeps of a finished sample."""
    vref_by_code = {round(code): vref for code, vref in trim.read_outward(settings, CODES, trim.LOW_NOISE).items()}
    code, _ = trim.pick_code(settings.run_dir / "trim_sweep.txt", trim.TARGET_V)
    temp_vref = trim.read_outward(settings, TEMPS, trim.LOW_NOISE)
    trim.check_agreement(f"code {code} at {trim.TRIM_TEMP_C} C, swept and held", vref_by_code[code],
                         temp_vref[trim.TRIM_TEMP_C], "the two decks did not simulate the same sample")

    tc_path = settings.run_dir / "temp_vref.txt"
    title = tc_path.read_text(encoding="utf-8").splitlines()[0]
    if f" at code {code} " not in title:
        raise BenchError(f"{tc_path} is not at code {code}: {title}")
    temps_c, vrefs = read_points(tc_path)
    vref_27c = vrefs[temps_c.index(trim.TRIM_TEMP_C)]
    typical_temps, typical_vrefs = typical
    typical_27c = typical_vrefs[typical_temps.index(trim.TRIM_TEMP_C)]
    flat = (temps_c, [0.0] * len(temps_c))
    residue = [bow + share for bow, share in zip(typical_vrefs, ptat_share(typical_temps, vref_27c - typical_27c))]
    return {
        "trim_code": code,
        "untrimmed_err_mv": (vref_by_code[trim.NOMINAL_CODE] - trim.TARGET_V) * 1e3,
        "tc_ppm": box_tc(tc_path),
        "slope_ppm": slope_ppm(temps_c, vrefs, flat, vref_27c),
        "slope_vs_tt_ppm": slope_ppm(temps_c, vrefs, typical, vref_27c),
        "block_slope_ppm": slope_ppm(temps_c, vrefs, (typical_temps, residue), vref_27c),
        "residue_27c_mv": (vref_27c - typical_27c) * 1e3,
    }


# SIGNOFF RUN
def signoff_folders(source):
    trim_dir = source / "spec" / "trim"
    spice_init = source / "spice"
    for path in (trim_dir, spice_init / ".spiceinit"):
        if not path.exists():
            raise BenchError(f"{path} does not exist, so {source} is not a finished signoff trim run")
    return trim_dir, spice_init


def signoff_figures(folder):
    log = folder / "command.log"
    if not log.is_file():
        raise BenchError(f"{log} does not exist, so that signoff sample did not finish")
    figures = {}
    for line in log.read_text(encoding="utf-8").splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name.strip()] = value.strip()
    for name in ("trim_code", "untrimmed_err_mv", "tc_ppm"):
        if name not in figures:
            raise BenchError(f"{log} holds no {name}")
    return figures


def same_cells(folders):
    """The netlist that every sample of the run simulated, which must be one and the same."""
    texts = {folder: (folder / "cells.spice").read_text(encoding="utf-8") for folder in folders}
    first = texts[folders[0]]
    for folder, text in texts.items():
        if text != first:
            raise BenchError(f"{folder}/cells.spice differs from {folders[0]}/cells.spice")
    return first


# RUNS
def finished(run_dir, cells_text, header_text):
    """Whether run_dir holds a finished sample of these inputs; a folder of other inputs fails."""
    if not (run_dir / "temp_vref.txt").is_file():
        return False
    for name, text in (("cells.spice", cells_text), ("header.spice", header_text)):
        path = run_dir / name
        if not path.is_file() or path.read_text(encoding="utf-8") != text:
            raise BenchError(f"{path} is not the {name} this run would write, so {run_dir} cannot be reused")
    return True


def plan(out, groups, seeds, sample_dirs, cells_text, reuse):
    samples = []
    for group in groups:
        text, kept, dropped = select_mismatch(cells_text, group)
        check_selection(group, kept, dropped)
        print(f"{group.name}: {kept} kit devices with mismatch, {dropped} set off ({group.about})", flush=True)
        for seed in seeds:
            run_dir = out / group.name / f"seed_{seed}"
            header_text = (sample_dirs[seed] / "header.spice").read_text(encoding="utf-8")
            if reuse and finished(run_dir, text, header_text):
                samples.append(Sample(group.name, seed, run_dir, reused=True))
                continue
            if run_dir.exists():
                shutil.rmtree(run_dir)
            run_dir.mkdir(parents=True)
            (run_dir / "cells.spice").write_text(text, encoding="utf-8")
            (run_dir / "header.spice").write_text(header_text, encoding="utf-8")
            samples.append(Sample(group.name, seed, run_dir))
    return samples


def run_all(samples, spice_init, typical, jobs):
    results = {}
    lock = threading.Lock()
    done = [0]

    def one(sample):
        started = time.monotonic()
        try:
            settings = sample_settings(sample, spice_init)
            if not sample.reused:
                simulate(settings)
            figures = sample_figures(settings, typical)
        except (BenchError, ValueError) as failure:
            raise BenchError(f"{sample.group}, seed {sample.seed}: {failure}") from None
        with lock:
            results[(sample.group, sample.seed)] = figures
            done[0] += 1
            how = "reused" if sample.reused else f"{time.monotonic() - started:.0f} s"
            print(f"[{done[0]}/{len(samples)}] {sample.group} seed {sample.seed}: code {figures['trim_code']}, "
                  f"{figures['tc_ppm']:.3f} ppm/C, {how}", flush=True)

    # The first failure stops the queue; the runs already started finish.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, sample) for sample in samples]
        finished, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
    failures = [future.exception() for future in futures if future.done() and not future.cancelled() and future.exception()]
    if failures:
        for failure in failures:
            print(f"mismatch blocks: {failure}", file=sys.stderr)
        raise BenchError(f"{len(failures)} runs failed, so no table")
    missing = [f"{sample.group} seed {sample.seed}" for sample in samples if (sample.group, sample.seed) not in results]
    if missing:
        raise BenchError(f"no figures for {', '.join(missing)}")
    return results


# CHECKS
def check_reproduces_signoff(results, seeds, sample_dirs):
    for seed in seeds:
        ours = results[("all", seed)]
        theirs = signoff_figures(sample_dirs[seed])
        pairs = {
            "trim_code": (f"{ours['trim_code']}", theirs["trim_code"]),
            "untrimmed_err_mv": (f"{ours['untrimmed_err_mv']:.3f}", theirs["untrimmed_err_mv"]),
            "tc_ppm": (f"{ours['tc_ppm']:.3f}", theirs["tc_ppm"]),
        }
        for name, (mine, signoff) in pairs.items():
            if mine != signoff:
                raise BenchError(f"group all, seed {seed}: {name} {mine} against {signoff} in the signoff sample")
    return f"all: trim_code, untrimmed_err_mv and tc_ppm equal the signoff samples in seeds {seeds[0]} to {seeds[-1]}"


def check_seed_free(results, seeds):
    """The no-mismatch run must not follow the seed. The bench's own ADC load keeps its draws,
    and moves VREF by a few nanovolts, so the figures need only agree to the printed digit."""
    spreads = []
    for name, unit, _ in FIGURES:
        values = [results[("none", seed)][name] for seed in seeds]
        spread = max(values) - min(values)
        if spread >= SEED_FREE_SPREAD:
            raise BenchError(f"group none: {name} spreads {spread:.3g} {unit} over the seeds, so a draw is still on")
        spreads.append(f"{name} {spread:.2g}")
    return f"none: spread over seeds {seeds[0]} to {seeds[-1]}: {', '.join(spreads)}"


def superposition(results, seeds):
    """Sum of the partition's deltas from the no-mismatch run, against the full sample's delta."""
    lines = []
    for name in ("untrimmed_err_mv", "slope_vs_tt_ppm", "block_slope_ppm"):
        residues, wholes = [], []
        for seed in seeds:
            base = results[("none", seed)][name]
            parts = sum(results[(group, seed)][name] - base for group in PARTITION)
            whole = results[("all", seed)][name] - base
            residues.append(whole - parts)
            wholes.append(whole)
        lines.append(f"superposition, {name}: full sample sigma {statistics.stdev(wholes):.3f}, "
                     f"full less the sum of the groups sigma {statistics.stdev(residues):.3f}, "
                     f"worst {farthest_from(residues):.3f}")
    return lines


# REPORT
def table(results, groups, seeds):
    header = f"{'group':<10} {'figure':<17} {'unit':<6} {'mean':>9} {'sigma':>9} {'worst':>9}"
    lines = [header, "-" * len(header)]
    for group in groups:
        for name, unit, centre in FIGURES:
            values = [results[(group.name, seed)][name] for seed in seeds]
            mean, sigma, worst = summary(values, centre)
            worst_text = f"{worst:d}" if name == "trim_code" else f"{worst:.3f}"
            lines.append(f"{group.name:<10} {name:<17} {unit:<6} {mean:9.3f} {sigma:9.3f} {worst_text:>9}")
    return lines


def write_results(path, results, groups, seeds):
    names = [name for name, _, _ in FIGURES]
    with open(path, "w", encoding="utf-8", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "seed", *names])
        for group in groups:
            for seed in seeds:
                figures = results[(group.name, seed)]
                writer.writerow([group.name, seed, *(figures[name] for name in names)])


# MAIN
def parse_seeds(text):
    seeds = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        seeds += range(int(low), int(high or low) + 1)
    if not seeds or len(set(seeds)) != len(seeds):
        raise argparse.ArgumentTypeError(f"{text!r} is not a list of distinct seeds")
    return tuple(seeds)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch of one block at a time through the trim at 27 C.")
    parser.add_argument("signoff_run", type=Path, help="--out folder of a finished signoff trim run with samples")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "mismatch_blocks")
    parser.add_argument("--groups", default=",".join(group.name for group in GROUPS))
    parser.add_argument("--seeds", type=parse_seeds, default=SEEDS, help="for example 1-30 or 3,7")
    parser.add_argument("-j", "--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--reuse", action="store_true",
                        help="read the figures again from finished run folders of the same inputs")
    options = parser.parse_args(argv)

    if not 1 <= options.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    unknown = [name for name in options.groups.split(",") if name not in GROUP_BY_NAME]
    if unknown:
        parser.error(f"unknown groups {', '.join(unknown)}; known: {', '.join(GROUP_BY_NAME)}")
    groups = [GROUP_BY_NAME[name] for name in options.groups.split(",")]
    seeds = options.seeds

    try:
        trim_dir, spice_init = signoff_folders(options.signoff_run.resolve())
        sample_dirs = {seed: trim_dir / f"{CORNER}_sample_{seed}" for seed in seeds}
        typical_dir = trim_dir / CORNER
        for folder in [typical_dir, *sample_dirs.values()]:
            signoff_figures(folder)
        cells_text = same_cells([typical_dir, *sample_dirs.values()])
        typical = read_points(typical_dir / "temp_vref.txt")

        out = options.out.resolve()
        out.mkdir(parents=True, exist_ok=True)
        samples = plan(out, groups, seeds, sample_dirs, cells_text, options.reuse)
        started = time.monotonic()
        results = run_all(samples, spice_init, typical, options.jobs)
        cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu_min = (cpu_s.ru_utime + cpu_s.ru_stime) / 60

        names = {group.name for group in groups}
        checks = []
        if "all" in names:
            checks.append(check_reproduces_signoff(results, seeds, sample_dirs))
        if "none" in names:
            checks.append(check_seed_free(results, seeds))
        if names >= {"all", "none", *PARTITION} and len(seeds) > 1:
            checks += superposition(results, seeds)
    except (BenchError, ValueError, OSError) as failure:
        print(f"mismatch blocks: {failure}", file=sys.stderr)
        return 1

    typical_figures = signoff_figures(typical_dir)
    temps_c, vrefs = typical
    typical_slope = line_slope(temps_c, vrefs) / vrefs[temps_c.index(trim.TRIM_TEMP_C)] * 1e6
    lines = [
        f"mismatch by block at {CORNER}, seeds {', '.join(map(str, seeds))}",
        f"signoff run {options.signoff_run}",
        f"typical corner without mismatch libraries: trim_code {typical_figures['trim_code']}, "
        f"untrimmed_err_mv {typical_figures['untrimmed_err_mv']}, tc_ppm {typical_figures['tc_ppm']}, "
        f"slope_ppm {typical_slope:.3f}",
        "",
        *table(results, groups, seeds),
        "",
        *checks,
        f"{sum(not sample.reused for sample in samples)} runs simulated and {sum(sample.reused for sample in samples)} "
        f"reused, {cpu_min:.1f} CPU minutes in ngspice, {(time.monotonic() - started) / 60:.1f} minutes",
    ]
    (out / "table.txt").write_text("\n".join(lines) + "\n", encoding="utf-8")
    write_results(out / "results.csv", results, groups, seeds)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
