#-------------------------------------------------------------------------------
# test_measure.py  short tests of coaxtune.measure
#-------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from coaxtune import measure as m

CASES = Path(__file__).parent / "cases"


def bandpass(freq, f0, q):
    s = 2j * math.pi * np.asarray(freq)
    w0 = 2 * math.pi * f0
    return np.abs(s * w0 / q / (s * s + s * w0 / q + w0 * w0))


#---- tables -------------------------------------------------------------------

def test_table_reads_names_and_numbers():
    table = m.load_table(CASES / "table_good.txt")
    assert list(table) == ["frequency", "bp"]
    assert table["bp"][1] == pytest.approx(0.5)


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_short_row.txt", "table_no_header.txt", "absent.txt"])
def test_table_refuses_broken_input(name):
    with pytest.raises(m.MeasureError):
        m.load_table(CASES / name)


def test_table_refuses_nan(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency bp\n1e6 nan\n2e6 1\n")
    with pytest.raises(m.MeasureError):
        m.load_table(path)


def test_missing_column_fails():
    with pytest.raises(m.MeasureError):
        m.column(m.load_table(CASES / "table_good.txt"), "lp")


#---- centre frequency and tuning ----------------------------------------------

@pytest.mark.parametrize("f0,q", [(1.1e6, 1.2), (2.2e6, 2.4), (0.83e6, 0.9)])
def test_peak_frequency_known_bandpass(f0, q):
    freq = np.logspace(5, 7.5, 201)  # about 3 % a step
    assert m.peak_frequency(freq, bandpass(freq, f0, q)) == pytest.approx(f0, rel=2e-3)


@pytest.mark.parametrize("q", [0.9, 1.2, 2.4])
def test_quality_factor_known(q):
    freq = np.logspace(5, 7.5, 401)
    assert m.quality_factor(freq, bandpass(freq, 1.1e6, q)) == pytest.approx(q, rel=5e-3)


def test_quality_factor_edge_outside_fails():
    freq = np.logspace(5.9, 6.2, 60)
    with pytest.raises(m.MeasureError):
        m.quality_factor(freq, bandpass(freq, 1.1e6, 0.9))


def test_peak_at_sweep_edge_fails():
    freq = np.logspace(6.5, 7, 50)
    with pytest.raises(m.MeasureError):
        m.peak_frequency(freq, bandpass(freq, 1.1e6, 1.2))


@pytest.mark.parametrize("freq,mag", [([1, 2], [1, 2]), ([1, 3, 2], [1, 2, 1]), ([1, 2, 3], [1, -2, 1]), ([1, 2, 3], [1, float("nan"), 1])])
def test_peak_refuses_garbled(freq, mag):
    with pytest.raises(m.MeasureError):
        m.peak_frequency(freq, mag)


def test_tuning_ratio_and_law():
    f0 = 1.1e6
    ratio, law = m.tuning([f0, f0 * math.sqrt(2), f0 * math.sqrt(3) * 0.9, f0 * 2.2])
    assert ratio == pytest.approx(2.2)
    assert law == pytest.approx([1.0, 0.9, 1.1])


def test_tuning_order_matters():
    ratio, _ = m.tuning([2.2e6, 1.8e6, 1.5e6, 1.1e6])
    assert ratio == pytest.approx(0.5)


@pytest.mark.parametrize("f0s", [[1e6, 2e6, 3e6], [1e6, 0, 2e6, 3e6], [1e6, float("nan"), 2e6, 3e6]])
def test_tuning_refuses_bad(f0s):
    with pytest.raises(m.MeasureError):
        m.tuning(f0s)


def test_magnitude_at_outside_fails():
    with pytest.raises(m.MeasureError):
        m.magnitude_at([1e6, 2e6], [1, 1], 3e6)


#---- tones, gain, selectivity and THD -----------------------------------------

def uneven_time(stop, points, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, points)
    return np.concatenate(([0], np.cumsum(steps) * stop / steps.sum()))


def test_tone_amplitude_and_phase():
    f = 1.1e6
    t = uneven_time(20e-6, 20000)
    y = 1e-6 * np.sin(2 * math.pi * f * t) + 0.3e-6 * np.sin(2 * math.pi * 3 * f * t) + 4e-6
    a1 = m.tone(t, y, f, 2e-6, 15)
    a3 = m.tone(t, y, 3 * f, 2e-6, 45)
    assert abs(a1) == pytest.approx(1e-6, rel=1e-3)
    assert abs(a3) == pytest.approx(0.3e-6, rel=1e-3)
    assert m.gain_db(abs(a1), abs(a3)) == pytest.approx(20 * math.log10(1 / 0.3), abs=0.01)


def test_gain_sign():
    assert m.gain_db(2e-6, 1e-6) == pytest.approx(6.0206, abs=1e-3)
    assert m.gain_db(1e-6, 2e-6) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("start,cycles", [(-1e-6, 5), (2e-6, 100), (2e-6, 2.5)])
def test_tone_window_outside_or_fractional_fails(start, cycles):
    t = uneven_time(20e-6, 5000)
    with pytest.raises(m.MeasureError):
        m.tone(t, np.sin(2 * math.pi * 1e6 * t), 1e6, start, cycles)


def test_tone_too_coarse_fails():
    t = np.linspace(0, 20e-6, 30)
    with pytest.raises(m.MeasureError):
        m.tone(t, np.sin(2 * math.pi * 1e6 * t), 1e6, 1e-6, 10)


@pytest.mark.parametrize("hd3", [0.01, 0.001])
def test_thd_known(hd3):
    f = 2.2e6
    t = uneven_time(12e-6, 30000)
    y = 2e-6 * (np.sin(2 * math.pi * f * t) + hd3 * np.sin(2 * math.pi * 3 * f * t + 0.4))
    assert m.thd_db(t, y, f, 1e-6, 20) == pytest.approx(20 * math.log10(hd3), abs=0.05)


def test_thd_of_pure_tone_is_refused_only_if_exactly_zero():
    t = np.linspace(0, 10e-6, 20001)
    with pytest.raises(m.MeasureError):
        m.thd_db(t, np.zeros_like(t), 1e6, 1e-6, 5)


#---- loop gain and phase margin -----------------------------------------------

def two_pole(freq, a0, p1, p2):
    s = 2j * math.pi * np.asarray(freq)
    return a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2)))


