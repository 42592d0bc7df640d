import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tester"
sys.path.insert(0, str(ROOT))

from model import tester  # noqa: E402

READS = {"a": 0.607300, "b": 0.607400, "c": 0.516050, "vref": 1.146100}


def run_command(case):
    return subprocess.run([sys.executable, "-m", "model.tester", str(CASES / case)], cwd=ROOT,
                          capture_output=True, text=True)


# TEMPERATURE
def test_delta_vbe_at_27c_is_91_25_mv():
    assert tester.delta_vbe(300.15) == pytest.approx(0.09125, abs=0.01e-3)


def test_temperature_from_91_25_mv_is_27c():
    assert tester.die_temperature(0.09125) - tester.ZERO_CELSIUS == pytest.approx(27.0, abs=0.5)


@pytest.mark.parametrize("celsius, millivolts", [(-40.0, 70.17), (125.0, 122.83)])
def test_temperature_at_range_ends(celsius, millivolts):
    # TNF moves these by about 1.5% at the ends, so a swapped sign lands about 6 K off
    assert tester.delta_vbe(celsius + tester.ZERO_CELSIUS) * 1e3 == pytest.approx(millivolts, abs=0.02)
    found = tester.die_temperature(millivolts * 1e-3) - tester.ZERO_CELSIUS
    assert found == pytest.approx(celsius, abs=0.1)


def test_temperature_inverts_delta_vbe():
    for kelvin in (233.15, 273.15, 300.15, 350.0, 398.15):
        assert tester.die_temperature(tester.delta_vbe(kelvin)) == pytest.approx(kelvin, abs=1e-6)


# PREDICTION
def test_prediction_span():
    assert tester.predict_vref(1.152, 0) == pytest.approx(1.152)
    assert tester.predict_vref(1.152, 31) == pytest.approx(1.248)
    middle = (tester.predict_vref(1.152, 15) + tester.predict_vref(1.152, 16)) / 2
    assert middle == pytest.approx(1.200, abs=1e-12)
    step = tester.predict_vref(1.152, 1) - tester.predict_vref(1.152, 0)
    assert step == pytest.approx(1.2 * 0.08 / 31)


@pytest.mark.parametrize("vref_code0, code", [(1.1521, 15), (1.1519, 16)])
def test_nearest_code_both_sides(vref_code0, code):
    # 1.152 puts 1.200 V half-way between codes 15 and 16
    assert tester.nearest_code(lambda k: tester.predict_vref(vref_code0, k)) == code


def test_nearest_code_at_the_ends():
    assert tester.nearest_code(lambda k: tester.predict_vref(1.200, k)) == 0
    assert tester.nearest_code(lambda k: tester.predict_vref(1.107, k)) == 31


def test_prediction_is_replaceable():
    result = tester.first_pass(READS, predict=lambda vref_code0, code: 1.19 + 0.001 * code)
    assert result.code == 10


# FIRST PASS
def test_first_pass_known_answer():
    result = tester.first_pass(READS)
    assert result.code == 17
    assert result.delta_vbe_v == pytest.approx(0.09125)
    assert result.die_temperature_k - tester.ZERO_CELSIUS == pytest.approx(27.0, abs=0.5)
    assert result.offset_v == pytest.approx(+0.0001)


def test_offset_sign_follows_b_minus_a():
    low = tester.first_pass({**READS, "b": READS["a"] - 0.0005})
    high = tester.first_pass({**READS, "b": READS["a"] + 0.0005})
    assert low.offset_v == pytest.approx(-0.0005)
    assert high.offset_v == pytest.approx(+0.0005)


def test_a_and_c_swapped_fails():
    with pytest.raises(tester.ReadingError, match="a - c"):
        tester.first_pass({**READS, "a": READS["c"], "c": READS["a"]})


def test_a_and_b_swapped_flips_the_offset():
    result = tester.first_pass({**READS, "a": READS["b"], "b": READS["a"]})
    assert result.offset_v == pytest.approx(-0.0001)


def test_vref_and_a_swapped_fails():
    with pytest.raises(tester.ReadingError):
        tester.first_pass({**READS, "a": READS["vref"], "vref": READS["a"]})


def test_large_offset_fails():
    with pytest.raises(tester.ReadingError, match="b - a"):
        tester.first_pass({**READS, "b": READS["a"] + 0.02})


def test_unreachable_target_fails():
    with pytest.raises(tester.TrimError, match="outside the trim span"):
        tester.first_pass({**READS, "vref": 1.0})


@pytest.mark.parametrize("name, value", [("a", 0.19), ("a", 1.01), ("c", 0.15), ("vref", 0.89), ("vref", 1.51)])
def test_read_out_of_range_fails(name, value):
    with pytest.raises(tester.ReadingError, match=name):
        tester.first_pass({**READS, name: value})


