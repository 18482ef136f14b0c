from pathlib import Path

import pytest

from howlatch.bench import amplifier_path
from howlatch.offset import schematic_blocks

CASES = Path(__file__).resolve().parent / "cases" / "netlists"


def test_schematic_core_keeps_the_hierarchy():
    assert amplifier_path(CASES / "schematic_core.spice", "xdut") == "xdut.xsa."


def test_extracted_core_is_flat():
    assert amplifier_path(CASES / "extracted_core.spice", "xtop.xslice.xcore") == "xtop.xslice.xcore.xsa_"


def test_a_netlist_without_core_fails():
    with pytest.raises(ValueError):
        amplifier_path(CASES / "no_core.spice", "xdut")
    with pytest.raises(OSError):
        amplifier_path(CASES / "absent.spice", "xdut")


def test_blocks_missing_from_the_netlist_come_from_cells(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".subckt control clk en vdd vss\n.ends control\n")
    assert [path.name for path in schematic_blocks(netlist)] == ["sense_timer.spice"]
    netlist.write_text(".subckt control clk vdd vss\n.ends\n.subckt sense_timer go vdd vss\n.ends\n")
    assert schematic_blocks(netlist) == []
