import itertools
import os
import re
import shutil
import subprocess
from decimal import Decimal, InvalidOperation
from pathlib import Path

from . import config, results

ROOT = config.ROOT
READ_SCRIPT = ROOT / "sta" / "read_lib.tcl"
MOST_INPUTS = 8
MOST_COVER_NODES = 1_000_000
MID_RAIL_BAND = 0.1          # share of VDD either side of VDD/2 that no output level may sit in
LEAKAGE_DIGITS = 6
COMMAND = "python -m stackleak.cli lib"     # no -j or other per-run arguments, as lib/ is diffed against a build


class LibertyError(RuntimeError):
    pass


def library_name(corner_name):
    return f"stackleak_sg13g2_{corner_name}"


def build_path(corner_name):
    return config.build_dir() / "lib" / f"{library_name(corner_name)}.lib"


def committed_path(corner_name):
    return ROOT / "lib" / f"{library_name(corner_name)}.lib"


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


# OUTPUT FUNCTIONS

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

def number(value):
    """A leakage figure as the library prints it, and the leakage report with it."""
    return f"{value:.{LEAKAGE_DIGITS}g}"


def _plain(value):
    return f"{value:g}"


def cell_head(name, area, mean_w):
    """The opening lines of a cell group: area, mean leakage and the two pg pins."""
    return [
        f"  cell ({name}) {{",
        f"    area : {area};",
        f"    cell_leakage_power : {number(mean_w * 1e12)};",
        "    pg_pin (VDD) {",
        "      voltage_name : VDD;",
        "      pg_type : primary_power;",
        "    }",
        "    pg_pin (VSS) {",
        "      voltage_name : VSS;",
        "      pg_type : primary_ground;",
        "    }",
    ]


def leakage_groups(inputs, rows):
    """One leakage_power group per (label, W), with its when over the inputs."""
    lines = []
    for label, watts in rows:
        lines += [
            "    leakage_power () {",
            f"      when : \"{when_of(inputs, label)}\";",
            f"      value : {number(watts * 1e12)};",
            "      related_pg_pin : VDD;",
            "    }",
        ]
    return lines


def signal_pin(group, direction, function=None, bus=None):
    lines = [f"    {group} {{"]
    if bus:
        lines.append(f"      bus_type : {bus};")
    lines.append(f"      direction : {direction};")
    if function is not None:
        lines.append(f"      function : \"{function}\";")
    return lines + ["      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]


def render_cell(data, area, functions):
    inputs, outputs = data["inputs"], data["outputs"]
    states = sorted(data["states"], key=lambda state: state["label"])
    mean = sum(state["leakage_w"] for state in states) / len(states)
    lines = cell_head(data["cell"], f"{area.normalize():f}", mean)
    lines += leakage_groups(inputs, [(state["label"], state["leakage_w"]) for state in states])
    lines.append("    /* Leakage-only library, so input pins carry no capacitance. */")
    for name in inputs:
        lines += signal_pin(f"pin ({name})", "input")
    for name in outputs:
        lines += signal_pin(f"pin ({name})", "output", functions[name])
    lines.append("  }")
    return lines


def bus_type(width):
    return f"bus{width}"


def macro_functions(data):
    """{output: function string} of a macro, each checked at every vector."""
    inputs = data["inputs"]
    found = {}
    for name in data["outputs"]:
        ones = [int(row["label"], 2) for row in data["vectors"] if row["outputs"][name]]
        text = sum_of_products(inputs, ones)
        for row in data["vectors"]:
            values = {pin: int(bit) for pin, bit in zip(inputs, row["label"])}
            if evaluate(text, values) != row["outputs"][name]:
                raise LibertyError(f"macro {data['block']}: function {text} of {name} misses vector {row['label']}")
        found[name] = text
    return found


def render_macro(data, functions):
    rows = data["vectors"]
    mean = sum(row["leakage_w"] for row in rows) / len(rows)
    lines = cell_head(data["block"], repr(data["area_um2"]), mean)
    lines += leakage_groups(data["inputs"], [(row["label"], row["leakage_w"]) for row in rows])
    for port, bits in results.bus_groups(data["inputs"]):
        if len(bits) > 1:
            lines += signal_pin(f"bus ({port})", "input", bus=bus_type(len(bits)))
        else:
            lines += signal_pin(f"pin ({port})", "input")
    for name in data["outputs"]:
        lines += signal_pin(f"pin ({name})", "output", functions[name])
    lines.append("  }")
    return lines


def render_library(corner, cells, macros=()):
    """cells: [(results, area, functions)] in library order; macros: [(macro results, functions)] after them."""
    name = library_name(corner.name)
    lines = [
        f"/* Generated by stackleak ({COMMAND}) from its own ngspice runs; do not edit.",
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
    widths = sorted({len(bits) for data, _ in macros for _, bits in results.bus_groups(data["inputs"]) if len(bits) > 1})
    for width in widths:
        lines += [
            f"  type ({bus_type(width)}) {{",
            "    base_type : array;",
            "    data_type : bit;",
            f"    bit_width : {width};",
            f"    bit_from : {width - 1};",
            "    bit_to : 0;",
            "    downto : true;",
            "  }",
        ]
    for data, area, functions in cells:
        lines += render_cell(data, area, functions)
    for data, functions in macros:
        lines += render_macro(data, functions)
    lines.append("}")
    return "\n".join(lines) + "\n"


# WRITING

def _as_corner(corner):
    return config.corner(corner) if isinstance(corner, str) else corner


def write_library(corner, cells_results, path, readers=True, lef=None, macros=()):
    """Write one corner's library from {cell: results mapping or JSON path} and macro results, and return its path.

    The library replaces path only after every cell has been checked and, with readers set,
    OpenSTA and Yosys have read it.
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
            source, data = str(given), results.read(given, cell, corner, "stack")
        else:
            source = f"results of {cell}"
            data = results.check(given, source, cell, corner, "stack")
        if len(data["inputs"]) > MOST_INPUTS:
            raise LibertyError(f"{source} ({cell}): {len(data['inputs'])} inputs, more than the {MOST_INPUTS} "
                               f"that are minimised exactly")
        cells.append((data, cell_area(cell, sizes, str(source_lef)), functions_of(data, source)))
    written = []
    for given in macros:
        if isinstance(given, (str, Path)):
            data = results.read_macro(given, Path(given).stem, corner)
        else:
            data = results.check_macro(given, f"macro results of {given.get('block')}", corner=corner)
        written.append((data, macro_functions(data)))
    text = render_library(corner, cells, written)
    return results.write_output(path, text, check_readers if readers else None)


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


# BUILD AND UPDATE

def build_library(corner_name, macros=(), target=None):
    """The corner's library of its characterised cells and the macros named, at target or build_path."""
    corner = config.corner(corner_name)
    listed = config.characterised()
    if corner.name not in listed or not listed[corner.name]:
        raise LibertyError(f"{config.CONFIG}: no characterised cells for corner {corner.name}")
    target = Path(target) if target is not None else build_path(corner.name)
    # Remove the previous build first, so a failed run leaves no older library that looks current.
    target.unlink(missing_ok=True)
    found = {cell: results.path(corner.name, cell) for cell in listed[corner.name]}
    return write_library(corner, found, target, macros=[results.macro_path(corner.name, name) for name in macros])


def update_library(corner_name):
    built = build_path(corner_name)
    if not built.is_file():
        raise LibertyError(f"{built}: no built library to copy for corner {corner_name}; run make lib")
    return results.write_output(committed_path(corner_name), built.read_text())
