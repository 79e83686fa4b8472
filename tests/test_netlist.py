import pytest

from pudrix import bench, netlist

CELL = """
.subckt pair IN OUT VDD VSS
XQ1 OUT IN E VSS npn13G2 Nx=2
XR E VSS VSS rppd w=2u l=10u
.ends pair
.subckt top A B VDD VSS
X1 A MID VDD VSS pair
X2 MID B
+ VDD VSS pair
.ends top
"""
DECK = "title\nXDUT IN OUT VDD 0 top\n.end\n"


def test_hierarchical_names():
    found = dict(netlist.collector_emitter([DECK, CELL]))
    assert found == {"xdut.x1.xq1": "v(xdut.mid,xdut.x1.e)", "xdut.x2.xq1": "v(out,xdut.x2.e)"}


def test_shorted_dummies_are_left_out_and_ground_is_no_vector():
    cell = CELL.replace("XR E VSS", "XD VSS VSS VSS VSS npn13G2 Nx=1\nXG VSS IN OUT VSS npn13G2 Nx=1\nXR E VSS")
    found = dict(netlist.collector_emitter([DECK, cell]))
    assert "xdut.x1.xd" not in found
    assert found["xdut.x1.xg"] == "-v(xdut.mid)" and found["xdut.x2.xg"] == "-v(out)"


def test_wrong_port_count_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.instances([DECK.replace("VDD 0 top", "0 top"), CELL])


def test_no_transistor_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.collector_emitter(["title\nR1 A 0 1k\n"])


def test_trim_point_header(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".lib models mos_ss\n.temp -40\n.param vdd=3.0\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    moved = bench.header(at_trim_point=True)
    assert ".temp 27" in moved and ".param vdd=3.3" in moved and "mos_ss" in moved
    assert ".temp -40" in bench.header()
    header.write_text(".lib models mos_ss\n.param vdd=3.0\n")
    with pytest.raises(bench.BenchError):
        bench.header(at_trim_point=True)


def test_trim_bits_and_range(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = bench.top("title", "", 5, True, [])
    assert "VTRIM0 TRIMDRIVE0 0 {1*vdd}" in deck and "VTRIM1 TRIMDRIVE1 0 {0*vdd}" in deck
    assert "VTRIM2 TRIMDRIVE2 0 {1*vdd}" in deck and "VRANGE RANGEDRIVE 0 {1*vdd}" in deck
    assert "VRANGE" not in bench.top("title", "", 5, None, [])
    with pytest.raises(bench.BenchError):
        bench.top("title", "", 8, False, [])
