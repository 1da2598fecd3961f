import argparse
import glob
import os
import re

import numpy as np

import rfmeas as rf

F0 = 28e9
CONDUCTANCE_BAND = (1e9, 60e9)
FLOOR_FRACTION = 0.05  # smallest step, as a share of CF, that stands for C = 0


def find_steps(prefix):
    pattern = re.compile(re.escape(os.path.basename(prefix)) + r"_(fwd|rev)_(-?\d+)\.txt$")
    found = {"fwd": {}, "rev": {}}
    for path in glob.glob(glob.escape(rf.run_path(prefix)) + "_*_*.txt"):
        match = pattern.match(os.path.basename(path))
        if match:
            found[match.group(1)][int(match.group(2))] = path
    for side, other in (("fwd", "rev"), ("rev", "fwd")):
        alone = sorted(set(found[side]) - set(found[other]))
        if alone:
            raise rf.MeasureError(f"{prefix}: step {alone[0]} has a {side} file and no {other} file")
    if len(found["fwd"]) < 3:
        raise rf.MeasureError(f"{prefix}: {len(found['fwd'])} steps found, need at least 3")
    return [(found["fwd"][step], found["rev"][step]) for step in sorted(found["fwd"])]


def step_figures(fwd_path, rev_path):
    fwd = rf.read_wrdata(fwd_path, ("frequency",))
    rev = rf.read_wrdata(rev_path, ("frequency",))
    dcf = fwd.constant("dcf")
    if abs(rev.constant("dcf") - dcf) > 1e-9 * abs(dcf) + 1e-21:
        raise rf.MeasureError(f"{rev_path}: dcf differs from {fwd_path}")

    # REVERSE TRANSFER
    transfer = abs(rev.complex("vbp") - rev.complex("vbn"))
    reverse = rf.value_at(rev, transfer, F0, "reverse transfer")

    # INPUT CONDUCTANCE
    voltage = fwd.complex("vbp") - fwd.complex("vbn")
    current = (fwd.complex("ibp") - fwd.complex("ibn")) / 2
    if (voltage == 0).any():
        raise rf.MeasureError(f"{fwd_path}: differential base voltage is zero")
    conductance = rf.band_values(fwd, (current / voltage).real, *CONDUCTANCE_BAND, "input conductance").min()
    return dcf, reverse, conductance


def margins(prefix, cf, bound_over=False):
    steps = [step_figures(*paths) for paths in find_steps(prefix)]
    steps.sort()
    c = np.array([cf + dcf for dcf, _, _ in steps])
    reverse = np.array([item[1] for item in steps])
    conductance = np.array([item[2] for item in steps])
    if (np.diff(c) <= 0).any():
        raise rf.MeasureError(f"{prefix}: two steps have the same dcf")

    # LEAST REVERSE TRANSFER
    # t^2 is exactly quadratic in C while the transfer is linear in C, so the parabola goes through t^2.
    least = int(np.argmin(reverse))
    if least in (0, len(c) - 1):
        raise rf.MeasureError(f"{prefix}: least reverse transfer at the sweep end (C = {c[least]:g}), widen the sweep")
    c_opt = rf.parabola_vertex(c[least - 1:least + 2], reverse[least - 1:least + 2] ** 2)
    if c_opt <= 0:
        raise rf.MeasureError(f"{prefix}: C at least reverse transfer is {c_opt:g}")
    g_opt = float(np.interp(c_opt, c, conductance))
    if g_opt < 0:
        raise rf.MeasureError(f"{prefix}: input conductance already negative ({g_opt:g} S) at C_opt = {c_opt:g}")

    # ONSETS
    c_over = rf.first_fall_below_zero(c, conductance, c_opt, +1)
    bound = c_over is None
    if bound and not bound_over:
        raise rf.MeasureError(f"{prefix}: no over-neutralization onset up to C = {c[-1]:g}, widen the sweep")
    if bound:
        c_over = c[-1]  # the margin is at least this
    c_under = rf.first_fall_below_zero(c, conductance, c_opt, -1)
    if c_under is None:
        if c[0] > FLOOR_FRACTION * cf:
            raise rf.MeasureError(f"{prefix}: conductance positive down to C = {c[0]:g}, "
                                  f"above {FLOOR_FRACTION:g} CF, widen the sweep")
        c_under = 0.0
    return {"margin": 100 * (c_over - c_opt) / c_opt,
            "margin_under": 100 * (c_opt - c_under) / c_opt,
            "offset": 100 * (cf - c_opt) / c_opt,
            "bound": bound}


def main():
    parser = argparse.ArgumentParser(description="Neutralization margins from a CF sweep of one pair")
    parser.add_argument("--cf", type=rf.spice_number, action="append", required=True,
                        help="nominal CF, farad (12f or 12e-15), once for all pairs or once for each --prefix")
    parser.add_argument("--prefix", action="append", required=True,
                        help="file prefix P of P_fwd_K.txt and P_rev_K.txt, repeat for more pairs")
    parser.add_argument("--bound-over", action="store_true",
                        help="with no over-neutralization onset up to the sweep's top, report the top as the "
                             "margin, a lower bound, and print over_bound_NAME = 1")
    args = parser.parse_args()
    if len(args.cf) not in (1, len(args.prefix)):
        parser.error("give --cf once, or once for each --prefix")
    if min(args.cf) <= 0:
        parser.error("--cf must be positive")
    cfs = args.cf * len(args.prefix) if len(args.cf) == 1 else args.cf
    names = [os.path.basename(prefix) for prefix in args.prefix]
    for name in names:
        if not re.fullmatch(r"\w+", name):
            parser.error(f"prefix name '{name}' must be letters, digits and underscores")
    if len(set(names)) < len(names):
        parser.error("two prefixes have the same name")

    figures = []
    worst = {"margin": [], "margin_under": []}
    for name, prefix, cf in zip(names, args.prefix, cfs):
        result = margins(prefix, cf, args.bound_over)
        figures += [(f"margin_{name}_pct", result["margin"]),
                    (f"margin_under_{name}_pct", result["margin_under"]),
                    (f"offset_{name}_pct", result["offset"])]
        if args.bound_over:
            figures.append((f"over_bound_{name}", float(result["bound"])))
        worst["margin"].append(result["margin"])
        worst["margin_under"].append(result["margin_under"])
    figures += [("margin_pct", min(worst["margin"])), ("margin_under_pct", min(worst["margin_under"]))]
    rf.print_figures(figures)


if __name__ == "__main__":
    rf.run_main(main)
