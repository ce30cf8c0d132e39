#-------------------------------------------------------------------------------
# test_collect.py  short tests of the crossings' table
#-------------------------------------------------------------------------------

import pytest

from coaxtune.measure import MeasureError
from crossings import collect


def test_parse_known():
    got = collect.parse_figures("x\npm_deg = 61.2\n  pm_deg = 55.0\nnoise: 3\nf0_n1_mhz = 1.104e0\n")
    assert got == {"pm_deg": [61.2, 55.0], "f0_n1_mhz": [1.104]}


def test_parse_garbled_fails():
    with pytest.raises(MeasureError):
        collect.parse_figures("pm_deg = nan(0x8000)x\n")


def run(folder, corner, bench, text, post=""):
    path = folder / bench / corner
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)
    if post:
        (path / "post.log").write_text(post)


@pytest.mark.parametrize("first,second", [("61.0", "45.0"), ("45.0", "61.0")])
def test_table_picks_worst_and_marks_miss(tmp_path, first, second):
    run(tmp_path, "c1", "stab", "", f"pm_deg = {first}\npm_deg = {second}\n")
    lines, misses = collect.table(tmp_path, ["c1"])
    row = next(line for line in lines if "| pm_deg |" in line)
    assert "45 miss" in row
    assert misses == 1


def test_table_worst_max_both_orders(tmp_path):
    run(tmp_path, "c1", "thd", "thd_db = -50\nthd_db = -38\nwell_fwd_mv = 100\n")
    run(tmp_path, "c2", "thd", "thd_db = -38\nthd_db = -50\nwell_fwd_mv = -20\n")
    lines, misses = collect.table(tmp_path, ["c1", "c2"])
    row = next(line for line in lines if "| thd_db |" in line)
    assert row.count("-38 miss") == 2
    assert misses == 2


def test_run_without_log_fails(tmp_path):
    (tmp_path / "stab" / "c1").mkdir(parents=True)
    with pytest.raises(MeasureError):
        collect.table(tmp_path, ["c1"])
