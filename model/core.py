import dataclasses
import json
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

# KIT CONSTANTS
# npn13G2 in the kit's HBT model card: NF = 1.018, TNF = 1.5e-4, TNOM = 27 C. ngspice's VBIC scales the
# emission coefficient linearly, NF(T) = NF (1 + TNF (T - TNOM)), with T and TNOM in kelvin.
NF = 1.018
TNF = 1.5e-4
T_NOMINAL = 300.15                  # K
BOLTZMANN_OVER_CHARGE = 8.617333262e-5   # V/K
ZERO_CELSIUS = 273.15

# DEVICE COUNTS
Q1_UNITS = 32
Q2_UNITS = 256
Q4_UNITS = 16
CODES = 32
TARGET = 1.200                      # V

# SILICON BANDGAP
# Two laws that meet in value and slope at 300 K.
BANDGAP_KNEE = 300.0                # K
HOT_BANDGAP = (1.20595, -2.7325e-4)
COLD_BANDGAP = (1.1785, -9.025e-5, -3.05e-7)


class SweepError(ValueError):
    pass


class CodeError(ValueError):
    pass


# TRIM PINS
# The pin word is a two's-complement offset from the middle tap, so a cleared register (00000) selects tap 16
# and pins 10000 select tap 0.
PIN_OFFSET = 16


def checked_code(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < CODES:
        raise CodeError(f"{name} {value!r} is not a whole number from 0 to {CODES - 1}")
    return int(value)


def tap_code(pins):
    return (checked_code(pins, "pin word") + PIN_OFFSET) % CODES


def pin_word(code):
    return (checked_code(code, "tap code") - PIN_OFFSET) % CODES


def pin_text(code):
    # TRIM4 first, as the firmware writes the register
    return format(pin_word(code), "05b")


def bandgap(temperature):
    t = np.asarray(temperature, dtype=float)
    hot = HOT_BANDGAP[0] + HOT_BANDGAP[1] * t
    cold = COLD_BANDGAP[0] + COLD_BANDGAP[1] * t + COLD_BANDGAP[2] * t**2
    return np.where(t >= BANDGAP_KNEE, hot, cold)


def bandgap_slope(temperature):
    t = np.asarray(temperature, dtype=float)
    return np.where(t >= BANDGAP_KNEE, HOT_BANDGAP[1], COLD_BANDGAP[1] + 2 * COLD_BANDGAP[2] * t)


def extrapolated_bandgap(temperature):
    # tangent of V_G(T) carried back to 0 K
    return bandgap(temperature) - temperature * bandgap_slope(temperature)


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * np.asarray(temperature, dtype=float)


def ideality(temperature):
    return NF * (1 + TNF * (np.asarray(temperature, dtype=float) - T_NOMINAL))


# BASE-EMITTER VOLTAGE
# After Tsividis, "Accurate Analysis of Temperature Effects in I_C-V_BE Characteristics with Application to
# Bandgap Reference Sources", section II, with I_C = C T^eta exp((V_BE / NF(T) - V_G(T) - dV_G) / V_T). NF(T)
# divides V_BE alone, as in the kit's VBIC card, and the constant dV_G is added to the bandgap for the SiGe base.
def vbe_ideal(temperature, current, reference_vbe, reference_current, eta, offset=0.0, reference_t=T_NOMINAL,
              gap=bandgap):
    t = np.asarray(temperature, dtype=float)
    ratio = t / reference_t
    gap_t = gap(t) + offset
    gap_r = gap(reference_t) + offset
    reduced = reference_vbe / ideality(reference_t)
    return ideality(t) * (gap_t + ratio * (reduced - gap_r) - eta * thermal_voltage(t) * np.log(ratio)
                          + thermal_voltage(t) * np.log(np.asarray(current) / reference_current))


def fit_eta(temperature, vbe, current, reference_t=T_NOMINAL, with_offset=True):
    # V_BE(Tr) is taken from the sweep itself, so eta and dV_G enter linearly.
    t = np.asarray(temperature, dtype=float)
    vbe = np.asarray(vbe, dtype=float)
    current = np.asarray(current, dtype=float)
    reference_vbe = float(np.interp(reference_t, t, vbe))
    reference_current = float(np.interp(reference_t, t, current))
    base = vbe_ideal(t, current, reference_vbe, reference_current, 0.0, 0.0, reference_t)
    eta_column = -ideality(t) * thermal_voltage(t) * np.log(t / reference_t)
    columns = [eta_column]
    if with_offset:
        columns.append(ideality(t) * (1 - t / reference_t))
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), vbe - base, rcond=None)
    eta = float(solution[0])
    offset = float(solution[1]) if with_offset else 0.0
    return eta, offset, reference_vbe, reference_current


