"""DROSQ datasheet plots, drawn from recorded simulation runs (matplotlib, Agg).

Writes these PNGs (about 640 x 400 px) into doc/, or into --out; each one's
footnote says that doc/plots.py made it, names the run that it was drawn from
and which blocks that run simulated from their extracted layouts:

    drosq_gain.png     gain, source EMF to the detector input, against frequency
                       (100 kHz to 100 MHz) at the four gain codes at tt, and the
                       top code at ss_cold and ff_hot; --gain RUN, the folder of
                       `signoff sim sweeps/plots.toml gain_sweep --corner tt,ss_cold,ff_hot`
                       (sweeps/gain_sweep.sp, the circuit of benches/ac.sp)
    drosq_phases.png   the eight symbols' phases after the common rotation,
                       against the sent ones, and each one's error with the
                       10-degree limit; --symbols RUN, the folder of
                       `signoff sim signoff/drosq.toml symbols --corner tt`
    drosq_startup.png  outp - outn from enable, its one-period 250 kHz amplitude,
                       the settling time and ready's rise, from the same run
    drosq_tone.png     the 250 kHz tone against the input carrier (log axes) at
                       each gain code: a model line, solid over the code's input
                       range and dashed outside it, the range's ends marked,
                       and transistor points; only with --tone CSV, written by
                       `make -C sweeps ranges` as sweeps/ranges-tone.csv
                       (sweeps/ranges.py). Columns carrier_mv and model_tone_mv,
                       optionally code, tr_tone_mv and range_end (lo, hi, or
                       "lo hi"); a value may be empty where the model or the
                       transistors give none. Comment lines (#) may stand before
                       the header; those that start "# source:" are the
                       footnote's words (which model and run made it, which
                       blocks that run extracted), unless --tone-source gives them

The script sits in doc/ beside the PNGs that it writes and the datasheet that
shows them; the runs that it reads are made and recorded in sweeps/.

The figures (settling, ready, phases) are model/phase.py's own, read from the
waveform with its functions, so they are the ones that signoff printed for the
run. Every input that is asked for is read and checked before any PNG is
written; a missing, garbled or incomplete input stops the script with exit 1.
make -C sweeps plots (sweeps/plots.mk) runs the simulations and then this.

    python3 doc/plots.py [--gain RUN] [--symbols RUN] [--tone CSV [--tone-source TEXT]]
                         [--gain-commit HASH] [--symbols-commit HASH] [--out DIR]
"""

import argparse
import csv
import io
import math
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

try:        # only the drawing needs them: the readers are tested without (CI has no matplotlib)
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image  # matplotlib's own dependency
except ImportError:
    plt = Image = None

from model import phase  # noqa: E402

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100      # 640 x 400 px
GAIN_CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = ("g11", "g10", "g01", "g00")    # the columns of gain_sweep.txt, top code first
CODE_LABEL = {"g11": "11 (top)", "g10": "10", "g01": "01", "g00": "00"}
F_IF = 6e6                              # the IF; the rows' offset reaches 5 and 7 MHz
GAIN_MIN_DB = 36                        # locked row gain: top code, 6 MHz, every corner
PHASE_LIMIT_DEG = 10                    # locked row phase_error
ROWS_CARRIER_MV = 4                     # the rows' carrier, peak differential
SETTLE_VIEW_US = 36                     # start-up plot: enable to just past the preamble


class InputError(Exception):
    """An input that the plots need is missing, garbled or incomplete."""


# --- Where a run came from --------------------------------------------------------------

BLOCK_NAME = {"drosq_nauta1": "NAUTA1", "drosq_nauta2": "NAUTA2", "drosq_ed": "detector"}


