import math
from pathlib import Path

import numpy as np
import pytest

import rfmeas as rf
from conftest import assert_fails, figures, run_ngspice, run_script, time_grid, write_wrdata

F0 = 28e9
PERIOD = 1 / F0


# DFT

def test_fundamental_of_known_sine():
    t = time_grid(25, seed=1)
    amplitude, phase = 0.37, 0.4
    tone = amplitude * np.cos(2 * np.pi * F0 * t + phase)
    # start-up at another amplitude, outside the last 20 periods
    v = 0.25 + np.where(t < 4 * PERIOD, 3 * tone, tone) + 0.1 * np.cos(6 * np.pi * F0 * t - 1.0)
    phasor = rf.fundamental(t, v, F0, 20)
    assert abs(phasor) == pytest.approx(amplitude, rel=2e-3)
    assert np.angle(phasor) == pytest.approx(phase, abs=5e-3)


def test_fundamental_needs_the_periods():
    t = time_grid(15, seed=2)
    with pytest.raises(rf.MeasureError, match="shorter than 20 periods"):
        rf.fundamental(t, np.sin(2 * np.pi * F0 * t), F0, 20)
    assert abs(rf.fundamental(t, np.sin(2 * np.pi * F0 * t), F0, 10)) == pytest.approx(1, rel=2e-3)


def test_fundamental_needs_points():
    t = np.linspace(0, 25 * PERIOD, 101)
    with pytest.raises(rf.MeasureError, match="points"):
        rf.fundamental(t, np.sin(2 * np.pi * F0 * t), F0, 20)


# SYNTHETIC AMPLIFIER

def drive_amplitude(pav_dbm, rs=100.0):
    return math.sqrt(8 * rs * 1e-3 * 10 ** (pav_dbm / 10))


def write_levels(folder, levels_dbm, transfer, vce_peaks=None, seed=0, rs=100.0):
    rng = np.random.default_rng(seed)
    paths = []
    for rank, pav_dbm in enumerate(levels_dbm):
        t = time_grid(25, seed=seed * 1000 + rank)
        vs = drive_amplitude(pav_dbm, rs) * np.sin(2 * np.pi * F0 * t + 0.3)
        peak = 1.0 if vce_peaks is None else vce_peaks[rank]
        wave = 0.5 + 0.5 * np.cos(2 * np.pi * F0 * t)
        high = (peak - 0.8) * wave + 0.8
        low = 0.3 * wave + 0.5
        first, second = (high, low) if rank % 2 else (low, high)
        columns = [("vs", vs), ("vout", transfer(vs)), ("vce_q1a", first), ("vce_q2b", second), ("vbe_q1a", 2 + wave),
                   ("tstop", t[-1] + 0 * t)]
        paths.append(write_wrdata(folder / f"tone_{rng.integers(1e9)}.txt", "time", t, columns))
    return paths


def tanh_amplifier(gain, vsat):
    return lambda vs: gain * vsat * np.tanh(vs / vsat)


def describing_gain(x):
    # fundamental of tanh(x sin) over x, on a uniform grid where the trapezoid is exact
    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    return 2 * np.mean(np.tanh(x * np.sin(theta)) * np.sin(theta)) / x


def tanh_1db_point(lowest, vsat, rs=100.0):
    target = describing_gain(lowest / vsat) * 10 ** (-1 / 20)
    low, high = lowest / vsat, 10.0
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if describing_gain(middle) > target else (low, middle)
    amplitude = low * vsat
    return 10 * math.log10(amplitude ** 2 / (8 * rs) / 1e-3)


def test_tanh_compression(tmp_path):
    levels = np.arange(-40, -4.9, 0.5)
    vsat = 0.15
    paths = write_levels(tmp_path, levels, tanh_amplifier(5.0, vsat))
    expected = tanh_1db_point(drive_amplitude(levels[0]), vsat)
    assert -30 < expected < -10
    order = np.random.default_rng(7).permutation(len(paths))
    for files in ([paths[i] for i in order], paths[::-1]):
        found = figures(run_script("p1db_post.py", *files))
        assert found["ip1db_dbm"] == pytest.approx(expected, abs=0.05)
        # Pout / Pav = 4 gain^2 Rs / RL at small signal
        assert found["gain_ss_db"] == pytest.approx(10 * math.log10(4 * 25), abs=0.02)


