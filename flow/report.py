#-------------------------------------------------------------------------------
# report.py  flow figures from the routing, antenna and timing logs
#-------------------------------------------------------------------------------
import math
import re
import sys

#---- constants -----------------------------------------------------------------
INFINITE_NS = 1e29
PAIRS       = (1, 2, 3)


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as err:
        raise ReportError(f"cannot read {path}: {err.strerror}")


#---- routing DRC ---------------------------------------------------------------
def drc_violations(rpt, route_log):
    """Entries of the detailed router's DRC report; its log must agree."""
    entries = len(re.findall(r"^\s*violation type:", rpt, re.M))
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise ReportError("route log holds no violation count")
    if int(counts[-1]) != entries:
        raise ReportError(f"route log says {counts[-1]} violations, report lists {entries}")
    return entries


#---- antennas ------------------------------------------------------------------
def antenna_violations(log):
    nets = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", log)
    pins = re.findall(r"ANT-0001\]\s+Found (\d+) pin violations", log)
    if not nets or not pins:
        raise ReportError("antenna log holds no net and pin counts")
    return int(nets[-1]) + int(pins[-1])


#---- timing --------------------------------------------------------------------
def timing(log):
    """Worst setup and hold slack (ns) over every output, and the derate (%)."""
    slack = {"max": {}, "min": {}}
    for kind, port, value in re.findall(r"^slack_(max|min) (\S+) (\S+)$", log, re.M):
        try:
            x = float(value)
        except ValueError:
            raise ReportError(f"{port}: slack {value!r} is not a number")
        if not math.isfinite(x) or abs(x) >= INFINITE_NS:
            raise ReportError(f"{port}: slack {value} is not finite (untimed)")
        slack[kind][port] = x
    ports = set(slack["max"]) | set(slack["min"])
    if not ports or set(slack["max"]) != set(slack["min"]):
        raise ReportError("timing log lacks a setup or hold slack of some output")
    derate = re.findall(r"^derate_pct (\S+)$", log, re.M)
    if len(derate) != 1:
        raise ReportError("timing log holds no single derate")
    return slack, float(derate[0])


def skew(slack):
    """Largest difference in arrival of en_k and en_kb (ns), late and early."""
    out = {}
    for k in PAIRS:
        a, b = f"en[{k}]", f"en_b[{k}]"
        if a not in slack["max"] or b not in slack["max"]:
            raise ReportError(f"timing log lacks {a} or {b}")
        out[k] = max(abs(slack[kind][a] - slack[kind][b]) for kind in ("max", "min"))
    return out


#---- figures -------------------------------------------------------------------
def figures(drc_rpt, route_log, antenna_log, corner_logs):
    lines = [f"violations = {drc_violations(drc_rpt, route_log) + antenna_violations(antenna_log)}"]
    derates = set()
    for corner, log in corner_logs:
        slack, derate = timing(log)
        derates.add(derate)
        setup, hold = min(slack["max"].values()), min(slack["min"].values())
        lines += [f"setup_slack_ns = {setup:.4f}", f"hold_slack_ns = {hold:.4f}",
                  f"setup_slack_{corner}_ns = {setup:.4f}", f"hold_slack_{corner}_ns = {hold:.4f}"]
        lines += [f"skew_en{k}_{corner}_ns = {s:.4f}" for k, s in skew(slack).items()]
    if len(derates) != 1:
        raise ReportError(f"corners ran with different derates {sorted(derates)}")
    lines.append(f"derate_pct = {derates.pop():g}")
    return lines


def main(argv):
    if len(argv) < 5:
        print("usage: report.py DRC_RPT ROUTE_LOG ANTENNA_LOG CORNER=STA_LOG...", file=sys.stderr)
        return 2
    try:
        corners = []
        for arg in argv[4:]:
            corner, sep, path = arg.partition("=")
            if not sep:
                raise ReportError(f"{arg}: expected CORNER=STA_LOG")
            corners.append((corner, read(path)))
        lines = figures(read(argv[1]), read(argv[2]), read(argv[3]), corners)
    except ReportError as err:
        print(f"report.py: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
