"""Symbol phase, settling and ready margin of DROSQ's 250 kHz output tone.

The bench `symbols` drives the whole macro with double-sideband 8-PSK with a
carrier (architecture, section Benches) and writes outp, outn and ready.  This
module reads that waveform and prints the figures that the locked rows judge:

    wrong_symbols    symbols decided wrongly by an 8-PSK slicer after one
                     common rotation
    phase_err_deg    worst |phase error| after that rotation
    settle_us        enable to the end of the last one-period window whose
                     250 kHz amplitude lies outside +-1 dB of the final one
    ready_margin_us  ready's rise minus settle_us (both from enable)
    tone_mv          final 250 kHz differential amplitude, peak

Per symbol, the tone's phase is a least-squares fit of DC + 250 kHz + 500 kHz
over the symbol's last full 250 kHz period.  Over one period the three are
orthogonal, and so are the 2 f_IF by-products, whose frequency is a whole
multiple of 250 kHz.  The phase is that of cos(2 pi f t + psi) in the bench's
absolute time, the time base of the stimulus cos(2 pi f t + theta).
"""

import math
import sys
from pathlib import Path

import numpy as np

F_TONE = 250e3                  # sideband spacing: the output tone
PERIOD = 1 / F_TONE             # 4 us
T_SYMBOL = 8e-6                 # 125 ksymbol/s: two tone periods a symbol
T_EN = 1e-6                     # the bench raises enable here
T_PREAMBLE = 32e-6              # symbol 0 from enable
STEP = 0.25e-6                  # the settling window's step (design review R8)
DT = 5e-9                       # uniform grid that the waveform is read onto
# The eight data symbols, in units of 45 degrees, one of each phase.  The
# bench's PWL of theta must say the same (tests/test_phase.py checks it).
SYMBOLS = (2, 7, 4, 0, 5, 1, 6, 3)
# The whole signal steps by 90 degrees between the fourth and fifth symbols.
STEP_AFTER = 4


class MeasureError(Exception):
    """The waveform can't give the figure: missing, garbled or too short."""


def symbol_start(k):
    """Start of data symbol k (0..7) in bench time."""
    return T_EN + T_PREAMBLE + k * T_SYMBOL


