# Netlist reader tests
import pytest

from rimos.netlist import NetlistError, read_subcircuits


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


def test_ports_elements_and_parameters_are_read(tmp_path):
    path = write(tmp_path, ".subckt inv VDD VSS a y\nXM1 y a VSS VSS sky130_fd_pr__nfet_01v8 L=0.15\n"
                           "+ W='0.42 * 2' mult=1\n.ends\n")
    cell = read_subcircuits(path)["inv"]
    assert cell.ports == ["VDD", "VSS", "a", "y"]
    element = cell.elements["xm1"]
    assert (element.name, element.nets, element.model) == ("XM1", ["y", "a", "VSS", "VSS"], "sky130_fd_pr__nfet_01v8")
    assert element.params == {"l": "0.15", "w": "x", "mult": "1"}


def test_element_without_nets_fails(tmp_path):
    with pytest.raises(NetlistError, match="cannot read element line"):
        read_subcircuits(write(tmp_path, ".subckt top a\nx1 inv\n.ends\n"))


def test_missing_netlist_and_leading_continuation_fail(tmp_path):
    with pytest.raises(NetlistError, match="netlist not found"):
        read_subcircuits(tmp_path / "absent.spice")
    with pytest.raises(NetlistError, match="continuation"):
        read_subcircuits(write(tmp_path, "+ W=1\n.subckt top a\n.ends\n"))
