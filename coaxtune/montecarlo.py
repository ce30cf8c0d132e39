#-------------------------------------------------------------------------------
# montecarlo.py  make mc: the model's f0 over mismatch and passives
#-------------------------------------------------------------------------------
"""python3 -m coaxtune.montecarlo RUN_DIR MISMATCH_DIR OUT"""

import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from coaxtune import blocks, measure, plots
from coaxtune.blocks import need, read_figures
from coaxtune.model import ModelError, centre, solve

ROOT = Path(__file__).resolve().parent.parent
SEED = 20261224
# kit corners taken as 3 sigma: rppd 234 to 286 Ohm/sq, cap_cmim +-10 %
PASSIVE_SIGMA = 0.10 / 3
F0_N1_ROW = (0.8e6, 1.5e6)
RATIO_ROW = (1.7, 2.2)


#---- spreads ------------------------------------------------------------------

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


#---- samples ------------------------------------------------------------------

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
def monte_carlo(model, common, unit, count=10000, seed=SEED, chunk=1000):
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


#---- summary ------------------------------------------------------------------

def summary(f1, ratio, common, unit, source):
    inside = lambda v, row: np.mean((v >= row[0]) & (v <= row[1]))
    both = np.mean((f1 >= F0_N1_ROW[0]) & (f1 <= F0_N1_ROW[1]) & (ratio >= RATIO_ROW[0]) & (ratio <= RATIO_ROW[1]))
    pct = lambda v, q: np.percentile(v, q)
    lines = [f"Coaxtune model f0 Monte Carlo, tt, {f1.size} samples, seed {SEED}",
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


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m coaxtune.montecarlo RUN_DIR MISMATCH_DIR OUT", file=sys.stderr)
        return 2
    try:
        model, _, _ = blocks.states_from_folder(argv[1])
        samples = mismatch_samples(argv[2])
        common, unit = gm_spread(samples)
        f1, ratio = monte_carlo(model, common, unit)
        text = summary(f1, ratio, common, unit, f"ota3_gm block run, {len(samples)} fixed-seed mismatch samples at tt")
        out = Path(argv[3])
        out.mkdir(parents=True, exist_ok=True)
        (out / "summary.txt").write_text(text + "\n")
        print(text)
        plots.histogram(f1, ratio, F0_N1_ROW, RATIO_ROW, ROOT / "doc" / "plots" / "model_mc.png")
        plots.responses(argv[1], model, ROOT / "doc" / "plots" / "model_ac.png")
    except (ModelError, measure.MeasureError, OSError) as error:
        print(f"make mc: error: {error}", file=sys.stderr)
        return 1
    print("wrote doc/plots/model_mc.png and doc/plots/model_ac.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