def read_waveform(path):
    """(names, columns) of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return names, data


def uniform(time, value, start, stop):
    """The waveform on the grid DT over [start, stop); it must lie inside the run."""
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasureError(f"window {start * 1e6:.3f}-{stop * 1e6:.3f} us lies outside the run "
                           f"({time[0] * 1e6:.3f}-{time[-1] * 1e6:.3f} us)")
    grid = start + DT * np.arange(int(round((stop - start) / DT)))
    return grid, np.interp(grid, time, value)


def fit_tone(time, value, start, stop=None):
    """(amplitude, phase in radians) of the 250 kHz line over [start, stop), one period by default.

    Least squares of DC + cos/sin at 250 kHz + cos/sin at 500 kHz; the phase is
    psi in a cos(2 pi f t + psi), with t the bench's own time.
    """
    stop = start + PERIOD if stop is None else stop
    grid, samples = uniform(time, value, start, stop)
    w = 2 * math.pi * F_TONE * grid
    basis = np.column_stack([np.ones_like(w), np.cos(w), np.sin(w), np.cos(2 * w), np.sin(2 * w)])
    coef = np.linalg.lstsq(basis, samples, rcond=None)[0]
    return math.hypot(coef[1], coef[2]), math.atan2(-coef[2], coef[1])


def wrap(angle):
    """An angle in radians into (-pi, pi]."""
    return angle - 2 * math.pi * math.floor((angle + math.pi) / (2 * math.pi))


def decide(phases, symbols=SYMBOLS):
    """Common rotation, errors and decisions for measured phases (radians) of the given symbols.

    The rotation is the circular mean of (measured - sent), the least-squares
    common rotation.  Returns (rotation, errors in radians, decided symbols).
    """
    if len(phases) != len(symbols) or not phases:
        raise MeasureError(f"{len(phases)} phases for {len(symbols)} symbols")
    offsets = [p - s * math.pi / 4 for p, s in zip(phases, symbols)]
    rotation = math.atan2(sum(map(math.sin, offsets)), sum(map(math.cos, offsets)))
    errors = [wrap(o - rotation) for o in offsets]
    decided = [round(wrap(p - rotation) / (math.pi / 4)) % 8 for p in phases]
    return rotation, errors, decided


def worst(errors):
    """The largest |error|, whatever the order."""
    return max(abs(e) for e in errors)


def settle_time(time, value, t_en=T_EN, end=None):
    """Enable to the end of the last sliding window outside +-1 dB of the final amplitude.

    Windows of one period start at enable and step by STEP up to `end` (the
    preamble's end by default); the final amplitude is that of the last two
    periods before `end`.  With no window outside, the answer is the first
    window's end (one period).
    """
    end = t_en + T_PREAMBLE if end is None else end
    if end - t_en < 3 * PERIOD:
        raise MeasureError("the steady tone is shorter than three periods")
    final = fit_tone(time, value, end - 2 * PERIOD, end)[0]
    if final <= 0:
        raise MeasureError("no 250 kHz tone at the steady tone's end")
    low, high = final * 10 ** (-1 / 20), final * 10 ** (1 / 20)
    settled = PERIOD
    for n in range(int(round((end - t_en - PERIOD) / STEP)) + 1):
        start = t_en + n * STEP
        amplitude = fit_tone(time, value, start)[0]
        if not low <= amplitude <= high:
            settled = start + PERIOD - t_en
    return settled, final


def rise_time(time, value, level, after):
    """First time after `after` at which value crosses level upwards (linear), or None."""
    above = value >= level
    for i in np.nonzero(above[1:] & ~above[:-1])[0]:
        if time[i + 1] > after:
            t0, t1, v0, v1 = time[i], time[i + 1], value[i], value[i + 1]
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def read_outputs(path, with_ready=True):
    """time, outp, outn and (with_ready) ready of a bench's waveform file."""
    names, data = read_waveform(path)
    wanted = ["time", "v(outp)", "v(outn)"] + (["v(ready)"] if with_ready else [])
    lower = [n.lower() for n in names]
    if any(w not in lower for w in wanted):
        raise MeasureError(f"{path}: columns {names}, wanted {wanted}")
    return tuple(data[:, lower.index(w)] for w in wanted)


def measure(path, vdd, with_ready=True):
    """The figures of one run of the bench, as (name, value) pairs in print order.

    with_ready=False reads a bench without the sequencer (the chain's interferer
    bench): no ready column, and no ready figures.
    """
    columns = read_outputs(path, with_ready)
    time, outp, outn = columns[:3]
    diff = outp - outn

    settle, final = settle_time(time, diff)
    phases = [fit_tone(time, diff, symbol_start(k) + T_SYMBOL - PERIOD)[1] for k in range(len(SYMBOLS))]
    rotation, errors, decided = decide(phases)
    wrong = sum(d != s for d, s in zip(decided, SYMBOLS))

    grid, p = uniform(time, outp, T_EN + T_PREAMBLE - 2 * PERIOD, T_EN + T_PREAMBLE)
    n = uniform(time, outn, T_EN + T_PREAMBLE - 2 * PERIOD, T_EN + T_PREAMBLE)[1]
    figures = [("wrong_symbols", wrong), ("phase_err_deg", math.degrees(worst(errors))),
               ("settle_us", settle * 1e6), ("tone_mv", final * 1e3),
               ("rotation_deg", math.degrees(rotation)),
               ("outp_dc_v", float(np.mean(p))), ("outn_dc_v", float(np.mean(n)))]
    figures += [(f"symbol{k}_deg", math.degrees(wrap(ph - rotation))) for k, ph in enumerate(phases)]
    figures += [(f"symbol{k}_decided", d) for k, d in enumerate(decided)]
    if not with_ready:
        return figures
    t_ready = rise_time(time, columns[3], vdd / 2, T_EN)
    if t_ready is None:
        raise MeasureError("ready never rose: " + " ".join(f"{a} = {b:.6g}" for a, b in figures))
    figures += [("ready_us", (t_ready - T_EN) * 1e6), ("ready_margin_us", (t_ready - T_EN) * 1e6 - settle * 1e6)]
    return figures


def measure_steady(path, vdd, t0, end):
    """Figures of a run with a steady tone (no symbols), from t0 (enable, or the
    supply ramp's start) to end: settling, ready and their margin.

    ready_rose is 1 if ready crossed vdd/2 after t0; when it never did, ready_us
    and ready_margin_us are not printed and ready_max_v says how high it came
    (the case of a missing reference, where ready must never rise).
    """
    time, outp, outn, ready = read_outputs(path)
    if time[-1] < end - 1e-9:
        raise MeasureError(f"{path}: the run ends at {time[-1] * 1e6:.3f} us, before {end * 1e6:.3f} us")
    settle, final = settle_time(time, outp - outn, t0, end)
    after = time >= t0
    figures = [("settle_us", settle * 1e6), ("tone_mv", final * 1e3),
               ("ready_max_v", float(np.max(ready[after])))]
    t_ready = rise_time(time, ready, vdd / 2, t0)
    figures.append(("ready_rose", 0 if t_ready is None else 1))
    if t_ready is not None:
        figures += [("ready_us", (t_ready - t0) * 1e6),
                    ("ready_margin_us", (t_ready - t0) * 1e6 - settle * 1e6)]
    return figures


def main(argv):
    """python3 -m model.phase WAVEFORM VDD, WAVEFORM VDD --chain (no ready column),
    or WAVEFORM VDD --steady T0_US END_US: print the figures, or fail."""
    steady = len(argv) == 6 and argv[3] == "--steady"
    chain = len(argv) == 4 and argv[3] == "--chain"
    if len(argv) != 3 and not steady and not chain:
        print("usage: phase.py WAVEFORM VDD [--chain | --steady T0_US END_US]", file=sys.stderr)
        return 2
    try:
        if chain:
            figures = measure(argv[1], float(argv[2]), with_ready=False)
        elif steady:
            figures = measure_steady(argv[1], float(argv[2]), float(argv[4]) * 1e-6, float(argv[5]) * 1e-6)
        else:
            figures = measure(argv[1], float(argv[2]))
    except (MeasureError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