# TRANSISTORS OF THE CORE
# One unit law for Q1, Q2 and Q4. The collector-substrate junction of every unit takes a leakage that follows
# T^3 exp(-V_G/V_T), which matters for Q2 above 100 C.
@dataclass
class Device:
    eta: float
    offset: float                   # dV_G, V
    reference_vbe: float            # V at reference_current a unit and T_NOMINAL
    reference_current: float        # A a unit
    leakage: float                  # A a unit at T_NOMINAL

    def leak(self, temperature):
        t = np.asarray(temperature, dtype=float)
        shape = (t / T_NOMINAL)**3 * np.exp(extrapolated_bandgap(T_NOMINAL) / thermal_voltage(T_NOMINAL)
                                            - extrapolated_bandgap(T_NOMINAL) / thermal_voltage(t))
        return self.leakage * shape

    def vbe(self, temperature, current, units):
        collector = np.maximum(np.asarray(current) / units - self.leak(temperature), 1e-15)
        return vbe_ideal(temperature, collector, self.reference_vbe, self.reference_current, self.eta, self.offset)


def fit_device(temperature, vbe, current, units):
    eta, offset, reference_vbe, reference_current = fit_eta(temperature, vbe, current / units)

    def build(p):
        return Device(p[0], p[1], p[2], reference_current, p[3] * 1e-15)

    def residual(p):
        return build(p).vbe(temperature, current, units) - vbe

    found = optimize.least_squares(residual, [eta, offset, reference_vbe, 0.0], x_scale=[0.1, 0.01, 0.01, 1.0],
                                   method="lm")
    return build(found.x), float(np.max(np.abs(found.fun)))


def fit_devices(sweep, resistors, string_ohms):
    # Q1 and Q2 get their own laws, because a shared unit law leaves about 0.5 mV in delta-V_BE at 27 C, which
    # the PTAT gain makes 3 mV at the output.
    t = sweep["temperature"]
    q1_current = (sweep["x"] - sweep["a"]) / (resistors["ra"] + string_ohms)
    q2_current = (sweep["b"] - sweep["c"]) / resistors["r1"]
    q1, q1_error = fit_device(t, sweep["a"], q1_current, Q1_UNITS)
    q2, q2_error = fit_device(t, sweep["c"], q2_current, Q2_UNITS)
    return q1, q2, max(q1_error, q2_error)


def fit_curvature_device(sweep, q1, resistors, curvature):
    # Q4 runs near Q1's current density and takes Q1's law with a saturation current of its own, fitted on V_Z
    # with I4 from the bias block and the Rc current from the sweep.
    t = sweep["temperature"]
    current = curvature + (sweep["b"] - sweep["z"]) / resistors["rc"]

    def build(p):
        return dataclasses.replace(q1, reference_vbe=p[0])

    def residual(p):
        return build(p).vbe(t, current, Q4_UNITS) - sweep["z"]

    found = optimize.least_squares(residual, [q1.reference_vbe], method="lm")
    return build(found.x), float(np.max(np.abs(found.fun)))