def provenance(run, command, commit):
    """(tag, footnote) of a plot drawn from a signoff run folder. The footnote names the
    command, the folder and the commit; the tag, for the title, which blocks the run
    simulated from their extracted layouts, read from its netlists/ (where signoff
    names a schematic NAME.schematic.spice), never assumed."""
    netlists = sorted(p.name for p in (run / "netlists").glob("drosq*.spice"))
    if not netlists:
        raise InputError(f"{run}/netlists: no drosq netlists, so not a signoff run folder")
    schematic = [n[:-len(".schematic.spice")] for n in netlists if n.endswith(".schematic.spice")]
    extracted = [n[:-len(".spice")] for n in netlists if not n.endswith(".schematic.spice")]
    extracted.sort(key=lambda n: (list(BLOCK_NAME).index(n) if n in BLOCK_NAME else len(BLOCK_NAME), n))
    tag = ("extracted " + ", ".join(BLOCK_NAME.get(n, n) for n in extracted) if extracted
           else "all blocks schematics")
    at = f"run {run}" + (f", commit {commit}" if commit else "")
    drawn = f"extracted layouts: {', '.join(extracted)}" if extracted else "no extracted layout"
    return tag, (f'Generated by doc/plots.py from "{command}" ({at}).\n'
                 f"{drawn}; schematics: {', '.join(schematic) or 'none'}.")


def deck_params(run_sp):
    """The last value of each .param NAME=VALUE in a run's deck, as written."""
    if not run_sp.is_file():
        raise InputError(f"{run_sp}: no deck")
    params = {}
    for line in run_sp.read_text().splitlines():
        if line.lower().startswith(".param "):
            params.update(re.findall(r"(\w+)=(\S+)", line))
    return params


SUFFIX = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (4m, 7meg, 1.8)."""
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[gkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(text)
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def deck_vdd(run_sp):
    """The supply that signoff set in a run's deck (.param vdd=...)."""
    try:
        return float(deck_params(run_sp)["vdd"])
    except (KeyError, ValueError):
        raise InputError(f"{run_sp}: no numeric .param vdd") from None


# --- Inputs -----------------------------------------------------------------------------

def read_gain(run, corners=GAIN_CORNERS):
    """{corner: (frequency, {code: gain in dB})} of the gain sweep run folder."""
    curves = {}
    for corner in corners:
        path = run / "spec" / "gain_sweep" / corner / "gain_sweep.txt"
        try:
            names, data = phase.read_waveform(path)
        except phase.MeasureError as error:
            raise InputError(str(error)) from None
        if names != ["frequency", *CODES]:
            raise InputError(f"{path}: columns {names}, wanted frequency {' '.join(CODES)}")
        freq = data[:, 0]
        if freq[0] > 1.001e5 or freq[-1] < 0.999e8 or len(freq) < 40:
            raise InputError(f"{path}: the sweep does not span 100 kHz to 100 MHz")
        curves[corner] = (freq, {code: data[:, 1 + i] for i, code in enumerate(CODES)})
    return curves


def at_freq(freq, gain, f):
    """Gain at f, interpolated in log frequency."""
    return float(np.interp(math.log10(f), np.log10(freq), gain))


def read_symbols(run):
    """Waveform and model/phase.py's figures of a symbols run folder."""
    folder = run / "spec" / "symbols" / "tt"
    vdd = deck_vdd(folder / "run.sp")
    params = deck_params(folder / "run.sp")
    if "amp" not in params or "fc" not in params:
        raise InputError(f"{folder}/run.sp: no .param amp and fc: not the symbols bench")
    try:
        amp, fc = spice_number(params["amp"]), spice_number(params["fc"])
    except ValueError:
        raise InputError(f"{folder}/run.sp: amp or fc is not a number") from None
    stimulus = f"{amp * 1e3:g} mV carrier at {fc / 1e6:g} MHz"
    path = folder / "symbols.txt"
    try:
        time, outp, outn, ready = phase.read_outputs(path)
        figures = dict(phase.measure(path, vdd))
    except phase.MeasureError as error:
        raise InputError(str(error) if str(path) in str(error) else f"{path}: {error}") from None
    return {"time": time, "diff": outp - outn, "ready": ready, "vdd": vdd, "figures": figures,
            "stimulus": stimulus}


TONE_ENDS = ("", "lo", "hi", "lo hi")


def optional_level(text):
    """A level in mV, NaN for an empty cell; ValueError when garbled, not positive or not finite."""
    text = (text or "").strip()
    if not text:
        return math.nan
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise ValueError(text)
    return value


