import numpy as np
import pytest

from stackleak import config, results, split, stack
from stackleak.netlist import Cell, Device, DeviceType
from stackleak.results import COMPONENTS, MECHANISMS

TT = config.corner("tt_1p20V_27C")
SS = config.corner("ss_1p08V_125C")
NMOS = DeviceType("sg13_lv_nmos", 740e-9, 130e-9, 1, 2.5e-13, 2.5e-13, 2.2e-6, 2.2e-6, 1)
PMOS = DeviceType("sg13_lv_pmos", 1.12e-6, 130e-9, 1, 3.8e-13, 3.8e-13, 2.9e-6, 2.9e-6, 1)


# SYNTHETIC LAWS

class LinearLaw:
    """Channel g (Vd - Vs), gate-source ks (Vg - Vs) and gate-drain kd (Vg - Vd), nothing else."""

    def __init__(self, g, ks=0.0, kd=0.0):
        self.g, self.ks, self.kd = g, ks, kd

    def parts(self, vd, vg, vs, device=None, nets=None):
        found = dict.fromkeys(MECHANISMS, 0.0)
        found["channel"] = self.g * (vd - vs)
        found["igs"] = found["igcs"] = self.ks * (vg - vs)
        found["igd"] = found["igcd"] = self.kd * (vg - vd)
        return found

    def currents(self, vd, vg, vs, device=None, nets=None):
        parts = self.parts(vd, vg, vs)
        current = np.array([parts["channel"] - parts["igd"], parts["igs"] + parts["igd"],
                            -parts["channel"] - parts["igs"], 0.0])
        g, ks, kd = self.g, self.ks, self.kd
        jac = np.array([[g + kd, -kd, -g], [-kd, ks + kd, -ks], [-g, -ks, g + ks], [0.0, 0.0, 0.0]])
        return current, jac


def stack_of_two(polarity, top, bottom):
    """VDD, a device with gate A, net mid, a device with gate B, VSS; bodies on the polarity's rail."""
    kind = NMOS if polarity > 0 else PMOS
    other = DeviceType(kind.model, kind.w * 2, kind.l, kind.ng, kind.ad, kind.as_, kind.pd, kind.ps, kind.m)
    body = kind.rail
    cell = Cell("stack_of_two", ["A", "B", "VDD", "VSS"],
                [Device("X0", "VDD", "A", "mid", body, kind), Device("X1", "mid", "B", "VSS", body, other)])
    cell.inputs = ["A", "B"]
    return cell, {kind: top, other: bottom}


def test_gate_current_into_an_on_nmos_is_gate_leakage_by_hand():
    # X0 is off (A low), X1 is on (B high). B feeds X1's oxide: the gate-source part runs straight
    # to VSS, the gate-drain part enters mid and leaves through X1's channel, so it keeps its tag.
    vdd = TT.vdd
    g_off, g_on, ks, kd = 2e-12, 5e-9, 3e-12, 4e-12
    cell, laws = stack_of_two(1, LinearLaw(g_off), LinearLaw(g_on, ks, kd))
    result = stack.solve_state(cell, laws, vdd, {"A": 0, "B": 1})

    mid = (g_off + kd) * vdd / (g_off + kd + g_on)
    assert result.nodes["mid"] == pytest.approx(mid, rel=1e-6)
    expected = {"channel": g_off * (vdd - mid), "igs": ks * vdd, "igd": kd * (vdd - mid), "igb": 0.0, "junction": 0.0}
    total = g_off * (vdd - mid) + kd * (vdd - mid) + ks * vdd
    assert result.leakage_a == pytest.approx(total, rel=1e-6)
    for name in COMPONENTS:
        assert result.components[name] == pytest.approx(expected[name], rel=1e-6, abs=1e-21), name
    # the bottom channel carries the gate-drain current as well, and is not the channel part
    assert result.currents["X1"]["channel"] == pytest.approx(expected["channel"] + expected["igd"], rel=1e-6)
    assert result.gate_ratio == pytest.approx((expected["igs"] + expected["igd"]) / total, rel=1e-6)


def test_gate_current_out_of_an_on_pmos_is_gate_leakage_by_hand():
    # X0 is an on PMOS (A low), X1 an off one (B high). Current leaves X0's oxide into the low input
    # A: from VDD directly (gate-source), and from mid after X0's channel brought it there (gate-drain).
    vdd = TT.vdd
    g_on, g_off, ks, kd = 5e-9, 2e-12, 3e-12, 4e-12
    cell, laws = stack_of_two(-1, LinearLaw(g_on, ks, kd), LinearLaw(g_off))
    result = stack.solve_state(cell, laws, vdd, {"A": 0, "B": 1})

    # VDD is X0's drain here, so its gate-drain oxide faces VDD and the gate-source one faces mid
    mid = g_on * vdd / (g_on + ks + g_off)
    assert result.nodes["mid"] == pytest.approx(mid, rel=1e-6)
    expected = {"channel": g_off * mid, "igs": ks * mid, "igd": kd * vdd, "igb": 0.0, "junction": 0.0}
    assert result.currents["X0"]["igs"] == pytest.approx(-ks * mid, rel=1e-6)
    assert result.currents["X0"]["igd"] == pytest.approx(-kd * vdd, rel=1e-6)
    assert result.leakage_a == pytest.approx(sum(expected.values()), rel=1e-6)
    for name in COMPONENTS:
        assert result.components[name] == pytest.approx(expected[name], rel=1e-6, abs=1e-21), name


