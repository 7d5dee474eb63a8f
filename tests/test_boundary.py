"""The co-simulation's boundary cells against the routed netlist (flow/boundary.py)."""

import importlib.util
import re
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
    "hold": [("clkdlybuf4s15_1", "X")],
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
    assert directions["hold"] == "output"
    assert connections["hold"] == [("clkdlybuf4s15_1", "X")]


def test_matching_netlists_give_no_difference():
    report, differences = boundary.compare(ROUTED, COSIM.read_text())
    assert differences == 0
    assert len(report) == 10
    assert any(line.startswith("clk:") and "not modelled" in line for line in report)


def test_a_changed_output_driver_is_one_difference():
    routed = ROUTED.replace("sky130_fd_sc_hd__buf_8 output7", "sky130_fd_sc_hd__buf_4 output7")
    report, differences = boundary.compare(routed, COSIM.read_text())
    assert differences == 1
    assert [line for line in report if "DIFFERENT" in line][0].startswith("hit (output)")


def test_swapped_output_drivers_are_two_differences():
    routed = (ROUTED.replace("sky130_fd_sc_hd__buf_8 output7", "sky130_fd_sc_hd__TMP output7")
              .replace("sky130_fd_sc_hd__clkdlybuf4s15_1 output9", "sky130_fd_sc_hd__buf_8 output9")
              .replace("sky130_fd_sc_hd__TMP output7", "sky130_fd_sc_hd__clkdlybuf4s15_1 output7"))
    report, differences = boundary.compare(routed, COSIM.read_text())
    assert differences == 2
    assert sorted(line.split()[0] for line in report if "DIFFERENT" in line) == ["hit", "rst"]


def test_a_changed_hold_driver_is_one_difference():
    routed = ROUTED.replace("sky130_fd_sc_hd__clkdlybuf4s15_1 output8", "sky130_fd_sc_hd__buf_2 output8")
    report, differences = boundary.compare(routed, COSIM.read_text())
    assert differences == 1
    assert [line for line in report if "DIFFERENT" in line][0].startswith("hold (output)")


def test_a_cosim_without_its_hold_driver_is_one_difference():
    cosim = COSIM.read_text()
    line = next(line for line in cosim.splitlines() if line.startswith("XOHOLD "))
    report, differences = boundary.compare(ROUTED, cosim.replace(line + "\n", ""))
    assert differences == 1
    assert "hold (output): routed clkdlybuf4s15_1/X, co-simulation nothing: DIFFERENT" in report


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
    lambda text: text.replace(" output hold;", ""),
])
def test_a_garbled_routed_netlist_fails(garble):
    with pytest.raises(boundary.BoundaryError):
        boundary.compare(garble(ROUTED), COSIM.read_text())


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".subckt seq ", ".subckt seq_other "),
    lambda text: text.replace(".ends seq", ""),
    lambda text: text.replace("sky130_fd_sc_hd__buf_8\n", "sky130_fd_sc_hd__buf_16\n", 1),
    lambda text: text.replace("XOHIT hit_c VSSD VSSD VDDD VDDD hit", "XOHIT hit_c VSSD VDDD VDDD hit"),
    lambda text: text.replace(" rst hold hit busy VDDD VSSD", " rst hit busy VDDD VSSD"),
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


# d_cosim vectors
WRAPPER = ROOT / "benches" / "seq_cosim.v"


def vector_ports(wrapper_text, cosim_text):
    """Follow each bit of the d_cosim instance to a port, in the wrapper and in the subcircuit.

    Returns (input pairs, output pairs): for each bit, most significant first, the sequencer port
    that the wrapper connects and the one that the subcircuit's bridges and cells reach, with
    their inversions for the outputs."""
    wrapper_inputs = {int(bit): port for port, bit in re.findall(r"\.(\w+)\s*\(\s*in\[(\d+)\]\s*\)", wrapper_text)}
    width = int(re.search(r"input\s+wire\s+\[(\d+):0\]\s+in\b", wrapper_text).group(1)) + 1
    terms = re.search(r"assign\s+out\s*=\s*\{([^}]*)\};", wrapper_text).group(1).split(",")
    wrapper_outputs = [(term.strip().lstrip("~"), term.strip().startswith("~")) for term in terms]

    lines = {line.split()[0]: line for line in boundary.spice_lines(cosim_text)}
    logic_in, logic_out = re.findall(r"\[([^\]]*)\]", lines["ALOGIC"])
    bridge_in = dict(zip(*[group.split() for group in re.findall(r"\[([^\]]*)\]", lines["AIN"])][::-1]))
    bridge_out = dict(zip(*[group.split() for group in re.findall(r"\[([^\]]*)\]", lines["AOUT"])]))
    # each boundary cell is A VGND VNB VPB VPWR X
    cell_input = {line.split()[6]: line.split()[1] for name, line in lines.items() if name.startswith("XI")}
    cell_output = {line.split()[1]: line.split()[6] for name, line in lines.items() if name.startswith("XO")}

    inputs = []
    for position, node in enumerate(logic_in.split()):
        inputs.append((wrapper_inputs[width - 1 - position], cell_input[bridge_in[node]]))
    outputs = []
    for (port, inverted), node in zip(wrapper_outputs, logic_out.split()):
        reached = cell_output[bridge_out[node.lstrip("~")]]
        outputs.append(((port, inverted), (reached, node.startswith("~"))))
    if len(wrapper_outputs) != len(logic_out.split()):
        raise AssertionError("the wrapper and the instance have output vectors of different widths")
    return inputs, outputs


def test_cosim_vectors_follow_the_wrapper():
    inputs, outputs = vector_ports(WRAPPER.read_text(), COSIM.read_text())
    assert [wrapper for wrapper, _ in inputs] == ["rst_n", "whi", "wlo", "disc", "pol"]
    assert all(wrapper == reached for wrapper, reached in inputs)
    assert [wrapper for wrapper, _ in outputs] == [("rst", True), ("hold", True), ("hit", False), ("busy", True)]
    assert all(wrapper == reached for wrapper, reached in outputs)


def test_swapped_cosim_outputs_are_seen():
    cosim = COSIM.read_text().replace("[~rst_d ~hold_d hit_d ~busy_d]", "[~hold_d ~rst_d hit_d ~busy_d]")
    assert cosim != COSIM.read_text()
    _, outputs = vector_ports(WRAPPER.read_text(), cosim)
    assert [wrapper[0] for wrapper, reached in outputs if wrapper != reached] == ["rst", "hold"]


def test_an_uninverted_hold_is_seen():
    cosim = COSIM.read_text().replace("[~rst_d ~hold_d hit_d ~busy_d]", "[~rst_d hold_d hit_d ~busy_d]")
    assert cosim != COSIM.read_text()
    _, outputs = vector_ports(WRAPPER.read_text(), cosim)
    assert [wrapper[0] for wrapper, reached in outputs if wrapper != reached] == ["hold"]
