import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import config, results, waveform
from .ngspice import SpiceError, check_log, parallel, read_raw, render, run_deck
from .waveform import EDGE, EDGE_START, EDGE_STEP, edge_mid
from .proof import (INPUT_OFFSET, INSTANCE, RAILS, Tolerances, cell_netlist_path, cell_ports, deck_fields,
                    provenance, read_subckt, source_name, spice_number)

TEMPLATE = config.ROOT / "decks" / "cell_settling.sp"
OP_RAW = "op.raw"
TRAN_RAW = "tran.raw"

POINTS = 15000              # print step = span / POINTS

FIRST_SPAN = 1e-6           # s
SPAN_GROWTH = 10
SPANS = 5                   # 1 us to 10 ms
SETTLED = 0.05              # of the band, at the last point of a run
CHARGE_FLOOR = 1e-23        # C, reltol times chgtol

REFERENCE_TOLERANCES = Tolerances(reltol=1e-7, abstol=1e-15, vntol=1e-10)


class SettleProofError(RuntimeError):
    pass


@dataclass(frozen=True)
class Transition:
    cell: str
    pins: tuple             # inputs that change together, in pin order
    before: str             # state labels, first input most significant
    after: str

    def __str__(self):
        return results.transition_name(self.cell, self.pins, self.before, self.after)


@dataclass
class Settling:
    transition: Transition
    time: np.ndarray
    waveforms: dict         # net: volts at every time point
    dc_before: dict         # net: volts, the first point of the tran
    dc_after: dict          # net: volts, the op of the new state
    span: float
    tries: int
    wall_s: float
    run_dir: Path


def transitions(inputs, cell):
    """Every single-input change of every state: states in label order, then inputs in pin order."""
    found = []
    for before in results.labels(inputs):
        for index, pin in enumerate(inputs):
            flipped = "1" if before[index] == "0" else "0"
            found.append(Transition(cell, (pin,), before, before[:index] + flipped + before[index + 1:]))
    return found


def change(cell, inputs, before, after):
    """The transition between two state labels; a label that is no state or no change is an error."""
    return Transition(cell, results.changed_pins(cell, inputs, before, after, SettleProofError), before, after)


def spans():
    return [FIRST_SPAN * SPAN_GROWTH ** index for index in range(SPANS)]


def span_name(span):
    for scale, unit in ((1e-3, "ms"), (1e-6, "us")):
        if span >= scale * (1 - 1e-9):
            return f"{span / scale:.6g}{unit}"
    return f"{span:.6g}s"


# NETS

def cell_nets(ports, netlist=None):
    """Outputs, then every other net of the cell body that is not a rail or an input."""
    netlist = Path(netlist) if netlist is not None else cell_netlist_path()
    _, _, body = read_subckt(ports.cell, netlist)
    held = set(RAILS) | set(ports.inputs) | set(ports.outputs)
    inner = set()
    for _, fields in body:
        nodes = [field for field in fields[1:] if "=" not in field][:-1]
        inner |= {node for node in nodes if node not in held}
    return list(ports.outputs) + sorted(inner)


def vector(net, ports):
    return f"v({net})" if net in ports.pins else f"v({INSTANCE}.{net})"


# DECK

def edge_points(before, after, edge_step):
    steps = round(EDGE / edge_step)
    if steps < 1 or abs(steps * edge_step - EDGE) > 1e-6 * EDGE:
        raise SettleProofError(f"edge step {edge_step:g} s does not divide the {EDGE:g} s edge")
    points = [(0.0, before), (EDGE_START, before)]
    points += [(EDGE_START + index * EDGE / steps, before + (after - before) * index / steps)
               for index in range(1, steps + 1)]
    return points


