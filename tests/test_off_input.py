import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES, ROOT, assert_fails, figures, run_script, time_grid, write_wrdata

F0 = 28e9
PERIOD = 1 / F0
LIMITS = ("--vce-max", "1.5", "--vbe-max", "1.6", "--vbc-max", "5.1")
POST_ARGS = (*LIMITS, "--top-dbm", "10", "--bracket-db", "2.5")


def emf(pin_dbm, rs=100.0):
    # amplitude of the differential EMF for an available power into rs
    return math.sqrt(8 * rs * 1e-3 * 10 ** (pin_dbm / 10))


# SYNTHETIC RECORDS
# Each junction column is an offset plus a swing that grows with the drive's EMF, so its peak
# at a level is known in closed form.

def junctions(scale):
    # column: (offset, swing at an EMF e of 1 V). At scale 1 the limits are reached by vce1 at
    # 1.2 + 0.15 e (+7.0 dBm), abs(vbe1) at 0.3 + 0.4 e (+11.2 dBm), vce2 at 1.1 + 0.1 e
    # (+13.0 dBm), abs(vber1) at 0.2 e (+19.1 dBm) and abs(vbc1) at 1.2 + 0.6 e (+21.2 dBm).
    return {"vce1p": (1.2, 0.15 * scale["vce1"]), "vce1n": (1.2, -0.15 * scale["vce1"]),
            "vce2p": (1.1, 0.1 * scale["vce2"]), "vce2n": (1.1, -0.1 * scale["vce2"]),
            "vcer1": (0.0, 0.05), "vcer2": (0.0, -0.05),
            "vbe1p": (-0.3, -0.4 * scale["vbe1"]), "vbe1n": (-0.3, 0.4 * scale["vbe1"]),
            "vbe2p": (0.0, 0.1), "vbe2n": (0.0, -0.1),
            "vber1": (0.0, 0.2 * scale["vber"]), "vber2": (0.0, -0.1),
            "vbc1p": (-1.2, -0.6 * scale["vbc1"]), "vbc1n": (-1.2, 0.6 * scale["vbc1"]),
            "vbc2p": (-1.1, -0.3), "vbc2n": (-1.1, 0.3),
            "vbcr1": (0.0, 0.01), "vbcr2": (0.0, -0.01)}


def write_levels(folder, levels_dbm, scale=None, seed=0, cut=None):
    scale = dict({"vce1": 1, "vce2": 1, "vbe1": 1, "vber": 1, "vbc1": 1}, **(scale or {}))
    paths = []
    for rank, pin in enumerate(levels_dbm):
        t = time_grid(42, seed=seed * 100 + rank)
        wave = np.sin(2 * np.pi * F0 * t + 0.3)
        amplitude = emf(pin)
        columns = [("vs", amplitude * wave)]
        for name, (offset, swing) in junctions(scale).items():
            columns.append((name, offset + swing * amplitude * wave))
        stop = t[-1]
        if cut is not None and rank == cut:
            keep = t < 0.6 * stop
            t = t[keep]
            columns = [(name, values[keep]) for name, values in columns]
        columns.append(("tstop", stop + 0 * t))
        paths.append(write_wrdata(folder / f"off_input_{rank}.txt", "time", t, columns))
    return paths


def crossing_dbm(offset, swing, limit):
    # level at which offset + swing * EMF reaches limit
    return 10 * math.log10(((limit - offset) / swing) ** 2 / 800 / 1e-3)


def test_known_crossing_of_vce(tmp_path):
    assert crossing_dbm(1.2, 0.15, 1.5) == pytest.approx(6.99, abs=0.01)
    assert crossing_dbm(0.3, 0.4, 1.6) > 10
    levels = [0, 5, 7.5]
    paths = write_levels(tmp_path, levels)
    for order in (paths, paths[::-1], [paths[1], paths[2], paths[0]]):
        found = figures(run_script("off_input_post.py", *POST_ARGS, *order))
        assert found["off_pin_limit_dbm"] == pytest.approx(5, abs=0.005)
        assert found["off_pin_over_dbm"] == pytest.approx(7.5, abs=0.005)
        assert found["off_pin_limit_bound"] == 0
        assert found["off_limit_junction"] == 1
        assert found["off_limit_stage"] == 1
        assert found["off_vce_max_v"] == pytest.approx(1.2 + 0.15 * emf(5), abs=2e-3)
        assert found["off_vbe_max_v"] == pytest.approx(0.3 + 0.4 * emf(5), abs=2e-3)
        assert found["off_vbc_max_v"] == pytest.approx(1.2 + 0.6 * emf(5), abs=2e-3)


