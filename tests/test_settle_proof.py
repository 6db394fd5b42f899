import copy
import csv
import shutil
import tomllib
from pathlib import Path

import pytest

from stackleak import config, proof, results, waveform
from stackleak import settle_proof as settle
from stackleak import settle_proof
from stackleak import settle as model_settle
from test_proof import PACKAGE, import_graph, reached

CASES = Path(__file__).parent / "cases"
RUNS = config.build_dir() / "runs" / "test_settle_proof"
TT = "tt_1p20V_27C"
S1 = settle.Transition("sg13g2_a21oi_1", ("A2",), "011", "001")


@pytest.fixture(scope="module")
def a21oi_ports():
    return proof.cell_ports("sg13g2_a21oi_1")


@pytest.fixture(scope="module")
def s1(a21oi_ports):
    return settle.run_transition(a21oi_ports, config.corner(TT), S1, RUNS / "s1")


def copy_run(s1, tmp_path):
    target = tmp_path / "run"
    shutil.copytree(s1.run_dir, target)
    return target


def read_copy(folder, ports, s1):
    return settle.read_run(folder, ports, settle.cell_nets(ports), S1, 1.2, s1.span)


# DECK

def test_deck_holds_tolerances_and_edge_points(a21oi_ports):
    deck = settle.render_deck(a21oi_ports, config.corner(TT), S1, settle.REFERENCE_TOLERANCES, 1e-6)
    lines = deck.splitlines()
    assert lines[0] == "* stackleak cell settling: sg13g2_a21oi_1 A2 011 to 001 at tt_1p20V_27C"
    assert ".options reltol=1e-07 abstol=1e-15 vntol=1e-10 gmin=1e-15" in lines
    assert "Vin_A1 A1 0 dc 0" in lines and "Vin_B1 B1 0 dc 1.2" in lines
    assert ("Vin_A2 A2 0 dc 0 pwl(0 1.2 1e-10 1.2 1.05e-10 1.08 1.1e-10 0.96 1.15e-10 0.84 1.2e-10 0.72 "
            "1.25e-10 0.6 1.3e-10 0.48 1.35e-10 0.36 1.4e-10 0.24 1.45e-10 0.12 1.5e-10 0)") in lines
    assert lines.index("set num_threads=1") < lines.index("op") < lines.index("tran 6.66666666667e-11 1e-06")
    assert "save v(A1) v(A2) v(B1) v(Y) v(xcell.net1) v(xcell.net2)" in lines

    tight = settle.render_deck(a21oi_ports, config.corner(TT), S1, proof.Tolerances(1e-8, 1e-16, 1e-11), 1e-4,
                               edge_step=2.5e-12)
    assert ".options reltol=1e-08 abstol=1e-16 vntol=1e-11 gmin=1e-15" in tight.splitlines()
    assert "1.025e-10 1.14 1.05e-10 1.08" in tight and "tran 6.66666666667e-09 0.0001" in tight
    with pytest.raises(settle.SettleProofError, match="edge step 3e-12 s does not divide"):
        settle.render_deck(a21oi_ports, config.corner(TT), S1, settle.REFERENCE_TOLERANCES, 1e-6, edge_step=3e-12)


def test_edge_step_of_the_whole_edge_ramps_in_one_segment():
    points = settle.edge_points(1.2, 0.0, 50e-12)
    assert [volts for _, volts in points] == [1.2, 1.2, 0.0]
    assert [time for time, _ in points] == pytest.approx([0.0, 100e-12, 150e-12], rel=1e-12)
    with pytest.raises(settle.SettleProofError, match="edge step 1.01e-10 s does not divide the 5e-11 s edge"):
        settle.edge_points(1.2, 0.0, 101e-12)


def test_three_input_cell_has_24_transitions_in_order():
    found = settle.transitions(["A", "B", "C"], "sg13g2_nand3_1")
    assert len(found) == 24 == len(set(found))
    assert [(item.pins, item.before, item.after) for item in found[:4]] == [
        (("A",), "000", "100"), (("B",), "000", "010"), (("C",), "000", "001"), (("A",), "001", "101")]
    assert [(item.pins, item.before, item.after) for item in found[-3:]] == [
        (("A",), "111", "011"), (("B",), "111", "101"), (("C",), "111", "110")]
    assert str(found[-3]) == "sg13g2_nand3_1 A 111 to 011"


