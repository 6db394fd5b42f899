from pathlib import Path

import numpy as np

from . import config, kernel, netlist, proof, results, tables
from .ngspice import SpiceError, check_log, render, run_deck
from .tables import CAPS, NODES, PSP_VALUES, SOURCES, TERMINALS, TableError

TEMPLATE = config.ROOT / "decks" / "device_points.sp"
RAW = "points.raw"

STUDY_CELL = "sg13g2_nand3_1"       # its one NMOS and one PMOS type
BOX_POINTS = 1000
RAIL_POINTS = 1000
RAIL_REACH = 0.15                   # V, drain and source distance from a rail in the rail draw
SEED = 20261220
CURRENT_FLOOR = 1e-15               # A
PERCENTILE = 99
ROWS = ("Qd", "Qg", "Qs")
MATCH = 1e-9                        # V, applied point against the asked one


# POINTS

def draw_points(axes, vdd, seed=SEED, box=BOX_POINTS, rail=RAIL_POINTS):
    """(points, 3) of Vd, Vg, Vs: a uniform draw over the whole box, then drain and source near a rail."""
    rng = np.random.default_rng(seed)
    low = np.array([axis[0] for axis in axes])
    high = np.array([axis[-1] for axis in axes])
    whole = low + (high - low) * rng.random((box, 3))
    near = np.empty((rail, 3))
    near[:, 1] = low[1] + (high[1] - low[1]) * rng.random(rail)
    for column in (0, 2):
        rails = np.where(rng.random(rail) < 0.5, 0.0, vdd)
        near[:, column] = rails + RAIL_REACH * (2 * rng.random(rail) - 1)
    return np.vstack([whole, near]), np.array(["box"] * box + ["rail"] * rail)


def check_points(points, axes, label):
    """Every point finite and inside the table's axes; the first that is not is an error."""
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3 or not len(points):
        raise TableError(f"{label}: study points have shape {points.shape}, expected (count, 3)")
    if not np.all(np.isfinite(points)):
        raise TableError(f"{label}: study point {int(np.argmax(~np.all(np.isfinite(points), axis=1)))} is not finite")
    for column, name in enumerate(("drain", "gate", "source")):
        axis = axes[column]
        outside = (points[:, column] < axis[0]) | (points[:, column] > axis[-1])
        if np.any(outside):
            row = int(np.argmax(outside))
            raise TableError(f"{label}: study point {row} has the {name} at {points[row, column]:.6g} V, outside "
                             f"the {name} axis [{axis[0]:g}, {axis[-1]:g}] V")
    return points


# SWEEP

def render_points(dtype, corner, points):
    fields = {
        "KEY": dtype.key, "CORNER": corner.name, "MODELS": corner.models, "TEMP": f"{corner.temp:g}",
        "DRAIN_PWL": tables.pwl_text(points[:, 0]), "GATE_PWL": tables.pwl_text(points[:, 1]),
        "SOURCE_PWL": tables.pwl_text(points[:, 2]),
        "BODY": "0" if dtype.polarity > 0 else f"{corner.vdd!r}", "MODEL": dtype.model,
        "PARAMS": dtype.instance_params(), "SAVE": tables.save_text(dtype, NODES + SOURCES + PSP_VALUES),
        "LAST": str(len(points) - 1),
    }
    return render(TEMPLATE.read_text(), fields, TEMPLATE)


def read_points(path, dtype, points, label):
    """Terminal currents (points, 4) and charge matrices (points, 9) of a finished run, on the real terminals."""
    vectors = tables.read_vectors(path, dtype, NODES + SOURCES + PSP_VALUES, label)
    for name, values in vectors.items():
        if values.shape != (len(points),):
            raise TableError(f"{label}: {path} holds {values.size} points of {name}, expected {len(points)}")
    for column, name in enumerate(NODES):
        error = np.abs(vectors[name] - points[:, column])
        if not np.all(error <= MATCH):
            row = int(np.argmax(~(error <= MATCH)))
            raise TableError(f"{label}: {name} is {vectors[name][row]:.9g} V at study point {row}, where "
                             f"{points[row, column]:.9g} V was asked")
    # PSP's own terminal currents at the applied point, because the source currents hold the solver's
    # residual of up to abstol (5e-16 A), which is half the current floor.
    _, _, psp = tables.real_frame(vectors, dtype.polarity, label)
    caps = tables.real_caps(vectors, vectors["sdint"] < 0)
    terminals = psp + tables.CHANNEL_SHUNT * (points[:, 0] - points[:, 2])[:, None] * tables.SHUNT_SIGN
    return terminals, tables.charge_matrix(caps)


def sweep_points(dtype, corner, points, run_dir, label):
    run_deck(render_points(dtype, corner, points), run_dir, [RAW], label)
    try:
        check_log(run_dir, label, [RAW])
    except SpiceError as exc:
        raise TableError(str(exc)) from exc
    return read_points(Path(run_dir) / RAW, dtype, points, label)


# ERRORS

def table_values(table, points, device):
    """Currents (points, 4) and charge matrices (points, 9) of the table, from the compiled evaluation
    that the solvers use."""
    currents, _, charge = kernel.compiled(table).points(points, device=device)
    return currents, charge.reshape(len(currents), -1)


def current_errors(ours, swept):
    """|table - sweep| over the larger of |sweep| and 1 fA, (points, terminals)."""
    return np.abs(ours - swept) / np.maximum(np.abs(swept), CURRENT_FLOOR)


def charge_errors(ours, swept):
    """Largest entry error of each charge row over that row's largest swept entry, (points, rows)."""
    scale = np.abs(swept).reshape(-1, 3, 3).max(axis=-1)
    error = np.abs(ours - swept).reshape(-1, 3, 3).max(axis=-1)
    return error / scale


