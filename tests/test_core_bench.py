import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import core_tc  # noqa: E402
from spice_run import BenchError, Settings  # noqa: E402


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
    text = core_tc.deck_text(settings(tmp_path), "sweep", [("code_0", 0, 27)])
    assert "gservo b 0 cur='(i(vsense1) - i(vsense2)) * 1000'" in text


def test_code_sets_each_bit(tmp_path):
    text = core_tc.deck_text(settings(tmp_path), "sweep", [("code_18", 18, 27)])
    bits = [line for line in text.splitlines() if line.startswith("alterparam")]
    assert bits == ["alterparam bit0=0", "alterparam bit1=1", "alterparam bit2=0", "alterparam bit3=0", "alterparam bit4=1"]
