#-------------------------------------------------------------------------------
# test_blocks.py  block runs: reading, run-time decks, the switch
#-------------------------------------------------------------------------------
from pathlib import Path

import pytest

from coaxtune import blocks as b
from coaxtune.model import ModelError

CASES = Path(__file__).parent / "cases"


#---- block runs: broken input must fail --------------------------------------------------

@pytest.mark.parametrize("name", ["model_garbled.txt", "model_repeated.txt", "model_nan.txt", "absent.log"])
def test_broken_block_run_fails(name):
    with pytest.raises(ModelError):
        b.read_figures(CASES / name)


def test_empty_block_run_fails(tmp_path):
    path = tmp_path / "ota3_gm.log"
    path.write_text("ngspice stopped before printing anything\n")
    with pytest.raises(ModelError):
        b.read_figures(path)


@pytest.mark.parametrize("which,name", [(0, "gm_n3"), (0, "cin_z_n2_ff"), (1, "zin_n_n4_im_ohm"), (2, "vmid_n1_re"), (3, "c2_y_n1_im_us")])
def test_missing_figure_fails(which, name, block_figures):
    runs = list(block_figures())
    runs[which] = {k: v for k, v in runs[which].items() if k != name}
    with pytest.raises(ModelError):
        b.states(*runs)


def test_runtime_copy_replaces_models_and_cells(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* t\n.param vdd=1.2\n.lib cornerMOSlv.lib mos_tt\n.include ../../cells/ota3.spice\n"
                    ".control\nlet a = v(xo.xu1.cs)\n.endc\n.end\n")
    flat = b.runtime_copy(deck, "H", "N", flat=True)
    assert ".lib" not in flat and "ota3.spice" not in flat and ".param vdd" not in flat
    assert flat.index(".include H") < flat.index(".include N")
    assert "v(xo.xu1_cs)" in flat
    assert "v(xo.xu1.cs)" in b.runtime_copy(deck, "H", "N", flat=False)


def test_runtime_copy_without_model_lines_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* t\nr1 a 0 1k\n.end\n")
    with pytest.raises(ModelError):
        b.runtime_copy(deck, "H", "N", flat=True)


def test_extraction_is_told_from_the_schematic(tmp_path):
    flat, schem = tmp_path / "f.spice", tmp_path / "s.spice"
    flat.write_text("* ota3, extracted by Magic\n.subckt ota3 vdd vss\nX0 a b c d sg13_lv_pmos\n.ends\n")
    schem.write_text(".subckt ota3_unit vdd vss\n.ends\n.subckt ota3 vdd vss\nxu1 vdd vss ota3_unit\n.ends\n")
    assert b.is_extracted(flat) and not b.is_extracted(schem)
    assert "extracted by Magic" in b.ota3_source(flat)
    none = tmp_path / "n.spice"
    none.write_text(".subckt cdu a b\n.ends\n")
    with pytest.raises(ModelError):
        b.is_extracted(none)


def test_top_level_passives_are_read():
    devices, wires = b.top_elements()
    assert "rppd" in devices["xr1"] and "cap_cmim" in devices["xc1"]
    assert wires["cwz"] == pytest.approx(193e-15, rel=1e-6, abs=0)


def test_cdu_well_loads_match_the_top_level():
    """cdu_zin carries the input wells' junctions that the top level holds."""
    def loads(path):
        out = {}
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() in ("cwpb", "cwnb", "cwm"):
                out[words[0].lower()] = b.si(words[3])
        return out
    top = loads(b.TOP)
    assert set(top) == {"cwpb", "cwnb", "cwm"} and all(v > 0 for v in top.values())
    assert loads(b.ROOT / "benches" / "blocks" / "cdu_zin.sp") == top
    assert loads(b.ROOT / "benches" / "cdu_alone.sp") == top


def test_cdu_x_load_matches_the_block_run():
    deck = (b.ROOT / "benches" / "blocks" / "cdu_zin.sp").read_text().splitlines()
    line = next(l for l in deck if l.split()[:3] == ["c1", "xl", "0"])
    assert b.si(line.split()[3]) == pytest.approx(b.CDU_X_LOAD, rel=1e-6, abs=0)


#---- the switch's figures ------------------------------------------------------------

def test_weak_pass_that_lowers_the_drop_fails(block_figures):
    ota = dict(block_figures()[0], tg_weak_u4_mv=10.0)
    with pytest.raises(ModelError):
        b.switch_terms(ota)


@pytest.mark.parametrize("name,value", [("tg_ron_u4_ohm", 2137.0), ("tg_itail_u4_ua", 8.75)])
def test_replica_that_misses_the_drop_fails(block_figures, name, value):
    # r_on * i_tail at twice or half the unit's drop
    ota = dict(block_figures()[0], **{name: value})
    with pytest.raises(ModelError):
        b.switch_terms(ota)


@pytest.mark.parametrize("name", ["tg_ron_u4_ohm", "tg_itail_u4_ua"])
def test_replica_figure_missing_fails(block_figures, name):
    ota = {k: v for k, v in block_figures()[0].items() if k != name}
    with pytest.raises(ModelError):
        b.switch_terms(ota)


def sizes(path, names):
    out = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            out[words[0]] = [words[5]] + sorted(w for w in words[6:] if "=" in w)
    return out


def test_tg_replica_is_the_unit_s_tg():
    cell = sizes(b.ROOT / "cells" / "ota3.spice", ("xgp", "xgn"))
    deck = sizes(b.ROOT / "benches" / "blocks" / "ota3_gm.sp", ("xrgp", "xrgn"))
    assert cell["xgp"] == deck["xrgp"] and cell["xgn"] == deck["xrgn"]
