import bisect
import hashlib
import inspect
import math
import os
import re
import resource
import shutil
import time
import zipfile
import zlib
from collections import Counter
from pathlib import Path

import numpy as np
from scipy.interpolate import BSpline, make_interp_spline

from .config import ROOT, build_dir
from .ngspice import SpiceError, check_log, parallel, read_raw, render, run_deck
from .results import MECHANISMS

TEMPLATE = ROOT / "decks" / "device_sweep.sp"
FORMAT = 5                          # bump when the stored arrays change meaning

BOLTZMANN = 8.617333262e-5          # k/q, V/K
FEMTOAMP = 1e-15
SPLINE_TOLERANCE = 1e-12            # grid values against their quantity's largest magnitude
THREAD_RATIO = 1.1                  # CPU over wall time of one sweep

# PSP places a fixed 1e-15 S between drain and source. The sources see it, PSP's own currents
# do not, and it stays 1e-15 S whatever .options gmin says (ngspice 45, gmin 1e-15 and 1e-11).
CHANNEL_SHUNT = 1e-15

# The source currents settle only to the deck's abstol of 5e-16 A, so the rebuild check against
# them has a floor above that. Against PSP's own terminal currents only rounding is allowed.
REBUILD_RTOL = 1e-6
REBUILD_ATOL = 1e-15
FRAME_RTOL = 1e-12

# STORE
# Each table keeps the raw parts and source currents of a fixed draw of grid points, so that a
# load can prove the decoded splines against the sweep that made them. The build proves every
# grid point to the same bounds.
SAMPLE_POINTS = 512
BAND_SAMPLE_POINTS = 128
SAMPLE_SEED = 6
POINT_RTOL = 1e-9                   # of a part, or of a terminal's summed part magnitudes
POINT_ATOL = 1e-27
PACK_LEVEL = 1
# Coefficients are rounded before they are checked against the grid and stored, so every check
# reads the stored ones. The coefficients of a current form are rounded to whole multiples of
# 2^-CURRENT_BITS of the power of two above their largest magnitude, which moves a form by at most
# 2^-61 of its scale. The junction forms reach coefficients of 10 to 12 at ss, where that step
# would move a junction current by 2e-28 A on its 3e-11 A scale and a body current, the sum of two
# junctions, by a fifth of the point check's floor of 1e-27 A, so their step is at most
# JUNCTION_STEP (1.3e-29 A a junction). Rounding the mantissa of each coefficient instead (to 44
# bits) missed that floor where a junction current passes zero, because there the form is a
# difference of coefficients near 0.1. The charge keeps 23 bits of mantissa (float32), far below
# its 0.5 %.
CURRENT_BITS = 60
JUNCTION_STEP = 2.0 ** -60
CHARGE_BITS = 23

# AXES
OVERSHOOT = 0.6                     # drain and source beyond each rail, V
RAIL_BAND = 0.15
FINE_STEP = 0.01
MID_STEP = 0.05
OUTER_STEP = 0.025
GATE_OVERSHOOT = 0.3
GATE_STEP = 0.05
DIAGONAL_OFFSET = 1e-6              # V, drain above source where the diagonal is measured

# DIAGONAL BAND
# The PMOS channel form dips by about 0.8 % at Vds = 0 over less than the 5 mV step, which a
# spline over Vd and Vs cannot follow between grid points. Near the diagonal the channel form
# is therefore splined over (Vds, Vg, Vs) from a sweep of its own, and blended into the grid
# spline further out.
_BAND_STEPS = (0.25e-3, 0.5e-3, 1e-3, 2e-3, 3.5e-3, 5e-3, 7.5e-3, 10e-3, 15e-3, 20e-3, 25e-3, 30e-3, 40e-3, 50e-3,
               60e-3, 80e-3, 100e-3)
BAND_OFFSETS = tuple(-step for step in reversed(_BAND_STEPS)) + (DIAGONAL_OFFSET,) + _BAND_STEPS
BAND_FULL = 0.06                    # V, |Vds| up to which the band alone gives the channel
BAND_EDGE = 0.1                     # V, |Vds| from which the grid spline alone gives it
# The charge of a device in inversion also changes within a few Vt of Vds = 0, where the 50 mV
# charge grid missed it by up to 0.8 % (a 260 nm NMOS). Its band keeps every offset from 5 mV out.
CHARGE_OFFSETS = tuple(offset for offset in BAND_OFFSETS if offset == DIAGONAL_OFFSET or abs(offset) >= 5e-3 - 1e-12)

# QUANTITIES
TERMINALS = ("drain", "gate", "source", "body")
SOURCES = ("i(vd)", "i(vg)", "i(vs)", "i(vb)")
NODES = ("v(d)", "v(g)", "v(s)")
# the capacitances that the charge matrix of the drain, gate and source reads
CAPS = ("cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css", "cgsol", "cgdol", "cjs", "cjd")
PSP_TERMINALS = ("ide", "ige", "ise", "ibe")
# dQ/dV of drain, gate and source charge on drain, gate and source voltage, row by row
CHARGE_ENTRIES = tuple(f"{row}{column}" for row in "dgs" for column in "dgs")
PSP_VALUES = ("ids", "igs", "igd", "igcs", "igcd", "igb", "ijs", "ijd", "igisl", "igidl", "iavl",
              "sdint") + PSP_TERMINALS + CAPS
# Interpolated parts, on the real terminals. The gate-source and gate-drain currents are split into
# their channel and overlap parts, because each of those keeps one sign over wide ranges while
# their sum changes sign mid-axis, where no spline on asinh(I) follows it.
PARTS = ("channel", "igcs", "igcd", "igovs", "igovd", "igb", "ijs", "ijd", "igisl", "igidl", "iavld", "iavls")
# Avalanche current leaves PSP's drain, which is the real drain where the device's own Vds is
# positive and the real source where it is negative, so one spline holds both sides.
STORED = PARTS[:-2] + ("iavl",)
REPORTED = MECHANISMS

# PSP works in its own frame, with drain and source exchanged when sdint is -1.
SWAPPED_CURRENTS = (("igs", "igd"), ("igcs", "igcd"), ("ijs", "ijd"), ("igisl", "igidl"))
SWAPPED_CAPS = (("cgs", "cgd"), ("css", "cdd"), ("csg", "cdg"), ("csd", "cds"), ("cgsol", "cgdol"), ("cjs", "cjd"))


def _combine():
    rows = {
        "drain": {"channel": 1, "igcd": -1, "igovd": -1, "ijd": -1, "igidl": 1, "iavld": 1},
        "gate": {"igcs": 1, "igcd": 1, "igovs": 1, "igovd": 1, "igb": 1},
        "source": {"channel": -1, "igcs": -1, "igovs": -1, "ijs": -1, "igisl": 1, "iavls": 1},
        "body": {"ijd": 1, "ijs": 1, "igidl": -1, "igisl": -1, "iavld": -1, "iavls": -1, "igb": -1},
    }
    matrix = np.zeros((len(TERMINALS), len(PARTS)))
    for row, terminal in enumerate(TERMINALS):
        for name, sign in rows[terminal].items():
            matrix[row, PARTS.index(name)] = sign
    return matrix


COMBINE = _combine()
SHUNT_SIGN = np.array([1.0, 0.0, -1.0, 0.0])

# Parts other than the channel are splined as asinh(I / scale). The PMOS overlap currents pass
# zero at Vgd = 0 with a slope near 5e-13 A/V, so at a 1 fA scale the kink is far sharper than the
# 50 mV gate step. Against a denser tt sweep the nand3 PMOS overlap current was off by 1.9e-14 A
# at 1 fA and by 6e-16 A at 1e-13 A.
# The junction currents pass zero at the rail with a slope near 3e-10 A/V at 125 C, so at 1 fA
# their splines rang over the 5 mV rail steps (the nor4_2 PMOS drain junction 4 % off at 17 mV
# from VDD at ss_1p08V_125C). At 3e-11 A the worst junction error over a 0.5 mV scan of every
# core type at both corners fell from 480 % to 0.4 %.
PART_SCALES = {"igovs": 1e-13, "igovd": 1e-13, "ijs": 3e-11, "ijd": 3e-11}
FORM_SCALES = np.array([PART_SCALES.get(name, FEMTOAMP) for name in STORED[1:]])


class TableError(RuntimeError):
    pass


class TableRangeError(TableError):
    pass


# AXES

def _segment(start, stop, step):
    count = max(1, math.ceil(round((stop - start) / step, 9)))
    return [round(start + (stop - start) * k / count, 12) for k in range(count)]


def channel_axis(vdd):
    """Drain and source voltages: fine near each rail, coarse between and beyond."""
    if vdd <= 2 * RAIL_BAND:
        raise TableError(f"VDD {vdd} V leaves no room between the two {RAIL_BAND} V rail bands")
    segments = ((-OVERSHOOT, 0.0, OUTER_STEP), (0.0, RAIL_BAND, FINE_STEP),
                (RAIL_BAND, vdd - RAIL_BAND, MID_STEP), (vdd - RAIL_BAND, vdd, FINE_STEP),
                (vdd, vdd + OVERSHOOT, OUTER_STEP))
    points = []
    for start, stop, step in segments:
        points += _segment(start, stop, step)
    points.append(round(vdd + OVERSHOOT, 12))
    return np.array(points)


def gate_axis(vdd):
    points = []
    for start, stop in ((-GATE_OVERSHOOT, 0.0), (0.0, vdd), (vdd, vdd + GATE_OVERSHOOT)):
        points += _segment(start, stop, GATE_STEP)
    points.append(round(vdd + GATE_OVERSHOOT, 12))
    return np.array(points)


