import math
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from . import block_proof, config, proof, results

SCRIPT = config.ROOT / "sta" / "playback.tcl"
INSTANCE = "u0"             # must match the instance name in the script
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
STATE_LINE = re.compile(r"STATE (\S+) (\S+) (\S+)")
COUNT_LINE = re.compile(r"PLAYED (\d+)")


class PlaybackError(RuntimeError):
    pass


# PATHS

def library_path(corner_name):
    """The library that make lib builds; the name follows the Liberty writer's."""
    return config.build_dir() / "lib" / f"stackleak_sg13g2_{corner_name}.lib"


def folder(corner_name):
    return config.build_dir() / "playback" / corner_name


def report_path(corner_name):
    return config.build_dir() / "reports" / f"playback_{corner_name}.md"


def committed_report(corner_name):
    return config.ROOT / "reports" / f"playback_{corner_name}.md"


def default_report(corner_name, some_cells):
    # A playback of some cells only is kept away from report_path, so report-update never copies it.
    if some_cells:
        return folder(corner_name) / f"playback_{corner_name}.md"
    return report_path(corner_name)


def runs_root(runs=None):
    return Path(runs) if runs else config.build_dir() / "runs" / "proof"


def reference_path(corner_name, cell, runs=None):
    return runs_root(runs) / corner_name / cell / "op" / "reference.json"


# WRAPPERS AND STATES

def module_name(cell):
    return f"play_{cell}"


def ports_of(cell, names):
    """[(port, declaration range or "")] for pin names, where bits such as a[3] to a[0] form one bus."""
    declared = []
    for port, names_of_port in results.bus_groups(names):
        if not IDENTIFIER.fullmatch(port) or not IDENTIFIER.fullmatch(cell):
            odd = cell if not IDENTIFIER.fullmatch(cell) else port
            raise PlaybackError(f"{cell}: {odd} cannot be written as a plain Verilog name")
        bits = [results.bit_index(name) for name in names_of_port]
        if bits == [None]:
            declared.append((port, ""))
        elif None in bits or bits != list(range(len(bits) - 1, -1, -1)):
            raise PlaybackError(f"{cell}: the bits of {port} are not one bus from {len(bits) - 1} down to 0")
        else:
            declared.append((port, f"[{len(bits) - 1}:0] "))
    return declared


def wrapper_text(ports_by_cell):
    """One Verilog module per cell, with one instance and ports named as the cell's signal pins."""
    lines = []
    for cell, ports in ports_by_cell.items():
        inputs, outputs = ports_of(cell, ports.inputs), ports_of(cell, ports.outputs)
        names = [port for port, _ in inputs + outputs]
        lines += [
            f"module {module_name(cell)} ({', '.join(names)});",
            *[f"  input {width}{port};" for port, width in inputs],
            *[f"  output {width}{port};" for port, width in outputs],
            f"  {cell} {INSTANCE} ({', '.join(f'.{port}({port})' for port in names)});",
            "endmodule",
            "",
        ]
    return "\n".join(lines)


def states_text(ports_by_cell):
    """One line per state for the script: cell, wrapper module, label and the inputs in label order."""
    lines = []
    for cell, ports in ports_by_cell.items():
        for label in results.labels(ports.inputs):
            lines.append(" ".join([cell, module_name(cell), label, *ports.inputs]))
    return "\n".join(lines) + "\n"


# OPENSTA RUN

def run_sta(library, verilog, states):
    """Run the playback script once; returns (exit code, stdout, stderr)."""
    if not SCRIPT.is_file():
        raise PlaybackError(f"{SCRIPT}: OpenSTA playback script is missing")
    tool = shutil.which("sta")
    if not tool:
        raise PlaybackError("sta is not on PATH, so the library cannot be played back")
    env = dict(os.environ, STACKLEAK_LIBERTY=str(library), STACKLEAK_VERILOG=str(verilog),
               STACKLEAK_STATES=str(states))
    run = subprocess.run([tool, "-no_init", "-no_splash", "-exit", str(SCRIPT)], capture_output=True,
                         text=True, env=env, stdin=subprocess.DEVNULL)
    return run.returncode, run.stdout, run.stderr


