#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

import ngspice_run
from ngspice_run import BenchError, environment

ROOT = Path(__file__).resolve().parents[1]
PARTS = ROOT / "benches" / "parts"

# CASES
# Label, code, TEST_EN, select and the current returned into VREF. Normal mode is judged at the middle code, at
# code 0 and with the rated 20 uA returned by the load, the reads at code 0 as the tester makes them.
CASES = (
    ("normal_code16", 16, 0, 0, 0),
    ("normal_code0", 0, 0, 0, 0),
    ("normal_returned", 16, 0, 0, 20e-6),
    ("node_a", 0, 1, 0, 0),
    ("node_b", 0, 1, 1, 0),
    ("node_c", 0, 1, 2, 0),
    ("node_vref", 0, 1, 3, 0),
)

# LOADS
# Each settled case is opened at the smallest and the largest rated capacitance on VREF. The load does not
# move the operating point, so one settling serves both.
LOADS = (("", "20p"), ("_100p", "100p"))

# SETTLING TRANSIENT
# TEST_EN rises at 50 us (pins.inc), READY about 10 us later, and VREF has recovered from the closing gate well
# within 30 us after that. Only the last 4 us are written.
STEP = "0.1u"
STOP = "150u"
KEEP_FROM = "146u"
STOP_SECONDS = 150e-6

# TIES
# Every node outside the resistor network, the trim string and the transistor array is tied to its settled
# voltage through 100 kOhm and 1e12 H. At DC the ties hold the operating point at the settled state, which the
# solver does not find alone with a test gate closed. From 10 Hz up they are open, more than 1e13 Ohm. At a
# settled point they carry picoamperes, so a tie carrying more holds a node where the circuit would not rest.
UNTIED = ("xres", "xstring", "xnpn")
TIE_OHMS = "100k"
TIE_HENRY = "1e12"
TIE_CURRENT_LIMIT = 10e-9           # A

HAZARDS = ngspice_run.HAZARDS + ("error:", "could not be simulated")

# LOOP LIMITS
GAIN_FLOOR_DB = 20                  # loop gain at 10 Hz below this is no working loop
STATE_LIMIT = 0.05                  # output within 5% of its code's value
DVBE_FLOOR = 0.05                   # V between A and C


def deck_head(title):
    return "\n".join([
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {environment('PDK_ROOT')}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {ROOT / 'netlist' / 'test_path.spice'}",
        f".include {PARTS / 'probed_chip.inc'}",
        f".include {PARTS / 'pins.inc'}",
    ])


# The direct Newton step is skipped. The unbiased npn13G2 dummies of the extracted array, every terminal on VSS,
# make it singular, and the gmin stepping and the transient after it then run slower.
def case_parameters(code, enable, select, returned, load="20p"):
    return "\n".join([f"alterparam trim={code}", f"alterparam enable={enable}", f"alterparam select={select}",
                      f"alterparam ireturn={returned:g}", f"alterparam cload={load}", "reset", "option noopiter"])


def run_deck(folder, name, text):
    return ngspice_run.run_deck(folder, name, text, HAZARDS, singular_check=False)


def printed(log, name, deck):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"{deck}: {name} printed {len(found)} times")
    value = float(found[0])
    if not math.isfinite(value):
        raise BenchError(f"{deck}: {name} = {found[0]}")
    return value


def read_raw(path):
    # last point of an ascii raw file with real values
    if not path.exists():
        raise BenchError(f"no {path.name}")
    lines = path.read_text().splitlines()
    count = next(int(line.split(":")[1]) for line in lines if line.startswith("No. Variables:"))
    start = lines.index("Variables:") + 1
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = " ".join(lines[lines.index("Values:") + 1:]).split()
    points = len(numbers) // (count + 1)
    if points < 1 or len(numbers) != points * (count + 1):
        raise BenchError(f"{path.name} is not a complete raw file")
    last = [float(value) for value in numbers[(points - 1) * (count + 1) + 1:]]
    if not all(math.isfinite(value) for value in last):
        raise BenchError(f"{path.name} holds a value that is not a number")
    return dict(zip(names, last))


# SETTLING
# The chip powers up from a 10 us ramp with the pins of the case, and the node voltages at the end of the
# transient are kept for the ties.
def settle(folder, label, code, enable, select, returned):
    name = f"{label}_settle"
    text = "\n".join([
        deck_head(f"CRIVET loop probe, settling at code {code}, TEST_EN {enable}, select {select}, "
                  f"{returned * 1e6:g} uA returned"),
        ".control",
        case_parameters(code, enable, select, returned),
        f"tran {STEP} {STOP} {KEEP_FROM}",
        "let settle_end_time = time[length(time) - 1]",
        "print settle_end_time",
        "set filetype=ascii",
        f"write {name}.raw",
        ".endc",
        ".end",
        "",
    ])
    log = run_deck(folder, name, text)
    if printed(log, "settle_end_time", f"{name}.sp") < STOP_SECONDS * (1 - 1e-6):
        raise BenchError(f"{name}.sp: the transient stopped early")
    settled = {}
    for vector, value in read_raw(folder / f"{name}.raw").items():
        match = re.fullmatch(r"v\(([^()#]+)\)", vector)
        if match and match.group(1).split(".")[0] not in UNTIED and not match.group(1).endswith("_source"):
            settled[match.group(1)] = value
    if "vref" not in settled or "xtest.xfollow.pg" not in settled:
        raise BenchError(f"{name}.raw lacks the loop or the test path nodes")
    return settled


