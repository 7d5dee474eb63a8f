"""The co-simulation's boundary cells against the routed netlist (flow/boundary.py)."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "boundary"
COSIM = ROOT / "spice" / "seq_cosim.spice"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


boundary = load("boundary", ROOT / "flow" / "boundary.py")

ROUTED = (CASES / "routed_seq.v").read_text()
EXPECTED_COSIM = {
    "rst_n": [("clkdlybuf4s15_1", "A")],
    "whi": [("clkdlybuf4s15_1", "A")],
    "wlo": [("clkdlybuf4s15_1", "A")],
    "disc": [("clkdlybuf4s15_1", "A")],
    "pol": [("clkdlybuf4s15_1", "A")],
    "rst": [("clkdlybuf4s15_1", "X")],
    "hit": [("buf_8", "X")],
    "busy": [("buf_8", "X")],
    "clk": [],
}


def test_cosim_ports_read_from_the_decks_file():
    assert boundary.cosim_ports(COSIM.read_text()) == EXPECTED_COSIM


def test_routed_ports_of_the_case():
    directions, connections = boundary.routed_ports(ROUTED)
    assert directions["rst"] == "output" and directions["rst_n"] == "input"
    assert connections["clk"] == [("clkbuf_8", "A")]
    assert connections["hit"] == [("buf_8", "X")]
    assert connections["rst_n"] == [("clkdlybuf4s15_1", "A")]
    assert connections["rst"] == [("clkdlybuf4s15_1", "X")]


def test_matching_netlists_give_no_difference():
    report, differences = boundary.compare(ROUTED, COSIM.read_text())
    assert differences == 0
    assert len(report) == 9
    assert any(line.startswith("clk:") and "not modelled" in line for line in report)


def test_a_changed_output_driver_is_one_difference():
    routed = ROUTED.replace("sky130_fd_sc_hd__buf_8 output7", "sky130_fd_sc_hd__buf_4 output7")
    report, differences = boundary.compare(routed, COSIM.read_text())
    assert differences == 1
    assert [line for line in report if "DIFFERENT" in line][0].startswith("hit (output)")


def test_swapped_output_drivers_are_two_differences():
    routed = (ROUTED.replace("sky130_fd_sc_hd__buf_8 output7", "sky130_fd_sc_hd__TMP output7")
              .replace("sky130_fd_sc_hd__clkdlybuf4s15_1 output8", "sky130_fd_sc_hd__buf_8 output8")
              .replace("sky130_fd_sc_hd__TMP output7", "sky130_fd_sc_hd__clkdlybuf4s15_1 output7"))
    _, differences = boundary.compare(routed, COSIM.read_text())
    assert differences == 2


def test_a_second_load_on_an_input_is_a_difference():
    routed = ROUTED.replace(".RESET_B(net3)", ".RESET_B(rst_n)")
    report, differences = boundary.compare(routed, COSIM.read_text())
    assert differences == 1
    assert [line for line in report if "DIFFERENT" in line][0].startswith("rst_n (input)")


def test_a_cosim_cell_on_the_clock_is_a_difference():
    cosim = COSIM.read_text().replace(
        "XIPOL pol VSSD", "XICLK clk VSSD VSSD VDDD VDDD clk_c sky130_fd_sc_hd__buf_8\nXIPOL pol VSSD")
    _, differences = boundary.compare(ROUTED, cosim)
    assert differences == 1


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("module seq", "modul seq"),
    lambda text: text.replace("endmodule", ""),
    lambda text: text.replace(" input pol;", " input [1:0] pol;"),
    lambda text: text.replace(" output rst;", " inout rst;"),
    lambda text: text.replace("sky130_fd_sc_hd__", "other_lib__"),
    lambda text: text.replace(" input wlo;", ""),
])
def test_a_garbled_routed_netlist_fails(garble):
    with pytest.raises(boundary.BoundaryError):
        boundary.compare(garble(ROUTED), COSIM.read_text())


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".subckt seq ", ".subckt seq_other "),
    lambda text: text.replace(".ends seq", ""),
    lambda text: text.replace("sky130_fd_sc_hd__buf_8\n", "sky130_fd_sc_hd__buf_16\n", 1),
    lambda text: text.replace("XOHIT hit_c VSSD VSSD VDDD VDDD hit", "XOHIT hit_c VSSD VDDD VDDD hit"),
])
def test_a_garbled_cosim_netlist_fails(garble):
    text = COSIM.read_text()
    garbled = garble(text)
    assert garbled != text
    with pytest.raises(boundary.BoundaryError):
        boundary.compare(ROUTED, garbled)


def test_missing_file_fails(tmp_path, capsys):
    assert boundary.main([str(tmp_path / "none.v"), str(COSIM)]) == 1
    assert boundary.main([str(CASES / "routed_seq.v"), str(COSIM)]) == 0
    assert "in both" in capsys.readouterr().out


def test_cosim_cells_are_the_kits_with_junction_areas():
    kit = Path(__import__("os").environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
    if not kit.is_dir():
        pytest.fail(f"missing the kit at {kit}")
    seq_netlist = load("seq_netlist", ROOT / "scripts" / "seq_netlist.py")
    library = seq_netlist.read_cell_library(seq_netlist.CELL_SPICE)
    ours = seq_netlist.read_cell_library(COSIM)
    cells = [name for name in ours if name.startswith("sky130_fd_sc_hd__")]
    assert sorted(cells) == ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__clkdlybuf4s15_1"]
    for name in cells:
        assert ours[name] == seq_netlist.with_junctions(library[name], name)
