#-------------------------------------------------------------------------------
# ota3.py  OTA3 layout, two-dimensional common centroid
#-------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(globals().get("__file__", "layout/ota3.py"))))
from kit import (Block, Mos, Tap, Cap, Channel, riser, port, well,  # noqa: E402
                 DEV_GAP)

#---- sizes (um) ---------------------------------------------------------------
# (w, l, ng) of one half unit's share; LVS merges the halves
MT     = (6.0,  2.0, 3)
MTC    = (6.0,  0.5, 3)
MZ     = (12.0, 0.5, 2)
MM     = (12.0, 0.5, 2)
MS     = (3.0,  0.5, 1)
DZ     = (1.0,  1.0, 2)
DZC    = (2.0,  0.5, 2)
N1     = (1.0,  1.0, 2)
N1C    = (2.0,  0.5, 2)
GP     = (8.0,  0.2, 2)
GN     = (1.0,  0.2, 1)
CL     = 3.68
# single slices, whole, in the centre group
MT7    = (2.0,  2.0, 1)
MTC7   = (2.0,  0.5, 1)
N2     = (0.5,  1.0, 1)
N2C    = (1.0,  0.5, 1)
N3     = (0.5,  1.0, 1)
N3C    = (1.0,  0.5, 1)
PM     = (0.5,  0.3, 1)
PMC    = (2.0,  0.5, 1)
P2     = (0.5,  0.3, 1)
P2C    = (2.0,  0.5, 1)
# xpo and xpoc: two halves a unit, mirrored about the centre
PO     = (1.0,  0.3, 2)
POC    = (4.0,  0.5, 2)
DUMMY  = (1.0,  0.5, 1)

#---- floorplan (um) -----------------------------------------------------------
# Half units in two rows of four columns: A B C D over D C B A.  The lower
# row is the upper one turned over: device rows mirrored about the centre
# channel, devices mirrored in x, so each unit's halves share one centroid.
TOP       = ["u1", "u2", "u3", "u4"]
BOT       = ["u4", "u3", "u2", "u1"]
EN        = {"u1": ("vdd", "vss"), "u2": ("en1", "en1b"),
             "u3": ("en2", "en2b"), "u4": ("en3", "en3b")}
COL_GAP   = 1.2
WELL_GAP  = 3.0
BAND      = 0.7
# Metal3 tracks and Metal4 risers: every neighbour is quiet or of one unit
PITCH3    = 0.5
PITCH4    = 0.5
PORTS     = ["vdd", "vss", "vmid", "vgb", "vbp", "vbpc", "vbn", "vbnc", "z",
             "xp", "xm", "en1", "en2", "en3", "en1b", "en2b", "en3b"]

blk = Block("ota3")


def nmos(size, d, g, s):
    return Mos(blk, "nmos", size, d, g, s, "vss")


def pmos(size, d, g, s, b):
    return Mos(blk, "pmos", size, d, g, s, b)


#---- half unit ----------------------------------------------------------------
# Rows from the centre channel outward; each row is a list of (well, items).
def half(u, top):
    n = lambda s: "%s.%s" % (u, s)
    en, enb = EN[u]
    # the switch sits whole in the upper half; the lower half holds dummies
    gn = nmos(GN, n("t2"), en, n("cs")) if top else nmos(DUMMY, "vss", "vss", "vss")
    gp = (pmos(GP, n("t2"), enb, n("cs"), "vdd") if top
          else pmos(DUMMY, "vdd", "vdd", "vdd", "vdd"))
    return [
        [(None,   [nmos(DZ, n("dz1"), n("dz"), "vss"),
                   nmos(DZ, n("dm1"), n("dm"), "vss"),
                   nmos(N1, n("n1"), n("dz"), "vss"),
                   Tap(blk, "ptap1", "vss")])],
        [(None,   [nmos(DZC, n("dz"), "vbnc", n("dz1")),
                   nmos(DZC, n("dm"), "vbnc", n("dm1")),
                   nmos(N1C, "xp", "vbnc", n("n1")),
                   gn,
                   Tap(blk, "ptap1", "vss")])],
        [("z",    [pmos(MZ, n("dz"), "vgb", n("cs"), "z"),
                   pmos(MS, "vss", "vgb", n("cs"), "z"),
                   Tap(blk, "ntap1", "z")]),
         ("vmid", [pmos(MM, n("dm"), "vgb", n("cs"), "vmid"),
                   Tap(blk, "ntap1", "vmid")])],
        [("vdd",  [gp,
                   Tap(blk, "ntap1", "vdd")]),
         (None,   [Cap(blk, CL, n("dm"), "z")])],
        # tail beside its cascode, so the MIM's row stays narrow
        [("vdd",  [pmos(MT, n("t1"), "vbp", "vdd", "vdd"),
                   pmos(MTC, n("t2"), "vbpc", n("t1"), "vdd"),
                   Tap(blk, "ntap1", "vdd")])],
    ]