def test_cubic_closed_form(tmp_path):
    levels = np.arange(-30, -9.9, 0.25)
    c = 20.0
    paths = write_levels(tmp_path, levels, lambda vs: 3.0 * (vs - c * vs ** 3), seed=3)
    lowest = drive_amplitude(levels[0])
    # fundamental gain of x - c x^3 is 1 - 3/4 c A^2
    amplitude = math.sqrt((1 - (1 - 0.75 * c * lowest ** 2) * 10 ** (-1 / 20)) / (0.75 * c))
    expected = 10 * math.log10(amplitude ** 2 / 800 / 1e-3)
    found = figures(run_script("p1db_post.py", *paths))
    assert found["ip1db_dbm"] == pytest.approx(expected, abs=0.02)
    assert found["gain_ss_db"] == pytest.approx(20 * math.log10(3 * (1 - 0.75 * c * lowest ** 2)) + 6.0206, abs=0.02)


def test_resistances(tmp_path):
    levels = np.arange(-40, -4.9, 0.5)
    paths = write_levels(tmp_path, levels, tanh_amplifier(5.0, 0.15))
    base = figures(run_script("p1db_post.py", *paths))
    half_rs = figures(run_script("p1db_post.py", *paths, "--rs", "50"))
    half_rl = figures(run_script("p1db_post.py", *paths, "--rl", "50"))
    doubled = 10 * math.log10(2)
    assert half_rs["ip1db_dbm"] == pytest.approx(base["ip1db_dbm"] + doubled, abs=1e-6)
    assert half_rs["gain_ss_db"] == pytest.approx(base["gain_ss_db"] - doubled, abs=1e-6)
    assert half_rl["ip1db_dbm"] == pytest.approx(base["ip1db_dbm"], abs=1e-6)
    assert half_rl["gain_ss_db"] == pytest.approx(base["gain_ss_db"] + doubled, abs=1e-6)


def test_vce_up_to_first_level_past_compression(tmp_path):
    levels = np.arange(-40, -4.9, 1.0)
    vsat = 0.15
    transfer = tanh_amplifier(5.0, vsat)
    peaks = 1.0 + 0.001 * np.arange(len(levels))
    peaks[-1] = 3.0
    paths = write_levels(tmp_path, levels, transfer, vce_peaks=peaks)
    found = figures(run_script("p1db_post.py", *paths[::-1]))
    gains = [describing_gain(drive_amplitude(level) / vsat) for level in levels]
    past = next(i for i, gain in enumerate(gains) if 20 * math.log10(gain / gains[0]) <= -1)
    assert past < len(levels) - 2
    assert found["vce_max_v"] == pytest.approx(peaks[past], abs=1e-9)


def test_ngspice_tanh(tmp_path):
    run_ngspice(tmp_path, "p1db_tanh.cir")
    paths = sorted(tmp_path.glob("tone_*.txt"))
    assert len(paths) == 49
    found = figures(run_script("p1db_post.py", *paths))
    # matched input, so the tanh sees half the EMF
    vsat, lowest = 0.15, drive_amplitude(-30)
    x_low = lowest / 2 / vsat
    target = describing_gain(x_low) * 10 ** (-1 / 20)
    low, high = x_low, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if describing_gain(middle) > target else (low, middle)
    expected = 10 * math.log10((2 * low * vsat) ** 2 / 800 / 1e-3)
    assert found["ip1db_dbm"] == pytest.approx(expected, abs=0.02)
    assert found["gain_ss_db"] == pytest.approx(20 * math.log10(5 * describing_gain(x_low)), abs=0.02)

    levels = sorted((rf.read_wrdata(str(path)) for path in paths), key=lambda table: table.real("vs").max())
    past = next(i for i, table in enumerate(levels)
                if 10 * math.log10(drive_amplitude(-30 + 0.5 * i) ** 2 / 800 / 1e-3) > expected)
    assert found["vce_max_v"] == pytest.approx(max(table.real("vce_out").max() for table in levels[:past + 1]))


# FAILURES

def test_never_compresses(tmp_path):
    paths = write_levels(tmp_path, [-40, -30, -20], lambda vs: 4 * vs)
    assert_fails(run_script("p1db_post.py", *paths), "never falls")


def test_same_drive(tmp_path):
    paths = write_levels(tmp_path, [-40, -30, -30, -5], tanh_amplifier(5.0, 0.15))
    assert_fails(run_script("p1db_post.py", *paths), "same drive")


def test_one_level():
    result = run_script("p1db_post.py", "one.txt")
    assert result.returncode != 0 and "two drive levels" in result.stderr


def test_no_vce_column(tmp_path):
    t = time_grid(25, seed=4)
    vs = np.sin(2 * np.pi * F0 * t)
    paths = [write_wrdata(tmp_path / f"{name}.txt", "time", t, [("vs", vs * scale), ("vout", vs * scale), ("tstop", t[-1] + 0 * t)])
             for name, scale in (("a", 1), ("b", 2))]
    assert_fails(run_script("p1db_post.py", *paths), "no vce column")


