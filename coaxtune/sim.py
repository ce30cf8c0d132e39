#-------------------------------------------------------------------------------
# sim.py  make sim: the whole filter at tt, schematic, by hand
#-------------------------------------------------------------------------------
"""python3 -m coaxtune.sim BUILD_FOLDER"""

import math
import sys
from pathlib import Path

from coaxtune import measure, plots, spice

ROOT = Path(__file__).resolve().parent.parent


#---- decks --------------------------------------------------------------------

def run_deck(name, folder, drop=()):
    """Run benches/NAME.sp in folder. Lines that include a file of drop are
    left out of a run-time copy: the wells' probes name the extracted OTA3's
    flat nets, which the schematic run here does not have."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = ROOT / "benches" / f"{name}.sp"
    if drop:
        lines = []
        for line in deck.read_text().splitlines():
            words = line.split()
            if len(words) == 2 and words[0] == ".include":
                if words[1] in drop:
                    continue
                line = line.replace(words[1], str(ROOT / "benches" / words[1]))
            lines.append(line)
        deck = folder / f"{name}_hand.sp"
        deck.write_text("\n".join(lines) + "\n")
    code, log, errors = spice.run(deck, folder, name)
    if code != 0 or errors:
        raise SystemExit(f"ngspice failed on benches/{name}.sp ({'; '.join(errors[:2]) or 'exit code'}): see {log}")


#---- table --------------------------------------------------------------------

def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/hand/sim").resolve()
    run_deck("ac", folder)
    rows, curves = [], []
    for n in measure.STATES:
        table = measure.load_table(folder / f"ac_n{n}.txt")
        freq, bp = table["frequency"], table["bp"]
        f0 = measure.peak_frequency(freq, bp)
        q = measure.quality_factor(freq, bp)
        gain = 20 * math.log10(measure.magnitude_at(freq, bp, f0))
        sel = 20 * math.log10(measure.magnitude_at(freq, bp, f0) / measure.magnitude_at(freq, bp, 3 * f0))
        rows.append([n, f0 / 1e6, q, gain, sel])
        curves.append((n, freq, bp))
    run_deck("steps", folder)
    steps = dict(line.split(" = ") for line in measure.post_steps(folder) if "_n" in line)
    print("Coaxtune at tt (1.20 V, 27 C), schematic, make sim (benches ac and steps by hand)")
    print(f"{'n':>2} {'f0 MHz':>8} {'Q':>6} {'gain@f0 dB (AC)':>16} {'sel dB (AC)':>12} {'gain dB (steps)':>16} {'sel dB (steps)':>15}")
    for n, f0, q, gain, sel in rows:
        print(f"{n:>2} {f0:8.4f} {q:6.3f} {gain:16.3f} {sel:12.2f} {float(steps[f'gain_n{n}_db']):16.3f} {float(steps[f'sel_n{n}_db']):15.2f}")
    ratio, law = measure.tuning([row[1] for row in rows])
    print(f"f0(4)/f0(1) = {ratio:.4f}; f0(n)/(sqrt(n) f0(1)) for n = 2, 3, 4: " + ", ".join(f"{value:.4f}" for value in law))
    run_deck("thd", folder, drop=("wells_save.ctl", "wells_fwd.ctl"))
    thd = dict(line.split(" = ") for line in measure.post_thd(folder) if "_n" in line)
    print("THD at each state's f0, 2 uA peak (thd bench): " + ", ".join(f"n = {n} {float(thd[f'thd_n{n}_db']):.1f} dB" for n in measure.STATES))
    out = ROOT / "doc" / "plots"
    plots.bandpass(curves, out / "bandpass.png")
    plots.steps(folder, out / "steps.png")
    plots.harmonics(folder, out / "thd.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
