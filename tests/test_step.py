import math
import re
import tomllib

import numpy as np
import pytest

from conftest import ROOT, assert_fails, figures, run_script, write_sparam4, write_wrdata
from test_benches import CMIM_AREA, CMIM_EDGE, instances
from test_p1db import drive_amplitude, tanh_1db_point, tanh_amplifier, write_levels
from test_sparam import FREQ, amplifier

import rfmeas as rf

UNITS = [8, 7, 6, 5, 4]


# CORNERS
def test_corners_match_the_lock():
    # lna_step.toml copies the lock's corners, so that the variant is judged where lna is.
    def corners(name):
        with open(ROOT / "signoff" / name, "rb") as handle:
            return tomllib.load(handle)["corner"]
    assert corners("lna_step.toml") == corners("lna.limits.toml")


# NEUTRALIZATION BENCH AGAINST THE TOP LEVEL
PROBED = {"b1p": "pb1p", "b1n": "pb1n", "b2p": "pb2p", "b2n": "pb2n"}


def test_step_neutralization_bench_is_lna_step():
    # Every instance of lna_step stands in the bench, the stages' base nets on their probe side.
    bench = instances(ROOT / "benches" / "step_neut_dut.inc")
    top = instances(ROOT / "design" / "lna_step.spice")
    expected = []
    for line in top:
        fields = line.split()
        if not fields[0].startswith("lw"):
            fields = [PROBED.get(field, field) for field in fields]
        expected.append(" ".join(fields))
    assert len(expected) > 30
    assert all(line in bench for line in expected), sorted(set(expected) - set(bench))


def cf_farad(block):
    text = (ROOT / "design" / f"{block}.spice").read_text()
    match = re.search(r"^xcfp \S+ \S+ cap_cmim w=(\S+)e-6 l=(\S+)e-6", text, re.M)
    width, length = float(match.group(1)), float(match.group(2))
    return CMIM_AREA * width * length + CMIM_EDGE * 2 * (width + length)


@pytest.mark.parametrize("stage, block", [(1, "lna_stage1"), (2, "lna_stage2_step")])
def test_step_neutralization_cf_matches_the_stage(stage, block):
    deck = (ROOT / "benches" / f"step_neut{stage}.sp").read_text()
    config = (ROOT / "signoff" / "lna_step.toml").read_text()
    deck_cf = float(re.search(r"let cf = (\S+)", deck).group(1))
    post_cf = re.search(rf'name = "step_neut{stage}"\ndeck = \S+\npost = ".*--cf (\S+)f', config)
    assert deck_cf == pytest.approx(cf_farad(block), rel=0.01)
    assert float(post_cf.group(1)) * 1e-15 == pytest.approx(cf_farad(block), rel=0.01)


# SPARAM STATES
def scaled(s, gain_db=0.0, phase_deg=0.0):
    # forward transmission block scaled, so Sdd21 and Scc21 scale alike
    out = s.copy()
    out[:, 2:, :2] *= 10 ** (gain_db / 20) * np.exp(1j * math.radians(phase_deg))
    return out


def write_states(folder, steps_db, phases_deg=None, forms=("two", "series")):
    phases_deg = phases_deg or [0.0] * len(steps_db)
    base = {"two": amplifier(gm=0.08), "series": amplifier(gm=0.07, cf=10e-15)}
    for k, (step, phase) in enumerate(zip(steps_db, phases_deg)):
        for form in forms:
            write_sparam4(folder / f"sp_{form}_{k}.txt", FREQ, scaled(base[form], step, phase))
    return [str(folder / f"sp_{form}_{{k}}.txt") for form in forms]


def nominal(units=UNITS):
    return [20 * math.log10(count / units[0]) for count in units]


