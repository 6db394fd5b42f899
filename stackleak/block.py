import json
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from . import config, liberty, results, search
from .ngspice import SpiceError, render

ROOT = config.ROOT
NAME = "cmp4"
RTL = ROOT / "blocks" / "cmp4" / "cmp4.v"
SCRIPT = ROOT / "synth" / "cmp4.ys"
WIDTH = 4
UNKNOWN = search.UNKNOWN


class BlockError(RuntimeError):
    pass


# PATHS

def folder(corner_name, given=None):
    return Path(given) if given is not None else config.build_dir() / NAME / corner_name


def mapped_json(corner_name, given=None):
    return folder(corner_name, given) / f"{NAME}_mapped.json"


# CELL LOGIC AND LEAKAGE

@dataclass(frozen=True)
class CellModel:
    name: str
    inputs: tuple
    outputs: tuple
    leakage: dict            # {label: W}
    logic: dict              # {output: {label: 0 or 1}}


def cell_model(data, source):
    """Logic and leakage of one cell from its solved states; the logic is its own output levels."""
    try:
        logic = liberty.output_levels(data, source)
    except liberty.LibertyError as exc:
        raise BlockError(str(exc)) from exc
    return CellModel(data["cell"], tuple(data["inputs"]), tuple(data["outputs"]),
                     {state["label"]: state["leakage_w"] for state in data["states"]}, logic)


def corner_cells(corner, results_dir=None):
    """{cell: CellModel} of the characterised cells of one corner, from the solved results."""
    listed = config.characterised().get(corner.name)
    if not listed:
        raise BlockError(f"{config.CONFIG}: no characterised cells for corner {corner.name}")
    found = {}
    for cell in listed:
        file = results.path(corner.name, cell, results_dir)
        found[cell] = cell_model(results.read(file, cell, corner, "stack"), str(file))
    return found


# MAPPED NETLIST

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    inputs: tuple            # net numbers in the cell's input order
    outputs: tuple           # (pin, net number) in the cell's output order


@dataclass(frozen=True)
class Block:
    name: str
    inputs: tuple            # bit names, most significant first, port by port
    outputs: tuple
    input_nets: tuple
    output_nets: tuple
    instances: tuple         # in topological order
    nets: int


def mapped_module(path, block=NAME, where=None):
    """(ports, cells) of one module of a Yosys JSON netlist."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: mapped netlist is missing; run make block")
    try:
        module = json.loads(path.read_text())["modules"][block]
        return module["ports"], module["cells"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as exc:
        raise BlockError(f"{where or path}: not a Yosys JSON netlist of module {block} ({exc!r})") from exc


def read_mapped(path, cells, block=NAME, where=None):
    """The mapped netlist of Yosys' JSON, checked against the cell models given."""
    ports, found = mapped_module(path, block, where)
    return netlist_of(ports, found, cells, block, where or str(path))


def _net(bit, where):
    if isinstance(bit, int) and not isinstance(bit, bool):
        return bit
    raise BlockError(f"{where} is tied to the constant {bit!r}")


