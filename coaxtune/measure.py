#-------------------------------------------------------------------------------
# measure.py  f0, tuning, gain, selectivity, THD and phase margin
#-------------------------------------------------------------------------------
"""python3 -m coaxtune.measure ac|steps|thd|stab DIR  (a bench's post step)"""

import math
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The input cannot give a figure: every function raises this rather
    than print a figure from a missing, garbled or non-finite input."""


#---- wrdata tables ------------------------------------------------------------

def load_table(path):
    """Read a table written by ngspice 'wrdata' with wr_vecnames and
    wr_singlescale set: a header line of names, then rows of numbers.
    Returns {name: numpy array}. The first column is the scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line is not a header of names")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: the header names {', '.join(repeated)} more than once")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: a value that is not finite")
        rows.append(row)
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name!r} (have {', '.join(table)})")
    return table[name]


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


#---- AC: centre frequency and tuning ------------------------------------------

def peak_frequency(freq, mag):
    """Frequency of the largest magnitude, refined by a parabola through the
    three points around the maximum in log frequency and log magnitude. The
    maximum must lie inside the sweep, not at its edge."""
    freq, mag = np.asarray(freq, float), np.asarray(mag, float)
    if freq.size < 3 or freq.size != mag.size:
        raise MeasureError("a peak needs at least three points of frequency and magnitude")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(mag))) or np.any(mag <= 0) or np.any(freq <= 0):
        raise MeasureError("frequencies and magnitudes must be finite and positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    top = int(np.argmax(mag))
    if top in (0, freq.size - 1):
        raise MeasureError(f"the largest magnitude is at the sweep's edge ({freq[top]:.4g} Hz): no peak inside")
    x, y = np.log(freq[top - 1:top + 2]), np.log(mag[top - 1:top + 2])
    a, b, _ = np.polyfit(x, y, 2)
    if a >= 0:
        return float(freq[top])
    return float(np.exp(-b / (2 * a)))


def quality_factor(freq, mag):
    """Q = f0 / (f_upper - f_lower), the edges where the magnitude falls to
    1/sqrt(2) of the peak, interpolated in log frequency; both edges must lie
    inside the sweep."""
    freq, mag = np.asarray(freq, float), np.asarray(mag, float)
    f0 = peak_frequency(freq, mag)
    top = int(np.argmax(mag))
    level = mag[top] / math.sqrt(2)
    below = np.nonzero(mag[:top] < level)[0]
    above = np.nonzero(mag[top:] < level)[0]
    if not below.size or not above.size:
        raise MeasureError("the -3 dB edges are not both inside the sweep")
    def edge(a, b):
        share = (level - mag[a]) / (mag[b] - mag[a])
        return math.exp(math.log(freq[a]) + share * (math.log(freq[b]) - math.log(freq[a])))

    k, j = below[-1], top + above[0]
    return f0 / (edge(j - 1, j) - edge(k, k + 1))


def tuning(f0s):
    """(ratio f0(4)/f0(1), [f0(n)/(sqrt(n) f0(1)) for n = 2, 3, 4]) from the
    four states' centre frequencies, n = 1..4 in order."""
    f0s = [float(value) for value in f0s]
    if len(f0s) != 4 or not all(math.isfinite(value) and value > 0 for value in f0s):
        raise MeasureError("tuning needs four positive centre frequencies, n = 1..4")
    law = [f0s[n - 1] / (math.sqrt(n) * f0s[0]) for n in (2, 3, 4)]
    return f0s[3] / f0s[0], law


def magnitude_at(freq, mag, f):
    """Magnitude at f, interpolated in log frequency; f must lie in the sweep,
    the frequencies must rise and every magnitude must be positive."""
    freq, mag = np.asarray(freq, float), np.asarray(mag, float)
    if freq.size < 2 or freq.size != mag.size:
        raise MeasureError("a magnitude needs at least two points of frequency and magnitude")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(mag))) or np.any(freq <= 0):
        raise MeasureError("frequencies and magnitudes must be finite, frequencies positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    if np.any(mag <= 0):
        raise MeasureError("a magnitude of zero or below: the response is not a simulation's")
    if not freq[0] <= f <= freq[-1]:
        raise MeasureError(f"{f:.4g} Hz lies outside the sweep {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    return float(np.interp(math.log(f), np.log(freq), mag))


#---- transient: single-frequency DFT over whole cycles ------------------------

def tone(time, signal, f, start, cycles):
    """Complex amplitude (peak) of the component at f over whole cycles from
    start: (2/T) * integral of signal * exp(-j 2 pi f t) dt, trapezoidal on the
    simulator's own time points."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if f <= 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasureError("a tone needs a positive frequency and a whole number of cycles")
    stop = start + cycles / f
    if time.size < 2 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run {time[0]:.4g} to {time[-1]:.4g} s")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.interp(t, time, signal)
    if t.size < 8 * cycles:
        raise MeasureError(f"only {t.size} points over {cycles} cycles: too coarse for a DFT")
    phasor = y * np.exp(-2j * math.pi * f * (t - start))
    integral = np.sum((phasor[1:] + phasor[:-1]) * np.diff(t)) / 2
    return 2 * integral / (stop - start)


def gain_db(output_peak, input_peak):
    if output_peak <= 0 or input_peak <= 0:
        raise MeasureError("a gain needs two positive amplitudes")
    return 20 * math.log10(output_peak / input_peak)


def thd_db(time, signal, f, start, cycles, harmonics=5):
    """Total harmonic distortion, 2nd to the given harmonic, over whole cycles."""
    fundamental = abs(tone(time, signal, f, start, cycles))
    if fundamental <= 0:
        raise MeasureError("no fundamental")
    rest = sum(abs(tone(time, signal, k * f, start, k * cycles)) ** 2 for k in range(2, harmonics + 1))
    if rest <= 0:
        raise MeasureError("no harmonic at all: the signal is not a simulation's")
    return 10 * math.log10(rest / fundamental ** 2)


#---- loop gain and phase margin -----------------------------------------------

def tian_loop_gain(v_drive, v_load, i_return, i_forward):
    """Loop gain T of a loop broken at one wire, from two AC runs (Middlebrook's
    general result, as Tian gives it). Voltage injection in series:
    Tv = -v_drive / v_load, where drive is the side that the loop's own
    amplifier drives and load the side that leads round the loop. Current
    injection into the wire: Ti = -i_return / i_forward, with i_return the
    current from the drive side into the injection point and i_forward the
    current from it into the load side. T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    v_drive, v_load = np.asarray(v_drive, complex), np.asarray(v_load, complex)
    i_return, i_forward = np.asarray(i_return, complex), np.asarray(i_forward, complex)
    if np.any(v_load == 0) or np.any(i_forward == 0):
        raise MeasureError("a probe side carries nothing: the loop is not broken where the probe is")
    tv, ti = -v_drive / v_load, -i_return / i_forward
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees: 180 + arg T where |T| falls through 1, phase
    unwrapped from the lowest frequency, interpolated in log frequency. Where
    |T| crosses 1 downwards more than once, the worst margin is returned."""
    freq, loop_gain = np.asarray(freq, float), np.asarray(loop_gain, complex)
    if freq.size < 2 or freq.size != loop_gain.size or np.any(np.diff(freq) <= 0):
        raise MeasureError("a loop gain needs rising frequencies, one value each")
    if not np.all(np.isfinite(loop_gain)):
        raise MeasureError("the loop gain is not finite")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at the lowest frequency: no loop gain to cross")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # Negative feedback has T near a positive real number at low frequency.
    phase -= 360 * round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise MeasureError(f"T has phase {phase[0]:.0f} deg at the lowest frequency: the loop feeds back positively there")
    if magnitude[-1] > 1:
        raise MeasureError(f"|T| = {magnitude[-1]:.3g} at the sweep's top: the loop may cross again above it")
    margins = []
    for k in np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]:
        x0, x1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
        share = x0 / (x0 - x1)
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))
    if not margins:
        raise MeasureError("|T| never falls through 1 inside the sweep")
    outside = [value for value in margins if not -180 < value <= 180]
    if outside:
        raise MeasureError(f"a phase margin of {outside[0]:.1f} deg lies outside (-180, 180]: the probe's data are not a loop's")
    return min(margins)


# a figure as a deck or post step prints it
FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$")


def parse_figures(text):
    """{name: [values]} from 'name = number' lines; a line of that form whose
    value is not a number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise MeasureError(f"'{line.strip()}': not a number") from None
        figures.setdefault(name, []).append(value)
    return figures


def worst(values, pick):
    """The worst of several figures: pick is min or max. Refuses none or NaN."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("no figures, or one that is not finite")
    return pick(values)


#---- the benches' post steps --------------------------------------------------

STATES = (1, 2, 3, 4)


def post_ac(folder):
    """ac: f0 of each state from ac_nN.txt (freq, bp), the ratio and the law;
    psr from psr_nN.txt (freq, bp) at that state's f0, over the output of a
    2 uA-peak input at f0 (the AC source is 1 A)."""
    f0s, lines = [], []
    for n in STATES:
        table = load_table(Path(folder) / f"ac_n{n}.txt")
        freq, bp = column(table, "frequency"), column(table, "bp")
        f0 = peak_frequency(freq, bp)
        f0s.append(f0)
        signal = magnitude_at(freq, bp, f0) * 2e-6
        ripple_table = load_table(Path(folder) / f"psr_n{n}.txt")
        ripple = magnitude_at(column(ripple_table, "frequency"), column(ripple_table, "bp"), f0)
        lines += [f"f0_n{n}_hz = {f0:.6e}", f"psr_n{n}_pct = {100 * ripple / signal:.4f}", f"psr_pct = {100 * ripple / signal:.4f}"]
    ratio, law = tuning(f0s)
    lines += [f"f0_n1_mhz = {f0s[0] / 1e6:.6f}", f"f0_ratio = {ratio:.5f}"]
    lines += [f"law_n{n} = {value:.5f}" for n, value in zip((2, 3, 4), law)]
    lines += [f"law = {value:.5f}" for value in law]
    return lines


def windows(folder, name):
    """The deck's per-state windows from NAME_windows.txt: rows of n, f0 (Hz),
    start (s), cycles (whole cycles of f0) and amp (the input tone's peak, A)."""
    table = load_table(Path(folder) / f"{name}_windows.txt")
    rows = list(zip(*(column(table, key) for key in ("n", "f0", "start", "cycles", "amp"))))
    if any(row[0] != round(row[0]) or row[3] != round(row[3]) for row in rows):
        raise MeasureError(f"{name}_windows.txt holds a state or a cycle count that is not a whole number")
    if [int(row[0]) for row in rows] != list(STATES):
        raise MeasureError(f"{name}_windows.txt must list the states 1 to 4 in order")
    if any(row[1] <= 0 or row[3] < 1 or row[4] <= 0 for row in rows):
        raise MeasureError(f"{name}_windows.txt holds a frequency, cycle count or amplitude that is not positive")
    return rows


def post_steps(folder):
    """steps: per state, the bandpass tone at f0 and at 3 f0 (equal tones at
    the input) over whole cycles of the state's window in steps_tran.txt."""
    table = load_table(Path(folder) / "steps_tran.txt")
    time, bp = table["time"], column(table, "bp")
    lines = []
    for n, f0, start, cycles, amp in windows(folder, "steps"):
        at_f0 = abs(tone(time, bp, f0, start, int(cycles)))
        at_3f0 = abs(tone(time, bp, 3 * f0, start, 3 * int(cycles)))
        gain, sel = gain_db(at_f0, amp), gain_db(at_f0, at_3f0)
        lines += [f"gain_n{int(n)}_db = {gain:.4f}", f"sel_n{int(n)}_db = {sel:.4f}", f"gain_db = {gain:.4f}", f"sel_db = {sel:.4f}"]
    return lines


def post_thd(folder):
    """thd: per state, THD of the bandpass output and of the lowpass output
    in thd_tran.txt (time, bp, lp) over the state's window."""
    table = load_table(Path(folder) / "thd_tran.txt")
    time, bp, lp = table["time"], column(table, "bp"), column(table, "lp")
    lines = []
    for n, f0, start, cycles, _ in windows(folder, "thd"):
        value = thd_db(time, bp, f0, start, int(cycles))
        low = thd_db(time, lp, f0, start, int(cycles))
        lines += [f"thd_n{int(n)}_db = {value:.3f}", f"thd_db = {value:.3f}"]
        lines += [f"thd_lp_n{int(n)}_db = {low:.3f}", f"thd_lp_db = {low:.3f}"]
    return lines


# Every local loop of the stab bench, at n = 1 and n = 4: the p conveyor, the
# n conveyor and the bias replica's gate drive.
STAB_LOOPS = tuple(f"{loop}_n{n}" for n in (1, 4) for loop in ("p", "n", "vgb"))


def post_stab(folder, expected=STAB_LOOPS):
    """stab: for each loop listed in stab_loops.txt (a header 'loop', then one
    name a line; each expected loop exactly once), the two
    injections in stab_LOOP_v.txt and stab_LOOP_i.txt with columns
    vd_re vd_im vl_re vl_im (voltage run: the probe's two sides) and
    ir_re ir_im if_re if_im (current run: return and forward currents)."""
    path = Path(folder) / "stab_loops.txt"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split()[0] for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != "loop":
        raise MeasureError(f"{path}: the first line is not the header 'loop'")
    names = lines[1:]
    if not names:
        raise MeasureError("stab_loops.txt names no loop")
    repeated = sorted({name for name in names if names.count(name) > 1})
    missing = [name for name in expected if name not in names]
    unknown = [name for name in names if name not in expected]
    if repeated or missing or unknown:
        raise MeasureError(f"stab_loops.txt: repeated {repeated}, missing {missing}, unknown {unknown}")
    lines = []
    for name in names:
        v = load_table(Path(folder) / f"stab_{name}_v.txt")
        i = load_table(Path(folder) / f"stab_{name}_i.txt")
        freq = column(v, "frequency")
        if freq.size != column(i, "frequency").size or np.any(freq != column(i, "frequency")):
            raise MeasureError(f"loop {name}: the two runs have other frequencies")
        cplx = lambda table, key: column(table, key + "_re") + 1j * column(table, key + "_im")
        loop = tian_loop_gain(cplx(v, "vd"), cplx(v, "vl"), cplx(i, "ir"), cplx(i, "if"))
        margin = phase_margin(freq, loop)
        lines += [f"pm_{name}_deg = {margin:.3f}", f"pm_deg = {margin:.3f}"]
    return lines


POSTS = {"ac": post_ac, "steps": post_steps, "thd": post_thd, "stab": post_stab}


def main(argv):
    if len(argv) != 3 or argv[1] not in POSTS:
        print(f"usage: python3 -m coaxtune.measure {'|'.join(POSTS)} DIR", file=sys.stderr)
        return 2
    try:
        lines = POSTS[argv[1]](argv[2])
    except (MeasureError, OSError, KeyError) as error:
        print(f"measure {argv[1]}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
