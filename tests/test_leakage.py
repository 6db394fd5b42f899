import copy
import csv
import json
import re
from pathlib import Path

import pytest

from stackleak import (bench, block_proof, cli, config, kit, leakage, liberty, playback, proof, results, settle_proof,
                       table_study)
from stackleak.leakage import LeakageError
from stackleak.results import ResultsError

CASES = Path(__file__).resolve().parent / "cases"
NAND3_FILE = CASES / "liberty_nand3_tt.json"
NAND3 = "sg13g2_nand3_1"
INV = "sg13g2_inv_1"
TT = "tt_1p20V_27C"
COMMAND = "python -m stackleak.cli lib --corner tt_1p20V_27C -j 3"


def nand3():
    return json.loads(NAND3_FILE.read_text())


def restate(state, channel, igs, igd, igb, junction, vdd=1.2):
    """Give a state these parts in A, with the total, power and gate ratio that follow from them."""
    state["components"] = {"channel": channel, "igs": igs, "igd": igd, "igb": igb, "junction": junction}
    state["leakage_a"] = channel + igs + igd + igb + junction
    state["leakage_w"] = vdd * state["leakage_a"]
    state["gate_ratio"] = (igs + igd + igb) / state["leakage_a"]


def state_of(data, label):
    return next(state for state in data["states"] if state["label"] == label)


def inverter():
    """Two-state inverter results made from the first two nand3 states."""
    data = nand3()
    data.update(cell=INV, inputs=["A"], internal_nets=["Y"], devices=["XP0", "XN0"])
    data["states"] = copy.deepcopy(data["states"][:2])
    for bit, state in zip("01", data["states"]):
        state.update(label=bit, inputs={"A": int(bit)}, nodes={"Y": 0.0 if bit == "1" else 1.2},
                     i_inputs={"A": 0.0})
        state["currents"] = {device: state["currents"][device] for device in data["devices"]}
    return data


def read_csv(path):
    return list(csv.DictReader(path.read_text().splitlines()))


def markdown_rows(path):
    """{(cell, when): [figures]} from the tables of a Markdown report."""
    found, cell = {}, None
    for line in path.read_text().splitlines():
        if line.startswith("## "):
            cell = line[3:]
        elif line.startswith("| `"):
            fields = [field.strip().strip("`") for field in line.strip("|").split("|")]
            found[(cell, fields[0])] = fields[1:]
    return found


@pytest.fixture()
def build(build, monkeypatch):
    """The shared build folder, with nand3 and the inverter made from it as the characterised cells."""
    monkeypatch.setattr(config, "characterised", lambda data=None: {TT: [NAND3, INV]})
    return build


def write(tmp_path, cells):
    return leakage.write_report(TT, cells, tmp_path / "leakage.md", tmp_path / "leakage.csv", COMMAND)


# RANKS AND ORDERS

@pytest.mark.parametrize("totals, expected", [((1e-12, 2e-12), {"0": 1, "1": 2}),
                                              ((2e-12, 1e-12), {"0": 2, "1": 1})])
def test_rank_one_is_the_least_total_in_either_order(totals, expected):
    states = [{"label": label, "leakage_w": total} for label, total in zip("01", totals)]
    assert leakage.ranks(states) == expected
    assert leakage.ranks(states[::-1]) == expected


def test_exact_tie_is_ranked_in_label_order():
    states = [{"label": label, "leakage_w": 5e-12} for label in ("11", "01", "10")]
    states.append({"label": "00", "leakage_w": 7e-12})
    assert leakage.ranks(states) == {"01": 1, "10": 2, "11": 3, "00": 4}


@pytest.mark.parametrize("least, largest", [("000", "111"), ("111", "000")])
def test_least_state_and_spread_in_either_order(least, largest):
    data = nand3()
    restate(state_of(data, least), 2e-12, 1e-12, 1e-12, 0.0, 1e-12)        # 6 pW
    restate(state_of(data, largest), 144e-12, 2e-12, 2e-12, 0.0, 2e-12)    # 180 pW, 30 times the least
    found = leakage.summary(data)
    assert found["least"] == least
    assert found["least_pW"] == "6"
    assert found["spread"] == pytest.approx(30.0, rel=1e-12)


