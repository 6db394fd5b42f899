import time
from pathlib import Path

from . import block, config, proof, results, search

WIDTHS = (4, 16, 32)
SEED = 1


class ScaleError(RuntimeError):
    pass


def report_path():
    return config.build_dir() / "reports" / f"{block.NAME}_scale.md"


def committed_report():
    return config.ROOT / "reports" / f"{block.NAME}_scale.md"


def measure(corner, cells, library, width, limit, seed, folder):
    """The search and a random search of as many evaluations on the comparator of one width."""
    mapped, _, _ = block.map_block(library, Path(folder) / f"width{width}", width=width)
    netlist = block.read_mapped(mapped, cells)
    model = block.MacroModel(netlist, cells)
    start = time.process_time()
    found = search.branch_and_bound(model, block.branch_order(netlist), limit)
    seconds = time.process_time() - start
    start = time.process_time()
    vector, leakage = search.random_search(model, found.evaluations, seed)
    random_seconds = time.process_time() - start
    return {"width": width, "inputs": len(netlist.inputs), "instances": len(netlist.instances), "found": found,
            "seconds": seconds, "random_vector": vector, "random_w": leakage, "random_seconds": random_seconds}


def report_text(corner, rows, limit, seed, command, origin):
    lines = [
        f"# {block.NAME} search at larger widths",
        "",
        f"`blocks/cmp4/cmp4.v` was mapped by `synth/cmp4.ys` with WIDTH set to each width below, onto the "
        f"characterised cells of {corner.name}, and searched by branch and bound with a node limit of "
        f"{limit:,}. The random search draws as many whole vectors as the branch and bound made evaluations "
        f"of the netlist, with numpy's default generator and seed {seed}. Times are CPU seconds of one "
        f"process. This is a measurement and gates nothing.",
        "",
        "| width | inputs | instances | nodes | evaluations | time (s) | least found (pW) | floor (pW) | gap (pW) "
        "| proved | random least (pW) | random time (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        found = row["found"]
        lines.append(f"| {row['width']} | {row['inputs']} | {row['instances']} | {found.nodes:,} | "
                     f"{found.evaluations:,} | {row['seconds']:.1f} | {found.leakage_w * 1e12:.1f} | "
                     f"{found.floor_w * 1e12:.1f} | {found.gap_w * 1e12:.1f} | {'yes' if found.proved else 'no'} | "
                     f"{row['random_w'] * 1e12:.1f} | {row['random_seconds']:.1f} |")
    lines += [
        "",
        "Where the limit stops the search, the least found is the best vector so far and the floor is the "
        "least bound of the nodes left, so no vector leaks less than the floor.",
    ]
    beaten = [str(row["width"]) for row in rows if row["random_w"] < row["found"].leakage_w]
    if beaten:
        lines.append(f"At width {' and '.join(beaten)} the random search found less than the branch and bound. "
                     f"The depth-first order spends its nodes under one setting of the most significant bits, "
                     f"while the random vectors spread over all of them.")
    lines += [
        "",
        f"Written by `{command}` {origin}.",
        "",
    ]
    return "\n".join(lines)


def run(corner_name, command, limit=search.NODE_LIMIT, seed=SEED, widths=WIDTHS):
    corner = config.corner(corner_name)
    report = report_path()
    report.unlink(missing_ok=True)
    library = block.folder(corner.name) / "cells.lib"
    if not library.is_file():
        raise ScaleError(f"{library}: no library of the characterised cells at {corner.name}; run make block")
    cells = block.corner_cells(corner)
    rows = []
    for width in widths:
        row = measure(corner, cells, library, width, limit, seed, block.folder(corner.name) / "scale")
        found = row["found"]
        print(f"scale {block.NAME} width {width}: {row['instances']} instances, {found.nodes} nodes, "
              f"{row['seconds']:.1f} s, least {found.leakage_w * 1e12:.1f} pW (gap {found.gap_w * 1e12:.1f} pW), "
              f"random {row['random_w'] * 1e12:.1f} pW")
        rows.append(row)
    origin = proof.provenance(config.ROOT, [report, committed_report()])
    results.write_output(report, report_text(corner, rows, limit, seed, command, origin))
    print(f"scale: report {report}")
    return report


def update_report():
    built = report_path()
    if not built.is_file():
        raise ScaleError(f"{built}: no built scale report; run make scale")
    return results.write_output(committed_report(), built.read_text())
