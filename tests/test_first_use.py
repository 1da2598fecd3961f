import os
import re
import subprocess
import sys

import pytest

import plots
from conftest import CASES, ROOT, assert_fails, run_script
from test_plots import png_size, write_run

CONFIG = CASES / "bench_runs.toml"

# STAND-IN SIGNOFF
# Logs each call, then writes a run folder as signoff sim does: gain prints its figures at each
# corner and trim code, broken fails as a failed ngspice run does, quiet prints no figure.
FAKE = """#!{python}
import os, sys
from pathlib import Path
with open(os.environ["FAKE_CALLS"], "a") as calls:
    calls.write(" ".join(sys.argv[1:]) + "\\n")
args = sys.argv[1:]
bench, corners, out = args[2], args[args.index("--corner") + 1].split(","), Path(args[args.index("--out") + 1])
(out / "netlists").mkdir(parents=True)
if bench == "gain":
    (out / "netlists" / "lna_core.spice").write_text("* lna_core, extracted by Magic\\n")
for corner in corners:
    for point, gain in ((corner, 12.5), (corner + "_code_0", 11.25), (corner + "_code_7", 13.75)):
        if point != corner and bench != "gain":
            continue
        folder = out / "spec" / bench / point
        folder.mkdir(parents=True)
        text = {{"gain": f"gain_db = {{gain}}\\nnoise_db = 3.1\\n", "broken": "", "quiet": "no figure here\\n"}}[bench]
        (folder / "run.log").write_text(text)
if bench == "broken":
    print(f"broken {{corners[0]}}: ngspice: Error: no such vector vout; see {{out}}/spec/broken/{{corners[0]}}/run.log")
    print(f"row broken_gain, not measured: 1 of 1 runs gave no value")
    sys.exit(1)
if bench == "gain":
    print(f"row gain, met on the schematic: 12.5 dB (at least 10) at {{corners[0]}}")
    print(f"row gain_trim_ends, met on the schematic: 11.25 dB (at least 9) at {{corners[0]}} code=0")
"""


@pytest.fixture
def fake(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    signoff = bin_dir / "signoff"
    signoff.write_text(FAKE.format(python=sys.executable))
    signoff.chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_dir}{os.pathsep}{os.environ['PATH']}", FAKE_CALLS=str(tmp_path / "calls.txt"),
               JOBS="8", SIGNOFF="signoff")
    return env, tmp_path / "calls.txt"


