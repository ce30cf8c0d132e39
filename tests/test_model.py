#-------------------------------------------------------------------------------
# test_model.py  known answers, error signs, broken block runs
#-------------------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from coaxtune import model as m

CASES = Path(__file__).parent / "cases"

#---- design point ----------------------------------------------------------------
GMB = 26.3e-6
R1 = 60e3
C1 = 3.0e-12
C2 = 2.93e-12


def near_design(n=1, **errors):
    """The ideal state of eq. (5) with some error terms put back."""
    return replace(m.ideal_state(n, GMB, R1, C1, C2, f_ref=1.1e6 * math.sqrt(n)), **errors)


def block_figures():
    """Figures of the ota3, cdu, bias and passives runs, typed in from the
    model bench at tt (rounded), so that states() can be fed without ngspice."""
    ota, cdu, bias, pas = {}, {}, {}, {}
    for n in m.STATES:
        ota.update({f"gm_n{n}": 26.29 * n, f"ph_n{n}_deg": -0.01 * n, f"ilp_gain_n{n}": 0.994,
                    f"gout_n{n}_us": 0.21 * n, f"cout_n{n}_ff": 30.0, f"gin_z_n{n}_us": 0.03,
                    f"cin_z_n{n}_ff": 260.0 + 15 * n, f"isup_n{n}_re_na": 1.9 * n, f"isup_n{n}_im_na": 1.5 * n})
        w = 2 * math.pi * m.F_REF[n] * 1e6
        cdu.update({f"zin_p_n{n}_re_ohm": 433.0, f"zin_p_n{n}_im_ohm": 172.0, f"zin_n_n{n}_re_ohm": 1400.0,
                    f"zin_n_n{n}_im_ohm": 396.0, f"g_p_n{n}_re": 0.994, f"g_p_n{n}_im": 0.003,
                    f"g_n_n{n}_re": 1.0, f"g_n_n{n}_im": -0.001, f"g_zc_n{n}_re": 1.01, f"g_zc_n{n}_im": 0.007,
                    f"y_x_n{n}_re_us": 0.18, f"y_x_n{n}_im_us": 0.06, f"y_z_n{n}_re_us": 0.15, f"y_z_n{n}_im_us": 0.08})
        bias.update({f"vmid_n{n}_re": -0.0135 / n, f"vmid_n{n}_im": -0.0019})
        pas.update({f"r1_ys_n{n}_re_us": 16.664, f"r1_ys_n{n}_im_us": 0.0, f"r1_ye_n{n}_re_us": 0.0,
                    f"r1_ye_n{n}_im_us": w * 16.4e-15, f"c1_y_n{n}_re_us": 0.0, f"c1_y_n{n}_im_us": w * 2.845e-12,
                    f"c2_y_n{n}_re_us": 0.0, f"c2_y_n{n}_im_us": w * 2.73e-12})
    ota.update({"tg_drop_u4_mv": 18.7, "tg_weak_u4_mv": 60.0, "gm_weak_n4": 105.10})
    wires = {"cwx": 30e-15, "cwz": 100e-15, "cwn": 30e-15, "cwi": 50e-15}
    return ota, cdu, bias, pas, wires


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


def test_tg_drop_lowers_gm():
    ota = block_figures()[0]
    sw = m.switch_terms(ota)
    assert sw.loss > 0
    worse = dict(ota, gm_weak_n4=104.0)
    assert m.switch_terms(worse).loss > sw.loss
    model, _ = m.states(*block_figures())
    assert abs(model[4].gm) < 4 * sw.g_on / (1 - sw.loss)


