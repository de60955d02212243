import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import pytest

import make_record_cases
from model_records import (
    MODEL_SOURCE,
    RecordError,
    corner_hz,
    corner_text,
    density_at,
    instance,
    integrated_rms,
    noise_parts,
    read_card,
    read_spectrum,
    smallest_and_largest,
)

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "model_records.py"


# MODEL CARD
def test_good_card():
    card = read_card(CASES / "record_card_good.lib")
    assert card.first_line == "* fitted at tt_3v3_27c, trim code 16"
    assert (card.corner, card.code) == ("tt_3v3_27c", 16)
    assert card.parameters == {"ln_white": 3.6e-14, "ln_flicker": 1e-12, "ln_r1": 11117.62944, "trim_unit": 305.7079373}


def test_missing_card(tmp_path):
    with pytest.raises(RecordError, match=r"absent\.lib: no such file"):
        read_card(tmp_path / "absent.lib")


@pytest.mark.parametrize(
    "name, message",
    [
        ("record_card_no_first_line.lib", r":1: expected '\* fitted at CORNER, trim code N'"),
        ("record_card_code_range.lib", r":1: trim code 32 is outside 0 to 31"),
        ("record_card_other_model.lib", r":3: expected '\.model captwin_fit captwin_model'"),
        ("record_card_unknown.lib", r":6: ln_rl is not a parameter of captwin_model"),
        ("record_card_suffix.lib", r":6: ln_r1 value '11\.11762944k' is not a number"),
        ("record_card_duplicate.lib", r":7: ln_r1 appears twice"),
        ("record_card_no_flicker.lib", r"ln_flicker missing"),
        ("record_card_stray_line.lib", r":8: expected a '\+ name=value' line"),
    ],
)
def test_garbled_card(name, message):
    with pytest.raises(RecordError, match=message):
        read_card(CASES / name)


