import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parent.parent / "benches"))

import make_cases  # noqa: E402
import trim  # noqa: E402
from spice_run import BenchError, Settings  # noqa: E402

CODES = range(32)


def cases():
    return SimpleNamespace(run_dir=CASES)


def settings(tmp_path, vdd=3.3):
    return Settings(tmp_path, tmp_path / "header.sp", tmp_path / "cells.spice", "tt_3v3_27c", vdd, "", {})


# RUNNING STATE
@pytest.mark.parametrize("mode, ic1", [(trim.LOW_NOISE, 4.95e-6), (trim.LOW_POWER, 45e-9)])
def test_running_core_passes(mode, ic1):
    trim.check_running("point", 1.2, ic1, mode)


@pytest.mark.parametrize(
    "vref, ic1, mode",
    [
        (0.0, 1e-15, trim.LOW_NOISE),  # all off
        (1.2, 5.0e-8, trim.LOW_NOISE),  # one-unit cascode section alone
        (1.2, 45e-9, trim.LOW_NOISE),  # low-power current in low-noise mode
        (1.2, 4.95e-6, trim.LOW_POWER),  # low-noise current in low-power mode
        (1.2, 1e-12, trim.LOW_POWER),
        (1.79, 4.95e-6, trim.LOW_NOISE),  # VREF above the working range
        (0.6, 4.95e-6, trim.LOW_NOISE),
    ],
)
def test_other_states_fail(vref, ic1, mode):
    with pytest.raises(BenchError):
        trim.check_running("point", vref, ic1, mode)


# SWEEP FILES
@pytest.mark.parametrize("name", ["dc_codes_ascending.txt", "dc_codes_descending.txt"])
def test_code_sweep_in_either_order(name):
    vref = trim.read_points(cases(), name, "v-sweep", CODES, trim.LOW_NOISE)
    assert list(vref) == list(CODES)
    assert vref[0] == pytest.approx(1.1507, abs=1e-9)
    assert vref[16] == pytest.approx(1.2003, abs=1e-9)
    assert vref[31] == pytest.approx(1.2468, abs=1e-9)


def test_supply_steps_match_within_rounding():
    vref = trim.read_points(cases(), "dc_supplies.txt", "v-sweep", trim.SUPPLIES_V, trim.LOW_NOISE)
    assert vref == {3.0: pytest.approx(1.19837), 3.3: pytest.approx(1.198891), 3.6: pytest.approx(1.199285)}


# VREFBUF
def test_buffer_column_is_read_apart_from_vref():
    vrefbuf = trim.read_points(cases(), "dc_supplies.txt", "v-sweep", trim.SUPPLIES_V, trim.LOW_NOISE, buffer=True)
    assert vrefbuf == {3.0: pytest.approx(1.20061), 3.3: pytest.approx(1.20112), 3.6: pytest.approx(1.20173)}


@pytest.mark.parametrize("name", ["dc_codes_ascending.txt", "dc_codes_descending.txt"])
def test_buffer_code_sweep_in_either_order(name):
    vrefbuf = trim.read_points(cases(), name, "v-sweep", CODES, trim.LOW_NOISE, buffer=True)
    assert vrefbuf[0] == pytest.approx(1.1511, abs=1e-9)
    assert vrefbuf[31] == pytest.approx(1.2472, abs=1e-9)


def test_buffer_off_fails_only_where_vrefbuf_is_read():
    vref = trim.read_points(cases(), "dc_codes_buffer_off.txt", "v-sweep", CODES, trim.LOW_NOISE)
    assert vref[9] == pytest.approx(1.1786, abs=1e-9)
    with pytest.raises(BenchError, match="9: VREFBUF"):
        trim.read_points(cases(), "dc_codes_buffer_off.txt", "v-sweep", CODES, trim.LOW_NOISE, buffer=True)


def test_farthest_vrefbuf_is_not_farthest_vref():
    from pick_trim import farthest

    vref = trim.read_points(cases(), "dc_supplies.txt", "v-sweep", trim.SUPPLIES_V, trim.LOW_NOISE)
    vrefbuf = trim.read_points(cases(), "dc_supplies.txt", "v-sweep", trim.SUPPLIES_V, trim.LOW_NOISE, buffer=True)
    assert farthest(list(vref.values()), trim.TARGET_V) == pytest.approx(1.19837)
    assert farthest(list(vrefbuf.values()), trim.TARGET_V) == pytest.approx(1.20173)


