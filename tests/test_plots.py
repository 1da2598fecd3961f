import shutil
import struct

import numpy as np
import pytest

import plots
import rfmeas as rf
from conftest import CASES, assert_fails, run_script, write_sparam4

STEPS = CASES / "gain_steps"
FREQ = np.array([20e9, 24e9, 28e9, 32e9, 36e9])
STATES = [(0.0, 0.0), (-2.0, 3.0), (-4.0, -5.0)]  # gain (dB) and phase (deg) against state 0


# SYNTHETIC GAIN STATES
# tests/cases/gain_steps/sparam_state<k>.txt were written by write_cases() below.

def state_sparams(gain_db, phase_deg):
    # A differential two-port with a frequency-dependent base phase, taken back to four single-ended ports.
    base = 8.0 * np.exp(1j * np.radians(-90 - 10 * (FREQ / 1e9 - 28)))
    smm = np.zeros((len(FREQ), 4, 4), dtype=complex)
    smm[:, 0, 0] = smm[:, 1, 1] = 0.1
    smm[:, 0, 1] = 0.001
    smm[:, 1, 0] = base * 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    smm[:, 2, 2] = smm[:, 3, 3] = 0.3
    return rf.MIXED.T @ smm @ rf.MIXED


def write_cases(folder=STEPS):
    for state, (gain_db, phase_deg) in enumerate(STATES):
        write_sparam4(folder / f"sparam_state{state}.txt", FREQ, state_sparams(gain_db, phase_deg))


def test_case_files_are_current():
    for state, (gain_db, phase_deg) in enumerate(STATES):
        _, s = rf.read_sparam4(str(STEPS / f"sparam_state{state}.txt"))
        assert s == pytest.approx(state_sparams(gain_db, phase_deg), abs=1e-11)


def test_steps_against_state_0():
    freq, curves = plots.gain_steps(str(STEPS))
    assert freq == pytest.approx(FREQ)
    assert [state for state, _, _ in curves] == [0, 1, 2]
    for (state, gain, phase), (step_db, step_deg) in zip(curves, STATES):
        assert gain - curves[0][1] == pytest.approx(np.full(len(FREQ), step_db), abs=1e-9)
        assert phase == pytest.approx(np.full(len(FREQ), step_deg), abs=1e-9)
    assert curves[0][1] == pytest.approx(np.full(len(FREQ), 20 * np.log10(8.0)), abs=1e-9)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_step_plot_file(tmp_path):
    out = tmp_path / "gain_steps.png"
    result = run_script("plots.py", "steps", STEPS, out)
    assert result.returncode == 0, result.stderr
    assert png_size(out) == (800, 500)
    assert out.stat().st_size < 100_000


@pytest.mark.parametrize("keep, words", [
    ((1, 2), ("sparam_state0.txt", "missing")),
    ((0, 2), ("states [0, 2]",)),
    ((), ("sparam_state0.txt", "missing")),
])
def test_missing_states(tmp_path, keep, words):
    for state in keep:
        shutil.copy(STEPS / f"sparam_state{state}.txt", tmp_path)
    out = tmp_path / "gain_steps.png"
    assert_fails(run_script("plots.py", "steps", tmp_path, out), *words)
    assert not out.exists()


def test_garbled_state(tmp_path):
    for state in range(3):
        shutil.copy(STEPS / f"sparam_state{state}.txt", tmp_path)
    path = tmp_path / "sparam_state1.txt"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_script("plots.py", "steps", tmp_path, tmp_path / "out.png"), "sparam_state1.txt", "garbled")


def test_unequal_grids(tmp_path):
    write_cases(tmp_path)
    s = state_sparams(-2.0, 3.0)
    write_sparam4(tmp_path / "sparam_state1.txt", FREQ * 1.01, s)
    assert_fails(run_script("plots.py", "steps", tmp_path, tmp_path / "out.png"), "frequencies differ")


# RUN FOLDER

def test_empty_run_folder(tmp_path):
    out = tmp_path / "plots"
    assert_fails(run_script("plots.py", "lna", tmp_path, out), "sparam_two.txt", "missing")
    assert not out.exists()
