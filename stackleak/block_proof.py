import json
import math
import re
import resource
from pathlib import Path

from . import config, proof, results
from .ngspice import SpiceError, parallel, render, run_deck

TEMPLATE = config.ROOT / "decks" / "block_vectors.sp"
NAME = "cmp4"
RAILS = proof.RAILS
MID_RAIL_BAND = 0.1          # share of VDD either side of VDD/2 that no output may sit in


class BlockProofError(RuntimeError):
    pass


# PATHS

def folder(corner_name):
    return config.build_dir() / NAME / corner_name


def netlist_path(corner_name):
    return folder(corner_name) / f"{NAME}.sp"


def mapped_path(corner_name):
    return folder(corner_name) / f"{NAME}_mapped.json"


def runs_root(runs=None):
    return Path(runs) if runs else config.build_dir() / "runs" / "block"


def reference_path(corner_name, tag="op", runs=None):
    return runs_root(runs) / corner_name / tag / "reference.json"


def report_path(corner_name, suffix="md"):
    return config.build_dir() / "reports" / f"{NAME}_{corner_name}.{suffix}"


def committed_report(corner_name, suffix="md"):
    return config.ROOT / "reports" / f"{NAME}_{corner_name}.{suffix}"


# FLAT NETLIST
# Written from Yosys' JSON by its own reading, so that the macro model's netlist reader has no part in
# what ngspice and signoff simulate.