def test_change_of_several_inputs_ramps_them_together(tmp_path):
    ports = proof.cell_ports("sg13g2_nand3_1")
    transition = settle.change("sg13g2_nand3_1", ports.inputs, "111", "000")
    assert transition.pins == ("A", "B", "C") and str(transition) == "sg13g2_nand3_1 A+B+C 111 to 000"
    deck = settle.render_deck(ports, config.corner(TT), transition, settle.REFERENCE_TOLERANCES, 1e-6).splitlines()
    ramps = [line for line in deck if line.startswith("Vin_") and " pwl(0 1.2 1e-10 1.2 " in line]
    assert len(ramps) == 3 and all(line.endswith(" 1.5e-10 0)") for line in ramps)
    with pytest.raises(settle.SettleProofError, match="sg13g2_nand3_1: 101 to 101 changes no input"):
        settle.change("sg13g2_nand3_1", ports.inputs, "101", "101")
    with pytest.raises(settle.SettleProofError, match="sg13g2_nand3_1: '10' is not a state of A B C"):
        settle.change("sg13g2_nand3_1", ports.inputs, "10", "101")


# RUN OUTPUT

def test_garbled_raw_fails(s1, a21oi_ports, tmp_path):
    run = copy_run(s1, tmp_path)
    shutil.copy(CASES / "settle_garbled.raw", run / settle.TRAN_RAW)
    with pytest.raises(settle.SettleProofError,
                       match=r"^sg13g2_a21oi_1 A2 011 to 001: cannot read .*tran.raw: .*garbled variable line"):
        read_copy(run, a21oi_ports, s1)


def test_truncated_raw_fails(s1, a21oi_ports, tmp_path):
    run = copy_run(s1, tmp_path)
    path = run / settle.TRAN_RAW
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(settle.SettleProofError,
                       match=r"^sg13g2_a21oi_1 A2 011 to 001: cannot read .*tran.raw: .*short raw file"):
        read_copy(run, a21oi_ports, s1)


@pytest.mark.parametrize("node, named", [("vsupply_vss#branch", ""), ("xcell.net1", " (net net1)")])
def test_timestep_too_small_fails(s1, a21oi_ports, tmp_path, node, named):
    run = copy_run(s1, tmp_path)
    log = (CASES / "settle_timestep.txt").read_text().replace("vsupply_vss#branch\"", f"{node}\"")
    (run / "ngspice.log").write_text(log)
    with pytest.raises(settle.SettleProofError) as caught:
        read_copy(run, a21oi_ports, s1)
    message = str(caught.value)
    assert message.startswith("sg13g2_a21oi_1 A2 011 to 001: ngspice printed an error")
    assert message.endswith(f'Timestep too small; time = 3.84e-06, timestep = 6.66667e-21: '
                            f'trouble with node "{node}"{named}')


def test_s1_completes_with_net1_below_ground(s1):
    net1 = s1.waveforms["net1"]
    assert list(s1.waveforms) == ["Y", "net1", "net2"]
    assert s1.time[0] == 0.0 and s1.time[-1] == pytest.approx(s1.span)
    assert net1.min() < -0.2
    assert abs(s1.dc_before["net1"]) < 1e-6 and abs(s1.dc_after["net1"]) < 1e-6
    assert abs(net1[-1] - s1.dc_after["net1"]) <= settle.SETTLED * waveform.BAND_FLOOR
    assert s1.span == pytest.approx(1e-4) and s1.tries == 3


# REFERENCE INDEPENDENCE

def test_settle_proof_reaches_no_model_module():
    assert reached(import_graph(PACKAGE), "settle_proof") == {"__init__", "config", "ngspice", "proof", "results",
                                                              "waveform"}


# FIGURES

