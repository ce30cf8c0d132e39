#-------------------------------------------------------------------------------
# characteristics.py  datasheet table from a sign-off run
#-------------------------------------------------------------------------------
"""python3 -m coaxtune.characteristics VALUES_CSV "RUN" doc/datasheet.md"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BEGIN = "<!-- characteristics: begin -->"
END = "<!-- characteristics: end -->"


# short words for each row; the limits file's 'about' says it in full
LABELS = {
    "f0_n1":              "f0 at n = 1",
    "ratio":              "f0(4)/f0(1)",
    "ratio_mc":           "f0(4)/f0(1), 30 mismatch samples",
    "law":                "f0(n)/(√n·f0(1)), n = 2 to 4",
    "main_typ":           "gain at f0, stepping n, typical",
    "main":               "gain at f0, stepping n",
    "selectivity":        "f0 over 3·f0, stepping n",
    "psr":                "supply ripple out, 10 mV at f0",
    "thd":                "THD at f0, 2 µA peak",
    "thd_mc":             "THD at f0, 10 mismatch samples",
    "wells":              "well forward bias, 2 µA peak",
    "wells_startup":      "well forward bias, 10 µs ramp",
    "pm":                 "phase margin of each OTA loop",
    "startup":            "settling after a 10 µs ramp",
    "idd":                "supply current, n = 4",
    "model":              "model f0 against transistors",
    "logic_bench":        "logic bench failures",
    "logic_reset":        "unknown outputs after reset",
    "flow_routed":        "routing and antenna violations",
    "flow_setup":         "setup slack, slow and fast",
    "flow_hold":          "hold slack, slow and fast",
    "flow_derate":        "timing derate",
    "psr_stretch":        "supply ripple out, stretch",
    "noise":              "input noise at f0 (estimate)",
    "wells_startup_slow": "well forward bias, 200 µs ramp",
    "startup_slow":       "settling after a 200 µs ramp",
    "release_slow":       "hold release margin, 200 µs ramp",
    "hold_chatter_slow":  "hold dips, 200 µs ramp",
    "wells_brownout":     "well forward bias, brown-out",
    "brownout":           "settling after a brown-out",
    "wells_cycle":        "well forward bias, power cycle",
    "cycle":              "settling after a power cycle",
    "wells_trip":         "well forward bias, brown-out at the trip point",
    "thd_lp":             "lowpass THD at f0, 2 µA peak",
    "thd_lp_mc":          "lowpass THD, 10 mismatch samples",
    "pm_mc":              "phase margin, 5 mismatch samples",
}


class TableError(Exception):
    pass


#---- rows and figures -------------------------------------------------------------

def rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    found = []
    if "include" in data:
        found += rows(ROOT / data["include"])
    return found + data.get("spec", [])


def read_values(path):
    """{row: {corner: [values]}}; a sample's 'tt sample 28' counts under tt."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv (row, where, value)")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} at {line['where']}: '{line['value']}' is not a number") from None
            corner = (line["where"] or "").split()[0] if line["where"] else ""
            if corner not in CORNERS:
                raise TableError(f"{path}: row {line['row']}: unknown corner '{line['where']}'")
            table.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    if not table:
        raise TableError(f"{path}: no figures")
    return table


def worst(values, spec):
    """The value with the least margin to its limits: the least for a lower
    limit, the greatest for an upper one, the nearer either end for both."""
    low, high = spec.get("min"), spec.get("max")
    if low is None and high is None:
        raise TableError(f"row {spec['name']} has no limit")
    def margin(v):
        return min(v - low if low is not None else float("inf"), high - v if high is not None else float("inf"))
    return min(values, key=margin)


def cell(values, spec):
    if not values:
        return "" if spec.get("samples") else "not run"
    return f"{worst(values, spec):.4g}"


def limit(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"≥ {low:g}" if low is not None else f"≤ {high:g}"


#---- the table ------------------------------------------------------------------------

def table(values, specs):
    head = "| row | what | limit | unit | " + " | ".join(CORNERS) + " | kind |"
    lines = [head, "|" + "---|" * (5 + len(CORNERS))]
    for spec in specs:
        figures = values.get(spec["name"], {})
        if not figures:
            continue
        corners = spec.get("corners", CORNERS)
        cells = [cell(figures.get(c, []), spec) if c in corners else "" for c in CORNERS]
        kind = "stretch" if spec.get("stretch") else ("mismatch" if spec.get("samples") else "binding")
        lines.append(f"| {spec['name']} | {LABELS.get(spec['name'], '')} | {limit(spec)} | {spec.get('unit', '')} | " + " | ".join(cells) + f" | {kind} |")
    return lines


def write(datasheet, lines, run):
    text = Path(datasheet).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"{datasheet}: needs one '{BEGIN}' line before one '{END}' line")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = [BEGIN, f"<!-- generated by coaxtune/characteristics.py from {run}; do not edit by hand -->", ""] + lines + ["", END]
    Path(datasheet).write_text(head + "\n".join(body) + tail)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m coaxtune.characteristics VALUES_CSV RUN DATASHEET", file=sys.stderr)
        return 2
    try:
        lines = table(read_values(argv[1]), rows(ROOT / "signoff" / "coaxtune.toml"))
        write(argv[3], lines, argv[2])
    except (OSError, TableError) as error:
        print(f"characteristics: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
