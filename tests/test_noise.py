import math

import numpy as np
import pytest

import rfmeas as rf
from conftest import assert_fails, figures, run_ngspice, run_script, write_wrdata

T_PAD = 85 + 273.15
LOSS = 2.0


def run_pad(folder, tsource=None):
    replace = [] if tsource is None else [(".param tsource=16.85", f".param tsource={tsource}")]
    run_ngspice(folder, "noise_pad.cir", replace)
    assert (folder / "noise.txt").is_file()
    return figures(run_script("noise_post.py", "noise.txt", folder=folder))["nf_db"]


# NGSPICE PAD

def test_pad_with_source_at_290_k(tmp_path):
    expected = 10 * math.log10(1 + (LOSS - 1) * T_PAD / 290)
    assert expected == pytest.approx(3.49, abs=0.005)
    assert run_pad(tmp_path) == pytest.approx(expected, abs=0.05)


def test_pad_with_source_at_85_c(tmp_path):
    # Everything at T reads L T / T0 against a 290 K source noise.
    expected = 10 * math.log10(LOSS * T_PAD / 290)
    nf = run_pad(tmp_path, tsource=85)
    assert nf == pytest.approx(expected, abs=0.05)
    assert nf > 3.49 + 0.3


# SYNTHETIC

def inoise_for(factor, rs=100.0):
    return math.sqrt(factor * 4 * rf.BOLTZMANN * 290 * rs)


def test_factor_two_reads_3_01_db(tmp_path):
    freq = np.array([27e9, 28e9, 29e9])
    inoise = np.full(3, inoise_for(2.0))
    path = write_wrdata(tmp_path / "n.txt", "frequency", freq,
                        [("inoise_spectrum", inoise), ("onoise_spectrum", inoise / 3)])
    assert figures(run_script("noise_post.py", path))["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)
    # same density against half the source resistance
    assert figures(run_script("noise_post.py", path, "--rs", "50"))["nf_db"] == \
        pytest.approx(10 * math.log10(4), abs=1e-6)


def test_28_ghz_between_grid_points(tmp_path):
    freq = np.array([20e9, 26e9, 30e9, 40e9])
    factor = np.array([1.5, 2.0, 3.0, 4.0])
    inoise = np.sqrt(factor * 4 * rf.BOLTZMANN * 290 * 100)
    path = write_wrdata(tmp_path / "n.txt", "frequency", freq,
                        [("inoise_spectrum", inoise), ("onoise_spectrum", inoise)])
    assert figures(run_script("noise_post.py", path))["nf_db"] == pytest.approx(10 * math.log10(2.5), abs=1e-6)


@pytest.mark.parametrize("freq, words", [([29e9, 30e9], ("needs",)), ([1e9], ("truncated",))])
def test_band_and_rows(tmp_path, freq, words):
    inoise = np.full(len(freq), inoise_for(2.0))
    path = write_wrdata(tmp_path / "n.txt", "frequency", freq,
                        [("inoise_spectrum", inoise), ("onoise_spectrum", inoise)])
    assert_fails(run_script("noise_post.py", path), *words)


def test_missing_column(tmp_path):
    path = write_wrdata(tmp_path / "n.txt", "frequency", [27e9, 29e9], [("inoise_spectrum", np.ones(2) * 1e-9)])
    assert_fails(run_script("noise_post.py", path), "onoise_spectrum", "missing")


def test_garbled_and_truncated(tmp_path):
    inoise = np.full(3, inoise_for(2.0))
    path = write_wrdata(tmp_path / "n.txt", "frequency", [27e9, 28e9, 29e9],
                        [("inoise_spectrum", inoise), ("onoise_spectrum", inoise)])
    text = path.read_text()
    (tmp_path / "cut.txt").write_text(text[:text.rindex(" ")])
    (tmp_path / "bad.txt").write_text(text.replace("2.8000", "2.8o00"))
    assert_fails(run_script("noise_post.py", "cut.txt", folder=tmp_path), "truncated")
    assert_fails(run_script("noise_post.py", "bad.txt", folder=tmp_path), "garbled")
    assert_fails(run_script("noise_post.py", "none.txt", folder=tmp_path), "missing")
