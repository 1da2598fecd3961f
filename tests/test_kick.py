import math

import numpy as np
import pytest

from conftest import ROOT, assert_fails, figures, run_ngspice, run_script, write_wrdata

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


# AIMED KICK

AIM_CONSTANTS = {"faim": 168.9e9, "xin": 0.83, "xout": -22.9, "gaim": 1.011}


def write_aim(path, rates, record=1600 * PS, stop=None, drop=()):
    t = np.arange(0, record + 0.05 * PS, 0.1 * PS)
    columns = [("ikick", kick(t))]
    for index, rate in enumerate(rates):
        ring = 0.01 * np.exp(rate * (t - T_STOP)) * np.sin(2 * np.pi * 168.9e9 * np.maximum(t - T_STOP, 0))
        columns.append((f"vd{index}", np.where(t > T_STOP, ring, 0.0)))
    constants = {"tstop": record if stop is None else stop, **AIM_CONSTANTS}
    columns += [(name, np.full_like(t, value)) for name, value in constants.items() if name not in drop]
    return write_wrdata(path, "time", t, columns)


def aim_growth(rate, record=1600 * PS):
    # envelope peaks within a period of each window start
    return 20 / math.log(10) * rate * (record - 200 * PS - (T_STOP + 20 * PS))


@pytest.mark.parametrize("rate", [4e8, -1.5e9])
def test_aim_growth_and_decay(tmp_path, rate):
    found = figures(run_script("kick_post.py", "--aim", write_aim(tmp_path / "aim.txt", [rate, rate / 3])))
    # the slower of the two columns is the worse
    assert found["kick_aim_growth_db"] == pytest.approx(max(aim_growth(rate), aim_growth(rate / 3)), abs=0.2)
    assert (found["kick_aim_growth_db"] > 0) == (rate > 0)
    assert found["kick_aim_freq_ghz"] == pytest.approx(168.9)
    assert found["kick_aim_reflection"] == pytest.approx(1.011)
    assert (found["kick_aim_x_in_ohm"], found["kick_aim_x_out_ohm"]) == (0.83, -22.9)
    assert "kick_growth_db" not in found


def test_aim_kept_apart_from_mode_kicks(tmp_path):
    mode = write_kick(tmp_path / "dm.txt", [-3e9])
    aim = write_aim(tmp_path / "aim.txt", [4e8])
    found = figures(run_script("kick_post.py", mode, "--aim", aim))
    assert found["kick_growth_db"] == found["kick_growth_dm_db"] == pytest.approx(expected_growth(-3e9), abs=0.01)
    assert found["kick_aim_growth_db"] == pytest.approx(aim_growth(4e8), abs=0.2)


@pytest.mark.parametrize("column", ["tstop", "faim", "xin", "xout", "gaim"])
def test_aim_column_missing(tmp_path, column):
    path = write_aim(tmp_path / "aim.txt", [4e8], drop=(column,))
    assert_fails(run_script("kick_post.py", "--aim", path), f"column {column} missing")


def test_aim_record_cut(tmp_path):
    path = write_aim(tmp_path / "aim.txt", [4e8], record=1200 * PS, stop=1600 * PS)
    assert_fails(run_script("kick_post.py", "--aim", path), "record stops at 1.200 ns")


def test_aim_missing(tmp_path):
    mode = write_kick(tmp_path / "dm.txt", [-3e9])
    assert_fails(run_script("kick_post.py", mode, "--aim", "kick_aim.txt", folder=tmp_path), "kick_aim.txt", "missing")


def test_no_record(tmp_path):
    assert_fails(run_script("kick_post.py"), "no record")


# AIMED KICK ON A TANK
# The deck reads its own two-port with kick_aim.inc, so these cases run the bench's aiming logic.

AIM_DECK = [("BENCHES", str(ROOT / "benches"))]
FIFTY_OHM = ("* AIMED ENDS SET", "alterparam rsrc = 50\nalterparam rload = 50\n"
             "alterparam ril = 1g\nalterparam ric = 1g\nalterparam rol = 1g\nalterparam roc = 1g")
MISAIMED = ("* AIMED ENDS SET", "alterparam lao = 1n\nalterparam rol = 1m\nalterparam roc = 1g")


def test_aimed_tank_grows(tmp_path):
    run = run_ngspice(tmp_path, "kick_aim_tank.cir", AIM_DECK)
    found = figures(run_script("kick_post.py", "--aim", "kick_aim.txt", folder=tmp_path))
    assert found["kick_aim_growth_db"] > 10
    assert found["kick_aim_freq_ghz"] == pytest.approx(30, abs=1)
    # the output is 0.1 pF across the port where the notch opens, so the aim is its inductor
    assert found["kick_aim_x_out_ohm"] == pytest.approx(1 / (2 * math.pi * found["kick_aim_freq_ghz"] * 1e9 * 0.1e-12),
                                                        rel=0.05)
    assert found["kick_aim_reflection"] > 1
    assert "kick aim:" in run.stdout


