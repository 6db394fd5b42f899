import math
import os
import resource
import shutil
import sys
import time
from contextlib import contextmanager

import numpy as np

from . import config, netlist, ngspice, proof, results, settle, settle_proof, stack, tables

# BUDGETS
TABLE_CPU = 20.0                # s a table, sweep and fit
TABLE_SIZE = 15 * 2 ** 20       # bytes a table
PROOF_CPU = 120.0               # s, solve and state proof of every cell at every corner
SETTLE_CPU = 0.5                # s a change
SETTLE_SHARE = 0.1              # of the ngspice transient of the same change

MIB = 2 ** 20
KINDS = ("every", "sample")


class BenchError(RuntimeError):
    pass


# COUNTERS

class Calls:
    def __init__(self):
        self.count = 0
        self.cpu = 0.0


@contextmanager
def counting(function):
    """Count the calls of a project function and their CPU, under every name a loaded stackleak module gives it."""
    calls = Calls()

    def counted(*args, **given):
        calls.count += 1
        start = time.process_time()
        try:
            return function(*args, **given)
        finally:
            calls.cpu += time.process_time() - start

    bound = [(module, name) for module in list(sys.modules.values())
             if getattr(module, "__name__", "").partition(".")[0] == "stackleak"
             for name, value in list(vars(module).items()) if value is function]
    if not bound:
        raise BenchError(f"{function.__module__}.{function.__name__} is bound in no stackleak module, so its calls "
                         f"cannot be counted")
    for module, name in bound:
        setattr(module, name, counted)
    try:
        yield calls
    finally:
        for module, name in bound:
            setattr(module, name, function)


def table_loads(solve):
    """Table loads that solve() makes, with their CPU, counted at tables.load_table, which the
    process's table cache calls once for each table it has not yet loaded."""
    with counting(tables.load_table) as loads:
        solve()
    return loads


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@contextmanager
def build_folder(folder):
    """config.build_dir() is folder inside the block, for this process and the ngspice runs it starts."""
    previous = os.environ.get("STACKLEAK_BUILD")
    os.environ["STACKLEAK_BUILD"] = str(folder)
    try:
        yield
    finally:
        if previous is None:
            os.environ.pop("STACKLEAK_BUILD", None)
        else:
            os.environ["STACKLEAK_BUILD"] = previous


# WORKERS
# Each takes the bench folder and points the build folder at it itself, because a worker process
# need not inherit the environment of the moment the pool starts.

def _table(folder, dtype, corner_name, position):
    with build_folder(folder):
        corner = config.corner(corner_name)
        tables.table_path(dtype, corner).unlink(missing_ok=True)
        spice, python = children_cpu(), time.process_time()
        with counting(ngspice.run_deck) as sessions:
            path, _ = tables.build_table(dtype, corner, position)
        python, spice = time.process_time() - python, children_cpu() - spice
        try:
            with np.load(path) as data:
                points = math.prod(len(data[f"{axis}_axis"]) for axis in ("drain", "gate", "source"))
        except (OSError, ValueError, KeyError) as exc:
            raise BenchError(f"{path}: the grid axes of the built table cannot be read ({exc})") from exc
        return {"type": dtype.label, "points": points, "sessions": sessions.count, "spice_cpu": spice,
                "python_cpu": python, "bytes": path.stat().st_size}


def _operating_points(folder, cell, corner_name, runs):
    with build_folder(folder):
        spice = children_cpu()
        with counting(ngspice.run_deck) as sessions:
            found = proof.run_reference(cell, corner_name, runs)
        return {"states": len(found["states"]), "op_cpu": children_cpu() - spice, "op_sessions": sessions.count}


def _settle_model(folder, cell_name, corner_name, pairs):
    with build_folder(folder):
        corner = config.corner(corner_name)
        cell = netlist.read_cells(names=[cell_name])[cell_name]
        loaded = {dtype: tables.loaded(dtype, corner) for dtype in cell.device_types()}
        dc = {stack.label(cell, state): stack.solve_state(cell, loaded, corner.vdd, state).nodes
              for state in stack.states(cell)}
        found = {}
        for before, after in pairs:
            state, pins = settle.change_of(cell, before, after)
            start = time.process_time()
            settle.settle_transition(cell, loaded, corner.vdd, state, pins, dc)
            found[before, after] = time.process_time() - start
        return found