def netlist_of(ports, instances, cells, block, where):
    number = {}

    def net(bit, label):
        return number.setdefault(_net(bit, f"{where}: {label}"), len(number))

    inputs, outputs, input_nets, output_nets = [], [], [], []
    drivers = {}
    for name, port in ports.items():
        bits = port.get("bits") if isinstance(port, dict) else None
        if not isinstance(bits, list) or not bits:
            raise BlockError(f"{where}: port {name} has no bits")
        names = [results.bit_name(name, index, len(bits)) for index in range(len(bits) - 1, -1, -1)]
        for bit_name, bit in zip(names, reversed(bits)):
            if port.get("direction") == "input":
                inputs.append(bit_name)
                input_nets.append(net(bit, f"input {bit_name}"))
                if input_nets[-1] in drivers:
                    raise BlockError(f"{where}: input {bit_name} shares its net with {drivers[input_nets[-1]]}")
                drivers[input_nets[-1]] = f"input {bit_name}"
            elif port.get("direction") == "output":
                outputs.append(bit_name)
                output_nets.append(net(bit, f"output {bit_name}"))
            else:
                raise BlockError(f"{where}: port {name} has direction {port.get('direction')!r}")
    if not inputs or not outputs:
        raise BlockError(f"{where}: module {block} needs inputs and outputs, found {inputs} and {outputs}")

    # INSTANCES
    pending = []
    for name, instance in instances.items():
        kind = instance.get("type") if isinstance(instance, dict) else None
        if kind not in cells:
            raise BlockError(f"{where}: instance {name} is {kind}, which is not a characterised cell")
        model = cells[kind]
        connections = instance.get("connections")
        if not isinstance(connections, dict) or set(connections) != set(model.inputs) | set(model.outputs):
            found = sorted(connections) if isinstance(connections, dict) else connections
            raise BlockError(f"{where}: instance {name} ({kind}) connects {found}, the cell has "
                             f"{sorted(model.inputs + model.outputs)}")
        for pin, bits in connections.items():
            if not isinstance(bits, list) or len(bits) != 1:
                raise BlockError(f"{where}: pin {pin} of instance {name} connects {bits!r}, not one net")
        fanin = tuple(net(connections[pin][0], f"pin {pin} of instance {name}") for pin in model.inputs)
        driven = tuple((pin, net(connections[pin][0], f"pin {pin} of instance {name}")) for pin in model.outputs)
        for pin, target in driven:
            if target in drivers:
                raise BlockError(f"{where}: pin {pin} of instance {name} drives a net that {drivers[target]} "
                                 f"drives too")
            drivers[target] = f"instance {name}"
        pending.append(Instance(name, kind, fanin, driven))

    for bit_name, target in zip(outputs, output_nets):
        if not drivers.get(target, "").startswith("instance"):
            raise BlockError(f"{where}: output {bit_name} is driven by "
                             f"{drivers.get(target, 'nothing')}, not by a cell")
    for instance in pending:
        for pin, source in zip(cells[instance.cell].inputs, instance.inputs):
            if source not in drivers:
                raise BlockError(f"{where}: pin {pin} of instance {instance.name} is on a net that nothing drives")

    # TOPOLOGICAL ORDER
    ready = set(input_nets)
    ordered = []
    while pending:
        placed = [instance for instance in pending if all(source in ready for source in instance.inputs)]
        if not placed:
            raise BlockError(f"{where}: instances {', '.join(sorted(i.name for i in pending))} form a loop")
        for instance in placed:
            ordered.append(instance)
            ready.update(target for _, target in instance.outputs)
        pending = [instance for instance in pending if instance not in placed]
    return Block(block, tuple(inputs), tuple(outputs), tuple(input_nets), tuple(output_nets), tuple(ordered),
                 len(number))


# EVALUATION

class MacroModel:
    """Leakage of a mapped block from its cells' states, exact for a whole vector and a lower bound
    for a partial one.

    A partial vector sets each primary input to 0, 1 or UNKNOWN. An instance with an unknown input
    contributes its least leakage over the states that agree with its known inputs, and an output is
    unknown unless every such state gives the same level.
    """

    def __init__(self, block, cells):
        self.block = block
        self.cells = {instance.cell: cells[instance.cell] for instance in block.instances}
        self.tables = {name: self._table(model) for name, model in self.cells.items()}
        self.steps = [(self.tables[instance.cell], instance.inputs, tuple(net for _, net in instance.outputs))
                      for instance in block.instances]

    @staticmethod
    def _table(model):
        """[(least leakage, output levels)] indexed by the base-3 code of the input values."""
        width = len(model.inputs)
        table = []
        for values in product((0, 1, UNKNOWN), repeat=width):
            labels = ["".join(str(bit) for bit in bits)
                      for bits in product(*[(value,) if value != UNKNOWN else (0, 1) for value in values])]
            least = min(model.leakage[label] for label in labels)
            levels = []
            for output in model.outputs:
                seen = {model.logic[output][label] for label in labels}
                levels.append(seen.pop() if len(seen) == 1 else UNKNOWN)
            table.append((least, tuple(levels)))
        return table

    def nets(self, values):
        """Net values and the summed leakage for input values in the order of block.inputs."""
        if len(values) != len(self.block.inputs):
            raise BlockError(f"{self.block.name}: {len(values)} input values for {len(self.block.inputs)} inputs")
        nets = [UNKNOWN] * self.block.nets
        for target, value in zip(self.block.input_nets, values):
            nets[target] = value
        total = 0.0
        for table, sources, targets in self.steps:
            code = 0
            for source in sources:
                code = code * 3 + nets[source]
            least, levels = table[code]
            total += least
            for target, level in zip(targets, levels):
                nets[target] = level
        return nets, total

    def bound(self, values):
        return self.nets(values)[1]

    def vector(self, label):
        """Leakage (W), instance states and output levels of one whole vector given as a bit string."""
        if len(label) != len(self.block.inputs) or set(label) - {"0", "1"}:
            raise BlockError(f"{self.block.name}: vector {label!r} is not {len(self.block.inputs)} bits of "
                             f"{' '.join(self.block.inputs)}")
        nets, total = self.nets([int(bit) for bit in label])
        states = {}
        for instance in self.block.instances:
            states[instance.name] = "".join(str(nets[source]) for source in instance.inputs)
        outputs = {name: nets[target] for name, target in zip(self.block.outputs, self.block.output_nets)}
        return total, states, outputs


