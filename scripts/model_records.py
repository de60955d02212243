#!/usr/bin/env python3
import argparse
import math
import os
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from box_tc import TcError, box_tc
from columns import NUMBER, text_lines
from pick_trim import CODE_COUNT, TARGET_V, TrimError, pick_code

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spice_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "captwin.va"
MODEL_NAME = "captwin_model"
CARD_MODEL = "captwin_fit"

# RECORD CONDITIONS
VDD_V = 3.3
TEMPS_C = (0, 10, 20, 27, 30, 40, 50, 60, 70)
NOMINAL_TEMP_C = 27
TRIM_BITS = 5
NOISE_START_HZ = 1.0
NOISE_STOP_HZ = 1e6
POINTS_PER_DECADE = 10
TABLE_HZ = (1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6)
BANDS_HZ = {"1hz_1mhz": (1.0, 1e6), "10hz_100khz": (10.0, 1e5)}
NOISE_PARAMETERS = ("ln_white", "ln_flicker")

# ngspice's total over the sweep must agree with our own integral of its spectrum.
TOTAL_AGREEMENT = 0.01
FREQUENCY_TOLERANCE = 1e-6

FIRST_LINE = re.compile(r"\*\s*fitted at (\S+), trim code (\d+)\b.*")
PARAMETER = re.compile(r"([A-Za-z_]\w*)=(\S+)")
DECLARED = re.compile(r"\bparameter\s+real\s+(\w+)")
TOTAL_LINE = re.compile(r"^\s*onoise_total\s*=\s*(\S+)", re.MULTILINE)

class RecordError(ValueError):
    pass


@dataclass
class Card:
    path: Path
    first_line: str
    corner: str
    code: int
    parameters: dict


# MODEL CARD
def model_parameters(source=MODEL_SOURCE):
    names = set(DECLARED.findall("".join(text_lines(source, RecordError))))
    if not names:
        raise RecordError(f"{source}: declares no parameters")
    return names


def read_card(path, known=None):
    path = Path(path)
    known = model_parameters() if known is None else set(known)
    lines = text_lines(path, RecordError)
    if not lines:
        raise RecordError(f"{path}: empty file")
    first_line = lines[0].strip()
    match = FIRST_LINE.fullmatch(first_line)
    if not match:
        raise RecordError(f"{path}:1: expected '* fitted at CORNER, trim code N', found {first_line!r}")
    corner, code = match.group(1), int(match.group(2))
    if code >= CODE_COUNT:
        raise RecordError(f"{path}:1: trim code {code} is outside 0 to {CODE_COUNT - 1}")

    model_seen = False
    parameters = {}
    for number, line in enumerate(lines[1:], start=2):
        text = line.strip()
        where = f"{path}:{number}"
        if not text or text.startswith("*"):
            continue
        if not model_seen:
            if text.split() != [".model", CARD_MODEL, MODEL_NAME]:
                raise RecordError(f"{where}: expected '.model {CARD_MODEL} {MODEL_NAME}', found {text!r}")
            model_seen = True
            continue
        if not text.startswith("+"):
            raise RecordError(f"{where}: expected a '+ name=value' line, found {text!r}")
        fields = text[1:].split()
        if not fields:
            raise RecordError(f"{where}: continuation line holds no parameter")
        for field in fields:
            pair = PARAMETER.fullmatch(field)
            if not pair:
                raise RecordError(f"{where}: expected name=value, found {field!r}")
            name, value = pair.group(1).lower(), pair.group(2)
            if name not in known:
                raise RecordError(f"{where}: {name} is not a parameter of {MODEL_NAME}")
            if name in parameters:
                raise RecordError(f"{where}: {name} appears twice")
            if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                raise RecordError(f"{where}: {name} value {value!r} is not a number")
            parameters[name] = float(value)

    if not model_seen:
        raise RecordError(f"{path}: no '.model {CARD_MODEL} {MODEL_NAME}' line")
    missing = [name for name in NOISE_PARAMETERS if name not in parameters]
    if missing:
        raise RecordError(f"{path}: {', '.join(missing)} missing, so the card holds no noise figures")
    return Card(path, first_line, corner, code, parameters)