@pytest.mark.parametrize("ends", [FIFTY_OHM, MISAIMED])
def test_tank_decays_into_other_ends(tmp_path, ends):
    run_ngspice(tmp_path, "kick_aim_tank.cir", AIM_DECK + [ends])
    assert figures(run_script("kick_post.py", "--aim", "kick_aim.txt", folder=tmp_path))["kick_aim_growth_db"] < -10


def test_negative_input_leaves_no_aim(tmp_path):
    run = run_ngspice(tmp_path, "kick_aim_tank.cir", AIM_DECK + [("rip inp 0 500", "rip inp 0 -400"),
                                                                ("rin inn 0 500", "rin inn 0 -400")])
    assert "abs(S11) of the mode reaches 1" in run.stdout
    assert_fails(run_script("kick_post.py", "--aim", "kick_aim.txt", folder=tmp_path), "missing")


# AIMED KICK IN EACH MODE
# The gain-step variant's bench aims one run a mode and prints a growth figure for each.

@pytest.mark.parametrize("dm_rate, cm_rate", [(-1.5e9, 4e8), (4e8, -1.5e9), (-1.5e9, -2e9)])
def test_aim_modes(tmp_path, dm_rate, cm_rate):
    dm = write_aim(tmp_path / "kick_aim_dm.txt", [dm_rate])
    cm = write_aim(tmp_path / "kick_aim_cm.txt", [cm_rate, cm_rate / 3])
    found = figures(run_script("kick_post.py", "--aim-mode", "dm", dm, "--aim-mode", "cm", cm))
    assert found["kick_aim_dm_growth_db"] == pytest.approx(aim_growth(dm_rate), abs=0.2)
    assert found["kick_aim_cm_growth_db"] == pytest.approx(max(aim_growth(cm_rate), aim_growth(cm_rate / 3)), abs=0.2)
    for mode in ("dm", "cm"):
        assert found[f"kick_aim_{mode}_freq_ghz"] == pytest.approx(168.9)
        assert found[f"kick_aim_{mode}_reflection"] == pytest.approx(1.011)
    assert "kick_aim_growth_db" not in found and "kick_growth_db" not in found


def test_aim_mode_missing(tmp_path):
    dm = write_aim(tmp_path / "kick_aim_dm.txt", [-1.5e9])
    assert_fails(run_script("kick_post.py", "--aim-mode", "dm", dm, "--aim-mode", "cm", "kick_aim_cm.txt",
                            folder=tmp_path), "kick_aim_cm.txt", "missing")


def test_aim_mode_cut(tmp_path):
    dm = write_aim(tmp_path / "kick_aim_dm.txt", [-1.5e9])
    cm = write_aim(tmp_path / "kick_aim_cm.txt", [4e8], record=1200 * PS, stop=1600 * PS)
    assert_fails(run_script("kick_post.py", "--aim-mode", "dm", dm, "--aim-mode", "cm", cm),
                 "record stops at 1.200 ns")


@pytest.mark.parametrize("modes, word", [(("dm", "dm"), "twice"), (("dm", "xm"), "xm")])
def test_aim_mode_names(tmp_path, modes, word):
    args = []
    for index, mode in enumerate(modes):
        args += ["--aim-mode", mode, write_aim(tmp_path / f"aim{index}.txt", [-1.5e9])]
    assert_fails(run_script("kick_post.py", *args), word)


# COMMON-MODE AIM ON A TANK
# The negative branch hangs from the output's centre tap, so only the common-mode aim finds it.

def test_common_mode_tank_grows(tmp_path):
    run = run_ngspice(tmp_path, "kick_aim_tank_cm.cir", AIM_DECK)
    found = figures(run_script("kick_post.py", "--aim-mode", "cm", "kick_aim.txt", folder=tmp_path))
    assert found["kick_aim_cm_growth_db"] > 10
    assert found["kick_aim_cm_freq_ghz"] == pytest.approx(30, abs=1)
    # 0.2 pF from each output to ground, so the aim is its inductor from each side to ground
    assert found["kick_aim_cm_x_out_ohm"] == pytest.approx(1 / (2 * math.pi * found["kick_aim_cm_freq_ghz"] * 1e9
                                                                * 0.2e-12), rel=0.05)
    assert found["kick_aim_cm_reflection"] > 1
    assert "kick aim:" in run.stdout


def test_common_mode_tank_decays_into_fifty_ohm(tmp_path):
    run_ngspice(tmp_path, "kick_aim_tank_cm.cir", AIM_DECK + [FIFTY_OHM])
    found = figures(run_script("kick_post.py", "--aim-mode", "cm", "kick_aim.txt", folder=tmp_path))
    assert found["kick_aim_cm_growth_db"] < -10


def test_common_mode_tank_differential_aim_decays(tmp_path):
    differential = [(".param ksign=1 rmid=1g", ".param ksign=-1 rmid=1g"),
                    ("set aimsign = 1", "set aimsign = -1"),
                    ("alterparam rmid = 1m", "alterparam rmid = 1g")]
    run_ngspice(tmp_path, "kick_aim_tank_cm.cir", AIM_DECK + differential)
    found = figures(run_script("kick_post.py", "--aim-mode", "dm", "kick_aim.txt", folder=tmp_path))
    assert found["kick_aim_dm_reflection"] < 1
    assert found["kick_aim_dm_growth_db"] < -10
