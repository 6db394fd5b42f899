import ctypes
import functools
import hashlib
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from . import config, tables

SOURCE = Path(__file__).with_name("kernel.c")
COMPILER = "gcc"
# No -march, so the library runs on any x86-64; no FMA contraction, so each product rounds as in Python.
FLAGS = ("-O3", "-std=c99", "-fPIC", "-shared", "-ffp-contract=off")
MAX_QUANTITIES = 16
MAX_PARTS = 16
TERMINALS = len(tables.TERMINALS)


class KernelError(tables.TableError):
    pass


# BUILD

def compiler_version(compiler=COMPILER):
    path = shutil.which(compiler)
    if path is None:
        raise KernelError(f"{compiler} is not on PATH; the compiled table evaluation {config.shown(SOURCE)} needs it "
                          f"(apt-get install gcc)")
    try:
        found = subprocess.run([path, "--version"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as exc:
        raise KernelError(f"{compiler} --version failed: {exc}") from exc
    return path, found.stdout.splitlines()[0] if found.stdout else ""


def library_path(version, source=SOURCE):
    digest = hashlib.sha256()
    digest.update(Path(source).read_bytes())
    digest.update(f"\n{' '.join(FLAGS)}\n{version}\n".encode())
    return config.build_dir() / "kernel" / f"kernel-{digest.hexdigest()[:16]}.so"


def build(source=SOURCE, compiler=COMPILER):
    """The path of the built library, compiled now if it is missing."""
    path, version = compiler_version(compiler)
    target = library_path(version, source)
    if target.is_file():
        return target
    target.parent.mkdir(parents=True, exist_ok=True)
    # Workers may build at once: each compiles to a file of its own and moves it into place.
    handle, partial = tempfile.mkstemp(prefix=target.stem + ".", suffix=".partial.so", dir=target.parent)
    os.close(handle)
    try:
        command = [path, *FLAGS, "-o", partial, str(source), "-lm"]
        try:
            found = subprocess.run(command, capture_output=True, text=True)
        except OSError as exc:
            raise KernelError(f"{compiler} could not be run on {config.shown(source)}: {exc}") from exc
        if found.returncode != 0:
            lines = (found.stderr or found.stdout).strip().splitlines()
            raise KernelError(f"{compiler} failed on {config.shown(source)} (exit {found.returncode}): "
                              f"{' / '.join(lines[-5:]) or 'no message'}")
        os.replace(partial, target)
    finally:
        if os.path.exists(partial):
            os.unlink(partial)
    return target


class Spline(ctypes.Structure):
    _fields_ = [("size", ctypes.c_int * 3), ("quantities", ctypes.c_int), ("knots", ctypes.c_void_p * 3),
                ("low", ctypes.c_double * 3), ("high", ctypes.c_double * 3), ("coefs", ctypes.c_void_p)]


class Table(ctypes.Structure):
    _fields_ = [("current", Spline), ("band", Spline), ("charge", Spline), ("charge_band", Spline),
                ("has_band", ctypes.c_int), ("has_charge", ctypes.c_int), ("has_charge_band", ctypes.c_int),
                ("parts", ctypes.c_int), ("polarity", ctypes.c_double), ("vt", ctypes.c_double),
                ("band_full", ctypes.c_double), ("band_edge", ctypes.c_double),
                ("shunt", ctypes.c_double * TERMINALS), ("scales", ctypes.c_double * MAX_QUANTITIES),
                ("combine", ctypes.c_double * (TERMINALS * MAX_PARTS))]


class Cell(ctypes.Structure):
    _fields_ = [("devices", ctypes.c_int), ("unknowns", ctypes.c_int), ("tables", ctypes.c_void_p),
                ("volt", ctypes.c_void_p), ("row", ctypes.c_void_p), ("into", ctypes.c_void_p),
                ("column", ctypes.c_void_p), ("pin", ctypes.c_void_p)]


_LIBRARY = None


def library():
    """The loaded kernel, built first where needed; once a process."""
    global _LIBRARY
    if _LIBRARY is None:
        check_layout()
        path = build()
        try:
            loaded = ctypes.CDLL(str(path))
        except OSError as exc:
            raise KernelError(f"{config.shown(path)}: the built table kernel does not load ({exc}); remove it to "
                              f"rebuild it") from exc
        pointer = ctypes.c_void_p
        loaded.table_points.argtypes = [pointer, ctypes.c_int, pointer, pointer, pointer, pointer, pointer]
        loaded.cell_currents.argtypes = [pointer, pointer, pointer, pointer, pointer, pointer, ctypes.c_int]
        loaded.cell_charge.argtypes = [pointer, pointer, pointer, pointer, ctypes.c_int]
        for function in (loaded.table_points, loaded.cell_currents, loaded.cell_charge):
            function.restype = ctypes.c_int
        _LIBRARY = loaded
    return _LIBRARY


def check_layout():
    """The layout of the stored forms and parts that kernel.c assumes, against tables.py."""
    parts, stored = tables.PARTS, tables.STORED
    assumed = (parts[0] == stored[0] == "channel" and parts[:-2] == stored[:-1] and len(stored) == len(parts) - 1
               and parts[-2:] == ("iavld", "iavls") and stored[-1] == "iavl" and len(parts) <= MAX_PARTS
               and tables.COMBINE.shape == (TERMINALS, len(parts)) and len(tables.FORM_SCALES) == len(stored) - 1
               and len(tables.CHARGE_ENTRIES) == 9 and tables.SHUNT_SIGN.shape == (TERMINALS,))
    if not assumed:
        raise KernelError(f"{config.shown(SOURCE)} assumes another layout of the stored parts than "
                          f"stackleak/tables.py holds ({' '.join(stored)})")


# TABLES

def _array(values):
    return np.ascontiguousarray(values, dtype=np.float64)


class CompiledTable:
    """One DeviceTable as the kernel reads it. It keeps the arrays that the struct points into."""

    def __init__(self, table):
        library()
        self.table = table
        self.held = []
        self.struct = Table()
        splines = (("current", table.current_spline, len(tables.STORED)), ("band", table.band_spline, 1),
                   ("charge", table.charge_spline, len(tables.CHARGE_ENTRIES)),
                   ("charge_band", table.charge_band_spline, len(tables.CHARGE_ENTRIES)))
        for name, spline, quantities in splines:
            if spline is None:
                continue
            if spline.coefs.shape[3] != quantities:
                raise KernelError(f"{table.label}: its {name} spline holds {spline.coefs.shape[3]} quantities, "
                                  f"where the kernel reads {quantities}")
            self._fill(getattr(self.struct, name), spline)
        self.struct.has_band = table.band_spline is not None
        self.struct.has_charge = table.charge_spline is not None
        self.struct.has_charge_band = table.charge_band_spline is not None
        self.struct.parts = len(tables.PARTS)
        self.struct.polarity = table.polarity
        self.struct.vt = table.vt
        self.struct.band_full = tables.BAND_FULL
        self.struct.band_edge = tables.BAND_EDGE
        for k, sign in enumerate(tables.SHUNT_SIGN):
            self.struct.shunt[k] = tables.CHANNEL_SHUNT * sign
        for k, scale in enumerate(tables.FORM_SCALES):
            self.struct.scales[k] = scale
        for row in range(TERMINALS):
            for column, sign in enumerate(tables.COMBINE[row]):
                self.struct.combine[row * MAX_PARTS + column] = sign
        self.address = ctypes.addressof(self.struct)

    def _fill(self, target, spline):
        coefs = spline.coefs
        if coefs.dtype != np.float64 or not coefs.flags.c_contiguous or coefs.ndim != 4:
            raise KernelError(f"{spline.label}: spline coefficients are not a C-ordered float64 array of 4 axes")
        self.held.append(coefs)
        target.quantities = coefs.shape[3]
        target.coefs = coefs.ctypes.data
        for axis in range(3):
            knots = _array(spline.knots[axis])
            self.held.append(knots)
            target.size[axis] = coefs.shape[axis]
            target.knots[axis] = knots.ctypes.data
            target.low[axis], target.high[axis] = spline.limits[axis]

    def points(self, points, charge=True, device=None):
        """Currents (N, 4), Jacobians (N, 4, 3) and, with charge, charge matrices (N, 3, 3) at points (N, 3).

        device names the caller in the error of a point outside the table.
        """
        points = _array(points).reshape(-1, 3)
        count = len(points)
        current = np.empty((count, TERMINALS))
        jac = np.empty((count, TERMINALS, 3))
        matrices = np.empty((count, 3, 3)) if charge else None
        code = ctypes.c_int(0)
        failed = library().table_points(self.address, count, points.ctypes.data, current.ctypes.data,
                                        jac.ctypes.data, matrices.ctypes.data if charge else None,
                                        ctypes.byref(code))
        if failed:
            python_error(self.table, points[failed - 1].tolist(), charge, {"device": device},
                         f"compiled evaluation (code {code.value})")
        return (current, jac, matrices) if charge else (current, jac)


def python_error(table, volts, charge, where, what):
    """Evaluate in Python a point that the kernel refused, which raises the table's error that names the
    device, net and voltage; where that passes, the refusal is an error of its own."""
    table.currents(*volts, **where)
    if charge:
        table.capacitance(*volts, **where)
    raise KernelError(f"{where.get('device') or table.label}: the {what} failed at Vd {volts[0]:g} V, "
                      f"Vg {volts[1]:g} V, Vs {volts[2]:g} V where the Python one passes")


def compiled(table):
    """The CompiledTable of a DeviceTable, made once a table."""
    if table._compiled is None:
        table._compiled = CompiledTable(table)
    return table._compiled


# CELLS

class CellKernel:
    """KCL currents and node charge of one cell over its unknown nets, all devices in one call.

    unknowns maps a net to its row; fixed lists the nets whose voltages follow the unknowns; pins
    lists the ramped inputs whose charge coupling charge() returns. The kernel reads and writes
    buffers of the instance, so an instance serves one thread at a time.
    """

    def __init__(self, cell, device_tables, unknowns, fixed, pins=()):
        devices = cell.devices
        other = [dev for dev in devices if not isinstance(device_tables[dev.type], tables.DeviceTable)]
        if other:
            raise KernelError(f"{other[0].name} of {cell.name}: the compiled evaluation reads device tables, and its "
                              f"table is a {type(device_tables[other[0].type]).__name__}")
        self.cell = cell
        self.devices = devices
        self.n = len(unknowns)
        self.fixed = list(fixed)
        self.pins = list(pins)
        self.compiled = [compiled(device_tables[dev.type]) for dev in devices]
        self.tables = [device_tables[dev.type] for dev in devices]
        place = {net: k for k, net in enumerate(unknowns)}
        place.update({net: self.n + k for k, net in enumerate(self.fixed)})
        column = {pin: k for k, pin in enumerate(self.pins)}
        self.into_nets = []
        volt, row, into, control, pin = [], [], [], [], []
        for dev in devices:
            controls = (dev.drain, dev.gate, dev.source)
            missing = [net for net in controls if net not in place]
            if missing:
                raise KernelError(f"{dev.name} of {cell.name}: net {missing[0]} is neither solved nor fixed")
            volt += [place[net] for net in controls]
            control += [unknowns.get(net, -1) for net in controls]
            pin += [-1 if net in unknowns else column.get(net, -1) for net in controls]
            for net in (dev.drain, dev.gate, dev.source, dev.body):
                if net in unknowns:
                    row.append(unknowns[net])
                    into.append(-1)
                else:
                    if net not in self.into_nets:
                        self.into_nets.append(net)
                    row.append(-1)
                    into.append(self.into_nets.index(net))
        self.arrays = [np.array(values, dtype=np.int32) for values in (volt, row, into, control, pin)]
        self.table_pointers = (ctypes.c_void_p * max(1, len(devices)))(*[table.address for table in self.compiled])
        self.struct = Cell(len(devices), self.n, ctypes.addressof(self.table_pointers),
                           *[array.ctypes.data for array in self.arrays])
        self.address = ctypes.addressof(self.struct)
        # The addresses of the buffers are taken once; each call returns copies of them.
        n, fixed_count, pins_count = self.n, len(self.fixed), len(self.pins)
        self.voltages = np.zeros(n + fixed_count)
        self.solved = self.voltages[:n]
        self.held = self.voltages[n:]
        self.current_buffer = np.zeros(2 * n + n * n + len(self.into_nets))
        self.charge_buffer = np.zeros(n * n + n * pins_count)
        voltages, start, charge_start = (self.voltages.ctypes.data, self.current_buffer.ctypes.data,
                                         self.charge_buffer.ctypes.data)
        self._currents = functools.partial(library().cell_currents, self.address, voltages, start, start + 8 * 2 * n,
                                           start + 8 * n, start + 8 * (2 * n + n * n), len(self.into_nets))
        self._charge = functools.partial(library().cell_charge, self.address, voltages, charge_start,
                                         charge_start + 8 * n * n, pins_count)

    def _load(self, x, fixed):
        self.solved[:] = x
        self.held[:] = [fixed[net] for net in self.fixed]

    def _raise(self, failed, kind):
        """The Python evaluation of the device that failed, to raise its error, which names it."""
        dev = self.devices[failed - 1]
        volts = self.voltages[self.arrays[0][3 * (failed - 1):3 * failed]].tolist()
        where = {"device": f"{dev.name} of {self.cell.name}", "nets": (dev.drain, dev.gate, dev.source)}
        python_error(self.tables[failed - 1], volts, kind == "charge", where, f"compiled {kind} evaluation")

    def currents(self, x, fixed):
        """Residual (n), Jacobian (n, n), the largest Jacobian entry of each row (n) and the current into
        the cell at each of into_nets, with the fixed nets at the voltages of the mapping fixed."""
        n = self.n
        self._load(x, fixed)
        failed = self._currents()
        if failed:
            self._raise(failed, "current")
        out = self.current_buffer.copy()
        return out[:n], out[2 * n:2 * n + n * n].reshape(n, n), out[n:2 * n], out[2 * n + n * n:]

    def charge(self, x, fixed):
        """Node charge matrix (n, n) and its coupling to the pins (n, pins)."""
        n = self.n
        self._load(x, fixed)
        failed = self._charge()
        if failed:
            self._raise(failed, "charge")
        out = self.charge_buffer.copy()
        return out[:n * n].reshape(n, n), out[n * n:].reshape(n, len(self.pins))