def exact_margin(a0, p1, p2):
    # |T| = 1 solved numerically on a fine grid, then the exact phase there.
    f = np.logspace(0, 12, 2_000_001)
    t = two_pole(f, a0, p1, p2)
    k = np.argmin(abs(abs(t) - 1))
    return 180 + math.degrees(np.angle(t[k]))


@pytest.mark.parametrize("p2", [1e7, 3e7, 1e8])
def test_phase_margin_two_pole(p2):
    freq = np.logspace(2, 10, 801)
    t = two_pole(freq, 1000, 1e4, p2)
    assert m.phase_margin(freq, t) == pytest.approx(exact_margin(1000, 1e4, p2), abs=0.3)


def crossing_twice(first_phase, second_phase):
    """|T| falls through 1 at 1 MHz, rises above it, falls again at 10 MHz,
    with the given phases (degrees) held flat around each crossing."""
    freq = np.logspace(4, 9, 501)
    magnitude = np.where(freq < 1e6, 10.0, np.where(freq < 3e6, 0.5, np.where(freq < 1e7, 2.0, 0.2)))
    phase = np.where(freq < 2e6, first_phase, second_phase)
    phase = np.where(freq < 1e5, -5.0, phase)
    return freq, magnitude * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first,second,worst_margin", [(-120, -150, 30), (-150, -120, 30), (-100, -100, 80)])
def test_phase_margin_picks_worst_crossing_in_both_orders(first, second, worst_margin):
    freq, t = crossing_twice(first, second)
    assert m.phase_margin(freq, t) == pytest.approx(worst_margin, abs=1e-6)


def test_phase_margin_positive_feedback_fails():
    freq = np.logspace(2, 10, 801)
    with pytest.raises(m.MeasureError):
        m.phase_margin(freq, -two_pole(freq, 1000, 1e4, 1e8))


def test_phase_margin_no_crossing_fails():
    freq = np.logspace(2, 5, 100)
    with pytest.raises(m.MeasureError):
        m.phase_margin(freq, two_pole(freq, 1000, 1e4, 1e8))
    with pytest.raises(m.MeasureError):
        m.phase_margin(freq, two_pole(freq, 0.5, 1e4, 1e8))


