import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from . import config, results
from .ngspice import SpiceError, check_log, parallel, read_raw, render, run_deck

TEMPLATE = config.ROOT / "decks" / "cell_states.sp"
RAILS = ("VDD", "VSS")
INSTANCE = "xcell"          # must match the instance name in the template
GMIN = 1e-15                # fixed in the template
INPUT_OFFSET = 1e-9         # V, largest allowed offset of an applied input from its state value


class ProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Tolerances:
    reltol: float
    abstol: float
    vntol: float


@dataclass(frozen=True)
class Bounds:
    leakage_rel: float
    leakage_abs: float       # A
    node_rel: float          # of the distance to the nearest rail
    node_abs: float          # V, used where that distance is under near_rail
    near_rail: float         # V
    ratio_rel: float         # of the reference gate ratio
    ratio_abs: float         # used where the reference gate ratio is under small_ratio
    small_ratio: float


OP_TOLERANCES = Tolerances(reltol=1e-5, abstol=1e-15, vntol=1e-9)
TIGHT_TOLERANCES = Tolerances(reltol=1e-6, abstol=1e-16, vntol=1e-10)

STATE_BOUNDS = Bounds(leakage_rel=0.05, leakage_abs=10e-12, node_rel=0.05, node_abs=50e-6, near_rail=1e-3,
                      ratio_rel=0.05, ratio_abs=0.005, small_ratio=0.1)
SELFCHECK_BOUNDS = Bounds(leakage_rel=0.01, leakage_abs=0.0, node_rel=0.01, node_abs=10e-6, near_rail=1e-3,
                          ratio_rel=0.01, ratio_abs=0.0, small_ratio=0.0)
SUM_REL = 1e-3              # of the model's own total leakage
FIGURES = ("leakage", "node", "ratio", "sum")


@dataclass(frozen=True)
class Ports:
    cell: str
    pins: list               # subcircuit order
    inputs: list
    outputs: list
    devices: list            # (instance, model) in netlist order


# KIT FILES

def cell_netlist_path():
    path = config.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise ProofError(f"{path}: kit cell netlist is missing")
    return path


def cell_lef_path():
    path = config.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    if not path.is_file():
        raise ProofError(f"{path}: kit cell LEF is missing")
    return path


def read_subckt(cell, path):
    """The .subckt card of one cell and the element lines of its body, continuation lines joined.

    Returns (card line number, card pins, [(line number, fields)]).
    """
    logical = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].startswith("+"):
            if logical:
                logical[-1][1].extend(line.strip()[1:].split())
            continue
        logical.append((number, fields))
    cards = [index for index, (_, fields) in enumerate(logical)
             if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower()]
    if not cards:
        raise ProofError(f"{path}: no .subckt card for cell {cell}")
    if len(cards) > 1:
        raise ProofError(f"{path}: cell {cell} has {len(cards)} .subckt cards (lines "
                         f"{', '.join(str(logical[index][0]) for index in cards)})")
    body = []
    for number, fields in logical[cards[0] + 1:]:
        if fields[0].lower() == ".ends":
            break
        body.append((number, fields))
    number, fields = logical[cards[0]]
    return number, fields[2:], body


def card_pins(cell, path, number, pins):
    if not pins:
        raise ProofError(f"{path}:{number}: .subckt card of {cell} has no pins")
    parameters = [pin for pin in pins if "=" in pin]
    if parameters:
        raise ProofError(f"{path}:{number}: .subckt card of {cell} carries parameters {' '.join(parameters)}")
    return pins


def body_devices(cell, path, body):
    """(instance, model) of every element line of a .subckt body."""
    found = []
    for number, fields in body:
        if not fields[0].lower().startswith("x"):
            raise ProofError(f"{path}:{number}: element {fields[0]} of {cell} is not a subcircuit instance")
        nodes = [field for field in fields[1:] if "=" not in field]
        if len(nodes) != 5:
            raise ProofError(f"{path}:{number}: {fields[0]} of {cell} has {len(nodes) - 1} nodes, "
                             f"expected 4 and a model")
        found.append((fields[0], nodes[-1]))
    if not found:
        raise ProofError(f"{path}: cell {cell} has no devices")
    names = [name.lower() for name, _ in found]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ProofError(f"{path}: cell {cell} names {', '.join(twice)} twice")
    return found


def subckt_pins(cell, path):
    """Pins of the .subckt card of one cell."""
    number, pins, _ = read_subckt(cell, path)
    return card_pins(cell, path, number, pins)


def subckt_devices(cell, path):
    """(instance, model) of every element line in the body of one cell's .subckt."""
    return body_devices(cell, path, read_subckt(cell, path)[2])