@pytest.mark.parametrize("vrefbuf", [0.0, 0.6, 1.79])
def test_buffer_away_from_its_range_fails(vrefbuf):
    with pytest.raises(BenchError, match="VREFBUF"):
        trim.check_buffer("point", vrefbuf)


def test_low_power_point():
    vref = trim.read_points(cases(), "dc_low_power.txt", "temp-sweep", [27], trim.LOW_POWER)
    assert vref == {27: pytest.approx(1.198583)}
    with pytest.raises(BenchError, match="VREFBUF"):
        trim.read_points(cases(), "dc_low_power.txt", "temp-sweep", [27], trim.LOW_POWER, buffer=True)
    with pytest.raises(BenchError, match="IC1"):
        trim.read_points(cases(), "dc_low_power.txt", "temp-sweep", [27], trim.LOW_NOISE)


@pytest.mark.parametrize(
    "name, message",
    [
        ("dc_codes_missing.txt", "no point at 7"),
        ("dc_codes_duplicate.txt", "two points at 7"),
        ("dc_codes_between.txt", "should not hold"),
        ("dc_codes_garbled.txt", "cannot read"),
        ("dc_codes_short_line.txt", "expected 4 columns"),
        ("dc_codes_other_vector.txt", "expected the columns"),
        ("dc_codes_no_buffer.txt", "expected the columns"),
        ("dc_codes_all_off.txt", "9: IC1"),
        ("dc_codes_half_started.txt", "9: IC1"),
    ],
)
def test_broken_sweeps_fail(name, message):
    with pytest.raises(BenchError, match=message):
        trim.read_points(cases(), name, "v-sweep", CODES, trim.LOW_NOISE)


def test_other_scale_fails():
    with pytest.raises(BenchError, match="expected the columns"):
        trim.read_points(cases(), "dc_codes_ascending.txt", "temp-sweep", CODES, trim.LOW_NOISE)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        trim.read_points(SimpleNamespace(run_dir=tmp_path), "codes.txt", "v-sweep", CODES, trim.LOW_NOISE)


# AGREEMENT
def test_agreement():
    trim.check_agreement("code 16", 1.1989, 1.19905, "meaning")
    with pytest.raises(BenchError):
        trim.check_agreement("code 16", 1.1989, 1.19915, "meaning")
    with pytest.raises(BenchError):
        trim.check_agreement("code 16", 1.19915, 1.1989, "meaning")


# DECKS
def test_drivers_follow_the_supply(tmp_path):
    text = trim.deck_text(settings(tmp_path), "code sweep", trim.LOW_NOISE, 16, 3.3, ["op"])
    lines = text.splitlines()
    assert "VSUP supply 0 dc 3.3" in lines
    assert "EMODE mode_drive 0 supply 0 1" in lines
    assert "BTRIM4 trim4_drive 0 v='v(supply) * (floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))'" in lines
    assert "VCODE code 0 dc 16" in lines
    assert "EBUFEN bufen_drive 0 supply 0 1" in lines
    assert f'.include "{trim.GUIDE}"' not in lines


def test_deck_loads_vrefbuf_after_the_circuit(tmp_path):
    lines = trim.deck_text(settings(tmp_path), "code sweep", trim.LOW_NOISE, 16, 3.3, ["op"]).splitlines()
    circuit = lines.index("XDUT VDD 0 VREF MODE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY BUFEN VREFBUF captwin")
    assert lines[circuit + 1] == "XADC VREFBUF adc_load cl_pf=200 idc=2u kicks=0"
    assert f'.include "{trim.ADC_LOAD}"' in lines
    low_power = trim.deck_text(settings(tmp_path), "low-power mode", trim.LOW_POWER, 16, 3.3, ["op"]).splitlines()
    assert "XADC VREFBUF adc_load cl_pf=200 idc=0 kicks=0" in low_power


def test_low_power_deck_guides_low_power(tmp_path):
    text = trim.deck_text(settings(tmp_path, 3.0), "low-power mode", trim.LOW_POWER, 9, 3.0, ["op"])
    lines = text.splitlines()
    assert "EMODE mode_drive 0 supply 0 0" in lines
    assert "VSUP supply 0 dc 3" in lines and "VCODE code 0 dc 9" in lines