# NGSPICE OUTPUT
def read_wrdata(path, scale, names):
    try:
        return spice_run.read_columns(path, names, scale)
    except spice_run.BenchError as error:
        raise RecordError(str(error)) from None


def read_spectrum(path):
    """(frequency in Hz, density in V/rtHz) pairs in rising frequency."""
    spectrum = {}
    for frequency, density in read_wrdata(path, "frequency", ["onoise_spectrum"]):
        if frequency <= 0 or density <= 0:
            raise RecordError(f"{path}: {frequency:g} Hz, {density:g} V/rtHz is not a noise density")
        if any(math.isclose(frequency, seen, rel_tol=FREQUENCY_TOLERANCE) for seen in spectrum):
            raise RecordError(f"{path}: {frequency:g} Hz appears twice")
        spectrum[frequency] = density
    if len(spectrum) < 2:
        raise RecordError(f"{path}: one frequency, a spectrum needs two or more")
    return sorted(spectrum.items())


def point_index(spectrum, frequency):
    for index, (point, _) in enumerate(spectrum):
        if math.isclose(point, frequency, rel_tol=FREQUENCY_TOLERANCE):
            return index
    raise RecordError(f"the spectrum has no point at {frequency:g} Hz")


def density_at(spectrum, frequency):
    return spectrum[point_index(spectrum, frequency)][1]


# NOISE FIGURES
def noise_parts(spectrum):
    """White part in V2/Hz and 1/f part in V2 at 1 Hz, fitted in relative error over the whole spectrum."""
    sums = [[0.0, 0.0], [0.0, 0.0]]
    right = [0.0, 0.0]
    for frequency, density in spectrum:
        power = density**2
        basis = (1 / power, 1 / (frequency * power))
        for row in range(2):
            right[row] += basis[row]
            for column in range(2):
                sums[row][column] += basis[row] * basis[column]
    determinant = sums[0][0] * sums[1][1] - sums[0][1] * sums[1][0]
    if determinant <= 0 or not math.isfinite(determinant):
        raise RecordError("the spectrum does not separate into a white part and a 1/f part")
    white = (right[0] * sums[1][1] - right[1] * sums[0][1]) / determinant
    flicker = (right[1] * sums[0][0] - right[0] * sums[1][0]) / determinant
    return white, flicker


def corner_hz(white, flicker):
    """Frequency at which the 1/f part equals the white part, or None when either part is absent."""
    if white <= 0 or flicker <= 0:
        return None
    return flicker / white


def integrated_rms(spectrum, low_hz, high_hz):
    """RMS noise in V between two points of the spectrum, on a power law between neighbouring points."""
    start, stop = point_index(spectrum, low_hz), point_index(spectrum, high_hz)
    if stop <= start:
        raise RecordError(f"{low_hz:g} Hz to {high_hz:g} Hz is not a band")
    total = 0.0
    for (low, low_density), (high, high_density) in zip(spectrum[start:stop], spectrum[start + 1 : stop + 1]):
        ratio = high / low
        exponent = 2 * math.log(high_density / low_density) / math.log(ratio)
        low_power = low_density**2
        if abs(exponent + 1) < 1e-9:
            total += low_power * low * math.log(ratio)
        else:
            total += low_power * low / (exponent + 1) * (ratio ** (exponent + 1) - 1)
    return math.sqrt(total)


# DECKS
def instance(name, mode, code):
    bits = ["supply" if code >> bit & 1 else "0" for bit in reversed(range(TRIM_BITS))]
    mode_node = "supply" if mode == "ln" else "0"
    return f"n{name} supply 0 vref_{name} {mode_node} {' '.join(bits)} 0 vrefbuf_{name} {CARD_MODEL}"