def net_figure(dc_before, dc_after, peak, t90=None, slope=1e-9):
    band = waveform.band(dc_before, dc_after)
    due = abs(peak - dc_after) >= waveform.DUE
    return {"dc_before_V": dc_before, "dc_after_V": dc_after, "band_V": band, "peak_V": peak, "due": due,
            "t90_s": t90 if due else None, "slope_s_per_V": slope if due else None}


def settling(source, figures, nets=("Y", "net1")):
    """One cell_x change A 01 to 11 with the given {net: figure}."""
    extra = {"stack": {"steps": 10, "rejected": 0}, "ngspice": {"span_s": 1e-6, "tries": 1}}[source]
    data = {"schema": results.SETTLING_SCHEMA, "source": source, "cell": "cell_x", "corner": TT, "vdd": 1.2,
            "temp": 27.0, "inputs": ["A", "B"], "internal_nets": list(nets), "edge_start_s": 100e-12,
            "edge_s": 50e-12,
            "transitions": [{"inputs": ["A"], "from": "01", "to": "11", "wall_s": 1.0, **extra, "nets": figures}]}
    if source == "ngspice":
        data["options"] = {"reltol": 1e-7, "abstol": 1e-15, "vntol": 1e-10, "edge_step_s": 5e-12}
    return results.check_settling(data, "case")


def rows_of(model, reference):
    return {(row["net"], row["figure"]): row for row in settle_proof.compare(settling("stack", model),
                                                                             settling("ngspice", reference))}


def test_t90_just_inside_and_just_past_five_percent():
    reference = {"Y": net_figure(1.2, 0.0, 1.2, 10e-12, -1e-10), "net1": net_figure(0.0, 0.067, -0.4, 40e-6, 3e-3)}
    inside = {"Y": net_figure(1.2, 0.0, 1.2, 10.49e-12, -1e-10), "net1": net_figure(0.0, 0.067, -0.4, 41.9e-6, 3e-3)}
    past = {"Y": net_figure(1.2, 0.0, 1.2, 9.49e-12, -1e-10), "net1": net_figure(0.0, 0.067, -0.4, 42.1e-6, 3e-3)}
    rows = rows_of(inside, reference)
    assert not rows["Y", "t90"]["miss"] and not rows["net1", "t90"]["miss"]
    assert rows["net1", "t90"]["ratio"] == pytest.approx(1.9e-6 / 2e-6)
    rows = rows_of(past, reference)
    assert rows["Y", "t90"]["miss"] and rows["net1", "t90"]["miss"]
    assert rows["Y", "t90"]["error"] == pytest.approx(-0.51e-12)


def test_final_dc_held_to_five_percent_of_the_band():
    # band 6.7 mV, so the final value may move 0.335 mV
    reference = {"Y": net_figure(1.2, 0.0, 1.2, 10e-12), "net1": net_figure(0.0, 0.067, -0.4, 40e-6)}
    model = {"Y": net_figure(1.2, 0.0, 1.2, 10e-12), "net1": net_figure(0.0, 0.06733, -0.4, 40e-6)}
    assert not rows_of(model, reference)["net1", "dc"]["miss"]
    model["net1"] = net_figure(0.0, 0.06734, -0.4, 40e-6)
    row = rows_of(model, reference)["net1", "dc"]
    assert row["miss"] and row["bound"] == pytest.approx(0.335e-3)


@pytest.mark.parametrize("smaller, miss", [(9.4e-3, True), (9.6e-3, False)])
@pytest.mark.parametrize("model_due", [True, False])
def test_due_disagreement_is_a_miss_unless_near_ten_millivolts(smaller, miss, model_due):
    due, short = net_figure(0.0, 0.0, 10.5e-3, 1e-9), net_figure(0.0, 0.0, smaller)
    reference = {"Y": net_figure(1.2, 0.0, 1.2, 10e-12), "net1": short if model_due else due}
    model = {"Y": net_figure(1.2, 0.0, 1.2, 10e-12), "net1": due if model_due else short}
    rows = rows_of(model, reference)
    assert rows["net1", "due"]["miss"] is miss
    assert ("net1", "t90") not in rows


