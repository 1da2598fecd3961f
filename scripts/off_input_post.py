import argparse
import math
import re

import rfmeas as rf

SAME_DRIVE_DB = 0.01  # levels closer than this are one drive read twice
JUNCTIONS = ("vce", "vbe", "vbc")  # index 1, 2, 3 of off_limit_junction
STAGES = {"1": 1, "2": 2, "r": 3}  # index of off_limit_stage, r for the replicas
COLUMN = re.compile(r"^(vce|vbe|vbc)(1|2|r)([a-z0-9]*)$")


def peaks(table):
    # Highest vce and highest abs(vbe) and abs(vbc) over the whole record, start-up included,
    # each with its stage and column.
    found = {}
    for name in table.names:
        if not name.startswith(JUNCTIONS):
            continue
        match = COLUMN.match(name)
        if not match:
            raise rf.MeasureError(f"{table.path}: column {name} names no stage 1, 2 or r")
        junction, stage = match.group(1), match.group(2)
        values = table.real(name)
        peak = float(values.max()) if junction == "vce" else float(abs(values).max())
        if junction not in found or peak > found[junction][0]:
            found[junction] = (peak, STAGES[stage], name)
    missing = [junction for junction in JUNCTIONS if junction not in found]
    if missing:
        raise rf.MeasureError(f"{table.path}: no {', '.join(missing)} column")
    return found


def level(path, args):
    table = rf.read_wrdata(path, ("time",))
    rf.record_stop(table)
    vs = rf.fundamental(table.x, table.real("vs"), args.f0, args.periods, f"{table.path}: vs")
    available = abs(vs) ** 2 / (8 * args.rs)
    if available <= 0:
        raise rf.MeasureError(f"{table.path}: no tone at {args.f0:g} Hz in vs")
    found = peaks(table)
    limits = dict(zip(JUNCTIONS, (args.vce_max, args.vbe_max, args.vbc_max)))
    # the junction nearest its limit, as a ratio of it
    worst = max(JUNCTIONS, key=lambda junction: found[junction][0] / limits[junction])
    columns = sorted(name for name in table.names if name.startswith(JUNCTIONS))
    return {"path": table.path, "pin": 10 * math.log10(available / 1e-3), "peaks": found, "columns": columns,
            "over": any(found[junction][0] > limits[junction] for junction in JUNCTIONS), "worst": worst}


def search(paths, args):
    levels = sorted((level(path, args) for path in paths), key=lambda item: item["pin"])
    for item in levels:
        if item["columns"] != levels[0]["columns"]:
            raise rf.MeasureError(f"{item['path']}: junction columns differ from {levels[0]['path']}")
    for lower, upper in zip(levels, levels[1:]):
        if upper["pin"] - lower["pin"] < SAME_DRIVE_DB:
            raise rf.MeasureError(f"{lower['path']} and {upper['path']} have the same drive")
    over = [rank for rank, item in enumerate(levels) if item["over"]]
    within = [rank for rank, item in enumerate(levels) if not item["over"]]

    # HIGHEST LEVEL WITHIN THE LIMITS
    # Every level over the limits must lie above every level within them.
    if over and within and within[-1] > over[0]:
        raise rf.MeasureError(f"{levels[within[-1]]['path']} at {levels[within[-1]]['pin']:.2f} dBm is within "
                              f"the limits above {levels[over[0]]['path']} at {levels[over[0]]['pin']:.2f} dBm, "
                              f"which is over them")
    if not over:
        top = levels[-1]
        if abs(top["pin"] - args.top_dbm) > SAME_DRIVE_DB:
            raise rf.MeasureError(f"every level is within the limits, and the highest, {top['pin']:.2f} dBm, "
                                  f"is not the top of {args.top_dbm:g} dBm")
        figure, bound, limiting = top, 1, top
    else:
        limiting = levels[over[0]]
        if not within:
            raise rf.MeasureError(f"{limiting['path']}: {limiting['worst']} over its limit at the lowest level, "
                                  f"{limiting['pin']:.2f} dBm")
        figure, bound = levels[within[-1]], 0
        gap = limiting["pin"] - figure["pin"]
        if gap > args.bracket_db + SAME_DRIVE_DB:
            raise rf.MeasureError(f"{figure['path']} and {limiting['path']} bracket the limits {gap:.2f} dB apart, "
                                  f"over {args.bracket_db:g} dB")

    # With every level within the limits, the junction named is the one nearest its limit at the top.
    stage = limiting["peaks"][limiting["worst"]][1]
    result = [("off_pin_limit_dbm", figure["pin"]), ("off_pin_limit_bound", bound),
              ("off_limit_junction", JUNCTIONS.index(limiting["worst"]) + 1), ("off_limit_stage", stage)]
    if not bound:
        result.append(("off_pin_over_dbm", limiting["pin"]))
    result += [(f"off_{junction}_max_v", figure["peaks"][junction][0]) for junction in JUNCTIONS]
    return result


def main():
    parser = argparse.ArgumentParser(description="Highest available input with every junction within its limits, "
                                                 "from single-tone transients")
    parser.add_argument("files", nargs="+",
                        help="wrdata files with time, vs, tstop and vce, vbe and vbc columns named by stage "
                             "(1, 2, r for the replicas), one per drive, or glob patterns")
    parser.add_argument("--f0", type=rf.spice_number, default=28e9, help="tone, Hz (default 28e9)")
    parser.add_argument("--rs", type=rf.spice_number, default=100.0, help="differential source resistance (default 100)")
    parser.add_argument("--periods", type=int, default=20, help="whole periods of vs read at the record end (default 20)")
    parser.add_argument("--vce-max", type=float, default=1.5, help="highest vce, V (default 1.5)")
    parser.add_argument("--vbe-max", type=float, default=1.6, help="highest abs(vbe), V (default 1.6)")
    parser.add_argument("--vbc-max", type=float, default=5.1, help="highest abs(vbc), V (default 5.1)")
    parser.add_argument("--top-dbm", type=float, required=True,
                        help="top level of the search; where no level is over the limits it must have run")
    parser.add_argument("--bracket-db", type=float, required=True,
                        help="refuse a highest level within the limits further than this under the lowest over them, dB")
    args = parser.parse_args()
    if min(args.f0, args.rs, args.periods, args.vce_max, args.vbe_max, args.vbc_max, args.bracket_db) <= 0:
        parser.error("--f0, --rs, --periods, the limits and --bracket-db must be positive")

    rf.print_figures(search(rf.expand_patterns(args.files), args))


if __name__ == "__main__":
    rf.run_main(main)
