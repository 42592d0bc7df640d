#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

FIGURES = ("code", "offset_mv", "die_temp_c", "vref_error_pct", "tc_ppm", "vref_min_v", "vref_max_v", "model_code",
           "model_error_pct", "model_tc_ppm", "model_agreement_mv")


def sample_number(folder):
    found = re.search(r"sample_(\d+)$", folder.name)
    return int(found.group(1)) if found else None


def read_sample(log):
    values = {}
    if not log.exists():
        return values, "no command.log"
    text = log.read_text(errors="replace")
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(found) != 1:
            return values, f"{name} printed {len(found)} times"
        try:
            values[name] = float(found[0])
        except ValueError:
            return values, f"{name} is not a number: {found[0]}"
        if not math.isfinite(values[name]):
            return values, f"{name} = {found[0]}"
    return values, ""


def statistics(numbers):
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1)) if len(numbers) > 1 else 0.0
    return mean, sigma


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: population.py OUT_FOLDER_OF_SIGNOFF_SIM")
    bench = Path(sys.argv[1]) / "spec" / "population"
    folders = sorted((f for f in bench.glob("*sample_*") if sample_number(f) is not None), key=sample_number)
    if not folders:
        sys.exit(f"no sample folders under {bench}")

    rows, failures, good = [], [], []
    for folder in folders:
        values, problem = read_sample(folder / "command.log")
        number = sample_number(folder)
        if problem:
            failures.append((number, problem))
            rows.append(f"| {number} | failed: {problem} | | | | | | | | |")
            continue
        good.append(values)
        rows.append(f"| {number} | {values['code']:.0f} | {values['offset_mv']:.3f} | {values['die_temp_c']:.2f} "
                    f"| {values['vref_error_pct']:.4f} | {values['tc_ppm']:.2f} | {values['model_code']:.0f} "
                    f"| {values['model_error_pct']:.4f} | {values['model_tc_ppm']:.2f} "
                    f"| {values['model_agreement_mv']:.3f} |")

    print("| Seed | Tap code | Offset B - A (mV) | Die temperature read (C) | Error at 27 C (%) | TC (ppm/C) "
          "| Model tap code | Model error (%) | Model TC (ppm/C) | Model against transistors (mV) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    print("\n".join(rows))
    print()
    print(f"{len(good)} of {len(folders)} samples gave every figure.")
    if good:
        print()
        print("| Figure | Worst | Mean | Sigma |")
        print("|---|---|---|---|")
        for name, unit in (("vref_error_pct", "%"), ("model_error_pct", "%"), ("tc_ppm", "ppm/C"),
                           ("model_tc_ppm", "ppm/C"), ("offset_mv", "mV"), ("model_agreement_mv", "mV")):
            numbers = [v[name] for v in good]
            mean, sigma = statistics(numbers)
            worst = max(numbers, key=abs)
            print(f"| {name} ({unit}) | {worst:.4g} | {mean:.4g} | {sigma:.3g} |")
        for name, model_name, unit in (("vref_error_pct", "model_error_pct", "%"),
                                       ("tc_ppm", "model_tc_ppm", "ppm/C")):
            differences = [v[model_name] - v[name] for v in good]
            mean, sigma = statistics(differences)
            worst = max(differences, key=abs)
            print(f"| {model_name} - {name} ({unit}) | {worst:.4g} | {mean:.4g} | {sigma:.3g} |")
        codes = [v["code"] for v in good]
        same = sum(v["model_code"] == v["code"] for v in good)
        print(f"\nTap codes from {min(codes):.0f} to {max(codes):.0f}. The model's own code equals the tester's in "
              f"{same} of {len(good)} samples.")
    for number, problem in failures:
        print(f"sample {number}: {problem}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
