import argparse
import os
import shlex
import sys
import time
import traceback

from . import (bench, block, block_proof, config, kit, leakage, liberty, netlist, playback, proof, results, scale,
               search, settle, settle_proof, split, stack, table_study, tables, waveform)
from .ngspice import SpiceError

PASS, MISS, ERROR = 0, 1, 2

# Errors that name their input or tool. Anything else is a crash and prints its traceback.
KNOWN_ERRORS = (config.ConfigError, netlist.NetlistError, stack.SolveError, tables.TableError, SpiceError,
                liberty.LibertyError, proof.ProofError, results.ResultsError, split.SplitError,
                leakage.LeakageError, settle.SettleError, settle_proof.SettleProofError, waveform.WaveformError,
                kit.KitError, playback.PlaybackError, block.BlockError, block_proof.BlockProofError,
                search.SearchError, scale.ScaleError, bench.BenchError)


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


# STEPS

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
    for corner, names in _corners(args):
        start = time.monotonic()
        for cell in _cells(names).values():
            loaded = {t: tables.loaded(t, corner) for t in cell.device_types()}
            data = stack.solve_cell(cell, loaded, corner)
            results.write(data, results.path(corner.name, cell.name))
            worst = max(s["residual_a"] for s in data["states"])
            print(f"solve {corner.name} {cell.name}: {len(data['states'])} states, worst residual {worst:.1e} A")
        print(f"solve {corner.name}: {time.monotonic() - start:.1f} s")


def cmd_settle(args):
    cmd_tables(args)
    for corner, names in _corners(args):
        start = time.monotonic()
        settle.settle_corner(corner, names, args.jobs)
        print(f"settle {corner.name}: {time.monotonic() - start:.1f} s")


def _prove(args, corner, selfcheck):
    return proof.prove(corner, args.command_line, cells=getattr(args, "cell", None), jobs=args.jobs,
                       results_dir=getattr(args, "results", None), report=getattr(args, "report", None),
                       runs=getattr(args, "runs", None), selfcheck=selfcheck)


def cmd_proof_states(args):
    return max(_prove(args, corner, selfcheck=False) for corner, _ in _corners(args))


def _block(corner):
    start = time.monotonic()
    data = block.build(corner.name)
    netlist_file = block_proof.write_netlist(corner.name)
    found = data["search"]
    print(f"block {corner.name}: {block.NAME} mapped to {sum(data['cells'].values())} instances "
          f"({', '.join(f'{cell} {count}' for cell, count in data['cells'].items())}), least-leakage vector "
          f"{found['vector']} at {found['leakage_w'] * 1e12:.2f} pW in {found['nodes']} nodes, "
          f"flat netlist {netlist_file}, {time.monotonic() - start:.1f} s")


def cmd_block(args):
    cmd_solve(args)
    for corner, _ in _corners(args):
        _block(corner)
    return PASS


def cmd_scale(args):
    corner = config.corner(args.corner or config.default_corner())
    scale.run(corner.name, args.command_line, args.limit, args.seed)
    return PASS


def cmd_scale_update(args):
    print(f"scale-update: refreshed {scale.update_report()}")
    return PASS


def cmd_lib(args):
    # A library or leakage report left from an earlier run must not outlive a failed solve or
    # proof, where lib-update or report-update would copy it.
    corners = _corners(args)
    for corner, _ in corners:
        liberty.build_path(corner.name).unlink(missing_ok=True)
        for path in leakage.report_paths(corner.name):
            path.unlink(missing_ok=True)
    cmd_solve(args)
    for corner, _ in corners:
        status = _prove(args, corner, selfcheck=False)
        if status:
            print(f"lib {corner.name}: the state proof missed; no library written")
            return status
        _block(corner)
        path = liberty.build_library(corner.name, macros=[block.NAME])
        try:
            block.check_mapping(corner.name, path)
        except block.BlockError:
            path.unlink()
            raise
        print(f"lib {corner.name}: wrote {path}, which maps {block.NAME} as its cells alone did")
        markdown, table = leakage.build_report(corner.name, args.command_line)
        print(f"lib {corner.name}: wrote {markdown} and {table}")
    try:
        block.check_same_mapping([corner.name for corner, _ in corners])
    except block.BlockError:
        for corner, _ in corners:
            liberty.build_path(corner.name).unlink(missing_ok=True)
        raise
    return PASS


def cmd_lib_update(args):
    for corner, _ in _corners(args):
        path = liberty.update_library(corner.name)
        print(f"lib-update {corner.name}: refreshed {path}")
    return PASS


def _play(args, corner):
    return playback.play(corner.name, args.command_line, library=getattr(args, "library", None),
                         runs=getattr(args, "runs", None), report=getattr(args, "playback_report", None),
                         cells=getattr(args, "cell", None))


def _prove_block(args, corner):
    # The macro model is timed here, in the same run as the ngspice vectors, for the report's speed figure.
    cells = block.corner_cells(corner)
    mapped = block.read_mapped(block.mapped_json(corner.name), cells)
    model = block.MacroModel(mapped, cells)
    seconds = block.timed_vectors(model, results.labels(mapped.inputs))
    return block_proof.prove(corner, args.command_line, args.vectors, args.jobs, seconds)


def cmd_proof_block(args):
    return max(_prove_block(args, corner) for corner, _ in _corners(args))


