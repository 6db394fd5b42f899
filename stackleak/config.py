import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "stackleak.toml"


class ConfigError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    models: str        # section of cornerMOSlv.lib
    vdd: float
    temp: float
    kit_table: str     # kit Liberty corner compared against


def load(path=CONFIG):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: configuration is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise ConfigError(f"{path}: {exc}") from exc
    return data


def kit_name(data=None):
    data = load() if data is None else data
    return data["kit"]


def kit_root(kit=None):
    """Folder of the kit under PDK_ROOT; an unset PDK_ROOT or an absent kit is an error."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ConfigError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    kit = kit_name() if kit is None else kit
    path = Path(root) / kit
    if not path.is_dir():
        raise ConfigError(f"kit {kit} not found: {path} is not a folder")
    return path


def corners(data=None):
    data = load() if data is None else data
    found = {}
    for entry in data.get("corner", []):
        corner = Corner(entry["name"], entry["models"], float(entry["vdd"]), float(entry["temp"]), entry["kit_table"])
        found[corner.name] = corner
    return found


def corner(name, data=None):
    table = corners(data)
    if name not in table:
        raise ConfigError(f"unknown corner {name}; known corners: {', '.join(table)}")
    return table[name]


def characterised(data=None):
    """Committed list of cells per corner: {corner name: [cell, ...]}."""
    data = load() if data is None else data
    listed = data.get("characterised", {})
    known = corners(data)
    for name in listed:
        if name not in known:
            raise ConfigError(f"{CONFIG.name}: characterised corner {name} is not defined")
    return {name: list(cells) for name, cells in listed.items()}


def chosen_cells(corner_name, cells=None):
    """The cells named, once each, or else the characterised cells of the corner; and whether cells were named."""
    if cells:
        return list(dict.fromkeys(cells)), True
    listed = characterised().get(corner_name)
    if not listed:
        raise ConfigError(f"{CONFIG}: no characterised cells for corner {corner_name}")
    return listed, False


def settling_changes(kind, data=None):
    """Committed input changes of one kind ("extra" or "sample") as (cell, from label, to label)."""
    data = load() if data is None else data
    listed = data.get("settling", {}).get(kind)
    if not isinstance(listed, list) or not listed:
        raise ConfigError(f"{CONFIG.name}: settling.{kind} is missing or empty")
    found = []
    for entry in listed:
        if (not isinstance(entry, list) or len(entry) != 3 or not all(isinstance(item, str) for item in entry)):
            raise ConfigError(f"{CONFIG.name}: settling.{kind} entry {entry!r} is not [cell, from state, to state]")
        found.append(tuple(entry))
    return found


def block_sample(data=None):
    """Committed standby vectors of the block that CI proves, as bit strings."""
    data = load() if data is None else data
    listed = data.get("block", {}).get("sample")
    if not isinstance(listed, list) or not listed or not all(isinstance(label, str) for label in listed):
        raise ConfigError(f"{CONFIG.name}: block.sample is missing, empty or not a list of bit strings")
    twice = sorted({label for label in listed if listed.count(label) > 1})
    if twice:
        raise ConfigError(f"{CONFIG.name}: block.sample lists {', '.join(twice)} twice")
    return list(listed)


def default_corner(data=None):
    data = load() if data is None else data
    return data["default_corner"]


def build_dir():
    return Path(os.environ.get("STACKLEAK_BUILD", ROOT / "build"))


def shown(path):
    """A path as reports show it: relative to the project where it lies inside it."""
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return path