# TRACE

def test_junction_current_leaving_through_an_oxide_is_counted_once_as_gate():
    # 3 pA of n-well junction current enters n1; 1 pA leaves through an oxide into the low input B
    # and 2 pA through a channel to VSS. Tagging every crossing would count the 1 pA twice.
    branch_list = [("junction", "VDD", "n1", 3e-12), ("igd", "B", "n1", -1e-12), ("channel", "n1", "VSS", 2e-12)]
    parts = split.trace(branch_list, {"VDD", "VSS", "B"}, ["VSS", "B"])
    assert parts == pytest.approx({"channel": 0.0, "igs": 0.0, "igd": 1e-12, "igb": 0.0, "junction": 2e-12},
                                  abs=1e-24)
    assert sum(parts.values()) == pytest.approx(3e-12, rel=1e-12)


def test_mixed_net_shares_its_tags_in_proportion():
    # n1 takes 1 pA of untagged channel current and 3 pA of junction current, and gives 2 pA to VSS
    # through a channel and 2 pA to the low input B through an oxide
    branch_list = [("channel", "VDD", "n1", 1e-12), ("junction", "VDD", "n1", 3e-12),
                   ("channel", "n1", "VSS", 2e-12), ("igs", "n1", "B", 2e-12)]
    parts = split.trace(branch_list, {"VDD", "VSS", "B"}, ["VSS", "B"])
    assert parts == pytest.approx({"channel": 0.5e-12, "igs": 2e-12, "igd": 0.0, "igb": 0.0, "junction": 1.5e-12},
                                  abs=1e-24)


@pytest.mark.parametrize("first, second", [(1e-12, 4e-12), (4e-12, 1e-12)])
def test_two_sinks_each_keep_what_reaches_them(first, second):
    # one untagged source split over two channels, one into VSS and one into the low input A
    branch_list = [("channel", "VDD", "n1", first + second), ("channel", "n1", "VSS", first),
                   ("igb", "n1", "A", second)]
    parts = split.trace(branch_list, {"VDD", "VSS", "A"}, ["VSS", "A"])
    assert parts["channel"] == pytest.approx(first, rel=1e-12)
    assert parts["igb"] == pytest.approx(second, rel=1e-12)


def test_current_a_sink_passes_on_keeps_its_tag():
    # VSS takes 5 pA of gate current and gives 1 pA of it on through a channel to the low input A
    branch_list = [("igs", "B", "VSS", 5e-12), ("channel", "VSS", "A", 1e-12)]
    parts = split.trace(branch_list, {"VSS", "A", "B"}, ["VSS", "A"])
    assert parts["igs"] == pytest.approx(5e-12, rel=1e-12)
    assert parts["channel"] == 0.0


def test_fixed_net_that_also_takes_current_passes_its_tags_on():
    # B takes 2 pA of gate-source current from A and gives 3 pA to VSS through a channel, so only
    # the 1 pA that B gives beyond what it takes enters there untagged
    branch_list = [("igs", "A", "B", 2e-12), ("channel", "B", "VSS", 3e-12)]
    parts = split.trace(branch_list, {"A", "B", "VSS"}, ["VSS"])
    assert parts == pytest.approx({"channel": 1e-12, "igs": 2e-12, "igd": 0.0, "igb": 0.0, "junction": 0.0},
                                  abs=1e-24)


def test_branch_from_a_net_to_itself_takes_no_share():
    # a gate-drain branch whose gate and drain are both on VSS carries current that never leaves VSS
    branch_list = [("channel", "VDD", "VSS", 1e-12), ("igd", "VSS", "VSS", 1e-12)]
    parts = split.trace(branch_list, {"VDD", "VSS"}, ["VSS"])
    assert parts == pytest.approx({"channel": 1e-12, "igs": 0.0, "igd": 0.0, "igb": 0.0, "junction": 0.0},
                                  rel=1e-12, abs=1e-24)


@pytest.mark.parametrize("branch_list, sinks, words", [
    ([("channel", "VDD", "n1", float("nan"))], ["VSS"], "channel current from VDD to n1 is nan"),
    ([("diode", "VDD", "n1", 1e-12)], ["VSS"], "unknown component diode"),
    ([("channel", "VDD", "n1", 1e-12)], ["n1"], "sinks n1 are not fixed nets"),
    ([("channel", "n1", "n2", 1e-12), ("channel", "n2", "n1", -1e-12), ("channel", "n2", "n1", 1e-12)], ["VSS"],
     "the channel currents form a loop"),
])
def test_bad_networks_fail_naming_the_place(branch_list, sinks, words):
    with pytest.raises(split.SplitError, match=f"cell_x state 01: {words}"):
        split.trace(branch_list, {"VDD", "VSS"}, sinks, "cell_x state 01")


