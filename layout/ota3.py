#-------------------------------------------------------------------------------
# ota3.py  OTA3 layout, four units in common centroid
#-------------------------------------------------------------------------------
import pya

#---- sizes (um) ---------------------------------------------------------------
# (w, l, ng) of one half: the schematic's device is two halves in parallel,
# which LVS merges, so a width here is half the schematic's.
MT     = (6.0,  2.0, 3)
MTC    = (6.0,  0.5, 3)
MZ     = (12.0, 0.5, 2)
MM     = (12.0, 0.5, 2)
MS     = (3.0,  0.5, 1)
DZ     = (1.0,  1.0, 2)
DZC    = (2.0,  0.5, 2)
N1     = (1.0,  1.0, 2)
N1C    = (2.0,  0.5, 2)
PO     = (1.0,  0.3, 2)
POC    = (4.0,  0.5, 2)
# Single slices stay whole, at the centre (R24: a split slice carries ~10%
# more), as does each tail's seventh slice.
MT_C   = (2.0,  2.0, 1)
MTC_C  = (2.0,  0.5, 1)
N2     = (0.5,  1.0, 1)
N2C    = (1.0,  0.5, 1)
N3     = (0.5,  1.0, 1)
N3C    = (1.0,  0.5, 1)
PM     = (0.5,  0.3, 1)
PMC    = (2.0,  0.5, 1)
P2     = (0.5,  0.3, 1)
P2C    = (2.0,  0.5, 1)
GP     = (8.0,  0.2, 2)
GN     = (1.0,  0.2, 1)
CL     = 5.2
DUMMY  = (1.0,  0.5, 1)
TAP    = 1.0

#---- layers and pitches -------------------------------------------------------
L = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0),
     "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
     "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
     "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "m3pin": (30, 2)}
DEV_GAP   = 0.9
COL_GAP   = 2.6
# Track pitches: at 0.45 um the coupling between neighbouring tracks made the
# diode and mirror nodes slow (xp into X lagged 1.5 deg at 1.1 MHz, tt).
TRACK     = 0.7
M3W       = 0.2
RISER     = 0.9
GATE_DX   = 0.72
UNITS     = ["u1", "u2", "u3", "u4"]
# unit 1's gate is tied on
EN        = {"u1": ("vdd", "vss"), "u2": ("en1", "en1b"),
             "u3": ("en2", "en2b"), "u4": ("en3", "en3b")}
PORTS     = ["vdd", "vss", "vmid", "vgb", "vbp", "vbpc", "vbn", "vbnc", "z",
             "xp", "xm", "en1", "en2", "en3", "en1b", "en2b", "en3b"]

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ota3")
lay = {k: ly.layer(*v) for k, v in L.items()}
pcells = {}


def box(layer, x0, y0, x1, y1):
    top.shapes(lay[layer]).insert(pya.DBox(x0, y0, x1, y1))


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        c = ly.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        if c is None:
            raise RuntimeError("no PCell %s in SG13_dev" % kind)
        pcells[key] = c
    return pcells[key]


def shapes_of(cell, layer):
    r = pya.Region(cell.begin_shapes_rec(lay[layer]))
    return sorted([b.to_dtype(ly.dbu) for b in r.merged().each()],
                  key=lambda b: b.bbox().left)


