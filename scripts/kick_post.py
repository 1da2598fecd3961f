import argparse
import math
import os
import re

import numpy as np

import rfmeas as rf

THRESHOLD = 0.01  # of the kick's peak
BASELINE = 50e-12
EARLY = (20e-12, 220e-12)  # after the kick ends
LATE = 200e-12  # at the record end
LEAST_AFTER = 600e-12
ROUND_OFF = 1e-12  # of the column's largest magnitude
EXCITED = 1e-6  # of the file's largest early swing
AIM = ("tstop", "faim", "xin", "xout", "gaim")  # constant columns of the aimed record
MODES = ("dm", "cm")


def kick_window(table):
    t = table.x
    kick = np.abs(table.real("ikick"))
    peak = kick.max()
    if peak <= 0:
        raise rf.MeasureError(f"{table.path}: ikick is zero")
    level = THRESHOLD * peak
    above = np.flatnonzero(kick >= level)

    # EDGES, INTERPOLATED AT THE THRESHOLD
    first, last = above[0], above[-1]
    if first == 0:
        raise rf.MeasureError(f"{table.path}: kick on at the record start, no baseline")
    if last == len(t) - 1:
        raise rf.MeasureError(f"{table.path}: kick still on at the record end")
    start = np.interp(level, kick[first - 1:first + 1], t[first - 1:first + 1])
    stop = np.interp(-level, -kick[last:last + 2], t[last:last + 2])
    if start - BASELINE < t[0]:
        raise rf.MeasureError(f"{table.path}: {start - t[0]:g} s before the kick, need {BASELINE:g} s of baseline")
    if t[-1] - stop < LEAST_AFTER:
        raise rf.MeasureError(f"{table.path}: {t[-1] - stop:g} s after the kick, need {LEAST_AFTER:g} s")
    return start, stop


def swings(table, name, start, stop):
    t, v = table.x, table.real(name)
    tw, vw = rf.window(t, v, start - BASELINE, start)
    baseline = rf.trapezoid(vw, tw) / BASELINE
    early = np.abs(rf.window(t, v, stop + EARLY[0], stop + EARLY[1])[1] - baseline).max()
    late = np.abs(rf.window(t, v, t[-1] - LATE, t[-1])[1] - baseline).max()
    # Round-off in the baseline is not movement.
    floor = ROUND_OFF * np.abs(v).max()
    return early, max(late, floor), floor


def growth(table, voltages, start, stop):
    # A column that the kick leaves at round-off (the differential columns of a
    # common-mode kick) carries no ring to judge, so it is left out.
    found = {name: swings(table, name, start, stop) for name in voltages}
    largest = max(early for early, _, _ in found.values())
    judged = [(early, late) for early, late, floor in found.values()
              if early > floor and early > EXCITED * largest]
    if not judged:
        raise rf.MeasureError(f"{table.path}: no column moves after the kick")
    return max(20 * math.log10(late / early) for early, late in judged)


def aim_figures(path, prefix="kick_aim"):
    table = rf.read_wrdata(path, ("time",))
    rf.record_stop(table)
    faim, xin, xout, gaim = (table.constant(name) for name in AIM[1:])
    if faim <= 0 or gaim <= 0:
        raise rf.MeasureError(f"{table.path}: aimed frequency {faim:g} Hz or reflection {gaim:g} not positive")
    voltages = [name for name in table.names if name not in (table.scale, "ikick") + AIM]
    if not voltages:
        raise rf.MeasureError(f"{table.path}: no voltage column")
    start, stop = kick_window(table)
    return [(f"{prefix}_growth_db", growth(table, voltages, start, stop)),
            (f"{prefix}_freq_ghz", faim / 1e9),
            (f"{prefix}_reflection", gaim),
            (f"{prefix}_x_in_ohm", xin),
            (f"{prefix}_x_out_ohm", xout)]


def main():
    parser = argparse.ArgumentParser(description="Growth of the ring after a current kick")
    parser.add_argument("files", nargs="*", help="wrdata files with time, ikick and node voltages")
    parser.add_argument("--aim", help="record of the kick into aimed ends, with its constant columns " + " ".join(AIM))
    parser.add_argument("--aim-mode", nargs=2, action="append", default=[], metavar=("MODE", "FILE"),
                        help="aimed record of one mode (" + " or ".join(MODES) + "), figures named kick_aim_MODE_*")
    args = parser.parse_args()

    if not args.files and not args.aim and not args.aim_mode:
        raise rf.MeasureError("no record given")
    modes = [mode for mode, _ in args.aim_mode]
    for mode in modes:
        if mode not in MODES:
            raise rf.MeasureError(f"aimed mode {mode} is not one of " + ", ".join(MODES))
    if len(set(modes)) < len(modes):
        raise rf.MeasureError("an aimed mode given twice")
    figures = []
    for path in args.files:
        table = rf.read_wrdata(path, ("time",))
        voltages = [name for name in table.names if name not in (table.scale, "ikick")]
        if not voltages:
            raise rf.MeasureError(f"{table.path}: no voltage column")
        start, stop = kick_window(table)
        stem = re.sub(r"\W", "_", os.path.splitext(os.path.basename(path))[0])
        figures.append((f"kick_growth_{stem}_db", growth(table, voltages, start, stop)))
    if len({name for name, _ in figures}) < len(figures):
        raise rf.MeasureError("two files have the same stem")
    if figures:
        figures.insert(0, ("kick_growth_db", max(value for _, value in figures)))
    if args.aim:
        figures += aim_figures(args.aim)
    for mode, path in args.aim_mode:
        figures += aim_figures(path, f"kick_aim_{mode}")
    rf.print_figures(figures)


if __name__ == "__main__":
    rf.run_main(main)
