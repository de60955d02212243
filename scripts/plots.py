#!/usr/bin/env python3
"""Typical curves and the datasheet's electrical characteristics from the folders that signoff run leaves."""
import argparse
import csv
import os
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from columns import NUMBER, data_lines, text_lines

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("captwin", "captwin_core")
TYPICAL = "tt_3v3_27c"
PLOT_FOLDER = ROOT / "doc" / "plots"
DATASHEET = ROOT / "doc" / "datasheet.md"
UNCORRECTED = ROOT / "doc" / "records" / "vref_temperature_uncorrected.txt"

# PNG SIZE
WIDTH_IN = 6.4
HEIGHT_IN = 4.0
DPI = 100

TABLE_BEGIN = "<!-- BEGIN CHARACTERISTICS"
TABLE_END = "<!-- END CHARACTERISTICS -->"
CURVES_BEGIN = "<!-- BEGIN CURVES"
CURVES_END = "<!-- END CURVES -->"

VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
CODE_HEADER = re.compile(r"at code (\d+)")


class PlotError(ValueError):
    pass


# CONFIGURATION
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as failure:
        raise PlotError(f"{path}: not TOML ({failure})") from None


@dataclass
class Config:
    name: str
    specs: list = field(default_factory=list)  # limits file rows first, then own rows
    own: set = field(default_factory=set)
    corners: list = field(default_factory=list)
    drawn: list = field(default_factory=list)  # cells simulated from their extracted layout


def read_config(name):
    path = ROOT / "signoff" / f"{name}.toml"
    own = read_toml(path)
    config = Config(name)
    parts = [own]
    if "include" in own:
        parts.insert(0, read_toml(ROOT / own["include"]))
    for part in parts:
        config.specs += part.get("spec", [])
        config.corners += part.get("corner", [])
    config.own = {spec["name"] for spec in own.get("spec", [])}
    config.drawn = [cell["name"] for cell in own.get("cell", []) if "layout" in cell]
    return config


def bench_of(spec):
    return spec["figure"].split(".")[0]


def source_label(config, bench, netlists):
    if bench == "model":
        return "model against the extracted core, other cells schematic"
    if netlists == {"layout"}:
        return "extracted layout"
    if netlists == {"schematic"} and config.drawn == ["captwin_core"]:
        return "extracted core, other cells schematic"
    if netlists:
        return ", ".join(sorted(netlists))
    return "not run"


# RUN FOLDER
def command_for(path, corners):
    """Names the signoff command from the folder that a run file really lies in, NAME or NAME.sim.BENCH."""
    parts = Path(path).resolve().parts
    for index in range(len(parts) - 2, 0, -1):
        if parts[index] != "spec":
            continue
        match = re.fullmatch(r"(captwin(?:_core)?)(?:\.sim\.(\w+))?", parts[index - 1])
        if match and match.group(2):
            return f"signoff sim signoff/{match.group(1)}.toml {match.group(2)} --corner {','.join(corners)}"
        if match:
            return f"signoff run signoff/{match.group(1)}.toml"
    raise PlotError(f"{path}: not inside a signoff output folder")


def read_values(path):
    lines = text_lines(path, PlotError)
    rows = list(csv.reader(lines))
    if not rows or rows[0] != VALUE_HEADER:
        raise PlotError(f"{path}: expected the header {','.join(VALUE_HEADER)}")
    values = {}
    for line_number, fields in enumerate(rows[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_HEADER) or not NUMBER.fullmatch(fields[2]):
            raise PlotError(f"{path}:{line_number}: garbled line {','.join(fields)!r}")
        row, where, value, unit, netlist = fields
        values.setdefault(row, []).append((where, float(value), unit, netlist))
    return values


def read_sweep(path, columns):
    points = []
    for where, fields in data_lines(path, PlotError, columns):
        if not all(NUMBER.fullmatch(text) for text in fields):
            raise PlotError(f"{where}: {' '.join(fields)!r} is not two numbers")
        points.append(tuple(float(text) for text in fields))
    if len(points) < 2:
        raise PlotError(f"{path}: fewer than two points")
    return sorted(points)


def read_waveforms(path, names):
    """Reads a wrdata file written with wr_vecnames, its columns named as given."""
    lines = [line for line in text_lines(path, PlotError) if line.strip()]
    if not lines or lines[0].split() != names:
        raise PlotError(f"{path}: expected the columns {' '.join(names)}")
    columns = {name: [] for name in names}
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) or not all(NUMBER.fullmatch(text) for text in fields):
            raise PlotError(f"{path}:{line_number}: garbled line {line.strip()!r}")
        for name, text in zip(names, fields):
            columns[name].append(float(text))
    if len(lines) < 3:
        raise PlotError(f"{path}: fewer than two points")
    return columns