def library_cell_at(library, number):
    """The cell whose group holds a given line of a library, or None."""
    try:
        lines = Path(library).read_text().splitlines()[:number]
    except (OSError, UnicodeDecodeError):
        return None
    for line in reversed(lines):
        match = re.match(r"\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", line)
        if match:
            return match.group(1)
    return None


def name_library_cells(text, library):
    """OpenSTA names a library line only, so the cell of every such line is added."""
    def named(match):
        cell = library_cell_at(library, int(match.group(1)))
        return match.group(0) + (f" (cell {cell})" if cell else " (outside any cell)")
    return re.sub(re.escape(str(library)) + r" line (\d+)", named, text)


def read_output(stdout, stderr, returncode, expected, library):
    """{cell: {label: leakage power (W)}} from the script output; expected is {cell: inputs}.

    Every state asked for must be played exactly once, with a finite positive figure, and the
    output must end on the count of states played.
    """
    lines = stdout.splitlines()
    complaints = [line for line in lines if line.startswith("Error")] + stderr.strip().splitlines()
    if returncode != 0 or complaints:
        said = "; ".join(complaints) or (lines[-1] if lines else "no output")
        raise PlaybackError(f"{library}: OpenSTA playback failed (exit {returncode}): "
                            f"{name_library_cells(said, library)}")

    def where(cell, label):
        inputs = expected.get(cell)
        if inputs and len(label) == len(inputs):
            return f"{cell} state {label} ({proof.when(label, inputs)})"
        return f"{cell} state {label}"

    figures = {cell: {} for cell in expected}
    last, count, played = None, None, 0
    for number, line in enumerate(lines, 1):
        after = f"after {last}" if last else "before any state"
        if count is not None:
            raise PlaybackError(f"{library}: OpenSTA output line {number} ({line!r}) follows the final count, {after}")
        state = STATE_LINE.fullmatch(line)
        total = COUNT_LINE.fullmatch(line)
        if total:
            count = int(total.group(1))
            continue
        if not state:
            raise PlaybackError(f"{library}: cannot read OpenSTA output line {number} ({line!r}), {after}")
        cell, label, value = state.groups()
        here = where(cell, label)
        if cell not in expected or label not in results.labels(expected[cell]):
            raise PlaybackError(f"{library}: OpenSTA played {here}, which was not asked for (line {number})")
        if label in figures[cell]:
            raise PlaybackError(f"{library}: OpenSTA played {here} twice (line {number})")
        try:
            watts = float(value)
        except ValueError:
            watts = math.nan
        if not math.isfinite(watts):
            raise PlaybackError(f"{library}: {here}: OpenSTA leakage {value!r} is not a finite number")
        if watts <= 0:
            raise PlaybackError(f"{library}: {here}: OpenSTA leakage is {value} W; no when condition or "
                                f"cell leakage gave it a figure")
        figures[cell][label] = watts
        last = here
        played += 1

    if count is None:
        raise PlaybackError(f"{library}: OpenSTA output ends without the count of states played, "
                            f"{f'after {last}' if last else 'before any state'}; the run was cut off")
    if count != played:
        raise PlaybackError(f"{library}: OpenSTA counts {count} states played where its output holds {played}")
    for cell, inputs in expected.items():
        for label in results.labels(inputs):
            if label not in figures[cell]:
                raise PlaybackError(f"{library}: {where(cell, label)}: OpenSTA gave no figure")
    return figures


def play_library(library, ports_by_cell, work_dir):
    """Play every state of the given cells through one OpenSTA run; {cell: {label: W}} and the run time."""
    library = Path(library).resolve()
    if not library.is_file():
        raise PlaybackError(f"{library}: library is missing")
    work_dir = Path(work_dir)
    verilog = results.write_output(work_dir / "wrappers.v", wrapper_text(ports_by_cell))
    states = results.write_output(work_dir / "states.txt", states_text(ports_by_cell))
    start = time.monotonic()
    returncode, stdout, stderr = run_sta(library, verilog, states)
    elapsed = time.monotonic() - start
    results.write_output(work_dir / "sta.log", stdout + stderr)
    expected = {cell: list(ports.inputs) for cell, ports in ports_by_cell.items()}
    return read_output(stdout, stderr, returncode, expected, library), elapsed


