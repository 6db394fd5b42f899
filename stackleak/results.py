import csv
import io
import json
import math
import os
import re
from itertools import product
from pathlib import Path

from . import config, waveform

SCHEMA = 2                  # raise on any change to the fields below
SOURCES = ("stack", "ngspice")

# Signed currents of one device by mechanism, on its real terminals (A). igs and igd hold igcs and
# igcd, and channel holds the solver's shunt.
MECHANISMS = ("channel", "igs", "igd", "igcs", "igcd", "igb", "ijs", "ijd", "igisl", "igidl", "iavld", "iavls")
# Leakage of one state by what reaches a sink, each part positive as it flows to VSS or a low input (A)
COMPONENTS = ("channel", "igs", "igd", "igb", "junction")
GATE_COMPONENTS = ("igs", "igd", "igb")


class ResultsError(RuntimeError):
    pass


def gate_part(components):
    """Gate-to-source, gate-to-drain and gate-to-body parts together (A)."""
    return sum(components[name] for name in GATE_COMPONENTS)


# FIELD KINDS
# Each kind returns None for a good value, else the words that say what is wrong with it.

def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def number(value, data, label):
    return None if _finite(value) else f"is {value!r}, not a finite number"


def count(value, data, label):
    if isinstance(value, int) and not isinstance(value, bool) and value >= 0:
        return None
    return f"is {value!r}, not a count"


def text(value, data, label):
    return None if isinstance(value, str) and value else f"is {value!r}, not a name"


def names(value, data, label):
    if not isinstance(value, list) or not value or not all(isinstance(name, str) and name for name in value):
        return f"is {value!r}, not a list of names"
    twice = sorted({name for name in value if value.count(name) > 1})
    if twice:
        return f"names {', '.join(twice)} twice"
    return None


def settings(value, data, label):
    if not isinstance(value, dict) or not value:
        return f"is {value!r}, not a mapping of settings"
    for key, part in value.items():
        if not _finite(part):
            return f"{key} is {part!r}, not a finite number"
    return None


def _per_name(value, wanted):
    if not isinstance(value, dict):
        return f"is {value!r}, not a mapping"
    for name in wanted:
        if name not in value:
            return f"{name} is missing"
        if not _finite(value[name]):
            return f"{name} is {value[name]!r}"
    extra = sorted(set(value) - set(wanted))
    if extra:
        return f"holds {', '.join(extra)}, which the cell does not list"
    return None


def per_net(value, data, label):
    return _per_name(value, data["internal_nets"])


def per_input(value, data, label):
    return _per_name(value, data["inputs"])


def per_device(value, data, label):
    return _per_name(value, data["devices"])


def per_component(value, data, label):
    return _per_name(value, COMPONENTS)


def mechanisms(value, data, label):
    if not isinstance(value, dict):
        return f"is {value!r}, not a mapping"
    for device in data["devices"]:
        if device not in value:
            return f"{device} is missing"
        problem = _per_name(value[device], MECHANISMS)
        if problem:
            return f"of {device} {problem}"
    extra = sorted(set(value) - set(data["devices"]))
    if extra:
        return f"holds {', '.join(extra)}, which the cell does not list"
    return None


def share(value, data, label):
    return None if _finite(value) and value >= 0 else f"is {value!r}, not a share of the total"


def levels(value, data, label):
    wanted = {pin: int(bit) for pin, bit in zip(data["inputs"], label)}
    exact = isinstance(value, dict) and not any(isinstance(level, bool) for level in value.values())
    return None if exact and value == wanted else f"{value!r} do not match the label"


# SCHEMA

FIELDS = {
    "schema": count,
    "source": text,
    "cell": text,
    "corner": text,
    "vdd": number,
    "temp": number,
    "inputs": names,
    "outputs": names,
    "internal_nets": names,
    "devices": names,
    "states": None,                             # checked state by state
}
SOURCE_FIELDS = {
    "stack": {},
    "ngspice": {"options": settings, "run_dir": text},
}