def summarise(errors, names, points, values, label):
    """{name: (worst, p99, point of the worst, value there)} of an error array (points, names)."""
    if errors.shape != (len(points), len(names)) or not np.all(np.isfinite(errors)):
        raise TableError(f"{label}: the study errors are not finite or have shape {errors.shape}")
    found = {}
    for column, name in enumerate(names):
        row = int(np.argmax(errors[:, column]))
        found[name] = (float(errors[row, column]), float(np.percentile(errors[:, column], PERCENTILE)),
                       tuple(float(v) for v in points[row]), float(values[row, column]))
    return found


def study_type(dtype, corner, table, points, run_dir):
    """Errors (points, terminals then charge rows) of one type's table against its sweep, and their summaries."""
    label = f"off-grid study of {dtype.key} at {corner.name}"
    points = check_points(points, table.axes, label)
    swept_currents, swept_charge = sweep_points(dtype, corner, points, run_dir, label)
    ours_currents, ours_charge = table_values(table, points, f"{dtype.label} ({label})")
    errors = np.hstack([current_errors(ours_currents, swept_currents), charge_errors(ours_charge, swept_charge)])
    rows = np.abs(swept_charge).reshape(-1, 3, 3).max(axis=-1)
    currents = summarise(errors[:, :len(TERMINALS)], TERMINALS, points, swept_currents, label)
    charge = summarise(errors[:, len(TERMINALS):], ROWS, points, rows, label)
    return errors, currents, charge


# REPORT

def study_types(cell_name=STUDY_CELL):
    cell = netlist.read_cells(names=[cell_name])[cell_name]
    chosen = {}
    for dtype in cell.device_types():
        chosen.setdefault(dtype.polarity, dtype)
    if sorted(chosen) != [-1, 1]:
        raise TableError(f"{cell_name}: the off-grid study needs an NMOS and a PMOS type, found "
                         f"{', '.join(dtype.label for dtype in chosen.values())}")
    return [chosen[1], chosen[-1]]


def report_path(corner_name):
    return config.build_dir() / "reports" / f"table_study_{corner_name}.md"


def committed_path(corner_name):
    return config.ROOT / "reports" / f"table_study_{corner_name}.md"


def markdown_text(corner, studied, kinds, footer):
    lines = [f"# Off-grid error of the device tables at {corner.name}", "",
             f"Each type was swept by ngspice at {BOX_POINTS + RAIL_POINTS:,} points drawn with seed {SEED}: "
             f"{BOX_POINTS:,} over the whole table box, and {RAIL_POINTS:,} with the drain and the source each within "
             f"{RAIL_REACH * 1e3:g} mV of a rail. A current's error is its distance from the sweep over the larger of the "
             f"swept current and {CURRENT_FLOOR:g} A. A charge row's error is its largest entry error over the row's "
             f"largest swept entry.", ""]
    for dtype, (currents, charge), points in studied:
        lines += [f"## {dtype.label}", "", f"`{dtype.key}`", "",
                  "| quantity | worst | p99 | at Vd, Vg, Vs (V) | swept there |", "|---|---|---|---|---|"]
        for name, (worst, p99, where, value) in currents.items():
            lines.append(f"| {name} current | {100 * worst:.3g} % | {100 * p99:.3g} % | "
                         f"{where[0]:.4f}, {where[1]:.4f}, {where[2]:.4f} | {value:.3e} A |")
        for name, (worst, p99, where, value) in charge.items():
            lines.append(f"| {name} row | {100 * worst:.3g} % | {100 * p99:.3g} % | "
                         f"{where[0]:.4f}, {where[1]:.4f}, {where[2]:.4f} | {value:.3e} F |")
        lines.append("")
    lines += ["The worst of each draw apart, terminal current and charge row, in %:", "",
              "| type | draw | drain | gate | source | body | Qd | Qg | Qs |", "|---|---|---|---|---|---|---|---|---|"]
    for (dtype, _, _), per_kind in zip(studied, kinds):
        for kind, worst in per_kind.items():
            lines.append(f"| {dtype.label} | {kind} | " + " | ".join(f"{100 * value:.3g}" for value in worst) + " |")
    lines += ["", footer, ""]
    return "\n".join(lines)


def run(corner, command, report=print):
    """Sweep the study points of each study type, compare them with its stored table and write the report."""
    studied, kinds = [], []
    for dtype in study_types():
        table = tables.loaded(dtype, corner)
        points, kind = draw_points(table.axes, corner.vdd)
        run_dir = config.build_dir() / "runs" / "table_study" / corner.name / dtype.label.replace(" ", "_")
        errors, currents, charge = study_type(dtype, corner, table, points, run_dir)
        kinds.append({name: errors[kind == name].max(axis=0) for name in ("box", "rail")})
        studied.append((dtype, (currents, charge), points))
        worst_current = max(value[0] for value in currents.values())
        worst_charge = max(value[0] for value in charge.values())
        report(f"table study {corner.name} {dtype.label}: {len(points):,} points, worst current error "
               f"{100 * worst_current:.3g} %, worst charge row {100 * worst_charge:.3g} %")
    footer = f"Written by `{command}` {proof.provenance(config.ROOT, [report_path(corner.name)])}."
    path = report_path(corner.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(markdown_text(corner, studied, kinds, footer))
    report(f"table study {corner.name}: {config.shown(path)}")
    return path


def missing_reports(corner_names):
    return [f"{report_path(name)}: no built off-grid study; run make table-study"
            for name in corner_names if not report_path(name).is_file()]


def update_reports(corner_names):
    return results.copy_built([(name, report_path(name), committed_path(name)) for name in corner_names],
                              missing_reports(corner_names), TableError)