def read_tone(path):
    """The tone CSV: ({code: (carrier, model, transistor, end)}, footnote lines). Per code,
    arrays ascending in carrier, in mV (NaN for an empty cell), and each row's range_end
    (lo, hi, "lo hi" or ""); a row may have neither tone (a carrier that the model
    refused). The footnote lines are the "# source:" comments before the
    header. Missing or garbled input raises InputError."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    skip = 0
    while skip < len(lines) and lines[skip].lstrip().startswith("#"):
        skip += 1
    sources = [line.split(":", 1)[1].strip() for line in lines[:skip]
               if line.lstrip("# ").lower().startswith("source:")]
    reader = csv.DictReader(io.StringIO("\n".join(lines[skip:])))
    fields = reader.fieldnames or []
    try:
        rows = list(reader)
    except csv.Error as error:
        raise InputError(f"{path}: {error}") from None
    for need in ("carrier_mv", "model_tone_mv"):
        if need not in fields:
            raise InputError(f"{path}: no column {need} (columns: {fields})")
    if not rows:
        raise InputError(f"{path}: no rows")
    groups = {}
    for n, row in enumerate(rows, start=skip + 2):
        if None in row or any(v is None for v in row.values()):
            raise InputError(f"{path}, line {n}: not as many values as columns")
        try:
            carrier = float(row["carrier_mv"])
            if not (math.isfinite(carrier) and carrier > 0):
                raise ValueError(row["carrier_mv"])
            model = optional_level(row["model_tone_mv"])
            tr = optional_level(row.get("tr_tone_mv"))
        except ValueError:
            raise InputError(f"{path}, line {n}: a level is not a positive number (log axes)") from None
        end = " ".join((row.get("range_end") or "").split())
        if end not in TONE_ENDS:
            raise InputError(f"{path}, line {n}: range_end {end!r}, not one of lo, hi, 'lo hi'")
        if end and math.isnan(model):
            raise InputError(f"{path}, line {n}: a range end without a model tone")
        code = (row.get("code") or "").strip() or "-"
        groups.setdefault(code, []).append((carrier, model, tr, end))
    out = {}
    for code, points in groups.items():
        points.sort(key=lambda point: point[0])
        carrier, model, tr, end = (np.array(c) for c in zip(*points))
        if np.any(np.diff(carrier) <= 0):
            raise InputError(f"{path}: code {code} has a carrier twice")
        if np.count_nonzero(~np.isnan(model)) < 2:
            raise InputError(f"{path}: code {code} has fewer than two model tones")
        lo = [k for k, e in enumerate(end) if "lo" in e.split()]
        hi = [k for k, e in enumerate(end) if "hi" in e.split()]
        if len(lo) > 1 or len(hi) > 1 or len(lo) != len(hi):
            raise InputError(f"{path}: code {code} has not one lo and one hi range end")
        out[code] = (carrier, model, tr, end)
    return out, sources


# --- Plots ------------------------------------------------------------------------------

def new_figure():
    fig = plt.figure(figsize=(WIDTH, HEIGHT), dpi=DPI)
    return fig


def footnote(fig, text):
    fig.text(0.01, 0.01, text, fontsize=6, va="bottom", ha="left", color="0.3")


def save(fig, path):
    """The figure as a small palette PNG; written whole or not at all."""
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    tmp = path.with_suffix(".png.tmp")
    image.save(tmp, format="PNG", optimize=True)
    tmp.replace(path)
    return path


def plot_gain(curves, source, path):
    fig = new_figure()
    ax = fig.add_axes([0.10, 0.21, 0.62, 0.70])
    colours = dict(zip(CODES, ("C0", "C1", "C2", "C3")))
    freq, gains = curves["tt"]
    for code in CODES:
        g6 = at_freq(freq, gains[code], F_IF)
        ax.semilogx(freq, gains[code], color=colours[code], lw=1.4,
                    label=f"{CODE_LABEL[code]}, tt: {g6:.1f} dB")
    styles = {"ss_cold": ":", "ff_hot": "--"}
    for corner in curves:
        if corner == "tt":
            continue
        f, g = curves[corner]
        ax.semilogx(f, g["g11"], color=colours["g11"], lw=1.1, ls=styles.get(corner, "-."),
                    label=f"11, {corner}: {at_freq(f, g['g11'], F_IF):.1f} dB")
    ax.axvspan(5e6, 7e6, color="0.9", zorder=0)
    ax.axvline(F_IF, color="0.5", lw=0.8)
    ax.plot([F_IF], [GAIN_MIN_DB], marker="^", color="k", ms=6, ls="none",
            label=f"row gain: >= {GAIN_MIN_DB} dB")
    ax.set_xlim(1e5, 1e8)
    ax.set_xlabel("frequency (Hz); shaded: 6 MHz IF +-1 MHz offset")
    ax.set_ylabel("gain, source EMF to detector input (dB)")
    ax.grid(True, which="both", lw=0.3, color="0.8")
    ax.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1.0), title="code, corner: at 6 MHz",
              title_fontsize=7, frameon=False)
    ax.set_title(f"DROSQ IF chain gain at each gain code ({source[0]})", fontsize=9)
    footnote(fig, source[1])
    return save(fig, path)


def symbol_errors(figures):
    """(sent, measured after the rotation, error) in degrees for each symbol, from the
    figures of phase.measure (symbolK_deg is the phase after the common rotation)."""
    sent, measured, errors = [], [], []
    for k, s in enumerate(phase.SYMBOLS):
        got = figures[f"symbol{k}_deg"]
        sent.append(45 * s)
        measured.append(got)
        errors.append(math.degrees(phase.wrap(math.radians(got - 45 * s))))
    return sent, measured, errors


def plot_phases(sym, source, path):
    figures = sym["figures"]
    sent, measured, errors = symbol_errors(figures)
    worst = figures["phase_err_deg"]
    if abs(max(map(abs, errors)) - worst) > 1e-6:
        raise InputError("the symbols' errors do not give phase.measure's phase_err_deg")
    fig = new_figure()
    polar = fig.add_axes([0.07, 0.25, 0.30, 0.54], projection="polar")
    for s in sent:
        polar.plot([math.radians(s)] * 2, [0, 1], color="0.75", lw=0.8)
    polar.plot(np.radians(sent), np.ones(8), "o", mfc="none", mec="k", ms=9, label="sent")
    polar.plot(np.radians(measured), np.ones(8), "o", color="C3", ms=4, label="measured")
    polar.set_rticks([])
    polar.set_thetagrids(range(0, 360, 45), fontsize=7)
    polar.tick_params(pad=1)
    polar.set_ylim(0, 1.15)
    polar.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=2, frameon=False)

    ax = fig.add_axes([0.50, 0.22, 0.47, 0.62])
    order = np.arange(len(errors))
    ax.vlines(order, 0, errors, color="C3", lw=2)
    ax.plot(order, errors, "o", color="C3", ms=4)
    for x, e in zip(order, errors):
        ax.text(x, e + (0.4 if e >= 0 else -0.4), f"{e:+.2f}", ha="center",
                va="bottom" if e >= 0 else "top", fontsize=6.5)
    for sign in (1, -1):
        ax.axhline(sign * PHASE_LIMIT_DEG, color="k", ls="--", lw=0.9)
    ax.text((len(errors) - 1) / 2, PHASE_LIMIT_DEG - 0.3, f"limit +-{PHASE_LIMIT_DEG} deg (row phase_error)",
            ha="center", va="top", fontsize=7)
    ax.axhline(0, color="0.5", lw=0.6)
    ax.set_ylim(-12, 12)
    ax.set_xticks(order, [f"{k}\n{s}" for k, s in enumerate(sent)], fontsize=7)
    ax.set_xlabel("symbol in order, and its sent phase (deg)", fontsize=8)
    ax.set_ylabel("phase error after rotation (deg)", fontsize=8)
    ax.tick_params(labelsize=7)
    fig.suptitle(f"DROSQ symbol phases at tt ({source[0]}): worst error {worst:.2f} deg, "
                 f"{int(figures['wrong_symbols'])} wrong,\ncommon rotation {figures['rotation_deg']:.1f} deg; "
                 f"{sym['stimulus']}, 90-deg step after symbol 3", fontsize=8.5)
    footnote(fig, source[1])
    return save(fig, path)


def window_amplitude(time, diff):
    """model/phase.py's settling windows: (end of each one-period window from enable,
    its 250 kHz amplitude), up to the preamble's end."""
    starts = phase.T_EN + phase.STEP * np.arange(
        int(round((phase.T_PREAMBLE - phase.PERIOD) / phase.STEP)) + 1)
    amps = np.array([phase.fit_tone(time, diff, s)[0] for s in starts])
    return starts + phase.PERIOD, amps


