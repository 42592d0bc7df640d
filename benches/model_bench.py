#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import core  # noqa: E402
from ngspice_run import BenchError, environment, run_deck  # noqa: E402

FIRST_CODE = 16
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
def code_pins(code):
    lines = []
    for bit in range(4, -1, -1):
        high = (code >> bit) & 1
        lines.append(f"RS{bit} {'vdd' if high else '0'} s{bit} 1k")
        lines.append(f"RS{bit}N {'0' if high else 'vdd'} s{bit}_n 1k")
    return lines


def core_sweep(folder, code):
    name = f"core_code{code}"
    vectors = " ".join(PROBES[node] for node in NODES)
    text = "\n".join(head(f"CRIVET core at code {code}, VREF over temperature and output noise", ("crivet_core",)) + [
        "VDDS vdd_source 0 dc {vdd}",
        "RVDD vdd_source vdd 2",
        *code_pins(code),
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
    far = np.abs(sweep["vref"] - core.TARGET) > 0.05 * core.TARGET
    if np.any(far):
        raise BenchError(f"{name}.sp: VREF is {sweep['vref'][far][0]:.4f} V at {sweep['celsius'][far][0]:g} C, "
                         "not the working state")
    if np.max(np.abs(np.diff(sweep["vref"]))) > 1e-3:
        raise BenchError(f"{name}.sp: VREF jumps by more than 1 mV between 1 K steps")

    spectrum = core.read_table(folder / "noise.txt", 1)
    return sweep, spectrum, float(simulated[0])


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
    probes += ["v(inn)", "v(inp)", "v(out)"]
    text = "\n".join(head("CRIVET model blocks: core resistors, trim string and error amplifier over temperature") + [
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

    # Source currents flow into the network at each port.
    i_top = column["i(vr_vref)"]
    i_ra = -column["i(vr_top)"]
    i_r1 = -column["i(vr_c)"]
    i_rc = -column["i(vr_z)"]
    i_rb = -(column["i(vr_b)"]) + i_r1 + i_rc
    i_rbot = column["i(vr_x)"] + i_top - i_ra - i_rb
    resistors = {
        "rtop": (v["vref"] - v["x"]) / i_top,
        "rbot": v["x"] / i_rbot,
        "ra": (v["x"] - v["top"]) / i_ra,
        "rb": (v["x"] - v["b"]) / i_rb,
        "r1": (v["b"] - v["c"]) / i_r1,
        "rc": RC_DRIVE / i_rc,
    }
    for name, value in resistors.items():
        if not np.all(np.isfinite(value)) or np.any(value <= 0):
            raise BenchError(f"blocks.sp: {name} is not a positive resistance")

    string_current = column["i(vs_top)"]
    string_ohms = (v["top"] - v["a"]) / string_current
    taps = np.column_stack([v["a"]] + [column[f"v(t{k})"] for k in range(1, 32)])
    fraction = (taps - v["a"][:, None]) / (v["top"] - v["a"])[:, None]
    if np.any(np.diff(fraction, axis=1) <= 0):
        raise BenchError("blocks.sp: the trim taps do not rise with the code")
    offset = column["v(inp)"] - column["v(inn)"]
    return core.Blocks(sweep["temperature"], resistors, string_ohms, fraction, offset)


# FIT, PREDICTION AND COMPARISON
def main():
    folder = Path(environment("SIGNOFF_DIR"))
    first, spectrum, simulated_noise = core_sweep(folder, FIRST_CODE)
    blocks = block_sweep(folder, first)

    ohms = {name: value for name, value in blocks.resistors.items()}
    q1, q2, fit_error = core.fit_devices(first, ohms, blocks.string_ohms)
    i4, i4_slope = core.fit_curvature_current(first, q1, ohms)
    model = core.CoreModel(blocks, q1, q2, i4, i4_slope)

    code, _ = model.trim_code()
    trimmed, spectrum_trimmed, simulated_noise_trimmed = (first, spectrum, simulated_noise)
    if code != FIRST_CODE:
        trimmed, spectrum_trimmed, simulated_noise_trimmed = core_sweep(folder, code)

    predicted = model.vref(trimmed["temperature"], code)
    difference = predicted - trimmed["vref"]
    worst = int(np.argmax(np.abs(difference)))
    noise = core.integrated_noise(spectrum_trimmed[:, 0], spectrum_trimmed[:, 1])

    # curves for the datasheet's plots
    np.savetxt(folder / "vref_curve.txt", np.column_stack([trimmed["celsius"], trimmed["vref"], predicted]),
               fmt="%.9g", header=f"code {code}: celsius vref_transistors_v vref_model_v")
    np.savetxt(folder / "noise_curve.txt", spectrum_trimmed[:, :2], fmt="%.6g",
               header=f"code {code}: hz output_noise_v_per_root_hz")

    print(f"code = {code}")
    print(f"agreement_mv = {abs(difference[worst]) * 1e3:.4f}")
    print(f"agreement_worst_c = {trimmed['celsius'][worst]:g}")
    print(f"eta = {q1.eta:.4f}")
    print(f"eta_q2 = {q2.eta:.4f}")
    print(f"bandgap_offset_mv = {q1.offset * 1e3:.3f}")
    print(f"bandgap_offset_q2_mv = {q2.offset * 1e3:.3f}")
    print(f"leakage_q2_fa = {q2.leakage * 1e15:.4f}")
    print(f"vbe_fit_error_mv = {fit_error * 1e3:.4f}")
    print(f"i4_ua = {i4 * 1e6:.4f}")
    print(f"i4_tc_ppm = {i4_slope * 1e6:.1f}")
    print(f"offset_27c_mv = {float(np.interp(core.T_NOMINAL, blocks.temperature, blocks.offset)) * 1e3:.4f}")
    print(f"tc_model_ppm = {core.box_tc_ppm(predicted):.3f}")
    print(f"tc_sim_ppm = {core.box_tc_ppm(trimmed['vref']):.3f}")
    print(f"vref_model_27c_v = {float(np.interp(core.T_NOMINAL, trimmed['temperature'], predicted)):.6f}")
    print(f"vref_sim_27c_v = {float(np.interp(core.T_NOMINAL, trimmed['temperature'], trimmed['vref'])):.6f}")
    print(f"noise_model_uvrms = {noise * 1e6:.2f}")
    print(f"noise_sim_uvrms = {simulated_noise_trimmed:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, core.SweepError, ArithmeticError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
