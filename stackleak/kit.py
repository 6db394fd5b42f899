import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import config, liberty, proof, results

MEDIAN_BOUND = 0.40          # of the median |error| over every paired state
HEADER = ("cell", "when", "stackleak_pW", "kit_pW", "error_pct")

# Signed error in percent. Each bin holds its lower edge and not its upper one, and the last is open.
# The bins are narrow near zero, where the tt states lie, and a leakage of zero on our side is -100 %.
BIN_EDGES = (-100, -40, -20, -10, -5, 0, 5, 10, 20, 40, 100, 200)

UNIT = re.compile(r"(1|10|100)([munpf]?)W")
PREFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}
DIRECTIONS = ("input", "output")


class KitError(RuntimeError):
    pass


# PATHS

def kit_path(corner):
    corner = config.corner(corner) if isinstance(corner, str) else corner
    try:
        root = config.kit_root()
    except config.ConfigError as exc:
        raise KitError(str(exc)) from exc
    path = root / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner.kit_table}.lib"
    if not path.is_file():
        raise KitError(f"{path}: kit Liberty table {corner.kit_table} of corner {corner.name} is missing")
    return path


def shown(path):
    """A kit path as reports show it, under $PDK_ROOT where it lies there."""
    root = os.environ.get("PDK_ROOT")
    if root:
        try:
            return f"$PDK_ROOT/{Path(path).resolve().relative_to(Path(root).resolve())}"
        except ValueError:
            pass
    return config.shown(path)


def paths(corner_name, folder=None):
    folder = Path(folder) if folder is not None else config.build_dir() / "reports"
    return tuple(folder / f"kit_{corner_name}.{suffix}" for suffix in ("md", "csv", "svg"))


def committed_paths(corner_name):
    folder = config.ROOT / "reports"
    return folder / f"kit_{corner_name}.md", folder / f"kit_{corner_name}.csv"


# LIBERTY TOKENS

TOKENS = re.compile(r"""
    (?P<space>[ \t\r\n]+|\\[ \t]*\r?\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")
  | (?P<mark>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
  | (?P<bad>/\*|"|.)
""", re.VERBOSE | re.DOTALL)
CONTINUATION = re.compile(r"\\\r?\n")


def tokens(text, path):
    """(kind, text, line) of every word, string and mark; strings come without their quotes."""
    found, line = [], 1
    for match in TOKENS.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "bad":
            what = {"/*": "an unclosed comment", '"': "an unclosed string"}.get(value, f"'{value}'")
            raise KitError(f"{path}:{line}: cannot read {what}")
        if kind == "string":
            found.append(("string", CONTINUATION.sub("", value[1:-1]), line))
        elif kind in ("mark", "word"):
            found.append((value if kind == "mark" else "word", value, line))
        line += value.count("\n")
    return found


# LIBERTY GROUPS

@dataclass
class Group:
    kind: str
    names: list
    line: int
    simple: dict = field(default_factory=dict)       # name: [(value, line)]
    groups: list = field(default_factory=list)


def parse(text, path):
    """The library group of a Liberty text, with its simple attributes and nested groups.

    Complex attributes are read for their syntax and then dropped, as the pairing needs none.
    """
    found = tokens(text, path)
    at = 0

    def fail(message):
        line = found[at][2] if at < len(found) else (found[-1][2] if found else 1)
        raise KitError(f"{path}:{line}: {message}")

    def take(*kinds):
        nonlocal at
        if at >= len(found):
            fail(f"file ends where {' or '.join(kinds)} was expected")
        if found[at][0] not in kinds:
            fail(f"'{found[at][1]}' where {' or '.join(kinds)} was expected")
        at += 1
        return found[at - 1]

    def arguments():
        take("(")
        names = []
        if at < len(found) and found[at][0] == ")":
            take(")")
            return names
        while True:
            names.append(take("word", "string")[1])
            if take(",", ")")[0] == ")":
                return names

    def body(group):
        while True:
            if at >= len(found):
                fail(f"{group.kind} group of line {group.line} is not closed")
            if found[at][0] == "}":
                take("}")
                return group
            _, name, line = take("word")
            if at < len(found) and found[at][0] == ":":
                take(":")
                value = take("word", "string")[1]
                take(";")
                group.simple.setdefault(name, []).append((value, line))
                continue
            names = arguments()
            if take("{", ";")[0] == "{":
                group.groups.append(body(Group(name, names, line)))

    if not found:
        raise KitError(f"{path}: holds no Liberty")
    _, name, line = take("word")
    if name != "library":
        fail(f"'{name}' where the library group was expected")
    library = Group(name, arguments(), line)
    take("{")
    body(library)
    if at < len(found):
        fail(f"'{found[at][1]}' after the end of the library")
    return library