# CELLS
# The figures quoted below are the ngspice operating points of the review of this rule ("Third
# review" of the plan's design review), and the model must land within 5 % of them.

@pytest.fixture(scope="module")
def solve(cell_tables):
    def run(name, corner, label):
        cells, found = cell_tables([name], corner)
        cell = cells[name]
        state = dict(zip(cell.inputs, map(int, label)))
        return cell, stack.solve_state(cell, found, corner.vdd, state)

    return run


def gate_current(result, device):
    parts = result.currents[device]
    return abs(parts["igs"] + parts["igd"] + parts["igb"])


def every_crossing(cell, result):
    """The parts if every oxide and junction crossing were counted, as a check of the rule."""
    total = result.components["channel"]
    for device in cell.devices:
        for name, (start, end, kind) in split.BRANCHES.items():
            if kind != "channel" and getattr(device, start) != getattr(device, end):
                total += abs(result.currents[device.name][name])
    return total


def test_nand3_111_gate_current_through_the_bottom_channel_is_gate(solve):
    # case S2: the upper NMOS gate current leaves through XN2's channel, so XN2's channel current
    # at the VSS cut holds both, and only the trace separates them
    cell, result = solve("sg13g2_nand3_1", TT, "111")
    assert result.leakage_a == pytest.approx(213.6e-12, rel=0.05)
    gate = results.gate_part(result.components)
    assert gate == pytest.approx(64.3e-12, rel=0.05)
    assert result.currents["XN2"]["channel"] == pytest.approx(203.4e-12, rel=0.05)
    assert sum(result.components.values()) == pytest.approx(result.leakage_a, rel=1e-6)
    assert result.components["channel"] < result.currents["XN2"]["channel"] - 0.8 * gate


def test_nor4_2_1001_at_ss_counts_junction_current_through_an_oxide_once(solve):
    # case T1: n-well junction current enters the PMOS stack nets and part of it leaves through
    # the XP1 and XP2 oxides into the low inputs B and C
    cell, result = solve("sg13g2_nor4_2", SS, "1001")
    stack_nets = {"net1", "net2", "net3"}
    entering = 0.0
    for device in cell.devices:
        for name, (start, end, kind) in split.BRANCHES.items():
            current = result.currents[device.name][name]
            into = getattr(device, end) if current > 0 else getattr(device, start)
            if kind == "junction" and into in stack_nets:
                entering += abs(current)
    assert entering == pytest.approx(68.1e-12, rel=0.05)
    assert sum(result.components.values()) == pytest.approx(result.leakage_a, rel=1e-6)

    # counting every crossing would miss the 0.1 % sum check by the current that crossed both
    twice = every_crossing(cell, result) - result.leakage_a
    assert twice == pytest.approx(3.8e-12, rel=0.05)
    assert twice / result.leakage_a > 0.0075


def test_nand3_111_at_ss_keeps_its_junction_part(solve):
    cell, result = solve("sg13g2_nand3_1", SS, "111")
    assert result.components["junction"] / result.leakage_a == pytest.approx(0.256, rel=0.05)
    assert sum(result.components.values()) == pytest.approx(result.leakage_a, rel=1e-6)


def test_buf_1_output_stage_gate_current_is_gate(solve):
    # case T2: with A high the output stage's gate current reaches VSS through XN0, which a trace
    # from the sources would read as channel current
    cell, result = solve("sg13g2_buf_1", TT, "1")
    output_stage = gate_current(result, "XP1") + gate_current(result, "XN1")
    assert output_stage == pytest.approx(18.8e-12, rel=0.05)
    assert output_stage / result.leakage_a == pytest.approx(0.209, rel=0.05)
    gate = results.gate_part(result.components)
    every_gate = sum(gate_current(result, device.name) for device in cell.devices)
    assert gate == pytest.approx(every_gate, rel=1e-4)
    assert sum(result.components.values()) == pytest.approx(result.leakage_a, rel=1e-6)


@pytest.mark.parametrize("name, inner, label", [("sg13g2_mux2_1", {"Sb", "net6"}, "010"),
                                                 ("sg13g2_mux2_1", {"Sb", "net6"}, "111"),
                                                 ("sg13g2_xor2_1", {"net1"}, "00"),
                                                 ("sg13g2_xor2_1", {"net1"}, "01")])
def test_gate_current_of_devices_on_inner_nets_is_gate(solve, name, inner, label):
    cell, result = solve(name, TT, label)
    inner_gate = sum(gate_current(result, device.name) for device in cell.devices if device.gate in inner)
    assert inner_gate / result.leakage_a > 0.1
    gate = results.gate_part(result.components)
    every_gate = sum(gate_current(result, device.name) for device in cell.devices)
    assert gate == pytest.approx(every_gate, rel=1e-4)
    assert sum(result.components.values()) == pytest.approx(result.leakage_a, rel=1e-6)
