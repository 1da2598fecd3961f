import argparse
import glob
import io
import math
import os
import re
import tomllib

import numpy as np
from matplotlib.figure import Figure
from PIL import Image

import p1db_post
import rfmeas as rf

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
CHANNEL = (26.5e9, 29.5e9)
MATCH_BAND = (27e9, 29e9)
F0 = 28e9
ZOOM = (20e9, 36e9)
SIZE = (8, 5)  # 800 x 500 px at 100 dpi
DPI = 100
TRIM_CODES = range(8)
SETTLE_CODE = 4
ENABLE_AT = 200e-9  # enable edge of benches/trim.sp
LIMIT_STYLE = {"color": "dimgray", "linewidth": 2.5, "solid_capstyle": "butt"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# LIMITS

def read_limits(config):
    # Rows of the configuration and of the file it includes, by name.
    rows = {}
    paths = [config]
    while paths:
        path = paths.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise rf.MeasureError(f"{path}: {error}")
        if "include" in data:
            paths.append(data["include"])
        for row in data.get("spec", []):
            rows[row["name"]] = (row.get("min"), row.get("max"))
    return rows


def limit(limits, name):
    if name not in limits:
        raise rf.MeasureError(f"row {name} is in no configuration file")
    low, high = limits[name]
    return low if low is not None else high


# RUN FOLDERS
# A sign-off run keeps a bench's runs in RUN/BENCH/CORNER. make tt and make corners run each
# bench as a signoff sim of its own, into RUN/BENCH/spec/BENCH/CORNER, at the corners they name.

def bench_runs(run_dir):
    return os.path.isdir(os.path.join(run_dir, "sparam", "spec", "sparam"))


def bench_dir(run_dir, bench):
    return os.path.join(run_dir, bench, "spec", bench) if bench_runs(run_dir) else os.path.join(run_dir, bench)


def run_corners(run_dir):
    # Every corner of a sign-off run; the corners that a run of signoff sim holds.
    if not bench_runs(run_dir):
        return CORNERS
    folder = bench_dir(run_dir, "sparam")
    corners = tuple(corner for corner in CORNERS if os.path.isdir(os.path.join(folder, corner)))
    if not corners:
        raise rf.MeasureError(f"{folder}: no run at {', '.join(CORNERS)}")
    return corners


def run_file(run_dir, bench, corner, name):
    path = os.path.join(bench_dir(run_dir, bench), corner, name)
    if not os.path.isfile(path):
        raise rf.MeasureError(f"{path}: missing")
    return path


def log_figures(path, names):
    found = {}
    with open(path, encoding="ascii", errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise rf.MeasureError(f"{path}: {match.group(1)} is '{match.group(2)}'")
    missing = [name for name in names if name not in found]
    if missing:
        raise rf.MeasureError(f"{path}: no {', '.join(missing)}")
    for name in names:
        if not math.isfinite(found[name]):
            raise rf.MeasureError(f"{path}: {name} is not finite")
    return found


def differential(path):
    table, s = rf.read_sparam4(path)
    sdd, scc = rf.mixed_mode(s)
    return table.x, sdd, scc


# FIGURES

def new_figure(rows, cols, title):
    figure = Figure(figsize=SIZE, dpi=DPI, layout="constrained")
    axes = figure.subplots(rows, cols, squeeze=False)
    figure.suptitle(title, fontsize=10)
    for ax in axes.flat:
        ax.grid(True, linewidth=0.4, alpha=0.6)
        ax.tick_params(labelsize=8)
    return figure, axes


def shade_channel(ax):
    ax.axvspan(CHANNEL[0] / 1e9, CHANNEL[1] / 1e9, color="tab:green", alpha=0.12, linewidth=0)


def band_limit(ax, band, value, label=None, **style):
    ax.plot([band[0] / 1e9, band[1] / 1e9], [value, value], label=label, **{**LIMIT_STYLE, **style})


def save(figure, path):
    # A 64-colour palette keeps the antialiased curves and takes the file under 100 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > 100_000:
        raise rf.MeasureError(f"{path}: {size} bytes, over 100 kB")
    print(f"wrote {path} ({size // 1024} kB)")


# S-PARAMETERS

def load_sparam(run_dir, corners=CORNERS):
    data = {}
    for corner in corners:
        path = run_file(run_dir, "sparam", corner, "sparam_two.txt")
        data[corner] = differential(path)
        freq = data[corner][0]
        if freq[0] > ZOOM[0] * (1 + rf.REL_EDGE) or freq[-1] < ZOOM[1] * (1 - rf.REL_EDGE):
            raise rf.MeasureError(f"{path}: the S-parameter plot needs 20 to 36 GHz, data covers {freq[0]:g} to {freq[-1]:g}")
    return data


def draw_sparam(data, limits, run, path):
    figure, axes = new_figure(2, 2, f"Differential S-parameters, two-resistor coils ({run})")
    panels = [(axes[0, 0], "S21", (1, 0)), (axes[0, 1], "S11", (0, 0)),
              (axes[1, 0], "S22", (1, 1)), (axes[1, 1], "S12", (0, 1))]
    for ax, name, (row, col) in panels:
        shade_channel(ax)
        for corner, (freq, sdd, _) in data.items():
            keep = (freq >= ZOOM[0]) & (freq <= ZOOM[1])
            ax.plot(freq[keep] / 1e9, rf.to_db(sdd[keep, row, col]), color=COLOURS[corner], linewidth=1.2, label=corner)
        ax.set_ylabel(f"{name} (dB)", fontsize=9)
        ax.set_xlim(ZOOM[0] / 1e9, ZOOM[1] / 1e9)
    band_limit(axes[0, 0], (F0 - 0.4e9, F0 + 0.4e9), limit(limits, "s21"), "limit")
    band_limit(axes[0, 1], MATCH_BAND, limit(limits, "s11"), "limit")
    band_limit(axes[0, 1], CHANNEL, limit(limits, "s11_wide"), "stretch", linestyle=":", linewidth=1.5)
    band_limit(axes[1, 1], CHANNEL, limit(limits, "s12"), "limit")
    for ax in axes[1]:
        ax.set_xlabel("frequency (GHz)", fontsize=9)
    axes[0, 0].legend(fontsize=7, ncol=2)
    axes[0, 1].legend(fontsize=7, ncol=2)
    save(figure, path)


# NOISE

def load_noise(run_dir, corners=CORNERS):
    curves = {}
    for corner in corners:
        table = rf.read_wrdata(run_file(run_dir, "noise", corner, "noise.txt"), ("frequency",))
        inoise = table.real("inoise_spectrum")
        if (inoise <= 0).any():
            raise rf.MeasureError(f"{table.path}: inoise_spectrum is not positive")
        rf.check_covers(table, *ZOOM, "the NF plot")
        curves[corner] = (table.x, 10 * np.log10(rf.noise_factor(inoise, 100.0)))
    return curves


def draw_noise(curves, limits, run, path):
    figure, axes = new_figure(1, 1, f"Noise figure, 100 ohm source at 290 K ({run})")
    ax = axes[0, 0]
    shade_channel(ax)
    for corner, (freq, nf) in curves.items():
        ax.plot(freq / 1e9, nf, color=COLOURS[corner], linewidth=1.2, marker=".", markersize=3, label=corner)
    band_limit(ax, (F0 - 0.4e9, F0 + 0.4e9), limit(limits, "nf"), "limit at 28 GHz")
    band_limit(ax, (F0 - 0.4e9, F0 + 0.4e9), limit(limits, "nf_typical"), "stretch at 28 GHz, tt", linestyle=":", linewidth=1.5)
    ax.set_xlim(ZOOM[0] / 1e9, ZOOM[1] / 1e9)
    ax.set_xlabel("frequency (GHz)", fontsize=9)
    ax.set_ylabel("NF (dB)", fontsize=9)
    ax.legend(fontsize=8, ncol=2)
    save(figure, path)


# COMPRESSION

def load_p1db(run_dir, corners=CORNERS):
    options = argparse.Namespace(f0=F0, rs=100.0, rl=100.0, periods=20, dc=[])
    curves = {}
    for corner in corners:
        # the levels that the bench's search ran
        folder = os.path.join(bench_dir(run_dir, "p1db"), corner)
        paths = sorted(glob.glob(os.path.join(folder, "p1db_*.txt")))
        if len(paths) < 2:
            raise rf.MeasureError(f"{folder}: fewer than two p1db levels")
        # levels of the vce search are short records with no settled gain
        levels = [item for item in (p1db_post.level(path, options) for path in paths) if not item["vce_only"]]
        if len(levels) < 2:
            raise rf.MeasureError(f"{folder}: fewer than two p1db levels read for gain")
        levels.sort(key=lambda item: item["pav"])
        pin = np.array([10 * math.log10(item["pav"] / 1e-3) for item in levels])
        gain = np.array([10 * math.log10(item["gain"]) for item in levels])
        ip1db, _ = rf.compression_point(pin, gain)
        curves[corner] = (pin, gain, ip1db)
    return curves


def draw_p1db(curves, limits, run, path):
    figure, axes = new_figure(1, 2, f"Compression at 28 GHz, 100 ohm source and load ({run})")
    out_ax, gain_ax = axes[0]
    for corner, (pin, gain, ip1db) in curves.items():
        gain_at = float(np.interp(ip1db, pin, gain))
        out_ax.plot(pin, pin + gain, color=COLOURS[corner], linewidth=1.2, marker=".", markersize=3, label=corner)
        out_ax.plot([ip1db], [ip1db + gain_at], color=COLOURS[corner], marker="o", markersize=6, fillstyle="none")
        gain_ax.plot(pin, gain, color=COLOURS[corner], linewidth=1.2, marker=".", markersize=3, label=corner)
        gain_ax.plot([ip1db], [gain_at], color=COLOURS[corner], marker="o", markersize=6, fillstyle="none")
    for ax in (out_ax, gain_ax):
        ax.axvline(limit(limits, "ip1db"), color=LIMIT_STYLE["color"], linewidth=1.5, linestyle="--", label="IP1dB limit")
        ax.set_xlabel("available input power (dBm)", fontsize=9)
    out_ax.set_ylabel("output power (dBm)", fontsize=9)
    gain_ax.set_ylabel("gain (dB), circles at IP1dB", fontsize=9)
    gain_ax.legend(fontsize=7)
    save(figure, path)


# STABILITY

def load_stability(run_dir, corners=CORNERS):
    curves = {}
    for corner in corners:
        for form, name in (("two", "sparam_two.txt"), ("series", "sparam_series.txt")):
            freq, sdd, scc = differential(run_file(run_dir, "sparam", corner, name))
            curves[corner, form] = (freq, {"K, differential": rf.rollett_k(sdd), "mu, differential": rf.edwards_mu(sdd),
                                           "K, common mode": rf.rollett_k(scc), "mu, common mode": rf.edwards_mu(scc)})
            for key, values in curves[corner, form][1].items():
                if not np.all(np.isfinite(values)):
                    raise rf.MeasureError(f"{bench_dir(run_dir, 'sparam')}/{corner}/{name}: {key} is not finite")
    return curves


def draw_stability(curves, limits, run, path):
    figure, axes = new_figure(2, 2, f"K and mu, 1 to 100 GHz, both coil forms ({run})")
    panels = [(axes[0, 0], "K, differential", "k_dm"), (axes[0, 1], "mu, differential", "mu_dm"),
              (axes[1, 0], "K, common mode", "k_cm"), (axes[1, 1], "mu, common mode", "mu_cm")]
    for ax, key, row in panels:
        for corner in dict.fromkeys(corner for corner, _ in curves):
            for form, style in (("two", "-"), ("series", "--")):
                freq, values = curves[corner, form]
                label = corner if form == "two" else None
                ax.plot(freq / 1e9, values[key], color=COLOURS[corner], linewidth=1.0, linestyle=style, label=label)
        ax.axhline(limit(limits, row), color=LIMIT_STYLE["color"], linewidth=1.5, label="limit")
        ax.set_ylabel(key, fontsize=9)
        ax.set_xlim(0, 100)
        if key.startswith("K"):
            # K runs to 1e14 near dc, so the axis stops where the curves near the limit stay readable.
            ax.set_yscale("log")
            ax.set_ylim(0.5, 1e4)
    for ax in axes[1]:
        ax.set_xlabel("frequency (GHz), solid two-resistor, dashed series-only", fontsize=8)
    axes[0, 1].legend(fontsize=7, ncol=2)
    save(figure, path)


# TRIM AND ENABLE

def trim_names():
    return [f"{kind}_code{code}" for code in TRIM_CODES for kind in ("i_stage1_ma", "i_stage2_ma", "i_vdd_ma")]


def load_trim(run_dir, corners=CORNERS):
    data = {}
    for corner in corners:
        found = log_figures(run_file(run_dir, "trim", corner, "run.log"), trim_names())
        data[corner] = {kind: np.array([found[f"{kind}_code{code}"] for code in TRIM_CODES])
                        for kind in ("i_stage1_ma", "i_stage2_ma", "i_vdd_ma")}
    return data


def draw_trim(data, limits, run, path):
    figure, axes = new_figure(1, 2, f"Trim, code 4 nominal ({run})")
    supply_ax, error_ax = axes[0]
    codes = np.array(TRIM_CODES)
    nominal = np.where(codes < 4, (28 + codes) / 32, (12 + codes) / 16)
    for corner in data:
        supply_ax.plot(codes, data[corner]["i_vdd_ma"], color=COLOURS[corner], marker="o", markersize=4, label=corner)
        for kind, style in (("i_stage1_ma", "-"), ("i_stage2_ma", "--")):
            current = data[corner][kind]
            error = (current / current[SETTLE_CODE] / nominal - 1) * 100
            error_ax.plot(codes, error, color=COLOURS[corner], marker="o", markersize=3, linestyle=style)
    bound = limit(limits, "trim_error")
    for value in (bound, -bound):
        error_ax.axhline(value, color=LIMIT_STYLE["color"], linewidth=1.5)
    supply_ax.set_ylabel("supply current (mA)", fontsize=9)
    error_ax.set_ylabel("stage current against its share of code 4 (%)", fontsize=8)
    for ax in (supply_ax, error_ax):
        ax.set_xlabel("trim code", fontsize=9)
        ax.set_xticks(codes)
    error_ax.set_title("solid stage 1, dashed stage 2, lines at the row's bound", fontsize=8)
    supply_ax.legend(fontsize=7)
    save(figure, path)


def load_settle(run_dir, corners=CORNERS):
    curves = {}
    names = [f"t_settle{stage}_us_code{SETTLE_CODE}" for stage in (1, 2)]
    for corner in corners:
        table = rf.read_wrdata(run_file(run_dir, "trim", corner, f"trim_settle_code{SETTLE_CODE}.txt"), ("time",))
        found = log_figures(run_file(run_dir, "trim", corner, "run.log"), names)
        curves[corner] = (table.x, table.real("i_stage1"), table.real("i_stage2"),
                          found[names[0]], found[names[1]])
    return curves


def draw_settle(curves, limits, run, path):
    figure, axes = new_figure(1, 2, f"Stage currents after enable, code {SETTLE_CODE} ({run})")
    for ax, stage in zip(axes[0], (1, 2)):
        for corner, (time, *currents, settle1, settle2) in curves.items():
            current = currents[stage - 1] * 1e3
            settle = (settle1, settle2)[stage - 1]
            since = (time - ENABLE_AT) * 1e6
            ax.plot(since, current, color=COLOURS[corner], linewidth=1.2, label=corner)
            ax.plot([settle], [np.interp(settle, since, current)], color=COLOURS[corner], marker="o", markersize=6, fillstyle="none")
        ax.axvline(limit(limits, "bias_settle_stage1"), color=LIMIT_STYLE["color"], linewidth=1.5, linestyle="--", label="settling limit")
        ax.set_xlim(-0.1, 1.5)
        ax.set_xlabel("time after enable (us), circles within 1 %", fontsize=8)
        ax.set_ylabel(f"stage-{stage} current (mA)", fontsize=9)
    axes[0, 1].legend(fontsize=7)
    save(figure, path)


# GAIN STEPS

def gain_steps(folder):
    states = {}
    for name in os.listdir(folder) if os.path.isdir(folder) else []:
        match = re.fullmatch(r"sparam_state(\d+)\.txt", name)
        if match:
            states[int(match.group(1))] = os.path.join(folder, name)
    if 0 not in states:
        raise rf.MeasureError(f"{os.path.join(folder, 'sparam_state0.txt')}: missing")
    if sorted(states) != list(range(len(states))):
        raise rf.MeasureError(f"{folder}: states {sorted(states)} are not 0 to {len(states) - 1}")
    freq = None
    s21 = []
    for state in range(len(states)):
        x, sdd, _ = differential(states[state])
        if freq is not None and (len(x) != len(freq) or np.any(np.abs(x - freq) > rf.REL_EDGE * freq)):
            raise rf.MeasureError(f"{states[state]}: frequencies differ from state 0")
        freq = x
        s21.append(sdd[:, 1, 0])
    curves = [(state, rf.to_db(values), np.degrees(np.unwrap(np.angle(values / s21[0]))))
              for state, values in enumerate(s21)]
    return freq, curves


def draw_gain_steps(freq, curves, title, path):
    figure, axes = new_figure(1, 2, title)
    gain_ax, phase_ax = axes[0]
    keep = (freq >= ZOOM[0] * (1 - rf.REL_EDGE)) & (freq <= ZOOM[1] * (1 + rf.REL_EDGE))
    if keep.sum() < 2:
        keep = np.ones(len(freq), dtype=bool)
    for state, gain, phase in curves:
        gain_ax.plot(freq[keep] / 1e9, gain[keep], linewidth=1.2, label=f"state {state}")
        phase_ax.plot(freq[keep] / 1e9, phase[keep], linewidth=1.2, label=f"state {state}")
    for ax in (gain_ax, phase_ax):
        shade_channel(ax)
        ax.set_xlabel("frequency (GHz)", fontsize=9)
    gain_ax.set_ylabel("differential S21 (dB)", fontsize=9)
    phase_ax.set_ylabel("insertion phase against state 0 (deg)", fontsize=9)
    gain_ax.legend(fontsize=7)
    save(figure, path)


def step_title(folder):
    parts = os.path.normpath(folder).split(os.sep)
    if len(parts) >= 6 and parts[-6:-4] == ["build", "signoff"] and parts[-3] == "spec":
        return f"Gain steps at {parts[-1]} (signoff run signoff/{parts[-4]}.toml, bench {parts[-2]})"
    return f"Gain steps ({folder})"


# MAIN

def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from sign-off run folders")
    commands = parser.add_subparsers(dest="command", required=True)
    lna = commands.add_parser("lna", help="every plot of the lna run")
    lna.add_argument("run_dir", help="spec folder of a sign-off run, for example build/signoff/lna/spec, or the folder of a make tt run")
    lna.add_argument("out_dir", help="folder for the PNG files")
    lna.add_argument("--config", default="signoff/lna.toml", help="configuration that holds the limits")
    steps = commands.add_parser("steps", help="S21 and insertion phase of every gain state")
    steps.add_argument("folder", help="folder with sparam_state0.txt, sparam_state1.txt, ...")
    steps.add_argument("out", help="PNG file")
    steps.add_argument("--title", help="plot title (default from the folder)")
    args = parser.parse_args()

    if args.command == "steps":
        freq, curves = gain_steps(args.folder)
        draw_gain_steps(freq, curves, args.title or step_title(args.folder), args.out)
        return

    # Every input is read before the first file is written.
    limits = read_limits(args.config)
    corners = run_corners(args.run_dir)
    source = f"{os.path.normpath(args.run_dir)}, signoff sim at {', '.join(corners)}" if bench_runs(args.run_dir) \
        else f"signoff run {args.config}"
    extracted = f"{source}, extracted lna_core"
    bias = f"{source}, bias block schematic"
    data = [(load_sparam, draw_sparam, extracted, "sparam.png"),
            (load_noise, draw_noise, extracted, "nf.png"),
            (load_p1db, draw_p1db, extracted, "p1db.png"),
            (load_stability, draw_stability, extracted, "stability.png"),
            (load_trim, draw_trim, bias, "trim.png"),
            (load_settle, draw_settle, bias, "settle.png")]
    loaded = [(load(args.run_dir, corners), draw, run, name) for load, draw, run, name in data]
    os.makedirs(args.out_dir, exist_ok=True)
    for values, draw, run, name in loaded:
        draw(values, limits, run, os.path.join(args.out_dir, name))


if __name__ == "__main__":
    rf.run_main(main)
