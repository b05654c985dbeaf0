"""DROSQ's signal path as equations: IF chain, detector and followers on a complex envelope.

Signal.  The differential source EMF is e(t) = Re{E(t) exp(j 2 pi f0 t)}; E is its
complex envelope about f0, sampled at fs.  The blocks' parameters come from runs
at one carrier frequency F_MEAS (the rows' 7 MHz); a small-signal transfer H(f),
from AC at the block's pins with its next stage as load, acts on E at f0 + f.
Amplitudes are differential peak volts.

Source and ACC0.  A side: R_s = 2 kOhm and C_s = 1 pF to ground, then ACC0's
coupling capacitor into NAUTA1 (admittance Y_L from the pin, a side):
    v_in = E / (1 + R_s (j w C_s + Y_L(w)))                     divider
    a0   = T0(w) v_in                                           ACC0: C_c against NAUTA1's input
NAUTA1, NAUTA2 and the couplings ACC1, ACC2.  Each is a complex gain G(A) against
its input amplitude A at F_MEAS, read cycle by cycle on a growing carrier with the
next stage as load (|G| is the AM-AM curve, arg G the AM-PM curve; a coupling's
G(A) is C_c against the next input, whose Miller part shrinks as that stage
compresses), shaped over frequency by its small-signal transfer H:
    x' = [H(f0 + f) / H(F_MEAS)] x                              frequency shape
    y  = G(|x'|) x'                                             compression
Detector.  Its hold node, differential over the replica, follows the envelope
|a2| through the static conversion D(A), measured on the same growing carrier
(D ~ k A^2 at small A: squaring; D ~ c A at large A: envelope), and the hold
pole f_h (follower gm against the hold capacitor):
    V_h(f) = FT{D(|a2|)}(f) / (1 + j f / f_h)
Followers.  Static transfer S (slope about 1) and their pole f_sf into 2 pF:
    V_out(f) = FT{S(v_h)}(f) / (1 + j f / f_sf)
Tone.  The 250 kHz amplitude of v_out over whole periods.  For the rows' stimulus
E = A (1 + cos w_m t) and a pure square law D = k A^2 with unit gains the tone is
2 k A^2; for an envelope detector D = c A it is c A.
Noise.  The input-referred density v_n (one-sided, V/rtHz at the EMF, source
included, from .noise) as complex white noise on E: I and Q each of variance
v_n^2 fs, so that e(t) carries v_n^2 over the band f0 +- fs/2.
Supply.  A ripple on vdd near the carrier with complex envelope R(t) adds k_in R
to E (input-referred, from AC on vdd at F_MEAS); a ripple r(t) near 250 kHz adds
k_out r to v_out.
Input range.  The eight symbols of the rows, E = A (1 + cos(w_m t + theta_k)) for
8 us each (the whole signal turned by 90 degrees after the fourth), with the
input-referred noise at fixed seeds; each symbol's phase is the tone's over its
last full period, and one common rotation is removed.  A carrier A is in range
when every symbol of every seed lies within the margin of its sent phase.  The
noise is the chain's up to the detector's input (.noise there): the detector's
and followers' own noise is not in it.
"""

from dataclasses import dataclass

import numpy as np

F_MEAS = 7e6          # carrier of the block runs (Hz)
SYMBOLS = (2, 7, 4, 0, 5, 1, 6, 3)   # the rows' eight symbols, 45-degree units (model/phase.py)
T_SYMBOL = 8e-6       # 125 ksymbol/s
F_TONE = 250e3        # output tone: the sideband spacing
FS = 8e6              # envelope sample rate (Hz): f0 +- 4 MHz
R_S = 2e3             # source resistance, a side
C_S = 1e-12           # source capacitance, a side


class ModelError(Exception):
    """The model is asked for what its parameters do not cover."""