#---- row items ----------------------------------------------------------------
class Mos:
    """A transistor from the kit's PCell; pins d g s b."""
    def __init__(self, kind, size, d, g, s, b):
        w, l, ng = size
        self.kind, self.nets = kind, (d, g, s, b)
        self.cell = pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
        self.act = shapes_of(self.cell, "activ")[0].bbox()
        self.width = self.act.width() + GATE_DX + 0.15
        self.height = self.act.height()

    def place(self, x, y):
        """Active's lower left at (x + GATE_DX + 0.15, y); returns pins."""
        ox = x + GATE_DX + 0.15
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(ox, y)))
        d, g, s, b = self.nets
        pins = []
        strips = [p.bbox() for p in shapes_of(self.cell, "m1")
                  if p.bbox().bottom <= 0.001 and p.bbox().height() > 0.3]
        for i, st in enumerate(sorted(strips, key=lambda q: q.left)):
            xc = ox + st.center().x
            box("m1", xc - 0.145, y + 0.095, xc + 0.145, y + 0.405)
            pins.append((xc, y + 0.25, s if i % 2 == 0 else d, True))
        polys = [p.bbox() for p in shapes_of(self.cell, "poly")]
        xg = ox - GATE_DX
        box("poly", xg - 0.15, y - 0.50, ox + max(p.right for p in polys), y - 0.12)
        box("cont", xg - 0.08, y - 0.39, xg + 0.08, y - 0.23)
        box("m1", xg - 0.15, y - 0.46, xg + 0.15, y - 0.16)
        pins.append((xg, y - 0.31, g, True))
        return pins


class Tap:
    """ntap1 or ptap1 on net."""
    def __init__(self, kind, net):
        self.kind, self.nets = kind, (net,)
        self.cell = pcell(kind, w="%gu" % TAP, l="%gu" % TAP)
        self.act = shapes_of(self.cell, "activ")[0].bbox()
        self.width, self.height = self.act.width() + 0.4, self.act.height()

    def place(self, x, y):
        ox = x + 0.4
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(ox, y)))
        c = self.act.center()
        return [(ox + c.x, y + 0.25, self.nets[0], True)]


class Cap:
    """cap_cmim: top plate (TopMetal1) on plus, bottom plate (Metal5) on minus."""
    def __init__(self, plus, minus):
        self.nets = (plus, minus)
        self.cell = pcell("cmim", w="%gu" % CL, l="%gu" % CL)
        self.width, self.height = CL + 4.0, CL + 2.0

    def place(self, x, y):
        ox, oy = x + 1.0, y + 1.6
        top.insert(pya.DCellInstArray(self.cell.cell_index(), pya.DTrans(ox, oy)))
        pins = []
        # bottom plate: Metal5 tongue below the plate, via stack down to Metal2
        xb = ox + 1.0
        box("m5", xb - 0.5, y - 0.3, xb + 0.5, oy)
        pins.append(stack(xb, y, 4, self.nets[1]))
        # top plate: TopMetal1 strap to a Metal5 island right of the plate
        xt = ox + CL + 1.9
        box("tm1", ox + CL - 1.0, oy + 1.0, xt + 0.82, oy + 2.64)
        box("tv1", xt - 0.21, oy + 1.61, xt + 0.21, oy + 2.03)
        box("m5", xt - 0.5, y - 0.3, xt + 0.5, oy + 2.4)
        pins.append(stack(xt, y, 4, self.nets[0]))
        return pins


