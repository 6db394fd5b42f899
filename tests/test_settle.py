import math
from collections import Counter
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from stackleak import config, netlist, ngspice, proof, results, settle, settle_proof, stack, tables, waveform

TT = "tt_1p20V_27C"


class Node:
    """One net with a fixed capacitance to ground, a coupling capacitance to a ramped input and a leak."""

    def __init__(self, capacitance, leak, coupling=0.0, swing=0.0):
        self.capacitance = capacitance
        self.leak = leak
        self.coupling = coupling
        self.swing = swing

    def inputs(self, t):
        return [settle.ramp(t, 0.0, self.swing)]

    def step_terms(self, x, t):
        current, conductance = self.leak(x[0])
        total = self.capacitance + self.coupling
        return np.array([current]), np.array([[conductance]]), np.array([[total]]), np.array([[-self.coupling]])


def resistor(resistance):
    return lambda v: (v / resistance, 1.0 / resistance)


def crossing(times, values, level):
    """Last downward crossing of level, by linear interpolation."""
    above = np.flatnonzero(values > level)[-1]
    fraction = (values[above] - level) / (values[above] - values[above + 1])
    return times[above] + fraction * (times[above + 1] - times[above])


def subthreshold_leak(v):
    """An off NMOS discharging its drain: I = I0 exp(eta V / Vt) (1 - exp(-V / Vt))."""
    vt, eta, i0 = 0.02585, 0.08, 1e-12
    grow = math.exp(eta * v / vt)
    current = i0 * grow * -math.expm1(-v / vt)
    slope = i0 * grow * (eta / vt * -math.expm1(-v / vt) + math.exp(-v / vt) / vt)
    return current, slope


class Recorder:
    """A system that keeps the last (t, x) of every step its solver tries."""

    def __init__(self, system):
        self.system = system
        self.tried = []

    def inputs(self, t):
        return self.system.inputs(t)

    def step_terms(self, x, t):
        if self.tried and self.tried[-1][0] == t:
            self.tried[-1] = (t, x.copy())
        else:
            self.tried.append((t, x.copy()))
        return self.system.step_terms(x, t)


def error_ratio(times, states, t, x):
    """Local error of a BDF2 step to t over its tolerance, from the predictor through the accepted points."""
    guess = settle.predict(list(times), list(states), t)
    error = np.abs(x - guess) * (t - times[-1]) / (t - times[-3])
    return float(np.max(error / (settle.ERROR_ABS + settle.ERROR_REL * np.abs(x))))


def discharge():
    recorder = Recorder(Node(2e-15, subthreshold_leak))
    return recorder, settle.integrate(recorder, [0.4], 1.0, lambda t, x: x[0] < 1e-4, "discharge")


# BDF2

def test_rc_node_follows_its_closed_form():
    resistance, capacitance = 1e9, 1e-15
    tau = resistance * capacitance
    run = settle.integrate(Node(capacitance, resistor(resistance)), [1.0], 1.0, lambda t, x: t > 12 * tau, "rc")
    exact = np.exp(-run.times / tau)
    assert np.max(np.abs(run.states[:, 0] - exact)) < 3e-4
    assert crossing(run.times, run.states[:, 0], 0.1) == pytest.approx(tau * math.log(10), rel=1e-3)
    # the step grows while the node slows down
    steps = np.diff(run.times)
    assert steps[-1] > 20 * steps[1]
    assert run.steps < 400


def test_subthreshold_discharge_against_fine_explicit_integration():
    _, run = discharge()
    fine = solve_ivp(lambda t, v: [-subthreshold_leak(v[0])[0] / 2e-15], (0, run.times[-1]), [0.4], method="RK45",
                     rtol=1e-11, atol=1e-14, dense_output=True)
    for level in (0.2, 0.04, 0.01, 0.002):
        ours = crossing(run.times, run.states[:, 0], level)
        theirs = crossing(fine.t, fine.y[0], level)
        assert ours == pytest.approx(theirs, rel=2e-3), level


