#!/usr/bin/env python3
import argparse
import io
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
CONFIG = "signoff/crivet.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_NAMES = {"tt": "tt, 3.3 V, 27 C", "ss_cold": "ss_cold, 2.7 V, -40 C", "ff_hot": "ff_hot, 3.6 V, 125 C"}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PARALLEL = 3
EXTRACTED = "npn_array, core_res, trim_string, error_amp extracted (C only), other leaves schematic"


class PlotError(RuntimeError):
    pass


# COMMIT OF THE RUNS
def commit_label():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise PlotError("git rev-parse failed: " + head.stderr.strip())
    status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    if status.returncode != 0:
        raise PlotError("git status failed: " + status.stderr.strip())
    return head.stdout.strip() + ("+changes" if status.stdout.strip() else "")


# SIMULATIONS
# Longest first, so that three at a time finish together. The start-up rows sweep temperature, code and supply,
# so the picture's one case is named in full.
SIMULATIONS = [("trim_span", corner, []) for corner in CORNERS]
SIMULATIONS += [("model", corner, []) for corner in CORNERS]
SIMULATIONS += [("startup", "tt", ["--at", "temp=27", "--at", "trim=16", "--at", "vdd=3.3"])]
SIMULATIONS += [("psrr", corner, []) for corner in CORNERS]


def simulate(job):
    bench, corner, extra = job
    folder = RUNS / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder), *extra]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (RUNS / f"{bench}_{corner}.log").write_text(run.stdout + run.stderr)
    print(f"{bench} {corner}: exit {run.returncode}", flush=True)
    return run.returncode


def run_simulations():
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / "commit.txt").unlink(missing_ok=True)
    label = commit_label()
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        codes = list(pool.map(simulate, SIMULATIONS))
    failed = [f"{bench} {corner}" for (bench, corner, _), code in zip(SIMULATIONS, codes) if code != 0]
    if failed:
        raise PlotError("signoff sim failed for " + ", ".join(failed) + f" (logs in {RUNS.relative_to(ROOT)})")
    (RUNS / "commit.txt").write_text(label + "\n")
    return label


# READING THE RUNS
def run_file(bench, corner, name):
    matches = sorted((RUNS / f"{bench}_{corner}" / "spec" / bench).glob(f"{corner}*/{name}"))
    if len(matches) != 1:
        raise PlotError(f"{bench} at {corner}: expected one {name} under build/plots/{bench}_{corner}, "
                        f"found {len(matches)}")
    return matches[0]


def table(path, columns, rows):
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path.relative_to(ROOT)}: cannot be read ({error})")
    if data.shape[1] != columns:
        raise PlotError(f"{path.relative_to(ROOT)}: {data.shape[1]} columns, expected {columns}")
    if data.shape[0] < rows:
        raise PlotError(f"{path.relative_to(ROOT)}: {data.shape[0]} rows, expected at least {rows}")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path.relative_to(ROOT)}: holds values that are not finite")
    return data


def header_code(path):
    first = path.read_text().splitlines()[0]
    found = re.match(r"#\s*code\s+(\d+)", first)
    if not found:
        raise PlotError(f"{path.relative_to(ROOT)}: first line names no trim code")
    return int(found.group(1))


# PICTURE FRAME
def figure(columns=1):
    fig, axes = plt.subplots(1, columns, figsize=(8, 5), dpi=100)
    return fig, axes


def stamp(fig, kind, source):
    fig.text(0.01, 0.01, f"{kind}: {source}", fontsize=7, ha="left", va="bottom")


# Antialiased lines make a PNG of many colours, so each picture is cut to a palette to stay small.
def save(fig, name):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = DOC / name
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=100)
    plt.close(fig)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    print(f"wrote {path.relative_to(ROOT)}")


def box_tc(vref):
    return (vref.max() - vref.min()) / (1.2 * 165) * 1e6


