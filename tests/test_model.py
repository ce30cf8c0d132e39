#-------------------------------------------------------------------------------
# test_model.py  known answers and error signs of the model
#-------------------------------------------------------------------------------
import math
from dataclasses import replace

import numpy as np
import pytest

from coaxtune import blocks
from coaxtune import model as m

#---- design point ----------------------------------------------------------------
GMB = 26.3e-6
R1 = 60e3
C1 = 3.0e-12
C2 = 2.93e-12


def near_design(n=1, **errors):
    """The ideal state of eq. (5) with some error terms put back."""
    return replace(m.ideal_state(n, GMB, R1, C1, C2, f_ref=1.1e6 * math.sqrt(n)), **errors)

#---- known answers ------------------------------------------------------------------

@pytest.mark.parametrize("n", [1, 4])
def test_ideal_state_gives_eq5(n):
    f0, q = m.centre(near_design(n))
    f_ideal, q_ideal = m.ideal(n, GMB, R1, C1, C2)
    # by hand: sqrt(26.3 uS/(60 kOhm 3.0 pF 2.93 pF))/(2 pi) = 1.1239 MHz, Q = 1.2711
    assert f_ideal == pytest.approx(1.1239e6 * math.sqrt(n), rel=2e-4)
    assert q_ideal == pytest.approx(1.2711 * math.sqrt(n), rel=2e-4)
    assert f0 == pytest.approx(f_ideal, rel=1e-3)
    assert q == pytest.approx(q_ideal, rel=5e-3)


def test_ideal_state_gives_eq3_and_eq4():
    f = np.array([0.3e6, 1.1e6, 4e6])
    ibp, ilp, _, _ = m.solve(near_design(), f)
    s = 2j * math.pi * f
    d = R1 * C1 * C2 * s * s + C2 * s + GMB
    assert np.abs(ibp) == pytest.approx(np.abs(s * C2 / d), rel=1e-9)
    assert np.abs(ilp) == pytest.approx(np.abs(GMB / d), rel=1e-9)


def test_design_point_numbers():
    f0, q = m.ideal(1, 27.5e-6, 60e3, 2.9e-12, 3.3e-12)
    assert f0 == pytest.approx(1.10e6, rel=0.01)
    assert q == pytest.approx(1.2, rel=0.02)


#---- signs of the error terms ---------------------------------------------------------

def f0_of(state):
    return m.centre(state)[0]


def peak_gain(state):
    f = np.logspace(5.5, 7, 3000)
    return np.max(np.abs(m.solve(state, f)[0]))


def test_x_capacitance_lowers_f0():
    assert f0_of(near_design(c_wx=100e-15)) < f0_of(near_design()) * 0.99


def test_z_capacitance_lowers_f0():
    assert f0_of(near_design(c_wz=100e-15)) < f0_of(near_design()) * 0.99


def test_zin_n_real_part_lowers_f0():
    assert f0_of(near_design(z_n=2000 + 0j)) < f0_of(near_design()) * 0.995


def test_gm_lag_raises_the_bandpass_peak():
    lag = GMB * np.exp(-1j * math.radians(2.0))
    lead = GMB * np.exp(1j * math.radians(2.0))
    base = peak_gain(near_design())
    assert base == pytest.approx(1.0, rel=1e-3)
    assert peak_gain(near_design(gm=complex(lag))) > base * 1.03
    assert peak_gain(near_design(gm=complex(lead))) < base * 0.97


def test_norton_source_takes_signal_but_keeps_f0():
    loaded = near_design(z_p=complex(500, 200), r_src=50e3, c_src=1e-12)
    assert peak_gain(loaded) < peak_gain(near_design())
    assert f0_of(loaded) == pytest.approx(f0_of(near_design()), rel=2e-3)


#---- switches (R17, R31) -------------------------------------------------------------