def flat_netlist(mapped, cell_netlist, corner_name, block=NAME):
    """SPICE text of the mapped block: the kit's cell netlist included and one X card per instance."""
    mapped = Path(mapped)
    try:
        module = json.loads(mapped.read_text())["modules"][block]
        ports, instances = module["ports"], module["cells"]
    except (OSError, json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as exc:
        raise BlockProofError(f"{mapped}: not a Yosys JSON netlist of module {block} ({exc!r})") from exc

    names, inputs, outputs = {}, [], []
    for port, entry in ports.items():
        bits = entry.get("bits", []) if isinstance(entry, dict) else []
        for index in range(len(bits) - 1, -1, -1):
            name = results.bit_name(port, index, len(bits))
            if not isinstance(bits[index], int) or bits[index] in names:
                raise BlockProofError(f"{mapped}: port bit {name} is {bits[index]!r}, not a net of its own")
            names[bits[index]] = name
            (inputs if entry.get("direction") == "input" else outputs).append(name)

    cards = []
    for instance, entry in instances.items():
        cell = entry.get("type")
        try:
            pins = proof.subckt_pins(cell, cell_netlist)
        except proof.ProofError as exc:
            raise BlockProofError(f"{mapped}: instance {instance}: {exc}") from exc
        nodes = []
        for pin in pins:
            if pin in RAILS:
                nodes.append(pin)
                continue
            bits = entry.get("connections", {}).get(pin)
            if not isinstance(bits, list) or len(bits) != 1 or not isinstance(bits[0], int):
                raise BlockProofError(f"{mapped}: pin {pin} of instance {instance} ({cell}) connects {bits!r}")
            nodes.append(names.get(bits[0], f"n{bits[0]}"))
        cards.append(f"X{instance} {' '.join(nodes)} {cell}")

    pins = inputs + outputs + list(RAILS)
    return "\n".join([
        f"* {block} mapped by Yosys (synth/cmp4.ys) onto the stackleak library of {corner_name}",
        f"* Written by stackleak from {config.shown(mapped)}; rebuilt by make block.",
        f".include {cell_netlist}",
        "",
        f".subckt {block} {' '.join(pins)}",
        *cards,
        ".ends",
        "",
    ])


def write_netlist(corner_name):
    mapped = mapped_path(corner_name)
    text = flat_netlist(mapped, proof.cell_netlist_path(), corner_name)
    return results.write_output(netlist_path(corner_name), text)


def block_ports(netlist, block=NAME):
    """(pins, inputs, outputs) from the .subckt card of the flat netlist and its instances' kit pins."""
    try:
        number, pins, body = proof.read_subckt(block, netlist)
    except proof.ProofError as exc:
        raise BlockProofError(str(exc)) from exc
    for rail in RAILS:
        if rail not in pins:
            raise BlockProofError(f"{netlist}:{number}: .subckt card of {block} has no {rail} pin")
    # An output is a pin that some instance drives; the kit cell's LEF says which pins drive.
    lef = proof.cell_lef_path()
    driven = set()
    for line, fields in body:
        cell = fields[-1]
        try:
            kit_pins = proof.subckt_pins(cell, proof.cell_netlist_path())
            directions = proof.pin_directions(cell, lef)
        except proof.ProofError as exc:
            raise BlockProofError(f"{netlist}:{line}: {fields[0]}: {exc}") from exc
        if len(kit_pins) != len(fields) - 2:
            raise BlockProofError(f"{netlist}:{line}: {fields[0]} gives {len(fields) - 2} nodes for the "
                                  f"{len(kit_pins)} pins of {cell}")
        driven |= {node for pin, node in zip(kit_pins, fields[1:-1]) if directions.get(pin) == "OUTPUT"}
    signals = [pin for pin in pins if pin not in RAILS]
    outputs = [pin for pin in signals if pin in driven]
    inputs = [pin for pin in signals if pin not in driven]
    if not inputs or not outputs:
        raise BlockProofError(f"{netlist}: {block} needs inputs and outputs, found {inputs} and {outputs}")
    return pins, inputs, outputs


# DECK

def deck_node(pin):
    return re.sub(r"\W", "_", pin).strip("_")


def source_name(pin):
    return f"Vin_{deck_node(pin)}"


def raw_name(label):
    return f"vector_{label}.raw"


def render_deck(netlist, pins, inputs, outputs, corner, tolerances, labels, template=TEMPLATE):
    template = Path(template)
    if not template.is_file():
        raise BlockProofError(f"{template}: deck template is missing")
    sources, steps = proof.input_steps(inputs, labels, corner.vdd, source_name, deck_node, raw_name, "vector")
    currents = ["Vsupply_VDD", "Vsupply_VSS"] + [source_name(pin) for pin in inputs]
    saves = [f"v({deck_node(pin)})" for pin in pins] + [f"{name}#branch" for name in currents]
    fields = {
        "BLOCK": NAME,
        "BLOCK_NETLIST": str(Path(netlist).resolve()),
        **proof.corner_fields(corner, tolerances),
        "INPUT_SOURCES": "\n".join(sources),
        "PINS": " ".join(deck_node(pin) for pin in pins),
        "SAVES": " ".join(saves).lower(),
        "VECTORS": "\n".join(steps),
    }
    return render(template.read_text(), fields, template)


# RUN OUTPUT

def read_vector(path, pins, inputs, outputs, label, vdd, where):
    try:
        point = proof.read_point(path, where)
    except proof.ProofError as exc:
        raise BlockProofError(str(exc)) from exc
    nodes = {deck_node(pin).lower(): pin for pin in pins}
    sources = {source_name(pin).lower(): pin for pin in inputs}
    sources.update({f"vsupply_{rail}".lower(): rail for rail in RAILS})
    volts, delivered = {}, {}
    for name, value in point.items():
        voltage = re.fullmatch(r"v\((.+)\)", name)
        current = re.fullmatch(r"i\((.+)\)", name) or re.fullmatch(r"(.+)#branch", name)
        if voltage and voltage.group(1) in nodes:
            volts[nodes[voltage.group(1)]] = value
        elif current and current.group(1) in sources:
            delivered[sources[current.group(1)]] = -value
        else:
            raise BlockProofError(f"{where}: unexpected vector {name} in {path}")

    try:
        proof.check_applied(volts, delivered, inputs, label, vdd, path, where)
    except proof.ProofError as exc:
        raise BlockProofError(str(exc)) from exc
    levels = {}
    for pin in outputs:
        if pin not in volts:
            raise BlockProofError(f"{where}: {path} has no voltage of output {pin}")
        if abs(volts[pin] - vdd / 2) <= MID_RAIL_BAND * vdd:
            raise BlockProofError(f"{where}: output {pin} at {volts[pin]:.4g} V is within "
                                  f"{MID_RAIL_BAND * vdd:.3g} V of mid-rail")
        levels[pin] = int(volts[pin] > vdd / 2)
    bits = {pin: int(bit) for pin, bit in zip(inputs, label)}
    i_inputs = {pin: delivered[pin] for pin in inputs}
    leakage = proof.total_leakage(delivered["VDD"], i_inputs, bits)
    return {"label": label, "leakage_a": leakage, "leakage_w": vdd * leakage, "i_vdd": delivered["VDD"],
            "i_vss": delivered["VSS"], "i_inputs": i_inputs, "outputs": levels,
            "output_v": {pin: volts[pin] for pin in outputs}}


def run_chunk(netlist, corner_name, labels, run_dir, tolerances):
    """One ngspice session over some vectors; returns its vectors, the CPU seconds ngspice took and the
    number of operating points that fell back to a transient."""
    corner = config.corner(corner_name)
    pins, inputs, outputs = block_ports(netlist)
    deck = render_deck(netlist, pins, inputs, outputs, corner, tolerances, labels)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        run_deck(deck, run_dir, outputs=[raw_name(label) for label in labels],
                 label=f"reference {NAME} at {corner.name}")
    except SpiceError as exc:
        raise BlockProofError(str(exc)) from exc
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    fallbacks = transient_ops(Path(run_dir) / "ngspice.log")
    found = [read_vector(Path(run_dir) / raw_name(label), pins, inputs, outputs, label, corner.vdd,
                         f"{NAME} vector {label} ({proof.when(label, inputs)})") for label in labels]
    return found, seconds, fallbacks


def transient_ops(log):
    """Operating points that fell back to a transient; one that started and did not finish is an error."""
    if not Path(log).is_file():
        raise BlockProofError(f"{log}: ngspice log is missing")
    text = Path(log).read_text(errors="replace")
    started = text.count("Transient op started")
    finished = text.count("Transient op finished successfully")
    if started != finished:
        raise BlockProofError(f"{log}: {started} transient operating points started and {finished} finished")
    return started


def run_reference(corner, labels, jobs, tolerances=proof.OP_TOLERANCES, tag="op", runs=None):
    """ngspice operating points of the flat block for the vectors given, split over the workers."""
    root = runs_root(runs) / corner.name / tag
    # A reference left from an earlier run must not outlive a run that stops on an error, where the
    # playback would read it.
    (root / "reference.json").unlink(missing_ok=True)
    netlist = netlist_path(corner.name)
    if not netlist.is_file():
        raise BlockProofError(f"{netlist}: flat netlist of {NAME} is missing; run make block")
    pins, inputs, outputs = block_ports(netlist)
    every = results.labels(inputs)
    unknown = [label for label in labels if label not in every]
    if unknown or not labels:
        raise BlockProofError(f"{NAME}: no such vector {', '.join(unknown) or '(empty list)'} for inputs "
                              f"{' '.join(inputs)}")
    chunks = max(1, min(jobs, len(labels)))
    parts = [labels[index::chunks] for index in range(chunks)]
    found = parallel(run_chunk, [(index, (netlist, corner.name, part, root / f"part{index}", tolerances))
                                 for index, part in enumerate(parts)], jobs)
    vectors = {row["label"]: row for index in range(chunks) for row in found[index][0]}
    reference = {
        "block": NAME,
        "corner": corner.name,
        "vdd": corner.vdd,
        "inputs": inputs,
        "outputs": outputs,
        "options": {"reltol": tolerances.reltol, "abstol": tolerances.abstol, "vntol": tolerances.vntol,
                    "gmin": proof.GMIN},
        "netlist": str(config.shown(netlist)),
        "vectors": [vectors[label] for label in every if label in vectors],
        "cpu_s": sum(found[index][1] for index in range(chunks)),
        "transient_ops": sum(found[index][2] for index in range(chunks)),
    }
    results.write_output(root / "reference.json", json.dumps(reference, indent=1) + "\n")
    return reference


def read_reference(corner, tag="op", runs=None):
    """{label: leakage (A)} and the inputs of the last block reference run of a corner."""
    path = reference_path(corner.name, tag, runs)
    if not path.is_file():
        raise BlockProofError(f"{path}: no ngspice reference for {NAME} at {corner.name}; run make proof")
    try:
        data = json.loads(path.read_text())
        if data["corner"] != corner.name or data["block"] != NAME:
            raise BlockProofError(f"{path}: holds {data['block']} at {data['corner']}, expected {NAME} at "
                                  f"{corner.name}")
        every = results.labels(data["inputs"])
        found = {}
        for row in data["vectors"]:
            if row["label"] not in every or row["label"] in found or not math.isfinite(row["leakage_a"]):
                raise BlockProofError(f"{path}: vector {row['label']!r} is unknown, listed twice or not finite")
            found[row["label"]] = row["leakage_a"]
    except (json.JSONDecodeError, UnicodeDecodeError, KeyError, TypeError) as exc:
        raise BlockProofError(f"{path}: garbled block reference ({exc!r})") from exc
    return found, data["inputs"]


# COMPARISON

def compare(macro, reference, bounds=proof.STATE_BOUNDS, labels=None):
    """One leakage row per vector in the proof's form, and one logic row where the levels differ."""
    model = {row["label"]: row for row in macro["vectors"]}
    if list(reference["inputs"]) != list(macro["inputs"]):
        raise BlockProofError(f"{NAME}: reference inputs {reference['inputs']} differ from the macro's "
                              f"{macro['inputs']}")
    rows = []
    for row in reference["vectors"]:
        label = row["label"]
        if labels is not None and label not in labels:
            continue
        if label not in model:
            raise BlockProofError(f"{NAME} vector {label}: missing from the macro results")
        condition = proof.when(label, macro["inputs"])
        rows.append(proof.figure_row(NAME, label, condition, "leakage", None, model[label]["leakage_a"],
                                     row["leakage_a"],
                                     proof.leakage_bound(row["leakage_a"], bounds)))
        if model[label]["outputs"] != row["outputs"]:
            logic = proof.figure_row(NAME, label, condition, "logic", None, 0.0, 0.0, 1.0)
            logic.update(passed=False, ratio=math.inf, levels=(model[label]["outputs"], row["outputs"]))
            rows.append(logic)
    return rows


def miss_line(row):
    if row["figure"] == "logic":
        model, reference = row["levels"]
        return f"MISS {NAME} vector {row['state']} ({row['when']}) logic model {model} ngspice {reference}"
    return f"MISS {NAME} vector {row['state']} ({row['when']}) {proof.figure_text(row, 'model', 'ngspice')}"


def selfcheck(nominal, tight, bounds=proof.SELFCHECK_BOUNDS):
    """Rows of the tight rerun against the nominal reference, on the vectors of the rerun."""
    ours = {row["label"]: row for row in nominal["vectors"]}
    rows = []
    for row in tight["vectors"]:
        if row["label"] not in ours:
            raise BlockProofError(f"{NAME} vector {row['label']}: rerun at the tight tolerances but not at the "
                                  f"nominal ones")
        rows.append(proof.figure_row(NAME, row["label"], proof.when(row["label"], nominal["inputs"]), "leakage", None,
                                     ours[row["label"]]["leakage_a"], row["leakage_a"],
                                     proof.leakage_bound(row["leakage_a"], bounds)))
    return rows


def selfcheck_line(row):
    return f"SELFCHECK FAIL {NAME} vector {row['state']} ({row['when']}) {proof.figure_text(row, 'nominal', 'tight')}"


# REPORT

def grid_lines(macro):
    """Every vector's leakage in pW as a table, a down the side and b across, for two 4-bit ports."""
    ports = results.bus_groups(macro["inputs"])
    if len(ports) != 2:
        return []
    (first, rows), (second, columns) = ports
    value = {row["label"]: row["leakage_w"] for row in macro["vectors"]}
    lines = ["| " + f"{first} \\ {second}" + " | " + " | ".join(format(number, f"0{len(columns)}b")
                                                           for number in range(1 << len(columns))) + " |",
             "|---" * ((1 << len(columns)) + 1) + "|"]
    for high in range(1 << len(rows)):
        cells = []
        for low in range(1 << len(columns)):
            label = format(high, f"0{len(rows)}b") + format(low, f"0{len(columns)}b")
            cells.append(f"{value[label] * 1e12:.1f}")
        lines.append(f"| {format(high, f'0{len(rows)}b')} | " + " | ".join(cells) + " |")
    return lines


def corner_lines(corner, macro, others):
    """Each corner's least-leakage vector with its leakage at every corner, and the runner-up here."""
    leakages = {row["label"]: row["leakage_w"] for row in macro["vectors"]}
    ranked = sorted(leakages, key=lambda label: leakages[label])
    first, second = ranked[0], ranked[1]
    lines = [
        f"The second least vector here is {second} at {leakages[second] * 1e12:.2f} pW, "
        f"{(leakages[second] / leakages[first] - 1) * 100:.3g} % above the least.",
        "",
    ]
    tables = {corner.name: leakages}
    missing = []
    for name, data in others.items():
        if data is None:
            missing.append(name)
        else:
            tables[name] = {row["label"]: row["leakage_w"] for row in data["vectors"]}
    if len(tables) > 1:
        names = list(tables)
        lines += ["A block is parked in one vector at every corner. The least vector of each corner costs this "
                  "much at each corner (pW, and above that corner's least):", "",
                  "| least at | vector | " + " | ".join(names) + " |", "|---" * (len(names) + 2) + "|"]
        for name in names:
            vector = min(tables[name], key=lambda label: tables[name][label])
            cells = []
            for other in names:
                value, least = tables[other][vector], min(tables[other].values())
                cells.append(f"{value * 1e12:.2f} (+{(value / least - 1) * 100:.3g} %)")
            lines.append(f"| {name} | {vector} | " + " | ".join(cells) + " |")
        lines.append("")
    if missing:
        lines += [f"The macro results of {', '.join(missing)} were not built when this ran, so that corner is not "
                  f"in the comparison.", ""]
    return lines


def report_text(corner, macro, rows, checks, reference, tight, labels_kind, model_seconds, command, origin,
                others=None):
    bounds = proof.STATE_BOUNDS
    inputs = macro["inputs"]
    found, short, every = macro["search"], macro["search_short"], macro["exhaustive"]
    leakages = {row["label"]: row["leakage_w"] for row in macro["vectors"]}
    greatest = max(leakages, key=lambda label: leakages[label])
    mean = sum(leakages.values()) / len(leakages)
    cells = ", ".join(f"{cell} {count}" for cell, count in macro["cells"].items())
    leak_rows = [row for row in rows if row["figure"] == "leakage"]
    failed = [row for row in rows if not row["passed"]]
    vectors_run = len(leak_rows)
    worst = proof.worst(rows, "leakage")
    ngspice_seconds = reference["cpu_s"] / len(reference["vectors"])
    lines = [
        f"# {NAME} macro at {corner.name}",
        "",
        f"`blocks/cmp4/cmp4.v` was mapped by Yosys (`synth/cmp4.ys`, `abc -liberty`) onto the characterised "
        f"cells of this corner's library, giving `{macro['mapped']}`. It holds {sum(macro['cells'].values())} "
        f"instances ({cells}) with an area of {macro['area_um2']!r} µm², and uses no other cell. The leakage "
        f"of a standby vector is the sum of the leakage of the state that each instance sees, from the logic "
        f"of the mapped netlist and the cells' own solved states ({corner.models}, {corner.vdd:g} V, "
        f"{corner.temp:g} °C).",
        "",
        "## Least-leakage vector",
        "",
        "| figure | vector | condition | leakage (pW) | nodes | evaluations |",
        "|---|---|---|---|---|---|",
        f"| branch and bound | {found['vector']} | `{proof.when(found['vector'], inputs)}` | "
        f"{found['leakage_w'] * 1e12:.2f} | {found['nodes']} | {found['evaluations']} |",
        f"| every vector listed | {every['vector']} | `{proof.when(every['vector'], inputs)}` | "
        f"{every['leakage_w'] * 1e12:.2f} | {len(leakages)} | {len(leakages)} |",
        f"| greatest leakage | {greatest} | `{proof.when(greatest, inputs)}` | {leakages[greatest] * 1e12:.2f} | | |",
        f"| mean of all vectors | | | {mean * 1e12:.2f} | | |",
        "",
        f"The search branches on the inputs from the most significant pair down (a[3], b[3], a[2] and so on), "
        f"with a node limit of {found['limit']:,}, and its least leakage equals that of the exhaustive listing. "
        f"With the limit one node short ({short['limit']} nodes) it stops with the best vector so far, "
        f"{short['vector']} at {short['leakage_w'] * 1e12:.2f} pW, a floor of {short['floor_w'] * 1e12:.2f} pW "
        f"and a gap of {short['gap_w'] * 1e12:.2f} pW, and claims no minimum.",
        "",
        *corner_lines(corner, macro, others or {}),
        "## Proof against flat ngspice",
        "",
        f"Each vector was run as an operating point of `{reference['netlist']}`, the mapped netlist on the "
        f"kit's cell SPICE, through `decks/block_vectors.sp` (reltol {reference['options']['reltol']:g}, "
        f"abstol {reference['options']['abstol']:g}, vntol {reference['options']['vntol']:g}, gmin "
        f"{reference['options']['gmin']:g}). Its total leakage (the VDD current plus the currents into inputs "
        f"held high) must agree with the macro within {bounds.leakage_rel * 100:g} % or "
        f"{bounds.leakage_abs * 1e12:g} pA, and its output levels with the macro's logic.",
        "",
        f"{vectors_run} of {len(leakages)} vectors were run "
        + ("(all of them)." if labels_kind == "every" else "(the committed sample of `stackleak.toml`).")
        + f" {vectors_run - len({row['state'] for row in failed})} pass and {len({row['state'] for row in failed})} "
        f"miss. The worst leakage error, as a share of its bound, is {proof.describe(worst)}.",
    ]
    if failed:
        lines += ["", "```", *[miss_line(row) for row in failed], "```"]
    check = proof.SELFCHECK_BOUNDS
    failed_checks = [row for row in checks if not row["passed"]]
    top = max(checks, key=lambda row: row["ratio"], default=None)
    lines += [
        "",
        f"The committed sample ({len(checks)} vectors) was rerun with reltol {proof.TIGHT_TOLERANCES.reltol:g}, "
        f"abstol {proof.TIGHT_TOLERANCES.abstol:g} and vntol {proof.TIGHT_TOLERANCES.vntol:g}, and must agree "
        f"within {check.leakage_rel * 100:g} %. "
        + (f"The worst is {top['ratio']:.3f} of that bound, at {top['state']}, and {len(failed_checks)} missed."
           if top else "None was rerun."),
        "",
        f"Where gmin and source stepping both fail, ngspice falls back to a transient operating point, which "
        f"the deck runs over 10 ms so that the stack nodes settle. {reference['transient_ops']} of "
        f"{len(reference['vectors'])} operating points at the nominal tolerances and {tight['transient_ops']} of "
        f"{len(tight['vectors'])} at the tight ones fell back so.",
        "",
        "## Speed",
        "",
        f"In this run the macro model took {model_seconds * 1e6:.0f} µs of CPU a vector (the least of three "
        f"passes over all {len(leakages)} vectors) and ngspice {ngspice_seconds:.3f} s a vector ("
        f"{reference['cpu_s']:.2f} s of CPU for {len(reference['vectors'])} operating points, in sessions "
        f"that include loading the models), so the model is {ngspice_seconds / model_seconds:,.0f} times faster.",
        "",
        "## Every vector",
        "",
        "Macro leakage in pW. Every vector is also in the CSV beside this report, with the ngspice figure "
        "where the vector was run.",
        "",
        *grid_lines(macro),
        "",
        f"Written by `{command}` {origin}.",
        "",
    ]
    return "\n".join(lines)


def csv_text(macro, reference, command, origin):
    theirs = {row["label"]: row["leakage_w"] for row in reference["vectors"]}
    rows = []
    for row in macro["vectors"]:
        label = row["label"]
        ours = row["leakage_w"] * 1e12
        if label in theirs:
            ngspice = theirs[label] * 1e12
            rows.append([label, proof.when(label, macro["inputs"]), f"{ours:.6g}", f"{ngspice:.6g}",
                         f"{(ours - ngspice) / ngspice * 100:.4f}"])
        else:
            rows.append([label, proof.when(label, macro["inputs"]), f"{ours:.6g}", "", ""])
    return results.csv_text(["vector", "when", "macro_pW", "ngspice_pW", "error_pct"], rows,
                            f"Written by `{command}` {origin}.")


def default_reports(corner_name, labels_kind):
    # A proof of the sample only is kept away from the report paths, so report-update never copies it.
    if labels_kind == "every":
        return report_path(corner_name), report_path(corner_name, "csv")
    return (folder(corner_name) / f"{NAME}_sample_{corner_name}.md",
            folder(corner_name) / f"{NAME}_sample_{corner_name}.csv")


def missing_reports(corner_names):
    return [f"{path}: no built {NAME} report; run make proof" for name in corner_names
            for path in (report_path(name), report_path(name, "csv")) if not path.is_file()]


def update_reports(corner_names):
    """Copy the built reports of every corner named to reports/; all must exist before any is copied."""
    return results.copy_built([(name, report_path(name, suffix), committed_report(name, suffix))
                               for name in corner_names for suffix in ("md", "csv")],
                              missing_reports(corner_names), BlockProofError)


# PROOF

def chosen_vectors(labels_kind, inputs):
    every = results.labels(inputs)
    if labels_kind == "every":
        return every
    if labels_kind != "sample":
        raise BlockProofError(f"vectors {labels_kind!r} is neither every nor sample")
    listed = config.block_sample()
    unknown = [label for label in listed if label not in every]
    if unknown:
        raise BlockProofError(f"{config.CONFIG.name}: block.sample lists {', '.join(unknown)}, which are not "
                              f"{len(inputs)} bits of {' '.join(inputs)}")
    return listed


def prove(corner, command, labels_kind, jobs, model_seconds, runs=None):
    """Prove the macro of one corner against flat ngspice; 0 when every vector passes, 1 on a miss."""
    corner = config.corner(corner) if isinstance(corner, str) else corner
    markdown, table = default_reports(corner.name, labels_kind)
    for path in (markdown, table):
        path.unlink(missing_ok=True)
    macro = results.read_macro(results.macro_path(corner.name, NAME), NAME, corner)
    labels = chosen_vectors(labels_kind, macro["inputs"])

    # REFERENCE RUNS
    reference = run_reference(corner, labels, jobs, runs=runs)
    tight = run_reference(corner, chosen_vectors("sample", macro["inputs"]), jobs, proof.TIGHT_TOLERANCES, "tight",
                          runs)

    # COMPARISON
    rows = compare(macro, reference)
    checks = selfcheck(reference, tight)
    missed = False
    for row in rows:
        if not row["passed"]:
            missed = True
            print(miss_line(row))
    for row in checks:
        if not row["passed"]:
            missed = True
            print(selfcheck_line(row))
    leak_rows = [row for row in rows if row["figure"] == "leakage"]
    print(f"{NAME}: {len(leak_rows)} vectors, {len({row['state'] for row in rows if not row['passed']})} miss, "
          f"worst {proof.describe(proof.worst(rows, 'leakage'))}, least {macro['search']['vector']} at "
          f"{macro['search']['leakage_w'] * 1e12:.2f} pW in {macro['search']['nodes']} nodes")

    # REPORT
    origin = proof.provenance(config.ROOT, [markdown, table, committed_report(corner.name),
                                            committed_report(corner.name, "csv")])
    others = {}
    for name in config.characterised():
        if name != corner.name:
            path = results.macro_path(name, NAME)
            others[name] = results.read_macro(path, NAME, config.corner(name)) if path.is_file() else None
    results.write_output(markdown, report_text(corner, macro, rows, checks, reference, tight, labels_kind,
                                               model_seconds, command, origin, others))
    results.write_output(table, csv_text(macro, reference, command, origin))
    print(f"block proof {corner.name}: {'MISS' if missed else 'PASS'}, report {markdown}")
    return 1 if missed else 0
