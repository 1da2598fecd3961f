import os
import sys

PDK = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path[:0] = [PDK + "/libs.tech/klayout/python",
                PDK + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]
import pya                  # noqa: E402
import sg13g2_pycell_lib    # noqa: E402,F401  registers SG13_dev

# DEVICE SIZES
# Equal to the schematic, which LVS holds to 1 %. Long rsil are drawn as PCell segments in
# series; l is one segment, so segments x l is the schematic's length.
ROWS1, COLS1 = 4, 8             # stage 1, sixteen Nx 1 units a side
ROWS2, COLS2 = 4, 4             # stage 2, eight Nx 1 units a side
CF1 = 3.64                      # stage-1 CF, 20.5 fF
CF2 = 2.61                      # stage-2 CF, 10.6 fF
RB1 = (0.5, 6.1, 1)             # Rb1 w, l, segments
RB2 = (0.5, 24.3, 3)            # each Rb2, 72.9 um
R1 = (0.5, 29.5, 8)             # replica copy of Rb1, 236 um
R2 = (0.5, 29.65, 20)           # replica copy of Rb2, 593 um
RT1 = (2.0, 0.5, 1)             # stage-1 collector tie
RT2 = (4.0, 0.5, 1)             # stage-2 collector tie
CHOLD = 20.0                    # hold caps on vb1 and vb2
SEG = 0.8                       # rsil segment pitch, EXTBlock merged

# PLACEMENT
PX, PY = 6.7, 7.11              # unit pitch, pSD rings abutted
Y0 = 4.35                       # bottom dummy row, 0.22 um of Activ above the ring
RING = 1.0                      # ptap ring width
XD1 = 7.2                       # stage-1 west dummy column
XC1 = XD1 + (COLS1 + 1) / 2 * PX
RX = XC1 + (COLS1 + 1) / 2 * PX + 3.85     # replica block
XC2 = RX + 66.6
XD2 = XC2 + (COLS2 + 1) / 2 * PX           # stage-2 east dummy column
W = round(XD2 + 4.37, 2)
H = round(Y0 + (ROWS1 + 1) * PY + 3.58 + 0.22 + RING, 2)
YMID = Y0 + (ROWS1 / 2 + 0.5) * PY         # row boundary of both arrays

LAYER = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126}
NAME = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
        "TM1": "TopMetal1"}

ly = pya.Layout()
ly.dbu = 0.001
ly.read(PDK + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
NPN = ly.cell("npn13G2")
top = ly.create_cell("lna_core")
wires = []


def g(v):
    return round(v / 0.005) * 0.005


def rect(lay, x1, y1, x2, y2):
    top.shapes(ly.layer(LAYER[lay], 0)).insert(
        pya.DBox(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2))))


def label(lay, x, y, text):
    top.shapes(ly.layer(LAYER[lay], 25)).insert(pya.DText(text, pya.DTrans(g(x), g(y))))


def put(cell, x, y, rot=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, False, g(x), g(y))))


_pcells = {}