def test_input_coupling_conserves_charge_with_its_sign():
    # 1 fF to ground and 0.5 fF to an input that rises 1.2 V: the net ends at +0.4 V, not -0.4 V
    node = Node(1e-15, lambda v: (0.0, 0.0), coupling=0.5e-15, swing=1.2)
    run = settle.integrate(node, [0.0], 1e-9, lambda t, x: t >= 2e-10, "divider",
                           breaks=(settle.EDGE_START, settle.EDGE_START + settle.EDGE),
                           edge=(settle.EDGE_START, settle.EDGE_START + settle.EDGE, settle.EDGE_STEP))
    assert run.states[-1, 0] == pytest.approx(0.4, rel=1e-9)
    inside = (run.times > settle.EDGE_START) & (run.times < settle.EDGE_START + settle.EDGE)
    assert np.max(np.diff(run.times[(run.times >= settle.EDGE_START) & (run.times <= settle.EDGE_START + settle.EDGE)])) \
        <= settle.EDGE_STEP * (1 + 1e-9)
    assert np.count_nonzero(inside) >= 9


def test_accepted_steps_hold_their_local_error_within_tolerance():
    _, run = discharge()
    ratios = [error_ratio(run.times[:k], run.states[:k], run.times[k], run.states[k])
              for k in range(3, len(run.times))]
    assert max(ratios) <= 1.0
    assert max(ratios) > 0.9 and run.rejected > 0


def test_rejected_step_shrinks_by_the_cube_root_of_its_error():
    recorder, run = discharge()
    done, shrunk = 1, []
    for (t, x), (retry, _) in zip(recorder.tried, recorder.tried[1:]):
        if done < len(run.times) and t == run.times[done]:
            done += 1
            continue
        ratio = error_ratio(run.times[:done], run.states[:done], t, x)
        assert ratio > 1.0
        start = run.times[done - 1]
        shrunk.append(((retry - start) / (t - start), max(0.25, 0.9 * ratio ** (-1 / 3))))
    assert len(shrunk) == run.rejected == 6
    for found, expected in shrunk:
        assert found == pytest.approx(expected, rel=1e-4)


def test_failed_newton_solve_is_one_rejected_step():
    calls = []

    def broken_once(v):
        calls.append(v)
        return (math.nan, math.nan) if len(calls) == 1 else (v / 1e9, 1e-9)

    run = settle.integrate(Node(1e-15, broken_once), [1.0], 1.0, lambda t, x: t > 12e-6, "rc")
    assert run.rejected == 1
    assert run.times[1] == settle.FIRST_STEP * 0.25


def test_steps_land_on_both_ends_of_the_edge():
    node = Node(1e-15, lambda v: (0.0, 0.0), coupling=0.5e-15, swing=1.2)
    end = settle.EDGE_START + settle.EDGE
    run = settle.integrate(node, [0.0], 1e-9, lambda t, x: t >= 2e-10, "divider", breaks=(settle.EDGE_START, end),
                           edge=(settle.EDGE_START, end, settle.EDGE_STEP))
    times = list(run.times)
    assert run.states[times.index(settle.EDGE_START), 0] == 0.0
    assert run.states[times.index(end), 0] == pytest.approx(0.4, rel=1e-9)


def test_first_step_after_each_end_of_the_edge_is_the_restart_step():
    # 0.1 ps: twice that moved t90 by up to 0.18 % and slopes by 27 % over the changes of make settle
    node = Node(1e-15, resistor(1e9), coupling=0.5e-15, swing=1.2)
    end = settle.EDGE_START + settle.EDGE
    run = settle.integrate(node, [0.0], 1e-9, lambda t, x: t >= 3e-10, "divider", breaks=(settle.EDGE_START, end),
                           edge=(settle.EDGE_START, end, settle.EDGE_STEP))
    times = list(run.times)
    for point in (settle.EDGE_START, end):
        landed = times.index(point)
        assert times[landed + 1] - point == pytest.approx(settle.RESTART_STEP, rel=1e-6, abs=0)
    assert settle.RESTART_STEP == 1e-13