def test_tie_for_least_names_the_lower_label():
    data = nand3()
    for label in ("110", "011"):
        restate(state_of(data, label), 2e-12, 1e-12, 1e-12, 0.0, 1e-12)
    assert leakage.summary(data)["least"] == "011"


@pytest.mark.parametrize("first, second", [("000", "001"), ("001", "000")])
def test_gate_order_is_least_first_in_either_order(first, second):
    data = nand3()
    restate(state_of(data, first), 30e-12, 0.5e-12, 0.25e-12, 0.25e-12, 0.0)     # 1 pA of gate current
    restate(state_of(data, second), 1e-12, 1e-12, 0.5e-12, 0.5e-12, 0.0)        # 2 pA
    order = leakage.gate_order(data["states"])
    assert order[:2] == [first, second]
    assert order[2:] == ["010", "011", "100", "101", "110", "111"]        # 4 pA each, so label order


# CSV AND MARKDOWN

def test_csv_header_and_one_row_per_state(tmp_path):
    _, table = write(tmp_path, {NAND3: NAND3_FILE, INV: inverter()})
    lines = table.read_text().splitlines()
    assert lines[0] == "cell,when,total_pW,channel_pA,igs_pA,igd_pA,igb_pA,junction_pA,gate_ratio,rank"
    rows = read_csv(table)
    assert [(row["cell"], row["when"]) for row in rows] == (
        [(NAND3, liberty.when_of(["A", "B", "C"], state["label"])) for state in nand3()["states"]]
        + [(INV, "!A"), (INV, "A")])
    assert len(lines) == 1 + 8 + 2           # the header and the rows, no comment line


def test_one_row_against_a_hand_reading(tmp_path):
    data = nand3()
    restate(state_of(data, "011"), 12.5e-12, 6e-12, 3.5e-12, 2e-12, 1e-12)
    _, table = write(tmp_path, {NAND3: data})
    row = next(row for row in read_csv(table) if row["when"] == "!A&B&C")
    # 25 pA at 1.2 V is 30 pW, which falls after 000 (12 pW) and 001 (24 pW) of the case file.
    # The gate parts are 11.5 pA, so the ratio is 11.5 / 25.
    assert row == {"cell": NAND3, "when": "!A&B&C", "total_pW": "30", "channel_pA": "12.5", "igs_pA": "6",
                   "igd_pA": "3.5", "igb_pA": "2", "junction_pA": "1", "gate_ratio": "0.46", "rank": "3"}


def test_markdown_and_csv_agree(tmp_path):
    markdown, table = write(tmp_path, {NAND3: NAND3_FILE, INV: inverter()})
    shown = markdown_rows(markdown)
    rows = read_csv(table)
    assert len(shown) == len(rows) == 10
    for row in rows:
        assert shown[(row["cell"], row["when"])] == [row[column] for column in leakage.HEADER[2:]]


def test_markdown_lists_least_spread_and_gate_order(tmp_path):
    markdown, _ = write(tmp_path, {NAND3: NAND3_FILE})
    text = markdown.read_text()
    # The case file runs from 12 pW at 000 to 108 pW at 111, with 4 pA of gate current in every state.
    assert "The least leakage is 12 pW at `!A&!B&!C`. The largest total is 9 times the least." in text
    assert ("By gate leakage, least first: `!A&!B&!C`, `!A&!B&C`, `!A&B&!C`, `!A&B&C`, `A&!B&!C`, `A&!B&C`, "
            "`A&B&!C`, `A&B&C`.") in text


def test_markdown_tables_align_every_column(tmp_path):
    markdown, _ = write(tmp_path, {NAND3: NAND3_FILE, INV: inverter()})
    lines = markdown.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith("| when |")]
    assert len(starts) == 2
    for start, count in zip(starts, (8, 2)):
        header, rule, *rows = lines[start:start + 2 + count]
        assert header.count("|") == 10
        assert rule == "|---|" + "---:|" * 8
        assert [row.count("|") for row in rows] == [10] * count
        assert lines[start + 2 + count] == ""


def test_total_is_the_liberty_value(tmp_path):
    data = nand3()
    restate(state_of(data, "010"), 100.1234567e-12, 3e-12, 1e-12, 0.0, 0.0)
    restate(state_of(data, "101"), 1.0000005e-12, 0.0, 0.0, 0.0, 0.0)
    library = liberty.write_library(TT, {NAND3: data}, tmp_path / "nand3.lib", readers=False)
    values = dict(re.findall(r'when : "([^"]*)";\s*value : ([^;]*);', library.read_text()))
    _, table = write(tmp_path, {NAND3: data})
    rows = read_csv(table)
    assert {row["when"]: row["total_pW"] for row in rows} == values
    assert values["!A&B&!C"] == "124.948" and values["A&!B&C"] == "1.2"


