"""Known answers for DROSQ's signal-path model (model/drosq_model.py) and its bench's
readers (model/bench.py)."""

import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

from model import bench, decks
from model import drosq_model as dm

CASES = Path(__file__).resolve().parent / "cases"
FREQ = np.array([1e6, 20e6])


def flat(gain=1.0, top=1.0):
    """A block of constant complex gain up to `top` volts, flat over frequency."""
    return dm.Table(amp=np.array([0.0, top]), gain=np.array([gain, gain], dtype=complex),
                    freq=FREQ, h=np.array([gain, gain], dtype=complex))


def params(det_v=lambda a: a ** 2, f_hold=1e15, f_sf=1e15, stage=None, **kw):
    """Unit gains everywhere (a source of no impedance), detector D(A) = det_v(A), ideal followers."""
    amp = np.linspace(0, 1, 2001)
    return dm.Params(freq=FREQ, y_load=np.zeros(2, dtype=complex), t0=np.ones(2, dtype=complex),
                     nauta1=stage or flat(), acc1=flat(), nauta2=flat(), acc2=flat(),
                     det_amp=amp, det_v=det_v(amp), sf_in=np.array([0.0, 10.0]),
                     sf_out=np.array([0.0, 10.0]), f_hold=f_hold, f_sf=f_sf, **kw)


def model_tone(p, amp):
    return dm.steady_tone(p, amp, f0=dm.F_MEAS)


# --- The model's known answers --------------------------------------------------------------

def test_square_law_tone_is_2kA2(monkeypatch):
    # E = A (1 + cos wm t), D = k E^2: k A^2 (3/2 + 2 cos wm t + cos(2 wm t)/2), tone 2 k A^2.
    monkeypatch.setattr(dm, "source_divider", lambda f, y, r_s=0, c_s=0: np.ones_like(f, dtype=complex))
    k = 3.0
    p = params(det_v=lambda a: k * a ** 2)
    for amp in (0.01, 0.02):
        assert model_tone(p, amp) == pytest.approx(2 * k * amp ** 2, rel=1e-3)


def test_envelope_detector_tone_is_cA(monkeypatch):
    monkeypatch.setattr(dm, "source_divider", lambda f, y, r_s=0, c_s=0: np.ones_like(f, dtype=complex))
    p = params(det_v=lambda a: 0.4 * a)
    assert model_tone(p, 0.05) == pytest.approx(0.4 * 0.05, rel=1e-3)


def test_hold_pole_at_the_tone_costs_3db(monkeypatch):
    monkeypatch.setattr(dm, "source_divider", lambda f, y, r_s=0, c_s=0: np.ones_like(f, dtype=complex))
    fast = model_tone(params(), 0.01)
    slow = model_tone(params(f_hold=dm.F_TONE), 0.01)
    assert slow / fast == pytest.approx(1 / math.sqrt(2), rel=1e-3)


def test_source_divider_known_value():
    # No load: 1 / (1 + j w R_s C_s) at 7 MHz, R_s = 2 kOhm, C_s = 1 pF: |.| = 0.99615.
    h = dm.source_divider(np.array([7e6]), np.zeros(1))
    x = 2 * math.pi * 7e6 * 2e3 * 1e-12
    assert abs(h[0]) == pytest.approx(1 / math.sqrt(1 + x * x), rel=1e-9)
    assert np.angle(h[0]) < 0          # lags, not leads
    # A resistive load of 2 kOhm a side halves the EMF.
    assert abs(dm.source_divider(np.array([0.0]), np.array([1 / 2e3]))[0]) == pytest.approx(0.5)


def test_compression_and_am_pm_sign():
    table = dm.Table(amp=np.array([0.0, 0.1, 0.2]), gain=np.array([10, 10, 5 * np.exp(0.3j)]),
                     freq=FREQ, h=np.ones(2, dtype=complex))
    y = dm.compress(np.array([0.2 + 0j, 0.05 + 0j]), table)
    assert y[0] == pytest.approx(5 * 0.2 * np.exp(0.3j))      # AM-AM 5, AM-PM +0.3 rad
    assert y[1] == pytest.approx(0.5)
    with pytest.raises(dm.ModelError):
        dm.compress(np.array([0.21 + 0j]), table)


