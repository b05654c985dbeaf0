"""Input range of each gain code: the model's, and its check on the transistor chain.

A command bench (sweeps/ranges.toml, bench `ranges`), outside CI: `make ranges`
runs it at tt through signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER and
SIGNOFF_NETLIST as for the bench `model`.  For each gain code (11, 10, 01, 00)
it runs, in SIGNOFF_DIR/codeXX:

    smallsig  the model bench's small-signal deck at that code (AC, poles, .noise)
    sweep     a 7 MHz carrier growing exponentially from SWEEP_START to SWEEP_TOP
              (differential EMF) over 48 us, read cycle by cycle

fits the model (model/bench.py's fit, with the 7 MHz noise density), and finds
with drosq_model.input_range the lowest and highest carrier (of CARRIERS) at
which the model decides the rows' eight symbols within MARGIN_DEG of their
phases, noiseless and at eight noise seeds.  Then it runs the transistor chain
(model/decks.py's symbols deck: start-up, the stimulus of benches/symbols.sp at
7 MHz, 10 ns steps) at those two carriers and reads each symbol's phase as
model/phase.py does.  Transient runs carry no noise: at the low end the check
shows the chain's decisions and tone, not the noise margin, which is the
model's alone.

Figures, per code C and point P (lo, hi):
    range_lo_mv_C, range_hi_mv_C   the model's range (carrier, differential peak EMF)
    range_capped_C                 1 when the high end is the last carrier the
                                   model's tables cover (the sweep's top)
    tr_wrong_P_C, tr_err_P_deg_C   transistors: wrong symbols, worst error
    model_err_P_deg_C              model, noiseless, at the same carrier
    tone_diff_P_db_C               20 log10(model / transistor) of the symbols'
                                   mean tone amplitude
and tr_wrong (every point, for the row ranges_decided) and tone_err_db (|tone
difference| at every point).

Tone curve (SIGNOFF_DIR/tone_curve.csv; make -C sweeps ranges copies it to
sweeps/ranges-tone.csv for doc/plots.py's drosq_tone.png): for each code, a row
for each carrier of CARRIERS with the model's steady 250 kHz tone at it
(drosq_model.steady_tone, the rows' stimulus E = A (1 + cos w_m t), noiseless),
and at the two ends of the code's range (range_end lo, hi) the transistor chain's
tone (the eight symbols' mean, as tr_tone_P_mv_C).  Columns: code, carrier_mv,
model_tone_mv (empty where the model gives none: an input beyond its tables, or
no tone), range_end, tr_tone_mv (empty but at the ends).

It exits non-zero when a run fails, a figure is missing or the tone curve can't
be made or written.
"""

import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import bench, decks, phase  # noqa: E402
from model import drosq_model as dm  # noqa: E402

CODES = ("11", "10", "01", "00")
SWEEP_START = 20e-6       # V, differential peak EMF
SWEEP_TOP = 0.4           # V: NAUTA1's input far past its 1 dB point at every code
CARRIERS = 1e-3 * np.logspace(-2, 2.3, 44)     # 10 uV to 200 mV, 10 a decade
MARGIN_DEG = 10.0         # the phase_error row's limit: 12.5 degrees to a wrong decision
SEEDS = range(8)
TONE_CSV = "tone_curve.csv"
TONE_COLUMNS = ("code", "carrier_mv", "model_tone_mv", "range_end", "tr_tone_mv")


def covered(fund):
    """Number of sweep cycles, from SKIP_CYCLES, over which every block's input still grows."""
    n = len(fund["d0"])
    for name in ("d0", "d1", "d2", "d3", "d4"):
        a = np.abs(fund[name][bench.SKIP_CYCLES:])
        stops = np.nonzero(np.diff(a) <= 0)[0]
        if len(stops):
            n = min(n, bench.SKIP_CYCLES + stops[0] + 1)
    return n


def code_params(work, header, netlist, code):
    """The model's parameters at one gain code, from its own runs in work/codeC."""
    sub = work / f"code{code}"
    sub.mkdir(exist_ok=True)
    log, _ = bench.simulate(sub, "smallsig", decks.smallsig(header, netlist, code))
    ss = bench.parse_figures(log, bench.SMALLSIG)
    log, _ = bench.simulate(sub, "sweep", decks.sweep(header, netlist, code, SWEEP_TOP, SWEEP_START))
    bench.parse_figures(log, ["sweep_end_us"])
    ac = bench.read_table(sub / "smallsig_ac.txt",
                          [f"{k}_{p}" for k in decks.AC_COLUMNS for p in ("re", "im")])
    time, cols = bench.read_table(sub / "sweep.txt", decks.SWEEP_COLUMNS)
    _, fund, _ = bench.cycles(time, cols)
    end = covered(fund) / decks.F_CARRIER
    keep = time <= end
    params, _ = bench.fit(ss, ac, (time[keep], {k: v[keep] for k, v in cols.items()}))
    params.vn = ss["vn_7m"]
    return params


def model_symbols(params, amp):
    """(worst error in degrees, mean tone amplitude) of the model on the eight symbols, noiseless."""
    v = dm.run(dm.eight_symbols(amp), params)
    errors = dm.symbol_errors(dm.symbol_phases(v, dm.FS))
    n, m = int(round(dm.T_SYMBOL * dm.FS)), int(round(dm.FS / dm.F_TONE))
    tones = [dm.tone_amplitude(v[(k + 1) * n - m:(k + 1) * n], dm.FS) for k in range(len(dm.SYMBOLS))]
    return math.degrees(np.max(np.abs(errors))), float(np.mean(tones))


