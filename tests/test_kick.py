import math

import numpy as np
import pytest

from conftest import assert_fails, figures, run_ngspice, run_script, write_wrdata

PS = 1e-12
START, END = 100 * PS, 110 * PS  # kick pulse, 2 ps edges
T_STOP = END - 0.02 * PS  # where it falls below 1 % of its peak


def kick(t):
    return 1e-3 * np.clip(np.minimum((t - START) / (2 * PS), (END - t) / (2 * PS)), 0, 1)


def write_kick(path, rates, record=1000 * PS, baseline=0.6, step=0.25 * PS):
    t = np.arange(0, record + step / 2, step)
    columns = [("ikick", kick(t))]
    for index, rate in enumerate(rates):
        ring = 0.0 if rate is None else 0.01 * np.exp(rate * (t - T_STOP))
        columns.append((f"v(ring{index})", np.where(t > T_STOP, baseline + ring, baseline)))
    return write_wrdata(path, "time", t, columns)


def expected_growth(rate, record=1000 * PS):
    # monotonic ring: the largest deviation sits at a window end
    if rate > 0:
        early, late = 220 * PS, record - T_STOP
    else:
        early, late = 20 * PS, record - 200 * PS - T_STOP
    return 20 / math.log(10) * rate * (late - early)


def test_growth_closed_form(tmp_path):
    rates = [-3e9, 2e9, -1e10]
    found = figures(run_script("kick_post.py", write_kick(tmp_path / "dm.txt", rates)))
    assert found["kick_growth_dm_db"] == pytest.approx(expected_growth(2e9), abs=0.01)
    assert found["kick_growth_db"] == found["kick_growth_dm_db"]


def test_decay_closed_form(tmp_path):
    found = figures(run_script("kick_post.py", write_kick(tmp_path / "cm.txt", [-3e9, -1e10])))
    assert found["kick_growth_cm_db"] == pytest.approx(expected_growth(-3e9), abs=0.01)
    assert found["kick_growth_cm_db"] < -10


def test_worst_over_files_in_both_orders(tmp_path):
    first = write_kick(tmp_path / "series.txt", [1e9])
    second = write_kick(tmp_path / "two.txt", [-2e9])
    for files in ((first, second), (second, first)):
        found = figures(run_script("kick_post.py", *files))
        assert found["kick_growth_series_db"] == pytest.approx(expected_growth(1e9), abs=0.01)
        assert found["kick_growth_two_db"] == pytest.approx(expected_growth(-2e9), abs=0.01)
        assert found["kick_growth_db"] == found["kick_growth_series_db"]
    first = write_kick(tmp_path / "series.txt", [-4e9])
    for files in ((first, second), (second, first)):
        assert figures(run_script("kick_post.py", *files))["kick_growth_db"] == \
            pytest.approx(expected_growth(-2e9), abs=0.01)


def test_ringing(tmp_path):
    t = np.arange(0, 1200 * PS, 0.2 * PS)
    after = t - T_STOP
    envelope = np.where(after > 0, 0.02 * np.exp(-1.5e9 * after), 0)
    ring = 0.7 + envelope * np.sin(2 * np.pi * 40e9 * np.maximum(after, 0))
    path = write_wrdata(tmp_path / "ring.txt", "time", t, [("ikick", kick(t)), ("vd", ring)])
    # peaks near the start of each window, a quarter period in
    quarter = 1 / 40e9 / 4
    early = math.exp(-1.5e9 * (20 * PS + quarter))
    late = math.exp(-1.5e9 * (1200 * PS - 200 * PS - T_STOP + quarter))
    found = figures(run_script("kick_post.py", path))
    assert found["kick_growth_ring_db"] == pytest.approx(20 * math.log10(late / early), abs=0.3)


@pytest.mark.parametrize("resistance", [1e3, -2e3])
def test_ngspice_tank(tmp_path, resistance):
    run_ngspice(tmp_path, "kick_tank.cir", [("rtank=1k", f"rtank={resistance:g}")])
    found = figures(run_script("kick_post.py", "kick.txt", folder=tmp_path))
    # envelope rate 1/(2 R C); peaks land within a period (34 ps) of each window start
    rate = -1 / (2 * resistance * 0.3e-12)
    spacing = 1200 * PS - 200 * PS - (110 * PS + 20 * PS)
    assert found["kick_growth_kick_db"] == pytest.approx(20 / math.log(10) * rate * spacing, abs=0.5)


# FAILURES

def test_record_too_short(tmp_path):
    assert_fails(run_script("kick_post.py", write_kick(tmp_path / "k.txt", [1e9], record=650 * PS)), "need 6e-10")


def test_still_column_left_out(tmp_path):
    # the differential columns of a common-mode kick stay at round-off
    found = figures(run_script("kick_post.py", write_kick(tmp_path / "k.txt", [-3e9, None])))
    assert found["kick_growth_db"] == pytest.approx(expected_growth(-3e9), abs=0.2)


def test_no_column_moves(tmp_path):
    assert_fails(run_script("kick_post.py", write_kick(tmp_path / "k.txt", [None, None])),
                 "no column moves")


def test_kick_at_start(tmp_path):
    t = np.arange(0, 1000 * PS, PS)
    path = write_wrdata(tmp_path / "k.txt", "time", t, [("ikick", np.exp(-t / (5 * PS))), ("v", np.sin(t / PS))])
    assert_fails(run_script("kick_post.py", path), "no baseline")


def test_short_baseline(tmp_path):
    t = np.arange(60 * PS, 1000 * PS, 0.5 * PS)
    path = write_wrdata(tmp_path / "k.txt", "time", t, [("ikick", kick(t)), ("v", np.sin(t / PS))])
    assert_fails(run_script("kick_post.py", path), "baseline")


def test_kick_never_ends(tmp_path):
    t = np.arange(0, 1000 * PS, 0.5 * PS)
    path = write_wrdata(tmp_path / "k.txt", "time", t, [("ikick", 1e-3 * (t > START)), ("v", np.sin(t / PS))])
    assert_fails(run_script("kick_post.py", path), "still on")


@pytest.mark.parametrize("damage, word", [(lambda text: text[:-12], "truncated"),
                                          (lambda text: text.replace(" ikick ", " ikik  "), "ikick"),
                                          (lambda text: text.replace("e-10", "e-l0", 1), "garbled")])
def test_damaged_file(tmp_path, damage, word):
    path = write_kick(tmp_path / "k.txt", [1e9])
    path.write_text(damage(path.read_text()))
    assert_fails(run_script("kick_post.py", path), word)


def test_missing_file(tmp_path):
    assert_fails(run_script("kick_post.py", "absent.txt", folder=tmp_path), "missing")