def pin_directions(cell, path):
    """DIRECTION of every PIN in the LEF MACRO of one cell."""
    directions = {}
    inside = found = False
    pin = None
    for line in Path(path).read_text().splitlines():
        fields = line.replace(";", " ; ").split()
        if not fields:
            continue
        if fields[0] == "MACRO" and len(fields) > 1:
            inside = fields[1] == cell
            found = found or inside
            pin = None
            continue
        if not inside:
            continue
        if fields[0] == "END" and len(fields) > 1 and fields[1] == cell:
            inside = False
        elif fields[0] == "PIN" and len(fields) > 1:
            pin = fields[1]
        elif fields[0] == "END" and pin is not None and len(fields) > 1 and fields[1] == pin:
            pin = None
        elif fields[0] == "DIRECTION" and pin is not None and len(fields) > 1:
            directions[pin] = fields[1]
    if not found:
        raise ProofError(f"{path}: no MACRO {cell}")
    return directions


def cell_ports(cell, netlist=None, lef=None):
    netlist = Path(netlist) if netlist is not None else cell_netlist_path()
    lef = Path(lef) if lef is not None else cell_lef_path()
    number, pins, body = read_subckt(cell, netlist)
    pins = card_pins(cell, netlist, number, pins)
    directions = pin_directions(cell, lef)
    for rail in RAILS:
        if rail not in pins:
            raise ProofError(f"{netlist}: .subckt card of {cell} has no {rail} pin")
    inputs, outputs = [], []
    for pin in pins:
        if pin in RAILS:
            continue
        direction = directions.get(pin)
        if direction == "INPUT":
            inputs.append(pin)
        elif direction == "OUTPUT":
            outputs.append(pin)
        elif direction is None:
            raise ProofError(f"{lef}: MACRO {cell} gives no DIRECTION for pin {pin}")
        else:
            raise ProofError(f"{lef}: pin {pin} of {cell} has DIRECTION {direction}, expected INPUT or OUTPUT")
    if not inputs or not outputs:
        raise ProofError(f"{lef}: {cell} needs at least one input and one output pin, "
                         f"found inputs {inputs} and outputs {outputs}")
    return Ports(cell, pins, inputs, outputs, body_devices(cell, netlist, body))


# STATES

def when(label, inputs):
    return "&".join(name if bit == "1" else "!" + name for name, bit in zip(inputs, label))


