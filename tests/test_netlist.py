from pathlib import Path

import pytest

from stackleak import config, netlist

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "netlist_cells.spice"


def test_good_cell_with_continuation_line():
    cell = netlist.read_cell("good_inv", GOOD)
    assert cell.inputs == ["A"] and cell.outputs == ["Y"]
    assert cell.internal_nets == ["Y"]
    pmos = cell.devices[1].type
    assert pmos.polarity == -1 and pmos.pd == pytest.approx(2.92e-6) and pmos.w == pytest.approx(1.12e-6)


def test_unasked_cells_of_other_kinds_do_not_stop_the_read():
    assert list(netlist.read_cells(GOOD, ["good_inv"])) == ["good_inv"]


def test_body_off_rail_names_device():
    with pytest.raises(netlist.NetlistError, match=r"netlist_cells.spice:\d+: XN0 in floating_body has its body on net9"):
        netlist.read_cell("floating_body", GOOD)


def test_unparsed_number_names_file_line_and_device():
    with pytest.raises(netlist.NetlistError, match=r"netlist_cells.spice:\d+: XN0 l: cannot read number '13O.00n'"):
        netlist.read_cell("garbled", GOOD)


def test_unknown_model_is_refused():
    with pytest.raises(netlist.NetlistError,
                       match=r"netlist_cells.spice:\d+: XN0 in hv_pulldown uses model sg13_hv_nmos, which is not characterised"):
        netlist.read_cell("hv_pulldown", GOOD)


def test_device_without_four_nodes_is_refused():
    with pytest.raises(netlist.NetlistError, match=r"netlist_cells.spice:\d+: XD1 in diode has 2 nodes, expected 4 and a model"):
        netlist.read_cell("diode", GOOD)


def test_unknown_cell():
    with pytest.raises(netlist.NetlistError, match="unknown cell sg13g2_nand9_1"):
        netlist.read_cell("sg13g2_nand9_1", GOOD)


def test_truncated_netlist():
    with pytest.raises(netlist.NetlistError, match="has no .ends"):
        netlist.read_cell("good_inv", CASES / "netlist_truncated.spice")


def test_missing_file(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cell netlist is missing"):
        netlist.read_cell("good_inv", tmp_path / "absent.spice")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(config.ConfigError, match="PDK_ROOT is not set"):
        netlist.read_cell("sg13g2_nand3_1")


def test_wrong_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(config.ConfigError, match="kit nokit not found"):
        config.kit_root("nokit")


def test_kit_cells():
    cells = netlist.read_cells(names=["sg13g2_nand3_1", "sg13g2_nor4_2"])
    nand3, nor4 = cells["sg13g2_nand3_1"], cells["sg13g2_nor4_2"]
    assert nand3.inputs == ["A", "B", "C"] and nand3.outputs == ["Y"]
    assert sorted(nand3.internal_nets) == ["Y", "net2", "net3"]
    assert sorted(nor4.internal_nets) == ["Y", "net1", "net2", "net3"]
    assert len(nand3.device_types()) == 2 and len(nor4.device_types()) == 2
    assert {d.type.ng for d in nor4.devices} == {2}
