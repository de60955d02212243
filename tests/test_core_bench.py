import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import core_tc  # noqa: E402
from spice_run import BenchError, Settings  # noqa: E402

SWEEP_HEADER = " v-sweep v(b) i(vsense1) i(vsense2)\n"


def settings(tmp_path):
    return Settings(tmp_path, tmp_path / "header.sp", tmp_path / "core.spice", "tt", 3.3, "", {})


# RUNNING STATE
def test_running_core_passes():
    core_tc.check_running("point", 1.043, 5.0e-6, 5.001e-6)


@pytest.mark.parametrize(
    "vb, ic1, ic2",
    [
        (0.0, 1e-15, 1e-15),  # all off
        (1.043, 5.0e-8, 5.0e-8),  # a low-power level of current
        (1.6, 5.0e-6, 5.0e-6),  # bases far above the working point
        (1.043, 5.0e-6, 5.2e-6),  # servo left the currents apart
        (1.043, 5.2e-6, 5.0e-6),  # the same, the other way round
    ],
)
def test_other_states_fail(vb, ic1, ic2):
    with pytest.raises(BenchError):
        core_tc.check_running("point", vb, ic1, ic2)


# DECK
def test_servo_pulls_bases_down_when_q1_leads(tmp_path):
    text = core_tc.deck_text(settings(tmp_path), "sweep", "dc vcode 0 31 1")
    assert "gservo b 0 cur='(i(vsense1) - i(vsense2)) * 1000'" in text


@pytest.mark.parametrize("code", range(32))
def test_tap_ties_follow_the_binary_code(code):
    for bit in range(core_tc.TRIM_BITS):
        expression = core_tc.bit_of_code(bit).replace("v(code)", str(code))
        assert eval(expression, {"floor": math.floor}) == code >> bit & 1


def test_held_code_is_set(tmp_path):
    text = core_tc.deck_text(settings(tmp_path), "held", "dc temp 0 70 1", code=18)
    assert "vcode code 0 18" in text.splitlines()


# SWEEP FILES
def test_sweep_file_is_read(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP_HEADER + "0 1.0 5e-6 5e-6\n1 1.01 5.1e-6 5.1e-6\n", encoding="utf-8")
    assert core_tc.read_points(path, [0, 1]) == {0: (1.0, 5e-6, 5e-6), 1: (1.01, 5.1e-6, 5.1e-6)}


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(BenchError):
        core_tc.read_points(tmp_path / "sweep.txt", [0, 1])


@pytest.mark.parametrize(
    "body",
    [
        "0 1.0 5e-6 5e-6\n",  # a point short
        "0 1.0 5e-6 5e-6\n1 1.01 5.1e-6\n",  # a column short
        "0 1.0 5e-6 5e-6\n1 nope 5.1e-6 5.1e-6\n",  # garbled number
        "0 1.0 5e-6 5e-6\n2 1.01 5.1e-6 5.1e-6\n",  # a point the sweep never asked for
    ],
)
def test_garbled_sweep_file_fails(tmp_path, body):
    path = tmp_path / "sweep.txt"
    path.write_text(SWEEP_HEADER + body, encoding="utf-8")
    with pytest.raises(BenchError):
        core_tc.read_points(path, [0, 1])
