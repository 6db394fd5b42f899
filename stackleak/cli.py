import argparse
import os
import sys
import time

from . import config, liberty, netlist, proof, stack, tables
from .ngspice import SpiceError


def _corners(args):
    listed = config.characterised()
    if args.corner:
        config.corner(args.corner)
        if args.corner not in listed:
            raise config.ConfigError(f"corner {args.corner} has no characterised cells in {config.CONFIG.name}")
        names = [args.corner]
    else:
        names = list(listed)
    return [(config.corner(name), listed[name]) for name in names]


def _cells(names):
    return netlist.read_cells(names=names)


def cmd_tables(args):
    for corner, names in _corners(args):
        cells = _cells(names)
        types = []
        for cell in cells.values():
            types += [t for t in cell.device_types() if t not in types]
        start = time.monotonic()
        tables.build_tables(types, corner, jobs=args.jobs)
        print(f"tables {corner.name}: {len(types)} device types ready in {time.monotonic() - start:.1f} s")


def cmd_solve(args):
    cmd_tables(args)
    build = config.build_dir()
    for corner, names in _corners(args):
        start = time.monotonic()
        for cell in _cells(names).values():
            loaded = {t: tables.load_table(t, corner) for t in cell.device_types()}
            data = stack.solve_cell(cell, loaded, corner)
            stack.write_results(data, stack.results_path(build, corner.name, cell.name))
            worst = max(s["residual_a"] for s in data["states"])
            print(f"solve {corner.name} {cell.name}: {len(data['states'])} states, worst residual {worst:.1e} A")
        print(f"solve {corner.name}: {time.monotonic() - start:.1f} s")


def run_proof(corner, jobs, report=None):
    argv = ["--corner", corner.name, "-j", str(jobs)]
    if report:
        argv += ["--report", str(report)]
    return proof.main(argv)


def state_proof(corner, jobs):
    # This proof reports under build/, so only make proof writes the committed report.
    return run_proof(corner, jobs, config.build_dir() / "proof" / f"proof_{corner.name}.md")


def cmd_proof_states(args):
    return max(state_proof(corner, args.jobs) for corner, _ in _corners(args))


def cmd_lib(args):
    # A library left from an earlier run must not outlive a failed solve or proof, where
    # lib-update would copy it.
    for corner, _ in _corners(args):
        liberty.build_path(corner.name).unlink(missing_ok=True)
    cmd_solve(args)
    for corner, names in _corners(args):
        status = state_proof(corner, args.jobs)
        if status:
            print(f"lib {corner.name}: the state proof did not pass (exit {status}); no library written")
            return status
        path = liberty.build_library(corner.name)
        print(f"lib {corner.name}: wrote {path}")
    return 0


def cmd_lib_update(args):
    for corner, names in _corners(args):
        path = liberty.update_library(corner.name)
        print(f"lib-update {corner.name}: refreshed {path}")
    return 0


def cmd_proof(args):
    return max(run_proof(corner, args.jobs) for corner, _ in _corners(args))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="stackleak")
    sub = parser.add_subparsers(dest="command", required=True)
    for name, func in (("tables", cmd_tables), ("solve", cmd_solve), ("lib", cmd_lib),
                       ("lib-update", cmd_lib_update), ("proof", cmd_proof), ("proof-states", cmd_proof_states)):
        p = sub.add_parser(name)
        p.add_argument("--corner", help="one corner of stackleak.toml (default: every characterised corner)")
        p.add_argument("-j", "--jobs", type=int, default=os.cpu_count(), help="ngspice sessions at once")
        p.set_defaults(func=func)
    args = parser.parse_args(argv)
    try:
        return args.func(args) or 0
    except (config.ConfigError, netlist.NetlistError, stack.SolveError, tables.TableError, SpiceError,
            liberty.LibertyError, proof.ProofError) as exc:
        print(f"stackleak {args.command}: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