NROWS = 5


def seg_widths(row):
    """Left edge of each item from the row's left edge, and the row's width."""
    xs, x = [], 0.0
    for k, (w, items) in enumerate(row):
        if k:
            x += WELL_GAP - DEV_GAP
        for i in items:
            xs.append(x)
            x += i.width + DEV_GAP
    return xs, x - DEV_GAP


tiles_top = [half(u, True) for u in TOP]
tiles_bot = [half(u, False) for u in BOT]
TW = max(seg_widths(r)[1] for t in tiles_top + tiles_bot for r in t)
ROW_H = [max(i.height for t in tiles_top + tiles_bot for _, its in t[r] for i in its)
         for r in range(NROWS)]

#---- centre group -------------------------------------------------------------
# Single slices in four slots, unit order A B C D in one row and D C B A in
# the next; above the centre channel the nMOS copies and the tails' seventh
# slices, below it the pMOS mirror.
ABCD = ["u1", "u2", "u3", "u4"]
DCBA = ["u4", "u3", "u2", "u1"]


def centre_rows():
    n = lambda u, s: "%s.%s" % (u, s)
    up = [
        (None,  ABCD, lambda u: nmos(N2, n(u, "n2"), n(u, "dm"), "vss")),
        (None,  DCBA, lambda u: nmos(N3, n(u, "n3"), n(u, "dz"), "vss")),
        (None,  ABCD, lambda u: nmos(N2C, n(u, "pm"), "vbnc", n(u, "n2"))),
        (None,  DCBA, lambda u: nmos(N3C, "xm", "vbnc", n(u, "n3"))),
        ("vdd", ABCD, lambda u: pmos(MT7, n(u, "t1"), "vbp", "vdd", "vdd")),
        ("vdd", DCBA, lambda u: pmos(MTC7, n(u, "t2"), "vbpc", n(u, "t1"), "vdd")),
    ]
    down = [
        ("vdd", ABCD, lambda u: pmos(PM, n(u, "pm1"), n(u, "pm"), "vdd", "vdd")),
        ("vdd", DCBA, lambda u: pmos(P2, n(u, "p21"), n(u, "pm"), "vdd", "vdd")),
        ("vdd", ABCD, lambda u: pmos(PMC, n(u, "pm"), "vbpc", n(u, "pm1"), "vdd")),
        ("vdd", DCBA, lambda u: pmos(P2C, "xm", "vbpc", n(u, "p21"), "vdd")),
        ("vdd", ABCD, lambda u: pmos(PO, n(u, "po1"), n(u, "pm"), "vdd", "vdd")),
        ("vdd", DCBA, lambda u: pmos(PO, n(u, "po1"), n(u, "pm"), "vdd", "vdd")),
        ("vdd", ABCD, lambda u: pmos(POC, "xp", "vbpc", n(u, "po1"), "vdd")),
        ("vdd", DCBA, lambda u: pmos(POC, "xp", "vbpc", n(u, "po1"), "vdd")),
    ]
    out = []
    for part in (up, down):
        rows = []
        for w, order, make in part:
            tie = Tap(blk, "ntap1" if w else "ptap1", w or "vss")
            tie2 = Tap(blk, "ntap1" if w else "ptap1", w or "vss")
            rows.append((w, order, [make(u) for u in order], (tie, tie2)))
        out.append(rows)
    return out


CUP, CDOWN = centre_rows()
SLOT = 5.2
CTIE = 1.4 + DEV_GAP
# the centre's shared risers stand left of its slots
CSH = ["vss", "vbnc", "xm", "vbp", "vbpc", "vdd", "xp"]
CW = len(CSH) * PITCH4 + 0.4 + 2 * CTIE + 4 * SLOT

