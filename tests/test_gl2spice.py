"""tools/gl2spice.py: node order by pin name, tied constants, and refusals."""

import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import gl2spice  # noqa: E402

CASE = ROOT / "tests" / "cases" / "gl_small.json"
KIT = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref"
       / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")
TOOL = ROOT / "tools" / "gl2spice.py"


def instances(text):
    return {w[0]: w[1:] for w in (l.split() for l in text.splitlines())
            if w and w[0].startswith("X")}


def test_kit_orders_dfrtp_unlike_verilog():
    # The kit's SPICE order is what the netlister must follow; Verilog's is CLK D RESET_B Q.
    ports = gl2spice.read_spice_ports(KIT)
    assert ports["sky130_fd_sc_hd__dfrtp_1"] == [
        "CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_nodes_by_pin_name_and_ties():
    text = gl2spice.convert(json.loads(CASE.read_text()), gl2spice.read_spice_ports(KIT))
    inst = instances(text)
    # dfrtp_1: CLK D RESET_B VGND VNB VPB VPWR Q; RESET_B tied high.
    assert inst["Xff_dfrtp_1"] == ["clk", "d", "vdd", "vss", "vss", "vdd", "vdd", "q",
                                   "sky130_fd_sc_hd__dfrtp_1"]
    # nand2_1: A B VGND VNB VPB VPWR Y; B tied low.
    assert inst["X1_nand2_1"] == ["q", "vss", "vss", "vss", "vdd", "vdd", "qb",
                                  "sky130_fd_sc_hd__nand2_1"]
    assert ".subckt small vdd vss clk d q qb" in text
    assert text.rstrip().endswith(".ends small")


def test_port_order_option_and_mismatch():
    data = json.loads(CASE.read_text())
    lib = gl2spice.read_spice_ports(KIT)
    text = gl2spice.convert(data, lib, ports="q qb vdd vss clk d".split())
    assert ".subckt small q qb vdd vss clk d" in text
    with pytest.raises(gl2spice.NetlistError):
        gl2spice.convert(data, lib, ports="vdd vss clk d q".split())


@pytest.mark.parametrize("damage", [
    "unknown_cell", "missing_pin", "extra_pin", "undefined_bit", "undriven", "two_drivers",
    "no_modules",
])
def test_refuses_bad_netlists(damage):
    data = json.loads(CASE.read_text())
    m = data["modules"]["small"]
    if damage == "unknown_cell":
        m["cells"]["ff"]["type"] = "sky130_fd_sc_hd__nosuchcell_1"
    elif damage == "missing_pin":
        del m["cells"]["ff"]["connections"]["RESET_B"]
    elif damage == "extra_pin":
        m["cells"]["ff"]["connections"]["SET_B"] = ["1"]
    elif damage == "undefined_bit":
        m["cells"]["ff"]["connections"]["D"] = ["x"]
    elif damage == "undriven":
        m["cells"]["ff"]["connections"]["D"] = [9]
    elif damage == "two_drivers":
        m["cells"]["$abc$1"]["connections"]["Y"] = [4]
    elif damage == "no_modules":
        data = {"creator": "x"}
    with pytest.raises(gl2spice.NetlistError):
        gl2spice.convert(data, gl2spice.read_spice_ports(KIT))


def test_cli_fails_on_garbled_input_and_missing_cell(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text('{"modules": {"small": ')
    out = tmp_path / "out.spice"
    r = subprocess.run([sys.executable, str(TOOL), str(bad), "--lib", str(KIT), "-o", str(out)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "error" in r.stderr and not out.exists()

    # A library that lacks dfrtp_1: the cell is missing.
    lib = tmp_path / "lib.spice"
    lib.write_text(".subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y\n.ends\n")
    r = subprocess.run([sys.executable, str(TOOL), str(CASE), "--lib", str(lib), "-o", str(out)],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "dfrtp_1" in r.stderr and not out.exists()

    # The good case through the command line writes the file.
    r = subprocess.run([sys.executable, str(TOOL), str(CASE), "--lib", str(KIT), "-o", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert "Xff_dfrtp_1 clk d vdd vss vss vdd vdd q" in out.read_text()


def test_garbled_library(tmp_path):
    lib = tmp_path / "lib.spice"
    lib.write_text("* nothing here\nR1 a b 1k\n")
    with pytest.raises(gl2spice.NetlistError):
        gl2spice.read_spice_ports(lib)
    lib.write_text(".subckt\n")
    with pytest.raises(gl2spice.NetlistError):
        gl2spice.read_spice_ports(lib)


def test_library_counts_devices():
    # Fill and well-tap cells hold no device; decap and antenna-diode cells do.
    lib = gl2spice.read_spice_library(KIT)
    assert lib["sky130_fd_sc_hd__fill_1"][1] == 0
    assert lib["sky130_fd_sc_hd__tapvpwrvgnd_1"][1] == 0
    assert lib["sky130_fd_sc_hd__decap_3"][1] == 2
    assert lib["sky130_fd_sc_hd__diode_2"][1] == 1
    assert lib["sky130_fd_sc_hd__nand2_1"][1] == 4


def routed_case():
    """gl_small with what a routed netlist adds: a fill cell, a well tap, and a
    clock-tree load inverter whose output is left open."""
    data = json.loads(CASE.read_text())
    m = data["modules"]["small"]
    m["cells"]["FILLER_0_1"] = {"hide_name": 0, "type": "sky130_fd_sc_hd__fill_1",
                                "port_directions": {}, "connections": {}}
    m["cells"]["TAP_0"] = {"hide_name": 0, "type": "sky130_fd_sc_hd__tapvpwrvgnd_1",
                           "port_directions": {}, "connections": {}}
    m["cells"]["clkload0"] = {"hide_name": 0, "type": "sky130_fd_sc_hd__clkinvlp_2",
                              "port_directions": {"A": "input"}, "connections": {"A": [2]}}
    data["modules"]["sky130_fd_sc_hd__clkinvlp_2"] = {
        "attributes": {"blackbox": "00000000000000000000000000000001"},
        "ports": {"Y": {"direction": "output", "bits": [2]},
                  "A": {"direction": "input", "bits": [3]}}}
    return data


def test_routed_netlist_drops_empty_cells_and_keeps_open_outputs():
    library = gl2spice.read_spice_library(KIT)
    lib = {n: p for n, (p, _) in library.items()}
    empty = {n for n, (_, c) in library.items() if c == 0}
    text = gl2spice.convert(routed_case(), lib, empty_cells=empty)
    inst = instances(text)
    assert not any("fill" in i or "tap" in i for i in inst)
    assert "1 fill_1, 1 tapvpwrvgnd_1." in text
    # clkinvlp_2: A VGND VNB VPB VPWR Y; Y on a node of its own, named in a comment.
    load = inst["Xclkload0_clkinvlp_2"]
    assert load[:5] == ["clk", "vss", "vss", "vdd", "vdd"]
    assert load[5] not in ("clk", "d", "q", "qb", "vdd", "vss")
    assert f"node {load[5]}" in text
    assert "* 3 cells." in text
    # Without the list, they stay as instances (rails only) and nothing is dropped.
    text = gl2spice.convert(routed_case(), lib)
    assert "* 5 cells." in text and "Dropped" not in text


def test_routed_netlist_refusals():
    library = gl2spice.read_spice_library(KIT)
    lib = {n: p for n, (p, _) in library.items()}
    empty = {n for n, (_, c) in library.items() if c == 0}
    # An open input is an error.
    data = routed_case()
    cell = data["modules"]["small"]["cells"]["clkload0"]
    cell["connections"] = {"Y": [5]}
    cell["port_directions"] = {"Y": "output"}
    with pytest.raises(gl2spice.NetlistError):
        gl2spice.convert(data, lib, empty_cells=empty)
    # A cell with no device that carries a signal is an error, not dropped.
    data = routed_case()
    data["modules"]["small"]["cells"]["FILLER_0_1"]["connections"] = {"X": [4]}
    with pytest.raises(gl2spice.NetlistError):
        gl2spice.convert(data, lib, empty_cells=empty)