def test_states_on_nominal(tmp_path):
    files = write_states(tmp_path, nominal())
    found = figures(run_script("sparam_post.py", "--units", "8,7,6,5,4", *files))
    assert found["range_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)
    assert found["step_err_db"] == pytest.approx(0, abs=1e-6)
    assert found["state_err_db"] == pytest.approx(0, abs=1e-6)
    assert found["phase_err_deg"] == pytest.approx(0, abs=1e-6)
    assert found["step_max_db"] == pytest.approx(20 * math.log10(5 / 4), abs=1e-6)
    for k, value in enumerate(nominal()[1:], start=1):
        assert found[f"step_db_s{k}"] == pytest.approx(value, abs=1e-6)


def test_states_step_and_phase_errors(tmp_path):
    # state 2 is 0.3 dB low and 4 degrees late: two steps 0.3 dB off, one state 0.3 dB off
    steps = nominal()
    steps[2] -= 0.3
    phases = [0, 0, -4.0, 0, 0]
    files = write_states(tmp_path, steps, phases)
    found = figures(run_script("sparam_post.py", "--units", "8,7,6,5,4", *files))
    assert found["step_err_db"] == pytest.approx(0.3, abs=1e-6)
    assert found["step_err_db_s2"] == pytest.approx(0.3, abs=1e-6)
    assert found["step_err_db_s3"] == pytest.approx(0.3, abs=1e-6)
    assert found["state_err_db"] == pytest.approx(0.3, abs=1e-6)
    assert found["state_err_db_s3"] == pytest.approx(0, abs=1e-6)
    assert found["phase_err_deg_s2"] == pytest.approx(-4.0, abs=1e-6)
    assert found["phase_err_deg"] == pytest.approx(4.0, abs=1e-6)


def test_states_worst_over_states_and_forms(tmp_path):
    files = write_states(tmp_path, nominal())
    found = figures(run_script("sparam_post.py", "--units", "8,7,6,5,4", *files))
    for k in range(len(UNITS)):
        alone = figures(run_script("sparam_post.py", *(path.replace("{k}", str(k)) for path in files)))
        for name, value in alone.items():
            assert found[f"{name}_s{k}"] == pytest.approx(value, rel=1e-9, abs=1e-9), (name, k)
    for name in ("k_dm", "mu_dm", "k_cm", "mu_cm", "k_dm_hi", "mu_cm_hi", "s21_db"):
        assert found[name] == pytest.approx(min(found[f"{name}_s{k}"] for k in range(5)), rel=1e-9)
    for name in ("s11_db", "s12_db"):
        assert found[name] == pytest.approx(max(found[f"{name}_s{k}"] for k in range(5)), rel=1e-9)


def test_states_fail(tmp_path):
    files = write_states(tmp_path, nominal())
    assert_fails(run_script("sparam_post.py", "--units", "8,7,6,5,4,3", *files), "missing")
    plain = files[0].replace("{k}", "0")
    for args, words in ((["--units", "8,7", plain], "{k}"), (["--units", "8,8,6", *files], "falling"),
                        (["--units", "8", *files], "two states")):
        result = run_script("sparam_post.py", *args)
        assert result.returncode != 0 and words in result.stderr


def test_first_state_only_forms(tmp_path):
    # A form read in state 0 alone enters state 0's worst figures and no other state's, and
    # leaves the S21 and phase of every state to the first positional form.
    files = write_states(tmp_path, nominal(), forms=("two",))
    extra = tmp_path / "sp_cap_0.txt"
    write_sparam4(extra, FREQ, scaled(amplifier(gm=0.07, cf=10e-15), -0.7, 4.0))
    found = figures(run_script("sparam_post.py", "--units", "8,7,6,5,4", *files, "--first-state-only", extra))
    plain = figures(run_script("sparam_post.py", "--units", "8,7,6,5,4", *files))
    alone = figures(run_script("sparam_post.py", extra))
    assert alone["s21_db"] < plain["s21_db_s0"] - 0.5
    assert found["s21_db_s0"] == pytest.approx(alone["s21_db"], abs=1e-9)
    for name in ("mu_dm", "k_dm", "mu_cm", "s12_db"):
        worst = min if name != "s12_db" else max
        assert found[f"{name}_s0"] == pytest.approx(worst(plain[f"{name}_s0"], alone[name]), rel=1e-9)
        assert found[f"{name}_s1"] == pytest.approx(plain[f"{name}_s1"], rel=1e-9)
    assert alone["mu_dm"] != pytest.approx(plain["mu_dm_s0"], rel=1e-3)
    for name in ("range_db", "step_err_db", "state_err_db", "phase_err_deg", "step_db_s4"):
        assert found[name] == pytest.approx(plain[name], abs=1e-9)


def test_first_state_only_fails(tmp_path):
    files = write_states(tmp_path, nominal(), forms=("two",))
    assert_fails(run_script("sparam_post.py", "--units", "8,7,6,5,4", *files,
                            "--first-state-only", tmp_path / "sp_none_0.txt"), "sp_none_0")
    for args, words in ((["--first-state-only", files[0].replace("{k}", "0"), files[0].replace("{k}", "1")], "--units"),
                        (["--units", "8,7,6,5,4", *files, "--first-state-only", files[0]], "{k}")):
        result = run_script("sparam_post.py", *args)
        assert result.returncode != 0 and words in result.stderr


# NOISE STATES
def test_noise_states(tmp_path):
    freq = np.array([27e9, 28e9, 29e9])
    for k, factor in enumerate([2.0, 2.5, 3.0]):
        inoise = np.full(3, math.sqrt(factor * 4 * rf.BOLTZMANN * 290 * 100))
        write_wrdata(tmp_path / f"n_{k}.txt", "frequency", freq,
                     [("inoise_spectrum", inoise), ("onoise_spectrum", inoise)])
    found = figures(run_script("noise_post.py", "--states", "3", tmp_path / "n_{k}.txt"))
    for k, factor in enumerate([2.0, 2.5, 3.0]):
        assert found[f"nf_db_s{k}"] == pytest.approx(10 * math.log10(factor), abs=1e-6)
    assert found["nf_db"] == pytest.approx(10 * math.log10(3.0), abs=1e-6)
    assert_fails(run_script("noise_post.py", "--states", "4", tmp_path / "n_{k}.txt"), "missing")
    result = run_script("noise_post.py", "--states", "3", tmp_path / "n_0.txt")
    assert result.returncode != 0 and "{k}" in result.stderr


# P1DB STATES
def test_p1db_states(tmp_path):
    levels = np.arange(-40, -4.9, 0.5)
    expected = []
    for k, vsat in enumerate([0.12, 0.2]):
        folder = tmp_path / f"s{k}"
        folder.mkdir()
        for rank, path in enumerate(write_levels(folder, levels, tanh_amplifier(5.0 - k, vsat), seed=k)):
            path.rename(tmp_path / f"p_{k}_{rank}.txt")
        expected.append(tanh_1db_point(drive_amplitude(levels[0]), vsat))
    files = [tmp_path / f"p_{{k}}_{rank}.txt" for rank in range(len(levels))]
    found = figures(run_script("p1db_post.py", "--states", "2", *files))
    for k in range(2):
        assert found[f"ip1db_dbm_s{k}"] == pytest.approx(expected[k], abs=0.05)
    assert found["ip1db_dbm"] == pytest.approx(min(expected), abs=0.05)
    assert found["gain_ss_db"] == pytest.approx(min(found["gain_ss_db_s0"], found["gain_ss_db_s1"]), abs=1e-9)
    assert found["vce_max_v"] == pytest.approx(max(found["vce_max_v_s0"], found["vce_max_v_s1"]), abs=1e-9)
    assert_fails(run_script("p1db_post.py", "--states", "3", *files), "missing")
    result = run_script("p1db_post.py", "--states", "2", tmp_path / "p_0_0.txt", tmp_path / "p_0_1.txt")
    assert result.returncode != 0 and "{k}" in result.stderr