def test_tian_known_loop():
    # A VCVS of gain -A behind Ro drives a load RL that feeds its input:
    # T = A RL / (Ro + RL). Voltage run: v_load = 1, v_drive = -A - Ro/RL.
    # Current run: forward = v/RL, return = -v (1 + A)/Ro.
    for a, ro, rl in ((10, 1, 1), (100, 2e3, 5e3), (3, 5e3, 1e3)):
        v = 1.0
        t = m.tian_loop_gain(-a - ro / rl, 1.0, -v * (1 + a) / ro, v / rl)
        assert complex(t).real == pytest.approx(a * rl / (ro + rl), rel=1e-9)


def test_tian_swapped_sides_is_not_the_loop():
    t = m.tian_loop_gain(1.0, -11.0, 1.0, -11.0)
    assert complex(t).real != pytest.approx(5.0, rel=0.05)


def test_tian_refuses_dead_probe():
    with pytest.raises(m.MeasureError):
        m.tian_loop_gain([1], [0], [1], [1])


def test_worst_both_orders():
    assert m.worst([3.0, 1.0, 2.0], min) == 1.0
    assert m.worst([1.0, 3.0, 2.0], min) == 1.0
    assert m.worst([3.0, 1.0], max) == 3.0
    assert m.worst([1.0, 3.0], max) == 3.0
    with pytest.raises(m.MeasureError):
        m.worst([], min)
    with pytest.raises(m.MeasureError):
        m.worst([1.0, float("nan")], min)


#---- the post steps on made-up run folders ------------------------------------

def write(path, names, *columns):
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def test_post_ac_known(tmp_path):
    freq = np.logspace(5.5, 7, 301)
    f0s = [1.1e6, 1.1e6 * 1.4, 1.1e6 * 1.7, 2.2e6]
    for n, f0 in enumerate(f0s, start=1):
        write(tmp_path / f"ac_n{n}.txt", ["frequency", "bp"], freq, bandpass(freq, f0, 1.2))
        # ripple output: 2 % of a 2 uA input's output, flat
        write(tmp_path / f"psr_n{n}.txt", ["frequency", "bp"], freq, np.full_like(freq, 0.02 * 2e-6))
    lines = dict(line.split(" = ") for line in m.post_ac(tmp_path) if not line.startswith(("psr_pct", "law ")))
    assert float(lines["f0_n1_mhz"]) == pytest.approx(1.1, rel=2e-3)
    assert float(lines["f0_ratio"]) == pytest.approx(2.0, rel=3e-3)
    assert float(lines["law_n2"]) == pytest.approx(1.4 / math.sqrt(2), rel=3e-3)
    assert float(lines["psr_n4_pct"]) == pytest.approx(2.0, rel=1e-2)


def test_post_ac_missing_state_fails(tmp_path):
    freq = np.logspace(5.5, 7, 301)
    for n in (1, 2, 3):
        write(tmp_path / f"ac_n{n}.txt", ["frequency", "bp"], freq, bandpass(freq, 1.1e6 * n ** 0.5, 1.2))
        write(tmp_path / f"psr_n{n}.txt", ["frequency", "bp"], freq, np.full_like(freq, 1e-9))
    with pytest.raises(m.MeasureError):
        m.post_ac(tmp_path)


def test_post_steps_known(tmp_path):
    f0s = [1.1e6, 1.5e6, 1.9e6, 2.2e6]
    t = uneven_time(80e-6, 120000)
    y = np.zeros_like(t)
    rows = []
    for k, f0 in enumerate(f0s):
        start, cycles = k * 20e-6 + 8e-6, int(8e-6 * f0)
        inside = (t >= k * 20e-6) & (t < (k + 1) * 20e-6)
        gain = 10 ** (0.5 / 20) if k == 2 else 1.0
        y[inside] = 1e-6 * gain * np.sin(2 * math.pi * f0 * t[inside]) + 0.25e-6 * np.sin(2 * math.pi * 3 * f0 * t[inside])
        rows.append((k + 1, f0, start, cycles))
    write(tmp_path / "steps_tran.txt", ["time", "bp"], t, y)
    write(tmp_path / "steps_windows.txt", ["n", "f0", "start", "cycles", "amp"], *zip(*[(*r, 1e-6) for r in rows]))
    lines = [line.split(" = ") for line in m.post_steps(tmp_path)]
    got = {name: float(value) for name, value in lines if name not in ("gain_db", "sel_db")}
    assert got["gain_n1_db"] == pytest.approx(0.0, abs=0.02)
    assert got["gain_n3_db"] == pytest.approx(0.5, abs=0.02)
    assert got["sel_n4_db"] == pytest.approx(20 * math.log10(4), abs=0.05)
    assert sum(name == "gain_db" for name, _ in lines) == 4