#---- x places -----------------------------------------------------------------
# edge risers | dummies | col 0 | col 1 | centre | col 2 | col 3 | dummies | edge risers
# Edge risers from the block's edge inward, mirrored at the right: z at
# the edge, z and vmid each beside vss only.
SHARED   = ["z", "vss", "vmid", "vss#2", "xp", "vbnc", "vgb", "vdd", "vbpc", "vbp"]
EDGE_W   = len(SHARED) * PITCH4 + 0.4
DUM_W    = Mos(blk, "pmos", DUMMY, "vdd", "vdd", "vdd", "vdd").width + DEV_GAP
X_EDGE_L = 0.2
X_DUM_L  = EDGE_W
# one column's vmid well faces the next one's z well: a well gap between
COL_X    = [X_DUM_L + DUM_W + COL_GAP]
COL_X.append(COL_X[0] + TW + WELL_GAP)
X_CEN    = COL_X[1] + TW + 2 * COL_GAP
COL_X.append(X_CEN + CW + 2 * COL_GAP)
COL_X.append(COL_X[2] + TW + WELL_GAP)
X_DUM_R  = COL_X[3] + TW + COL_GAP
# the innermost riser 0.5 um from the dummies' well, as at the left
X_EDGE_R = X_DUM_R + DUM_W - 0.45
WIDTH    = X_EDGE_R + EDGE_W
EDGE_RX  = {"L": {n: X_EDGE_L + 0.2 + k * PITCH4 for k, n in enumerate(SHARED)},
            "R": {n: X_EDGE_R + 0.2 + (len(SHARED) - 1 - k) * PITCH4
                  for k, n in enumerate(SHARED)}}
CEN_RX   = {n: X_CEN + 0.2 + k * PITCH4 for k, n in enumerate(CSH)}
X_SLOT0  = X_CEN + len(CSH) * PITCH4 + 0.4 + CTIE

#---- tracks -------------------------------------------------------------------
# Every net's layer and track.  Metal3 tracks run in x, top first in each
# list; Metal4 risers run in y.  Each unit's nets keep the same order and
# neighbours in every channel.  "U." is each unit's own track (one slot
# shared by the four units, spans apart), "P." one slot a unit across the
# whole centre group; vss2 to vss7 are guard lines, joined to vss by the
# risers.
# z and vmid lie between vss lines only.  vdd, vbp and vbpc carry the
# supply's ripple, and vgb comes from a replica: beside z or vmid, each
# made the filter's supply rejection worse.
ALIAS    = {"vss2": "vss", "vss3": "vss", "vss4": "vss", "vss5": "vss",
            "vss6": "vss", "vss7": "vss"}
UNIT_CC  = ["t1", "t2", "cs", "dz", "dz1", "dm", "dm1", "n1"]
SEPS     = ["vbpc", "vgb", "vbnc", "vbp", "vss3"]
CC_HEAD  = ["vdd", "xp", "vss", "z", "vss4", "vmid", "vss2", "xm"]
# the centre channel, Metal3 across the whole width
CC_ORDER = list(CC_HEAD)
for _k, _u in enumerate(TOP):
    CC_ORDER.append(SEPS[_k])
    CC_ORDER += ["%s.%s" % (_u, _s) for _s in UNIT_CC]
