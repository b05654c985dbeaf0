"""The sign-off configuration lists what the netlists use."""

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = re.compile(r"\bsky130_fd_sc_hd__\w+")


def config():
    return tomllib.loads((ROOT / "signoff/drosq.toml").read_text())


def test_every_kit_cell_is_extracted():
    """Each kit cell of the top and of the synthesised sequencer has a [[cell]]
    entry with parasitics, so it is simulated from the kit's extracted layout."""
    netlist = ROOT / "build/seq/drosq_seq.spice"
    if not netlist.is_file():
        pytest.fail("build/seq/drosq_seq.spice is missing: run make first")
    used = set(KIT.findall(netlist.read_text() + (ROOT / "spice/drosq.spice").read_text()))
    listed = {c["name"] for c in config().get("cell", []) if c.get("parasitics") == "c"}
    assert used, "no kit cell found: the netlists are not what this test expects"
    assert not used - listed, f"kit cells without a [[cell]] entry: {sorted(used - listed)}"


def test_every_block_has_its_schematic():
    cells = config()["library"]["cells"]
    for cell in cells:
        text = (ROOT / f"spice/{cell}.spice").read_text()
        assert re.search(rf"(?m)^\.subckt {cell}\b", text), cell
