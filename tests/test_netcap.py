"""Known answers for tools/netcap.py: wiring capacitance of a net, by neighbour."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import netcap  # noqa: E402

TOOL = ROOT / "tools" / "netcap.py"
CASE = ROOT / "tests" / "cases" / "netcap_small.spice"
GARBLED = ROOT / "tests" / "cases" / "netcap_garbled.spice"


def rows(text):
    """[(net, neighbour, fF)] of a printed table, header left out."""
    found = []
    for line in text.splitlines()[2:]:
        net, other, value = (cell.strip() for cell in line.strip("|").split("|"))
        found.append((net, other, float(value)))
    return found


def test_sums_both_orders_and_suffixes_in_ff():
    caps = netcap.couplings(CASE.read_text())
    # outp-vss: 1.2e-14 and "vss outp 3f"; outn-outp: 2.5f and "outn outp 500a"; rail: 0.004p
    assert caps["outp"]["vss"] * 1e15 == pytest.approx(15.0)
    assert caps["outp"]["outn"] * 1e15 == pytest.approx(3.0)
    assert caps["outn"]["outp"] * 1e15 == pytest.approx(3.0)
    assert caps["outp"]["rail"] * 1e15 == pytest.approx(4.0)
    assert caps["outn"]["vss"] * 1e15 == pytest.approx(7.0)
    # the MIM instance (outp g4) and the commented capacitor are not wiring
    assert "g4" not in caps["outp"]


def test_table_totals_then_largest_first(capsys):
    assert netcap.main(["netcap.py", str(CASE)]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[:2] == ["| net | neighbour | fF |", "|---|---|---|"]
    assert rows(out) == [("outp", "**total**", 23.0), ("outp", "vss", 15.0), ("outp", "rail", 4.0),
                         ("outp", "outn", 3.0), ("outp", "g5", 1.0),
                         ("outn", "**total**", 10.0), ("outn", "vss", 7.0), ("outn", "outp", 3.0)]


def test_nets_named_on_the_command_line(capsys):
    assert netcap.main(["netcap.py", str(CASE), "g5"]) == 0
    assert rows(capsys.readouterr().out) == [("g5", "**total**", 2.0), ("g5", "g4", 1.0),
                                             ("g5", "outp", 1.0)]


def test_net_in_no_capacitor_fails(capsys):
    assert netcap.main(["netcap.py", str(CASE), "outp", "inp"]) == 1
    assert "'inp' is in no capacitor" in capsys.readouterr().err
    with pytest.raises(netcap.NetcapError):
        netcap.table(netcap.couplings(CASE.read_text()), ["vdd"])


def test_garbled_lines_fail(capsys):
    assert netcap.main(["netcap.py", str(GARBLED)]) == 1
    assert "line 4: cannot read the capacitor 'Cw1 outp outn 1.5x'" in capsys.readouterr().err
    text = CASE.read_text()
    for bad in (text.replace("Cw4 rail outp 0.004p", "Cw4 rail outp"),          # no value
                text.replace("Cw4 rail outp 0.004p", "Cw4 rail outp 4f m=2"),   # a multiplier
                text.replace("Cw4 rail outp 0.004p", "Cw4 outp outp 4f"),       # to itself
                text.replace("Cw4 rail outp 0.004p", "Cw4 rail outp 4 fF")):
        with pytest.raises(netcap.NetcapError):
            netcap.couplings(bad)


def test_command_exit_status(tmp_path):
    done = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none.spice")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no such file" in done.stderr and not done.stdout
    done = subprocess.run([sys.executable, str(TOOL)], capture_output=True, text=True)
    assert done.returncode == 2
    done = subprocess.run([sys.executable, str(TOOL), str(CASE), "outn"], capture_output=True, text=True)
    assert done.returncode == 0 and rows(done.stdout)[0] == ("outn", "**total**", 10.0)