CC_ORDER.append(SEPS[4])
# half units' channels, by the row above (upper) or below (lower) them;
# EN and ENB are the unit's switch lines
LOCAL_TOP = {
    1: ["vss", "xp", "vbnc", "EN", "U.dz", "U.dz1", "U.dm", "U.dm1", "U.n1",
        "U.cs", "U.t2"],
    2: ["vss", "z", "vss4", "vmid", "vss5", "vgb", "U.cs", "U.dz", "U.dm"],
    3: ["vdd", "vss6", "z", "vss7", "ENB", "U.t2", "U.cs", "U.dm"],
    4: ["vdd", "vbp", "vbpc", "U.t1", "U.t2"],
}
LOCAL_BOT = {
    0: ["U.dz", "U.dz1", "U.dm", "U.dm1", "U.n1", "vss"],
    1: ["vss", "xp", "vbnc", "U.dz", "U.dz1", "U.dm", "U.dm1", "U.n1"],
    2: ["vss", "z", "vss4", "vmid", "vss5", "vgb", "U.cs", "U.dz", "U.dm"],
    3: ["vdd", "vss6", "z", "vss7", "U.dm"],
    4: ["vdd", "vbp", "vbpc", "U.t1", "U.t2"],
}
# centre group's channels, by the row above them (row 0 nearest the centre
# channel, upward in C_UP and downward in C_DOWN)
C_UP = {
    0: ["vss", "U.dm", "U.n2"],
    1: ["vss", "U.dz", "U.n3"],
    2: ["vss", "vbnc", "U.n2", "U.pm"],
    3: ["vss", "vbnc", "U.n3", "xm"],
    4: ["vdd", "vbp", "U.t1"],
    5: ["vdd", "vbpc", "U.t1", "U.t2"],
}
C_DOWN = {
    0: ["U.pm1", "vdd", "P.pm+"],
    1: ["vdd", "U.p21", "U.pm"],
    2: ["vdd", "vbpc", "U.pm", "U.pm1"],
    3: ["vdd", "vbpc", "U.p21", "xm"],
    4: ["vdd", "U.po1", "U.pm"],
    5: ["U.pm", "vdd", "P.po1+"],
    6: ["vdd", "vbpc", "U.po1", "xp"],
    7: ["vdd", "vbpc", "U.po1", "xp"],
}
# Metal4 risers, x from the column's left edge: upper halves' at the left,
# lower halves' at the right, so that they never meet in the centre channel
RISER_TOP = {s: 0.3 + k * PITCH4 for k, s in enumerate(UNIT_CC)}
RISER_BOT = {s: TW - 0.3 - k * PITCH4 for k, s in enumerate(UNIT_CC)}
# centre group: x from the slot's left edge, for the unit that the slot holds
# in the A B C D rows and the one it holds in the D C B A rows
# Each unit's lines keep to their own side of the slot, pm farthest from the
# other unit's: 7 fF between one unit's pm and the other's dz, side by side,
# set the units' phases 0.4 deg apart.
SLOT_RX = {"ABCD": {"pm": 0.30, "dm": 0.75, "t1": 1.20, "n2": 1.65,
                    "pm1": 0.75, "po1": 1.20},
           "DCBA": {"t1": 2.10, "t2": 2.55, "dz": 3.00, "n3": 3.45,
                    "p21": 2.10, "po1": 2.55, "pm": 3.00}}


def expand(order, units, en=None):
    """Slot names of a channel for the given units (one per column)."""
    out = []
    for name in order:
        if name.startswith("U."):
            out.append(" ".join("%s.%s" % (u, name[2:]) for u in units))
        elif name.startswith("P.") and name.endswith("+"):
            # each unit's line between two vdd guards
            for k, u in enumerate(ABCD):
                out += ["%s.%s" % (u, name[2:-1]), "vdd#%d" % (k + 1)]
        elif name.startswith("P."):
            out += ["%s.%s" % (u, name[2:]) for u in ABCD]
        elif name in ("EN", "ENB"):
            out.append(" ".join(EN[u][name == "ENB"] for u in units))
        else:
            out.append(name)
    return out


def ntracks(order):
    return len(expand(order, ABCD))


#---- y places -----------------------------------------------------------------
ROW_TO_TRACK = 0.55
CC_N  = len(CC_ORDER)
Y0    = 0.0
CC_TOP = Y0 + (CC_N - 1) * PITCH3 / 2
CC_BOT = Y0 - (CC_N - 1) * PITCH3 / 2

# upper half units: row k's base; the lower row is mirrored about Y0
base = [CC_TOP + ROW_TO_TRACK]
for k in range(1, NROWS):
    n = max(ntracks(LOCAL_TOP[k]), ntracks(LOCAL_BOT[k - 1]))
    base.append(base[-1] + ROW_H[k - 1] + 2 * ROW_TO_TRACK + (n - 1) * PITCH3)
ROW_Y = {("top", k): base[k] for k in range(NROWS)}
ROW_Y.update({("bot", k): 2 * Y0 - base[k] - ROW_H[k] for k in range(NROWS)})
TOP_EDGE = base[-1] + ROW_H[-1]
BOT_EDGE = ROW_Y[("bot", NROWS - 1)] - 2 * ROW_TO_TRACK - (ntracks(LOCAL_BOT[NROWS - 1]) - 1) * PITCH3

# centre group: upward from the centre channel, then downward
CUP_Y, y = [], CC_TOP + PITCH3
for k, (w, order, items, ties) in enumerate(CUP):
    h = max(i.height for i in items + list(ties))
    y += (ntracks(C_UP[k]) - 1) * PITCH3 + ROW_TO_TRACK
    CUP_Y.append(y)
    y += h + ROW_TO_TRACK
