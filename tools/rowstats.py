"""Mean, sigma and worst of each sampled row at each corner, from signoff's values.csv.

    python3 tools/rowstats.py VALUES.csv ROW:max:LIMIT [ROW:min:LIMIT ...]

values.csv (written by `signoff run` and `signoff sim` in their spec folder) has one
line per judged value: row, where ("ss_cold sample 16" for a mismatch sample),
value, unit, netlist. For each named row and corner this prints one line of a
Markdown table: the number of samples, their mean and sample standard deviation,
the worst sample (the largest for a max row, the smallest for a min row), the
mean plus (max) or minus (min) four sigma, and whether that stays inside the
limit (the datasheet's yield aim, design review G4). Only sample lines count; a
row with fewer than two samples at a corner, a row that is not in the file, or a
line that can't be read is an error (exit 1).
"""

import csv
import math
import re
import sys
from pathlib import Path

SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
K_SIGMA = 4


class StatsError(Exception):
    """values.csv can't give the statistics asked for."""


def value_lines(path, error=StatsError):
    """(line number, row, where, value as text) of each line of signoff's values.csv.

    A missing file, another header or a line of fewer than three fields raises
    `error` (a caller's own exception class)."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    with path.open(newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise error(f"{path}: header {header}, wanted row,where,value,...")
        for number, line in enumerate(reader, start=2):
            if len(line) < 3:
                raise error(f"{path}:{number}: too few fields: {line}")
            yield number, line[0], line[1], line[2]


def read_samples(path):
    """{(row, corner): [values in sample order]} of every sample line of values.csv."""
    samples = {}
    for number, row, where, value in value_lines(path):
        match = SAMPLE.match(where)
        if not match:
            continue
        try:
            x = float(value)
        except ValueError:
            raise StatsError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(x):
            raise StatsError(f"{path}:{number}: value {value!r} is not finite")
        samples.setdefault((row, match.group(1)), []).append((int(match.group(2)), x))
    return {key: [x for _, x in sorted(pairs)] for key, pairs in samples.items()}


def stats(values, sense):
    """(n, mean, sigma, worst, mean +- K sigma toward the limit) of one row at one corner."""
    if sense not in ("max", "min"):
        raise StatsError(f"sense {sense!r}: max or min")
    n = len(values)
    if n < 2:
        raise StatsError(f"{n} sample(s): a sigma needs two")
    mean = sum(values) / n
    sigma = math.sqrt(sum((x - mean) ** 2 for x in values) / (n - 1))
    if sense == "max":
        return n, mean, sigma, max(values), mean + K_SIGMA * sigma
    return n, mean, sigma, min(values), mean - K_SIGMA * sigma


def table(samples, asks):
    """Markdown lines for the asked rows: asks is a list of (row, sense, limit)."""
    lines = ["| row | corner | n | mean | sigma | worst | mean %s %d sigma | limit | inside |"
             % ("+-", K_SIGMA), "|---|---|---|---|---|---|---|---|---|"]
    for row, sense, limit in asks:
        corners = sorted(c for r, c in samples if r == row)
        if not corners:
            raise StatsError(f"row {row}: no samples in the file")
        for corner in corners:
            n, mean, sigma, worst, edge = stats(samples[(row, corner)], sense)
            inside = edge <= limit if sense == "max" else edge >= limit
            lines.append(f"| {row} | {corner} | {n} | {mean:.4g} | {sigma:.3g} | {worst:.4g} | "
                         f"{edge:.4g} | {'at most' if sense == 'max' else 'at least'} {limit:g} | "
                         f"{'yes' if inside else 'no'} |")
    return lines


def parse_ask(text):
    """ROW:max:LIMIT or ROW:min:LIMIT."""
    parts = text.split(":")
    if len(parts) != 3 or parts[1] not in ("max", "min"):
        raise StatsError(f"{text!r}: wanted ROW:max:LIMIT or ROW:min:LIMIT")
    try:
        return parts[0], parts[1], float(parts[2])
    except ValueError:
        raise StatsError(f"{text!r}: the limit is not a number") from None


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        asks = [parse_ask(a) for a in argv[2:]]
        print("\n".join(table(read_samples(argv[1]), asks)))
    except StatsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
