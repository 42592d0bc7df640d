import math
import sys
from dataclasses import dataclass

from scipy import optimize

from model import core

TARGET = core.TARGET
CODES = core.CODES
T_NOMINAL = core.T_NOMINAL
ZERO_CELSIUS = core.ZERO_CELSIUS
READ_CODE = 0                       # tap code of the reads, pins 10000
SEARCH = (223.15, 408.15)           # K, the die temperatures the model is solved over

# READ LIMITS
READ_LIMITS = {
    "a": (0.2, 1.0),
    "b": (0.2, 1.0),
    "c": (0.2, 1.0),
    "vref": (0.9, 1.5),
    "verify": (0.9, 1.5),
}
DVBE_LIMITS = (0.040, 0.160)
OFFSET_LIMIT = 0.010
REQUIRED = ("a", "b", "c", "vref")


class ReadingError(ValueError):
    pass


class TrimError(ValueError):
    pass


@dataclass
class FirstPass:
    code: int
    die_temperature_k: float
    offset_v: float                 # b - a
    resistor_v: float               # b - c, across the delta-V_BE resistor
    scale: float                    # VREF read over the model's VREF at the die temperature
    at_nominal: list                # VREF at 27 C for every code, model scaled to the die
    at_die: list                    # the same at the die temperature

    @property
    def predicted_v(self):
        return self.at_nominal[self.code]

    @property
    def pins(self):
        return core.pin_text(self.code)


@dataclass
class FinalCode:
    code: int
    move: int
    step_v: float
    estimate_v: float               # VREF at 27 C that the verify read and the model give for the final code
    verify_error_steps: float
    verify_far: bool

    @property
    def pins(self):
        return core.pin_text(self.code)


