import argparse
import math

import numpy as np

import rfmeas as rf

HZ_GRID = 1.0  # tones are rounded to this grid to find their common period


def common_period(fprobe, fblock):
    # The shortest window that holds whole periods of both tones, and so of all their products.
    probe, block = round(fprobe / HZ_GRID), round(fblock / HZ_GRID)
    if probe <= 0 or block <= 0 or probe == block:
        raise rf.MeasureError(f"probe {fprobe:g} Hz and blocker {fblock:g} Hz must be positive and apart")
    if abs(probe * HZ_GRID - fprobe) > 1e-3 * HZ_GRID or abs(block * HZ_GRID - fblock) > 1e-3 * HZ_GRID:
        raise rf.MeasureError(f"probe {fprobe:g} Hz or blocker {fblock:g} Hz is off the {HZ_GRID:g} Hz grid")
    return 1.0 / (math.gcd(probe, block) * HZ_GRID)


def tone(t, v, f0, start, stop):
    tw, vw = rf.window(t, v, start, stop)
    return 2 * rf.trapezoid(vw * np.exp(-2j * math.pi * f0 * tw), tw) / (stop - start)


def gains(table, fprobe, starts, length, args):
    # Probe gain in dB in windows [start, start + length], as available power to load power.
    t, vs, vout = table.x, table.real("vs"), table.real("vout")
    result = []
    for start in starts:
        stop = start + length
        if np.count_nonzero((t > start) & (t < stop)) < args.points * length * fprobe:
            raise rf.MeasureError(f"{table.path}: fewer than {args.points} points a probe period "
                                  f"from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
        available, output = rf.tone_powers(tone(t, vs, fprobe, start, stop), tone(t, vout, fprobe, start, stop),
                                           args.rs, args.rl)
        if available <= 0 or output <= 0:
            raise rf.MeasureError(f"{table.path}: no probe at {fprobe:g} Hz from {start * 1e9:.2f} ns")
        result.append(10 * math.log10(output / available))
    return np.array(result)


def window_starts(first, last, step):
    # From first to last inclusive, the last start always taken.
    count = int(math.floor((last - first) / step + 1e-9))
    starts = first + step * np.arange(count + 1)
    if last - starts[-1] > 1e-6 * step:
        starts = np.append(starts, last)
    return starts


def recovery(table, args):
    # TIMING
    fprobe, fblock = table.constant("fprobe"), table.constant("fblock")
    on, off, stop = table.constant("ton"), table.constant("toff"), table.constant("tstop")
    if not 0 <= args.settle < on < off < stop:
        raise rf.MeasureError(f"{table.path}: settle {args.settle:g}, ton {on:g}, toff {off:g} and tstop {stop:g} s "
                              "are not in order")
    t = table.x
    rf.record_stop(table)
    length = common_period(fprobe, fblock)
    if on - args.settle < length or stop - off < length:
        raise rf.MeasureError(f"{table.path}: a {length * 1e9:g} ns window does not fit before or after the burst")

    # BURST ENVELOPE
    envelope = table.real("envelope")
    outside = (t < on * (1 - rf.SAME_TIME)) | (t > off * (1 + rf.SAME_TIME))
    if np.any(np.abs(envelope[outside]) > 1e-9):
        raise rf.MeasureError(f"{table.path}: blocker envelope is not zero outside {on * 1e9:g} to {off * 1e9:g} ns")
    full = t[envelope >= 1 - 1e-6]
    if len(full) < 2 or full[-1] - full[0] < length:
        raise rf.MeasureError(f"{table.path}: blocker envelope holds its full level for less than one window")

    # GAIN BEFORE
    before = gains(table, fprobe, window_starts(args.settle, on - length, args.step), length, args)
    gain_before = float(np.mean(before))
    spread = float(np.max(before) - np.min(before))
    if spread > args.settled:
        raise rf.MeasureError(f"{table.path}: probe gain moves {spread:.3f} dB before the burst, "
                              f"more than {args.settled:g} dB, so the start-up has not settled")

    # GAIN DURING
    during = gains(table, fprobe, window_starts(full[0], full[-1] - length, args.step), length, args)

    # RECOVERY
    # Windows start at the burst's end, so none holds the blocker, and each is dated by its centre.
    starts = window_starts(off, stop - length, args.step)
    after = gains(table, fprobe, starts, length, args)
    centres = starts + length / 2 - off
    excess = np.abs(after - gain_before) - args.band
    if excess[-1] > 0:
        raise rf.MeasureError(f"{table.path}: probe gain never recovers, {after[-1] - gain_before:+.3f} dB from before "
                              f"at the record end, {centres[-1] * 1e9:.2f} ns after the burst")
    outside_band = np.flatnonzero(excess > 0)
    if len(outside_band) == 0:
        # Already within the band in the first window, so the figure is the window's half length.
        t_recover = centres[0]
    else:
        last = outside_band[-1]
        fraction = excess[last] / (excess[last] - excess[last + 1])
        t_recover = centres[last] + fraction * (centres[last + 1] - centres[last])

    # JUNCTIONS
    burst = t >= on
    vce = [name for name in table.names if name.startswith("vce")]
    if not vce:
        raise rf.MeasureError(f"{table.path}: no vce column")
    figures = [("gain_before_db", gain_before), ("gain_burst_db", float(np.min(during))),
               ("gain_end_db", float(after[-1])), ("t_recover_ns", t_recover * 1e9),
               ("vce_max_v", max(float(table.real(name)[burst].max()) for name in vce))]
    vcb = sorted(name for name in table.names if name.startswith("vcb"))
    for stage in sorted({name[3] for name in vcb}):
        least = min(float(table.real(name)[burst].min()) for name in vcb if name[3] == stage)
        figures.append((f"vcb_min{stage}_v", least))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Probe gain before, during and after a blocker burst")
    parser.add_argument("file", help="wrdata table with time, vs, vout, envelope, vce and optional vcb columns, "
                                     "and constant columns fprobe, fblock, ton, toff and tstop")
    parser.add_argument("--settle", type=rf.spice_number, default=2e-9,
                        help="start-up left out before the first window, s (default 2n)")
    parser.add_argument("--step", type=rf.spice_number, default=0.1e-9, help="window step, s (default 0.1n)")
    parser.add_argument("--band", type=float, default=0.5, help="recovered within this many dB of before (default 0.5)")
    parser.add_argument("--settled", type=float, default=0.1,
                        help="largest spread of the gain before the burst, dB (default 0.1)")
    parser.add_argument("--points", type=int, default=8, help="least simulator points a probe period (default 8)")
    parser.add_argument("--rs", type=rf.spice_number, default=100.0, help="differential source resistance (default 100)")
    parser.add_argument("--rl", type=rf.spice_number, default=100.0, help="differential load resistance (default 100)")
    args = parser.parse_args()
    if min(args.step, args.band, args.settled, args.points, args.rs, args.rl) <= 0 or args.settle < 0:
        parser.error("--step, --band, --settled, --points, --rs and --rl must be positive, --settle not negative")
    table = rf.read_wrdata(args.file, ("time",))
    rf.print_figures(recovery(table, args))


if __name__ == "__main__":
    rf.run_main(main)
