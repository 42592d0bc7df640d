#!/usr/bin/env python3
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import core, tester  # noqa: E402
from loop import read_raw  # noqa: E402
from model_fit import fit_in_circuit, fit_model  # noqa: E402
from ngspice_run import BenchError, environment, run_deck  # noqa: E402

PARTS = ROOT / "benches" / "parts"
# The levels above the leaves come from the hand-written netlists, so that signoff supplies every leaf, the drawn
# ones extracted.
LEVELS = ("crivet_core", "test_path", "crivet")
SELECTS = {"a": 0, "b": 1, "c": 2, "vref": 3}
NODES = {"a": "v(xdut.a)", "b": "v(xdut.b)", "c": "v(xdut.c)", "vref": "v(vref)"}
TEMPERATURES = (-40.0, 125.0)
SETTLE_LIMIT = 20e-6                # V between the two read windows

# TRANSIENT TIMING
# At tt and code 0, the release of HOLD near 7 us can stop the run with 'timestep too small' on an npn, and with
# node B selected the loop can fall to its zero state. Both end the bench with a message rather than a figure.
STEP = "0.1u"
STOP = "150u"
EARLY = ("110u", "130u")
LATE = ("130u", "150u")
STOP_SECONDS = 150e-6


def deck_head(title, levels=None):
    levels = levels or [ROOT / "netlist" / f"{name}.spice" for name in LEVELS]
    return "\n".join([
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {environment('PDK_ROOT')}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        *(f".include {level}" for level in levels),
        f".include {PARTS / 'board.inc'}",
        f".include {PARTS / 'pins.inc'}",
    ])


def figures(log, names, deck):
    # A failed measure keeps an older value, so every figure must be printed exactly once under its own name.
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise BenchError(f"{deck}: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{deck}: {name} is not a number: {found[0]}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{deck}: {name} = {found[0]}")
    return values


# TRANSIENT READS
# The test path is set by static pins here (enable and select through 1 kOhm). The serial frames that set them
# on the chip are exercised by the logic path bench. The deck's trim parameter is the tap code, which pins.inc
# turns into the pin word.
def transient_block(label, code, read):
    early, late = EARLY, LATE
    shifters = "".join(f"meas tran {label}_{name} avg v(xdut.{name}) from={late[0]} to={late[1]}\n"
                       for name in SHIFTERS)
    return f"""
alterparam trim={code}
alterparam enable=1
alterparam select={SELECTS[read]}
reset
tran {STEP} {STOP}
let {label}_end_time = time[length(time) - 1]
meas tran {label}_early avg v(atest) from={early[0]} to={early[1]}
meas tran {label}_atest avg v(atest) from={late[0]} to={late[1]}
meas tran {label}_node avg {NODES[read]} from={late[0]} to={late[1]}
meas tran {label}_vref avg v(vref) from={late[0]} to={late[1]}
{shifters}print {label}_end_time
"""


def read_through_atest(folder, name, code, selects):
    lines = [deck_head(f"CRIVET trim, ATEST reads at code {code}"), ".control",
             "save v(atest) v(vref) v(xdut.a) v(xdut.b) v(xdut.c) " + " ".join(f"v(xdut.{name})" for name in SHIFTERS)]
    for read in selects:
        lines.append(transient_block(f"{name}_{read}", code, read))
    lines += [".endc", ".end", ""]
    log = run_deck(folder, name, "\n".join(lines))

    reads = {}
    for read in selects:
        label = f"{name}_{read}"
        keys = [f"{label}_{part}" for part in ("end_time", "early", "atest", "node", "vref")]
        value = figures(log, keys, f"{name}.sp")
        if value[keys[0]] < STOP_SECONDS * (1 - 1e-6):
            raise BenchError(f"{name}.sp: transient for {read} ended at {value[keys[0]]:.4g} s")
        if abs(value[keys[2]] - value[keys[1]]) > SETTLE_LIMIT:
            raise BenchError(f"{name}.sp: ATEST for {read} still moving "
                             f"({(value[keys[2]] - value[keys[1]]) * 1e6:.1f} uV between windows)")
        if not 0.9 < value[keys[4]] < 1.5:
            raise BenchError(f"{name}.sp: VREF sits at {value[keys[4]]:.4f} V with {read} selected at code {code}")

        # The shifters must hold the tap code itself, so that a read written with the wrong pin word (tap 16
        # for tap 0, where B - A carries the string's drop) stops the bench.
        levels = figures(log, [f"{label}_{shifter}" for shifter in SHIFTERS], f"{name}.sp")
        half = float(environment("SIGNOFF_VDD")) / 2
        held = sum(1 << (4 - k) for k, shifter in enumerate(SHIFTERS) if levels[f"{label}_{shifter}"] > half)
        if held != code:
            raise BenchError(f"{name}.sp: the shifters hold tap {held} while {read} is read at tap {code}")
        reads[read] = {"atest": value[keys[2]], "node": value[keys[3]], "vref": value[keys[4]]}
    return reads