# LIBRARY CONTENTS

@dataclass(frozen=True)
class Pin:
    name: str
    direction: str           # None where the pin gives none
    function: str            # None where the pin gives none
    line: int


@dataclass(frozen=True)
class Leakage:
    when: str                # None for the cell's default
    value_w: float
    line: int


@dataclass(frozen=True)
class Cell:
    name: str
    line: int
    pins: dict               # name: Pin, in file order
    states: list             # Leakage groups with a when
    defaults: list           # Leakage groups without one
    buses: list              # lines of bus and bundle groups, whose pins are not read


@dataclass(frozen=True)
class Library:
    path: Path
    name: str
    unit_w: float
    nom_voltage: float
    cells: dict              # name: Cell, in file order


def _single(group, name, path, where, required=True):
    listed = group.simple.get(name, [])
    if len(listed) > 1:
        raise KitError(f"{path}:{listed[1][1]}: {where} gives {name} twice (first at line {listed[0][1]})")
    if not listed:
        if required:
            raise KitError(f"{path}:{group.line}: {where} gives no {name}")
        return None, None
    return listed[0]


def leakage_unit(group, path):
    value, line = _single(group, "leakage_power_unit", path, "library", required=False)
    if value is None:
        raise KitError(f"{path}: library gives no leakage_power_unit")
    match = UNIT.fullmatch(value.strip())
    if not match:
        raise KitError(f"{path}:{line}: unknown leakage_power_unit '{value}'")
    return int(match.group(1)) * PREFIXES[match.group(2)]


def _number(value, line, path, where):
    try:
        number = float(value)
    except ValueError:
        raise KitError(f"{path}:{line}: {where} is '{value}', not a number") from None
    if not math.isfinite(number):
        raise KitError(f"{path}:{line}: {where} is {value}")
    return number


def read_cell(group, unit, path):
    if len(group.names) != 1:
        raise KitError(f"{path}:{group.line}: cell group names {len(group.names)} cells")
    name = group.names[0]
    pins, states, defaults, buses = {}, [], [], []
    for inner in group.groups:
        if inner.kind == "pin":
            for pin in inner.names:
                if pin in pins:
                    raise KitError(f"{path}:{inner.line}: cell {name} gives pin {pin} twice "
                                   f"(first at line {pins[pin].line})")
                direction = _single(inner, "direction", path, f"pin {pin} of {name}", required=False)[0]
                function = _single(inner, "function", path, f"pin {pin} of {name}", required=False)[0]
                pins[pin] = Pin(pin, direction, function, inner.line)
        elif inner.kind in ("bus", "bundle"):
            buses.append(inner.line)
        elif inner.kind == "leakage_power":
            where = f"leakage_power group of {name}"
            value, line = _single(inner, "value", path, where)
            value = _number(value, line, path, f"leakage of {name}")
            if value < 0:
                raise KitError(f"{path}:{line}: leakage of {name} is {value}, below zero")
            when = _single(inner, "when", path, where, required=False)[0]
            (states if when is not None else defaults).append(Leakage(when, value * unit, inner.line))
    return Cell(name, group.line, pins, states, defaults, buses)


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f"{path}: Liberty file is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise KitError(f"{path}: cannot read it ({exc})") from exc
    group = parse(text, path)
    if len(group.names) != 1:
        raise KitError(f"{path}:{group.line}: library group names {len(group.names)} libraries")
    unit = leakage_unit(group, path)
    value, line = _single(group, "nom_voltage", path, "library")
    voltage = _number(value, line, path, "nom_voltage")
    cells = {}
    for inner in group.groups:
        if inner.kind != "cell":
            continue
        cell = read_cell(inner, unit, path)
        if cell.name in cells:
            raise KitError(f"{path}:{cell.line}: cell {cell.name} is given twice (first at line "
                           f"{cells[cell.name].line})")
        cells[cell.name] = cell
    if not cells:
        raise KitError(f"{path}: library {group.names[0]} holds no cells")
    return Library(path, group.names[0], unit, voltage, cells)