CUP_TOP = y
CDOWN_Y, y = [], CC_BOT - ROW_TO_TRACK
for k, (w, order, items, ties) in enumerate(CDOWN):
    h = max(i.height for i in items + list(ties))
    CDOWN_Y.append(y - h)
    y -= h + 2 * ROW_TO_TRACK + (ntracks(C_DOWN[k]) - 1) * PITCH3
CDOWN_BOT = y

#---- placement ----------------------------------------------------------------
def place_tile(rows, x0, mirror, half_name, dummies):
    """Places one half unit; pins by row, wells as (net, x0, x1, k)."""
    pins, wells = {}, []
    for k, row in enumerate(rows):
        y = ROW_Y[(half_name, k)]
        xs, wrow = seg_widths(row)
        items = [i for _, its in row for i in its]
        segs, j = [], 0
        for w, its in row:
            segs.append((w, j, j + len(its)))
            j += len(its)
        if mirror:
            xs = [TW - xi - i.width for xi, i in zip(xs, items)]
        else:
            xs = list(xs)
        xs = [x0 + xi for xi in xs]
        pins[k] = []
        for i, xi in zip(items, xs):
            pins[k] += i.place(xi, y)
        seg_well = {}
        for w, a, b in segs:
            if w:
                lo = min(xs[a:b]) - 0.1
                hi = max(xi + i.width for xi, i in zip(xs[a:b], items[a:b])) + 0.35
                h = max(i.height for i in items[a:b])
                seg_well[a] = [w, lo, hi, y - 0.6, y + h + 0.4]
        # a dummy at the row's outer end, in the well of its neighbour
        for side in dummies:
            if side == "L":
                j = min(range(len(xs)), key=lambda q: xs[q])
            else:
                j = max(range(len(xs)), key=lambda q: xs[q])
            item = items[j]
            if not isinstance(item, (Mos, Tap)):
                continue
            a = next(s[1] for s in segs if s[1] <= j < s[2])
            w = next(s[0] for s in segs if s[1] <= j < s[2])
            net = w or "vss"
            d = (pmos(DUMMY, net, net, net, net) if w else
                 nmos(DUMMY, "vss", "vss", "vss"))
            if side == "L":
                xd = X_DUM_L + 0.3
            else:
                xd = X_DUM_R + DUM_W - DEV_GAP - d.width - 0.3
            pins[k] += d.place(xd, y)
            if w:
                seg_well[a][1] = min(seg_well[a][1], xd - 0.1)
                seg_well[a][2] = max(seg_well[a][2], xd + d.width + 0.35)
        wells += [tuple(v) for v in seg_well.values()]
    return pins, wells


tile_pins, wells = {}, []
for c in range(4):
    sides = ["L"] if c == 0 else (["R"] if c == 3 else [])
    p, w = place_tile(tiles_top[c], COL_X[c], False, "top", sides)
    tile_pins[("top", c)] = p
    wells += w
    p, w = place_tile(tiles_bot[c], COL_X[c], True, "bot", sides)
    tile_pins[("bot", c)] = p
    wells += w

cen_pins = {}
for part, rows, ys in (("up", CUP, CUP_Y), ("down", CDOWN, CDOWN_Y)):
    for k, ((w, order, items, ties), y) in enumerate(zip(rows, ys)):
        p = ties[0].place(X_SLOT0 - CTIE, y)
        for s, i in enumerate(items):
            p += i.place(X_SLOT0 + s * SLOT, y)
        p += ties[1].place(X_SLOT0 + 4 * SLOT, y)
        cen_pins[(part, k)] = p
# centre wells: the two tail rows above, every mirror row below
CX0, CX1 = X_SLOT0 - CTIE - 0.1, X_SLOT0 + 4 * SLOT + 1.4 + 0.35
wells.append(("vdd", CX0, CX1, CUP_Y[4] - 0.6,
              CUP_Y[5] + max(i.height for i in CUP[5][2] + list(CUP[5][3])) + 0.6))
wells.append(("vdd", CX0, CX1, CDOWN_Y[-1] - 0.6,
              CDOWN_Y[0] + max(i.height for i in CDOWN[0][2] + list(CDOWN[0][3])) + 0.6))
