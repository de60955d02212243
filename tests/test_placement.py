import math
import re
from fractions import Fraction
from pathlib import Path

import pytest

from placement import (
    MapError,
    lone_parts,
    loose_shares,
    main,
    open_sides,
    problems,
    read_map,
    resistor_offsets,
    site_problems,
    tcl_text,
    transistor_offsets,
)
from script_run import run_python

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORE_MAP = ROOT / "layout" / "captwin_core.map"
SCRIPT = ROOT / "scripts" / "placement.py"


def run_script(*arguments):
    return run_python(SCRIPT, *arguments)


# THE CORE MAP
def test_core_map_passes():
    placement = read_map(CORE_MAP)
    assert problems(placement) == []
    assert lone_parts(placement) == []


def test_core_map_counts():
    placement = read_map(CORE_MAP)
    units = [key for row in placement.array for key in row]
    assert units.count("1") == 4
    assert units.count("2") == 32
    assert units.count("-") == 28


def test_core_centroids_coincide():
    placement = read_map(CORE_MAP)
    assert transistor_offsets(placement) == {("Q1", "Q2"): 0.0}
    assert site_problems(placement) == []
    offsets = resistor_offsets(placement)
    # R1 and RE share the rppd 1 x 4 um row and the rhigh 0.5 x 34.26 um row
    assert sorted(offsets) == [(0, ("rppd", 1.0, 4.0)), (5, ("rhigh", 0.5, 34.26))]
    assert offsets[(0, ("rppd", 1.0, 4.0))] == pytest.approx(0.0, abs=1e-12)
    # 11 RB units among 58 cannot mirror, so RB sits 1/22 of a step right of the row's centre
    assert offsets[(5, ("rhigh", 0.5, 34.26))] == pytest.approx(Fraction(1, 22) * Fraction(58, 47))


def test_core_rsil_share_stands_with_re():
    placement = read_map(CORE_MAP)
    # one row of its own, right under the RA and RC row
    rows = {row for row, keys in enumerate(placement.rows) for key in keys if key == "s"}
    assert rows == {1}
    assert placement.resistors["s"].part == "RE"
    assert placement.rows[1][0] == placement.rows[1][-1] == "-"
    assert loose_shares(placement) == []


def test_core_map_script_writes_tcl(tmp_path):
    target = tmp_path / "map.tcl"
    result = run_script(CORE_MAP, "--tcl", target)
    assert result.returncode == 0, result.stderr
    text = target.read_text()
    assert text == tcl_text(read_map(CORE_MAP))
    assert "1 {Q1 C1 B NE}" in text
    assert "s {RS rsil 0.5 62 re_sil re_short RE}" in text
    assert "x {RCX rppd 1 0.5 re_short RE1 RE}" in text


# MISPLACED UNITS
def test_q1_in_a_corner_fails():
    placement = read_map(CASES / "map_q1_corner.map")
    # Q1 centroid at column 1.5, row 1.5; Q2 at 120 / 32 = 3.75 on both axes
    offset = transistor_offsets(placement)[("Q1", "Q2")]
    assert offset == pytest.approx(2.25 * math.sqrt(2))
    assert problems(placement) == [
        "Q1 is not exactly the centre site (rows 3-4, columns 3-4)",
        "Q1 and Q2 centroids are 3.18 grid steps apart",
    ]


def test_one_q1_unit_swapped_fails():
    placement = read_map(CASES / "map_q1_swapped.map")
    # Q1 centroid at 4, 4; Q2 at 110 / 32 = 3.4375 on both axes, under one grid step
    offset = transistor_offsets(placement)[("Q1", "Q2")]
    assert offset == pytest.approx(0.5625 * math.sqrt(2))
    assert problems(placement) == [
        "site at rows 3-4, columns 3-4 mixes Q1 and Q2",
        "site at rows 5-6, columns 5-6 mixes Q1 and Q2",
        "Q1 is not exactly the centre site (rows 3-4, columns 3-4)",
        "Q1 and Q2 centroids are 0.80 grid steps apart",
    ]


