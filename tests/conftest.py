import os
import time

import pytest

from stackleak import netlist, tables
from stackleak.config import ConfigError, corner, kit_root

TT = "tt_1p20V_27C"


def pytest_configure(config):
    # Without the kit every test would fail on its own with the same words, so stop once.
    try:
        kit_root()
    except ConfigError as exc:
        pytest.exit(str(exc), returncode=2)


@pytest.fixture(scope="session")
def built():
    """The four tt tables of sg13g2_nand3_1 and sg13g2_nor4_2, built when missing, keyed by cell and polarity."""
    tt = corner(TT)
    cells = netlist.read_cells(names=["sg13g2_nand3_1", "sg13g2_nor4_2"])
    types = {(name, dtype.polarity): dtype for name, cell in cells.items() for dtype in cell.device_types()}
    start = time.perf_counter()
    tables.build_tables(list(types.values()), tt, jobs=2)
    print(f"tables ready in {time.perf_counter() - start:.1f} s")
    loaded = {}
    for key, dtype in types.items():
        start = time.perf_counter()
        loaded[key] = tables.load_table(dtype, tt)
        print(f"{dtype.key}: loaded in {time.perf_counter() - start:.2f} s")
    return types, loaded


@pytest.fixture()
def umask():
    """022 for one test, restored afterwards; the test may set another through the value."""
    previous = os.umask(0o022)
    yield os.umask
    os.umask(previous)