def test_analysis_writes_vref_and_both_cascode_sections():
    lines = trim.analysis("dc temp 0 70 1", 27, "temps.txt")
    assert lines[0] == "option temp=27"
    assert lines[2] == f"let ic1 = {trim.IC1_PROBES[0]} + {trim.IC1_PROBES[1]}"
    assert lines[3] == "wrdata temps.txt v(vref) ic1 v(vrefbuf)"
    assert lines[-1] == "destroy all"


def test_analysis_writes_ready_over_vdd():
    lines = trim.analysis("dc temp 0 70 1", 27, "temps.txt")
    assert "let ready_share = v(ready) / v(vdd)" in lines
    assert "wrdata ready_temps.txt ready_share" in lines
    assert lines.index("wrdata ready_temps.txt ready_share") < lines.index("destroy all")


def test_deck_saves_ready_and_vdd(tmp_path):
    lines = trim.deck_text(settings(tmp_path), "code sweep", trim.LOW_NOISE, 16, 3.3, ["op"]).splitlines()
    saved = next(line for line in lines if line.startswith(".save")).split()
    assert "v(READY)" in saved and "v(VDD)" in saved


# OUTWARD SWEEPS
def test_outward_starts_both_halves_at_the_guide():
    down, up = trim.outward("temp", 27, 0, 70, 1)
    assert down[0] == "dc temp 27 0 -1" and up[0] == "dc temp 27 70 1"
    assert down[1][0] == 27 and down[1][-1] == 0 and len(down[1]) == 28
    assert up[1][0] == 27 and up[1][-1] == 70 and len(up[1]) == 44


def test_outward_at_the_end_of_the_range():
    down, up = trim.outward("vsup", 3.6, 3.0, 3.6, 0.3)
    assert down[1] == [3.6, 3.3, 3.0] and up[1] == [3.6]


def test_outward_refuses_a_start_off_the_grid():
    with pytest.raises(BenchError):
        trim.outward("vsup", 3.4, 3.0, 3.6, 0.3)


def test_halves_must_agree(tmp_path):
    sweep = trim.Sweep("supplies", "v-sweep", ("vsup", 3.3, 3.0, 3.6, 0.3))
    rows = {0: [(3.3, 1.2001), (3.0, 1.2000)], 1: [(3.3, 1.2001), (3.6, 1.2002)]}
    for index, points in rows.items():
        body = "".join(f" {level:.6e} {vref:.6e} 5.0e-06 {vref + 4e-4:.6e}\n" for level, vref in points)
        (tmp_path / f"supplies_{index}.txt").write_text(" v-sweep v(vref) ic1 v(vrefbuf)\n" + body, encoding="utf-8")
    vref = trim.read_outward(SimpleNamespace(run_dir=tmp_path), sweep, trim.LOW_NOISE)
    assert list(vref) == [3.0, 3.3, 3.6] and vref[3.6] == pytest.approx(1.2002)

    # the same start found in another state by the second half
    (tmp_path / "supplies_1.txt").write_text(
        " v-sweep v(vref) ic1 v(vrefbuf)\n 3.3e+00 1.2010e+00 5.0e-06 1.2014e+00\n 3.6e+00 1.2002e+00 5.0e-06 1.2006e+00\n",
        encoding="utf-8",
    )
    with pytest.raises(BenchError):
        trim.read_outward(SimpleNamespace(run_dir=tmp_path), sweep, trim.LOW_NOISE)


