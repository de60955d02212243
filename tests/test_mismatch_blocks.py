import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import mismatch_blocks as blocks  # noqa: E402
from spice_run import BenchError  # noqa: E402

CELLS = """* two cells
.subckt captwin_core C1 B NE VSS
XQ1_0 C1 B NE VSS npn13G2 Nx=1
X12 NE net_1 VSS rppd l=4u w=1u postsim=1
C5 NE VSS 1f
.ends captwin_core

.subckt captwin_divider VREF B VSS
XRN[0] VREF B VSS rppd w=0.5u l=10u m=1 b=0
XCP1 B VSS cparasitic C=20f
.ends captwin_divider
"""


def lines_of(text):
    return [line for line in text.splitlines() if line.strip()]


# NETLIST
def test_all_leaves_the_netlist_as_it_is():
    text, kept, dropped = blocks.select_mismatch(CELLS, blocks.GROUP_BY_NAME["all"])
    assert text == CELLS
    assert (kept, dropped) == (3, 0)


def test_devices_outside_the_group_go_off_behind_a_shadow():
    text, kept, dropped = blocks.select_mismatch(CELLS, blocks.GROUP_BY_NAME["core_hbt"])
    assert (kept, dropped) == (1, 2)
    lines = lines_of(text)
    assert "XQ1_0 C1 B NE VSS npn13G2 Nx=1" in lines
    resistor = lines.index("X12 NE net_1 VSS rppd l=4u w=1u postsim=1 mm_ok=0")
    assert lines[resistor - 1] == "Xshadow_12 0 0 0 rppd l=4u w=1u postsim=1"
    divider = lines.index("XRN[0] VREF B VSS rppd w=0.5u l=10u m=1 b=0 mm_ok=0")
    assert lines[divider - 1] == "Xshadow_RN[0] 0 0 0 rppd w=0.5u l=10u m=1 b=0"


def test_plain_parts_stay_untouched():
    text, _, _ = blocks.select_mismatch(CELLS, blocks.GROUP_BY_NAME["none"])
    assert "XCP1 B VSS cparasitic C=20f" in lines_of(text)
    assert "C5 NE VSS 1f" in lines_of(text)


def test_core_resistors_leave_the_hbts_off():
    text, kept, dropped = blocks.select_mismatch(CELLS, blocks.GROUP_BY_NAME["core_res"])
    assert (kept, dropped) == (1, 2)
    assert "XQ1_0 C1 B NE VSS npn13G2 Nx=1 mm_ok=0" in lines_of(text)


def test_unknown_model_fails():
    text = CELLS.replace("cparasitic", "mystery")
    with pytest.raises(BenchError, match="mystery"):
        blocks.select_mismatch(text, blocks.GROUP_BY_NAME["none"])


def test_device_already_switched_fails():
    text = CELLS.replace("Nx=1", "Nx=1 mm_ok=1")
    with pytest.raises(BenchError, match="mm_ok"):
        blocks.select_mismatch(text, blocks.GROUP_BY_NAME["none"])


def test_continued_kit_device_fails():
    text = CELLS.replace("postsim=1", "\n+ postsim=1")
    with pytest.raises(BenchError, match="more than one line"):
        blocks.select_mismatch(text, blocks.GROUP_BY_NAME["none"])


def test_empty_group_fails():
    _, kept, dropped = blocks.select_mismatch(CELLS, blocks.GROUP_BY_NAME["switch"])
    with pytest.raises(BenchError, match="no kit device"):
        blocks.check_selection(blocks.GROUP_BY_NAME["switch"], kept, dropped)


# FIGURES
def test_slope_of_a_line():
    temps = list(range(0, 71))
    assert blocks.line_slope(temps, [1.2 + 2e-6 * (t - 27) for t in temps]) == pytest.approx(2e-6)


def test_slope_needs_two_points():
    with pytest.raises(ValueError):
        blocks.line_slope([27], [1.2])


def test_slope_against_a_bow():
    temps = list(range(0, 71))
    bow = [1.2 - 1e-6 * (t - 35) ** 2 for t in temps]
    sample = [vref + 1.2e-6 * (t - 27) for t, vref in zip(temps, bow)]
    assert blocks.slope_ppm(temps, sample, (temps, bow), 1.2) == pytest.approx(1.0)


def test_slope_against_a_bow_at_other_temperatures_fails():
    with pytest.raises(ValueError):
        blocks.slope_ppm([0, 1, 2], [1.2] * 3, ([0, 1, 3], [1.2] * 3), 1.2)


def test_summary_keeps_the_sign_of_the_worst():
    mean, sigma, worst = blocks.summary([1.0, -3.0, 2.0], 0.0)
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(2.6457513)
    assert worst == -3.0


def test_worst_code_is_farthest_from_nominal():
    assert blocks.summary([15, 20, 13], 16)[2] == 20


def test_seed_lists():
    assert blocks.parse_seeds("1-3,7") == (1, 2, 3, 7)
    with pytest.raises(Exception):
        blocks.parse_seeds("1-3,2")