def _transient(folder, cell, corner_name, before, after, run_dir):
    with build_folder(folder):
        ports = proof.cell_ports(cell)
        transition = settle_proof.change(cell, ports.inputs, before, after)
        spice = children_cpu()
        with counting(ngspice.run_deck) as sessions:
            settle_proof.run_transition(ports, config.corner(corner_name), transition, run_dir)
        return {"spice_cpu": children_cpu() - spice, "sessions": sessions.count}


# MEASUREMENT

def folder(corner_name):
    return config.build_dir() / "bench" / corner_name


def table_files(corner):
    return {path: path.stat().st_mtime_ns for path in tables.corner_folder(corner).rglob("*") if path.is_file()}


def settling_changes(names, kind):
    """(cell, before, after) of every change that make settle runs, or of the committed sample."""
    if kind == "sample":
        found = [tuple(entry) for entry in config.settling_changes("sample") if entry[0] in names]
    elif kind == "every":
        cells = netlist.read_cells(names=list(names))
        extra = config.settling_changes("extra")
        found = [(name, before, after) for name in names for before, after in settle.changes_of(cells[name], extra)]
    else:
        raise BenchError(f"settling changes {kind!r} are neither every nor sample")
    if not found:
        raise BenchError(f"no settling changes ({kind}) among the cells {', '.join(names)}")
    return found


def solve_states(corner, names):
    """{cell: (states, CPU of stack.solve_state summed over them)}, tables loaded beforehand."""
    found = {}
    for cell in netlist.read_cells(names=list(names)).values():
        loaded = {dtype: tables.loaded(dtype, corner) for dtype in cell.device_types()}
        count, cpu = 0, 0.0
        for state in stack.states(cell):
            start = time.process_time()
            stack.solve_state(cell, loaded, corner.vdd, state)
            cpu += time.process_time() - start
            count += 1
        found[cell.name] = (count, cpu)
    return found


def measure(corner, names, kind, jobs, solve, report=print):
    """Every figure of the speed report of one corner, from one run.

    solve() runs the project's solve of the corner. It reads the tables built here, because the
    build folder points at the bench folder while it runs.
    """
    where = folder(corner.name)
    if where.exists():
        shutil.rmtree(where)
    changes = settling_changes(names, kind)
    cells = netlist.read_cells(names=list(names))
    types = list(dict.fromkeys(dtype for cell in cells.values() for dtype in cell.device_types()))
    found = {"workers": jobs, "cpus": sorted(os.sched_getaffinity(0)), "changes": kind}

    with build_folder(where):
        # TABLES
        report(f"bench {corner.name}: {len(types)} tables afresh into {config.shown(where)}")
        calls = [(dtype, (where, dtype, corner.name, f"{k}/{len(types)}")) for k, dtype in enumerate(types, 1)]
        built = ngspice.parallel(_table, calls, jobs,
                                 done=lambda dtype, row: report(f"bench {corner.name}: table {row['type']} "
                                                                f"{row['spice_cpu'] + row['python_cpu']:.1f} s CPU"))
        found["tables"] = [built[dtype] for dtype in types]

        # SOLVE
        stored = table_files(corner)
        start = time.process_time()
        loads = table_loads(solve)
        solve_cpu = time.process_time() - start
        if table_files(corner) != stored:
            raise BenchError(f"the solve of {corner.name} changed the tables in {config.shown(where)}, so it did not "
                             f"find every table that the bench built")
        if not loads.count:
            raise BenchError(f"the solve of {corner.name} loaded no table in this process, so its loads cannot be "
                             f"counted")
        found["solve"] = {"cpu": solve_cpu, "loads": loads.count, "load_cpu": loads.cpu}
        states = solve_states(corner, names)

        # STATE PROOF
        report(f"bench {corner.name}: operating points of {len(names)} cells")
        points = ngspice.parallel(_operating_points, [(name, (where, name, corner.name, where / "runs" / "proof"))
                                                      for name in names], jobs)
        found["cells"] = [{"cell": name, "states": states[name][0], "solve_cpu": states[name][1],
                           "op_cpu": points[name]["op_cpu"], "op_sessions": points[name]["op_sessions"]}
                          for name in names]
        for name in names:
            if points[name]["states"] != states[name][0]:
                raise BenchError(f"{name}: the state proof ran {points[name]['states']} states where the solve "
                                 f"timed {states[name][0]}")

        # SETTLING
        report(f"bench {corner.name}: {len(changes)} changes in the settling model and in ngspice")
        chunks = {}
        for cell, before, after in changes:
            chunks.setdefault(cell, []).append((before, after))
        model_calls = [((cell, k), (where, cell, corner.name, pairs[k:k + settle.CHUNK]))
                       for cell, pairs in chunks.items() for k in range(0, len(pairs), settle.CHUNK)]
        model = {}
        for (cell, _), timed in ngspice.parallel(_settle_model, model_calls, jobs).items():
            model.update({(cell, before, after): cpu for (before, after), cpu in timed.items()})
        runs = where / "runs" / "settling"
        spice = ngspice.parallel(_transient, [((cell, before, after),
                                               (where, cell, corner.name, before, after,
                                                runs / cell / f"{before}_to_{after}"))
                                              for cell, before, after in changes], jobs)
        found["settling"] = []
        for change in changes:
            cell, before, after = change
            pins = results.changed_pins(cell, cells[cell].inputs, before, after)
            found["settling"].append({"cell": cell, "change": results.transition_name(cell, pins, before, after),
                                      "model_cpu": model[change], **spice[change]})
    return found


