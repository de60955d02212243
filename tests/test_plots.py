from pathlib import Path

import pytest

from plots import PlotError, read_config, read_values, read_waveforms, table_rows
from script_run import run_python

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "plots.py"
HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text, encoding="utf-8")
    return path


def row_line(lines, name):
    matches = [line for line in lines if line.startswith(f"| {name} |")]
    assert len(matches) == 1
    return [cell.strip() for cell in matches[0].strip("|").split("|")]


# TABLE
def test_min_typical_max_over_corners(tmp_path):
    lines = ["psrr,ss_3v0_0c,54.5,dB,schematic", "psrr,tt_3v3_27c,56.4,dB,schematic", "psrr,ff_3v6_70c,56.7,dB,schematic"]
    values = read_values(write(tmp_path / "values.csv", HEADER + "\n".join(lines) + "\n"))
    cells = row_line(table_rows(read_config("captwin"), values), "psrr")
    assert cells[3:7] == ["54.5", "56.4", "56.7", "dB"]
    assert cells[7] == "at least 40"
    assert cells[8] == "extracted core, other cells schematic"


def test_samples_give_their_mean():
    values = {"vref_trim_mismatch": [(f"tt_3v3_27c sample {n}", v, "V", "schematic")
                                     for n, v in ((1, 1.198), (2, 1.202), (3, 1.203))]}
    cells = row_line(table_rows(read_config("captwin"), values), "vref_trim_mismatch")
    assert cells[2] == "tt, 30 samples"
    assert cells[3:6] == ["1.198", "1.201", "1.203"]


def test_row_without_values_is_not_run():
    cells = row_line(table_rows(read_config("captwin"), {}), "model")
    assert cells[3:6] == ["not run", "not run", "not run"]
    assert cells[8] == "model against the extracted core, other cells schematic"


def test_corner_without_values_is_named():
    values = {"noise": [("tt_3v3_27c", 193.1, "nV/rtHz", "schematic"), ("ff_3v6_70c", 197.3, "nV/rtHz", "schematic")]}
    cells = row_line(table_rows(read_config("captwin"), values), "noise")
    assert cells[2] == "tt, ss, ff; ss not run"
    assert cells[3:6] == ["193.1", "193.1", "197.3"]


def test_unit_must_match():
    values = {"noise": [("tt_3v3_27c", 1.9e-7, "V/rtHz", "schematic")]}
    with pytest.raises(PlotError, match="unit"):
        table_rows(read_config("captwin"), values)


# GARBLED AND MISSING INPUTS
def test_garbled_values(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "noise,tt_3v3_27c,nan-ish,nV/rtHz,schematic\n")
    with pytest.raises(PlotError, match="garbled"):
        read_values(path)


def test_values_without_header(tmp_path):
    path = write(tmp_path / "values.csv", "noise,tt_3v3_27c,193,nV/rtHz,schematic\n")
    with pytest.raises(PlotError, match="header"):
        read_values(path)


def test_waveform_columns_must_match(tmp_path):
    path = write(tmp_path / "noise.txt", " frequency  inoise_spectrum\n 100 1e-6\n 1000 2e-7\n")
    with pytest.raises(PlotError, match="columns"):
        read_waveforms(path, ["frequency", "onoise_spectrum"])


def test_waveform_needs_two_points(tmp_path):
    path = write(tmp_path / "psrr.txt", " frequency  psrr_db\n 10 56.5\n")
    with pytest.raises(PlotError, match="two points"):
        read_waveforms(path, ["frequency", "psrr_db"])


def test_missing_run_fails(tmp_path):
    datasheet = write(tmp_path / "datasheet.md", "<!-- BEGIN CHARACTERISTICS -->\n<!-- END CHARACTERISTICS -->\n")
    result = run_python(SCRIPT, tmp_path / "signoff", "--datasheet", datasheet, "--plots", tmp_path / "plots")
    assert result.returncode != 0
    assert "no such folder" in result.stderr

    (tmp_path / "signoff").mkdir()
    result = run_python(SCRIPT, tmp_path / "signoff", "--datasheet", datasheet, "--plots", tmp_path / "plots")
    assert result.returncode != 0
    assert "values.csv: no such file" in result.stderr
    assert datasheet.read_text(encoding="utf-8").count("\n") == 2
