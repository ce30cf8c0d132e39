#-------------------------------------------------------------------------------
# kit.py  kit devices, via stacks and declared tracks
#-------------------------------------------------------------------------------
import pya

#---- layers (sg13g2.lyp) ------------------------------------------------------
L = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0),
     "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
     "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
     "tv1": (125, 0), "tm1": (126, 0), "nwell": (31, 0), "m3pin": (30, 2)}
METALS = ["m1", "m2", "m3", "m4", "m5"]
VIAS   = ["via1", "via2", "via3", "via4"]

#---- pitches (um) -------------------------------------------------------------
DEV_GAP  = 0.9
GATE_DX  = 0.72
TRACK    = 0.7
M2W      = 0.2
M3W      = 0.2
M4W      = 0.2
VIA      = 0.19
TAP      = 1.0


#---- block --------------------------------------------------------------------
class Block:
    """One top cell in a fresh layout, with the kit's PCells."""
    def __init__(self, name):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(name)
        self.lay = {k: self.ly.layer(*v) for k, v in L.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.lay[layer]).insert(
            pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.pcells:
            c = self.ly.create_cell(kind, "SG13_dev",
                                    {k: str(v) for k, v in params.items()})
            if c is None:
                raise RuntimeError("no PCell %s in SG13_dev" % kind)
            self.pcells[key] = c
        return self.pcells[key]

    def shapes_of(self, cell, layer):
        r = pya.Region(cell.begin_shapes_rec(self.lay[layer]))
        return sorted([b.to_dtype(self.ly.dbu) for b in r.merged().each()],
                      key=lambda b: b.bbox().left)

    def insert(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def bbox(self):
        return self.top.dbbox()

    def write(self, path):
        b = self.bbox()
        self.ly.write(path)
        print("%s: %.1f x %.1f um, %.0f um2 -> %s"
              % (self.top.name, b.width(), b.height(), b.width() * b.height(), path))


class Pin:
    """A device terminal: Metal1 (via1 needed) or Metal2."""
    def __init__(self, x, y, net, m1=True):
        self.x, self.y, self.net, self.m1 = x, y, net, m1


#---- devices ------------------------------------------------------------------
class Mos:
    """The kit's nmos or pmos; pins d g s b, gate strap below the active."""
    def __init__(self, blk, kind, size, d, g, s, b):
        w, l, ng = size
        self.blk, self.kind, self.nets = blk, kind, (d, g, s, b)
        self.cell = blk.pcell(kind, w="%gu" % w, l="%gu" % l, ng=ng)
        self.act = blk.shapes_of(self.cell, "activ")[0].bbox()
        self.width = self.act.width() + GATE_DX + 0.15
        self.height = self.act.height()

    # MosTop turns the pins and the gate strap to the active's top edge
    UP = False

    def place(self, x, y):
        """Active's lower (upper, if UP) left at (x + GATE_DX + 0.15, y)."""
        blk = self.blk
        k = -1 if self.UP else 1
        ox = x + GATE_DX + 0.15
        blk.insert(self.cell, ox, y - self.height if self.UP else y)
        d, g, s, b = self.nets
        pins = []
        strips = [p.bbox() for p in blk.shapes_of(self.cell, "m1")
                  if p.bbox().bottom <= 0.001 and p.bbox().height() > 0.3]
        for i, st in enumerate(sorted(strips, key=lambda q: q.left)):
            xc = ox + st.center().x
            blk.box("m1", xc - 0.145, y + k * 0.095, xc + 0.145, y + k * 0.405)
            pins.append(Pin(xc, y + k * 0.25, s if i % 2 == 0 else d))
        polys = [p.bbox() for p in blk.shapes_of(self.cell, "poly")]
        xg = ox - GATE_DX
        blk.box("poly", xg - 0.15, y - k * 0.50, ox + max(p.right for p in polys), y - k * 0.12)
        blk.box("cont", xg - 0.08, y - k * 0.39, xg + 0.08, y - k * 0.23)
        blk.box("m1", xg - 0.15, y - k * 0.46, xg + 0.15, y - k * 0.16)
        pins.append(Pin(xg, y - k * 0.31, g))
        return pins


class Tap:
    """ntap1 or ptap1 on net."""
    def __init__(self, blk, kind, net):
        self.blk, self.kind, self.nets = blk, kind, (net,)
        self.cell = blk.pcell(kind, w="%gu" % TAP, l="%gu" % TAP)
        self.act = blk.shapes_of(self.cell, "activ")[0].bbox()
        self.width, self.height = self.act.width() + 0.4, self.act.height()

    # TapTop puts the tap's top edge at y
    UP = False

    def place(self, x, y):
        ox = x + 0.4
        self.blk.insert(self.cell, ox, y - self.height if self.UP else y)
        c = self.act.center()
        return [Pin(ox + c.x, y - 0.25 if self.UP else y + 0.25, self.nets[0])]


class Cap:
    """cap_cmim: top plate (TopMetal1) on plus, bottom plate (Metal5) on minus."""
    def __init__(self, blk, side, plus, minus):
        self.blk, self.side, self.nets = blk, side, (plus, minus)
        self.cell = blk.pcell("cmim", w="%gu" % side, l="%gu" % side)
        self.width, self.height = side + 4.0, side + 2.0

    def place(self, x, y):
        blk, side = self.blk, self.side
        ox, oy = x + 1.0, y + 1.6
        blk.insert(self.cell, ox, oy)
        # bottom plate: Metal5 tongue below the plate
        xb = ox + 1.0
        blk.box("m5", xb - 0.5, y - 0.3, xb + 0.5, oy)
        pins = [stack(blk, xb, y, "m5", "m2", self.nets[1])]
        # top plate: TopMetal1 strap to a Metal5 island right of the plate
        xt = ox + side + 1.9
        blk.box("tm1", ox + side - 1.0, oy + 1.0, xt + 0.82, oy + 2.64)
        blk.box("tv1", xt - 0.21, oy + 1.61, xt + 0.21, oy + 2.03)
        blk.box("m5", xt - 0.5, y - 0.3, xt + 0.5, oy + 2.4)
        pins.append(stack(blk, xt, y, "m5", "m2", self.nets[0]))
        return pins


class Res:
    """rppd, straight, body in the substrate; pins a (bottom) and b (top)."""
    def __init__(self, blk, w, l, a, b):
        self.blk, self.nets, self.w, self.l = blk, (a, b), w, l
        self.cell = blk.pcell("rppd", w="%gu" % w, l="%gu" % l, b="0")
        self.width, self.height = w + 0.4, l + 0.9

    def place(self, x, y):
        """Body's lower left at (x + 0.2, y + 0.45); pins on its end pads."""
        ox, oy = x + 0.2, y + 0.45
        self.blk.insert(self.cell, ox, oy)
        xc = ox + self.w / 2
        return [Pin(xc, oy - 0.28, self.nets[0]),
                Pin(xc, oy + self.l + 0.28, self.nets[1])]


def stack(blk, x, y, hi, lo, net=None):
    """Via stack from metal hi down to metal lo at (x, y); a Metal2 pin."""
    a, b = METALS.index(lo), METALS.index(hi)
    for k in range(a, b):
        v = VIAS[k]
        blk.box(v, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for m in METALS[a:b]:
        blk.box(m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    return Pin(x, y + 0.1, net, False)


#---- rows ---------------------------------------------------------------------
def row(items, x, y, mirror=False, gap=DEV_GAP):
    """Items left to right from x (right to left if mirror); pins, right edge."""
    widths = [i.width + gap for i in items]
    right = x + sum(widths)
    pins, xi = [], (right if mirror else x)
    for item, w in zip(items, widths):
        if mirror:
            xi -= w
        pins += item.place(xi, y)
        if not mirror:
            xi += w
    return pins, right - gap


#---- declared tracks ----------------------------------------------------------
class Channel:
    """Metal3 tracks beside a row, in the order the script declares.

    order lists one slot a track, top first; a slot may name several nets
    whose spans do not overlap. Every pin handed to join() must have its
    net declared here: the script, not this module, decides the tracks.
    """
    def __init__(self, blk, y_top, order, pitch=TRACK):
        self.blk, self.y = blk, {}
        self.slot = {}
        for i, names in enumerate(order):
            for net in names.split():
                if net in self.y:
                    raise ValueError("net %s declared twice in a channel" % net)
                self.y[net] = y_top - i * pitch
                self.slot[net] = i
        self.bottom = y_top - (len(order) - 1) * pitch

    def join(self, pins, risers=()):
        """Metal2 stubs from pins to their tracks; each track over its span."""
        blk = self.blk
        xs = {}
        for p in pins:
            if p.net not in self.y:
                raise KeyError("no declared track for %s (pin at %.2f, %.2f)"
                               % (p.net, p.x, p.y))
            xs.setdefault(p.net, []).append(p.x)
            ty = self.y[p.net]
            if p.m1:
                blk.box("via1", p.x - VIA / 2, p.y - VIA / 2, p.x + VIA / 2, p.y + VIA / 2)
            # a pin may sit above its track or below it (a resistor's far end)
            blk.box("m2", p.x - M2W / 2, min(ty, p.y) - 0.15,
                    p.x + M2W / 2, max(ty, p.y) + 0.15)
            blk.box("via2", p.x - VIA / 2, ty - VIA / 2, p.x + VIA / 2, ty + VIA / 2)
        for net, x in risers:
            if net in self.y:
                xs.setdefault(net, []).append(x)
        spans = {n: (min(v) - 0.4, max(v) + 0.4) for n, v in xs.items()}
        by_slot = {}
        for n, s in spans.items():
            by_slot.setdefault(self.slot[n], []).append((s, n))
        for k, ss in by_slot.items():
            ss.sort()
            for (a, na), (b, nb) in zip(ss, ss[1:]):
                if b[0] < a[1] + 0.5:
                    raise ValueError("tracks of %s and %s overlap in slot %d" % (na, nb, k))
        for n, (x0, x1) in spans.items():
            ty = self.y[n]
            blk.box("m3", x0, ty - M3W / 2, x1, ty + M3W / 2)
        return spans


def riser(blk, net, x, ys):
    """A Metal4 line at x joining a net's tracks at the heights ys."""
    blk.box("m4", x - M4W / 2, min(ys) - 0.15, x + M4W / 2, max(ys) + 0.15)
    for ty in ys:
        blk.box("via3", x - VIA / 2, ty - VIA / 2, x + VIA / 2, ty + VIA / 2)


def port(blk, net, x, y):
    """A port label on a Metal3 track at (x, y)."""
    blk.top.shapes(blk.lay["m3pin"]).insert(pya.DBox(x, y - M3W / 2, x + 0.5, y + M3W / 2))
    blk.top.shapes(blk.lay["m3pin"]).insert(pya.DText(net, pya.DTrans(x + 0.25, y)))


def well(blk, x0, y0, x1, y1):
    blk.box("nwell", x0, y0, x1, y1)


#---- rows with their pins above -----------------------------------------------
# A row whose pins rise into the channel above it, so that two rows share one
# channel: the main devices below it and their cascodes above.
class MosTop(Mos):
    """The kit's nmos or pmos; pins d g s b, gate strap above the active."""
    UP = True


class TapTop(Tap):
    """ntap1 or ptap1 on net, top edge at y."""
    UP = True