def test_nets_without_a_figure_add_no_row():
    reference = {"Y": net_figure(1.2, 0.0, 1.2, 10e-12), "net1": net_figure(0.0, 0.0, 5e-3)}
    rows = rows_of(dict(reference), reference)
    assert sorted(rows) == [("Y", "dc"), ("Y", "t90")]


def test_rows_name_the_change_and_hold_both_values():
    reference = {"Y": net_figure(1.2, 0.0, 1.2, 10e-12), "net1": net_figure(0.0, 0.0, 10.5e-3, 1e-9)}
    model = {"Y": net_figure(1.2, 0.0, 1.2, 10.2e-12), "net1": net_figure(0.0, 0.0, 9.6e-3)}
    rows = rows_of(model, reference)
    assert sorted(rows) == [("Y", "dc"), ("Y", "t90"), ("net1", "due")]
    assert all(row["cell"] == "cell_x" and row["change"] == "cell_x A 01 to 11" for row in rows.values())
    t90 = rows["Y", "t90"]
    assert (t90["model"], t90["reference"]) == (10.2e-12, 10e-12)
    assert t90["error"] == pytest.approx(0.2e-12) and t90["bound"] == pytest.approx(0.5e-12)
    due = rows["net1", "due"]
    assert (due["model"], due["reference"]) == (9.6e-3, 10.5e-3)
    assert due["error"] == pytest.approx(-0.9e-3) and due["bound"] == pytest.approx(0.5e-3)
    assert not due["miss"]


def test_worst_row_in_both_orders():
    first = {"ratio": 0.4, "net": "a"}
    second = {"ratio": 0.7, "net": "b"}
    assert settle_proof.worst([first, second])["net"] == "b"
    assert settle_proof.worst([second, first])["net"] == "b"
    assert settle_proof.worst([]) is None


def test_change_missing_from_the_model_fails_naming_it():
    reference = settling("ngspice", {"Y": net_figure(1.2, 0.0, 1.2, 10e-12), "net1": net_figure(0.0, 0.0, 1e-3)})
    model = settling("stack", {"Y": net_figure(1.2, 0.0, 1.2, 10e-12), "net1": net_figure(0.0, 0.0, 1e-3)})
    model["transitions"][0].update({"inputs": ["B"], "from": "00", "to": "01"})
    with pytest.raises(settle_proof.SettleProofError, match="cell_x A 01 to 11: the model results hold no such change"):
        settle_proof.compare(model, reference)


# SELF-CHECK

@pytest.mark.parametrize("tight_t90, miss", [(39.61e-6, False), (39.6e-6, True), (40.4e-6, False), (40.41e-6, True)])
def test_selfcheck_holds_t90_to_one_percent_of_the_tight_run(tight_t90, miss):
    normal = settling("ngspice", {"Y": net_figure(1.2, 0.0, 1.2, 10e-12), "net1": net_figure(0.0, 0.067, -0.4, 40e-6)})
    tight = settling("ngspice", {"Y": net_figure(1.2, 0.0, 1.2, 10e-12),
                                 "net1": net_figure(0.0, 0.067, -0.4, tight_t90)})
    rows = {row["net"]: row for row in settle_proof.compare_runs(normal, tight, "reltol")}
    assert sorted(rows) == ["Y", "net1"]
    row = rows["net1"]
    assert row["figure"] == "t90 (reltol)" and row["change"] == "cell_x A 01 to 11"
    assert row["error"] == pytest.approx(40e-6 - tight_t90)
    assert row["ratio"] == pytest.approx(abs(40e-6 - tight_t90) / (0.01 * tight_t90))
    assert row["miss"] is miss
    assert rows["Y"]["ratio"] == 0.0


def test_selfcheck_change_missing_from_the_normal_run_fails():
    figures = {"Y": net_figure(1.2, 0.0, 1.2, 10e-12), "net1": net_figure(0.0, 0.0, 1e-3)}
    normal, tight = settling("ngspice", dict(figures)), settling("ngspice", dict(figures))
    tight["transitions"][0].update({"inputs": ["B"], "from": "00", "to": "01"})
    with pytest.raises(settle_proof.SettleProofError,
                       match="cell_x B 00 to 01: the normal reference run holds no such change"):
        settle_proof.compare_runs(normal, tight, "reltol")