def render_deck(ports, corner, transition, tolerances, span, edge_step=EDGE_STEP, nets=None, template=TEMPLATE):
    template = Path(template)
    if not template.is_file():
        raise SettleProofError(f"{template}: deck template is missing")
    nets = cell_nets(ports) if nets is None else nets
    strange = [pin for pin in transition.pins if pin not in ports.inputs]
    if strange:
        raise SettleProofError(f"{transition}: {' '.join(strange)} is not an input of {ports.cell}")

    def level(label, pin):
        return corner.vdd if label[ports.inputs.index(pin)] == "1" else 0.0

    sources = []
    for pin in ports.inputs:
        after = level(transition.after, pin)
        line = f"{source_name(pin)} {pin} 0 dc {spice_number(after)}"
        if pin in transition.pins:
            points = edge_points(level(transition.before, pin), after, edge_step)
            line += " pwl(" + " ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in points) + ")"
        sources.append(line)
    saves = [vector(pin, ports) for pin in ports.inputs] + [vector(net, ports) for net in nets]
    fields = {
        **deck_fields(ports, corner, tolerances),
        "TRANSITION": f"{'+'.join(transition.pins)} {transition.before} to {transition.after}",
        "CHGTOL": spice_number(CHARGE_FLOOR / tolerances.reltol),
        "INPUT_SOURCES": "\n".join(sources),
        "PINS": " ".join(ports.pins),
        "SAVES": " ".join(saves),
        "OP_RAW": OP_RAW,
        "TRAN_RAW": TRAN_RAW,
        "PRINT_STEP": spice_number(span / POINTS),
        "SPAN": spice_number(span),
    }
    return render(template.read_text(), fields, template)


# RUN OUTPUT

TROUBLE = re.compile(r'trouble with node "?([^"\s]+)"?', re.IGNORECASE)


def log_error(exc, ports, nets):
    """The ngspice error with the cell net named where ngspice names its node."""
    text = str(exc)
    found = TROUBLE.search(text)
    if found:
        node = found.group(1).lower()
        for net in nets:
            if vector(net, ports)[2:-1].lower() == node:
                return f"{text} (net {net})"
    return text


def read_vectors(path, ports, nets, transition):
    try:
        vectors = read_raw(path)
    except (SpiceError, OSError, ValueError) as exc:
        raise SettleProofError(f"{transition}: cannot read {path}: {exc}") from exc
    found = {}
    for net in list(ports.inputs) + list(nets):
        name = vector(net, ports)
        if name.lower() not in vectors:
            raise SettleProofError(f"{transition}: {path} has no {name} (net {net})")
        values = vectors[name.lower()]
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise SettleProofError(f"{transition}: net {net} is {values[bad[0]]} at point {bad[0]} of {path}")
        found[net] = values
    return found, vectors.get("time")


def check_inputs(found, point, label, ports, vdd, transition, path):
    for index, pin in enumerate(ports.inputs):
        target = vdd if label[index] == "1" else 0.0
        value = found[pin][point]
        if abs(value - target) > INPUT_OFFSET:
            raise SettleProofError(f"{transition}: pin {pin} is at {value:.9g} V in {path}, expected "
                                   f"{target:.9g} V of state {label}")


def read_run(run_dir, ports, nets, transition, vdd, span):
    """Parse one finished run: (time, waveforms, old-state DC, new-state DC)."""
    run_dir = Path(run_dir)
    try:
        check_log(run_dir, str(transition), outputs=(OP_RAW, TRAN_RAW))
    except SpiceError as exc:
        raise SettleProofError(log_error(exc, ports, nets)) from exc

    op_path, tran_path = run_dir / OP_RAW, run_dir / TRAN_RAW
    op, _ = read_vectors(op_path, ports, nets, transition)
    if any(len(values) != 1 for values in op.values()):
        raise SettleProofError(f"{transition}: {op_path} holds more than one operating point")
    tran, times = read_vectors(tran_path, ports, nets, transition)
    if times is None:
        raise SettleProofError(f"{transition}: {tran_path} has no time vector")
    if len(times) < 2 or times[0] != 0.0 or np.any(np.diff(times) <= 0) or not np.all(np.isfinite(times)):
        raise SettleProofError(f"{transition}: times in {tran_path} do not rise from 0")
    if abs(times[-1] - span) > 1e-6 * span:
        raise SettleProofError(f"{transition}: {tran_path} ends at {times[-1]:.6g} s of a {span:.6g} s span")

    check_inputs(op, 0, transition.after, ports, vdd, transition, op_path)
    check_inputs(tran, 0, transition.before, ports, vdd, transition, tran_path)
    check_inputs(tran, -1, transition.after, ports, vdd, transition, tran_path)

    waveforms = {net: tran[net] for net in nets}
    before = {net: float(tran[net][0]) for net in nets}
    after = {net: float(op[net][0]) for net in nets}
    return times, waveforms, before, after


