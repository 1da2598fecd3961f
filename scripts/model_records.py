import argparse
import math
import os
from pathlib import Path

import numpy as np

import lna_model as lm
import model_bench as mb
import rfmeas as rf

RUN_FOLDERS = ("build/signoff/lna/spec/model_large/{corner}", "build/signoff/lna.sim.model_large/spec/model_large/{corner}",
               "build/tt/model_large/spec/model_large/{corner}", "build/corners/model_large/spec/model_large/{corner}")
SWEEP_FREQS = np.arange(26.5e9, 29.51e9, 0.5e9)
SWEEP_DBM = np.arange(-36.0, -3.0, 1.0)
TWO_TONES = (27.8e9, 28.2e9)
TWO_TONE_WINDOW = 5e-9
TWO_TONE_DBM = np.arange(-40.0, -9.0, 2.0)


def last_card(corner):
    # the newest card of the large-signal model bench: sign-off, signoff sim, make tt or make corners
    cards = [mb.ROOT / pattern.format(corner=corner) / "model.inc" for pattern in RUN_FOLDERS]
    cards = [card for card in cards if card.is_file()]
    if not cards:
        raise rf.MeasureError(f"no model.inc of corner {corner}: run the model_large bench first")
    card = max(cards, key=lambda path: path.stat().st_mtime)
    lm.read_model_card(card)
    return card


def run(folder, template, fields):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {mb.OSDI}\n")
    if not mb.OSDI.is_file():
        raise rf.MeasureError(f"{mb.OSDI} missing: make model builds it")
    deck = mb.fill(template, folder, template, fields)
    mb.ngspice(deck, dict(os.environ, SPICE_USERINIT_DIR=str(folder)))


def gain_at(path, amplitude, f0):
    table = rf.read_wrdata(path, ("time",))
    vs = rf.fundamental(table.x, table.real("vs"), f0, 20, f"{table.path}: vs")
    vout = rf.fundamental(table.x, table.real("vout"), f0, 20, f"{table.path}: vout")
    if abs(abs(vs) - amplitude) > 1e-3 * amplitude:
        raise rf.MeasureError(f"{table.path}: source amplitude {abs(vs):g}, expected {amplitude:g}")
    available, output = rf.tone_powers(vs, vout, lm.Z0, lm.Z0)
    return 10 * math.log10(output / available)


# RECORDS

def sweep(card, folder):
    levels = [mb.REFERENCE_DBM, *SWEEP_DBM]
    run(folder, "model_sweep.sp", {"CARD": card, "FREQS": " ".join(f"{f:.6g}" for f in SWEEP_FREQS),
                                   "SWEEP": mb.drives(levels)})
    print("| frequency (GHz) | gain at -40 dBm (dB) | IP1dB (dBm) | gain at -10 dBm (dB) |")
    print("|---|---|---|---|")
    for j, f0 in enumerate(SWEEP_FREQS):
        gains = [gain_at(folder / f"sweep_{j}_{k}.txt", mb.emf(level), f0) for k, level in enumerate(levels)]
        ip1db = mb.compression(levels, gains)
        print(f"| {f0 / 1e9:.1f} | {gains[0]:.2f} | {ip1db:.2f} | {gains[levels.index(-10.0)]:.2f} |")


def twotone(card, folder):
    run(folder, "model_twotone.sp", {"CARD": card, "DRIVES": mb.drives(TWO_TONE_DBM)})
    f1, f2 = TWO_TONES
    print("| tone (dBm) | gain (dB) | IM3 (dBc) | IIP3 estimate (dBm) |")
    print("|---|---|---|---|")
    for k, level in enumerate(TWO_TONE_DBM):
        table = rf.read_wrdata(folder / f"twotone_{k}.txt", ("time",))
        vout = table.real("vout")
        tones = {}
        for f in (f1, f2, 2 * f1 - f2, 2 * f2 - f1):
            periods = int(round(f * TWO_TONE_WINDOW))
            tones[f] = abs(rf.fundamental(table.x, vout, f, periods, f"{table.path}: vout"))
        im3 = 0.5 * (rf.to_db(tones[2 * f1 - f2] / tones[f1]) + rf.to_db(tones[2 * f2 - f1] / tones[f2]))
        gain = rf.to_db(tones[f1] / (mb.emf(level) / 2))
        print(f"| {level:.0f} | {gain:.2f} | {im3:.2f} | {level - im3 / 2:.2f} |")


def main():
    parser = argparse.ArgumentParser(description="Long records on the Verilog-A model, outside CI")
    parser.add_argument("record", choices=("sweep", "twotone"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/records", help="folder of the runs")
    args = parser.parse_args()
    card = last_card(args.corner)
    print(f"model card {card.relative_to(mb.ROOT)}, figures from the model")
    folder = (mb.ROOT / args.out / f"{args.record}_{args.corner}").resolve()
    (sweep if args.record == "sweep" else twotone)(card, folder)


if __name__ == "__main__":
    rf.run_main(main)