@pytest.mark.parametrize("scale, junction, stage", [
    # abs(vbe1) first, at 0.3 + 0.8 e (+5.2 dBm)
    ({"vbe1": 2, "vce1": 0.5}, 2, 1),
    # vce2 over vce1, at 1.1 + 0.4 e (-1.0 dBm)
    ({"vce2": 4, "vce1": 0.5}, 1, 2),
    # abs(vber1), at 0.8 e (+7.0 dBm)
    ({"vber": 4, "vce1": 0.5}, 2, 3),
    # abs(vbc1), at 1.2 + 3 e (+3.3 dBm)
    ({"vbc1": 5, "vce1": 0.1, "vbe1": 0.1}, 3, 1)])
def test_each_junction_and_stage_named(tmp_path, scale, junction, stage):
    levels = [-5, -2.5, 0, 2.5, 5, 7.5, 10]
    paths = write_levels(tmp_path, levels, scale)
    found = figures(run_script("off_input_post.py", *LIMITS, "--top-dbm", "10", "--bracket-db", "2.6", *paths[::-1]))
    assert found["off_limit_junction"] == junction
    assert found["off_limit_stage"] == stage
    assert found["off_pin_limit_bound"] == 0
    assert found["off_pin_over_dbm"] - found["off_pin_limit_dbm"] == pytest.approx(2.5, abs=0.01)


def test_no_junction_reaches_its_limit_by_the_top(tmp_path):
    # at +10 dBm vce2 reads 1.38 V, vce1 1.31 V and abs(vbe1) 0.87 V
    paths = write_levels(tmp_path, [0, 5, 7.5, 10], {"vce1": 0.25, "vbe1": 0.5, "vbc1": 0.5})
    found = figures(run_script("off_input_post.py", *POST_ARGS, *paths[::-1]))
    assert found["off_pin_limit_dbm"] == pytest.approx(10, abs=0.005)
    assert found["off_pin_limit_bound"] == 1
    assert "off_pin_over_dbm" not in found
    # the junction nearest its limit at the top
    assert found["off_vce_max_v"] == pytest.approx(1.1 + 0.1 * emf(10), abs=2e-3)
    assert found["off_limit_junction"] == 1
    assert found["off_limit_stage"] == 2


def test_top_not_run_fails(tmp_path):
    paths = write_levels(tmp_path, [0, 5, 7.5], {"vce1": 0.25, "vbe1": 0.5, "vbc1": 0.5})
    assert_fails(run_script("off_input_post.py", *POST_ARGS, *paths), "not the top")


def test_over_at_the_lowest_level_fails(tmp_path):
    # vce1 at 1.2 + 3 e (-19 dBm)
    paths = write_levels(tmp_path, [-10, -7.5, -5, 0], {"vce1": 20})
    assert_fails(run_script("off_input_post.py", *POST_ARGS, *paths), "lowest level", "vce")


def test_within_above_over_fails(tmp_path):
    # +2.5 dBm over the limits (vce1 1.74 V) under +5 dBm within them (1.32 V)
    paths = write_levels(tmp_path, [0, 5], {"vce1": 0.5})
    other = tmp_path / "other"
    other.mkdir()
    over = write_levels(other, [2.5], {"vce1": 3}, seed=1)[0]
    assert_fails(run_script("off_input_post.py", *POST_ARGS, *paths, over), "within the limits above")


def test_bracket_wider_than_allowed_fails(tmp_path):
    # +2.5 dBm within, +10 dBm over
    paths = write_levels(tmp_path, [0, 2.5, 10])
    assert_fails(run_script("off_input_post.py", *POST_ARGS, *paths), "bracket the limits")


def test_same_drive_fails(tmp_path):
    paths = write_levels(tmp_path, [0, 5, 5.001, 7.5])
    assert_fails(run_script("off_input_post.py", *POST_ARGS, *paths), "same drive")


# DAMAGED RECORDS

def test_record_cut_short_fails(tmp_path):
    paths = write_levels(tmp_path, [0, 5, 7.5], cut=1)
    assert_fails(run_script("off_input_post.py", *POST_ARGS, *paths), "off_input_1.txt", "record stops")