def corner_axes(corner):
    channel = channel_axis(corner.vdd)
    return channel, gate_axis(corner.vdd), channel.copy()


def thermal_voltage(corner):
    return BOLTZMANN * (corner.temp + 273.15)


# DECK

def instance_name(dtype):
    # the kit subcircuit wraps one PSP instance named N<model>
    return f"n.xd.n{dtype.model}"


def pwl_text(values):
    return ", ".join(f"{k}, {float(v)!r}" for k, v in enumerate(values))


def raw_name(index):
    return f"out{index}.raw"


def band_name(index):
    return f"band{index}.raw"


def charge_name(index):
    return f"charge{index}.raw"


def diagonal_name(index):
    return f"diagonal{index}.raw"


BAND_CIRCUIT = "band.cir"
DIAGONAL_CIRCUIT = "diagonal.cir"
CHARGE_CIRCUIT = "charge.cir"
# Saved at every point of each sweep. The grid leaves out the capacitances, which cost a third of
# its time and come from the charge sub-grid.
GRID_VECTORS = NODES + SOURCES + tuple(name for name in PSP_VALUES if name not in CAPS)
BAND_VECTORS = NODES + ("ids", "sdint") + CAPS
DIAGONAL_VECTORS = NODES + ("ids", "sdint")
CHARGE_VECTORS = NODES + ("sdint",) + CAPS


def save_text(dtype, names):
    """The save list of a sweep: node voltages and source currents as named, PSP values of the device."""
    instance = instance_name(dtype)
    return " ".join(name if name.startswith(("v(", "i(")) else f"@{instance}[{name}]" for name in names)


def _gate_steps(gate, sweep, name):
    # one literal per step, because the control language reads "-0.3 -0.25" as a difference
    return "\n".join(f"alter vgate dc = {float(voltage)!r}\n{sweep}\nwrite {name(k)}\ndestroy all"
                     for k, voltage in enumerate(gate))


def _circuit(deck):
    """The deck without its control block, for a circuit that the session loads by source."""
    head, _, rest = deck.partition("\n.control\n")
    _, _, tail = rest.partition("\n.endc\n")
    if not tail:
        raise TableError("the sweep template has no .control block ending in .endc")
    return head + "\n" + tail


def render_sweep(dtype, corner, axes, template_path=TEMPLATE):
    """The one ngspice session of a type: {file name: text}, the deck first.

    The session sweeps the grid, then the band with the drain at BAND_OFFSETS from the source,
    then the channel next to the diagonal at every source point, then the charge sub-grid, each
    over every gate point. The charge sub-grid takes its own source points, and the band those of band_axes.
    """
    if not template_path.is_file():
        raise TableError(f"{template_path}: sweep template is missing")
    drain, gate, source = axes
    if len(drain) != len(source):
        raise TableError(f"{dtype.key}: drain and source axes differ in length")
    index = charge_axes(axes)
    charge_drain, charge_source = drain[index[0]], source[index[2]]
    band_source = band_axes(axes, corner.vdd)[2]
    last, charge_last = len(drain) - 1, len(charge_drain) - 1
    diagonal = f"{DIAGONAL_OFFSET!r}"
    fields = {
        "KEY": dtype.key,
        "CORNER": corner.name,
        "MODELS": corner.models,
        "TEMP": f"{corner.temp:g}",
        "GATE_START": f"{float(gate[0])!r}",
        "BODY": "0" if dtype.polarity > 0 else f"{corner.vdd!r}",
        "MODEL": dtype.model,
        "PARAMS": dtype.instance_params(),
        "BAND_CIRCUIT": BAND_CIRCUIT,
        "DIAGONAL_CIRCUIT": DIAGONAL_CIRCUIT,
        "CHARGE_CIRCUIT": CHARGE_CIRCUIT,
        "GRID_SAVE": save_text(dtype, GRID_VECTORS),
        "BAND_SAVE": save_text(dtype, BAND_VECTORS),
        "DIAGONAL_SAVE": save_text(dtype, DIAGONAL_VECTORS),
        "CHARGE_SAVE": save_text(dtype, CHARGE_VECTORS),
        "GRID_STEPS": _gate_steps(gate, f"dc vxd 0 {last} 1 vxs 0 {last} 1", raw_name),
        "BAND_STEPS": _gate_steps(gate, f"dc vxs 0 {len(band_source) - 1} 1 vxd 0 {len(BAND_OFFSETS) - 1} 1",
                                  band_name),
        "DIAGONAL_STEPS": _gate_steps(gate, f"dc vxs 0 {last} 1", diagonal_name),
        "CHARGE_STEPS": _gate_steps(gate, f"dc vxd 0 {charge_last} 1 vxs 0 {charge_last} 1", charge_name),
    }
    sources = {
        "deck.sp": (f"pwl(v(xd), {pwl_text(drain)})", f"pwl(v(xs), {pwl_text(source)})"),
        BAND_CIRCUIT: (f"pwl(v(xs), {pwl_text(band_source)}) + pwl(v(xd), {pwl_text(BAND_OFFSETS)})",
                       f"pwl(v(xs), {pwl_text(band_source)})"),
        DIAGONAL_CIRCUIT: (f"pwl(v(xs), {pwl_text(source)}) + {diagonal}", f"pwl(v(xs), {pwl_text(source)})"),
        CHARGE_CIRCUIT: (f"pwl(v(xd), {pwl_text(charge_drain)})", f"pwl(v(xs), {pwl_text(charge_source)})"),
    }
    files = {}
    for name, (drain_voltage, source_voltage) in sources.items():
        text = render(template_path.read_text(), {**fields, "DRAIN_VOLTAGE": drain_voltage,
                                                  "SOURCE_VOLTAGE": source_voltage}, template_path)
        files[name] = text if name == "deck.sp" else _circuit(text)
    return files


def code_hash(corner, axes, template_path=TEMPLATE):
    """What every table of a corner shares: format, deck, fitted forms and axes."""
    if not template_path.is_file():
        raise TableError(f"{template_path}: sweep template is missing")
    digest = hashlib.sha256()
    digest.update(f"format {FORMAT}\n".encode())
    digest.update(template_path.read_bytes())
    # The fitted forms are part of what a table means, so their code and scales enter the hash.
    for form in (channel_quotient, channel_form, current_form, fit_splines, quantize, current_steps, round_mantissa,
                 band_axes, charge_matrix, sub_axis,
                 fit_charge, band_forms, band_window, fit_band, charge_on_grid, stored_parts, part_currents, pack):
        digest.update(inspect.getsource(form).encode())
    digest.update(f"{PARTS} {STORED} {CHARGE_ENTRIES} {CURRENT_BITS} {JUNCTION_STEP!r} {CHARGE_BITS}\n".encode())
    digest.update(f"{DIAGONAL_OFFSET!r} {CHARGE_SPACING!r} {BAND_OFFSETS!r} {BAND_FULL!r} {BAND_EDGE!r} "
                  f"{CHARGE_OFFSETS!r}\n".encode())
    digest.update(np.ascontiguousarray(FORM_SCALES, dtype="<f8").tobytes())
    digest.update(f"{corner.name} {corner.models} {corner.vdd!r} {corner.temp!r} {BAND_VECTORS} {CHARGE_VECTORS}\n".encode())
    for axis in axes:
        digest.update(np.ascontiguousarray(axis, dtype="<f8").tobytes())
    return digest.hexdigest()[:16]


def type_hash(dtype):
    return hashlib.sha256(f"{dtype.key} {dtype.instance_params()}\n".encode()).hexdigest()[:16]


def corner_folder(corner):
    return build_dir() / "tables" / corner.name


def table_path(dtype, corner, axes=None):
    axes = corner_axes(corner) if axes is None else axes
    return corner_folder(corner) / code_hash(corner, axes) / f"{type_hash(dtype)}.npz"


def remove_stale(corner, report=None):
    """Drop what older code left in a corner's folder; tables of the current code all stay."""
    folder = corner_folder(corner)
    if not folder.is_dir():
        return []
    current = code_hash(corner, corner_axes(corner))
    stale = [entry for entry in folder.iterdir() if entry.name != current]
    for entry in stale:
        if entry.is_dir():
            shutil.rmtree(entry)
        else:
            entry.unlink()
    if stale and report:
        report(f"tables {corner.name}: removed {len(stale)} tables or folders left by older code")
    return stale


# SWEEP

def _point(flat, shape):
    return tuple(int(k) for k in np.unravel_index(flat, shape))


def session_outputs(axes):
    return [name(k) for name in (raw_name, band_name, diagonal_name, charge_name) for k in range(len(axes[1]))]


def run_sweep(dtype, corner, axes, run_dir, label=None):
    """The one ngspice session of a type. Returns the grid arrays, with the band and the charge
    sub-grid under their own keys, and the session's times."""
    label = label or f"sweep of {dtype.key} at {corner.name}"
    files = render_sweep(dtype, corner, axes)
    deck = files.pop("deck.sp")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    run_deck(deck, run_dir, session_outputs(axes), label, files=files)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    check_threads(cpu, wall, label)

    grid = collect_sweep(run_dir, dtype, axes, label)
    grid["band"] = collect_band(run_dir, dtype, axes, corner.vdd, label)
    grid["diagonal"] = collect_diagonal(run_dir, dtype, axes, label)
    grid["charge"] = collect_charge(run_dir, dtype, axes, label)
    index = charge_axes(axes)
    points = {"grid": len(axes[0]) * len(axes[1]) * len(axes[2]),
              "band": len(BAND_OFFSETS) * len(axes[1]) * len(band_axes(axes, corner.vdd)[2]),
              "diagonal": len(axes[1]) * len(axes[2]),
              "charge": len(index[0]) * len(axes[1]) * len(index[2])}
    return grid, {"wall": wall, "cpu": cpu, "points": points}


