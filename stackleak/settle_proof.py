import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import config, results
from .ngspice import SpiceError, check_log, read_raw, render, run_deck
from .proof import (INPUT_OFFSET, INSTANCE, RAILS, Tolerances, cell_netlist_path, read_subckt, source_name,
                    spice_number)

TEMPLATE = config.ROOT / "decks" / "cell_settling.sp"
OP_RAW = "op.raw"
TRAN_RAW = "tran.raw"

EDGE_START = 100e-12        # s
EDGE_TIME = 50e-12          # s
EDGE_STEP = 5e-12           # s
POINTS = 15000              # print step = span / POINTS

FIRST_SPAN = 1e-6           # s
SPAN_GROWTH = 10
SPANS = 5                   # 1 us to 10 ms
SETTLED = 0.05              # of the band, at the last point of a run
BAND_REL = 0.1              # of the DC excursion
BAND_FLOOR = 1e-3           # V
CHARGE_FLOOR = 1e-23        # C, reltol times chgtol

REFERENCE_TOLERANCES = Tolerances(reltol=1e-7, abstol=1e-15, vntol=1e-10)


class SettleProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transition:
    cell: str
    pin: str
    before: str             # state labels, first input most significant
    after: str

    def __str__(self):
        return f"{self.cell} {self.pin} {self.before} to {self.after}"


@dataclass
class Settling:
    transition: Transition
    time: np.ndarray
    waveforms: dict         # net: volts at every time point
    dc_before: dict         # net: volts, the first point of the tran
    dc_after: dict          # net: volts, the op of the new state
    span: float
    tries: int
    wall_s: float
    run_dir: Path


def transitions(inputs, cell):
    """Every single-input change of every state: states in label order, then inputs in pin order."""
    found = []
    for before in results.labels(inputs):
        for index, pin in enumerate(inputs):
            flipped = "1" if before[index] == "0" else "0"
            found.append(Transition(cell, pin, before, before[:index] + flipped + before[index + 1:]))
    return found


def band(dc_before, dc_after):
    return max(BAND_REL * abs(dc_after - dc_before), BAND_FLOOR)


def spans():
    return [FIRST_SPAN * SPAN_GROWTH ** index for index in range(SPANS)]


def span_name(span):
    for scale, unit in ((1e-3, "ms"), (1e-6, "us")):
        if span >= scale * (1 - 1e-9):
            return f"{span / scale:.6g}{unit}"
    return f"{span:.6g}s"


# NETS

def cell_nets(ports, netlist=None):
    """Outputs, then every other net of the cell body that is not a rail or an input."""
    netlist = Path(netlist) if netlist is not None else cell_netlist_path()
    _, _, body = read_subckt(ports.cell, netlist)
    held = set(RAILS) | set(ports.inputs) | set(ports.outputs)
    inner = set()
    for _, fields in body:
        nodes = [field for field in fields[1:] if "=" not in field][:-1]
        inner |= {node for node in nodes if node not in held}
    return list(ports.outputs) + sorted(inner)


def vector(net, ports):
    return f"v({net})" if net in ports.pins else f"v({INSTANCE}.{net})"


# DECK

def edge_points(before, after, edge_step):
    steps = round(EDGE_TIME / edge_step)
    if steps < 1 or abs(steps * edge_step - EDGE_TIME) > 1e-6 * EDGE_TIME:
        raise SettleProofError(f"edge step {edge_step:g} s does not divide the {EDGE_TIME:g} s edge")
    points = [(0.0, before), (EDGE_START, before)]
    points += [(EDGE_START + index * EDGE_TIME / steps, before + (after - before) * index / steps)
               for index in range(1, steps + 1)]
    return points


def render_deck(ports, corner, transition, tolerances, span, edge_step=EDGE_STEP, nets=None, template=TEMPLATE):
    template = Path(template)
    if not template.is_file():
        raise SettleProofError(f"{template}: deck template is missing")
    nets = cell_nets(ports) if nets is None else nets
    if transition.pin not in ports.inputs:
        raise SettleProofError(f"{transition}: {transition.pin} is not an input of {ports.cell}")

    def level(label, pin):
        return corner.vdd if label[ports.inputs.index(pin)] == "1" else 0.0

    sources = []
    for pin in ports.inputs:
        after = level(transition.after, pin)
        line = f"{source_name(pin)} {pin} 0 dc {spice_number(after)}"
        if pin == transition.pin:
            points = edge_points(level(transition.before, pin), after, edge_step)
            line += " pwl(" + " ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in points) + ")"
        sources.append(line)
    saves = [vector(pin, ports) for pin in ports.inputs] + [vector(net, ports) for net in nets]
    fields = {
        "CELL": ports.cell,
        "TRANSITION": f"{transition.pin} {transition.before} to {transition.after}",
        "CORNER": corner.name,
        "MODELS": corner.models,
        "CELL_NETLIST": str(cell_netlist_path()),
        "TEMP": spice_number(corner.temp),
        "RELTOL": spice_number(tolerances.reltol),
        "ABSTOL": spice_number(tolerances.abstol),
        "VNTOL": spice_number(tolerances.vntol),
        "CHGTOL": spice_number(CHARGE_FLOOR / tolerances.reltol),
        "VDD": spice_number(corner.vdd),
        "INPUT_SOURCES": "\n".join(sources),
        "PINS": " ".join(ports.pins),
        "SAVES": " ".join(saves),
        "OP_RAW": OP_RAW,
        "TRAN_RAW": TRAN_RAW,
        "PRINT_STEP": spice_number(span / POINTS),
        "SPAN": spice_number(span),
    }
    return render(template.read_text(), fields, template)


