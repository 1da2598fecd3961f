import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

sys.path.insert(0, str(SCRIPTS))


# WRDATA FILES

def write_wrdata(path, scale_name, scale, columns):
    # a complex array is written as a pair of columns, as wrdata does
    names = [scale_name]
    fields = [np.asarray(scale, dtype=float)]
    for name, values in columns:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(np.broadcast_to(values.astype(float), fields[0].shape))
    lines = [" " + "".join(f"{name:<20}" for name in names)]
    for row in np.column_stack(fields):
        lines.append(" " + " ".join(f"{value: .12e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def write_sparam4(path, freq, s):
    columns = [(f"S_{row + 1}_{col + 1}", s[:, row, col]) for row in range(4) for col in range(4)]
    return write_wrdata(path, "frequency", freq, columns)


# SCRIPT RUNS

def run_script(script, *args, folder=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(SCRIPTS / script), *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in found, f"{match.group(1)} printed twice"
            found[match.group(1)] = float(match.group(2))
    return found


def assert_fails(result, *words):
    assert result.returncode != 0, f"exit 0 with output:\n{result.stdout}"
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines()), result.stdout
    message = result.stderr.strip()
    assert len(message.splitlines()) == 1, f"not one line:\n{message}"
    for word in words:
        assert word.lower() in message.lower(), f"'{word}' not in: {message}"
    return message


def run_ngspice(folder, deck, replace=()):
    # replace: (old, new) pairs applied to the deck text, each must be found
    text = (CASES / deck).read_text()
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new)
    (Path(folder) / deck).write_text(text)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", deck], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0 and "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr
    return run


# NODAL S-PARAMETERS

def add_branch(y, a, b, admittance):
    # an admittance from node a to node b, or to ground where b is None, into nodal y
    y[:, a, a] += admittance
    if b is not None:
        y[:, b, b] += admittance
        y[:, a, b] -= admittance
        y[:, b, a] -= admittance


def time_grid(periods, seed, period=1 / 28e9, points_per_period=40):
    # Uneven steps, as a transient with step control gives.
    rng = np.random.default_rng(seed)
    steps = period / points_per_period * rng.uniform(0.4, 1.6, int(periods * points_per_period * 1.2))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < periods * period]
    return np.append(t, periods * period)


def sparams_from_nodes(y_nodes, port_nodes, z0=50.0):
    # S = (2/z0) P^T (Y + P P^T / z0)^-1 P - I with P the port incidence, so several ports may share a node.
    y_nodes = np.asarray(y_nodes, dtype=complex)
    nodes = y_nodes.shape[-1]
    incidence = np.zeros((nodes, len(port_nodes)))
    for port, node in enumerate(port_nodes):
        incidence[node, port] = 1
    total = y_nodes + incidence @ incidence.T / z0
    solved = np.linalg.solve(total, np.broadcast_to(incidence, total.shape[:-2] + incidence.shape))
    return 2 / z0 * incidence.T @ solved - np.eye(len(port_nodes))
