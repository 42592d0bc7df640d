"""Runs the start-up bench over a grid of temperature and supply, or over mismatch seeds, and tabulates it."""

import argparse
import pathlib
import re
import subprocess
import sys

CONFIG = "signoff/crivet.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
TEMPERATURES = [-40, -20, 0, 27, 60, 100, 125]
SUPPLIES = [2.7, 3.3, 3.6]
FIGURES = ["settle_us", "v_end", "state_error_pct", "dvbe_mv", "released"]
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)(\s|$)")
LIMIT_US = 100


def read_figures(log):
    """The figures that the deck printed, or None when the run left no log or no settle_us."""
    if not log.is_file():
        return None
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    if "settle_us" not in figures:
        return None
    return figures


def run_folder_key(name):
    """Splits a run folder name such as tt_temp_-20.0_trim_0_vdd_3.3 into its conditions."""
    words = name.split("_")
    conditions = {}
    for key in ("temp", "trim", "vdd", "sample"):
        if key in words:
            position = words.index(key)
            if position + 1 >= len(words):
                raise ValueError(f"run folder {name} has no value after {key}")
            conditions[key] = words[position + 1]
    return conditions


def verdict(figures):
    if figures is None:
        return "run failed"
    if figures["settle_us"] > LIMIT_US:
        return "FAIL"
    return "pass"


def simulate(corner, at, out, samples=None):
    command = ["signoff", "sim", CONFIG, "startup", "--corner", corner, "-j", "2", "--out", str(out)]
    for name, values in at.items():
        command += ["--at", f"{name}=" + ",".join(str(value) for value in values)]
    if samples:
        command += ["--samples", str(samples)]
    print(" ".join(command), flush=True)
    subprocess.run(command, check=False)


def collect(out):
    runs = []
    def natural(folder):
        return [int(word) if word.isdigit() else word for word in re.split(r"(\d+)", folder.name)]

    for folder in sorted((out / "spec" / "startup").glob("*"), key=natural):
        if folder.is_dir():
            runs.append((folder.name, run_folder_key(folder.name), read_figures(folder / "run.log")))
    return runs


def cell(figures, name, digits):
    if figures is None or name not in figures:
        return "-"
    return f"{figures[name]:.{digits}f}"


def grid_table(corner, runs):
    table = {}
    for _, conditions, figures in runs:
        code = conditions.get("trim", "16")
        table[(float(conditions["temp"]), float(conditions["vdd"]), code)] = figures
    lines = [f"### {corner}", "",
             "| Temperature (C) | VDD (V) | Settle, code 16 (us) | VREF, code 16 (V) | Settle, code 0 (us) | VREF, code 0 (V) | Result |",
             "|---|---|---|---|---|---|---|"]
    failures = 0
    for temperature in TEMPERATURES:
        for supply in SUPPLIES:
            code16 = table.get((float(temperature), supply, "16"), None)
            code0 = table.get((float(temperature), supply, "0"), None)
            results = [verdict(code16), verdict(code0)]
            result = "pass" if results == ["pass", "pass"] else " / ".join(results)
            failures += result != "pass"
            lines.append(f"| {temperature} | {supply} | {cell(code16, 'settle_us', 1)} | {cell(code16, 'v_end', 4)} "
                         f"| {cell(code0, 'settle_us', 1)} | {cell(code0, 'v_end', 4)} | {result} |")
    return lines, failures


def seed_table(runs):
    lines = ["| Run | Settle (us) | VREF (V) | Delta-V_BE (mV) | Released | Result |", "|---|---|---|---|---|---|"]
    failures = 0
    for name, _, figures in runs:
        result = verdict(figures)
        failures += result != "pass"
        lines.append(f"| {name} | {cell(figures, 'settle_us', 1)} | {cell(figures, 'v_end', 4)} "
                     f"| {cell(figures, 'dvbe_mv', 2)} | {cell(figures, 'released', 0)} | {result} |")
    return lines, failures


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["grid", "seeds"])
    parser.add_argument("--out", default="build/startup_sweep")
    parser.add_argument("--table", required=True)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--collect-only", action="store_true", help="tabulate runs already in --out")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    lines = []
    failures = 0
    if args.mode == "grid":
        for corner in args.corners.split(","):
            folder = out / corner
            if not args.collect_only:
                simulate(corner, {"temp": TEMPERATURES, "vdd": SUPPLIES}, folder)
            corner_lines, corner_failures = grid_table(corner, collect(folder))
            lines += corner_lines + [""]
            failures += corner_failures
    else:
        folder = out / "ss_cold"
        if not args.collect_only:
            simulate("ss_cold", {"temp": [-40]}, folder, samples=10)
        lines, failures = seed_table(collect(folder))
    lines.append(f"Cases that fail: {failures}")
    pathlib.Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.table).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