def test_step_limit_is_an_error():
    resistance, capacitance = 1e9, 1e-15
    with pytest.raises(settle.SettleError, match=r"rc case: not settled after 40 steps"):
        settle.integrate(Node(capacitance, resistor(resistance)), [1.0], 1.0, lambda t, x: False, "rc case",
                         step_count=40)


def test_stop_time_is_an_error():
    with pytest.raises(settle.SettleError, match=r"rc case: not settled by 1e-09 s"):
        settle.integrate(Node(1e-15, resistor(1e9)), [1.0], 1e-9, lambda t, x: False, "rc case")


def test_rejected_steps_limit_is_an_error():
    def broken(v):
        return math.nan, math.nan

    with pytest.raises(settle.SettleError, match=r"broken case: 10 steps rejected"):
        settle.integrate(Node(1e-15, broken), [1.0], 1.0, lambda t, x: False, "broken case", reject_count=10)


def test_bdf_weights_for_unequal_steps():
    # dx/dt of x = t^2 at t = 3 from points 0, 1 and 3 (steps 1 and 2) is exact for a quadratic
    lead, now, old = settle.bdf_weights(2.0, 1.0)
    assert (lead * 9 + now * 1 + old * 0) / 2.0 == pytest.approx(6.0)
    assert settle.bdf_weights(2.0, None) == (1.0, -1.0, 0.0)


def test_ramp_is_fifty_picoseconds_rail_to_rail():
    assert settle.ramp(settle.EDGE_START, 0.0, 1.2) == 0.0
    assert settle.ramp(settle.edge_mid(), 0.0, 1.2) == pytest.approx(0.6)
    assert settle.ramp(settle.EDGE_START + 0.9 * settle.EDGE, 0.0, 1.2) == pytest.approx(1.08)
    assert settle.ramp(settle.EDGE_START + settle.EDGE, 1.2, 0.0) == 0.0
    assert settle.EDGE == 50e-12


# CELL

@pytest.fixture(scope="module")
def nand3(cell_tables):
    cells, found = cell_tables(["sg13g2_nand3_1"], config.corner(TT))
    return cells["sg13g2_nand3_1"], found


def test_net_outside_an_axis_names_device_net_and_voltage(nand3):
    cell, found = nand3
    system = settle.Transient(cell, found, 1.2, {"A": 1, "B": 1, "C": 1}, ("A", "B", "C"))
    x = np.array([0.0 if net != "net3" else -0.7 for net in system.network.unknowns])
    with pytest.raises(tables.TableRangeError, match=r"of sg13g2_nand3_1: \w+ net net3 at -0.7 V is outside"):
        system.step_terms(x, 0.0)


def test_change_of_two_labels():
    class Cell:
        name = "cell_x"
        inputs = ["A", "B", "C"]

    assert settle.change_of(Cell, "111", "000") == ({"A": 1, "B": 1, "C": 1}, ("A", "B", "C"))
    assert settle.change_of(Cell, "010", "011") == ({"A": 0, "B": 1, "C": 0}, ("C",))
    with pytest.raises(settle.SettleError, match="cell_x: 111 to 111 changes no input"):
        settle.change_of(Cell, "111", "111")
    with pytest.raises(settle.SettleError, match="cell_x: '1x1' is not a state of A B C"):
        settle.change_of(Cell, "1x1", "111")


def test_single_changes_cover_every_state_and_pin(nand3):
    cell, _ = nand3
    changes = list(settle.single_changes(cell))
    assert len(changes) == 24
    assert changes[0] == ({"A": 0, "B": 0, "C": 0}, ("A",))
    assert changes[-1] == ({"A": 1, "B": 1, "C": 1}, ("C",))
    assert len({(stack.label(cell, state), pins) for state, pins in changes}) == 24