# CHECKS

def _count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 1


def _seconds(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value >= 0


def _name(value):
    return isinstance(value, str) and bool(value)


TABLE_FIELDS = {"type": _name, "points": _count, "sessions": _count, "spice_cpu": _seconds, "python_cpu": _seconds,
                "bytes": _count}
SOLVE_FIELDS = {"cpu": _seconds, "loads": _count, "load_cpu": _seconds}
CELL_FIELDS = {"cell": _name, "states": _count, "solve_cpu": _seconds, "op_cpu": _seconds, "op_sessions": _count}
CHANGE_FIELDS = {"cell": _name, "change": _name, "model_cpu": _seconds, "spice_cpu": _seconds, "sessions": _count}


def _fields(row, wanted, where):
    if not isinstance(row, dict):
        raise BenchError(f"{where} is {row!r}, not a mapping of measurements")
    for key, rule in wanted.items():
        if key not in row:
            raise BenchError(f"{where}: measurement {key} is missing")
        if not rule(row[key]):
            raise BenchError(f"{where}: measurement {key} is {row[key]!r}")


def _rows(found, key, wanted, label, where):
    if key not in found:
        raise BenchError(f"{where}: measurement {key} is missing")
    rows = found[key]
    if not isinstance(rows, list) or not rows:
        raise BenchError(f"{where}: measurement {key} is {rows!r}, not a list of measurements")
    for row in rows:
        name = row.get(label) if isinstance(row, dict) else None
        _fields(row, wanted, f"{where} {key} of {name or 'an unnamed row'}")
    return rows


def _cpus(value):
    return (isinstance(value, list) and bool(value)
            and all(isinstance(cpu, int) and not isinstance(cpu, bool) and cpu >= 0 for cpu in value))


RUN_FIELDS = {"workers": _count, "cpus": _cpus, "changes": lambda value: value in KINDS}


def check(found, where):
    """Refuse measurements with a field missing or not a number; return them unchanged."""
    _fields(found, RUN_FIELDS, where)
    _rows(found, "tables", TABLE_FIELDS, "type", where)
    if "solve" not in found:
        raise BenchError(f"{where}: measurement solve is missing")
    _fields(found["solve"], SOLVE_FIELDS, f"{where} solve")
    _rows(found, "cells", CELL_FIELDS, "cell", where)
    _rows(found, "settling", CHANGE_FIELDS, "change", where)
    return found


def ratio(model, reference, what):
    """Model CPU over ngspice CPU; ngspice must have taken some."""
    if reference <= 0:
        raise BenchError(f"{what}: ngspice took {reference!r} s of CPU, so there is no ratio to form")
    return model / reference


def greatest(rows, value):
    """The row of largest value(row); on a tie the first."""
    chosen = None
    for row in rows:
        if chosen is None or value(row) > value(chosen):
            chosen = row
    return chosen


def table_cpu(row):
    return row["spice_cpu"] + row["python_cpu"]


# REPORT

def duration(value):
    if value >= 1:
        return f"{value:.1f} s"
    if value >= 1e-3:
        return f"{value * 1e3:.3g} ms"
    return f"{value * 1e6:.3g} µs"


def within(value, budget):
    return "yes" if value <= budget else "no"


def report_text(corner, found, command, origin):
    where = f"speed measurements of {corner.name}"
    check(found, where)
    built, cells, changes = found["tables"], found["cells"], found["settling"]

    slowest = greatest(built, table_cpu)
    largest = greatest(built, lambda row: row["bytes"])
    sessions = [row["sessions"] for row in built]
    spread = f"{min(sessions)}" if min(sessions) == max(sessions) else f"{min(sessions)} to {max(sessions)}"
    state_count = sum(row["states"] for row in cells)
    state_model = sum(row["solve_cpu"] for row in cells)
    state_spice = sum(row["op_cpu"] for row in cells)
    state_ratio = ratio(state_model, state_spice, f"{where}: state proof")
    proof_cpu = found["solve"]["cpu"] + state_spice
    worst_change = greatest(changes, lambda row: row["model_cpu"])
    change_model = sum(row["model_cpu"] for row in changes)
    change_spice = sum(row["spice_cpu"] for row in changes)
    change_ratio = ratio(change_model, change_spice, f"{where}: settling")
    which = ("every change that make settle runs" if found["changes"] == "every"
             else "the committed sample of stackleak.toml only")

    lines = [
        f"# Speed at {corner.name}",
        "",
        f"We give the CPU time of the table step, the stack solve and the settling model at {corner.name}, the "
        f"last two against ngspice on the same states and changes. Every figure comes from one run with "
        f"{found['workers']} workers on the CPUs {', '.join(map(str, found['cpus']))} (the affinity of the run). "
        f"ngspice CPU is that of the child processes of each call (RUSAGE_CHILDREN), and Python CPU is "
        f"`time.process_time` of the process that made the call. A figure over its budget is a finding of this "
        f"report and does not fail the run.",
        "",
        "The ratio is the measured figure over its budget, except in the two rows that compare the model with "
        "ngspice, where it is the model's CPU over that of ngspice.",
        "",
        "| figure | measured | budget | ratio | within budget |",
        "|---|---|---|---:|---|",
        f"| table step, most CPU of {len(built)} tables | {duration(table_cpu(slowest))} ({slowest['type']}) "
        f"| {TABLE_CPU:g} s a table | {table_cpu(slowest) / TABLE_CPU:.2f} "
        f"| {within(table_cpu(slowest), TABLE_CPU)} |",
        f"| table size, largest of {len(built)} | {largest['bytes'] / MIB:.1f} MiB ({largest['type']}) "
        f"| {TABLE_SIZE / MIB:g} MiB a table | {largest['bytes'] / TABLE_SIZE:.2f} "
        f"| {within(largest['bytes'], TABLE_SIZE)} |",
        f"| ngspice sessions a table | {spread} | none given | | |",
        f"| table loads in one solve of the corner | {found['solve']['loads']}, taking "
        f"{duration(found['solve']['load_cpu'])} of its {duration(found['solve']['cpu'])} | none given | | |",
        f"| solve a state against a direct ngspice operating point | {duration(state_model / state_count)} "
        f"against {duration(state_spice / state_count)} a state | none given | {state_ratio:.3g} | |",
        f"| solve and state proof of every cell at this corner | {duration(proof_cpu)} "
        f"| {PROOF_CPU / 60:g} min for every cell and corner | {proof_cpu / PROOF_CPU:.2f} "
        f"| {within(proof_cpu, PROOF_CPU)} |",
        f"| settling model, CPU a change over {len(changes)} changes | {duration(change_model / len(changes))} "
        f"| {SETTLE_CPU:g} s a change | {change_model / len(changes) / SETTLE_CPU:.2f} "
        f"| {within(change_model / len(changes), SETTLE_CPU)} |",
        f"| settling model, most CPU of one change | {duration(worst_change['model_cpu'])} "
        f"({worst_change['change']}) | none given | | |",
        f"| settling model against the ngspice transient | {duration(change_model / len(changes))} against "
        f"{duration(change_spice / len(changes))} a change | at most {SETTLE_SHARE:g} | {change_ratio:.3g} "
        f"| {within(change_ratio, SETTLE_SHARE)} |",
        "",
        f"The solve and state proof row adds the CPU of one `solve` of the corner, table loads included, to that "
        f"of the ngspice operating points. Its budget holds every corner together, so the figures of the corners "
        f"add. The settling budget is a sum over the changes of both corners and netlists, so it is held by the "
        f"CPU a change over all of them, and the change that takes most is given beside it. The per-state row "
        f"times `stack.solve_state` alone, with the tables loaded beforehand, against the "
        f"state proof's ngspice sessions, one a cell, whose CPU includes starting ngspice and loading the models. "
        f"The settling rows time `settle.settle_transition` of {which} ({len(changes)} changes), with the DC "
        f"solves of its states left out, against the settling proof's transients of the same changes, every "
        f"span that a transient tried included.",
        "",
        "## Device tables",
        "",
        f"Every table of the corner was built afresh into `{config.shown(folder(corner.name))}/`, in a pool of "
        f"{found['workers']} workers, and `{config.shown(config.build_dir() / 'tables')}/` was neither read nor "
        f"written. The solve and the settling model of this report read these tables.",
        "",
        "| device type | grid points | ngspice sessions | ngspice CPU | Python CPU | CPU | stored |",
        "|---|---:|---:|---:|---:|---:|---:|",
    ]
    for row in built:
        lines.append(f"| {row['type']} | {row['points']:,} | {row['sessions']} | {duration(row['spice_cpu'])} "
                     f"| {duration(row['python_cpu'])} | {duration(table_cpu(row))} | {row['bytes'] / MIB:.1f} MiB |")
    lines += [
        "",
        "## Cells",
        "",
        "| cell | states | solve CPU | ngspice operating points CPU | changes | settling model CPU "
        "| ngspice transient CPU |",
        "|---|---:|---:|---:|---:|---:|---:|",
    ]
    for row in cells:
        mine = [change for change in changes if change["cell"] == row["cell"]]
        lines.append(f"| {row['cell']} | {row['states']} | {duration(row['solve_cpu'])} | {duration(row['op_cpu'])} "
                     f"| {len(mine)} | {duration(sum(change['model_cpu'] for change in mine))} "
                     f"| {duration(sum(change['spice_cpu'] for change in mine))} |")
    lines += ["", f"Written by `{command}` {origin}.", ""]
    return "\n".join(lines)


# REPORT FILES

def report_path(corner_name, partial=False):
    # A run on the sample is kept away from build/reports, so report-update never copies it.
    if partial:
        return config.build_dir() / "bench" / f"speed_{corner_name}.md"
    return config.build_dir() / "reports" / f"speed_{corner_name}.md"


def committed_report(corner_name):
    return config.ROOT / "reports" / f"speed_{corner_name}.md"


def run(corner, names, command, jobs, kind, solve, report=print):
    """Measure one corner and write its speed report; returns the report's path."""
    path = report_path(corner.name, kind == "sample")
    path.unlink(missing_ok=True)
    found = measure(corner, names, kind, jobs, solve, report)
    origin = proof.provenance(config.ROOT, [path, committed_report(corner.name)])
    results.write_output(path, report_text(corner, found, command, origin))
    report(f"bench {corner.name}: wrote {config.shown(path)}")
    return path


def missing_reports(corner_names):
    return [f"{report_path(name)}: no built speed report; run make bench" for name in corner_names
            if not report_path(name).is_file()]


def update_reports(corner_names):
    """Copy each corner's built speed report to reports/."""
    return results.copy_built([(name, report_path(name), committed_report(name)) for name in corner_names],
                              missing_reports(corner_names), BenchError)