def check_threads(cpu, wall, label):
    if wall <= 0 or cpu > THREAD_RATIO * wall:
        raise TableError(f"{label}: ngspice used {cpu:.2f} s CPU in {wall:.2f} s wall, more than "
                         f"{THREAD_RATIO} times, so it ran more than one thread")


def read_vectors(path, dtype, wanted, label):
    """{name: values} of one raw file of a sweep, PSP values under their own names; all of wanted must be there."""
    pattern = re.compile(r"@" + re.escape(instance_name(dtype)) + r"\[(\w+)\]")
    try:
        raw = read_raw(path)
    except (SpiceError, ValueError, KeyError, IndexError) as exc:
        raise TableError(f"{label}: {path} cannot be read: {exc}") from exc
    vectors = {}
    for name, values in raw.items():
        match = pattern.search(name)
        vectors[match.group(1) if match else name] = values
    missing = [name for name in wanted if name not in vectors]
    if missing:
        raise TableError(f"{label}: {path} lacks {', '.join(missing)}")
    return vectors


def collect_sweep(run_dir, dtype, axes, label, wanted=GRID_VECTORS, name=raw_name):
    """Read the raw files of a finished sweep over axes into {vector: array (drain, gate, source)}."""
    run_dir = Path(run_dir)
    drain, gate, source = axes
    try:
        check_log(run_dir, label, [name(k) for k in range(len(gate))])
    except SpiceError as exc:
        raise TableError(str(exc)) from exc

    shape = (len(source), len(drain))
    grid = {vector: np.empty((len(drain), len(gate), len(source))) for vector in wanted}
    for k in range(len(gate)):
        path = run_dir / name(k)
        vectors = read_vectors(path, dtype, wanted, label)
        for vector in wanted:
            values = vectors[vector]
            if values.size != shape[0] * shape[1]:
                raise TableError(f"{label}: {path} holds {values.size} points of {vector}, "
                                 f"expected {shape[0] * shape[1]}")
            grid[vector][:, k, :] = values.reshape(shape).T

    # the B-source mapping must land exactly on the axes
    held = {"v(d)": drain[:, None, None], "v(g)": gate[None, :, None], "v(s)": source[None, None, :]}
    for vector, axis in held.items():
        error = np.abs(grid[vector] - axis)
        if not np.all(error <= 1e-9):
            where = _point(np.argmax(~(error <= 1e-9)), error.shape)
            value = np.broadcast_to(axis, error.shape)[where]
            raise TableError(f"{label}: {vector} is {float(grid[vector][where]):.6g} V in {name(where[1])} at grid "
                             f"point {where}, where the axis holds {float(value):.6g} V")
    return grid


def collect_charge(run_dir, dtype, axes, label):
    """The charge matrix (drain, gate, source, entry) on the charge sub-grid, on the real terminals."""
    index = charge_axes(axes)
    sub_axes = (axes[0][index[0]], axes[1], axes[2][index[2]])
    found = collect_sweep(run_dir, dtype, sub_axes, label, CHARGE_VECTORS, charge_name)
    return charge_matrix(real_caps(found, swapped(found["sdint"], label, "charge point")))


def band_axes(axes, vdd):
    """(offset, gate, source) axes of the band sweep: the charge sub-grid's source points, and within
    RAIL_BAND either side of each rail a point midway between each two of them."""
    # At 50 mV alone the band missed a moderately inverted channel next to the diagonal by up to 0.17 %
    # midway between its source points near a rail, where the stack nodes sit; the midpoints bring that
    # to 0.08 % for 3 % more points a session.
    source = axes[2][charge_axes(axes)[2]]
    near = [(rail - RAIL_BAND - 1e-9, rail + RAIL_BAND + 1e-9) for rail in (0.0, vdd)]
    middle = [round((low + high) / 2, 12) for low, high in zip(source[:-1], source[1:])
              if any(start <= low and high <= stop for start, stop in near)]
    return np.array(BAND_OFFSETS), axes[1], np.array(sorted(list(source) + middle))


def collect_offsets(run_dir, dtype, gate, source, offsets, name, wanted, label):
    """Channel current (offset, gate, source) and the raw vectors of a sweep with the drain at each
    offset above the source, on the real terminals."""
    run_dir = Path(run_dir)
    try:
        check_log(run_dir, label, [name(k) for k in range(len(gate))])
    except SpiceError as exc:
        raise TableError(str(exc)) from exc
    channel = np.empty((len(offsets), len(gate), len(source)))
    found = []
    shape = (len(offsets), len(source))
    for k in range(len(gate)):
        path = run_dir / name(k)
        vectors = read_vectors(path, dtype, wanted, label)
        if any(values.size != shape[0] * shape[1] for values in vectors.values()):
            raise TableError(f"{label}: {path} holds {vectors['ids'].size} points, expected {shape[0] * shape[1]}")
        vd, vs = vectors["v(d)"].reshape(shape), vectors["v(s)"].reshape(shape)
        held = (("v(s)", vs, np.broadcast_to(source, shape)), ("Vds", vd - vs, np.broadcast_to(offsets[:, None], shape)),
                ("v(g)", vectors["v(g)"].reshape(shape), np.full(shape, gate[k])))
        for quantity, values, applied in held:
            error = np.abs(values - applied)
            if not np.all(error <= 1e-12 + 1e-12 * np.abs(applied)):
                o, i = np.unravel_index(np.argmax(~(error <= 1e-12 + 1e-12 * np.abs(applied))), shape)
                raise TableError(f"{label}: {quantity} is {values[o, i]:.12g} V in {path} at Vs {source[i]:g} V, offset "
                                 f"{offsets[o]:g} V, where {applied[o, i]:.12g} V was applied")
        sigma = vectors["sdint"].reshape(shape)
        if not np.all((sigma == 1) | (sigma == -1)):
            raise TableError(f"{label}: sdint is not +1 or -1 in {path}")
        channel[:, k, :] = dtype.polarity * sigma * vectors["ids"].reshape(shape)
        found.append({quantity: values.reshape(shape) for quantity, values in vectors.items()})
    return channel, found


def collect_band(run_dir, dtype, axes, vdd, label):
    """Channel current (offset, gate, source) and charge matrix (offset, gate, source, entry) with the
    drain at each BAND_OFFSETS above the source, on the real terminals."""
    offsets, gate, source = band_axes(axes, vdd)
    channel, found = collect_offsets(run_dir, dtype, gate, source, offsets, band_name, BAND_VECTORS, label)
    caps = np.stack([real_caps(vectors, vectors["sdint"] < 0) for vectors in found], axis=1)
    return channel, charge_matrix(caps)


def collect_diagonal(run_dir, dtype, axes, label):
    """The channel (source, gate) with the drain DIAGONAL_OFFSET above the source, at every source point."""
    channel, _ = collect_offsets(run_dir, dtype, axes[1], axes[2], np.array([DIAGONAL_OFFSET]), diagonal_name,
                                 DIAGONAL_VECTORS, label)
    return channel[0].T


def band_forms(channel, polarity, vt, axes, label):
    """log of the channel quotient at every band point (offset, gate, source)."""
    offsets = np.array(BAND_OFFSETS)[:, None, None]
    quotient = polarity * channel / -np.expm1(-polarity * offsets / vt)
    if not np.all(quotient > 0):
        o, j, i = _point(np.argmax(~(quotient > 0)), quotient.shape)
        raise TableError(f"{label}: channel current {channel[o, j, i]:.3e} A at Vs {axes[2][i]:g} V, Vg {axes[1][j]:g} V "
                         f"and Vds {BAND_OFFSETS[o]:g} V flows against Vds")
    return np.log(quotient)


def band_window(vds):
    """Weight of the band spline and its slope on Vds: 1 up to BAND_FULL, a smooth step to 0 at BAND_EDGE."""
    size = abs(vds)
    if size <= BAND_FULL:
        return 1.0, 0.0
    if size >= BAND_EDGE:
        return 0.0, 0.0
    u = (size - BAND_FULL) / (BAND_EDGE - BAND_FULL)
    weight = 1 - u * u * (3 - 2 * u)
    slope = -6 * u * (1 - u) / (BAND_EDGE - BAND_FULL)
    return weight, slope if vds > 0 else -slope


def fit_band(band_channel, swept_axes, polarity, vt, label):
    """Spline of the channel form over the band's (offset, gate, source) axes."""
    # The band sweep reaches up to 100 mV past the drain axis at both ends. Those points are never
    # queried, but they keep the spline near the ends as smooth as elsewhere.
    forms = band_forms(band_channel, polarity, vt, swept_axes, label)
    band_knots, band_coefs = fit_splines(swept_axes, forms[..., None])
    band_coefs = quantize(band_coefs, CURRENT_BITS)
    on_grid = evaluate_on_grid(swept_axes, band_knots, band_coefs)
    check_grid_fit(forms[..., None], on_grid, ("band",), label)
    return band_knots, band_coefs, forms


# FRAME

