"""Finding a subcircuit's MOS devices by the nets on their drain or source."""
import os

import pytest

from measure import netlist

CASE = os.path.join(os.path.dirname(__file__), "cases", "kept_nets.spice")


def test_devices_on_two_nets_are_found_in_that_cell_only():
    assert netlist.mos_on_nets(CASE, "amp", ["x", "OC"]) == ["xm2", "xm3", "m5"]


def test_a_resistor_or_a_gate_on_the_net_does_not_count():
    # XR1 touches x and oc; M5's gate is on x: neither makes it a MOS on x by drain or source alone
    assert "xr1" not in netlist.mos_on_nets(CASE, "amp", ["x"])
    assert netlist.mos_on_nets(CASE, "amp", ["x"]) == ["xm2"]


def test_a_net_that_touches_nothing_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.mos_on_nets(CASE, "amp", ["x", "nowhere"])


def test_a_missing_cell_or_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.mos_on_nets(CASE, "nocell", ["x"])
    with pytest.raises(netlist.NetlistError):
        netlist.mos_on_nets(str(tmp_path / "none.spice"), "amp", ["x"])
