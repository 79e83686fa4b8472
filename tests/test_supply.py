import pytest

from pudrix import supply
from pudrix.bench import BenchError, ROOT

TOP = (ROOT / "circuits" / "pudrix.spice").read_text()


def test_split_moves_only_the_named_block():
    text = supply.split_top(TOP, "pudrix_gm")
    moved = [line for line in text.splitlines() if line.startswith("X") and " RIPPLE " in line]
    assert len(moved) == 6 and all(line.endswith("RIPPLE VSS pudrix_gm") for line in moved)
    assert ".subckt pudrix_split" in text and "VDD RIPPLE VSS" in text.splitlines()[0]
    assert any(line.endswith("VDD VSS pudrix_bias") for line in text.splitlines())


def test_every_block_on_the_supply_is_found():
    blocks = supply.supplied_blocks(TOP)
    assert {"pudrix_gm", "pudrix_bias", "pudrix_buffer", "pudrix_pins"} <= set(blocks)


def test_a_block_not_in_the_top_fails():
    with pytest.raises(BenchError):
        supply.split_top(TOP, "pudrix_nothing")


def test_a_top_without_its_supply_ports_fails():
    with pytest.raises(BenchError):
        supply.split_top(TOP.replace(" VDD VSS\n", " VSS\n", 1), "pudrix_gm")
    with pytest.raises(BenchError):
        supply.supplied_blocks("* empty\n")
