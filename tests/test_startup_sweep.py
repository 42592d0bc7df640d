import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import startup_sweep  # noqa: E402

LOG = """No. of Data Rows : 3266
v_end               =  1.200303e+00 from=  1.900000e-04 to=  2.000000e-04
t_settle            =  4.119692e-05
state_error_pct = 1.0364851804e-01
dvbe_mv = 7.6564900000e+01
released = 1.0000000000e+00
settle_us = 4.1196920000e+01
"""


def write_run(folder, name, text):
    run = folder / "spec" / "startup" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)
    return run


# LOG READING
def test_figures_of_a_settled_run(tmp_path):
    figures = startup_sweep.read_figures(write_run(tmp_path, "tt_temp_-20.0_vdd_3.3", LOG) / "run.log")
    assert figures["settle_us"] == pytest.approx(41.19692)
    assert figures["v_end"] == pytest.approx(1.200303)
    assert figures["dvbe_mv"] == pytest.approx(76.5649)


def test_missing_log_is_a_failed_run(tmp_path):
    assert startup_sweep.read_figures(tmp_path / "run.log") is None
    assert startup_sweep.verdict(None) == "run failed"


def test_log_without_settle_time_is_a_failed_run(tmp_path):
    garbled = LOG.replace("settle_us = 4.1196920000e+01", "settle_us = nan")
    assert startup_sweep.read_figures(write_run(tmp_path, "tt_temp_0.0_vdd_2.7", garbled) / "run.log") is None


# VERDICT
def test_dead_core_fails_and_a_settled_one_passes():
    assert startup_sweep.verdict({"settle_us": 1000.0}) == "FAIL"
    assert startup_sweep.verdict({"settle_us": 99.9}) == "pass"
    assert startup_sweep.verdict({"settle_us": 100.1}) == "FAIL"


# RUN NAMES
def test_conditions_from_run_folder_names():
    assert startup_sweep.run_folder_key("ss_cold_temp_-40.0_trim_0_vdd_2.7") == {"temp": "-40.0", "trim": "0", "vdd": "2.7"}
    assert startup_sweep.run_folder_key("ff_hot_temp_125.0_vdd_3.6") == {"temp": "125.0", "vdd": "3.6"}
    assert startup_sweep.run_folder_key("ss_cold_temp_-40.0_sample_7") == {"temp": "-40.0", "sample": "7"}
    with pytest.raises(ValueError):
        startup_sweep.run_folder_key("tt_temp")


# GRID TABLE
def test_grid_counts_every_failing_or_missing_case(tmp_path):
    write_run(tmp_path, "tt_temp_-40.0_vdd_2.7", LOG)
    write_run(tmp_path, "tt_temp_-40.0_trim_0_vdd_2.7", LOG.replace("4.1196920000e+01", "1.0000000000e+03"))
    lines, failures = startup_sweep.grid_table("tt", startup_sweep.collect(tmp_path))
    assert "| -40 | 2.7 | 41.2 | 1.2003 | 1000.0 | 1.2003 | pass / FAIL |" in lines
    assert failures == len(startup_sweep.TEMPERATURES) * len(startup_sweep.SUPPLIES)
