import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


@pytest.fixture(scope="module")
def coil_figures(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("coil")
    bench = (ROOT / "benches" / "coil.sp").read_text().splitlines()
    models = [f".include {ROOT / 'design' / name}" for name in ("coil.spice", "coil_se.spice")]
    deck = folder / "coil.sp"
    deck.write_text("\n".join(bench[:1] + models + bench[1:]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# DIFFERENTIAL Q
@pytest.mark.parametrize("name", ["q_series", "q_two", "q_cap"])
def test_differential_q_is_15(coil_figures, name):
    assert coil_figures[name] == pytest.approx(15, abs=0.05)


# SINGLE-ENDED Q
@pytest.mark.parametrize("name", ["q_se_series", "q_se_two", "q_se_cap"])
def test_single_ended_q_is_15(coil_figures, name):
    assert coil_figures[name] == pytest.approx(15, abs=0.05)


# INDUCTANCE
def test_differential_inductance(coil_figures):
    # 2 L (1 + k) with L = 150 pH and k = 0.5
    assert coil_figures["l_diff_ph"] == pytest.approx(450, rel=0.01)


def test_capacitive_form_keeps_28_ghz_inductance(coil_figures):
    # resized so that the reactance at 28 GHz is that of the series-only form
    assert coil_figures["l_cap_ph"] == pytest.approx(coil_figures["l_diff_ph"], rel=1e-3)


# CAPACITANCE LAWS
# The laws in the coil models must be those that scripts/coil_caps.py fits to the kit's cells.
LAW = re.compile(r"law (\w+) (\w+) = ([0-9.]+)f\*pwr\(L/1p, ([0-9.]+)\)")
MODEL = {"inductor3": "coil.spice", "inductor2": "coil_se.spice"}


def test_models_carry_fitted_laws():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; the kit's PCells load only from its Python")
    run = subprocess.run([python, str(ROOT / "scripts" / "coil_caps.py")], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    laws = LAW.findall(run.stdout)
    assert len(laws) == 4, run.stdout
    for cell, name, c0, power in laws:
        text = (ROOT / "design" / MODEL[cell]).read_text()
        if float(power) == 0:
            assert f"{name}={{form > 1.5 ? cscale*{c0}e-15 : 0}}" in text, (cell, name)
        else:
            assert f"cscale*{c0}e-15*pwr(" in text and f", {power})" in text, (cell, name)
