"""EVM of DROSQ's model on double-sideband 8-PSK with root-raised-cosine pulses.

Transmitter.  8-PSK symbols s_k = exp(j pi m_k / 4) at 125 ksymbol/s through a
root-raised-cosine pulse of roll-off 0.5: d(t) = sum_k s_k p(t - kT), scaled to
unit mean power.  The EMF's complex envelope about the nominal IF f0 = 6 MHz is

    E(t) = A (1 + Re{d(t) exp(j w_m t)}) exp(j (phi_drift(t) + phi_lo(t)))

with A the carrier (4 mV), w_m = 2 pi 250 kHz (sidebands 6 dB below the carrier
at unit |d|), phi_drift the carrier's offset from f0, and phi_lo the LO's phase
noise: a Wiener phase whose one-sided density L(f) = sigma^2 / (4 pi^2 f^2) meets
-110 dBc/Hz at 1 MHz (sigma^2 = 4 pi^2 f^2 10^(L/10) rad^2/s).  The model adds the
chain's input-referred noise (drosq_model.add_noise) and gives v_out(t).

Receiver.  The output less its mean is taken to baseband, z(t) = 2 v(t)
exp(-j w_m t), through the matched root-raised-cosine filter and sampled once a
symbol at the timing, searched over one symbol, of least EVM; one complex gain
(the common rotation and scale, least squares) maps the samples on the symbols:

    EVM = sqrt(sum |g r_k - s_k|^2 / sum |s_k|^2)

over the symbols clear of the burst's ends.  Squaring makes the sideband-by-
sideband product (near DC and 500 kHz, partly inside the filter's skirt), so even
a perfect square law leaves a small EVM.  All random processes use numpy's
default_rng with fixed seeds.
"""

import numpy as np

from model import drosq_model as dm

SYMBOL_RATE = 125e3
ROLL_OFF = 0.5
SPAN = 8                  # pulse length, symbols each side of its centre
F_IF = 6e6                # nominal IF: the carrier's place with no drift
AMP = 4e-3                # carrier, differential peak EMF
DRIFT = 1e6               # carrier drift, +-
L_DBC = -110.0            # LO phase noise at F_OFFSET
F_OFFSET = 1e6
N_SYMBOLS = 96
GUARD = 12                # symbols left out of the EVM at each end
SEED = 20240611


class EvmError(Exception):
    """The EVM can't be measured: too few symbols, or nothing received."""


def rrc(beta, sps, span):
    """Root-raised-cosine taps, unit energy, span symbols each side, sps samples a symbol."""
    t = np.arange(-span * sps, span * sps + 1) / sps
    h = np.empty_like(t)
    for i, x in enumerate(t):
        if abs(x) < 1e-12:
            h[i] = 1 - beta + 4 * beta / np.pi
        elif abs(abs(x) - 1 / (4 * beta)) < 1e-9:
            h[i] = beta / np.sqrt(2) * ((1 + 2 / np.pi) * np.sin(np.pi / (4 * beta))
                                        + (1 - 2 / np.pi) * np.cos(np.pi / (4 * beta)))
        else:
            h[i] = (np.sin(np.pi * x * (1 - beta)) + 4 * beta * x * np.cos(np.pi * x * (1 + beta))) \
                / (np.pi * x * (1 - (4 * beta * x) ** 2))
    return h / np.sqrt(np.sum(h ** 2))


def psk8(n, rng):
    """n random 8-PSK symbols exp(j pi m / 4)."""
    return np.exp(1j * np.pi / 4 * rng.integers(0, 8, n))


def pulses(symbols, taps, sps):
    """d(t): the symbols through the pulse, unit mean power; symbol k's centre at (k + SPAN) sps."""
    up = np.zeros(len(symbols) * sps, dtype=complex)
    up[::sps] = symbols
    d = np.convolve(up, taps)
    return d / np.sqrt(np.mean(np.abs(d[len(taps):-len(taps)]) ** 2))


def dsb_envelope(d, fs, amp=AMP, f_tone=dm.F_TONE):
    """A (1 + Re{d exp(j w_m t)}): carrier and the two sidebands at phases +-theta."""
    t = np.arange(len(d)) / fs
    return amp * (1 + np.real(d * np.exp(2j * np.pi * f_tone * t)))