def bench_runs(env, config, out, corners, *benches):
    return subprocess.run(["tclsh", str(ROOT / "scripts" / "bench_runs.tcl"), str(config), str(out), corners, *benches],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def with_core(tmp_path, layout):
    config = tmp_path / "with_core.toml"
    config.write_text(f'include = "{CONFIG.relative_to(ROOT)}"\n\n[[cell]]\nname = "lna_core"\nlayout = "{layout}"\n')
    return config


# BENCH RUNS

def test_runs_and_table(tmp_path, fake):
    env, calls = fake
    layout = tmp_path / "core.gds"
    layout.write_text("stand-in\n")
    config = with_core(tmp_path, layout)
    out = tmp_path / "out"
    result = bench_runs(env, config, out, "tt", "gain", "broken", "quiet")
    assert result.returncode == 1, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "start  gain, 3 runs on 3 cores" in lines
    assert any(line.startswith("pass   gain after ") for line in lines)
    failed = [line for line in lines if line.startswith("FAIL   ")]
    assert len(failed) == 2
    assert any("broken" in line and "ngspice: Error: no such vector vout" in line for line in failed)
    assert any("quiet" in line and "no figure printed" in line for line in failed)
    # the table comes after the last bench has ended
    header = lines.index(next(line for line in lines if line.startswith("| bench")))
    assert header > max(lines.index(line) for line in failed)
    assert [cell.strip() for cell in lines[header].strip("|").split("|")] == ["bench", "figure", "tt", "tt code 0", "tt code 7", "rows"]
    row = next(line for line in lines if line.startswith("| gain") and "gain_db" in line)
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[2:5] == ["12.5", "11.25", "13.75"]
    assert cells[5] == "gain >= 10 dB: met; gain_trim_ends >= 9 dB, at code 0, 7, stretch: met"
    assert "gain_mismatch" not in result.stdout
    assert "lna_core is simulated from Magic's extraction of the drawn core" in result.stdout
    assert "in gain;" in result.stdout
    assert "3 benches at tt: 1 passed, 2 failed" in lines[-1]
    table = (out / "table.md").read_text()
    assert row in table
    # one signoff sim a bench, without mismatch, into its own folder
    called = calls.read_text().splitlines()
    assert sorted(called) == sorted(f"sim {config} {bench} --corner tt --samples 0 -j {cores} --out {out}/{bench}"
                                    for bench, cores in (("gain", 3), ("broken", 1), ("quiet", 1)))


def test_corners_as_columns(tmp_path, fake):
    env, _ = fake
    result = bench_runs(env, CONFIG, tmp_path / "out", "ff_hot,tt", "gain")
    assert result.returncode == 0, result.stdout + result.stderr
    header = next(line for line in result.stdout.splitlines() if line.startswith("| bench"))
    assert [cell.strip() for cell in header.strip("|").split("|")] == \
        ["bench", "figure", "ff_hot", "ff_hot code 0", "ff_hot code 7", "tt", "tt code 0", "tt code 7", "rows"]


# NAMES AND INPUTS
# Every one fails in one line before signoff is called and before the run folder exists.

@pytest.mark.parametrize("corners, benches, words", [
    ("tt bogus", ["gain"], ("no corner 'bogus'", "tt, ff_hot")),
    ("", ["gain"], ("no corner given",)),
    (" , ", ["gain"], ("no corner given",)),
    ("tt", ["gain", "nobench"], ("no bench 'nobench'", "gain, broken, quiet")),
    ("tt", [], ("no bench given",)),
])
def test_names_checked_first(tmp_path, fake, corners, benches, words):
    env, calls = fake
    out = tmp_path / "out"
    assert_fails(bench_runs(env, CONFIG, out, corners, *benches), *words)
    assert not calls.exists()
    assert not out.exists()


def test_missing_layout(tmp_path, fake):
    env, calls = fake
    missing = tmp_path / "nothere.gds"
    assert_fails(bench_runs(env, with_core(tmp_path, missing), tmp_path / "out", "tt", "gain"), str(missing), "missing")
    assert not calls.exists()


def test_unreadable_config(tmp_path, fake):
    env, calls = fake
    config = tmp_path / "broken.toml"
    config.write_text(CONFIG.read_text().replace('name = "quiet"', 'name = "quiet'))
    assert_fails(bench_runs(env, config, tmp_path / "out", "tt", "gain"), "broken.toml")
    assert not calls.exists()


def test_missing_config(tmp_path, fake):
    env, calls = fake
    assert_fails(bench_runs(env, tmp_path / "nothere.toml", tmp_path / "out", "tt", "gain"), "nothere.toml", "missing")
    assert not calls.exists()


@pytest.mark.parametrize("corners, words", [
    ("tt bogus", ("no corner 'bogus'",)),
    ("", ("no corner given",)),
])
def test_make_corners_checks_names(tmp_path, fake, corners, words):
    # A real make corners: the names are checked before the GDS and the model build.
    env, calls = fake
    log = ROOT / "build" / "corners_build.log"
    before = log.stat().st_mtime_ns if log.exists() else None
    # As a user types it: under make test the inherited MAKELEVEL would make it make[1].
    env = {key: value for key, value in env.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "--no-print-directory", "corners", f"CORNERS={corners}"],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode != 0, result.stdout
    # make adds its own line after the script's one-line message
    message = [line for line in result.stderr.splitlines() if not re.match(r"make(\[\d+\])?:", line)]
    assert len(message) == 1, result.stderr
    for word in words:
        assert word in message[0], message[0]
    assert "corners_build.log" not in result.stdout + result.stderr
    assert (log.stat().st_mtime_ns if log.exists() else None) == before
    assert not calls.exists()


def test_setup_quiet_as_root():
    dry = subprocess.run(["make", "-n", "setup"], cwd=ROOT, capture_output=True, text=True)
    assert "--root-user-action=ignore" in dry.stdout


# RESULTS TABLE

README = "intro\n<!-- results: generated by scripts/results_table.tcl, do not edit -->\nold\n<!-- results end -->\nafter\n"


def results_table(values, readme):
    return subprocess.run(["tclsh", str(ROOT / "scripts" / "results_table.tcl"), str(values), str(readme)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("values, words", [
    ("nothere.csv", ("nothere.csv", "missing")),
    ("results_empty.csv", ("results_empty.csv", "empty")),
    ("results_columns.csv", ("results_columns.csv", "columns row, where, value, not")),
    ("results_header_only.csv", ("results_header_only.csv", "no value")),
    ("results_text_value.csv", ("results_text_value.csv:2", "'nan dB'", "not a number")),
    ("results_short_row.csv", ("results_short_row.csv:2", "4 fields, not 5")),
    ("results_bound_flag.csv", ("abs_max_input_bound at ss_cold is 0.5", "not a bound flag")),
    (".", ("cannot be read",)),
])
def test_results_inputs(tmp_path, values, words):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    assert_fails(results_table(CASES / values, readme), *words)
    assert readme.read_text() == README


def test_results_readme_inputs(tmp_path):
    assert_fails(results_table(CASES / "results_values.csv", tmp_path / "nothere.md"), "nothere.md", "missing")
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    assert_fails(results_table(CASES / "results_values.csv", readme), "no results markers")


def test_results_table(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(README)
    result = results_table(CASES / "results_values.csv", readme)
    assert result.returncode == 0, result.stderr
    text = readme.read_text()
    assert text.startswith("intro\n") and text.endswith("<!-- results end -->\nafter\n")
    lines = text.splitlines()
    assert lines[2] == "| row | limit | unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |"
    assert "| s21 | >= 14 | dB | 19.19 |  |  |  | 18.59 |" in lines
    assert "| k_dm_trim_ends | >= 1 |  | code 0: 19.91, code 7: 16.91 |  |  |  |  |" in lines
    assert "| k_dm_mismatch | >= 1 |  | 13.42 to 21.71 (2 seeds) |  |  |  |  |" in lines
    assert "| s11 | <= -9 | dB | not measured | not measured | not measured | not measured | not measured |" in lines


def test_results_table_bounds(tmp_path):
    # a value whose _bound row reads 1 is a lower bound
    readme = tmp_path / "README.md"
    readme.write_text(README)
    result = results_table(CASES / "results_values_bound.csv", readme)
    assert result.returncode == 0, result.stderr
    lines = readme.read_text().splitlines()
    assert "| abs_max_input (stretch) | >= -10 | dBm | -9.04 | above -2 |  |  | -11.48 |" in lines
    assert "| abs_max_input_trim_ends (stretch) | >= -10 | dBm |  |  | code 0: above -2, code 7: -2.61 |  |  |" in lines
    assert "| abs_max_input_bound | 0 to 1 |  | 0 | 1 |  |  | 0 |" in lines


# LAYOUT PICTURE

def layout_png(*args):
    python = os.environ.get("PYTHON_EXE", "python3")
    return subprocess.run([python, str(ROOT / "layout" / "png.py"), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def test_png_missing_gds(tmp_path):
    assert_fails(layout_png(tmp_path / "nothere.gds", tmp_path / "out.png"), "nothere.gds", "missing")
    assert not (tmp_path / "out.png").exists()


def test_png_broken_gds(tmp_path):
    gds = tmp_path / "broken.gds"
    gds.write_bytes(b"not a layout\n")
    assert_fails(layout_png(gds, tmp_path / "out.png"), "broken.gds", "does not load")
    assert not (tmp_path / "out.png").exists()


# PLOTS FROM A MAKE TT RUN

def write_bench_runs(folder, corners=("tt",)):
    # the folders of make tt: RUN/BENCH/spec/BENCH/CORNER
    flat = folder.parent / "flat"
    write_run(flat, corners)
    for bench in os.listdir(flat):
        (folder / bench / "spec").mkdir(parents=True)
        (flat / bench).rename(folder / bench / "spec" / bench)


def test_plots_from_tt_run(tmp_path):
    run = tmp_path / "tt"
    write_bench_runs(run)
    assert plots.run_corners(str(run)) == ("tt",)
    out = tmp_path / "plots"
    result = run_script("plots.py", "lna", run, out)
    assert result.returncode == 0, result.stderr
    for name in ("sparam", "nf", "p1db", "stability", "trim", "settle"):
        assert png_size(out / f"{name}.png") == (800, 500)


def test_plots_from_tt_run_missing_bench(tmp_path):
    run = tmp_path / "tt"
    write_bench_runs(run)
    (run / "noise" / "spec" / "noise" / "tt" / "noise.txt").unlink()
    assert_fails(run_script("plots.py", "lna", run, tmp_path / "plots"), "noise/spec/noise/tt/noise.txt", "missing")


def test_plots_from_run_without_corner(tmp_path):
    run = tmp_path / "tt"
    write_bench_runs(run)
    (run / "sparam" / "spec" / "sparam" / "tt").rename(run / "sparam" / "spec" / "sparam" / "elsewhere")
    assert_fails(run_script("plots.py", "lna", run, tmp_path / "plots"), "no run at tt")