@pytest.mark.parametrize("damage, words", [
    (lambda text: text[:text.rindex(" ")], ("truncated",)),
    (lambda text: text.replace(" vout ", " vo   "), ("vout", "missing")),
    (lambda text: text.replace("e-11", "e-1l", 1), ("garbled",)),
    (lambda text: "\n".join(text.splitlines()[:1]) + "\n", ("truncated",)),
])
def test_damaged_level(tmp_path, damage, words):
    paths = write_levels(tmp_path, np.arange(-40, -4.9, 1.0), tanh_amplifier(5.0, 0.15))
    paths[3].write_text(damage(paths[3].read_text()))
    assert_fails(run_script("p1db_post.py", *paths), paths[3].name, *words)


def test_missing_level(tmp_path):
    paths = write_levels(tmp_path, np.arange(-40, -4.9, 1.0), tanh_amplifier(5.0, 0.15))
    assert_fails(run_script("p1db_post.py", *paths, tmp_path / "absent.txt"), "absent.txt", "missing")


# RECORD LENGTH

def test_record_cut_short_fails(tmp_path):
    # a 4 ns level that stopped at 2 ns
    run_ngspice(tmp_path, "p1db_cut_record.cir")
    assert_fails(run_script("p1db_post.py", *sorted(tmp_path.glob("level_*.txt"))),
                 "level_-16.txt", "record stops at 2.000 ns, intended 4.000 ns")
    figures(run_script("p1db_post.py", tmp_path / "level_-40.txt", tmp_path / "level_-10.txt"))


def test_record_without_stop_fails(tmp_path):
    paths = write_levels(tmp_path, np.arange(-40, -4.9, 1.0), tanh_amplifier(5.0, 0.15))
    text = paths[2].read_text().splitlines()
    # drop the last column, tstop
    paths[2].write_text("\n".join(line[:line.rstrip().rindex(" ")] for line in text) + "\n")
    assert_fails(run_script("p1db_post.py", *paths), paths[2].name, "tstop", "missing")


def mark_vce_only(path, gain_scale):
    # a level of the vce search, its output scaled to show that its gain is not read
    table = rf.read_wrdata(str(path), ("time",))
    columns = [(name, table.real(name) * (gain_scale if name == "vout" else 1)) for name in table.names[1:]]
    write_wrdata(path, "time", table.x, columns + [("vceonly", 1 + 0 * table.x)])


def test_vce_only_levels(tmp_path):
    levels = np.arange(-40, -4.9, 2.0)
    peaks = 1.0 + 0.03 * np.arange(len(levels))
    paths = write_levels(tmp_path, levels, tanh_amplifier(5.0, 0.15), vce_peaks=peaks)
    whole = figures(run_script("p1db_post.py", "--vce-limit", "1.4", *paths))
    # every level past the bracket read for vce alone, with a gain that would move the 1 dB point
    past = next(rank for rank in range(len(levels)) if levels[rank] > whole["ip1db_dbm"]) + 1
    for path in paths[past:]:
        mark_vce_only(path, 0.1)
    marked = figures(run_script("p1db_post.py", "--vce-limit", "1.4", *paths))
    for name in ("ip1db_dbm", "gain_ss_db", "vce_max_v", "pin_vce_limit_dbm"):
        assert marked[name] == pytest.approx(whole[name], abs=1e-9), name
    # a vce level under the bracket, not one of its two ends, gives its vce but no gain
    mark_vce_only(paths[past - 3], 0.1)
    assert figures(run_script("p1db_post.py", *paths))["ip1db_dbm"] == pytest.approx(whole["ip1db_dbm"], abs=1e-9)
    mark_vce_only(paths[0], 1.0)
    assert_fails(run_script("p1db_post.py", *paths), "lowest drive", "gain")


# COLLECTOR-BASE VOLTAGE

def write_vcb_levels(folder, levels_dbm, transfer, troughs, seed=5):
    # troughs[rank] = (stage 1 least, stage 2 least), each on one side only
    paths = []
    for rank, pav_dbm in enumerate(levels_dbm):
        t = time_grid(25, seed=seed * 1000 + rank)
        vs = drive_amplitude(pav_dbm) * np.sin(2 * np.pi * F0 * t)
        wave = 0.5 + 0.5 * np.cos(2 * np.pi * F0 * t)
        low1, low2 = troughs[rank]
        columns = [("vs", vs), ("vout", transfer(vs)), ("vce1p", 1.0 + 0 * t),
                   ("vcb1p", 0.6 + (low1 - 0.6) * wave), ("vcb1n", 0.6 + 0 * t),
                   ("vcb2p", 0.5 + 0 * t), ("vcb2n", 0.5 + (low2 - 0.5) * wave), ("tstop", t[-1] + 0 * t)]
        paths.append(write_wrdata(folder / f"vcb_{rank:02d}.txt", "time", t, columns))
    return paths


