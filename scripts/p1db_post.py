import argparse
import math
import re

import numpy as np

import rfmeas as rf

SAME_DRIVE_DB = 0.01  # levels closer than this are one drive read twice


def mean_over(t, v, f0, periods):
    # over the same periods as the tone
    stop = t[-1]
    start = max(stop - periods / f0, t[0])
    tw, vw = rf.window(t, v, start, stop)
    return rf.trapezoid(vw, tw) / (stop - start)


def level(path, args):
    table = rf.read_wrdata(path, ("time",))
    rf.record_stop(table)
    # a level of the vce search is read for its vce alone
    vce_only = "vceonly" in table.names and table.constant("vceonly") != 0
    vce = [name for name in table.names if name.startswith("vce") and name != "vceonly"]
    if not vce:
        raise rf.MeasureError(f"{table.path}: no vce column")
    vs = rf.fundamental(table.x, table.real("vs"), args.f0, args.periods, f"{table.path}: vs")
    vout = rf.fundamental(table.x, table.real("vout"), args.f0, args.periods, f"{table.path}: vout")
    available, output = rf.tone_powers(vs, vout, args.rs, args.rl)
    if available <= 0 or output <= 0:
        raise rf.MeasureError(f"{table.path}: no tone at {args.f0:g} Hz in vs or vout")
    # collector-base reverse voltage, columns vcb<stage><side>
    vcb = {}
    vcb_names = sorted(name for name in table.names if name.startswith("vcb"))
    for name in vcb_names:
        match = re.match(r"vcb(\d)", name)
        if not match:
            raise rf.MeasureError(f"{table.path}: column {name} names no stage")
        least = float(table.real(name).min())
        vcb[match.group(1)] = min(least, vcb.get(match.group(1), least))
    dc = {name: mean_over(table.x, table.real(name), args.f0, args.periods) for name in args.dc}
    return {"path": table.path, "pav": available, "gain": output / available, "vce_only": vce_only,
            "vce_max": max(float(table.real(name).max()) for name in vce), "vcb": vcb, "vcb_names": vcb_names, "dc": dc}


def compression(paths, args):
    levels = sorted((level(path, args) for path in paths), key=lambda item: item["pav"])
    for lower, upper in zip(levels, levels[1:]):
        if upper["pav"] <= lower["pav"] * 10 ** (SAME_DRIVE_DB / 10):
            raise rf.MeasureError(f"{lower['path']} and {upper['path']} have the same drive")

    # COMPRESSION
    # Gain comes from the levels read for it, vce from every level up to the 1 dB bracket's top.
    pin_dbm = np.array([10 * math.log10(item["pav"] / 1e-3) for item in levels])
    read = [rank for rank, item in enumerate(levels) if not item["vce_only"]]
    if len(read) < 2 or read[0] != 0:
        raise rf.MeasureError(f"{levels[0]['path']}: the lowest drive and one more must be read for gain, "
                              f"not for vce alone")
    gain_db = np.array([10 * math.log10(levels[rank]["gain"]) for rank in read])
    ip1db, index = rf.compression_point(pin_dbm[read], gain_db)
    lower, index = read[index - 1], read[index]
    if args.bracket_db and pin_dbm[index] - pin_dbm[lower] > args.bracket_db + SAME_DRIVE_DB:
        raise rf.MeasureError(f"{levels[lower]['path']} and {levels[index]['path']} bracket the 1 dB point "
                              f"{pin_dbm[index] - pin_dbm[lower]:.2f} dB apart, over {args.bracket_db:g} dB")
    vce_max = max(item["vce_max"] for item in levels[:index + 1])

    # LEAST COLLECTOR-BASE VOLTAGE
    stages = sorted(levels[0]["vcb"])
    for item in levels:
        if item["vcb_names"] != levels[0]["vcb_names"]:
            raise rf.MeasureError(f"{item['path']}: vcb columns differ from {levels[0]['path']}")
    vcb_min = [(f"vcb_min{stage}_v", min(item["vcb"][stage] for item in levels[:index + 1])) for stage in stages]
    vcb_idle = [(f"vcb_idle{stage}_v", levels[0]["vcb"][stage]) for stage in stages]

    # ABSOLUTE MAXIMUM INPUT
    # The drive at which the highest vce of a level reaches the limit, between the last level
    # under it and the first over it. Where no level reaches it, the top level is a lower bound.
    extra = []
    if args.vce_limit:
        over = [rank for rank, item in enumerate(levels) if item["vce_max"] > args.vce_limit]
        if not over:
            extra += [("pin_vce_limit_dbm", pin_dbm[-1]), ("pin_vce_limit_bound", 1)]
        elif over[0] == 0:
            raise rf.MeasureError(f"{levels[0]['path']}: vce {levels[0]['vce_max']:.4f} V is over "
                                  f"{args.vce_limit:g} V at the lowest drive")
        else:
            upper = over[0]
            if args.bracket_db and pin_dbm[upper] - pin_dbm[upper - 1] > args.bracket_db + SAME_DRIVE_DB:
                raise rf.MeasureError(f"{levels[upper - 1]['path']} and {levels[upper]['path']} bracket "
                                      f"{args.vce_limit:g} V of vce {pin_dbm[upper] - pin_dbm[upper - 1]:.2f} dB apart, "
                                      f"over {args.bracket_db:g} dB")
            v0, v1 = levels[upper - 1]["vce_max"], levels[upper]["vce_max"]
            fraction = (args.vce_limit - v0) / (v1 - v0)
            pin = pin_dbm[upper - 1] + fraction * (pin_dbm[upper] - pin_dbm[upper - 1])
            extra += [("pin_vce_limit_dbm", pin), ("pin_vce_limit_bound", 0)]

    # OUTSIDE CI
    if args.sweep_vce:
        extra.append(("vce_max_sweep_v", max(item["vce_max"] for item in levels)))
    for name in args.dc:
        extra += [(f"{name}_idle", levels[0]["dc"][name]), (f"{name}_top", levels[-1]["dc"][name])]
    return [("ip1db_dbm", ip1db), ("gain_ss_db", gain_db[0]), ("vce_max_v", vce_max)] + vcb_min + vcb_idle + extra