def unsettled(waveforms, before, after):
    """(distance over its settle limit, net) of the net farthest from its new-state DC at the last point."""
    worst = (0.0, None)
    for net, values in waveforms.items():
        ratio = abs(values[-1] - after[net]) / (SETTLED * waveform.band(before[net], after[net]))
        if ratio > worst[0]:
            worst = (ratio, net)
    return worst


# RUNS

def run_transition(ports, corner, transition, run_dir, tolerances=REFERENCE_TOLERANCES, edge_step=EDGE_STEP,
                   template=TEMPLATE):
    """ngspice transient of one transition, rerun with a ten times longer span until every net settles."""
    run_dir = Path(run_dir)
    nets = cell_nets(ports)
    start = time.perf_counter()
    for tries, span in enumerate(spans(), 1):
        deck = render_deck(ports, corner, transition, tolerances, span, edge_step, nets, template)
        folder = run_dir / span_name(span)
        try:
            run_deck(deck, folder, outputs=(OP_RAW, TRAN_RAW), label=str(transition))
        except SpiceError as exc:
            raise SettleProofError(log_error(exc, ports, nets)) from exc
        times, waveforms, before, after = read_run(folder, ports, nets, transition, corner.vdd, span)
        ratio, net = unsettled(waveforms, before, after)
        if ratio <= 1.0:
            return Settling(transition, times, waveforms, before, after, span, tries,
                            time.perf_counter() - start, folder)
    limit = SETTLED * waveform.band(before[net], after[net])
    raise SettleProofError(f"{transition}: net {net} is at {waveforms[net][-1]:.6g} V after {span_name(span)}, "
                           f"more than {limit:.3g} V from its new-state DC {after[net]:.6g} V; no span up to "
                           f"{span_name(span)} settles")


# RAW FILES
# A proof of every change at tt_1p20V_27C left 1,004 raw files, 494 MiB, so they are kept only
# where a change missed or its run failed. A failed run raises before any is removed.

KINDS = ("reference", "selfcheck", "selfcheck_abstol")     # run folders under the runs root


def run_root(runs, kind, cell, before, after):
    """The folder of one change's runs, one subfolder a span."""
    return Path(runs) / kind / cell / f"{before}_to_{after}"


def drop_raw(runs, changes):
    """Remove the raw files of every span of every kind of run of the (cell, before, after) changes.

    Returns the number of files removed.
    """
    removed = 0
    for cell, before, after in changes:
        for kind in KINDS:
            for name in (OP_RAW, TRAN_RAW):
                for path in run_root(runs, kind, cell, before, after).glob(f"*/{name}"):
                    path.unlink()
                    removed += 1
    return removed


# FIGURES

T90_BOUND = 0.05                # of the reference t90
DC_BOUND = 0.05                 # of the reference band
SELFCHECK_BOUND = 0.01          # of the normal run's t90
SELFCHECK_TOLERANCES = Tolerances(reltol=1e-8, abstol=1e-15, vntol=1e-11)
ABSTOL_TOLERANCES = Tolerances(reltol=1e-8, abstol=1e-16, vntol=1e-11)
SELFCHECK_EDGE_STEP = 2.5e-12
ABSTOL_CHANGE = ("sg13g2_nand3_1", "000", "100")
FIGURES = ("t90", "dc", "due")


def reference_data(ports, corner, settlings, tolerances, edge_step):
    """Settling results of one cell from its ngspice runs, in the layout of results.check_settling."""
    nets = cell_nets(ports)
    transitions = []
    for found in settlings:
        figures = {}
        for net in nets:
            figure = waveform.measure(found.time, found.waveforms[net], found.dc_before[net], found.dc_after[net],
                                      edge_mid(), f"{found.transition} net {net}")
            figures[net] = figure.fields()
        transitions.append({"inputs": list(found.transition.pins), "from": found.transition.before,
                            "to": found.transition.after, "wall_s": found.wall_s, "span_s": found.span,
                            "tries": found.tries, "nets": figures})
    return {
        "schema": results.SETTLING_SCHEMA, "source": "ngspice", "cell": ports.cell, "corner": corner.name,
        "vdd": corner.vdd, "temp": corner.temp, "inputs": list(ports.inputs), "internal_nets": nets,
        "edge_start_s": EDGE_START, "edge_s": EDGE,
        "options": {"reltol": tolerances.reltol, "abstol": tolerances.abstol, "vntol": tolerances.vntol,
                    "edge_step_s": edge_step},
        "transitions": transitions,
    }