def wiener_phase(n, fs, l_dbc, f_offset, rng):
    """A Wiener phase (rad) whose density L(f) = sigma^2 / (4 pi^2 f^2) is l_dbc at f_offset."""
    sigma2 = (2 * np.pi * f_offset) ** 2 * 10 ** (l_dbc / 10)
    return np.cumsum(rng.normal(0.0, np.sqrt(sigma2 / fs), n))


def drift_phase(n, fs, f_start, f_stop):
    """Phase (rad) of a carrier offset moving linearly from f_start to f_stop."""
    return 2 * np.pi * np.cumsum(np.linspace(f_start, f_stop, n)) / fs


def receive(v, fs, taps, sps, n_symbols, shift, f_tone=dm.F_TONE):
    """Matched-filter samples of the 250 kHz tone's complex envelope, one a symbol, `shift`
    samples after the nominal centres."""
    t = np.arange(len(v)) / fs
    z = np.convolve(2 * (v - np.mean(v)) * np.exp(-2j * np.pi * f_tone * t), taps)
    first = 2 * SPAN * sps + shift
    idx = first + sps * np.arange(n_symbols)
    if idx[0] < 0 or idx[-1] >= len(z):
        raise EvmError("sampling instants outside the received signal")
    return z[idx]


def evm(received, sent):
    """RMS error vector over RMS symbol after the least-squares complex gain (fraction)."""
    received, sent = np.asarray(received), np.asarray(sent)
    if len(received) != len(sent) or len(sent) < 8:
        raise EvmError(f"{len(received)} samples for {len(sent)} symbols")
    power = np.sum(np.abs(received) ** 2)
    if not power > 0:
        raise EvmError("nothing received")
    g = np.sum(sent * np.conj(received)) / power
    return float(np.sqrt(np.sum(np.abs(g * received - sent) ** 2) / np.sum(np.abs(sent) ** 2)))


def best_evm(v, fs, taps, sps, symbols):
    """Least EVM over sampling instants across one symbol (ideal timing recovery)."""
    keep = slice(GUARD, len(symbols) - GUARD)
    return min(evm(receive(v, fs, taps, sps, len(symbols), s)[keep], symbols[keep])
               for s in range(-sps // 2, sps // 2))


def worst(values):
    """The largest value, whatever the order."""
    return max(values)


def burst(system, f_start, f_stop, vn=0.0, l_dbc=L_DBC, seed=SEED, fs=dm.FS, amp=AMP):
    """EVM (fraction) of one burst through `system` (envelope -> v_out), carrier offset
    moving from f_start to f_stop, LO phase noise l_dbc at F_OFFSET (None: none), input
    noise density vn."""
    sps = int(round(fs / SYMBOL_RATE))
    rng = np.random.default_rng(seed)
    taps = rrc(ROLL_OFF, sps, SPAN)
    symbols = psk8(N_SYMBOLS, rng)
    env = dsb_envelope(pulses(symbols, taps, sps), fs, amp).astype(complex)
    n = len(env)
    phi = drift_phase(n, fs, f_start, f_stop)
    if l_dbc is not None:
        phi = phi + wiener_phase(n, fs, l_dbc, F_OFFSET, rng)
    env = env * np.exp(1j * phi)
    if vn > 0:
        env = dm.add_noise(env, vn, fs, rng)
    return best_evm(system(env), fs, taps, sps, symbols)


def drift_cases(params, fs=dm.FS):
    """(name, EVM in %) of the model at +1 MHz, -1 MHz, and drifting from -1 to +1 MHz over
    the burst, each with the LO phase noise and the chain's input-referred noise."""
    system = lambda env: dm.run(env, params, fs, F_IF)
    cases = [("plus1m", DRIFT, DRIFT), ("minus1m", -DRIFT, -DRIFT), ("drift", -DRIFT, DRIFT)]
    return [(name, 100 * burst(system, a, b, vn=params.vn, fs=fs)) for name, a, b in cases]
