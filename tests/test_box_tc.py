from pathlib import Path

import pytest

import make_cases
from box_tc import TcError, bow, bow_from_lists, box_tc, box_tc_from_lists, interpolate, read_points
from script_run import run_python

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "box_tc.py"


def run_script(*arguments):
    return run_python(SCRIPT, *arguments)


# PARABOLA
# V = 1.2 - 2e-6 (T - 42)^2 at 0, 10, ..., 70 C.
# Highest reading 1.199992 V at 40 C, lowest 1.196472 V at 0 C, span 3.520 mV.
# VREF at 27 C lies between 20 C (1.199032 V) and 30 C (1.199712 V): 1.199032 + 0.7 * 0.00068 = 1.199508 V.
# TC = 0.00352 / (1.199508 * 70) * 1e6 = 41.92195 ppm/C.
PARABOLA_TC = 41.92195


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_parabola(order):
    tc_ppm = box_tc(CASES / f"tc_parabola_{order}.txt")
    assert tc_ppm > 0
    assert tc_ppm == pytest.approx(PARABOLA_TC, abs=1e-5)


def test_parabola_reference():
    temps, vrefs = read_points(CASES / "tc_parabola_descending.txt")
    assert temps == [0, 10, 20, 30, 40, 50, 60, 70]
    assert interpolate(temps, vrefs, 27) == pytest.approx(1.199508, abs=1e-9)


# LINES
# V = 1.2 V +/- 50 uV/C (T - 27): VREF at 27 C is 1.2 V and the span is 3.5 mV over 70 C.
# TC = 0.0035 / (1.2 * 70) * 1e6 = 41.66667 ppm/C for either slope.
@pytest.mark.parametrize("name", ["tc_line_rising.txt", "tc_line_falling.txt"])
def test_line(name):
    assert box_tc(CASES / name) == pytest.approx(41.66667, abs=1e-5)


def test_lists_in_any_order():
    # VREF at 27 C is 1.2 + 27 * 50e-6 = 1.20135 V.
    expected = 0.0035 / (1.20135 * 70) * 1e6
    assert box_tc_from_lists([70, 0, 35], [1.2035, 1.2, 1.20175]) == pytest.approx(expected, rel=1e-9)


def test_reference_on_a_reading():
    assert box_tc_from_lists([0, 27, 70], [1.199, 1.2, 1.198]) == pytest.approx(0.002 / (1.2 * 70) * 1e6, rel=1e-9)


# BROKEN INPUTS
def test_missing_file(tmp_path):
    with pytest.raises(TcError, match=r"absent\.txt: no such file"):
        box_tc(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("tc_bad_columns.txt", r"tc_bad_columns\.txt:6: expected two columns, temperature in C and VREF in volts, found 1"),
        ("tc_bad_number.txt", r"tc_bad_number\.txt:6: VREF '1\.2e' is not a number"),
        ("tc_duplicate_temp.txt", r"tc_duplicate_temp\.txt:7: temperature 30 C appears twice"),
        ("tc_two_temps.txt", r"tc_two_temps\.txt: 2 temperatures, at least 3 needed"),
        ("tc_no_27.txt", r"tc_no_27\.txt: 27 C is outside the data, 30 to 70 C"),
    ],
)
def test_garbled_readings(name, message):
    with pytest.raises(TcError, match=message):
        box_tc(CASES / name)


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("# temp_c vref_volts\n\n", encoding="utf-8")
    with pytest.raises(TcError, match="no data lines"):
        box_tc(empty)


def test_lists_of_unequal_length():
    with pytest.raises(TcError, match="3 temperatures but 2 VREF values"):
        box_tc_from_lists([0, 27, 70], [1.2, 1.2])


# COMMAND LINE
def test_script_prints_tc():
    result = run_script(CASES / "tc_parabola_ascending.txt")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["tc_ppm = 41.9219", "bow_uv = 2400.00"]
    assert result.stderr == ""


def test_script_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt: no such file" in result.stderr


def test_script_garbled_file():
    result = run_script(CASES / "tc_bad_columns.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "tc_bad_columns.txt:6: expected two columns" in result.stderr


# CASE FILES
def test_case_files_match_generator():
    expected = make_cases.tc_cases()
    assert sorted(path.name for path in CASES.glob("tc_*.txt")) == sorted(expected)
    for name, text in expected.items():
        assert (CASES / name).read_text(encoding="utf-8") == text, name


# BOW
def test_bow_of_parabola():
    # The chord through 0 C and 70 C runs 2.4 mV below the parabola at 30 C and 40 C.
    assert bow(CASES / "tc_parabola_ascending.txt") == pytest.approx(2.4e-3, abs=2e-9)
    assert bow(CASES / "tc_parabola_descending.txt") == pytest.approx(2.4e-3, abs=2e-9)


def test_bow_of_line_is_zero():
    assert bow(CASES / "tc_line_rising.txt") == pytest.approx(0, abs=2e-9)


def test_bow_takes_the_ends_in_any_order():
    assert bow_from_lists([70, 0, 35], [1.2, 1.2, 1.2001]) == pytest.approx(1e-4, rel=1e-9)


def test_bow_below_the_chord_counts():
    assert bow_from_lists([0, 20, 70], [1.2, 1.19, 1.2]) == pytest.approx(0.01, rel=1e-9)


def test_bow_refuses_two_points():
    with pytest.raises(TcError):
        bow_from_lists([0, 70], [1.2, 1.2])