# VREF OVER TEMPERATURE
def plot_temperature(label):
    fig, (left, right) = figure(2)
    for corner in CORNERS:
        path = run_file("model", corner, "vref_curve.txt")
        data = table(path, 3, 100)
        code = header_code(path)
        celsius, simulated, model = data[:, 0], data[:, 1], data[:, 2]
        colour = COLOURS[corner]
        left.plot(celsius, simulated, color=colour, label=f"{corner}, code {code}, extracted")
        left.plot(celsius, model, color=colour, linestyle="--", label=f"{corner}, model")
        right.plot(celsius, (model - simulated) * 1e3, color=colour, label=corner)
        print(f"vref {corner}: code {code}, largest model difference {np.max(np.abs(model - simulated)) * 1e3:.3f} mV, "
              f"box TC {box_tc(simulated):.2f} ppm/C extracted, {box_tc(model):.2f} ppm/C model")
    left.set_xlabel("Temperature (C)")
    left.set_ylabel("VREF (V)")
    left.set_title("VREF after trim, core alone")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    right.set_xlabel("Temperature (C)")
    right.set_ylabel("Model less extracted (mV)")
    right.set_title("Model against transistors")
    right.axhline(0.5, color="0.5", linestyle=":", label="0.5 mV, the specification's")
    right.axhline(-0.5, color="0.5", linestyle=":")
    right.legend(fontsize=7)
    right.grid(alpha=0.3)
    stamp(fig, "MODEL AND EXTRACTED", f"core (model bench) on commit {label}, {EXTRACTED}")
    save(fig, "vref_temperature.png")


# OUTPUT AGAINST TRIM CODE
def plot_trim(label):
    fig, (left, right) = figure(2)
    for corner in CORNERS:
        data = table(run_file("trim_span", corner, "trim_curve.txt"), 2, 32)
        if data.shape[0] != 32 or not np.array_equal(data[:, 0], np.arange(32)):
            raise PlotError(f"trim_span at {corner}: trim_curve.txt does not hold codes 0 to 31")
        code, volts = data[:, 0], data[:, 1]
        steps = np.diff(volts)
        colour = COLOURS[corner]
        left.plot(code, volts, marker=".", color=colour, label=f"{corner} process and supply, 27 C")
        right.plot(code[1:], (steps / steps.mean() - 1), marker=".", color=colour, label=corner)
        print(f"trim {corner}: code 0 {volts[0]:.4f} V, code 16 {volts[16]:.4f} V, code 31 {volts[31]:.4f} V, "
              f"mean step {steps.mean() * 1e3:.3f} mV")
    left.axhline(1.2, color="0.5", linestyle=":")
    left.set_xlabel("Trim code")
    left.set_ylabel("VREF at 27 C (V)")
    left.set_title("Output against trim code")
    left.legend(fontsize=7)
    left.grid(alpha=0.3)
    right.set_xlabel("Trim code (upper end of the step)")
    right.set_ylabel("Step error (LSB)")
    right.set_title("Step error against the mean step")
    right.legend(fontsize=7)
    right.grid(alpha=0.3)
    stamp(fig, "EXTRACTED", f"chip (trim_span) on commit {label}, {EXTRACTED}")
    save(fig, "trim_code.png")