def test_settle_cell_of_real_tables_starts_and_ends_at_the_solved_states(cell_tables):
    # settle_cell without a stand-in: nand2_1 A 11 to 01, whose output rises
    corner = config.corner(TT)
    cells, found = cell_tables(["sg13g2_nand2_1"], corner)
    cell = cells["sg13g2_nand2_1"]
    data = settle.settle_cell(cell, found, corner, [settle.change_of(cell, "11", "01")])
    [change] = data["transitions"]
    assert (change["inputs"], change["from"], change["to"]) == (["A"], "11", "01")
    assert data["internal_nets"] == ["Y", "net1"]
    for state, field in (({"A": 1, "B": 1}, "dc_before_V"), ({"A": 0, "B": 1}, "dc_after_V")):
        nodes = stack.solve_state(cell, found, corner.vdd, state).nodes
        for net in data["internal_nets"]:
            assert change["nets"][net][field] == pytest.approx(nodes[net], rel=0, abs=1e-15), (net, field)
    assert change["nets"]["Y"]["dc_after_V"] == pytest.approx(corner.vdd, abs=1e-6)
    # t90 of ngspice for this change, from the reference run of the settling proof, to its 5 % bound
    for net, reference in (("Y", 33.53e-12), ("net1", 29.40e-12)):
        assert change["nets"][net]["due"]
        assert change["nets"][net]["t90_s"] == pytest.approx(reference, rel=settle_proof.T90_BOUND, abs=0), net


# The compiled kernel evaluates the devices in another order of sums than the Python evaluation, so
# Newton's last updates differ by rounding. The figures of both agree far within this bound.
COMPILED_RTOL = 1e-9


@pytest.mark.parametrize("before, after", [("111", "000"), ("000", "100"), ("011", "001")])
def test_compiled_settling_matches_the_python_evaluation(nand3, before, after):
    cell, found = nand3
    corner = config.corner(TT)
    runs = {}
    for compiled in (False, True):
        dc = {stack.label(cell, state): stack.solve_state(cell, found, corner.vdd, state, compiled=compiled).nodes
              for state in stack.states(cell)}
        state, pins = settle.change_of(cell, before, after)
        runs[compiled] = dc, settle.settle_transition(cell, found, corner.vdd, state, pins, dc, compiled=compiled)
    for label_, nodes in runs[False][0].items():
        assert runs[True][0][label_] == pytest.approx(nodes, rel=1e-12, abs=1e-15), label_
    plain, ours = runs[False][1], runs[True][1]
    due = 0
    for net, figure in plain["figures"].items():
        theirs, mine = figure.fields(), ours["figures"][net].fields()
        assert mine["due"] == theirs["due"], net
        due += theirs["due"]
        for name, value in theirs.items():
            if isinstance(value, float):
                assert mine[name] == pytest.approx(value, rel=COMPILED_RTOL), (net, name)
    assert due >= 2
    print(f"{before} to {after}: {ours['run'].steps} steps, Python {plain['wall_s']:.2f} s, "
          f"compiled {ours['wall_s']:.2f} s")


# CORNER

def test_chunks_of_a_cell_load_each_table_once(monkeypatch):
    monkeypatch.setattr(tables, "_LOADED", {})
    monkeypatch.setattr(tables, "LOADS", Counter())
    corner = config.corner(TT)
    cell = netlist.read_cells(names=["sg13g2_inv_1"])["sg13g2_inv_1"]
    for pairs in ([("0", "1")], [("1", "0")]):
        data = settle._settle_chunk(cell.name, TT, pairs)
        assert [(found["from"], found["to"]) for found in data["transitions"]] == pairs
    assert tables.LOADS == {tables.table_path(dtype, corner): 1 for dtype in cell.device_types()}
    assert len(tables.LOADS) == 2


