import itertools
from dataclasses import dataclass

import numpy as np

from . import kernel, split
from .netlist import RAILS
from .results import SCHEMA, gate_part
from .tables import DeviceTable

RESIDUAL_LIMIT = 1e-15          # A at every solved node
NEWTON_ITERATIONS = 50
CONTINUATION_STEPS = 2000
STEP_LIMIT = 0.1                # V, largest Newton update on one node
FLOAT_OFFSET = 0.05             # V from the off-side rail for a floating stack node


class SolveError(RuntimeError):
    pass


@dataclass
class StateResult:
    label: str
    inputs: dict
    nodes: dict
    i_vdd: float
    i_vss: float
    i_inputs: dict
    leakage_a: float
    leakage_w: float
    iterations: int
    method: str
    residual_a: float
    currents: dict
    components: dict
    gate_ratio: float

    def as_json(self):
        return {
            "label": self.label,
            "inputs": self.inputs,
            "nodes": self.nodes,
            "i_vdd": self.i_vdd,
            "i_vss": self.i_vss,
            "i_inputs": self.i_inputs,
            "leakage_a": self.leakage_a,
            "leakage_w": self.leakage_w,
            "iterations": self.iterations,
            "method": self.method,
            "residual_a": self.residual_a,
            "currents": self.currents,
            "components": self.components,
            "gate_ratio": self.gate_ratio,
        }


def states(cell):
    """Every input vector, first input as the most significant bit."""
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        yield dict(zip(cell.inputs, bits))


def label(cell, state):
    return "".join(str(state[pin]) for pin in cell.inputs)


# LOGIC START

def logic_levels(cell, state):
    """Switch-level view of a state: {net: 0 or 1} for nets an on path ties to a rail.

    Inner gate nets are resolved as their drivers settle, so the loop runs until nothing changes.
    """
    level = {"VDD": 1, "VSS": 0}
    level.update(state)
    for _ in range(len(cell.nets) + 1):
        changed = False
        on = []
        for dev in cell.devices:
            g = level.get(dev.gate)
            if g is None:
                continue
            if (dev.type.polarity > 0 and g == 1) or (dev.type.polarity < 0 and g == 0):
                on.append(dev)
        groups = _connected(cell.nets + list(RAILS), on)
        for group in groups:
            tied = {level[n] for n in group if n in RAILS}
            if len(tied) == 1:
                value = tied.pop()
                for net in group:
                    if net not in level:
                        level[net] = value
                        changed = True
        if not changed:
            break
    return level


def _connected(nets, devices):
    parent = {n: n for n in nets}

    def find(n):
        while parent[n] != n:
            parent[n] = parent[parent[n]]
            n = parent[n]
        return n

    for dev in devices:
        a, b = find(dev.drain), find(dev.source)
        if a != b:
            parent[a] = b
    groups = {}
    for n in nets:
        groups.setdefault(find(n), []).append(n)
    return list(groups.values())


def start_point(cell, state, vdd):
    level = logic_levels(cell, state)
    start = {}
    for net in cell.internal_nets:
        if net in level:
            start[net] = vdd * level[net]
            continue
        polarity = sum(d.type.polarity for d in cell.devices if net in (d.drain, d.source))
        if polarity > 0:
            start[net] = FLOAT_OFFSET
        elif polarity < 0:
            start[net] = vdd - FLOAT_OFFSET
        else:
            start[net] = vdd / 2
    return start


# KCL