def figure_row(cell, change, net, figure, model, reference, error, bound, miss=None):
    ratio = abs(error) / bound if bound > 0 else math.inf
    return {"cell": cell, "change": change, "net": net, "figure": figure, "model": model, "reference": reference,
            "error": error, "bound": bound, "ratio": ratio, "miss": ratio > 1 if miss is None else miss}


def due_row(cell, change, net, figure, mine, theirs):
    """A row for a net that one side gives a figure and the other not; a miss unless near 10 mV."""
    departures = (mine["peak_V"] - mine["dc_after_V"], theirs["peak_V"] - theirs["dc_after_V"])
    return figure_row(cell, change, net, figure, departures[0], departures[1], abs(departures[0]) - abs(departures[1]),
                      0.05 * waveform.DUE, waveform.due_disagreement(*departures))


def compare(model, reference):
    """Rows of every net of every change that the reference ran: t90 and final DC where both have a
    figure, due where they disagree. A net that neither gives a figure adds no row."""
    cell = reference["cell"]
    if sorted(model["internal_nets"]) != sorted(reference["internal_nets"]):
        raise SettleProofError(f"{cell}: model nets {' '.join(sorted(model['internal_nets']))} differ from the "
                               f"reference nets {' '.join(sorted(reference['internal_nets']))}")
    edges = [(data["edge_start_s"], data["edge_s"]) for data in (model, reference)]
    if edges[0] != edges[1]:
        raise SettleProofError(f"{cell}: the model ramps its inputs from {edges[0][0]:g} s over {edges[0][1]:g} s, "
                               f"the reference from {edges[1][0]:g} s over {edges[1][1]:g} s")
    return pair_rows(model, reference, T90_BOUND, "", "the model results hold no such change (run make settle)",
                     final_dc=True)


def compare_runs(normal, tight, label):
    """Self-check rows: each t90 of a tighter run against the normal run, within SELFCHECK_BOUND."""
    return pair_rows(normal, tight, SELFCHECK_BOUND, f" ({label})", "the normal reference run holds no such change",
                     final_dc=False)


def pair_rows(ours, theirs, bound, label, absent, final_dc):
    """Rows of every change of theirs against the same change of ours, t90 within bound of theirs,
    and with final_dc set the final DC value within DC_BOUND of their band."""
    cell = theirs["cell"]
    runs = {(found["from"], found["to"]): found for found in ours["transitions"]}
    rows = []
    for other in theirs["transitions"]:
        change = results.transition_name(cell, other["inputs"], other["from"], other["to"])
        mine = runs.get((other["from"], other["to"]))
        if mine is None:
            raise SettleProofError(f"{change}: {absent}")
        for net in theirs["internal_nets"]:
            ours_net, ref = mine["nets"][net], other["nets"][net]
            if ours_net["due"] != ref["due"]:
                rows.append(due_row(cell, change, net, f"due{label}", ours_net, ref))
                continue
            if not ref["due"]:
                continue
            rows.append(figure_row(cell, change, net, f"t90{label}", ours_net["t90_s"], ref["t90_s"],
                                   ours_net["t90_s"] - ref["t90_s"], bound * abs(ref["t90_s"])))
            if final_dc:
                rows.append(figure_row(cell, change, net, "dc", ours_net["dc_after_V"], ref["dc_after_V"],
                                       ours_net["dc_after_V"] - ref["dc_after_V"], DC_BOUND * ref["band_V"]))
    return rows


def worst(rows):
    """The row of largest ratio; on a tie the first."""
    best = None
    for row in rows:
        if best is None or row["ratio"] > best["ratio"]:
            best = row
    return best


# RUNS OF A CORNER

def _reference_job(cell, corner_name, before, after, run_dir, tolerances, edge_step):
    ports = cell_ports(cell)
    transition = change(cell, ports.inputs, before, after)
    return run_transition(ports, config.corner(corner_name), transition, run_dir, tolerances, edge_step)


