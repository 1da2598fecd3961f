import argparse
import math

import numpy as np

import rfmeas as rf


def main():
    parser = argparse.ArgumentParser(description="Tone gain after enable, with a check that the bias has settled")
    parser.add_argument("file", help="wrdata file with time, vs, vout, vb1 and vb2")
    parser.add_argument("--f0", type=rf.spice_number, default=28e9, help="tone, Hz (default 28e9)")
    parser.add_argument("--rs", type=rf.spice_number, default=100.0, help="differential source resistance (default 100)")
    parser.add_argument("--rl", type=rf.spice_number, default=100.0, help="differential load resistance (default 100)")
    parser.add_argument("--periods", type=int, default=28, help="whole periods analysed at the record end (default 28)")
    parser.add_argument("--drift", type=rf.spice_number, default=0.5e-3,
                        help="largest move of vb1 or vb2 before the tone, volt (default 0.5m)")
    args = parser.parse_args()

    table = rf.read_wrdata(args.file, ("time",))
    t = table.x
    vs = table.real("vs")

    # SETTLING
    # The tone starts where the source first leaves zero; the bias must sit still before it.
    peak = np.max(np.abs(vs))
    if peak <= 0:
        raise rf.MeasureError(f"{table.path}: no tone in vs")
    start = t[np.argmax(np.abs(vs) > 0.01 * peak)]
    before = t < start
    if np.count_nonzero(before) < 2 or start - t[0] < 50e-9:
        raise rf.MeasureError(f"{table.path}: less than 50 ns of record before the tone")
    drift = max(np.ptp(table.real(name)[before]) for name in ("vb1", "vb2"))
    if drift > args.drift:
        raise rf.MeasureError(f"{table.path}: bias still moving by {drift * 1e3:.3f} mV before the tone")

    # GAIN
    vs1 = rf.fundamental(t, vs, args.f0, args.periods, f"{table.path}: vs")
    vout1 = rf.fundamental(t, table.real("vout"), args.f0, args.periods, f"{table.path}: vout")
    available, output = rf.tone_powers(vs1, vout1, args.rs, args.rl)
    rf.print_figures([("gain_db", 10 * math.log10(output / available)), ("vb_drift_mv", drift * 1e3)])


if __name__ == "__main__":
    rf.run_main(main)