@pytest.mark.parametrize("millivolts", [39.0, 161.0])
def test_delta_vbe_out_of_range_fails(millivolts):
    with pytest.raises(tester.ReadingError, match="a - c"):
        tester.first_pass({**READS, "c": READS["a"] - millivolts * 1e-3})


@pytest.mark.parametrize("name", ["a", "b", "c", "vref"])
def test_missing_read_fails(name):
    readings = {key: value for key, value in READS.items() if key != name}
    with pytest.raises(tester.ReadingError, match="missing"):
        tester.first_pass(readings)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.6", None, True])
def test_non_number_read_fails(value):
    with pytest.raises(tester.ReadingError):
        tester.first_pass({**READS, "b": value})


# VERIFY READ
def test_verify_moves_down_when_high():
    step = tester.step_at(1.2, 17)
    assert tester.verify_move(17, 1.2 + 0.6 * step).code == 16
    assert tester.verify_move(17, 1.2 + 0.4 * step).code == 17


def test_verify_moves_up_when_low():
    step = tester.step_at(1.2, 17)
    assert tester.verify_move(17, 1.2 - 0.6 * step).code == 18
    assert tester.verify_move(17, 1.2 - 0.4 * step).code == 17


def test_verify_stays_inside_the_codes():
    assert tester.verify_move(31, 1.19).code == 31
    assert tester.verify_move(0, 1.21).code == 0
    assert tester.verify_move(0, 1.19).code == 1


def test_verify_known_answer():
    first = tester.first_pass(READS)
    final = tester.verify_move(first.code, 1.20196, first.predicted_v)
    assert (final.code, final.move) == (16, -1)
    assert final.step_v == pytest.approx(1.20196 / (0.96 + 17 * 0.08 / 31) * 0.08 / 31)
    assert not final.verify_far


def test_verify_far_from_prediction_is_flagged():
    first = tester.first_pass(READS)
    step = tester.step_at(first.predicted_v, first.code)
    assert tester.verify_move(first.code, first.predicted_v + 2 * step, first.predicted_v).verify_far
    assert tester.verify_move(first.code, first.predicted_v - 2 * step, first.predicted_v).verify_far
    assert not tester.verify_move(first.code, first.predicted_v + step, first.predicted_v).verify_far


@pytest.mark.parametrize("code", [-1, 32, 3.5])
def test_verify_rejects_a_bad_code(code):
    with pytest.raises(tester.TrimError):
        tester.verify_move(code, 1.2)


def test_verify_read_out_of_range_fails():
    with pytest.raises(tester.ReadingError, match="verify"):
        tester.verify_move(17, 0.6)


# READINGS FILE
def test_parse_accepts_comments_and_case():
    assert tester.parse_readings("# reads\nA 0.6\n\nvref 1.15  # code 0\n") == {"a": 0.6, "vref": 1.15}


@pytest.mark.parametrize("text, message", [
    ("a 0.6\na 0.6\n", "twice"),
    ("a zero\n", "not a number"),
    ("a nan\n", "not a finite"),
    ("a 0.6 V\n", "expected"),
    ("a\n", "expected"),
    ("vbe 0.6\n", "unknown"),
])
def test_parse_rejects_garbled_lines(text, message):
    with pytest.raises(tester.ReadingError, match=message):
        tester.parse_readings(text)


def test_command_prints_first_code():
    run = run_command("typical.txt")
    assert run.returncode == 0, run.stderr
    assert "code = 17" in run.stdout.splitlines()
    assert "offset_mv = 0.1000" in run.stdout.splitlines()
    celsius = float(next(line for line in run.stdout.splitlines() if line.startswith("die_temperature_c")).split()[-1])
    assert math.isclose(celsius, 27.0, abs_tol=0.5)


def test_command_applies_verify_read():
    run = run_command("typical_verify.txt")
    assert run.returncode == 0, run.stderr
    assert "first_code = 17" in run.stdout.splitlines()
    assert "code = 16" in run.stdout.splitlines()


@pytest.mark.parametrize("case, message", [
    ("swapped_a_c.txt", "a - c"),
    ("missing_c.txt", "missing reading: c"),
    ("duplicate_a.txt", "given twice"),
    ("garbled_b.txt", "not a number"),
    ("vref_out_of_range.txt", "vref"),
    ("vbe_out_of_range.txt", "'a'"),
    ("extra_field.txt", "expected"),
    ("no_such_file.txt", "cannot read"),
])
def test_command_fails_plainly(case, message):
    run = run_command(case)
    assert run.returncode == 1
    assert "code =" not in run.stdout
    assert message in run.stderr
    assert "Traceback" not in run.stderr