def references(corner, changes, jobs, runs, tolerances, edge_step, kind):
    """{cell: ngspice settling results} of (cell, before, after) changes, one ngspice run per worker."""
    found = parallel(_reference_job, [((cell, before, after), (cell, corner.name, before, after,
                                                                run_root(runs, kind, cell, before, after),
                                                                tolerances, edge_step))
                                      for cell, before, after in changes], jobs)
    data = {}
    for cell in dict.fromkeys(cell for cell, _, _ in changes):
        settlings = [found[key] for key in changes if key[0] == cell]
        data[cell] = reference_data(cell_ports(cell), corner, settlings, tolerances, edge_step)
    return data


def sample_changes(names):
    """The committed sample's (cell, before, after) changes of the named cells; none is an error."""
    found = [entry for entry in config.settling_changes("sample") if entry[0] in names]
    if not found:
        raise SettleProofError(f"settling proof: settling.sample of {config.CONFIG.name} holds no change of "
                               f"{', '.join(names)}, so nothing of theirs would be proved or self-checked")
    return found


def subset(data, changes):
    """The transitions of data that are among the (cell, before, after) changes, in data's order."""
    wanted = {(before, after) for cell, before, after in changes if cell == data["cell"]}
    return dict(data, transitions=[found for found in data["transitions"] if (found["from"], found["to"]) in wanted])


# REPORT

HEADER = ("cell", "input", "from", "to", "net", "dc_before_V", "dc_after_V", "peak_V", "t90_s", "slope_s_per_V")


def report_paths(corner_name, partial=False):
    # A proof of some cells or of the sample is kept away from reports/, so report-update never copies it.
    folder = config.build_dir() / ("proof" if partial else "reports")
    return folder / f"settling_{corner_name}.md", folder / f"settling_{corner_name}.csv"


def committed_paths(corner_name):
    folder = config.ROOT / "reports"
    return folder / f"settling_{corner_name}.md", folder / f"settling_{corner_name}.csv"


def csv_text(models):
    """The header and one row per figure; the command and commit are in the Markdown report beside it."""
    rows = [[data["cell"], "+".join(found["inputs"]), found["from"], found["to"], net]
            + [f"{found['nets'][net][key]:.6g}" for key in HEADER[5:]]
            for data in models.values() for found in data["transitions"] for net in data["internal_nets"]
            if found["nets"][net]["due"]]
    return results.csv_text(HEADER, rows)


def _seconds(value):
    for scale, unit in ((1e-3, "ms"), (1e-6, "us"), (1e-9, "ns")):
        if abs(value) >= scale:
            return f"{value / scale:.4g} {unit}"
    return f"{value / 1e-12:.4g} ps"


def describe(row):
    if row is None:
        return "none"
    if row["figure"].startswith("dc"):
        return (f"{row['change']} {row['net']}: {row['model'] * 1e3:.6g} mV against {row['reference'] * 1e3:.6g} mV, "
                f"{row['ratio']:.3g} of its bound")
    if row["figure"].startswith("due"):
        return (f"{row['change']} {row['net']}: peak departure {row['model'] * 1e3:.4g} mV against "
                f"{row['reference'] * 1e3:.4g} mV")
    relative = row["error"] / row["reference"] * 100
    return (f"{row['change']} {row['net']}: {_seconds(row['model'])} against {_seconds(row['reference'])} "
            f"({relative:+.2f} %)")