# PAIRING

def _value(text, values, path, line, where):
    try:
        return liberty.evaluate(text, values)
    except liberty.LibertyError as exc:
        raise KitError(f"{path}:{line}: {where}: {exc}") from exc


def _ports(cell, path):
    if cell.buses:
        raise KitError(f"{path}:{cell.buses[0]}: cell {cell.name} has bus or bundle pins, which are not read")
    ports = {direction: [] for direction in DIRECTIONS}
    for pin in cell.pins.values():
        if pin.direction not in DIRECTIONS:
            given = f"direction {pin.direction}" if pin.direction else "no direction"
            raise KitError(f"{path}:{pin.line}: pin {pin.name} of {cell.name} has {given}, "
                           f"expected input or output")
        if pin.direction == "output" and not pin.function:
            raise KitError(f"{path}:{pin.line}: output {pin.name} of {cell.name} has no function")
        ports[pin.direction].append(pin)
    if not ports["input"] or not ports["output"]:
        raise KitError(f"{path}:{cell.line}: cell {cell.name} needs input and output pins")
    if not cell.states:
        raise KitError(f"{path}:{cell.line}: cell {cell.name} has no leakage_power group with a when")
    if len(cell.defaults) > 1:
        raise KitError(f"{path}:{cell.defaults[1].line}: cell {cell.name} has {len(cell.defaults)} "
                       f"leakage_power groups without a when")
    return ports["input"], ports["output"]


def _group_text(group):
    return f"\"{group.when}\" (line {group.line})"


def _holding(cell, values, path, vector, side):
    found = [group for group in cell.states
             if _value(group.when, values, path, group.line, f"when of {cell.name}")]
    if len(found) != 1:
        held = ", ".join(_group_text(group) for group in found) or "no group"
        raise KitError(f"{path}: {cell.name} input vector {vector}: {len(found)} {side} leakage groups hold "
                       f"where exactly one must ({held})")
    return found[0]


def _unused(cell, used, path, side):
    for group in cell.states:
        if id(group) not in used:
            raise KitError(f"{path}:{group.line}: {side} leakage group {_group_text(group)} of {cell.name} "
                           f"holds at no input vector")


def pair_cell(ours, theirs, our_path, kit_file):
    """One row per input vector: {cell, label, when, ours_w, kit_w, kit_when, error}."""
    our_inputs, our_outputs = _ports(ours, our_path)
    kit_inputs, kit_outputs = _ports(theirs, kit_file)
    inputs = [pin.name for pin in our_inputs]
    for kind, mine, kits in (("input", our_inputs, kit_inputs), ("output", our_outputs, kit_outputs)):
        if {pin.name for pin in mine} != {pin.name for pin in kits}:
            raise KitError(f"{ours.name}: {kind} pins {sorted(pin.name for pin in mine)} in {our_path} differ "
                           f"from {sorted(pin.name for pin in kits)} in {kit_file}")
    kit_functions = {pin.name: pin for pin in kit_outputs}

    rows, used_ours, used_kit = [], set(), set()
    for label in results.labels(inputs):
        values = {pin: int(bit) for pin, bit in zip(inputs, label)}
        vector = f"{label} ({liberty.when_of(inputs, label)})"
        levels = {}
        for pin in our_outputs:
            kit_pin = kit_functions[pin.name]
            level = _value(kit_pin.function, values, kit_file, kit_pin.line, f"function of {ours.name} {pin.name}")
            own = _value(pin.function, values, our_path, pin.line, f"function of {ours.name} {pin.name}")
            if own != level:
                raise KitError(f"{ours.name} pin {pin.name} at input vector {vector}: our function "
                               f"\"{pin.function}\" gives {own}, the kit's \"{kit_pin.function}\" gives {level}")
            levels[pin.name] = level
        every = {**values, **levels}
        kit_group = _holding(theirs, every, kit_file, vector, "kit")
        our_group = _holding(ours, every, our_path, vector, "our")
        used_kit.add(id(kit_group))
        used_ours.add(id(our_group))
        rows.append({"cell": ours.name, "label": label, "when": liberty.when_of(inputs, label),
                     "ours_w": our_group.value_w, "kit_w": kit_group.value_w, "kit_when": kit_group.when,
                     "error": relative_error(our_group.value_w, kit_group.value_w)})
    _unused(theirs, used_kit, kit_file, "kit")
    _unused(ours, used_ours, our_path, "our")
    return rows


