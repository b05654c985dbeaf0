"""Known answers for the EVM measurement of DROSQ's model (model/evm.py)."""

import math

import numpy as np
import pytest

from model import drosq_model as dm
from model import evm

FS = dm.FS
SPS = int(round(FS / evm.SYMBOL_RATE))


def square_law(env):
    """An ideal squarer: the low-pass of e(t)^2 is |E|^2 / 2."""
    return np.abs(env) ** 2 / 2


def test_rrc_unit_energy_and_nyquist_after_matching():
    taps = evm.rrc(evm.ROLL_OFF, SPS, evm.SPAN)
    assert np.sum(taps ** 2) == pytest.approx(1.0)
    rc = np.convolve(taps, taps)
    centre = len(rc) // 2
    assert rc[centre] == pytest.approx(1.0, rel=1e-6)
    others = rc[centre % SPS::SPS]
    others = np.delete(others, centre // SPS)
    assert np.max(np.abs(others)) < 2e-3          # no intersymbol interference


def test_rrc_known_values():
    # Unscaled, beta = 0.5: p(0) = 1 - beta + 4 beta / pi = 1.136620; at t = T / (4 beta) = T/2
    # (the formula's singular point) beta / sqrt 2 ((1 + 2/pi) sin(pi/4beta) + (1 - 2/pi) cos(pi/4beta))
    # = 0.578632; at t = T/4 the general formula gives 0.974495.
    taps = evm.rrc(0.5, 8, 4)
    centre = 4 * 8
    assert taps[centre] / taps[centre + 4] == pytest.approx(1.136620 / 0.578632, rel=1e-5)
    assert taps[centre] / taps[centre + 2] == pytest.approx(1.136620 / 0.974495, rel=1e-5)
    assert taps[centre - 2] == pytest.approx(taps[centre + 2])          # even


def test_evm_near_zero_for_a_square_law_without_noise_or_drift():
    assert evm.burst(square_law, 0.0, 0.0, l_dbc=None) < 0.003


def test_square_law_cancels_drift_and_lo_phase_noise():
    # Carrier offset and LO phase noise are common to the three lines: squaring removes them.
    assert evm.burst(square_law, -evm.DRIFT, evm.DRIFT) < 0.003


def test_tone_phase_sign():
    # A tone Re{d exp(j w_m t)} decodes to the symbols; Re{conj(d) exp(j w_m t)}, the
    # sidebands swapped, does not.
    rng = np.random.default_rng(2)
    taps = evm.rrc(evm.ROLL_OFF, SPS, evm.SPAN)
    s = evm.psk8(evm.N_SYMBOLS, rng)
    d = evm.pulses(s, taps, SPS)
    t = np.arange(len(d)) / FS
    right = np.real(d * np.exp(2j * np.pi * dm.F_TONE * t))
    swapped = np.real(np.conj(d) * np.exp(2j * np.pi * dm.F_TONE * t))
    assert evm.best_evm(right, FS, taps, SPS, s) < 0.003
    assert evm.best_evm(swapped, FS, taps, SPS, s) > 0.5


def test_evm_of_a_known_error():
    # r = s + j eps (-1)^k s: the least-squares gain is 1 / (1 + eps^2) and EVM = eps / sqrt(1 + eps^2).
    rng = np.random.default_rng(3)
    s = evm.psk8(64, rng)
    eps = 0.1
    r = s * (1 + 1j * eps * (-1.0) ** np.arange(64))
    assert evm.evm(r, s) == pytest.approx(eps / math.sqrt(1 + eps ** 2), rel=1e-9)
    # a common rotation and scale cost nothing
    assert evm.evm(3 * s * np.exp(0.7j), s) == pytest.approx(0.0, abs=1e-12)


def test_evm_doubles_with_the_error():
    rng = np.random.default_rng(4)
    s = evm.psk8(200, rng)
    noise = 0.01 * (rng.standard_normal(200) + 1j * rng.standard_normal(200))
    small, large = evm.evm(s + noise, s), evm.evm(s + 2 * noise, s)
    assert large / small == pytest.approx(2.0, rel=0.01)


def test_wiener_phase_density():
    # -110 dBc/Hz at 1 MHz: sigma^2 = 4 pi^2 (1e6)^2 1e-11 = 394.8 rad^2/s; the phase's
    # increments over tau have variance sigma^2 tau.
    rng = np.random.default_rng(7)
    phi = evm.wiener_phase(400000, FS, -110.0, 1e6, rng)
    lag = 80
    var = np.var(phi[lag:] - phi[:-lag])
    assert var == pytest.approx(4 * math.pi ** 2 * 1e12 * 1e-11 * lag / FS, rel=0.05)


def test_drift_phase_frequency():
    phi = evm.drift_phase(8000, FS, 1e6, 1e6)
    assert (phi[-1] - phi[0]) / (2 * math.pi * 7999 / FS) == pytest.approx(1e6)
    ramp = evm.drift_phase(8001, FS, -1e6, 1e6)
    f = np.diff(ramp) * FS / (2 * math.pi)
    assert f[0] == pytest.approx(-1e6, rel=1e-3) and f[-1] == pytest.approx(1e6, rel=1e-3)


def test_pulses_have_unit_power():
    rng = np.random.default_rng(1)
    taps = evm.rrc(evm.ROLL_OFF, SPS, evm.SPAN)
    d = evm.pulses(evm.psk8(64, rng), taps, SPS)
    assert np.mean(np.abs(d[len(taps):-len(taps)]) ** 2) == pytest.approx(1.0)


def test_worst_in_both_orders():
    assert evm.worst([3.0, 5.0]) == 5.0
    assert evm.worst([5.0, 3.0]) == 5.0
    assert evm.worst([-1.0, 0.5]) == 0.5


def test_too_few_or_empty_fails():
    s = evm.psk8(4, np.random.default_rng(0))
    with pytest.raises(evm.EvmError):
        evm.evm(s, s)                          # too few symbols
    s = evm.psk8(16, np.random.default_rng(0))
    with pytest.raises(evm.EvmError):
        evm.evm(np.zeros(16), s)               # nothing received
    with pytest.raises(evm.EvmError):
        evm.evm(s[:15], s)                     # lengths differ
