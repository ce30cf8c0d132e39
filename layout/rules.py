#-------------------------------------------------------------------------------
# rules.py  own checks: LU.b per N+ part, wide-line spacing
#-------------------------------------------------------------------------------
# python3 layout/rules.py FILE.gds
# Exit 0 clean, 1 on any violation, 2 when the GDS cannot be read or lacks
# the layers every layout has (Activ, Metal1).
import math
import os
import sys

import klayout.db as db

#---- layers (the kit's layer map, sg13g2.lyp) ---------------------------------
ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METALS    = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
             "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

#---- rules (um) ---------------------------------------------------------------
LU_B      = 20.0
# a circle inscribed by 64 sides: at most 24 nm short of 20 um, so strict
DISK_SIDES = 64
# (layer, wider than, run above, space)
WIDE = [("Metal1", 0.30, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.60)]
for _m in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE += [(_m, 0.39, 1.0, 0.24), (_m, 10.0, 10.0, 0.60)]
WIDE += [("TopMetal2", 5.0, 50.0, 5.0)]


class Unreadable(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise Unreadable("no such file: %s" % path)
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        raise Unreadable("cannot read %s: %s" % (path, str(e).splitlines()[0]))
    tops = list(ly.top_cells())
    if len(tops) != 1:
        raise Unreadable("%s has %d top cells, not one" % (path, len(tops)))
    return ly, tops[0]


def region(ly, cell, ld):
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    r.merge()
    return r


def um(ly, v):
    return int(round(v / ly.dbu))


def place(ly, b):
    c = b.center()
    return "(%.3f, %.3f)" % (c.x * ly.dbu, c.y * ly.dbu)


#---- LU.b -----------------------------------------------------------------------
def check_lub(ly, cell):
    """Every part of N+ outside a well within LU_B of a substrate tie."""
    act = region(ly, cell, ACTIV)
    psd = region(ly, cell, PSD)
    nw = region(ly, cell, NWELL)
    nplus = (act - psd) - nw
    ties = (act & psd) - nw
    r = um(ly, LU_B)
    disk = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / DISK_SIDES)),
                                round(r * math.sin(2 * math.pi * k / DISK_SIDES)))
                       for k in range(DISK_SIDES)])
    reach = ties.minkowski_sum(disk) if not ties.is_empty() else db.Region()
    bad = nplus - reach
    out = []
    for p in bad.each():
        out.append("LU.b: N+ %.3f um2 farther than %g um from a substrate tie at %s"
                   % (p.area() * ly.dbu ** 2, LU_B, place(ly, p.bbox())))
    note = "LU.b: %d N+ parts outside wells, %d substrate ties" % (
        nplus.count(), ties.count())
    return out, note


#---- wide-line spacing ----------------------------------------------------------
def check_wide(ly, cell, name, width, run, space):
    m = region(ly, cell, METALS[name])
    if m.is_empty():
        return [], "%s: no shapes" % name
    half = um(ly, width) // 2
    # parts strictly wider than width: a line of exactly width vanishes
    wide = (m.sized(-half).sized(half)) & m
    if wide.is_empty():
        return [], "%s: nothing wider than %g um" % (name, width)
    pairs = m.space_check(um(ly, space), False, db.Metrics.Euclidian, None,
                          um(ly, run) + 1, None)
    grown = wide.sized(1)
    out = []
    for ep in pairs.each():
        on_wide = False
        for e in (ep.first, ep.second):
            part = db.Edges([e]).inside_part(grown)
            if part.length() > um(ly, run):
                on_wide = True
        if on_wide:
            d = ep.distance() * ly.dbu
            out.append("%s: space %.3f um < %g um beside a line wider than %g um "
                       "(run above %g um) at %s" % (name, d, space, width, run,
                                                    place(ly, ep.bbox())))
    return out, "%s: wider than %g um, run above %g um, space %g um" % (
        name, width, run, space)


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py FILE.gds", file=sys.stderr)
        return 2
    try:
        ly, cell = load(argv[1])
    except Unreadable as e:
        print("rules.py: %s" % e, file=sys.stderr)
        return 2
    for ld, what in ((ACTIV, "Activ"), (METALS["Metal1"], "Metal1")):
        if region(ly, cell, ld).is_empty():
            print("rules.py: no %s %d/%d in %s: nothing a layout has"
                  % (what, ld[0], ld[1], argv[1]), file=sys.stderr)
            return 2
    errors, notes = [], []
    e, n = check_lub(ly, cell)
    errors += e
    notes.append(n)
    for rule in WIDE:
        e, n = check_wide(ly, cell, *rule)
        errors += e
        notes.append(n)
    for n in notes:
        print("checked " + n)
    for e in errors:
        print(e)
    print("rules.py: %s: %d violations" % (cell.name, len(errors)))
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