# TEMPERATURE SWEEP
# The sweep runs on the whole chip in normal mode, with the code on the TRIM pins through the level shifters, from
# 27 C up and from 27 C down in 1 K steps. A point away from the working state, or a shifter away from the code,
# stops the bench.
SHIFTERS = ("s4", "s3", "s2", "s1", "s0")
SWEEP_VECTORS = "v(vref) " + " ".join(f"v(xdut.{name})" for name in SHIFTERS)

# SETTLED START
# A bare operating point of the whole chip can fail where the transient works (ss_cold, 27 C, code 15: gmin and
# source stepping and ngspice's transient fallback all stop at the npn array). The chip is settled from the supply
# ramp at 27 C first, and every node outside the resistor network, the trim string and the npn array is then tied
# to its settled voltage through 100 kOhm for the first point of each half of the sweep. The ties conduct at 27 C
# only, so the other points follow the chip alone. At a settled point they carry picoamperes to a few nA (ATEST
# is still discharging through 10 MOhm), so a tie carrying more than 10 nA holds a node where the chip would not
# rest.
SETTLE_CELSIUS = 27.0
SETTLE_KEEP = "130u"
SETTLE_WINDOWS = (("130u", "140u"), ("140u", "150u"))
UNTIED = {"xres", "xstring", "xnpn"}
TIE_OHMS = 100e3
TIE_CURRENT_LIMIT = 10e-9           # A
START_LIMIT = 0.1e-3                # V between the tied 27 C point and the settled VREF


@dataclass
class Settled:
    vref: float                     # V at 27 C, the last 10 us of the settling transient
    state: dict                     # node -> settled voltage, for the ties
    tie_current: float = math.nan   # A, the largest tie current at the start point


def settle(folder, name, title, code, levels=None):
    text = "\n".join([
        deck_head(title, levels),
        ".control",
        f"alterparam trim={code}",
        "reset",
        f"option temp={SETTLE_CELSIUS:g}",
        f"tran {STEP} {STOP} {SETTLE_KEEP}",
        "let settle_end_time = time[length(time) - 1]",
        f"meas tran settle_early avg v(vref) from={SETTLE_WINDOWS[0][0]} to={SETTLE_WINDOWS[0][1]}",
        f"meas tran settle_vref avg v(vref) from={SETTLE_WINDOWS[1][0]} to={SETTLE_WINDOWS[1][1]}",
        "print settle_end_time",
        "set filetype=ascii",
        f"write {name}.raw",
        ".endc",
        ".end",
        "",
    ])
    log = run_deck(folder, name, text)
    value = figures(log, ["settle_end_time", "settle_early", "settle_vref"], f"{name}.sp")
    if value["settle_end_time"] < STOP_SECONDS * (1 - 1e-6):
        raise BenchError(f"{name}.sp: transient ended at {value['settle_end_time']:.4g} s")
    if abs(value["settle_vref"] - value["settle_early"]) > SETTLE_LIMIT:
        raise BenchError(f"{name}.sp: VREF still moving "
                         f"({(value['settle_vref'] - value['settle_early']) * 1e6:.1f} uV between windows)")
    # The raw file holds every node over 20 us (about 24 MB). The sweep deck's ties keep the settled voltages, so
    # it is removed once read.
    raw = folder / f"{name}.raw"
    state = {}
    for vector, level in read_raw(raw).items():
        match = re.fullmatch(r"v\(([^()#]+)\)", vector)
        if match and not UNTIED & set(match.group(1).split(".")) and not match.group(1).endswith("_source"):
            state[match.group(1)] = level
    raw.unlink()
    if "vref" not in state or "xdut.xcore.g" not in state:
        raise BenchError(f"{name}.raw lacks the chip's nodes")
    return Settled(value["settle_vref"], state)