STATE_FIELDS = {
    "label": text,
    "inputs": levels,
    "nodes": per_net,
    "i_vdd": number,
    "i_vss": number,
    "i_inputs": per_input,
    "leakage_a": number,
    "leakage_w": number,
}
SOURCE_STATE_FIELDS = {
    "stack": {"iterations": count, "method": text, "residual_a": number, "currents": mechanisms,
              "components": per_component, "gate_ratio": share},
    "ngspice": {"gate_currents": per_device},
}


# BUS BITS
# Bit names as Liberty, the flat netlist and the playback wrapper write them: a[3] for a bit of a bus.

BUS_BIT = re.compile(r"([A-Za-z_]\w*)\[(\d+)\]")


def bit_name(port, index, width):
    return f"{port}[{index}]" if width > 1 else port


def bit_index(name):
    """The bit number of a bus bit such as a[3], or None for a plain name."""
    match = BUS_BIT.fullmatch(name)
    return int(match.group(2)) if match else None


def bus_groups(names):
    """[(port, [bit names])] in order, for bit names such as a[3]; a plain name is a port of its own."""
    groups = {}
    for name in names:
        match = BUS_BIT.fullmatch(name)
        groups.setdefault(match.group(1) if match else name, []).append(name)
    return list(groups.items())


# PATHS

def folder(corner_name, given=None):
    return Path(given) if given is not None else config.build_dir() / "results" / corner_name


def path(corner_name, cell, given=None):
    return folder(corner_name, given) / f"{cell}.json"


# VALIDATOR

def _fields(mapping, wanted, where):
    missing = [key for key in wanted if key not in mapping]
    if missing:
        raise ResultsError(f"{where} lacks {', '.join(missing)}")
    unknown = sorted(set(mapping) - set(wanted))
    if unknown:
        raise ResultsError(f"{where} has unknown fields {', '.join(unknown)}")


def labels(inputs):
    return ["".join(bits) for bits in product("01", repeat=len(inputs))]


def _version(data, where, version_name, version, step):
    if data.get("schema") != version:
        found = f"schema version {data['schema']!r}" if "schema" in data else "no schema version"
        raise ResultsError(f"{where}: {found}, where this stackleak reads {version_name} {version}; run {step}")


def _apply(data, wanted, where):
    """Every field wanted is present and passes its rule, and there is no other."""
    _fields(data, wanted, where)
    for key, rule in wanted.items():
        problem = rule and rule(data[key], data, None)
        if problem:
            raise ResultsError(f"{where} {key} {problem}")


def _same_corner(data, where, corner):
    if data["corner"] != corner.name:
        raise ResultsError(f"{where}: holds corner {data['corner']}, expected {corner.name}")
    if abs(data["vdd"] - corner.vdd) > 1e-9:
        raise ResultsError(f"{where}: vdd is {data['vdd']} V, corner {corner.name} has {corner.vdd} V")
    if abs(data["temp"] - corner.temp) > 1e-9:
        raise ResultsError(f"{where}: temp is {data['temp']} C, corner {corner.name} has {corner.temp} C")


def _head(data, where, cell, corner, source, what, version_name, version, fields, source_fields, step):
    """Checks that every kind of results file shares: the mapping, its version and source, the
    fields of the file and of its source, the cell and the corner. Returns where, with the cell named, and the
    source."""
    named = cell or (data.get("cell") if isinstance(data, dict) and isinstance(data.get("cell"), str) else None)
    where = f"{where} ({named or 'no cell named'})"
    if not isinstance(data, dict):
        raise ResultsError(f"{where}: {what} are not a mapping")

    # VERSION AND SOURCE
    _version(data, where, version_name, version, step)
    kind = data.get("source")
    if kind not in SOURCES:
        raise ResultsError(f"{where}: source is {kind!r}, expected one of {', '.join(SOURCES)}")
    if source is not None and kind != source:
        raise ResultsError(f"{where}: source is {kind}, expected {source}")

    # CELL AND CORNER
    _apply(data, dict(fields, **source_fields[kind]), where)
    if cell is not None and data["cell"] != cell:
        raise ResultsError(f"{where}: holds cell {data['cell']}, expected {cell}")
    if corner is not None:
        _same_corner(data, where, corner)
    return where, kind


