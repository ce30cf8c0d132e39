#-------------------------------------------------------------------------------
# cdu.py  the two conveyors, rows over declared tracks
#-------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
import kit
from kit import Mos, Tap, Cap, Res

#---- sizes (um) ---------------------------------------------------------------
# (w, l, ng) of one drawn device. A split device is two halves in parallel,
# which LVS merges; halves keep the schematic's finger width where ng allows.
PT     = (8.0,  2.0, 4)
PTC    = (8.0,  0.5, 4)
NT     = (12.0, 2.0, 6)
NTC    = (12.0, 0.5, 6)
PA     = (8.0,  0.5, 1)
NA     = (12.0, 0.5, 1)
# xpma and xpmb have one finger: halves of 2u
PM     = (2.0,  2.0, 1)
# xpmac and xpmbc: three fingers each, interleaved one by one
PMC    = (4.0,  0.5, 1)
NM     = (8.0,  2.0, 2)
NMC    = (12.0, 0.5, 3)
PO     = (3.2,  0.4, 1)
POC    = (8.0,  0.5, 2)
POCC   = (2.0,  0.5, 2)
# the copies stay whole: 1.5 um halves shift the threshold (narrow width),
# raise ng and cost 3 dB of THD at ss_cold
NO     = (3.0,  0.5, 1)
NOCC   = (6.0,  0.5, 3)
PS     = (8.0,  2.0, 4)
PSC    = (8.0,  0.5, 4)
NS     = (4.0,  2.0, 2)
NSC    = (4.0,  0.5, 2)
HSP    = (1.0,  0.5, 1)
HSN    = (0.5,  4.0, 1)
GD     = (0.5,  0.3, 1)
# rppd: each 38.9u resistor as two series halves
RS_W   = 1.0
RS_L   = 19.45
CP     = 10.3
CN     = 10.6

#---- pitches (um) -------------------------------------------------------------
WELL_GAP  = 4.0
COL_GAP   = 1.0
ROW_BELOW = 1.3
ROW_ABOVE = 0.7
CHAN_LO   = 0.6
BUS_X     = 0.5

blk = kit.Block("cdu")


def nm(size, d, g, s):
    return Mos(blk, "nmos", size, d, g, s, "vss")


def pm(size, d, g, s, b="vdd"):
    return Mos(blk, "pmos", size, d, g, s, b)


def dn(size):
    return Mos(blk, "nmos", size, "vss", "vss", "vss", "vss")


def pt():
    return Tap(blk, "ptap1", "vss")


def nt(net="vdd"):
    return Tap(blk, "ntap1", net)


#---- rows ---------------------------------------------------------------------
# Bottom to top. Each side of a row is a list of segments (well net or None,
# [(label, item)]); a segment with a well gets its own n-well.
def abba(row, size, copies, g):
    """Copies in mirrored order, A B B A or A B C C B A; copies is
    [(k, d, s)] from the outside in."""
    first = [("%s%d.a" % (row, k), nm(size, d, g, sr)) for k, d, sr in copies]
    last = [("%s%d.b" % (row, k), nm(size, d, g, sr)) for k, d, sr in reversed(copies)]
    return first + last


def lbl(items):
    return [("_%d" % i, it) for i, it in enumerate(items)]