def transistor_symbols(work, header, netlist, code, amp, tag):
    """(wrong symbols, worst error in degrees, mean tone amplitude) of the transistor chain."""
    sub = work / f"code{code}" / tag
    sub.mkdir(exist_ok=True)
    log, _ = bench.simulate(sub, "symbols", decks.symbols(header, netlist, amp, code))
    bench.parse_figures(log, ["symbols_end_us"])
    time, cols = bench.read_table(sub / "symbols.txt", ["out"])
    fits = [phase.fit_tone(time, cols["out"], phase.symbol_start(k) + phase.T_SYMBOL - phase.PERIOD)
            for k in range(len(phase.SYMBOLS))]
    _, errors, decided = phase.decide([ph for _, ph in fits])
    wrong = sum(d != s for d, s in zip(decided, phase.SYMBOLS))
    return wrong, math.degrees(phase.worst(errors)), float(np.mean([a for a, _ in fits]))


def model_tones(tone, carriers):
    """The model's tone (V) at each carrier, from tone(amp); None where the model gives
    none: it refuses the carrier (an input beyond its tables) or its tone is not positive."""
    out = []
    for amp in carriers:
        try:
            value = float(tone(amp))
        except dm.ModelError:
            value = None
        out.append(value if value is not None and math.isfinite(value) and value > 0 else None)
    return out


def tone_rows(code, carriers, model, ends):
    """CSV rows (TONE_COLUMNS, as text, in mV) of one code's tone curve: every carrier (V)
    with its model tone (V, or None), and at each end of the range, ends = {"lo": (carrier,
    transistor tone), "hi": (...)} in V, the transistor tone (range_end "lo", "hi", or
    "lo hi" for a range of one carrier). A grid not ascending or not matching the model's
    tones, an end off the grid or without a model tone, a transistor tone not positive, or
    lo above hi fails (BenchError)."""
    carriers = np.asarray(carriers, dtype=float)
    if len(carriers) < 2 or len(carriers) != len(model) or not carriers[0] > 0 \
            or np.any(np.diff(carriers) <= 0):
        raise bench.BenchError(f"code {code}: the carrier grid and the model's tones do not match")
    if sorted(ends) != ["hi", "lo"]:
        raise bench.BenchError(f"code {code}: range ends {sorted(ends)}, wanted lo and hi")
    index = {}
    for tag in ("lo", "hi"):
        amp, tr = ends[tag]
        k = np.nonzero(np.isclose(carriers, amp, rtol=1e-9, atol=0))[0]
        if len(k) != 1:
            raise bench.BenchError(f"code {code}: range end {tag} {amp!r} V is not a carrier of the grid")
        if not (tr is not None and math.isfinite(tr) and tr > 0):
            raise bench.BenchError(f"code {code}: transistor tone {tr!r} at the {tag} end is not positive")
        if model[k[0]] is None:
            raise bench.BenchError(f"code {code}: the model gives no tone at the {tag} end")
        index[tag] = int(k[0])
    if index["lo"] > index["hi"]:
        raise bench.BenchError(f"code {code}: the range's lo end lies above its hi end")
    rows = []
    for k, amp in enumerate(carriers):
        tags = [tag for tag in ("lo", "hi") if index[tag] == k]
        tr = ends[tags[0]][1] if tags else None
        rows.append({"code": code, "carrier_mv": f"{amp * 1e3:.6g}",
                     "model_tone_mv": "" if model[k] is None else f"{model[k] * 1e3:.6g}",
                     "range_end": " ".join(tags), "tr_tone_mv": "" if tr is None else f"{tr * 1e3:.6g}"})
    return rows


def write_tone_csv(path, rows):
    """The tone curve's rows as a CSV (TONE_COLUMNS), written whole or not at all."""
    if not rows:
        raise bench.BenchError("no tone curve rows to write")
    tmp = path.with_suffix(".csv.tmp")
    with tmp.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=TONE_COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    tmp.replace(path)
    return path


def ranges(work, header, netlist):
    figures, curve = [], []
    for code in CODES:
        params = code_params(work, header, netlist, code)
        lo, hi, capped = dm.input_range(params, CARRIERS, MARGIN_DEG, SEEDS)
        figures += [(f"range_lo_mv_{code}", lo * 1e3), (f"range_hi_mv_{code}", hi * 1e3),
                    (f"range_capped_{code}", int(capped))]
        ends = {}
        for tag, amp in (("lo", lo), ("hi", hi)):
            wrong, tr_err, tr_tone = transistor_symbols(work, header, netlist, code, amp, tag)
            ends[tag] = (amp, tr_tone)
            model_err, model_tone = model_symbols(params, amp)
            diff = bench.tone_difference(model_tone, tr_tone)
            figures += [(f"tr_wrong_{tag}_{code}", wrong), (f"tr_err_{tag}_deg_{code}", tr_err),
                        (f"model_err_{tag}_deg_{code}", model_err),
                        (f"tr_tone_{tag}_mv_{code}", tr_tone * 1e3),
                        (f"model_tone_{tag}_mv_{code}", model_tone * 1e3),
                        (f"tone_diff_{tag}_db_{code}", diff),
                        ("tr_wrong", wrong), ("tone_err_db", abs(diff))]
        curve += tone_rows(code, CARRIERS, model_tones(lambda a: dm.steady_tone(params, a), CARRIERS), ends)
    write_tone_csv(work / TONE_CSV, curve)
    return figures


def main():
    try:
        env = bench.environment()
        figures = ranges(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    except (bench.BenchError, dm.ModelError, phase.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