def test_post_thd_known(tmp_path):
    f0s, hd = [1.1e6, 1.5e6, 1.9e6, 2.2e6], [0.01, 0.003, 0.02, 0.001]
    t = uneven_time(80e-6, 200000)
    y, lp = np.zeros_like(t), np.zeros_like(t)
    rows = []
    for k, (f0, h) in enumerate(zip(f0s, hd)):
        inside = (t >= k * 20e-6) & (t < (k + 1) * 20e-6)
        w = 2 * math.pi * f0 * t[inside]
        y[inside] = 2e-6 * (np.sin(w) + h * np.sin(2 * w) + h * np.sin(3 * w))
        lp[inside] = 8e-6 - 4e-6 * (np.cos(w) + 2 * h * np.cos(2 * w))
        rows.append((k + 1, f0, k * 20e-6 + 9e-6, int(8e-6 * f0), 2e-6))
    write(tmp_path / "thd_tran.txt", ["time", "bp", "lp"], t, y, lp)
    write(tmp_path / "thd_windows.txt", ["n", "f0", "start", "cycles", "amp"], *zip(*rows))
    lines = [line.split(" = ") for line in m.post_thd(tmp_path)]
    got = {name: float(value) for name, value in lines if name not in ("thd_db", "thd_lp_db")}
    for n, h in enumerate(hd, start=1):
        assert got[f"thd_n{n}_db"] == pytest.approx(20 * math.log10(h * math.sqrt(2)), abs=0.1)
        assert got[f"thd_lp_n{n}_db"] == pytest.approx(20 * math.log10(2 * h), abs=0.1)
    assert [float(v) for name, v in lines if name == "thd_lp_db"] == [got[f"thd_lp_n{n}_db"] for n in (1, 2, 3, 4)]


def test_post_thd_without_lowpass_fails(tmp_path):
    t = uneven_time(80e-6, 20000)
    write(tmp_path / "thd_tran.txt", ["time", "bp"], t, np.sin(2 * math.pi * 1e6 * t))
    write(tmp_path / "thd_windows.txt", ["n", "f0", "start", "cycles", "amp"], [1, 2, 3, 4], [1e6] * 4, [9e-6, 29e-6, 49e-6, 69e-6], [8] * 4, [2e-6] * 4)
    with pytest.raises(m.MeasureError):
        m.post_thd(tmp_path)


def test_post_steps_states_out_of_order_fail(tmp_path):
    write(tmp_path / "steps_windows.txt", ["n", "f0", "start", "cycles", "amp"], [2, 1], [1e6, 1e6], [1e-6, 2e-6], [5, 5], [1e-6, 1e-6])
    write(tmp_path / "steps_tran.txt", ["time", "bp"], [0, 1e-5], [0, 0])
    with pytest.raises(m.MeasureError):
        m.post_steps(tmp_path)


def test_main_reports_failure(tmp_path, capsys):
    assert m.main(["measure", "ac", str(tmp_path)]) == 1
    assert m.main(["measure", "nothing", str(tmp_path)]) == 2


def write_loop(folder, name, a, ro, rl, freq):
    # the VCVS loop of test_tian_known_loop with a pole in A: T = A RL/(Ro+RL)
    s = 2j * math.pi * freq
    gain = a / ((1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 1e7)))
    v_drive, v_load = -gain - ro / rl, np.ones_like(freq)
    forward, back = 1 / rl * np.ones_like(freq), -(1 + gain) / ro
    write(folder / f"stab_{name}_v.txt", ["frequency", "vd_re", "vd_im", "vl_re", "vl_im"], freq, v_drive.real, v_drive.imag, v_load.real, v_load.imag)
    write(folder / f"stab_{name}_i.txt", ["frequency", "ir_re", "ir_im", "if_re", "if_im"], freq, back.real, back.imag, forward.real, forward.imag)


LOOP_GAINS = {"p_n1": 1000, "n_n1": 100, "vgb_n1": 300, "p_n4": 200, "n_n4": 2000, "vgb_n4": 30}


def write_all_loops(folder, names):
    freq = np.logspace(2, 10, 801)
    for name in set(names):
        write_loop(folder, name, LOOP_GAINS[name], 1.0, 1.0, freq)
    (folder / "stab_loops.txt").write_text("loop\n" + "".join(name + "\n" for name in names))