ROWS = [
    ("src",
     [("vdd", lbl([nt()]) + [("xps0", pm(PS, "ps0", "vbp", "vdd")),
                             ("xpsc0", pm(PSC, "p", "vbpc", "ps0")),
                             ("xps1", pm(PS, "ps1", "vbp", "vdd")),
                             ("xpsc1", pm(PSC, "x", "vbpc", "ps1")),
                             ("xhsp", pm(HSP, "hs", "vbn", "vbnc"))] + lbl([nt()]))],
     []),
    ("occ",
     [(None, lbl([pt(), dn(POCC)]) + abba("xpocc", POCC, [(1, "x", "pc1"), (0, "p", "pc0")], "vbnc")
       + lbl([dn(POCC), pt()]))],
     [("vdd", lbl([nt()]) + [("xns0", pm(NS, "ns0", "vbp", "vdd")),
                             ("xnsc0", pm(NSC, "n", "vbpc", "ns0")),
                             ("xns1", pm(NS, "ns1", "vbp", "vdd")),
                             ("xnsc1", pm(NSC, "z", "vbpc", "ns1"))] + lbl([nt()]))]),
    ("oc",
     [(None, lbl([pt(), dn(POC)]) + abba("xpoc", POC, [(1, "pc1", "pe1"), (0, "pc0", "pe0")], "vbn")
       + lbl([dn(POC), pt()]))],
     [(None, lbl([pt(), dn(NOCC)])
       + abba("xnocc", NOCC, [(2, "zc", "nc2"), (1, "z", "nc1"), (0, "n", "nc0")], "vbnc")
       + lbl([dn(NOCC), pt()]))]),
    ("m",
     [(None, lbl([pt()]) + [("xpma.a", nm(PM, "pea", "pd1", "vss")),
                            ("xpmb.a", nm(PM, "peb", "pd1", "vss")),
                            ("xpmb.b", nm(PM, "peb", "pd1", "vss")),
                            ("xpma.b", nm(PM, "pea", "pd1", "vss"))] + lbl([pt()]))],
     [(None, lbl([pt()]) + [("xnma.a", nm(NM, "nea", "nd1", "vss")),
                            ("xnmb.a", nm(NM, "neb", "nd1", "vss")),
                            ("xnmb.b", nm(NM, "neb", "nd1", "vss")),
                            ("xnma.b", nm(NM, "nea", "nd1", "vss"))] + lbl([pt()]))]),
    ("o",
     [(None, lbl([pt(), dn(PO)]) + abba("xpo", PO, [(1, "pe1", "vss"), (0, "pe0", "vss")], "pg")
       + lbl([dn(PO)]) + [("xhsn", nm(HSN, "hs", "vbn", "vss"))] + lbl([pt()]))],
     [(None, lbl([pt(), dn(NO)])
       + [("xno2", nm(NO, "nc2", "ng", "nr2")), ("xno0", nm(NO, "nc0", "ng", "nr0")),
          ("xno1", nm(NO, "nc1", "ng", "nr1"))] + lbl([dn(NO), pt()]))]),
    ("mc",
     [(None, lbl([pt()]) + [("xpmac.0", nm(PMC, "pd1", "vbn", "pea")),
                            ("xpmbc.1", nm(PMC, "pg", "vbn", "peb")),
                            ("xpmac.2", nm(PMC, "pd1", "vbn", "pea")),
                            ("xpgd", nm(GD, "pg", "hs", "vss")),
                            ("xpmbc.3", nm(PMC, "pg", "vbn", "peb")),
                            ("xpmac.4", nm(PMC, "pd1", "vbn", "pea")),
                            ("xpmbc.5", nm(PMC, "pg", "vbn", "peb"))] + lbl([pt()]))],
     [(None, lbl([pt()]) + [("xnmac.a", nm(NMC, "nd1", "vbn", "nea")),
                            ("xnmbc.a", nm(NMC, "ng", "vbn", "neb")),
                            ("xngd", nm(GD, "ng", "hs", "vss")),
                            ("xnmbc.b", nm(NMC, "ng", "vbn", "neb")),
                            ("xnmac.b", nm(NMC, "nd1", "vbn", "nea"))] + lbl([pt()]))]),
    ("pair",
     [("pb",   [("tpa.a", nt("pb")),     ("xpa.a", pm(PA, "pd1", "vgb", "ptl", "pb"))]),
      ("vmid", [("tpb.a", nt("vmid")),   ("xpb.a", pm(PA, "pg", "vgb", "ptl", "vmid"))]),
      ("vmid", [("xpb.b", pm(PA, "pg", "vgb", "ptl", "vmid")), ("tpb.b", nt("vmid"))]),
      ("pb",   [("xpa.b", pm(PA, "pd1", "vgb", "ptl", "pb")), ("tpa.b", nt("pb"))])],
     [("nb",   [("tna.a", nt("nb")),     ("xna.a", pm(NA, "nd1", "vgb", "ntl", "nb"))]),
      ("vmid", [("tnb.a", nt("vmid")),   ("xnb.a", pm(NA, "ng", "vgb", "ntl", "vmid"))]),
      ("vmid", [("xnb.b", pm(NA, "ng", "vgb", "ntl", "vmid")), ("tnb.b", nt("vmid"))]),
      ("nb",   [("xna.b", pm(NA, "nd1", "vgb", "ntl", "nb")), ("tna.b", nt("nb"))])]),
    ("tail",
     [("vdd", lbl([nt()]) + [("xpt", pm(PT, "pts", "vbp", "vdd")),
                             ("xptc", pm(PTC, "ptl", "vbpc", "pts"))] + lbl([nt()]))],
     [("vdd", lbl([nt()]) + [("xntc", pm(NTC, "ntl", "vbpc", "nts")),
                             ("xnt", pm(NT, "nts", "vbp", "vdd"))] + lbl([nt()]))]),
]
NAMES = [r[0] for r in ROWS]

