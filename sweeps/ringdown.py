"""Results of make -C sweeps ringdown (sweeps/ringdown.mk): the stage bench's loop gain over
0.1-30 MHz and its ring-down, on the project and on copies with a stage's Inv5 wider.

    python3 sweeps/ringdown.py RUNS CORNERS CASE...

RUNS holds one signoff run folder a case (RUNS/CASE, from `signoff sim ... stage --out`),
CORNERS is a comma list. Each run of the stage bench (RUNS/CASE/spec/stage/CORNER or
CORNER_sample_N) prints its figures as "name = number" in its run.log. Writes the markdown
body to stdout. Exits 1 when a case, a corner or a figure is missing or not a number: a run
that can't be read is never a pass.
"""

import math
import re
import sys
from pathlib import Path

FIGS = ["loop_gain1", "loop_gain1_mhz", "loop_gain1_6m", "ring_ratio1", "ring_late1_uv",
        "loop_gain2", "loop_gain2_mhz", "loop_gain2_6m", "ring_ratio2", "ring_late2_uv",
        "ring_driven2_uv", "loop_gain"]
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)\s*$")


def fail(msg):
    print(f"ringdown: {msg}", file=sys.stderr)
    sys.exit(1)


def figures(log):
    out = {}
    for line in log.read_text(errors="replace").splitlines():
        m = LINE.match(line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                fail(f"{log}: {m.group(1)} is not a number ({m.group(2)})")
    for f in FIGS:
        if f not in out or not math.isfinite(out[f]):
            fail(f"{log}: no figure {f}")
    return out


def runs(case_dir, corner):
    base = case_dir / "spec" / "stage"
    found = [base / corner] if (base / corner / "run.log").is_file() else []
    samples = sorted(base.glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    found += [p for p in samples if (p / "run.log").is_file()]
    if not found:
        fail(f"no run of the stage bench at {corner} in {base}")
    return [(p.name, figures(p / "run.log")) for p in found]


def fmt(x):
    if x == 0 or 1e-3 <= abs(x) < 1e4:
        return f"{x:.4g}"
    return f"{x:.2e}"


def row(case, corner, where, w):
    return (f"| {case} | {corner} | {where} | {fmt(w['loop_gain1'])} | {fmt(w['loop_gain1_mhz'])} "
            f"| {fmt(w['loop_gain1_6m'])} | {fmt(w['ring_ratio1'])} | {fmt(w['loop_gain2'])} "
            f"| {fmt(w['loop_gain2_mhz'])} | {fmt(w['ring_ratio2'])} | {fmt(w['loop_gain'])} |")


def main():
    if len(sys.argv) < 4:
        fail("usage: ringdown.py RUNS CORNERS CASE...")
    root, corners, cases = Path(sys.argv[1]), sys.argv[2].split(","), sys.argv[3:]
    table, stats, caught = [], [], []
    for case in cases:
        st = "2" if case.startswith("nauta2") else "1"
        for corner in corners:
            rs = runs(root / case, corner)
            nominal = [r for r in rs if r[0] == corner]
            samples = [r for r in rs if r[0] != corner]
            is_caught = (lambda f: f["loop_gain" + st] >= 1 and f["ring_ratio" + st] >= 1)
            verdict = []
            if nominal:
                table.append(row(case, corner, "nominal", nominal[0][1]))
                verdict.append("nominal " + ("yes" if is_caught(nominal[0][1]) else "no"))
            if samples:
                n = len(samples)
                worst = max(samples, key=lambda r: r[1]["loop_gain"])
                table.append(row(case, corner, f"worst of {n} samples: " + worst[0][len(corner) + 1:].replace("_", " "),
                                 worst[1]))
                for f in ("loop_gain", "loop_gain1", "loop_gain2", "ring_ratio1", "ring_ratio2"):
                    v = [r[1][f] for r in samples]
                    m = sum(v) / n
                    sd = math.sqrt(sum((x - m) ** 2 for x in v) / (n - 1)) if n > 1 else 0.0
                    stats.append(f"| {case} | {corner} | {f} | {n} | {fmt(m)} | {fmt(sd)} | {fmt(max(v))} "
                                 f"| {fmt(m + 4 * sd)} |")
                verdict.append(f"samples {sum(1 for r in samples if is_caught(r[1]))} of {n}")
            if case != "nominal":
                lg = [r[1]["loop_gain" + st] for r in rs]
                rr = [r[1]["ring_ratio" + st] for r in rs]
                span = (lambda v: fmt(v[0]) if len(v) == 1 else f"{fmt(min(v))} to {fmt(max(v))}")
                caught.append(f"| {case} | {corner} | {', '.join(verdict)} | {span(lg)} | {span(rr)} |")
    print("## Loop gain and ring-down, each case and corner")
    print()
    print("The nominal run, and the sample that reads the largest loop_gain if there are samples.")
    print("loop_gain1, loop_gain2: the largest L over 0.1-30 MHz with the guards; MHz: where it was")
    print("read; L1 at 6 MHz: NAUTA1's L there; ring: late over early envelope after fast-settle")
    print("(>= 1: the stage rings up); loop_gain: the row's figure, the worse stage.")
    print()
    print("| case | corner | run | loop_gain1 | MHz | L1 at 6 MHz | ring_ratio1 | loop_gain2 | MHz "
          "| ring_ratio2 | loop_gain |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    print("\n".join(table))
    if stats:
        print()
        print("## Over the mismatch samples")
        print()
        print("| case | corner | figure | samples | mean | sigma | worst | mean + 4 sigma |")
        print("|---|---|---|---|---|---|---|---|")
        print("\n".join(stats))
    if caught:
        print()
        print("## Is the wider Inv5 caught?")
        print()
        print("Caught: the widened stage reads loop_gain >= 1 and rings up (ring_ratio >= 1) in the same")
        print("run (loop_gain1 and ring_ratio1 for the NAUTA1 copies, loop_gain2 and ring_ratio2 for NAUTA2's).")
        print()
        print("| case | corner | caught | loop_gain of the stage | ring_ratio of the stage |")
        print("|---|---|---|---|---|")
        print("\n".join(caught))


if __name__ == "__main__":
    main()