for net, x0, x1, y0, y1 in wells:
    well(blk, x0, y0, x1, y1)

#---- channels -----------------------------------------------------------------
# (name, Channel, pins, x span of the region, region)
chans = []
PAIR_X = {"L": (X_EDGE_L, COL_X[1] + TW + 0.4), "R": (COL_X[2] - 0.4, WIDTH - 0.3)}
for half_name, local in (("top", LOCAL_TOP), ("bot", LOCAL_BOT)):
    units = TOP if half_name == "top" else BOT
    for k, order in local.items():
        if half_name == "top":
            ytop = ROW_Y[("top", k)] - ROW_TO_TRACK
        else:
            ytop = ROW_Y[("bot", k)] - ROW_TO_TRACK
        for side, cols in (("L", (0, 1)), ("R", (2, 3))):
            ch = Channel(blk, ytop, expand(order, [units[c] for c in cols]), PITCH3)
            pins = [p for c in cols for p in tile_pins[(half_name, c)][k]]
            chans.append(("%s%d%s" % (half_name, k, side), ch, pins,
                          PAIR_X[side], (half_name, cols)))
for part, local, ys in (("up", C_UP, CUP_Y), ("down", C_DOWN, CDOWN_Y)):
    for k, order in local.items():
        ch = Channel(blk, ys[k] - ROW_TO_TRACK, expand(order, ABCD), PITCH3)
        chans.append(("c%s%d" % (part, k), ch, cen_pins[(part, k)],
                      (X_CEN, X_CEN + CW), ("centre", part)))
# the centre channel takes the upper half units' row 0 directly
cc = Channel(blk, CC_TOP, CC_ORDER, PITCH3)
cc_pins = [p for c in range(4) for p in tile_pins[("top", c)][0]]

#---- risers -------------------------------------------------------------------
def base_net(n):
    n = n.split("#")[0]
    return ALIAS.get(n, n)


def nets_with_pins(pins):
    return set(p.net for p in pins)


def solo(ch, net):
    """True where net has its slot to itself (a shared or P. line)."""
    return [ch.slot[t] for t in ch.y].count(ch.slot[net]) == 1


risers = []   # (net, x, [channel names], in centre channel)
# half units' own lines
for half_name, units in (("top", TOP), ("bot", BOT)):
    table = RISER_TOP if half_name == "top" else RISER_BOT
    for c, u in enumerate(units):
        for s, xr in table.items():
            net = "%s.%s" % (u, s)
            names = [nm for nm, ch, pins, _, reg in chans
                     if reg[0] == half_name and c in reg[1] and net in ch.y
                     and net in nets_with_pins(pins)]
            risers.append((net, COL_X[c] + xr, names, True))
# shared lines at the two edges and at the centre group's left side
for side in ("L", "R"):
    for net, xr in EDGE_RX[side].items():
        names = [nm for nm, ch, pins, _, reg in chans
                 if reg[0] in ("top", "bot") and nm.endswith(side)
                 and any(base_net(t) == base_net(net) for t in ch.y)]
        risers.append((net, xr, names, True))
for net, xr in CEN_RX.items():
    names = [nm for nm, ch, pins, _, reg in chans
             if reg[0] == "centre" and any(base_net(t) == net for t in ch.y)]
    risers.append((net, xr, names, True))
# centre group's unit lines, in the slot of the A B C D rows and of the D C B A rows
for kind, order in (("ABCD", ABCD), ("DCBA", DCBA)):
    for s, u in enumerate(order):
        x_slot = X_SLOT0 + s * SLOT
        for name, xr in SLOT_RX[kind].items():
            net = "%s.%s" % (u, name)
            names = []
            for nm, ch, pins, _, reg in chans:
                if reg[0] != "centre" or net not in ch.y:
                    continue
                mine = [p for p in pins if p.net == net
                        and x_slot <= p.x < x_slot + SLOT]
                # a P. line links the unit's two slots
                if mine or solo(ch, net):
                    names.append(nm)
            risers.append((net, x_slot + xr, names, net in cc.y))


def chan_by_name(nm):
    return next(ch for n, ch, _, _, _ in chans if n == nm)


