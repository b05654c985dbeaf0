"""The SIR at which the interferer bench's phase error reaches its limit, each side.

    python3 sweeps/sir.py VALUES.csv [LIMIT_DEG]

Reads the row interferer_phase from a values.csv of `signoff sim ... interferer
--at fint=1meg,11meg --at sir=...` (lines like `interferer_phase,tt fint=1meg
sir=-16.0,7.72,deg,schematic`) and prints, for each interferer frequency, the
phase error at each SIR from the mildest to the strongest interferer, then the
weakest SIR (most negative) down to which every run kept the error within the
limit (10 degrees by default), and the first SIR past it. The figure is a
bracket of the sweep's own points, not an interpolation: a sweep with no point
past the limit says so ("not reached"), and one whose mildest point already
misses says that too. A missing file, a line it can't read, or fewer than two
SIR points for a frequency is an error (exit 1).
"""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from tools.rowstats import value_lines  # noqa: E402  (signoff's values.csv, read once)

WHERE = re.compile(r"^(\S+) fint=(\S+) sir=(-?[0-9.]+)$")


class SirError(Exception):
    """The values can't give the bracket."""


def read_points(path, row="interferer_phase"):
    """{(corner, fint): [(sir, phase error), ...] from the mildest (largest SIR) down}."""
    points = {}
    for number, name, where, value in value_lines(path, SirError):
        if name != row:
            continue
        match = WHERE.match(where)
        if not match:
            raise SirError(f"{path}:{number}: where {where!r} names no fint and sir")
        try:
            sir, x = float(match.group(3)), float(value)
        except ValueError:
            raise SirError(f"{path}:{number}: unreadable number") from None
        if not math.isfinite(x):
            raise SirError(f"{path}:{number}: value is not finite")
        points.setdefault((match.group(1), match.group(2)), []).append((sir, x))
    if not points:
        raise SirError(f"{path}: no {row} lines")
    for key, pts in points.items():
        if len({s for s, _ in pts}) < 2:
            raise SirError(f"{key}: fewer than two SIR points")
        pts.sort(key=lambda p: -p[0])
    return points


def bracket(points, limit):
    """(last SIR within the limit, first SIR past it) along the sweep, mildest first.

    Either may be None: the first when even the mildest point misses, the second
    when no point misses. A point past the limit ends the bracket even if a
    stronger interferer happens to read within it again.
    """
    last_ok = None
    for sir, err in points:
        if err > limit:
            return last_ok, sir
        last_ok = sir
    return last_ok, None


def report(points, limit):
    lines = []
    for (corner, fint), pts in sorted(points.items()):
        ok, bad = bracket(pts, limit)
        lines.append(f"{corner}, interferer at {fint}: " +
                     ", ".join(f"SIR {s:g} dB: {e:.3g} deg" for s, e in pts))
        if ok is None:
            lines.append(f"  the mildest point, SIR {pts[0][0]:g} dB, already misses {limit:g} deg")
        elif bad is None:
            lines.append(f"  within {limit:g} deg down to SIR {ok:g} dB, the sweep's end: not reached")
        else:
            lines.append(f"  within {limit:g} deg down to SIR {ok:g} dB; {limit:g} deg is passed by SIR {bad:g} dB")
    return lines


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: sir.py VALUES.csv [LIMIT_DEG]", file=sys.stderr)
        return 2
    try:
        limit = float(argv[2]) if len(argv) == 3 else 10.0
        print("\n".join(report(read_points(argv[1]), limit)))
    except (SirError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
