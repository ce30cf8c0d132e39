#-------------------------------------------------------------------------------
# outmirror.py  output mirrors layout, matched rows
#-------------------------------------------------------------------------------
import os
import sys

here = os.path.dirname(os.path.abspath(globals().get("__file__") or "layout/x"))
sys.path.insert(0, here)
import kit                                                     # noqa: E402
from kit import Channel, Mos, MosTop, Tap, TapTop                       # noqa: E402

#---- sizes (um) ---------------------------------------------------------------
# (w, l, ng) of one slice; LVS merges a device's slices
P_ZC   = (2.0, 0.5, 1)
P_ZCC  = (3.0, 0.5, 1)
P_XM   = (0.5, 0.5, 1)
P_XMC  = (3.0, 0.5, 1)
N_U    = (1.0, 2.0, 1)
N_UC   = (1.0, 0.5, 1)

#---- pitches (um) -------------------------------------------------------------
# Slices 0.7 um apart, not the kit's 0.9: a 7% smaller block. The pMOS
# rows' middle stays 16.6 um from their end well ties (LU.a, 20 um).
P_GAP  = 0.7
N_GAP  = 0.7
# the cascode row at the main row's pitch, so that the columns line up
NC_GAP = N_GAP + 1.5
SLOT   = kit.TRACK
CLEAR  = 0.9
WELL_N = 0.8

#---- rows ---------------------------------------------------------------------
# pMOS, one well on vdd: zc -> ibp A B B A, xm -> ilp B B A B B, each device
# with its cascode straight above it. Dummies at the ends and between groups.
def pdum(size):
    return ("vdd", "vdd", "vdd", "vdd", size)


P_MAIN = [
    # d      g      s      b      size
    pdum(P_ZC),
    ("a1",  "zc",  "vdd", "vdd", P_ZC),
    ("a2",  "zc",  "vdd", "vdd", P_ZC),
    ("a2",  "zc",  "vdd", "vdd", P_ZC),
    ("a1",  "zc",  "vdd", "vdd", P_ZC),
    pdum(P_ZC),
    ("a4",  "xm",  "vdd", "vdd", P_XM),
    ("a4",  "xm",  "vdd", "vdd", P_XM),
    ("a3",  "xm",  "vdd", "vdd", P_XM),
    ("a4",  "xm",  "vdd", "vdd", P_XM),
    ("a4",  "xm",  "vdd", "vdd", P_XM),
    pdum(P_ZC),
]
P_CASC = [
    pdum(P_ZCC),
    ("zc",  "vbpc", "a1", "vdd", P_ZCC),
    ("ibp", "vbpc", "a2", "vdd", P_ZCC),
    ("ibp", "vbpc", "a2", "vdd", P_ZCC),
    ("zc",  "vbpc", "a1", "vdd", P_ZCC),
    pdum(P_ZCC),
    ("ilp", "vbpc", "a4", "vdd", P_XMC),
    ("ilp", "vbpc", "a4", "vdd", P_XMC),
    ("xm",  "vbpc", "a3", "vdd", P_XMC),
    ("ilp", "vbpc", "a4", "vdd", P_XMC),
    ("ilp", "vbpc", "a4", "vdd", P_XMC),
    pdum(P_ZCC),
]

# nMOS sinks: xn4 xn4 xn1 xn3 xn4 xn4, so that xn3 and xn4 share the centre
# with xn1; each cascode above its own unit.
def ndum(size):
    return ("vss", "vss", "vss", "vss", size)


N_MAIN = [
    ndum(N_U),
    ("s4",  "vbn", "vss", "vss", N_U),
    ("s4",  "vbn", "vss", "vss", N_U),
    ("s1",  "vbn", "vss", "vss", N_U),
    ("s3",  "vbn", "vss", "vss", N_U),
    ("s4",  "vbn", "vss", "vss", N_U),
    ("s4",  "vbn", "vss", "vss", N_U),
    ndum(N_U),
]
N_CASC = [
    ndum(N_UC),
    ("a4",  "vbnc", "s4", "vss", N_UC),
    ("a4",  "vbnc", "s4", "vss", N_UC),
    ("xm",  "vbnc", "s1", "vss", N_UC),
    ("a3",  "vbnc", "s3", "vss", N_UC),
    ("a4",  "vbnc", "s4", "vss", N_UC),
    ("a4",  "vbnc", "s4", "vss", N_UC),
    ndum(N_UC),
]

#---- nets: layer and track ----------------------------------------------------
# Metal3 tracks: channel p between the pMOS rows, n between the nMOS rows,
# slot 0 at the top. Where a main and its cascode have pins one above the
# other, the lower row's net takes the lower track, so that the Metal2 stubs
# do not meet. Metal4 risers: x from the block's centre line.
NETS = [
    # net     layer  track
    ("vbpc",  "m3",  ("p", 0)),
    ("ibp",   "m3",  ("p", 1)),
    ("ilp",   "m3",  ("p", 1)),
    ("zc",    "m3",  ("p", 2)),
    ("xm",    "m3",  ("p", 2)),
    ("a2",    "m3",  ("p", 3)),
    ("a4",    "m3",  ("p", 3)),
    ("a1",    "m3",  ("p", 4)),
    ("a3",    "m3",  ("p", 4)),
    ("vbp",   "m3",  ("p", 4)),
    ("vdd",   "m3",  ("p", 5)),
    ("a4",    "m3",  ("n", 0)),
    ("a3",    "m3",  ("n", 1)),
    ("xm",    "m3",  ("n", 2)),
    ("vbnc",  "m3",  ("n", 3)),
    ("s1",    "m3",  ("n", 4)),
    ("s3",    "m3",  ("n", 4)),
    ("s4",    "m3",  ("n", 5)),
    ("vss",   "m3",  ("n", 6)),
    ("vbn",   "m3",  ("n", 7)),
    ("xm",    "m4",  ("x", 1.0)),
    ("a4",    "m4",  ("x", 2.0)),
    ("a3",    "m4",  ("x", 5.0)),
]
# vbp has no device here: a labelled Metal3 stub left of a1's track
VBP_X  = (0.9, 1.9)
PORTS  = ["vdd", "vss", "vbp", "vbpc", "vbn", "vbnc", "zc", "xm", "ibp", "ilp"]


