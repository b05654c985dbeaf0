"""The range sweep (sweeps/ranges.py): its reading of the exponential sweep, and its tone curve."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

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


# --- The tone curve (tone_curve.csv, sweeps/ranges-tone.csv) ---------------------------

GRID = [1e-4, 1e-3, 1e-2, 1e-1]           # V: four carriers, a decade apart


def square_law(amp):
    """A detector's tone 2 k A^2 with k = 10 /V, refusing carriers above 50 mV."""
    if amp > 0.05:
        raise ranges.dm.ModelError("beyond the tables")
    return 20 * amp ** 2


def test_model_tones_known_answer_and_gaps():
    tones = ranges.model_tones(square_law, GRID)
    assert tones[:3] == pytest.approx([2e-7, 2e-5, 2e-3], rel=1e-12)
    assert tones[3] is None                   # refused by the model: no tone, no failure
    assert ranges.model_tones(lambda a: 0.0, GRID[:2]) == [None, None]
    assert ranges.model_tones(lambda a: math.nan, GRID[:1]) == [None]


def test_model_tones_passes_other_errors_on():
    def broken(amp):
        raise ValueError("garbled table")
    with pytest.raises(ValueError):
        ranges.model_tones(broken, GRID)


def test_tone_rows_known_answer():
    model = ranges.model_tones(square_law, GRID)
    rows = ranges.tone_rows("01", GRID, model, {"lo": (1e-3, 2.2e-5), "hi": (1e-2, 1.8e-3)})
    assert [tuple(r[c] for c in ranges.TONE_COLUMNS) for r in rows] == [
        ("01", "0.1", "0.0002", "", ""),
        ("01", "1", "0.02", "lo", "0.022"),
        ("01", "10", "2", "hi", "1.8"),
        ("01", "100", "", "", ""),
    ]
    one = ranges.tone_rows("11", GRID, model, {"lo": (1e-3, 2e-5), "hi": (1e-3, 2e-5)})
    assert [r["range_end"] for r in one] == ["", "lo hi", "", ""]
    assert [r["tr_tone_mv"] for r in one] == ["", "0.02", "", ""]


@pytest.mark.parametrize("carriers, model, ends", [
    (GRID, [1.0] * 4, {"lo": (2e-3, 1e-3), "hi": (1e-2, 1e-3)}),           # end off the grid
    (GRID, [1.0] * 4, {"lo": (1e-3, 0.0), "hi": (1e-2, 1e-3)}),            # transistor tone 0
    (GRID, [1.0] * 4, {"lo": (1e-3, math.nan), "hi": (1e-2, 1e-3)}),       # transistor tone NaN
    (GRID, [1.0] * 4, {"lo": (1e-3, None), "hi": (1e-2, 1e-3)}),           # no transistor tone
    (GRID, [1.0, None, 1.0, 1.0], {"lo": (1e-3, 1e-3), "hi": (1e-2, 1e-3)}),  # no model tone at an end
    (GRID, [1.0] * 4, {"lo": (1e-2, 1e-3), "hi": (1e-3, 1e-3)}),           # lo above hi
    (GRID, [1.0] * 4, {"lo": (1e-3, 1e-3)}),                               # an end missing
    (GRID, [1.0] * 3, {"lo": (1e-3, 1e-3), "hi": (1e-2, 1e-3)}),           # fewer tones than carriers
    (GRID[::-1], [1.0] * 4, {"lo": (1e-3, 1e-3), "hi": (1e-2, 1e-3)}),     # grid not ascending
    ([], [], {"lo": (1e-3, 1e-3), "hi": (1e-2, 1e-3)}),                    # no grid
])
def test_tone_rows_refuses_garbled_input(carriers, model, ends):
    with pytest.raises(bench.BenchError):
        ranges.tone_rows("11", carriers, model, ends)


