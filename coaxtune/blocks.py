#-------------------------------------------------------------------------------
# blocks.py  block runs that feed the model
#-------------------------------------------------------------------------------
import math
import os
import re
from pathlib import Path

import numpy as np

from coaxtune import measure, spice
from coaxtune.model import F_REF, STATES, ModelError, State, Switch

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "coaxtune.spice"
# cdu_zin's C1 at X
CDU_X_LOAD = 2.9e-12


#---- figures of a block run ---------------------------------------------------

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


#---- parameters ---------------------------------------------------------------

# The switch from the ota3 run. g_on and g_off fit |gm(n)| = n g_on +
# (4 - n) g_off over the four states. sens is the weak-drive pass's secant
# slope, an upper estimate, since the tail loses current faster as its
# cascode nears triode. r_on and i_tail come from a replica of unit 4's TG
# held at that unit's own terminal voltages.
def switch_terms(ota):
    gms = np.array([need(ota, f"gm_n{n}") for n in STATES]) * 1e-6
    basis = np.array([[n, 4 - n] for n in STATES], float)
    (g_on, g_off), *_ = np.linalg.lstsq(basis, gms, rcond=None)
    fit = np.array([g_on * n + g_off * (4 - n) for n in STATES])
    residual = float(np.max(np.abs(fit / gms - 1))) * 100
    drop = 1e-3 * need(ota, "tg_drop_u4_mv")
    weak = 1e-3 * need(ota, "tg_weak_u4_mv")
    gm4, gm4_weak = need(ota, "gm_n4"), need(ota, "gm_weak_n4")
    r_on, i_tail = need(ota, "tg_ron_u4_ohm"), 1e-6 * need(ota, "tg_itail_u4_ua")
    if weak <= drop:
        raise ModelError("ota3 block run: the weak-drive pass did not raise the TG's drop")
    if r_on <= 0 or i_tail <= 0:
        raise ModelError("ota3 block run: the TG replica gives no on-resistance or tail current")
    if abs(r_on * i_tail / drop - 1) > 0.05:
        raise ModelError(f"ota3 block run: the TG replica's drop {1e3 * r_on * i_tail:.2f} mV "
                         f"is not the unit's {1e3 * drop:.2f} mV")
    sens = (gm4 - gm4_weak) / (gm4 / 4) / (weak - drop)
    g_unit = g_on / (1 - sens * r_on * i_tail)
    return Switch(g_unit=g_unit, sens=sens, r_on=r_on, i_tail=i_tail, g_off=g_off), residual


# the four states from the ota3, cdu, bias and passives runs
def states(ota, cdu, bias, passives, wires, switch=None):
    sw, residual = switch_terms(ota)
    sw = switch or sw
    out = {}
    for n in STATES:
        fr = F_REF[n]
        w = 2 * math.pi * fr
        gm = sw.gm(n) * np.exp(1j * math.radians(need(ota, f"ph_n{n}_deg")))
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
    return out, sw, residual


#---- passives and wire loads of the top level ---------------------------------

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
    lines += ["rusage time", ".endc", ".end", ""]
    return "\n".join(lines)


#---- run-time copies of the decks ---------------------------------------------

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


#---- runs ---------------------------------------------------------------------

def ngspice(deck, folder, name):
    code, log, errors = spice.run(deck, folder, name, markers=("is not available", "transient op"))
    if code != 0 or errors:
        raise ModelError(f"ngspice failed on {name} ({'; '.join(errors[:2]) or 'exit code'}): see {log}")
    return log


# block runs, passives, the whole filter's AC
def run_blocks(folder, header, netlist):
    flat = is_extracted(netlist)
    decks = ROOT / "benches" / "blocks"
    figures = {}
    for name in ("ota3_gm", "cdu_zin", "bias_op"):
        deck = folder / f"{name}.sp"
        deck.write_text(runtime_copy(decks / f"{name}.sp", header, netlist, flat))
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


# the four states from a model bench run's logs
def states_from_folder(folder):
    folder = Path(folder)
    logs = {name: read_figures(folder / f"{name}.log") for name in ("ota3_gm", "cdu_zin", "bias_op", "passives")}
    return states(logs["ota3_gm"], logs["cdu_zin"], logs["bias_op"], logs["passives"], top_elements()[1])