def main():
    parser = argparse.ArgumentParser(description="Input 1 dB compression point from single-tone transients")
    parser.add_argument("files", nargs="+", help="wrdata files with time, vs, vout, vce and optional vcb columns, one per drive, or glob patterns")
    parser.add_argument("--f0", type=rf.spice_number, default=28e9, help="tone, Hz (default 28e9)")
    parser.add_argument("--rs", type=rf.spice_number, default=100.0, help="differential source resistance (default 100)")
    parser.add_argument("--rl", type=rf.spice_number, default=100.0, help="differential load resistance (default 100)")
    parser.add_argument("--periods", type=int, default=20, help="whole periods analysed at the record end (default 20)")
    parser.add_argument("--states", type=int, default=0,
                        help="gain states: each file name holds {k}, the state from 0; prints each and the worst")
    parser.add_argument("--dc", action="append", default=[], metavar="COLUMN",
                        help="also print the mean of COLUMN over the analysed periods at the lowest and highest drive")
    parser.add_argument("--bracket-db", type=float, default=0.0,
                        help="refuse levels that bracket the 1 dB point or the vce limit further apart than this, dB")
    parser.add_argument("--vce-limit", type=float, default=0.0,
                        help="also print the available power at which the highest vce reaches this, V")
    parser.add_argument("--sweep-vce", action="store_true", help="also print the highest vce over the whole sweep")
    args = parser.parse_args()
    if min(args.f0, args.rs, args.rl, args.periods) <= 0:
        parser.error("--f0, --rs, --rl and --periods must be positive")
    if not args.states:
        files = rf.expand_patterns(args.files)
        if len(files) < 2:
            parser.error("at least two drive levels are needed")
        rf.print_figures(compression(files, args))
        return
    if args.states < 2 or any("{k}" not in path for path in args.files):
        parser.error("--states needs at least two states and file names holding {k}")

    # STATES
    # Worst over states: least IP1dB, gain and collector-base voltage, highest vce.
    per_state = []
    for k in range(args.states):
        files = rf.expand_patterns([path.replace("{k}", str(k)) for path in args.files])
        if len(files) < 2:
            parser.error("at least two drive levels are needed")
        per_state.append(compression(files, args))
    figures = [(f"{name}_s{k}", value) for k, result in enumerate(per_state) for name, value in result]
    for index, (name, _) in enumerate(per_state[0]):
        values = [result[index][1] for result in per_state]
        figures.append((name, max(values) if name == "vce_max_v" else min(values)))
    rf.print_figures(figures)


if __name__ == "__main__":
    rf.run_main(main)