# MAPPING

def _yosys():
    found = shutil.which("yosys")
    if not found:
        raise BlockError("yosys is not on PATH, so the block cannot be mapped")
    return found


def map_block(library, out_dir, width=WIDTH, rtl=RTL, script=SCRIPT):
    """Map the comparator onto one library with Yosys; returns (mapped JSON, mapped Verilog, log)."""
    out_dir = Path(out_dir)
    for path, what in ((rtl, "block RTL"), (script, "Yosys script"), (library, "library to map onto")):
        if not Path(path).is_file():
            raise BlockError(f"{path}: {what} is missing")
    out_dir.mkdir(parents=True, exist_ok=True)
    outputs = {name: out_dir / f"{NAME}_mapped.{name}" for name in ("json", "v")}
    fields = {"RTL": Path(rtl).resolve(), "WIDTH": width, "LIBERTY": Path(library).resolve(),
              "VERILOG": outputs["v"].resolve(), "JSON": outputs["json"].resolve()}
    try:
        text = render(Path(script).read_text(), fields, script)
    except SpiceError as exc:
        raise BlockError(str(exc)) from exc
    rendered = out_dir / Path(script).name
    rendered.write_text(text)
    for path in outputs.values():
        path.unlink(missing_ok=True)
    log = out_dir / "yosys.log"
    done = subprocess.run([_yosys(), "-q", "-l", str(log), "-s", str(rendered)], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, cwd=out_dir)
    said = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or re.search(r"^ERROR", said, re.MULTILINE):
        raise BlockError(f"{rendered}: Yosys failed (exit {done.returncode}): {said[-2000:] or 'no output'}")
    for path in outputs.values():
        if not path.is_file() or path.stat().st_size == 0:
            raise BlockError(f"{rendered}: Yosys wrote no {path.name}; see {log}")
    return outputs["json"], outputs["v"], log


# MACRO

def census(block):
    """{cell: count} of the mapped instances."""
    found = {}
    for instance in block.instances:
        found[instance.cell] = found.get(instance.cell, 0) + 1
    return dict(sorted(found.items()))


def branch_order(block):
    """The inputs paired bit by bit from the most significant, a[3] b[3] a[2] b[2] and so on."""
    position = {name: index for index, name in enumerate(block.inputs)}
    columns = [[position[name] for name in bits] for _, bits in results.bus_groups(block.inputs)]
    if len({len(column) for column in columns}) != 1:
        return list(range(len(block.inputs)))
    return [column[row] for row in range(len(columns[0])) for column in columns]


def least_vector(model, limit=search.NODE_LIMIT):
    """The search, the same search one node short of its count, and the exhaustive answer.

    The search must find the exhaustive least leakage, and one node short it must stop with a
    positive gap and no claim of a minimum.
    """
    name = model.block.name
    order = branch_order(model.block)
    found = search.branch_and_bound(model, order, limit)
    every = search.exhaustive(model)
    vector, leakage = search.least(every)
    if not found.proved:
        raise BlockError(f"{name}: the search stopped at its limit of {limit} nodes with a gap of "
                         f"{found.gap_w * 1e12:.4g} pW")
    if found.leakage_w != leakage:
        raise BlockError(f"{name}: the search found {found.vector} at {found.leakage_w * 1e12:.6g} pW, the "
                         f"exhaustive least is {vector} at {leakage * 1e12:.6g} pW")
    short = search.branch_and_bound(model, order, found.nodes - 1) if found.nodes > 1 else found
    if found.nodes > 1 and (short.proved or not short.gap_w > 0):
        raise BlockError(f"{name}: one node short ({short.nodes} of {found.nodes}) the search claims "
                         f"{'a minimum' if short.proved else 'no gap'}")
    return found, short, {"vector": vector, "leakage_w": leakage}