@dataclass
class Table:
    """A block's measured complex gain against input amplitude, and its small-signal transfer."""
    amp: np.ndarray       # input amplitudes, ascending (V)
    gain: np.ndarray      # complex gain at each amplitude, at F_MEAS
    freq: np.ndarray      # AC frequencies (Hz), ascending
    h: np.ndarray         # small-signal transfer at freq


@dataclass
class Params:
    """Every parameter of the model, from block runs at one corner."""
    freq: np.ndarray      # AC frequencies of y_load and t0 (Hz)
    y_load: np.ndarray    # admittance into ACC0, a side (S)
    t0: np.ndarray        # ACC0: NAUTA1's pins over the source pins
    nauta1: Table
    acc1: Table
    nauta2: Table
    acc2: Table
    det_amp: np.ndarray   # detector input amplitude (V), ascending from 0
    det_v: np.ndarray     # static hold-node level over the replica, less its value at 0 (V)
    sf_in: np.ndarray     # followers: input (V), ascending
    sf_out: np.ndarray    # followers: output (V)
    f_hold: float         # detector hold pole (Hz)
    f_sf: float           # followers' pole (Hz)
    vn: float = 0.0       # input-referred noise density (V/rtHz)
    k_in: float = 0.0     # supply ripple to the input, near the carrier (V/V)
    k_out: float = 0.0    # supply ripple to the output tone, near 250 kHz (V/V)


def interp_complex(f, freq, h):
    """H at f, linear in real and imaginary parts; held at the ends of freq."""
    return np.interp(f, freq, h.real) + 1j * np.interp(f, freq, h.imag)


def offsets(n, fs):
    """Baseband frequencies of an n-point FFT at rate fs."""
    return np.fft.fftfreq(n, 1 / fs)


def filtered(x, response):
    """x through a filter given by its response at each FFT bin (the signal taken as periodic)."""
    return np.fft.ifft(np.fft.fft(x) * response)


def source_divider(f, y_load, r_s=R_S, c_s=C_S):
    """Source pins over EMF: 1 / (1 + R_s (j w C_s + Y_L))."""
    return 1 / (1 + r_s * (2j * np.pi * f * c_s + y_load))


def source_acc0(env, p, fs, f0):
    """NAUTA1's input envelope a0 from the EMF envelope."""
    f = f0 + offsets(len(env), fs)
    y = interp_complex(f, p.freq, p.y_load)
    return filtered(env, source_divider(f, y) * interp_complex(f, p.freq, p.t0))


def shape(x, table, fs, f0):
    """x through the block's small-signal transfer relative to its value at F_MEAS."""
    f = f0 + offsets(len(x), fs)
    return filtered(x, interp_complex(f, table.freq, table.h) / interp_complex(F_MEAS, table.freq, table.h))


def compress(x, table):
    """y = G(|x|) x; G below the table's first amplitude is its first value."""
    a = np.abs(x)
    if a.max() > table.amp[-1]:
        raise ModelError(f"input {a.max() * 1e3:.3g} mV beyond the measured {table.amp[-1] * 1e3:.3g} mV")
    return interp_complex(a, table.amp, table.gain) * x


def block(x, table, fs, f0):
    """One stage or coupling: frequency shape, then compression at the carrier."""
    return compress(shape(x, table, fs, f0), table)


def lowpass(v, fs, f_pole):
    """A real signal through one pole."""
    return filtered(v, 1 / (1 + 1j * offsets(len(v), fs) / f_pole)).real


def detector(a2, p, fs):
    """Hold node over the replica: the static conversion of |a2| through the hold pole."""
    a = np.abs(a2)
    if a.max() > p.det_amp[-1]:
        raise ModelError(f"detector input {a.max() * 1e3:.3g} mV beyond the measured {p.det_amp[-1] * 1e3:.3g} mV")
    return lowpass(np.interp(a, p.det_amp, p.det_v), fs, p.f_hold)