# COMPARISON

def read_reference(corner, cell, runs=None):
    path = reference_path(corner.name, cell, runs)
    if not path.is_file():
        raise PlaybackError(f"{path}: no ngspice reference for {cell} at {corner.name}; run make proof-states")
    try:
        return results.read(path, cell, corner, "ngspice")
    except results.ResultsError as exc:
        raise PlaybackError(f"{exc}; run make proof-states") from exc


def state_row(cell, inputs, label, watts, reference_a, vdd):
    """One figure row in the proof's form, on currents: OpenSTA's power over VDD against the reference."""
    row = proof.figure_row(cell, label, proof.when(label, inputs), "leakage", None, watts / vdd, reference_a,
                           proof.leakage_bound(reference_a, proof.STATE_BOUNDS))
    row["power"] = watts
    return row


def compare(cell, inputs, played, reference, vdd):
    if reference["inputs"] != list(inputs):
        raise PlaybackError(f"{cell}: reference inputs {reference['inputs']} differ from the kit's {list(inputs)}")
    states = {state["label"]: state for state in reference["states"]}
    rows = []
    for label in results.labels(inputs):
        if label not in states:
            raise PlaybackError(f"{cell} state {label} ({proof.when(label, inputs)}): missing from the reference; "
                                f"run make proof-states")
        rows.append(state_row(cell, inputs, label, played[label], states[label]["leakage_a"], vdd))
    return rows


def compare_block(inputs, played, reference, vdd):
    """Rows of the block's vectors that its last proof ran; the proof's CI sample runs a few of them."""
    leakages, reference_inputs = reference
    if reference_inputs != list(inputs):
        raise PlaybackError(f"{block_proof.NAME}: reference inputs {reference_inputs} differ from the flat "
                            f"netlist's {list(inputs)}")
    return [state_row(block_proof.NAME, inputs, label, played[label], leakages[label], vdd)
            for label in results.labels(inputs) if label in leakages]


# REPORTING

def miss_line(row):
    return (f"MISS {row['cell']} state {row['state']} ({row['when']}) playback {row['power'] * 1e12:.6g} pW "
            f"({row['model'] * 1e12:.4g} pA) reference {row['reference'] * 1e12:.4g} pA "
            f"bound {row['bound'] * 1e12:.4g} pA")


def summary_line(cell, rows):
    states, passed, missed = proof.state_counts(rows)
    return f"{cell}: {states} states, {passed} pass, {missed} miss, worst {proof.describe(proof.worst(rows, 'leakage'))}"


def report_text(corner, library, runs, rows_by_cell, command, origin):
    bounds = proof.STATE_BOUNDS
    block_rows = next((rows for cell, rows in rows_by_cell if cell == block_proof.NAME), None)
    lines = [
        f"# Liberty playback at {corner.name}",
        "",
        f"OpenSTA read `{library}` and played every state of every cell through `sta/playback.tcl`. Each cell "
        f"was linked in a wrapper of one instance, every input was held by `set_case_analysis`, and the leakage "
        f"of the instance was taken from `report_power`. That power over VDD ({corner.vdd:g} V) was compared "
        f"with the total leakage of the ngspice operating point of the same state in `{runs}`. It must agree "
        f"within {bounds.leakage_rel * 100:g} % or {bounds.leakage_abs * 1e12:g} pA, whichever is larger. "
        f"Errors are given as a fraction of their bound, so 1.00 is the limit.",
        "",
        *([f"The macro {block_proof.NAME} was played through its bus pins in all "
           f"{2 ** len(block_rows[0]['state'])} vectors, and compared on the vectors that its last block proof ran, "
           f"against the flat ngspice operating points of `{config.shown(block_proof.reference_path(corner.name))}`. "
           f"The states column gives their number.", ""] if block_rows else []),
        "| cell | states | pass | miss | worst error |",
        "|---|---|---|---|---|",
    ]
    misses = []
    for cell, rows in rows_by_cell:
        states, passed, missed = proof.state_counts(rows)
        lines.append(f"| {cell} | {states} | {passed} | {missed} | {proof.describe(proof.worst(rows, 'leakage'))} |")
        misses += [miss_line(row) for row in rows if not row["passed"]]
    if misses:
        lines += ["", "## Misses", "", "```", *misses, "```"]
    lines += ["", f"Written by `{command}` {origin}.", ""]
    return "\n".join(lines)


