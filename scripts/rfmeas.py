import glob
import math
import os
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
REL_EDGE = 1e-9  # band edge tolerance, relative

SPICE_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MeasureError(Exception):
    pass


# RUN FOLDER AND OUTPUT

def run_path(name):
    if os.path.isabs(name):
        return name
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def spice_number(text):
    low = text.strip().lower()
    for suffix in sorted(SPICE_SUFFIX, key=len, reverse=True):
        if low.endswith(suffix):
            try:
                return float(low[:-len(suffix)]) * SPICE_SUFFIX[suffix]
            except ValueError:
                break
    return float(low)


def print_figures(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite ({value})")
    for name, value in figures:
        print(f"{name} = {value:.10g}")


def run_main(main):
    prog = os.path.basename(sys.argv[0])
    try:
        main()
    except MeasureError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        sys.exit(1)


# READER

class Table:
    def __init__(self, path, scale, names, columns):
        self.path = path
        self.scale = scale
        self.names = names  # lower case, file order, scale first
        self.columns = columns

    @property
    def x(self):
        return self.columns[self.scale]

    def column(self, name):
        key = name.lower()
        if key not in self.columns:
            raise MeasureError(f"{self.path}: column {name} missing")
        return self.columns[key]

    def real(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is complex, expected real")
        return values

    def complex(self, name):
        values = self.column(name)
        if not np.iscomplexobj(values):
            raise MeasureError(f"{self.path}: column {name} is real, expected a complex pair")
        return values

    def constant(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            if np.any(values.imag != 0):
                raise MeasureError(f"{self.path}: column {name} has an imaginary part")
            values = values.real
        if np.any(values != values[0]):
            raise MeasureError(f"{self.path}: column {name} is not constant")
        return float(values[0])


SAME_TIME = 1e-6  # relative, for a record's end against its intended stop


def record_stop(table, name="tstop"):
    # A transient carries its intended stop as a constant column, and one that ended early is refused.
    stop = table.constant(name)
    if stop <= 0 or table.x[-1] < stop * (1 - SAME_TIME):
        raise MeasureError(f"{table.path}: record stops at {table.x[-1] * 1e9:.3f} ns, intended {stop * 1e9:.3f} ns")
    return stop


def parse_float(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_wrdata(path, scales=("frequency", "time")):
    path = run_path(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, encoding="ascii", errors="replace") as handle:
        text = handle.read()
    lines = [(number + 1, line.split()) for number, line in enumerate(text.splitlines()) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    # A write cut inside a number can still parse, so the last line must be complete.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, line {lines[-1][0]} has no end of line")

    # HEADER
    header = [name.lower() for name in lines[0][1]]
    if any(parse_float(name) is not None for name in header):
        raise MeasureError(f"{path}: first line is not a header of vector names")
    if header[0] not in scales:
        raise MeasureError(f"{path}: first column is {header[0]}, expected {' or '.join(scales)}")
    groups = []  # (name, first field, is complex)
    index = 0
    while index < len(header):
        name = header[index]
        pair = index + 1 < len(header) and header[index + 1] == name
        if pair and index + 2 < len(header) and header[index + 2] == name:
            raise MeasureError(f"{path}: column {name} appears more than twice in a row")
        if any(name == seen for seen, _, _ in groups):
            raise MeasureError(f"{path}: column {name} appears twice")
        groups.append((name, index, pair))
        index += 2 if pair else 1

    # ROWS
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: truncated, {len(rows)} data rows, need at least 2")
    data = np.empty((len(rows), len(header)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) < len(header):
            raise MeasureError(f"{path}: truncated, line {number} has {len(fields)} of {len(header)} fields")
        if len(fields) > len(header):
            raise MeasureError(f"{path}: garbled, line {number} has {len(fields)} fields, header has {len(header)}")
        for column, text in enumerate(fields):
            value = parse_float(text)
            if value is None or not math.isfinite(value) or "e" not in text.lower():
                raise MeasureError(f"{path}: garbled, line {number} field {column + 1} is '{text}'")
            data[row, column] = value

    columns = {}
    for name, first, pair in groups:
        if pair:
            columns[name] = data[:, first] + 1j * data[:, first + 1]
        else:
            columns[name] = data[:, first].copy()
    scale = header[0]
    if np.iscomplexobj(columns[scale]):
        if np.any(columns[scale].imag != 0):
            raise MeasureError(f"{path}: {scale} has an imaginary part")
        columns[scale] = columns[scale].real
    steps = np.diff(columns[scale])
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path}: garbled, {scale} not increasing at line {rows[bad + 1][0]}")
    return Table(path, scale, [name for name, _, _ in groups], columns)


# BANDS AND POINTS

def check_covers(table, low, high, what):
    x = table.x
    if x[0] > low * (1 + REL_EDGE) or x[-1] < high * (1 - REL_EDGE):
        span = f"{low:g}" if low == high else f"{low:g} to {high:g}"
        raise MeasureError(f"{table.path}: {what} needs {table.scale} {span}, data covers {x[0]:g} to {x[-1]:g}")


def value_at(table, values, point, what):
    check_covers(table, point, point, what)
    return float(np.interp(point, table.x, values))


def band_values(table, values, low, high, what):
    # Grid points inside the band, plus the band edges interpolated linearly.
    check_covers(table, low, high, what)
    x = table.x
    inside = (x >= low * (1 - REL_EDGE)) & (x <= high * (1 + REL_EDGE))
    edges = np.interp([low, high], x, values)
    return np.concatenate((values[inside], edges))


def sweep_end(table, values, low, high, what):
    # Where the least over the band sits on a sweep end inside the band, the figure may go on
    # falling past the data, so this says so. A band edge where the sweep ends is the band's own end.
    x = table.x
    inside = (x >= low * (1 - REL_EDGE)) & (x <= high * (1 + REL_EDGE))
    if not inside.any():
        return None
    index = np.flatnonzero(inside)[np.argmin(values[inside])]
    ends = {0: ("first", low), len(x) - 1: ("last", high)}
    if index not in ends:
        return None
    end, edge = ends[index]
    if abs(x[index] - edge) <= REL_EDGE * edge:
        return None
    return f"least {what} ({values[index]:.6g}) on the sweep's {end} point, {x[index]:g} Hz, inside {low:g} to {high:g} Hz"


def to_db(magnitude):
    return 20 * np.log10(np.maximum(np.abs(magnitude), 1e-300))


# MIXED MODE

PORT_NAMES = ("inp", "inn", "outp", "outn")

MIXED = np.array([[1, -1, 0, 0],
                  [0, 0, 1, -1],
                  [1, 1, 0, 0],
                  [0, 0, 1, 1]]) / math.sqrt(2)


def reorder_ports(s, order):
    # order names the circuit port at each file port; result is inp inn outp outn
    position = [order.index(name) for name in PORT_NAMES]
    return s[:, position][:, :, position]


def mixed_mode(s):
    # M is orthogonal, so M^-1 = M^T. From 50 ohm ports this gives Sdd in 100 ohm and Scc in 25 ohm.
    smm = MIXED @ s @ MIXED.T
    return smm[:, :2, :2], smm[:, 2:, 2:]


def merge_sweeps(tables):
    # The first table is the wide sweep. Each later one replaces it over its own span, so a fine
    # linear sweep keeps its grid inside a log sweep.
    base = tables[0]
    if len(tables) == 1:
        return base
    x = base.x
    columns = dict(base.columns)
    for table in tables[1:]:
        if table.scale != base.scale or sorted(table.names) != sorted(base.names):
            raise MeasureError(f"{table.path}: columns differ from {base.path}")
        low, high = table.x[0], table.x[-1]
        if low < x[0] * (1 - REL_EDGE) or high > x[-1] * (1 + REL_EDGE):
            raise MeasureError(f"{table.path}: {table.scale} {low:g} to {high:g} runs outside "
                               f"{base.path}, {x[0]:g} to {x[-1]:g}")
        keep = (x < low * (1 - REL_EDGE)) | (x > high * (1 + REL_EDGE))
        order = np.argsort(np.concatenate((x[keep], table.x)), kind="stable")
        for name in base.names:
            columns[name] = np.concatenate((columns[name][keep], table.columns[name]))[order]
        x = columns[base.scale]
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{tables[-1].path}: {base.scale} repeats a point of the sweep before it")
    return Table(" + ".join(str(table.path) for table in tables), base.scale, base.names, columns)


def expand_patterns(paths, empty_ok=False):
    # A pattern stands for the files a deck wrote; one that matches nothing is an error unless
    # the deck may write none.
    found = []
    for path in paths:
        if not glob.has_magic(path):
            found.append(path)
            continue
        matches = sorted(glob.glob(run_path(path)))
        if not matches and not empty_ok:
            raise MeasureError(f"no file matches {path}")
        found.extend(matches)
    return found


def sparam4(table):
    s = np.empty((len(table.x), 4, 4), dtype=complex)
    for row in range(4):
        for col in range(4):
            s[:, row, col] = table.complex(f"s_{row + 1}_{col + 1}")
    return s


def read_sparam4(path, *finer):
    table = merge_sweeps([read_wrdata(name, ("frequency",)) for name in (path, *finer)])
    return table, sparam4(table)


# STABILITY

def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    # A unilateral point gives inf or nan here, which the output check refuses.
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def edwards_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


# NOISE

def noise_factor(inoise, rs, temperature=T0):
    return inoise ** 2 / (4 * BOLTZMANN * temperature * rs)


# FUNDAMENTAL BY DFT

def window(t, v, start, stop):
    # Samples inside [start, stop] with both ends interpolated in.
    inside = (t > start) & (t < stop)
    tw = np.concatenate(([start], t[inside], [stop]))
    vw = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return tw, vw


def trapezoid(y, x):
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x))


def fundamental(t, v, f0, periods, what="signal", points_per_period=8):
    stop = t[-1]
    start = stop - periods / f0
    if start < t[0] - 1e-6 / f0:
        raise MeasureError(f"{what}: record of {t[-1] - t[0]:g} s is shorter than {periods} periods")
    start = max(start, t[0])
    tw, vw = window(t, v, start, stop)
    if len(tw) < points_per_period * periods:
        raise MeasureError(f"{what}: {len(tw)} points in {periods} periods, need {points_per_period} per period")
    # Trapezoid on the simulator's own points, because the grid is not uniform.
    integral = trapezoid(vw * np.exp(-2j * math.pi * f0 * tw), tw)
    return 2 * integral / (stop - start)


def tone_powers(vs1, vout1, rs, rl):
    # Available power of a source of EMF amplitude vs1 behind rs, and power of vout1 across rl.
    return abs(vs1) ** 2 / (8 * rs), abs(vout1) ** 2 / (2 * rl)


# COMPRESSION

def compression_point(pin_dbm, gain_db, drop=1.0):
    target = gain_db[0] - drop
    for index in range(1, len(gain_db)):
        if gain_db[index] <= target:
            fraction = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
            return pin_dbm[index - 1] + fraction * (pin_dbm[index] - pin_dbm[index - 1]), index
    raise MeasureError(f"gain never falls {drop:g} dB below its lowest-drive value "
                       f"(least {min(gain_db) - gain_db[0]:+.3f} dB up to {pin_dbm[-1]:.2f} dBm)")


# CROSSINGS AND MINIMA

def parabola_vertex(x, y):
    # Vertex through three points, on coordinates scaled round the middle one.
    scale = x[2] - x[0]
    u0, u2 = (x[0] - x[1]) / scale, (x[2] - x[1]) / scale
    a, b = np.linalg.solve([[u0 * u0, u0], [u2 * u2, u2]], [y[0] - y[1], y[2] - y[1]])
    if a <= 0:
        raise MeasureError("no minimum in the three points round the least one")
    return x[1] - b / (2 * a) * scale


def first_fall_below_zero(x, y, start, step):
    # Walk from start (step +1 up, -1 down) along y(x) taken as piecewise linear.
    order = np.argsort(x)
    x, y = np.asarray(x)[order], np.asarray(y)[order]
    here = float(np.interp(start, x, y))
    beyond = x > start if step > 0 else x < start
    xs = np.concatenate(([start], x[beyond][::step]))
    ys = np.concatenate(([here], y[beyond][::step]))
    for index in range(1, len(xs)):
        if ys[index] < 0:
            fraction = ys[index - 1] / (ys[index - 1] - ys[index])
            return xs[index - 1] + fraction * (xs[index] - xs[index - 1])
    return None
