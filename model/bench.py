"""The command bench `model`: block runs at one corner, the model's parameters, the model
against the transistors.

signoff runs `python3 model/bench.py` from the project's root once a corner, with
SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set (and SIGNOFF_CORNER, _VDD,
_TEMP, _SEED).  This script writes the decks of model/decks.py into SIGNOFF_DIR,
runs `ngspice -b` on each there (one thread), reads the lines they print and the
tables they write, fits the model's parameters, runs the model
(model/drosq_model.py) and the EVM measurement (model/evm.py), and prints
`name = number` lines.  It exits non-zero when a run fails, when its log holds an
error, or when a line or a table that it needs is missing, garbled or not finite.
It writes nothing outside SIGNOFF_DIR and reads nothing that another bench wrote.

Figures (all at the corner that signoff sets; the chain is on transistors, with
the drawn blocks as their extracted layouts when signoff hands them so):
    model_tone_mv    the model's 250 kHz output tone, rows' stimulus (model)
    tr_tone_mv       the transistor chain's tone on the same stimulus, settled (tone deck)
    tone_err_db      |20 log10(model / transistor)|, the row model_agreement
    tone_diff_db     20 log10(model / transistor), signed
    evm_pct          the model's worst EVM over the drift cases (model/evm.py)
and the parameters, checks and CPU times that evaluate() and bench() add (each
stage's gain and 1 dB point, measured and from a fitted odd curve; the hold and
follower poles; noise; supply coupling; the transistor tone's drift and its
early value).
"""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import decks, evm, phase  # noqa: E402
from model import drosq_model as dm  # noqa: E402

ERROR = re.compile(r"(?im)^.*\b(error|fatal|aborted|timestep too small|singular matrix|no convergence)\b.*$")
FIGURE = re.compile(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S*)\s*$")
SKIP_CYCLES = 4          # sweep: first carrier cycles left out (the ramp's start)
MAX_DRIFT_DB = 0.2       # the transistor tone counts as settled within this over its last 8 us
EARLY_READ = 24.5e-6     # also printed: the tone over 24.5-32.5 us, where the whole-macro
                         # symbols run reads its preamble's end (the chain creeps on after)


class BenchError(Exception):
    """A run failed, or what it printed or wrote can't give the figures."""


