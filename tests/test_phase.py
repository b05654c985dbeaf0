"""Known answers for the symbol phase measurement (model/phase.py)."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import phase

ROOT = Path(__file__).resolve().parents[1]
END = phase.symbol_start(len(phase.SYMBOLS)) + 1e-6


def tone(t, symbols=phase.SYMBOLS, rotation=0.3, amplitude=0.1, envelope=None, sign=1):
    """A detector-like output: DC, the 250 kHz tone at each symbol's phase plus a
    common rotation, a 500 kHz by-product and a 14 MHz ripple."""
    theta = np.zeros_like(t)
    for k, s in enumerate(symbols):
        theta[t >= phase.symbol_start(k)] = s * math.pi / 4
    a = amplitude if envelope is None else envelope(t)
    w = 2 * math.pi * phase.F_TONE * t
    return (0.6 + a * np.cos(w + sign * (theta + rotation)) + 0.2 * a * np.cos(2 * w + 2 * theta + 0.7)
            + 0.02 * np.cos(2 * math.pi * 14e6 * t))


def write(path, t, columns):
    lines = [" ".join(["time", *columns])]
    lines += [" ".join(f"{x:.9e}" for x in row) for row in zip(t, *columns.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def bench_file(tmp_path, diff, ready_at=20e-6, t=None, name="symbols.txt"):
    t = np.arange(0, END, 2e-9) if t is None else t
    ready = np.where(t >= phase.T_EN + ready_at, 1.8, 0.0)
    return write(tmp_path / name, t, {"v(outp)": 0.9 + diff(t) / 2, "v(outn)": 0.9 - diff(t) / 2, "v(ready)": ready})


def figures(path, vdd=1.8):
    return dict(phase.measure(path, vdd))


def test_known_phases_are_decided(tmp_path):
    found = figures(bench_file(tmp_path, lambda t: tone(t, rotation=0.3)))
    assert found["wrong_symbols"] == 0
    assert found["phase_err_deg"] < 0.5
    assert found["rotation_deg"] == pytest.approx(math.degrees(0.3), abs=0.5)
    assert found["tone_mv"] == pytest.approx(100, rel=0.01)


def test_sign_flip_is_caught(tmp_path):
    # A tone whose phase runs backwards is not the same symbol sequence rotated.
    found = figures(bench_file(tmp_path, lambda t: tone(t, sign=-1)))
    assert found["wrong_symbols"] > 0


def test_factor_two_in_frequency_is_caught(tmp_path):
    def double(t):
        theta = np.zeros_like(t)
        for k, s in enumerate(phase.SYMBOLS):
            theta[t >= phase.symbol_start(k)] = s * math.pi / 4
        return 0.6 + 0.1 * np.cos(4 * math.pi * phase.F_TONE * t + theta)
    found = figures(bench_file(tmp_path, double))
    assert found["tone_mv"] < 0.1   # nothing at 250 kHz


def test_swapped_pair_is_caught(tmp_path):
    swapped = list(phase.SYMBOLS)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    found = figures(bench_file(tmp_path, lambda t: tone(t, symbols=swapped)))
    assert found["wrong_symbols"] == 2


def test_one_phase_error_is_measured(tmp_path):
    # Symbol 5 sent 8 degrees late: after the common rotation (which takes an
    # eighth of it) its error is 7 degrees and the others' 1 degree.
    def late(t):
        inside = (t >= phase.symbol_start(5)) & (t < phase.symbol_start(6))
        return np.where(inside, tone(t, rotation=math.radians(8)), tone(t, rotation=0.0))
    found = figures(bench_file(tmp_path, late))
    assert found["phase_err_deg"] == pytest.approx(7.0, abs=0.2)
    assert found["wrong_symbols"] == 0


def test_worst_in_both_orders():
    assert phase.worst([0.1, -0.3]) == pytest.approx(0.3)
    assert phase.worst([-0.3, 0.1]) == pytest.approx(0.3)
    assert phase.worst([0.2, 0.05]) == pytest.approx(0.2)
    assert phase.worst([0.05, 0.2]) == pytest.approx(0.2)


def test_worst_symbol_first_or_last(tmp_path):
    for k in (0, 7):
        def late(t, k=k):
            inside = (t >= phase.symbol_start(k)) & (t < phase.symbol_start(k + 1))
            return np.where(inside, tone(t, rotation=math.radians(16)), tone(t, rotation=0.0))
        found = figures(bench_file(tmp_path, late, name=f"w{k}.txt"))
        assert found["phase_err_deg"] == pytest.approx(14.0, abs=0.3), k


def test_settle_on_a_known_step(tmp_path):
    # Amplitude 1 - exp(-t/tau) from enable: within -1 dB from 2.21 tau (8.84 us
    # for tau = 4 us).  A one-period window reads about its mean amplitude, so the
    # last window outside ends about half a period later: 10.6 to 11.1 us.
    tau = 4e-6
    env = lambda t: 0.1 * (1 - np.exp(-np.clip(t - phase.T_EN, 0, None) / tau))
    found = figures(bench_file(tmp_path, lambda t: tone(t, envelope=env), ready_at=20e-6))
    assert 10.4 < found["settle_us"] < 11.2
    assert found["ready_margin_us"] == pytest.approx(20 - found["settle_us"], abs=0.01)


def test_settle_sees_overshoot(tmp_path):
    # 2 dB high until 12 us after enable, then final: the last window outside
    # ends between 12 and 16 us.
    env = lambda t: np.where(t < phase.T_EN + 12e-6, 0.1 * 10 ** (2 / 20), 0.1)
    found = figures(bench_file(tmp_path, lambda t: tone(t, envelope=env)))
    assert 12 < found["settle_us"] <= 16


def test_ready_before_settle_gives_negative_margin(tmp_path):
    tau = 4e-6
    env = lambda t: 0.1 * (1 - np.exp(-np.clip(t - phase.T_EN, 0, None) / tau))
    found = figures(bench_file(tmp_path, lambda t: tone(t, envelope=env), ready_at=5e-6))
    assert found["ready_margin_us"] < 0


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(phase.MeasureError):
        figures(tmp_path / "absent.txt")
    assert phase.main(["phase.py", str(tmp_path / "absent.txt"), "1.8"]) == 1


def test_garbled_waveform_fails(tmp_path):
    path = bench_file(tmp_path, tone)
    text = path.read_text().split("\n")
    text[100] = text[100].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(phase.MeasureError):
        figures(path)


def test_short_waveform_fails(tmp_path):
    t = np.arange(0, phase.symbol_start(6), 2e-9)
    with pytest.raises(phase.MeasureError):
        figures(bench_file(tmp_path, tone, t=t))


def test_missing_column_fails(tmp_path):
    t = np.arange(0, END, 2e-9)
    path = write(tmp_path / "x.txt", t, {"v(outp)": tone(t), "v(outn)": 0 * t})
    with pytest.raises(phase.MeasureError):
        figures(path)


def test_ready_that_never_rises_fails(tmp_path):
    with pytest.raises(phase.MeasureError):
        figures(bench_file(tmp_path, tone, ready_at=1.0))


def test_bench_sends_the_same_symbols():
    """The PWL of theta in benches/symbols.sp holds SYMBOLS at their times."""
    deck = (ROOT / "benches/symbols.sp").read_text()
    pwl = re.search(r"(?im)^vtheta\s+\S+\s+\S+\s+pwl\s*\((.*?)\)", deck.replace("\n+", " "))
    assert pwl, "benches/symbols.sp has no 'vtheta ... pwl(...)' line"
    words = [w for w in re.split(r"[\s,]+", pwl[1].strip()) if w]
    points = [(float(words[i].rstrip("u")) * 1e-6, float(words[i + 1])) for i in range(0, len(words), 2)]
    for k, s in enumerate(phase.SYMBOLS):
        middle = phase.symbol_start(k) + phase.T_SYMBOL / 2
        value = np.interp(middle, [p[0] for p in points], [p[1] for p in points])
        assert value == pytest.approx(s * math.pi / 4, abs=1e-6), k


# --- steady tone (supply-ramp and late-reference runs): measure_steady ----------

def steady_file(tmp_path, env, t0, end, ready_at=None, ready_level=1.8):
    t = np.arange(0, end + 1e-6, 2e-9)
    w = 2 * math.pi * phase.F_TONE * t
    diff = env(t) * np.cos(w + 0.4) + 0.2 * env(t) * np.cos(2 * w)
    ready = np.zeros_like(t) if ready_at is None else np.where(t >= t0 + ready_at, ready_level, 0.0)
    return write(tmp_path / "steady.txt", t, {"v(outp)": 0.9 + diff / 2, "v(outn)": 0.9 - diff / 2,
                                              "v(ready)": ready})


def test_steady_settle_on_a_known_step(tmp_path):
    # As the symbols case, counted from t0 = 11 us (a late reference, say):
    # tau 4 us gives 10.4-11.2 us; ready at 25 us after t0.
    t0, tau = 11e-6, 4e-6
    env = lambda t: 0.05 * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))
    found = dict(phase.measure_steady(steady_file(tmp_path, env, t0, 45e-6, ready_at=25e-6), 1.8, t0, 45e-6))
    assert 10.4 < found["settle_us"] < 11.2
    assert found["ready_rose"] == 1
    assert found["ready_us"] == pytest.approx(25, abs=0.01)
    assert found["ready_margin_us"] == pytest.approx(25 - found["settle_us"], abs=0.01)
    assert found["tone_mv"] == pytest.approx(50, rel=0.01)


def test_steady_settle_counts_from_t0(tmp_path):
    # The same waveform read from 1 us earlier settles 1 us later: the time is
    # counted from t0, not from the run's start (a swapped reference would not).
    t0, tau = 11e-6, 4e-6
    env = lambda t: 0.05 * (1 - np.exp(-np.clip(t - t0, 0, None) / tau))
    path = steady_file(tmp_path, env, t0, 45e-6, ready_at=25e-6)
    late = dict(phase.measure_steady(path, 1.8, t0, 45e-6))["settle_us"]
    early = dict(phase.measure_steady(path, 1.8, t0 - 1e-6, 45e-6))["settle_us"]
    assert early == pytest.approx(late + 1, abs=0.3)


def test_steady_ready_that_never_rises_is_reported(tmp_path):
    # A missing reference: ready must stay low; the figures say so, no failure.
    env = lambda t: 0.05 * np.ones_like(t)
    found = dict(phase.measure_steady(steady_file(tmp_path, env, 1e-6, 40e-6, ready_at=None), 1.8, 1e-6, 40e-6))
    assert found["ready_rose"] == 0
    assert "ready_us" not in found and "ready_margin_us" not in found
    assert found["ready_max_v"] < 0.1


def test_steady_ready_below_half_supply_did_not_rise(tmp_path):
    env = lambda t: 0.05 * np.ones_like(t)
    path = steady_file(tmp_path, env, 1e-6, 40e-6, ready_at=20e-6, ready_level=0.7)
    found = dict(phase.measure_steady(path, 1.8, 1e-6, 40e-6))
    assert found["ready_rose"] == 0 and found["ready_max_v"] == pytest.approx(0.7)


def test_steady_run_too_short_fails(tmp_path):
    env = lambda t: 0.05 * np.ones_like(t)
    path = steady_file(tmp_path, env, 1e-6, 30e-6)
    with pytest.raises(phase.MeasureError):
        phase.measure_steady(path, 1.8, 1e-6, 40e-6)
    with pytest.raises(phase.MeasureError):
        phase.measure_steady(path, 1.8, 20e-6, 25e-6)


def test_steady_command_line(tmp_path, capsys):
    env = lambda t: 0.05 * np.ones_like(t)
    path = steady_file(tmp_path, env, 1e-6, 40e-6, ready_at=20e-6)
    assert phase.main(["phase.py", str(path), "1.8", "--steady", "1", "40"]) == 0
    out = capsys.readouterr().out
    found = re.search(r"^ready_us = (\S+)$", out, re.M)
    assert found and float(found.group(1)) == pytest.approx(20, abs=0.01)
    assert phase.main(["phase.py", str(path), "1.8", "--steady", "1"]) == 2
    assert phase.main(["phase.py", str(tmp_path / "none.txt"), "1.8", "--steady", "1", "40"]) == 1


def chain_file(tmp_path, diff, name="interferer.txt"):
    """A waveform of the chain's interferer bench: outp and outn, no ready column."""
    t = np.arange(0, END, 2e-9)
    return write(tmp_path / name, t, {"v(outp)": 0.9 + diff(t) / 2, "v(outn)": 0.9 - diff(t) / 2})