def pair(ours, theirs, own=()):
    """Rows of every cell of our library, in library order, against the kit library.

    The cells named in own (our macros) have no kit counterpart and are passed over; any other
    cell that the kit lacks is an error.
    """
    rows = []
    for name, cell in ours.cells.items():
        if name in own:
            continue
        if name not in theirs.cells:
            raise KitError(f"{ours.path}:{cell.line}: cell {name} is not in the kit library {theirs.path}")
        rows += pair_cell(cell, theirs.cells[name], ours.path, theirs.path)
    return rows


# FIGURES

def relative_error(ours, kit):
    # A kit state of zero leakage counts as an infinite error against any leakage of ours, so it
    # still weighs in the median, and as none where ours is zero as well.
    if kit == 0:
        return 0.0 if ours == 0 else math.copysign(math.inf, ours)
    return (ours - kit) / kit


def median(values):
    ordered = sorted(values)
    if not ordered:
        raise KitError("no paired states to take a median of")
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle]) / 2


def worst(rows):
    """The row of the largest |error|; the first in row order among equals."""
    chosen = None
    for row in rows:
        if chosen is None or abs(row["error"]) > abs(chosen["error"]):
            chosen = row
    return chosen


def missed(value, bound=MEDIAN_BOUND):
    return value > bound


def bin_labels():
    labels = [f"{low} to {high} %" for low, high in zip(BIN_EDGES, BIN_EDGES[1:])]
    return labels + [f"{BIN_EDGES[-1]} % and up"]


def histogram(errors):
    """Count of signed errors per bin of BIN_EDGES.

    Neither side holds a negative leakage, so no error can lie under -100 %, and one that does
    is an error of the caller.
    """
    counts = [0] * len(BIN_EDGES)
    for error in errors:
        if math.isnan(error) or error < BIN_EDGES[0] / 100:
            raise KitError(f"error {error * 100} % lies under the first bin edge of {BIN_EDGES[0]} %")
        counts[sum(1 for edge in BIN_EDGES if error >= edge / 100) - 1] += 1
    return counts


def cell_summaries(rows):
    summaries = []
    for cell in dict.fromkeys(row["cell"] for row in rows):
        own = [row for row in rows if row["cell"] == cell]
        summaries.append({"cell": cell, "count": len(own), "median": median([abs(row["error"]) for row in own]),
                          "worst": worst(own)})
    return summaries


# TEXT

def percent(error, sign=False):
    if math.isinf(error):
        return ("+inf" if error > 0 else "-inf") if sign else "inf"
    return f"{error * 100:{'+' if sign else ''}.2f} %"


def csv_text(rows, footer):
    table = [[row["cell"], row["when"], liberty.number(row["ours_w"] * 1e12), liberty.number(row["kit_w"] * 1e12),
              "inf" if math.isinf(row["error"]) else f"{row['error'] * 100:.4f}"] for row in rows]
    return results.csv_text(HEADER, table, footer)


def _state_text(row):
    return (f"{row['cell']} `{row['when']}` ({percent(row['error'], True)}, {liberty.number(row['ours_w'] * 1e12)} pW "
            f"against {liberty.number(row['kit_w'] * 1e12)} pW)")


