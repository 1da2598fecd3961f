import math

import numpy as np
import pytest

from conftest import assert_fails, figures, run_ngspice, run_script, write_wrdata

NS = 1e-9
F_PROBE, F_BLOCK = 27e9, 28e9
T_ON, T_OFF, T_STOP = 6 * NS, 27 * NS, 107 * NS
BAND = 1 - 10 ** (-0.5 / 20)  # amplitude drop of 0.5 dB


def recovery_ns(drop, tau_ns):
    # gain 1 - drop exp(-t/tau), read by 1 ns windows dated at their centres
    average = math.sinh(0.5 / tau_ns) / (0.5 / tau_ns)
    return tau_ns * math.log(drop * average / BAND)


# BEHAVIOURAL DECK

def test_deck_recovery(tmp_path):
    run_ngspice(tmp_path, "blocker_gain.cir")
    found = figures(run_script("blocker_post.py", "blocker.txt", folder=tmp_path))
    assert found["gain_before_db"] == pytest.approx(20, abs=0.01)
    assert found["gain_burst_db"] == pytest.approx(20 + 20 * math.log10(0.5), abs=0.01)
    assert found["t_recover_ns"] == pytest.approx(recovery_ns(0.5, 10), abs=0.02)
    assert found["vce_max_v"] == pytest.approx(1.2, abs=1e-3)
    assert found["vcb_min2_v"] == pytest.approx(-0.1, abs=1e-3)


def test_deck_never_recovers(tmp_path):
    run_ngspice(tmp_path, "blocker_gain.cir", replace=[("tau=10n", "tau=100n")])
    assert_fails(run_script("blocker_post.py", "blocker.txt", folder=tmp_path), "never recovers")


# WRITTEN TABLES

def write_blocker(path, gain, step=1e-12, stop=T_STOP, columns=None, extra=()):
    # gain(t) is the amplitude gain; the blocker, 30 dB over the probe, has the same gain
    t = np.arange(0, stop + step / 2, step)
    envelope = np.clip(np.minimum((t - T_ON) / NS, (T_OFF - t) / NS), 0, 1)
    vs = 8.944e-3 * np.sin(2 * math.pi * F_PROBE * t) + 0.2828 * envelope * np.sin(2 * math.pi * F_BLOCK * t)
    data = {"vs": vs, "vout": gain(t) * vs / 2, "envelope": envelope,
            "vce1p": 0.9 + 0.0 * t, "vce2n": 1.0 + 0.3 * envelope * np.cos(2 * math.pi * F_BLOCK * t),
            "fprobe": F_PROBE, "fblock": F_BLOCK, "ton": T_ON, "toff": T_OFF, "tstop": T_STOP}
    data.update(extra)
    names = columns or list(data)
    return write_wrdata(path, "time", t, [(name, data[name]) for name in names])


def settling(drop, tau):
    def gain(t):
        after = np.exp(-np.maximum(t - T_OFF, 0) / tau)
        return 10 * (1 - drop * np.where(t > T_ON, after, 0))
    return gain


def test_rise_recovers_as_a_fall(tmp_path):
    # An overshoot counts as a departure, so a gain rising after the burst gives the same time.
    for drop in (0.5, -0.5):
        path = write_blocker(tmp_path / f"blocker_{drop}.txt", settling(drop, 5 * NS))
        found = figures(run_script("blocker_post.py", path))
        expected = recovery_ns(abs(drop), 5) if drop > 0 else 5 * math.log(0.5 / (10 ** (0.5 / 20) - 1))
        assert found["t_recover_ns"] == pytest.approx(expected, abs=0.02)
        assert found["gain_before_db"] == pytest.approx(20, abs=1e-3)
        assert found["vce_max_v"] == pytest.approx(1.3, abs=1e-4)


def test_late_relapse_sets_the_time(tmp_path):
    # Back in the band at about 11 ns, out again from 40 to 45 ns, so recovery is the last entry.
    # The window leaves the relapse once it holds less of it than a 0.5 dB drop allows.
    def gain(t):
        relapse = (t > T_OFF + 40 * NS) & (t < T_OFF + 45 * NS)
        return settling(0.5, 5 * NS)(t) * np.where(relapse, 0.8, 1)
    found = figures(run_script("blocker_post.py", write_blocker(tmp_path / "blocker.txt", gain)))
    assert found["t_recover_ns"] == pytest.approx(45.5 - BAND / 0.2, abs=0.02)


def test_fast_recovery_reads_half_a_window(tmp_path):
    found = figures(run_script("blocker_post.py", write_blocker(tmp_path / "blocker.txt", settling(0, NS))))
    assert found["t_recover_ns"] == pytest.approx(0.5, abs=1e-6)
    assert found["gain_burst_db"] == pytest.approx(20, abs=1e-3)


def test_unsettled_start_fails(tmp_path):
    def gain(t):
        return 10 * (1 + 0.1 * np.exp(-t / (4 * NS)))
    path = write_blocker(tmp_path / "blocker.txt", gain)
    assert_fails(run_script("blocker_post.py", path), "before the burst")


# MISSING AND GARBLED INPUT

def test_short_record_fails(tmp_path):
    path = write_blocker(tmp_path / "blocker.txt", settling(0.5, 5 * NS), stop=90 * NS)
    assert_fails(run_script("blocker_post.py", path), "record stops")


@pytest.mark.parametrize("missing", ["vout", "envelope", "toff", "tstop"])
def test_missing_column_fails(tmp_path, missing):
    names = ["vs", "vout", "envelope", "vce1p", "vce2n", "fprobe", "fblock", "ton", "toff", "tstop"]
    names.remove(missing)
    path = write_blocker(tmp_path / "blocker.txt", settling(0.5, 5 * NS), columns=names)
    assert_fails(run_script("blocker_post.py", path), missing)


def test_no_vce_fails(tmp_path):
    names = ["vs", "vout", "envelope", "fprobe", "fblock", "ton", "toff", "tstop"]
    path = write_blocker(tmp_path / "blocker.txt", settling(0.5, 5 * NS), columns=names)
    assert_fails(run_script("blocker_post.py", path), "vce")


def test_burst_past_toff_fails(tmp_path):
    path = write_blocker(tmp_path / "blocker.txt", settling(0.5, 5 * NS), extra={"toff": 20 * NS})
    assert_fails(run_script("blocker_post.py", path), "envelope")


def test_truncated_and_absent_files_fail(tmp_path):
    path = write_blocker(tmp_path / "blocker.txt", settling(0.5, 5 * NS))
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert_fails(run_script("blocker_post.py", path), "truncated")
    assert_fails(run_script("blocker_post.py", tmp_path / "absent.txt"), "missing")
