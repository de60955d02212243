import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parent.parent / "benches"))

import make_cases  # noqa: E402
import model  # noqa: E402
import trim  # noqa: E402
from model_records import read_card  # noqa: E402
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


# BUFFER BLOCK
def test_buffer_running():
    reading = model.buffer_reading(CASES / "model_buffer_on.txt", True)
    assert reading["offset"] == pytest.approx(0.4e-3, abs=1e-12)
    assert reading["resistance"] == pytest.approx(50, rel=1e-6)


def test_buffer_off():
    assert model.buffer_reading(CASES / "model_buffer_off.txt", False)["resistance"] == pytest.approx(1200, rel=1e-6)


@pytest.mark.parametrize(
    "name, running, message",
    [
        ("model_buffer_off.txt", True, "not running"),
        ("model_buffer_on.txt", False, "not off"),
        ("model_buffer_not_running.txt", True, "not running"),
        ("model_buffer_rising.txt", True, "rises"),
        ("model_buffer_one_load.txt", True, "expected the loads"),
        ("model_buffer_other_load.txt", True, "expected the loads"),
        ("model_buffer_garbled.txt", True, "cannot read"),
        ("absent.txt", True, "no such file"),
    ],
)
def test_broken_buffer_block_fails(name, running, message):
    with pytest.raises(BenchError, match=message):
        model.buffer_reading(CASES / name, running)


def test_buffer_law_is_recovered():
    def offset(temp, vdd):
        return 0.3e-3 + 2e-6 * (temp - 27) - 4e-8 * (temp - 27) ** 2 + 1e-4 * (vdd - 3.3)

    points = {
        (temp, vdd): {"offset": offset(temp, vdd), "rout": 60 * (1 + 3e-3 * (temp - 27)), "roff": 900 * (1 + 4e-3 * (temp - 27))}
        for temp in (0, 27, 70)
        for vdd in (3.0, 3.3, 3.6)
    }
    fitted = model.fit_buffer(points)
    assert fitted["buf_offset"] == pytest.approx(0.3e-3, rel=1e-9)
    assert fitted["buf_offset_tc1"] == pytest.approx(2e-6, rel=1e-6)
    assert fitted["buf_offset_tc2"] == pytest.approx(-4e-8, rel=1e-6)
    assert fitted["buf_offset_kv"] == pytest.approx(1e-4, rel=1e-6)
    assert fitted["buf_rout"] == pytest.approx(60, rel=1e-9) and fitted["buf_rout_tc1"] == pytest.approx(3e-3, rel=1e-6)
    assert fitted["buf_roff"] == pytest.approx(900, rel=1e-9) and fitted["buf_roff_tc1"] == pytest.approx(4e-3, rel=1e-6)


# WHOLE-CIRCUIT VREFBUF
def buffered(stem, running=True):
    sweep = trim.Sweep(stem, "temp-sweep", ("temp", 30, 0, 70, 10))
    vref = {temp: 1.2 + 20e-6 * (temp - 35) for temp in range(0, 71, 10)}
    return model.read_buffered(SimpleNamespace(run_dir=CASES), sweep, vref, running), vref


@pytest.mark.parametrize("stem, worst, difference", [("model_vrefbuf_low", 10, 1.3e-3), ("model_vrefbuf_high", 60, -1.3e-3)])
def test_worst_vrefbuf_in_either_half(stem, worst, difference):
    # The model sits 0.4 mV above VREF, and the circuit leaves that once, on either side.
    circuit, vref = buffered(stem)
    assert list(circuit) == list(range(0, 71, 10))
    fitted = {temp: level + 0.4e-3 for temp, level in vref.items()}
    assert model.worst_difference(fitted, circuit) == (worst, pytest.approx(difference, abs=1e-9))
    assert model.compared_mv(fitted, circuit) == pytest.approx(1.3, abs=1e-6)
    assert model.compared_mv(dict(reversed(fitted.items())), dict(reversed(circuit.items()))) == pytest.approx(1.3, abs=1e-6)


def test_vrefbuf_off():
    circuit, _ = buffered("model_vrefbuf_off", running=False)
    assert list(circuit.values()) == pytest.approx([-2.4e-3] * 8, abs=1e-12)