def markdown_text(corner, models, proved, rows, checks, notes, footer, which):
    lines = [
        f"# Settling at {corner.name}",
        "",
        f"We give the settling time t90 of every internal net after every single-input change of the characterised "
        f"cells ({corner.models}, {corner.vdd:g} V, {corner.temp:g} °C), from the transient solver on the device "
        f"tables. Each input ramps rail to rail in 50 ps from 100 ps, and t90 is the last time the net is outside "
        f"a band around its final DC value, from the 50 % point of the ramp. The band is 10 % of the net's DC "
        f"excursion and never under 1 mV. A net has a figure where its largest departure from the final DC value "
        f"reaches 10 mV. The CSV file beside this report holds every figure of the model under the header "
        f"`{','.join(HEADER)}`. The last line of this report names the command and commit that wrote both.",
        "",
        f"The proof ran `decks/cell_settling.sp` in ngspice for "
        f"{'every change of the model' if which == 'every' else 'the committed sample of stackleak.toml'}. "
        f"Each t90 must agree with the reference within {T90_BOUND * 100:g} %, and the final DC value of each net "
        f"with a figure within {DC_BOUND * 100:g} % of the reference band. Model and reference must agree on "
        f"whether a figure is due, unless the smaller peak departure is within 5 % of 10 mV.",
        "",
        "| cell | changes | nets with a figure | nets without | changes proved | figures proved | misses "
        "| worst t90 error | worst DC error |",
        "|---|---:|---:|---:|---:|---:|---:|---|---|",
    ]
    for cell, data in models.items():
        figures = [found["nets"][net] for found in data["transitions"] for net in data["internal_nets"]]
        due = sum(figure["due"] for figure in figures)
        mine = [row for row in rows if row["cell"] == cell]
        changes = len(proved[cell]["transitions"]) if cell in proved else 0
        t90 = worst([row for row in mine if row["figure"] == "t90"])
        dc = worst([row for row in mine if row["figure"] == "dc"])
        lines.append(f"| {cell} | {len(data['transitions'])} | {due} | {len(figures) - due} | {changes} | "
                     f"{sum(row['figure'] == 't90' for row in mine)} | {sum(row['miss'] for row in mine)} | "
                     f"{describe(t90)} | {describe(dc)} |")

    model_wall = sum(found["wall_s"] for data in models.values() for found in data["transitions"]
                     if any((found["from"], found["to"]) == (ref["from"], ref["to"])
                            for ref in proved.get(data["cell"], {"transitions": []})["transitions"]))
    spice_wall = sum(found["wall_s"] for data in proved.values() for found in data["transitions"])
    count = sum(len(data["transitions"]) for data in proved.values())
    lines += [
        "",
        f"The worst t90 error is {describe(worst([row for row in rows if row['figure'] == 't90']))}. "
        f"The worst final DC error is {describe(worst([row for row in rows if row['figure'] == 'dc']))}.",
        "",
        f"For the same {count} changes the model took {model_wall:.1f} s and ngspice {spice_wall:.1f} s, each "
        f"summed over its runs on one thread (ngspice with every span it tried).",
        "",
        "## Self-check",
        "",
        f"The committed sample was rerun at reltol {SELFCHECK_TOLERANCES.reltol:g} and vntol "
        f"{SELFCHECK_TOLERANCES.vntol:g} with a {SELFCHECK_EDGE_STEP * 1e12:g} ps edge step, and "
        f"{ABSTOL_CHANGE[0]} {ABSTOL_CHANGE[1]} to {ABSTOL_CHANGE[2]} also at abstol {ABSTOL_TOLERANCES.abstol:g}. "
        f"Each t90 must agree with the normal run within {SELFCHECK_BOUND * 100:g} %.",
        "",
    ]
    if checks:
        lines.append(f"{len(checks)} figures, {sum(row['miss'] for row in checks)} missed; the worst is "
                     f"{describe(worst(checks))}.")
    lines += [f"{note}" for note in notes]
    misses = [row for row in rows + checks if row["miss"]]
    lines += ["", "## Misses", ""]
    lines += [f"- {row['figure']} {describe(row)}" for row in misses] or ["None."]
    lines += ["", "## Longest settling", "", "| cell | t90 | change | net |", "|---|---:|---|---|"]
    for cell, data in models.items():
        longest = None
        for found in data["transitions"]:
            for net in data["internal_nets"]:
                figure = found["nets"][net]
                if figure["due"] and (longest is None or figure["t90_s"] > longest[0]):
                    name = results.transition_name(cell, found["inputs"], found["from"], found["to"])
                    longest = (figure["t90_s"], name, net)
        if longest:
            lines.append(f"| {cell} | {_seconds(longest[0])} | {longest[1]} | {longest[2]} |")
    lines += ["", footer, ""]
    return "\n".join(lines)


# PROOF