def check(data, where, cell=None, corner=None, source=None, partial=False):
    """Check one cell's results, model or reference, and return them unchanged.

    cell, corner and source, where given, must match the data. With partial set the states
    may be any subset of the input vectors, as in a reference rerun of a few states.
    """
    where, kind = _head(data, where, cell, corner, source, "results", "version", SCHEMA, FIELDS, SOURCE_FIELDS,
                        "make solve")

    # PINS AND NETS
    inputs, outputs, nets = data["inputs"], data["outputs"], data["internal_nets"]
    if set(inputs) & set(outputs):
        raise ResultsError(f"{where}: inputs {inputs} and outputs {outputs} share a pin")
    if set(inputs) & set(nets):
        raise ResultsError(f"{where}: inputs {inputs} appear among the internal nets {nets}")
    absent = [name for name in outputs if name not in nets]
    if absent:
        raise ResultsError(f"{where}: outputs {', '.join(absent)} are not among the internal nets {nets}")

    # STATES
    states = data["states"]
    if not isinstance(states, list) or not states:
        raise ResultsError(f"{where}: states is {states!r}, not a list of states")
    every = labels(inputs)
    state_fields = dict(STATE_FIELDS, **SOURCE_STATE_FIELDS[kind])
    seen = set()
    for index, state in enumerate(states):
        if not isinstance(state, dict):
            raise ResultsError(f"{where} state {index} is not a mapping")
        label = state.get("label")
        if label not in every:
            raise ResultsError(f"{where} state {index}: label {label!r} is not {len(inputs)} bits "
                               f"of {' '.join(inputs)}")
        here = f"{where} state {label}"
        if label in seen:
            raise ResultsError(f"{here}: state is listed twice")
        seen.add(label)
        _fields(state, state_fields, here)
        for key, rule in state_fields.items():
            problem = rule(state[key], data, label)
            if problem:
                raise ResultsError(f"{here} {key} {problem}")
        if state["leakage_w"] <= 0:
            raise ResultsError(f"{here}: leakage_w is {state['leakage_w']} W; leakage must be positive")
        expected = data["vdd"] * state["leakage_a"]
        if abs(state["leakage_w"] - expected) > 1e-6 * abs(state["leakage_w"]):
            raise ResultsError(f"{here}: leakage_w {state['leakage_w']} W is not vdd times leakage_a ({expected} W)")
        if "gate_ratio" in state_fields:
            gate = gate_part(state["components"]) / state["leakage_a"]
            if abs(state["gate_ratio"] - gate) > 1e-9 * max(abs(gate), 1e-12):
                raise ResultsError(f"{here}: gate_ratio {state['gate_ratio']} is not the gate components over "
                                   f"leakage_a ({gate})")

    missing = [label for label in every if label not in seen]
    if missing and not partial:
        raise ResultsError(f"{where}: {len(states)} states where {len(inputs)} inputs need {len(every)}; "
                           f"missing {' '.join(missing)}")
    return data


# READER AND WRITER

