"""Merge a drawn block's parallel transistor fingers into one device each.

Magic extracts every finger of a multi-finger transistor, and every unit of an
array, as a device of its own: the extracted NAUTA1 has 622 transistors where its
schematic has 67 instances, and the whole-macro transient costs about twice as
much on it. Fingers whose drain and source (in either order), gate, bulk,
model, length and width are all the same are one transistor drawn in pieces;
this writes them as one device with the widths, the junction areas and
perimeters summed and nf set to the number of fingers, as the schematic writes
them (w is the total width, nf the fingers). Every other line (capacitors,
resistors, transistors with no parallel twin) is kept as it is, so the wiring
capacitance of the extraction stays whole.

    python3 tools/merge_fingers.py IN.spice OUT.spice
"""

import re
import sys
from pathlib import Path

FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("ad", "pd", "as", "ps", "w", "l")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class MergeError(Exception):
    """The netlist is not the flat extraction that this expects."""


def spice_number(word):
    """A SPICE number with its scale suffix (1.556k, 2.5u, 3meg); ValueError otherwise."""
    found = NUMBER.match(word)
    if not found:
        raise ValueError(word)
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def parse_fet(line):
    """(name, d, g, s, b, model, {param: float}) of a transistor line, or None for another device."""
    words = line.split()
    if len(words) < 6 or not FET.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        key, eq, value = word.partition("=")
        if not eq:
            raise MergeError(f"not a parameter: {word!r} in {line!r}")
        try:
            params[key.lower()] = spice_number(value)
        except ValueError:
            raise MergeError(f"not a number: {word!r} in {line!r}") from None
    missing = [k for k in GEOMETRY if k not in params]
    if missing:
        raise MergeError(f"missing {', '.join(missing)} in {line!r}")
    if "nf" in params or "m" in params:
        raise MergeError(f"already merged (nf or m) in {line!r}")
    return (words[0], *words[1:5], words[5], params)


def merge(text):
    """The netlist text with parallel fingers merged; the first finger's line stands for the group."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise MergeError("no .ends in the netlist")
    groups = {}          # key -> [first index, name, d, g, s, b, model, summed params, count]
    out = []
    for line in lines:
        fet = parse_fet(line) if line[:1] in "Xx" else None
        if fet is None:
            out.append(line)
            continue
        name, d, g, s, b, model, p = fet
        key = (model, g, b, frozenset((d, s)), p["l"], p["w"])
        if key in groups:
            group = groups[key]
            for k in ("ad", "pd", "as", "ps", "w"):
                group[7][k] += p[k]
            group[8] += 1
            continue
        groups[key] = [len(out), name, d, g, s, b, model, dict(p), 1]
        out.append(None)
    for index, name, d, g, s, b, model, p, count in groups.values():
        out[index] = (f"{name} {d} {g} {s} {b} {model} ad={p['ad']:.6g} pd={p['pd']:.6g} "
                      f"as={p['as']:.6g} ps={p['ps']:.6g} w={p['w']:.6g} l={p['l']:.6g} nf={count}")
    return "\n".join(out) + "\n", sum(g[8] for g in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN.spice OUT.spice", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"error: {source}: no netlist", file=sys.stderr)
        return 1
    try:
        text, fingers, devices = merge(source.read_text())
    except MergeError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[2]).write_text(f"* {source.name}: {fingers} transistor fingers merged into {devices} devices "
                             "(tools/merge_fingers.py)\n" + text)
    print(f"{source.name}: {fingers} fingers -> {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
