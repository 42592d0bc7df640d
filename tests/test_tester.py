import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tester"
sys.path.insert(0, str(ROOT))

from model import tester  # noqa: E402

READS = {"a": 0.608091, "b": 0.608091, "c": 0.513851, "vref": 1.148212}


def run_command(case, model_file):
    return subprocess.run([sys.executable, "-m", "model.tester", str(CASES / case), str(model_file)], cwd=ROOT,
                          capture_output=True, text=True)


# A STAND-IN CORE WITH KNOWN ANSWERS
# B - C is 0.3 mV/K times T plus the offset B - A, and VREF rises 3.1 mV a code with a TC of 1000 ppm/K, so a die
# temperature taken wrongly moves the code by several steps.
class LineCore:
    SLOPE = 0.3e-3                  # V/K

    def __init__(self, base=1.152, offset=0.0):
        self.base = base
        self.offset = offset

    def with_offset(self, tap_minus_b, temperature=tester.T_NOMINAL):
        return LineCore(self.base, -tap_minus_b)

    def nodes(self, t, code):
        vref = (self.base + 0.0031 * code) * (1 + 1e-3 * (t - tester.T_NOMINAL))
        return {"vref": vref, "a": 0.62, "b": 0.62 + self.offset, "c": 0.62 - self.SLOPE * t}

    def trim_code(self, t):
        values = [self.nodes(t, code)["vref"] for code in range(tester.CODES)]
        return tester.nearest_code(values), values


def line_reads(celsius, offset=0.0, gain=1.0, base=1.152):
    kelvin = celsius + tester.ZERO_CELSIUS
    nodes = LineCore(base, offset).nodes(kelvin, 0)
    return {"a": nodes["a"], "b": nodes["b"], "c": nodes["c"], "vref": gain * nodes["vref"]}


# TEMPERATURE
@pytest.mark.parametrize("celsius", [-40.0, 17.0, 37.0, 125.0])
def test_temperature_from_the_resistor_read(celsius):
    found = tester.first_pass(line_reads(celsius), LineCore()).die_temperature_k
    assert found - tester.ZERO_CELSIUS == pytest.approx(celsius, abs=1e-3)


@pytest.mark.parametrize("offset", [-0.2e-3, 0.2e-3])
def test_temperature_takes_the_offset_out(offset):
    # a sign slip lands 2 x 0.2 mV / 0.3 mV/K = 1.3 K off
    result = tester.first_pass(line_reads(37.0, offset), LineCore())
    assert result.offset_v == pytest.approx(offset, abs=1e-12)
    assert result.die_temperature_k - tester.ZERO_CELSIUS == pytest.approx(37.0, abs=1e-3)


def test_temperature_outside_the_model_fails():
    with pytest.raises(tester.ReadingError, match="outside the model"):
        tester.first_pass({"a": 0.62, "b": 0.62, "c": 0.47, "vref": 1.152}, LineCore())


# CODE FROM THE MODEL
def test_code_known_answer():
    # 1.152 + 15 x 3.1 mV = 1.1985 V lies nearer 1.200 V than 1.2016 V
    result = tester.first_pass(line_reads(27.0), LineCore())
    assert result.code == 15
    assert result.scale == pytest.approx(1.0, abs=1e-12)
    assert result.predicted_v == pytest.approx(1.1985, abs=1e-9)


def test_code_is_for_27c_when_read_at_37c():
    # taking the die at 27 C would read a 1% gain and pick code 12
    result = tester.first_pass(line_reads(37.0), LineCore())
    assert result.code == 15
    assert result.at_die[15] == pytest.approx(1.1985 * 1.01, abs=1e-9)


@pytest.mark.parametrize("gain, code", [(0.998, 16), (1.005, 14)])
def test_die_gain_moves_the_code_both_ways(gain, code):
    result = tester.first_pass(line_reads(27.0, gain=gain), LineCore())
    assert result.scale == pytest.approx(gain, abs=1e-12)
    assert result.code == code


def test_ties_go_to_the_lower_code():
    assert tester.nearest_code([0.75 + 0.5 * code for code in range(tester.CODES)], target=1.0) == 0
    assert tester.nearest_code([2.0 - 0.5 * code for code in range(tester.CODES)], target=1.0) == 2


def test_unreachable_target_fails():
    with pytest.raises(tester.TrimError, match="outside the trim span"):
        tester.first_pass(line_reads(27.0, gain=0.9), LineCore())


# SYNTHETIC CORE
@pytest.mark.parametrize("celsius", [17.0, 27.0, 37.0])
def test_core_reads_give_the_same_code_at_any_temperature(core_model, celsius):
    nodes = core_model.nodes(celsius + tester.ZERO_CELSIUS, 0)
    reads = {name: nodes[name] for name in ("a", "b", "c", "vref")}
    result = tester.first_pass(reads, core_model)
    assert result.die_temperature_k - tester.ZERO_CELSIUS == pytest.approx(celsius, abs=0.01)
    assert result.code == core_model.trim_code()[0]
    assert result.scale == pytest.approx(1.0, abs=1e-6)


def test_core_offset_read_enters_the_model(core_model):
    # B held 0.1 mV above the tap raises the PTAT current, and VREF by about 0.9 mV through the core's gain
    die = core_model.with_offset(-1e-4)
    nodes = die.nodes(310.15, 0)
    assert nodes["vref"] - core_model.nodes(310.15, 0)["vref"] == pytest.approx(0.0009, rel=0.3)
    result = tester.first_pass({name: nodes[name] for name in ("a", "b", "c", "vref")}, core_model)
    assert result.offset_v == pytest.approx(1e-4, abs=1e-9)
    assert result.die_temperature_k == pytest.approx(310.15, abs=0.01)
    assert result.scale == pytest.approx(1.0, abs=1e-6)


