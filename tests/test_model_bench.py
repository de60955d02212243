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


# LOW-NOISE TRIM STRING
# Units of 266 ohm and bypass switches of 1.7 ohm, 20 uA down the string.
UNIT, SHUNT, CURRENT = 266.0, 1.7, 20e-6


def test_string_parts_are_recovered():
    unit, shunt = model.low_noise_string(31 * UNIT * CURRENT, 5 * SHUNT * CURRENT, CURRENT, "case")
    assert unit == pytest.approx(UNIT, rel=1e-12)
    assert shunt == pytest.approx(SHUNT, rel=1e-12)


@pytest.mark.parametrize(
    "code_31, code_0, message",
    [
        (31 * UNIT * CURRENT, 5 * 400.0 * CURRENT, "shunt switch reads 400"),
        (31 * UNIT * CURRENT, 0.0, "shunt switch reads 0 ohm"),
    ],
)
def test_open_switch_fails(code_31, code_0, message):
    with pytest.raises(BenchError, match=message):
        model.low_noise_string(code_31, code_0, CURRENT, "case")


TRIM = {
    "trim_unit": UNIT, "trim_unit_tc1": 2e-5, "trim_unit_tc2": 3.5e-7,
    "trim_shunt": SHUNT, "trim_shunt_tc1": 3.3e-3, "trim_shunt_kv": -0.15,
}


def test_each_bit_opens_its_switch():
    assert model.trim_string(TRIM, 0, 27, 3.3) == pytest.approx(5 * SHUNT)
    assert model.trim_string(TRIM, 31, 27, 3.3) == pytest.approx(31 * UNIT)
    # code 16 holds bit 4's units and four closed switches, code 15 one closed switch
    assert model.trim_string(TRIM, 16, 27, 3.3) == pytest.approx(16 * UNIT + 4 * SHUNT)
    assert model.trim_string(TRIM, 15, 27, 3.3) == pytest.approx(15 * UNIT + SHUNT)


def test_trim_string_drifts_with_its_parts():
    hot = model.trim_string(TRIM, 16, 70, 3.0)
    unit = UNIT * (1 + 2e-5 * 43 + 3.5e-7 * 43**2)
    shunt = SHUNT * (1 + 3.3e-3 * 43) * (1 - 0.15 * -0.3)
    assert hot == pytest.approx(16 * unit + 4 * shunt, rel=1e-12)


def test_switch_laws_are_recovered():
    def reading(temp, vdd):
        dtemp, supply = temp - 27, vdd - 3.3
        return {
            "unit_ln": UNIT * (1 + 2e-5 * dtemp + 3.5e-7 * dtemp**2),
            "unit_lp": 24900 * (1 - 2.3e-3 * dtemp + 2.1e-6 * dtemp**2),
            "shunt_ln": SHUNT * (1 + 3.3e-3 * dtemp) * (1 - 0.15 * supply),
            "switch_lp": 800 * (1 + 3.4e-3 * dtemp) * (1 - 0.22 * supply),
            "foot_ln": 140 * (1 + 3.3e-3 * dtemp) * (1 - 0.15 * supply),
        }

    fitted = model.fit_segments({(temp, vdd): reading(temp, vdd) for temp in range(0, 71, 5) for vdd in (3.0, 3.3, 3.6)})
    assert fitted["trim_unit"] == pytest.approx(UNIT, rel=1e-9) and fitted["trim_unit_tc2"] == pytest.approx(3.5e-7, rel=1e-6)
    assert fitted["lp_trim_unit_tc1"] == pytest.approx(-2.3e-3, rel=1e-6)
    assert fitted["trim_shunt_kv"] == pytest.approx(-0.15, rel=1e-6)
    assert fitted["lp_trim_switch"] == pytest.approx(800, rel=1e-9)
    assert fitted["ln_foot"] == pytest.approx(140, rel=1e-9) and fitted["ln_foot_kv"] == pytest.approx(-0.15, rel=1e-6)


# RESISTORS
def quadratic(value, tc1, tc2):
    return lambda temp: value * (1 + tc1 * (temp - 27) + tc2 * (temp - 27) ** 2)