def macro(corner, block, cells, mapped, lef=None):
    """The macro results of one corner: every vector's leakage and states, the search and the mapping."""
    model = MacroModel(block, cells)
    rows = []
    for label in results.labels(block.inputs):
        total, states, outputs = model.vector(label)
        rows.append({"label": label, "leakage_w": total, "leakage_a": total / corner.vdd, "outputs": outputs,
                     "states": states})
    found, short, every = least_vector(model)
    sizes = liberty.lef_sizes(lef)
    area = sum(liberty.cell_area(instance.cell, sizes) for instance in block.instances)
    return {
        "schema": results.MACRO_SCHEMA,
        "block": block.name,
        "corner": corner.name,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "inputs": list(block.inputs),
        "outputs": list(block.outputs),
        "instances": {instance.name: instance.cell for instance in block.instances},
        "cells": census(block),
        "area_um2": float(area),
        "mapped": str(config.shown(mapped)),
        "vectors": rows,
        "search": found.as_dict(),
        "search_short": short.as_dict(),
        "exhaustive": every,
    }


def timed_vectors(model, labels, repeats=3):
    """Least CPU time of one vector from the macro model, over a few passes of every label."""
    best = float("inf")
    for _ in range(repeats):
        start = time.process_time()
        for label in labels:
            model.vector(label)
        best = min(best, (time.process_time() - start) / len(labels))
    return best


def mapped_cells(path):
    """{instance: (cell, connections)} of a mapped netlist, for comparing two mappings."""
    _, found = mapped_module(path)
    try:
        return {name: (cell["type"], cell["connections"]) for name, cell in found.items()}
    except (KeyError, TypeError) as exc:
        raise BlockError(f"{path}: not a Yosys JSON netlist of module {NAME} ({exc!r})") from exc


def check_mapping(corner_name, library):
    """Map the block again onto the written library, which holds the macro too, and require the same netlist."""
    first = mapped_json(corner_name)
    again, _, _ = map_block(library, folder(corner_name) / "written")
    if mapped_cells(again) != mapped_cells(first):
        raise BlockError(f"{library}: {NAME} maps to {config.shown(again)}, which differs from the netlist that "
                         f"its macro was built on ({config.shown(first)})")
    return again


def check_same_mapping(corner_names):
    """The corners' mapped netlists must be one netlist, since one LEF abstract serves them all."""
    first = corner_names[0]
    for name in corner_names[1:]:
        if mapped_cells(mapped_json(name)) != mapped_cells(mapped_json(first)):
            raise BlockError(f"{NAME} maps to one netlist at {first} ({config.shown(mapped_json(first))}) and to "
                             f"another at {name} ({config.shown(mapped_json(name))})")


# LEF ABSTRACT

def lef_text(block, lef=None):
    """A LEF abstract of the block as its cells abutted in one row: size and pins, with no shapes."""
    sizes = liberty.lef_sizes(lef)
    widths = [sizes[instance.cell][0] for instance in block.instances]
    heights = {sizes[instance.cell][1] for instance in block.instances}
    if len(heights) != 1:
        raise BlockError(f"{block.name}: its cells have the heights {sorted(heights)}, not one row height")
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {block.name}",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {sum(widths).normalize():f} BY {heights.pop().normalize():f} ;"]
    for names, direction, use in ((block.inputs, "INPUT", "SIGNAL"), (block.outputs, "OUTPUT", "SIGNAL"),
                                  (("VDD",), "INOUT", "POWER"), (("VSS",), "INOUT", "GROUND")):
        for name in names:
            lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", f"  END {name}"]
    lines += [f"END {block.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# BUILD

def build(corner_name, results_dir=None):
    """Map the block onto the corner's cells, and write its macro results; returns them."""
    corner = config.corner(corner_name)
    where = folder(corner.name)
    target = results.macro_path(corner.name, NAME, results_dir)
    target.unlink(missing_ok=True)
    library = liberty.build_library(corner.name, target=where / "cells.lib")
    mapped, _, _ = map_block(library, where)
    cells = corner_cells(corner, results_dir)
    block = read_mapped(mapped, cells, where=f"{config.shown(mapped)} at {corner.name}")
    data = macro(corner, block, cells, mapped)
    # One abstract serves every corner, as the mapping is by area alone and the areas do not change.
    results.write_output(where.parent / f"{NAME}.lef", lef_text(block))
    results.write_macro(data, target)
    return data