def stack(x, y, top_via, net):
    """Via stack from Metal(top_via+1) down to Metal2 at (x, y)."""
    for v, m in (("via4", "m4"), ("via3", "m3"), ("via2", "m2")):
        if int(v[-1]) <= top_via:
            box(v, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box(m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return (x, y + 0.1, net, False)


#---- floorplan ----------------------------------------------------------------
# Columns A B C D | centre | D C B A, one half unit each; rows bottom to top.
def half(u, mirrored):
    """Rows of one half unit, bottom to top: (well, items)."""
    n = lambda s: "%s.%s" % (u, s)
    return [
        (None,   [Mos("nmos", DZ, n("dz1"), n("dz"), "vss", "vss"),
                  Mos("nmos", DZ, n("dm1"), n("dm"), "vss", "vss"),
                  Tap("ptap1", "vss")]),
        (None,   [Mos("nmos", N1, n("n1"), n("dz"), "vss", "vss"),
                  Mos("nmos", N1C, "xp", "vbnc", n("n1"), "vss"),
                  Tap("ptap1", "vss")]),
        (None,   [Mos("nmos", DZC, n("dz"), "vbnc", n("dz1"), "vss"),
                  Mos("nmos", DZC, n("dm"), "vbnc", n("dm1"), "vss"),
                  Tap("ptap1", "vss")]),
        ("z",    [Mos("pmos", MZ, n("dz"), "vgb", n("cs"), "z"),
                  Mos("pmos", MS, "vss", "vgb", n("cs"), "z"),
                  Tap("ntap1", "z")]),
        ("vmid", [Mos("pmos", MM, n("dm"), "vgb", n("cs"), "vmid"),
                  Tap("ntap1", "vmid")]),
        ("vdd",  [Mos("pmos", MTC, n("t2"), "vbpc", n("t1"), "vdd"),
                  Tap("ntap1", "vdd")]),
        ("vdd",  [Mos("pmos", MT, n("t1"), "vbp", "vdd", "vdd"),
                  Tap("ntap1", "vdd")]),
        ("vdd",  [Tap("ntap1", "vdd")]),
        ("vdd",  [Tap("ntap1", "vdd")]),
        (None,   [] if mirrored else [Cap(n("dm"), "z")]),
    ]


def centre():
    rows = [[] for _ in range(10)]
    for u in UNITS:
        n = lambda s: "%s.%s" % (u, s)
        en, enb = EN[u]
        if u == "u3":
            for r in (5, 6, 7, 8):
                rows[r].append(Tap("ntap1", "vdd"))
        rows[0] += [Mos("nmos", N2, n("n2"), n("dm"), "vss", "vss")]
        rows[1] += [Mos("nmos", N2C, n("pm"), "vbnc", n("n2"), "vss"),
                    Mos("nmos", N3C, "xm", "vbnc", n("n3"), "vss")]
        rows[2] += [Mos("nmos", N3, n("n3"), n("dz"), "vss", "vss"),
                    Mos("nmos", GN, n("t2"), en, n("cs"), "vss")]
        rows[5] += [Mos("pmos", MTC_C, n("t2"), "vbpc", n("t1"), "vdd"),
                    Mos("pmos", GP, n("t2"), enb, n("cs"), "vdd")]
        rows[6] += [Mos("pmos", MT_C, n("t1"), "vbp", "vdd", "vdd")]
        # the pMOS mirror: xpo's halves either side of its reference
        rows[7] += [Mos("pmos", PO, n("po1"), n("pm"), "vdd", "vdd"),
                    Mos("pmos", PM, n("pm1"), n("pm"), "vdd", "vdd"),
                    Mos("pmos", P2, n("p21"), n("pm"), "vdd", "vdd"),
                    Mos("pmos", PO, n("po1"), n("pm"), "vdd", "vdd")]
        rows[8] += [Mos("pmos", POC, "xp", "vbpc", n("po1"), "vdd"),
                    Mos("pmos", PMC, n("pm"), "vbpc", n("pm1"), "vdd"),
                    Mos("pmos", P2C, "xm", "vbpc", n("p21"), "vdd"),
                    Mos("pmos", POC, "xp", "vbpc", n("po1"), "vdd")]
    for r in (0, 1, 2):
        rows[r].append(Tap("ptap1", "vss"))
    # well ties at the ends and the middle: one was too far (LU.a)
    for r in (5, 6, 7, 8):
        rows[r] = [Tap("ntap1", "vdd")] + rows[r] + [Tap("ntap1", "vdd")]
    wells = [None, None, None, None, None, "vdd", "vdd", "vdd", "vdd", None]
    return list(zip(wells, rows))


def dummies(rows):
    """A shorted dummy at the outer end of each device row."""
    out = []
    for well, items in rows:
        if not any(isinstance(i, Mos) for i in items):
            out.append((well, items))
            continue
        net = well or "vss"
        kind = "pmos" if well else "nmos"
        out.append((well, [Mos(kind, DUMMY, net, net, net, net)] + items))
    return out


columns = []
for k, u in enumerate(UNITS):
    rows = half(u, False)
    columns.append((dummies(rows) if k == 0 else rows, False))
columns.append((centre(), False))
for k, u in reversed(list(enumerate(UNITS))):
    rows = half(u, True)
    columns.append((dummies(rows) if k == 0 else rows, True))
NROWS = len(columns[0][0])

# column widths and x origins
col_w = [max(sum(i.width + DEV_GAP for i in items) for _, items in col)
         for col, _ in columns]
col_x, x = [], 0.0
for w in col_w:
    col_x.append(x)
    x += w + COL_GAP
WIDTH = x - COL_GAP
row_h = [max([i.height for col, _ in columns for i in col[r][1]] + [0.5])
         for r in range(NROWS)]

#---- placement and tracks -----------------------------------------------------
# Each pin drops on Metal2 to a Metal3 track in the channel below its row;
# Metal4 risers join a net's tracks in different channels.
def place_row(r, y):
    pins, wells = [], []
    for c, (col, mirrored) in enumerate(columns):
        well, items = col[r]
        widths = [i.width + DEV_GAP for i in items]
        xs, x = [], col_x[c]
        for w in widths:
            xs.append(x)
            x += w
        if mirrored:
            xs = [col_x[c] + col_w[c] - (xi - col_x[c]) - w for xi, w in zip(xs, widths)]
        for i, xi in zip(items, xs):
            pins += i.place(xi, y)
        if well and items and well != "vdd":
            x0 = min(xs) - 0.3
            x1 = max(xi + w for xi, w in zip(xs, widths)) - DEV_GAP + 0.5
            wells.append((x0, x1))
    return pins, wells


CHAN_MIN = 2.6
BAND_LO, BAND_HI = 0.9, 0.6


# Only a quiet neighbour beside xp and pm: their wires' capacitance to a
# neighbour turns its swing, or supply ripple, into output current (pm's four
# times over, through the 4:1 mirror).  vss guards xp, vdd pm.
GUARD     = {"xp": "vss", "pm": "vdd"}


def base(net):
    return net.split(".")[-1]


def clash(a, b):
    """True where a and b may not run side by side."""
    if a == b:
        return False
    return ((base(a) in GUARD and GUARD[base(a)] != b) or
            (base(b) in GUARD and GUARD[base(b)] != a))


def overlap(s, t, gap):
    return s[0] < t[1] + gap and t[0] < s[1] + gap


def channel_tracks(pins, risers):
    """Metal3 tracks of one channel: first fit, longest segment first."""
    spans = {}
    for x, _, net, _ in pins:
        spans.setdefault(net, []).append(x)
    for net, xr in risers.items():
        if net in spans:
            spans[net].append(xr)
    segs = sorted(((min(v) - 0.4, max(v) + 0.4, net) for net, v in spans.items()),
                  key=lambda q: q[0] - q[1])
    tracks, used = {}, []
    for seg in segs:
        t = 0
        while True:
            while len(used) <= t + 1:
                used.append([])
            if (not any(overlap(seg, o, 0.5) for o in used[t]) and
                    not any(clash(seg[2], o[2]) and overlap(seg, o, 0.5)
                            for n in (t - 1, t + 1) if n >= 0 for o in used[n])):
                break
            t += 1
        used[t].append(seg)
        tracks[seg[2]] = (t, seg[0], seg[1])
    return tracks, 1 + max(t for t, _, _ in tracks.values())


# The pins' x places do not depend on y: a dry placement of each row gives
# them, and so the tracks and the channel heights, before drawing.
def row_pins_x(r):
    """The pins of row r as (x, net), without drawing (dry placement)."""
    global top
    saved = top
    top = ly.create_cell("dry")
    pins, wells = place_row(r, 0.0)
    ly.delete_cell(top.cell_index())
    top = saved
    return pins, wells


dry = [row_pins_x(r) for r in range(NROWS)]

# risers: one Metal4 line per net that has pins in more than one row
nets_rows = {}
for r, (pins, _) in enumerate(dry):
    for x, _, net, _ in pins:
        nets_rows.setdefault(net, {}).setdefault(r, []).append(x)
riser_x, taken = {}, []
for net in sorted(nets_rows, key=lambda n: (-len(nets_rows[n]), n)):
    rows_of = nets_rows[net]
    if len(rows_of) < 2:
        continue
    xs = sorted(x for v in rows_of.values() for x in v)
    want = xs[len(xs) // 2]
    lo, hi = min(rows_of), max(rows_of)
    for step in range(2000):
        cand = want + (step + 1) // 2 * RISER * (1 if step % 2 else -1)
        if 0.5 < cand < WIDTH - 0.5 and all(
                abs(cand - tx) >= RISER * (2 if clash(net, tn) else 1)
                or thi < lo or tlo > hi
                for tx, tlo, thi, tn in taken):
            break
    else:
        raise RuntimeError("no place for the riser of %s" % net)
    riser_x[net] = cand
    taken.append((cand, lo, hi, net))

# tracks per channel, then the rows' y places bottom-up
chan = []
for r, (pins, _) in enumerate(dry):
    risers = {n: x for n, x in riser_x.items() if r in nets_rows[n]}
    chan.append(channel_tracks(pins, risers))
row_y, y = [], 0.0
for r in range(NROWS):
    ch_h = max(CHAN_MIN, chan[r][1] * TRACK + 0.8)
    y += ch_h + BAND_LO
    row_y.append(y)
    y += row_h[r] + BAND_HI
HEIGHT = y

#---- drawing ------------------------------------------------------------------
track_y = {}
for r in range(NROWS):
    pins, wells = place_row(r, row_y[r])
    tracks, _ = chan[r]
    ytop = row_y[r] - BAND_LO - 0.5
    for net, (t, x0, x1) in tracks.items():
        ty = ytop - t * TRACK
        track_y[(r, net)] = ty
        box("m3", x0, ty - M3W / 2, x1, ty + M3W / 2)
    for x, yp, net, via1 in pins:
        ty = track_y[(r, net)]
        if via1:
            box("via1", x - 0.095, yp - 0.095, x + 0.095, yp + 0.095)
        box("m2", x - 0.1, ty - 0.15, x + 0.1, yp + 0.15)
        box("via2", x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
    lo, hi = row_y[r] - BAND_LO + 0.1, row_y[r] + row_h[r] + BAND_HI - 0.1
    for x0, x1 in wells:
        box("nwell", x0, lo, x1, hi)

# the vdd well: one piece over every vdd row and the channels between them
vdd_rows = [r for r in range(NROWS) if any(c[r][0] == "vdd" for c, _ in columns)]
box("nwell", -0.3, row_y[vdd_rows[0]] - BAND_LO + 0.1, WIDTH + 0.3,
    row_y[vdd_rows[-1]] + row_h[vdd_rows[-1]] + BAND_HI - 0.1)

for net, xr in riser_x.items():
    ys = [track_y[(r, net)] for r in nets_rows[net]]
    box("m4", xr - 0.1, min(ys) - 0.15, xr + 0.1, max(ys) + 0.15)
    for ty in ys:
        box("via3", xr - 0.095, ty - 0.095, xr + 0.095, ty + 0.095)

#---- ports --------------------------------------------------------------------
for p in PORTS:
    where = sorted((r, net) for (r, net) in track_y if net == p)
    if not where:
        # a port with no device (vbn): a labelled Metal3 stub at the left edge
        ty = HEIGHT + 1.0 + PORTS.index(p) * TRACK
        box("m3", 0.0, ty - M3W / 2, 2.0, ty + M3W / 2)
        x0 = 0.0
    else:
        r, net = where[0]
        ty = track_y[(r, net)]
        x0 = chan[r][0][net][1]
    top.shapes(lay["m3pin"]).insert(pya.DBox(x0, ty - M3W / 2, x0 + 0.5, ty + M3W / 2))
    top.shapes(lay["m3pin"]).insert(pya.DText(p, pya.DTrans(x0 + 0.25, ty)))

out = globals().get("out") or "build/gds/ota3.gds"
ly.write(out)
print("columns", ["%.1f" % w for w in col_w], "rows", ["%.1f" % h for h in row_h], "tracks", [c[1] for c in chan])
print("ota3: %.1f x %.1f um, %.0f um2 -> %s" % (WIDTH, HEIGHT, WIDTH * HEIGHT, out))