def test_file_cut_inside_a_line_fails(tmp_path):
    paths = write_levels(tmp_path, [0, 5, 7.5])
    text = paths[2].read_text()
    paths[2].write_text(text[:len(text) * 2 // 3])
    assert_fails(run_script("off_input_post.py", *POST_ARGS, *paths), "off_input_2.txt", "truncated")


def test_record_without_stop_fails(tmp_path):
    paths = write_levels(tmp_path, [0, 5, 7.5])
    lines = paths[0].read_text().splitlines()
    paths[0].write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    assert_fails(run_script("off_input_post.py", *POST_ARGS, *paths), "tstop", "missing")


def without_columns(path, names):
    lines = path.read_text().splitlines()
    header = lines[0].split()
    keep = [index for index, name in enumerate(header) if name not in names]
    path.write_text("\n".join(" " + " ".join(line.split()[index] for index in keep) for line in lines) + "\n")
    return path


def test_no_vbc_column_fails(tmp_path):
    paths = write_levels(tmp_path, [0, 5, 7.5])
    for path in paths:
        without_columns(path, ("vbc1p", "vbc1n", "vbc2p", "vbc2n", "vbcr1", "vbcr2"))
    assert_fails(run_script("off_input_post.py", *POST_ARGS, *paths), "no vbc column")


@pytest.mark.parametrize("drop", ["vce2n", "vber1", "vbcr2"])
def test_column_missing_in_one_level_fails(tmp_path, drop):
    paths = write_levels(tmp_path, [0, 5, 7.5])
    without_columns(paths[1], (drop,))
    assert_fails(run_script("off_input_post.py", *POST_ARGS, *paths), "off_input_1.txt", "junction columns differ")


def test_column_without_stage_fails(tmp_path):
    paths = write_levels(tmp_path, [0, 5, 7.5])
    text = paths[0].read_text()
    paths[0].write_text(text.replace("vcer2", "vce3p", 1))
    assert_fails(run_script("off_input_post.py", *POST_ARGS, *paths), "vce3p", "names no stage")


def test_pattern_without_match_fails(tmp_path):
    assert_fails(run_script("off_input_post.py", *POST_ARGS, "off_input_*.txt", folder=tmp_path), "no file matches")


# SEARCH OF THE BENCH
# The bench's own source, load and control section run on a stand-in whose junctions swing in
# proportion to the drive, each case with one junction crossing its limit at a known level.
BENCH = ROOT / "benches" / "off_input.sp"


def run_bench(folder, params):
    bench = BENCH.read_text()
    body = bench[bench.index("* SOURCE AND LOAD"):].replace("xdut.", "")
    deck = "off_input bench on a stand-in\n" + (CASES / "off_input_dut.cir").read_text() + params + body
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0 and "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr
    levels = sorted(folder.glob("off_input_*.txt"))
    return run_script("off_input_post.py", *POST_ARGS, *levels, folder=folder), len(levels)


def swing_for(limit, offset, pin_dbm):
    # swing a side of the stand-in's input, which sees half the EMF, to reach limit at pin_dbm
    return (limit - offset) / (emf(pin_dbm) / 2)


@pytest.mark.parametrize("name, crossing, junction, stage, found_dbm, over_dbm, count", [
    # vce of stage 1 at +6 dBm: 0 and 5 within, 7.5 over
    ("kc1", 6.0, 1, 1, 5.0, 7.5, 3),
    # a replica's vbe at -3 dBm: 0 over, -5 within, -2.5 over
    ("kbr", -3.0, 2, 3, -5.0, -2.5, 3),
    # vbe of stage 2 at +8 dBm: 0, 5 and 7.5 within, then the top over
    ("kb2", 8.0, 2, 2, 7.5, 10.0, 4)])
def test_bench_search_finds_the_crossing(tmp_path, name, crossing, junction, stage, found_dbm, over_dbm, count):
    offset = {"kc1": 1.2, "kbr": 0.0, "kb2": 0.0}[name]
    limit = {"kc1": 1.5, "kbr": 1.6, "kb2": 1.6}[name]
    params = f".param {name}={swing_for(limit, offset, crossing):.9g}\n"
    result, levels = run_bench(tmp_path / "run", params)
    found = figures(result)
    assert levels == count
    assert found["off_pin_limit_dbm"] == pytest.approx(found_dbm, abs=0.01)
    assert found["off_pin_over_dbm"] == pytest.approx(over_dbm, abs=0.01)
    assert found["off_pin_limit_bound"] == 0
    assert found["off_limit_junction"] == junction
    assert found["off_limit_stage"] == stage


def test_bench_search_reaches_the_top(tmp_path):
    result, levels = run_bench(tmp_path / "run", "")
    found = figures(result)
    assert levels == 4
    assert found["off_pin_limit_dbm"] == pytest.approx(10, abs=0.01)
    assert found["off_pin_limit_bound"] == 1


def test_bench_search_over_at_the_floor_fails(tmp_path):
    params = f".param kc1={swing_for(1.5, 1.2, -15):.9g}\n"
    result, levels = run_bench(tmp_path / "run", params)
    assert levels == 4
    assert_fails(result, "lowest level")