def followers(v_h, p, fs):
    """Differential output: the followers' static transfer (held below its first point)
    through their pole."""
    if v_h.max() > p.sf_in[-1]:
        raise ModelError(f"follower input {v_h.max() * 1e3:.3g} mV beyond the measured {p.sf_in[-1] * 1e3:.3g} mV")
    return lowpass(np.interp(v_h, p.sf_in, p.sf_out), fs, p.f_sf)


def chain(env, p, fs=FS, f0=F_MEAS, ripple=None):
    """Envelopes at each block's output, from the EMF envelope (and a supply ripple's)."""
    if ripple is not None:
        env = env + p.k_in * ripple
    a0 = source_acc0(env, p, fs, f0)
    n1 = block(a0, p.nauta1, fs, f0)
    a1 = block(n1, p.acc1, fs, f0)
    n2 = block(a1, p.nauta2, fs, f0)
    a2 = block(n2, p.acc2, fs, f0)
    return {"a0": a0, "n1": n1, "a1": a1, "n2": n2, "a2": a2}


def run(env, p, fs=FS, f0=F_MEAS, ripple=None, ripple_out=None):
    """The differential output v_out(t) for an EMF envelope sampled at fs about f0."""
    v = followers(detector(chain(env, p, fs, f0, ripple)["a2"], p, fs), p, fs)
    return v if ripple_out is None else v + p.k_out * ripple_out