def test_shape_is_relative_to_the_measuring_carrier():
    freq = np.array([4e6, 7e6, 10e6])
    table = dm.Table(amp=np.array([0.0, 1.0]), gain=np.ones(2, dtype=complex), freq=freq,
                     h=np.array([2.0, 4.0, 8.0], dtype=complex))
    x = np.ones(16, dtype=complex)
    assert np.allclose(dm.shape(x, table, 8e6, 7e6), 1)
    assert np.allclose(dm.shape(x, table, 8e6, 4e6), 0.5)      # 2 / 4 at 4 MHz


def test_rapp_1db_point_closed_form_and_fit():
    gain, a_sat, p = 7.0, 0.25, 1.7
    a1 = dm.rapp_1db(gain, a_sat, p)
    assert dm.rapp(a1, gain, a_sat, p) / (gain * a1) == pytest.approx(10 ** (-1 / 20), rel=1e-9)
    a = np.linspace(1e-4, 0.06, 300)
    fit_sat, fit_p, rms = dm.fit_rapp(a, dm.rapp(a, gain, a_sat, p), gain)
    assert rms < 0.01
    assert fit_sat == pytest.approx(a_sat, rel=0.01)
    assert fit_p == pytest.approx(p, abs=0.02)
    assert dm.compression_point(a, dm.rapp(a, gain, a_sat, p) / a) == pytest.approx(a1, rel=1e-3)


def test_rapp_is_odd():
    a = np.array([0.01, 0.05])
    assert np.allclose(dm.rapp(-a, 7, 0.25, 1.7), -dm.rapp(a, 7, 0.25, 1.7))


def test_compression_point_none_when_linear():
    a = np.linspace(0.001, 0.01, 10)
    assert dm.compression_point(a, 3 * np.ones(10)) is None


def test_tone_amplitude_and_its_factor_two():
    fs = dm.FS
    t = np.arange(64) / fs
    v = 0.5 + 0.02 * np.cos(2 * np.pi * dm.F_TONE * t + 1) + 0.01 * np.cos(4 * np.pi * dm.F_TONE * t)
    assert dm.tone_amplitude(v, fs) == pytest.approx(0.02, rel=1e-9)
    assert dm.tone_amplitude(0.01 * np.cos(4 * np.pi * dm.F_TONE * t), fs) < 1e-12
    with pytest.raises(dm.ModelError):
        dm.tone_amplitude(v[:20], fs)


def test_noise_density_at_the_emf():
    # Passband e = Re{n exp(j w0 t)} carries vn^2 over f0 +- fs/2: mean(e^2) = vn^2 fs.
    vn, fs = 10e-9, 8e6
    n = dm.add_noise(np.zeros(200000, dtype=complex), vn, fs, np.random.default_rng(5))
    assert np.mean(np.abs(n) ** 2) / 2 == pytest.approx(vn ** 2 * fs, rel=0.02)


def test_supply_ripple_enters_at_the_input(monkeypatch):
    monkeypatch.setattr(dm, "source_divider", lambda f, y, r_s=0, c_s=0: np.ones_like(f, dtype=complex))
    p = params(k_in=0.01)
    env = dm.steady_envelope(0.0)
    a2 = dm.chain(env, p, ripple=np.full(len(env), 1.0 + 0j))["a2"]
    assert np.allclose(a2, 0.01)


def test_input_beyond_the_tables_fails():
    p = params()
    with pytest.raises(dm.ModelError):
        model_tone(p, 0.6)          # envelope 1.2 V against tables to 1 V


# --- The bench's readers --------------------------------------------------------------------