def test_q1_on_the_corners_fails():
    placement = read_map(CASES / "map_q1_corners.map")
    # the centroids meet, so only the sites show the fault
    assert transistor_offsets(placement) == {("Q1", "Q2"): 0.0}
    assert problems(placement) == [
        "site at rows 1-2, columns 1-2 mixes Q1 and Q2",
        "site at rows 1-2, columns 5-6 mixes Q1 and Q2",
        "site at rows 5-6, columns 1-2 mixes Q1 and Q2",
        "site at rows 5-6, columns 5-6 mixes Q1 and Q2",
        "Q1 is not exactly the centre site (rows 3-4, columns 3-4)",
    ]


def test_gathered_resistors_fail():
    placement = read_map(CASES / "map_resistors_apart.map")
    # R1 at slots 1 and 2, RE at 3 to 6
    assert resistor_offsets(placement) == {(0, ("rppd", 1.0, 4.0)): pytest.approx(3.0)}
    assert len(problems(placement)) == 1


def test_resistors_in_rows_of_their_own_fail():
    placement = read_map(CASES / "map_resistors_split.map")
    assert resistor_offsets(placement) == {}
    assert lone_parts(placement) == [(0, ("rppd", 1.0, 4.0)), (1, ("rppd", 1.0, 4.0))]
    assert len(problems(placement)) == 2


# RSIL SHARE OF RE
def test_rsil_share_away_from_rc_fails():
    placement = read_map(CASES / "map_share_apart.map")
    assert loose_shares(placement) == [(2, ("rsil", 0.5, 58.0))]
    assert problems(placement) == [
        "resistor row 2: rsil 0.5 x 58 um units of RE are not beside the interleaved row they continue"
    ]


def test_rsil_share_beside_the_rhigh_row_fails():
    placement = read_map(CASES / "map_share_beside_rhigh.map")
    # RD interleaves with RB on both sides, but RS continues RC
    assert loose_shares(placement) == [(3, ("rsil", 0.5, 58.0))]
    assert len(problems(placement)) == 1


def test_rsil_row_without_dummies_fails():
    placement = read_map(CASES / "map_share_row_open.map")
    assert loose_shares(placement) == []
    assert problems(placement) == [
        "resistor row 1 left is not closed by dummies",
        "resistor row 1 right is not closed by dummies",
    ]


# OPEN DUMMY RINGS
def test_missing_array_dummy_fails():
    placement = read_map(CASES / "map_array_dummy_missing.map")
    assert open_sides(placement) == ["array right"]
    assert problems(placement) == ["array right is not closed by dummies"]


def test_missing_row_dummy_fails():
    placement = read_map(CASES / "map_row_dummy_missing.map")
    assert open_sides(placement) == ["resistor row 0 right"]


@pytest.mark.parametrize(
    "name",
    [
        "map_q1_corner.map",
        "map_q1_swapped.map",
        "map_q1_corners.map",
        "map_resistors_apart.map",
        "map_resistors_split.map",
        "map_array_dummy_missing.map",
        "map_row_dummy_missing.map",
        "map_share_apart.map",
        "map_share_beside_rhigh.map",
        "map_share_row_open.map",
    ],
)
def test_script_refuses_a_bad_placement(name, tmp_path):
    target = tmp_path / "map.tcl"
    result = run_script(CASES / name, "--tcl", target)
    assert result.returncode == 1
    assert "placement:" in result.stderr
    assert not target.exists()


# MISSING OR GARBLED MAPS
@pytest.mark.parametrize(
    "name, message",
    [
        ("map_ragged.map", "7 units, the first array row has 8"),
        ("map_unknown_key.map", "key 'b' is not in [resistors]"),
        ("map_bad_length.map", "l '4um' is not a positive length"),
        ("map_no_rows.map", "section [rows] is missing or empty"),
        ("map_binary.map", "not a text file"),
        ("no_such.map", "no such file"),
    ],
)
def test_garbled_map_is_refused(name, message):
    with pytest.raises(MapError, match=re.escape(message)):
        read_map(CASES / name)


def test_script_fails_on_a_missing_map(tmp_path):
    result = run_script(CASES / "no_such.map", "--tcl", tmp_path / "map.tcl")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_main_returns_error_codes():
    assert main([str(CORE_MAP)]) == 0
    assert main([str(CASES / "map_q1_corner.map")]) == 1
    assert main([str(CASES / "map_ragged.map")]) == 2