def test_every_change_proof_fails_on_a_model_that_skipped_a_change(build):
    still = net_figure(0.0, 0.0, 2e-3)
    data = {"schema": results.SETTLING_SCHEMA, "source": "stack", "cell": "sg13g2_inv_1", "corner": TT, "vdd": 1.2,
            "temp": 27.0, "inputs": ["A"], "internal_nets": ["Y"], "edge_start_s": waveform.EDGE_START,
            "edge_s": waveform.EDGE,
            "transitions": [{"inputs": ["A"], "from": "0", "to": "1", "wall_s": 1.0, "steps": 10, "rejected": 0,
                             "nets": {"Y": still}}]}
    results.write_settling(data, results.settling_path(TT, "sg13g2_inv_1", "stack"))
    with pytest.raises(settle.SettleProofError,
                       match=r"sg13g2_inv_1: the model results lack 1 single-input changes, sg13g2_inv_1 A 1 to 0 among"):
        settle.prove_settling(config.corner(TT), ["sg13g2_inv_1"], "test", "every", jobs=1)


def test_model_settling_results_come_from_the_given_results_folder(build, tmp_path):
    given = tmp_path / "results"
    with pytest.raises(results.ResultsError, match=f"^{given / 'settling' / 'stack' / 'sg13g2_inv_1.json'}: "):
        settle_proof.prove_settling(config.corner(TT), ["sg13g2_inv_1"], "pytest", "every", jobs=1,
                                    results_dir=given)


# SAMPLE

def test_sample_of_a_named_cell_is_exactly_its_committed_changes():
    committed = [tuple(entry) for entry in tomllib.loads(config.CONFIG.read_text())["settling"]["sample"]]
    nand3 = [entry for entry in committed if entry[0] == "sg13g2_nand3_1"]
    assert nand3 == [("sg13g2_nand3_1", "111", "000"), ("sg13g2_nand3_1", "000", "100"),
                     ("sg13g2_nand3_1", "100", "000")]
    assert settle_proof.sample_changes(["sg13g2_nand3_1"]) == nand3
    every = list(config.characterised()[TT])
    assert settle_proof.sample_changes(every) == committed


def test_sample_without_a_change_of_the_named_cells_is_an_error(build, monkeypatch):
    with pytest.raises(settle_proof.SettleProofError,
                       match=r"^settling proof: settling\.sample of stackleak\.toml holds no change of cell_x, "
                             r"cell_y, so nothing"):
        settle_proof.sample_changes(["cell_x", "cell_y"])
    # the proof stops on it before it reads a result or runs ngspice, with or without the self-check
    monkeypatch.setattr(config, "settling_changes", lambda kind: [("sg13g2_inv_1", "1", "0")])
    for which, selfcheck in (("sample", False), ("sample", True), ("every", True)):
        with pytest.raises(settle_proof.SettleProofError, match="holds no change of sg13g2_nand3_1"):
            settle_proof.prove_settling(config.corner(TT), ["sg13g2_nand3_1"], "pytest", which, jobs=1,
                                        selfcheck=selfcheck)
    assert not (build / "runs").exists()


# REPORT

def two_changes():
    """cell_x with A 01 to 11 (net1 35 us) and then B 01 to 00 (net1 40 us)."""
    data = settling("stack", {"Y": net_figure(1.2, 0.0, 1.2, 10e-12), "net1": net_figure(0.0, 0.067, -0.4, 35e-6)})
    second = copy.deepcopy(data["transitions"][0])
    second.update({"inputs": ["B"], "from": "01", "to": "00"})
    second["nets"]["net1"] = net_figure(0.0, 0.067, -0.4, 40e-6)
    second["nets"]["Y"] = net_figure(1.2, 0.0, 1.2, 12e-12)
    data["transitions"].append(second)
    return results.check_settling(data, "case")