SMALLSIG = ["rail1_v", "rail2_v", "ed_dc_v", "vn_5m", "vn_6m", "vn_7m", "hold_1m_re", "hold_1m_im",
            "sf_250k_re", "sf_250k_im", "sf_2m_re", "sf_2m_im", "sup_a2_7m", "sup_out_250k"]


def test_log_is_read():
    found = bench.parse_figures((CASES / "model_smallsig.log").read_text(), SMALLSIG)
    assert found["vn_6m"] == pytest.approx(1.19559e-08)
    assert found["hold_1m_im"] == pytest.approx(-0.334336)


@pytest.mark.parametrize("case", ["model_smallsig_missing.log", "model_smallsig_nan.log",
                                  "model_smallsig_garbled.log", "model_smallsig_empty.log",
                                  "model_smallsig_twice.log"])
def test_bad_log_fails(case):
    with pytest.raises(bench.BenchError):
        bench.parse_figures((CASES / case).read_text(), SMALLSIG)


def test_error_line_fails():
    text = (CASES / "model_smallsig.log").read_text()
    bench.check_log(text, "smallsig")
    with pytest.raises(bench.BenchError):
        bench.check_log(text + "\nError: no such vector v(xed.gp)\n", "smallsig")
    with pytest.raises(bench.BenchError):
        bench.check_log(text + "\ndoAnalyses: TRAN:  Timestep too small; time = 1e-6\n", "smallsig")


def write_table(path, scale, columns):
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{x:.9e}" for x in row) for row in zip(scale, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_table_with_a_missing_column_or_nan_fails(tmp_path):
    t = np.linspace(0, 1e-6, 50)
    good = write_table(tmp_path / "good.txt", t, {"out": t, "ed": t, "d4": t})
    assert bench.read_table(good, decks.TONE_COLUMNS)[1]["ed"][-1] == pytest.approx(1e-6)
    short = write_table(tmp_path / "short.txt", t, {"out": t, "ed": t})
    with pytest.raises(bench.BenchError):
        bench.read_table(short, decks.TONE_COLUMNS)
    text = good.read_text().split("\n")
    text[10] = text[10].replace(text[10].split()[2], "nan")
    (tmp_path / "nan.txt").write_text("\n".join(text))
    with pytest.raises(Exception) as caught:
        bench.read_table(tmp_path / "nan.txt", decks.TONE_COLUMNS)
    assert isinstance(caught.value, (bench.BenchError, bench.phase.MeasureError))