# RUN OUTPUT

TROUBLE = re.compile(r'trouble with node "?([^"\s]+)"?', re.IGNORECASE)


def log_error(exc, ports, nets):
    """The ngspice error with the cell net named where ngspice names its node."""
    text = str(exc)
    found = TROUBLE.search(text)
    if found:
        node = found.group(1).lower()
        for net in nets:
            if vector(net, ports)[2:-1].lower() == node:
                return f"{text} (net {net})"
    return text


def read_vectors(path, ports, nets, transition):
    try:
        vectors = read_raw(path)
    except (SpiceError, OSError, ValueError) as exc:
        raise SettleProofError(f"{transition}: cannot read {path}: {exc}") from exc
    found = {}
    for net in list(ports.inputs) + list(nets):
        name = vector(net, ports)
        if name.lower() not in vectors:
            raise SettleProofError(f"{transition}: {path} has no {name} (net {net})")
        values = vectors[name.lower()]
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise SettleProofError(f"{transition}: net {net} is {values[bad[0]]} at point {bad[0]} of {path}")
        found[net] = values
    return found, vectors.get("time")


def check_inputs(found, point, label, ports, vdd, transition, path):
    for index, pin in enumerate(ports.inputs):
        target = vdd if label[index] == "1" else 0.0
        value = found[pin][point]
        if abs(value - target) > INPUT_OFFSET:
            raise SettleProofError(f"{transition}: pin {pin} is at {value:.9g} V in {path}, expected "
                                   f"{target:.9g} V of state {label}")


def read_run(run_dir, ports, nets, transition, vdd, span):
    """Parse one finished run: (time, waveforms, old-state DC, new-state DC)."""
    run_dir = Path(run_dir)
    try:
        check_log(run_dir, str(transition), outputs=(OP_RAW, TRAN_RAW))
    except SpiceError as exc:
        raise SettleProofError(log_error(exc, ports, nets)) from exc

    op_path, tran_path = run_dir / OP_RAW, run_dir / TRAN_RAW
    op, _ = read_vectors(op_path, ports, nets, transition)
    if any(len(values) != 1 for values in op.values()):
        raise SettleProofError(f"{transition}: {op_path} holds more than one operating point")
    tran, times = read_vectors(tran_path, ports, nets, transition)
    if times is None:
        raise SettleProofError(f"{transition}: {tran_path} has no time vector")
    if len(times) < 2 or times[0] != 0.0 or np.any(np.diff(times) <= 0) or not np.all(np.isfinite(times)):
        raise SettleProofError(f"{transition}: times in {tran_path} do not rise from 0")
    if abs(times[-1] - span) > 1e-6 * span:
        raise SettleProofError(f"{transition}: {tran_path} ends at {times[-1]:.6g} s of a {span:.6g} s span")

    check_inputs(op, 0, transition.after, ports, vdd, transition, op_path)
    check_inputs(tran, 0, transition.before, ports, vdd, transition, tran_path)
    check_inputs(tran, -1, transition.after, ports, vdd, transition, tran_path)

    waveforms = {net: tran[net] for net in nets}
    before = {net: float(tran[net][0]) for net in nets}
    after = {net: float(op[net][0]) for net in nets}
    return times, waveforms, before, after


def unsettled(waveforms, before, after):
    """(distance over its settle limit, net) of the net farthest from its new-state DC at the last point."""
    worst = (0.0, None)
    for net, values in waveforms.items():
        ratio = abs(values[-1] - after[net]) / (SETTLED * band(before[net], after[net]))
        if ratio > worst[0]:
            worst = (ratio, net)
    return worst


# RUNS

def run_transition(ports, corner, transition, run_dir, tolerances=REFERENCE_TOLERANCES, edge_step=EDGE_STEP,
                   template=TEMPLATE):
    """ngspice transient of one transition, rerun with a ten times longer span until every net settles."""
    run_dir = Path(run_dir)
    nets = cell_nets(ports)
    start = time.perf_counter()
    for tries, span in enumerate(spans(), 1):
        deck = render_deck(ports, corner, transition, tolerances, span, edge_step, nets, template)
        folder = run_dir / span_name(span)
        try:
            run_deck(deck, folder, outputs=(OP_RAW, TRAN_RAW), label=str(transition))
        except SpiceError as exc:
            raise SettleProofError(log_error(exc, ports, nets)) from exc
        times, waveforms, before, after = read_run(folder, ports, nets, transition, corner.vdd, span)
        ratio, net = unsettled(waveforms, before, after)
        if ratio <= 1.0:
            return Settling(transition, times, waveforms, before, after, span, tries,
                            time.perf_counter() - start, folder)
    limit = SETTLED * band(before[net], after[net])
    raise SettleProofError(f"{transition}: net {net} is at {waveforms[net][-1]:.6g} V after {span_name(span)}, "
                           f"more than {limit:.3g} V from its new-state DC {after[net]:.6g} V; no span up to "
                           f"{span_name(span)} settles")