def prove_settling(corner, names, command, which="every", jobs=None, runs=None, selfcheck=True, partial=False,
                   results_dir=None, report=print):
    """Prove the model's settling results of the named cells against ngspice. Returns 0, or 1 on a miss.

    partial marks a proof of some cells only, whose report stays out of the corner's reports.
    results_dir is the folder of the corner's model results (default build/results/CORNER): the
    model's settling results are read from its settling/stack and the reference's written to its
    settling/ngspice.
    """
    runs = Path(runs) if runs is not None else config.build_dir() / "runs" / "settling" / corner.name
    settling_dir = Path(results_dir) / "settling" if results_dir is not None else None
    sample = sample_changes(names) if which == "sample" or selfcheck else []
    models = {name: results.read_settling(results.settling_path(corner.name, name, "stack", settling_dir), name,
                                          corner, "stack")
              for name in names}
    if which == "sample":
        changes = sample
    elif which == "every":
        # The reference lists the single-input changes itself, so a model that skipped one is caught.
        for name, data in models.items():
            ran = {(found["from"], found["to"]) for found in data["transitions"]}
            skipped = [str(found) for found in transitions(data["inputs"], name) if (found.before, found.after) not in ran]
            if skipped:
                raise SettleProofError(f"{name}: the model results lack {len(skipped)} single-input changes, "
                                       f"{', '.join(skipped[:3])} among them (run make settle)")
        changes = [(name, found["from"], found["to"]) for name, data in models.items() for found in data["transitions"]]
    else:
        raise SettleProofError(f"settling proof: {which!r} is neither every nor sample")

    start = time.perf_counter()
    proved = references(corner, changes, jobs, runs, REFERENCE_TOLERANCES, EDGE_STEP, "reference")
    for cell, data in proved.items():
        results.write_settling(data, results.settling_path(corner.name, cell, "ngspice", settling_dir))
    rows = [row for cell, data in proved.items() for row in compare(models[cell], data)]

    checks, notes = [], []
    if selfcheck:
        tight = references(corner, sample, jobs, runs, SELFCHECK_TOLERANCES, SELFCHECK_EDGE_STEP, "selfcheck")
        for cell, data in tight.items():
            checks += compare_runs(subset(proved[cell], sample), data, "reltol and vntol")
        cell = ABSTOL_CHANGE[0]
        if cell in proved and ABSTOL_CHANGE in changes:
            tightest = references(corner, [ABSTOL_CHANGE], jobs, runs, ABSTOL_TOLERANCES, SELFCHECK_EDGE_STEP,
                                  "selfcheck_abstol")
            checks += compare_runs(subset(proved[cell], [ABSTOL_CHANGE]), tightest[cell], "abstol too")
        else:
            notes.append(f"The abstol rerun was not made, because {ABSTOL_CHANGE[0]} {ABSTOL_CHANGE[1]} to "
                         f"{ABSTOL_CHANGE[2]} is not among the proved changes.")
    else:
        notes.append("The self-check was not run.")

    markdown_path, csv_path = report_paths(corner.name, partial or which == "sample")
    outputs = [markdown_path, csv_path, *committed_paths(corner.name)]
    footer = f"Written by `{command}` {provenance(config.ROOT, outputs)}."
    results.write_output(markdown_path, markdown_text(corner, models, proved, rows, checks, notes, footer, which))
    results.write_output(csv_path, csv_text(models))

    missed = [row for row in rows + checks if row["miss"]]
    kept = {row["change"] for row in missed}
    passed = [entry for entry in dict.fromkeys(list(changes) + sample)
              if str(change(entry[0], models[entry[0]]["inputs"], entry[1], entry[2])) not in kept]
    drop_raw(runs, passed)
    figures = sum(row["figure"] == "t90" for row in rows)
    report(f"settling proof {corner.name}: {len(changes)} changes, {figures} t90 figures, {len(checks)} self-check "
           f"figures, {len(missed)} missed, raw files kept for {len(kept)} changes, "
           f"{time.perf_counter() - start:.1f} s, {config.shown(markdown_path)}")
    for row in missed:
        report(f"settling proof {corner.name}: miss, {row['figure']} {describe(row)}")
    return 1 if missed else 0


def missing_reports(corner_names):
    return [f"{path}: no built settling report; run make proof" for name in corner_names
            for path in report_paths(name) if not path.is_file()]


def update_reports(corner_names):
    """Copy each corner's built settling report and CSV to reports/."""
    return results.copy_built([(name, built, committed) for name in corner_names
                               for built, committed in zip(report_paths(name), committed_paths(name))],
                              missing_reports(corner_names), SettleProofError)