# RESISTORS, STRING AND AMPLIFIER
@dataclass
class Blocks:
    temperature: np.ndarray         # K, rising
    resistors: dict                 # name -> ohms at each temperature
    string_ohms: np.ndarray         # TOP to A
    tap_fraction: np.ndarray        # [temperature, code], tap above A over TOP above A
    offset: np.ndarray              # V(TAP) - V(B) at balance

    def at(self, t):
        ohms = {name: float(np.interp(t, self.temperature, value)) for name, value in self.resistors.items()}
        fraction = np.array([np.interp(t, self.temperature, self.tap_fraction[:, k]) for k in range(CODES)])
        return (ohms, float(np.interp(t, self.temperature, self.string_ohms)), fraction,
                float(np.interp(t, self.temperature, self.offset)))


# CORE NODE EQUATIONS
@dataclass
class CoreModel:
    blocks: Blocks
    q1: Device
    q2: Device
    q4: Device
    curvature: np.ndarray           # I4 at each of blocks.temperature, A
    curvature_slope: np.ndarray     # dI4/dVREF through the replica, A/V
    reference_vref: np.ndarray      # VREF at which I4 was taken, V
    offset_shift: float = 0.0       # added to the amplifier's offset of the blocks, V

    # The replica Mz follows the output, so I4 moves with VREF: about 4% from code 16 to either end.
    def curvature_current(self, t, vref=None):
        i4 = float(np.interp(t, self.blocks.temperature, self.curvature))
        if vref is None:
            return i4
        reference = float(np.interp(t, self.blocks.temperature, self.reference_vref))
        return i4 + float(np.interp(t, self.blocks.temperature, self.curvature_slope)) * (vref - reference)

    def with_offset(self, tap_minus_b, temperature=T_NOMINAL):
        # a die whose amplifier balances at this TAP - B at the given temperature
        _, _, _, block_offset = self.blocks.at(temperature)
        return dataclasses.replace(self, offset_shift=tap_minus_b - block_offset)

    def solve(self, t, code, guess=None):
        ohms, string, fraction, offset = self.blocks.at(t)
        offset += self.offset_shift
        leg_a = ohms["ra"] + string

        def equations(v):
            x, a, b, c, z = v
            ia = (x - a) / leg_a
            ic = (b - c) / ohms["r1"]
            irc = (b - z) / ohms["rc"]
            irb = (x - b) / ohms["rb"]
            tap = a + fraction[code] * ia * string
            vref = x + ohms["rtop"] * (x / ohms["rbot"] + ia + irb)
            i4 = self.curvature_current(t, vref)
            return [
                (a - self.q1.vbe(t, ia, Q1_UNITS)) * 10,
                (c - self.q2.vbe(t, ic, Q2_UNITS)) * 10,
                (z - self.q4.vbe(t, i4 + irc, Q4_UNITS)) * 10,
                (irb - ic - irc) * 1e5,
                (tap - b - offset) * 10,
            ]

        start = guess if guess is not None else [1.03, 0.60, 0.61, 0.52, 0.63]
        solution, info, status, message = optimize.fsolve(equations, start, full_output=True, xtol=1e-13)
        if max(abs(e) for e in info["fvec"]) > 1e-8:
            raise ArithmeticError(f"core equations did not converge at {t:.2f} K, code {code}: {message}")
        x, a, b, c, z = solution
        ia = (x - a) / leg_a
        irb = (x - b) / ohms["rb"]
        vref = x + ohms["rtop"] * (x / ohms["rbot"] + ia + irb)
        return vref, solution

    def nodes(self, t, code):
        vref, (x, a, b, c, z) = self.solve(float(t), code)
        return {"vref": vref, "x": x, "a": a, "b": b, "c": c, "z": z}

    def vref(self, temperatures, code):
        values, guess = [], None
        for t in temperatures:
            value, guess = self.solve(float(t), code, guess)
            values.append(value)
        return np.array(values)

    def trim_code(self, temperature=T_NOMINAL, target=TARGET):
        values, guess = [], None
        for code in range(CODES):
            value, guess = self.solve(temperature, code, guess)
            values.append(value)
        return int(np.argmin([abs(v - target) for v in values])), values

    # The tester loads a model that the model bench fitted, so it is kept as plain numbers.
    def save(self, path):
        def plain(value):
            return value.tolist() if isinstance(value, np.ndarray) else value

        blocks = {field.name: plain(getattr(self.blocks, field.name)) for field in dataclasses.fields(Blocks)}
        blocks["resistors"] = {name: plain(value) for name, value in self.blocks.resistors.items()}
        text = {
            "blocks": blocks,
            "devices": {name: dataclasses.asdict(getattr(self, name)) for name in ("q1", "q2", "q4")},
            "curvature": plain(self.curvature),
            "curvature_slope": plain(self.curvature_slope),
            "reference_vref": plain(self.reference_vref),
            "offset_shift": self.offset_shift,
        }
        with open(path, "w") as handle:
            json.dump(text, handle)

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                text = json.load(handle)
        except OSError as error:
            raise SweepError(f"model {path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise SweepError(f"model {path} is not a saved model: {error}") from None
        try:
            raw = text["blocks"]
            temperature = np.array(raw["temperature"], dtype=float)
            blocks = Blocks(temperature, {name: np.array(value, dtype=float) for name, value in raw["resistors"].items()},
                            np.array(raw["string_ohms"], dtype=float), np.array(raw["tap_fraction"], dtype=float),
                            np.array(raw["offset"], dtype=float))
            devices = {name: Device(**text["devices"][name]) for name in ("q1", "q2", "q4")}
            curvature = [np.array(text[name], dtype=float) for name in ("curvature", "curvature_slope",
                                                                          "reference_vref")]
            model = cls(blocks, devices["q1"], devices["q2"], devices["q4"], *curvature, float(text["offset_shift"]))
        except (KeyError, TypeError, ValueError) as error:
            raise SweepError(f"model {path} is not a saved model: {error!r}") from None
        points = temperature.size
        shapes = [value.shape for value in blocks.resistors.values()]
        shapes += [blocks.string_ohms.shape, blocks.offset.shape, model.curvature.shape, model.curvature_slope.shape,
                   model.reference_vref.shape]
        if (points < 2 or any(shape != (points,) for shape in shapes)
                or blocks.tap_fraction.shape != (points, CODES) or np.any(np.diff(temperature) <= 0)
                or set(blocks.resistors) != {"rtop", "rbot", "ra", "rb", "r1", "rc"}):
            raise SweepError(f"model {path} is not a saved model: its tables do not match")
        return model


# FIGURES
def box_tc_ppm(values, span_celsius=165.0, nominal=TARGET):
    values = np.asarray(values, dtype=float)
    return float((values.max() - values.min()) / (nominal * span_celsius) * 1e6)


def integrated_noise(frequency, density, low=10.0, high=100e3):
    # density in V/sqrt(Hz); the power density is integrated by trapezoids over the band
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise SweepError("noise spectrum needs at least two points in rising frequency")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise SweepError(f"noise spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    return math.sqrt(float(np.trapezoid(density[inside]**2, frequency[inside])))


def celsius_to_kelvin(celsius):
    return np.asarray(celsius, dtype=float) + ZERO_CELSIUS


# SIMULATION TABLES
def read_table(path, columns, temperatures=None):
    # wrdata writes the sweep variable before every vector, so a row holds 2 x columns numbers
    try:
        text = open(path).read()
    except OSError:
        raise SweepError(f"sweep {path} is missing") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise SweepError(f"{path} line {number}: {len(fields)} numbers, expected {2 * columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path} line {number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise SweepError(f"{path} line {number}: not a finite number")
        rows.append(row[:1] + row[1::2])
    if not rows:
        raise SweepError(f"sweep {path} is empty")
    table = np.array(rows)
    if temperatures is not None:
        if table.shape[0] != len(temperatures) or np.max(np.abs(table[:, 0] - temperatures)) > 1e-6:
            raise SweepError(f"{path} has {table.shape[0]} points, expected {len(temperatures)} from "
                             f"{temperatures[0]:g} to {temperatures[-1]:g}")
    return table