def test_off_unit_leakage_raises_f0_n1_and_lowers_ratio():
    ota, cdu, bias, pas, wires = block_figures()
    leaky = dict(ota)
    for n in m.STATES:
        leaky[f"gm_n{n}"] = 26.29 * n + 0.5 * (4 - n)
    base, sw = m.states(ota, cdu, bias, pas, wires)
    more, sw_leak = m.states(leaky, cdu, bias, pas, wires)
    assert sw_leak.g_off == pytest.approx(0.5e-6, rel=0.01)
    assert sw.g_off == pytest.approx(0.0, abs=1e-9)
    assert f0_of(more[1]) > f0_of(base[1])
    assert f0_of(more[4]) / f0_of(more[1]) < f0_of(base[4]) / f0_of(base[1])


def test_weak_pass_that_lowers_the_drop_fails():
    ota = dict(block_figures()[0], tg_weak_u4_mv=10.0)
    with pytest.raises(m.ModelError):
        m.switch_terms(ota)


def test_vmid_ripple_grows_with_n():
    model, _ = m.states(*block_figures())
    psr = [m.psr_pct(model[n], m.centre(model[n])[0]) for n in (1, 4)]
    assert 0 < psr[0] < psr[1]


def test_vmid_ripple_through_ota3_reference_is_n_gm_v():
    """With vmid alone rippling and no node but the OTA3 reference's, the
    output at f0 is about n gm v (the review's R2: n gmb dominates at n=4)."""
    st = near_design(4)
    f0 = f0_of(st)
    out = abs(m.solve(st, [f0], i_in=0.0, v_mid=1e-3)[0][0])
    assert out == pytest.approx(math.hypot(4 * GMB, 2 * math.pi * f0 * C1) * 1e-3, rel=0.05)


#---- block runs: broken input must fail --------------------------------------------------

@pytest.mark.parametrize("name", ["model_garbled.txt", "model_repeated.txt", "model_nan.txt", "absent.log"])
def test_broken_block_run_fails(name):
    with pytest.raises(m.ModelError):
        m.read_figures(CASES / name)


def test_empty_block_run_fails(tmp_path):
    path = tmp_path / "ota3_gm.log"
    path.write_text("ngspice stopped before printing anything\n")
    with pytest.raises(m.ModelError):
        m.read_figures(path)


@pytest.mark.parametrize("which,name", [(0, "gm_n3"), (0, "cin_z_n2_ff"), (1, "zin_n_n4_im_ohm"), (2, "vmid_n1_re"), (3, "c2_y_n1_im_us")])
def test_missing_figure_fails(which, name):
    runs = list(block_figures())
    runs[which] = {k: v for k, v in runs[which].items() if k != name}
    with pytest.raises(m.ModelError):
        m.states(*runs)


def test_runtime_copy_replaces_models_and_cells(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* t\n.param vdd=1.2\n.lib cornerMOSlv.lib mos_tt\n.include ../../cells/ota3.spice\n"
                    ".control\nlet a = v(xo.xu1.cs)\n.endc\n.end\n")
    flat = m.runtime_copy(deck, "H", "N", flat=True)
    assert ".lib" not in flat and "ota3.spice" not in flat and ".param vdd" not in flat
    assert flat.index(".include H") < flat.index(".include N")
    assert "v(xo.xu1_cs)" in flat
    assert "v(xo.xu1.cs)" in m.runtime_copy(deck, "H", "N", flat=False)


def test_runtime_copy_without_model_lines_fails(tmp_path):
    deck = tmp_path / "d.sp"
    deck.write_text("* t\nr1 a 0 1k\n.end\n")
    with pytest.raises(m.ModelError):
        m.runtime_copy(deck, "H", "N", flat=True)


def test_extraction_is_told_from_the_schematic(tmp_path):
    flat, schem = tmp_path / "f.spice", tmp_path / "s.spice"
    flat.write_text("* ota3, extracted by Magic\n.subckt ota3 vdd vss\nX0 a b c d sg13_lv_pmos\n.ends\n")
    schem.write_text(".subckt ota3_unit vdd vss\n.ends\n.subckt ota3 vdd vss\nxu1 vdd vss ota3_unit\n.ends\n")
    assert m.is_extracted(flat) and not m.is_extracted(schem)
    assert "extracted by Magic" in m.ota3_source(flat)
    none = tmp_path / "n.spice"
    none.write_text(".subckt cdu a b\n.ends\n")
    with pytest.raises(m.ModelError):
        m.is_extracted(none)