def cmd_proof(args):
    # The kit comparison and the block read the whole library, so a proof of some cells leaves them out.
    status = PASS
    for corner, names in _corners(args):
        status = max(status, _prove(args, corner, selfcheck=True))
        if not args.cell:
            status = max(status, _prove_block(args, corner))
        status = max(status, settle_proof.prove_settling(corner, args.cell or names, args.command_line, args.settling,
                                                         args.jobs, partial=bool(args.cell), results_dir=args.results))
        status = max(status, _play(args, corner))
        if not args.cell:
            status = max(status, kit.compare(corner.name, args.command_line, own=[block.NAME]))
    return status


def cmd_playback(args):
    if args.library and not args.corner:
        raise config.ConfigError("--library needs --corner, because a library holds one corner")
    return max(_play(args, corner) for corner, _ in _corners(args))


def cmd_kit(args):
    return max(kit.compare(corner.name, args.command_line, own=[block.NAME]) for corner, _ in _corners(args))


def cmd_table_study(args):
    cmd_tables(args)
    for corner, _ in _corners(args):
        table_study.run(corner, args.command_line)
    return PASS


def cmd_report_update(args):
    names = [corner.name for corner, _ in _corners(args)]
    missing = (settle_proof.missing_reports(names) + kit.missing_reports(names) + playback.missing_reports(names)
               + block_proof.missing_reports(names) + table_study.missing_reports(names) + bench.missing_reports(names))
    copied = leakage.update_reports(names, missing)
    copied += settle_proof.update_reports(names) + kit.update_reports(names) + playback.update_reports(names)
    copied += block_proof.update_reports(names) + table_study.update_reports(names) + bench.update_reports(names)
    for name, path in copied:
        print(f"report-update {name}: refreshed {path}")
    return PASS


def cmd_bench(args):
    for corner, names in _corners(args):
        def solve(corner=corner):
            cmd_solve(argparse.Namespace(corner=corner.name, jobs=args.jobs))

        bench.run(corner, names, args.command_line, args.jobs, "sample" if args.sample else "every", solve)
    return PASS


# COMMAND LINE

def _count(flag):
    def parse(text):
        try:
            value = int(text)
        except ValueError:
            value = 0
        if value < 1:
            raise argparse.ArgumentTypeError(f"{flag} must be a whole number of at least 1, got {text}")
        return value
    return parse


def parser():
    top = argparse.ArgumentParser(prog="python -m stackleak.cli",
                                  description="Standby leakage of IHP SG13G2 standard cells. Exit codes: "
                                              "0 pass, 1 a proof miss, 2 an input or tool error or a crash.")
    sub = top.add_subparsers(dest="command", required=True)
    steps = (("tables", cmd_tables), ("solve", cmd_solve), ("settle", cmd_settle), ("block", cmd_block),
             ("lib", cmd_lib),
             ("lib-update", cmd_lib_update), ("proof", cmd_proof), ("proof-states", cmd_proof_states),
             ("playback", cmd_playback), ("kit", cmd_kit), ("report-update", cmd_report_update),
             ("scale", cmd_scale), ("scale-update", cmd_scale_update), ("proof-block", cmd_proof_block),
             ("table-study", cmd_table_study), ("bench", cmd_bench))
    for name, func in steps:
        step = sub.add_parser(name)
        step.add_argument("--corner", help="one corner of stackleak.toml (default: every characterised corner)")
        # the cores this process may run on, which taskset narrows, not the whole machine
        step.add_argument("-j", "--jobs", type=_count("-j"), default=len(os.sched_getaffinity(0)),
                          help="ngspice sessions at once")
        if name in ("proof", "proof-states", "playback"):
            step.add_argument("--cell", action="append",
                              help="prove this cell only, repeatable (default: every characterised cell)")
            step.add_argument("--runs", help="root of the ngspice run folders (default build/runs/proof)")
        if name in ("proof", "proof-states"):
            step.add_argument("--results", help="folder of model results, with the settling results of proof "
                                                "under its settling/ (default build/results/CORNER)")
            step.add_argument("--report", help="report path (default under build/)")
        if name == "scale":
            step.add_argument("--limit", type=_count("--limit"), default=search.NODE_LIMIT,
                              help="node limit of the search")
            step.add_argument("--seed", type=int, default=scale.SEED, help="seed of the random search")
        if name == "playback":
            step.add_argument("--library", help="library to play back (default build/lib/, needs --corner)")
            step.add_argument("--report", dest="playback_report", help="report path (default under build/)")
        if name == "proof":
            step.add_argument("--settling", choices=("every", "sample"), default="every",
                              help="settling changes to prove: every change of make settle, or the CI sample")
        if name in ("proof", "proof-block"):
            step.add_argument("--vectors", choices=("every", "sample"), default="every",
                              help="block vectors to prove: all of them, or the CI sample")
        if name == "bench":
            step.add_argument("--sample", action="store_true",
                              help="time the committed sample of settling changes only, for a quick run")
        step.set_defaults(func=func)
    return top


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    try:
        args = parser().parse_args(argv)
    except SystemExit as exc:          # argparse has printed its usage or help
        return PASS if exc.code in (0, None) else ERROR
    args.command_line = shlex.join(["python", "-m", "stackleak.cli", *argv])
    try:
        return args.func(args) or PASS
    except KNOWN_ERRORS as exc:
        print(f"stackleak {args.command}: {exc}", file=sys.stderr)
        return ERROR
    except Exception:
        traceback.print_exc()
        print(f"stackleak {args.command}: crashed (traceback above)", file=sys.stderr)
        return ERROR


if __name__ == "__main__":
    sys.exit(main())
