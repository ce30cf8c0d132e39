#-------------------------------------------------------------------------------
# test_flow.py  flow report parser and netlist writer
#-------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "flow" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


report  = load("report")
netlist = load("netlist")

STA     = (CASES / "flow_sta_slow.txt").read_text()
DRC_TWO = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal2.S\n  srcs: net3\n"
ROUTE_0 = "[INFO DRT-0199]   Number of violations = 4.\n[INFO DRT-0199]   Number of violations = 0.\n"
ROUTE_2 = "[INFO DRT-0199]   Number of violations = 2.\n"
ANT_1   = "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
ANT_0   = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"


def figures(lines):
    out = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        out.setdefault(name, []).append(float(value))
    return out


#---- known answers -------------------------------------------------------------
def test_slow_log_known_answer():
    got = figures(report.figures("", ROUTE_0, ANT_0, [("slow", STA)]))
    assert got["violations"] == [0]
    assert got["setup_slack_ns"] == [pytest.approx(3.3629, abs=1e-4)]
    assert got["hold_slack_ns"] == [pytest.approx(0.5258, abs=1e-4)]
    assert got["derate_pct"] == [5]
    # en[2] against en_b[2]: 3.485228 - 3.471308 late, 0.561950 - 0.525777 early
    assert got["skew_en2_slow_ns"] == [pytest.approx(0.0362, abs=1e-4)]


def test_drc_and_antenna_add():
    got = figures(report.figures(DRC_TWO, ROUTE_2, ANT_1, [("slow", STA)]))
    assert got["violations"] == [3]


def test_each_corner_printed():
    fast = STA.replace("slack_min en[3] 0.584598", "slack_min en[3] -0.250000")
    got = figures(report.figures("", ROUTE_0, ANT_0, [("slow", STA), ("fast", fast)]))
    assert got["hold_slack_ns"] == [pytest.approx(0.5258, abs=1e-4), pytest.approx(-0.25)]
    assert got["hold_slack_fast_ns"] == [pytest.approx(-0.25)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    lines = [l for l in STA.splitlines() if l.startswith("slack_")]
    lines = [l.replace("slack_max en_b[1] 3.411913", "slack_max en_b[1] -1.5") for l in lines]
    text = "derate_pct 5.0\n" + "\n".join(lines[::order]) + "\n"
    got = figures(report.figures("", ROUTE_0, ANT_0, [("slow", text)]))
    assert got["setup_slack_ns"] == [-1.5]


#---- garbled or missing input fails --------------------------------------------
@pytest.mark.parametrize("bad", ["1e30", "1.0e+30", "INF", "-inf", "nan", "3.2ns"])
def test_slack_not_finite_fails(bad):
    text = STA.replace("slack_max en[1] 3.364197", f"slack_max en[1] {bad}")
    with pytest.raises(report.ReportError):
        report.figures("", ROUTE_0, ANT_0, [("slow", text)])


@pytest.mark.parametrize("text", [
    "",
    "derate_pct 5.0\n",
    STA.replace("slack_min en[1] 0.613524\n", ""),
    STA.replace("slack_max en_b[3]", "slack_max en_x[3]").replace("slack_min en_b[3]", "slack_min en_x[3]"),
    STA.replace("derate_pct 5.0\n", ""),
])
def test_garbled_timing_fails(text):
    with pytest.raises(report.ReportError):
        report.figures("", ROUTE_0, ANT_0, [("slow", text)])


def test_route_log_must_agree():
    with pytest.raises(report.ReportError):
        report.figures(DRC_TWO, ROUTE_0, ANT_0, [("slow", STA)])
    with pytest.raises(report.ReportError):
        report.figures("", "no count here\n", ANT_0, [("slow", STA)])


def test_antenna_log_must_count():
    with pytest.raises(report.ReportError):
        report.figures("", ROUTE_0, "[INFO ANT-0002] Found 0 net violations.\n", [("slow", STA)])


def test_derates_must_agree():
    fast = STA.replace("derate_pct 5.0", "derate_pct 0.0")
    with pytest.raises(report.ReportError):
        report.figures("", ROUTE_0, ANT_0, [("slow", STA), ("fast", fast)])


def test_missing_report_exits_nonzero(tmp_path, capsys):
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "route.log").write_text(ROUTE_0)
    (tmp_path / "ant.log").write_text(ANT_0)
    args = ["report.py", str(tmp_path / "drc.rpt"), str(tmp_path / "route.log"), str(tmp_path / "ant.log")]
    assert report.main(args + [f"slow={CASES / 'flow_sta_slow.txt'}"]) == 0
    assert report.main(args + [f"slow={tmp_path / 'absent.log'}"]) == 1
    assert report.main(args + [str(CASES / "flow_sta_slow.txt")]) == 1
    assert report.main(args) == 2


#---- netlist -------------------------------------------------------------------
KIT = """.subckt sg13g2_inv_1 Y A VDD VSS
.subckt sg13g2_buf_1 X A VDD VSS
.subckt sg13g2_nor2_1 Y A B VDD VSS
.subckt sg13g2_antennanp A VDD VSS
.subckt sg13g2_fill_2 VDD VSS
"""

GATES = """module band_select (en, en_b, nsel);
 output [3:1] en; output [3:1] en_b; input [1:0] nsel;
 wire net1;
 sg13g2_nor2_1 _4_ (.A(nsel[1]), .B(nsel[0]), .Y(en_b[1]));
 sg13g2_inv_1 _5_ (.Y(en[1]), .A(en_b[1]));
 sg13g2_buf_1 output2 (.A(nsel[1]), .X(en[2]));
 sg13g2_inv_1 _6_ (.A(nsel[1]), .Y(en_b[2]));
 sg13g2_buf_1 output3 (.A(nsel[0]), .X(en[3]));
 sg13g2_inv_1 _7_ (.A(nsel[0]), .Y(en_b[3]));
 sg13g2_antennanp ANTENNA_1 (.A(nsel[0]));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
"""


def test_netlist_maps_ports_and_pin_order():
    text = netlist.spice(GATES, KIT)
    lines = text.splitlines()
    assert lines[0].startswith("* generated by flow/netlist.py")
    assert ".subckt band_select vdd vss nsel1 nsel0 en1 en2 en3 en1b en2b en3b" in lines
    rows = {l.split()[0]: l.split() for l in lines if l.startswith("x")}
    assert rows["x4"] == ["x4", "en1b", "nsel1", "nsel0", "vdd", "vss", "sg13g2_nor2_1"]
    assert rows["x6"] == ["x6", "en2b", "nsel1", "vdd", "vss", "sg13g2_inv_1"]
    assert rows["xANTENNA_1"] == ["xANTENNA_1", "nsel0", "vdd", "vss", "sg13g2_antennanp"]
    assert "sg13g2_fill_2" not in text


@pytest.mark.parametrize("change", [
    ("sg13g2_inv_1 _7_", "sg13g2_inv_9 _7_"),
    (" sg13g2_inv_1 _7_ (.A(nsel[0]), .Y(en_b[3]));\n", " assign en_b[3] = ~nsel[0];\n"),
    (" sg13g2_inv_1 _7_ (.A(nsel[0]), .Y(en_b[3]));\n", ""),
    (".Y(en_b[2])", ""),
    ("module band_select", "module other"),
    ("sg13g2_buf_1 output3 (", "sg13g2_buf_1 output3 ((("),
])
def test_netlist_garbled_fails(change):
    with pytest.raises(netlist.NetlistError):
        netlist.spice(GATES.replace(*change), KIT)