# SUPPLY REJECTION
def plot_psrr(label):
    fig, axes = figure()
    for corner in CORNERS:
        data = table(run_file("psrr", corner, "psrr_curve.txt"), 6, 50)
        hertz = data[:, 0]
        output = data[:, 1] + 1j * data[:, 2]
        ripple = data[:, 4] + 1j * data[:, 5]
        if np.any(np.abs(ripple) == 0) or np.any(np.abs(output) == 0):
            raise PlotError(f"psrr at {corner}: psrr_curve.txt holds a zero amplitude")
        psrr = -20 * np.log10(np.abs(output / ripple))
        at = {decade: np.interp(decade, np.log10(hertz), psrr) for decade in (3, 5, 6, 7)}
        at_1k = at[3]
        print(f"psrr {corner}: " + ", ".join(f"{at[decade]:.1f} dB at 1e{decade} Hz" for decade in at))
        axes.semilogx(hertz, psrr, color=COLOURS[corner], label=f"{CORNER_NAMES[corner]} ({at_1k:.1f} dB at 1 kHz)")
    axes.axhline(40, color="0.5", linestyle=":", label="40 dB at 1 kHz, the specification's")
    axes.axvline(1e3, color="0.7", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_title("Supply rejection at VREF, 20 pF and 1.2 MOhm load")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, which="both")
    stamp(fig, "EXTRACTED", f"chip (psrr) on commit {label}, {EXTRACTED}")
    save(fig, "psrr.png")


