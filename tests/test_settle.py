#-------------------------------------------------------------------------------
# test_settle.py  settle.ctl on made-up waveforms
#-------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from spicetest import ngspice

CTL = Path(__file__).resolve().parent.parent / "benches" / "settle.ctl"


def pwl(points):
    return " ".join(f"{t}u {v}" for t, v in points)


STEADY = {"vm": [(0, 0.6), (400, 0.6)], "ib": [(0, 4e-6), (400, 4e-6)], "il": [(0, 8e-6), (400, 8e-6)]}


def run(tmp_path, windows, vm=None, ib=None, il=None, missing=()):
    """settle.ctl's figures, one window (from, to in us) each, over a 400 us
    run of 0.5 us steps."""
    waves = {"vm": vm or STEADY["vm"], "ib": ib or STEADY["ib"], "il": il or STEADY["il"]}
    lines = ["* settle.ctl test"]
    for name, points in waves.items():
        lines += [f"v{name} node_{name} 0 pwl({pwl(points)})", f"r{name} node_{name} 0 1k"]
    lines += [".control", "tran 0.5u 400u 0 0.5u"]
    lines += [f"let {name} = v(node_{name})" for name in waves if name not in missing]
    for k, (start, stop) in enumerate(windows):
        lines += [f"let settle_from = {start}u", f"let settle_to = {stop}u", f"set settle_name = settle_{k}",
                  f".include {CTL}"]
    lines += [".endc", ".end", ""]
    return ngspice(tmp_path, "\n".join(lines))


def one(figures, k=0):
    assert len(figures.get(f"settle_{k}", [])) == 1, figures
    return figures[f"settle_{k}"][0]


#---- known answers ------------------------------------------------------------

def test_vmid_two_percent_low_for_50_us(tmp_path):
    vm = [(0, 0), (200, 0.588), (250, 0.588), (250.5, 0.6), (400, 0.6)]
    _, figures = run(tmp_path, [(200, 320)], vm=vm)
    assert one(figures) == pytest.approx(50, abs=1)


def test_half_percent_off_counts_as_settled(tmp_path):
    vm = [(0, 0), (200, 0.597), (250, 0.597), (250.5, 0.6), (400, 0.6)]
    _, figures = run(tmp_path, [(200, 320)], vm=vm)
    assert one(figures) == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("which", ["ib", "il"])
def test_each_output_is_watched(tmp_path, which):
    # 3% high until 290 us
    level = STEADY[which][0][1]
    wave = [(0, level * 1.03), (290, level * 1.03), (290.5, level), (400, level)]
    _, figures = run(tmp_path, [(200, 320)], **{which: wave})
    assert one(figures) == pytest.approx(90, abs=1)


def test_negative_output_settles_on_its_magnitude(tmp_path):
    il = [(0, -8e-6 * 1.05), (230, -8e-6 * 1.05), (230.5, -8e-6), (400, -8e-6)]
    _, figures = run(tmp_path, [(200, 320)], il=il)
    assert one(figures) == pytest.approx(30, abs=1)


def test_two_windows_in_one_run(tmp_path):
    # off by 5% until 40 us after a ramp ending at 100 us, and until 25 us
    # after an event ending at 260 us; each window takes its own reference
    vm = [(0, 0), (100, 0.63), (140, 0.63), (140.5, 0.6), (250, 0.6), (250.5, 0.3), (285, 0.3),
          (285.5, 0.61), (400, 0.61)]
    _, figures = run(tmp_path, [(100, 240), (260, 400)], vm=vm)
    assert one(figures, 0) == pytest.approx(40, abs=1)
    assert one(figures, 1) == pytest.approx(25, abs=1)


#---- what cannot be read gives no figure --------------------------------------

@pytest.mark.parametrize("name", ["vm", "ib", "il"])
def test_missing_vector_gives_no_figure(tmp_path, name):
    text, figures = run(tmp_path, [(200, 320)], missing=(name,))
    assert "settle_0" not in figures
    assert "no figure" in text


@pytest.mark.parametrize("window", [(200, 410), (320, 200), (-5, 100)])
def test_window_outside_the_run_gives_no_figure(tmp_path, window):
    text, figures = run(tmp_path, [(100, 300), window])
    assert one(figures, 0) == 0
    assert "settle_1" not in figures


def test_zero_reference_gives_no_figure(tmp_path):
    ib = [(0, 4e-6), (300, 4e-6), (301, 0), (400, 0)]
    _, figures = run(tmp_path, [(200, 350)], ib=ib)
    assert "settle_0" not in figures


@pytest.mark.parametrize("step", ["10n", "20n"])
def test_rc_after_a_ramp_settles_as_computed(tmp_path, step):
    """A 5 us RC behind a ramp to 0.6 V over 10 us: the error after the
    ramp is a tau (1 - exp(-T/tau)) exp(-t/tau), within 1% after
    tau ln(0.3 V * 0.8647 / 6 mV) = 18.83 us, at the start-up bench's steps."""
    deck = f"""* settle.ctl on an RC
vin in 0 pwl(0 0 10u 0.6)
rr in out 5k
cc out 0 1n
vib ib 0 4u
rib ib 0 1k
.control
tran {step} 130u 0 {step}
let vm = v(out)
let ib = v(ib)
let il = v(ib)
let settle_from = 10u
let settle_to = 130u
set settle_name = settle_rc
.include {CTL}
.endc
.end
"""
    _, figures = ngspice(tmp_path, deck)
    known = 5 * math.log(0.3 * (1 - math.exp(-2)) / 0.006)
    assert figures["settle_rc"] == [pytest.approx(known, abs=0.05)]
