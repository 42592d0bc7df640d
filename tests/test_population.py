import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("population", ROOT / "benches" / "population.py")
population = importlib.util.module_from_spec(spec)
spec.loader.exec_module(population)

LOG = """code = {code}
offset_mv = 0.125
die_temp_c = 25.7
vref_error_pct = {error}
tc_ppm = {tc}
vref_min_v = 1.1990
vref_max_v = 1.2010
model_code = {code}
model_error_pct = 0.04
model_tc_ppm = {tc}
model_agreement_mv = 0.2
"""


def run(folder):
    sys.argv = ["population.py", str(folder)]
    return population.main()


def write_sample(folder, number, code=16, error=0.05, tc=10.0, text=None):
    sample = folder / "spec" / "population" / f"tt_temp_27_sample_{number}"
    sample.mkdir(parents=True)
    (sample / "command.log").write_text(text if text is not None else LOG.format(code=code, error=error, tc=tc))


def test_statistics_known_answer():
    mean, sigma = population.statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944, rel=1e-6)


@pytest.mark.parametrize("errors", [(0.02, -0.2, 0.1), (0.1, -0.2, 0.02)])
def test_worst_error_is_largest_magnitude_in_either_order(tmp_path, capsys, errors):
    for number, error in enumerate(errors, start=1):
        write_sample(tmp_path, number, error=error)
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    assert "| vref_error_pct (%) | -0.2 |" in out


def test_samples_sorted_by_number(tmp_path, capsys):
    for number in (10, 2, 1):
        write_sample(tmp_path, number, code=number)
    run(tmp_path)
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| ") and line[2].isdigit()]
    assert [line.split("|")[1].strip() for line in lines] == ["1", "2", "10"]


def test_missing_or_garbled_sample_is_a_failure(tmp_path, capsys):
    write_sample(tmp_path, 1)
    write_sample(tmp_path, 2, text="code = 16\n")
    (tmp_path / "spec" / "population" / "tt_temp_27_sample_3").mkdir()
    assert run(tmp_path) == 1
    out = capsys.readouterr().out
    assert "sample 2: offset_mv printed 0 times" in out
    assert "sample 3: no command.log" in out


def test_garbled_figure_is_a_failure(tmp_path, capsys):
    write_sample(tmp_path, 1, text=LOG.format(code=16, error="0.05%", tc=10.0))
    write_sample(tmp_path, 2, text=LOG.format(code=16, error=0.05, tc="nan"))
    assert run(tmp_path) == 1
    out = capsys.readouterr().out
    assert "sample 1: vref_error_pct is not a number: 0.05%" in out
    assert "sample 2: tc_ppm = nan" in out


def test_no_samples_stops(tmp_path):
    with pytest.raises(SystemExit):
        run(tmp_path)


@pytest.mark.parametrize("errors", [(0.05, 0.02), (0.02, 0.05)])
def test_model_against_transistors_in_either_order(tmp_path, capsys, errors):
    # the model prints 0.04% for every sample, so the differences are -0.01 and +0.02
    for number, error in enumerate(errors, start=1):
        write_sample(tmp_path, number, error=error)
    assert run(tmp_path) == 0
    out = capsys.readouterr().out
    assert "| model_error_pct - vref_error_pct (%) | 0.02 | 0.005 |" in out
    assert "equals the tester's in 2 of 2 samples" in out
