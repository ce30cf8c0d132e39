#-------------------------------------------------------------------------------
# cputime.py  each bench's CPU time from a sign-off run's logs
#-------------------------------------------------------------------------------
"""python3 -m coaxtune.cputime build/signoff/coaxtune  (a markdown table)"""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# ngspice's 'rusage time'; a reset starts its count again, so a deck prints
# it before each reset and the run's lines add up
LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.M)


class CpuError(Exception):
    pass


# seconds in one run folder: every ngspice log in it
def run_seconds(folder):
    total, found = 0.0, 0
    for log in sorted(Path(folder).glob("*.log")):
        for word in LINE.findall(log.read_text(errors="replace")):
            try:
                value = float(word)
            except ValueError:
                raise CpuError(f"{log}: '{word}' is not a number of seconds") from None
            if not value >= 0:
                raise CpuError(f"{log}: {value} s")
            total += value
            found += 1
    if not found:
        raise CpuError(f"{folder}: no 'Total analysis time' line in its logs")
    return total


# {bench: {corner: [seconds, ...]}} over spec/BENCH/RUN; a sample counts
# under its corner; benches without ngspice runs are named in skip
def collect(root, skip=()):
    spec = Path(root) / "spec"
    if not spec.is_dir():
        raise CpuError(f"{spec}: no such folder")
    table = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        if bench.name in skip:
            continue
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            corner = run.name.split("_sample_")[0]
            if corner not in CORNERS:
                raise CpuError(f"{run}: no corner of the specification in its name")
            table.setdefault(bench.name, {}).setdefault(corner, []).append(run_seconds(run))
    if not table:
        raise CpuError(f"{spec}: no bench runs")
    return table


def markdown(table):
    total = sum(sum(sum(v) for v in corners.values()) for corners in table.values())
    lines = ["| bench | runs | " + " | ".join(CORNERS) + " | all runs | share |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for bench, corners in sorted(table.items(), key=lambda kv: -sum(sum(v) for v in kv[1].values())):
        runs = sum(len(v) for v in corners.values())
        cells = []
        for corner in CORNERS:
            values = corners.get(corner, [])
            cells.append("" if not values else f"{values[0]:.0f}" if len(values) == 1
                         else f"{sum(values):.0f} ({len(values)} runs)")
        seconds = sum(sum(v) for v in corners.values())
        lines.append(f"| {bench} | {runs} | " + " | ".join(cells) + f" | {seconds:.0f} | {100 * seconds / total:.0f}% |")
    lines.append(f"| all | {sum(sum(len(v) for v in c.values()) for c in table.values())} | "
                 + " | " * (len(CORNERS) - 1) + f" | {total:.0f} | 100% |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m coaxtune.cputime SIGNOFF_RUN_FOLDER [BENCH_WITHOUT_NGSPICE ...]", file=sys.stderr)
        return 2
    try:
        print(markdown(collect(argv[1], skip=argv[2:])))
    except (CpuError, OSError) as error:
        print(f"cputime: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