def tie_lines(state):
    lines = []
    for k, (node, level) in enumerate(sorted(state.items())):
        lines += [f"VTIE{k} tie{k} 0 dc {level:.9g}",
                  f"BTIE{k} {node} tie{k} I = (abs(temper - {SETTLE_CELSIUS:g}) < 0.5 ? "
                  f"v({node}, tie{k}) / {TIE_OHMS:g} : 0)"]
    return lines


def settled_sweep(folder, name, title, code, vectors, levels=None):
    # writes {name}_hot.txt from 27 to 125 C and {name}_cold.txt from 27 to -40 C
    settled = settle(folder, f"{name}_settle", f"{title}, settling at {SETTLE_CELSIUS:g} C", code, levels)

    # The direct Newton step is skipped, as in the loop bench, so that gmin stepping starts with the ties in place.
    text = "\n".join([
        deck_head(title, levels),
        *tie_lines(settled.state),
        ".control",
        f"alterparam trim={code}",
        "reset",
        "option noopiter",
        f"option temp={SETTLE_CELSIUS:g}",
        "op",
        "set filetype=ascii",
        f"write {name}_start.raw",
        f"save {vectors}",
        "dc temp 27 125 1",
        f"wrdata {name}_hot.txt {vectors}",
        "dc temp 27 -40 -1",
        f"wrdata {name}_cold.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])
    run_deck(folder, name, text)

    point = read_raw(folder / f"{name}_start.raw")
    nodes = sorted(settled.state)
    currents = [abs(point.get(f"i(vtie{k})", math.nan)) for k in range(len(nodes))]
    settled.tie_current = max(currents)
    if not settled.tie_current <= TIE_CURRENT_LIMIT:
        worst = nodes[currents.index(settled.tie_current)] if math.isfinite(settled.tie_current) else "a tie"
        raise BenchError(f"{name}.sp: {worst} draws {settled.tie_current * 1e9:.3g} nA from its tie at 27 C")
    if abs(point["v(vref)"] - settled.vref) > START_LIMIT:
        raise BenchError(f"{name}.sp: VREF starts at {point['v(vref)']:.6f} V, settled at {settled.vref:.6f} V")
    return settled


def read_sweep(path, count, code, vdd):
    if not path.exists():
        raise BenchError(f"sweep.sp wrote no {path.name}")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) != count or any(len(row) != 2 * (1 + len(SHIFTERS)) for row in rows):
        raise BenchError(f"sweep.sp: {path.name} has {len(rows)} points, expected {count}")
    points = {}
    for row in rows:
        celsius = round(float(row[0]), 6)
        for bit, level in zip(range(4, -1, -1), row[3::2]):
            wanted = vdd * ((code >> bit) & 1)
            if abs(float(level) - wanted) > 0.1 * vdd:
                raise BenchError(f"sweep.sp: shifter s{bit} at {float(level):.3f} V at {celsius:g} C, code {code}")
        points[celsius] = float(row[1])
    return points


@dataclass
class Sweep:
    points: dict                    # celsius -> VREF
    temperatures: list
    values: list
    settled: Settled


def temperature_sweep(folder, code, centre=tester.TARGET):
    settled = settled_sweep(folder, "sweep", f"CRIVET trim, VREF from -40 to 125 C at code {code}", code,
                            SWEEP_VECTORS)
    vdd = float(environment("SIGNOFF_VDD"))
    points = read_sweep(folder / "sweep_hot.txt", 99, code, vdd)
    points.update(read_sweep(folder / "sweep_cold.txt", 68, code, vdd))
    temperatures = sorted(points)
    if temperatures[0] != -40 or temperatures[-1] != 125 or len(temperatures) != 166:
        raise BenchError("sweep.sp: the sweep does not cover -40 to 125 C in 1 K steps")
    values = [points[t] for t in temperatures]
    for celsius, value in zip(temperatures, values):
        if abs(value - centre) > 0.05 * centre:
            raise BenchError(f"sweep.sp: VREF at {celsius:g} C is {value:.4f} V, not the working state")
    jumps = max(abs(b - a) for a, b in zip(values, values[1:]))
    if jumps > 1e-3:
        raise BenchError(f"sweep.sp: VREF jumps {jumps * 1e3:.2f} mV between 1 K steps")
    return Sweep(points, temperatures, values, settled)


# TC AT FIXED CODES
# Record run outside CI: the whole-chip sweep at each code given, with no reads and no trim.
def code_sweeps(folder, codes):
    for code in codes:
        if not 0 <= code <= 31:
            raise BenchError(f"tap code {code} is outside 0 to 31")
        place = folder / f"code_{code}"
        place.mkdir(exist_ok=True)
        nominal = tester.TARGET * (0.96 + 0.08 * code / (tester.CODES - 1))
        sweep = temperature_sweep(place, code, nominal)
        at_27 = sweep.points[27.0]
        print(f"vref_code{code}_v = {at_27:.6f}")
        print(f"tc_code{code}_ppm = {(max(sweep.values) - min(sweep.values)) / (at_27 * 165) * 1e6:.3f}")
        print(f"tie_code{code}_na = {sweep.settled.tie_current * 1e9:.4f}")
    return 0


# MODEL OF EACH DIE
# Record run outside CI (make population). The model is fitted to this die's own core, swept at code 16 on the
# whole chip with 0 V probes at the ports of core_res and at I4, and predicts the die's output and TC at the
# tester's code. The probes draw no mismatch, so the die keeps the draws of the other decks.
RESISTOR_PORTS = ("VREF", "X", "TOP", "B", "C", "Z", "VSS")
BIAS_PORTS = ("PBIAS", "NBIAS", "IREP", "Z", "I4_N")
FIT_CODE = 16


def probed_core(folder):
    out = []
    for line in (ROOT / "netlist" / "crivet_core.spice").read_text().splitlines():
        fields = line.split()
        name = fields[0].lower() if fields else ""
        if name == "xres" and tuple(fields[1:8]) == RESISTOR_PORTS:
            for index, port in ((1, "VREF"), (3, "TOP"), (4, "B"), (5, "C"), (6, "Z")):
                out.append(f"VPROBE_{port} {port} {port}_PROBE 0")
                fields[index] = f"{port}_PROBE"
        elif name == "xbias" and tuple(fields[1:6]) == BIAS_PORTS:
            out.append("VPROBE_I4 I4_PROBE Z 0")
            fields[4] = "I4_PROBE"
        elif name in ("xres", "xbias"):
            raise BenchError(f"netlist/crivet_core.spice: {fields[0]} has other ports than the probes expect")
        out.append(" ".join(fields) if name in ("xres", "xbias") else line)
    text = "\n".join(out) + "\n"
    if text.count("VPROBE_") != 6:
        raise BenchError("netlist/crivet_core.spice: the probes were not all placed")
    path = folder / "crivet_core_probed.spice"
    path.write_text(text)
    return path


PROBE_VECTORS = {"vref": "v(vref)", "x": "v(xdut.xcore.x)", "a": "v(xdut.a)", "b": "v(xdut.b)", "c": "v(xdut.c)",
                 "z": "v(xdut.xcore.z)", "tap": "v(xdut.xcore.tap)", "top": "v(xdut.xcore.top)",
                 "repl": "v(xdut.xcore.xbuf.repl)",
                 **{f"t{k}": f"v(xdut.xcore.t{k})" for k in range(1, 32)},
                 **{f"i_{port}": f"i(v.xdut.xcore.vprobe_{port})" for port in ("vref", "top", "b", "c", "z", "i4")}}


def probed_sweep(folder):
    levels = [probed_core(folder)] + [ROOT / "netlist" / f"{name}.spice" for name in LEVELS[1:]]
    settled_sweep(folder, "probed", f"CRIVET trim, probed core from -40 to 125 C at code {FIT_CODE}", FIT_CODE,
                  " ".join(PROBE_VECTORS.values()), levels)
    hot = core.read_table(folder / "probed_hot.txt", len(PROBE_VECTORS), np.arange(27.0, 125.5, 1.0))
    cold = core.read_table(folder / "probed_cold.txt", len(PROBE_VECTORS), np.arange(27.0, -40.5, -1.0))
    table = np.vstack([cold[::-1], hot[1:]])
    sweep = {"celsius": table[:, 0], "temperature": core.celsius_to_kelvin(table[:, 0])}
    sweep.update({name: table[:, k + 1] for k, name in enumerate(PROBE_VECTORS)})
    sweep["taps"] = np.column_stack([sweep[f"t{k}"] for k in range(1, 32)])
    nominal = tester.TARGET * (0.96 + 0.08 * FIT_CODE / (tester.CODES - 1))
    if np.any(np.abs(sweep["vref"] - nominal) > 0.05 * nominal):
        raise BenchError("probed.sp: VREF leaves the working state")
    return sweep


def die_model_figures(folder, code, temperatures, values):
    model, fit_error = fit_in_circuit("probed.sp", probed_sweep(folder))
    kelvin = core.celsius_to_kelvin(temperatures)
    predicted = model.vref(kelvin, code)
    at_27 = float(np.interp(core.T_NOMINAL, kelvin, predicted))
    print(f"model_fit_error_mv = {fit_error * 1e3:.4f}")
    print(f"model_code = {model.trim_code()[0]}")
    print(f"model_vref_v = {at_27:.6f}")
    print(f"model_error_pct = {abs(at_27 - tester.TARGET) / tester.TARGET * 100:.4f}")
    print(f"model_tc_ppm = {core.box_tc_ppm(predicted):.3f}")
    print(f"model_agreement_mv = {np.max(np.abs(predicted - np.array(values))) * 1e3:.4f}")


# PROCEDURE
def main():
    folder = Path(environment("SIGNOFF_DIR"))
    if sys.argv[1:2] == ["--codes"]:
        try:
            codes = [int(code) for code in sys.argv[2:]]
        except ValueError:
            raise BenchError(f"--codes takes whole numbers, not {' '.join(sys.argv[2:])}") from None
        if not codes:
            raise BenchError("--codes needs at least one code")
        return code_sweeps(folder, codes)
    population = sys.argv[1:] == ["--population"]
    if sys.argv[1:] and not population:
        raise BenchError(f"unknown arguments: {' '.join(sys.argv[1:])}")
    temperature = float(environment("SIGNOFF_TEMP"))

    # The tester's model is fitted at this corner from the core and its blocks, as the model bench does.
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    model = fit_model(model_folder)[0]

    reads = read_through_atest(folder, "reads", tester.READ_CODE, ("a", "b", "c", "vref"))
    readings = {name: reads[name]["atest"] for name in SELECTS}
    first = tester.first_pass(readings, model)

    verify = read_through_atest(folder, "verify", first.code, ("vref",))["vref"]
    final = tester.verify_move(first, verify["atest"])
    last = verify
    if final.move:
        last = read_through_atest(folder, "move", final.code, ("vref",))["vref"]

    # The output is judged at 27 C in normal mode, whatever the temperature of the reads. The settling transient of
    # the sweep is that state.
    sweep = temperature_sweep(folder, final.code)
    points, values = sweep.points, sweep.values
    output = sweep.settled.vref
    die_celsius = first.die_temperature_k - tester.ZERO_CELSIUS
    read_errors = [abs(reads[name]["atest"] - reads[name]["node"]) for name in SELECTS]
    read_errors.append(abs(verify["atest"] - verify["node"]))

    print(f"first_code = {first.code}")
    print(f"predicted_v = {first.predicted_v:.6f}")
    print(f"verify_v = {verify['atest']:.6f}")
    print(f"verify_error_steps = {final.verify_error_steps:.3f}")
    print(f"code = {final.code}")
    print(f"pin_word = {core.pin_word(final.code)}")
    for name in SELECTS:
        print(f"read_{name}_v = {reads[name]['atest']:.6f}")
    print(f"read_error_max_mv = {max(read_errors) * 1e3:.4f}")
    print(f"resistor_mv = {first.resistor_v * 1e3:.4f}")
    print(f"die_temp_c = {die_celsius:.3f}")
    print(f"temperature_error_k = {abs(die_celsius - temperature):.3f}")
    print(f"offset_mv = {first.offset_v * 1e3:.4f}")
    print(f"model_scale = {first.scale:.6f}")
    print(f"vref_read_v = {last['vref']:.6f}")
    print(f"vref_v = {output:.6f}")
    print(f"vref_error_pct = {abs(output - tester.TARGET) / tester.TARGET * 100:.4f}")
    print(f"vref_op_v = {points[27.0]:.6f}")
    print(f"tie_current_na = {sweep.settled.tie_current * 1e9:.4f}")
    print(f"vref_100c_v = {points[100.0]:.6f}")
    print(f"vref_125c_v = {points[125.0]:.6f}")
    print(f"hot_rise_mv = {(points[125.0] - points[100.0]) * 1e3:.4f}")
    print(f"vref_min_v = {min(values):.6f}")
    print(f"vref_max_v = {max(values):.6f}")
    print(f"tc_ppm = {(max(values) - min(values)) / (tester.TARGET * 165) * 1e6:.3f}")
    if population:
        die_model_figures(folder, final.code, sweep.temperatures, values)
    if final.verify_far:
        print(f"warning: the verify read is {final.verify_error_steps:.2f} steps from the prediction", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, tester.ReadingError, tester.TrimError, core.SweepError, ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
