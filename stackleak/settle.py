import time
from dataclasses import dataclass

import numpy as np

from . import config, netlist, results, stack, tables, waveform
from .ngspice import parallel
from .stack import NEWTON_ITERATIONS, label
from .waveform import EDGE, EDGE_START, EDGE_STEP, edge_mid

FIRST_STEP = 1e-12
RESTART_STEP = 1e-13            # s, first step after a break point
LARGEST_STEP = 1e-3
STEP_COUNT = 20000              # accepted steps a transition
REJECT_COUNT = 2000             # rejected steps a transition
ERROR_ABS = 1e-6                # V, local error a step may leave on a net
ERROR_REL = 1e-5
NEWTON_TOLERANCE = 1e-10        # V, last Newton update
HOLD = 0.05                     # of the band, nearness to the final DC value that ends a run
STOP_TIME = 1.0                 # s, a run not settled by then is an error
NEWTON_STEP_LIMIT = 0.1         # V, largest Newton update on one net
CHARGE_REUSE = 1e-3             # V, Newton iterates this close share one charge matrix


class SettleError(RuntimeError):
    pass


def ramp(t, before, after):
    """Input voltage at t."""
    if t <= EDGE_START:
        return before
    if t >= EDGE_START + EDGE:
        return after
    return before + (after - before) * (t - EDGE_START) / EDGE


# BDF2

def bdf_weights(step, previous):
    """Weights (a0, a1, a2) of dx/dt = (a0 x_new + a1 x_now + a2 x_old) / step.

    Without a previous step they are backward Euler's.
    """
    if previous is None:
        return 1.0, -1.0, 0.0
    ratio = step / previous
    return (1 + 2 * ratio) / (1 + ratio), -(1 + ratio), ratio * ratio / (1 + ratio)


def predict(times, states, t):
    """Polynomial through the last two or three accepted points, at t."""
    count = min(len(times), 3)
    if count == 1:
        return states[-1].copy()
    nodes = times[-count:]
    values = states[-count:]
    result = np.zeros_like(values[0])
    for j in range(count):
        weight = 1.0
        for m in range(count):
            if m != j:
                weight *= (t - nodes[m]) / (nodes[j] - nodes[m])
        result += weight * values[j]
    return result


@dataclass
class Run:
    times: np.ndarray
    states: np.ndarray          # (points, nets)
    steps: int
    rejected: int
    newton: int


def integrate(system, x0, stop_time, settled, where, breaks=(), edge=None, step_count=STEP_COUNT,
              reject_count=REJECT_COUNT):
    """Integrate C(x) dx/dt + K(x) du/dt + i(x, u) = 0 from x0 at t = 0 with variable-step BDF2.

    system.inputs(t) gives the input voltages u, and system.step_terms(x, t) the currents i, their
    Jacobian, C and K. The same BDF2 weights differentiate x and u, so a fixed capacitance conserves
    charge exactly across the ramp. settled(t, x) ends the run after an accepted step. breaks are
    times the steps must land on, and edge = (start, end, largest step) bounds the step inside a
    window. A limit reached is an error.
    """
    breaks = sorted(b for b in breaks if b > 0)
    times, states = [0.0], [np.array(x0, dtype=float)]
    driven = [np.asarray(system.inputs(0.0), dtype=float)]
    previous = None
    step = FIRST_STEP
    accepted = rejected = newton_total = 0
    restart = True
    # The inputs' slope jumps at a break point, so neither the predictor nor the error estimate may
    # reach back across one. Points from the last break point on form the segment they use.
    segment = 0

    while True:
        t_now = times[-1]
        if t_now >= stop_time:
            raise SettleError(f"{where}: not settled by {stop_time:g} s after {accepted} steps")
        if accepted >= step_count:
            raise SettleError(f"{where}: not settled after {step_count} steps, at {t_now:.4g} s")
        if rejected >= reject_count:
            raise SettleError(f"{where}: {reject_count} steps rejected, at {t_now:.4g} s with a step of {step:.3g} s")

        # step size against break points and the edge window
        step = min(step, LARGEST_STEP, stop_time - t_now)
        if edge and edge[0] <= t_now < edge[1]:
            step = min(step, edge[2])
        landing = None
        for point in breaks:
            if point > t_now * (1 + 1e-12) + 1e-18:
                if t_now + step >= point * (1 - 1e-12):
                    step = point - t_now
                    landing = point
                break
        t_new = landing if landing is not None else t_now + step

        weights = bdf_weights(step, None if restart else previous)
        history = weights[1] * states[-1] + (0.0 if restart else weights[2] * states[-2])
        u_new = np.asarray(system.inputs(t_new), dtype=float)
        u_rate = (weights[0] * u_new + weights[1] * driven[-1] + (0.0 if restart else weights[2] * driven[-2])) / step
        guess = states[-1].copy() if restart else predict(times[segment:], states[segment:], t_new)
        x, iterations, ok = _newton_step(system, guess, t_new, step, weights[0], history, u_rate)
        newton_total += iterations
        if not ok:
            rejected += 1
            step *= 0.25
            continue

        # local error from the predictor, BDF2 only
        if not restart and len(times) - segment >= 3:
            span = t_new - times[-3]
            error = np.abs(x - guess) * step / span
            scale = ERROR_ABS + ERROR_REL * np.abs(x)
            ratio = float(np.max(error / scale)) if len(x) else 0.0
            if ratio > 1:
                rejected += 1
                step *= max(0.25, 0.9 * ratio ** (-1 / 3))
                continue
            growth = min(2.0, max(0.25, 0.9 * ratio ** (-1 / 3))) if ratio > 0 else 2.0
        else:
            growth = 2.0

        times.append(t_new)
        states.append(x)
        driven.append(u_new)
        accepted += 1
        previous = step
        restart = landing is not None
        if restart:
            # A fast net can move within a picosecond after a break point, where an unchecked backward
            # Euler step of the edge's 5 ps left 4.7 mV on a net that ngspice had at 1.6 mV.
            segment = len(times) - 1
            step = RESTART_STEP
        else:
            step *= growth
        if settled(t_new, x):
            break

    return Run(np.array(times), np.array(states), accepted, rejected, newton_total)