# LOOP GAIN
# Tian's method at the probe, voltage injection and then current injection, around the tied operating point.
def loop_gain(folder, label, code, enable, select, returned, load, settled):
    name = f"{label}_ac"
    ties = []
    for k, (node, value) in enumerate(sorted(settled.items())):
        ties += [f"VTIE{k} tie{k} 0 dc {value:.9g}", f"RTIE{k} tie{k} tie_l{k} {TIE_OHMS}",
                 f"LTIE{k} tie_l{k} {node} {TIE_HENRY}"]
    text = "\n".join([
        deck_head(f"CRIVET loop gain at the output follower, code {code}, TEST_EN {enable}, select {select}, "
                  f"{returned * 1e6:g} uA returned, {load} on VREF"),
        *ties,
        ".control",
        case_parameters(code, enable, select, returned, load),
        "op",
        "set filetype=ascii",
        f"write {name}_op.raw",
        "alter VPROBE acmag=1",
        "alter IPROBE acmag=0",
        "ac dec 20 10 100meg",
        "set voltage_plot = $curplot",
        "alter VPROBE acmag=0",
        "alter IPROBE acmag=1",
        "ac dec 20 10 100meg",
        "let product = {$voltage_plot}.i(vprobe)*v(follower) - {$voltage_plot}.v(follower)*i(vprobe)",
        "let loop = -1/(1 - 1/(2*product + {$voltage_plot}.v(follower) + i(vprobe)))",
        "let loop_db = db(loop)",
        "let loop_deg = 180/pi*cph(loop)",
        f"wrdata {name}.txt loop_db loop_deg",
        ".endc",
        ".end",
        "",
    ])
    run_deck(folder, name, text)
    point = read_raw(folder / f"{name}_op.raw")
    state = {key[2:-1]: value for key, value in point.items() if key.startswith("v(")}
    tie_current = max(abs(point[f"i(ltie{k})"]) for k in range(len(settled)))

    rows = [[float(value) for value in line.split()] for line in (folder / f"{name}.txt").read_text().splitlines()
            if line.strip()]
    if len(rows) != 141 or abs(rows[0][0] - 10) > 1e-6:
        raise BenchError(f"{name}.txt does not hold the sweep from 10 Hz")
    frequency = [row[0] for row in rows]
    gain_db = [row[1] for row in rows]
    phase_deg = [row[3] for row in rows]
    crossover_hz = None
    phase = None
    for k in range(1, len(rows)):
        if gain_db[k - 1] >= 0 > gain_db[k]:
            share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
            crossover_hz = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share
            phase = phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
            break
    return state, tie_current, gain_db[0], crossover_hz, phase


# WORKING STATE
# Output near its code's value, delta-V_BE flowing, start-up released with I4 on, every shifter at its tap bit's
# level, READY up in test mode, and the selected gate alone closed.
def working_faults(state, code, enable, select, vdd):
    half = vdd / 2
    faults = []
    target = 1.2 * (1 + 0.08 * (code - 15.5) / 31)
    if abs(state["vref"] - target) / target >= STATE_LIMIT:
        faults.append(f"VREF {state['vref']:.4f} V against {target:.4f} V")
    if state["a"] - state["c"] <= DVBE_FLOOR:
        faults.append(f"A - C {(state['a'] - state['c']) * 1e3:.1f} mV")
    if state["run"] <= half or state["i4_n"] >= half:
        faults.append("start-up not released")
    levels = {f"s{bit}": (code >> bit) & 1 for bit in range(5)}
    levels.update({"en": enable, "sel1_h": (select >> 1) & 1, "sel0_h": select & 1, "xtest.ready": enable})
    for node, high in levels.items():
        if (state[node] > half) != bool(high):
            faults.append(f"{node} at {state[node]:.2f} V")
    closed = [gate for gate in range(4) if state[f"xtest.g{gate}"] > half]
    if closed != ([select] if enable else []):
        faults.append(f"gates closed: {closed}")
    return faults


# PROCEDURE
def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    margins = {suffix: {} for suffix, _ in LOADS}
    for label, code, enable, select, returned in CASES:
        settled = settle(folder, label, code, enable, select, returned)
        for suffix, load in LOADS:
            state, tie_current, gain_low_db, crossover_hz, phase = loop_gain(
                folder, f"{label}{suffix}", code, enable, select, returned, load, settled)
            faults = working_faults(state, code, enable, select, vdd)
            if tie_current > TIE_CURRENT_LIMIT:
                faults.append(f"{tie_current * 1e9:.2f} nA in a tie")
            if gain_low_db < GAIN_FLOOR_DB:
                faults.append(f"loop gain {gain_low_db:.1f} dB at 10 Hz")
            if crossover_hz is None:
                faults.append("no 0 dB crossing")
            margin = 0.0 if faults else 180 + phase
            if not 0 < margin < 360:
                faults.append(f"margin {margin:.1f} deg")
                margin = 0.0
            for fault in faults:
                print(f"{label}{suffix}: {fault}", file=sys.stderr)
            margins[suffix][label] = margin
            print(f"{label}{suffix}: VREF {state['vref']:.4f} V, {gain_low_db:.1f} dB at 10 Hz, crossover "
                  f"{(crossover_hz or 0) / 1e3:.1f} kHz, largest tie current {tie_current * 1e9:.3f} nA")
            print(f"pm_{label}{suffix}_deg = {margin:.3f}")
    for suffix, _ in LOADS:
        print(f"phase_margin{suffix}_deg = {min(margins[suffix].values()):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
