"""Known answers for the sampled rows' statistics (tools/rowstats.py)."""

from pathlib import Path

import pytest

from tools import rowstats

CASES = Path(__file__).resolve().parent / "cases"


def test_known_mean_sigma_and_worst():
    samples = rowstats.read_samples(CASES / "rowstats_values.csv")
    assert samples[("stability", "tt")] == [0.80, 0.90, 0.85]   # in sample order
    n, mean, sigma, worst, edge = rowstats.stats(samples[("stability", "tt")], "max")
    assert n == 3 and mean == pytest.approx(0.85)
    assert sigma == pytest.approx(0.05)           # sample sigma, not population (0.0408)
    assert worst == pytest.approx(0.90)
    assert edge == pytest.approx(0.85 + 4 * 0.05)


def test_min_row_takes_the_smallest_and_subtracts():
    n, mean, sigma, worst, edge = rowstats.stats([60.0, 70.0, 65.0], "min")
    assert worst == 60.0
    assert edge == pytest.approx(65.0 - 4 * 5.0)


def test_worst_in_both_orders():
    for values in ([0.1, 0.9, 0.5], [0.9, 0.5, 0.1]):
        assert rowstats.stats(values, "max")[3] == 0.9
        assert rowstats.stats(values, "min")[3] == 0.1


def test_table_judges_the_four_sigma_edge():
    samples = rowstats.read_samples(CASES / "rowstats_values.csv")
    lines = rowstats.table(samples, [("stability", "max", 0.95), ("psrr", "min", 30)])
    stab_tt = next(l for l in lines if l.startswith("| stability | tt |"))
    assert stab_tt.endswith("| no |")              # 0.85 + 0.2 = 1.05 > 0.95
    psrr_tt = next(l for l in lines if l.startswith("| psrr | tt |"))
    assert psrr_tt.endswith("| yes |")             # 65 - 20 = 45 >= 30
    assert any(l.startswith("| stability | ss_cold | 2 |") for l in lines)


def test_a_non_sample_line_is_not_a_sample():
    samples = rowstats.read_samples(CASES / "rowstats_values.csv")
    assert ("gain", "tt") not in samples


def test_missing_file_fails(tmp_path):
    with pytest.raises(rowstats.StatsError):
        rowstats.read_samples(tmp_path / "values.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nstability,tt sample 1,0.8x,,schematic\n")
    with pytest.raises(rowstats.StatsError):
        rowstats.read_samples(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,corner,value\nstability,tt sample 1,0.8\n")
    with pytest.raises(rowstats.StatsError):
        rowstats.read_samples(path)


def test_unknown_row_and_single_sample_fail():
    samples = rowstats.read_samples(CASES / "rowstats_values.csv")
    with pytest.raises(rowstats.StatsError):
        rowstats.table(samples, [("noise", "max", 15)])
    with pytest.raises(rowstats.StatsError):
        rowstats.stats([0.9], "max")


def test_command_line(capsys):
    assert rowstats.main(["rowstats.py", str(CASES / "rowstats_values.csv"), "psrr:min:30"]) == 0
    assert "| psrr | tt | 3 | 65 |" in capsys.readouterr().out
    assert rowstats.main(["rowstats.py", str(CASES / "rowstats_values.csv"), "psrr:low:30"]) == 1
