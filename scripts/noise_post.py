import argparse
import math

import rfmeas as rf


def main():
    parser = argparse.ArgumentParser(description="Noise figure from an ngspice .noise sweep")
    parser.add_argument("file", help="wrdata file with inoise_spectrum and onoise_spectrum")
    parser.add_argument("--states", type=int, default=0,
                        help="gain states: the file name holds {k}, the state from 0; prints each and the worst")
    parser.add_argument("--rs", type=rf.spice_number, default=100.0, help="source resistance, ohm (default 100)")
    parser.add_argument("--f0", type=rf.spice_number, default=28e9, help="frequency, Hz (default 28e9)")
    args = parser.parse_args()
    if args.rs <= 0:
        parser.error("--rs must be positive")
    if args.states:
        if args.states < 2 or "{k}" not in args.file:
            parser.error("--states needs at least two states and a file name holding {k}")
        figures = [(f"nf_db_s{k}", nf_db(args.file.replace("{k}", str(k)), args)) for k in range(args.states)]
        rf.print_figures(figures + [("nf_db", max(value for _, value in figures))])
        return
    rf.print_figures([("nf_db", nf_db(args.file, args))])


def nf_db(path, args):
    table = rf.read_wrdata(path, ("frequency",))
    inoise = table.real("inoise_spectrum")
    table.real("onoise_spectrum")  # present as a check on the file
    if (inoise <= 0).any():
        raise rf.MeasureError(f"{table.path}: inoise_spectrum is not positive")

    # Noise power density is interpolated, not its root.
    factor = rf.value_at(table, rf.noise_factor(inoise, args.rs), args.f0, "nf_db")
    return 10 * math.log10(factor)


if __name__ == "__main__":
    rf.run_main(main)