def test_a_and_c_swapped_fails():
    with pytest.raises(tester.ReadingError, match="a - c"):
        tester.first_pass({**READS, "a": READS["c"], "c": READS["a"]}, LineCore())


def test_a_and_b_swapped_flips_the_offset():
    reads = {**READS, "b": READS["a"] + 1e-4}
    result = tester.first_pass({**reads, "a": reads["b"], "b": reads["a"]}, LineCore())
    assert result.offset_v == pytest.approx(-1e-4, abs=1e-12)


def test_vref_and_a_swapped_fails():
    with pytest.raises(tester.ReadingError):
        tester.first_pass({**READS, "a": READS["vref"], "vref": READS["a"]}, LineCore())


def test_large_offset_fails():
    with pytest.raises(tester.ReadingError, match="b - a"):
        tester.first_pass({**READS, "b": READS["a"] + 0.02}, LineCore())


@pytest.mark.parametrize("name, value", [("a", 0.19), ("a", 1.01), ("c", 0.15), ("vref", 0.89), ("vref", 1.51)])
def test_read_out_of_range_fails(name, value):
    with pytest.raises(tester.ReadingError, match=name):
        tester.first_pass({**READS, name: value}, LineCore())


@pytest.mark.parametrize("millivolts", [39.0, 161.0])
def test_delta_vbe_out_of_range_fails(millivolts):
    with pytest.raises(tester.ReadingError, match="a - c"):
        tester.first_pass({**READS, "c": READS["a"] - millivolts * 1e-3}, LineCore())


@pytest.mark.parametrize("name", ["a", "b", "c", "vref"])
def test_missing_read_fails(name):
    readings = {key: value for key, value in READS.items() if key != name}
    with pytest.raises(tester.ReadingError, match="missing"):
        tester.first_pass(readings, LineCore())


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "0.6", None, True])
def test_non_number_read_fails(value):
    with pytest.raises(tester.ReadingError):
        tester.first_pass({**READS, "b": value}, LineCore())


# VERIFY READ
# With base 1.1535 V, code 15 sits at 1.2000 V at 27 C; the reads are taken at 37 C.
def centred_pass():
    result = tester.first_pass(line_reads(37.0, base=1.1535), LineCore(base=1.1535))
    assert result.code == 15
    return result


@pytest.mark.parametrize("steps, code", [(0.6, 14), (0.4, 15), (-0.4, 15), (-0.6, 16)])
def test_verify_moves_both_ways(steps, code):
    first = centred_pass()
    final = tester.verify_move(first, first.at_die[15] + steps * 0.0031)
    assert final.code == code
    assert final.move == code - 15
    assert final.verify_error_steps == pytest.approx(abs(steps), rel=1e-6)
    assert final.estimate_v == pytest.approx(1.1535 + 0.0031 * code + steps * 0.0031, abs=1e-9)


def test_verify_stays_inside_the_codes():
    low = tester.first_pass(line_reads(27.0, base=1.2), LineCore(base=1.2))
    high = tester.first_pass(line_reads(27.0, base=1.2 - 31 * 0.0031), LineCore(base=1.2 - 31 * 0.0031))
    assert (low.code, high.code) == (0, 31)
    assert tester.verify_move(low, 1.2 + 0.002).code == 0
    assert tester.verify_move(low, 1.2 - 0.002).code == 1
    assert tester.verify_move(high, 1.2 - 0.002).code == 31
    assert tester.verify_move(high, 1.2 + 0.002).code == 30


def test_verify_far_from_prediction_is_flagged():
    first = centred_pass()
    assert tester.verify_move(first, first.at_die[15] + 2 * 0.0031).verify_far
    assert tester.verify_move(first, first.at_die[15] - 2 * 0.0031).verify_far
    assert not tester.verify_move(first, first.at_die[15] + 0.0031).verify_far


def test_verify_read_out_of_range_fails():
    with pytest.raises(tester.ReadingError, match="verify"):
        tester.verify_move(centred_pass(), 0.6)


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


def test_command_prints_the_code(model_file):
    run = run_command("typical.txt", model_file)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert "code = 17" in lines
    assert "pins = 00001" in lines
    assert "read_pins = 10000" in lines
    assert "offset_mv = 0.0000" in lines
    celsius = float(next(line for line in lines if line.startswith("die_temperature_c")).split()[-1])
    assert math.isclose(celsius, 37.0, abs_tol=0.01)


def test_command_applies_verify_read(model_file):
    run = run_command("typical_verify.txt", model_file)
    assert run.returncode == 0, run.stderr
    assert "first_code = 17" in run.stdout.splitlines()
    assert "first_pins = 00001" in run.stdout.splitlines()
    assert "code = 16" in run.stdout.splitlines()
    assert "pins = 00000" in run.stdout.splitlines()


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
def test_command_fails_plainly(model_file, case, message):
    run = run_command(case, model_file)
    assert run.returncode == 1
    assert "code =" not in run.stdout
    assert "pins =" not in run.stdout
    assert message in run.stderr
    assert "Traceback" not in run.stderr


def test_command_without_a_model_fails_plainly(tmp_path):
    garbled = tmp_path / "model.json"
    garbled.write_text('{"blocks": {}}')
    for model_file, message in ((tmp_path / "none.json", "model"), (garbled, "not a saved model")):
        run = run_command("typical.txt", model_file)
        assert run.returncode == 1
        assert message in run.stderr
        assert "Traceback" not in run.stderr
