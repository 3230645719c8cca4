# ============================================================================
# test_netlist.py   Known answers of the gate netlist converter
# ============================================================================

import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "synth"))

import netlist_spice  # noqa: E402

PORTS = "clk d q qn y1 y0 k alias"


def run(tmp_path, netlist=CASES / "netlist_small.json", ports=PORTS, cells=CASES / "cells_small.spice"):
    output = tmp_path / "netlist_small.spice"
    code = netlist_spice.main([
        str(netlist), "--cells", str(cells), "--top", "tiny", "--name", "tiny_gates",
        "--ports", ports, "--supplies", "vpwr vgnd", "--wire-base", "1", "--wire-per-load", "0.5",
        "--title", "Known answer of the netlister", "-o", str(output),
    ])
    return code, output


def small_module():
    return json.loads((CASES / "netlist_small.json").read_text())


# Known answer

def test_known_answer(tmp_path):
    code, output = run(tmp_path)
    assert code == 0
    assert output.read_text() == (CASES / "netlist_small.spice").read_text()


def test_port_order_follows_the_list(tmp_path):
    code, output = run(tmp_path, ports="alias k y0 y1 qn q d clk")
    assert code == 0
    header = next(line for line in output.read_text().splitlines() if line.startswith(".subckt"))
    assert header.split()[2:] == ["alias", "k", "y0", "y1", "qn", "q", "d", "clk", "vpwr", "vgnd"]


def test_supplies_on_power_pins():
    cells = netlist_spice.read_cell_ports((CASES / "cells_small.spice").read_text())
    module, library = netlist_spice.read_module((CASES / "netlist_small.json").read_text(), "tiny")
    text, count = netlist_spice.convert(module, cells, "tiny_gates", PORTS.split(), ["vdd", "gnd"],
                                        library=library)
    assert count == 8
    inverter = next(line for line in text.splitlines() if line.endswith("sky130_fd_sc_hd__inv_1"))
    # A VGND VNB VPB VPWR Y
    assert inverter.split()[1:7] == ["q", "gnd", "gnd", "vdd", "vdd", "qn"]


def test_continuation_lines_are_read():
    cells = netlist_spice.read_cell_ports((CASES / "cells_small.spice").read_text())
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_bus_bits_are_named_by_index():
    module = {"ports": {"bus": {"direction": "output", "bits": [2, 3, 4]}}, "cells": {}}
    assert netlist_spice.port_bits(module) == {
        "bus0": ("output", 2), "bus1": ("output", 3), "bus2": ("output", 4)}
    module["ports"]["bus"]["offset"] = 4
    assert list(netlist_spice.port_bits(module)) == ["bus4", "bus5", "bus6"]


# Bad input must fail

def test_garbled_json_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text((CASES / "netlist_small.json").read_text()[:400])
    code, _ = run(tmp_path, netlist=garbled)
    assert code != 0


def test_missing_file_fails(tmp_path):
    code, _ = run(tmp_path, netlist=tmp_path / "absent.json")
    assert code != 0


def test_wrong_port_list_fails(tmp_path):
    code, _ = run(tmp_path, ports="clk d q qn y0 k alias")
    assert code != 0
    code, _ = run(tmp_path, ports=PORTS + " extra")
    assert code != 0


def test_unknown_cell_fails(tmp_path):
    design = small_module()
    design["modules"]["tiny"]["cells"]["$gate"]["type"] = "sky130_fd_sc_hd__nand2_8"
    broken = tmp_path / "broken.json"
    broken.write_text(json.dumps(design))
    code, _ = run(tmp_path, netlist=broken)
    assert code != 0


def test_undefined_bit_fails():
    design = small_module()
    design["modules"]["tiny"]["cells"]["$gate"]["connections"]["A"] = ["x"]
    cells = netlist_spice.read_cell_ports((CASES / "cells_small.spice").read_text())
    with pytest.raises(netlist_spice.NetlistError, match="undefined"):
        netlist_spice.convert(design["modules"]["tiny"], cells, "tiny_gates", PORTS.split(), ["vdd", "gnd"])


def test_unconnected_input_fails():
    design = small_module()
    del design["modules"]["tiny"]["cells"]["$gate"]["connections"]["B"]
    cells = netlist_spice.read_cell_ports((CASES / "cells_small.spice").read_text())
    with pytest.raises(netlist_spice.NetlistError, match="not connected"):
        netlist_spice.convert(design["modules"]["tiny"], cells, "tiny_gates", PORTS.split(), ["vdd", "gnd"])


def test_empty_cell_library_fails():
    with pytest.raises(netlist_spice.NetlistError):
        netlist_spice.read_cell_ports("* nothing here\n")