def test_empty_card(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("", encoding="utf-8")
    with pytest.raises(RecordError, match="empty file"):
        read_card(empty)


# KNOWN SPECTRUM
# S = 1e-14 V2/Hz + 1e-12 V2 / f, so the parts are equal at 1e-12 / 1e-14 = 100 Hz.
# 1 Hz to 1 MHz: 1e-14 * 999999 + 1e-12 * ln(1e6) = 1.00138e-8 V2, 100.0690 uV rms.
# 10 Hz to 100 kHz: 1e-14 * 99990 + 1e-12 * ln(1e4) = 1.00911e-9 V2, 31.7665 uV rms.
# At 10 kHz: sqrt(1e-14 + 1e-16) = 100.499 nV/rtHz; at 1 Hz: sqrt(1.01e-12) = 1004.99 nV/rtHz.
FULL_BAND_UV = 100.0690
MIDDLE_BAND_UV = 31.7665


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_known_spectrum(order):
    spectrum = read_spectrum(CASES / f"record_noise_{order}.txt")
    assert spectrum[0][0] == pytest.approx(1.0) and spectrum[-1][0] == pytest.approx(1e6)

    white, flicker = noise_parts(spectrum)
    assert white == pytest.approx(1e-14, rel=1e-4)
    assert flicker == pytest.approx(1e-12, rel=1e-4)
    assert corner_hz(white, flicker) == pytest.approx(100.0, rel=1e-4)

    assert integrated_rms(spectrum, 1, 1e6) * 1e6 == pytest.approx(FULL_BAND_UV, rel=1e-4)
    assert integrated_rms(spectrum, 10, 1e5) * 1e6 == pytest.approx(MIDDLE_BAND_UV, rel=1e-4)
    assert density_at(spectrum, 1e4) * 1e9 == pytest.approx(100.499, rel=1e-5)
    assert density_at(spectrum, 1) * 1e9 == pytest.approx(1004.99, rel=1e-5)


def test_pure_parts_integrate_exactly():
    frequencies = [10 ** (step / 10) for step in range(61)]
    white = [(frequency, 2e-7) for frequency in frequencies]
    flicker = [(frequency, 1e-6 / frequency**0.5) for frequency in frequencies]
    assert integrated_rms(white, 10, 1e5) == pytest.approx(2e-7 * (1e5 - 10) ** 0.5, rel=1e-12)
    assert integrated_rms(flicker, 10, 1e5) == pytest.approx(1e-6 * 9.210340372 ** 0.5, rel=1e-9)


def test_corner_needs_both_parts():
    assert corner_hz(1e-14, 0.0) is None
    assert corner_hz(0.0, 1e-12) is None
    assert corner_text(None).startswith("none")
    assert corner_text(0.5) == "0.5 Hz, below the sweep"
    assert corner_text(27.78) == "27.8 Hz"


def test_band_off_the_grid_fails():
    spectrum = read_spectrum(CASES / "record_noise_ascending.txt")
    with pytest.raises(RecordError, match="no point at 15 Hz"):
        integrated_rms(spectrum, 15, 1e5)
    with pytest.raises(RecordError, match="not a band"):
        integrated_rms(spectrum, 1e5, 10)


def test_short_sweep_has_no_10khz():
    spectrum = read_spectrum(CASES / "record_noise_to_1khz.txt")
    with pytest.raises(RecordError, match="no point at 10000 Hz"):
        density_at(spectrum, 1e4)


@pytest.mark.parametrize(
    "name, message",
    [
        ("record_noise_garbled.txt", r"data line 21: cannot read"),
        ("record_noise_short_line.txt", r"data line 21: expected 2 columns, found 1"),
        ("record_noise_duplicate.txt", r"79\.4328 Hz appears twice"),
        ("record_noise_zero.txt", r"is not a noise density"),
        ("record_noise_other_vector.txt", r"expected the columns frequency onoise_spectrum"),
    ],
)
def test_garbled_spectrum(name, message):
    with pytest.raises(RecordError, match=message):
        read_spectrum(CASES / name)


def test_missing_spectrum(tmp_path):
    with pytest.raises(RecordError, match=r"noise\.txt: no such file"):
        read_spectrum(tmp_path / "noise.txt")


# STEPS
@pytest.mark.parametrize("codes", [range(31), reversed(range(31))])
def test_smallest_and_largest_step_in_either_order(codes):
    steps = {code: 3.1 for code in codes}
    steps[15], steps[7] = 4.2, 2.6
    assert smallest_and_largest(dict(steps)) == (7, 15)


def test_tied_steps_go_to_the_lower_code():
    assert smallest_and_largest({3: 3.0, 1: 3.0, 2: 3.0}) == (1, 1)


# WHOLE SCRIPT, on a stand-in for ngspice
# The stand-in writes a linear VREF law and the known spectrum, so no simulator is needed.
# VREF = 1.1507 V + 3.1 mV a code + 1 mV above code 15 + 40 uV/C from 27 C; low power sits 2 mV higher.
STAND_IN = r'''
import math
import shutil
import sys
from pathlib import Path

if sys.argv[1] == "--version":
    print("ngspice-stand-in : test double")
    sys.exit(0)
mode = Path(__file__).with_name("mode").read_text().strip()
deck = sys.argv[-1]
if mode == "error":
    print("Error on line 4: unable to find definition of model captwin_fit")
    sys.exit(1)
if mode == "warning":
    print("unrecognized parameter (ln_rl) - ignored", file=sys.stderr)
if mode == "silent" or deck == "noise.sp" and mode == "no noise":
    sys.exit(0)
if deck == "codes.sp":
    names = [f"v(vref_{mode}{code})" for mode in ("ln", "lp") for code in range(32)]
    lines = [" temp-sweep " + " ".join(names)]
    for temp in range(71):
        low_noise = [1.1507 + 3.1e-3 * code + (1e-3 if code >= 16 else 0) + 40e-6 * (temp - 27) for code in range(32)]
        values = low_noise + [vref + 2e-3 for vref in low_noise]
        lines.append(f" {temp:.8e} " + " ".join(f"{value:.8e}" for value in values))
    Path("codes.txt").write_text("\n".join(lines) + "\n")
else:
    shutil.copy(Path(__file__).with_name("spectrum.txt"), "noise.txt")
    total = math.sqrt(1e-14 * (1e6 - 1) + 1e-12 * math.log(1e6))
    print(f"onoise_total = {total:.6e}")
'''


@pytest.fixture
def stand_in(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(f"#!{sys.executable}\n{STAND_IN}", encoding="utf-8")
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    (folder / "spectrum.txt").write_text((CASES / "record_noise_ascending.txt").read_text(encoding="utf-8"))
    osdi = tmp_path / "captwin.osdi"
    osdi.write_bytes(b"\0")
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ['PATH']}")

    def run(mode, card=CASES / "record_card_good.lib", model=osdi, extra=()):
        (folder / "mode").write_text(mode, encoding="utf-8")
        arguments = [card, "--osdi", model, "--work", tmp_path / "work", "--records", tmp_path / "records", *extra]
        return subprocess.run(
            [sys.executable, str(SCRIPT), *map(str, arguments), "--command", "make records"],
            capture_output=True, text=True, env=environment, check=False,
        )

    run.records = tmp_path / "records"
    return run


def test_records_from_a_clean_run(stand_in):
    result = stand_in("clean")
    assert result.returncode == 0, result.stderr
    # Code 16 is 1.3 mV high and code 15 is 2.8 mV low.
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["code"] == "16"
    assert float(figures["vref"]) == pytest.approx(1.2013, abs=1e-7)
    assert float(figures["corner_hz"]) == pytest.approx(100.0, rel=1e-4)
    assert float(figures["noise_1hz_1mhz_uv"]) == pytest.approx(FULL_BAND_UV, rel=1e-4)
    assert float(figures["noise_10hz_100khz_uv"]) == pytest.approx(MIDDLE_BAND_UV, rel=1e-4)

    trim = (stand_in.records / "model-trim-codes.md").read_text(encoding="utf-8")
    assert "`make records`" in trim and "(`* fitted at tt_3v3_27c, trim code 16`)" in trim
    assert "not from the transistors" in trim
    # The box TC is 2.8 mV over 70 C on VREF at 27 C: 40 / 1.2013 = 33.3 ppm/C at code 16.
    assert "| 16 | 1.2002 | 1.2006 | 1.2010 | 1.2013 | 1.2014 | 1.2018 | 1.2022 | 1.2026 | 1.2030 | 33.3 | 3.10 |" in trim
    assert "| 15 | 1.1961 |" in trim and "| 33.4 | 4.10 |" in trim
    assert "| 31 | 1.2467 | 1.2471 | 1.2475 | 1.2478 | 1.2479 | 1.2483 | 1.2487 | 1.2491 | 1.2495 | 32.1 |  |" in trim
    assert "Code 16 is nearest 1.200 V at 27 C, at 1.2013 V." in trim
    assert "smallest step is 3.10 mV (code 0 to 1) and the largest 4.10 mV (code 15 to 16)" in trim
    assert "| 16 | 1.2033 | +2.00 |" in trim

    noise = (stand_in.records / "model-noise.md").read_text(encoding="utf-8")
    assert "| 10 kHz | 100.5 |" in noise and "| 1 Hz | 1005.0 |" in noise
    assert "| 1/f corner | 100 Hz |" in noise
    assert "| White part | 100.0 nV/rtHz |" in noise and "| 1/f part at 1 Hz | 1000.0 nV/rtHz |" in noise
    assert "| Integrated, 1 Hz to 1 MHz | 100.07 uV rms |" in noise
    assert "| Integrated, 10 Hz to 100 kHz | 31.77 uV rms |" in noise


@pytest.mark.parametrize(
    "mode, message",
    [
        ("error", r"ngspice exited with 1"),
        ("warning", r"ngspice reported 'unrecognized parameter"),
        ("silent", r"codes\.txt: no such file"),
        ("no noise", r"noise\.txt: no such file"),
    ],
)
def test_failed_run_writes_no_record(stand_in, mode, message):
    result = stand_in(mode)
    assert result.returncode != 0
    assert result.stdout == ""
    assert re.search(message, result.stderr)
    assert not stand_in.records.exists()


def test_missing_osdi_fails(stand_in, tmp_path):
    result = stand_in("clean", model=tmp_path / "absent.osdi")
    assert result.returncode != 0
    assert "absent.osdi: no such file" in result.stderr
    assert not stand_in.records.exists()


@pytest.mark.parametrize("name", ["record_card_unknown.lib", "absent.lib"])
def test_bad_card_fails_before_any_run(stand_in, name):
    result = stand_in("clean", card=CASES / name)
    assert result.returncode != 0
    assert result.stderr.startswith("model_records: ")
    assert not (stand_in.records.parent / "work").exists()


# CASE FILES
def test_case_files_match_generator():
    expected = make_record_cases.card_cases() | make_record_cases.noise_cases()
    assert sorted(path.name for path in CASES.glob("record_*")) == sorted(expected)
    for name, text in expected.items():
        assert (CASES / name).read_text(encoding="utf-8") == text, name


def test_records_name_the_card_inside_the_project(stand_in):
    result = stand_in("clean")
    assert result.returncode == 0, result.stderr
    trim = (stand_in.records / "model-trim-codes.md").read_text(encoding="utf-8")
    assert "from the model card tests/cases/record_card_good.lib (" in trim


def test_card_outside_the_project_needs_its_run(stand_in, tmp_path):
    card = tmp_path / "elsewhere.lib"
    card.write_text((CASES / "record_card_good.lib").read_text(encoding="utf-8"), encoding="utf-8")
    result = stand_in("clean", card=card)
    assert result.returncode == 1 and "--run" in result.stderr
    assert not (stand_in.records / "model-trim-codes.md").exists()

    result = stand_in("clean", card=card, extra=("--run", "the CI run of commit 0123abc"))
    assert result.returncode == 0, result.stderr
    trim = (stand_in.records / "model-trim-codes.md").read_text(encoding="utf-8")
    assert "from the model card fitted by the CI run of commit 0123abc (" in trim and str(tmp_path) not in trim


# INSTANCES
def test_instance_fills_every_pin_of_the_model():
    ports = re.search(r"\bmodule\s+captwin_model\s*\(([^)]*)\)", MODEL_SOURCE.read_text(encoding="utf-8")).group(1).split(",")
    assert [port.strip() for port in ports][-2:] == ["BUFEN", "VREFBUF"]
    # code 5 sets TRIM2 and TRIM0, and BUFEN stays low
    assert instance("ln5", "ln", 5) == "nln5 supply 0 vref_ln5 supply 0 0 supply 0 supply 0 vrefbuf_ln5 captwin_fit"
    assert len(instance("lp5", "lp", 5).split()) == len(ports) + 2
