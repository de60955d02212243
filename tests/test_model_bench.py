import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parent.parent / "benches"))

import model  # noqa: E402
from spice_run import BenchError  # noqa: E402

COMPARED = ("v(model)", "v(circuit)")


def points(name):
    rows = model.read_columns(CASES / name, COMPARED)
    return {row[0]: row[1] for row in rows}, {row[0]: row[2] for row in rows}


# WORST DIFFERENCE
@pytest.mark.parametrize("name", ["model_high_ascending.txt", "model_high_descending.txt"])
def test_worst_point_is_found_in_either_order(name):
    fitted, circuit = points(name)
    assert model.worst_difference(fitted, circuit) == (70.0, pytest.approx(0.75e-3, abs=1e-9))
    assert model.error_mv(fitted, circuit) == pytest.approx(0.75, abs=1e-6)


def test_arguments_swapped_turn_the_sign():
    fitted, circuit = points("model_high_ascending.txt")
    assert model.worst_difference(circuit, fitted) == (70.0, pytest.approx(-0.75e-3, abs=1e-9))
    assert model.error_mv(circuit, fitted) == pytest.approx(0.75, abs=1e-6)


def test_model_below_circuit_counts():
    # A signed maximum would give the 0.40 mV above, and half or twice the gap would show too.
    fitted, circuit = points("model_low_middle.txt")
    assert model.worst_difference(fitted, circuit) == (40.0, pytest.approx(-1.10e-3, abs=1e-9))
    assert model.error_mv(fitted, circuit) == pytest.approx(1.10, abs=1e-6)


def test_points_that_do_not_pair_fail():
    fitted, circuit = points("model_high_ascending.txt")
    del circuit[70.0]
    with pytest.raises(BenchError):
        model.error_mv(fitted, circuit)
    with pytest.raises(BenchError):
        model.error_mv({}, {})


# FILES
@pytest.mark.parametrize("name", ["model_garbled.txt", "model_short_line.txt", "model_nan.txt"])
def test_broken_files_fail(name):
    with pytest.raises(BenchError):
        model.read_columns(CASES / name, COMPARED)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model.read_columns(tmp_path / "model_points.txt", COMPARED)


@pytest.mark.parametrize("names", [("v(model)",), ("v(circuit)", "v(model)"), ("v(model)", "v(other)")])
def test_other_vectors_fail(names):
    with pytest.raises(BenchError):
        model.read_columns(CASES / "model_high_ascending.txt", names)


def test_missing_temperature_fails():
    rows = model.read_columns(CASES / "model_high_ascending.txt", COMPARED)
    assert model.at_scale(rows, 30, "case") == pytest.approx([1.2002, 1.1999])
    with pytest.raises(BenchError):
        model.at_scale(rows, 27, "case")


# MIRROR BLOCK
@pytest.mark.parametrize("name", ["mirror_rising.txt", "mirror_falling.txt"])
def test_mirror_crossing(name):
    rows = model.read_columns(CASES / name, ("v(vref)", "i(vsense1)"))
    ng, current = model.crossing(rows, 1.2, name)
    assert ng == pytest.approx(2.046, abs=1e-9)
    assert current == pytest.approx(5.02e-6, rel=1e-9)


def test_mirror_without_crossing_fails():
    rows = model.read_columns(CASES / "mirror_no_crossing.txt", ("v(vref)", "i(vsense1)"))
    with pytest.raises(BenchError):
        model.crossing(rows, 1.2, "mirror_no_crossing.txt")


# FITS
def test_temperature_law_is_recovered():
    temps = list(range(0, 71, 5))
    values = [300 * (1 + 1.7e-4 * (temp - 27) - 2e-7 * (temp - 27) ** 2) for temp in temps]
    base, tc1, tc2 = model.temp_fit(temps, values)
    assert base == pytest.approx(300, rel=1e-9)
    assert tc1 == pytest.approx(1.7e-4, rel=1e-6)
    assert tc2 == pytest.approx(-2e-7, rel=1e-6)


def test_supply_slope():
    assert model.supply_slope({3.0: 0.97, 3.3: 1.0, 3.6: 1.03}) == pytest.approx(0.1)
    assert model.supply_slope({3.0: 1.03, 3.3: 1.0, 3.6: 0.97}) == pytest.approx(-0.1)


def test_switch_from_parallel_reading():
    assert model.parallel_part(1 / (1 / 300 + 1 / 18), 300, "case") == pytest.approx(18)
    with pytest.raises(BenchError):
        model.parallel_part(300, 300, "case")
