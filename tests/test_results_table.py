"""The results table keeps each entry's corner and statistic, and never blanks a failing sample."""

import importlib.util
import sys
from pathlib import Path

import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))
spec = importlib.util.spec_from_file_location("results_table", SCRIPTS / "results_table.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

# one entry of each form that a sign-off run writes
VALUES = """row,where,value,unit,netlist
gain,tt,25.83,dB,schematic
f0_sp_l1,tt band=1,1575.42,MHz,schematic
gain,ss_hot,25.25,dB,schematic
gain_l1,ss_cold band=1,23.75,dB,schematic
phase_error_mismatch_l1,tt band=1 sample 1,14.79,deg,schematic
phase_error_mismatch_l1,tt band=1 sample 2,13.10,deg,schematic
startup_low_supply,ss_cold vdd=1.55 sample 1,2.08,us,schematic
startup_low_supply,ss_cold vdd=1.55 sample 2,2.37,us,schematic
gain_spread,ss_cold sample 1,26.9,dB,schematic
gain_spread,ss_cold sample 2,26.1,dB,schematic
stack_spread,"ss_cold, sigma/mean of 20 samples",0.03338,,schematic
"""

ROWS = {
    "gain": ("gain", "≥ 18", "dB", False),
    "gain_l1": ("gain_l1", "≥ 18", "dB", False),
    "f0_sp_l1": ("f0_sp_l1", "≥ 1575.4 and ≤ 1575.5", "MHz", True),
    "phase_error_mismatch_l1": ("phase_error_mismatch_l1", "≤ 8", "deg", True),
    "startup_low_supply": ("startup_low_supply", "≤ 10", "us", True),
    "gain_spread": ("gain_spread", "≥ 18", "dB", False),
    "stack_spread": ("stack_spread", "≤ 0.045", "", True),
}


@pytest.fixture
def table(case_path):
    path = case_path / "values.csv"
    path.write_text(VALUES)
    values, netlists = results.read_values(path)
    lines = results.rows_table(ROWS, values, netlists, ["lna_core"], "caption").splitlines()
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ")[2:2 + len(results.CORNERS)] for line in lines[4:]}


def test_plain_entries_under_their_corner(table):
    assert table["gain"] == ["25.83", "25.25", "", ""]
    assert table["gain_l1"] == ["", "", "23.75", ""]
    # a frequency in MHz keeps the digits that its window needs
    assert table["f0_sp_l1"] == ["1575.42", "", "", ""]


def test_failing_sampled_row_is_never_blank(table):
    # the worst of two samples against a maximum is the larger, at the corner where they ran
    assert table["phase_error_mismatch_l1"] == ["14.79 (worst of 2 samples)", "", "", ""]


def test_worst_sample_follows_the_bound(table):
    # against a minimum the worst sample is the smaller
    assert table["gain_spread"][2] == "26.1 (worst of 2 samples)"
    assert table["startup_low_supply"][2] == "vdd=1.55: 2.37 (worst of 2 samples)"


def test_statistic_keeps_its_name_and_corner(table):
    assert table["stack_spread"] == ["", "", "0.03338 (sigma/mean of 20 samples)", ""]


def test_unknown_corner_fails(case_path):
    path = case_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,nokit_corner,25.0,dB,schematic\n")
    values, netlists = results.read_values(path)
    with pytest.raises(SystemExit):
        results.rows_table({"gain": ("gain", "≥ 18", "dB", False)}, values, netlists, [], "caption")


def test_place_missing_fails(case_path):
    path = case_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,,25.0,dB,schematic\n")
    with pytest.raises(SystemExit):
        results.read_values(path)


def test_example_uses_the_decks_constant(case_path):
    # readings 6.324 mV apart with k = 0.5 give (6.324e-3 / (0.5 x 1.1384e-4)) = 111.1, 20.46 dB
    log = case_path / "run.log"
    log.write_text("reading_low_v = 0.425910\nreading_high_v = 0.419586\ngain_sim_db = 26.37\n")
    text = results.test_mode_example(log, "a run", 0.5)
    assert "     - 0.5 V/V^2" in text
    assert "= 111.1, or 20.46 dB" in text
    assert "     - 6.324 mV" in text
    assert "the reported gain is 26.48 dB" in text


def test_example_needs_every_reading(case_path):
    log = case_path / "run.log"
    log.write_text("reading_low_v = 0.425910\ngain_sim_db = 26.37\n")
    with pytest.raises(SystemExit):
        results.test_mode_example(log, "a run", 0.5)


def test_datasheet_constant_is_the_decks():
    # the worked example in the datasheet must use the constant that the detector runs include
    datasheet = (SCRIPTS.parent / "doc" / "datasheet.rst").read_text()
    example = datasheet.split(results.EXAMPLE_START)[1].split(results.EXAMPLE_END)[0]
    quoted = [line.split("-")[1].split()[0] for line in example.splitlines() if line.strip().endswith("V/V^2")]
    assert quoted == [f"{results.detector_constant():g}"]