@pytest.mark.parametrize(
    "stem, running, message",
    [
        ("model_vrefbuf_garbled", True, "cannot read"),
        ("model_vrefbuf_missing", True, "no point at 50"),
        ("model_vrefbuf_split", True, "found two states"),
        ("model_vrefbuf_stopped", True, "not running"),
        ("model_vrefbuf_off", True, "not running"),
        ("model_vrefbuf_low", False, "not off"),
        ("model_vrefbuf_absent", True, "no such file"),
    ],
)
def test_broken_vrefbuf_fails(stem, running, message):
    with pytest.raises(BenchError, match=message):
        buffered(stem, running)


def test_model_must_hold_every_circuit_point():
    circuit, vref = buffered("model_vrefbuf_high")
    fitted = {temp: level for temp, level in vref.items() if temp != 70}
    with pytest.raises(BenchError, match="not run at 70"):
        model.compared_mv(fitted, circuit)


# CARD
PARAMETERS = {"ln_r1": 11117.62944, "buf_offset": 3.1e-4, "ln_white": 3.6e-14, "ln_flicker": 1e-12}


@pytest.mark.parametrize(
    "environment, run",
    [
        ({"MODEL_RUN": "the CI run of commit 0123abc"}, "the CI run of commit 0123abc"),
        ({"MODEL_RUN": "  the CI run\tof 0123abc "}, "the CI run of 0123abc"),
        ({"MODEL_RUN": " "}, "unnamed (MODEL_RUN was not set)"),
        ({}, "unnamed (MODEL_RUN was not set)"),
    ],
)
def test_card_names_its_run(environment, run):
    assert model.run_name(environment) == run


def test_card_reads_back(tmp_path):
    text = model.card_text("ss_3v0_0c", 17, "the CI run of commit 0123abc", "0123abc", PARAMETERS)
    lines = text.splitlines()
    assert lines[0] == "* fitted at ss_3v0_0c, trim code 17"
    assert lines[1] == "* written by python3 benches/model.py, the model bench of signoff/captwin.toml, at commit 0123abc"
    assert lines[2] == "* run: the CI run of commit 0123abc"
    assert str(model.ROOT) not in text and "/" not in text.replace("benches/model.py", "").replace("signoff/captwin.toml", "")

    card = tmp_path / "captwin_model.lib"
    card.write_text(text, encoding="utf-8")
    read = read_card(card)
    assert (read.corner, read.code) == ("ss_3v0_0c", 17)
    assert read.parameters == pytest.approx(PARAMETERS, rel=1e-9)


def test_model_instance_pins():
    assert model.model_instance("ln0", "supply0", "ln", 16, bufen=True) == (
        "nln0 supply0 0 vref_ln0 supply0 supply0 0 0 0 0 supply0 vrefbuf_ln0 captwin_fit"
    )
    assert model.model_instance("code3", "supply1", "lp", 3) == "ncode3 supply1 0 vref_code3 0 0 0 0 supply1 supply1 0 vrefbuf_code3 captwin_fit"


# CASE FILES
def test_case_files_match_generator():
    for name, text in make_cases.model_cases().items():
        assert (CASES / name).read_text(encoding="utf-8") == text, name


# LOW-POWER POWER-UP
def test_low_power_average():
    vref, vrefbuf = model.read_low_power(CASES / "model_lp_settled.txt", 27)
    assert vref == pytest.approx(1.199 + 4e-6 * 5 / 11, abs=1e-12)
    assert vrefbuf == pytest.approx(1e-6, abs=1e-15)


@pytest.mark.parametrize(
    "name, message",
    [
        ("model_lp_drifting.txt", "not settled"),
        ("model_lp_dead.txt", "not running"),
        ("model_lp_buffer_on.txt", "not off"),
        ("model_lp_garbled.txt", "expected 4 columns"),
        ("absent.txt", "no such file"),
    ],
)
def test_broken_low_power_fails(name, message):
    with pytest.raises(BenchError, match=message):
        model.read_low_power(CASES / name, 27)
