import re
import shutil
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "scripts" / "wire_inductance.tcl"


def run(*args):
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not on PATH"
    return subprocess.run([tclsh, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def inductances(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+) pH", result.stdout, re.M)}


def test_one_millimetre_wire():
    # 2e-7 * 1e-3 * (ln(2000/11) + 0.5 + 11/3000) H, worked by hand
    assert inductances(run("w", 1000, 10, 1))["w"] == pytest.approx(1141.33, abs=0.06)


def test_longer_and_wider():
    found = inductances(run("short", 20, 2, 0.5, "long", 40, 2, 0.5, "wide", 20, 6, 0.5))
    # twice the length gives a little over twice the inductance, a wider wire less
    assert 2.0 < found["long"] / found["short"] < 2.4
    assert found["wide"] < found["short"]


@pytest.mark.parametrize("args", [("w", 10, 2), ("w", 10, "x", 0.5), ("w", -10, 2, 0.5), ()])
def test_bad_sizes_fail(args):
    result = run(*args)
    assert result.returncode != 0
    assert "pH" not in result.stdout
