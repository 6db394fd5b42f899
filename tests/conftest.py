import os

import pytest

from stackleak import (bench, block_proof, config, kit, leakage, liberty, netlist, playback, proof, settle_proof, stack,
                       table_study, tables)
from stackleak.config import ConfigError, corner, kit_root

TT = "tt_1p20V_27C"


def pytest_configure(config):
    # Without the kit every test would fail on its own with the same words, so stop once.
    try:
        kit_root()
    except ConfigError as exc:
        pytest.exit(str(exc), returncode=2)


@pytest.fixture(scope="session")
def cell_tables(request):
    """A function giving ({name: Cell}, {device type: table}) for some cells at one corner.

    Missing tables are swept, and each table is loaded once a session, by tables.loaded.
    """
    capture = request.config.pluginmanager.getplugin("capturemanager")

    def tables_of(names, at):
        cells = netlist.read_cells(names=list(names))
        types = list(dict.fromkeys(dtype for cell in cells.values() for dtype in cell.device_types()))
        # make test sweeps the characterised corners only, so other tables are swept here, with
        # their progress lines let past pytest
        missing = [dtype for dtype in types if not tables.table_path(dtype, at).is_file()]
        if missing:
            with capture.global_and_fixture_disabled():
                tables.build_tables(missing, at, jobs=2)
        return cells, {dtype: tables.loaded(dtype, at) for dtype in types}

    return tables_of


@pytest.fixture(scope="session")
def built(cell_tables):
    """The four tt tables of sg13g2_nand3_1 and sg13g2_nor4_2, keyed by cell and polarity."""
    cells, found = cell_tables(["sg13g2_nand3_1", "sg13g2_nor4_2"], corner(TT))
    types = {(name, dtype.polarity): dtype for name, cell in cells.items() for dtype in cell.device_types()}
    return types, {key: found[dtype] for key, dtype in types.items()}


@pytest.fixture(scope="session")
def solved(cell_tables):
    """A function giving {cell: results} of every characterised cell at one corner, solved once a session."""
    found = {}

    def solved_at(at):
        if at.name not in found:
            cells, loaded = cell_tables(config.characterised()[at.name], at)
            found[at.name] = {name: stack.solve_cell(item, {dtype: loaded[dtype] for dtype in item.device_types()}, at)
                              for name, item in cells.items()}
        return found[at.name]

    return solved_at


@pytest.fixture()
def build(tmp_path, monkeypatch, umask):
    """A build folder of its own under tmp_path, with the committed copies redirected there too."""
    monkeypatch.setenv("STACKLEAK_BUILD", str(tmp_path / "build"))
    monkeypatch.setattr(liberty, "committed_path", lambda name: tmp_path / "lib" / f"{name}.lib")
    monkeypatch.setattr(proof, "committed_report", lambda name: tmp_path / "reports" / f"proof_{name}.md")
    monkeypatch.setattr(leakage, "committed_paths", lambda name: (tmp_path / "reports" / f"leakage_{name}.md",
                                                                 tmp_path / "reports" / f"leakage_{name}.csv"))
    monkeypatch.setattr(settle_proof, "committed_paths",
                        lambda name: (tmp_path / "reports" / f"settling_{name}.md",
                                      tmp_path / "reports" / f"settling_{name}.csv"))
    monkeypatch.setattr(playback, "committed_report", lambda name: tmp_path / "reports" / f"playback_{name}.md")
    monkeypatch.setattr(kit, "committed_paths", lambda name: (tmp_path / "reports" / f"kit_{name}.md",
                                                             tmp_path / "reports" / f"kit_{name}.csv"))
    monkeypatch.setattr(block_proof, "committed_report",
                        lambda name, suffix="md": tmp_path / "reports" / f"cmp4_{name}.{suffix}")
    monkeypatch.setattr(table_study, "committed_path", lambda name: tmp_path / "reports" / f"table_study_{name}.md")
    monkeypatch.setattr(bench, "committed_report", lambda name: tmp_path / "reports" / f"speed_{name}.md")
    return tmp_path / "build"


@pytest.fixture()
def umask():
    """022 for one test, restored afterwards; the test may set another through the value."""
    previous = os.umask(0o022)
    yield os.umask
    os.umask(previous)
