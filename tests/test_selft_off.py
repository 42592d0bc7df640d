import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "selft_off.py"
CASES = ROOT / "tests" / "cases" / "pex"


def run(source, target):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)], capture_output=True, text=True)


def test_every_unit_gets_selft_off(tmp_path):
    target = tmp_path / "npn_array.spice"
    result = run(CASES / "two_units.spice", target)
    assert result.returncode == 0, result.stderr
    lines = target.read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    assert devices == ["X0 C C VSS VSS npn13g2 nx=1 selft=0", "X1 A C Z VSS npn13g2 nx=1 selft=0"]
    assert "Cw0 A C 4.8454e-13" in lines and "Cw1 C VSS 2.825e-13" in lines
    assert lines[-1] == ".ends npn_array"


def test_missing_file_fails_plainly(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_netlist_without_npn_fails(tmp_path):
    result = run(CASES / "no_npn.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "no npn13g2 device" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_selft_already_set_fails(tmp_path):
    result = run(CASES / "already_set.spice", tmp_path / "out.spice")
    assert result.returncode != 0
    assert "already sets selft" in result.stderr