def pcell(name, **par):
    key = (name, tuple(sorted(par.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", par)
    return _pcells[key]


def via(bot, tp, x, y, cols=1, rows=1):
    par = {"b_layer": NAME[bot], "t_layer": NAME[tp], "vn_columns": cols, "vn_rows": rows}
    put(pcell("via_stack", **par), x, y)


def ncols(width):
    return max(1, int((width + 0.12) / 0.41))


def rsil(x, y, w, l, segs):
    par = {"w": f"{w}u", "l": f"{l}u", "NumberOfSegments": segs,
           "SegmentConnection": "Serial", "SegmentSpacing": f"{SEG}u"}
    put(pcell("rsil", **par), x, y)


def wire(name, lay, width, length, note):
    wires.append(f"{name:4s} {lay:3s} {width:3.1f} um wide, {length:4.1f} um long, {note}")


# STAGE ARRAYS
# Rows alternate ABAB over BABA, so reflection about any row boundary maps p onto n.
# A dummy ring closes every row and column. M3 tracks run along the rows (emitters over
# the units, collectors and bases in the channels, a grounded shield between them), M2
# straps drop from each unit to its track, M4 trunks collect the tracks.
def stage(xc, nets, rows, cols, cfw, dxcf, cfbase, vert, side):
    """cfbase: base side under CF_p and CF_n; vert: kind -> (offset, width, N or S);
    side: the kind that leaves sideways and its direction."""
    xs = [xc + (i - (cols + 1) / 2) * PX for i in range(cols + 2)]
    ys = [Y0 + j * PY for j in range(rows + 2)]
    real = range(1, rows + 1)
    rm = rows // 2
    skind, sdir = side
    xin = xs[0] if sdir < 0 else xs[-1]
    strunk = [xin, xin + sdir * 2.2]        # side trunks, p inner
    xcf = [xc - dxcf, xc + dxcf]            # CF_p west, CF_n east
    xb = [xcf[0] + cfw / 2 + 0.3, xcf[1] - cfw / 2 - 0.3]      # bottom plate taps
    xi = [xcf[0] - cfw / 2 - 2.02, xcf[1] + cfw / 2 + 2.02]    # top plate islands

    def near(j):                            # side on the near base and lower emitter track
        return 0 if j % 2 else 1

    def track(kind, j, sd):
        y = ys[j]
        if kind == "e":
            return (y - 0.85, y - 0.45) if sd == near(j) else (y + 0.45, y + 0.85)
        if kind == "c":
            return (y + 1.35, y + 1.85) if sd != near(j) else (y + 2.35, y + 2.85)
        return (y - 1.85, y - 1.35) if sd == near(j) else (y - 2.85, y - 2.35)

    # each track reaches its units, its trunk and any CF tap, and no further
    reach = {}
    for j in real:
        for sd in (0, 1):
            units = [xs[i] for i in range(1, cols + 1) if (i + j) % 2 == sd]
            for kind in "ceb":
                ends = [min(units) - 0.45, max(units) + 0.45]
                if kind == skind:
                    ends.append(strunk[sd] + sdir * 0.7)
                else:
                    dx, w = vert[kind][:2]
                    x = xc + (dx if sd else -dx)
                    ends += [x - w / 2, x + w / 2]
                reach[kind, j, sd] = ends
        for sd in (0, 1):
            if j == rm:
                reach["c", j, sd] += [xi[sd] - 0.3, xi[sd] + 0.3]
            if j == rm + 1:
                reach["b", j, cfbase[sd]] += [xb[sd] - 0.3, xb[sd] + 0.3]
    for (kind, j, sd), ends in reach.items():
        y1, y2 = track(kind, j, sd)
        rect("M3", min(ends), y1, max(ends), y2)
    for j in range(rows + 1):               # shields, tied to both dummy columns
        rect("M3", xs[0], ys[j] + PY / 2 - 0.25, xs[-1], ys[j] + PY / 2 + 0.25)
        for x in (xs[0], xs[-1]):
            via("M2", "M3", x, ys[j] + PY / 2, 2, 1)

    for j in range(rows + 2):
        for i in range(cols + 2):
            x, y = xs[i], ys[j]
            put(NPN, x, y)
            via("M1", "M2", x, y + 1.14, 2, 1)
            via("M1", "M2", x, y - 1.13, 2, 1)
            if i in (0, cols + 1) or j in (0, rows + 1):
                rect("M2", x - 0.45, y - 1.25, x + 0.45, y + 1.26)     # dummy: C, B, E on gnd
                if j in (0, rows + 1):
                    via("M2", "M3", x, y, 3, 1)
                continue
            sd = (i + j) % 2
            c1, c2 = track("c", j, sd)
            rect("M2", x - 0.45, y + 1.02, x + 0.45, c2)
            via("M2", "M3", x, (c1 + c2) / 2, 2, 1)
            b1, b2 = track("b", j, sd)
            rect("M2", x - 0.45, b1, x + 0.45, y - 1.01)
            via("M2", "M3", x, (b1 + b2) / 2, 2, 1)
            e1, e2 = track("e", j, sd)
            via("M2", "M3", x, y + (0.615 if e1 > y else -0.61), 3, 1)

    # dummy ring on gnd, spokes to the ptap ring
    for x in (xs[0], xs[-1]):
        rect("M2", x - 0.45, ys[0], x + 0.45, ys[-1])
    for j, yr in ((0, RING / 2), (rows + 1, H - RING / 2)):
        rect("M3", xs[0] - 1.0, ys[j] - 1.05, xs[-1] + 1.0, ys[j] + 1.05)
        for x in (xs[0], xs[-1]):
            rect("M3", x - 0.5, yr, x + 0.5, ys[j])
            via("M1", "M3", x, yr, 2, 2)

    # trunks leaving up or down
    for kind, (dx, w, way) in vert.items():
        lo = min(track(kind, j, sd)[0] for j in real for sd in (0, 1))
        hi = max(track(kind, j, sd)[1] for j in real for sd in (0, 1))
        for sd in (0, 1):
            x = xc + (dx if sd else -dx)
            rect("M4", x - w / 2, lo if way == "N" else 0, x + w / 2, H if way == "N" else hi)
            for j in real:
                y1, y2 = track(kind, j, sd)
                via("M3", "M4", x, (y1 + y2) / 2, ncols(w), 1)
            label("M4", x, H - 0.5 if way == "N" else 0.5, nets[kind][sd])
            taps = [track(kind, j, sd) for j in real]
            out = H - max(t[1] for t in taps) if way == "N" else min(t[0] for t in taps)
            wire(nets[kind][sd], "M4", w, out, f"trunk, {hi - lo:.1f} um more over the taps")

    # side trunks and their M5 exits, both exits the same length
    lo = min(track(skind, j, sd)[0] for j in real for sd in (0, 1))
    hi = max(track(skind, j, sd)[1] for j in real for sd in (0, 1))
    xedge = 0 if sdir < 0 else W
    for sd in (0, 1):
        x = strunk[sd]
        rect("M4", x - 0.7, lo, x + 0.7, hi)
        for j in real:
            y1, y2 = track(skind, j, sd)
            via("M3", "M4", x, (y1 + y2) / 2, 3, 1)
        ye = YMID + (4.0 if sd == 0 else -4.0)
        rect("M5", strunk[0] - sdir * 0.7, ye - 1.0, xedge, ye + 1.0)
        via("M4", "M5", x, ye, 3, 3)
        label("M5", xedge - sdir * 0.5, ye, nets[skind][sd])
        wire(nets[skind][sd], "M5", 2.0, abs(xedge - x), f"from an M4 trunk of 1.4 um x "
             f"{hi - lo:.1f} um" + (", tracks 2.2 um longer" if sd else ""))

    # CF on the middle row boundary, mirrored about the array's centre line:
    # top plate to the own collector, bottom plate to the base in cfbase, each through
    # one via stack with a 0.5 um M4 jog to its track.
    for sd, bsd in enumerate(cfbase):
        out = -1 if sd == 0 else 1
        put(pcell("cmim", w=f"{cfw}u", l=f"{cfw}u"), xcf[sd] - cfw / 2, YMID - cfw / 2)
        yb = ys[rm + 1] - 2.1
        b1, b2 = track("b", rm + 1, bsd)
        via("M4", "M5", xb[sd], yb)
        rect("M4", xb[sd] - 0.3, yb - 0.3, xb[sd] + 0.3, yb + 0.3)
        rect("M4", xb[sd] - 0.3, yb, xb[sd] + 0.3, (b1 + b2) / 2)
        via("M3", "M4", xb[sd], (b1 + b2) / 2)
        yi = ys[rm] + 2.1
        c1, c2 = track("c", rm, sd)
        rect("M5", xi[sd] - 0.82, yi - 0.82, xi[sd] + 0.82, yi + 0.82)
        put(pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
                  vt1_columns=1, vt1_rows=1), xi[sd], yi)
        rect("TM1", xcf[sd] - out * (cfw / 2 - 0.195), yi - 0.82, xi[sd] + out * 0.82, yi + 0.82)
        via("M4", "M5", xi[sd], yi)
        rect("M4", xi[sd] - 0.3, yi - 0.3, xi[sd] + 0.3, yi + 0.3)
        rect("M4", xi[sd] - 0.3, yi, xi[sd] + 0.3, (c1 + c2) / 2)
        via("M3", "M4", xi[sd], (c1 + c2) / 2)


stage(XC1, {"c": ("c1p", "c1n"), "b": ("b1p", "b1n"), "e": ("e1p", "e1n")}, ROWS1, COLS1,
      CF1, 16.75, cfbase=(1, 0),
      vert={"e": (3.35, 2.4, "S"), "c": (10.05, 1.6, "N")}, side=("b", -1))
stage(XC2, {"c": ("c2p", "c2n"), "b": ("b2p", "b2n"), "e": ("e2p", "e2n")}, ROWS2, COLS2,
      CF2, 10.05, cfbase=(1, 0),
      vert={"e": (3.35, 2.4, "S"), "b": (6.0, 1.4, "N")}, side=("c", 1))

# RB1 AND CT1
# Rb1 stands next to the ct1 port; vb1 comes from the replica under stage 1.
rsil(1.9, YMID - 6.3, *RB1)
via("M1", "M2", 2.15, YMID)
rect("M2", 0, YMID - 0.25, 2.4, YMID + 0.25)
label("M2", 0.3, YMID, "ct1")
wire("ct1", "M2", 0.5, 2.4, "from the Rb1 head")
via("M1", "M2", 2.15, YMID - 6.5)
rect("M2", 1.9, 1.5, 2.4, YMID - 6.25)
rect("M2", 1.9, 1.5, RX + 0.2, 2.0)                         # vb1

# REPLICA
# Diodes upside down, so collectors face the ir ports on the south edge.
YU = 4.8
for x, rt, port, rtx in ((RX + 7.0, RT1, "ir1", RX + 0.5), (RX + 21.0, RT2, "ir2", RX + 11.5)):
    put(NPN, x, YU, 2)
    via("M1", "M2", x, YU - 1.14, 2, 1)
    rect("M2", x - 0.45, 0, x + 0.45, YU - 1.02)
    label("M2", x, 0.5, port)
    via("M1", "M2", x, YU + 1.13, 2, 1)
    via("M2", "M3", x, YU, 3, 1)                            # emitter to the ring
    rect("M3", x - 2.8, YU - 0.3, x + 0.3, YU + 0.3)
    rect("M3", x - 2.8, 0.2, x - 2.2, YU + 0.3)
    via("M1", "M3", x - 2.5, RING / 2, 2, 2)
    rsil(rtx, 5.2, *rt)                                     # collector tie
    xa = rtx + rt[0] - 0.5
    via("M1", "M2", xa, 5.0)
    rect("M2", xa - 0.25, 2.75, xa + 0.25, 5.1)
    rect("M2", xa - 0.25, 2.75, x + 0.45, 3.25)
    via("M1", "M2", rtx + 0.3, 5.9)

# vb1: tie, R1 and C1 on a west riser
rect("M2", RX - 0.3, 1.5, RX + 0.2, 20.65)
rect("M2", RX - 0.3, 5.65, RX + 0.75, 6.15)
rsil(RX + 0.5, 13.0, *R1)
via("M1", "M2", RX + 0.75, 12.8)
rect("M2", RX - 0.3, 12.55, RX + 1.0, 13.05)
xt = RX + 0.75 + (R1[2] - 1) * SEG                          # rb1
via("M1", "M2", xt, 12.8)
rect("M2", RX + 6.55, 5.81, RX + 7.45, 13.05)
rect("M2", xt - 0.25, 12.55, RX + 7.45, 13.05)

# vb2: tie, R2, both Rb2 and C2 on one line
rect("M2", RX + 11.55, 5.65, RX + 12.05, 15.75)
rsil(RX + 9.5, 13.0, *R2)
via("M1", "M2", RX + 9.75, 12.8)
rect("M2", RX + 9.5, 12.55, RX + 10.0, 15.75)
rect("M2", RX + 9.5, 15.25, RX + 42.5, 15.75)
xt = RX + 9.75 + (R2[2] - 1) * SEG                          # rb2
via("M1", "M2", xt, 12.8)
rect("M2", RX + 20.55, 5.81, RX + 21.45, 11.25)
rect("M2", RX + 20.55, 10.75, xt + 0.25, 11.25)
rect("M2", xt - 0.25, 10.75, xt + 0.25, 13.05)

# Rb2 a side; the p resistor sits 12 um west of the n one, so both feeds are equally long
yrb = 17.0
ytop = yrb + RB2[1] + 0.2
for xr, yf, xt in ((RX + 30.0, 43.15, XC2 - 6.0), (RX + 42.0, 42.15, XC2 + 6.0)):
    rsil(xr, yrb, *RB2)
    via("M1", "M2", xr + 0.25, yrb - 0.2)
    rect("M2", xr, 15.25, xr + 0.5, yrb - 0.05)
    xh = xr + 0.25 + (RB2[2] - 1) * SEG
    via("M1", "M2", xh, ytop)
    rect("M2", xh - 0.25, ytop - 0.25, xh + 0.25, yf + 0.25)
    rect("M2", xh - 0.25, yf - 0.25, xt + 0.35, yf + 0.25)
    via("M2", "M4", xt, yf, 2, 1)
    rect("M3", xt - 0.35, yf - 0.25, xt + 0.35, yf + 0.25)

# hold caps, bottom plates on one gnd sheet tied to the north ring
yc = H - 1.3 - CHOLD - 1.2
rect("M5", RX + 4.5, yc, RX + 5.7 + 2 * CHOLD + 1.4, H - RING / 2)
for k, xm in enumerate((RX + 5.1, RX + 6.5 + CHOLD)):          # C1 on vb1, C2 on vb2
    put(pcell("cmim", w=f"{CHOLD}u", l=f"{CHOLD}u"), xm, yc + 0.6)
    xi = RX + 8.0 if k == 0 else RX + 28.0
    yi = yc - 1.8
    rect("M5", xi - 0.82, yi - 0.82, xi + 0.82, yi + 0.82)
    put(pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
              vt1_columns=1, vt1_rows=1), xi, yi)
    rect("TM1", xi - 0.82, yi - 0.82, xi + 0.82, yc + 2.0)
    via("M2", "M5", xi, yi, 2, 2)
    if k == 0:
        rect("M2", RX - 0.3, yi - 0.25, xi + 0.3, yi + 0.25)
    else:
        rect("M2", xi - 0.25, 15.25, xi + 0.25, yi + 0.3)
for x in (RX + 8.0, RX + 20.0, RX + 32.0, RX + 44.0):
    via("M1", "M5", x, H - RING / 2, 2, 2)

# PTAP RING
put(pcell("ptap1", w=f"{W}u", l=f"{RING}u"), 0, 0)
put(pcell("ptap1", w=f"{W}u", l=f"{RING}u"), 0, H - RING)
put(pcell("ptap1", w=f"{RING}u", l=f"{H - 2 * RING}u"), 0, RING)
put(pcell("ptap1", w=f"{RING}u", l=f"{H - 2 * RING}u"), W - RING, RING)
for x1, y1, x2, y2 in ((0, 0, W, RING), (0, H - RING, W, H), (0, 0, RING, H), (W - RING, 0, W, H)):
    rect("M1", x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)     # one M1 frame over the ties
label("M1", W / 2, RING / 2, "gnd")

# OUTPUT
top.flatten(True)
os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
top.write(sys.argv[1])
print(f"lna_core {W:.2f} x {H:.2f} um")
print("RF wires from the last tap to the port, up and down trunks crossing 7.1 um of dummy row:")
for w in wires:
    print("  " + w)
