#-------------------------------------------------------------------------------
# headroom.py  vds - vdsat of current sources and cascodes
#-------------------------------------------------------------------------------
"""python3 benches/blocks/headroom.py BUILD_FOLDER"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from coaxtune import spice  # noqa: E402
CELLS = ROOT / "cells"
DECK = ROOT / "benches" / "blocks" / "headroom.sp"

# name, process, vdd, temp, passives (the lock's corners)
CORNERS = [
    ("tt", "tt", 1.20, 27, "typ"),
    ("ss_cold", "ss", 1.08, -20, "wcs"),
    ("ss_hot", "ss", 1.08, 85, "wcs"),
    ("ff_cold", "ff", 1.32, -20, "bcs"),
    ("ff_hot", "ff", 1.32, 85, "bcs"),
]
ANALOG = {"bias", "cdu", "ota3", "ota3_unit", "outmirror"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
BIAS_NETS = {"vbp", "vbpc", "vbn", "vbnc", "vbn_r", "vbpr", "vbpcr"}


def size(value):
    """'0.5u' -> 5e-07; raises on anything else."""
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "": 1.0}
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([unpfm]?)", value.lower())
    if not match:
        raise ValueError(f"not a size: {value}")
    return float(match.group(1)) * scale[match.group(2)]


def read_subckts(folder):
    """Every .subckt in the cell files: {name: (ports, [instance tokens])}."""
    subckts = {}
    for path in sorted(folder.glob("*.spice")):
        current = None
        for line in path.read_text().splitlines():
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            head = tokens[0].lower()
            if head == ".subckt":
                current = tokens[1]
                subckts[current] = (tokens[2:], [])
            elif head == ".ends":
                current = None
            elif current and head.startswith("x"):
                subckts[current][1].append(tokens)
    return subckts


def devices(subckts, top="coaxtune_core", path="xdut.xcore"):
    """Analog MOS devices under top: (path, cell, model, d, g, s, l)."""
    found = []
    for tokens in subckts[top][1]:
        words = [t for t in tokens if "=" not in t]
        params = dict(t.split("=", 1) for t in tokens if "=" in t)
        model = words[-1]
        name = f"{path}.{words[0].lower()}"
        if model in MOS:
            if top in ANALOG:
                found.append((name, top, model, words[1], words[2], words[3], size(params["l"])))
        elif model in subckts:
            found.extend(devices(subckts, model, name))
    return found


def corner_deck(text, corner):
    name, process, vdd, temp, passives = corner
    text = text.replace(".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib mos_{process}")
    text = text.replace(".lib cornerRES.lib res_typ", f".lib cornerRES.lib res_{passives}")
    text = text.replace(".lib cornerCAP.lib cap_typ", f".lib cornerCAP.lib cap_{passives}")
    text = text.replace(".param vdd=1.2", f".param vdd={vdd}")
    text = text.replace(".temp 27", f".temp {temp}")
    text = text.replace("../../cells/", f"{CELLS}/")
    for line in (f"mos_{process}", f"res_{passives}", f".temp {temp}", f"{CELLS}/coaxtune"):
        if line not in text:
            raise SystemExit(f"headroom.sp: could not set {line} for {name}")
    return text


def run_corner(folder, corner, found):
    text = corner_deck(DECK.read_text(), corner)
    if ".endc" not in text:
        raise SystemExit("headroom.sp: no .endc")
    lines = [text[: text.rindex(".endc")]]
    # PSP's vsat is vds - vdss, both as magnitudes (pMOS too)
    for path, _cell, model, *_rest in found:
        lines.append(f"print @n.{path}.n{model}[vsat]")
    lines += [".endc", ".end", ""]
    deck = folder / f"headroom_{corner[0]}.sp"
    deck.write_text("\n".join(lines))
    code, log, errors = spice.run(deck, folder, f"headroom_{corner[0]}")
    text = log.read_text(errors="replace")
    if code != 0 or errors:
        raise SystemExit(f"ngspice failed at {corner[0]} ({'; '.join(errors[:2]) or 'exit code'}): see {log}")
    values = dict(re.findall(r"^(\S+) = (\S+)$", text, flags=re.M))
    hold = float(values["hold_v"])
    if hold > 0.1:
        raise SystemExit(f"hold is high in the operating point at {corner[0]} ({hold:.3f} V): see {log}")
    margins = {}
    for path, _cell, model, *_rest in found:
        key = f"@n.{path}.n{model}[vsat]"
        if key not in values:
            raise SystemExit(f"no {key} at {corner[0]}: see {log}")
        margins[path] = 1000 * float(values[key])
    return margins


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/hand/headroom").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    # switches and logic (l < 0.25 um) left out
    found = [d for d in devices(read_subckts(CELLS)) if d[6] >= 0.25e-6]
    if not found:
        raise SystemExit("no devices found in cells/")
    table = {}
    for corner in CORNERS:
        table[corner[0]] = run_corner(folder, corner, found)
        for path, *_rest in found:
            print(f"headroom {path[len('xdut.xcore.'):]} {corner[0]} {table[corner[0]][path]:.1f}")
    names = [c[0] for c in CORNERS]
    print()
    print(f"{'device':<24} {'gate':<6} " + " ".join(f"{n:>8}" for n in names) + "   (vds - vdsat, mV)")
    for path, _cell, _model, d, g, _s, _l in found:
        role = "diode" if d == g else g
        row = [table[n][path] for n in names]
        flag = "  <0" if min(row) < 0 else ""
        print(f"{path[len('xdut.xcore.'):]:<24} {role:<6} " + " ".join(f"{v:8.1f}" for v in row) + flag)


if __name__ == "__main__":
    main(sys.argv)
