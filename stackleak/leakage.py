from pathlib import Path

from . import config, proof, results
from .liberty import LEAKAGE_DIGITS, number, when_of

PAPER = "Gate Leakage Reduction for Scaled Devices Using Transistor Stacking"
HEADER = ("cell", "when", "total_pW", "channel_pA", "igs_pA", "igd_pA", "igb_pA", "junction_pA", "gate_ratio", "rank")
PART_COLUMNS = {"channel": "channel_pA", "igs": "igs_pA", "igd": "igd_pA", "igb": "igb_pA", "junction": "junction_pA"}
PART_TITLES = {"channel": "channel", "igs": "gate-source", "igd": "gate-drain", "igb": "gate-body",
               "junction": "junction"}


class LeakageError(RuntimeError):
    pass


# PATHS

def report_paths(corner_name):
    folder = config.build_dir() / "reports"
    return folder / f"leakage_{corner_name}.md", folder / f"leakage_{corner_name}.csv"


def committed_paths(corner_name):
    folder = config.ROOT / "reports"
    return folder / f"leakage_{corner_name}.md", folder / f"leakage_{corner_name}.csv"


# FIGURES

def ranks(states):
    """{label: rank}, 1 being the least total; exactly equal totals go in label order."""
    ordered = sorted(states, key=lambda state: (state["leakage_w"], state["label"]))
    return {state["label"]: place for place, state in enumerate(ordered, 1)}


def gate_order(states):
    return [state["label"] for state in sorted(states, key=lambda state: (results.gate_part(state["components"]), state["label"]))]


def cell_rows(data):
    """One row per state in label order, each figure already formatted as it is reported."""
    states = sorted(data["states"], key=lambda state: state["label"])
    places = ranks(states)
    rows = []
    for state in states:
        row = {"cell": data["cell"], "label": state["label"], "when": when_of(data["inputs"], state["label"]),
               "total_pW": number(state["leakage_w"] * 1e12)}
        for part, column in PART_COLUMNS.items():
            row[column] = number(state["components"][part] * 1e12)
        row["gate_ratio"] = number(state["gate_ratio"])
        row["rank"] = str(places[state["label"]])
        rows.append(row)
    return rows


def summary(data):
    """Least state, largest total over least, and the states by gate leakage, least first."""
    states = data["states"]
    places = ranks(states)
    least = next(state for state in states if places[state["label"]] == 1)
    largest = max(state["leakage_w"] for state in states)
    return {
        "least": least["label"],
        "least_pW": number(least["leakage_w"] * 1e12),
        "spread": largest / least["leakage_w"],
        "gate_order": gate_order(states),
    }


# TEXT

def csv_text(tables):
    """The header and the rows; the command and commit are in the Markdown report beside it."""
    return results.csv_text(HEADER, [[row[column] for column in HEADER] for _, rows in tables for row in rows])