def test_vcb_least_per_stage_up_to_compression(tmp_path):
    levels = np.arange(-40, -4.9, 1.0)
    vsat = 0.15
    gains = [describing_gain(drive_amplitude(level) / vsat) for level in levels]
    past = next(i for i, gain in enumerate(gains) if 20 * math.log10(gain / gains[0]) <= -1)
    troughs = [(0.30 - 0.01 * rank, 0.20 - 0.02 * rank) for rank in range(len(levels))]
    troughs[past + 1] = (-2.0, -3.0)
    paths = write_vcb_levels(tmp_path, levels, tanh_amplifier(5.0, vsat), troughs)
    for files in (paths, paths[::-1]):
        found = figures(run_script("p1db_post.py", *files))
        assert found["vcb_min1_v"] == pytest.approx(troughs[past][0], abs=1e-6)
        assert found["vcb_min2_v"] == pytest.approx(troughs[past][1], abs=1e-6)
        assert found["vcb_idle1_v"] == pytest.approx(0.30, abs=1e-6)
        assert found["vcb_idle2_v"] == pytest.approx(0.20, abs=1e-6)


def test_vcb_column_missing_in_one_level(tmp_path):
    levels = np.arange(-40, -4.9, 1.0)
    paths = write_vcb_levels(tmp_path, levels, tanh_amplifier(5.0, 0.15), [(0.3, 0.2)] * len(levels))
    text = paths[4].read_text().replace(" vcb2n ", " vxx2n ")
    paths[4].write_text(text)
    assert_fails(run_script("p1db_post.py", *paths), "vcb columns differ")


# LEVEL PATTERNS
def test_pattern_reads_the_levels_written(tmp_path):
    # the step deck ends a state at its first level past the 1 dB point
    levels = np.arange(-40, -4.9, 1.0)
    paths = write_levels(tmp_path, levels, tanh_amplifier(5.0, 0.15))
    for rank, path in enumerate(paths):
        Path(path).rename(tmp_path / f"lv_{rank}.txt")
    listed = figures(run_script("p1db_post.py", *(str(tmp_path / f"lv_{rank}.txt") for rank in range(len(paths)))))
    found = figures(run_script("p1db_post.py", str(tmp_path / "lv_0.txt"), str(tmp_path / "lv_[1-9]*.txt")))
    assert found == listed


def test_pattern_without_match_fails(tmp_path):
    levels = np.arange(-40, -4.9, 1.0)
    paths = write_levels(tmp_path, levels, tanh_amplifier(5.0, 0.15))
    assert_fails(run_script("p1db_post.py", *paths, str(tmp_path / "none_*.txt")), "no file matches")


# FIGURES OUTSIDE CI

def test_sweep_vce_and_means(tmp_path):
    levels = np.arange(-40, -4.9, 1.0)
    peaks = 1.0 + 0.01 * np.arange(len(levels))
    paths = write_levels(tmp_path, levels, tanh_amplifier(5.0, 0.15), vce_peaks=peaks)
    plain = figures(run_script("p1db_post.py", *paths))
    found = figures(run_script("p1db_post.py", *paths, "--sweep-vce", "--dc", "vbe_q1a"))
    assert "vce_max_sweep_v" not in plain and "vbe_q1a_top" not in plain
    assert found["vce_max_v"] == plain["vce_max_v"] < found["vce_max_sweep_v"]
    assert found["vce_max_sweep_v"] == pytest.approx(peaks[-1], abs=1e-9)
    # 2 + 0.5 + 0.5 cos over whole periods
    assert found["vbe_q1a_idle"] == pytest.approx(2.5, abs=1e-3)
    assert found["vbe_q1a_top"] == pytest.approx(2.5, abs=1e-3)


def test_mean_of_missing_column(tmp_path):
    paths = write_levels(tmp_path, np.arange(-40, -4.9, 1.0), tanh_amplifier(5.0, 0.15))
    assert_fails(run_script("p1db_post.py", *paths, "--dc", "i_stage9"), "i_stage9", "missing")


