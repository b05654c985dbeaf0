"""The range sweep's reading of its exponential sweep (sweeps/ranges.py)."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))

import ranges  # noqa: E402
from model import bench  # noqa: E402


def test_covered_stops_where_a_block_input_stops_growing():
    n = 40
    grow = np.exp(0.05 * np.arange(n)).astype(complex)
    fund = {k: grow.copy() for k in ("d0", "d1", "d2", "d3", "d4")}
    assert ranges.covered(fund) == n
    fund["d3"][25:] = fund["d3"][25]          # NAUTA2's output grows up to cycle 25 only
    assert ranges.covered(fund) == 26         # cycles 0-25
    fund["d1"][30] = fund["d1"][28]           # a later dip elsewhere changes nothing
    assert ranges.covered(fund) == 26
    fund["d4"][bench.SKIP_CYCLES + 3] = 0     # an early fall in the detector's input
    assert ranges.covered(fund) == bench.SKIP_CYCLES + 3