#---- tracks -------------------------------------------------------------------
# The channel under each row, slot 0 at the top. A slot may hold several nets
# whose spans do not meet. Resistor ends reach the channel "o" from below:
# their nets take its lowest slots.
CHANNELS = {
    "src":  ["vdd", "vbp", "ps0 ps1", "vbpc", "p x", "hs", "vbnc", "vbn"],
    "occ":  ["vss", "vbnc", "pc0 ns0", "pc1 ns1", "p n", "x z", "vdd", "vbp",
             "vbpc", "peb"],
    "oc":   ["n", "vss", "vbn", "vbnc", "pc0 nc0", "pc1 nc1", "pe0 nc2",
             "pe1 zc", "z", "neb"],
    "m":    ["pd1 nd1", "pea nea", "peb neb", "vss"],
    "o":    ["pg ng", "", "pe0 nc0", "pe1 nc1", "nc2", "hs", "vbn", "vss",
             "nr0", "nr1", "nr2"],
    "mc":   ["pg ng", "", "pd1 nd1", "pea nea", "peb neb", "hs", "vbn", "vss"],
    "pair": ["pg ng", "", "pd1 nd1", "ptl ntl", "vgb", "pb nb", "vmid"],
    "tail": ["pts nts", "ptl ntl", "vbp", "vbpc", "vdd"],
}
# resistors: bottom ends in channel "occ" (rm0..2), top ends in channel "o"
CHANNELS["occ"] += ["rm0", "rm1", "rm2"]
RES_ROW = "occ"
RES_TOP = "o"

# Metal4 risers: (net, x anchor). An anchor names a placed item, one of its
# nets and which of that net's pins (the first by default), or a bus slot at
# the left edge.
RISERS = [
    ("vdd",  "bus:0"), ("vbp", "bus:1"), ("vbpc", "bus:2"), ("vss", "bus:3"),
    ("vbn",  "bus:4"), ("vbnc", "bus:5"),
    ("p",    "xpsc0:p"), ("x", "xpsc1:x"), ("n", "xnsc0:n"), ("z", "xnsc1:z"),
    ("pc0",  "xpoc0.a:pc0"), ("pc1", "xpoc1.a:pc1"),
    ("pe0",  "xpoc0.a:pe0"), ("pe1", "xpoc1.a:pe1"),
    ("nc0",  "xnocc0.a:nc0"), ("nc1", "xnocc1.a:nc1"), ("nc2", "xnocc2.a:nc2"),
    ("hs",   "xhsn:hs"),
    ("pea",  "xpma.a:pea"), ("peb", "xpmb.a:peb"),
    ("nea",  "xnma.a:nea"), ("neb", "xnmb.b:neb"),
    ("pd1",  "xpa.a:pd1"), ("pg", "xpo0.b:pg"),
    ("nd1",  "xna.a:nd1"), ("ng", "xno0:ng"),
    ("ptl",  "xptc:ptl"), ("ntl", "xntc:ntl"),
]