def test_pole_of_a_known_response():
    fp, g = 2.25e6, 0.84
    h = g / (1 + 1j * 1e6 / fp)
    assert bench.pole(1e6, h) == pytest.approx(fp, rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.pole(1e6, g / (1 - 1j * 1e6 / fp))        # a zero, not a pole


def test_cycles_read_each_cycles_carrier():
    # A carrier whose amplitude steps up each cycle, phase +0.4 rad, and a DC level.
    f, points = decks.F_CARRIER, decks.POINTS
    t = np.arange(0, 40 / f, 1 / (f * points * 4))
    step = 1e-3 * (1 + np.floor(t * f + 1e-9))
    cols = {"x": step * np.cos(2 * np.pi * f * t + 0.4), "dc": 0.2 + 0 * t}
    start, fund, mean = bench.cycles(t, cols)
    assert len(start) == 39                       # whole cycles only
    assert np.allclose(np.abs(fund["x"]), 1e-3 * np.arange(1, 40), rtol=1e-3)
    assert np.allclose(np.angle(fund["x"]), 0.4, atol=2e-3)
    assert np.allclose(mean["dc"], 0.2)


def test_detector_lag_is_taken_out():
    # The static level rises as D = s t along the ramp; through the hold pole the node reads
    # v = s (t - tau (1 - exp(-t / tau))); v + tau dv/dt gives back s t.
    fh, s = 2e6, 0.05e6
    tau = 1 / (2 * math.pi * fh)
    t = np.arange(400) * 2e-9
    v = s * (t - tau * (1 - np.exp(-t / tau)))
    amp = 1e-3 + 1e-3 * np.arange(400)
    a, d = bench.detector_table(t, amp, v, fh)
    assert a[0] == 0 and d[0] == 0
    assert np.allclose(a[1:], amp[bench.SKIP_CYCLES:])
    assert np.allclose(d[2:-1], s * t[bench.SKIP_CYCLES + 1:-1], rtol=2e-3)


def test_transistor_tone_settled_and_short(tmp_path):
    t = np.arange(0, decks.TONE_END + 1e-9, 5e-9)
    out = 0.02 * np.cos(2 * np.pi * decks.F_TONE * t + 0.3)
    tone, settled = bench.transistor_tone(t, out)
    assert tone == pytest.approx(0.02, rel=1e-3)
    assert abs(settled) < 1e-3
    creeping = out * (1 + 0.1 * t / t[-1])
    assert bench.transistor_tone(t, creeping)[1] > 0.05
    with pytest.raises(bench.BenchError):
        bench.transistor_tone(t[: len(t) // 2], out[: len(t) // 2])


def test_tone_error_is_absolute():
    assert bench.tone_error(0.5, 1.0) == pytest.approx(20 * math.log10(2))
    assert bench.tone_error(1.0, 0.5) == pytest.approx(20 * math.log10(2))


# --- The bench as signoff runs it, with a stand-in ngspice that fails ----------------------

def fake_ngspice(tmp_path, script):
    """A directory holding an `ngspice` that runs `script` (sh)."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n" + script)
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return bindir


@pytest.mark.parametrize("script, says", [
    ("exit 1\n", "exited with 1"),                                        # ngspice fails
    ("shift 3; cp {cases}/model_smallsig_missing.log \"$1\"\n", "vn_6m"),  # a line missing
    ("shift 3; cp {cases}/model_smallsig_nan.log \"$1\"\n", "hold_1m_re"), # a nan
    ("shift 3; cp {cases}/model_smallsig.log \"$1\"; echo 'Error: no such vector' >> \"$1\"\n",
     "no such vector"),                                                   # an error line
    # every line printed, but no table written
    ("shift 3; cp {cases}/model_smallsig.log \"$1\"; "
     "printf 'sweep_end_us = 48.3\\ntone_end_us = 96.5\\n' >> \"$1\"\n", "smallsig_ac.txt"),
])
def test_bench_fails_on_a_bad_run(tmp_path, monkeypatch, script, says, capsys):
    bindir = fake_ngspice(tmp_path, script.format(cases=CASES))
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    assert bench.main() == 1
    err = capsys.readouterr().err
    assert err.startswith("error:") and says in err


def test_bench_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1


# --- Input range: the eight symbols -------------------------------------------------------

def unity_source(monkeypatch):
    monkeypatch.setattr(dm, "source_divider", lambda f, y, r_s=0, c_s=0: np.ones_like(f, dtype=complex))


def test_eight_symbols_through_a_square_law_decode(monkeypatch):
    unity_source(monkeypatch)
    v = dm.run(dm.eight_symbols(0.01), params())
    phases = dm.symbol_phases(v, dm.FS)
    sent = np.array(dm.SYMBOLS) * np.pi / 4
    # the tone's phase is the symbol's, not its negative, up to one common rotation
    turned = np.angle(np.exp(1j * (phases - sent)))
    assert np.allclose(turned, turned[0], atol=1e-6)
    assert np.max(np.abs(dm.symbol_errors(phases))) < 1e-6


def test_symbol_errors_of_one_late_symbol():
    # symbol 5 read 8 degrees late: the common rotation is the circular mean,
    # atan(sin 8 / (7 + cos 8)) = 0.99786 degrees, about an eighth of it
    phases = np.array(dm.SYMBOLS) * np.pi / 4 + 0.3
    phases[5] += math.radians(8)
    errors = np.degrees(dm.symbol_errors(phases))
    rotation = math.degrees(math.atan(math.sin(math.radians(8)) / (7 + math.cos(math.radians(8)))))
    assert rotation == pytest.approx(0.99786, abs=1e-5)
    assert errors[5] == pytest.approx(8 - rotation, abs=1e-9)
    assert errors[0] == pytest.approx(-rotation, abs=1e-9)


def test_input_range_noiseless_ends_at_the_tables(monkeypatch):
    unity_source(monkeypatch)
    # tables to 1 V: the envelope peak 2 A must stay within, so A <= 0.5 V
    lo, hi, capped = dm.input_range(params(), [0.1, 0.2, 0.4, 0.6, 0.8], seeds=())
    assert (lo, hi, capped) == (0.1, 0.4, True)


def test_input_range_takes_the_longest_run_in_either_order(monkeypatch):
    def fake(errors):
        table = dict(zip([1, 2, 3, 4, 5, 6, 7], errors))
        return lambda p, a, seeds, fs, f0: math.radians(table[a])
    monkeypatch.setattr(dm, "worst_symbol_error", fake([20, 5, 5, 20, 5, 5, 5]))
    assert dm.input_range(None, [1, 2, 3, 4, 5, 6, 7]) == (5, 7, False)
    monkeypatch.setattr(dm, "worst_symbol_error", fake([5, 5, 5, 20, 5, 5, 20]))
    assert dm.input_range(None, [1, 2, 3, 4, 5, 6, 7]) == (1, 3, False)
    monkeypatch.setattr(dm, "worst_symbol_error", fake([20] * 7))
    with pytest.raises(dm.ModelError):
        dm.input_range(None, [1, 2, 3, 4, 5, 6, 7])


def test_noise_narrows_the_range_from_below(monkeypatch):
    unity_source(monkeypatch)
    amps = [1e-4, 1e-3, 1e-2, 1e-1]
    quiet = dm.input_range(params(), amps, seeds=range(4))
    noisy = dm.input_range(params(vn=2e-7), amps, seeds=range(4))
    assert quiet[0] == 1e-4 and noisy[0] > 1e-4


# --- The decks ------------------------------------------------------------------------------

def test_decks_include_signoffs_files_and_run_on_one_thread():
    for text in (decks.smallsig("H.sp", "N.sp"), decks.sweep("H.sp", "N.sp"), decks.tone("H.sp", "N.sp"),
                 decks.symbols("H.sp", "N.sp", 4e-3)):
        assert '.include "H.sp"' in text and '.include "N.sp"' in text
        assert "set num_threads=1" in text
    assert "klu" not in decks.smallsig("H.sp", "N.sp").lower()      # KLU breaks .noise
    assert ".option klu" in decks.tone("H.sp", "N.sp")


def test_gain_code_pins():
    # g0 low steps NAUTA1 (code 10), g1 low steps NAUTA2 (code 01)
    assert "Rg0 lor g0 1k" in decks.gain_pins("10") and "Rg1 hir g1 1k" in decks.gain_pins("10")
    assert "Rg0 hir g0 1k" in decks.gain_pins("01") and "Rg1 lor g1 1k" in decks.gain_pins("01")
    assert "Rg0b lor g0_b 1k" in decks.gain_pins("11") and "Rg1b lor g1_b 1k" in decks.gain_pins("11")
    with pytest.raises(ValueError):
        decks.gain_pins("12")


def test_symbols_deck_sends_the_rows_symbols():
    # theta steps to each symbol at its start (33 us + 8 us k), as benches/symbols.sp
    text = decks.symbols("H", "N", 4e-3)
    pwl = text.split("Vth th 0 pwl(")[1].split(")")[0].split()
    pairs = list(zip(map(float, pwl[0::2]), map(float, pwl[1::2])))
    for k, sym in enumerate(bench.phase.SYMBOLS):
        start = bench.phase.symbol_start(k)
        after = [v for t, v in pairs if start + 0.5e-9 < t <= start + 2e-9]
        assert after and after[0] == pytest.approx(sym * math.pi / 4, abs=1e-7)