# keep only risers that join two tracks or more
drawn = []
for net, xr, names, to_cc in risers:
    ys = []
    for nm in names:
        ch = chan_by_name(nm)
        ys += [ch.y[t] for t in ch.y if base_net(t) == base_net(net)]
    if to_cc:
        ys += [cc.y[t] for t in cc.y if base_net(t) == base_net(net)]
    if len(ys) >= 2:
        drawn.append((net, xr, names, to_cc, ys))

# The centre group's unit risers cross the whole centre channel whichever
# track they take, so that every unit's line has the same length.
CC_SPAN = (cc.bottom - 0.15, CC_TOP + 0.15)
extend = {}
for net, xr, names, to_cc, ys in drawn:
    if to_cc and "." in net and X_CEN < xr < X_CEN + CW:
        extend[(net, xr)] = CC_SPAN

# a check, not a choice: risers of different nets must not meet
for a in range(len(drawn)):
    for b in range(a + 1, len(drawn)):
        na, xa, _, _, ya = drawn[a]
        nb, xb, _, _, yb = drawn[b]
        ya = ya + list(extend.get((na, xa), ()))
        yb = yb + list(extend.get((nb, xb), ()))
        if base_net(na) == base_net(nb) or abs(xa - xb) >= 0.42:
            continue
        if min(ya) - 0.3 < max(yb) and min(yb) - 0.3 < max(ya):
            raise ValueError("risers of %s and %s meet at x %.2f" % (na, nb, xa))

#---- drawing ------------------------------------------------------------------
spans = {}
for nm, ch, pins, (x0, x1), reg in chans:
    rs = []
    for net, xr, names, to_cc, ys in drawn:
        if nm in names:
            rs += [(t, xr) for t in ch.y if base_net(t) == base_net(net)]
    # lines alone in their slot (shared, guards, P.) run the region's width
    for t in ch.y:
        if solo(ch, t) and ("." not in t or reg[0] == "centre"):
            rs += [(t, x0 + 0.4), (t, x1 - 0.4)]
    try:
        spans[nm] = ch.join(pins, rs)
    except ValueError as e:
        raise ValueError("%s: %s" % (nm, e))
# the centre channel: every line across the whole width
X_OUT = (min(EDGE_RX["L"].values()), max(EDGE_RX["R"].values()))
rs = [(t, X_OUT[0]) for t in cc.y] + [(t, X_OUT[1]) for t in cc.y]
for net, xr, names, to_cc, ys in drawn:
    if to_cc:
        rs += [(t, xr) for t in cc.y if base_net(t) == base_net(net)]
spans["cc"] = cc.join(cc_pins, rs)
# the upper half units' stubs likewise cross the whole centre channel
for p in cc_pins:
    if "." in p.net:
        blk.box("m2", p.x - 0.1, cc.bottom - 0.15, p.x + 0.1, cc.y[p.net])
# A gate's stub to the first track is short of Metal2's least area (M2.d):
# it goes on past the gate contact.
M2_AREA = 0.15
for ch, pins in [(c[1], c[2]) for c in chans] + [(cc, cc_pins)]:
    for p in pins:
        y0 = ch.y[p.net] - 0.15
        if p.m1 and (p.y + 0.15 - y0) * 0.2 < M2_AREA:
            blk.box("m2", p.x - 0.1, y0, p.x + 0.1, y0 + M2_AREA / 0.2)
for net, xr, names, to_cc, ys in drawn:
    riser(blk, net, xr, ys)
    if (net, xr) in extend:
        y0, y1 = extend[(net, xr)]
        blk.box("m4", xr - 0.1, min(y0, min(ys)), xr + 0.1, max(y1, max(ys)))

#---- ports --------------------------------------------------------------------
for p in PORTS:
    if p in cc.y:
        port(blk, p, spans["cc"][p][0] + 0.2, cc.y[p])
        continue
    where = [(nm, ch) for nm, ch, _, _, _ in chans if p in ch.y and p in spans[nm]]
    if where:
        nm, ch = where[0]
        port(blk, p, spans[nm][p][0] + 0.1, ch.y[p])
    else:
        # vbn has no device here: a labelled stub above the centre group
        yv = CUP_TOP + 0.6
        blk.box("m3", X_CEN + 0.5, yv - 0.1, X_CEN + 2.5, yv + 0.1)
        port(blk, p, X_CEN + 0.5, yv)

out = globals().get("out") or "build/gds/ota3.gds"
print("tile %.1f um, rows %s, centre %.1f um" % (TW, ["%.2f" % h for h in ROW_H], CW))
blk.write(out)
