import argparse
import csv
import dataclasses
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from stackleak import config, proof                                  # noqa: E402
from stackleak import settle_proof as settle                          # noqa: E402

EDGE_MID = settle.EDGE_START + settle.EDGE_TIME / 2
DUE = 10e-3                 # V, peak departure from the new-state DC that earns a figure
HEADER = ["cell", "input", "from", "to", "net", "dc_before_V", "dc_after_V", "peak_V", "t90_s", "slope_s_per_V",
          "span_s", "tries", "wall_s"]
TIGHT = proof.Tolerances(reltol=1e-8, abstol=1e-15, vntol=1e-11)
TIGHTEST = proof.Tolerances(reltol=1e-8, abstol=1e-16, vntol=1e-11)


# T90

def measure(times, values, dc_before, dc_after):
    """(peak, t90, slope) of one net; t90 and slope are None where the peak departure is under 10 mV."""
    departure = values - dc_after
    peak = int(np.argmax(np.abs(departure)))
    if abs(departure[peak]) < DUE:
        return float(values[peak]), None, None
    width = settle.band(dc_before, dc_after)
    outside = np.flatnonzero(np.abs(departure) > width)
    last = int(outside[-1])
    if last == len(times) - 1:
        raise ValueError("outside its band at the last point")
    level = np.sign(departure[last]) * width
    fraction = (level - departure[last]) / (departure[last + 1] - departure[last])
    crossing = times[last] + fraction * (times[last + 1] - times[last])
    slope = (times[last + 1] - times[last]) / (values[last + 1] - values[last])
    return float(values[peak]), float(crossing - EDGE_MID), float(slope)


# RUNS

def run_one(cell, pin, before, after, run_root, tolerances, edge_step, template):
    corner = config.corner(config.default_corner())
    ports = proof.cell_ports(cell)
    transition = settle.Transition(cell, pin, before, after)
    folder = Path(run_root) / cell / f"{pin}_{before}_{after}"
    try:
        found = settle.run_transition(ports, corner, transition, folder, tolerances, edge_step, template)
    except settle.SettleProofError as exc:
        return {"transition": [cell, pin, before, after], "error": str(exc)}
    nets = {}
    for net, values in found.waveforms.items():
        peak, t90, slope = measure(found.time, values, found.dc_before[net], found.dc_after[net])
        nets[net] = {"dc_before_V": found.dc_before[net], "dc_after_V": found.dc_after[net], "peak_V": peak,
                     "t90_s": t90, "slope_s_per_V": slope}
    return {"transition": [cell, pin, before, after], "span_s": found.span, "tries": found.tries,
            "wall_s": found.wall_s, "nets": nets}


def run_all(tasks, run_root, tolerances, edge_step, template, jobs):
    start = time.perf_counter()
    done = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, *task, run_root, tolerances, edge_step, template) for task in tasks]
        for future in futures:
            found = future.result()
            name = " ".join(found["transition"][:2]) + " " + " to ".join(found["transition"][2:])
            if "error" in found:
                print(f"FAIL {found['error']}", flush=True)
            else:
                print(f"{name}: span {found['span_s']:g} s, {found['tries']} tries, {found['wall_s']:.1f} s",
                      flush=True)
            done.append(found)
    return done, time.perf_counter() - start


def every_transition(cells):
    tasks = []
    for cell in cells:
        ports = proof.cell_ports(cell)
        tasks += [(cell, item.pin, item.before, item.after) for item in settle.transitions(ports.inputs, cell)]
    return tasks


def write_csv(path, done):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(HEADER)
        for found in done:
            if "error" in found:
                continue
            for net, row in found["nets"].items():
                figures = [row["dc_before_V"], row["dc_after_V"], row["peak_V"], row["t90_s"], row["slope_s_per_V"]]
                writer.writerow(found["transition"] + [net] + ["" if value is None else f"{value:.6g}"
                                                           for value in figures]
                                + [f"{found['span_s']:g}", found["tries"], f"{found['wall_s']:.2f}"])


# OLD AND NEW STATE

def dc_check(cells, run_root, done):
    """Largest gap between the tran's first point or the op and a plain op of the same state."""
    plain = {}
    for cell in cells:
        reference = proof.run_reference(cell, config.default_corner(), run_root, settle.REFERENCE_TOLERANCES,
                                         tag="plain_op")
        plain[cell] = {state["label"]: {net.lower(): value for net, value in state["nodes"].items()}
                       for state in reference["states"]}
    worst = {"before": (0.0, None), "after": (0.0, None)}
    for found in done:
        if "error" in found:
            continue
        cell, pin, before, after = found["transition"]
        for net, row in found["nets"].items():
            for side, label in (("before", before), ("after", after)):
                gap = abs(row[f"dc_{side}_V"] - plain[cell][label][net.lower()])
                if gap > worst[side][0]:
                    worst[side] = (gap, f"{cell} {pin} {before} to {after} {net}")
    return worst


# COMMAND

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sample", help="JSON list of [cell, pin, from, to] to run instead of every transition")
    parser.add_argument("--tight", choices=["no", "tight", "tightest"], default="no")
    parser.add_argument("--runs", default=str(config.build_dir() / "runs" / "settling_survey"))
    parser.add_argument("--template", default=str(settle.TEMPLATE), help="deck template, to compare settings")
    parser.add_argument("--json", required=True)
    parser.add_argument("--csv")
    parser.add_argument("--dc-check", action="store_true")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args()

    cells = config.characterised()[config.default_corner()]
    tasks = [tuple(item) for item in json.loads(Path(args.sample).read_text())] if args.sample \
        else every_transition(cells)
    tolerances = {"no": settle.REFERENCE_TOLERANCES, "tight": TIGHT, "tightest": TIGHTEST}[args.tight]
    edge_step = settle.EDGE_STEP if args.tight == "no" else settle.EDGE_STEP / 2

    done, wall = run_all(tasks, Path(args.runs), tolerances, edge_step, Path(args.template), args.jobs)
    summary = {"wall_s": wall, "tolerances": dataclasses.asdict(tolerances),
               "edge_step_s": edge_step, "runs": done}
    if args.dc_check:
        summary["dc_check"] = dc_check(cells, Path(args.runs) / "plain_op", done)
        print(f"dc check: {summary['dc_check']}")
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(summary, indent=1))
    if args.csv:
        write_csv(args.csv, done)
    print(f"{len(done)} transitions, {sum('error' in found for found in done)} failed, {wall:.1f} s")


if __name__ == "__main__":
    main()