def _newton_step(system, x, t, step, lead, history, u_rate):
    """Solve C (lead x + history) / step + K u_rate + i = 0 by damped Newton."""
    x = x.copy()
    for iteration in range(1, NEWTON_ITERATIONS + 1):
        current, jac, capacitance, coupling = system.step_terms(x, t)
        residual = capacitance @ (lead * x + history) / step + coupling @ u_rate + current
        matrix = capacitance * (lead / step) + jac
        scale = np.max(np.abs(matrix), axis=1)
        scale = np.where(scale > 0, scale, 1.0)
        try:
            update = -np.linalg.solve(matrix / scale[:, None], residual / scale)
        except np.linalg.LinAlgError:
            return x, iteration, False
        largest = float(np.max(np.abs(update))) if len(update) else 0.0
        if largest > NEWTON_STEP_LIMIT:
            update *= NEWTON_STEP_LIMIT / largest
        x = x + update
        if largest <= NEWTON_TOLERANCE:
            return x, iteration, True
    return x, NEWTON_ITERATIONS, False


# CELL

def flipped(state, pins):
    after = dict(state)
    for pin in pins:
        after[pin] = 1 - state[pin]
    return after


class Transient:
    """KCL with node charge over the internal nets of a cell while some inputs ramp together."""

    def __init__(self, cell, tables, vdd, before, pins, compiled=None):
        after = flipped(before, pins)
        self.cell = cell
        self.tables = tables
        self.pins = list(pins)
        self.levels = [(vdd * before[pin], vdd * after[pin]) for pin in pins]
        self.network = stack.Network(cell, tables, vdd, after, self.pins, compiled)
        self.index = self.network.index
        self.charged = None                             # (t, x, C, K) of the last charge evaluation

    def inputs(self, t):
        return [ramp(t, *levels) for levels in self.levels]

    def step_terms(self, x, t):
        for pin, voltage in zip(self.pins, self.inputs(t)):
            self.network.fixed[pin] = voltage
        current, jac, _, _ = self.network.evaluate(x)
        # The charge matrix changes little within one Newton solve, and it costs as much as the currents.
        if self.charged is not None:
            t_then, x_then, capacitance, coupling = self.charged
            if t_then == t and np.max(np.abs(x - x_then), initial=0.0) <= CHARGE_REUSE:
                return current, jac, capacitance, coupling
        capacitance, coupling = self.network.charge(x)
        self.charged = (t, x.copy(), capacitance, coupling)
        return current, jac, capacitance, coupling