def swapped(sigma, label, where):
    """Where PSP has exchanged drain and source (sdint -1); an sdint other than +1 or -1 is an error."""
    if not np.all((sigma == 1) | (sigma == -1)):
        bad = _point(np.argmax((sigma != 1) & (sigma != -1)), sigma.shape)
        raise TableError(f"{label}: sdint is {float(sigma[bad]):g} at {where} {bad}, not +1 or -1")
    return sigma < 0


def real_caps(found, swap):
    """PSP's capacitances in CAPS order on the last axis, on the real drain and source where swap is set."""
    caps = {name: found[name] for name in CAPS}
    for source_name, drain_name in SWAPPED_CAPS:
        caps[source_name] = np.where(swap, found[drain_name], found[source_name])
        caps[drain_name] = np.where(swap, found[source_name], found[drain_name])
    return np.stack([caps[name] for name in CAPS], axis=-1)


def real_frame(grid, polarity, label):
    """Put PSP's values back on the real drain and source, with real current signs.

    Returns the parts, the source currents and PSP's own terminal currents, each with its
    quantities on the last axis.
    """
    sigma = grid["sdint"]
    swap = swapped(sigma, label, "grid point")

    parts = {"channel": polarity * sigma * grid["ids"], "igb": polarity * grid["igb"]}
    for source_name, drain_name in SWAPPED_CURRENTS:
        parts[source_name] = polarity * np.where(swap, grid[drain_name], grid[source_name])
        parts[drain_name] = polarity * np.where(swap, grid[source_name], grid[drain_name])

    # avalanche current leaves PSP's drain, which is the real source when swapped
    parts["iavld"] = polarity * np.where(swap, 0.0, grid["iavl"])
    parts["iavls"] = polarity * np.where(swap, grid["iavl"], 0.0)
    parts["igovs"] = parts["igs"] - parts["igcs"]
    parts["igovd"] = parts["igd"] - parts["igcd"]

    psp = [np.where(swap, grid["ise"], grid["ide"]), grid["ige"], np.where(swap, grid["ide"], grid["ise"]),
           grid["ibe"]]
    return (np.stack([parts[name] for name in PARTS], axis=-1),
            np.stack([grid[name] for name in SOURCES], axis=-1),
            polarity * np.stack(psp, axis=-1))


def rebuild_terminals(parts, vds):
    """Currents into drain, gate, source and body from the parts, last axis in PARTS order."""
    return parts @ COMBINE.T + CHANNEL_SHUNT * np.asarray(vds)[..., None] * SHUNT_SIGN


def check_rebuild(measured, rebuilt, axes, label, reference="ngspice", rtol=REBUILD_RTOL, atol=REBUILD_ATOL):
    """Worst rebuild error over the grid; an error past the tolerance stops the build."""
    error = np.abs(rebuilt - measured)
    excess = error / (rtol * np.abs(measured) + atol)
    if not np.all(np.isfinite(excess)):
        raise TableError(f"{label}: the rebuilt terminal currents are not finite")
    worst = _point(np.argmax(excess), excess.shape)
    i, j, k, terminal = worst
    where = (f"{TERMINALS[terminal]} current at Vd {axes[0][i]:g} V, Vg {axes[1][j]:g} V, "
             f"Vs {axes[2][k]:g} V")
    if excess[worst] > 1:
        raise TableError(f"{label}: rebuilt {where} is {rebuilt[worst]:.6e} A, {reference} gives "
                         f"{measured[worst]:.6e} A")
    return {"error": float(error[worst]), "ratio": float(excess[worst]), "where": where}


# FORMS

def channel_quotient(channel, axes, polarity, vt):
    """I / (1 - exp(-Vds/Vt)) in the NMOS sense, NaN on the diagonal Vd = Vs."""
    vds = axes[0][:, None, None] - axes[2][None, None, :]
    x = np.broadcast_to(polarity * vds / vt, channel.shape)
    quotient = np.full(channel.shape, np.nan)
    off = x != 0
    quotient[off] = polarity * channel[off] / -np.expm1(-x[off])
    return quotient


def channel_form(channel, diagonal, axes, polarity, vt, label):
    """log of the channel quotient, with the diagonal taken from the channel measured next to it."""
    quotient = channel_quotient(channel, axes, polarity, vt)
    off = np.isfinite(quotient)
    if np.any(quotient[off] <= 0):
        bad = _point(np.argmax(off & (quotient <= 0)), quotient.shape)
        raise TableError(f"{label}: channel current {channel[bad]:.3e} A flows against Vds at grid point "
                         f"Vd {axes[0][bad[0]]:g} V, Vg {axes[1][bad[1]]:g} V, Vs {axes[2][bad[2]]:g} V")
    form = np.full(quotient.shape, np.nan)
    form[off] = np.log(quotient[off])

    drain = axes[0]
    if not np.array_equal(drain, axes[2]):
        raise TableError(f"{label}: the diagonal needs equal drain and source axes")
    if diagonal.shape != (len(drain), len(axes[1])):
        raise TableError(f"{label}: the measured diagonal has shape {diagonal.shape}, expected "
                         f"{(len(drain), len(axes[1]))}")
    # The 1 uV offset moves the quotient by about 1 uV / Vt, 4e-5 of its value at tt.
    next_to = polarity * diagonal / -np.expm1(-polarity * DIAGONAL_OFFSET / vt)
    if not np.all(next_to > 0):
        i, j = np.unravel_index(np.argmax(~(next_to > 0)), next_to.shape)
        raise TableError(f"{label}: channel current {diagonal[i, j]:.3e} A next to the diagonal at Vs {drain[i]:g} V, "
                         f"Vg {axes[1][j]:g} V flows against Vds")
    for i in range(len(drain)):
        form[i, :, i] = np.log(next_to[i])
    if not np.all(np.isfinite(form)):
        raise TableError(f"{label}: the channel form is not finite")
    return form


def current_form(currents):
    return np.arcsinh(currents / FORM_SCALES)


def stored_parts(parts, vds, polarity, label):
    """PARTS to STORED: the two avalanche parts become one, which is checked to lose nothing."""
    side = np.broadcast_to(polarity * np.asarray(vds) >= 0, parts.shape[:-1])
    drain, source = parts[..., PARTS.index("iavld")], parts[..., PARTS.index("iavls")]
    # On the diagonal PSP may take either frame, where both values are below 1e-190 A.
    lost = np.where(side, source, drain)
    if np.any(np.abs(lost) > POINT_ATOL):
        raise TableError(f"{label}: avalanche current flows on the side that the own Vds does not give it "
                         f"({np.max(np.abs(lost)):.3e} A)")
    return np.concatenate([parts[..., :-2], (drain + source)[..., None]], axis=-1)


def part_currents(forms, vds, polarity, vt):
    """Forms in STORED order to currents in PARTS order, for any leading shape."""
    x = polarity * np.asarray(vds) / vt
    channel = polarity * np.exp(forms[..., 0]) * -np.expm1(-x)
    others = FORM_SCALES * np.sinh(forms[..., 1:])
    avalanche = others[..., -1]
    side = np.broadcast_to(x >= 0, avalanche.shape)
    return np.concatenate([channel[..., None], others[..., :-1], np.where(side, avalanche, 0.0)[..., None],
                           np.where(side, 0.0, avalanche)[..., None]], axis=-1)


# SPLINES

def fit_splines(axes, values):
    """Cubic not-a-knot coefficients of a tensor spline through values (drain, gate, source, quantity)."""
    coefs = np.asarray(values, dtype=float)
    knots = []
    for index, axis in enumerate(axes):
        # One inverse of the small collocation matrix serves every line along this axis.
        knot = np.asarray(make_interp_spline(axis, np.zeros(len(axis)), k=3).t)
        inverse = np.linalg.inv(BSpline.design_matrix(axis, knot, 3).toarray())
        coefs = np.moveaxis(np.tensordot(inverse, coefs, axes=(1, index)), 0, index)
        knots.append(knot)
    return knots, np.ascontiguousarray(coefs)


def quantize(coefs, bits, largest_step=None):
    """Coefficients (..., quantity) rounded to whole multiples of 2^-bits of the power of two above each
    quantity's largest magnitude, or of largest_step (per quantity, a power of two) where that is finer.
    The steps are powers of two, so the rounding is exact."""
    coefs = np.asarray(coefs, dtype=float)
    largest = np.max(np.abs(coefs.reshape(-1, coefs.shape[-1])), axis=0)
    _, exponent = np.frexp(np.where(largest > 0, largest, 1.0))
    step = np.ldexp(1.0, exponent - bits)
    if largest_step is not None:
        step = np.minimum(step, largest_step)
    return np.round(coefs / step) * step


def current_steps():
    """The largest rounding step of each stored current form: JUNCTION_STEP for the junctions."""
    return np.array([JUNCTION_STEP if name in ("ijs", "ijd") else np.inf for name in STORED])


def round_mantissa(array, bits):
    """array with each finite value rounded to the nearest of bits mantissa bits, as a new C-ordered array."""
    if not 1 <= bits <= 52:
        raise TableError(f"a float64 holds 1 to 52 mantissa bits, not {bits}")
    words = np.ascontiguousarray(array, dtype="<f8").view("<u8").copy()
    if bits < 52:
        drop = 52 - bits
        finite = np.isfinite(words.view("<f8"))
        rounded = (words + np.uint64(1 << (drop - 1))) & ~np.uint64((1 << drop) - 1)
        words = np.where(finite, rounded, words)
    return words.view("<f8").astype(float)