def test_top_level_passives_are_read():
    devices, wires = m.top_elements()
    assert "rppd" in devices["xr1"] and "cap_cmim" in devices["xc1"]
    assert wires["cwz"] == pytest.approx(100e-15)


#---- Monte Carlo -------------------------------------------------------------------------

def test_gm_spread_known_answer():
    rng = np.random.default_rng(1)
    samples = []
    for _ in range(4000):
        c, u = rng.normal(0, 0.01), rng.normal(0, 0.03, 4)
        g = 26.3 * (1 + c + u)
        samples.append({"gm_n1": g[0], "gm_n4": g.sum()})
    common, unit = m.gm_spread(samples)
    assert unit == pytest.approx(0.03, rel=0.1)
    assert common == pytest.approx(0.01, rel=0.35)


def test_gm_spread_refuses_samples_without_mismatch():
    with pytest.raises(m.ModelError):
        m.gm_spread([{"gm_n1": 26.3, "gm_n4": 105.2}] * 5)
    with pytest.raises(m.ModelError):
        m.gm_spread([{"gm_n1": 26.3, "gm_n4": 105.2}])


def write_samples(folder, texts):
    for k, text in enumerate(texts, 1):
        run = folder / f"tt_sample_{k}"
        run.mkdir()
        (run / "run.log").write_text(text)
    (folder / "extract.log").write_text("no figures here\n")


def test_mismatch_samples_read_each_sample_once(tmp_path):
    write_samples(tmp_path, ["gm_n1 = 30.2\ngm_n4 = 121.0\n", "gm_n1 = 32.4\ngm_n4 = 128.8\n"])
    samples = m.mismatch_samples(tmp_path)
    assert [s["gm_n1"] for s in samples] == [30.2, 32.4]
    assert [s["gm_n4"] for s in samples] == [121.0, 128.8]


@pytest.mark.parametrize("bad", ["gm_n1 = 30.2\n", "gm_n1 = 30.2\ngm_n4 = nan\n",
                                 "gm_n1 = 30.2\ngm_n1Note: Starting dynamic gmin stepping\n_n4 = 121.0\n"])
def test_mismatch_samples_refuse_a_garbled_sample(tmp_path, bad):
    write_samples(tmp_path, ["gm_n1 = 30.2\ngm_n4 = 121.0\n", bad])
    with pytest.raises(m.ModelError):
        m.mismatch_samples(tmp_path)


def test_mismatch_samples_refuse_an_empty_folder(tmp_path):
    (tmp_path / "extract.log").write_text("gm_n1 = 30.2\ngm_n4 = 121.0\n")
    with pytest.raises(m.ModelError):
        m.mismatch_samples(tmp_path)


def test_monte_carlo_nominal_and_spread():
    model = {n: near_design(n) for n in m.STATES}
    f1, ratio = m.monte_carlo(model, 0.0, 0.0, count=200)
    # passives alone: R1 and both C (together) at 3.33 % give f0 about 4.1 %
    assert np.median(f1) == pytest.approx(1.1239e6, rel=0.01)
    assert np.std(f1) / np.mean(f1) == pytest.approx(math.sqrt(1 / 4 + 1) * m.PASSIVE_SIGMA, rel=0.2)
    assert ratio == pytest.approx(2.0, rel=2e-3)
    _, spread = m.monte_carlo(model, 0.0, 0.04, count=400)
    assert 0.01 < np.std(spread) / 2.0 < 0.03


def test_cdu_x_load_matches_the_block_run():
    deck = (m.ROOT / "benches" / "blocks" / "cdu_zin.sp").read_text().splitlines()
    line = next(l for l in deck if l.split()[:3] == ["c1", "xl", "0"])
    assert m.si(line.split()[3]) == pytest.approx(m.CDU_X_LOAD)