def deck(title, card_path, osdi_path, body, control):
    lines = [
        f"* captwin model records, {title}",
        f'.include "{card_path}"',
        f"vsupply supply 0 dc {VDD_V:g} ac 1",
        *body,
        "",
        ".control",
        f"pre_osdi {osdi_path}",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


MODE_CODES = [(mode, code) for mode in ("ln", "lp") for code in range(CODE_COUNT)]


def vector(mode, code):
    return f"v(vref_{mode}{code})"


def codes_deck(card_path, osdi_path):
    body = [instance(f"{mode}{code}", mode, code) for mode, code in MODE_CODES]
    vectors = " ".join(vector(mode, code) for mode, code in MODE_CODES)
    control = [f"dc temp {TEMPS_C[0]} {TEMPS_C[-1]} 1", f"wrdata codes.txt {vectors}"]
    return deck("VREF against trim code and temperature", card_path, osdi_path, body, control)


def noise_deck(card_path, osdi_path, code):
    control = [
        f"option temp={NOMINAL_TEMP_C}",
        "op",
        f"noise v(vref_noise) vsupply dec {POINTS_PER_DECADE} {NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "setplot noise2",
        "print onoise_total",
    ]
    return deck("output noise, low-noise mode", card_path, osdi_path, [instance("noise", "ln", code)], control)


def run_ngspice(folder, name, text):
    settings = spice_run.Settings(folder, None, None, "", VDD_V, "", dict(os.environ))
    try:
        output, _ = spice_run.run_deck(settings, name, text)
    except spice_run.BenchError as error:
        raise RecordError(str(error)) from None
    return output


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60, check=False)
    except (OSError, subprocess.TimeoutExpired):
        return "ngspice"
    match = re.search(r"\bngspice-\S+", result.stdout)
    return match.group(0) if match else "ngspice"


# TRIM CODE RECORD
def code_table(folder):
    """VREF by mode, code and temperature from the codes run."""
    rows = read_wrdata(folder / "codes.txt", "temp-sweep", [vector(mode, code) for mode, code in MODE_CODES])
    table = {}
    for temp_c in TEMPS_C:
        matches = [row for row in rows if abs(row[0] - temp_c) < 1e-6]
        if len(matches) != 1:
            raise RecordError(f"{folder / 'codes.txt'}: {len(matches)} rows at {temp_c} C, expected one")
        for (mode, code), vref in zip(MODE_CODES, matches[0][1:]):
            table[(mode, code, temp_c)] = vref
    return table


def trim_figures(table, folder):
    tc_ppm = {}
    for code in range(CODE_COUNT):
        points = folder / f"tc_code{code}.txt"
        lines = [f"{temp_c} {table[('ln', code, temp_c)]:.9f}" for temp_c in TEMPS_C]
        points.write_text("# temp_c vref_volts\n" + "\n".join(lines) + "\n", encoding="utf-8")
        tc_ppm[code] = box_tc(points)

    sweep = folder / "codes_27c.txt"
    lines = [f"{code} {table[('ln', code, NOMINAL_TEMP_C)]:.9f}" for code in range(CODE_COUNT)]
    sweep.write_text("# code vref_volts\n" + "\n".join(lines) + "\n", encoding="utf-8")
    nearest, nearest_vref = pick_code(sweep, TARGET_V)

    at_27c = [table[("ln", code, NOMINAL_TEMP_C)] for code in range(CODE_COUNT)]
    steps = {code: (at_27c[code + 1] - at_27c[code]) * 1e3 for code in range(CODE_COUNT - 1)}
    return tc_ppm, steps, nearest, nearest_vref


def smallest_and_largest(steps):
    # A tie goes to the lower code.
    smallest = min(steps, key=lambda code: (steps[code], code))
    largest = max(steps, key=lambda code: (steps[code], -code))
    return smallest, largest