def code_in_header(path):
    for line in text_lines(path, PlotError):
        match = CODE_HEADER.search(line) if line.startswith("#") else None
        if match:
            return int(match.group(1))
    return None


# TABLE
def number(value):
    return format(value, ".5g")


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)} to {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        text = f"at most {number(high)}"
    return text


def short_corner(config, name):
    for corner in config.corners:
        if corner["name"] == name:
            return corner.get("process", name)
    return name


def conditions(config, spec, entries):
    corners = spec.get("corners", [corner["name"] for corner in config.corners])
    if spec.get("samples"):
        corners = [TYPICAL]
    text = ", ".join(short_corner(config, name) for name in corners)
    if spec.get("samples"):
        text += f", {spec['samples']} samples"
    for key, levels in spec.get("at", {}).items():
        levels = levels if isinstance(levels, list) else [levels]
        text += f"; {key} {', '.join(str(level) for level in levels)}"

    # A corner that printed nothing is named, so that Min and Max are not read as covering it.
    reached = {where.split()[0] for where, _, _, _ in entries}
    missing = [short_corner(config, name) for name in corners if name not in reached]
    if entries and missing:
        text += f"; {', '.join(missing)} not run"
    return text


def typical_text(spec, entries):
    at_typical = [value for where, value, _, _ in entries if where.split()[0] == TYPICAL]
    if not at_typical:
        return "not run"
    if spec.get("samples"):
        return number(statistics.fmean(at_typical))
    if len(at_typical) == 1:
        return number(at_typical[0])
    return f"{number(min(at_typical))} to {number(max(at_typical))}"


def table_rows(config, values):
    lines = [
        "| Row | Parameter | Over | Min | Typ | Max | Unit | Limit | Source | Bench |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for spec in config.specs:
        entries = values.get(spec["name"], [])
        name = spec["name"]
        if spec.get("stretch"):
            name += " (stretch)"
        elif spec["name"] in config.own:
            name += " (own)"
        if entries:
            figures = [value for _, value, _, _ in entries]
            low, typical, high = number(min(figures)), typical_text(spec, entries), number(max(figures))
            units = {unit for _, _, unit, _ in entries}
            if "unit" in spec and units != {spec["unit"]}:
                raise PlotError(f"row {spec['name']}: unit {', '.join(sorted(units))} in values.csv, not {spec['unit']}")
        else:
            low = typical = high = "not run"
        netlists = {netlist for _, _, _, netlist in entries}
        source = source_label(config, bench_of(spec), netlists)
        lines.append(
            f"| {name} | {spec.get('about', '')} | {conditions(config, spec, entries)} | {low} | {typical} | {high} "
            f"| {spec.get('unit', '')} | {limit_text(spec)} | {source} | {bench_of(spec)} |"
        )
    return lines


def characteristics(build, run_label):
    lines = [
        f"{TABLE_BEGIN}: generated by `make plots` from {run_label}. Edit scripts/plots.py, not this table. -->",
        "",
    ]
    headings = {"captwin": "Whole circuit", "captwin_core": "Drawn core alone"}
    for name in CONFIGS:
        config = read_config(name)
        values = read_values(build / name / "spec" / "values.csv")
        lines += [f"### {headings[name]}", "", f"From `signoff run signoff/{name}.toml`.", ""]
        lines += table_rows(config, values)
        lines.append("")
    lines.append(TABLE_END)
    return lines


# FIGURES
def new_figure(columns=1):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, axes = pyplot.subplots(1, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI)
    return pyplot, figure, axes


def finish(pyplot, figure, png, footer):
    figure.text(0.01, 0.01, footer, fontsize=6.5, color="0.35", va="bottom", wrap=True)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(png, dpi=DPI)
    pyplot.close(figure)


@dataclass
class Curve:
    name: str
    title: str
    config: str
    bench: str
    corners: list
    files: list  # names inside each corner's run folder


def run_folder(build, curve, corner, mode=None, case=None):
    folder = f"{corner}_mode_{mode}" if mode is not None else corner
    if case is not None:
        folder = f"{folder}_{case}"
    return build / curve.config / "spec" / curve.bench / folder


def draw_temperature(build, curve, png, footer):
    traces = []
    for corner in curve.corners:
        path = run_folder(build, curve, corner) / "temp_vref.txt"
        traces.append((corner, code_in_header(path), read_sweep(path, "temperature in C and VREF in volts")))

    pyplot, figure, axes = new_figure()
    for corner, code, points in traces:
        label = corner if code is None else f"{corner}, code {code}"
        axes.plot([t for t, _ in points], [v for _, v in points], marker="o", markersize=3, label=label)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.set_title("VREF against temperature after trim, low-noise mode", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    axes.ticklabel_format(axis="y", useOffset=False)
    finish(pyplot, figure, png, footer)


def draw_correction(build, curve, png, footer):
    before = read_sweep(UNCORRECTED, "temperature in C and VREF in volts")
    after = read_sweep(run_folder(build, curve, TYPICAL) / "temp_vref.txt", "temperature in C and VREF in volts")

    pyplot, figure, axes = new_figure()
    for label, points in (("before the correction (commit a3020f7)", before), ("after the correction", after)):
        at_27c = dict(points).get(27.0)
        if at_27c is None:
            raise PlotError(f"{label}: no point at 27 C")
        axes.plot([t for t, _ in points], [(v - at_27c) * 1e3 for _, v in points], marker="o", markersize=3,
                  label=label)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("VREF less its 27 C value (mV)")
    axes.set_title(f"Trimmed VREF against temperature, {TYPICAL}, low-noise mode", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    finish(pyplot, figure, png, footer)


def draw_trim(build, curve, png, footer):
    path = run_folder(build, curve, TYPICAL) / "trim_sweep.txt"
    points = read_sweep(path, "trim code and VREF in volts")

    pyplot, figure, axes = new_figure()
    axes.plot([c for c, _ in points], [v for _, v in points], marker="o", markersize=3, label=TYPICAL)
    axes.axhspan(1.196, 1.204, color="tab:green", alpha=0.15, label="1.200 V within 4 mV")
    axes.set_xlabel("TRIM[4:0] code")
    axes.set_ylabel("VREF (V)")
    axes.set_title("VREF against trim code at 27 C and 3.3 V, low-noise mode", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    finish(pyplot, figure, png, footer)


def draw_noise(build, curve, png, footer):
    from matplotlib import ticker

    wave = read_waveforms(run_folder(build, curve, TYPICAL) / "noise.txt", ["frequency", "onoise_spectrum"])

    pyplot, figure, axes = new_figure()
    axes.loglog(wave["frequency"], [v * 1e9 for v in wave["onoise_spectrum"]], label=TYPICAL)
    plain = ticker.FuncFormatter(lambda value, _: f"{value:g}")
    axes.yaxis.set_major_formatter(plain)
    axes.yaxis.set_minor_formatter(plain)
    axes.plot([10e3], [300], marker="v", color="tab:red", linestyle="none", label="300 nV/rtHz at 10 kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/rtHz)")
    axes.set_title("VREF output noise density, low-noise mode", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    finish(pyplot, figure, png, footer)


def draw_psrr(build, curve, png, footer):
    wave = read_waveforms(run_folder(build, curve, TYPICAL) / "psrr.txt", ["frequency", "psrr_db"])

    pyplot, figure, axes = new_figure()
    axes.semilogx(wave["frequency"], wave["psrr_db"], label=TYPICAL)
    axes.plot([1e3], [40], marker="^", color="tab:red", linestyle="none", label="40 dB at 1 kHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at VREF, low-noise mode", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    finish(pyplot, figure, png, footer)


def draw_powerup(build, curve, png, footer):
    waves = []
    for mode in (0, 1):
        path = run_folder(build, curve, TYPICAL, mode) / "powerup.txt"
        waves.append((mode, read_waveforms(path, ["time", "vdd", "vref", "ready"])))

    pyplot, figure, axes = new_figure(2)
    for panel, (mode, wave) in zip(axes, waves):
        time_us = [t * 1e6 for t in wave["time"]]
        panel.plot(time_us, wave["vdd"], label="VDD")
        panel.plot(time_us, wave["vref"], label="VREF")
        panel.plot(time_us, wave["ready"], label="READY", linestyle="--")
        panel.set_title(f"MODE = {mode} ({'low-noise' if mode else 'low-power'})", fontsize=9)
        panel.set_xlabel("Time (us)")
        panel.grid(True, alpha=0.3)
    axes[0].set_ylabel("Voltage (V)")
    axes[0].legend(fontsize=8, loc="center right")
    figure.suptitle(f"Power-up from all nodes at zero, {TYPICAL}", fontsize=10)
    finish(pyplot, figure, png, footer)


def draw_modeswitch(build, curve, png, footer):
    folder = run_folder(build, curve, TYPICAL)
    whole = read_waveforms(folder / "modeswitch.txt", ["time", "mode", "vref", "ready"])
    rise = read_waveforms(folder / "modeswitch_rise.txt", ["time", "mode", "vref", "ready"])

    pyplot, figure, (left, right) = new_figure(2)
    time_ms = [t * 1e3 for t in whole["time"]]
    left.plot(time_ms, whole["mode"], label="MODE")
    left.plot(time_ms, whole["vref"], label="VREF")
    left.plot(time_ms, whole["ready"], label="READY", linestyle="--")
    left.set_xlabel("Time (ms)")
    left.set_ylabel("Voltage (V)")
    left.set_title("Whole run", fontsize=9)
    left.grid(True, alpha=0.3)
    left.legend(fontsize=8, loc="center left")

    # VREF against its value at the end of the window, with the 1 mV settling band
    final = rise["vref"][-1]
    time_us = [(t - rise["time"][0]) * 1e6 for t in rise["time"]]
    right.plot(time_us, [(v - final) * 1e3 for v in rise["vref"]], color="tab:orange", label="VREF")
    right.axhspan(-1, 1, color="0.5", alpha=0.2, label="within 1 mV")
    right.set_ylim(-5, 5)
    right.set_xlabel(f"Time from {rise['time'][0] * 1e3:g} ms (us)")
    right.set_ylabel("VREF from its settled value (mV)")
    right.set_title("MODE rising to low-noise", fontsize=9)
    right.grid(True, alpha=0.3)
    levels = right.twinx()
    levels.plot(time_us, rise["mode"], color="tab:blue", label="MODE")
    levels.plot(time_us, rise["ready"], color="tab:green", linestyle="--", label="READY")
    levels.set_ylabel("MODE, READY (V)")
    handles, labels = right.get_legend_handles_labels()
    more_handles, more_labels = levels.get_legend_handles_labels()
    right.legend(handles + more_handles, labels + more_labels, fontsize=7, loc="lower right")
    figure.suptitle(f"Mode change from low-power to low-noise and back, {TYPICAL}", fontsize=10)
    finish(pyplot, figure, png, footer)


def draw_kick(build, curve, png, footer):
    waves = []
    for load in KICK_LOADS_PF:
        path = run_folder(build, curve, TYPICAL, case=f"cl_pf_{load}") / "buffer_kick.txt"
        waves.append((load, read_waveforms(path, ["time", "vrefbuf", "vref"])))

    # each trace against its own value before the first kick at 150 us, with the 0.3 mV band
    pyplot, figure, axes = new_figure(2)
    for panel, (load, wave) in zip(axes, waves):
        time_us = [t * 1e6 for t in wave["time"]]
        for name, label in (("vrefbuf", "VREFBUF"), ("vref", "VREF")):
            rest = wave[name][0]
            panel.plot(time_us, [(v - rest) * 1e3 for v in wave[name]], label=label)
        panel.axhspan(-0.3, 0.3, color="0.5", alpha=0.2, label="within 0.3 mV")
        panel.set_title(f"CL = {load} pF, 2 uA", fontsize=9)
        panel.set_xlabel("Time (us)")
        panel.grid(True, alpha=0.3)
    axes[0].set_ylabel("Change from the value before the train (mV)")
    axes[1].set_ylim(-7, 1)
    axes[0].legend(fontsize=8, loc="lower right")
    figure.suptitle(f"The DAC's kick train on VREFBUF, {TYPICAL}", fontsize=10)
    finish(pyplot, figure, png, footer)


KICK_LOADS_PF = (20, 200)

CURVES = [
    (Curve("vref_temperature", "VREF against temperature after trim at the three corners", "captwin", "trim",
           ["tt_3v3_27c", "ss_3v0_0c", "ff_3v6_70c"], ["temp_vref.txt"]), draw_temperature),
    (Curve("vref_correction", "Trimmed VREF against temperature at tt before and after the curvature correction",
           "captwin", "trim", [TYPICAL], ["temp_vref.txt"]), draw_correction),
    (Curve("vref_trim_code", "VREF against trim code at 27 C", "captwin", "trim", [TYPICAL], ["trim_sweep.txt"]),
     draw_trim),
    (Curve("noise", "Output noise density against frequency", "captwin", "noise", [TYPICAL], ["noise.txt"]),
     draw_noise),
    (Curve("psrr", "PSRR against frequency", "captwin", "psrr", [TYPICAL], ["psrr.txt"]), draw_psrr),
    (Curve("powerup", "Power-up waveforms in both modes", "captwin", "powerup", [TYPICAL], ["powerup.txt"]),
     draw_powerup),
    (Curve("modeswitch", "Mode change waveform", "captwin", "modeswitch", [TYPICAL],
           ["modeswitch.txt", "modeswitch_rise.txt"]), draw_modeswitch),
    (Curve("buffer_kick", "VREFBUF and VREF through the DAC's kick train at 20 pF and 200 pF", "captwin",
           "buffer_kick", [TYPICAL], ["buffer_kick.txt"]), draw_kick),
]


def first_file(build, curve):
    mode = 0 if curve.bench == "powerup" else None
    case = f"cl_pf_{KICK_LOADS_PF[0]}" if curve.bench == "buffer_kick" else None
    return run_folder(build, curve, curve.corners[0], mode, case) / curve.files[0]


def draw_curves(build, run_label, plot_folder, datasheet):
    """Draws every curve it can and returns the caption lines and the failures."""
    plot_folder.mkdir(parents=True, exist_ok=True)
    sources = {name: read_config(name) for name in CONFIGS}
    captions, failures = [], []
    for curve, draw in CURVES:
        png = plot_folder / f"{curve.name}.png"
        try:
            command = command_for(first_file(build, curve), curve.corners)
            run = run_label if command.startswith("signoff run") else "outside CI"
            source = source_label(sources[curve.config], curve.bench, {"schematic"})
            footer = f"make plots, from the {curve.bench} bench of {command} ({run})\nsource: whole circuit, {source}"
            draw(build, curve, png, footer)
        except PlotError as failure:
            # A stale picture would disagree with the table, so it goes.
            png.unlink(missing_ok=True)
            failures.append(f"{curve.name}: {failure}")
            captions += [f"{curve.title}: not drawn, because {failure}.", ""]
            continue
        relative = Path(os.path.relpath(png, datasheet.parent))
        captions += [
            f"![{curve.title}]({relative.as_posix()})",
            "",
            f"{curve.title}, from the {curve.bench} bench of `{command}` ({run}). Source: {source}.",
            "",
        ]
    return captions, failures


# DATASHEET
def replace_block(text, begin, end, lines, path):
    start = text.find(begin)
    stop = text.find(end)
    if start < 0 or stop < start:
        raise PlotError(f"{path}: no block from {begin!r} to {end!r}")
    return text[:start] + "\n".join(lines) + text[stop + len(end):]


def write_datasheet(path, table, captions):
    text = "".join(text_lines(path, PlotError))
    text = replace_block(text, TABLE_BEGIN, TABLE_END, table, path)
    curves = [f"{CURVES_BEGIN}: generated by `make plots`, each caption naming its run. -->", ""]
    curves += captions + [CURVES_END]
    text = replace_block(text, CURVES_BEGIN, CURVES_END, curves, path)
    path.write_text(text, encoding="utf-8")


def checked_out_run():
    """Names the run by the commit checked out, since a folder of one machine names no run."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise SystemExit("plots: git cannot name the checked-out commit; name the run with --run") from None
    edited = " with uncommitted changes" if changes.stdout.strip() else ""
    return f"the run of `make check` on commit {commit.stdout.strip()}{edited}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default="build/signoff", help="signoff output folder")
    parser.add_argument("--run", default="", help="words naming the run, for the captions and the table")
    parser.add_argument("--plots", default=str(PLOT_FOLDER), help="folder for the PNGs")
    parser.add_argument("--datasheet", default=str(DATASHEET), help="datasheet whose generated blocks are rewritten")
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    if not build.is_dir():
        raise SystemExit(f"plots: {build}: no such folder; run signoff run on each configuration first")
    run_label = arguments.run or checked_out_run()
    datasheet = Path(arguments.datasheet)
    try:
        text_lines(datasheet, PlotError)
        table = characteristics(build, run_label)
        captions, failures = draw_curves(build, run_label, Path(arguments.plots), datasheet)
        write_datasheet(datasheet, table, captions)
    except PlotError as failure:
        raise SystemExit(f"plots: {failure}") from None
    for failure in failures:
        print(f"plots: not drawn: {failure}", file=sys.stderr)
    if failures:
        raise SystemExit(f"plots: {len(failures)} of {len(CURVES)} curves not drawn")
    print(f"plots: {len(CURVES)} curves in {arguments.plots}, table in {arguments.datasheet}")


if __name__ == "__main__":
    main()
