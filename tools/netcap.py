"""Extracted wiring capacitance of nets, by neighbour, from a Magic extraction.

Magic (signoff extract) writes the wiring capacitance of a drawn block as
two-terminal capacitors, one line each between two nets, the substrate's under
the substrate net (vss here):

    Cw14 fs vss 1.14356e-14

For each net named on the command line (default outp and outn) this sums every
capacitor that touches it, by the net at the other end (in either order on the
line; parallel capacitors add up), and prints a Markdown table in fF: the net's
total first, then each neighbour, largest first. Only capacitor lines count:
the drawn devices (the MIMs' cap_mim_m3_1 included) are the circuit's, not its
wiring. A capacitor line that is not exactly NAME NET NET VALUE, with VALUE a
SPICE number (1.5e-15, 2.5f, 0.004p), fails, as do a missing file and a net
that no capacitor touches.

    python3 tools/netcap.py build/extracted/drosq_nauta1.spice [NET ...]
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class NetcapError(Exception):
    """The extraction cannot be read, or a net is in no capacitor."""


def farads(word):
    """A SPICE number with its scale suffix (1.5e-15, 2.5f, 0.004p) in farads; ValueError otherwise."""
    found = NUMBER.match(word)
    if not found:
        raise ValueError(word)
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def couplings(text):
    """{net: {neighbour: farads}} of every capacitor line, both ends."""
    lines = []                                  # (line number, text), continuations joined
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    caps = defaultdict(lambda: defaultdict(float))
    for number, line in lines:
        if line[:1] not in "Cc":
            continue
        words = line.split()
        try:
            if len(words) != 4 or words[1] == words[2]:
                raise ValueError
            value = farads(words[3])
        except ValueError:
            raise NetcapError(f"line {number}: cannot read the capacitor {line.strip()!r}") from None
        a, b = words[1], words[2]
        caps[a][b] += value
        caps[b][a] += value
    return caps


def table(caps, nets):
    """The Markdown table (net, neighbour, fF) of the nets: total, then neighbours, largest first."""
    rows = ["| net | neighbour | fF |", "|---|---|---|"]
    for net in nets:
        if net not in caps:
            raise NetcapError(f"net {net!r} is in no capacitor")
        rows.append(f"| {net} | **total** | {sum(caps[net].values()) * 1e15:.3f} |")
        for other, value in sorted(caps[net].items(), key=lambda kv: (-kv[1], kv[0])):
            rows.append(f"| {net} | {other} | {value * 1e15:.3f} |")
    return "\n".join(rows)


def main(argv):
    if len(argv) < 2:
        print("usage: netcap.py EXTRACTED.spice [NET ...]   (default nets: outp outn)", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"error: {source}: no such file", file=sys.stderr)
        return 1
    try:
        print(table(couplings(source.read_text()), argv[2:] or ["outp", "outn"]))
    except NetcapError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