def trim_record(card, header, table, tc_ppm, steps, nearest, nearest_vref):
    smallest, largest = smallest_and_largest(steps)
    columns = " | ".join(f"{temp_c} C" for temp_c in TEMPS_C)
    lines = [
        "# VREF against trim code, from the model",
        "",
        header,
        "",
        "## Low-noise mode",
        "",
        f"VREF is in V with MODE high and VDD at {VDD_V:g} V. The temperature coefficient is the box value over "
        f"{TEMPS_C[0]} C to {TEMPS_C[-1]} C, and the step is the change in VREF from each code to the next at {NOMINAL_TEMP_C} C.",
        "",
        f"| Code | {columns} | TC (ppm/C) | Step (mV) |",
        "|---:|" + "---:|" * len(TEMPS_C) + "---:|---:|",
    ]
    for code in range(CODE_COUNT):
        values = " | ".join(f"{table[('ln', code, temp_c)]:.4f}" for temp_c in TEMPS_C)
        step = f"{steps[code]:.2f}" if code in steps else ""
        lines.append(f"| {code} | {values} | {tc_ppm[code]:.1f} | {step} |")
    lines += [
        "",
        f"- Code {nearest} is nearest {TARGET_V:.3f} V at {NOMINAL_TEMP_C} C, at {nearest_vref:.4f} V. "
        f"The card was fitted at code {card.code}.",
        f"- The smallest step is {steps[smallest]:.2f} mV (code {smallest} to {smallest + 1}) and the largest "
        f"{steps[largest]:.2f} mV (code {largest} to {largest + 1}).",
        "",
        "## Low-power mode",
        "",
        f"VREF is in V with MODE low, VDD at {VDD_V:g} V and {NOMINAL_TEMP_C} C, beside its distance from the "
        "low-noise VREF at the same code.",
        "",
        "| Code | VREF (V) | Low-power less low-noise (mV) |",
        "|---:|---:|---:|",
    ]
    for code in range(CODE_COUNT):
        low_power = table[("lp", code, NOMINAL_TEMP_C)]
        difference = (low_power - table[("ln", code, NOMINAL_TEMP_C)]) * 1e3
        lines.append(f"| {code} | {low_power:.4f} | {difference:+.2f} |")
    return "\n".join(lines) + "\n"


# NOISE RECORD
def noise_figures(spectrum):
    white, flicker = noise_parts(spectrum)
    bands = {band: integrated_rms(spectrum, *band) for band in BANDS_HZ.values()}
    table = {frequency: density_at(spectrum, frequency) for frequency in TABLE_HZ}
    return white, flicker, corner_hz(white, flicker), bands, table


def frequency_text(frequency):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if frequency >= scale:
            return f"{frequency / scale:.3g} {unit}"
    return f"{frequency:.3g} Hz"


def corner_text(corner):
    if corner is None:
        return "none, the spectrum has no 1/f part or no white part"
    if corner < NOISE_START_HZ:
        return f"{frequency_text(corner)}, below the sweep"
    if corner > NOISE_STOP_HZ:
        return f"{frequency_text(corner)}, above the sweep"
    return frequency_text(corner)


def noise_record(header, code, white, flicker, corner, bands, table):
    lines = [
        "# VREF noise, from the model",
        "",
        header,
        "",
        "## Density",
        "",
        f"Output noise at VREF in low-noise mode, trim code {code}, at {NOMINAL_TEMP_C} C and {VDD_V:g} V, from ngspice "
        f".noise at {POINTS_PER_DECADE} points a decade from {frequency_text(NOISE_START_HZ)} to {frequency_text(NOISE_STOP_HZ)}.",
        "",
        "| Frequency | Density (nV/rtHz) |",
        "|---:|---:|",
    ]
    lines += [f"| {frequency_text(frequency)} | {density * 1e9:.1f} |" for frequency, density in table.items()]
    lines += [
        "",
        "## Corner and integrated noise",
        "",
        "The white and 1/f parts are fitted to the whole spectrum, and the corner is where the two are equal. "
        "The integrals follow a power law between neighbouring points of the spectrum.",
        "",
        "| Figure | Value |",
        "|---|---:|",
        f"| White part | {math.sqrt(max(white, 0.0)) * 1e9:.1f} nV/rtHz |",
        f"| 1/f part at 1 Hz | {math.sqrt(max(flicker, 0.0)) * 1e9:.1f} nV/rtHz |",
        f"| 1/f corner | {corner_text(corner)} |",
    ]
    for (low, high), rms in bands.items():
        lines.append(f"| Integrated, {frequency_text(low)} to {frequency_text(high)} | {rms * 1e6:.2f} uV rms |")
    return "\n".join(lines) + "\n"


