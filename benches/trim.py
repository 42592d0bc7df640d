#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import tester  # noqa: E402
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


def deck_head(title):
    return "\n".join([
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {environment('PDK_ROOT')}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        *(f".include {ROOT / 'netlist' / name}.spice" for name in LEVELS),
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
# on the chip are exercised by the logic path bench.
def transient_block(label, code, read):
    early, late = EARLY, LATE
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
print {label}_end_time
"""


def read_through_atest(folder, name, code, selects):
    lines = [deck_head(f"CRIVET trim, ATEST reads at code {code}"), ".control",
             "save v(atest) v(vref) v(xdut.a) v(xdut.b) v(xdut.c)"]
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
        reads[read] = {"atest": value[keys[2]], "node": value[keys[3]], "vref": value[keys[4]]}
    return reads


# TEMPERATURE SWEEP
# The sweep runs on the whole chip, with the code on the TRIM pins through the level shifters, from 27 C up and
# from 27 C down in 1 K steps. A point away from the working state, or a shifter away from the code, stops the
# bench.
SHIFTERS = ("s4", "s3", "s2", "s1", "s0")
SWEEP_VECTORS = "v(vref) " + " ".join(f"v(xdut.{name})" for name in SHIFTERS)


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


def temperature_sweep(folder, code, centre=tester.TARGET):
    text = "\n".join([
        deck_head(f"CRIVET trim, VREF from -40 to 125 C at code {code}"),
        f".include {PARTS / 'nodeset.inc'}",
        ".control",
        f"alterparam trim={code}",
        "reset",
        f"save {SWEEP_VECTORS}",
        "dc temp 27 125 1",
        f"wrdata sweep_hot.txt {SWEEP_VECTORS}",
        "dc temp 27 -40 -1",
        f"wrdata sweep_cold.txt {SWEEP_VECTORS}",
        ".endc",
        ".end",
        "",
    ])
    run_deck(folder, "sweep", text)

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
    return points, temperatures, values


# TC AT FIXED CODES
# Record run outside CI: the whole-chip sweep at each code given, with no reads and no trim.
def code_sweeps(folder, codes):
    for code in codes:
        if not 0 <= code <= 31:
            raise BenchError(f"code {code} is outside 0 to 31")
        place = folder / f"code_{code}"
        place.mkdir(exist_ok=True)
        nominal = tester.TARGET * (1 + tester.SPAN_LOW + tester.SPAN * code / (tester.CODES - 1))
        points, temperatures, values = temperature_sweep(place, code, nominal)
        print(f"vref_code{code}_v = {points[27.0]:.6f}")
        print(f"tc_code{code}_ppm = {(max(values) - min(values)) / (points[27.0] * 165) * 1e6:.3f}")
    return 0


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
    temperature = float(environment("SIGNOFF_TEMP"))

    reads = read_through_atest(folder, "reads", 0, ("a", "b", "c", "vref"))
    readings = {name: reads[name]["atest"] for name in SELECTS}
    first = tester.first_pass(readings)

    verify = read_through_atest(folder, "verify", first.code, ("vref",))["vref"]
    final = tester.verify_move(first.code, verify["atest"], first.predicted_v)
    last = verify
    if final.move:
        last = read_through_atest(folder, "move", final.code, ("vref",))["vref"]

    points, temperatures, values = temperature_sweep(folder, final.code)
    die_celsius = first.die_temperature_k - tester.ZERO_CELSIUS
    read_errors = [abs(reads[name]["atest"] - reads[name]["node"]) for name in SELECTS]
    read_errors.append(abs(verify["atest"] - verify["node"]))

    print(f"first_code = {first.code}")
    print(f"verify_v = {verify['atest']:.6f}")
    print(f"verify_error_steps = {final.verify_error_steps:.3f}")
    print(f"code = {final.code}")
    for name in SELECTS:
        print(f"read_{name}_v = {reads[name]['atest']:.6f}")
    print(f"read_error_max_mv = {max(read_errors) * 1e3:.4f}")
    print(f"dvbe_mv = {first.delta_vbe_v * 1e3:.4f}")
    print(f"die_temp_c = {die_celsius:.3f}")
    print(f"temperature_error_k = {abs(die_celsius - temperature):.3f}")
    print(f"offset_mv = {first.offset_v * 1e3:.4f}")
    print(f"vref_v = {last['vref']:.6f}")
    print(f"vref_error_pct = {abs(last['vref'] - tester.TARGET) / tester.TARGET * 100:.4f}")
    print(f"vref_op_v = {points[27.0]:.6f}")
    print(f"vref_100c_v = {points[100.0]:.6f}")
    print(f"vref_125c_v = {points[125.0]:.6f}")
    print(f"hot_rise_mv = {(points[125.0] - points[100.0]) * 1e3:.4f}")
    print(f"vref_min_v = {min(values):.6f}")
    print(f"vref_max_v = {max(values):.6f}")
    print(f"tc_ppm = {(max(values) - min(values)) / (tester.TARGET * 165) * 1e6:.3f}")
    if final.verify_far:
        print(f"warning: the verify read is {final.verify_error_steps:.2f} steps from the prediction", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, tester.ReadingError, tester.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
