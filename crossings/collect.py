#-------------------------------------------------------------------------------
# collect.py  the crossings' figures as one table
#-------------------------------------------------------------------------------
"""python3 -m crossings.collect build/crossings/spec"""

import sys
from pathlib import Path

from coaxtune.measure import MeasureError, parse_figures, worst

#---- figures and what holds them ----------------------------------------------
# each the worst its run printed, 'miss' where it breaks what holds it
# (bench, figure, pick, min, max, what holds it)
FIGURES = [
    ("bias_op", "vmid_v",        max, None,  None,  ""),
    ("bias_op", "idd_ua",        max, None,  None,  ""),
    ("cdu_zin", "zin_p_max_ohm", max, None,  1000,  "budget R5"),
    ("cdu_zin", "zin_n_max_ohm", max, None,  3000,  "budget R5"),
    ("ota3_gm", "gm_n1",         min, None,  None,  ""),
    ("ota3_gm", "ratio_gm4",     min, 0.95,  1.05,  "budget"),
    ("ac",      "f0_n1_mhz",     min, 0.8,   1.5,   "row f0_n1"),
    ("ac",      "f0_n1_mhz",     max, 0.8,   1.5,   "row f0_n1"),
    ("ac",      "f0_ratio",      min, 1.7,   2.2,   "row ratio"),
    ("ac",      "law",           min, 0.85,  1.10,  "row law"),
    ("ac",      "law",           max, 0.85,  1.10,  "row law"),
    ("ac",      "psr_pct",       max, None,  5.0,   "row psr"),
    ("thd",     "thd_db",        max, None,  -40.0, "row thd"),
    ("thd",     "well_fwd_mv",   max, None,  400.0, "row wells"),
    ("stab",    "pm_deg",        min, 50.0,  None,  "row pm"),
]

#---- reading the runs ---------------------------------------------------------
def run_figures(folder):
    """The figures one run printed, its deck's log and its post step's."""
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise MeasureError(f"{folder}: no run.log")
    figures = {}
    for log in logs:
        if log.is_file():
            for name, values in parse_figures(log.read_text(errors="replace")).items():
                figures.setdefault(name, []).extend(values)
    return figures


#---- table --------------------------------------------------------------------

def table(spec, corners):
    head = "| bench | figure | worst | held to | " + " | ".join(corners) + " |"
    lines = [head, "|" + "---|" * (4 + len(corners))]
    misses = 0
    for bench, name, pick, low, high, held in FIGURES:
        cells = []
        for corner in corners:
            folder = Path(spec) / bench / corner
            if not folder.is_dir():
                cells.append("not run")
                continue
            values = run_figures(folder).get(name)
            if not values:
                cells.append("not printed")
                misses += 1
                continue
            value = worst(values, pick)
            bad = (low is not None and value < low) or (high is not None and value > high)
            misses += bad
            cells.append(f"{value:.4g}" + (" miss" if bad else ""))
        limit = " to ".join(str(v) for v in (low, high) if v is not None) if held else ""
        lines.append(f"| {bench} | {name} | {pick.__name__} | {held} {limit} | " + " | ".join(cells) + " |")
    return lines, misses


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m crossings.collect SPEC_FOLDER", file=sys.stderr)
        return 2
    spec = Path(argv[1])
    corners = sorted({p.name for p in spec.glob("*/*") if p.is_dir()})
    if not corners:
        print(f"collect: no runs under {spec}", file=sys.stderr)
        return 1
    try:
        lines, misses = table(spec, corners)
    except MeasureError as error:
        print(f"collect: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"\n{misses} figure(s) missed or not printed")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
