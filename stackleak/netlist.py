import re
from dataclasses import dataclass, field
from pathlib import Path

from .config import kit_root

RAILS = ("VDD", "VSS")
MODELS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}     # polarity
TYPE_PARAMS = ("w", "l", "ng", "ad", "as", "pd", "ps", "m")


class NetlistError(RuntimeError):
    pass


@dataclass(frozen=True)
class DeviceType:
    model: str
    w: float
    l: float
    ng: int
    ad: float
    as_: float
    pd: float
    ps: float
    m: int

    @property
    def polarity(self):
        return MODELS[self.model]

    @property
    def rail(self):
        """The body rail of this polarity."""
        return "VSS" if self.polarity > 0 else "VDD"

    def params(self):
        return {"w": self.w, "l": self.l, "ng": self.ng, "ad": self.ad, "as": self.as_,
                "pd": self.pd, "ps": self.ps, "m": self.m}

    def instance_params(self):
        p = self.params()
        return " ".join(f"{k}={_spice_number(p[k])}" for k in TYPE_PARAMS)

    @property
    def label(self):
        """Short name for progress lines; the key stays the full identity."""
        label = f"{self.model.removeprefix('sg13_')} w{self.w * 1e6:g}u l{self.l * 1e6:g}u ng{self.ng}"
        return label if self.m == 1 else f"{label} m{self.m}"

    @property
    def key(self):
        return f"{self.model}_w{self.w * 1e9:g}n_l{self.l * 1e9:g}n_ng{self.ng}_ad{self.ad:.4g}_as{self.as_:.4g}" \
               f"_pd{self.pd:.4g}_ps{self.ps:.4g}_m{self.m}"


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    type: DeviceType


@dataclass
class Cell:
    name: str
    pins: list                 # subcircuit order
    devices: list
    source: str = ""           # file and line of the .subckt card
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)

    @property
    def nets(self):
        seen = []
        for dev in self.devices:
            for net in (dev.drain, dev.gate, dev.source):
                if net not in seen:
                    seen.append(net)
        return seen

    @property
    def internal_nets(self):
        """Unknowns of the stack solve: every net that is not a rail or an input."""
        return [n for n in self.nets if n not in RAILS and n not in self.inputs]

    def device_types(self):
        out = []
        for dev in self.devices:
            if dev.type not in out:
                out.append(dev.type)
        return out


def _spice_number(value):
    return f"{value:.6g}"


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


def parse_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: cannot read number '{text}'")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def kit_netlist_path():
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def _logical_lines(path):
    """Yield (line number, text) with continuation lines joined and comments dropped."""
    current = None
    start = 0
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if current is None:
                raise NetlistError(f"{path}:{number}: continuation line with nothing to continue")
            current += " " + line[1:]
            continue
        if current is not None:
            yield start, current
        current, start = line, number
    if current is not None:
        yield start, current


def read_cells(path=None, names=None):
    """Read the named cells (all cells without names) from a kit SPICE file.

    Only the named cells have their devices parsed, so cells of other kinds in the same file
    (diodes, fillers) do not stop the read.
    """
    path = Path(path) if path is not None else kit_netlist_path()
    if not path.is_file():
        raise NetlistError(f"{path}: cell netlist is missing")
    cells = {}
    cell = None
    for number, line in _logical_lines(path):
        where = f"{path}:{number}"
        fields = line.split()
        card = fields[0].lower()
        if card == ".subckt":
            if cell is not None:
                raise NetlistError(f"{where}: .subckt inside {cell.name}, which has no .ends")
            if len(fields) < 3:
                raise NetlistError(f"{where}: .subckt card without pins")
            cell = Cell(fields[1], fields[2:], [], source=where)
            continue
        if card == ".ends":
            if cell is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            cells[cell.name] = cell
            cell = None
            continue
        if card.startswith("."):
            continue
        if cell is None:
            raise NetlistError(f"{where}: element outside a subcircuit: {line.strip()}")
        cell.devices.append((where, fields))
    if cell is not None:
        raise NetlistError(f"{path}: subcircuit {cell.name} has no .ends (file truncated?)")
    if names is None:
        names = list(cells)
    missing = [n for n in names if n not in cells]
    if missing:
        raise NetlistError(f"{path}: unknown cell {', '.join(missing)}")
    cells = {n: cells[n] for n in names}
    for c in cells.values():
        c.devices = [_parse_device(fields, where, c) for where, fields in c.devices]
        if not c.devices:
            raise NetlistError(f"{c.source}: {c.name} has no devices")
        _classify_pins(c, path)
    return cells


def _parse_device(fields, where, cell):
    if not fields[0].lower().startswith("x"):
        raise NetlistError(f"{where}: {fields[0]} in {cell.name} is not a device instance")
    nodes, params = [], {}
    for token in fields[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            params[key.lower()] = value
        else:
            nodes.append(token)
    if len(nodes) != 5:
        raise NetlistError(f"{where}: {fields[0]} in {cell.name} has {len(nodes) - 1} nodes, expected 4 and a model")
    drain, gate, source, body, model = nodes
    if model not in MODELS:
        raise NetlistError(f"{where}: {fields[0]} in {cell.name} uses model {model}, which is not characterised")
    missing = [k for k in TYPE_PARAMS if k not in params]
    if missing:
        raise NetlistError(f"{where}: {fields[0]} in {cell.name} lacks {', '.join(missing)}")
    values = {k: parse_number(params[k], f"{where}: {fields[0]} {k}") for k in TYPE_PARAMS}
    dtype = DeviceType(model, values["w"], values["l"], int(round(values["ng"])), values["ad"], values["as"],
                       values["pd"], values["ps"], int(round(values["m"])))
    if body != dtype.rail:
        raise NetlistError(f"{where}: {fields[0]} in {cell.name} has its body on {body}, not on {dtype.rail}")
    return Device(fields[0], drain, gate, source, body, dtype)


def _classify_pins(cell, path):
    """Inputs drive only gates; outputs touch a drain or source."""
    for pin in cell.pins:
        if pin in RAILS:
            continue
        channel = any(pin in (d.drain, d.source) for d in cell.devices)
        gate = any(pin == d.gate for d in cell.devices)
        if channel:
            cell.outputs.append(pin)
        elif gate:
            cell.inputs.append(pin)
        else:
            raise NetlistError(f"{path}: pin {pin} of {cell.name} touches no device")
    for rail in RAILS:
        if rail not in cell.pins:
            raise NetlistError(f"{path}: {cell.name} has no {rail} pin")


def read_cell(name, path=None):
    return read_cells(path, [name])[name]