def test_longest_settling_row_gives_the_time_change_and_net():
    text = settle_proof.markdown_text(config.corner(TT), {"cell_x": two_changes()}, {}, [], [], [],
                                      "Written by `pytest` at commit here.", "every")
    lines = text.splitlines()
    table = lines[lines.index("## Longest settling") + 2:]
    assert table[:3] == ["| cell | t90 | change | net |", "|---|---:|---|---|",
                         "| cell_x | 40 us | cell_x B 01 to 00 | net1 |"]
    assert lines[-1] == "Written by `pytest` at commit here."


def test_csv_is_its_header_and_rows_only():
    lines = settle_proof.csv_text({"cell_x": two_changes()}).splitlines()
    assert lines[0] == ",".join(settle_proof.HEADER)
    rows = list(csv.DictReader(lines))
    assert [(row["input"], row["from"], row["to"], row["net"], row["t90_s"]) for row in rows] == [
        ("A", "01", "11", "Y", "1e-11"), ("A", "01", "11", "net1", "3.5e-05"),
        ("B", "01", "00", "Y", "1.2e-11"), ("B", "01", "00", "net1", "4e-05")]
    assert not any(line.startswith("#") for line in lines)
    # the command and commit are in the Markdown report instead, on its last line
    text = settle_proof.markdown_text(config.corner(TT), {"cell_x": two_changes()}, {}, [], [], [],
                                      "Written by `pytest` at commit here.", "every")
    assert "The last line of this report names the command and commit that wrote both." in text
    assert text.splitlines()[-1] == "Written by `pytest` at commit here."


# RAW FILES

@pytest.fixture(scope="module")
def inv_tables(cell_tables):
    """inv_1 and its tables, taken before a test moves the build folder away from them."""
    cells, found = cell_tables(["sg13g2_inv_1"], config.corner(TT))
    return cells["sg13g2_inv_1"], found


def test_raw_files_stay_only_for_a_missed_change_and_results_come_from_the_given_folder(inv_tables, build,
                                                                                        tmp_path):
    # inv_1 both ways, with the model's t90 of 0 to 1 raised 20 % so that change misses
    corner = config.corner(TT)
    cell, found = inv_tables
    model = model_settle.settle_cell(cell, found, corner, [model_settle.change_of(cell, "0", "1"),
                                                            model_settle.change_of(cell, "1", "0")])
    model["transitions"][0]["nets"]["Y"]["t90_s"] *= 1.2
    given = tmp_path / "results"
    results.write_settling(model, results.settling_path(TT, cell.name, "stack", given / "settling"))
    runs = tmp_path / "runs"
    stale = runs / "reference" / cell.name / "1_to_0" / "10ms"
    stale.mkdir(parents=True)
    (stale / settle.TRAN_RAW).write_text("left by an earlier proof\n")

    lines = []
    status = settle.prove_settling(corner, [cell.name], "pytest", "every", jobs=2, runs=runs, selfcheck=False,
                                   partial=True, results_dir=given, report=lines.append)
    assert status == 1
    assert "1 missed, raw files kept for 1 changes" in lines[0]
    assert lines[1].startswith(f"settling proof {TT}: miss, t90 sg13g2_inv_1 A 0 to 1 Y: ")

    missed, passed = runs / "reference" / cell.name / "0_to_1", runs / "reference" / cell.name / "1_to_0"
    assert sorted(path.name for path in missed.glob("*/*.raw")) == [settle.OP_RAW, settle.TRAN_RAW]
    assert not list(passed.glob("*/*.raw"))
    assert {path.name for path in passed.glob("*/*")} == {".spiceinit", "deck.sp", "ngspice.log"}
    # the reference results are written beside the model results that were read, none under build/
    reference = results.read_settling(results.settling_path(TT, cell.name, "ngspice", given / "settling"),
                                      cell.name, corner, "ngspice")
    assert [(change["from"], change["to"]) for change in reference["transitions"]] == [("0", "1"), ("1", "0")]
    assert not (build / "results").exists()