def evaluate_on_grid(axes, knots, coefs):
    result = coefs
    for index, (axis, knot) in enumerate(zip(axes, knots)):
        matrix = BSpline.design_matrix(axis, knot, 3).toarray()
        result = np.moveaxis(np.tensordot(matrix, result, axes=(1, index)), 0, index)
    return result


def check_grid_fit(values, rebuilt, names, label):
    """Largest grid error of each quantity over its largest magnitude; past the tolerance is an error."""
    worst_name, worst = None, -1.0
    for q, name in enumerate(names):
        scale = np.max(np.abs(values[..., q]))
        error = np.max(np.abs(rebuilt[..., q] - values[..., q]))
        relative = error / scale if scale > 0 else error
        if not np.isfinite(relative) or relative > SPLINE_TOLERANCE:
            raise TableError(f"{label}: spline of {name} misses its grid values by {relative:.2e} "
                             f"of its scale (limit {SPLINE_TOLERANCE:g})")
        if relative > worst:
            worst_name, worst = name, relative
    return worst_name, worst


STORED_QUANTITIES = {"coefs": STORED, "caps": CAPS, "sample_parts": PARTS, "sample_terminals": TERMINALS, "band_coefs": ("band",),
                     "charge_coefs": CHARGE_ENTRIES, "sample_charge": CHARGE_ENTRIES,
                     "charge_band_coefs": CHARGE_ENTRIES}


def check_finite(arrays, label):
    for name, array in arrays.items():
        array = np.asarray(array)
        if array.dtype.kind != "f" or np.all(np.isfinite(array)):
            continue
        quantities = STORED_QUANTITIES.get(name)
        if quantities and array.shape[-1] == len(quantities):
            bad = np.flatnonzero(~np.all(np.isfinite(array), axis=tuple(range(array.ndim - 1))))[0]
            raise TableError(f"{label}: stored array {name} is not finite for {quantities[bad]}")
        raise TableError(f"{label}: stored array {name} is not finite")


# TABLE STEP

def grid_vds(axes):
    return axes[0][:, None, None] - axes[2][None, None, :]


def fit_table(parts, diagonal, axes, polarity, vt, label):
    """Spline coefficients of the stored forms, checked against the grid.

    Returns the knots, the coefficients, the worst grid fit and the forms the splines give at
    the grid points.
    """
    merged = stored_parts(parts, grid_vds(axes), polarity, label)
    forms = np.empty(merged.shape)
    forms[..., 0] = channel_form(merged[..., 0], diagonal, axes, polarity, vt, label)
    forms[..., 1:] = current_form(merged[..., 1:])
    knots, coefs = fit_splines(axes, forms)
    coefs = quantize(coefs, CURRENT_BITS, current_steps())
    on_grid = evaluate_on_grid(axes, knots, coefs)
    return knots, coefs, check_grid_fit(forms, on_grid, STORED, label), on_grid


# CHARGE
# The node charge of the transient solver. PSP's c.. values leave out the overlap and junction
# capacitances and give dQi/dVj as -cij off the diagonal, so the nine entries are assembled here.
# The body is on a rail, so neither its charge nor its voltage enters.
CHARGE_SPACING = 0.048              # V, least spacing of the capacitance sub-grid
CHARGE_TOLERANCE = 5e-3             # of the largest entry of its row, at every sweep point


def charge_matrix(caps):
    """dQ/dV of drain, gate and source charge on drain, gate and source voltage, rows flattened last."""
    c = {name: caps[..., k] for k, name in enumerate(CAPS)}
    entries = (
        c["cdd"] + c["cgdol"] + c["cjd"], -c["cdg"] - c["cgdol"], -c["cds"],
        -c["cgd"] - c["cgdol"], c["cgg"] + c["cgsol"] + c["cgdol"], -c["cgs"] - c["cgsol"],
        -c["csd"], -c["csg"] - c["cgsol"], c["css"] + c["cgsol"] + c["cjs"],
    )
    return np.stack(entries, axis=-1)


def sub_axis(axis, spacing=CHARGE_SPACING):
    """Indices of a coarser axis with points at least spacing apart and both ends kept."""
    picked = [0]
    for index in range(1, len(axis)):
        if axis[index] - axis[picked[-1]] >= spacing:
            picked.append(index)
    last = len(axis) - 1
    if picked[-1] != last:
        if len(picked) > 1 and axis[last] - axis[picked[-1]] < spacing / 2:
            picked[-1] = last
        else:
            picked.append(last)
    return np.array(picked)


def charge_axes(axes):
    return [sub_axis(axis) for axis in axes]


def fit_charge(matrix, band_matrix, axes, band_source, label):
    """Splines of the charge matrix on the sub-grid and in its band, checked at every sub-grid point.

    matrix is the charge sub-grid's sweep and band_matrix the band's on its source points band_source,
    of which the charge band keeps those of the sub-grid.
    Returns (sub-grid axes, knots, coefficients), (band axes, knots, coefficients) and the worst
    error over the row scale.
    """
    index = charge_axes(axes)
    sub_axes = [axis[picked] for axis, picked in zip(axes, index)]
    knots, coefs = fit_splines(sub_axes, matrix)
    coefs = round_mantissa(coefs, CHARGE_BITS)
    offsets = [BAND_OFFSETS.index(offset) for offset in CHARGE_OFFSETS]
    near_axes = (np.array(CHARGE_OFFSETS), axes[1], sub_axes[2])
    kept = np.searchsorted(band_source, sub_axes[2])
    if not np.array_equal(band_source[np.minimum(kept, len(band_source) - 1)], sub_axes[2]):
        raise TableError(f"{label}: the band's source points do not hold every source point of the charge sub-grid")
    band_knots, band_coefs = fit_splines(near_axes, band_matrix[np.ix_(offsets, range(len(axes[1])), kept)])
    band_coefs = round_mantissa(band_coefs, CHARGE_BITS)
    on_grid = charge_on_grid(sub_axes, (sub_axes, knots, coefs), (near_axes, band_knots, band_coefs))
    worst = check_charge(matrix, on_grid, sub_axes, label)
    return (sub_axes, knots, coefs), (near_axes, band_knots, band_coefs), worst


def charge_on_grid(axes, grid, band):
    """The charge splines at every point of axes, the band blended in as DeviceTable.capacitance does."""
    found = evaluate_on_grid(axes, grid[1], grid[2])
    near_axes, band_knots, band_coefs = band
    vds = axes[0][:, None] - axes[2][None, :]
    weights = np.vectorize(lambda value: band_window(value)[0], otypes=[float])(vds)
    drain, source = np.nonzero(weights)
    if not len(drain):
        return found
    offset = BSpline.design_matrix(vds[drain, source], band_knots[0], 3).toarray()
    across = BSpline.design_matrix(axes[2][source], band_knots[2], 3).toarray()
    gate_matrix = BSpline.design_matrix(axes[1], band_knots[1], 3).toarray()
    along_gate = np.tensordot(gate_matrix, band_coefs, axes=(1, 1))        # (gate, offset coef, source coef, entry)
    near = np.einsum("pa,gace,pc->pge", offset, along_gate, across, optimize=True)
    weight = weights[drain, source][:, None, None]
    found[drain, :, source] += weight * (near - found[drain, :, source])
    return found


def check_charge(matrix, rebuilt, axes, label):
    """The spline's matrix against the sweep at every grid point; returns the worst error over its row's scale."""
    points = np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1).reshape(-1, 3)
    entries = len(CHARGE_ENTRIES)
    return check_charge_points(matrix.reshape(-1, entries), rebuilt.reshape(-1, entries), points, label) \
        * CHARGE_TOLERANCE


def check_charge_band(table, band_matrix, axes, swept_band, label):
    """The stored table's charge against the band sweep at every band point inside the drain axis.

    The charge band's own spline holds only some offsets and the sub-grid's source points, so this is
    where it is checked between them. The charge comes from the compiled evaluation that the solvers use.
    """
    from .kernel import compiled          # here, because the kernel module imports this one

    offsets, gate, source = np.meshgrid(*swept_band, indexing="ij")
    points = np.stack([source + offsets, gate, source], axis=-1).reshape(-1, 3)
    matrices = band_matrix.reshape(-1, len(CHARGE_ENTRIES))
    inside = (points[:, 0] >= axes[0][0]) & (points[:, 0] <= axes[0][-1])
    points, matrices = points[inside], matrices[inside]
    _, _, found = compiled(table).points(points, device=label)
    return check_charge_points(matrices, found.reshape(len(points), -1), points, label)


def check_charge_points(matrices, rebuilt, points, label):
    """Rebuilt matrices (points, entries) against the swept ones within CHARGE_TOLERANCE of each row's
    largest entry; returns the worst error over its bound."""
    rows = np.repeat(np.abs(matrices).reshape(-1, 3, 3).max(axis=-1), 3, axis=-1)
    ratio = np.abs(rebuilt - matrices) / (CHARGE_TOLERANCE * rows)
    if not np.all(np.isfinite(ratio)):
        raise TableError(f"{label}: the charge matrix is not finite")
    row, entry = np.unravel_index(np.argmax(ratio), ratio.shape)
    if ratio[row, entry] > 1:
        vd, vg, vs = points[row]
        raise TableError(f"{label}: charge entry d{CHARGE_ENTRIES[entry]} at Vd {vd:g} V, Vg {vg:g} V, Vs {vs:g} V "
                         f"is {rebuilt[row, entry]:.4e} F where the sweep gave {matrices[row, entry]:.4e} F")
    return float(ratio[row, entry])


# PACKING