def test_post_stab_known(tmp_path):
    write_all_loops(tmp_path, m.STAB_LOOPS)
    lines = [line.split(" = ") for line in m.post_stab(tmp_path)]
    got = {name: float(value) for name, value in lines if name != "pm_deg"}
    for name, a in LOOP_GAINS.items():
        assert got[f"pm_{name}_deg"] == pytest.approx(exact_margin(a / 2, 1e4, 1e7), abs=0.5)
    assert sum(name == "pm_deg" for name, _ in lines) == 6


@pytest.mark.parametrize("text", ["", "p_n1\n", "loop\nq_n1\n"])
def test_post_stab_refuses_missing_or_garbled(tmp_path, text):
    write_loop(tmp_path, "p_n1", 1000, 1.0, 1.0, np.logspace(2, 10, 801))
    (tmp_path / "stab_loops.txt").write_text(text)
    with pytest.raises(m.MeasureError):
        m.post_stab(tmp_path)


@pytest.mark.parametrize("names", [
    m.STAB_LOOPS[:1],                                  # one loop of six
    m.STAB_LOOPS[:-1],                                 # one missing
    m.STAB_LOOPS + m.STAB_LOOPS[2:3],                  # one repeated
])
def test_post_stab_refuses_missing_or_repeated_loop(tmp_path, names):
    write_all_loops(tmp_path, names)
    with pytest.raises(m.MeasureError):
        m.post_stab(tmp_path)


#---- broken input the design review listed (R15) ------------------------------

def test_table_refuses_duplicate_name(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("frequency bp bp\n1e6 1 2\n2e6 1 2\n")
    with pytest.raises(m.MeasureError):
        m.load_table(path)


@pytest.mark.parametrize("freq,mag", [
    ([1e6, 3e6, 2e6], [1, 1, 1]),                      # falling frequency
    ([1e6, 2e6, 3e6], [1, 0, 1]),                      # zero magnitude
    ([1e6, 2e6, 3e6], [-1, -1, -1]),                   # negative magnitude
])
def test_magnitude_at_refuses_broken(freq, mag):
    with pytest.raises(m.MeasureError):
        m.magnitude_at(freq, mag, 1.5e6)


def test_magnitude_at_known():
    assert m.magnitude_at([1e6, 4e6], [1.0, 3.0], 2e6) == pytest.approx(2.0)


@pytest.mark.parametrize("ripple", [0.0, -0.02 * 2e-6])
def test_post_ac_refuses_zero_or_negative_ripple(tmp_path, ripple):
    freq = np.logspace(5.5, 7, 301)
    for n in (1, 2, 3, 4):
        write(tmp_path / f"ac_n{n}.txt", ["frequency", "bp"], freq, bandpass(freq, 1.1e6 * n ** 0.5, 1.2))
        write(tmp_path / f"psr_n{n}.txt", ["frequency", "bp"], freq, np.full_like(freq, ripple))
    with pytest.raises(m.MeasureError):
        m.post_ac(tmp_path)


def test_phase_margin_refuses_conjugated_probe():
    # conjugated data put the phase above zero: a margin above 180 deg
    freq = np.logspace(2, 10, 801)
    with pytest.raises(m.MeasureError):
        m.phase_margin(freq, np.conj(two_pole(freq, 1000, 1e4, 1e8)))


def test_phase_margin_refuses_gain_above_one_at_top():
    freq = np.logspace(4, 9, 501)
    magnitude = np.where(freq < 1e6, 10.0, np.where(freq < 1e7, 0.5, 2.0))
    with pytest.raises(m.MeasureError):
        m.phase_margin(freq, magnitude * np.exp(-1j * np.radians(90.0)))


@pytest.mark.parametrize("field,value", [("n", 1.5), ("cycles", 17.5)])
def test_windows_refuse_fractional_state_or_cycles(tmp_path, field, value):
    rows = [[n, 1.1e6 * n ** 0.5, (n - 1) * 20e-6 + 9e-6, 17, 2e-6] for n in (1, 2, 3, 4)]
    rows[1][["n", "f0", "start", "cycles", "amp"].index(field)] = value
    t = np.linspace(0, 80e-6, 80001)
    write(tmp_path / "thd_tran.txt", ["time", "bp"], t, np.sin(2 * math.pi * 1.1e6 * t) + 0.01 * np.sin(4 * math.pi * 1.1e6 * t))
    write(tmp_path / "thd_windows.txt", ["n", "f0", "start", "cycles", "amp"], *zip(*rows))
    with pytest.raises(m.MeasureError):
        m.post_thd(tmp_path)