# INPUT ERRORS

def test_missing_result_file_fails_naming_it(tmp_path):
    absent = tmp_path / "sg13g2_nand3_1.json"
    with pytest.raises(ResultsError, match=f"{re.escape(str(absent))}: result file is missing"):
        write(tmp_path, {NAND3: absent})
    assert not (tmp_path / "leakage.md").exists() and not (tmp_path / "leakage.csv").exists()


def test_garbled_result_file_fails_naming_it(tmp_path):
    with pytest.raises(ResultsError, match="proof_model_garbled.json: garbled JSON"):
        write(tmp_path, {NAND3: CASES / "proof_model_garbled.json"})
    assert list(tmp_path.iterdir()) == []


def test_no_cells_fails(tmp_path):
    with pytest.raises(LeakageError, match="no cells to report for corner tt_1p20V_27C"):
        write(tmp_path, {})


# BUILD AND UPDATE

def test_report_is_built_under_build_and_names_command_and_commit(build):
    results.write(nand3(), results.path(TT, NAND3))
    results.write(inverter(), results.path(TT, INV))
    markdown, table = leakage.build_report(TT, COMMAND)
    assert (markdown, table) == (build / "reports" / f"leakage_{TT}.md", build / "reports" / f"leakage_{TT}.csv")
    assert markdown.read_text().startswith(f"# Standby leakage at {TT}\n")
    footer = rf"Written by `{re.escape(COMMAND)}` at commit [0-9a-f]+( with uncommitted changes)?\."
    assert re.fullmatch(footer, markdown.read_text().splitlines()[-1])
    # the command and commit of the CSV are in the Markdown report alone
    assert "The last line of this report names the command and commit that wrote both." in markdown.read_text()
    assert not any(line.startswith("#") for line in table.read_text().splitlines())


def test_report_update_copies_nothing_while_a_leakage_file_is_missing(build, tmp_path, capsys):
    built_proof = proof.report_path(TT)
    built_markdown, built_table = leakage.report_paths(TT)
    built_proof.parent.mkdir(parents=True)
    built_proof.write_text("proof report\n")
    built_markdown.write_text("leakage report\n")
    for path in [*settle_proof.report_paths(TT), playback.report_path(TT), *kit.paths(TT),
                 *block_proof.default_reports(TT, "every"), table_study.report_path(TT), bench.report_path(TT)]:
        path.write_text(f"{path.name}\n")
    assert cli.main(["report-update", "--corner", TT]) == 2
    err = capsys.readouterr().err
    assert f"{built_table}: no built leakage report; run make lib" in err
    assert "leakage_tt_1p20V_27C.md" not in err and "proof_" not in err and "settling_" not in err
    assert "playback_" not in err and "kit_" not in err and "cmp4_" not in err and "speed_" not in err
    assert not (tmp_path / "reports").exists()

    built_table.write_text("cell,when\n")
    assert cli.main(["report-update", "--corner", TT]) == 0
    copied = tmp_path / "reports"
    assert (copied / f"proof_{TT}.md").read_text() == "proof report\n"
    assert (copied / f"leakage_{TT}.md").read_text() == "leakage report\n"
    assert (copied / f"leakage_{TT}.csv").read_text() == "cell,when\n"
    assert (copied / f"settling_{TT}.csv").read_text() == f"settling_{TT}.csv\n"


def test_report_update_copies_nothing_while_a_settling_file_is_missing(build, tmp_path, capsys):
    proof.report_path(TT).parent.mkdir(parents=True)
    proof.report_path(TT).write_text("proof report\n")
    for path in leakage.report_paths(TT):
        path.write_text(f"{path.name}\n")
    markdown, table = settle_proof.report_paths(TT)
    markdown.write_text("settling report\n")
    assert cli.main(["report-update", "--corner", TT]) == 2
    err = capsys.readouterr().err
    assert f"{table}: no built settling report; run make proof" in err and "leakage_" not in err
    assert not (tmp_path / "reports").exists()
