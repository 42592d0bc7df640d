import re
from pathlib import Path

import numpy as np

from model import core
from ngspice_run import BenchError, environment, run_deck

ROOT = Path(__file__).resolve().parents[1]

FIT_CODE = 16
HOT = np.arange(27.0, 125.5, 1.0)
COLD = np.arange(27.0, -40.5, -1.0)
NODES = ("vref", "x", "a", "b", "c", "z", "tap", "top", "pbias", "g")
PROBES = {"vref": "v(vref)", "x": "v(xcore.x)", "a": "v(a)", "b": "v(b)", "c": "v(c)", "z": "v(xcore.z)",
          "tap": "v(xcore.tap)", "top": "v(xcore.top)", "pbias": "v(pbias)", "g": "v(xcore.g)"}
RC_DRIVE = 0.05                     # V


def head(title, levels=()):
    return [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}",
            *(f".include {ROOT / 'netlist' / level}.spice" for level in levels)]


def temperature_table(celsius, values):
    # a source that follows the core's own node voltage over the sweep
    pairs = [f"{t:g}, {v:.9g}" for t, v in zip(celsius, values)]
    lines = [", ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
    return "pwl(temper,\n+ " + ",\n+ ".join(lines) + ")"


# CORE SWEEP AND NOISE
# The core's select inputs S4 to S0 carry the tap code itself, so no pin word enters here.
def tap_select(code):
    lines = []
    for bit in range(4, -1, -1):
        high = (code >> bit) & 1
        lines.append(f"RS{bit} {'vdd' if high else '0'} s{bit} 1k")
        lines.append(f"RS{bit}N {'0' if high else 'vdd'} s{bit}_n 1k")
    return lines


def core_sweep(folder, code, expected=None):
    # The state check rejects a dead or trapped core, not one that a slip has moved off its design value: the
    # model must follow such a part, so that its rows can judge it. A trapped core rests below 0.8 V.
    name = f"core_code{code}"
    vectors = " ".join(PROBES[node] for node in NODES)
    text = "\n".join(head(f"CRIVET core at code {code}, VREF over temperature and output noise", ("crivet_core",)) + [
        "VDDS vdd_source 0 dc {vdd}",
        "RVDD vdd_source vdd 2",
        *tap_select(code),
        "xcore vref a b c s4 s4_n s3 s3_n s2 s2_n s1 s1_n s0 s0_n pbias vdd 0 crivet_core",
        "CREF vref 0 20p",
        "RREF vref 0 1.2meg",
        ".nodeset v(vref)=1.2 v(xcore.g)=2.1 v(xcore.x)=1.03 v(b)=0.61 v(xcore.tap)=0.61 v(c)=0.52",
        "+ v(xcore.z)=0.63 v(xcore.run)={vdd} v(xcore.run_n)=0 v(xcore.i4_n)=0 v(xcore.xstart.good)={vdd}",
        "+ v(xcore.xstart.e)=0.6 v(xcore.xstart.vcas)=2 v(xcore.nbias)=0.88 v(pbias)={vdd-1.03}",
        ".control",
        "alter VDDS acmag=1",
        "op",
        "let released = (v(xcore.run) gt @vdds[dc]/2) * (v(xcore.i4_n) lt @vdds[dc]/2)",
        "print released",
        "noise v(vref) VDDS dec 20 10 100k 1",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        "setplot noise2",
        "let noise_uvrms = onoise_total*1e6",
        "print noise_uvrms",
        f"save {vectors}",
        "dc temp 27 125 1",
        f"wrdata {name}_hot.txt {vectors}",
        "dc temp 27 -40 -1",
        f"wrdata {name}_cold.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])
    log = run_deck(folder, name, text)
    released = re.findall(r"(?m)^released\s*=\s*(\S+)", log)
    if len(released) != 1 or float(released[0]) < 1:
        raise BenchError(f"{name}.sp: the start-up is not released at the operating point")
    simulated = re.findall(r"(?m)^noise_uvrms\s*=\s*(\S+)", log)
    if len(simulated) != 1:
        raise BenchError(f"{name}.sp: onoise_total printed {len(simulated)} times")

    hot = core.read_table(folder / f"{name}_hot.txt", len(NODES), HOT)
    cold = core.read_table(folder / f"{name}_cold.txt", len(NODES), COLD)
    table = np.vstack([cold[::-1], hot[1:]])
    sweep = {"celsius": table[:, 0], "temperature": core.celsius_to_kelvin(table[:, 0])}
    sweep.update({node: table[:, k + 1] for k, node in enumerate(NODES)})
    nominal = expected or core.TARGET * (0.96 + 0.08 * code / (core.CODES - 1))
    far = (np.abs(sweep["vref"] - nominal) > 0.15 * nominal) | (sweep["a"] - sweep["c"] < 0.05)
    if np.any(far):
        raise BenchError(f"{name}.sp: VREF is {sweep['vref'][far][0]:.4f} V and A - C "
                         f"{(sweep['a'] - sweep['c'])[far][0] * 1e3:.1f} mV at {sweep['celsius'][far][0]:g} C, "
                         "not the working state")
    if np.max(np.abs(np.diff(sweep["vref"]))) > 1e-3:
        raise BenchError(f"{name}.sp: VREF jumps by more than 1 mV between 1 K steps")

    spectrum = core.read_table(folder / "noise.txt", 1)
    return sweep, spectrum, float(simulated[0])


# RESISTOR NETWORK AND STRING
# Port currents flow into core_res at each port. X has no other connection in the core.
def network(deck, v, port, rc_drop):
    # rc_drop None leaves Rc out, for a drop too small to divide by
    i_rtop = port["vref"]
    i_ra = -port["top"]
    i_r1 = -port["c"]
    i_rc = -port["z"]
    i_rb = i_r1 + i_rc - port["b"]
    i_rbot = port["x"] + i_rtop - i_ra - i_rb
    resistors = {
        "rtop": (v["vref"] - v["x"]) / i_rtop,
        "rbot": v["x"] / i_rbot,
        "ra": (v["x"] - v["top"]) / i_ra,
        "rb": (v["x"] - v["b"]) / i_rb,
        "r1": (v["b"] - v["c"]) / i_r1,
    }
    if rc_drop is not None:
        resistors["rc"] = rc_drop / i_rc
    for name, value in resistors.items():
        if not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise BenchError(f"{deck}: {name} is not a positive resistance")
    return resistors


def string(deck, top, a, taps, current):
    # taps holds T1 to T31 in columns; code 0 is node A itself
    string_ohms = (top - a) / current
    fraction = (np.column_stack([a, taps]) - a[:, None]) / (top - a)[:, None]
    if np.any(np.diff(fraction, axis=1) <= 0):
        raise BenchError(f"{deck}: the trim taps do not rise with the code")
    return string_ohms, fraction


# BLOCK SIMULATIONS
# Each block sits between sources that follow the core sweep's own node voltages, so the resistors see their
# own bias and the amplifier its own input level and PBIAS.
def block_sweep(folder, sweep):
    celsius = sweep["celsius"]
    source = {node: temperature_table(celsius, sweep[node]) for node in NODES}

    # Rc carries a few nA across a few mV in the core, too little to measure, so it is driven with 50 mV.
    rc_drive = sweep["b"] - RC_DRIVE
    source["z"] = temperature_table(celsius, rc_drive)
    taps = " ".join(f"t{k}" for k in range(31, 0, -1))
    probes = ["i(vr_vref)", "i(vr_x)", "i(vr_top)", "i(vr_b)", "i(vr_c)", "i(vr_z)", "i(vs_top)"]
    probes += [f"v(t{k})" for k in range(1, 32)]
    probes += ["v(inn)", "v(inp)", "v(out)", "i(vb_z)", "v(xbuf.repl)"]
    title = "CRIVET model blocks: core resistors, trim string, error amplifier and I4 mirror over temperature"
    text = "\n".join(head(title) + [
        "* RESISTORS",
        "xres rv rx rtopn rb rc rz 0 core_res",
        *(f"BR_{node} r{node}_src 0 V = {source[node]}" for node in ("vref", "x", "b", "c", "z")),
        "BR_top rtop_src 0 V = " + source["top"],
        "vr_vref rvref_src rv 0",
        "vr_x rx_src rx 0",
        "vr_top rtop_src rtopn 0",
        "vr_b rb_src rb 0",
        "vr_c rc_src rc 0",
        "vr_z rz_src rz 0",
        "* STRING",
        f"xstring stop {taps} sa 0 trim_string",
        "BS_top stop_src 0 V = " + source["top"],
        "BS_a sa 0 V = " + source["a"],
        "vs_top stop_src stop 0",
        "* AMPLIFIER",
        "VDDS vdd 0 dc {vdd}",
        "xamp inp inn out d1 apbias vdd 0 error_amp",
        "BA_tap inp 0 V = " + source["tap"],
        "BA_pbias apbias 0 V = " + source["pbias"],
        "* The feedback returns OUT to the inverting input around the core's own G, so the loop rests where the "
        "core's does.",
        "BA_fb inn 0 V = v(inp) + (v(out) - " + source["g"] + ")",
        "* BIAS MIRROR AND FOLLOWER REPLICA",
        "* I4 is released (I4_N low), and Z is held at the core's own V_Z, so the mirror sees its working drain.",
        "xbuf bg bvref birep bnbias bpbias vdd 0 out_follower",
        "xbias bpbias bnbias birep bz bi4_n vdd 0 bias_mirror",
        "BB_g bg 0 V = " + source["g"],
        "BB_vref bvref 0 V = " + source["vref"],
        "BB_z bz_src 0 V = " + temperature_table(celsius, sweep["z"]),
        "vb_z bz_src bz 0",
        "VB_i4n bi4_n 0 0",
        ".nodeset v(bpbias)={vdd-1.03} v(bnbias)=0.88",
        ".control",
        f"save {' '.join(probes)}",
        "dc temp -40 125 1",
        f"wrdata blocks.txt {' '.join(probes)}",
        ".endc",
        ".end",
        "",
    ])
    run_deck(folder, "blocks", text)
    table = core.read_table(folder / "blocks.txt", len(probes), np.arange(-40.0, 125.5, 1.0))
    if np.max(np.abs(table[:, 0] - celsius)) > 1e-6:
        raise BenchError("blocks.sp: its temperatures differ from the core sweep")
    column = {name: table[:, k + 1] for k, name in enumerate(probes)}
    v = {node: sweep[node] for node in NODES}

    port = {node: column[f"i(vr_{node})"] for node in ("vref", "x", "top", "b", "c", "z")}
    resistors = network("blocks.sp", v, port, np.full_like(celsius, RC_DRIVE))
    taps = np.column_stack([column[f"v(t{k})"] for k in range(1, 32)])
    string_ohms, fraction = string("blocks.sp", v["top"], v["a"], taps, column["i(vs_top)"])
    offset = column["v(inp)"] - column["v(inn)"]

    # I4 flows out of the mirror into Z, so it leaves through vb_z against its reference direction.
    curvature = -column["i(vb_z)"]
    if np.any(curvature < 1e-6) or np.any(curvature > 20e-6):
        raise BenchError(f"blocks.sp: I4 from the bias mirror spans {curvature.min() * 1e6:.3f} to "
                         f"{curvature.max() * 1e6:.3f} uA, not a working mirror")
    # REPL follows VREF through MA and MZ, so I4 = REPL/RZ moves by I4/REPL for each volt of VREF.
    curvature_slope = curvature / column["v(xbuf.repl)"]
    blocks = core.Blocks(sweep["temperature"], resistors, string_ohms, fraction, offset)
    return blocks, (curvature, curvature_slope, sweep["vref"])


# FIT
def fit_model(folder, code=FIT_CODE):
    sweep, spectrum, simulated_noise = core_sweep(folder, code)
    blocks, curvature = block_sweep(folder, sweep)
    q1, q2, fit_error = core.fit_devices(sweep, blocks.resistors, blocks.string_ohms)
    q4, q4_error = core.fit_curvature_device(sweep, q1, blocks.resistors, curvature[0])
    model = core.CoreModel(blocks, q1, q2, q4, *curvature)
    return model, sweep, spectrum, simulated_noise, max(fit_error, q4_error)


# FIT TO ONE DIE
# The resistors, taps, offset and I4 of one die come from probes on its own core inside the whole chip, because
# a block deck draws its mismatch anew. The core puts B - Z through zero near 10 C, so Rc is fitted as one ratio
# to R1 over the sweep instead of point by point.
def fit_in_circuit(deck, sweep):
    v = sweep
    port = {node: v[f"i_{node}"] for node in ("vref", "top", "b", "c", "z")}
    port["x"] = np.zeros_like(v["vref"])
    resistors = network(deck, v, port, None)
    drop, current = v["b"] - v["z"], -port["z"]
    scaled = current * resistors["r1"]
    resistors["rc"] = resistors["r1"] * float(np.sum(drop * scaled) / np.sum(scaled**2))
    if not resistors["rc"][0] > 0:
        raise BenchError(f"{deck}: Rc is not a positive resistance")

    string_ohms, fraction = string(deck, v["top"], v["a"], v["taps"], -port["top"])
    blocks = core.Blocks(v["temperature"], resistors, string_ohms, fraction, v["tap"] - v["b"])
    q1, q2, error = core.fit_devices(v, resistors, string_ohms)
    q4, q4_error = core.fit_curvature_device(v, q1, resistors, v["i_i4"])
    curvature = (v["i_i4"], v["i_i4"] / v["repl"], v["vref"])
    return core.CoreModel(blocks, q1, q2, q4, *curvature), max(error, q4_error)
