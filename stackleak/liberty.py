import argparse
import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import config
from .netlist import NetlistError, read_cell

ROOT = config.ROOT
READ_SCRIPT = ROOT / "sta" / "read_lib.tcl"
MOST_INPUTS = 8
MOST_COVER_NODES = 1_000_000
MID_RAIL_BAND = 0.1          # share of VDD either side of VDD/2 that no output level may sit in
LEAKAGE_DIGITS = 6


class LibertyError(RuntimeError):
    pass


def library_name(corner_name):
    return f"stackleak_sg13g2_{corner_name}"


def build_path(corner_name):
    return config.build_dir() / "lib" / f"{library_name(corner_name)}.lib"


def committed_path(corner_name):
    return ROOT / "lib" / f"{library_name(corner_name)}.lib"


def results_path(corner_name, cell):
    return config.build_dir() / "results" / corner_name / f"{cell}.json"


# BOOLEAN EXPRESSIONS

TOKEN = re.compile(r"\s*(?:([A-Za-z_][\w\[\].]*)|([01])|([!'&*|+^()]))")


def _tokens(text):
    found, at = [], 0
    while at < len(text):
        if text[at:].strip() == "":
            break
        match = TOKEN.match(text, at)
        if not match:
            raise LibertyError(f"cannot read expression '{text}' at '{text[at:]}'")
        found.append(match.group(1) or match.group(2) or match.group(3))
        at = match.end()
    return found


def evaluate(text, values):
    """Value (0 or 1) of a Liberty expression with ! ' & * | + ^ and parentheses."""
    tokens = _tokens(text)
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take():
        nonlocal at
        if at >= len(tokens):
            raise LibertyError(f"expression '{text}' ends early")
        at += 1
        return tokens[at - 1]

    def atom():
        token = take()
        if token == "!":
            value = 1 - atom()
        elif token == "(":
            value = either()
            if take() != ")":
                raise LibertyError(f"expression '{text}' lacks a closing parenthesis")
        elif token in ("0", "1"):
            value = int(token)
        elif re.match(r"[A-Za-z_]", token):
            if token not in values:
                raise LibertyError(f"expression '{text}' names {token}, which has no value")
            value = values[token]
        else:
            raise LibertyError(f"expression '{text}' has '{token}' where a name was expected")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def unequal():
        value = atom()
        while peek() == "^":
            take()
            value ^= atom()
        return value

    def both():
        value = unequal()
        while peek() in ("&", "*"):
            take()
            value &= unequal()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    result = either()
    if at != len(tokens):
        raise LibertyError(f"expression '{text}' has '{tokens[at]}' left over")
    return result


# TRUTH TABLES AND MINIMISATION

def _primes(width, ones):
    """Prime implicants as (value, mask) pairs, mask bits being the inputs the term leaves out."""
    current = {(term, 0) for term in ones}
    primes = set()
    while current:
        merged, used = set(), set()
        ordered = sorted(current)
        for first, second in itertools.combinations(ordered, 2):
            if first[1] != second[1]:
                continue
            differ = first[0] ^ second[0]
            if differ and differ & (differ - 1) == 0:
                merged.add((first[0] & ~differ, first[1] | differ))
                used.update((first, second))
        primes |= current - used
        current = merged
    return sorted(primes)


def _covers(implicant, term):
    value, mask = implicant
    return (term & ~mask) == value


def _cost(implicants, width):
    return len(implicants), sum(width - bin(mask).count("1") for _, mask in implicants)


def _least_cover(primes, ones, width):
    """Exact least cover by branch and bound: fewest terms, then fewest literals."""
    best = [None]
    nodes = 0

    def search(chosen, left):
        nonlocal nodes
        nodes += 1
        if nodes > MOST_COVER_NODES:
            raise LibertyError(f"cover search passed {MOST_COVER_NODES} nodes on {len(ones)} minterms")
        if best[0] is not None and _cost(chosen, width) >= _cost(best[0], width):
            return
        if not left:
            best[0] = list(chosen)
            return
        term = min(left, key=lambda t: (sum(_covers(p, t) for p in primes), t))
        for prime in primes:
            if _covers(prime, term):
                search(chosen + [prime], {t for t in left if not _covers(prime, t)})

    search([], set(ones))
    return best[0]


def sum_of_products(inputs, ones):
    """Least sum of products over inputs (inputs[0] is the most significant bit of a minterm)."""
    width = len(inputs)
    if width > MOST_INPUTS:
        raise LibertyError(f"{width} inputs ({' '.join(inputs)}); the minimiser is exact up to {MOST_INPUTS}")
    ones = sorted(set(ones))
    if not ones:
        return "0"
    if len(ones) == 2 ** width:
        return "1"
    cover = _least_cover(_primes(width, ones), ones, width)
    terms = []
    for value, mask in sorted(cover, key=lambda implicant: _term_order(implicant, width)):
        literals = []
        for position, name in enumerate(inputs):
            bit = 1 << (width - 1 - position)
            if not mask & bit:
                literals.append(name if value & bit else f"!{name}")
        terms.append(literals[0] if len(literals) == 1 else "(" + "&".join(literals) + ")")
    return " | ".join(terms)