# port labels: (net, channel), at the left end of the net's track there
PORTS = [("vdd", "tail"), ("vss", "m"), ("vmid", "pair"), ("vgb", "pair"),
         ("vbp", "tail"), ("vbpc", "tail"), ("vbn", "mc"), ("vbnc", "occ"),
         ("p", "occ"), ("x", "occ"), ("n", "oc"), ("z", "oc"), ("zc", "oc"),
         ("pb", "pair"), ("nb", "pair")]


def table():
    """(net, layer, track) for every net, from the declarations above."""
    rows = []
    for ch, order in CHANNELS.items():
        for i, slot in enumerate(order):
            for net in slot.split():
                rows.append((net, "Metal3", "%s.%d" % (ch, i)))
    for net, anchor in RISERS:
        rows.append((net, "Metal4", anchor))
    return rows


#---- widths -------------------------------------------------------------------
def seg_width(items):
    return sum(it.width + kit.DEV_GAP for _, it in items) - kit.DEV_GAP


def side_width(segs):
    if not segs:
        return 0.0
    return sum(seg_width(s) for _, s in segs) + WELL_GAP * (len(segs) - 1)


XCP = BUS_X + 6 * kit.TRACK + 0.8
XP = XCP + CP + 4.0 + COL_GAP
WP = max(side_width(p) for _, p, _ in ROWS)
XCN = XP + WP + COL_GAP
XN = XCN + CN + 4.0 + COL_GAP
WN = max(side_width(n) for _, _, n in ROWS)
XR = XN + WN + 1.5

#---- heights ------------------------------------------------------------------
def row_height(p, n):
    return max([it.height for _, segs in ((0, p), (0, n)) for _, s in segs
                for _, it in s] + [0.5])


HROW = {name: row_height(p, n) for name, p, n in ROWS}
row_y, chan_top, y = {}, {}, 0.0
for name, p, n in ROWS:
    slots = len(CHANNELS[name])
    chan_top[name] = y + CHAN_LO + (slots - 1) * kit.TRACK
    row_y[name] = chan_top[name] + ROW_BELOW
    y = row_y[name] + row_height(p, n) + ROW_ABOVE
HEIGHT = y

#---- placement ----------------------------------------------------------------
pins_of = {}
all_pins = {name: [] for name in NAMES}


def place_side(name, segs, x0, width):
    x = x0 + (width - side_width(segs)) / 2
    yr = row_y[name]
    h = HROW[name]
    for well, items in segs:
        xs = x
        for label, it in items:
            pins = it.place(x, yr)
            pins_of[label + "@" + name] = pins
            if not label.startswith("_"):
                pins_of[label] = pins
            all_pins[name] += pins
            x += it.width + kit.DEV_GAP
        xe = x - kit.DEV_GAP
        if well:
            # a bulk well only as tall as its own devices: its junction
            # loads the conveyor's input
            hw = max(it.height for _, it in items) if well != "vdd" else h
            kit.well(blk, xs - 0.4, yr - 0.6, xe + 0.4, yr + hw + 0.5)
        x = xe + WELL_GAP


for name, p, n in ROWS:
    place_side(name, p, XP, WP)
    place_side(name, n, XN, WN)

# The copies' gates: one poly strap under each output group, reached by one
# pin at its centre, so that the stage-one node carries no track along the row.
MERGED = [("o", ["xpo1.a", "xpo0.a", "xpo0.b", "xpo1.b"], "xpo0.b"),
          ("o", ["xno2", "xno0", "xno1"], "xno0")]
for name, group, keep in MERGED:
    gates = [pins_of[g][-1] for g in group]
    yr = row_y[name]
    blk.box("poly", gates[0].x - 0.15, yr - 0.50, gates[-1].x + 0.15, yr - 0.12)
    drop = set(id(g) for g, lb in zip(gates, group) if lb != keep)
    all_pins[name] = [p for p in all_pins[name] if id(p) not in drop]