def slots(channel):
    """A channel's slots, top first, as kit.Channel takes them."""
    rows = {}
    for net, layer, (ch, k) in NETS:
        if layer == "m3" and ch == channel:
            rows.setdefault(k, []).append(net)
    if sorted(rows) != list(range(len(rows))):
        raise ValueError("channel %s skips a slot" % channel)
    return [" ".join(rows[k]) for k in range(len(rows))]


def risers():
    return [(net, dx) for net, layer, (ch, dx) in NETS if layer == "m4"]


#---- placement ----------------------------------------------------------------
blk = kit.Block("outmirror")


def mos(cls, kind, spec):
    d, g, s, b, size = spec
    return cls(blk, kind, size, d, g, s, b)


def mos_row(cls, kind, specs, x, y, gap):
    return kit.row([mos(cls, kind, sp) for sp in specs], x, y, gap=gap)


tap_w = Tap(blk, "ntap1", "vdd").width
p_unit = Mos(blk, "pmos", P_ZC, "vdd", "vdd", "vdd", "vdd")
n_unit = Mos(blk, "nmos", N_U, "vss", "vss", "vss", "vss")
x_p = tap_w + P_GAP
p_pitch = p_unit.width + P_GAP
n_pitch = n_unit.width + N_GAP
# centre line of the nMOS group and the risers: the first xm slice's middle
xc = x_p + 6 * p_pitch + kit.GATE_DX + 0.15 + p_unit.act.width() / 2
# xn1's active centred on it
x_n = xc - n_unit.act.width() / 2 - kit.GATE_DX - 0.15 - 3 * n_pitch

# heights, bottom up
n_slots, p_slots = slots("n"), slots("p")
y_n1 = N_U[0]
ch_n = Channel(blk, y_n1 + CLEAR + (len(n_slots) - 1) * SLOT, n_slots)
y_n2 = y_n1 + 2 * CLEAR + (len(n_slots) - 1) * SLOT
y_well = y_n2 + N_UC[0] + WELL_N
y_p1 = y_well + 0.31 + P_ZC[0]
ch_p = Channel(blk, y_p1 + CLEAR + (len(p_slots) - 1) * SLOT, p_slots)
y_p2 = y_p1 + 2 * CLEAR + (len(p_slots) - 1) * SLOT

# nMOS, main row's pins up, cascodes' down, ptaps at both ends
pins_n, n_right = mos_row(MosTop, "nmos", N_MAIN, x_n, y_n1, N_GAP)
pins_nc, _ = mos_row(Mos, "nmos", N_CASC, x_n, y_n2, NC_GAP)
x_tl, x_tr = x_n - tap_w - N_GAP, n_right + N_GAP
for x in (x_tl, x_tr):
    pins_n += TapTop(blk, "ptap1", "vss").place(x, y_n1)
    pins_nc += Tap(blk, "ptap1", "vss").place(x, y_n2)

# pMOS, the same, ntaps at both ends
pins_p, p_right = mos_row(MosTop, "pmos", P_MAIN, x_p, y_p1, P_GAP)
pins_pc, _ = mos_row(Mos, "pmos", P_CASC, x_p, y_p2, P_GAP)
for x in (0.0, p_right + P_GAP):
    pins_p += TapTop(blk, "ntap1", "vdd").place(x, y_p1)
    pins_pc += Tap(blk, "ntap1", "vdd").place(x, y_p2)

#---- wiring -------------------------------------------------------------------
rise = [(net, xc + dx) for net, dx in risers()]
span_n = ch_n.join(pins_n + pins_nc, rise)
span_p = ch_p.join(pins_p + pins_pc, rise)
for net, x in rise:
    kit.riser(blk, net, x, [ch_n.y[net], ch_p.y[net]])

# vbp's stub clear of a1's track
a1_left = span_p["a1"][0]
if VBP_X[1] + 0.5 > a1_left:
    raise ValueError("vbp's stub reaches a1's track")
blk.box("m3", VBP_X[0], ch_p.y["vbp"] - kit.M3W / 2, VBP_X[1], ch_p.y["vbp"] + kit.M3W / 2)

#---- well ---------------------------------------------------------------------
well_x0, well_x1 = 0.1, p_right + P_GAP + tap_w + 0.3
well_y0, well_y1 = y_well, y_p2 + P_ZCC[0] + 0.31
kit.well(blk, well_x0, well_y0, well_x1, well_y1)

#---- ports --------------------------------------------------------------------
for net in PORTS:
    if net == "vbp":
        kit.port(blk, net, VBP_X[0], ch_p.y[net])
        continue
    ch, spans = (ch_p, span_p) if net in span_p else (ch_n, span_n)
    kit.port(blk, net, spans[net][0], ch.y[net])

out = globals().get("out") or "build/gds/outmirror.gds"
blk.write(out)
w, h = well_x1 - well_x0, well_y1 - well_y0
print("well vdd: %.2f x %.2f um, %.1f um2, perimeter %.1f um" % (w, h, w * h, 2 * (w + h)))
