#-------------------------------------------------------------------------------
# test_startup_slow.py  tests of startup_slow.ctl on made-up waveforms
#-------------------------------------------------------------------------------

from pathlib import Path

import pytest

from spicetest import ngspice

CTL = Path(__file__).resolve().parent.parent / "benches" / "startup_slow.ctl"

#---- ideal sources standing for the filter's nodes ----------------------------
# the supply ramps 0 -> 1.2 V over 200 us; time in us, one point a 0.5 us step


def pwl(points):
    return " ".join(f"{t}u {v}" for t, v in points)


def run(tmp_path, hold, iref_p):
    """Figures the control file prints for these waveforms: {name: value}."""
    deck = f"""* startup_slow.ctl test
vsup sup 0 pwl(0 0 200u 1.2 320u 1.2)
vhold hold 0 pwl({pwl(hold)})
vrn iref_n 0 pwl(0 0 200u 0.1 320u 0.1)
vrp iref_p 0 pwl({pwl(iref_p)})
r1 sup 0 1k
r2 hold 0 1k
r3 iref_n 0 1k
r4 iref_p 0 1k
.control
tran 0.5u 320u 0 0.5u
let tramp  = 200u
let sup    = v(sup)
let hold   = v(hold)
let iref_p = v(iref_p)
let iref_n = v(iref_n)
.include {CTL}
.endc
.end
"""
    _, figures = ngspice(tmp_path, deck)
    return {name: values[-1] for name, values in figures.items()}


# hold: up with the supply, released at 160 us (0.96 V)
HOLD_160 = [(0, 0), (160, 0.96), (160.5, 0), (320, 0)]
# pMOS share iref_p/iref_n, 0.5 at the end: a fifth of it until 100 us
# (0.6 V), all of it from there
ALIVE_100 = [(0, 0), (99.5, 0.2 * 0.5 * 0.0497), (100, 0.5 * 0.05), (200, 0.05), (320, 0.05)]


def test_release_above_alive(tmp_path):
    fig = run(tmp_path, HOLD_160, ALIVE_100)
    assert fig["release_v"] == pytest.approx(0.96, abs=0.005)
    assert fig["alive_v"] == pytest.approx(0.60, abs=0.005)
    assert fig["release_margin_mv"] == pytest.approx(360, abs=6)
    assert fig["hold_dips"] == 0


def test_release_below_alive_is_negative(tmp_path):
    # hold released at 80 us (0.48 V), alive at 150 us (0.9 V)
    hold = [(0, 0), (80, 0.48), (80.5, 0), (320, 0)]
    alive = [(0, 0), (149.5, 0.2 * 0.5 * 0.0747), (150, 0.5 * 0.075), (200, 0.05), (320, 0.05)]
    fig = run(tmp_path, hold, alive)
    assert fig["release_v"] == pytest.approx(0.48, abs=0.005)
    assert fig["alive_v"] == pytest.approx(0.90, abs=0.005)
    assert fig["release_margin_mv"] == pytest.approx(-420, abs=6)


def test_release_after_ramp_end(tmp_path):
    # released 30 us after the ramp's end: the full supply
    hold = [(0, 0), (200, 1.2), (230, 1.2), (230.5, 0), (320, 0)]
    fig = run(tmp_path, hold, ALIVE_100)
    assert fig["release_v"] == pytest.approx(1.2, abs=0.001)


def test_chatter_counted(tmp_path):
    # low for 2 us at 120 us, between assertion and release
    hold = [(0, 0), (120, 0.72), (120.5, 0), (122, 0), (122.5, 0.735), (160, 0.96), (160.5, 0), (320, 0)]
    fig = run(tmp_path, hold, ALIVE_100)
    assert fig["hold_dips"] >= 3
    assert fig["release_v"] == pytest.approx(0.96, abs=0.005)


def test_hold_never_released_gives_no_release_figure(tmp_path):
    hold = [(0, 0), (200, 1.2), (320, 1.2)]
    fig = run(tmp_path, hold, ALIVE_100)
    assert "release_v" not in fig and "release_margin_mv" not in fig and "hold_dips" not in fig


def test_bias_alive_only_at_the_end_fails_the_release(tmp_path):
    # iref_p stays at a fifth of its share until the end, then jumps
    alive = [(0, 0), (319, 0.2 * 0.5 * 0.1), (320, 0.05)]
    fig = run(tmp_path, HOLD_160, alive)
    assert fig["alive_v"] == pytest.approx(1.2, abs=0.001)
    assert fig["release_margin_mv"] == pytest.approx(-240, abs=6)


def test_no_reference_current_gives_no_release_figure(tmp_path):
    fig = run(tmp_path, HOLD_160, [(0, 0), (320, 0)])
    assert "release_margin_mv" not in fig
