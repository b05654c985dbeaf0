"""Settling at each gain code's range ends, against the sequencer's ready (make modes).

    python3 sweeps/settle_margin.py RUN_FOLDER... --ready CORNER=US [--ready CORNER=US ...]

Each RUN_FOLDER is one run of the chain bench (benches/interferer.sp without an
interferer) as signoff leaves it, named CORNER_NAME_VALUE_..., with the post's
figures in post.log (`settle_us = 11.25`, model/phase.py --chain). --ready gives,
for each corner, the time from enable at which the sequencer raises ready (the
whole macro's own runs at that corner: ready is a count of clock cycles, so it
does not depend on the input). For each run this prints one line of a Markdown
table: the run's settings, settle_us, ready's margin over it, the tone, the
outputs' DC, the symbols decided wrongly, and whether the run meets the aims of
design review G2 and G5: settle at most 16 us, ready at least 2 us after it, and
both outputs' DC within the 0.4-1.2 V window. The last line counts the runs that
miss an aim. A folder without post.log, a figure missing from it, or a corner
with no ready time is an error (exit 1).
"""

import re
import sys
from pathlib import Path

SETTLE_MAX_US = 16.0
MARGIN_MIN_US = 2.0
DC_WINDOW_V = (0.4, 1.2)
WANTED = ("settle_us", "tone_mv", "outp_dc_v", "outn_dc_v", "wrong_symbols", "phase_err_deg")
LINE = re.compile(r"^(\w+) = (\S+)$")


class MarginError(Exception):
    """A run or a ready time is missing or unreadable."""


def read_post(folder):
    """The figures of one run's post.log, as floats."""
    path = Path(folder) / "post.log"
    if not path.is_file():
        raise MarginError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MarginError(f"{path}: {line.strip()!r} is not a number") from None
    missing = [w for w in WANTED if w not in figures]
    if missing:
        raise MarginError(f"{path}: no {', '.join(missing)}")
    return figures


def corner_of(name, corners):
    """The corner that the run folder's name starts with (the longest that fits)."""
    fits = [c for c in corners if name == c or name.startswith(c + "_")]
    if not fits:
        raise MarginError(f"run {name}: no ready time for its corner (have {', '.join(sorted(corners))})")
    return max(fits, key=len)


def judge(figures, ready_us):
    """(margin, list of the aims missed) of one run."""
    margin = ready_us - figures["settle_us"]
    missed = []
    if figures["settle_us"] > SETTLE_MAX_US:
        missed.append(f"settle > {SETTLE_MAX_US:g} us")
    if margin < MARGIN_MIN_US:
        missed.append(f"margin < {MARGIN_MIN_US:g} us")
    low, high = DC_WINDOW_V
    for side in ("outp_dc_v", "outn_dc_v"):
        if not low <= figures[side] <= high:
            missed.append(f"{side[:4]} DC outside {low:g}-{high:g} V")
    if figures["wrong_symbols"] != 0:
        missed.append("symbols decided wrongly")
    return margin, missed


def table(folders, ready):
    lines = ["| run | settle (us) | ready - settle (us) | tone (mV) | outp, outn DC (V) | wrong | aims |",
             "|---|---|---|---|---|---|---|"]
    misses = 0
    for folder in sorted(folders, key=lambda f: Path(f).name):
        name = Path(folder).name
        figures = read_post(folder)
        margin, missed = judge(figures, ready[corner_of(name, ready)])
        misses += bool(missed)
        lines.append(f"| {name} | {figures['settle_us']:.2f} | {margin:.2f} | {figures['tone_mv']:.3g} | "
                     f"{figures['outp_dc_v']:.3f}, {figures['outn_dc_v']:.3f} | {figures['wrong_symbols']:g} | "
                     f"{'; '.join(missed) if missed else 'met'} |")
    lines.append(f"{misses} of {len(folders)} runs miss an aim")
    return lines


def parse(argv):
    folders, ready = [], {}
    args = iter(argv[1:])
    for arg in args:
        if arg == "--ready":
            corner, _, value = next(args, "").partition("=")
            try:
                ready[corner] = float(value)
            except ValueError:
                raise MarginError(f"--ready {corner}={value}: not a number") from None
        else:
            folders.append(arg)
    if not folders or not ready:
        raise MarginError("usage: settle_margin.py RUN_FOLDER... --ready CORNER=US ...")
    return folders, ready


def main(argv):
    try:
        folders, ready = parse(argv)
        print("\n".join(table(folders, ready)))
    except MarginError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
