#-------------------------------------------------------------------------------
# test_rules.py  tests of layout/rules.py on small written GDS files
#-------------------------------------------------------------------------------
import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RULES = os.path.join(ROOT, "layout", "rules.py")
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
M1, M2, M3, TM2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(path, shapes):
    """A one-cell GDS of (layer, (x0, y0, x1, y1)) boxes in um."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")
    for ld, b in shapes:
        top.shapes(ly.layer(*ld)).insert(db.DBox(*b))
    ly.write(str(path))
    return str(path)


# N+ at the origin, a substrate tie 2 um beside it, a little Metal1
BASE = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (3, 0, 4, 1)), (PSD, (2.8, -0.2, 4.2, 1.2)),
        (M1, (0, 0, 0.2, 0.2))]


def run(path):
    p = subprocess.run([sys.executable, RULES, path], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


#---- LU.b -----------------------------------------------------------------------
def test_lub_clean(tmp_path):
    rc, out = run(write(tmp_path / "a.gds", BASE + [(ACTIV, (10, 0, 22, 1))]))
    assert rc == 0, out
    assert "0 violations" in out


def test_lub_far_part_of_one_shape(tmp_path):
    # one N+ strip from 10 to 40 um: its near end is within 20 um of the tie
    # at x = 3..4, its far end is not (what a whole-shape check would pass)
    rc, out = run(write(tmp_path / "a.gds", BASE + [(ACTIV, (10, 0, 40, 1))]))
    assert rc == 1, out
    line = [l for l in out.splitlines() if l.startswith("LU.b:")]
    assert len(line) == 1
    x = float(line[0].split("at (")[1].split(",")[0])
    assert 24 < x < 40


def test_lub_edge_of_reach(tmp_path):
    # tie's right edge at x = 4: 23.9 um is inside 20 um, 24.1 um is not
    rc, _ = run(write(tmp_path / "a.gds", BASE + [(ACTIV, (20, 0, 23.9, 0.5))]))
    assert rc == 0
    rc, _ = run(write(tmp_path / "b.gds", BASE + [(ACTIV, (20, 0, 24.1, 0.5))]))
    assert rc == 1


def test_lub_well_nplus_not_counted(tmp_path):
    shapes = BASE + [(ACTIV, (60, 0, 61, 1)), (NWELL, (59, -1, 62, 2))]
    rc, out = run(write(tmp_path / "a.gds", shapes))
    assert rc == 0, out


def test_lub_ptap_in_well_is_no_tie(tmp_path):
    shapes = [(ACTIV, (0, 0, 1, 1)), (ACTIV, (3, 0, 4, 1)), (PSD, (2.8, -0.2, 4.2, 1.2)),
              (NWELL, (2, -1, 5, 2)), (M1, (0, 0, 0.2, 0.2))]
    rc, out = run(write(tmp_path / "a.gds", shapes))
    assert rc == 1, out


#---- wide-line spacing --------------------------------------------------------
@pytest.mark.parametrize("wide_first", [True, False])
def test_m1_wide_space(tmp_path, wide_first):
    wide = (M1, (10, 0, 10.5, 5))
    near = (M1, (10.7, 0, 10.9, 5))      # 0.20 um from the wide line
    shapes = BASE + ([wide, near] if wide_first else [near, wide])
    rc, out = run(write(tmp_path / "a.gds", shapes))
    assert rc == 1, out
    assert "Metal1: space 0.200 um < 0.22 um" in out


def test_m1_wide_space_met(tmp_path):
    shapes = BASE + [(M1, (10, 0, 10.5, 5)), (M1, (10.72, 0, 10.92, 5))]
    rc, out = run(write(tmp_path / "a.gds", shapes))
    assert rc == 0, out


def test_m1_narrow_lines_not_judged(tmp_path):
    # 0.3 um is not wider than 0.3 um; 0.19 um space is legal between them
    shapes = BASE + [(M1, (10, 0, 10.3, 5)), (M1, (10.49, 0, 10.79, 5))]
    rc, out = run(write(tmp_path / "a.gds", shapes))
    assert rc == 0, out


def test_m1_short_run_not_judged(tmp_path):
    shapes = BASE + [(M1, (10, 0, 10.5, 5)), (M1, (10.7, 2, 10.9, 2.9))]
    rc, out = run(write(tmp_path / "a.gds", shapes))
    assert rc == 0, out


def test_m2_threshold(tmp_path):
    # 0.40 wide at 0.23 um fails; 0.39 wide (not wider) at 0.23 um passes
    rc, out = run(write(tmp_path / "a.gds", BASE + [(M2, (10, 0, 10.4, 5)), (M2, (10.63, 0, 10.83, 5))]))
    assert rc == 1 and "Metal2: space 0.230 um < 0.24 um" in out, out
    rc, out = run(write(tmp_path / "b.gds", BASE + [(M2, (10, 0, 10.39, 5)), (M2, (10.62, 0, 10.82, 5))]))
    assert rc == 0, out


def test_m3_very_wide(tmp_path):
    big = (M3, (10, 0, 21, 12))
    rc, out = run(write(tmp_path / "a.gds", BASE + [big, (M3, (21.5, 0, 21.9, 11))]))
    assert rc == 1 and "Metal3: space 0.500 um < 0.6 um" in out, out
    rc, out = run(write(tmp_path / "b.gds", BASE + [big, (M3, (21.6, 0, 22.0, 11))]))
    assert rc == 0, out


def test_tm2_wide(tmp_path):
    big = (TM2, (10, 0, 16, 60))
    rc, out = run(write(tmp_path / "a.gds", BASE + [big, (TM2, (20.9, 0, 23, 55))]))
    assert rc == 1 and "TopMetal2: space 4.900 um < 5 um" in out, out
    rc, out = run(write(tmp_path / "b.gds", BASE + [big, (TM2, (21, 0, 23, 55))]))
    assert rc == 0, out
    # a run of 45 um is not above 50 um
    rc, out = run(write(tmp_path / "c.gds", BASE + [big, (TM2, (20.9, 0, 23, 45))]))
    assert rc == 0, out


#---- inputs that must fail ----------------------------------------------------
def test_missing_file(tmp_path):
    rc, out = run(str(tmp_path / "none.gds"))
    assert rc == 2 and "no such file" in out


def test_garbled_file(tmp_path):
    p = tmp_path / "g.gds"
    p.write_bytes(b"\x00\x06\x00\x02\x02\x58" + os.urandom(200))
    rc, out = run(str(p))
    assert rc == 2, out


def test_no_layers(tmp_path):
    rc, out = run(write(tmp_path / "e.gds", [((63, 0), (0, 0, 1, 1))]))
    assert rc == 2 and "no Activ" in out, out