# LEVEL SEARCH OF THE BENCH
# The bench's own sources, load and control section run on a behavioural stand-in, once with
# its level search and once over every level of its grid.
BENCH = Path(__file__).resolve().parents[1] / "benches" / "p1db.sp"
CASE = Path(__file__).resolve().parent / "cases" / "p1db_search_dut.cir"
POST_ARGS = ("--bracket-db", "2", "--vce-limit", "1.5")


def run_bench_search(folder, fullgrid, params=""):
    import shutil
    import subprocess
    bench = BENCH.read_text()
    body = bench[bench.index("* SOURCE AND LOAD"):].replace("xdut.", "")
    if fullgrid:
        assert body.count("set fullgrid = 0") == 1
        body = body.replace("set fullgrid = 0", "set fullgrid = 1")
    deck = "p1db bench on a stand-in\n" + CASE.read_text() + params + body
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    run = subprocess.run([shutil.which("ngspice"), "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0 and "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr
    levels = sorted(folder.glob("p1db_*.txt"))
    found = figures(run_script("p1db_post.py", *POST_ARGS, *levels, folder=folder))
    return found, len(levels)


def stand_in_crossing(kvce):
    # The stand-in's c1p swings kvce times half the EMF about 0.9 V of vce, and the post script
    # interpolates its highest vce linearly between the two levels round 1.5 V.
    def vce(pin_dbm):
        return 0.9 + kvce * drive_amplitude(pin_dbm) / 2
    lower = max(level for level in range(-40, 0, 2) if vce(level) <= 1.5)
    return lower + 2 * (1.5 - vce(lower)) / (vce(lower + 2) - vce(lower))


# kvce 2.5 crosses 1.5 V near -5.4 dBm, 1.9 between -4 dBm and the top, and 0.5 never does
@pytest.mark.parametrize("params, bound", [("", 0), (".param kvce=1.9\n", 0), (".param kvce=0.5\n", 1)])
def test_search_matches_the_grid(tmp_path, params, bound):
    search, searched = run_bench_search(tmp_path / "search", False, params)
    grid, gridded = run_bench_search(tmp_path / "grid", True, params)
    assert gridded == 20 and searched < 12
    for name in ("ip1db_dbm", "gain_ss_db", "vce_max_v", "vcb_min1_v", "vcb_min2_v", "pin_vce_limit_dbm",
                 "pin_vce_limit_bound"):
        assert search[name] == pytest.approx(grid[name], abs=1e-9), name
    assert search["pin_vce_limit_bound"] == bound
    if bound:
        # the top of the grid, as a lower bound
        assert search["pin_vce_limit_dbm"] == pytest.approx(-2.0, abs=0.01)
    else:
        kvce = float(params.split("=")[1]) if params else 2.5
        assert search["pin_vce_limit_dbm"] == pytest.approx(stand_in_crossing(kvce), abs=0.02)


# ABSOLUTE MAXIMUM INPUT

def test_vce_limit_interpolated(tmp_path):
    levels = np.arange(-40, -4.9, 2.0)
    peaks = 1.0 + 0.025 * np.arange(len(levels))
    paths = write_levels(tmp_path, levels, tanh_amplifier(5.0, 0.15), vce_peaks=peaks)
    found = figures(run_script("p1db_post.py", "--vce-limit", "1.3", *paths))
    # 1.3 V lies 12 levels up, 2 dB each
    assert found["pin_vce_limit_dbm"] == pytest.approx(-40 + 2 * 12, abs=0.01)
    assert found["pin_vce_limit_bound"] == 0
    top = figures(run_script("p1db_post.py", "--vce-limit", "2.0", *paths))
    assert top["pin_vce_limit_dbm"] == pytest.approx(levels[-1], abs=0.01)
    assert top["pin_vce_limit_bound"] == 1


def test_bracket_wider_than_allowed_fails(tmp_path):
    levels = [-40, -24, -20, -16, -12, -8, -4]
    paths = write_levels(tmp_path, levels, tanh_amplifier(5.0, 0.15))
    assert_fails(run_script("p1db_post.py", "--bracket-db", "2", *paths), "bracket the 1 dB point")
    figures(run_script("p1db_post.py", *paths))


def test_vce_bracket_wider_than_allowed_fails(tmp_path):
    levels = np.concatenate((np.arange(-40, -9.9, 2.0), [-6.0]))
    peaks = np.where(levels < -7, 1.0, 1.6)
    paths = write_levels(tmp_path, levels, tanh_amplifier(5.0, 0.15), vce_peaks=peaks)
    assert_fails(run_script("p1db_post.py", "--bracket-db", "2", "--vce-limit", "1.5", *paths), "1.5 V of vce")