def _load(file, missing, garbled):
    file = Path(file)
    if not file.is_file():
        raise ResultsError(f"{file}: {missing}")
    try:
        return json.loads(file.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise ResultsError(f"{file}: garbled JSON ({garbled}: {exc})") from exc


def read(file, cell, corner=None, source=None):
    data = _load(file, f"result file is missing (results of {cell} are missing, run make solve)",
                 f"results of {cell} are not JSON")
    return check(data, str(file), cell, corner, source)


def write(data, file, partial=False):
    check(data, str(file), partial=partial)
    return write_output(file, json.dumps(data, indent=1) + "\n")


def csv_text(header, rows, footer=None):
    """A CSV table with its header, and where a footer is given a last comment line that holds it."""
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    return stream.getvalue() + (f"# {footer}\n" if footer is not None else "")


def copy_built(entries, missing, error):
    """Copy each built output to its committed path, [(corner, built, committed)], and return
    [(corner, committed)]. Nothing is copied while missing names a file not built; error is raised then."""
    if missing:
        raise error("; ".join(missing))
    return [(name, write_output(committed, Path(built).read_text())) for name, built, committed in entries]


def write_output(file, content, check_first=None):
    """Write a build output whole, or leave the file as it was.

    The text goes to a hidden file beside the target, which it replaces once written and once
    check_first, where given, passes on it. The hidden file is made by open() rather than
    mkstemp, so the output gets the mode of a normal file under the umask and not 600.
    """
    file = Path(file)
    file.parent.mkdir(parents=True, exist_ok=True)
    hidden = file.with_name(f".{file.name}.{os.getpid()}.tmp")
    try:
        with open(hidden, "w") as stream:
            stream.write(content)
        if check_first is not None:
            check_first(hidden)
        os.replace(hidden, file)
    finally:
        hidden.unlink(missing_ok=True)
    return file


# SETTLING
# One file per cell, corner and source, with every input change that was run. A net without a
# figure has null t90 and slope, never zero.

SETTLING_SCHEMA = 1
SETTLING_FIELDS = {
    **{key: FIELDS[key] for key in ("schema", "source", "cell", "corner", "vdd", "temp", "inputs", "internal_nets")},
    "edge_start_s": number,
    "edge_s": number,
    "transitions": None,                        # checked one by one
}
SETTLING_SOURCE_FIELDS = {
    "stack": {},
    "ngspice": {"options": settings},
}
SETTLING_RUN_FIELDS = {
    "stack": {"steps": count, "rejected": count},
    "ngspice": {"span_s": number, "tries": count},
}
NET_FIGURES = ("dc_before_V", "dc_after_V", "band_V", "peak_V", "t90_s", "slope_s_per_V")


def settling_path(corner_name, cell, source, given=None):
    base = Path(given) if given is not None else config.build_dir() / "results" / corner_name / "settling"
    return base / source / f"{cell}.json"


def transition_name(cell, inputs, before, after):
    return f"{cell} {'+'.join(inputs)} {before} to {after}"


def changed_pins(cell, inputs, before, after, error=ResultsError):
    """The inputs, in pin order, that differ between two state labels; no state or no change is an error."""
    for text in (before, after):
        if len(text) != len(inputs) or set(text) - {"0", "1"}:
            raise error(f"{cell}: {text!r} is not a state of {' '.join(inputs)}")
    pins = tuple(pin for pin, old, new in zip(inputs, before, after) if old != new)
    if not pins:
        raise error(f"{cell}: {before} to {after} changes no input")
    return pins


def _net_figure(figure, where):
    if not isinstance(figure, dict):
        raise ResultsError(f"{where}: figure is {figure!r}, not a mapping")
    _fields(figure, NET_FIGURES + ("due",), where)
    for key in NET_FIGURES[:4]:
        if not _finite(figure[key]):
            raise ResultsError(f"{where} {key} is {figure[key]!r}, not a finite number")
    if not isinstance(figure["due"], bool):
        raise ResultsError(f"{where} due is {figure['due']!r}, not true or false")
    band = waveform.band(figure["dc_before_V"], figure["dc_after_V"])
    if abs(figure["band_V"] - band) > 1e-12:
        raise ResultsError(f"{where}: band_V {figure['band_V']} V is not the band of its DC values ({band} V)")
    due = abs(figure["peak_V"] - figure["dc_after_V"]) >= waveform.DUE
    if figure["due"] != due:
        raise ResultsError(f"{where}: due is {figure['due']} where the peak departure is "
                           f"{(figure['peak_V'] - figure['dc_after_V']) * 1e3:.6g} mV")
    for key in NET_FIGURES[4:]:
        if figure["due"] and not _finite(figure[key]):
            raise ResultsError(f"{where} {key} is {figure[key]!r}, not a finite number, on a net with a figure")
        if not figure["due"] and figure[key] is not None:
            raise ResultsError(f"{where} {key} is {figure[key]!r} on a net without a figure, where null is written")


def check_settling(data, where, cell=None, corner=None, source=None):
    """Check one cell's settling results, model or reference, and return them unchanged."""
    where, kind = _head(data, where, cell, corner, source, "settling results", "settling version", SETTLING_SCHEMA,
                        SETTLING_FIELDS, SETTLING_SOURCE_FIELDS, "make settle")

    inputs, nets = data["inputs"], data["internal_nets"]
    transitions = data["transitions"]
    if not isinstance(transitions, list) or not transitions:
        raise ResultsError(f"{where}: transitions is {transitions!r}, not a list of transitions")
    every = labels(inputs)
    wanted = {"inputs": names, "from": text, "to": text, "wall_s": number, "nets": None,
              **SETTLING_RUN_FIELDS[kind]}
    seen = set()
    for index, transition in enumerate(transitions):
        if not isinstance(transition, dict):
            raise ResultsError(f"{where} transition {index} is not a mapping")
        _fields(transition, wanted, f"{where} transition {index}")
        for key, rule in wanted.items():
            problem = rule and rule(transition[key], data, None)
            if problem:
                raise ResultsError(f"{where} transition {index} {key} {problem}")
        before, after, changed = transition["from"], transition["to"], transition["inputs"]
        if before not in every or after not in every:
            raise ResultsError(f"{where} transition {index}: {before} to {after} are not states of {' '.join(inputs)}")
        here = f"{where} {transition_name(data['cell'], changed, before, after)}"
        flips = [pin for pin, old, new in zip(inputs, before, after) if old != new]
        if flips != changed:
            raise ResultsError(f"{here}: {before} to {after} changes {' '.join(flips) or 'no input'}, "
                               f"not {' '.join(changed)} in pin order")
        if (before, after) in seen:
            raise ResultsError(f"{here}: transition is listed twice")
        seen.add((before, after))
        figures = transition["nets"]
        if not isinstance(figures, dict):
            raise ResultsError(f"{here}: nets is {figures!r}, not a mapping")
        _fields(figures, nets, here)
        for net in nets:
            _net_figure(figures[net], f"{here} net {net}")
    return data


def read_settling(file, cell, corner=None, source=None):
    data = _load(file, f"settling results of {cell} are missing (run make settle)",
                 f"settling results of {cell} are not JSON")
    return check_settling(data, str(file), cell, corner, source)


def write_settling(data, file):
    check_settling(data, str(file))
    return write_output(file, json.dumps(data, indent=1) + "\n")


# MACRO
# One file per block and corner: every standby vector with the state of each instance, and the
# least-leakage search beside the exhaustive answer.

MACRO_SCHEMA = 1
MACRO_FIELDS = {
    "schema": count,
    "block": text,
    "corner": text,
    "vdd": number,
    "temp": number,
    "inputs": names,
    "outputs": names,
    "instances": None,                          # {instance: cell}
    "cells": None,                              # {cell: count}
    "area_um2": number,
    "mapped": text,
    "vectors": None,                            # checked vector by vector
    "search": None,
    "search_short": None,
    "exhaustive": None,
}
VECTOR_FIELDS = ("label", "leakage_w", "leakage_a", "outputs", "states")
SEARCH_FIELDS = ("vector", "leakage_w", "nodes", "evaluations", "limit", "proved", "floor_w", "gap_w")


def macro_path(corner_name, block, given=None):
    return folder(corner_name, given) / f"{block}.json"


def _search(value, where):
    if not isinstance(value, dict):
        raise ResultsError(f"{where} is {value!r}, not a search result")
    _fields(value, SEARCH_FIELDS, where)
    for key in ("leakage_w", "floor_w", "gap_w"):
        if not _finite(value[key]):
            raise ResultsError(f"{where} {key} is {value[key]!r}, not a finite number")
    for key in ("nodes", "evaluations", "limit"):
        if count(value[key], None, None):
            raise ResultsError(f"{where} {key} is {value[key]!r}, not a count")
    if not isinstance(value["proved"], bool):
        raise ResultsError(f"{where} proved is {value['proved']!r}, not true or false")


def check_macro(data, where, block=None, corner=None):
    """Check one block's macro results and return them unchanged."""
    if not isinstance(data, dict):
        raise ResultsError(f"{where}: macro results are not a mapping")
    _version(data, where, "macro version", MACRO_SCHEMA, "make block")
    _apply(data, MACRO_FIELDS, where)
    if block is not None and data["block"] != block:
        raise ResultsError(f"{where}: holds block {data['block']}, expected {block}")
    if corner is not None:
        _same_corner(data, where, corner)

    # INSTANCES
    instances, cells = data["instances"], data["cells"]
    if not isinstance(instances, dict) or not instances or not all(
            isinstance(cell, str) and cell for cell in instances.values()):
        raise ResultsError(f"{where} instances is {instances!r}, not a mapping of instance to cell")
    tally = {}
    for cell in instances.values():
        tally[cell] = tally.get(cell, 0) + 1
    if cells != tally:
        raise ResultsError(f"{where} cells {cells!r} do not count the instances ({tally})")

    # VECTORS
    every = labels(data["inputs"])
    rows = data["vectors"]
    if not isinstance(rows, list) or [row.get("label") if isinstance(row, dict) else None for row in rows] != every:
        raise ResultsError(f"{where}: vectors are not the {len(every)} vectors of {' '.join(data['inputs'])} "
                           f"in counting order")
    for row in rows:
        here = f"{where} vector {row['label']}"
        _fields(row, VECTOR_FIELDS, here)
        if not _finite(row["leakage_w"]) or row["leakage_w"] <= 0:
            raise ResultsError(f"{here}: leakage_w is {row['leakage_w']!r}; leakage must be positive and finite")
        if not _finite(row["leakage_a"]) or abs(row["leakage_w"] - data["vdd"] * row["leakage_a"]) > \
                1e-6 * row["leakage_w"]:
            raise ResultsError(f"{here}: leakage_w {row['leakage_w']} W is not vdd times leakage_a "
                               f"({row['leakage_a']!r} A)")
        outputs = row["outputs"]
        if (not isinstance(outputs, dict) or set(outputs) != set(data["outputs"])
                or not all(level in (0, 1) and not isinstance(level, bool) for level in outputs.values())):
            raise ResultsError(f"{here}: outputs {outputs!r} are not a level of each of {data['outputs']}")
        if not isinstance(row["states"], dict) or set(row["states"]) != set(instances):
            raise ResultsError(f"{here}: states do not name every instance")

    # SEARCH
    _search(data["search"], f"{where} search")
    _search(data["search_short"], f"{where} search_short")
    least = data["exhaustive"]
    if not isinstance(least, dict) or set(least) != {"vector", "leakage_w"} or least["vector"] not in every \
            or not _finite(least["leakage_w"]):
        raise ResultsError(f"{where} exhaustive is {least!r}, not a vector and its leakage")
    return data


def read_macro(file, block, corner=None):
    data = _load(file, f"macro results of {block} are missing (run make block)",
                 f"macro results of {block} are not JSON")
    return check_macro(data, str(file), block, corner)


def write_macro(data, file):
    check_macro(data, str(file))
    return write_output(file, json.dumps(data, indent=1) + "\n")