def markdown_text(corner, tables, footer, results_dir):
    lines = [
        f"# Standby leakage at {corner.name}",
        "",
        f"We list the leakage of every input state of the characterised cells, taken from the model results in "
        f"`{results_dir}` ({corner.models}, {corner.vdd:g} V, {corner.temp:g} °C). The total is VDD times the "
        f"standby current of equation 6 of \"{PAPER}\", and it is the `value` of the state's `leakage_power` "
        f"group in the library. To split the total, the current is traced to its sinks (VSS or an input held "
        f"low), and each part is tagged by the last gate oxide (gate-source, gate-drain or gate-body) or "
        f"junction it crossed. Current that crossed neither is channel current. The gate ratio is the sum of the "
        f"three gate parts over the total.",
        "",
        f"Rank 1 is the least total. Ranks follow the unrounded totals, and states with exactly equal totals are "
        f"ranked in table order, which is input vector order with the first input as the most significant bit. "
        f"Under each table the states are also listed by gate leakage, least first, because Tables III and IV of "
        f"the same paper rank input vectors both ways. Figures carry {LEAKAGE_DIGITS} significant digits.",
        "",
        f"The CSV file beside this report holds the same rows under the header `{','.join(HEADER)}`. "
        f"The last line of this report names the command and commit that wrote both.",
    ]
    titles = ["when", "total (pW)", *[f"{PART_TITLES[part]} (pA)" for part in PART_COLUMNS], "gate ratio", "rank"]
    columns = ["when", "total_pW", *PART_COLUMNS.values(), "gate_ratio", "rank"]
    for data, rows in tables:
        found = summary(data)
        when = {row["label"]: row["when"] for row in rows}
        lines += [
            "",
            f"## {data['cell']}",
            "",
            "| " + " | ".join(titles) + " |",
            "|---|" + "---:|" * (len(titles) - 1),
        ]
        lines += ["| " + " | ".join(f"`{row[key]}`" if key == "when" else row[key] for key in columns) + " |"
                  for row in rows]
        lines += [
            "",
            f"The least leakage is {found['least_pW']} pW at `{when[found['least']]}`. "
            f"The largest total is {found['spread']:.3g} times the least.",
            "",
            "By gate leakage, least first: " + ", ".join(f"`{when[label]}`" for label in found["gate_order"]) + ".",
        ]
    lines += ["", footer, ""]
    return "\n".join(lines)


# WRITING

def write_report(corner, cells_results, markdown_path, csv_path, command, results_dir=None):
    """Write the Markdown and CSV reports of one corner from {cell: results mapping or JSON path}.

    Every cell is read and checked before either file is written.
    """
    corner = config.corner(corner) if isinstance(corner, str) else corner
    if not cells_results:
        raise LeakageError(f"{markdown_path}: no cells to report for corner {corner.name}")
    tables = []
    for cell, given in cells_results.items():
        if isinstance(given, (str, Path)):
            data = results.read(given, cell, corner, "stack")
        else:
            data = results.check(given, f"results of {cell}", cell, corner, "stack")
        tables.append((data, cell_rows(data)))

    # Leave the report files and their committed copies out of the check for local changes.
    outputs = [markdown_path, csv_path, *committed_paths(corner.name)]
    footer = f"Written by `{command}` {proof.provenance(config.ROOT, outputs)}."
    shown = config.shown(results_dir if results_dir is not None else results.folder(corner.name))
    markdown = results.write_output(markdown_path, markdown_text(corner, tables, footer, shown))
    table = results.write_output(csv_path, csv_text(tables))
    return markdown, table


def build_report(corner_name, command):
    corner = config.corner(corner_name)
    listed = config.characterised().get(corner.name)
    if not listed:
        raise LeakageError(f"{config.CONFIG}: no characterised cells for corner {corner.name}")
    markdown_path, csv_path = report_paths(corner.name)
    found = {cell: results.path(corner.name, cell) for cell in listed}
    return write_report(corner, found, markdown_path, csv_path, command)


# UPDATE

def missing_reports(corner_names):
    missing = [f"{proof.report_path(name)}: no built proof report; run make proof"
               for name in corner_names if not proof.report_path(name).is_file()]
    return missing + [f"{path}: no built leakage report; run make lib"
                      for name in corner_names for path in report_paths(name) if not path.is_file()]


def update_reports(corner_names, missing=()):
    """Copy the proof and leakage reports of every corner named to reports/.

    Every file, and every file named missing by the caller, must be built before any is copied.
    """
    missing = missing_reports(corner_names) + list(missing)
    if missing:
        raise LeakageError("; ".join(missing))
    copied = []
    for name, report in zip(corner_names, proof.update_report(corner_names)):
        copied.append((name, report))
        copied += results.copy_built([(name, built, committed)
                                      for built, committed in zip(report_paths(name), committed_paths(name))],
                                     [], LeakageError)
    return copied