def _term_order(implicant, width):
    value, mask = implicant
    return [2 if mask >> shift & 1 else value >> shift & 1 for shift in range(width - 1, -1, -1)]


def when_of(inputs, label):
    return "&".join(name if bit == "1" else f"!{name}" for name, bit in zip(inputs, label))


# RESULTS

def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_numbers(value, where):
    if isinstance(value, dict):
        for key, part in value.items():
            _check_numbers(part, f"{where} {key}")
    elif isinstance(value, list):
        for index, part in enumerate(value):
            _check_numbers(part, f"{where}[{index}]")
    elif isinstance(value, (int, float)) and not isinstance(value, bool) and not math.isfinite(value):
        raise LibertyError(f"{where} is {value}")


def _need(data, key, kind, where):
    if key not in data:
        raise LibertyError(f"{where} lacks '{key}'")
    value = data[key]
    if kind is float:
        if not _finite(value):
            raise LibertyError(f"{where}: '{key}' is {value!r}, not a finite number")
        return float(value)
    if not isinstance(value, kind):
        raise LibertyError(f"{where}: '{key}' is {type(value).__name__}, expected {kind.__name__}")
    return value


def read_results(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: results of {cell} are missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise LibertyError(f"{path}: results of {cell} are not JSON ({exc})") from exc
    if not isinstance(data, dict):
        raise LibertyError(f"{path}: results of {cell} are not a JSON object")
    return data


def check_results(data, corner, cell, source):
    """Check one cell's results against its corner and netlist; returns them unchanged."""
    where = f"{source} ({cell})"
    if not isinstance(data, dict):
        raise LibertyError(f"{where}: results are not a mapping")
    if _need(data, "cell", str, where) != cell:
        raise LibertyError(f"{where}: holds cell {data['cell']}")
    if _need(data, "corner", str, where) != corner.name:
        raise LibertyError(f"{where}: holds corner {data['corner']}, expected {corner.name}")
    vdd = _need(data, "vdd", float, where)
    if abs(vdd - corner.vdd) > 1e-9:
        raise LibertyError(f"{where}: vdd is {vdd} V, corner {corner.name} has {corner.vdd} V")
    temp = _need(data, "temp", float, where)
    if abs(temp - corner.temp) > 1e-9:
        raise LibertyError(f"{where}: temp is {temp} C, corner {corner.name} has {corner.temp} C")

    inputs = _need(data, "inputs", list, where)
    outputs = _need(data, "outputs", list, where)
    if not inputs or not outputs or len(set(inputs + outputs)) != len(inputs) + len(outputs):
        raise LibertyError(f"{where}: inputs {inputs} and outputs {outputs} must be distinct and not empty")
    kit = read_cell(cell)
    if sorted(inputs) != sorted(kit.inputs) or sorted(outputs) != sorted(kit.outputs):
        raise LibertyError(f"{where}: pins {inputs} -> {outputs} differ from the kit netlist, "
                           f"{kit.inputs} -> {kit.outputs} ({kit.source})")
    if len(inputs) > MOST_INPUTS:
        raise LibertyError(f"{where}: {len(inputs)} inputs, more than the {MOST_INPUTS} that are minimised exactly")

    states = _need(data, "states", list, where)
    labels = ["".join(bits) for bits in itertools.product("01", repeat=len(inputs))]
    seen = {}
    for index, state in enumerate(states):
        if not isinstance(state, dict):
            raise LibertyError(f"{where}: state {index} is not a mapping")
        label = _need(state, "label", str, f"{where} state {index}")
        here = f"{where} state {label}"
        if label not in labels:
            raise LibertyError(f"{here}: label is not {len(inputs)} bits of {' '.join(inputs)}")
        if label in seen:
            raise LibertyError(f"{here}: state is listed twice")
        seen[label] = state
        _check_numbers(state, here)
        levels = _need(state, "inputs", dict, here)
        wanted = {name: int(bit) for name, bit in zip(inputs, label)}
        if levels != wanted:
            raise LibertyError(f"{here}: input levels {levels} do not match the label")
        nodes = _need(state, "nodes", dict, here)
        for name in outputs:
            _need(nodes, name, float, f"{here} nodes")
        power = _need(state, "leakage_w", float, here)
        current = _need(state, "leakage_a", float, here)
        if power <= 0:
            raise LibertyError(f"{here}: leakage_w is {power} W; leakage must be positive")
        if abs(power - vdd * current) > 1e-6 * abs(power):
            raise LibertyError(f"{here}: leakage_w {power} W is not vdd times leakage_a ({vdd * current} W)")
    missing = [label for label in labels if label not in seen]
    if missing or len(states) != 2 ** len(inputs):
        raise LibertyError(f"{where}: {len(states)} states where {len(inputs)} inputs need {2 ** len(inputs)}; "
                           f"missing {' '.join(missing) or 'none'}")
    return data


def output_levels(data, source):
    """{output: {label: 0 or 1}} from the solved output voltages."""
    vdd = float(data["vdd"])
    levels = {name: {} for name in data["outputs"]}
    for state in data["states"]:
        for name in data["outputs"]:
            volts = state["nodes"][name]
            if abs(volts - vdd / 2) <= MID_RAIL_BAND * vdd:
                raise LibertyError(f"{source} ({data['cell']}) state {state['label']}: output {name} at {volts:.4g} V "
                                   f"is within {MID_RAIL_BAND * vdd:.3g} V of mid-rail ({vdd / 2:.3g} V)")
            levels[name][state["label"]] = int(volts > vdd / 2)
    return levels


def functions_of(data, source):
    """{output: function string}, each checked against its truth table by evaluation."""
    inputs = data["inputs"]
    found = {}
    for name, table in output_levels(data, source).items():
        text = sum_of_products(inputs, [int(label, 2) for label, level in table.items() if level])
        for label, level in table.items():
            if evaluate(text, {pin: int(bit) for pin, bit in zip(inputs, label)}) != level:
                raise LibertyError(f"{source} ({data['cell']}): function {text} of {name} misses state {label}")
        found[name] = text
    return found


# LEF

def lef_path():
    return config.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def lef_sizes(path=None):
    """{macro: (width, height)} as Decimal microns from the SIZE lines of a LEF file."""
    path = Path(path) if path is not None else lef_path()
    if not path.is_file():
        raise LibertyError(f"{path}: cell LEF is missing")
    sizes, macro = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "MACRO" and len(fields) >= 2:
            macro = fields[1]
        elif fields[0] == "END" and len(fields) >= 2 and fields[1] == macro:
            macro = None
        elif fields[0] == "SIZE" and macro is not None:
            if len(fields) < 4 or fields[2] != "BY":
                raise LibertyError(f"{path}:{number}: cannot read SIZE of {macro}: {line.strip()}")
            try:
                sizes[macro] = (Decimal(fields[1]), Decimal(fields[3].rstrip(";")))
            except InvalidOperation as exc:
                raise LibertyError(f"{path}:{number}: cannot read SIZE of {macro}: {line.strip()}") from exc
    return sizes


def cell_area(cell, sizes, source="cell LEF"):
    if cell not in sizes:
        raise LibertyError(f"{source}: no SIZE for {cell}")
    width, height = sizes[cell]
    return width * height


# RENDERING

def _number(value):
    return f"{value:.{LEAKAGE_DIGITS}g}"


def _plain(value):
    return f"{value:g}"


def render_cell(data, area, functions):
    inputs, outputs = data["inputs"], data["outputs"]
    states = sorted(data["states"], key=lambda state: state["label"])
    mean = sum(state["leakage_w"] for state in states) / len(states)
    lines = [
        f"  cell ({data['cell']}) {{",
        f"    area : {area.normalize():f};",
        f"    cell_leakage_power : {_number(mean * 1e12)};",
        "    pg_pin (VDD) {",
        "      voltage_name : VDD;",
        "      pg_type : primary_power;",
        "    }",
        "    pg_pin (VSS) {",
        "      voltage_name : VSS;",
        "      pg_type : primary_ground;",
        "    }",
    ]
    for state in states:
        lines += [
            "    leakage_power () {",
            f"      when : \"{when_of(inputs, state['label'])}\";",
            f"      value : {_number(state['leakage_w'] * 1e12)};",
            "      related_pg_pin : VDD;",
            "    }",
        ]
    lines.append("    /* Leakage-only library, so input pins carry no capacitance. */")
    for name in inputs:
        lines += [
            f"    pin ({name}) {{",
            "      direction : input;",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            "    }",
        ]
    for name in outputs:
        lines += [
            f"    pin ({name}) {{",
            "      direction : output;",
            f"      function : \"{functions[name]}\";",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            "    }",
        ]
    lines.append("  }")
    return lines


def render_library(corner, cells):
    """cells: [(results, area, functions)] in library order."""
    name = library_name(corner.name)
    lines = [
        "/* Generated by stackleak (python -m stackleak.liberty) from its own ngspice runs; do not edit.",
        "   The copy in lib/ is refreshed by make lib-update. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        "  current_unit : \"1uA\";",
        "  leakage_power_unit : \"1pW\";",
        "  pulling_resistance_unit : \"1kohm\";",
        "  time_unit : \"1ns\";",
        "  voltage_unit : \"1V\";",
        "  nom_process : 1;",
        f"  nom_temperature : {_plain(corner.temp)};",
        f"  nom_voltage : {_plain(corner.vdd)};",
        "  input_threshold_pct_rise : 50;",
        "  input_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_derate_from_library : 1;",
        f"  voltage_map (VDD, {_plain(corner.vdd)});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {_plain(corner.temp)};",
        f"    voltage : {_plain(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
    ]
    for data, area, functions in cells:
        lines += render_cell(data, area, functions)
    lines.append("}")
    return "\n".join(lines) + "\n"


# WRITING

def _as_corner(corner):
    return config.corner(corner) if isinstance(corner, str) else corner


def write_library(corner, cells_results, path, readers=True, lef=None):
    """Write one corner's library from {cell: results mapping or JSON path} and return its path.

    The text goes to a temporary file beside path and replaces path only after every cell has
    been checked and, with readers set, OpenSTA and Yosys have read it.
    """
    corner = _as_corner(corner)
    path = Path(path)
    if not cells_results:
        raise LibertyError(f"{path}: no cells to write for corner {corner.name}")
    sizes = lef_sizes(lef)
    source_lef = lef if lef is not None else lef_path()
    cells = []
    for cell, given in cells_results.items():
        if isinstance(given, (str, Path)):
            source, data = str(given), read_results(given, cell)
        else:
            source, data = f"results of {cell}", given
        check_results(data, corner, cell, source)
        cells.append((data, cell_area(cell, sizes, str(source_lef)), functions_of(data, source)))
    text = render_library(corner, cells)

    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        if readers:
            check_readers(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)
    return path


# READERS

WARNING_LINE = re.compile(r"^\s*\[?(warning|error)\b.*", re.IGNORECASE | re.MULTILINE)


def _tool(name):
    found = shutil.which(name)
    if not found:
        raise LibertyError(f"{name} is not on PATH, so the library cannot be read back")
    return found


def check_readers(path):
    """Read a library with OpenSTA and Yosys; any warning or error raises with the tool's words."""
    path = Path(path).resolve()
    if not path.is_file():
        raise LibertyError(f"{path}: library is missing")
    if not READ_SCRIPT.is_file():
        raise LibertyError(f"{READ_SCRIPT}: OpenSTA read script is missing")

    env = dict(os.environ, STACKLEAK_LIBERTY=str(path))
    sta = subprocess.run([_tool("sta"), "-no_init", "-no_splash", "-exit", str(READ_SCRIPT)],
                         capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
    said = (sta.stdout + sta.stderr).strip()
    complaints = [match.group(0).strip() for match in WARNING_LINE.finditer(said)]
    if sta.returncode != 0 or complaints or "READ OK" not in said:
        raise LibertyError(f"{path}: OpenSTA did not read it cleanly (exit {sta.returncode}): "
                           + ("; ".join(complaints) or said or "no output"))

    yosys = subprocess.run([_tool("yosys"), "-q", "-p", f'read_liberty -lib "{path}"'],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    said = (yosys.stdout + yosys.stderr).strip()
    complaints = [match.group(0).strip() for match in WARNING_LINE.finditer(said)]
    if yosys.returncode != 0 or complaints:
        raise LibertyError(f"{path}: Yosys did not read it cleanly (exit {yosys.returncode}): "
                           + ("; ".join(complaints) or said or "no output"))


# COMMAND LINE

def build_library(corner_name):
    corner = config.corner(corner_name)
    listed = config.characterised()
    if corner.name not in listed or not listed[corner.name]:
        raise LibertyError(f"{config.CONFIG}: no characterised cells for corner {corner.name}")
    target = build_path(corner.name)
    # Remove the previous build first, so a failed run leaves no older library that looks current.
    if target.exists():
        target.unlink()
    results = {cell: results_path(corner.name, cell) for cell in listed[corner.name]}
    return write_library(corner, results, target)


def update_library(corner_name):
    built = build_path(corner_name)
    if not built.is_file():
        raise LibertyError(f"{built}: no built library to copy for corner {corner_name}")
    target = committed_path(corner_name)
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(built, target)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m stackleak.liberty",
                                     description="Write the leakage library of one corner from the solved states.")
    parser.add_argument("--corner", help="corner name (default from stackleak.toml)")
    parser.add_argument("--check", metavar="LIB", help="only read an existing library with OpenSTA and Yosys")
    args = parser.parse_args(argv)
    try:
        if args.check:
            check_readers(args.check)
            print(f"{args.check}: read by OpenSTA and Yosys")
            return 0
        corner_name = args.corner or config.default_corner()
        written = build_library(corner_name)
        print(f"wrote {written}")
    except (LibertyError, NetlistError, config.ConfigError) as exc:
        print(f"stackleak.liberty: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