def test_chain_mode_decides_without_ready(tmp_path):
    found = dict(phase.measure(chain_file(tmp_path, lambda t: tone(t, rotation=-0.7, amplitude=0.03)),
                               1.8, with_ready=False))
    assert found["wrong_symbols"] == 0
    assert found["phase_err_deg"] < 0.5
    assert found["tone_mv"] == pytest.approx(30, rel=0.01)
    assert "ready_us" not in found and "ready_margin_us" not in found


def test_chain_mode_catches_a_swapped_sign(tmp_path):
    found = dict(phase.measure(chain_file(tmp_path, lambda t: tone(t, sign=-1)), 1.8, with_ready=False))
    assert found["wrong_symbols"] > 0


def test_chain_mode_needs_both_outputs(tmp_path):
    t = np.arange(0, END, 2e-9)
    path = write(tmp_path / "interferer.txt", t, {"v(outp)": 0.9 + tone(t) / 2})
    with pytest.raises(phase.MeasureError):
        phase.measure(path, 1.8, with_ready=False)


def test_chain_command_line(tmp_path, capsys):
    path = chain_file(tmp_path, lambda t: tone(t, amplitude=0.02))
    assert phase.main(["phase.py", str(path), "1.8", "--chain"]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^wrong_symbols = 0$", out, re.M)
    assert "ready" not in out
    assert phase.main(["phase.py", str(tmp_path / "none.txt"), "1.8", "--chain"]) == 1
