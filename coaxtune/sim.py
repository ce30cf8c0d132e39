#-------------------------------------------------------------------------------
# sim.py  make sim: the whole filter at tt, schematic, by hand
#-------------------------------------------------------------------------------
"""python3 -m coaxtune.sim BUILD_FOLDER"""

import math
import sys
from pathlib import Path

from coaxtune import measure, spice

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
    plots = ROOT / "doc" / "plots"
    plot(curves, plots / "bandpass.png")
    plot_steps(folder, plots / "steps.png")
    plot_thd(folder, plots / "thd.png")
    return 0


#---- plots --------------------------------------------------------------------

def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    path.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=110)
    for n, freq, bp in curves:
        ax.semilogx(freq / 1e6, [20 * math.log10(value) for value in bp], label=f"n = {n}")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("ibp / iin (dB)")
    ax.set_ylim(-30, 5)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    ax.set_title("Coaxtune bandpass, tt 1.2 V 27 C, schematic (make sim)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {path.relative_to(ROOT)}")


def plot_steps(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    table = measure.load_table(folder / "steps_tran.txt")
    windows = measure._windows(folder, "steps")
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=110)
    ax.plot(table["time"] * 1e6, measure.column(table, "bp") * 1e6, lw=0.4)
    for n, f0, start, cycles, _ in windows:
        ax.axvspan(start * 1e6, (start + cycles / f0) * 1e6, color="C1", alpha=0.15)
        ax.text(start * 1e6, 1.02, f"n = {int(n)}", transform=ax.get_xaxis_transform(), fontsize=8)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("ibp (uA)")
    ax.grid(True, alpha=0.3)
    ax.set_title("steps: n stepped 1 to 4, tones at f0 and 3 f0, tt, schematic (make sim)", fontsize=9, pad=14)
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {path.relative_to(ROOT)}")


def plot_thd(folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    table = measure.load_table(folder / "thd_tran.txt")
    time, bp = table["time"], measure.column(table, "bp")
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=110)
    for i, (n, f0, start, cycles, _) in enumerate(measure._windows(folder, "thd")):
        k = range(1, 6)
        amps = [abs(measure.tone(time, bp, h * f0, start, h * int(cycles))) for h in k]
        dbc = [20 * math.log10(a / amps[0]) for a in amps]
        ax.bar([h + 0.18 * (i - 1.5) for h in k], [d + 100 for d in dbc], bottom=-100, width=0.17, label=f"n = {int(n)}")
    ax.set_xticks(range(1, 6))
    ax.set_xlabel("harmonic of f0")
    ax.set_ylabel("ibp (dBc)")
    ax.set_ylim(-100, 5)
    ax.grid(True, axis="y", alpha=0.3)
    ax.legend(fontsize=8)
    ax.set_title("thd: 2 uA peak at each state's f0, tt, schematic (make sim)", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