def quiet_chunk(cell_name, corner_name, pairs):
    """Stand-in for settle._settle_chunk: results of some changes in which no net moves."""
    corner = config.corner(corner_name)
    cell = netlist.read_cells(names=[cell_name])[cell_name]
    still = {"dc_before_V": 0.0, "dc_after_V": 0.0, "band_V": waveform.BAND_FLOOR, "peak_V": 0.0, "due": False,
             "t90_s": None, "slope_s_per_V": None}
    transitions = [{"inputs": list(settle.change_of(cell, before, after)[1]), "from": before, "to": after,
                    "wall_s": 0.5, "steps": 10, "rejected": 0, "nets": {net: dict(still) for net in cell.internal_nets}}
                   for before, after in pairs]
    return {"schema": results.SETTLING_SCHEMA, "source": "stack", "cell": cell.name, "corner": corner.name,
            "vdd": corner.vdd, "temp": corner.temp, "inputs": list(cell.inputs),
            "internal_nets": list(cell.internal_nets), "edge_start_s": settle.EDGE_START, "edge_s": settle.EDGE,
            "transitions": transitions}


def test_corner_results_are_written_per_cell_in_change_order(build, monkeypatch):
    # Threads instead of processes, so the stand-in chunk is used.
    monkeypatch.setattr(ngspice, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(settle, "_settle_chunk", quiet_chunk)
    corner = config.corner(TT)
    lines = []
    written = settle.settle_corner(corner, ["sg13g2_nand3_1"], 2, report=lines.append)

    path = build / "results" / TT / "settling" / "stack" / "sg13g2_nand3_1.json"
    data = results.read_settling(path, "sg13g2_nand3_1", corner, "stack")
    assert data == written["sg13g2_nand3_1"]
    pairs = [(found["from"], found["to"]) for found in data["transitions"]]
    assert len(pairs) == 25 and len(set(pairs)) == 25
    assert pairs[:4] == [("000", "100"), ("000", "010"), ("000", "001"), ("001", "101")]
    assert pairs[-2:] == [("111", "110"), ("111", "000")]
    nets = len(data["internal_nets"])
    assert lines == [f"settle {TT} sg13g2_nand3_1: 25 changes, 0 figures, {25 * nets} nets without a figure, "
                     f"longest t90 none, 12.5 s, {path}"]


# A SECOND SIMULATION
# signoff does not simulate settling, so each kind of figure in the settling CSV is held once
# against ngspice here: the DC values, the peak, t90 and its slope.

@pytest.mark.slow
def test_nand3_111_to_000_against_ngspice(nand3):
    cell, found = nand3
    corner = config.corner(TT)
    dc = {stack.label(cell, state): stack.solve_state(cell, found, corner.vdd, state).nodes
          for state in stack.states(cell)}
    state, pins = settle.change_of(cell, "111", "000")
    model = settle.settle_transition(cell, found, corner.vdd, state, pins, dc)["figures"]
    ports = proof.cell_ports(cell.name)
    transition = settle_proof.change(cell.name, ports.inputs, "111", "000")
    run = settle_proof.run_transition(ports, corner, transition, config.build_dir() / "runs" / "test_settle" / "nand3")
    for net in ("net2", "net3"):
        ours = model[net]
        theirs = waveform.measure(run.time, run.waveforms[net], run.dc_before[net], run.dc_after[net],
                                  settle.edge_mid(), net)
        print(f"{net}: model {ours}, ngspice {theirs}")
        assert ours.dc_before == pytest.approx(theirs.dc_before, abs=1e-6)
        assert ours.dc_after == pytest.approx(theirs.dc_after, rel=1e-3)
        assert ours.peak == pytest.approx(theirs.peak, rel=0.02)
        assert ours.peak < -0.35
        assert ours.t90 == pytest.approx(theirs.t90, rel=0.05)
        assert 35e-6 < ours.t90 < 55e-6
        assert ours.slope == pytest.approx(theirs.slope, rel=0.1)
        assert ours.slope > 0
