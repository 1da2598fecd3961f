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
@pytest.mark.parametrize("name", ["q_series", "q_two"])
def test_differential_q_is_15(coil_figures, name):
    assert coil_figures[name] == pytest.approx(15, abs=0.05)


# SINGLE-ENDED Q
@pytest.mark.parametrize("name", ["q_se_series", "q_se_two"])
def test_single_ended_q_is_15(coil_figures, name):
    assert coil_figures[name] == pytest.approx(15, abs=0.05)


# INDUCTANCE
def test_differential_inductance(coil_figures):
    # 2 L (1 + k) with L = 150 pH and k = 0.5
    assert coil_figures["l_diff_ph"] == pytest.approx(450, rel=0.01)
