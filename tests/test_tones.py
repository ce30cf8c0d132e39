#-------------------------------------------------------------------------------
# test_tones.py  thd and steps windows on a linear bandpass
#-------------------------------------------------------------------------------
# tones.spice and tones.ctl drive a parallel RLC in place of the filter:
# its resistor current is a bandpass of gain 1 at f0 (1.1 MHz), its
# inductor current a lowpass of gain Q. Q = 1.5 gives a decay time
# 2 Q/w0 of 0.43 us, the filter's slowest (n = 1 and n = 4 at ss_hot).
# The figures must hold at the benches' 4 ns step as at 2 ns.
import math
import re
from pathlib import Path

import numpy as np
import pytest

from coaxtune import measure
from spicetest import ngspice

BENCHES = Path(__file__).resolve().parent.parent / "benches"
L = 10e-6
C = 1 / ((2 * math.pi * 1.1e6) ** 2 * L)
Q = 1.5
R = Q * math.sqrt(L / C)


def run(folder, bench, step, amp, amp3):
    deck = f"""* tones test: a linear bandpass in place of the filter
.param vdd=1.2 amp={amp} amp3={amp3}
vvref vref 0 dc 0.6
* the fixture's select buffers' outputs, loaded
rs1 s1 0 1meg
rs0 s0 0 1meg
* iin to vref: R (through vmbp), C, L (through vmlp)
vmbp iin nr dc 0
rr nr vref {R:.6g}
cc iin vref {C:.6g}
vmlp iin nl dc 0
ll nl vref {L:.6g}
.include {BENCHES / 'tones.spice'}
.control
set wr_singlescale
set wr_vecnames
op
set vhi = 1.2
set bench = {bench}
.include {BENCHES / 'tones.ctl'}
reset
let tstop = 4 * tstate
tran {step} $&tstop 0 {step}
let bp = i(vmbp)
let lp = i(vmlp)
wrdata {bench}_tran.txt bp lp
.endc
.end
"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "state.ctl").write_text((BENCHES / "state.ctl").read_text())
    ngspice(folder, deck)
    post = measure.post_thd if bench == "thd" else measure.post_steps
    return measure.parse_figures("\n".join(post(folder)))


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    out = {}
    for bench, amp, amp3 in (("thd", 2e-6, 0), ("steps", 1e-6, 1e-6)):
        for step in ("2n", "4n"):
            out[bench, step] = run(tmp_path_factory.mktemp(f"{bench}_{step}"), bench, step, amp, amp3)
    return out


@pytest.mark.parametrize("step", ["2n", "4n"])
def test_gain_at_f0_is_one(runs, step):
    assert runs["steps", step]["gain_db"] == pytest.approx([0.0] * 4, abs=0.01)


@pytest.mark.parametrize("step", ["2n", "4n"])
def test_selectivity_is_the_network_s(runs, step):
    # |H(3 f0)| = 1/sqrt(1 + Q^2 (3 - 1/3)^2)
    known = 10 * math.log10(1 + Q ** 2 * (3 - 1 / 3) ** 2)
    assert runs["steps", step]["sel_db"] == pytest.approx([known] * 4, abs=0.01)


@pytest.mark.parametrize("step", ["2n", "4n"])
def test_linear_network_has_no_distortion(runs, step):
    assert max(runs["thd", step]["thd_db"]) < -80
    assert max(runs["thd", step]["thd_lp_db"]) < -80


def test_new_step_keeps_the_figures(runs):
    for bench, names in (("steps", ("gain_db", "sel_db")), ("thd", ("thd_db",))):
        for name in names:
            for fine, coarse in zip(runs[bench, "2n"][name], runs[bench, "4n"][name]):
                if name == "thd_db":
                    assert coarse < -80 and fine < -80
                else:
                    assert coarse == pytest.approx(fine, abs=0.005)


def test_windows_lie_inside_each_tone_and_state():
    """Over every f0 the corners reach (0.75 to 3 MHz): the DFT window ends
    before its tone, and the tone before its state."""
    line = next(l for l in (BENCHES / "tones.spice").read_text().splitlines() if l.startswith(".param tstate"))
    p = {k: float(v[:-1]) * 1e-6 for k, v in re.findall(r"(\w+)=([0-9.]+u)", line)}
    f = np.linspace(0.75e6, 3e6, 4001)
    tone_end = p["ton"] + np.floor(p["tlen"] * f) / f
    dft_end = p["dft_at"] + np.floor(p["dft_len"] * f) / f
    assert np.all(dft_end <= tone_end) and np.all(tone_end <= p["tstate"])
    assert np.all(np.floor(p["dft_len"] * f) >= 3)
    # five decay times of the slowest state from the tone's start
    assert p["dft_at"] - p["ton"] >= 10 * 0.43e-6