def test_write_tone_csv(tmp_path):
    rows = ranges.tone_rows("10", GRID, ranges.model_tones(square_law, GRID),
                            {"lo": (1e-4, 2e-7), "hi": (1e-2, 2e-3)})
    path = ranges.write_tone_csv(tmp_path / "tone_curve.csv", rows)
    lines = path.read_text().splitlines()
    assert lines[0] == "code,carrier_mv,model_tone_mv,range_end,tr_tone_mv"
    assert lines[1] == "10,0.1,0.0002,lo,0.0002"
    assert lines[4] == "10,100,,,"
    assert len(lines) == 5 and not (tmp_path / "tone_curve.csv.tmp").exists()
    with pytest.raises(bench.BenchError):
        ranges.write_tone_csv(tmp_path / "empty.csv", [])
    assert not (tmp_path / "empty.csv").exists()


# --- doc/plots.py reads what ranges.py writes (sweeps/ranges-tone.csv) ------------------

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import plots  # noqa: E402


def tone_file(tmp_path, text):
    path = tmp_path / "ranges-tone.csv"
    path.write_text(text)
    return path


def test_plots_reads_the_tone_curve_with_its_comment_lines(tmp_path):
    rows = []
    for code, ends in (("11", {"lo": (1e-4, 2.1e-7), "hi": (1e-2, 1.9e-3)}),
                       ("00", {"lo": (1e-3, 2e-5), "hi": (1e-3, 2e-5)})):
        rows += ranges.tone_rows(code, GRID, ranges.model_tones(square_law, GRID), ends)
    csv_path = ranges.write_tone_csv(tmp_path / "tone_curve.csv", rows)
    path = tone_file(tmp_path, "# Generated by make -C sweeps ranges; do not edit.\n# netlists: not a source\n"
                     "# source: run one\n#source: the model\n" + csv_path.read_text())
    groups, sources = plots.read_tone(path)
    assert sources == ["run one", "the model"]
    assert sorted(groups) == ["00", "11"]
    carrier, model, tr, end = groups["11"]
    assert carrier.tolist() == pytest.approx([0.1, 1, 10, 100])
    assert model[:3].tolist() == pytest.approx([2e-4, 2e-2, 2])
    assert np.isnan(model[3]) and np.isnan(tr[1]) and np.isnan(tr[3])
    assert tr[[0, 2]].tolist() == pytest.approx([2.1e-4, 1.9])
    assert end.tolist() == ["lo", "", "hi", ""]
    assert groups["00"][3].tolist() == ["", "lo hi", "", ""]


GOOD = "code,carrier_mv,model_tone_mv,range_end,tr_tone_mv\n11,1,2,lo,2.1\n11,10,20,hi,19\n11,100,,,\n"


@pytest.mark.parametrize("text", [
    "",                                                          # empty
    "# source: only comments\n",                                 # no header, no rows
    "code,carrier_mv,tr_tone_mv\n11,1,2\n11,10,3\n",             # no model column
    GOOD.replace("11,10,20", "11,10,x"),                         # a tone not a number
    GOOD.replace("11,10,20", "11,10,-20"),                       # a tone not positive (log axes)
    GOOD.replace("11,1,2,lo", "11,0,2,lo"),                      # a carrier not positive
    GOOD.replace("11,10,20,hi,19", "11,10,20,hi"),               # a row short of a value
    GOOD.replace("11,10,20,hi", "11,1,20,hi"),                   # a carrier twice
    GOOD.replace(",hi,", ",top,"),                               # an unknown range end
    GOOD.replace(",hi,", ",lo,"),                                # two lo ends, no hi
    GOOD.replace("11,1,2,lo", "11,1,,lo"),                       # a range end without a model tone
    GOOD + "# source: late\n",                                   # a comment after the header
])
def test_plots_refuses_a_garbled_tone_curve(tmp_path, text):
    with pytest.raises(plots.InputError):
        plots.read_tone(tone_file(tmp_path, text))


def test_plots_refuses_a_missing_tone_curve(tmp_path):
    with pytest.raises(plots.InputError):
        plots.read_tone(tmp_path / "none.csv")
    groups, sources = plots.read_tone(tone_file(tmp_path, GOOD))
    assert sources == [] and list(groups) == ["11"]
