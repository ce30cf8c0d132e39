#-------------------------------------------------------------------------------
# test_wells.py  wells_fwd.ctl on made-up node voltages
#-------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from spicetest import ngspice

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("wells", ROOT / "benches" / "wells.py")
wells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wells)

NODES = list(dict.fromkeys(n for _, *three in wells.DEVICES for n in three if n))
WELLS = {well for *_, well in wells.DEVICES}
FIRST = wells.DEVICES[0]    # ota3 unit 1 xmz: source xu1_cs over z
LAST = wells.DEVICES[-1]    # bias xrep: drain drep over vmid


#---- a hierarchy of ideal sources with the probes' names ----------------------

def hierarchy(levels):
    """Subcircuits without ports that give each dotted node path its
    waveform: {path: 'dc 0.5' or 'pwl(...)'}."""
    tree = {}
    for path, wave in levels.items():
        *insts, net = path.split(".")
        node = tree
        for inst in insts:
            node = node.setdefault(inst, {})
        node.setdefault(None, {})[net] = wave
    lines, count = [], [0]

    def emit(node):
        body = []
        for k, (net, wave) in enumerate(node.get(None, {}).items()):
            count[0] += 1
            body += [f"v{count[0]} {net} 0 {wave}", f"r{count[0]} {net} 0 1meg"]
        for inst, child in node.items():
            if inst is None:
                continue
            name = emit(child)
            body.append(f"{inst} {name}")
        count[0] += 1
        name = f"s{count[0]}"
        lines.extend([f".subckt {name}"] + body + [".ends"])
        return name

    top = tree.pop(None, {})
    insts = [f"{inst} {emit(child)}" for inst, child in tree.items()]
    top_lines = []
    for k, (net, wave) in enumerate(top.items()):
        top_lines += [f"vt{k} {net} 0 {wave}", f"rt{k} {net} 0 1meg"]
    return "\n".join(lines + insts + top_lines)


def run(tmp_path, levels, windows=((0, 10e-6),), ctl=None):
    """wells_fwd.ctl's figure for each window; the wells at 0.6 V, the other
    nodes at 0.5 V unless levels says otherwise."""
    waves = {node: "dc 0.6" if node in WELLS else "dc 0.5" for node in NODES}
    waves.update(levels)
    waves = {node: wave for node, wave in waves.items() if wave is not None}
    ctl = ctl or ROOT / "benches" / "wells_fwd.ctl"
    control = []
    for k, (start, stop) in enumerate(windows):
        control += [f"let wells_from = {start}", f"let wells_to = {stop}", f"set wells_name = fwd_{k}",
                    f".include {ctl}"]
    deck = "* wells_fwd.ctl test\n" + hierarchy(waves) + "\n.control\ntran 50n 10u\n" + "\n".join(control) + "\n.endc\n.end\n"
    return ngspice(tmp_path, deck)


def fwd(figures, k=0):
    assert len(figures.get(f"fwd_{k}", [])) == 1, figures
    return figures[f"fwd_{k}"][0]


#---- known answers ------------------------------------------------------------

def test_known_forward_bias(tmp_path):
    # the p conveyor's tail node ptl 250 mV over the wells of xpa and xpb
    _, figures = run(tmp_path, {"xdut.xcore.xcdu.ptl": "dc 0.85"})
    assert fwd(figures) == pytest.approx(250.0, abs=0.5)


def test_reverse_bias_prints_negative(tmp_path):
    # every source and drain 100 mV under its well
    _, figures = run(tmp_path, {})
    assert fwd(figures) == pytest.approx(-100.0, abs=0.5)


def test_swapped_sign_is_not_forward(tmp_path):
    # the well 250 mV over the source: reverse, not forward
    _, figures = run(tmp_path, {"xdut.xcore.xcdu.ptl": "dc 0.35"})
    assert fwd(figures) == pytest.approx(-100.0, abs=0.5)


@pytest.mark.parametrize("first,last", [(0.18, 0.32), (0.32, 0.18)])
def test_worst_of_two_in_both_orders(tmp_path, first, last):
    levels = {FIRST[1]: f"dc {0.6 + first}", LAST[2]: f"dc {0.6 + last}"}
    _, figures = run(tmp_path, levels)
    assert fwd(figures) == pytest.approx(320.0, abs=0.5)


def test_each_device_is_probed(tmp_path):
    # a 390 mV forward bias on any one junction is the figure
    for name, source, drain, well in (wells.DEVICES[4], wells.DEVICES[13], wells.DEVICES[-3]):
        node = drain or source
        _, figures = run(tmp_path, {node: "dc 0.99"})
        assert fwd(figures) == pytest.approx(390.0, abs=0.5), name


def test_window_holds_what_lies_inside(tmp_path):
    # 390 mV from 2 to 3 us only; windows before, across and after it
    pulse = "pwl(0 0.5 2u 0.5 2.01u 0.99 3u 0.99 3.01u 0.5 10u 0.5)"
    _, figures = run(tmp_path, {"xdut.xcore.xcdu.ntl": pulse},
                     windows=((0, 1.9e-6), (1.9e-6, 3.1e-6), (3.1e-6, 10e-6)))
    assert fwd(figures, 0) == pytest.approx(-100.0, abs=0.5)
    assert fwd(figures, 1) == pytest.approx(390.0, abs=0.5)
    assert fwd(figures, 2) == pytest.approx(-100.0, abs=0.5)


#---- what cannot be read gives no figure --------------------------------------

@pytest.mark.parametrize("node", [FIRST[1], "xdut.n", LAST[2]])
def test_missing_probe_gives_no_figure(tmp_path, node):
    text, figures = run(tmp_path, {node: None})
    assert "fwd_0" not in figures
    assert "could not be read" in text


def test_empty_window_gives_no_figure_after_a_good_one(tmp_path):
    _, figures = run(tmp_path, {"xdut.xcore.xcdu.ptl": "dc 0.85"}, windows=((0, 10e-6), (6e-6, 5e-6)))
    assert fwd(figures, 0) == pytest.approx(250.0, abs=0.5)
    assert "fwd_1" not in figures


def test_window_bounds_missing_gives_no_figure(tmp_path):
    ctl = tmp_path / "no_window.ctl"
    text = (ROOT / "benches" / "wells_fwd.ctl").read_text()
    ctl.write_text(text)
    deck_levels = {node: "dc 0.5" for node in NODES}
    deck = ("* no window\n" + hierarchy(deck_levels) + "\n.control\ntran 50n 10u\n"
            f"set wells_name = fwd_0\n.include {ctl}\n.endc\n.end\n")
    _, figures = ngspice(tmp_path, deck)
    assert "fwd_0" not in figures


#---- the committed files are the generator's ----------------------------------

def test_committed_files_are_generated():
    assert (ROOT / "benches" / "wells_fwd.ctl").read_text() == wells.fwd_ctl()
    assert (ROOT / "benches" / "wells_save.ctl").read_text() == wells.save_ctl()
