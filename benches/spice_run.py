"""Runs ngspice decks for the command benches and refuses any run that did not finish cleanly."""
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from columns import NUMBER, text_lines  # noqa: E402

REQUIRED_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
RUN_TIMEOUT_S = 900

# ngspice often exits 0 after an error in a .control section, and drops an unknown model
# parameter with no more than a warning, so its output is searched as well.
FAILURE_LINE = re.compile(
    r"^\s*(error|fatal)\b|\berror:|failed!|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|syntax error|too (few|many) parameters|unable to (open|find)|could not find|no such (device|vector|command)"
    r"|unrecognized parameter|model issue|unknown model|no simulations run|can't find|not found",
    re.IGNORECASE,
)
TEMP_LINE = re.compile(r"^\s*Doing analysis at TEMP\s*=\s*(\S+)", re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass
class Settings:
    run_dir: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    seed: str
    environment: dict


# SETTINGS
def read_settings(extra_files=()):
    missing = [name for name in REQUIRED_VARIABLES if not os.environ.get(name, "").strip()]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set, so the bench was not started by signoff")

    text = os.environ["SIGNOFF_VDD"]
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD {text!r} is not a supply voltage")

    settings = Settings(
        run_dir=Path(os.environ["SIGNOFF_DIR"]).resolve(),
        header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
        corner=os.environ["SIGNOFF_CORNER"].strip(),
        vdd=vdd,
        seed=os.environ.get("SIGNOFF_SEED", "").strip(),
        environment=dict(os.environ),
    )
    files = (("header", settings.header), ("netlist", settings.netlist)) + tuple(extra_files)
    for label, path in files:
        if not path.is_file():
            raise BenchError(f"{label} {path} does not exist")
    if not settings.run_dir.is_dir():
        raise BenchError(f"run folder {settings.run_dir} does not exist")
    prepare_simulator(settings)
    return settings


def prepare_simulator(settings):
    environment = settings.environment
    environment["PDK"] = "ihp-sg13g2"
    if environment.get("SPICE_USERINIT_DIR"):
        return

    # Outside sign-off nothing loads the kit's OSDI models, so the kit's start-up file is
    # copied beside the decks with one thread added.
    pdk_root = environment.get("PDK_ROOT", "").strip()
    if not pdk_root:
        raise BenchError("neither SPICE_USERINIT_DIR nor PDK_ROOT is set, so ngspice cannot load the kit")
    kit_init = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.is_file():
        raise BenchError(f"{kit_init} does not exist")
    text = "set num_threads=1\n" + kit_init.read_text(encoding="utf-8")
    (settings.run_dir / ".spiceinit").write_text(text, encoding="utf-8")


# RUNS
def run_deck(settings, name, text, temps_c=None):
    deck = settings.run_dir / f"{name}.sp"
    log = settings.run_dir / f"{name}.log"
    errors = settings.run_dir / f"{name}.err"
    deck.write_text(text, encoding="utf-8")

    # ngspice's notes on standard error can land inside a line of standard output, so the
    # two go to separate files.
    try:
        with open(log, "w", encoding="utf-8") as handle, open(errors, "w", encoding="utf-8") as error_handle:
            result = subprocess.run(
                ["ngspice", "-b", deck.name],
                cwd=settings.run_dir,
                env=settings.environment,
                stdin=subprocess.DEVNULL,
                stdout=handle,
                stderr=error_handle,
                timeout=RUN_TIMEOUT_S,
                check=False,
            )
    except FileNotFoundError:
        raise BenchError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {RUN_TIMEOUT_S} s on {deck}; see {log}") from None

    output = log.read_text(encoding="utf-8", errors="replace")
    error_output = errors.read_text(encoding="utf-8", errors="replace")
    lines = output.splitlines() + error_output.splitlines()
    failures = [line.strip() for line in lines if FAILURE_LINE.search(line)]
    if result.returncode != 0:
        cause = f": {failures[0]}" if failures else ""
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}{cause}; see {log} and {errors}")
    if failures:
        raise BenchError(f"ngspice reported '{failures[0]}' on {deck}; see {log} and {errors}")

    # A changed temperature that ngspice did not take would flatten a temperature sweep.
    if temps_c is not None:
        temps = [float(match.group(1)) for match in map(TEMP_LINE.match, output.splitlines()) if match]
        wanted = [float(temp) for temp in temps_c]
        if len(temps) != len(wanted) or any(abs(temp - want) > 1e-6 for temp, want in zip(temps, wanted)):
            raise BenchError(f"{log} shows analyses at {temps} C, not at {wanted} C")
    return output, log


def read_columns(path, names, scale=None):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames: the scale, then the named vectors."""
    lines = [line.split() for line in text_lines(path, BenchError) if line.strip() and not line.lstrip().startswith("#")]
    expected = [scale or (lines[0][0] if lines and lines[0] else ""), *names]
    if not lines or [name.lower() for name in lines[0]] != [name.lower() for name in expected]:
        found = " ".join(lines[0]) if lines else "nothing"
        raise BenchError(f"{path}: expected the columns {' '.join(expected)}, found {found}")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(expected):
            raise BenchError(f"{path}: data line {number}: expected {len(expected)} columns, found {len(fields)}")
        if not all(NUMBER.fullmatch(field) for field in fields):
            raise BenchError(f"{path}: data line {number}: cannot read {' '.join(fields)!r}")
        rows.append([float(field) for field in fields])
    if not rows:
        raise BenchError(f"{path}: no data lines")
    return rows


def write_table(path, title, rows):
    lines = [f"# {title}"] + [f"{key:g} {value:.7f}" for key, value in rows.items()]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


# FIGURES
def print_figures(label, run, settings):
    # The scripts' own errors (trim pick, box TC) derive from ValueError.
    try:
        figures = run(settings())
    except (BenchError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0