def environment():
    """SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, checked."""
    env = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name, "")
        if not value:
            raise BenchError(f"{name} is not set: signoff runs this bench")
        env[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not env[name].is_file():
            raise BenchError(f"{name}: {env[name]} is missing")
    return env


def parse_figures(text, wanted):
    """{name: value} of the `name = number` lines of a log, for each wanted name;
    a name missing, printed twice, or not a finite number fails."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in wanted:
            if name in found:
                raise BenchError(f"{name} printed twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise BenchError(f"{name} = {value!r} is not a number") from None
            if not math.isfinite(found[name]):
                raise BenchError(f"{name} = {value} is not finite")
    missing = [n for n in wanted if n not in found]
    if missing:
        raise BenchError(f"lines missing: {', '.join(missing)}")
    return found


def check_log(text, name):
    """A log with an error line fails."""
    match = ERROR.search(text)
    if match:
        raise BenchError(f"{name}: {match.group(0).strip()}")


def read_table(path, columns):
    """(first column, {name: column}) of a wrdata table with the given columns after the scale."""
    names, data = phase.read_waveform(path)
    if names[1:] != list(columns):
        raise BenchError(f"{path}: columns {names[1:]}, wanted {list(columns)}")
    return data[:, 0], {c: data[:, i + 1] for i, c in enumerate(columns)}


def simulate(workdir, name, text):
    """Write deck NAME.sp, run ngspice on it in workdir; (log text, CPU seconds of the run)."""
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=workdir,
                          stdout=subprocess.DEVNULL, stderr=subprocess.PIPE, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    if not log.is_file():
        raise BenchError(f"{name}: no log")
    text = log.read_text(errors="replace")
    check_log(text, name)
    return text, cpu


# --- Parameters from the runs ----------------------------------------------------------------

def ac_params(freq, cols):
    """Source load, ACC0 and each block's small-signal transfer from the AC table."""
    c = {k: cols[f"{k}_re"] + 1j * cols[f"{k}_im"] for k in decks.AC_COLUMNS}
    y_load = c["yl"] - 2j * np.pi * freq * dm.C_S      # into ACC0: R_s's current less C_s's
    return y_load, c


def cycles(time, cols, f=decks.F_CARRIER, points=decks.POINTS):
    """Per carrier cycle: the complex fundamental of each column, and the mean (the
    detector's and followers' levels); the waveform on a uniform grid of `points` a cycle."""
    n = int(time[-1] * f * points) // points * points
    grid = np.arange(n) / (f * points)
    rot = np.exp(-2j * np.pi * f * grid).reshape(-1, points)
    fund, mean = {}, {}
    for name, column in cols.items():
        x = np.interp(grid, time, column).reshape(-1, points)
        fund[name] = 2 * np.mean(x * rot, axis=1)
        mean[name] = np.mean(x, axis=1)
    return grid[::points], fund, mean


def table(x_in, x_out, freq, h):
    """A block's Table from its per-cycle input and output fundamentals (ascending input)."""
    amp = np.abs(x_in)
    if np.any(np.diff(amp) <= 0):
        raise BenchError("the sweep's amplitude does not grow cycle by cycle")
    return dm.Table(amp=amp, gain=x_out / x_in, freq=freq, h=h)


def detector_table(t, a2, v_ed, f_hold):
    """Static conversion: the hold level per cycle, less its start, with the hold pole's
    lag taken out (v + tau dv/dt), against the input amplitude; starts at (0, 0)."""
    v = v_ed - v_ed[0]
    static = v + np.gradient(v, t) / (2 * np.pi * f_hold)
    amp = np.abs(a2[SKIP_CYCLES:])
    if amp[0] <= 0 or np.any(np.diff(amp) <= 0):
        raise BenchError("the detector's input does not grow cycle by cycle")
    return np.concatenate([[0.0], amp]), np.concatenate([[0.0], static[SKIP_CYCLES:]])


def pole(freq, h):
    """Pole (Hz) of a one-pole response g / (1 + j f/fp) from its value h at freq."""
    inv = 1 / h
    if inv.imag <= 0:
        raise BenchError(f"no pole seen at {freq:g} Hz (h = {h})")
    return freq * inv.real / inv.imag


def sweep_params(sw_time, sw_cols, freq, ac):
    """Tables of NAUTA1, ACC1, NAUTA2, ACC2 and the detector, and the followers' transfer."""
    t, fund, mean = cycles(sw_time, sw_cols)
    k = slice(SKIP_CYCLES, None)
    return {
        "nauta1": table(fund["d0"][k], fund["d1"][k], freq, ac["g1"]),
        "acc1": table(fund["d1"][k], fund["d2"][k], freq, ac["t1"]),
        "nauta2": table(fund["d2"][k], fund["d3"][k], freq, ac["g2"]),
        "acc2": table(fund["d3"][k], fund["d4"][k], freq, ac["t2"]),
    }, (t, fund, mean)


def followers_table(mean):
    """Static transfer of the followers: output against hold level, both less their
    values with no signal (the sweep's first cycle), ascending from (0, 0)."""
    v_in, v_out = mean["ed"] - mean["ed"][0], mean["out"] - mean["out"][0]
    keep = v_in > 0
    v_in, v_out = v_in[keep], v_out[keep]
    order = np.argsort(v_in)
    v_in, v_out = np.concatenate([[0.0], v_in[order]]), np.concatenate([[0.0], v_out[order]])
    if np.any(np.diff(v_in) <= 0):
        raise BenchError("two sweep cycles at the same hold level")
    return v_in, v_out


# --- The transistor figure -------------------------------------------------------------------

def transistor_tone(time, out):
    """(tone, drift) of the tone deck: the amplitude of its last two 250 kHz periods, and
    its ratio in dB to the two periods before them (near 0 once settled)."""
    end = decks.TONE_END
    if time[-1] < end - 1e-9:
        raise BenchError(f"the tone run ends at {time[-1] * 1e6:.3f} us, before {end * 1e6:.3f} us")
    period = 1 / decks.F_TONE
    final = phase.fit_tone(time, out, end - 2 * period, end)[0]
    before = phase.fit_tone(time, out, end - 4 * period, end - 2 * period)[0]
    if final <= 0 or before <= 0:
        raise BenchError("no 250 kHz tone at the tone run's end")
    return final, 20 * math.log10(final / before)


def tone_difference(model, transistor):
    """20 log10(model / transistor), signed (dB)."""
    if not (model > 0 and transistor > 0):
        raise BenchError(f"tones {model} and {transistor}: not both positive")
    return 20 * math.log10(model / transistor)


def tone_error(model, transistor):
    """|20 log10(model / transistor)|: the row's figure, never negative."""
    return abs(tone_difference(model, transistor))


def main():
    try:
        figures = bench()
    except (BenchError, dm.ModelError, phase.MeasureError, evm.EvmError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


SMALLSIG = ["rail1_v", "rail2_v", "ed_dc_v", "vn_5m", "vn_6m", "vn_7m", "hold_1m_re", "hold_1m_im",
            "sf_250k_re", "sf_250k_im", "sf_2m_re", "sf_2m_im", "sup_a2_7m", "sup_out_250k"]


def run_decks(work, header, netlist):
    """Write and run the three decks in work; {deck: CPU seconds}."""
    cpu = {}
    for name, wanted in (("smallsig", SMALLSIG), ("sweep", ["sweep_end_us"]), ("tone", ["tone_end_us"])):
        log, cpu[name] = simulate(work, name, getattr(decks, name)(header, netlist))
        parse_figures(log, wanted)
    return cpu


def read_runs(work):
    """What the decks printed and wrote in work: (smallsig figures, AC table, sweep, tone)."""
    ss = parse_figures((work / "smallsig.log").read_text(errors="replace"), SMALLSIG)
    ac = read_table(work / "smallsig_ac.txt", [f"{k}_{p}" for k in decks.AC_COLUMNS for p in ("re", "im")])
    sweep = read_table(work / "sweep.txt", decks.SWEEP_COLUMNS)
    if sweep[0][-1] < decks.SWEEP_TIME:
        raise BenchError("the sweep ended early")
    tone = read_table(work / "tone.txt", decks.TONE_COLUMNS)
    return ss, ac, sweep, tone


def fit(ss, ac_table, sweep):
    """The model's parameters, and the sweep's tables, from the block runs."""
    freq = ac_table[0]
    y_load, ac = ac_params(*ac_table)
    f_hold = pole(1e6, ss["hold_1m_re"] + 1j * ss["hold_1m_im"])
    f_sf = pole(2e6, ss["sf_2m_re"] + 1j * ss["sf_2m_im"])
    tables, (t, fund, mean) = sweep_params(*sweep, freq, ac)
    det_amp, det_v = detector_table(t, fund["d4"], mean["ed"], f_hold)
    sf_in, sf_out = followers_table(mean)
    gain = abs(dm.interp_complex(decks.F_CARRIER, freq, ac["hin"] * ac["t0"] * ac["g1"]
                                 * ac["t1"] * ac["g2"] * ac["t2"]))
    params = dm.Params(freq=freq, y_load=y_load, t0=ac["t0"], det_amp=det_amp, det_v=det_v,
                       sf_in=sf_in, sf_out=sf_out, f_hold=f_hold, f_sf=f_sf, vn=ss["vn_6m"],
                       k_in=ss["sup_a2_7m"] / gain, k_out=ss["sup_out_250k"], **tables)
    return params, gain


def stage_figures(name, table):
    """Small-signal gain, the measured 1 dB point and the fitted odd curve's, of one stage."""
    gain = abs(table.gain[0])
    out = [(f"{name}_db", 20 * math.log10(gain))]
    measured = dm.compression_point(table.amp, table.gain)
    if measured is not None:
        out.append((f"{name}_in1db_mv", measured * 1e3))
    a_sat, p, rms = dm.fit_rapp(table.amp, np.abs(table.gain) * table.amp, gain)
    out += [(f"{name}_fit_in1db_mv", dm.rapp_1db(gain, a_sat, p) * 1e3),
            (f"{name}_fit_sat_mv", a_sat * 1e3), (f"{name}_fit_p", p), (f"{name}_fit_rms_db", rms)]
    return out


def coupling_figures(p):
    """Small-signal losses at the carrier (dB): source and ACC0 (EMF to NAUTA1's pins), ACC1, ACC2."""
    f = np.array([decks.F_CARRIER])
    y = dm.interp_complex(f, p.freq, p.y_load)
    acc0 = dm.source_divider(f, y) * dm.interp_complex(f, p.freq, p.t0)
    return [("acc0_db", 20 * math.log10(abs(acc0[0]))),
            ("acc1_db", 20 * math.log10(abs(dm.interp_complex(f, p.acc1.freq, p.acc1.h)[0]))),
            ("acc2_db", 20 * math.log10(abs(dm.interp_complex(f, p.acc2.freq, p.acc2.h)[0])))]


def evaluate(work):
    """Every figure from the runs in work."""
    ss, ac_table, sweep, (tn_time, tn_cols) = read_runs(work)
    params, gain = fit(ss, ac_table, sweep)
    model_tone = dm.steady_tone(params, decks.AMP)
    tr_tone, drift_db = transistor_tone(tn_time, tn_cols["out"])
    if abs(drift_db) > MAX_DRIFT_DB:
        raise BenchError(f"the transistor tone is still moving: {drift_db:.3f} dB over its last 8 us")
    early = phase.fit_tone(tn_time, tn_cols["out"], EARLY_READ, EARLY_READ + 2 / decks.F_TONE)[0]
    figures = [("model_tone_mv", model_tone * 1e3), ("tr_tone_mv", tr_tone * 1e3),
               ("tone_err_db", tone_error(model_tone, tr_tone)),
               ("tone_diff_db", tone_difference(model_tone, tr_tone)),
               ("tr_drift_db", drift_db), ("tr_tone_early_mv", early * 1e3)]
    cases = evm.drift_cases(params)
    figures += [("evm_pct", evm.worst([v for _, v in cases]))]
    figures += [(f"evm_{name}_pct", value) for name, value in cases]
    figures += [("gain_chain_db", 20 * math.log10(gain))] + coupling_figures(params)
    figures += stage_figures("nauta1", params.nauta1) + stage_figures("nauta2", params.nauta2)
    poles = abs(1 / (1 + 1j * decks.F_TONE / params.f_hold) / (1 + 1j * decks.F_TONE / params.f_sf))
    figures += [("hold_pole_mhz", params.f_hold / 1e6), ("sf_pole_mhz", params.f_sf / 1e6),
                ("poles_250k_db", 20 * math.log10(poles)),
                ("vn_nv", ss["vn_6m"] * 1e9), ("vn_7m_nv", ss["vn_7m"] * 1e9),
                ("psrr_in_db", -20 * math.log10(params.k_in)),
                ("sup_out_250k_db", 20 * math.log10(params.k_out)),
                ("rail1_v", ss["rail1_v"]), ("rail2_v", ss["rail2_v"])]
    return figures


def bench():
    """Run the decks at signoff's corner, then print every figure and each deck's CPU time."""
    env = environment()
    cpu = run_decks(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    return evaluate(env["SIGNOFF_DIR"]) + [(f"cpu_{name}_s", s) for name, s in cpu.items()]


if __name__ == "__main__":
    sys.exit(main())