def selfcheck_labels(inputs):
    labels = results.labels(inputs)
    return list(dict.fromkeys([labels[0], labels[len(labels) // 2], labels[-1]]))


def total_leakage(i_vdd, i_inputs, input_bits):
    """Current reaching ground: the VDD current plus the currents into inputs held high."""
    return i_vdd + sum(i_inputs[pin] for pin, bit in input_bits.items() if bit == 1)


# DECK

def spice_number(value):
    return f"{value:.12g}"


def source_name(pin):
    return f"Vin_{pin}"


def raw_name(label):
    return f"state_{label}.raw"


def gate_vector(device, model):
    # the kit subcircuit wraps one PSP instance named n<model>, whose ige is the gate terminal current
    return f"@n.{INSTANCE}.{device}.n{model}[ige]".lower()


def corner_fields(corner, tolerances):
    """Template fields of the corner and the tolerances, which every operating-point deck shares."""
    return {
        "CORNER": corner.name,
        "MODELS": corner.models,
        "TEMP": spice_number(corner.temp),
        "RELTOL": spice_number(tolerances.reltol),
        "ABSTOL": spice_number(tolerances.abstol),
        "VNTOL": spice_number(tolerances.vntol),
        "VDD": spice_number(corner.vdd),
    }


def deck_fields(ports, corner, tolerances):
    """Template fields that every deck of a kit cell shares."""
    return {"CELL": ports.cell, "CELL_NETLIST": str(cell_netlist_path()), **corner_fields(corner, tolerances)}


def input_steps(inputs, labels, vdd, source_of, node_of, raw_of, word):
    """Source cards at the first label, and per label the alter of every input, an op and a write."""
    level = {"0": spice_number(0.0), "1": spice_number(vdd)}
    sources = [f"{source_of(pin)} {node_of(pin)} 0 dc {level[bit]}" for pin, bit in zip(inputs, labels[0])]
    steps = []
    for label in labels:
        steps.append(f"* {word} {label}")
        steps += [f"alter {source_of(pin)} dc={level[bit]}" for pin, bit in zip(inputs, label)]
        steps += ["op", f"write {raw_of(label)}", ""]
    return sources, steps


def render_deck(ports, corner, tolerances, labels, template=TEMPLATE):
    template = Path(template)
    if not template.is_file():
        raise ProofError(f"{template}: deck template is missing")
    sources, steps = input_steps(ports.inputs, labels, corner.vdd, source_name, str, raw_name, "state")
    fields = {
        **deck_fields(ports, corner, tolerances),
        "INPUT_SOURCES": "\n".join(sources),
        "PINS": " ".join(ports.pins),
        "SAVES": " ".join(["all"] + [gate_vector(name, model) for name, model in ports.devices]),
        "STATES": "\n".join(steps),
    }
    return render(template.read_text(), fields, template)


# RUN OUTPUT

def read_point(path, where):
    """{vector: value} of a raw file that holds one operating point, every value finite."""
    try:
        vectors = read_raw(path)
    except (SpiceError, OSError, ValueError) as exc:
        raise ProofError(f"{where}: cannot read {path}: {exc}") from exc
    found = {}
    for name, values in vectors.items():
        if len(values) != 1:
            raise ProofError(f"{where}: {path} holds {len(values)} points of {name}, expected one operating point")
        found[name] = float(values[0])
        if not math.isfinite(found[name]):
            raise ProofError(f"{where}: {name} is {found[name]} in {path}")
    return found


def check_applied(applied, delivered, inputs, label, vdd, path, where):
    """The rails and inputs must sit at the levels of the label, each with its source current.

    This keeps the raw file of another state (a write after a failed op, or a misnamed file) from
    passing as this one.
    """
    expected = {"VDD": vdd, "VSS": 0.0}
    expected.update({pin: vdd if bit == "1" else 0.0 for pin, bit in zip(inputs, label)})
    for pin, target in expected.items():
        if pin not in applied:
            raise ProofError(f"{where}: {path} has no voltage of pin {pin}")
        if abs(applied[pin] - target) > INPUT_OFFSET:
            raise ProofError(f"{where}: pin {pin} is at {applied[pin]:.9g} V in {path}, expected {target:.9g} V")
        if pin not in delivered:
            raise ProofError(f"{where}: {path} has no current of the source on {pin}")


def read_state(path, ports, label, vdd, where):
    point = read_point(path, where)
    pins = {pin.lower(): pin for pin in ports.pins}
    sources = {source_name(pin).lower(): pin for pin in ports.inputs}
    sources.update({f"vsupply_{rail}".lower(): rail for rail in RAILS})
    gates = {gate_vector(name, model): name for name, model in ports.devices}
    prefix = INSTANCE + "."
    applied, nodes, delivered, gate_currents = {}, {}, {}, {}
    for name, value in point.items():
        voltage = re.fullmatch(r"v\((.+)\)", name)
        current = re.fullmatch(r"i\((.+)\)", name)
        if voltage:
            node = voltage.group(1)
            if node in pins:
                pin = pins[node]
                if pin in ports.outputs:
                    nodes[pin] = value
                else:
                    applied[pin] = value
            elif node.startswith(prefix) and "." not in node[len(prefix):]:
                nodes[node[len(prefix):]] = value
            elif node.startswith(prefix) or node.startswith("n." + prefix):
                continue     # inside a device model
            else:
                raise ProofError(f"{where}: unexpected node {name} in {path}")
        elif current and current.group(1) in sources:
            delivered[sources[current.group(1)]] = -value
        elif current and current.group(1) in gates:
            gate_currents[gates[current.group(1)]] = value
        else:
            raise ProofError(f"{where}: unexpected vector {name} in {path}")

    check_applied(applied, delivered, ports.inputs, label, vdd, path, where)
    for pin in ports.outputs:
        if pin not in nodes:
            raise ProofError(f"{where}: {path} has no voltage of output {pin}")
    for name, model in ports.devices:
        if name not in gate_currents:
            raise ProofError(f"{where}: {path} has no gate current of {name} ({gate_vector(name, model)})")

    bits = {pin: int(bit) for pin, bit in zip(ports.inputs, label)}
    i_inputs = {pin: delivered[pin] for pin in ports.inputs}
    leakage = total_leakage(delivered["VDD"], i_inputs, bits)
    return {
        "label": label,
        "inputs": bits,
        "nodes": nodes,
        "i_vdd": delivered["VDD"],
        "i_vss": delivered["VSS"],
        "i_inputs": i_inputs,
        "leakage_a": leakage,
        "leakage_w": vdd * leakage,
        "gate_currents": {name: gate_currents[name] for name, _ in ports.devices},
    }


def read_run(run_dir, ports, labels, vdd):
    """Parse one finished reference run: its log and one raw file per state."""
    run_dir = Path(run_dir)
    try:
        check_log(run_dir, ports.cell)
    except SpiceError as exc:
        raise ProofError(str(exc)) from exc

    states = []
    for label in labels:
        where = f"{ports.cell} state {label} ({when(label, ports.inputs)})"
        path = run_dir / raw_name(label)
        if not path.is_file():
            raise ProofError(f"{where}: {path} is missing")
        states.append(read_state(path, ports, label, vdd, where))

    nets = list(states[0]["nodes"])
    for state in states[1:]:
        if sorted(state["nodes"]) != sorted(nets):
            raise ProofError(f"{ports.cell} state {state['label']}: nodes {sorted(state['nodes'])} differ from "
                             f"state {states[0]['label']} ({sorted(nets)}) in {run_dir}")
    internal = list(ports.outputs) + sorted(net for net in nets if net not in ports.outputs)
    return internal, states


def run_reference(cell_name, corner, run_root, tolerances=OP_TOLERANCES, labels=None, tag="op"):
    """ngspice operating points of one cell at one corner, in the schema of the model results."""
    corner = config.corner(corner) if isinstance(corner, str) else corner
    ports = cell_ports(cell_name)
    every = results.labels(ports.inputs)
    labels = every if labels is None else list(labels)
    unknown = [label for label in labels if label not in every]
    if unknown or not labels:
        raise ProofError(f"{cell_name}: no such state {', '.join(unknown) or '(empty list)'} "
                         f"for inputs {' '.join(ports.inputs)}")

    deck = render_deck(ports, corner, tolerances, labels)
    run_dir = Path(run_root) / corner.name / cell_name / tag
    run_deck(deck, run_dir, outputs=[raw_name(label) for label in labels],
             label=f"reference {cell_name} at {corner.name}")
    internal, states = read_run(run_dir, ports, labels, corner.vdd)
    reference = {
        "schema": results.SCHEMA,
        "cell": cell_name,
        "corner": corner.name,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "inputs": list(ports.inputs),
        "outputs": list(ports.outputs),
        "internal_nets": internal,
        "devices": [name for name, _ in ports.devices],
        "states": states,
        "source": "ngspice",
        "options": {"reltol": tolerances.reltol, "abstol": tolerances.abstol, "vntol": tolerances.vntol,
                    "gmin": GMIN},
        "run_dir": str(run_dir),
    }
    results.write(reference, run_dir / "reference.json", partial=len(labels) < len(every))
    return reference


# COMPARISON

def rail_distance(voltage, vdd):
    return min(abs(voltage), abs(vdd - voltage))


def leakage_bound(reference, bounds=STATE_BOUNDS):
    return max(bounds.leakage_rel * abs(reference), bounds.leakage_abs)


def node_bound(reference, vdd, bounds=STATE_BOUNDS):
    distance = rail_distance(reference, vdd)
    return bounds.node_abs if distance < bounds.near_rail else bounds.node_rel * distance


def ratio_bound(reference, bounds=STATE_BOUNDS):
    return bounds.ratio_abs if reference < bounds.small_ratio else bounds.ratio_rel * reference


def reference_ratio(state):
    # PSP reports the ige of a PMOS with the opposite sign to its real current, so magnitudes are summed.
    return sum(abs(current) for current in state["gate_currents"].values()) / state["leakage_a"]


def gate_ratio(data, state):
    if data["source"] == "stack":
        return state["gate_ratio"]
    if data["source"] == "ngspice":
        return reference_ratio(state)
    raise ProofError(f"{data['cell']}: results of source {data['source']!r} carry no gate ratio")


def component_sum(state):
    return sum(state["components"][name] for name in results.COMPONENTS)


def figure_row(cell, label, condition, figure, net, model, reference, bound):
    error = model - reference
    if bound > 0:
        ratio = abs(error) / bound
    else:
        ratio = 0.0 if error == 0 else math.inf
    return {"cell": cell, "state": label, "when": condition, "figure": figure, "net": net,
            "model": model, "reference": reference, "error": error, "bound": bound,
            "ratio": ratio, "passed": abs(error) <= bound}


def _net_map(data, side):
    mapping = {}
    for net in data["internal_nets"]:
        key = net.lower()
        if key in mapping:
            raise ProofError(f"{data['cell']}: {side} nets {mapping[key]} and {net} differ only in case")
        mapping[key] = net
    return mapping


def compare(model, reference, bounds=STATE_BOUNDS, labels=None):
    """One row per state and figure: total leakage, every internal node, the gate ratio and, for model
    results, the sum of the leakage components."""
    cell = reference["cell"]
    for key in ("cell", "corner", "inputs", "outputs"):
        if model[key] != reference[key]:
            raise ProofError(f"{cell}: model {key} {model[key]!r} differs from reference {reference[key]!r}")
    if abs(model["vdd"] - reference["vdd"]) > 1e-9:
        raise ProofError(f"{cell}: model VDD {model['vdd']} V differs from reference {reference['vdd']} V")
    if sorted(model["devices"]) != sorted(reference["devices"]):
        raise ProofError(f"{cell}: model devices {sorted(model['devices'])} differ from the kit netlist's "
                         f"{sorted(reference['devices'])}")

    # SPICE folds net names to lower case, so nets are paired without case
    model_nets = _net_map(model, "model")
    reference_nets = _net_map(reference, "reference")
    if set(model_nets) != set(reference_nets):
        only_model = sorted(model_nets[key] for key in set(model_nets) - set(reference_nets))
        only_reference = sorted(reference_nets[key] for key in set(reference_nets) - set(model_nets))
        raise ProofError(f"{cell}: internal nets differ, model only {only_model}, reference only {only_reference}")

    model_states = {state["label"]: state for state in model["states"]}
    reference_states = {state["label"]: state for state in reference["states"]}
    if labels is None:
        if set(model_states) != set(reference_states):
            raise ProofError(f"{cell}: states differ, model only {sorted(set(model_states) - set(reference_states))}, "
                             f"reference only {sorted(set(reference_states) - set(model_states))}")
        labels = [state["label"] for state in reference["states"]]
    for label in labels:
        for side, states in (("model", model_states), ("reference", reference_states)):
            if label not in states:
                raise ProofError(f"{cell} state {label}: missing from the {side}")

    vdd = reference["vdd"]
    rows = []
    for label in labels:
        condition = when(label, reference["inputs"])
        ours, theirs = model_states[label], reference_states[label]
        rows.append(figure_row(cell, label, condition, "leakage", None, ours["leakage_a"], theirs["leakage_a"],
                               leakage_bound(theirs["leakage_a"], bounds)))
        for key, net in model_nets.items():
            value = theirs["nodes"][reference_nets[key]]
            rows.append(figure_row(cell, label, condition, "node", net, ours["nodes"][net], value,
                                   node_bound(value, vdd, bounds)))
        ratio = gate_ratio(reference, theirs)
        rows.append(figure_row(cell, label, condition, "ratio", None, gate_ratio(model, ours), ratio,
                               ratio_bound(ratio, bounds)))
        if model["source"] == "stack":
            rows.append(figure_row(cell, label, condition, "sum", None, component_sum(ours), ours["leakage_a"],
                                   SUM_REL * abs(ours["leakage_a"])))
    return rows


def rank(model, reference, bounds=STATE_BOUNDS):
    """Least-leakage state of each side, and every pair of states the reference sets clearly apart.

    A pair counts where the reference leakages differ by more than the sum of their two state
    bounds, and the model must order it the same way.
    """
    cell, inputs = reference["cell"], reference["inputs"]
    every = results.labels(inputs)
    leakages = {}
    for side, data in (("model", model), ("reference", reference)):
        found = {state["label"]: state["leakage_a"] for state in data["states"]}
        for label in every:
            if label not in found:
                raise ProofError(f"{cell} state {label} ({when(label, inputs)}): missing from the {side}, "
                                 f"so the states cannot be ranked")
        leakages[side] = found
    ours, theirs = leakages["model"], leakages["reference"]

    # LEAST-LEAKAGE STATE
    model_least = min(every, key=lambda label: ours[label])
    reference_least = min(every, key=lambda label: theirs[label])
    least_bound = leakage_bound(theirs[reference_least], bounds)
    least_passed = theirs[model_least] - theirs[reference_least] <= least_bound

    # ORDER OF CLEARLY SEPARATED PAIRS
    pairs, misordered = 0, []
    for first, second in combinations(every, 2):
        apart = theirs[first] - theirs[second]
        bound = leakage_bound(theirs[first], bounds) + leakage_bound(theirs[second], bounds)
        if abs(apart) <= bound:
            continue
        pairs += 1
        if (ours[first] - ours[second]) * apart <= 0:
            misordered.append({"states": (first, second), "model": (ours[first], ours[second]),
                               "reference": (theirs[first], theirs[second]), "bound": bound})
    return {"cell": cell, "model_least": model_least, "reference_least": reference_least,
            "least_leakages": (theirs[model_least], theirs[reference_least]), "least_bound": least_bound,
            "least_passed": least_passed, "pairs": pairs, "misordered": misordered,
            "passed": least_passed and not misordered}


def worst(rows, figure):
    chosen = None
    for row in rows:
        if row["figure"] == figure and (chosen is None or row["ratio"] > chosen["ratio"]):
            chosen = row
    return chosen


def state_counts(rows):
    missed = {row["state"] for row in rows if not row["passed"]}
    states = list(dict.fromkeys(row["state"] for row in rows))
    return len(states), len(states) - len(missed), len(missed)


# REPORTING

def figure_text(row, first="model", second="reference"):
    if row["figure"] == "leakage":
        return (f"leakage {first} {row['model'] * 1e12:.4g} pA {second} {row['reference'] * 1e12:.4g} pA "
                f"bound {row['bound'] * 1e12:.4g} pA")
    if row["figure"] == "ratio":
        return f"gate ratio {first} {row['model']:.5g} {second} {row['reference']:.5g} bound {row['bound']:.4g}"
    if row["figure"] == "sum":
        return (f"sum of components {row['model'] * 1e12:.7g} pA model leakage {row['reference'] * 1e12:.7g} pA "
                f"bound {row['bound'] * 1e12:.4g} pA")
    return (f"node {row['net']} {first} {row['model'] * 1e3:.7g} mV {second} {row['reference'] * 1e3:.7g} mV "
            f"bound {row['bound'] * 1e3:.4g} mV")


def miss_line(row):
    return f"MISS {row['cell']} state {row['state']} ({row['when']}) {figure_text(row)}"


def ranking_lines(ranking):
    cell, lines = ranking["cell"], []
    if not ranking["least_passed"]:
        model_least, reference_least = ranking["least_leakages"]
        lines.append(f"MISS {cell} least-leakage state model {ranking['model_least']} reference "
                     f"{ranking['reference_least']}, reference leakage {model_least * 1e12:.4g} pA against "
                     f"{reference_least * 1e12:.4g} pA bound {ranking['least_bound'] * 1e12:.4g} pA")
    for pair in ranking["misordered"]:
        first, second = pair["states"]
        lines.append(f"MISS {cell} order of states {first} and {second} model {pair['model'][0] * 1e12:.4g} pA "
                     f"and {pair['model'][1] * 1e12:.4g} pA reference {pair['reference'][0] * 1e12:.4g} pA and "
                     f"{pair['reference'][1] * 1e12:.4g} pA bound {pair['bound'] * 1e12:.4g} pA")
    return lines


def ranking_text(ranking):
    if ranking["model_least"] == ranking["reference_least"]:
        least = f"least {ranking['model_least']} in both"
    else:
        place = "within" if ranking["least_passed"] else "outside"
        least = (f"least {ranking['model_least']} in the model and {ranking['reference_least']} in the "
                 f"reference, {place} bound")
    pairs = ranking["pairs"]
    return f"{least}, {pairs} pair{'' if pairs == 1 else 's'}, {len(ranking['misordered'])} misordered"


def selfcheck_line(row):
    return f"SELFCHECK FAIL {row['cell']} state {row['state']} ({row['when']}) {figure_text(row, 'nominal', 'tight')}"


def kit_table_note(corner):
    match = re.search(r"_(-?\d+)C$", corner.kit_table)
    if not match:
        raise ProofError(f"corner {corner.name}: cannot read a temperature from kit table {corner.kit_table}")
    table_temp = float(match.group(1))
    if table_temp == corner.temp:
        return None
    return (f"The kit table {corner.kit_table} is at {table_temp:g} °C, "
            f"{abs(corner.temp - table_temp):g} °C from this corner.")


def provenance(root, outputs):
    """Commit of the tree at root, and whether anything but the given outputs differs from it."""
    if shutil.which("git") is None:
        return "outside git (git is not installed)"
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if head.returncode != 0:
        return "outside any git commit"
    paths = ["--", "."]
    for output in outputs:
        try:
            paths.append(f":(exclude){Path(output).resolve().relative_to(Path(root).resolve())}")
        except ValueError:
            pass
    status = subprocess.run(["git", "status", "--porcelain", *paths], cwd=root, capture_output=True, text=True)
    if status.returncode != 0:
        raise ProofError(f"git status failed in {root}: {status.stderr.strip()}")
    commit = f"at commit {head.stdout.strip()}"
    return commit + (" with uncommitted changes" if status.stdout.strip() else "")


def describe(row):
    if row is None:
        return "none"
    if row["figure"] == "leakage":
        relative = row["error"] / row["reference"] * 100 if row["reference"] else math.inf
        return f"{row['ratio']:.3g} at {row['state']} ({relative:+.3g} %, {row['error'] * 1e12:+.3g} pA)"
    if row["figure"] == "ratio":
        return f"{row['ratio']:.3g} at {row['state']} ({row['model']:.4g} against {row['reference']:.4g})"
    if row["figure"] == "sum":
        return f"{row['ratio']:.3g} at {row['state']} ({row['error'] / row['reference'] * 100:+.2g} %)"
    if abs(row["error"]) < 1e-3:
        return f"{row['ratio']:.3g} at {row['state']}, {row['net']} ({row['error'] * 1e6:+.3g} µV)"
    return f"{row['ratio']:.3g} at {row['state']}, {row['net']} ({row['error'] * 1e3:+.3g} mV)"


def report_text(corner, rows_by_cell, selfcheck_rows, command, origin, results_dir):
    """Markdown report; rows_by_cell holds (cell, rows, ranking), and selfcheck_rows is None where the
    reference self-check did not run."""
    bounds, check = STATE_BOUNDS, SELFCHECK_BOUNDS
    lines = [
        f"# State proof at {corner.name}",
        "",
        f"The model results in `{results_dir}` were compared with ngspice operating points of "
        f"`decks/cell_states.sp` ({corner.models}, {corner.vdd:g} V, {corner.temp:g} °C, "
        f"reltol {OP_TOLERANCES.reltol:g}, abstol {OP_TOLERANCES.abstol:g}, vntol {OP_TOLERANCES.vntol:g}, "
        f"gmin {GMIN:g}). Total leakage must agree within {bounds.leakage_rel * 100:g} % or "
        f"{bounds.leakage_abs * 1e12:g} pA, whichever is larger. Every internal node must agree within "
        f"{bounds.node_rel * 100:g} % of its distance to the nearest rail, or {bounds.node_abs * 1e6:g} µV "
        f"where that distance is under {bounds.near_rail * 1e3:g} mV. The gate ratio (gate current over "
        f"total leakage) must agree within {bounds.ratio_rel * 100:g} % of the reference ratio, or "
        f"{bounds.ratio_abs:g} where the reference ratio is under {bounds.small_ratio:g}. The model's "
        f"leakage components must add up to its own total within {SUM_REL * 100:g} %. Errors are given as "
        f"a fraction of their bound, so 1.00 is the limit.",
        "",
        "The model's gate part counts current by the last oxide it crossed, while the reference sums the "
        "magnitude of each device's gate terminal current (PSP `ige`). The two differ by current that "
        "crosses an oxide and then a junction, which the model counts as junction current, and by current "
        "that crosses two oxides (from an input held high through a net into an input held low), which the "
        "reference counts at both. The worst ratio error in the table below shows how far apart they are.",
        "",
        "The model's least-leakage state must be the reference's, or lie within the leakage bound of the "
        "reference's least. Every pair of states whose reference leakages differ by more than the sum of "
        "their two leakage bounds must be in the same order in the model.",
        "",
    ]
    note = kit_table_note(corner)
    if note:
        lines += [note, ""]
    lines += ["| cell | states | pass | miss | worst leakage error | worst node error | worst ratio error "
              "| worst sum error | ranking |",
              "|---|---|---|---|---|---|---|---|---|"]
    misses = []
    for cell, rows, ranking in rows_by_cell:
        states, passed, missed = state_counts(rows)
        columns = [describe(worst(rows, figure)) for figure in FIGURES]
        lines.append(f"| {cell} | {states} | {passed} | {missed} | {' | '.join(columns)} "
                     f"| {ranking_text(ranking)} |")
        misses += [miss_line(row) for row in rows if not row["passed"]] + ranking_lines(ranking)
    if misses:
        lines += ["", "## Misses", "", "```", *misses, "```"]

    lines += ["", "## Reference self-check", ""]
    if selfcheck_rows is None:
        lines.append("The reference self-check was not run. It runs in `stackleak proof` only.")
    else:
        sample = {(row["cell"], row["state"]) for row in selfcheck_rows}
        failed = [row for row in selfcheck_rows if not row["passed"]]
        top = max(selfcheck_rows, key=lambda row: row["ratio"], default=None)
        lines += [
            f"The first, middle and last state of every cell ({len(sample)} states) were rerun with reltol "
            f"{TIGHT_TOLERANCES.reltol:g}, abstol {TIGHT_TOLERANCES.abstol:g} and vntol "
            f"{TIGHT_TOLERANCES.vntol:g}. Leakage must agree within {check.leakage_rel * 100:g} %, the gate "
            f"ratio within {check.ratio_rel * 100:g} %, and nodes within {check.node_rel * 100:g} % of their "
            f"distance to the nearest rail, or {check.node_abs * 1e6:g} µV under {check.near_rail * 1e3:g} mV.",
            "",
        ]
        if top is None:
            lines.append("No state was rerun.")
        else:
            lines.append(f"The worst agreement is {top['ratio']:.3f} of its bound, at {top['cell']} state "
                         f"{top['state']} ({figure_text(top, 'nominal', 'tight')}). {len(failed)} of "
                         f"{len(selfcheck_rows)} figures missed.")
        if failed:
            lines += ["", "```", *[selfcheck_line(row) for row in failed], "```"]
    lines += ["", f"Written by `{command}` {origin}.", ""]
    return "\n".join(lines)


# REPORT FILES

def report_path(corner_name):
    """The full proof's report, the one that report-update copies."""
    return config.build_dir() / "reports" / f"proof_{corner_name}.md"


def committed_report(corner_name):
    return config.ROOT / "reports" / f"proof_{corner_name}.md"


def default_report(corner_name, selfcheck, some_cells):
    # A proof of some cells only is kept away from report_path, so report-update never copies it.
    if not selfcheck:
        return config.build_dir() / "proof" / f"states_{corner_name}.md"
    if some_cells:
        return config.build_dir() / "proof" / f"proof_{corner_name}.md"
    return report_path(corner_name)


def update_report(corner_names):
    """Copy the built report of every corner named to reports/; all must exist before any is copied."""
    missing = [report_path(name) for name in corner_names if not report_path(name).is_file()]
    if missing:
        raise ProofError(f"{', '.join(map(str, missing))}: no built proof report; run make proof")
    return [results.write_output(committed_report(name), report_path(name).read_text()) for name in corner_names]


# PROOF

def prove(corner, command, cells=None, jobs=1, results_dir=None, report=None, runs=None, selfcheck=True):
    """Prove the model results of one corner against ngspice; 0 when every figure passes, 1 on a miss.

    command is the command line shown in the report. Errors raise, so a failed run has no exit
    code of its own here.
    """
    corner = config.corner(corner) if isinstance(corner, str) else corner
    if jobs < 1:
        raise ProofError(f"-j must be at least 1, got {jobs}")
    cells, some_cells = config.chosen_cells(corner.name, cells)
    report = Path(report) if report else default_report(corner.name, selfcheck, some_cells)

    # An older report must not outlive a run that stops on an error.
    report.unlink(missing_ok=True)

    # INPUTS
    results_dir = results.folder(corner.name, results_dir)
    models = {cell: results.read(results.path(corner.name, cell, results_dir), cell, corner, "stack")
              for cell in cells}
    samples = {cell: selfcheck_labels(cell_ports(cell).inputs) for cell in cells} if selfcheck else {}

    # REFERENCE RUNS
    run_root = Path(runs) if runs else config.build_dir() / "runs" / "proof"
    found = parallel(run_reference, [(("nominal", cell), (cell, corner.name, run_root)) for cell in cells]
                     + [(("tight", cell), (cell, corner.name, run_root, TIGHT_TOLERANCES, labels, "tight"))
                        for cell, labels in samples.items()], jobs)
    references = {cell: found["nominal", cell] for cell in cells}
    tight_references = {cell: found["tight", cell] for cell in samples}

    # COMPARISON
    rows_by_cell, missed = [], False
    selfcheck_rows = [] if selfcheck else None
    for cell in cells:
        rows = compare(models[cell], references[cell])
        ranking = rank(models[cell], references[cell])
        rows_by_cell.append((cell, rows, ranking))
        misses = [miss_line(row) for row in rows if not row["passed"]] + ranking_lines(ranking)
        for line in misses:
            print(line)
        missed = missed or bool(misses)
        states, passed, failed = state_counts(rows)
        print(f"{cell}: {states} states, {passed} pass, {failed} miss, "
              + ", ".join(f"worst {figure} {describe(worst(rows, figure))}" for figure in FIGURES)
              + f", ranking {ranking_text(ranking)}")
        if selfcheck:
            checks = compare(references[cell], tight_references[cell], SELFCHECK_BOUNDS, samples[cell])
            for row in checks:
                if not row["passed"]:
                    missed = True
                    print(selfcheck_line(row))
            selfcheck_rows += checks

    # REPORT
    origin = provenance(config.ROOT, [report, committed_report(corner.name)])
    text = report_text(corner, rows_by_cell, selfcheck_rows, command, origin, config.shown(results_dir))
    results.write_output(report, text)
    print(f"proof {corner.name}: {'MISS' if missed else 'PASS'}, report {report}")
    return 1 if missed else 0