# RUN
def check_total(log, spectrum):
    match = TOTAL_LINE.search(log)
    if not match or not NUMBER.fullmatch(match.group(1)):
        raise RecordError("the noise run printed no onoise_total")
    total = float(match.group(1))
    ours = integrated_rms(spectrum, spectrum[0][0], spectrum[-1][0])
    if not math.isclose(ours, total, rel_tol=TOTAL_AGREEMENT):
        raise RecordError(f"the spectrum integrates to {ours:.4g} V rms but ngspice gives {total:.4g} V rms")


def commit_text():
    try:
        result = subprocess.run(
            ["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True, text=True, check=False
        )
    except FileNotFoundError:
        return ""
    return f" at commit {result.stdout.strip()}" if result.returncode == 0 and result.stdout.strip() else ""


def card_origin(card, run):
    """The run that fitted the card, or the card's place in the project, never a folder of a machine."""
    if run:
        return f"the model card fitted by {run}"
    try:
        return f"the model card {card.path.resolve().relative_to(ROOT).as_posix()}"
    except ValueError:
        raise RecordError(f"{card.path} lies outside the project, so name the run that fitted it with --run") from None


def header_text(card, command, version, run=None):
    return (
        f"Made by `{command}`{commit_text()} with {version}, from {card_origin(card, run)} "
        f"(`{card.first_line}`). Every figure here comes from the Verilog-A model {MODEL_NAME}, not from the transistors."
    )


def make_records(card_path, osdi_path, work, records, command, run=None):
    card = read_card(card_path)
    card_origin(card, run)
    osdi_path = Path(osdi_path)
    if not osdi_path.is_file():
        raise RecordError(f"{osdi_path}: no such file, so the model is not compiled (make build/captwin.osdi)")
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("codes.txt", "noise.txt"):
        (work / stale).unlink(missing_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\n", encoding="utf-8")

    card_file, osdi_file = card.path.resolve(), osdi_path.resolve()
    run_ngspice(work, "codes", codes_deck(card_file, osdi_file))
    table = code_table(work)
    tc_ppm, steps, nearest, nearest_vref = trim_figures(table, work)

    noise_log = run_ngspice(work, "noise", noise_deck(card_file, osdi_file, card.code))
    spectrum = read_spectrum(work / "noise.txt")
    check_total(noise_log, spectrum)
    white, flicker, corner, bands, density = noise_figures(spectrum)

    # Both records are written only after every run and reading has succeeded.
    header = header_text(card, command, ngspice_version(), run)
    texts = {
        "model-trim-codes.md": trim_record(card, header, table, tc_ppm, steps, nearest, nearest_vref),
        "model-noise.md": noise_record(header, card.code, white, flicker, corner, bands, density),
    }
    records.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (records / name).write_text(text, encoding="utf-8")
    return nearest, nearest_vref, corner, bands


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the trim code and noise records of the captwin model.")
    parser.add_argument("card", help="model card written by the model bench")
    parser.add_argument("--osdi", default=str(ROOT / "build" / "captwin.osdi"), help="compiled model")
    parser.add_argument("--work", default=str(ROOT / "build" / "records"), help="scratch folder for the decks")
    parser.add_argument("--records", default=str(ROOT / "doc" / "records"), help="folder of the records")
    parser.add_argument("--command", help="command named in the records (default: this one)")
    parser.add_argument("--run", help="words naming the run that fitted the card, such as the CI run of a commit")
    options = parser.parse_args(argv)
    command = options.command or shlex.join(["python3", "scripts/model_records.py", *(sys.argv[1:] if argv is None else argv)])

    try:
        nearest, nearest_vref, corner, bands = make_records(
            options.card, options.osdi, Path(options.work), Path(options.records), command, options.run
        )
    except (RecordError, TcError, TrimError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1

    print(f"code = {nearest}")
    print(f"vref = {nearest_vref:.7g}")
    print(f"corner_hz = {corner:.4g}" if corner is not None else "corner_hz = none")
    for name, band in BANDS_HZ.items():
        print(f"noise_{name}_uv = {bands[band] * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