def pack(array):
    """Lossless store of a float64 array: each 64-bit word less its neighbour on the last axis
    (modulo 2^64), byte planes apart, then deflated. Neighbouring coefficients of a smooth form
    differ in their low bytes only, which leaves the high planes nearly all zero, and a rounded
    mantissa leaves the lowest planes zero."""
    words = np.ascontiguousarray(array, dtype="<f8").view("<u8")
    delta = words.copy()
    delta[..., 1:] -= words[..., :-1]
    planes = np.ascontiguousarray(delta.view(np.uint8).reshape(-1, 8).T)
    return np.frombuffer(zlib.compress(planes.tobytes(), PACK_LEVEL), dtype=np.uint8)


def unpack(packed, shape, label):
    shape = tuple(int(n) for n in shape)
    count = math.prod(shape)
    try:
        data = zlib.decompress(np.asarray(packed, dtype=np.uint8).tobytes())
    except zlib.error as exc:
        raise TableError(f"{label}: packed coefficients cannot be read ({exc})") from exc
    if len(data) != 8 * count:
        raise TableError(f"{label}: packed coefficients hold {len(data)} bytes, expected {8 * count} "
                         f"for shape {shape}")
    planes = np.frombuffer(data, dtype=np.uint8).reshape(8, count)
    delta = np.ascontiguousarray(planes.T).view("<u8").reshape(shape)
    return np.cumsum(delta, axis=-1, dtype="<u8").view("<f8").astype(float)


def pack_coefs(coefs):
    """Quantity-major, so the difference runs along the source axis of one quantity."""
    return pack(np.moveaxis(coefs, -1, 0))


def unpack_coefs(packed, shape, label):
    count, *grid = shape[-1:] + shape[:-1]
    return np.ascontiguousarray(np.moveaxis(unpack(packed, (count, *grid), label), 0, -1))


# SAMPLE

def sample_index(shape):
    """The eight grid corners and a seeded draw of grid points, as (drain, gate, source) indices."""
    corners = [(i, j, k) for i in (0, shape[0] - 1) for j in (0, shape[1] - 1) for k in (0, shape[2] - 1)]
    drawn = np.random.default_rng(SAMPLE_SEED).integers(0, shape, size=(SAMPLE_POINTS - len(corners), 3))
    return np.vstack([np.array(corners), drawn])


def band_sample_index(shape):
    """A seeded draw of band points, as (offset, gate, source) indices."""
    return np.random.default_rng(SAMPLE_SEED).integers(0, shape, size=(BAND_SAMPLE_POINTS, 3))


def check_band_sample(table, index, forms, label):
    """The stored band spline against the band sweep's forms at the sample points."""
    axes = table.band_spline.axes
    ours = np.array([table.band_spline.evaluate([axes[axis][i] for axis, i in enumerate(row)])[0, 0] for row in index])
    error = np.abs(ours - forms)
    if not np.all(error <= POINT_RTOL):
        row = int(np.argmax(~(error <= POINT_RTOL)))
        offset, vg, vs = (axes[axis][i] for axis, i in enumerate(index[row]))
        raise TableError(f"{label}: band channel form at Vds {offset:g} V, Vg {vg:g} V, Vs {vs:g} V is {ours[row]:.9g} "
                         f"where the sweep gave {forms[row]:.9g}")
    return float(np.max(error))


def check_points(table_parts, raw_parts, points, label):
    """Table against sweep at grid points: every part, then every terminal, within POINT_RTOL.

    Parts whose terminal rows are equal (igidl and iavld) are told apart only part by part. A
    part on asinh(I / scale) holds its scale to POINT_RTOL as well, because below that scale its
    spline is exact in absolute terms only.
    """
    floors = np.concatenate([[POINT_ATOL], FORM_SCALES[:-1], FORM_SCALES[-1:], FORM_SCALES[-1:]])
    vds = points[:, 0] - points[:, 2]
    checks = (
        ("", PARTS, table_parts, raw_parts, POINT_RTOL * (np.abs(raw_parts) + floors) + POINT_ATOL),
        (" current", TERMINALS, rebuild_terminals(table_parts, vds), rebuild_terminals(raw_parts, vds),
         POINT_RTOL * (np.abs(raw_parts) @ np.abs(COMBINE).T) + POINT_ATOL),
    )
    worst = 0.0
    for suffix, names, ours, theirs, bound in checks:
        ratio = np.abs(ours - theirs) / bound
        ratio = np.where(np.isfinite(ratio), ratio, np.inf)
        row, column = np.unravel_index(np.argmax(ratio), ratio.shape)
        if ratio[row, column] > 1:
            vd, vg, vs = points[row]
            raise TableError(f"{label}: {names[column]}{suffix} at Vd {vd:g} V, Vg {vg:g} V, Vs {vs:g} V is "
                             f"{ours[row, column]:.6e} A where the sweep gave {theirs[row, column]:.6e} A")
        worst = max(worst, float(ratio[row, column]))
    return worst


def check_sample(table, index, parts, label):
    points = np.array([[table.axes[axis][i] for axis, i in enumerate(row)] for row in index])
    ours = np.array([table.part_values(*point, band=False) for point in points]).reshape(len(points), len(PARTS))
    return check_points(ours, parts, points, label)


def check_charge_sample(table, index, matrices, label):
    """The stored charge spline against the charge sweep at the sample points of its sub-grid, in the
    build's bound."""
    axes = table.charge_spline.axes
    points = np.array([[axes[axis][i] for axis, i in enumerate(row)] for row in index])
    ours = np.array([table.capacitance(*point).ravel() for point in points])
    return check_charge_points(matrices, ours, points, label)


def check_grid(forms, axes, parts, polarity, vt, label):
    """Every grid point of the splines (their forms there) against the sweep, in the sample's bounds."""
    ours = part_currents(forms, grid_vds(axes), polarity, vt)
    mesh = np.stack(np.meshgrid(*axes, indexing="ij"), axis=-1).reshape(-1, 3)
    return check_points(ours.reshape(-1, len(PARTS)), parts.reshape(-1, len(PARTS)), mesh, label)


def progress(text):
    print(text, flush=True)


def build_table(dtype, corner, position="1/1", report=progress, axes=None):
    """Sweep one device type in one ngspice session, check it, fit its splines and store it.

    Returns (path, summary line). axes default to the corner's.
    """
    label = f"table {dtype.key} at {corner.name}"
    short = f"table {position} {corner.name} {dtype.label}"
    axes = corner_axes(corner) if axes is None else axes
    path = table_path(dtype, corner, axes)
    vt = thermal_voltage(corner)
    run_dir = build_dir() / "runs" / "tables" / corner.name / path.stem

    report(f"{short}: sweeping {len(axes[0]) * len(axes[1]) * len(axes[2]):,} grid points")
    grid, timing = run_sweep(dtype, corner, axes, run_dir, label)
    start = time.process_time()

    # GRID
    parts, terminals, psp_terminals = real_frame(grid, dtype.polarity, label)
    scale = np.abs(parts) @ np.abs(COMBINE).T
    check_rebuild(psp_terminals, parts @ COMBINE.T, axes, label, "PSP", rtol=0.0, atol=FRAME_RTOL * scale + 1e-30)
    rebuild = check_rebuild(terminals, rebuild_terminals(parts, grid_vds(axes)), axes, label)
    knots, coefs, fit, on_grid = fit_table(parts, grid["diagonal"], axes, dtype.polarity, vt, label)
    grid_ratio = check_grid(on_grid, axes, parts, dtype.polarity, vt, label)
    index = sample_index(parts.shape[:3])
    sample_parts = parts[tuple(index.T)]

    # BAND AND CHARGE
    band_channel, band_charge = grid["band"]
    swept_band = band_axes(axes, corner.vdd)
    band_knots, band_coefs, near_forms = fit_band(band_channel, swept_band, dtype.polarity, vt, label)
    band_index = band_sample_index(near_forms.shape)
    (charge_grid, charge_knots, charge_coefs), charge_band, charge_fit = fit_charge(grid["charge"], band_charge, axes,
                                                                                 swept_band[2], label)
    charge_index = sample_index(grid["charge"].shape[:3])
    sample_charge = grid["charge"][tuple(charge_index.T)]

    # PACKING
    # bit for bit, so the checks above read the stored splines
    packed = {}
    for name, fitted in (("current", coefs), ("band", band_coefs), ("charge", charge_coefs),
                         ("charge band", charge_band[2])):
        packed[name] = pack_coefs(fitted)
        if not np.array_equal(unpack_coefs(packed[name], fitted.shape, label).view(np.uint64), fitted.view(np.uint64)):
            raise TableError(f"{label}: the packed {name} coefficients do not unpack to themselves")

    # The samples go through the point evaluator that every load uses, not the grid one.
    table = DeviceTable(dtype.key, corner.name, dtype.polarity, vt, axes, knots, coefs,
                        (charge_grid, charge_knots, charge_coefs), (swept_band, band_knots, band_coefs), charge_band)
    check_sample(table, index, sample_parts, label)
    check_charge_sample(table, charge_index, sample_charge, label)
    check_band_sample(table, band_index, near_forms[tuple(band_index.T)], label)
    charge_fit = max(charge_fit, check_charge_band(table, band_charge, axes, swept_band, label) * CHARGE_TOLERANCE)

    arrays = {
        "drain_axis": axes[0], "gate_axis": axes[1], "source_axis": axes[2],
        "drain_knots": knots[0], "gate_knots": knots[1], "source_knots": knots[2],
        "sample_parts": sample_parts, "sample_terminals": terminals[tuple(index.T)],
        "vt": np.array(vt), "polarity": np.array(dtype.polarity),
        "charge_drain_axis": charge_grid[0], "charge_gate_axis": charge_grid[1],
        "charge_source_axis": charge_grid[2], "charge_drain_knots": charge_knots[0],
        "charge_gate_knots": charge_knots[1], "charge_source_knots": charge_knots[2],
        "charge_band_offsets": charge_band[0][0], "charge_band_source_axis": charge_band[0][2],
        "charge_band_offset_knots": charge_band[1][0], "charge_band_gate_knots": charge_band[1][1],
        "charge_band_source_knots": charge_band[1][2],
        "sample_charge": sample_charge, "band_gate_knots": band_knots[1], "band_offset_knots": band_knots[0],
        "band_source_knots": band_knots[2], "band_offsets": swept_band[0],
        "band_source_axis": swept_band[2], "sample_band_index": band_index,
        "sample_band": near_forms[tuple(band_index.T)],
    }
    check_finite({**arrays, "coefs": coefs, "charge_coefs": charge_coefs, "band_coefs": band_coefs,
                  "charge_band_coefs": charge_band[2]}, label)
    fit_cpu = time.process_time() - start
    meta = {
        "key": np.array(dtype.key), "corner": np.array(corner.name), "hash": np.array(path.stem),
        "parts": np.array(STORED), "coefs_shape": np.array(coefs.shape), "packed_coefs": packed["current"],
        "coefs_crc": np.array(zlib.crc32(coefs.tobytes())), "grid_ratio": np.array(grid_ratio),
        "sample_index": index, "charge_sample_index": charge_index,
        "session_wall": np.array(timing["wall"]), "session_cpu": np.array(timing["cpu"]),
        "fit_cpu": np.array(fit_cpu), "rebuild_error": np.array(rebuild["error"]),
        "rebuild_ratio": np.array(rebuild["ratio"]), "grid_fit": np.array(fit[1]),
        "charges": np.array(CHARGE_ENTRIES), "charge_shape": np.array(charge_coefs.shape),
        "packed_charge": packed["charge"], "charge_crc": np.array(zlib.crc32(charge_coefs.tobytes())),
        "charge_fit": np.array(charge_fit), "band_shape": np.array(band_coefs.shape), "packed_band": packed["band"],
        "charge_band_shape": np.array(charge_band[2].shape), "packed_charge_band": packed["charge band"],
        "charge_band_crc": np.array(zlib.crc32(charge_band[2].tobytes())),
        "band_crc": np.array(zlib.crc32(band_coefs.tobytes())),
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.stem + ".partial.npz")
    np.savez(partial, **arrays, **meta)
    os.replace(partial, path)
    for name in session_outputs(axes):
        (run_dir / name).unlink()

    points = timing["points"]
    summary = (f"{short}: {points['grid']:,} grid, {points['band']:,} band, {points['diagonal']:,} diagonal and "
               f"{points['charge']:,} charge points in one session of {timing['cpu']:.0f} s CPU, fit {fit_cpu:.0f} s "
               f"CPU, rebuild {rebuild['ratio']:.2f} of tolerance, charge within {charge_fit:.1e} of its rows, {path.stat().st_size / 2 ** 20:.1f} MiB")
    return path, summary