PARTS = {
    "re_rppd": quadratic(28700, 1e-4, 3.7e-7),
    "re_rsil": quadratic(2400, 3.1e-3, 0.3e-6),
    "top_rppd": quadratic(20900, 1.4e-4, 3.9e-7),
    "top_rhigh": quadratic(500, -2.3e-3, 2.1e-6),
    "bottom_rppd": quadratic(125000, 1.4e-4, 3.9e-7),
}


def test_resistor_laws_from_three_temperatures():
    fitted = model.fit_resistors({temp: {name: law(temp) for name, law in PARTS.items()} for temp in (0, 27, 70)})
    assert fitted["ln_re_sil"] == pytest.approx(2400, rel=1e-9)
    assert fitted["ln_re_sil_tc1"] == pytest.approx(3.1e-3, rel=1e-6)
    assert fitted["ln_re_sil_tc2"] == pytest.approx(0.3e-6, rel=1e-6)
    assert fitted["ln_top_high_tc1"] == pytest.approx(-2.3e-3, rel=1e-6)
    assert fitted["ln_top_high_tc2"] == pytest.approx(2.1e-6, rel=1e-6)
    assert fitted["ln_bottom"] == pytest.approx(125000, rel=1e-9)
    assert model.resistor_law(fitted, "ln_re", 70) == pytest.approx(PARTS["re_rppd"](70), rel=1e-12)


@pytest.mark.parametrize("temps", [(0, 70), (0, 30, 70), (0, 27, 50, 70)])
def test_resistor_laws_need_three_temperatures_with_27(temps):
    with pytest.raises(BenchError, match="three temperatures"):
        model.fit_resistors({temp: {name: law(temp) for name, law in PARTS.items()} for temp in temps})


def test_resistor_parts_from_levels():
    # 10 uA through 28.7 k of rppd and 2.4 k of rsil, with RCX's 200 ohm of the rppd below re_short;
    # 8 uA through 500 ohm of rhigh, 20.9 k and 125 k of rppd from 1.2 V
    parts = model.resistor_parts(0.311, 0.026, 0.002, 1.196, 1.0288, 8e-6, "case")
    assert parts["re_rppd"] == pytest.approx(28700, rel=1e-9)
    assert parts["re_rsil"] == pytest.approx(2400, rel=1e-9)
    assert parts["top_rhigh"] == pytest.approx(500, rel=1e-9)
    assert parts["top_rppd"] == pytest.approx(20900, rel=1e-9)
    assert parts["bottom_rppd"] == pytest.approx(128600, rel=1e-9)


@pytest.mark.parametrize(
    "levels, message",
    [((0.311, 0.026, 0.002, 1.196, 1.0288, -8e-6), "FOOT is not its return"), ((0.311, 0.026, 0.002, 1.201, 1.0288, 8e-6), "top_rhigh")],
)
def test_broken_resistor_block_fails(levels, message):
    with pytest.raises(BenchError, match=message):
        model.resistor_parts(*levels, "case")


# LOW-NOISE DIVIDER
DIVIDER = {
    "ln_top": 20900, "ln_top_tc1": 1.4e-4, "ln_top_tc2": 3.9e-7,
    "ln_top_high": 500, "ln_top_high_tc1": -2.3e-3, "ln_top_high_tc2": 2.1e-6,
    "ln_bottom": 125000, "ln_bottom_tc1": 1.4e-4, "ln_bottom_tc2": 3.9e-7,
    "ln_foot": 140, "ln_foot_tc1": 3.3e-3, "ln_foot_kv": -0.15,
    "ln_rth": 19000, "ln_rth_tc1": 2.7e-4, "lp_rth": 1.48e6, "lp_rth_tc1": -2.3e-3, "lp_gain": 1.149, "lp_gain_tc1": 0.0,
}


def test_divider_gain_alone():
    alone = DIVIDER | {"ln_rth": 0.0}
    assert model.low_noise_gain(alone, 27, 3.3) == pytest.approx(1 + 21400 / 125140, rel=1e-12)
    # the rhigh part falls while the rppd parts rise, so the gain falls with temperature
    assert model.low_noise_gain(alone, 70, 3.3) < model.low_noise_gain(alone, 0, 3.3)