def missing_reports(corner_names):
    return [f"{report_path(name)}: no built playback report; run make proof" for name in corner_names
            if not report_path(name).is_file()]


def update_reports(corner_names):
    """Copy the built report of every corner named to reports/; all must exist before any is copied."""
    return results.copy_built([(name, report_path(name), committed_report(name)) for name in corner_names],
                              missing_reports(corner_names), PlaybackError)


# PLAYBACK

def play(corner_name, command, library=None, runs=None, report=None, cells=None):
    """Play one corner's library back through OpenSTA; 0 when every state passes, 1 on a miss."""
    corner = config.corner(corner_name)
    cells, some_cells = config.chosen_cells(corner.name, cells)
    library = Path(library) if library else library_path(corner.name)
    report = Path(report) if report else default_report(corner.name, some_cells)

    # An older report must not outlive a run that stops on an error.
    report.unlink(missing_ok=True)
    if not library.is_file():
        raise PlaybackError(f"{library}: no library for corner {corner.name}; run make lib")

    # INPUTS
    # The block is played in a playback of the whole library, against the vectors of its last proof.
    try:
        ports_by_cell = {cell: proof.cell_ports(cell) for cell in cells}
        if not some_cells:
            netlist = block_proof.netlist_path(corner.name)
            if not netlist.is_file():
                raise PlaybackError(f"{netlist}: flat netlist of {block_proof.NAME} is missing; run make lib")
            pins, inputs, outputs = block_proof.block_ports(netlist)
            ports_by_cell[block_proof.NAME] = proof.Ports(block_proof.NAME, pins, inputs, outputs, [])
            block_reference = block_proof.read_reference(corner)
    except (proof.ProofError, block_proof.BlockProofError) as exc:
        raise PlaybackError(str(exc)) from exc
    references = {cell: read_reference(corner, cell, runs) for cell in cells}

    # OPENSTA
    played, elapsed = play_library(library, ports_by_cell, folder(corner.name))

    # COMPARISON
    rows_by_cell, missed = [], False
    for cell in cells:
        rows = compare(cell, ports_by_cell[cell].inputs, played[cell], references[cell], corner.vdd)
        rows_by_cell.append((cell, rows))
    if not some_cells:
        rows = compare_block(ports_by_cell[block_proof.NAME].inputs, played[block_proof.NAME], block_reference,
                             corner.vdd)
        if not rows:
            raise PlaybackError(f"{block_proof.NAME}: its last proof at {corner.name} ran no vector")
        rows_by_cell.append((block_proof.NAME, rows))
    for cell, rows in rows_by_cell:
        for row in rows:
            if not row["passed"]:
                missed = True
                print(miss_line(row))
        print(summary_line(cell, rows))

    # REPORT
    runs_shown = f"{config.shown(runs_root(runs))}/{corner.name}/CELL/op/reference.json"
    origin = proof.provenance(config.ROOT, [report, committed_report(corner.name)])
    text = report_text(corner, config.shown(library), runs_shown, rows_by_cell, command, origin)
    results.write_output(report, text)
    states = sum(len(rows) for _, rows in rows_by_cell)
    print(f"playback {corner.name}: {'MISS' if missed else 'PASS'}, {states} states played in {elapsed:.2f} s, "
          f"report {report}")
    return 1 if missed else 0