def build_tables(dtypes, corner, jobs=None, report=progress):
    """Build every missing table of the given types, one ngspice session per worker."""
    jobs = jobs or os.cpu_count()
    remove_stale(corner, report)
    unique = []
    for dtype in dtypes:
        if dtype not in unique:
            unique.append(dtype)
    paths = [table_path(dtype, corner) for dtype in unique]
    positions = {dtype: f"{k}/{len(unique)}" for k, dtype in enumerate(unique, 1)}
    missing = [dtype for dtype, path in zip(unique, paths) if not path.is_file()]
    for dtype in unique:
        if dtype not in missing:
            report(f"table {positions[dtype]} {corner.name} {dtype.label}: up to date")
    if not missing:
        return paths

    if jobs == 1 or len(missing) == 1:
        for dtype in missing:
            report(build_table(dtype, corner, positions[dtype], report)[1])
        return paths
    # Workers print their own start lines, so each shows when its sweep really begins.
    parallel(build_table, [(dtype, (dtype, corner, positions[dtype])) for dtype in missing], jobs,
             done=lambda dtype, built: report(built[1]))
    return paths


# EVALUATION

def _cubic_basis(knots, m, x):
    """Values and slopes of the four cubic B-splines that are non-zero on [knots[m], knots[m+1]]."""
    left = [0.0, 0.0, 0.0, 0.0]
    right = [0.0, 0.0, 0.0, 0.0]
    basis = [1.0, 0.0, 0.0, 0.0]
    quadratic = None
    for j in range(1, 4):
        left[j] = x - knots[m + 1 - j]
        right[j] = knots[m + j] - x
        saved = 0.0
        for r in range(j):
            temp = basis[r] / (right[r + 1] + left[j - r])
            basis[r] = saved + right[r + 1] * temp
            saved = left[j - r] * temp
        basis[j] = saved
        if j == 2:
            quadratic = basis[:3]
    slope = [
        -3.0 * quadratic[0] / (knots[m + 1] - knots[m - 2]),
        3.0 * (quadratic[0] / (knots[m + 1] - knots[m - 2]) - quadratic[1] / (knots[m + 2] - knots[m - 1])),
        3.0 * (quadratic[1] / (knots[m + 2] - knots[m - 1]) - quadratic[2] / (knots[m + 3] - knots[m])),
        3.0 * quadratic[2] / (knots[m + 3] - knots[m]),
    ]
    return basis, slope


class TensorSpline:
    """Cubic tensor spline over (drain, gate, source) with any number of quantities."""

    AXES = ("drain", "gate", "source")

    def __init__(self, axes, knots, coefs, label):
        self.label = label
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        self.knots = [[float(v) for v in knot] for knot in knots]
        self.coefs = np.ascontiguousarray(coefs)
        self.limits = [(float(axis[0]), float(axis[-1])) for axis in self.axes]
        for axis, knot, size in zip(self.axes, self.knots, self.coefs.shape[:3]):
            if len(knot) != len(axis) + 4 or size != len(axis):
                raise TableError(f"{label}: spline coefficients do not match the axes")

    def locate(self, point, device=None, nets=None):
        """Spline weights at one point: rows are value and d/dVd, d/dVg, d/dVs."""
        values, slopes, starts = [], [], []
        for index, value in enumerate(point):
            value = float(value)
            low, high = self.limits[index]
            if not low <= value <= high:
                terminal = self.AXES[index]
                net = nets[index] if nets else terminal
                raise TableRangeError(f"{device or self.label}: {terminal} net {net} at {value:.6g} V "
                                      f"is outside the {terminal} axis [{low:g}, {high:g}] V of {self.label}")
            knots = self.knots[index]
            count = len(knots) - 4
            m = min(max(bisect.bisect_right(knots, value) - 1, 3), count - 1)
            basis, slope = _cubic_basis(knots, m, value)
            values.append(basis)
            slopes.append(slope)
            starts.append(m - 3)
        drain = np.array((values[0], slopes[0], values[0], values[0]))
        gate = np.array((values[1], values[1], slopes[1], values[1]))
        source = np.array((values[2], values[2], values[2], slopes[2]))
        weights = drain[:, :, None, None] * gate[:, None, :, None] * source[:, None, None, :]
        return weights.reshape(4, 64), tuple(starts)

    def evaluate(self, point, device=None, nets=None):
        """Array (4, quantities): values, then the slopes along drain, gate and source."""
        weights, (a, b, c) = self.locate(point, device, nets)
        block = self.coefs[a:a + 4, b:b + 4, c:c + 4].reshape(64, -1)
        return weights @ block