def test_buffer_halves_must_agree(tmp_path):
    sweep = trim.Sweep("supplies", "v-sweep", ("vsup", 3.3, 3.0, 3.6, 0.3))
    rows = {0: [(3.3, 1.2001, 1.2005), (3.0, 1.2000, 1.2004)], 1: [(3.3, 1.2001, 1.2005), (3.6, 1.2002, 1.2006)]}
    for index, points in rows.items():
        body = "".join(f" {level:.6e} {vref:.6e} 5.0e-06 {vrefbuf:.6e}\n" for level, vref, vrefbuf in points)
        (tmp_path / f"supplies_{index}.txt").write_text(" v-sweep v(vref) ic1 v(vrefbuf)\n" + body, encoding="utf-8")
    vrefbuf = trim.read_outward(SimpleNamespace(run_dir=tmp_path), sweep, trim.LOW_NOISE, buffer=True)
    assert vrefbuf == {3.0: pytest.approx(1.2004), 3.3: pytest.approx(1.2005), 3.6: pytest.approx(1.2006)}

    # VREF agrees at the shared start and VREFBUF does not
    (tmp_path / "supplies_1.txt").write_text(
        " v-sweep v(vref) ic1 v(vrefbuf)\n 3.3e+00 1.2001e+00 5.0e-06 1.2012e+00\n 3.6e+00 1.2002e+00 5.0e-06 1.2006e+00\n",
        encoding="utf-8",
    )
    trim.read_outward(SimpleNamespace(run_dir=tmp_path), sweep, trim.LOW_NOISE)
    with pytest.raises(BenchError):
        trim.read_outward(SimpleNamespace(run_dir=tmp_path), sweep, trim.LOW_NOISE, buffer=True)


# CASE FILES
def test_case_files_match_generator():
    expected = make_cases.dc_cases()
    assert sorted(path.name for path in CASES.glob("dc_*.txt")) == sorted(expected)
    for name, text in expected.items():
        assert (CASES / name).read_text(encoding="utf-8") == text, name


# SOLVER
def test_the_guide_goes_ahead_of_the_control_section():
    assert ".nodeset v(vref)" in trim.GUIDE.read_text(encoding="utf-8")
    text = "* deck\nr1 a 0 1\n.control\nop\n.endc\n.end\n"
    guide = f'.param mode=0 vdd=3\n.include "{trim.GUIDE}"\n.option sparse noopiter\n'
    assert trim.guided_sparse(text, 0, 3.0) == "* deck\nr1 a 0 1\n" + guide + ".control\nop\n.endc\n.end\n"


def test_sparse_needs_one_control_section():
    with pytest.raises(BenchError):
        trim.guided_sparse("* deck\nr1 a 0 1\n.end\n", 1, 3.3)
    with pytest.raises(BenchError):
        trim.guided_sparse("* deck\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n", 1, 3.3)


def test_option_goes_ahead_of_the_control_section():
    text = "* deck\nr1 a 0 1\n.control\nop\n.endc\n.end\n"
    assert trim.with_option(text, "sparse") == "* deck\nr1 a 0 1\n.option sparse\n.control\nop\n.endc\n.end\n"
    with pytest.raises(BenchError):
        trim.with_option("* deck\nr1 a 0 1\n.end\n", "sparse")


def test_relaxed_gmin_only_in_low_noise_mode():
    text = "* deck\n.control\nop\n.endc\n.end\n"
    low_noise = trim.solver_attempts("held", text, trim.LOW_NOISE, 3.3)
    assert [name for _, name, _ in low_noise] == ["held", "held_gmin", "held_sparse", "held_plain"]
    assert ".option gmin=1e-12\n.control" in low_noise[1][2]
    low_power = trim.solver_attempts("held", text, trim.LOW_POWER, 3.3)
    assert [name for _, name, _ in low_power] == ["held", "held_sparse", "held_plain"]


@pytest.mark.parametrize("failing, reached", [(0, "held"), (1, "held_gmin"), (2, "held_sparse"), (3, "held_plain")])
def test_solver_ladder(tmp_path, monkeypatch, failing, reached):
    runs = []

    def run_deck(settings, name, text, temps_c=None):
        runs.append(name)
        if len(runs) <= failing:
            raise BenchError(f"{name} found no operating point")

    monkeypatch.setattr(trim, "run_deck", run_deck)
    settings = SimpleNamespace(run_dir=tmp_path)
    text = "* deck\n.control\nop\n.endc\n.end\n"
    assert trim.solved(settings, "held", text, [27], lambda: runs[-1], trim.LOW_NOISE, 3.3) == reached


