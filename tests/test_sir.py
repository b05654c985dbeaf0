"""Known answers for the interferer sweep's SIR bracket (sweeps/sir.py)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sweeps"))

import sir  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_points_read_mildest_first_and_other_rows_left_out():
    points = sir.read_points(CASES / "sir_values.csv")
    assert points[("tt", "1meg")] == [(-10.0, 0.98), (-16.0, 7.7), (-22.0, 161.9), (-28.0, 9.0)]
    assert len(points) == 2


def test_bracket_stops_at_the_first_miss():
    # -28 dB reads 9 deg again, but -22 dB already missed: the bracket is -16 / -22.
    assert sir.bracket([(-10, 1.0), (-16, 7.7), (-22, 162.0), (-28, 9.0)], 10) == (-16, -22)


def test_bracket_in_both_orders_of_the_file(tmp_path):
    lines = ["row,where,value,unit,netlist",
             "interferer_phase,tt fint=1meg sir=-22.0,30,deg,schematic",
             "interferer_phase,tt fint=1meg sir=-4.0,1,deg,schematic",
             "interferer_phase,tt fint=1meg sir=-12.0,4,deg,schematic"]
    for order in (lines, lines[:1] + lines[:0:-1]):
        path = tmp_path / "values.csv"
        path.write_text("\n".join(order) + "\n")
        assert sir.bracket(sir.read_points(path)[("tt", "1meg")], 10) == (-12, -22)


def test_not_reached_and_missed_at_once():
    assert sir.bracket([(-4, 1.0), (-10, 2.0)], 10) == (-10, None)
    assert sir.bracket([(-4, 11.0), (-10, 2.0)], 10) == (None, -4)
    text = "\n".join(sir.report({("tt", "11meg"): [(-4, 1.0), (-10, 2.0)]}, 10))
    assert "not reached" in text


def test_limit_is_used():
    assert sir.bracket([(-10, 1.0), (-16, 7.7), (-22, 162.0)], 5) == (-10, -16)


def test_missing_file_and_garbled_lines_fail(tmp_path):
    with pytest.raises(sir.SirError):
        sir.read_points(tmp_path / "none.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninterferer_phase,tt sir=-4.0,1,deg,schematic\n")
    with pytest.raises(sir.SirError):
        sir.read_points(path)
    path.write_text("row,where,value,unit,netlist\ninterferer_phase,tt fint=1meg sir=-4.0,x,deg,schematic\n"
                    "interferer_phase,tt fint=1meg sir=-8.0,2,deg,schematic\n")
    with pytest.raises(sir.SirError):
        sir.read_points(path)


def test_one_point_is_not_a_sweep(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ninterferer_phase,tt fint=1meg sir=-4.0,1,deg,schematic\n")
    with pytest.raises(sir.SirError):
        sir.read_points(path)


def test_command_line(capsys):
    assert sir.main(["sir.py", str(CASES / "sir_values.csv")]) == 0
    out = capsys.readouterr().out
    assert "down to SIR -16 dB; 10 deg is passed by SIR -22 dB" in out
    assert sir.main(["sir.py", str(CASES / "none.csv")]) == 1
