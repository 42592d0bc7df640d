import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic" / "tb_crivet_test_ctrl.sv"
DESIGN = ROOT / "rtl" / "crivet_test_ctrl.sv"


def figure(name, text):
    found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    assert len(found) == 1, f"the testbench printed {name} {len(found)} times"
    return int(found[0])


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    compiled = tmp_path_factory.mktemp("logic") / "tb_crivet_test_ctrl.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled), str(BENCH), str(DESIGN)],
                   check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_no_failed_checks(bench_output):
    assert figure("failures", bench_output) == 0, bench_output[-3000:]


def test_no_unknown_outputs_after_reset(bench_output):
    assert figure("unknown_outputs", bench_output) == 0, bench_output[-3000:]


def test_bench_checked_something(bench_output):
    assert figure("checks", bench_output) > 1000