def plot_startup(sym, source, path):
    time, diff, ready, figures = sym["time"], sym["diff"], sym["ready"], sym["figures"]
    settle, t_ready, final = figures["settle_us"], figures["ready_us"], figures["tone_mv"]
    t_us = (time - phase.T_EN) * 1e6
    view = t_us <= SETTLE_VIEW_US
    ends, amps = window_amplitude(time, diff)

    fig = new_figure()
    ax = fig.add_axes([0.10, 0.21, 0.78, 0.67])
    ax.plot(t_us[view], diff[view] * 1e3, color="C0", lw=0.5, label="outp - outn")
    top = 1.6 * max(float(np.max(diff[view])) * 1e3, final * 10 ** (1 / 20))
    ax.set_ylim(min(0.0, float(np.min(diff[view])) * 1e3) - 0.03 * top, top)
    ax.plot((ends - phase.T_EN) * 1e6, amps * 1e3, color="C1", lw=1.3,
            label="250 kHz amplitude, one-period window")
    for level in (10 ** (-1 / 20), 10 ** (1 / 20)):
        ax.axhline(final * level, color="C1", lw=0.6, ls=":")
    ax.axvline(settle, color="k", ls="--", lw=0.9)
    ax.text(settle, 0.78 * top, f" settled {settle:.2f} us", fontsize=7, va="bottom")
    ax.set_xlim(-1, SETTLE_VIEW_US)
    ax.set_xlabel("time from enable (us)")
    ax.set_ylabel("differential output (mV)")
    ax.grid(True, lw=0.3, color="0.85")

    right = ax.twinx()
    right.plot(t_us[view], ready[view], color="C2", lw=1.1, label="ready")
    right.axvline(t_ready, color="C2", ls="--", lw=0.9)
    right.text(t_ready, 1.05 * sym["vdd"], f" ready {t_ready:.2f} us", color="C2", fontsize=7, va="bottom")
    right.set_ylim(-0.1, 1.6 * sym["vdd"])
    right.set_ylabel("ready (V)")
    lines = ax.get_legend_handles_labels()
    more = right.get_legend_handles_labels()
    ax.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="upper left", ncol=3, framealpha=0.9)
    ax.set_title(f"DROSQ start-up at tt ({source[0]}): final tone {final:.1f} mV,\n"
                 f"dotted +-1 dB; ready {figures['ready_margin_us']:.2f} us after settling", fontsize=8.5)
    footnote(fig, source[1])
    return save(fig, path)


