import math

import numpy as np

import rfmeas as rf

Z0 = 100.0  # differential reference, ohm
Y0 = 1 / Z0
F0 = 28e9
FIT_BAND = (20e9, 36e9)
CHANNEL = (26.5e9, 29.5e9)
CHANNEL_WEIGHT = 3.0
PORT_CHANNEL_WEIGHT = 10.0  # the match dips in the channel, where dB errors grow
TONES = (27e9, 28e9)
WINDOW = 1e-9  # every tone and third-order product is a whole number of periods in it
# Bins of the 1 ns window that only products of order 15 to 21 reach, so they read the record's residue.
RESIDUE_BINS = (17e9, 18e9, 19e9, 20e9)
SLOPE_LIMIT = 0.3  # dB/dB off 3 for the IM3 slope between the two drives
SIGN_LIMIT = 0.5  # least |cos| of the a3 phase that decides its sign
FIT_LIMIT_DB = 1.0  # largest S21 miss of the fitted equations across the channel
# Early share of the nonlinearity. Alone it levels off at -20 log(1 - ALPHA) = 0.72 dB, under
# the 1 dB point, so the late share places P1dB. On the transistors' compression runs of every
# corner, 0.08 follows their gain within 0.1 dB up to P1dB, and a smaller share weakens the
# model's IM3 at -42 dBm by 2 dB or more.
ALPHA = 0.08
ANGLES = 256  # points a period of the describing function
VSAT2_SPAN = 100.0  # search for vsat2 up to this multiple of its least value
VSAT2_GRID = 64
VSAT2_HALVINGS = 60
CURVE_POINTS = 2001  # static curve check, from 0 to the input amplitude at 0 dBm

PORT_KEYS = ("g", "c", "r1", "f1", "q1", "r2", "f2", "q2")
PORT_LOW = np.log([1e-6, 1e-16, 1.0, 5e9, 0.2, 1.0, 5e9, 0.2])
PORT_HIGH = np.log([1.0, 1e-12, 1e4, 80e9, 30.0, 1e4, 80e9, 30.0])
BAND_PASS_COUNT = 3


# LEAST SQUARES