class DeviceTable:
    """Interpolated currents of one device type at one corner.

    Its methods evaluate one point in Python. The solvers evaluate all devices of a cell at once in
    the compiled kernel of stackleak.kernel, which the tests hold to these methods.
    """

    def __init__(self, key, corner, polarity, vt, axes, knots, coefs, charge=None, band=None, charge_band=None):
        self.key = key
        self.corner = corner
        self.polarity = int(polarity)
        self.vt = float(vt)
        self.axes = axes
        label = f"table {key} at {corner}"
        self.label = label
        self._compiled = None           # this table in the kernel of stackleak.kernel, made at its first use
        self.current_spline = TensorSpline(axes, knots, coefs, label)
        if coefs.shape[3] != len(STORED):
            raise TableError(f"{label}: stored quantities do not match this version of stackleak")
        self.band_spline = TensorSpline(*band, label) if band is not None else None
        self.charge_spline = self.charge_band_spline = None
        if charge_band is not None:
            self.charge_band_spline = TensorSpline(*charge_band, label)
        if charge is not None:
            self.charge_spline = TensorSpline(*charge, label)
            if self.charge_spline.coefs.shape[3] != len(CHARGE_ENTRIES):
                raise TableError(f"{label}: stored charge entries do not match this version of stackleak")

    def _parts(self, vd, vg, vs, device, nets, band=True):
        """Parts in PARTS order and their gradients on (Vd, Vg, Vs).

        Without band the grid spline alone gives the channel, as the sweep's grid points hold it.
        """
        result = self.current_spline.evaluate((vd, vg, vs), device, nets)
        forms, slopes = result[0], result[1:].T
        if band and self.band_spline is not None and abs(vd - vs) < BAND_EDGE:
            weight, dweight = band_window(vd - vs)
            near = self.band_spline.evaluate((vd - vs, vg, vs))[:, 0]
            gap = near[0] - forms[0]
            slopes[0] = ((1 - weight) * slopes[0]
                         + weight * np.array((near[1], near[2], near[3] - near[1]))
                         + dweight * gap * np.array((1.0, 0.0, -1.0)))
            forms[0] += weight * gap
        values = part_currents(forms, vd - vs, self.polarity, self.vt)
        stored = np.empty((len(STORED), 3))

        t = self.polarity
        quotient = math.exp(forms[0])
        x = t * (vd - vs) / self.vt
        decay = math.exp(-x)
        factor = -math.expm1(-x)
        dfactor = np.array((t * decay / self.vt, 0.0, -t * decay / self.vt))
        stored[0] = t * quotient * (slopes[0] * factor + dfactor)
        stored[1:] = (FORM_SCALES * np.cosh(forms[1:]))[:, None] * slopes[1:]

        gradients = np.zeros((len(PARTS), 3))
        gradients[:-2] = stored[:-1]
        gradients[-2 if x >= 0 else -1] = stored[-1]
        return values, gradients

    def part_values(self, vd, vg, vs, device=None, nets=None, band=True):
        return self._parts(vd, vg, vs, device, nets, band)[0]

    def currents(self, vd, vg, vs, device=None, nets=None):
        """Currents into drain, gate, source and body (A), and their 4x3 Jacobian on (Vd, Vg, Vs)."""
        values, gradients = self._parts(vd, vg, vs, device, nets)
        shunt = CHANNEL_SHUNT * SHUNT_SIGN
        current = COMBINE @ values + shunt * (vd - vs)
        jac = COMBINE @ gradients
        jac[:, 0] += shunt
        jac[:, 2] -= shunt
        return current, jac

    def parts(self, vd, vg, vs, device=None, nets=None):
        """Signed parts on the real terminals (A), which add up to the currents that KCL uses.

        igs and igd hold igcs and igcd, and the channel holds the solver's shunt.
        """
        values, _ = self._parts(vd, vg, vs, device, nets)
        found = dict(zip(PARTS, values.tolist()))
        found["channel"] += CHANNEL_SHUNT * (vd - vs)
        found["igs"] = found["igcs"] + found.pop("igovs")
        found["igd"] = found["igcd"] + found.pop("igovd")
        return {name: found[name] for name in REPORTED}


    def capacitance(self, vd, vg, vs, device=None, nets=None):
        """dQ/dV (F) of the drain, gate and source charge on the drain, gate and source voltage."""
        if self.charge_spline is None:
            raise TableError(f"{self.label}: holds no charge matrix")
        found = self.charge_spline.evaluate((vd, vg, vs), device, nets)[0]
        weight, _ = band_window(vd - vs)
        if weight > 0.0 and self.charge_band_spline is not None:
            found = found + weight * (self.charge_band_spline.evaluate((vd - vs, vg, vs))[0] - found)
        return found.reshape(3, 3)


def load_table(dtype, corner, axes=None):
    path = table_path(dtype, corner, axes)
    if not path.is_file():
        raise TableError(f"no table for {dtype.key} at {corner.name}: {path} is missing "
                         f"(build it with make tables)")
    label = f"{path} ({dtype.key} at {corner.name})"
    names = ("drain_axis", "gate_axis", "source_axis", "drain_knots", "gate_knots", "source_knots",
             "sample_parts", "charge_drain_axis", "charge_gate_axis", "charge_source_axis", "charge_drain_knots",
             "charge_gate_knots", "charge_source_knots", "sample_charge", "sample_index", "charge_sample_index",
             "packed_coefs",
             "band_offsets", "band_source_axis", "band_offset_knots", "band_gate_knots", "band_source_knots",
             "sample_band",
             "sample_band_index", "coefs_shape", "coefs_crc", "parts", "packed_charge", "charge_shape", "charge_crc",
             "charges", "packed_band", "band_shape", "band_crc", "charge_band_offsets", "charge_band_source_axis",
             "charge_band_offset_knots", "charge_band_gate_knots", "charge_band_source_knots", "packed_charge_band",
             "charge_band_shape", "charge_band_crc", "vt", "key", "corner")
    try:
        with np.load(path) as data:
            missing = [name for name in names if name not in data.files]
            if missing:
                raise TableError(f"{label}: lacks {', '.join(missing)}; rebuild it with make tables")
            arrays = {name: data[name] for name in names}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as exc:
        raise TableError(f"{label}: cannot be read ({exc})") from exc
    if str(arrays["key"]) != dtype.key or str(arrays["corner"]) != corner.name:
        raise TableError(f"{path}: holds {arrays['key']} at {arrays['corner']}, "
                         f"expected {dtype.key} at {corner.name}")
    if tuple(str(name) for name in arrays["parts"]) != STORED:
        raise TableError(f"{label}: stores {' '.join(map(str, arrays['parts']))}, where this version of "
                         f"stackleak reads {' '.join(STORED)}; rebuild it with make tables")
    if tuple(str(name) for name in arrays["charges"]) != CHARGE_ENTRIES:
        raise TableError(f"{label}: stores the charge entries {' '.join(map(str, arrays['charges']))}, where this "
                         f"version of stackleak reads {' '.join(CHARGE_ENTRIES)}; rebuild it with make tables")
    coefs = unpack_coefs(arrays["packed_coefs"], tuple(arrays["coefs_shape"]), label)
    if zlib.crc32(coefs.tobytes()) != int(arrays["coefs_crc"]):
        raise TableError(f"{label}: the unpacked coefficients fail their CRC")
    charge = unpack_coefs(arrays["packed_charge"], tuple(arrays["charge_shape"]), label)
    if zlib.crc32(charge.tobytes()) != int(arrays["charge_crc"]):
        raise TableError(f"{label}: the unpacked charge coefficients fail their CRC")
    charge_band = unpack_coefs(arrays["packed_charge_band"], tuple(arrays["charge_band_shape"]), label)
    if zlib.crc32(charge_band.tobytes()) != int(arrays["charge_band_crc"]):
        raise TableError(f"{label}: the unpacked charge band coefficients fail their CRC")
    if not np.array_equal(arrays["charge_band_offsets"], np.array(CHARGE_OFFSETS)):
        raise TableError(f"{label}: holds other charge band offsets than this version of stackleak; rebuild it with "
                         f"make tables")
    if not np.array_equal(arrays["band_offsets"], np.array(BAND_OFFSETS)):
        raise TableError(f"{label}: holds other band offsets than this version of stackleak; rebuild it with make tables")
    band = unpack_coefs(arrays["packed_band"], tuple(arrays["band_shape"]), label)
    if zlib.crc32(band.tobytes()) != int(arrays["band_crc"]):
        raise TableError(f"{label}: the unpacked band coefficients fail their CRC")
    axes_and_samples = [name for name in names if arrays[name].dtype.kind == "f"]
    check_finite({**{name: arrays[name] for name in axes_and_samples}, "coefs": coefs, "charge_coefs": charge,
                  "band_coefs": band, "charge_band_coefs": charge_band}, label)
    axes = (arrays["drain_axis"], arrays["gate_axis"], arrays["source_axis"])
    knots = (arrays["drain_knots"], arrays["gate_knots"], arrays["source_knots"])
    charge_axes = tuple(arrays[f"charge_{axis}_axis"] for axis in ("drain", "gate", "source"))
    charge_knots = tuple(arrays[f"charge_{axis}_knots"] for axis in ("drain", "gate", "source"))
    swept_band = (arrays["band_offsets"], arrays["gate_axis"], arrays["band_source_axis"])
    band_knots = tuple(arrays[f"band_{axis}_knots"] for axis in ("offset", "gate", "source"))
    charge_band_axes = (arrays["charge_band_offsets"], arrays["gate_axis"], arrays["charge_band_source_axis"])
    charge_band_knots = tuple(arrays[f"charge_band_{axis}_knots"] for axis in ("offset", "gate", "source"))
    table = DeviceTable(dtype.key, corner.name, dtype.polarity, float(arrays["vt"]), axes, knots, coefs,
                        (charge_axes, charge_knots, charge), (swept_band, band_knots, band),
                        (charge_band_axes, charge_band_knots, charge_band))
    check_sample(table, arrays["sample_index"], arrays["sample_parts"], label)
    check_charge_sample(table, arrays["charge_sample_index"], arrays["sample_charge"], label)
    check_band_sample(table, arrays["sample_band_index"], arrays["sample_band"], label)
    return table


# LOADED TABLES
# A load decodes a table and checks it against its stored sample, which took 18.8 s of the 20.6 s
# CPU of make solve when each cell loaded its own tables. Solve, settle and the table study take
# their tables from here, so a process loads each table once; a table file rewritten since its
# load is loaded again.

_LOADED = {}                # table path: (stat of the file when loaded, DeviceTable)
LOADS = Counter()           # table path: loads by this process


def _stamp(path):
    try:
        found = path.stat()
    except OSError:
        return None
    return found.st_ino, found.st_size, found.st_mtime_ns


def loaded(dtype, corner):
    """The table of dtype at corner, loaded at most once a process while its file stays the same."""
    path = table_path(dtype, corner)
    stamp = _stamp(path)
    held = _LOADED.get(path)
    if held is not None and stamp is not None and held[0] == stamp:
        return held[1]
    table = load_table(dtype, corner)
    LOADS[path] += 1
    _LOADED[path] = (stamp, table)
    return table
