#-------------------------------------------------------------------------------
# model.py  the biquad of eq. (3) to (5) with its errors
#-------------------------------------------------------------------------------
import math
import os
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from coaxtune import measure, spice

ROOT = Path(__file__).resolve().parent.parent
STATES = (1, 2, 3, 4)
# the block runs' test frequencies: 1.1 MHz * sqrt(n)
F_REF = {1: 1.1e6, 2: 1.5556e6, 3: 1.9053e6, 4: 2.2e6}
# cdu_zin's C1 at X
CDU_X_LOAD = 2.9e-12


# a block run or parameter that cannot feed the model
class ModelError(Exception):
    pass


#---- block-run figures ----------------------------------------------------------

# 'name = number' lines of an ngspice log, each name once
def read_figures(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        printed = measure.parse_figures(path.read_text(errors="replace"))
    except measure.MeasureError as error:
        raise ModelError(f"{path}: {error}") from None
    figures = {}
    for name, values in printed.items():
        if len(values) > 1:
            raise ModelError(f"{path}: {name} printed twice")
        if not math.isfinite(values[0]):
            raise ModelError(f"{path}: {name} is not finite")
        figures[name] = values[0]
    if not figures:
        raise ModelError(f"{path}: no figures")
    return figures


def need(figures, name, source="block run"):
    if name not in figures:
        raise ModelError(f"{source}: figure {name} is missing")
    return figures[name]


def cplx(figures, stem, unit="", scale=1.0, source="block run"):
    re_ = need(figures, f"{stem}_re{unit}", source)
    im_ = need(figures, f"{stem}_im{unit}", source)
    return scale * complex(re_, im_)


#---- frequency forms --------------------------------------------------------------
# Each parameter is measured at its state's test frequency f_ref only; the
# peak search needs it at nearby f, in the form the device gives it.

# G + j w C
def admittance(y_ref, f_ref, f):
    return y_ref.real + 1j * y_ref.imag * np.asarray(f) / f_ref


# R + j w L
def impedance(z_ref, f_ref, f):
    return z_ref.real + 1j * z_ref.imag * np.asarray(f) / f_ref


# |g| exp(-j w tau)
def delayed(g_ref, f_ref, f):
    return abs(g_ref) * np.exp(1j * np.angle(g_ref) * np.asarray(f) / f_ref)


#---- one state's parameters ----------------------------------------------------------

@dataclass
class State:
    n: int
    f_ref: float
    gm: complex          # OTA3, all n units, into an ideal ground
    y_xp: complex        # OTA3's output admittance at xp
    y_zin: complex       # OTA3's input admittance at z
    lp_gain: float       # |ilp / i_out(xp)|
    g_p: complex         # p conveyor, -i_out(x)/i(p), short-circuit
    g_n: complex         # n conveyor, -i_out(z)/In
    g_zc: complex        # n conveyor, zc sink over In
    z_p: complex         # p conveyor input impedance
    z_n: complex         # n conveyor input impedance
    y_x_cdu: complex     # conveyors' admittance at X
    y_z_cdu: complex     # conveyors' admittance at z
    y_r1: complex        # R1 series admittance
    y_r1_end: complex    # R1 shunt at each end
    y_c1: complex        # C1 (cap_cmim) admittance
    y_c2: complex        # C2 (cap_cmim) admittance
    c_wx: float          # top-level wire loads
    c_wz: float
    c_wn: float
    c_wi: float
    r_src: float = 50e3  # mixer's Norton source
    c_src: float = 1e-12
    vmid: complex = 0j   # vmid per volt on vdd
    i_sup: complex = 0j  # OTA3's supply-to-xp current per volt on vdd


# ibp, ilp, v(X), v(z) from i_in, vmid's ripple and vdd's
def solve(state, f, i_in=1.0, v_mid=0.0, v_dd=0.0):
    f = np.atleast_1d(np.asarray(f, float))
    shape = np.broadcast(f, np.asarray(state.gm)).shape
    f = np.broadcast_to(f, shape)
    s, fr = 2j * math.pi * f, state.f_ref
    gm = delayed(state.gm, fr, f)
    g_p, g_n, g_zc = (delayed(g, fr, f) for g in (state.g_p, state.g_n, state.g_zc))
    z_p, z_n = impedance(state.z_p, fr, f), impedance(state.z_n, fr, f)
    y_s, y_e = admittance(state.y_r1, fr, f), admittance(state.y_r1_end, fr, f)
    y_x = (admittance(state.y_c1, fr, f) + s * state.c_wx + admittance(state.y_x_cdu, fr, f)
           + admittance(state.y_xp, fr, f))
    y_z = (admittance(state.y_c2, fr, f) + s * state.c_wz + admittance(state.y_z_cdu, fr, f)
           + admittance(state.y_zin, fr, f))
    y_n = y_e + s * state.c_wn
    y_src = 1 / state.r_src + s * (state.c_src + state.c_wi)
    # p: the source splits between its own admittance and the conveyor
    i_p = (i_in - v_mid * y_src) / (1 + z_p * y_src)
    i_x = -g_p * i_p
    i_sup = v_dd * delayed(state.i_sup, fr, f)
    # unknowns v_x, v_n, v_z; In = y_s (v_x - v_n) - y_n v_n
    a = np.zeros(shape + (3, 3), complex)
    b = np.zeros(shape + (3,), complex)
    # X: C1, R1 and loads
    a[..., 0, 0] = y_x + y_e + y_s
    a[..., 0, 1] = -y_s
    a[..., 0, 2] = -gm
    b[..., 0] = i_x - gm * v_mid + i_sup
    # n: vmid behind Zin(n)
    a[..., 1, 0] = -z_n * y_s
    a[..., 1, 1] = 1 + z_n * (y_s + y_n)
    b[..., 1] = v_mid
    # z: -In into C2
    a[..., 2, 0] = g_n * y_s
    a[..., 2, 1] = -g_n * (y_s + y_n)
    a[..., 2, 2] = y_z
    v = np.linalg.solve(a, b[..., None])[..., 0]
    v_x, v_n, v_z = v[..., 0], v[..., 1], v[..., 2]
    i_n = y_s * (v_x - v_n) - y_n * v_n
    return g_zc * i_n, state.lp_gain * gm * (v_z - v_mid), v_x, v_z


# eq. (5): f0, Q
def ideal(n, gmb, r1, c1, c2):
    w0 = math.sqrt(n * gmb / (r1 * c1 * c2))
    return w0 / (2 * math.pi), math.sqrt(n * gmb * r1 * c1 / c2)


# eq. (3): I_BP/I_in = s C2 / (R1 C1 C2 s^2 + C2 s + n gmb)
def ideal_bp(f, n, gmb, r1, c1, c2):
    s = 2j * math.pi * np.asarray(f, float)
    return s * c2 / (r1 * c1 * c2 * s * s + c2 * s + n * gmb)


# every error term removed
def ideal_state(n, gmb, r1, c1, c2, f_ref=1.1e6):
    w = 2 * math.pi * f_ref
    return State(n=n, f_ref=f_ref, gm=complex(n * gmb), y_xp=0j, y_zin=0j, lp_gain=1.0,
                 g_p=1 + 0j, g_n=1 + 0j, g_zc=1 + 0j, z_p=0j, z_n=0j, y_x_cdu=0j, y_z_cdu=0j,
                 y_r1=complex(1 / r1), y_r1_end=0j, y_c1=1j * w * c1, y_c2=1j * w * c2,
                 c_wx=0.0, c_wz=0.0, c_wn=0.0, c_wi=0.0, r_src=math.inf, c_src=0.0)


# f0 and Q of |ibp|, swept about eq. (5)
def centre(state, span=0.45, points=1500):
    y_c1, y_c2 = state.y_c1.imag / (2 * math.pi * state.f_ref), state.y_c2.imag / (2 * math.pi * state.f_ref)
    guess = ideal(1, abs(state.gm), 1 / state.y_r1.real, y_c1, y_c2)[0] if state.y_r1.real > 0 else state.f_ref
    f = np.logspace(math.log10(guess * (1 - span)), math.log10(guess / (1 - span)), points)
    bp = np.abs(solve(state, f)[0])
    return measure.peak_frequency(f, bp), measure.quality_factor(f, bp)


#---- the states from the block runs ----------------------------------------------------

# the TGs' real effect (R17)
@dataclass
class Switch:
    g_on: float          # on unit's gm, TG drop included
    g_off: float         # off unit's leakage gm
    drop_mv: float       # on TG's drop
    loss: float          # share of a unit's gm lost to the drop
    residual_pct: float  # fit's worst miss
    fit: dict = field(default_factory=dict)


# |gm(n)| = n g_on + (4 - n) g_off, least squares over the four states
def switch_terms(ota):
    gms = np.array([need(ota, f"gm_n{n}") for n in STATES]) * 1e-6
    basis = np.array([[n, 4 - n] for n in STATES], float)
    (g_on, g_off), *_ = np.linalg.lstsq(basis, gms, rcond=None)
    fit = {n: g_on * n + g_off * (4 - n) for n in STATES}
    residual = max(abs(fit[n] / gms[n - 1] - 1) for n in STATES) * 100
    drop = need(ota, "tg_drop_u4_mv")
    weak = need(ota, "tg_weak_u4_mv")
    gm4, gm4_weak = need(ota, "gm_n4"), need(ota, "gm_weak_n4")
    if weak <= drop:
        raise ModelError("ota3 block run: the weak-drive pass did not raise the TG's drop")
    # The weak pass's secant slope, times the real drop: an upper estimate,
    # since the tail loses current faster as its cascode nears triode.
    loss = (gm4 - gm4_weak) / (gm4 / 4) / (weak - drop) * drop
    return Switch(g_on=g_on, g_off=g_off, drop_mv=drop, loss=loss, residual_pct=residual, fit=fit)


# the four states; gm = n g_unit (1 - loss) + (4 - n) g_off at the measured phase
def states(ota, cdu, bias, passives, wires):
    sw = switch_terms(ota)
    g_unit = sw.g_on / (1 - sw.loss)
    out = {}
    for n in STATES:
        fr = F_REF[n]
        w = 2 * math.pi * fr
        gm_abs = n * g_unit * (1 - sw.loss) + (4 - n) * sw.g_off
        gm = gm_abs * np.exp(1j * math.radians(need(ota, f"ph_n{n}_deg")))
        y_xp = 1e-6 * need(ota, f"gout_n{n}_us") + 1j * w * 1e-15 * need(ota, f"cout_n{n}_ff")
        y_zin = 1e-6 * need(ota, f"gin_z_n{n}_us") + 1j * w * 1e-15 * need(ota, f"cin_z_n{n}_ff")
        i_sup = 1e-9 / 0.01 * complex(need(ota, f"isup_n{n}_re_na"), need(ota, f"isup_n{n}_im_na"))
        y_s = cplx(passives, f"r1_ys_n{n}", "_us", 1e-6, "passives run")
        y_e = cplx(passives, f"r1_ye_n{n}", "_us", 1e-6, "passives run")
        y_c1 = cplx(passives, f"c1_y_n{n}", "_us", 1e-6, "passives run")
        y_c2 = cplx(passives, f"c2_y_n{n}", "_us", 1e-6, "passives run")
        y_x_cdu = cplx(cdu, f"y_x_n{n}", "_us", 1e-6, "cdu block run")
        # g_p was measured into cdu_zin's X load (C1 and R1 to n), which
        # shared it with the conveyors' own admittance: short-circuit gain
        y_load = 1j * w * CDU_X_LOAD + y_s + y_e
        g_p = cplx(cdu, f"g_p_n{n}", source="cdu block run") * (1 + y_x_cdu / y_load)
        out[n] = State(
            n=n, f_ref=fr, gm=complex(gm), y_xp=y_xp, y_zin=y_zin,
            lp_gain=need(ota, f"ilp_gain_n{n}"),
            g_p=g_p, g_n=cplx(cdu, f"g_n_n{n}", source="cdu block run"),
            g_zc=cplx(cdu, f"g_zc_n{n}", source="cdu block run"),
            z_p=cplx(cdu, f"zin_p_n{n}", "_ohm", source="cdu block run"),
            z_n=cplx(cdu, f"zin_n_n{n}", "_ohm", source="cdu block run"),
            y_x_cdu=y_x_cdu, y_z_cdu=cplx(cdu, f"y_z_n{n}", "_us", 1e-6, "cdu block run"),
            y_r1=y_s, y_r1_end=y_e, y_c1=y_c1, y_c2=y_c2,
            c_wx=wires["cwx"], c_wz=wires["cwz"], c_wn=wires["cwn"], c_wi=wires["cwi"],
            vmid=cplx(bias, f"vmid_n{n}", source="bias block run"), i_sup=i_sup)
    return out, sw


# 10 mV on vdd against a 2 uA-peak input, at f0 (R2)
def psr_pct(state, f0):
    signal = abs(solve(state, [f0], i_in=2e-6)[0][0])
    vm = 0.01 * state.vmid
    ripple = abs(solve(state, [f0], i_in=0.0, v_mid=vm, v_dd=0.01)[0][0])
    return 100 * ripple / signal


#---- passives and wire loads of the top level --------------------------------------------

TOP = ROOT / "cells" / "coaxtune.spice"
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def si(word):
    match = re.fullmatch(r"([0-9.eE+-]+)(meg|[fpnumk])?", word.lower())
    if not match:
        raise ModelError(f"{word!r} is not a SPICE number")
    return float(match.group(1)) * SI.get(match.group(2) or "", 1.0)


# R1, C1, C2 and the wire loads of the top level
def top_elements(path=TOP):
    lines = Path(path).read_text().splitlines()
    found, wires = {}, {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name = words[0].lower()
        if name in ("xr1", "xc1", "xc2"):
            found[name] = " ".join(w for w in words[1:] if "=" in w or w in ("rppd", "cap_cmim"))
        elif name in ("cwx", "cwz", "cwn", "cwi"):
            wires[name] = si(words[3])
    missing = [k for k in ("xr1", "xc1", "xc2") if k not in found] + [k for k in ("cwx", "cwz", "cwn", "cwi") if k not in wires]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return found, wires


# R1 as a pi, C1, C2: the corner's models, mid-rail bias
def passives_deck(header, devices):
    lines = ["* model passives: R1, C1 and C2 of the top level at the corner",
             f".include {header}",
             "va a 0 dc {vdd/2} ac 1", "vb b 0 dc {vdd/2}",
             f"xr1 a b 0 {devices['xr1']}",
             "vc1 c1 0 dc {vdd/2} ac 1", f"xc1 c1 0 {devices['xc1']}",
             "vc2 c2 0 dc {vdd/2} ac 1", f"xc2 c2 0 {devices['xc2']}",
             ".control"]
    for n in STATES:
        f = F_REF[n]
        lines += [f"ac lin 1 {f:g} {f:g}",
                  "let ys = 1e6*i(vb)", "let ye = -1e6*i(va)-ys",
                  "let y1 = -1e6*i(vc1)", "let y2 = -1e6*i(vc2)"]
        for name, vec in (("r1_ys", "ys"), ("r1_ye", "ye"), ("c1_y", "y1"), ("c2_y", "y2")):
            lines += [f"let {name}_n{n}_re_us = real({vec})", f"let {name}_n{n}_im_us = imag({vec})",
                      f"print {name}_n{n}_re_us", f"print {name}_n{n}_im_us"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


#---- run-time copies of the decks --------------------------------------------------------------

# Magic's flat OTA3 has no ota3_unit
def is_extracted(netlist):
    text = Path(netlist).read_text(errors="replace")
    first = re.search(r"^\.subckt\s+ota3\s", text, re.M | re.I)
    if not first:
        raise ModelError(f"{netlist}: no .subckt ota3")
    return not re.search(r"^\.subckt\s+ota3_unit\s", text, re.M | re.I)


# where the first OTA3 definition stands
def ota3_source(netlist):
    lines = Path(netlist).read_text(errors="replace").splitlines()
    for k, line in enumerate(lines):
        if re.match(r"\.subckt\s+ota3\s", line, re.I):
            note = lines[k - 1].lstrip("* ").strip() if k and lines[k - 1].startswith("*") else "no note"
            return f"{netlist}:{k + 1} ({note})"
    raise ModelError(f"{netlist}: no .subckt ota3")


# signoff's header and netlist in place of the deck's own; flat probe names
def runtime_copy(deck, header, netlist, flat):
    out, placed = [], False
    for line in Path(deck).read_text().splitlines():
        low = line.strip().lower()
        if low.startswith((".lib", ".include", ".param vdd", ".options")):
            if not placed:
                out += [f".include {header}", f".include {netlist}"]
                placed = True
            continue
        if flat:
            line = re.sub(r"\bxo\.(xu[1-4])\.(\w+)", r"xo.\1_\2", line)
        out.append(line)
    if not placed:
        raise ModelError(f"{deck}: no model or cell lines to replace")
    return "\n".join(out) + "\n"


# The netlist goes before the top level: ngspice keeps the first definition
# of a subcircuit, so the top level's own includes of the cells are ignored.
def fixture_copy(header, netlist):
    out = []
    for line in (ROOT / "benches" / "fixture.spice").read_text().splitlines():
        low = line.strip().lower()
        if low.startswith((".lib", ".param vdd", ".options")):
            continue
        if low.startswith(".include") and "coaxtune.spice" in low:
            out += [f".include {header}", f".include {netlist}", f".include {ROOT / 'cells' / 'coaxtune.spice'}"]
            continue
        if low.startswith(".include") and "$pdk_root" in low:
            line = line.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
        out.append(line)
    return "\n".join(out) + "\n"


def ngspice(deck, folder, name):
    code, log, errors = spice.run(deck, folder, name, markers=("is not available", "transient op"))
    if code != 0 or errors:
        raise ModelError(f"ngspice failed on {name} ({'; '.join(errors[:2]) or 'exit code'}): see {log}")
    return log


# block runs, passives, the whole filter's AC
def run_blocks(folder, header, netlist):
    flat = is_extracted(netlist)
    blocks = ROOT / "benches" / "blocks"
    figures = {}
    for name in ("ota3_gm", "cdu_zin", "bias_op"):
        deck = folder / f"{name}.sp"
        deck.write_text(runtime_copy(blocks / f"{name}.sp", header, netlist, flat))
        figures[name] = read_figures(ngspice(deck, folder, name))
    devices, wires = top_elements()
    deck = folder / "passives.sp"
    deck.write_text(passives_deck(header, devices))
    figures["passives"] = read_figures(ngspice(deck, folder, "passives"))
    (folder / "fixture.spice").write_text(fixture_copy(header, netlist))
    (folder / "state.ctl").write_text((ROOT / "benches" / "state.ctl").read_text())
    ac = (ROOT / "benches" / "ac.sp").read_text()
    # a net that only Magic's OTA3 has (R22)
    probe = "op\nlet ota3_xu1_cs_v = v(xdut.xcore.xota.xu1_cs)\nprint ota3_xu1_cs_v\n" if flat else "op\n"
    (folder / "ac.sp").write_text(ac.replace("op\n", probe, 1))
    log = ngspice(folder / "ac.sp", folder, "ac")
    figures["ac"] = read_figures(log)
    # ngspice warns of the redefinition on stderr
    told = log.read_text(errors="replace") + log.with_suffix(".err").read_text(errors="replace")
    redefined = "redefinition of .subckt ota3, ignored" in told
    lines = measure.post_ac(folder)
    trans = dict(line.split(" = ") for line in lines)
    return figures, {n: float(trans[f"f0_n{n}_hz"]) for n in STATES}, \
        {n: float(trans[f"psr_n{n}_pct"]) for n in STATES}, flat, redefined, wires


#---- f0 Monte Carlo -------------------------------------------------------------------------------

# kit corners taken as 3 sigma: rppd 234 to 286 Ohm/sq, cap_cmim +-10 %
PASSIVE_SIGMA = 0.10 / 3
F0_N1_ROW = (0.8e6, 1.5e6)
RATIO_ROW = (1.7, 2.2)


# the four states from a model bench run's logs
def states_from_folder(folder):
    folder = Path(folder)
    logs = {name: read_figures(folder / f"{name}.log") for name in ("ota3_gm", "cdu_zin", "bias_op", "passives")}
    return states(logs["ota3_gm"], logs["cdu_zin"], logs["bias_op"], logs["passives"], top_elements()[1])


# relative sigma of the gm common to all units and of each unit's own:
# var(ln gm1) holds both, var(ln(gm4/gm1)) three quarters of a unit's own
def gm_spread(samples):
    if len(samples) < 3:
        raise ModelError(f"{len(samples)} mismatch samples: at least 3 are needed for a spread")
    g1 = np.log([need(s, "gm_n1", "mismatch sample") for s in samples])
    g41 = np.log([need(s, "gm_n4", "mismatch sample") / need(s, "gm_n1", "mismatch sample") for s in samples])
    if np.ptp(g1) == 0 or np.ptp(g41) == 0:
        raise ModelError("every mismatch sample gives the same gm: mismatch did not act")
    unit = math.sqrt(np.var(g41, ddof=1) / 0.75)
    common = math.sqrt(max(np.var(g1, ddof=1) - unit ** 2, 0.0))
    return common, unit


# f0 of each row of a batch of states, parabola in log-log
def peak_batch(state, f):
    bp = np.abs(solve(state, f[None, :])[0])
    top = np.argmax(bp, axis=1)
    if np.any(top == 0) or np.any(top == f.size - 1):
        raise ModelError("a Monte Carlo sample peaks at the grid's edge")
    rows = np.arange(bp.shape[0])
    x = np.log(f)
    y0, y1, y2 = (np.log(bp[rows, top + k]) for k in (-1, 0, 1))
    h = x[1] - x[0]
    shift = h * (y0 - y2) / (2 * (y0 - 2 * y1 + y2))
    return np.exp(x[top] + shift)


# f0(n=1) and f0(4)/f0(1); C1 and C2 share one cmim draw
def monte_carlo(model, common, unit, count=10000, seed=20261224, chunk=1000):
    rng = np.random.default_rng(seed)
    c = rng.normal(0, common, count)
    u = rng.normal(0, unit, (count, 4))
    r = 1 + rng.normal(0, PASSIVE_SIGMA, count)
    k = 1 + rng.normal(0, PASSIVE_SIGMA, count)
    f0 = {}
    for n in (1, 4):
        st = model[n]
        nominal = centre(st)[0]
        grid = np.logspace(math.log10(nominal * 0.6), math.log10(nominal / 0.6), 400)
        scale = 1 + c + u[:, :n].mean(axis=1)
        out = []
        for start in range(0, count, chunk):
            sl = slice(start, start + chunk)
            col = lambda v: v[sl, None]
            batch = replace(st, gm=st.gm * col(scale), y_r1=st.y_r1 / col(r), y_c1=st.y_c1 * col(k), y_c2=st.y_c2 * col(k))
            out.append(peak_batch(batch, grid))
        f0[n] = np.concatenate(out)
    return f0[1], f0[4] / f0[1]


def summary(f1, ratio, common, unit, source):
    inside = lambda v, row: np.mean((v >= row[0]) & (v <= row[1]))
    both = np.mean((f1 >= F0_N1_ROW[0]) & (f1 <= F0_N1_ROW[1]) & (ratio >= RATIO_ROW[0]) & (ratio <= RATIO_ROW[1]))
    pct = lambda v, q: np.percentile(v, q)
    lines = [f"Coaxtune model f0 Monte Carlo, tt, {f1.size} samples, seed 20261224",
             f"spreads: gm common {100 * common:.2f} %, unit {100 * unit:.2f} % (1 sigma, {source});"
             f" rppd and cmim {100 * PASSIVE_SIGMA:.2f} % each (kit corners as 3 sigma; C1 and C2 together)",
             f"f0(n=1) MHz: mean {f1.mean() / 1e6:.4f}, sigma {f1.std() / 1e6:.4f}, "
             f"0.1 % {pct(f1, 0.1) / 1e6:.4f}, 99.9 % {pct(f1, 99.9) / 1e6:.4f}, min {f1.min() / 1e6:.4f}, max {f1.max() / 1e6:.4f}",
             f"f0(4)/f0(1): mean {ratio.mean():.4f}, sigma {ratio.std():.4f}, "
             f"0.1 % {pct(ratio, 0.1):.4f}, 99.9 % {pct(ratio, 99.9):.4f}, min {ratio.min():.4f}, max {ratio.max():.4f}",
             f"inside f0_n1 0.8 to 1.5 MHz: {100 * inside(f1, F0_N1_ROW):.2f} %",
             f"inside ratio 1.7 to 2.2: {100 * inside(ratio, RATIO_ROW):.2f} %",
             f"inside both: {100 * both:.2f} %"]
    return "\n".join(lines)


def histogram(f1, ratio, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(7, 2.8), dpi=100)
    axes[0].hist(f1 / 1e6, bins=60, color="tab:blue")
    axes[0].axvline(F0_N1_ROW[0] / 1e6, color="k", lw=0.8)
    axes[0].axvline(F0_N1_ROW[1] / 1e6, color="k", lw=0.8)
    axes[0].set_xlabel("f0(n=1) (MHz)")
    axes[1].hist(ratio, bins=60, color="tab:orange")
    for edge in RATIO_ROW:
        axes[1].axvline(edge, color="k", lw=0.8)
    axes[1].set_xlabel("f0(4)/f0(1)")
    for ax in axes:
        ax.set_yticks([])
    fig.suptitle(f"model f0 Monte Carlo, tt, {f1.size} samples (make mc)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)


# model against transistors at tt: |ibp| and the model's |ilp|, per state
def responses(folder, model, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for n in STATES:
        table = measure.load_table(Path(folder) / f"ac_n{n}.txt")
        f, bp = measure.column(table, "frequency"), measure.column(table, "bp")
        ibp, ilp, _, _ = solve(model[n], f)
        line, = ax.semilogx(f / 1e6, 20 * np.log10(bp), lw=2.2, alpha=0.45, label=f"n = {n}, transistors")
        ax.semilogx(f / 1e6, 20 * np.log10(np.abs(ibp)), color=line.get_color(), lw=0.9, label=f"n = {n}, model")
        ax.semilogx(f / 1e6, 20 * np.log10(np.abs(ilp)), color=line.get_color(), lw=0.7, ls="--")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("ibp / iin, ilp / iin (dB)")
    ax.set_ylim(-30, 12)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, ncol=2)
    ax.set_title("model (thin; lowpass dashed) against the transistors' bandpass, tt, OTA3 extracted", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


# ota3 block-run figures of each mismatch sample; one garbled sample fails
def mismatch_samples(folder):
    logs = sorted(Path(folder).glob("*_sample_*/run.log"))
    if not logs:
        raise ModelError(f"{folder}: no mismatch sample's run.log")
    samples = []
    for log in logs:
        figures = read_figures(log)
        need(figures, "gm_n1", str(log))
        need(figures, "gm_n4", str(log))
        samples.append(figures)
    return samples


def mc(argv):
    if len(argv) != 3:
        raise ModelError("mc needs RUN_DIR (model bench at tt), MISMATCH_DIR (ota3_gm samples) and OUT")
    model, _ = states_from_folder(argv[0])
    samples = mismatch_samples(argv[1])
    common, unit = gm_spread(samples)
    f1, ratio = monte_carlo(model, common, unit)
    text = summary(f1, ratio, common, unit, f"ota3_gm block run, {len(samples)} fixed-seed mismatch samples at tt")
    out = Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    (out / "summary.txt").write_text(text + "\n")
    print(text)
    histogram(f1, ratio, ROOT / "doc" / "plots" / "model_mc.png")
    responses(argv[0], model, ROOT / "doc" / "plots" / "model_ac.png")
    print("wrote doc/plots/model_mc.png and doc/plots/model_ac.png")


#---- the bench -----------------------------------------------------------------------------------

def bench():
    try:
        header, netlist, folder = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise ModelError(f"{missing} is not set: the model bench runs under signoff") from None
    folder = Path(folder)
    print(f"ota3 simulated: first definition {ota3_source(netlist)}")
    figures, f0_tr, psr_tr, flat, redefined, wires = run_blocks(folder, header, netlist)
    print(f"ota3 extracted: {'yes' if flat else 'no'}; top level's own ota3 ignored by ngspice: {'yes' if redefined else 'no'}")
    if flat:
        print(f"ota3_xu1_cs_v = {need(figures['ac'], 'ota3_xu1_cs_v', 'ac'):.6f}")
    model, sw = states(figures["ota3_gm"], figures["cdu_zin"], figures["bias_op"], figures["passives"], wires)
    print(f"switch_g_on_us = {1e6 * sw.g_on:.4f}")
    print(f"switch_g_off_us = {1e6 * sw.g_off:.5f}")
    print(f"switch_fit_residual_pct = {sw.residual_pct:.4f}")
    print(f"switch_tg_drop_mv = {sw.drop_mv:.3f}")
    print(f"switch_tg_loss_pct = {100 * sw.loss:.4f}")
    lines = []
    for n in STATES:
        st = model[n]
        f0, q = centre(st)
        w = 2 * math.pi * st.f_ref
        c1 = st.y_c1.imag / w
        c2 = st.y_c2.imag / w
        f_id, q_id = ideal(n, abs(st.gm) / n, 1 / st.y_r1.real, c1, c2)
        err = 100 * (f0 / f0_tr[n] - 1)
        lines += [f"model_f0_n{n}_hz = {f0:.6e}", f"trans_f0_n{n}_hz = {f0_tr[n]:.6e}",
                  f"ideal_f0_n{n}_hz = {f_id:.6e}", f"model_q_n{n} = {q:.4f}", f"ideal_q_n{n} = {q_id:.4f}",
                  f"model_psr_n{n}_pct = {psr_pct(st, f0):.4f}", f"trans_psr_n{n}_pct = {psr_tr[n]:.4f}",
                  f"f0_err_n{n}_pct = {err:.4f}", f"f0_err_pct = {err:.4f}"]
    print("\n".join(lines))


def main(argv):
    if len(argv) < 2 or argv[1] not in ("bench", "mc"):
        print("usage: python3 -m coaxtune.model bench | mc RUN_DIR MISMATCH_DIR OUT", file=sys.stderr)
        return 2
    try:
        if argv[1] == "bench":
            bench()
        else:
            mc(argv[2:])
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"model {argv[1]}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
