from pathlib import Path

import pytest

import make_cases
from pick_trim import TrimError, farthest, nearest_code, pick_code, read_sweep
from script_run import run_python

CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "pick_trim.py"


def run_script(*arguments):
    return run_python(SCRIPT, *arguments)


# KNOWN SWEEPS
@pytest.mark.parametrize("name", ["trim_linear_ascending.txt", "trim_linear_descending.txt", "trim_linear_shuffled.txt"])
def test_linear_sweep_in_any_order(name):
    assert pick_code(CASES / name) == (16, pytest.approx(1.2003, abs=1e-9))


def test_orders_read_alike():
    ascending = read_sweep(CASES / "trim_linear_ascending.txt")
    assert read_sweep(CASES / "trim_linear_descending.txt") == ascending
    assert read_sweep(CASES / "trim_linear_shuffled.txt") == ascending
    assert sorted(ascending) == list(range(32))


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_nearest_is_below_target(order):
    assert pick_code(CASES / f"trim_below_{order}.txt") == (12, pytest.approx(1.1979, abs=1e-9))


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_nearest_is_above_target(order):
    assert pick_code(CASES / f"trim_above_{order}.txt") == (20, pytest.approx(1.2018, abs=1e-9))


def test_nonmonotonic_sweep():
    assert pick_code(CASES / "trim_nonmonotonic.txt") == (15, pytest.approx(1.1995, abs=1e-9))


@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_exact_tie_takes_lower_code(order):
    assert pick_code(CASES / f"trim_tie_{order}.txt", target=1.21875) == (11, 1.1875)


def test_other_target():
    # Code 26 is 1.2313 V (+1.3 mV) and code 25 is 1.2282 V (-1.8 mV).
    assert pick_code(CASES / "trim_linear_ascending.txt", target=1.23) == (26, pytest.approx(1.2313, abs=1e-9))


def test_target_must_be_a_number():
    with pytest.raises(TrimError, match="target nan is not a number"):
        nearest_code({code: 1.2 for code in range(32)}, float("nan"))


# FARTHEST FROM TARGET
@pytest.mark.parametrize(
    "vrefs, worst",
    [
        ([1.1976, 1.2010, 1.2003], 1.1976),
        ([1.2003, 1.2010, 1.1976], 1.1976),
        ([1.1985, 1.2031, 1.1990], 1.2031),
        ([1.1990, 1.2031, 1.1985], 1.2031),
    ],
)
def test_farthest_in_either_order(vrefs, worst):
    assert farthest(vrefs) == worst


@pytest.mark.parametrize("vrefs", [[1.1975, 1.2025], [1.2025, 1.1975]])
def test_farthest_tie_takes_lower_vref(vrefs):
    assert farthest(vrefs, target=1.2) == 1.1975


def test_farthest_of_nothing():
    with pytest.raises(TrimError, match="no VREF values"):
        farthest([])


# BROKEN INPUTS
def test_missing_file(tmp_path):
    with pytest.raises(TrimError, match=r"absent\.txt: no such file"):
        pick_code(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("trim_bad_columns.txt", r"trim_bad_columns\.txt:12: expected two columns, code and VREF in volts, found 3"),
        ("trim_bad_number.txt", r"trim_bad_number\.txt:12: VREF '1\.17x' is not a number"),
        ("trim_nan.txt", r"trim_nan\.txt:12: VREF 'nan' is not a number"),
        ("trim_bad_code.txt", r"trim_bad_code\.txt:34: code 32 is outside 0 to 31"),
        ("trim_negative_code.txt", r"trim_negative_code\.txt:3: code '-1' is not a whole number"),
        ("trim_fraction_code.txt", r"trim_fraction_code\.txt:12: code '9\.0' is not a whole number"),
        ("trim_duplicate_code.txt", r"trim_duplicate_code\.txt:11: code 7 appears twice"),
        ("trim_missing_code.txt", r"trim_missing_code\.txt: codes 31 missing$"),
    ],
)
def test_garbled_sweep(name, message):
    with pytest.raises(TrimError, match=message):
        pick_code(CASES / name)


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("# code vref_volts\n\n", encoding="utf-8")
    with pytest.raises(TrimError, match="no data lines"):
        pick_code(empty)


# COMMAND LINE
def test_script_prints_code_and_vref():
    result = run_script(CASES / "trim_linear_descending.txt")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["code = 16", "vref = 1.2003"]
    assert result.stderr == ""


def test_script_target_option():
    result = run_script(CASES / "trim_linear_ascending.txt", "--target", "1.23")
    assert result.returncode == 0
    assert result.stdout.splitlines()[0] == "code = 26"


def test_script_missing_file(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "absent.txt: no such file" in result.stderr


def test_script_garbled_file():
    result = run_script(CASES / "trim_bad_number.txt")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "trim_bad_number.txt:12: VREF '1.17x' is not a number" in result.stderr


# CASE FILES
def test_case_files_match_generator():
    expected = make_cases.trim_cases()
    assert sorted(path.name for path in CASES.glob("trim_*.txt")) == sorted(expected)
    for name, text in expected.items():
        assert (CASES / name).read_text(encoding="utf-8") == text, name