def markdown_text(corner, rows, figure, counts, sources, footer, own=()):
    our_path, kit_file = sources
    note = proof.kit_table_note(corner) or f"The kit table {corner.kit_table} is at the temperature of this corner."
    verdict = "MISS" if missed(figure) else "PASS"
    top = worst(rows)
    lines = [
        f"# Kit leakage at {corner.name}",
        "",
        f"We pair every input state of our library with the kit's `leakage_power` group that holds at the same "
        f"input vector, with the outputs resolved through the kit pin's `function`, since many kit `when` "
        f"strings name the output. Each side's values are converted to watts by its own `leakage_power_unit`. "
        f"The error of a state is (ours - kit) / kit, and the corner's figure is the median of its magnitude "
        f"over every paired state, which must not exceed {MEDIAN_BOUND * 100:g} %.",
        "",
        f"Our library is `{config.shown(our_path)}` and the kit library is `{shown(kit_file)}`. {note}",
        "",
        *([f"Our library also holds {', '.join(own)}, our own macro, which has no counterpart in the kit's library "
           f"and is not compared.", ""] if own else []),
        "| figure | value |",
        "|---|---|",
        f"| median of the error magnitude | {percent(figure)} |",
        f"| bound | {MEDIAN_BOUND * 100:g} % |",
        f"| verdict | {verdict} |",
        f"| paired states | {len(rows)} |",
        f"| worst state | {_state_text(top)} |",
        "",
        "## Cells",
        "",
        "| cell | states | median of the error magnitude | worst state | worst error | ours (pW) | kit (pW) |",
        "|---|---:|---:|---|---:|---:|---:|",
    ]
    for summary in cell_summaries(rows):
        row = summary["worst"]
        lines.append(f"| {summary['cell']} | {summary['count']} | {percent(summary['median'])} | `{row['when']}` | "
                     f"{percent(row['error'], True)} | {liberty.number(row['ours_w'] * 1e12)} | "
                     f"{liberty.number(row['kit_w'] * 1e12)} |")
    lines += [
        "",
        "## Histogram",
        "",
        f"The signed errors are counted in bins with edges at {', '.join(map(str, BIN_EDGES[:-1]))} and "
        f"{BIN_EDGES[-1]} %, the last bin being open. Each bin holds its lower edge. The same counts are drawn "
        f"in the SVG file beside this report.",
        "",
        "| signed error | states |",
        "|---|---:|",
    ]
    lines += [f"| {label} | {count} |" for label, count in zip(bin_labels(), counts)]
    lines += [
        "",
        f"The CSV file beside this report holds every state under the header `{','.join(HEADER)}`, with values in "
        f"pW. Its last line is a comment starting with `#` that names the command and commit.",
        "",
        footer,
        "",
    ]
    return "\n".join(lines)


def _escape(text):
    return text.replace("&", "&amp;").replace("<", "&lt;").replace(">", "&gt;")


