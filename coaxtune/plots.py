#-------------------------------------------------------------------------------
# plots.py  the datasheet's curves
#-------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

from coaxtune import measure
from coaxtune.model import STATES, solve

ROOT = Path(__file__).resolve().parent.parent


def figure(size, dpi=110):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(*size[2:], figsize=size[:2], dpi=dpi)


def save(fig, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {Path(path).resolve().relative_to(ROOT)}")


#---- make sim -----------------------------------------------------------------

# the four bandpass responses
def bandpass(curves, path):
    fig, ax = figure((6, 3.6))
    for n, freq, bp in curves:
        ax.semilogx(freq / 1e6, [20 * math.log10(value) for value in bp], label=f"n = {n}")
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("ibp / iin (dB)")
    ax.set_ylim(-30, 5)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend()
    ax.set_title("Coaxtune bandpass, tt 1.2 V 27 C, schematic (make sim)", fontsize=9)
    save(fig, path)


# the steps transient with its windows
def steps(folder, path):
    table = measure.load_table(Path(folder) / "steps_tran.txt")
    windows = measure.windows(folder, "steps")
    fig, ax = figure((6, 3.2))
    ax.plot(table["time"] * 1e6, measure.column(table, "bp") * 1e6, lw=0.4)
    for n, f0, start, cycles, _ in windows:
        ax.axvspan(start * 1e6, (start + cycles / f0) * 1e6, color="C1", alpha=0.15)
        ax.text(start * 1e6, 1.02, f"n = {int(n)}", transform=ax.get_xaxis_transform(), fontsize=8)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("ibp (uA)")
    ax.grid(True, alpha=0.3)
    ax.set_title("steps: n stepped 1 to 4, tones at f0 and 3 f0, tt, schematic (make sim)", fontsize=9, pad=14)
    save(fig, path)


# harmonics of the thd transient, per state
def harmonics(folder, path):
    table = measure.load_table(Path(folder) / "thd_tran.txt")
    time, bp = table["time"], measure.column(table, "bp")
    fig, ax = figure((6, 3.2))
    for i, (n, f0, start, cycles, _) in enumerate(measure.windows(folder, "thd")):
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
    save(fig, path)


#---- make mc ------------------------------------------------------------------

# f0(n=1) and the ratio over the Monte Carlo, with the rows' edges
def histogram(f1, ratio, f0_row, ratio_row, path):
    fig, axes = figure((7, 2.8, 1, 2), dpi=100)
    axes[0].hist(f1 / 1e6, bins=60, color="tab:blue")
    for edge in f0_row:
        axes[0].axvline(edge / 1e6, color="k", lw=0.8)
    axes[0].set_xlabel("f0(n=1) (MHz)")
    axes[1].hist(ratio, bins=60, color="tab:orange")
    for edge in ratio_row:
        axes[1].axvline(edge, color="k", lw=0.8)
    axes[1].set_xlabel("f0(4)/f0(1)")
    for ax in axes:
        ax.set_yticks([])
    fig.suptitle(f"model f0 Monte Carlo, tt, {f1.size} samples (make mc)", fontsize=9)
    save(fig, path)


# model against transistors at tt: |ibp| and the model's |ilp|, per state
def responses(folder, model, path):
    fig, ax = figure((6, 3.6), dpi=100)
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
    save(fig, path)
