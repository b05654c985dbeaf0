"""Known answers for tools/merge_fingers.py: parallel fingers become one device."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers as mf  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(text):
    """name -> (name, d, g, s, b, model, params) of every transistor line, nf included."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if line[:1] == "X" and len(words) > 6 and mf.FET.match(words[5]):
            params = {k: mf.spice_number(v) for k, v in (w.split("=") for w in words[6:])}
            found[words[0]] = (*words[:6], params)
    return found


def test_three_fingers_in_either_orientation_merge():
    text, fingers, merged = mf.merge(CASE.read_text())
    found = devices(text)
    # X0, X1 (drain and source swapped) and X2: one device of 3 x 2.5 um, nf = 3
    assert "X0" in found and "X1" not in found and "X2" not in found
    x0 = found["X0"][6]
    assert x0["w"] == pytest.approx(7.5)
    assert x0["as"] == pytest.approx(0.3625 + 0.3625 + 0.725)
    assert x0["ps"] == pytest.approx(2.79 + 2.79 + 5.58)
    assert re.search(r"^X0 out in vss vss sky130_fd_pr__nfet_01v8_lvt .* nf=3$", text, re.M)
    # 7 fingers in, 5 devices out
    assert (fingers, merged) == (7, 5)


def test_unlike_devices_stay_apart():
    found = devices(mf.merge(CASE.read_text())[0])
    # another model (X3), another length (X4), another gate (X5), another width (X6)
    for name, w in (("X3", 5), ("X4", 2.5), ("X5", 2.5), ("X6", 1.25)):
        assert name in found and found[name][6]["w"] == pytest.approx(w), name
    assert found["X3"][6]["as"] == pytest.approx(1450), "a scale suffix (1.45k) is read"


def test_other_lines_are_kept_whole():
    text = mf.merge(CASE.read_text())[0]
    for line in ("X7 out in mid sky130_fd_pr__res_high_po_0p35 l=2.31k", "Cw0 out vss 1.5e-15",
                 "Cw1 in out 2.5f", ".subckt blk vdd vss in out", ".ends blk"):
        assert line in text.splitlines()


def test_garbled_transistor_fails():
    bad = CASE.read_text().replace("w=2.5 l=0.5\nX1", "w=2.5x l=0.5\nX1")
    with pytest.raises(mf.MergeError):
        mf.merge(bad)
    with pytest.raises(mf.MergeError):
        mf.merge(CASE.read_text().replace(" ps=2.79 w=1.25", " w=1.25"))


def test_not_a_netlist_fails(tmp_path):
    with pytest.raises(mf.MergeError):
        mf.merge("X0 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n")
    assert mf.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert mf.main(["merge_fingers.py", str(CASE)]) == 2


def test_command_writes_the_merged_netlist(tmp_path):
    out = tmp_path / "sub" / "blk.spice"
    assert mf.main(["merge_fingers.py", str(CASE), str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* fingers.spice: 7 transistor fingers merged into 5 devices")
    assert text.count("nf=") == 5