# compensation MIMs: the plate's pins drop into the channel of their row
CAPS = [("xpcc", Cap(blk, CP, "p", "peb"), XCP, "occ"),
        ("xncc", Cap(blk, CN, "n", "neb"), XCN, "oc")]
for label, cap, x, name in CAPS:
    pins = cap.place(x, row_y[name])
    pins_of[label] = pins
    all_pins[name] += pins

# degeneration rppd: A B C C B A halves between dummies, right of the n column
RES = [("d", "vss", "vss")]
for k, h in ((0, "a"), (1, "a"), (2, "a"), (2, "b"), (1, "b"), (0, "b")):
    RES.append(("%d%s" % (k, h), "rm%d" % k, "nr%d" % k if h == "a" else "vss"))
RES.append(("d", "vss", "vss"))
x = XR
ry = row_y[RES_ROW]
for label, a, b in RES:
    r = Res(blk, RS_W, RS_L, a, b)
    pa, pb = r.place(x, ry)
    all_pins[RES_ROW].append(pa)
    all_pins[RES_TOP].append(pb)
    if pb.y > chan_top[RES_TOP] - (len(CHANNELS[RES_TOP]) - 1) * kit.TRACK - 0.6:
        raise ValueError("resistor top at %.2f reaches into channel %s" % (pb.y, RES_TOP))
    x += r.width + kit.DEV_GAP
WIDTH = x

#---- risers -------------------------------------------------------------------
def anchor_x(anchor):
    kind, _, arg = anchor.partition(":")
    if kind == "bus":
        return BUS_X + int(arg) * kit.TRACK
    net, _, k = arg.partition(":")
    xs = [p.x for p in pins_of[kind] if p.net == net]
    if xs:
        return xs[int(k or 0)]
    raise KeyError("anchor %s: no pin of %s" % (anchor, arg))


riser_x = {}
for net, anchor in RISERS:
    riser_x[net] = anchor_x(anchor)

chans_of = {}
for name, order in CHANNELS.items():
    for i, slot in enumerate(order):
        for net in slot.split():
            chans_of.setdefault(net, []).append((name, i))

# every net with pins has a track in each channel its pins reach
for name in NAMES:
    for p in all_pins[name]:
        if not any(c == name for c, _ in chans_of.get(p.net, [])):
            raise KeyError("net %s has pins in channel %s but no track there" % (p.net, name))

chan = {name: kit.Channel(blk, chan_top[name], CHANNELS[name]) for name in NAMES}
spans = {}
for name in NAMES:
    rs = [(net, x) for net, x in riser_x.items()]
    spans[name] = chan[name].join(all_pins[name], rs)

runs = []
if globals().get("debug"):
    for lbl_, pins in sorted(pins_of.items()):
        if "@" not in lbl_:
            print(lbl_, " ".join("%s:%.2f" % (p.net, p.x) for p in pins))
    for net, xr in sorted(riser_x.items(), key=lambda q: q[1]):
        print("riser %-5s x %.2f  %s" % (net, xr, [c for c, _ in chans_of[net]]))
for net, xr in riser_x.items():
    ys = [chan[c].y[net] for c, _ in chans_of[net]]
    if len(ys) < 2:
        raise ValueError("riser of %s joins one track" % net)
    for xo, lo, hi, other in runs:
        if abs(xo - xr) < 0.45 and not (max(ys) + 0.2 < lo or min(ys) - 0.2 > hi):
            raise ValueError("risers of %s and %s meet at x %.2f" % (net, other, xr))
    runs.append((xr, min(ys), max(ys), net))
    kit.riser(blk, net, xr, ys)

#---- ports --------------------------------------------------------------------
for net, name in PORTS:
    x0, _ = spans[name][net]
    kit.port(blk, net, x0, chan[name].y[net])

out = globals().get("out") or "build/gds/cdu.gds"
blk.write(out)
print("tracks: %d rows (net, layer, track)" % len(table()))