def levenberg_marquardt(residual, p0, iterations=300):
    p = np.asarray(p0, dtype=float).copy()
    r = residual(p)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(r), len(p)))
        for j in range(len(p)):
            step = np.zeros_like(p)
            step[j] = 1e-6
            jacobian[:, j] = (residual(p + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residual(p + step)
            trial_cost = float(trial @ trial)
            if np.isfinite(trial_cost) and trial_cost < cost:
                p, r, cost = p + step, trial, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return p, cost
        if np.max(np.abs(step)) < 1e-9:
            break
    return p, cost


# PORT ADMITTANCE
# Y = g + s c + two series R-L-C branches, each given by R, resonance and Q.

def branch_lc(r, fr, q):
    wr = 2 * math.pi * fr
    inductance = q * r / wr
    return inductance, 1 / (wr * wr * inductance)


def port_admittance(port, f):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    y = port["g"] + s * port["c"]
    for k in ("1", "2"):
        inductance, capacitance = branch_lc(port["r" + k], port["f" + k], port["q" + k])
        y = y + 1 / (port["r" + k] + s * inductance + 1 / (s * capacitance))
    return y


def port_from_vector(p):
    return dict(zip(PORT_KEYS, np.exp(np.clip(p, PORT_LOW, PORT_HIGH))))


def reflection(y):
    return (1 - Z0 * y) / (1 + Z0 * y)


def fit_port(f, y):
    f = np.asarray(f, dtype=float)
    target = reflection(y)
    weight = np.where((f >= CHANNEL[0]) & (f <= CHANNEL[1]), PORT_CHANNEL_WEIGHT, 1.0)

    def residual(p):
        error = (reflection(port_admittance(port_from_vector(p), f)) - target) * weight
        return np.concatenate((error.real, error.imag))

    # Several starts for the second branch, since the fit has local minima.
    at_f0 = int(np.argmin(np.abs(f - F0)))
    peak = int(np.argmax(y.real))
    g0 = max(y[at_f0].real, 1e-4)
    best = None
    for f2 in (20e9, 29e9, 40e9, 60e9):
        for q2 in (0.5, 1.0, 3.0):
            p0 = np.log([0.2 * g0, 20e-15, 1 / max(y[peak].real, 1e-3), f[peak], 3.0, 1 / g0, f2, q2])
            p, cost = levenberg_marquardt(residual, np.clip(p0, PORT_LOW, PORT_HIGH))
            if best is None or cost < best[1]:
                best = (p, cost)
    port = port_from_vector(best[0])
    error_db = np.abs(rf.to_db(reflection(port_admittance(port, f))) - rf.to_db(target))
    inside = (f >= CHANNEL[0]) & (f <= CHANNEL[1])
    return port, float(np.max(error_db[inside]))


# TRANSFER
# Y21 = -gm H1 H2 H3 A, Hk unit-peak band-pass, A first-order all-pass.

def band_pass(f, f0, q):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    w0 = 2 * math.pi * f0
    return (s / (q * w0)) / (s * s / (w0 * w0) + s / (q * w0) + 1)


def all_pass(f, tap):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return (1 - s * tap) / (1 + s * tap)


def chain(gain, f):
    h = np.ones(np.shape(f), dtype=complex)
    for k in range(1, BAND_PASS_COUNT + 1):
        h = h * band_pass(f, gain[f"f{k}"], gain[f"q{k}"])
    return h


def transfer(gain, f):
    return -gain["gm"] * chain(gain, f) * all_pass(f, gain["tap"])


def fit_transfer(f, y21):
    f = np.asarray(f, dtype=float)
    weight = np.where((f >= CHANNEL[0]) & (f <= CHANNEL[1]), CHANNEL_WEIGHT, 1.0)
    target = np.log(np.abs(y21))
    keys = [f"{name}{k}" for k in range(1, BAND_PASS_COUNT + 1) for name in ("f", "q")]

    def unpack(p):
        gain = {"gm": math.exp(p[0])}
        gain.update(zip(keys, np.exp(p[1:])))
        return gain

    def residual(p):
        return (np.log(np.abs(np.exp(p[0]) * chain(unpack(p), f))) - target) * weight

    # Magnitude first, from resonances spread over the band.
    best = None
    for spread in (0.85, 0.93, 1.0):
        centres = F0 * np.array([spread, 1.0, 1 / spread])
        p0 = [math.log(np.max(np.abs(y21)))] + [math.log(v) for fc in centres for v in (fc, 3.0)]
        p, cost = levenberg_marquardt(residual, p0)
        if best is None or cost < best[1]:
            best = (p, cost)
    gain = unpack(best[0])

    # Sign and all-pass from the phase at 28 GHz: the all-pass gives 0 to -180 degrees,
    # so exactly one sign of gm leaves a phase that it can make.
    wanted = complex_at(f, y21, F0) / (-gain["gm"] * chain(gain, F0))
    phase = float(np.angle(wanted))
    if phase > 0:
        gain["gm"] = -gain["gm"]
        phase -= math.pi
    gain["tap"] = math.tan(-phase / 2) / (2 * math.pi * F0)
    return gain


def complex_at(f, values, point):
    # complex value at a point, interpolated on magnitude and unwrapped phase
    magnitude = np.interp(point, f, np.abs(values))
    phase = np.interp(point, f, np.unwrap(np.angle(values)))
    return complex(magnitude * np.exp(1j * phase))


# TWO-PORT

def s_to_y(s):
    identity = np.eye(2)
    return (identity - s) @ np.linalg.inv(identity + s) / Z0


def model_s(model, f):
    y11 = port_admittance(model["in"], f) * Z0
    y22 = port_admittance(model["out"], f) * Z0
    y21 = transfer(model["gain"], f) * Z0
    s = np.zeros(np.shape(f) + (2, 2), dtype=complex)
    s[..., 0, 0] = (1 - y11) / (1 + y11)
    s[..., 1, 1] = (1 - y22) / (1 + y22)
    s[..., 1, 0] = -2 * y21 / ((1 + y11) * (1 + y22))
    return s


def voltage_gain(model, f):
    # vout / vin across the ports, output into Z0
    return -transfer(model["gain"], f) / (port_admittance(model["out"], f) + Y0)


def fit_linear(f, sdd):
    f = np.asarray(f, dtype=float)
    if f[0] > FIT_BAND[0] * (1 + rf.REL_EDGE) or f[-1] < FIT_BAND[1] * (1 - rf.REL_EDGE):
        raise rf.MeasureError(f"the model fit needs {FIT_BAND[0]:g} to {FIT_BAND[1]:g} Hz, data covers {f[0]:g} to {f[-1]:g}")
    inside = (f >= FIT_BAND[0] * (1 - rf.REL_EDGE)) & (f <= FIT_BAND[1] * (1 + rf.REL_EDGE))
    f, sdd = np.asarray(f)[inside], sdd[inside]
    if not np.all(np.isfinite(sdd)):
        raise rf.MeasureError("S-parameters hold a value that is not finite")
    # The model is unilateral, so each port is fitted to the admittance seen with the other
    # port terminated. The transistors' S12 (near -50 dB) moves S11 by up to 1.4 dB in its dip.
    port_in, error_in = fit_port(f, (1 - sdd[:, 0, 0]) / (1 + sdd[:, 0, 0]) / Z0)
    port_out, error_out = fit_port(f, (1 - sdd[:, 1, 1]) / (1 + sdd[:, 1, 1]) / Z0)

    # The gain is fitted to the Y21 that gives the transistors' S21 with the fitted ports.
    y11 = port_admittance(port_in, f) * Z0
    y22 = port_admittance(port_out, f) * Z0
    needed = -sdd[:, 1, 0] * (1 + y11) * (1 + y22) / 2 * Y0
    gain = fit_transfer(f, needed)
    model = {"in": port_in, "out": port_out, "gain": gain}

    # gm by least squares of the S21 error in dB over the channel, not pinned at 28 GHz
    channel = (f >= CHANNEL[0]) & (f <= CHANNEL[1])
    miss_db = rf.to_db(model_s(model, f[channel])[:, 1, 0]) - rf.to_db(sdd[channel, 1, 0])
    gain["gm"] *= 10 ** (-float(np.mean(miss_db)) / 20)
    s21_err = np.abs(rf.to_db(model_s(model, f)[:, 1, 0]) - rf.to_db(sdd[:, 1, 0]))
    quality = {"s11_error_db": error_in, "s22_error_db": error_out,
               "s21_channel_error_db": float(np.max(s21_err[channel]))}
    if quality["s21_channel_error_db"] > FIT_LIMIT_DB:
        raise rf.MeasureError(f"the fit misses the transistors' S21 by {quality['s21_channel_error_db']:.2f} dB "
                              f"in the channel, more than {FIT_LIMIT_DB:g} dB")
    return model, quality


# NOISE
# The model's noise is one input-referred voltage: F = 1 + vn2 / (4 k T0 Rs |Zin/(Zin + Rs)|^2).

def noise_figure_from_output(onoise, s21):
    # Ports are noiseless, so the output noise is the amplifier's own; the source's would be
    # 4 k T0 Z0 |S21/2|^2 at the output.
    return 1 + onoise ** 2 / (rf.BOLTZMANN * rf.T0 * Z0 * np.abs(s21) ** 2)


def fit_noise(model, nf_db):
    if nf_db <= 0:
        raise rf.MeasureError(f"noise figure {nf_db:g} dB is not positive")
    zin = 1 / port_admittance(model["in"], F0)
    divider = abs(zin / (zin + Z0)) ** 2
    return (10 ** (nf_db / 10) - 1) * 4 * rf.BOLTZMANN * rf.T0 * Z0 * divider


# TWO TONES
# Third-order products referred to the input port through the transistors' own vout/vin.

def tone(table, values, f, what):
    periods = int(round(f * WINDOW))
    if abs(periods - f * WINDOW) > 1e-6:
        raise rf.MeasureError(f"{what}: {f:g} Hz is not a whole number of periods in {WINDOW:g} s")
    return rf.fundamental(table.x, values, f, periods, what)


def two_tone_a3(table, gain_at):
    # gain_at(f): small-signal vout/vin across the ports
    vp = table.real("vp")
    vout = table.real("vout")
    f1, f2 = TONES
    lower, upper = 2 * f1 - f2, 2 * f2 - f1
    p1 = tone(table, vp, f1, f"{table.path}: vp")
    p2 = tone(table, vp, f2, f"{table.path}: vp")
    if abs(p1) <= 0 or abs(p2) <= 0:
        raise rf.MeasureError(f"{table.path}: no tones at the input")
    o1 = tone(table, vout, f1, f"{table.path}: vout")
    o2 = tone(table, vout, f2, f"{table.path}: vout")
    im_lower = tone(table, vout, lower, f"{table.path}: vout")
    im_upper = tone(table, vout, upper, f"{table.path}: vout")
    a3_lower = im_lower / gain_at(lower) / (0.75 * p1 * p1 * np.conj(p2))
    a3_upper = im_upper / gain_at(upper) / (0.75 * p2 * p2 * np.conj(p1))
    im3_dbc = 0.5 * (rf.to_db(abs(im_lower) / abs(o1)) + rf.to_db(abs(im_upper) / abs(o2)))
    residue = max(abs(tone(table, vout, f, f"{table.path}: vout")) for f in RESIDUE_BINS)
    return {"a3": (a3_lower, a3_upper), "im3_dbc": float(im3_dbc), "vp": (abs(p1), abs(p2)),
            "out": (abs(o1), abs(o2)), "im": (abs(im_lower), abs(im_upper)), "residue": float(residue)}


def im3_slopes(records):
    # records: two_tone_a3 results at two drives, the lower first; dB/dB of each product
    if len(records) != 2:
        raise rf.MeasureError("the a3 fit needs two two-tone drives")
    rise = rf.to_db(math.sqrt(records[1]["vp"][0] * records[1]["vp"][1] / (records[0]["vp"][0] * records[0]["vp"][1])))
    if rise < 1:
        raise rf.MeasureError(f"the two drives differ by {rise:.2f} dB at the input, need 1 dB or more")
    return [rf.to_db(records[1]["im"][side] / records[0]["im"][side]) / rise for side in (0, 1)]


def im3_over_residue_db(record):
    # the weaker product over the record's residue
    return min(rf.to_db(im / max(record["residue"], 1e-300)) for im in record["im"])


def fit_a3(records):
    for slope in im3_slopes(records):
        if abs(slope - 3) > SLOPE_LIMIT:
            raise rf.MeasureError(f"IM3 rises {slope:.2f} dB/dB between the drives, not 3: the drive is not low")
    values = np.array([a for record in records for a in record["a3"]])
    magnitude = float(np.exp(np.mean(np.log(np.abs(values)))))
    cosine = np.cos(np.angle(values))
    if np.any(np.abs(cosine) < SIGN_LIMIT) or not (np.all(cosine > 0) or np.all(cosine < 0)):
        degrees = ", ".join(f"{math.degrees(a):.0f}" for a in np.angle(values))
        raise rf.MeasureError(f"a3 phase {degrees} degrees leaves its sign undecided")
    a3 = magnitude if cosine[0] > 0 else -magnitude
    spread = float(np.max(np.abs(rf.to_db(np.abs(values) / magnitude))))
    return a3, spread


def tanh_limit(a3):
    if not a3 < 0:
        raise rf.MeasureError(f"a3 {a3:g} /V^2 is expansive, and a bounded tanh can't hold it")
    return math.sqrt(-1 / (3 * a3))


# COMPRESSION
# u = alpha vsat1 tanh(v/vsat1) + (1 - alpha) vsat2 tanh(v/vsat2),
# a3 = -(alpha/vsat1^2 + (1 - alpha)/vsat2^2)/3, so vsat2 alone is free once a3 is fitted.

def vsat2_least(a3, alpha=ALPHA):
    # vsat1 grows without bound as vsat2 falls to this
    return math.sqrt(1 - alpha) * tanh_limit(a3)


def vsat1_from(a3, vsat2, alpha=ALPHA):
    rest = -3 * a3 - (1 - alpha) / vsat2 ** 2
    if not rest > 0:
        raise rf.MeasureError(f"vsat2 {vsat2:g} V leaves no share of a3 {a3:g} /V^2 for the early tanh")
    return math.sqrt(alpha / rest)


def static_curve(v, a3, vsat2, alpha=ALPHA):
    vsat1 = vsat1_from(a3, vsat2, alpha)
    v = np.asarray(v, dtype=float)
    return alpha * vsat1 * np.tanh(v / vsat1) + (1 - alpha) * vsat2 * np.tanh(v / vsat2)


def describing_gain(a3, vsat2, amplitude, alpha=ALPHA):
    # fundamental out over in for v = A sin(theta), midpoint rule over one period
    theta = (np.arange(ANGLES) + 0.5) * 2 * math.pi / ANGLES
    u = static_curve(amplitude * np.sin(theta), a3, vsat2, alpha)
    return float(2 * np.mean(u * np.sin(theta)) / amplitude)


def fit_vsat2(a3, amplitude, alpha=ALPHA, drop_db=1.0):
    # vsat2 that puts the 1 dB point at this amplitude of v, by a grid then bisection
    target = 10 ** (-drop_db / 20)
    low = vsat2_least(a3, alpha) * (1 + 1e-6)
    grid = low * VSAT2_SPAN ** (np.arange(VSAT2_GRID) / (VSAT2_GRID - 1))
    gains = [describing_gain(a3, vsat2, amplitude, alpha) for vsat2 in grid]
    above = [k for k, gain in enumerate(gains) if gain >= target]
    if not above or above[0] == 0:
        # none above: even the latest vsat2 is 1 dB down there; the first above: even the earliest is not
        where = "later" if not above else "earlier"
        least, most = 20 * math.log10(gains[0]), 20 * math.log10(gains[-1])
        raise rf.MeasureError(f"can't place the 1 dB point at {amplitude:g} V: the model's gain there runs from "
                              f"{least:.2f} to {most:.2f} dB over vsat2 {grid[0]:g} to {grid[-1]:g} V, "
                              f"the transistors compress {where} than it can")
    lo, hi = grid[above[0] - 1], grid[above[0]]
    for _ in range(VSAT2_HALVINGS):
        middle = math.sqrt(lo * hi)
        if describing_gain(a3, middle, amplitude, alpha) >= target:
            hi = middle
        else:
            lo = middle
    return math.sqrt(lo * hi)


def check_curve(a3, vsat2, amplitude, alpha=ALPHA):
    # never falling and within its bound from 0 to amplitude; odd, so the negative side follows
    v = np.linspace(0, amplitude, CURVE_POINTS)
    u = static_curve(v, a3, vsat2, alpha)
    bound = alpha * vsat1_from(a3, vsat2, alpha) + (1 - alpha) * vsat2
    if not np.all(np.isfinite(u)) or np.any(np.diff(u) < 0) or np.max(np.abs(u)) > bound:
        raise rf.MeasureError(f"static curve falls or passes its bound below {amplitude:g} V")
    return bound


def port_divider(port, f=F0):
    # port voltage over EMF behind Z0
    zin = 1 / port_admittance(port, f)
    return abs(zin / (zin + Z0))


# MODEL CARD

def va_parameters(model, vn2, a3=None, vsat2=None, alpha=ALPHA):
    # Without a3 and vsat2 the card leaves the nonlinearity at the module's defaults, which no
    # AC or noise run sees, since du/dv is 1 at zero input whatever they are.
    values = {}
    for side, prefix, names in (("in", "i", ("gin", "cin")), ("out", "o", ("gout", "cout"))):
        port = model[side]
        values[names[0]] = port["g"]
        values[names[1]] = port["c"]
        for k in ("1", "2"):
            inductance, capacitance = branch_lc(port["r" + k], port["f" + k], port["q" + k])
            values[f"r{prefix}{k}"] = port["r" + k]
            values[f"l{prefix}{k}"] = inductance
            values[f"c{prefix}{k}v"] = capacitance
    gain = model["gain"]
    values["gm"] = gain["gm"]
    for k in range(1, BAND_PASS_COUNT + 1):
        values[f"f{k}"] = gain[f"f{k}"]
        values[f"q{k}"] = gain[f"q{k}"]
    values["tap"] = gain["tap"]
    values["vn2"] = vn2
    if a3 is not None:
        values["a3"] = a3
        values["alpha"] = alpha
        values["vsat2"] = vsat2
    for name, value in values.items():
        if not math.isfinite(value):
            raise rf.MeasureError(f"model parameter {name} is not finite")
    return values


def model_card(values, name="lnafit"):
    lines = [f".model {name} lna"]
    lines += [f"+ {key}={value:.10g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def read_model_card(path):
    # .model line then one key=value a line, as model_card writes
    path = rf.run_path(path)
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except OSError as error:
        raise rf.MeasureError(f"{path}: {error.strerror}")
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if not lines or not lines[0].startswith(".model ") or not text.endswith("\n"):
        raise rf.MeasureError(f"{path}: not a model card")
    values = {}
    for line in lines[1:]:
        fields = line[1:].strip().split("=") if line.startswith("+") else []
        number = rf.parse_float(fields[1]) if len(fields) == 2 else None
        if number is None or not math.isfinite(number):
            raise rf.MeasureError(f"{path}: garbled line '{line}'")
        values[fields[0].strip()] = number
    return values