def test_low_power_divider_pulls_b_in_its_share():
    # Equal ratios leave the gain alone, whatever the share.
    same = DIVIDER | {"lp_gain": 1 + 21400 / 125140}
    assert model.low_noise_gain(same, 27, 3.3) == pytest.approx(1 + 21400 / 125140, rel=1e-12)
    share = 19000 / 1.48e6
    expected = 1 / ((1 - share) / (1 + 21400 / 125140) + share / 1.149)
    assert model.low_noise_gain(DIVIDER, 27, 3.3) == pytest.approx(expected, rel=1e-12)


def divider_block(offset=0.0):
    return {(temp, vdd): {"gain_ln": model.low_noise_gain(DIVIDER, temp, vdd) * (1 + (offset if temp == 70 else 0.0))}
            for temp in range(0, 71, 5) for vdd in (3.0, 3.3, 3.6)}


def test_divider_law_matches_its_block():
    model.check_divider(DIVIDER, divider_block(5e-6))
    with pytest.raises(BenchError, match="at 70 C and 3 V"):
        model.check_divider(DIVIDER, divider_block(50e-6))


# MODE SWITCH IN RE
def core_re(switch=85.0):
    fitted = {
        "ln_re": 28700, "ln_re_tc1": 1e-4, "ln_re_tc2": 3.7e-7,
        "ln_re_sil": 2400, "ln_re_sil_tc1": 3.1e-3, "ln_re_sil_tc2": 0.3e-6,
        "trim_shunt": SHUNT, "trim_shunt_tc1": 3.3e-3, "trim_shunt_kv": -0.15,
    }

    def re(temp, vdd):
        dtemp, supply = temp - 27, vdd - 3.3
        return (model.resistor_law(fitted, "ln_re", temp) + model.resistor_law(fitted, "ln_re_sil", temp)
                + 5 * model.switch_law(fitted, "trim_shunt", temp, vdd)
                + switch * (1 + 3.6e-3 * dtemp + 7e-6 * dtemp**2) * (1 - 0.155 * supply))

    return {(temp, vdd): {"re": re(temp, vdd)} for temp in range(0, 71, 5) for vdd in (3.0, 3.3, 3.6)}, fitted


def test_mode_switch_is_what_re_leaves():
    core, fitted = core_re()
    switch = model.mode_switch(core, fitted)
    assert switch["ln_re_switch"] == pytest.approx(85.0, rel=1e-9)
    assert switch["ln_re_switch_tc1"] == pytest.approx(3.6e-3, rel=1e-6)
    assert switch["ln_re_switch_tc2"] == pytest.approx(7e-6, rel=1e-6)
    assert switch["ln_re_switch_kv"] == pytest.approx(-0.155, rel=1e-3)


@pytest.mark.parametrize("switch", [-5.0, 900.0])
def test_implausible_mode_switch_fails(switch):
    core, fitted = core_re(switch)
    with pytest.raises(BenchError, match="to the MODE switch"):
        model.mode_switch(core, fitted)


# BOW
def test_bows_at_the_corner_supply():
    # Circuit: 1.2 V + 2 uV/C + 1e-8 (T - 35)^2 bows by 12.25 uV; the model bows by 5e-9 * 35^2 = 6.125 uV.
    temps = range(0, 71)
    curves = {3.0: {temp: 1.0 for temp in temps}, 3.3: {temp: 1.2 + 2e-6 * temp + 1e-8 * (temp - 35) ** 2 for temp in temps}}
    fitted = {("ln", temp, 3.3, 16): 1.2 - 5e-9 * (temp - 35) ** 2 for temp in temps}
    model_bow, circuit_bow = model.bows(fitted, curves, 3.3, 16)
    assert model_bow == pytest.approx(6.125e-6, rel=1e-6)
    assert circuit_bow == pytest.approx(12.25e-6, rel=1e-6)


def test_bow_needs_the_corner_supply_and_every_temperature():
    curves = {3.3: {temp: 1.2 for temp in range(0, 71)}}
    fitted = {("ln", temp, 3.3, 16): 1.2 for temp in range(0, 71)}
    with pytest.raises(BenchError, match="not at the corner's 3.6 V"):
        model.bows(fitted, curves, 3.6, 16)
    del fitted[("ln", 40, 3.3, 16)]
    with pytest.raises(BenchError, match="not run at 40 C"):
        model.bows(fitted, curves, 3.3, 16)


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