def tone_amplitude(v, fs, f=F_TONE):
    """Amplitude of the f line of v over its whole periods (from the end)."""
    n = int(round(fs / f))
    if abs(n - fs / f) > 1e-9 * n or len(v) < n:
        raise ModelError("the signal does not hold a whole period of the tone")
    v = v[len(v) - n * (len(v) // n):]
    t = np.arange(len(v)) / fs
    return 2 * abs(np.mean(v * np.exp(-2j * np.pi * f * t)))


def steady_envelope(amp, fs=FS, periods=1, f=F_TONE):
    """E = A (1 + cos w_m t): the rows' carrier and sidebands, whole periods of the tone."""
    t = np.arange(int(round(periods * fs / f))) / fs
    return (amp * (1 + np.cos(2 * np.pi * f * t))).astype(complex)


def steady_tone(p, amp, fs=FS, f0=F_MEAS):
    """Model tone (V peak) for the rows' stimulus at carrier amplitude amp."""
    return tone_amplitude(run(steady_envelope(amp, fs), p, fs, f0), fs)


def add_noise(env, vn, fs, rng):
    """E plus white noise of one-sided density vn at the EMF: I and Q each of variance vn^2 fs."""
    sigma = vn * np.sqrt(fs)
    return env + sigma * (rng.standard_normal(len(env)) + 1j * rng.standard_normal(len(env)))


# --- A fitted odd compression curve (Rapp), and the 1 dB point --------------------------

def rapp(a, gain, a_sat, p):
    """The odd curve g a / (1 + |g a / A_sat|^2p)^(1/2p): linear, then limiting at A_sat."""
    x = gain * np.asarray(a, dtype=float)
    return x / (1 + np.abs(x / a_sat) ** (2 * p)) ** (1 / (2 * p))


def rapp_1db(gain, a_sat, p):
    """Input amplitude at 1 dB compression of that curve (closed form)."""
    return a_sat / gain * (10 ** (p / 10) - 1) ** (1 / (2 * p))


def fit_rapp(a_in, a_out, gain):
    """(A_sat, p, rms error in dB) of the curve of small-signal gain `gain` nearest to measured points in
    dB: for each p on a grid (0.5-6 by 0.01), A_sat^-2p by least squares on
    (g a / y)^2p - 1 = (g a)^2p A_sat^-2p, then the p of least error in dB."""
    x, y = gain * np.asarray(a_in, dtype=float), np.asarray(a_out, dtype=float)
    best = (np.inf, None, None)
    for p in np.arange(0.5, 6.0001, 0.01):
        u, w = (x / y) ** (2 * p) - 1, x ** (2 * p)
        s = np.sum(u * w) / np.sum(w * w)
        if s <= 0:
            continue
        a_sat = s ** (-1 / (2 * p))
        err = np.sum((20 * np.log10(rapp(a_in, gain, a_sat, p) / y)) ** 2)
        if err < best[0]:
            best = (err, float(a_sat), float(p))
    if best[1] is None:
        raise ModelError("no compression in the points: the curve can't be fitted")
    return best[1], best[2], float(np.sqrt(best[0] / len(y)))


def compression_point(amp, gain):
    """Input amplitude where |G| first falls 1 dB below its value at the table's start
    (linear between points); None if it never does."""
    g = np.abs(gain) / abs(gain[0])
    below = np.nonzero(g < 10 ** (-1 / 20))[0]
    if len(below) == 0:
        return None
    k = below[0]
    frac = (g[k - 1] - 10 ** (-1 / 20)) / (g[k - 1] - g[k])
    return amp[k - 1] + frac * (amp[k] - amp[k - 1])


# --- Input range: the eight symbols decided with margin ---------------------------------

def eight_symbols(amp, fs=FS, symbols=SYMBOLS):
    """E of the rows' eight symbols, 8 us each (periodic), whole signal +90 degrees after the fourth."""
    n = int(round(T_SYMBOL * fs))
    t = np.arange(n * len(symbols)) / fs
    theta = np.repeat(np.asarray(symbols) * np.pi / 4, n)
    turn = np.where(np.arange(len(t)) >= 4 * n, np.pi / 2, 0.0)
    return amp * (1 + np.cos(2 * np.pi * F_TONE * t + theta)) * np.exp(1j * turn)


def symbol_phases(v, fs, count=len(SYMBOLS)):
    """Tone phase (rad) over the last full tone period of each 8 us symbol: psi of cos(w_m t + psi)."""
    n, m = int(round(T_SYMBOL * fs)), int(round(fs / F_TONE))
    phases = []
    for k in range(count):
        t = np.arange((k + 1) * n - m, (k + 1) * n) / fs
        phases.append(np.angle(np.mean(v[(k + 1) * n - m:(k + 1) * n] * np.exp(-2j * np.pi * F_TONE * t))))
    return np.array(phases)


def symbol_errors(phases, symbols=SYMBOLS):
    """Errors (rad) of measured phases against the sent symbols after one common rotation."""
    offset = np.asarray(phases) - np.asarray(symbols) * np.pi / 4
    rotation = np.angle(np.sum(np.exp(1j * offset)))
    return np.angle(np.exp(1j * (offset - rotation)))


def worst_symbol_error(p, amp, seeds=(), fs=FS, f0=F_MEAS):
    """Largest |error| (rad) over the eight symbols, noiseless and at each noise seed."""
    env = eight_symbols(amp, fs)
    runs = [env] + [add_noise(env, p.vn, fs, np.random.default_rng(s)) for s in seeds]
    return max(np.max(np.abs(symbol_errors(symbol_phases(run(e, p, fs, f0), fs)))) for e in runs)


def input_range(p, amps, margin_deg=10.0, seeds=range(8), fs=FS, f0=F_MEAS):
    """(lowest, highest, capped): the ends of the longest run of carriers in `amps` (ascending)
    whose worst symbol error stays within margin_deg; capped is True when the highest is the
    last carrier the model's tables cover."""
    ok, covered = [], []
    for a in amps:
        try:
            ok.append(np.degrees(worst_symbol_error(p, a, seeds, fs, f0)) <= margin_deg)
            covered.append(True)
        except ModelError:
            ok.append(False)
            covered.append(False)
    best, start = (0, None, None), None
    for i, good in enumerate(ok + [False]):
        if good and start is None:
            start = i
        if not good and start is not None:
            if i - start > best[0]:
                best = (i - start, start, i - 1)
            start = None
    if best[1] is None:
        raise ModelError("no carrier decides the eight symbols within the margin")
    lo, hi = best[1], best[2]
    capped = hi + 1 < len(amps) and not covered[hi + 1]
    return amps[lo], amps[hi], capped

