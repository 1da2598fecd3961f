import math

import numpy as np
import pytest

from conftest import assert_fails, figures, run_script, write_wrdata

F0 = 28e9
START = 100e-9  # tone start after the record begins
STEP = 0.5e-12


def write_record(path, vs_amplitude=8.944e-3, vout_amplitude=0.05, drift=0.0, rows=None):
    # 100 ns of settled bias at 1 ns steps, then 2 ns of tone at 0.5 ps steps
    t = np.concatenate((np.arange(0, START, 1e-9), START + np.arange(0, 2e-9 + STEP / 2, STEP)))
    tone = t >= START
    vs = np.where(tone, vs_amplitude * np.sin(2 * math.pi * F0 * (t - START)), 0.0)
    vout = np.where(tone, vout_amplitude * np.sin(2 * math.pi * F0 * (t - START) + 1.0), 0.0)
    vb1 = 0.79 + drift * t / START
    vb2 = np.full_like(t, 0.82)
    if rows is not None:
        t, vs, vout, vb1, vb2 = (column[:rows] for column in (t, vs, vout, vb1, vb2))
    return write_wrdata(path, "time", t, [("vs", vs), ("vout", vout), ("vb1", vb1), ("vb2", vb2)])


def expected_gain_db(vs_amplitude, vout_amplitude, rs=100.0, rl=100.0):
    return 10 * math.log10((vout_amplitude ** 2 / (2 * rl)) / (vs_amplitude ** 2 / (8 * rs)))


# KNOWN GAIN
@pytest.mark.parametrize("vout_amplitude", [0.05, 0.1])
def test_gain_of_a_known_tone(tmp_path, vout_amplitude):
    found = figures(run_script("function_post.py", write_record(tmp_path / "f.txt", vout_amplitude=vout_amplitude)))
    # 0.05 V out of 8.944 mV EMF is 20.98 dB; twice the output is 6.02 dB more
    assert found["gain_db"] == pytest.approx(expected_gain_db(8.944e-3, vout_amplitude), abs=0.02)
    assert found["vb_drift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_source_and_load_resistances(tmp_path):
    path = write_record(tmp_path / "f.txt")
    found = figures(run_script("function_post.py", path, "--rs", "50", "--rl", "200"))
    assert found["gain_db"] == pytest.approx(expected_gain_db(8.944e-3, 0.05, rs=50, rl=200), abs=0.02)


# SETTLING
def test_bias_still_moving_fails(tmp_path):
    assert_fails(run_script("function_post.py", write_record(tmp_path / "f.txt", drift=2e-3)), "still moving")


def test_small_drift_is_reported(tmp_path):
    found = figures(run_script("function_post.py", write_record(tmp_path / "f.txt", drift=0.2e-3)))
    assert found["vb_drift_mv"] == pytest.approx(0.2, rel=0.02)


# BAD INPUT
def test_missing_file(tmp_path):
    assert_fails(run_script("function_post.py", tmp_path / "none.txt"), "missing")


def test_record_cut_before_the_tone(tmp_path):
    # 90 rows end in the settling, before any tone
    assert_fails(run_script("function_post.py", write_record(tmp_path / "f.txt", rows=90)), "no tone")


def test_record_cut_early_in_the_tone(tmp_path):
    # 250 rows end 75 ps into the tone, short of the 28 periods analysed
    assert_fails(run_script("function_post.py", write_record(tmp_path / "f.txt", rows=250)), "periods")


def test_garbled_file(tmp_path):
    path = write_record(tmp_path / "f.txt")
    text = path.read_text().replace("e-01", "e-0l", 1)
    path.write_text(text)
    assert_fails(run_script("function_post.py", path), "garbled")
