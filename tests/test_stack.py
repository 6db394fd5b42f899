import math

import numpy as np
import pytest

from stackleak import config, stack
from stackleak.netlist import Cell, Device, DeviceType
from stackleak.results import MECHANISMS
from stackleak.tables import thermal_voltage

TT = config.corner("tt_1p20V_27C")
VT = thermal_voltage(TT)


class ChannelOnly:
    """A law whose terminal currents are its channel current alone."""

    def parts(self, vd, vg, vs, device=None, nets=None):
        found = dict.fromkeys(MECHANISMS, 0.0)
        found["channel"] = float(self.currents(vd, vg, vs)[0][0])
        return found


class SubthresholdLaw(ChannelOnly):
    """I = I0 exp((Vg - Vs) / Vt) (1 - exp(-Vds / Vt)) with no gate, junction or body current."""

    def __init__(self, i0):
        self.i0 = i0

    def currents(self, vd, vg, vs, device=None, nets=None):
        a = math.exp((vg - vs) / VT)
        b = 1 - math.exp(-(vd - vs) / VT)
        i = self.i0 * a * b
        di_dvd = self.i0 * a * math.exp(-(vd - vs) / VT) / VT
        di_dvg = i / VT
        di_dvs = -i / VT - di_dvd
        current = np.array([i, 0.0, -i, 0.0])
        jac = np.array([[di_dvd, di_dvg, di_dvs], [0, 0, 0], [-di_dvd, -di_dvg, -di_dvs], [0, 0, 0]])
        return current, jac


def two_stack(i0_top, i0_bottom):
    top = DeviceType("sg13_lv_nmos", 740e-9, 130e-9, 1, 2.5e-13, 2.5e-13, 2.2e-6, 2.2e-6, 1)
    bottom = DeviceType("sg13_lv_nmos", 550e-9, 130e-9, 1, 1.9e-13, 1.9e-13, 1.8e-6, 1.8e-6, 1)
    cell = Cell("two_stack", ["A", "B", "VDD", "VSS"],
                [Device("XN0", "VDD", "A", "mid", "VSS", top), Device("XN1", "mid", "B", "VSS", "VSS", bottom)])
    cell.inputs = ["A", "B"]
    return cell, {top: SubthresholdLaw(i0_top), bottom: SubthresholdLaw(i0_bottom)}


