import math
import sys
from dataclasses import dataclass

# KIT AND DESIGN CONSTANTS
# npn13G2 in the kit's HBT model card: NF = 1.018, TNF = 1.5e-4, TNOM = 27 C. ngspice's VBIC scales the
# emission coefficient linearly, NF(T) = NF (1 + TNF (T - TNOM)), with T and TNOM in kelvin.
NF = 1.018
TNF = 1.5e-4
T_NOMINAL = 300.15                  # K
BOLTZMANN_OVER_CHARGE = 8.617333262e-5   # V/K
DENSITY_RATIO = 32                  # 1:8 emitters at 4:1 current
ZERO_CELSIUS = 273.15

TARGET = 1.200                      # V
CODES = 32
SPAN_LOW = -0.04                    # code 0 against the mid-code output
SPAN = 0.08                         # code 0 to code 31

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
    offset_v: float
    delta_vbe_v: float
    predicted_v: float


@dataclass
class FinalCode:
    code: int
    move: int
    step_v: float
    verify_error_steps: float
    verify_far: bool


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
def ideality(temperature_k):
    return NF * (1 + TNF * (temperature_k - T_NOMINAL))


def delta_vbe(temperature_k):
    return ideality(temperature_k) * BOLTZMANN_OVER_CHARGE * temperature_k * math.log(DENSITY_RATIO)


def die_temperature(delta_vbe_v):
    # delta-V_BE is quadratic in T through NF(T), so take the positive root
    scale = NF * BOLTZMANN_OVER_CHARGE * math.log(DENSITY_RATIO)
    quadratic = scale * TNF
    linear = scale * (1 - TNF * T_NOMINAL)
    return (-linear + math.sqrt(linear**2 + 4 * quadratic * delta_vbe_v)) / (2 * quadratic)


# PREDICTION
def code_fraction(code):
    return 1 + SPAN_LOW + code * SPAN / (CODES - 1)


def predict_vref(vref_code0, code):
    return vref_code0 * code_fraction(code) / code_fraction(0)


def step_at(vref, code):
    return vref / code_fraction(code) * SPAN / (CODES - 1)


def nearest_code(predict, target=TARGET):
    # ties go to the lower code
    best = None
    for code in range(CODES):
        distance = abs(predict(code) - target)
        if best is None or distance < best[1]:
            best = (code, distance)
    return best[0]


# PROCEDURE
def first_pass(readings, predict=predict_vref):
    checked = check_readings(readings)
    delta = checked["a"] - checked["c"]
    code = nearest_code(lambda k: predict(checked["vref"], k))
    predicted = predict(checked["vref"], code)
    if abs(predicted - TARGET) > step_at(predicted, code):
        raise TrimError(f"1.200 V is outside the trim span: code 0 reads {checked['vref']:.5f} V, "
                        f"code {code} is predicted at {predicted:.5f} V")
    return FirstPass(code=code, die_temperature_k=die_temperature(delta), offset_v=checked["b"] - checked["a"],
                     delta_vbe_v=delta, predicted_v=predicted)


def verify_move(code, verify_v, predicted_v=None):
    if not 0 <= code < CODES or int(code) != code:
        raise TrimError(f"code {code} is not a trim code")
    verify_v = check_read("verify", verify_v)
    step = step_at(verify_v, code)
    error = abs(verify_v - TARGET)
    move = 0
    if code < CODES - 1 and abs(verify_v + step - TARGET) < error:
        move = 1
    elif code > 0 and abs(verify_v - step - TARGET) < error:
        move = -1
    steps = 0.0 if predicted_v is None else abs(verify_v - predicted_v) / step
    # beyond 1.5 steps a single move may stop short of the nearest code
    return FinalCode(code=code + move, move=move, step_v=step, verify_error_steps=steps, verify_far=steps > 1.5)


# COMMAND LINE
def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.tester READINGS", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            readings = parse_readings(handle.read())
        result = first_pass(readings)
        print(f"first_code = {result.code}")
        print(f"die_temperature_c = {result.die_temperature_k - ZERO_CELSIUS:.3f}")
        print(f"offset_mv = {result.offset_v * 1e3:.4f}")
        code = result.code
        if "verify" in readings:
            final = verify_move(result.code, readings["verify"], result.predicted_v)
            if final.verify_far:
                print(f"warning: verify read is {final.verify_error_steps:.2f} steps from the prediction",
                      file=sys.stderr)
            code = final.code
        print(f"code = {code}")
    except OSError as error:
        print(f"error: cannot read {argv[1]}: {error.strerror}", file=sys.stderr)
        return 1
    except (ReadingError, TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