class Network:
    """KCL of one cell in one input state over its internal nets.

    pins are inputs that ramp, whose charge coupling charge() returns. With compiled unset the
    compiled kernel evaluates the devices when every table is a DeviceTable, and each table's own
    Python evaluation does otherwise (the laws of the tests); compiled=False asks for the Python
    evaluation of DeviceTables too.
    """

    def __init__(self, cell, tables, vdd, state, pins=(), compiled=None):
        self.cell = cell
        self.tables = tables
        self.vdd = vdd
        self.state = state
        self.pins = list(pins)
        self.column = {pin: k for k, pin in enumerate(self.pins)}
        self.unknowns = list(cell.internal_nets)
        self.index = {net: k for k, net in enumerate(self.unknowns)}
        self.fixed = {"VDD": vdd, "VSS": 0.0}
        for pin in cell.inputs:
            self.fixed[pin] = vdd * state[pin]
        if compiled is None:
            compiled = all(isinstance(tables[dev.type], DeviceTable) for dev in cell.devices)
        self.kernel = kernel.CellKernel(cell, tables, self.index, self.fixed, pins) if compiled else None

    def voltage(self, net, x):
        if net in self.index:
            return x[self.index[net]]
        return self.fixed[net]

    def point(self, dev, x):
        """Drain, gate and source voltages of a device at x, and the names that a table error gives."""
        controls = (dev.drain, dev.gate, dev.source)
        return [self.voltage(net, x) for net in controls], {"device": f"{dev.name} of {self.cell.name}",
                                                            "nets": controls}

    def mechanisms(self, x):
        """{device: {mechanism: A}} at x."""
        found = {}
        for dev in self.cell.devices:
            volts, where = self.point(dev, x)
            found[dev.name] = self.tables[dev.type].parts(*volts, **where)
        return found

    def evaluate(self, x):
        """Residual (current out of each node into the devices), its Jacobian, the largest Jacobian entry
        of each row and the currents into the cell at its fixed nets."""
        if self.kernel is not None:
            residual, jac, scale, into = self.kernel.currents(x, self.fixed)
            return residual, jac, scale, dict(zip(self.kernel.into_nets, into.tolist()))
        n = len(self.unknowns)
        residual = np.zeros(n)
        jac = np.zeros((n, n))
        scale = np.zeros(n)
        into = {}                                   # current into the cell at each fixed net
        for dev in self.cell.devices:
            volts, where = self.point(dev, x)
            current, dcurrent = self.tables[dev.type].currents(*volts, **where)
            terminals = (dev.drain, dev.gate, dev.source, dev.body)
            controls = (dev.drain, dev.gate, dev.source)
            for t, net in enumerate(terminals):
                if net in self.index:
                    row = self.index[net]
                    residual[row] += current[t]
                    for c, control in enumerate(controls):
                        if control in self.index:
                            col = self.index[control]
                            jac[row, col] += dcurrent[t, c]
                            scale[row] = max(scale[row], abs(dcurrent[t, c]))
                else:
                    into[net] = into.get(net, 0.0) + current[t]
        return residual, jac, scale, into

    def charge(self, x):
        """dQ/dV of the node charge on the unknowns (n, n) and on the ramped pins (n, pins) at x."""
        if self.kernel is not None:
            return self.kernel.charge(x, self.fixed)
        n = len(x)
        capacitance = np.zeros((n, n))
        coupling = np.zeros((n, len(self.pins)))
        for dev in self.cell.devices:
            volts, where = self.point(dev, x)
            matrix = self.tables[dev.type].capacitance(*volts, **where)
            controls = (dev.drain, dev.gate, dev.source)
            for a, net in enumerate(controls):
                row = self.index.get(net)
                if row is None:
                    continue
                for b, other in enumerate(controls):
                    if other in self.index:
                        capacitance[row, self.index[other]] += matrix[a, b]
                    elif other in self.column:
                        coupling[row, self.column[other]] += matrix[a, b]
        return capacitance, coupling


def solve_state(cell, tables, vdd, state, compiled=None):
    network = Network(cell, tables, vdd, state, compiled=compiled)
    start = start_point(cell, state, vdd)
    x0 = np.array([start[net] for net in network.unknowns])
    where = f"{cell.name} state {label(cell, state)}"
    lower, upper = -0.3, vdd + 0.3

    x, iterations, ok = _newton(network, x0, lower, upper)
    method = "newton"
    if not ok:
        x, iterations, ok = _continuation(network, x0, lower, upper)
        method = "continuation"
    residual, _, _, into = network.evaluate(x)
    worst = int(np.argmax(np.abs(residual))) if len(residual) else 0
    if not ok or (len(residual) and abs(residual[worst]) > RESIDUAL_LIMIT):
        node = network.unknowns[worst]
        raise SolveError(f"{where}: no solution, residual {residual[worst]:.3e} A at node {node} "
                         f"after {iterations} {method} steps")

    i_vdd = into.get("VDD", 0.0)
    i_vss = into.get("VSS", 0.0)
    i_inputs = {pin: into.get(pin, 0.0) for pin in cell.inputs}
    total = i_vdd + sum(i_inputs[pin] for pin in cell.inputs if state[pin])

    # COMPONENTS
    currents = network.mechanisms(x)
    sinks = ["VSS"] + [pin for pin in cell.inputs if not state[pin]]
    components = split.trace(split.branches(cell.devices, currents), network.fixed, sinks, where)
    return StateResult(
        label=label(cell, state),
        inputs=dict(state),
        nodes={net: float(x[network.index[net]]) for net in network.unknowns},
        i_vdd=float(i_vdd),
        i_vss=float(i_vss),
        i_inputs={k: float(v) for k, v in i_inputs.items()},
        leakage_a=float(total),
        leakage_w=float(vdd * total),
        iterations=iterations,
        method=method,
        residual_a=float(np.max(np.abs(residual))) if len(residual) else 0.0,
        currents=currents,
        components=components,
        gate_ratio=gate_part(components) / total,
    )