@pytest.mark.parametrize("i0_top, i0_bottom", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_two_stack_closed_form(i0_top, i0_bottom):
    # With both gates at 0 V the stack node obeys y I0top - I0top e^(-VDD/Vt) = I0bottom (1 - y),
    # y = exp(-Vx / Vt), so Vx and the current have a closed form.
    vdd = 1.2
    cell, tables = two_stack(i0_top, i0_bottom)
    edge = math.exp(-vdd / VT)
    y = (i0_bottom + i0_top * edge) / (i0_top + i0_bottom)
    vx = -VT * math.log(y)
    current = i0_bottom * (1 - y)

    # The solver stops once the node current is below its residual limit, so Vx is held only
    # to that limit over the node conductance and the current only to the limit itself.
    conductance = (i0_top + i0_bottom) * y / VT
    result = stack.solve_state(cell, tables, vdd, {"A": 0, "B": 0})
    assert result.nodes["mid"] == pytest.approx(vx, abs=stack.RESIDUAL_LIMIT / conductance)
    assert result.leakage_a == pytest.approx(current, abs=stack.RESIDUAL_LIMIT)
    assert result.i_vdd == pytest.approx(current, abs=stack.RESIDUAL_LIMIT)
    assert result.residual_a <= stack.RESIDUAL_LIMIT


def test_stack_node_starts_near_off_rail():
    cell, _ = two_stack(1e-12, 1e-12)
    assert stack.start_point(cell, {"A": 0, "B": 0}, 1.2)["mid"] == pytest.approx(stack.FLOAT_OFFSET)
    assert stack.start_point(cell, {"A": 0, "B": 1}, 1.2)["mid"] == 0.0
    assert stack.start_point(cell, {"A": 1, "B": 0}, 1.2)["mid"] == 1.2


def test_unsolvable_state_names_cell_state_and_node():
    class Source(ChannelOnly):
        def __init__(self, current):
            self.current = current

        def currents(self, vd, vg, vs, device=None, nets=None):
            return np.array([self.current, 0, -self.current, 0.0]), np.zeros((4, 3))

    # the top device pushes 1 nA into the stack node and nothing takes it away
    cell, tables = two_stack(1e-12, 1e-12)
    top, bottom = tables
    tables = {top: Source(1e-9), bottom: Source(0.0)}
    with pytest.raises(stack.SolveError, match=r"two_stack state 01: no solution.*node mid"):
        stack.solve_state(cell, tables, 1.2, {"A": 0, "B": 1})


class Linear(ChannelOnly):
    """A conductance from drain to source plus a fixed current, no gate or body current."""

    def __init__(self, conductance, offset):
        self.conductance = conductance
        self.offset = offset

    def currents(self, vd, vg, vs, device=None, nets=None):
        i = self.conductance * (vd - vs) + self.offset
        jac = np.array([[self.conductance, 0, -self.conductance], [0, 0, 0],
                        [-self.conductance, 0, self.conductance], [0, 0, 0]])
        return np.array([i, 0.0, -i, 0.0]), jac


@pytest.mark.parametrize("excess, fails", [(0.9e-15, False), (1.1e-15, True)])
def test_residual_limit(excess, fails):
    # The top device drives 1 fS from VDD and the bottom one sinks 1 fS to VSS, but the top
    # one also pushes a fixed current that would need the node above VDD + 0.3 V, where the
    # solve stops. What is left at that clip is the excess over the limit of 1 fA.
    vdd = 1.2
    cell, tables = two_stack(1e-12, 1e-12)
    top, bottom = tables
    g = 1e-15
    ceiling = vdd + 0.3
    # at the ceiling: top gives g (vdd - ceiling) + c, bottom takes g ceiling; c makes the excess
    offset = g * ceiling - g * (vdd - ceiling) + excess
    tables = {top: Linear(g, offset), bottom: Linear(g, 0.0)}
    if fails:
        with pytest.raises(stack.SolveError, match=r"two_stack state 00: no solution, residual .* at node mid"):
            stack.solve_state(cell, tables, vdd, {"A": 0, "B": 0})
    else:
        result = stack.solve_state(cell, tables, vdd, {"A": 0, "B": 0})
        assert result.residual_a <= stack.RESIDUAL_LIMIT
        assert result.nodes["mid"] == pytest.approx(ceiling)


@pytest.fixture
def continuation(monkeypatch):
    """Solve the two-device stack by continuation alone under a given step limit.

    Each continuation step solves one linear system, so the systems are counted as a check
    that does not come from the solver's own report.
    """
    cell, tables = two_stack(3e-12, 1e-12)
    monkeypatch.setattr(stack, "NEWTON_ITERATIONS", 0)
    systems = []
    solve = np.linalg.solve

    def counted(matrix, rhs):
        # the trace of the leakage components solves one system with a column per component
        if np.ndim(rhs) == 1:
            systems.append(len(rhs))
        return solve(matrix, rhs)

    monkeypatch.setattr(np.linalg, "solve", counted)

    def run(limit):
        monkeypatch.setattr(stack, "CONTINUATION_STEPS", limit)
        systems.clear()
        return stack.solve_state(cell, tables, 1.2, {"A": 0, "B": 0})

    return run, systems


def smallest_limit(run):
    for limit in range(1, 500):
        try:
            return limit, run(limit)
        except stack.SolveError:
            continue
    pytest.fail("no step limit below 500 lets the continuation converge")


def test_continuation_reports_the_steps_it_took(continuation):
    run, systems = continuation

    # smallest limit that converges
    smallest, result = smallest_limit(run)
    assert smallest > 1
    assert result.method == "continuation"
    assert result.iterations == smallest
    assert len(systems) == smallest
    assert result.residual_a <= stack.RESIDUAL_LIMIT

    # loose limit
    result = run(100 * smallest)
    assert result.method == "continuation"
    assert result.iterations == len(systems)
    assert result.iterations >= smallest

    # one step short
    with pytest.raises(stack.SolveError,
                       match=rf"two_stack state 00: no solution, .* at node mid after {smallest - 1} continuation steps$"):
        run(smallest - 1)
    assert len(systems) == smallest - 1


@pytest.mark.xfail(strict=True, reason="continuation returns from its loop only below RESIDUAL_LIMIT * 1e-3 but accepts "
                   "RESIDUAL_LIMIT when the step limit runs out, so the step count depends on the limit (14 steps at "
                   "the smallest limit, 16 under a loose one)")
def test_continuation_count_does_not_depend_on_the_limit(continuation):
    run, _ = continuation
    smallest, _ = smallest_limit(run)
    assert run(100 * smallest).iterations == smallest


def test_floating_net_between_both_polarities_starts_at_mid_rail(built):
    types, loaded = built
    nmos, pmos = types["sg13g2_nand3_1", 1], types["sg13g2_nand3_1", -1]
    cell = Cell("tristate", ["Z", "A", "B", "VDD", "VSS"],
                [Device("XN0", "Z", "A", "VSS", "VSS", nmos), Device("XP0", "Z", "B", "VDD", "VDD", pmos)])
    cell.inputs, cell.outputs = ["A", "B"], ["Z"]
    tables = {nmos: loaded["sg13g2_nand3_1", 1], pmos: loaded["sg13g2_nand3_1", -1]}
    vdd = TT.vdd
    state = {"A": 0, "B": 1}

    # both devices off
    assert "Z" not in stack.logic_levels(cell, state)
    assert stack.start_point(cell, state, vdd) == {"Z": vdd / 2}

    result = stack.solve_state(cell, tables, vdd, state)
    assert result.residual_a < stack.RESIDUAL_LIMIT
    assert 0 < result.nodes["Z"] < vdd
    assert result.i_vdd > 0
    assert abs(result.i_vdd + result.i_vss + sum(result.i_inputs.values())) < stack.RESIDUAL_LIMIT