def test_switch_gm_known_answer():
    # 30 uS a unit, 2 %/V over 1 kOhm * 20 uA = 20 mV: 0.04 % lost; 0.1 uS off
    sw = m.Switch(g_unit=30e-6, sens=0.02, r_on=1e3, i_tail=20e-6, g_off=0.1e-6)
    assert sw.drop() == pytest.approx(0.020)
    assert sw.loss() == pytest.approx(4e-4)
    assert sw.gm(1) == pytest.approx(30e-6 * (1 - 4e-4) + 3 * 0.1e-6)
    assert sw.gm(4) == pytest.approx(4 * 30e-6 * (1 - 4e-4))


def test_switch_terms_put_back_the_measured_gm(block_figures):
    ota = block_figures()[0]
    sw, residual = blocks.switch_terms(ota)
    assert sw.drop() == pytest.approx(18.7e-3, rel=1e-3)
    assert 0 < sw.loss() < 0.01
    assert sw.gm(4) == pytest.approx(4 * 26.29e-6, rel=1e-4)
    assert residual < 1e-6


@pytest.mark.parametrize("scale", [5.0, 20.0])
def test_on_resistance_moves_f0_as_predicted(scale, block_figures):
    """R31: the switch's on-resistance acts. f0 goes as sqrt(gm), so scaling
    r_on moves f0(4) by sqrt((1 - k L)/(1 - L)) with L the loss today."""
    ota, cdu, bias, pas, wires = block_figures()
    sw, _ = blocks.switch_terms(ota)
    base, _, _ = blocks.states(ota, cdu, bias, pas, wires)
    worse = replace(sw, r_on=scale * sw.r_on)
    moved, _, _ = blocks.states(ota, cdu, bias, pas, wires, switch=worse)
    loss = sw.loss()
    predicted = math.sqrt((1 - scale * loss) / (1 - loss)) - 1
    shift = m.centre(moved[4])[0] / m.centre(base[4])[0] - 1
    assert predicted < -1e-3
    assert shift == pytest.approx(predicted, rel=0.05)


def test_tail_current_moves_f0_with_the_drop(block_figures):
    ota, cdu, bias, pas, wires = block_figures()
    sw, _ = blocks.switch_terms(ota)
    base, _, _ = blocks.states(ota, cdu, bias, pas, wires)
    more, _, _ = blocks.states(ota, cdu, bias, pas, wires, switch=replace(sw, i_tail=10 * sw.i_tail))
    less, _, _ = blocks.states(ota, cdu, bias, pas, wires, switch=replace(sw, r_on=0.0))
    assert m.centre(more[1])[0] < m.centre(base[1])[0] < m.centre(less[1])[0]


def test_off_unit_leakage_raises_f0_n1_and_lowers_ratio(block_figures):
    ota, cdu, bias, pas, wires = block_figures()
    leaky = dict(ota)
    for n in m.STATES:
        leaky[f"gm_n{n}"] = 26.29 * n + 0.5 * (4 - n)
    base, sw, _ = blocks.states(ota, cdu, bias, pas, wires)
    more, sw_leak, _ = blocks.states(leaky, cdu, bias, pas, wires)
    assert sw_leak.g_off == pytest.approx(0.5e-6, rel=0.01)
    assert sw.g_off == pytest.approx(0.0, abs=1e-9)
    assert f0_of(more[1]) > f0_of(base[1])
    assert f0_of(more[4]) / f0_of(more[1]) < f0_of(base[4]) / f0_of(base[1])


#---- supply ripple --------------------------------------------------------------------

def test_vmid_ripple_grows_with_n(block_figures):
    model, _, _ = blocks.states(*block_figures())
    psr = [m.psr_pct(model[n], m.centre(model[n])[0]) for n in (1, 4)]
    assert 0 < psr[0] < psr[1]


def test_vmid_ripple_through_ota3_reference_is_n_gm_v():
    """With vmid alone rippling and no node but the OTA3 reference's, the
    output at f0 is about n gm v (the review's R2: n gmb dominates at n=4)."""
    st = near_design(4)
    f0 = f0_of(st)
    out = abs(m.solve(st, [f0], i_in=0.0, v_mid=1e-3)[0][0])
    assert out == pytest.approx(math.hypot(4 * GMB, 2 * math.pi * f0 * C1) * 1e-3, rel=0.05)