def _scaled(network, x):
    residual, jac, scale, _ = network.evaluate(x)
    scale = np.where(scale > 0, scale, 1.0)
    return residual / scale, jac / scale[:, None], residual


def _newton(network, x, lower, upper):
    x = x.copy()
    for iteration in range(1, NEWTON_ITERATIONS + 1):
        f, jac, raw = _scaled(network, x)
        if np.max(np.abs(raw)) <= RESIDUAL_LIMIT * 1e-3:
            return x, iteration - 1, True
        try:
            step = -np.linalg.solve(jac, f)
        except np.linalg.LinAlgError:
            return x, iteration, False
        largest = np.max(np.abs(step))
        if largest > STEP_LIMIT:
            step *= STEP_LIMIT / largest
        norm = np.linalg.norm(f)
        damping = 1.0
        for _ in range(30):
            trial = np.clip(x + damping * step, lower, upper)
            f_trial, _, _ = _scaled(network, trial)
            if np.linalg.norm(f_trial) <= (1 - 1e-4 * damping) * norm or damping < 1e-6:
                break
            damping *= 0.5
        x = trial
        if np.max(np.abs(damping * step)) < 1e-12:
            _, _, raw = _scaled(network, x)
            return x, iteration, bool(np.max(np.abs(raw)) <= RESIDUAL_LIMIT)
    _, _, raw = _scaled(network, x)
    return x, NEWTON_ITERATIONS, bool(np.max(np.abs(raw)) <= RESIDUAL_LIMIT)


def _continuation(network, x, lower, upper):
    """Pseudo-transient continuation: implicit Euler on dx/dt = -f(x) with a growing step."""
    x = x.copy()
    dt = 1e-3
    for step_count in range(1, CONTINUATION_STEPS + 1):
        f, jac, raw = _scaled(network, x)
        if np.max(np.abs(raw)) <= RESIDUAL_LIMIT * 1e-3:
            return x, step_count - 1, True
        matrix = np.eye(len(x)) / dt + jac
        try:
            step = -np.linalg.solve(matrix, f)
        except np.linalg.LinAlgError:
            dt *= 0.1
            continue
        largest = np.max(np.abs(step))
        if largest > STEP_LIMIT:
            step *= STEP_LIMIT / largest
        trial = np.clip(x + step, lower, upper)
        f_trial, _, _ = _scaled(network, trial)
        if np.linalg.norm(f_trial) < np.linalg.norm(f):
            x = trial
            dt = min(dt * 2.0, 1e12)
        else:
            dt = max(dt * 0.25, 1e-9)
    _, _, raw = _scaled(network, x)
    return x, CONTINUATION_STEPS, bool(np.max(np.abs(raw)) <= RESIDUAL_LIMIT)


# CELL

def solve_cell(cell, tables, corner):
    results = [solve_state(cell, tables, corner.vdd, state) for state in states(cell)]
    return {
        "cell": cell.name,
        "corner": corner.name,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "inputs": list(cell.inputs),
        "outputs": list(cell.outputs),
        "internal_nets": list(cell.internal_nets),
        "devices": [dev.name for dev in cell.devices],
        "source": "stack",
        "schema": SCHEMA,
        "states": [r.as_json() for r in results],
    }