CODE_NAME = {"11": "11 (top)"}


def plot_tone(groups, source, path):
    fig = new_figure()
    ax = fig.add_axes([0.10, 0.28, 0.59, 0.62])
    for i, (code, (carrier, model, tr, end)) in enumerate(sorted(groups.items(), reverse=True)):
        colour = f"C{i}"
        have = ~np.isnan(model)
        ends = [k for k, e in enumerate(end) if e]
        label = "" if code == "-" else f"code {CODE_NAME.get(code, code)}"
        if ends:
            lo, hi = carrier[ends[0]], carrier[ends[-1]]
            inside = have & (carrier >= lo) & (carrier <= hi)
            ax.loglog(carrier[have], model[have], color=colour, lw=0.8, ls="--")
            ax.loglog(carrier[inside], model[inside], color=colour, lw=1.6,
                      label=f"{label}: {lo:.3g} to {hi:.3g} mV".lstrip(": "))
            mark = np.array([k for k in ends if have[k]], dtype=int)
            ax.loglog(carrier[mark], model[mark], "|", color=colour, ms=14, mew=1.6)
        else:
            ax.loglog(carrier[have], model[have], color=colour, lw=1.4, label=label or None)
        point = ~np.isnan(tr)
        if point.any():
            ax.loglog(carrier[point], tr[point], "o", mfc="none", mec=colour, ms=6, mew=1.3)
    ax.axvline(ROWS_CARRIER_MV, color="0.5", lw=0.8, ls=":")
    ax.text(ROWS_CARRIER_MV, ax.get_ylim()[0], " rows' 4 mV", fontsize=7, va="bottom", color="0.4")
    ax.set_xlabel("input carrier, differential peak EMF (mV)", fontsize=8)
    ax.set_ylabel("250 kHz output tone, differential peak (mV)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, which="major", lw=0.3, color="0.8")
    ax.grid(True, which="minor", lw=0.2, color="0.92")
    styles = [plt.Line2D([], [], color="k", lw=1.6, label="model, in the range"),
              plt.Line2D([], [], color="k", lw=0.8, ls="--", label="model, outside it"),
              plt.Line2D([], [], color="k", ls="none", marker="|", ms=12, mew=1.6, label="range end"),
              plt.Line2D([], [], color="k", ls="none", marker="o", mfc="none", ms=6, mew=1.3,
                         label="transistors")]
    handles, labels = ax.get_legend_handles_labels()
    ax.legend(handles + styles, labels + [h.get_label() for h in styles], fontsize=7, loc="upper left",
              bbox_to_anchor=(1.02, 1.0), frameon=False, title="gain code: input range", title_fontsize=7)
    at = f" at {source[0]}" if source[0] else ""
    ax.set_title(f"DROSQ 250 kHz output tone against the input carrier{at}, each gain code", fontsize=9)
    footnote(fig, source[1])
    return save(fig, path)


# --- Command ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="DROSQ datasheet plots (doc/plots.py)")
    parser.add_argument("--gain", type=Path, help="run folder of sweeps/plots.toml gain_sweep")
    parser.add_argument("--gain-corners", default=",".join(GAIN_CORNERS),
                        help="corners that the gain run must hold; tt first")
    parser.add_argument("--symbols", type=Path, help="run folder of signoff/drosq.toml symbols at tt")
    parser.add_argument("--tone", type=Path, help="CSV: carrier_mv, model_tone_mv[, code, tr_tone_mv, "
                        "range_end] (sweeps/ranges-tone.csv)")
    parser.add_argument("--tone-source", help="what made the tone CSV (footnote); needed with --tone "
                        "unless the CSV has '# source:' lines")
    parser.add_argument("--gain-commit", help="the commit that the gain run simulated (footnote)")
    parser.add_argument("--symbols-commit", help="the commit that the symbols run simulated (footnote)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    if not (args.gain or args.symbols or args.tone):
        parser.error("nothing to plot: give --gain, --symbols or --tone")
    if plt is None:
        print("plots: matplotlib is missing (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1
    try:
        jobs = []
        if args.gain:
            corners = tuple(c for c in args.gain_corners.split(",") if c)
            if not corners or corners[0] != "tt":
                raise InputError("--gain-corners must start with tt")
            curves = read_gain(args.gain, corners)
            source = provenance(args.gain, f"signoff sim sweeps/plots.toml gain_sweep --corner {','.join(corners)}",
                                args.gain_commit)
            jobs.append((plot_gain, curves, source, "drosq_gain.png"))
        if args.symbols:
            sym = read_symbols(args.symbols)
            source = provenance(args.symbols, "signoff sim signoff/drosq.toml symbols --corner tt",
                                args.symbols_commit)
            jobs.append((plot_phases, sym, source, "drosq_phases.png"))
            jobs.append((plot_startup, sym, source, "drosq_startup.png"))
        if args.tone:
            groups, sources = read_tone(args.tone)
            words = [args.tone_source] if args.tone_source else sources
            if not words:
                raise InputError(f"{args.tone}: no '# source:' line, and no --tone-source")
            lines = [f"Generated by doc/plots.py from {args.tone}."] + words
            text = "\n".join(textwrap.fill(w, 150) for w in lines)
            corner = re.search(r"--corner (\w+)[\"' ]", " ".join(words) + " ")
            jobs.append((plot_tone, groups, (corner.group(1) if corner else "", text), "drosq_tone.png"))
        if not args.out.is_dir():
            raise InputError(f"{args.out}: no such folder")
        for draw, data, source, name in jobs:
            written = draw(data, source, args.out / name)
            print(f"{written} ({written.stat().st_size} bytes)")
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