def settle_transition(cell, tables, vdd, before, pins, dc, compiled=None):
    """Waveforms and figures of one input change; dc maps a state label to its solved nets.

    compiled is that of stack.Network.
    """
    after = flipped(before, pins)
    name = results.transition_name(cell.name, pins, label(cell, before), label(cell, after))
    system = Transient(cell, tables, vdd, before, pins, compiled)
    nets = system.network.unknowns
    start_dc = np.array([dc[label(cell, before)][net] for net in nets])
    final_dc = np.array([dc[label(cell, after)][net] for net in nets])
    bands = np.array([waveform.band(a, b) for a, b in zip(start_dc, final_dc)])

    def settled(t, x):
        return t >= EDGE_START + EDGE and bool(np.all(np.abs(x - final_dc) <= HOLD * bands))

    start = time.perf_counter()
    try:
        run = integrate(system, start_dc, STOP_TIME, settled, name,
                        breaks=(EDGE_START, EDGE_START + EDGE), edge=(EDGE_START, EDGE_START + EDGE, EDGE_STEP))
    except stack.SolveError as exc:
        raise SettleError(f"{name}: {exc}") from exc
    wall = time.perf_counter() - start
    figures = {net: waveform.measure(run.times, run.states[:, k], start_dc[k], final_dc[k], edge_mid(),
                                     f"{name} net {net}")
               for k, net in enumerate(nets)}
    return {"inputs": list(pins), "from": label(cell, before), "to": label(cell, after), "run": run,
            "figures": figures, "wall_s": wall}


# TRANSITIONS

def single_changes(cell):
    """Every single-input change of every state, states in label order, then pins in cell order."""
    for state in stack.states(cell):
        for pin in cell.inputs:
            yield state, (pin,)


def change_of(cell, before_label, after_label):
    """(state, pins) of a change given by its two labels; an unknown or empty change is an error."""
    pins = results.changed_pins(cell.name, cell.inputs, before_label, after_label, SettleError)
    return {pin: int(bit) for pin, bit in zip(cell.inputs, before_label)}, pins


def settle_cell(cell, tables, corner, changes):
    """Settling results of one cell for the given (state, pins) changes, in the results layout."""
    dc = {label(cell, state): stack.solve_state(cell, tables, corner.vdd, state).nodes for state in stack.states(cell)}
    transitions = []
    for state, pins in changes:
        found = settle_transition(cell, tables, corner.vdd, state, pins, dc)
        run = found["run"]
        transitions.append({
            "inputs": found["inputs"], "from": found["from"], "to": found["to"], "wall_s": found["wall_s"],
            "steps": run.steps, "rejected": run.rejected,
            "nets": {net: figure.fields() for net, figure in found["figures"].items()},
        })
    return {
        "schema": results.SETTLING_SCHEMA, "source": "stack", "cell": cell.name, "corner": corner.name,
        "vdd": corner.vdd, "temp": corner.temp, "inputs": list(cell.inputs),
        "internal_nets": list(cell.internal_nets), "edge_start_s": EDGE_START, "edge_s": EDGE,
        "transitions": transitions,
    }


# CORNER

CHUNK = 8                       # transitions of one task of a worker, which loads each table once


def changes_of(cell, extra):
    """Every single-input change, then the committed extra changes of this cell, as label pairs."""
    found = [(label(cell, state), label(cell, flipped(state, pins))) for state, pins in single_changes(cell)]
    for name, before, after in extra:
        if name == cell.name and (before, after) not in found:
            change_of(cell, before, after)
            found.append((before, after))
    return found


def _settle_chunk(cell_name, corner_name, pairs):
    corner = config.corner(corner_name)
    cell = netlist.read_cells(names=[cell_name])[cell_name]
    loaded = {dtype: tables.loaded(dtype, corner) for dtype in cell.device_types()}
    return settle_cell(cell, loaded, corner, [change_of(cell, before, after) for before, after in pairs])


def settle_corner(corner, names, jobs, pairs=None, report=print):
    """Settle every change of the named cells and write their results. pairs maps a cell to its label pairs."""
    cells = netlist.read_cells(names=list(names))
    extra = config.settling_changes("extra")
    work = {}
    for name in names:
        chosen = pairs[name] if pairs is not None else changes_of(cells[name], extra)
        work[name] = [chosen[k:k + CHUNK] for k in range(0, len(chosen), CHUNK)]

    done = parallel(_settle_chunk, [((name, k), (name, corner.name, chunk)) for name, chunks in work.items()
                                    for k, chunk in enumerate(chunks)], jobs)

    written = {}
    for name, chunks in work.items():
        parts = [done[name, k] for k in range(len(chunks))]
        data = dict(parts[0])
        data["transitions"] = [transition for part in parts for transition in part["transitions"]]
        path = results.write_settling(data, results.settling_path(corner.name, name, "stack"))
        written[name] = data
        figures = [figure for transition in data["transitions"] for figure in transition["nets"].values()]
        due = [figure for figure in figures if figure["due"]]
        longest = max((figure["t90_s"] for figure in due), default=None)
        wall = sum(transition["wall_s"] for transition in data["transitions"])
        report(f"settle {corner.name} {name}: {len(data['transitions'])} changes, {len(due)} figures, "
               f"{len(figures) - len(due)} nets without a figure, longest t90 "
               f"{'none' if longest is None else f'{longest:.4g} s'}, {wall:.1f} s, {config.shown(path)}")
    return written