# NOISE
def plot_noise(label):
    path = run_file("model", "tt", "noise_curve.txt")
    data = table(path, 2, 20)
    code = header_code(path)
    hertz, density = data[:, 0], data[:, 1]
    if np.any(density <= 0):
        raise PlotError(f"{path.relative_to(ROOT)}: noise density not positive")
    total = np.sqrt(np.trapezoid(density ** 2, hertz))
    print(f"noise tt: code {code}, {total * 1e6:.1f} uVrms from {hertz[0]:g} to {hertz[-1]:g} Hz")
    fig, axes = figure()
    axes.loglog(hertz, density * 1e9, color=COLOURS["tt"])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/sqrt(Hz))")
    axes.set_title(f"VREF noise at tt, code {code}, core alone")
    axes.text(0.97, 0.95, f"{total * 1e6:.0f} uVrms from {hertz[0]:g} Hz to {hertz[-1] / 1e3:g} kHz",
              transform=axes.transAxes, ha="right", va="top", fontsize=9,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.grid(alpha=0.3, which="both")
    stamp(fig, "EXTRACTED", f"core .noise (model bench) on commit {label}, {EXTRACTED}")
    save(fig, "noise.png")


# START-UP
def plot_startup(label):
    path = run_file("startup", "tt", "startup_wave.txt")
    data = table(path, 4, 100)
    microseconds = data[:, 0] * 1e6
    vref, vdd = data[:, 1], data[:, 3]
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise PlotError(f"{path.relative_to(ROOT)}: the two time columns differ")
    final = np.mean(vref[microseconds >= 190])
    outside = np.nonzero(np.abs(vref - final) > 0.01 * final)[0]
    if outside.size == 0 or outside[-1] + 1 >= vref.size:
        raise PlotError(f"{path.relative_to(ROOT)}: VREF does not settle within 1% of its final value")
    peak = int(np.argmax(vref))
    print(f"startup tt: final {final:.4f} V, peak {vref[peak]:.4f} V at {microseconds[peak]:.1f} us, "
          f"within 1% from {microseconds[outside[-1] + 1]:.1f} us")
    fig, axes = figure()
    axes.plot(microseconds, vdd, color="0.4", label="VDD")
    axes.plot(microseconds, vref, color=COLOURS["tt"], label="VREF")
    axes.axhspan(0.99 * final, 1.01 * final, color=COLOURS["tt"], alpha=0.15, label="1% of final VREF")
    axes.set_xlim(0, 60)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Start-up from a 10 us supply ramp, tt, 3.3 V, 27 C, code 16")
    axes.legend(fontsize=8, loc="center right")
    axes.grid(alpha=0.3)
    stamp(fig, "EXTRACTED", f"chip (startup) on commit {label}, {EXTRACTED}")
    save(fig, "startup.png")


# TRIMMED POPULATION
def markdown_table(text, needed):
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if not line.startswith("|"):
            continue
        header = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if not all(name in header for name in needed):
            continue
        rows = []
        for body in lines[start + 2:]:
            if not body.startswith("|"):
                break
            rows.append([cell.strip() for cell in body.strip().strip("|").split("|")])
        return header, rows
    return None, []


def column(header, rows, name, source):
    index = header.index(name)
    values = []
    for row in rows:
        try:
            values.append(float(row[index]))
        except (IndexError, ValueError):
            raise PlotError(f"{source}: '{name}' holds a value that is not a number")
    return np.array(values)


def plot_population(label):
    source = DOC / "population.md"
    if not source.is_file():
        raise PlotError("doc/population.md: no such file")
    text = source.read_text()
    error_name, tc_name = "Error at 27 C (%)", "TC (ppm/C)"
    header, rows = markdown_table(text, (error_name, tc_name))
    if header is None or not rows:
        raise PlotError(f"doc/population.md: no table with the columns '{error_name}' and '{tc_name}'")
    commit = re.search(r"on commit ([0-9a-f]{7,40})", text)
    if not commit:
        raise PlotError("doc/population.md: names no commit for its run")
    # A seed whose bench stopped is listed as "failed: ..." and has no figures to draw.
    missed = [row[0] for row in rows if len(row) > 1 and row[1].startswith("failed")]
    rows = [row for row in rows if not (len(row) > 1 and row[1].startswith("failed"))]
    error = column(header, rows, error_name, "doc/population.md")
    tc = column(header, rows, tc_name, "doc/population.md")
    print(f"population: {error.size} seeds, error at most {error.max():.4f} %, TC at most {tc.max():.2f} ppm/C"
          + (f", failed: seed {', '.join(missed)}" if missed else ""))
    model = {}
    for name, key in (("Model error (%)", "error"), ("Model TC (ppm/C)", "tc")):
        if name in header:
            model[key] = column(header, rows, name, "doc/population.md")

    fig, (left, right) = figure(2)
    for axes, values, key, limit, unit in ((left, error, "error", 0.25, "%"), (right, tc, "tc", 30, "ppm/C")):
        everything = np.concatenate([values, model.get(key, values)])
        bins = np.linspace(min(0, everything.min()), max(limit, everything.max()) * 1.05, 21)
        axes.hist(values, bins=bins, color="tab:blue", alpha=0.7, label=f"extracted, {values.size} seeds")
        if key in model:
            axes.hist(model[key], bins=bins, histtype="step", color="tab:orange", linewidth=1.5, label="model")
        axes.axvline(limit, color="0.3", linestyle=":", label=f"{limit:g} {unit}, the specification's")
        axes.set_ylabel("Seeds")
        axes.legend(fontsize=7)
        axes.grid(alpha=0.3)
    right.axvline(12, color="0.6", linestyle="--", label="12 ppm/C, stretch aim")
    right.legend(fontsize=7)
    left.set_xlabel("Output error at 27 C after trim (%)")
    right.set_xlabel("Box TC from -40 to 125 C after trim (ppm/C)")
    left.set_title("Trimmed error, tt")
    right.set_title("Trimmed TC, tt")
    kind = "EXTRACTED AND MODEL" if model else "EXTRACTED"
    failed = f", {len(missed)} seed{'s' if len(missed) > 1 else ''} failed and not drawn" if missed else ""
    stamp(fig, kind, f"trim bench over mismatch seeds on commit {commit.group(1)} (Trimmed population){failed}, "
          f"drawn on commit {label}")
    save(fig, "population.png")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots of CRIVET")
    parser.add_argument("--plot-only", action="store_true",
                        help="draw from the runs already in build/plots, made on the commit in its commit.txt")
    options = parser.parse_args()
    if options.plot_only:
        stamp_file = RUNS / "commit.txt"
        if not stamp_file.is_file():
            raise PlotError("build/plots/commit.txt: no such file, run the simulations first")
        label = stamp_file.read_text().strip()
    else:
        label = run_simulations()
    plot_temperature(label)
    plot_trim(label)
    plot_psrr(label)
    plot_noise(label)
    plot_startup(label)
    plot_population(label)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
