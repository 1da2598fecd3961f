import argparse
import math
import os
import sys

import numpy as np

PDK = os.environ.get("PDK_ROOT", "") + "/ihp-sg13g2"
sys.path[:0] = [PDK + "/libs.tech/klayout/python",
                PDK + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

# CELLS
# cell, turns, its own inductance estimate at its default size (PCell parameter lEstim)
CELLS = {"inductor3": (2, 25.84, 221.5e-12), "inductor2": (1, 15.48, 33.303e-12)}
W_UM, S_UM = 2.0, 2.1
WINDING_Y_UM = 30.0   # the winding starts here, the leads below it are the cell's feed

# MAGIC'S COEFFICIENTS (kit extraction tech, metal7 = TopMetal2, metal6 = TopMetal1)
# aF/um2 and aF/um. Magic takes a sidewall as cap/(separation + offset) per um of facing edge.
TM2_AREA, TM2_PERIM = 3.233, 31.175
TM1_AREA, TM1_PERIM = 5.649, 37.383
TM2_TM1_OVERLAP = 12.965
TM2_SIDEWALL, TM2_SIDE_OFFSET = 227.323, 1.893

MU0 = 4e-7 * math.pi

# FIT POINTS
# name, cell, inductance end to end; a centre-tapped coil of halves l and coupling k is 2l(1+k).
# The laws are fitted on the coils of revision 5b5a53c, which span the design's range, so that
# a retune moves no coil model.
FIT = [("Lsh", "inductor3", 2 * 88e-12 * 1.5), ("Lt", "inductor3", 2 * 95e-12 * 1.5),
       ("Lc", "inductor3", 2 * 131e-12 * 1.5), ("Le1", "inductor2", 42e-12),
       ("Le2", "inductor2", 34e-12), ("Lsec/4", "inductor2", 91e-12), ("Lsec", "inductor2", 364e-12)]

# COILS OF THE DESIGN
COILS = [("Lsh", "inductor3", 2 * 87e-12 * 1.5), ("Lt", "inductor3", 2 * 95e-12 * 1.5),
         ("Lc", "inductor3", 2 * 140e-12 * 1.5), ("Le1", "inductor2", 40e-12),
         ("Le1 step", "inductor2", 46e-12), ("Le2", "inductor2", 34e-12),
         ("Lsec/4", "inductor2", 25e-12), ("Lsec", "inductor2", 100e-12)]


def current_sheet(d_in_um, turns):
    # Octagon, coefficients 1.07, 2.29, 0, 0.19 (Mohan et al., 1999)
    d_out = d_in_um + 2 * turns * W_UM + 2 * (turns - 1) * S_UM
    d_avg = (d_out + d_in_um) / 2 * 1e-6
    rho = (d_out - d_in_um) / (d_out + d_in_um)
    return MU0 * turns ** 2 * d_avg * 1.07 / 2 * (math.log(2.29 / rho) + 0.19 * rho ** 2)


def inductance(cell, d_in_um):
    # The current-sheet form scaled to the kit's own estimate at the cell's default size
    turns, d_default, l_default = CELLS[cell]
    return current_sheet(d_in_um, turns) * l_default / current_sheet(d_default, turns)


def diameter_for(cell, l_target):
    lo, hi = CELLS[cell][1], 400.0
    if inductance(cell, lo) > l_target:
        raise SystemExit(f"{cell}: {l_target * 1e12:.0f} pH is under the cell's least, "
                         f"{inductance(cell, lo) * 1e12:.1f} pH")
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if inductance(cell, mid) < l_target else (lo, mid)
    return round((lo + hi) / 2, 2)


def drawn_figures(cell, d_in_um):
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    ly = pya.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(cell, "SG13_dev", {"w": f"{W_UM}u", "s": f"{S_UM}u", "d": f"{d_in_um}u",
                                          "nr_r": CELLS[cell][0]})
    if c is None:
        raise SystemExit(f"{cell}: the kit's PCell did not load")
    winding = pya.Region(pya.Box(-10 ** 7, int(WINDING_Y_UM * 1000), 10 ** 7, 10 ** 7))
    tm2 = pya.Region(c.begin_shapes_rec(ly.layer(134, 0))).merged() & winding
    tm1 = pya.Region(c.begin_shapes_rec(ly.layer(126, 0))).merged() & winding
    if tm2.is_empty():
        raise SystemExit(f"{cell}: no TopMetal2 drawn")
    # Facing edges of neighbouring turns, the cell's spacing and a little over
    pairs = tm2.space_check(int((S_UM + 0.05) * 1000))
    facing_um = sum((p.first.length() + p.second.length()) / 2 for p in pairs) * 1e-3
    return {"tm2_area": tm2.area() * 1e-6, "tm2_perim": tm2.perimeter() * 1e-3,
            "tm1_area": tm1.area() * 1e-6, "tm1_perim": tm1.perimeter() * 1e-3,
            "cross_area": (tm2 & tm1).area() * 1e-6, "facing": facing_um}


def capacitances(fig):
    # to substrate, total, and between turns (facing edges and the crossing), in F
    c_sub = (fig["tm2_area"] * TM2_AREA + fig["tm2_perim"] * TM2_PERIM
             + (fig["tm1_area"] - fig["cross_area"]) * TM1_AREA + fig["tm1_perim"] * TM1_PERIM) * 1e-18
    c_turn = (fig["facing"] * TM2_SIDEWALL / (S_UM + TM2_SIDE_OFFSET)
              + fig["cross_area"] * TM2_TM1_OVERLAP) * 1e-18
    return c_sub, c_turn


def main():
    parser = argparse.ArgumentParser(description="Capacitance of the kit's inductor cells drawn at the "
                                                 "design's coil inductances, and the linear laws in L that "
                                                 "the coil models carry")
    parser.parse_args()
    rows = []
    for name, cell, l_target in FIT:
        d = diameter_for(cell, l_target)
        fig = drawn_figures(cell, d)
        c_sub, c_turn = capacitances(fig)
        rows.append((name, cell, l_target, d, fig, c_sub, c_turn))

    print("fit points")
    print_rows(rows)

    # LAWS
    # C = c0 (L/1pH)^p over the fit points of each cell, least squares in logs, with the
    # worst miss. A single turn has no neighbour, so its between-turn figure is a constant.
    laws = {}
    for cell in CELLS:
        ls = np.array([r[2] for r in rows if r[1] == cell]) / 1e-12
        for label, column in (("csub", 5), ("cturn", 6)):
            cs = np.array([r[column] for r in rows if r[1] == cell]) * 1e15
            p, log_c0 = np.polyfit(np.log(ls), np.log(cs), 1)
            if CELLS[cell][0] == 1 and label == "cturn":
                p, log_c0 = 0.0, math.log(cs.mean())
            fit = math.exp(log_c0) * ls ** p
            miss = np.max(np.abs(fit - cs))
            laws[cell, label] = (math.exp(log_c0), p)
            print(f"law {cell} {label} = {math.exp(log_c0):.4f}f*pwr(L/1p, {p:.4f})  worst miss {miss:.3f} fF")

    # DESIGN COILS
    # Drawn where the cell reaches the inductance, with the laws' figures beside. A coil under
    # the cell's least inductance has the laws' figures alone.
    print("design coils, with the laws' Csub and Cturn")
    for name, cell, l_target in COILS:
        law = [laws[cell, label][0] * (l_target / 1e-12) ** laws[cell, label][1] for label in ("csub", "cturn")]
        if inductance(cell, CELLS[cell][1]) > l_target:
            print(f"{name:8} {cell:10} {l_target * 1e12:6.0f}  under the cell's least"
                  f"{'':28} law {law[0]:6.2f} {law[1]:6.2f}")
            continue
        d = diameter_for(cell, l_target)
        fig = drawn_figures(cell, d)
        c_sub, c_turn = capacitances(fig)
        print_rows([(name, cell, l_target, d, fig, c_sub, c_turn)], header=False, end=f" law {law[0]:6.2f} {law[1]:6.2f}")
    print("self-resonance in GHz at 0.5, 1 and 2 times the laws' capacitance")
    for name, cell, l_target in COILS:
        law = [laws[cell, label][0] * (l_target / 1e-12) ** laws[cell, label][1] * 1e-15 for label in ("csub", "cturn")]
        print(f"{name:8} " + " ".join(f"{self_resonance(cell, l_target, x * law[0], x * law[1]) / 1e9:5.0f}"
                                       for x in (0.5, 1, 2)))


def self_resonance(cell, l_end, c_sub, c_turn, f0=28e9, q=15):
    # The lumped form's differential resonance, with the series R and L resized as the models do
    w0 = 2 * math.pi * f0
    if cell == "inductor3":
        xeff, b_added = w0 * l_end / 2, w0 * (c_sub / 4 + c_turn / 2)
        c_across = c_sub / 8 + c_turn / 4
    else:
        xeff, b_added = w0 * l_end, w0 * (c_sub / 2 + c_turn)
        c_across = c_sub / 2 + c_turn
    r0 = xeff / q
    g0, b0 = r0 / (r0 ** 2 + xeff ** 2), xeff / (r0 ** 2 + xeff ** 2)
    l_resized = (b0 + b_added) / (g0 ** 2 + (b0 + b_added) ** 2) / w0
    scale = 2 if cell == "inductor3" else 1
    return 1 / (2 * math.pi * math.sqrt(scale * l_resized * c_across))


def print_rows(rows, header=True, end=""):
    if header:
        print(f"{'coil':8} {'cell':10} {'L pH':>6} {'d um':>6} {'TM2 um2':>8} {'TM2 um':>7} {'facing um':>9} "
              f"{'Csub fF':>8} {'Cturn fF':>8}")
    for name, cell, l_target, d, fig, c_sub, c_turn in rows:
        print(f"{name:8} {cell:10} {l_target * 1e12:6.0f} {d:6.2f} {fig['tm2_area']:8.0f} {fig['tm2_perim']:7.0f} "
              f"{fig['facing']:9.1f} {c_sub * 1e15:8.2f} {c_turn * 1e15:8.2f}{end}")


if __name__ == "__main__":
    main()