def svg_text(corner, counts, figure, footer):
    width, height = 720, 400
    left, right, top, bottom = 60, 20, 50, 80
    plot_width, plot_height = width - left - right, height - top - bottom
    tallest = max(max(counts), 1)
    slot = plot_width / len(counts)
    parts = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" '
        f'viewBox="0 0 {width} {height}" font-family="sans-serif" font-size="12">',
        f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>',
        f'<text x="{width / 2:g}" y="24" text-anchor="middle" font-size="15">'
        f'{_escape(f"Signed error against the kit at {corner.name}, median {percent(figure)}")}</text>',
        f'<line x1="{left}" y1="{top + plot_height}" x2="{left + plot_width}" y2="{top + plot_height}" '
        f'stroke="black"/>',
        f'<line x1="{left}" y1="{top}" x2="{left}" y2="{top + plot_height}" stroke="black"/>',
        f'<text x="16" y="{top + plot_height / 2:g}" text-anchor="middle" '
        f'transform="rotate(-90 16 {top + plot_height / 2:g})">states</text>',
        f'<text x="{left + plot_width / 2:g}" y="{height - 36}" text-anchor="middle">signed error (%), '
        f'bins of unequal width</text>',
    ]
    for place, (count, label) in enumerate(zip(counts, bin_labels())):
        bar = plot_height * count / tallest
        x = left + place * slot
        parts.append(f'<rect x="{x + 4:.1f}" y="{top + plot_height - bar:.1f}" width="{slot - 8:.1f}" '
                     f'height="{bar:.1f}" fill="steelblue" class="bar"><title>{_escape(label)}: {count}</title></rect>')
        parts.append(f'<text x="{x + slot / 2:.1f}" y="{top + plot_height - bar - 4:.1f}" '
                     f'text-anchor="middle">{count}</text>')
        parts.append(f'<text x="{x:.1f}" y="{top + plot_height + 16}" text-anchor="middle">{BIN_EDGES[place]}</text>')
    parts.append(f'<text x="{left + plot_width:.1f}" y="{top + plot_height + 16}" text-anchor="middle">∞</text>')
    parts.append(f'<text x="{left}" y="{height - 12}" font-size="10">{_escape(footer)}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


# COMPARISON

def compare(corner_name, command, library=None, kit_library=None, report_folder=None, own=()):
    """Compare our library of one corner with the kit's; 0 when the median is within its bound, 1 on a miss.

    command is the command line shown in the reports, and own names our macros in the library, which
    the kit lacks. Bad input raises KitError.
    """
    corner = config.corner(corner_name)
    our_path = Path(library) if library is not None else liberty.build_path(corner.name)
    if library is None and not our_path.is_file():
        raise KitError(f"{our_path}: no built library for corner {corner.name}; run make lib")
    kit_file = Path(kit_library) if kit_library is not None else kit_path(corner)
    outputs = paths(corner.name, report_folder)

    # An older report must not outlive a run that stops on an error.
    for path in outputs:
        path.unlink(missing_ok=True)

    # INPUTS
    ours = read_library(our_path)
    theirs = read_library(kit_file)
    for side in (ours, theirs):
        if abs(side.nom_voltage - corner.vdd) > 1e-9:
            raise KitError(f"{side.path}: nom_voltage is {side.nom_voltage:g} V, where corner {corner.name} "
                           f"is at {corner.vdd:g} V")

    # FIGURES
    absent = [name for name in own if name not in ours.cells]
    if absent:
        raise KitError(f"{our_path}: holds no cell {', '.join(absent)}")
    rows = pair(ours, theirs, own)
    figure = median([abs(row["error"]) for row in rows])
    counts = histogram([row["error"] for row in rows])
    if sum(counts) != len(rows):
        raise KitError(f"histogram holds {sum(counts)} states of {len(rows)}")
    for summary in cell_summaries(rows):
        row = summary["worst"]
        print(f"kit {corner.name} {summary['cell']}: {summary['count']} states, median {percent(summary['median'])}, "
              f"worst `{row['when']}` {percent(row['error'], True)}")

    # REPORTS
    origin = proof.provenance(config.ROOT, [*outputs, *committed_paths(corner.name)])
    footer = f"Written by `{command}` {origin}."
    markdown, table, drawing = outputs
    results.write_output(markdown, markdown_text(corner, rows, figure, counts, (our_path, kit_file), footer,
                                                    list(own)))
    results.write_output(table, csv_text(rows, footer))
    results.write_output(drawing, svg_text(corner, counts, figure, footer))

    if missed(figure):
        print(f"MISS kit median at {corner.name} {percent(figure)} above the bound of {MEDIAN_BOUND * 100:g} % "
              f"over {len(rows)} states, worst {_state_text(worst(rows))}")
    print(f"kit {corner.name}: median {percent(figure)} over {len(rows)} states, bound {MEDIAN_BOUND * 100:g} %, "
          f"{'MISS' if missed(figure) else 'PASS'}, report {markdown}")
    return 1 if missed(figure) else 0


# UPDATE

def missing_reports(corner_names):
    return [f"{path}: no built kit report; run the kit comparison"
            for name in corner_names for path in paths(name)[:2] if not path.is_file()]


def update_reports(corner_names):
    """Copy the built Markdown and CSV of every corner named to reports/; all must exist before any is copied."""
    return results.copy_built([(name, built, committed) for name in corner_names
                               for built, committed in zip(paths(name)[:2], committed_paths(name))],
                              missing_reports(corner_names), KitError)