def test_solver_ladder_fails_loudly(tmp_path, monkeypatch):
    def run_deck(settings, name, text, temps_c=None):
        raise BenchError(f"{name} found no operating point")

    monkeypatch.setattr(trim, "run_deck", run_deck)
    with pytest.raises(BenchError, match="held_plain found no operating point"):
        trim.solved(SimpleNamespace(run_dir=tmp_path), "held", "* deck\n.control\nop\n.endc\n.end\n", [27], lambda: 0,
                    trim.LOW_NOISE, 3.3)


def test_written_files_are_found():
    text = "\n".join(trim.analysis("dc temp 27 0 -1", 27, "temps_0.txt") + trim.analysis("dc temp 27 70 1", 27, "temps_1.txt"))
    assert trim.WRITTEN_FILE.findall(text) == ["temps_0.txt", "ready_temps_0.txt", "temps_1.txt", "ready_temps_1.txt"]


# READY
def write_ready(path, scale, points):
    body = "".join(f" {level:.6e} {share:.6e}\n" for level, share in points)
    path.write_text(f" {scale} ready_share\n" + body, encoding="utf-8")


@pytest.mark.parametrize("order", [1, -1])
def test_ready_levels_in_either_order(tmp_path, order):
    points = [(3.0, 0.9999), (3.3, 0.0001), (3.6, 0.9998)][::order]
    write_ready(tmp_path / "ready_supplies_0.txt", "v-sweep", points)
    levels = trim.read_ready(SimpleNamespace(run_dir=tmp_path), "supplies_0.txt", "v-sweep", trim.SUPPLIES_V)
    assert levels == {3.0: pytest.approx(0.9999), 3.3: pytest.approx(0.0001), 3.6: pytest.approx(0.9998)}


@pytest.mark.parametrize("low_half", [0, 1])
def test_lowest_ready_from_either_half(tmp_path, low_half):
    sweep = trim.Sweep("temps", "temp-sweep", ("temp", 27, 0, 70, 1))
    for index, (_, wanted) in enumerate(trim.outward(*sweep.grid)):
        low = 0.02 if index == low_half else 0.97
        write_ready(tmp_path / f"ready_temps_{index}.txt", "temp-sweep", [(t, low if t == wanted[-1] else 0.999) for t in wanted])
    levels = trim.ready_outward(SimpleNamespace(run_dir=tmp_path), sweep)
    assert list(levels) == list(range(71))
    lowest = min(levels, key=levels.get)
    assert lowest == (0 if low_half == 0 else 70) and levels[lowest] == pytest.approx(0.02)
    assert levels[0 if low_half else 70] == pytest.approx(0.97)


def test_ready_missing_point_fails(tmp_path):
    write_ready(tmp_path / "ready_low_power_0.txt", "temp-sweep", [(27, 1.0)])
    with pytest.raises(BenchError, match="no point at 0"):
        trim.read_ready(SimpleNamespace(run_dir=tmp_path), "low_power_0.txt", "temp-sweep", [27, 0])


def test_ready_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        trim.read_ready(SimpleNamespace(run_dir=tmp_path), "low_power_0.txt", "temp-sweep", [27, 0])


def test_ready_garbled_fails(tmp_path):
    (tmp_path / "ready_low_power_0.txt").write_text(" temp-sweep ready_share\n 2.7e+01 nan\n 0.0e+00 1.0e+00\n", encoding="utf-8")
    with pytest.raises(BenchError, match="cannot read"):
        trim.read_ready(SimpleNamespace(run_dir=tmp_path), "low_power_0.txt", "temp-sweep", [27, 0])


@pytest.mark.parametrize("share", [3.3, -0.4])
def test_ready_in_volts_fails(tmp_path, share):
    write_ready(tmp_path / "ready_low_power_0.txt", "temp-sweep", [(27, share), (0, 1.0)])
    with pytest.raises(BenchError, match="outside its supply"):
        trim.read_ready(SimpleNamespace(run_dir=tmp_path), "low_power_0.txt", "temp-sweep", [27, 0])


def test_ready_other_vector_fails(tmp_path):
    (tmp_path / "ready_low_power_0.txt").write_text(" temp-sweep v(ready)\n 2.7e+01 3.3e+00\n 0.0e+00 3.3e+00\n", encoding="utf-8")
    with pytest.raises(BenchError, match="expected the columns"):
        trim.read_ready(SimpleNamespace(run_dir=tmp_path), "low_power_0.txt", "temp-sweep", [27, 0])
