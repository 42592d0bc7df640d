#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import core  # noqa: E402
from model_fit import FIT_CODE, core_sweep, fit_model  # noqa: E402
from ngspice_run import BenchError, environment  # noqa: E402


# FIT, PREDICTION AND COMPARISON
def main():
    folder = Path(environment("SIGNOFF_DIR"))
    model, first, spectrum, simulated_noise, fit_error = fit_model(folder)
    model.save(folder / "model.json")
    blocks = model.blocks

    code, at_27 = model.trim_code()
    trimmed, spectrum_trimmed, simulated_noise_trimmed = (first, spectrum, simulated_noise)
    if code != FIT_CODE:
        trimmed, spectrum_trimmed, simulated_noise_trimmed = core_sweep(folder, code, at_27[code])

    predicted = model.vref(trimmed["temperature"], code)
    difference = predicted - trimmed["vref"]
    worst = int(np.argmax(np.abs(difference)))
    noise = core.integrated_noise(spectrum_trimmed[:, 0], spectrum_trimmed[:, 1])

    # The tester solves the model at code 0, away from the code it was fitted at.
    read_code = core_sweep(folder, 0, at_27[0])[0] if code != 0 else trimmed
    read_difference = model.vref(read_code["temperature"], 0) - read_code["vref"]

    # curves for the datasheet's plots
    np.savetxt(folder / "vref_curve.txt", np.column_stack([trimmed["celsius"], trimmed["vref"], predicted]),
               fmt="%.9g", header=f"code {code}: celsius vref_transistors_v vref_model_v")
    np.savetxt(folder / "noise_curve.txt", spectrum_trimmed[:, :2], fmt="%.6g",
               header=f"code {code}: hz output_noise_v_per_root_hz")

    print(f"code = {code}")
    print(f"code_margin = {min(code, core.CODES - 1 - code)}")
    print(f"agreement_mv = {abs(difference[worst]) * 1e3:.4f}")
    print(f"agreement_worst_c = {trimmed['celsius'][worst]:g}")
    print(f"agreement_code0_mv = {np.max(np.abs(read_difference)) * 1e3:.4f}")
    print(f"eta = {model.q1.eta:.4f}")
    print(f"eta_q2 = {model.q2.eta:.4f}")
    print(f"bandgap_offset_mv = {model.q1.offset * 1e3:.3f}")
    print(f"bandgap_offset_q2_mv = {model.q2.offset * 1e3:.3f}")
    print(f"leakage_q2_fa = {model.q2.leakage * 1e15:.4f}")
    print(f"vbe_fit_error_mv = {fit_error * 1e3:.4f}")
    print(f"q4_vbe_shift_mv = {(model.q4.reference_vbe - model.q1.reference_vbe) * 1e3:.3f}")
    i4 = model.curvature_current(core.T_NOMINAL)
    i4_slope = (model.curvature_current(398.15) - model.curvature_current(233.15)) / 165 / i4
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
