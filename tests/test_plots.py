import math
import shutil
import struct

import numpy as np
import pytest

import plots
import rfmeas as rf
from conftest import CASES, assert_fails, figures, run_script, write_sparam4, write_wrdata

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


def test_step_title():
    assert plots.step_title("build/signoff/lna_step/spec/step_sparam/ss_hot") == \
        "Gain steps at ss_hot (signoff run signoff/lna_step.toml, bench step_sparam)"
    assert plots.step_title("tests/cases/gain_steps") == "Gain steps (tests/cases/gain_steps)"


# SYNTHETIC RUN FOLDER

F_TONE = 28e9
COMPRESS_V = 0.3  # output amplitude where tanh compression sets in


def write_p1db_level(path, pav, gain):
    # vout is a tanh of the scaled source, so the fundamental compresses with drive.
    amp = math.sqrt(800 * pav)
    time = np.arange(0, 24 / F_TONE, 1 / (32 * F_TONE))
    vs = amp * np.sin(2 * math.pi * F_TONE * time)
    vout = COMPRESS_V * np.tanh(gain * vs / 2 / COMPRESS_V)
    write_wrdata(path, "time", time, [("vs", vs), ("vout", vout), ("vce1p", 1.0 + 0 * time),
                                          ("tstop", time[-1] + 0 * time)])


def write_run(folder, corners=plots.CORNERS):
    freq = np.linspace(1e9, 100e9, 199)
    for number, corner in enumerate(corners):
        bench = folder / "sparam" / corner
        bench.mkdir(parents=True)
        smm = np.zeros((len(freq), 4, 4), dtype=complex)
        smm[:, 0, 0] = smm[:, 1, 1] = smm[:, 2, 2] = smm[:, 3, 3] = 0.2
        smm[:, 1, 0] = smm[:, 3, 2] = 5.0 + number
        smm[:, 0, 1] = smm[:, 2, 3] = 0.01
        s = rf.MIXED.T @ smm @ rf.MIXED
        write_sparam4(bench / "sparam_two.txt", freq, s)
        write_sparam4(bench / "sparam_series.txt", freq, s)

        bench = folder / "noise" / corner
        bench.mkdir(parents=True)
        noise_freq = np.linspace(20e9, 36e9, 33)
        inoise = np.full(len(noise_freq), math.sqrt(2 * 4 * rf.BOLTZMANN * 290 * 100))
        write_wrdata(bench / "noise.txt", "frequency", noise_freq, [("inoise_spectrum", inoise), ("onoise_spectrum", inoise)])

        bench = folder / "p1db" / corner
        bench.mkdir(parents=True)
        for level in range(16):
            write_p1db_level(bench / f"p1db_{level}.txt", 1e-3 * 10 ** ((-40 + 2 * level) / 10), 8.0 + number)

        bench = folder / "trim" / corner
        bench.mkdir(parents=True)
        lines = []
        for code in plots.TRIM_CODES:
            share = (28 + code) / 32 if code < 4 else (12 + code) / 16
            lines += [f"i_stage1_ma_code{code} = {3 * share}", f"i_stage2_ma_code{code} = {4 * share}",
                      f"i_vdd_ma_code{code} = {7.4 * share}"]
        lines += ["t_settle1_us_code4 = 0.36", "t_settle2_us_code4 = 0.37"]
        (bench / "run.log").write_text("\n".join(lines) + "\n")
        time = np.linspace(0, 2e-6, 201)
        rise = 1 - np.exp(-np.maximum(time - plots.ENABLE_AT, 0) / 80e-9)
        write_wrdata(bench / "trim_settle_code4.txt", "time", time, [("i_stage1", 3e-3 * rise), ("i_stage2", 4e-3 * rise)])


def test_run_folder_plots(tmp_path):
    run = tmp_path / "spec"
    write_run(run)
    out = tmp_path / "plots"
    result = run_script("plots.py", "lna", run, out)
    assert result.returncode == 0, result.stderr
    for name in ("sparam", "nf", "p1db", "stability", "trim", "settle"):
        assert png_size(out / f"{name}.png") == (800, 500)
        assert (out / f"{name}.png").stat().st_size < 100_000


def test_run_folder_figures(tmp_path):
    write_run(tmp_path)
    curves = plots.load_noise(str(tmp_path))
    assert curves["tt"][1] == pytest.approx(np.full(33, 10 * math.log10(2)), abs=1e-9)
    sparam = plots.load_sparam(str(tmp_path))
    assert rf.to_db(sparam["ss_cold"][1][:, 1, 0]) == pytest.approx(np.full(199, 20 * math.log10(6.0)))
    # IP1dB agrees with the sign-off post script on the same files, and differs by corner.
    p1db = plots.load_p1db(str(tmp_path))
    files = [tmp_path / "p1db" / "ff_hot" / f"p1db_{level}.txt" for level in range(16)]
    post = figures(run_script("p1db_post.py", *files))
    assert p1db["ff_hot"][2] == pytest.approx(post["ip1db_dbm"], abs=1e-6)
    assert p1db["tt"][2] > p1db["ff_hot"][2] + 1
    trim = plots.load_trim(str(tmp_path))
    codes = np.arange(8)
    assert trim["tt"]["i_vdd_ma"] == pytest.approx(7.4 * np.where(codes < 4, (28 + codes) / 32, (12 + codes) / 16))


@pytest.mark.parametrize("remove, words", [
    ("noise/ss_hot/noise.txt", ("noise.txt", "missing")),
    ("p1db/ff_cold/p1db_*.txt", ("ff_cold", "fewer than two p1db levels")),
    ("sparam/tt/sparam_series.txt", ("sparam_series.txt", "missing")),
    ("trim/ss_cold/trim_settle_code4.txt", ("trim_settle_code4.txt", "missing")),
])
def test_run_folder_missing_file(tmp_path, remove, words):
    run = tmp_path / "spec"
    write_run(run)
    for path in run.glob(remove):
        path.unlink()
    out = tmp_path / "plots"
    assert_fails(run_script("plots.py", "lna", run, out), *words)
    assert not out.exists()


def test_run_folder_trim_log_short(tmp_path):
    run = tmp_path / "spec"
    write_run(run)
    log = run / "trim" / "ff_hot" / "run.log"
    log.write_text(log.read_text().replace("i_vdd_ma_code7 =", "i_vdd_ma_code7 :"))
    assert_fails(run_script("plots.py", "lna", run, tmp_path / "plots"), "run.log", "i_vdd_ma_code7")