# READINGS
def parse_readings(text):
    readings = {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ReadingError(f"line {number}: expected 'name value', got '{line}'")
        name, value = fields[0].lower(), fields[1]
        if name not in READ_LIMITS:
            raise ReadingError(f"line {number}: unknown reading '{fields[0]}'")
        if name in readings:
            raise ReadingError(f"line {number}: reading '{name}' given twice")
        try:
            number_value = float(value)
        except ValueError:
            raise ReadingError(f"line {number}: reading '{name}' is not a number: '{value}'") from None
        if not math.isfinite(number_value):
            raise ReadingError(f"line {number}: reading '{name}' is not a finite number: '{value}'")
        readings[name] = number_value
    return readings


def check_read(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ReadingError(f"reading '{name}' is not a number: {value!r}")
    low, high = READ_LIMITS[name]
    if not low <= value <= high:
        raise ReadingError(f"reading '{name}' = {value:.6g} V is outside {low} to {high} V")
    return float(value)


def check_readings(readings):
    missing = [name for name in REQUIRED if name not in readings]
    if missing:
        raise ReadingError("missing reading: " + ", ".join(missing))
    checked = {name: check_read(name, readings[name]) for name in REQUIRED}

    delta_vbe = checked["a"] - checked["c"]
    if not DVBE_LIMITS[0] <= delta_vbe <= DVBE_LIMITS[1]:
        raise ReadingError(f"a - c = {delta_vbe * 1e3:.3f} mV is outside {DVBE_LIMITS[0] * 1e3:.0f} to "
                           f"{DVBE_LIMITS[1] * 1e3:.0f} mV (reads swapped or a node not selected)")
    offset = checked["b"] - checked["a"]
    if abs(offset) > OFFSET_LIMIT:
        raise ReadingError(f"b - a = {offset * 1e3:.3f} mV is beyond {OFFSET_LIMIT * 1e3:.0f} mV")
    return checked


# TEMPERATURE
# The voltage across R1 at tap code 0 (pins 10000), B - C, is the model's delta-V_BE of Q1 and Q2 at that code's
# currents plus the amplifier's offset, and rises with temperature.
def die_temperature(model, resistor_v, code=READ_CODE):
    def excess(t):
        nodes = model.nodes(t, code)
        return nodes["b"] - nodes["c"] - resistor_v

    low, high = excess(SEARCH[0]), excess(SEARCH[1])
    if low > 0 or high < 0:
        raise ReadingError(f"b - c = {resistor_v * 1e3:.3f} mV is outside the model's {(low + resistor_v) * 1e3:.2f} "
                           f"to {(high + resistor_v) * 1e3:.2f} mV from {SEARCH[0] - ZERO_CELSIUS:.0f} to "
                           f"{SEARCH[1] - ZERO_CELSIUS:.0f} C")
    return optimize.brentq(excess, *SEARCH, xtol=1e-4)


# PREDICTION
def step_at(values, code):
    neighbour = code + 1 if code < CODES - 1 else code - 1
    return abs(values[neighbour] - values[code])


def nearest_code(values, target=TARGET):
    # ties go to the lower code
    return min(range(CODES), key=lambda code: (abs(values[code] - target), code))


# PROCEDURE
def first_pass(readings, model):
    checked = check_readings(readings)
    offset = checked["b"] - checked["a"]
    resistor = checked["b"] - checked["c"]

    # The model is solved with the die's own offset. Its TAP - B reads as a - b, because the tap is node A at code 0.
    # A second pass takes the block's offset at the die temperature that the first pass found.
    die = model.with_offset(-offset)
    temperature = die_temperature(die, resistor)
    die = model.with_offset(-offset, temperature)
    temperature = die_temperature(die, resistor)

    # What the model cannot know of the die (resistor ratios, V_BE spread) is taken as a gain from the VREF read.
    _, at_die = die.trim_code(temperature)
    scale = checked["vref"] / at_die[READ_CODE]
    _, at_nominal = die.trim_code(T_NOMINAL)
    at_die = [scale * value for value in at_die]
    at_nominal = [scale * value for value in at_nominal]

    code = nearest_code(at_nominal)
    if abs(at_nominal[code] - TARGET) > step_at(at_nominal, code):
        raise TrimError(f"1.200 V is outside the trim span: tap 0 reads {checked['vref']:.5f} V at "
                        f"{temperature - ZERO_CELSIUS:.1f} C, tap {code} is predicted at {at_nominal[code]:.5f} V")
    return FirstPass(code=code, die_temperature_k=temperature, offset_v=offset, resistor_v=resistor, scale=scale,
                     at_nominal=at_nominal, at_die=at_die)


def verify_move(first, verify_v):
    # The verify read is taken at the die temperature; its distance from the prediction there carries over to 27 C.
    verify_v = check_read("verify", verify_v)
    code = first.code
    shift = verify_v - first.at_die[code]
    estimate = {k: first.at_nominal[k] + shift for k in (code - 1, code, code + 1) if 0 <= k < CODES}
    final = min(estimate, key=lambda k: (abs(estimate[k] - TARGET), k != code))
    step = step_at(first.at_nominal, code)
    steps = abs(shift) / step
    # beyond 1.5 steps a single move may stop short of the nearest code
    return FinalCode(code=final, move=final - code, step_v=step, estimate_v=estimate[final],
                     verify_error_steps=steps, verify_far=steps > 1.5)


# COMMAND LINE
def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m model.tester READINGS MODEL", file=sys.stderr)
        return 2
    try:
        model = core.CoreModel.load(argv[2])
        with open(argv[1]) as handle:
            readings = parse_readings(handle.read())
        result = first_pass(readings, model)
        print(f"read_pins = {core.pin_text(READ_CODE)}")
        print(f"first_code = {result.code}")
        print(f"first_pins = {result.pins}")
        print(f"die_temperature_c = {result.die_temperature_k - ZERO_CELSIUS:.3f}")
        print(f"offset_mv = {result.offset_v * 1e3:.4f}")
        print(f"predicted_v = {result.predicted_v:.6f}")
        code = result.code
        if "verify" in readings:
            final = verify_move(result, readings["verify"])
            if final.verify_far:
                print(f"warning: verify read is {final.verify_error_steps:.2f} steps from the prediction",
                      file=sys.stderr)
            code = final.code
            print(f"estimate_v = {final.estimate_v:.6f}")
        print(f"code = {code}")
        print(f"pins = {core.pin_text(code)}")
    except OSError as error:
        print(f"error: cannot read {argv[1]}: {error.strerror}", file=sys.stderr)
        return 1
    except (ReadingError, TrimError, core.SweepError, core.CodeError, ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
