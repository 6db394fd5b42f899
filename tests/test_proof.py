import ast
import dataclasses
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from stackleak import config, proof, results, stack
from stackleak.ngspice import SpiceError, check_log, read_raw, render, run_deck

CASES = Path(__file__).parent / "cases"
PACKAGE = Path(proof.__file__).parent
RUNS = config.build_dir() / "runs" / "test_proof"
TT = "tt_1p20V_27C"
NAND3 = "sg13g2_nand3_1"


@pytest.fixture(scope="module")
def nand3():
    return proof.run_reference(NAND3, TT, RUNS / "fixture")


@pytest.fixture()
def nand3_ports():
    return proof.cell_ports(NAND3)


def result(states, vdd=1.2, nets=("Y", "net2"), inputs=("A", "B"), source="ngspice", devices=("XN0", "XP0")):
    """A two-input result with the given {label: (leakage, {net: volts})}, or (leakage, nodes, gate ratio)
    where the gate ratio is not 0.3."""
    data = {
        "cell": "cell_x", "corner": TT, "vdd": vdd, "inputs": list(inputs), "outputs": ["Y"],
        "internal_nets": list(nets), "devices": list(devices), "source": source, "states": [],
    }
    for label, (leakage, nodes, *ratio) in states.items():
        gate = (ratio[0] if ratio else 0.3) * leakage
        state = {"label": label, "inputs": {pin: int(bit) for pin, bit in zip(inputs, label)},
                 "leakage_a": leakage, "nodes": dict(nodes)}
        if source == "stack":
            state["components"] = {**dict.fromkeys(results.COMPONENTS, 0.0), "igs": gate, "channel": leakage - gate}
            state["gate_ratio"] = gate / leakage
        else:
            # signs alternate, as PSP gives them for an NMOS and a PMOS gate carrying current the same way
            state["gate_currents"] = {name: (-1) ** k * gate / len(devices) for k, name in enumerate(devices)}
        data["states"].append(state)
    return data


def model_result(states, **given):
    return result(states, source="stack", **given)


def one_figure(model, reference, figure, bounds=proof.STATE_BOUNDS, vdd=1.2):
    """Compare a single leakage, net2 or gate ratio value; the other figures are equal on both sides."""
    nodes = {"Y": 1.2, "net2": 0.5}
    if figure == "leakage":
        ours = model_result({"00": (model, nodes)}, vdd=vdd)
        theirs = result({"00": (reference, nodes)}, vdd=vdd)
    elif figure == "node":
        ours = model_result({"00": (1e-10, {"Y": 1.2, "net2": model})}, vdd=vdd)
        theirs = result({"00": (1e-10, {"Y": 1.2, "net2": reference})}, vdd=vdd)
    else:
        ours = model_result({"00": (1e-10, nodes, model)}, vdd=vdd)
        theirs = result({"00": (1e-10, nodes, reference)}, vdd=vdd)
    rows = proof.compare(ours, theirs, bounds)
    (row,) = [row for row in rows if row["figure"] == figure and row["net"] in (None, "net2")]
    return row


# LEAKAGE DEFINITION

def test_leakage_is_vdd_current_plus_high_inputs():
    kit = config.kit_root()
    deck = "\n".join([
        "* nand3 state 011 for the leakage definition",
        ".lib cornerMOSlv.lib mos_tt",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".temp 27",
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-9 gmin=1e-15",
        "vdd vdd 0 dc 1.2",
        "vss vss 0 dc 0",
        "va a 0 dc 0",
        "vb b 0 dc 1.2",
        "vc c 0 dc 1.2",
        "x1 y a b c vdd vss sg13g2_nand3_1",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "op",
        "write hand.raw",
        ".endc",
        ".end",
        "",
    ])
    run = run_deck(deck, RUNS / "hand_sum", outputs=["hand.raw"], label="hand sum")
    vectors = read_raw(run / "hand.raw")

    # ngspice gives a source current flowing into its positive node, so delivered current is its negative
    delivered = {name: -vectors[f"i({name})"][0] for name in ("vdd", "vss", "va", "vb", "vc")}
    volts = {"vdd": 1.2, "vss": 0.0, "va": 0.0, "vb": 1.2, "vc": 1.2}
    by_hand = delivered["vdd"] + delivered["vb"] + delivered["vc"]
    power_by_hand = sum(volts[name] * delivered[name] for name in delivered)

    reference = proof.run_reference(NAND3, TT, RUNS / "hand_sum_reference", labels=["011"])
    (state,) = reference["states"]
    assert state["label"] == "011"
    assert state["leakage_a"] == pytest.approx(by_hand, rel=1e-3)
    assert state["leakage_w"] == pytest.approx(power_by_hand, rel=1e-3)
    assert state["i_inputs"]["A"] == pytest.approx(delivered["va"], rel=1e-3)
    assert 60e-12 < state["leakage_a"] < 100e-12


def test_total_leakage_skips_inputs_held_low():
    currents = {"A": -3e-12, "B": 5e-12, "C": 7e-12}
    assert proof.total_leakage(1e-10, currents, {"A": 0, "B": 1, "C": 1}) == pytest.approx(1.12e-10)
    assert proof.total_leakage(1e-10, currents, {"A": 1, "B": 0, "C": 0}) == pytest.approx(0.97e-10)


# REFERENCE RUNS

def test_reference_holds_every_state_and_node(nand3):
    assert [state["label"] for state in nand3["states"]] == ["000", "001", "010", "011", "100", "101", "110", "111"]
    assert nand3["inputs"] == ["A", "B", "C"] and nand3["outputs"] == ["Y"]
    assert nand3["internal_nets"] == ["Y", "net2", "net3"]
    assert nand3["source"] == "ngspice"
    for state in nand3["states"]:
        assert set(state["nodes"]) == {"Y", "net2", "net3"}
        assert state["leakage_w"] == pytest.approx(1.2 * state["leakage_a"])
    high = {state["label"]: state["nodes"]["Y"] for state in nand3["states"]}
    assert all(value > 1.19 for label, value in high.items() if label != "111")
    assert high["111"] < 0.01


def test_deck_sets_one_thread_before_the_first_analysis(nand3, nand3_ports):
    deck = proof.render_deck(nand3_ports, config.corner(TT), proof.OP_TOLERANCES, ["011", "111"])
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines.index("set num_threads=1") < lines.index("op")
    assert any(line.startswith(".include") and line.endswith("sg13g2_stdcell.spice") for line in lines)
    assert ".lib cornerMOSlv.lib mos_tt" in lines
    assert not re.search(r"@[A-Z_]+@", deck)
    saves = next(line for line in lines if line.startswith("save "))
    assert lines.index(saves) < lines.index("op")
    assert saves.split()[1] == "all"
    assert saves.split()[2:] == [f"@n.xcell.{name}.n{model}[ige]" for name, model in
                                 (("xp0", "sg13_lv_pmos"), ("xp1", "sg13_lv_pmos"), ("xp2", "sg13_lv_pmos"),
                                  ("xn1", "sg13_lv_nmos"), ("xn2", "sg13_lv_nmos"), ("xn0", "sg13_lv_nmos"))]


def test_render_rejects_missing_and_unused_fields():
    with pytest.raises(SpiceError, match="@VDD@"):
        render("V1 a 0 dc @VDD@\n", {}, "deck.sp")
    with pytest.raises(SpiceError, match="TEMP"):
        render("V1 a 0 dc @VDD@\n", {"VDD": 1.2, "TEMP": 27}, "deck.sp")


def copy_run(nand3, tmp_path):
    target = tmp_path / "run"
    shutil.copytree(nand3["run_dir"], target)
    return target


def test_error_line_in_log_fails(nand3, nand3_ports, tmp_path):
    run = copy_run(nand3, tmp_path)
    shutil.copy(CASES / "proof_error.txt", run / "ngspice.log")
    with pytest.raises(proof.ProofError, match="sg13g2_nand3_1: ngspice printed an error"):
        proof.read_run(run, nand3_ports, results.labels(nand3_ports.inputs), 1.2)


def test_missing_log_fails(nand3, nand3_ports, tmp_path):
    run = copy_run(nand3, tmp_path)
    (run / "ngspice.log").unlink()
    with pytest.raises(proof.ProofError, match="ngspice.log is missing"):
        proof.read_run(run, nand3_ports, results.labels(nand3_ports.inputs), 1.2)


def test_run_folder_check_names_short_and_missing_outputs(nand3, tmp_path):
    run = copy_run(nand3, tmp_path)
    check_log(run, "nand3 run", outputs=["state_000.raw"])
    (run / "state_000.raw").write_bytes(b"")
    with pytest.raises(SpiceError, match=r"nand3 run: output .*state_000.raw is short \(0 bytes\)"):
        check_log(run, "nand3 run", outputs=["state_000.raw"])
    with pytest.raises(SpiceError, match=r"nand3 run: output .*state_999.raw is missing"):
        check_log(run, "nand3 run", outputs=["state_999.raw"])
    with pytest.raises(SpiceError, match=r"nand3 run: ngspice exited with 1 in .* \(see ngspice.log\)"):
        check_log(run, "nand3 run", returncode=1)


def test_run_folder_check_takes_the_first_error_line(nand3, tmp_path):
    run = copy_run(nand3, tmp_path)
    shutil.copy(CASES / "proof_error.txt", run / "ngspice.log")
    with pytest.raises(SpiceError, match="printed an error in .*: doAnalyses: iteration limit reached$"):
        check_log(run, "nand3 run")
    with pytest.raises(SpiceError, match="exited with 1 in .*: doAnalyses"):
        check_log(run, "nand3 run", returncode=1)


def test_missing_state_fails(nand3, nand3_ports, tmp_path):
    run = copy_run(nand3, tmp_path)
    (run / "state_011.raw").unlink()
    with pytest.raises(proof.ProofError, match=r"sg13g2_nand3_1 state 011 \(!A&B&C\).*missing"):
        proof.read_run(run, nand3_ports, results.labels(nand3_ports.inputs), 1.2)


def test_truncated_raw_fails(nand3, nand3_ports, tmp_path):
    run = copy_run(nand3, tmp_path)
    path = run / "state_101.raw"
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(proof.ProofError, match="state 101"):
        proof.read_run(run, nand3_ports, results.labels(nand3_ports.inputs), 1.2)


def test_state_with_wrong_inputs_fails(nand3, nand3_ports, tmp_path):
    run = copy_run(nand3, tmp_path)
    shutil.copy(run / "state_011.raw", run / "state_010.raw")
    with pytest.raises(proof.ProofError, match="state 010.*pin C is at 1.2 V"):
        proof.read_run(run, nand3_ports, results.labels(nand3_ports.inputs), 1.2)


def test_raw_without_a_gate_current_fails(nand3_ports):
    # the deck saves the gate current of every device but XN1
    short = dataclasses.replace(nand3_ports, devices=[pair for pair in nand3_ports.devices if pair[0] != "XN1"])
    deck = proof.render_deck(short, config.corner(TT), proof.OP_TOLERANCES, ["111"])
    run = run_deck(deck, RUNS / "no_gate_current", outputs=[proof.raw_name("111")])
    with pytest.raises(proof.ProofError, match=r"nand3 111: .*state_111.raw has no gate current of XN1 "
                                               r"\(@n.xcell.xn1.nsg13_lv_nmos\[ige\]\)"):
        proof.read_state(run / proof.raw_name("111"), nand3_ports, "111", 1.2, "nand3 111")
    read = proof.read_state(run / proof.raw_name("111"), short, "111", 1.2, "nand3 111")
    assert sorted(read["gate_currents"]) == ["XN0", "XN2", "XP0", "XP1", "XP2"]


def test_unknown_state_is_refused():
    with pytest.raises(proof.ProofError, match="no such state 0111"):
        proof.run_reference(NAND3, TT, RUNS / "unknown_state", labels=["0111"])


# PORTS

def test_ports_come_from_card_and_lef():
    ports = proof.cell_ports("good_nand2", CASES / "proof_cells.spice", CASES / "proof_cells.lef")
    assert ports.pins == ["Y", "A", "B", "VDD", "VSS"]
    assert ports.inputs == ["A", "B"] and ports.outputs == ["Y"]
    wrapped = proof.cell_ports("wrapped_nand2", CASES / "proof_cells.spice", CASES / "proof_cells.lef")
    assert wrapped.pins == ["Y", "A", "B", "VDD", "VSS"]


@pytest.mark.parametrize("cell, message", [
    ("no_direction", "no DIRECTION for pin B"),
    ("no_ground", "no VSS pin"),
    ("twice", "2 .subckt cards"),
    ("absent_cell", "no .subckt card for cell absent_cell"),
])
def test_bad_ports_fail(cell, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.cell_ports(cell, CASES / "proof_cells.spice", CASES / "proof_cells.lef")


def test_devices_come_from_the_subckt_body():
    devices = proof.subckt_devices("good_nand2", CASES / "proof_cells.spice")
    assert devices == [("XP0", "sg13_lv_pmos")]
    continued = proof.subckt_devices("continued_inv", CASES / "proof_cells.spice")
    assert continued == [("XP0", "sg13_lv_pmos"), ("XN0", "sg13_lv_nmos")]


@pytest.mark.parametrize("cell, message", [
    ("resistor_load", r"proof_cells.spice:\d+: element R0 of resistor_load is not a subcircuit instance"),
    ("repeated_name", "cell repeated_name names xn0 twice"),
    ("no_devices", "cell no_devices has no devices"),
    ("absent_cell", "no .subckt card for cell absent_cell"),
])
def test_bad_devices_fail(cell, message):
    with pytest.raises(proof.ProofError, match=message):
        proof.subckt_devices(cell, CASES / "proof_cells.spice")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(config.ConfigError, match="not found"):
        proof.cell_ports(NAND3)


# RESULT FILES

def test_reference_passes_the_result_check(nand3):
    results.check(nand3, "reference", NAND3, config.corner(TT), "ngspice")


def test_partial_reference_is_written_and_checked(tmp_path):
    reference = proof.run_reference(NAND3, TT, RUNS / "partial", proof.TIGHT_TOLERANCES, ["000", "111"], "tight")
    assert [state["label"] for state in reference["states"]] == ["000", "111"]
    written = json.loads((Path(reference["run_dir"]) / "reference.json").read_text())
    assert written == reference
    results.check(written, "tight", NAND3, config.corner(TT), "ngspice", partial=True)
    with pytest.raises(results.ResultsError, match="2 states where 3 inputs need 8"):
        results.check(written, "tight", NAND3, config.corner(TT), "ngspice")


# BOUNDS

def assert_edges(reference, bound, figure):
    """Just inside the bound passes and just past it misses, on both sides of the reference."""
    for sign in (1, -1):
        assert one_figure(reference + sign * 0.999 * bound, reference, figure)["passed"]
        assert not one_figure(reference + sign * 1.001 * bound, reference, figure)["passed"]


@pytest.mark.parametrize("reference", [1e-9, 300e-12])
def test_leakage_five_percent(reference):
    bound = 0.05 * reference
    assert_edges(reference, bound, "leakage")


@pytest.mark.parametrize("reference", [100e-12, 199e-12])
def test_leakage_ten_picoamp_floor(reference):
    assert one_figure(reference + 9.99e-12, reference, "leakage")["passed"]
    assert not one_figure(reference + 10.01e-12, reference, "leakage")["passed"]
    assert one_figure(reference - 9.99e-12, reference, "leakage")["passed"]
    assert not one_figure(reference - 10.01e-12, reference, "leakage")["passed"]


def test_leakage_bound_switches_at_two_hundred_picoamp():
    assert proof.leakage_bound(199e-12) == pytest.approx(10e-12)
    assert proof.leakage_bound(201e-12) == pytest.approx(10.05e-12)


@pytest.mark.parametrize("reference", [0.1, 1.1])
def test_node_five_percent_of_rail_distance(reference):
    bound = 0.05 * 0.1
    assert_edges(reference, bound, "node")


@pytest.mark.parametrize("reference", [0.5e-3, 1.2 - 0.5e-3])
def test_node_fifty_microvolt_near_rail(reference):
    assert one_figure(reference + 49.9e-6, reference, "node")["passed"]
    assert not one_figure(reference + 50.1e-6, reference, "node")["passed"]
    assert one_figure(reference - 49.9e-6, reference, "node")["passed"]
    assert not one_figure(reference - 50.1e-6, reference, "node")["passed"]


@pytest.mark.parametrize("rail", [0.0, 1.2])
def test_node_one_millivolt_threshold(rail):
    side = 1 if rail == 0.0 else -1
    error = 50.3e-6
    inside = rail + side * 0.999e-3           # bound 50 uV
    outside = rail + side * 1.01e-3           # bound 50.5 uV
    assert not one_figure(inside + error, inside, "node")["passed"]
    assert one_figure(outside + error, outside, "node")["passed"]


def test_selfcheck_bounds():
    bounds = proof.SELFCHECK_BOUNDS
    assert one_figure(100e-12 * 1.00999, 100e-12, "leakage", bounds)["passed"]
    assert not one_figure(100e-12 * 1.01001, 100e-12, "leakage", bounds)["passed"]
    assert one_figure(0.2 - 1.999e-3, 0.2, "node", bounds)["passed"]
    assert not one_figure(0.2 - 2.001e-3, 0.2, "node", bounds)["passed"]
    assert one_figure(0.5e-3 + 9.9e-6, 0.5e-3, "node", bounds)["passed"]
    assert not one_figure(0.5e-3 + 10.1e-6, 0.5e-3, "node", bounds)["passed"]
    for ratio in (0.3, 0.02):
        assert one_figure(ratio * 1.00999, ratio, "ratio", bounds)["passed"]
        assert not one_figure(ratio * 1.01001, ratio, "ratio", bounds)["passed"]
        assert one_figure(ratio * 0.99001, ratio, "ratio", bounds)["passed"]
        assert not one_figure(ratio * 0.98999, ratio, "ratio", bounds)["passed"]


@pytest.mark.parametrize("reference", [0.3, 0.1])
def test_ratio_five_percent(reference):
    bound = 0.05 * reference
    assert_edges(reference, bound, "ratio")


@pytest.mark.parametrize("reference", [0.02, 0.0999])
def test_ratio_floor_under_one_tenth(reference):
    assert_edges(reference, 0.005, "ratio")


def test_ratio_bound_switches_at_one_tenth():
    assert proof.ratio_bound(0.0999) == pytest.approx(0.005)
    assert proof.ratio_bound(0.12) == pytest.approx(0.006)


def test_ratio_floor_stops_at_small_ratio():
    # The shipped bounds meet at 0.1 (0.005 either way), so a floor of its own shows which one applies.
    bounds = dataclasses.replace(proof.STATE_BOUNDS, ratio_abs=0.02)
    assert proof.ratio_bound(0.1, bounds) == pytest.approx(0.005)
    assert proof.ratio_bound(0.0999, bounds) == pytest.approx(0.02)


def test_reference_ratio_sums_magnitudes():
    # inv_1 with A low: the input source delivers -18.66 pA, and PSP gives the PMOS ige the other sign
    state = {"gate_currents": {"XN0": -0.82e-12, "XP0": 17.84e-12}, "leakage_a": 35.77e-12}
    assert proof.reference_ratio(state) == pytest.approx(18.66 / 35.77)
    assert proof.gate_ratio({"source": "ngspice"}, state) == proof.reference_ratio(state)
    assert proof.gate_ratio({"source": "stack"}, {"gate_ratio": 0.25}) == 0.25
    with pytest.raises(proof.ProofError, match="cell_x: results of source 'other' carry no gate ratio"):
        proof.gate_ratio({"source": "other", "cell": "cell_x"}, state)


def sum_row(offset):
    """The sum figure of one model state whose junction part is offset by the given share of its total."""
    model = model_result({"00": (1e-10, {"Y": 1.2, "net2": 0.5})})
    model["states"][0]["components"]["junction"] = offset * 1e-10
    # a reference total of its own, so that the bound is seen to follow the model's
    (row,) = [row for row in proof.compare(model, result({"00": (1.02e-10, {"Y": 1.2, "net2": 0.5})}))
              if row["figure"] == "sum"]
    return row


def test_sum_one_tenth_percent():
    assert sum_row(0.999e-3)["passed"]
    assert not sum_row(1.001e-3)["passed"]
    assert sum_row(-0.999e-3)["passed"]
    assert not sum_row(-1.001e-3)["passed"]
    assert sum_row(1.001e-3)["bound"] == pytest.approx(1e-13)


def test_sum_is_checked_for_model_results_only():
    reference = result({"00": (1e-10, {"Y": 1.2, "net2": 0.5})})
    assert [row["figure"] for row in proof.compare(reference, reference)] == ["leakage", "node", "node", "ratio"]
    model = model_result({"00": (1e-10, {"Y": 1.2, "net2": 0.5})})
    assert [row["figure"] for row in proof.compare(model, reference)] == ["leakage", "node", "node", "ratio",
                                                                          "sum"]


def test_rail_distance_takes_the_nearer_rail():
    assert proof.rail_distance(0.3, 1.2) == pytest.approx(0.3)
    assert proof.rail_distance(0.9, 1.2) == pytest.approx(0.3)


# WORST PICKS

def test_worst_leakage_either_order():
    first = model_result({"00": (1.06e-9, {"Y": 1.2, "net2": 0.5}), "01": (1.02e-9, {"Y": 1.2, "net2": 0.5})})
    second = model_result({"00": (1.02e-9, {"Y": 1.2, "net2": 0.5}), "01": (1.06e-9, {"Y": 1.2, "net2": 0.5})})
    reference = result({"00": (1e-9, {"Y": 1.2, "net2": 0.5}), "01": (1e-9, {"Y": 1.2, "net2": 0.5})})
    assert proof.worst(proof.compare(first, reference), "leakage")["state"] == "00"
    assert proof.worst(proof.compare(second, reference), "leakage")["state"] == "01"


def test_worst_node_either_order():
    reference = result({"00": (1e-10, {"Y": 1.2, "net2": 0.3}), "01": (1e-10, {"Y": 1.2, "net2": 0.3})})
    first = model_result({"00": (1e-10, {"Y": 1.2, "net2": 0.31}), "01": (1e-10, {"Y": 1.2, "net2": 0.302})})
    second = model_result({"00": (1e-10, {"Y": 1.2, "net2": 0.302}), "01": (1e-10, {"Y": 1.2, "net2": 0.31})})
    assert proof.worst(proof.compare(first, reference), "node")["state"] == "00"
    assert proof.worst(proof.compare(second, reference), "node")["state"] == "01"


def test_worst_node_either_net():
    reference = result({"00": (1e-10, {"Y": 0.6, "net2": 0.6})})
    first = model_result({"00": (1e-10, {"Y": 0.62, "net2": 0.601})})
    second = model_result({"00": (1e-10, {"Y": 0.601, "net2": 0.62})})
    assert proof.worst(proof.compare(first, reference), "node")["net"] == "Y"
    assert proof.worst(proof.compare(second, reference), "node")["net"] == "net2"


@pytest.mark.parametrize("ratios, state", [((0.33, 0.31), "00"), ((0.31, 0.33), "01")])
def test_worst_ratio_either_order(ratios, state):
    nodes = {"Y": 1.2, "net2": 0.5}
    model = model_result({"00": (1e-10, nodes, ratios[0]), "01": (1e-10, nodes, ratios[1])})
    reference = result({"00": (1e-10, nodes), "01": (1e-10, nodes)})
    assert proof.worst(proof.compare(model, reference), "ratio")["state"] == state


@pytest.mark.parametrize("offsets, state", [((2e-4, 1e-4), "00"), ((1e-4, 2e-4), "01")])
def test_worst_sum_either_order(offsets, state):
    nodes = {"Y": 1.2, "net2": 0.5}
    model = model_result({"00": (1e-10, nodes), "01": (1e-10, nodes)})
    for entry, offset in zip(model["states"], offsets):
        entry["components"]["junction"] = offset * 1e-10
    reference = result({"00": (1e-10, nodes), "01": (1e-10, nodes)})
    assert proof.worst(proof.compare(model, reference), "sum")["state"] == state


def test_state_counts():
    reference = result({"00": (1e-9, {"Y": 1.2, "net2": 0.5}), "01": (1e-9, {"Y": 1.2, "net2": 0.5})})
    model = model_result({"00": (1e-9, {"Y": 1.2, "net2": 0.6}), "01": (1e-9, {"Y": 1.2, "net2": 0.5})})
    assert proof.state_counts(proof.compare(model, reference)) == (2, 1, 1)


# STRUCTURE

def test_nets_pair_without_case():
    model = model_result({"00": (1e-10, {"Y": 1.2, "Sb": 0.5})}, nets=("Y", "Sb"))
    reference = result({"00": (1e-10, {"Y": 1.2, "sb": 0.5})}, nets=("Y", "sb"))
    rows = proof.compare(model, reference)
    assert [row["net"] for row in rows if row["figure"] == "node"] == ["Y", "Sb"]
    assert all(row["passed"] for row in rows)


def test_missing_state_in_model_fails():
    model = model_result({"00": (1e-10, {"Y": 1.2, "net2": 0.5})})
    reference = result({"00": (1e-10, {"Y": 1.2, "net2": 0.5}), "01": (1e-10, {"Y": 1.2, "net2": 0.5})})
    with pytest.raises(proof.ProofError, match=r"reference only \['01'\]"):
        proof.compare(model, reference)


def test_missing_net_in_model_fails():
    model = model_result({"00": (1e-10, {"Y": 1.2})}, nets=("Y",))
    reference = result({"00": (1e-10, {"Y": 1.2, "net2": 0.5})})
    with pytest.raises(proof.ProofError, match=r"reference only \['net2'\]"):
        proof.compare(model, reference)


def test_device_lists_must_agree():
    model = model_result({"00": (1e-10, {"Y": 1.2, "net2": 0.5})}, devices=("XN0", "XP1"))
    reference = result({"00": (1e-10, {"Y": 1.2, "net2": 0.5})})
    with pytest.raises(proof.ProofError, match=r"model devices \['XN0', 'XP1'\] differ from the kit netlist's "
                                               r"\['XN0', 'XP0'\]"):
        proof.compare(model, reference)


def test_input_order_must_agree():
    model = model_result({"00": (1e-10, {"Y": 1.2, "net2": 0.5})}, inputs=("B", "A"))
    reference = result({"00": (1e-10, {"Y": 1.2, "net2": 0.5})})
    with pytest.raises(proof.ProofError, match="inputs"):
        proof.compare(model, reference)


# RANKING

def ranked(model, reference):
    """Rank two-input results given as their leakages in pA, in label order 00, 01, 10, 11."""
    nodes = {"Y": 1.2, "net2": 0.5}
    labels = ("00", "01", "10", "11")
    return proof.rank(model_result({label: (value * 1e-12, nodes) for label, value in zip(labels, model)}),
                      result({label: (value * 1e-12, nodes) for label, value in zip(labels, reference)}))


@pytest.mark.parametrize("leakages, least", [((50, 100, 300, 600), "00"), ((600, 300, 100, 50), "11")])
def test_least_state_either_order(leakages, least):
    ranking = ranked(leakages, leakages)
    assert ranking["model_least"] == ranking["reference_least"] == least
    assert ranking["pairs"] == 6 and ranking["misordered"] == [] and ranking["passed"]


@pytest.mark.parametrize("least", [100, 400])
def test_least_state_within_its_bound(least):
    bound = proof.leakage_bound(least * 1e-12) * 1e12
    for gap, passed in ((0.999 * bound, True), (1.001 * bound, False)):
        # the model takes 01 for the least, which the reference puts just above 00
        ranking = ranked((least + 1, least, 2000, 3000), (least, least + gap, 2000, 3000))
        assert (ranking["model_least"], ranking["reference_least"]) == ("01", "00")
        assert ranking["least_passed"] is passed and ranking["passed"] is passed
        assert ranking["misordered"] == []


@pytest.mark.parametrize("above", [True, False])
def test_pair_order_past_both_bounds(above):
    # 01 and 10 have a bound of 10 pA each, so they count as a pair once 20 pA apart
    for gap, pairs, passed in ((20.01, 6, False), (19.99, 5, True)):
        low, high = (100, 100 + gap) if above else (100 + gap, 100)
        reference = (10, low, high, 1000)
        model = (10, high, low, 1000)
        ranking = ranked(model, reference)
        assert ranking["pairs"] == pairs and ranking["passed"] is passed
        assert ranking["least_passed"]


def test_tie_within_the_bound_is_no_miss():
    ranking = ranked((10, 105, 100, 1000), (10, 100, 105, 1000))
    assert ranking["passed"] and ranking["pairs"] == 5 and ranking["misordered"] == []


def test_misordered_pair_beyond_the_bound_is_a_miss():
    ranking = ranked((10, 310, 290, 1000), (10, 100, 300, 1000))
    assert not ranking["passed"] and ranking["least_passed"]
    (pair,) = ranking["misordered"]
    assert pair["states"] == ("01", "10")
    assert proof.ranking_lines(ranking) == ["MISS cell_x order of states 01 and 10 model 310 pA and 290 pA "
                                            "reference 100 pA and 300 pA bound 25 pA"]
    assert proof.ranking_text(ranking) == "least 00 in both, 6 pairs, 1 misordered"


def test_model_tie_of_a_separated_pair_is_a_miss():
    ranking = ranked((10, 200, 200, 1000), (10, 100, 300, 1000))
    assert ranking["pairs"] == 6 and ranking["least_passed"] and not ranking["passed"]
    (pair,) = ranking["misordered"]
    assert pair["states"] == ("01", "10")
    assert proof.ranking_text(ranking) == "least 00 in both, 6 pairs, 1 misordered"


def test_least_state_miss_is_named():
    ranking = ranked((100, 99, 2000, 3000), (100, 111, 2000, 3000))
    assert proof.ranking_lines(ranking) == ["MISS cell_x least-leakage state model 01 reference 00, reference "
                                            "leakage 111 pA against 100 pA bound 10 pA"]
    assert proof.ranking_text(ranking) == ("least 01 in the model and 00 in the reference, outside bound, "
                                           "5 pairs, 0 misordered")


@pytest.mark.parametrize("side", ["model", "reference"])
def test_state_missing_from_either_side_cannot_be_ranked(side):
    nodes = {"Y": 1.2, "net2": 0.5}
    every = {label: (100e-12, nodes) for label in ("00", "01", "10", "11")}
    short = {label: value for label, value in every.items() if label != "10"}
    model = model_result(short if side == "model" else every)
    reference = result(short if side == "reference" else every)
    with pytest.raises(proof.ProofError, match=rf"cell_x state 10 \(A&!B\): missing from the {side}"):
        proof.rank(model, reference)
    with pytest.raises(proof.ProofError, match="missing from the model"):
        proof.rank(model_result(short), result(short))


# RANKING AT THE SLOW CORNER

def test_nand3_order_at_ss_follows_ngspice(nand3, cell_tables):
    ss = config.corner("ss_1p08V_125C")
    cells, found = cell_tables([NAND3], ss)
    model = stack.solve_cell(cells[NAND3], found, ss)
    reference = proof.run_reference(NAND3, ss, RUNS / "ss_ranking")

    ranking = proof.rank(model, reference)
    assert (ranking["model_least"], ranking["reference_least"]) == ("000", "000")
    assert ranking["pairs"] == 20 and ranking["misordered"] == [] and ranking["passed"]

    # Every state in the same order on both sides, not only the pairs set clearly apart
    def order(data):
        return [state["label"] for state in sorted(data["states"], key=lambda state: state["leakage_a"])]

    assert order(model) == order(reference) == ["000", "100", "010", "001", "110", "101", "011", "111"]

    # At 125 °C subthreshold current leads and 000 leaks least, where at tt gate tunnelling leads and
    # 110 does ("Gate Leakage Reduction for Scaled Devices Using Transistor Stacking", Section VI)
    assert order(nand3)[0] == "110"


# GATE CURRENT AGAINST THE INPUT SOURCES

def test_nand3_gate_part_is_its_input_current(nand3, cell_tables):
    # Every gate of nand3 is an input, so the input sources carry all of the gate current.
    cells, found = cell_tables([NAND3], config.corner(TT))
    model = {state["label"]: state for state in stack.solve_cell(cells[NAND3], found, config.corner(TT))["states"]}

    for state in nand3["states"]:
        inputs = sum(abs(current) for current in state["i_inputs"].values())
        gates = sum(abs(current) for current in state["gate_currents"].values())
        ours = results.gate_part(model[state["label"]]["components"])
        assert gates == pytest.approx(inputs, rel=1e-3), state["label"]
        assert ours == pytest.approx(inputs, rel=0.01), state["label"]

    # state 111 from its input-source currents, 64.3 pA of 213.6 pA in all
    (high,) = [state for state in nand3["states"] if state["label"] == "111"]
    current = abs(high["i_inputs"]["A"]) + abs(high["i_inputs"]["B"]) + abs(high["i_inputs"]["C"])
    assert current == pytest.approx(64.3e-12, abs=0.05e-12)
    assert high["leakage_a"] == pytest.approx(213.6e-12, abs=0.05e-12)
    assert proof.reference_ratio(high) == pytest.approx(current / high["leakage_a"], rel=1e-3)
    assert proof.reference_ratio(high) == pytest.approx(0.30, abs=0.005)


# REPORT

def test_miss_line_form():
    row = proof.figure_row(NAND3, "011", "!A&B&C", "leakage", None, 149.1e-12, 76.71e-12, 10e-12)
    assert proof.miss_line(row) == ("MISS sg13g2_nand3_1 state 011 (!A&B&C) leakage model 149.1 pA "
                                    "reference 76.71 pA bound 10 pA")
    row = proof.figure_row(NAND3, "010", "!A&B&!C", "node", "net2", 0.40891, 0.20822, 0.010411)
    assert proof.miss_line(row) == ("MISS sg13g2_nand3_1 state 010 (!A&B&!C) node net2 model 408.91 mV "
                                    "reference 208.22 mV bound 10.41 mV")
    row = proof.figure_row(NAND3, "111", "A&B&C", "ratio", None, 0.3201, 0.3012, 0.01506)
    assert proof.miss_line(row) == ("MISS sg13g2_nand3_1 state 111 (A&B&C) gate ratio model 0.3201 "
                                    "reference 0.3012 bound 0.01506")
    row = proof.figure_row(NAND3, "111", "A&B&C", "sum", None, 213.9e-12, 213.614e-12, 0.213614e-12)
    assert proof.miss_line(row) == ("MISS sg13g2_nand3_1 state 111 (A&B&C) sum of components 213.9 pA "
                                    "model leakage 213.614 pA bound 0.2136 pA")


@pytest.mark.parametrize("error, text", [
    (10e-3, "0.667 at 00, net2 (+10 mV)"),
    (-10e-3, "0.667 at 00, net2 (-10 mV)"),
    (1.001e-3, "0.0667 at 00, net2 (+1 mV)"),
    (0.999e-3, "0.0666 at 00, net2 (+999 µV)"),
    (-0.999e-3, "0.0666 at 00, net2 (-999 µV)"),
])
def test_node_error_is_described_in_millivolt_or_microvolt(error, text):
    row = one_figure(0.3 + error, 0.3, "node")
    assert proof.describe(row) == text


def test_report_columns_name_the_worst_figures():
    same = {"10": (1e-9, {"Y": 1.2, "net2": 0.3}), "11": (1e-9, {"Y": 1.2, "net2": 0.3})}
    reference = result({"00": (1e-9, {"Y": 1.2, "net2": 0.3}), "01": (1e-9, {"Y": 1.2, "net2": 0.3}), **same})
    model = model_result({"00": (1.045e-9, {"Y": 1.2, "net2": 0.302}), "01": (1.04e-9, {"Y": 1.2, "net2": 0.32}, 0.31),
                          **same})
    model["states"][0]["components"]["junction"] = 0.5e-3 * 1.045e-9
    rows = proof.compare(model, reference)
    ranking = proof.rank(model, reference)
    text = proof.report_text(config.corner(TT), [("cell_x", rows, ranking)], None, "python -m stackleak.cli proof",
                             "at commit 0000000", "build/results/tt_1p20V_27C")
    assert ("| cell_x | 4 | 3 | 1 | 0.9 at 00 (+4.5 %, +45 pA) | 1.33 at 01, net2 (+20 mV) "
            "| 0.667 at 01 (0.31 against 0.3) | 0.5 at 00 (+0.05 %) "
            "| least 10 in the model and 00 in the reference, within bound, 0 pairs, 0 misordered |") in text
    assert "MISS cell_x state 01 (!A&B) node net2 model 320 mV reference 300 mV bound 15 mV" in text
    assert text.count("crosses an oxide and then a junction") == 1
    assert text.count("crosses two oxides") == 1
    assert "The reference self-check was not run." in text
    assert text.endswith("Written by `python -m stackleak.cli proof` at commit 0000000.\n")


def git(folder, *args):
    subprocess.run(["git", "-c", "user.name=stackleak", "-c", "user.email=stackleak@localhost", *args],
                   cwd=folder, check=True, capture_output=True)


def test_provenance_leaves_out_the_reports_alone(tmp_path):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "proof_tt.md").write_text("committed\n")
    (tmp_path / "model.py").write_text("value = 1\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "start")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    outputs = [tmp_path / "build" / "proof_tt.md", tmp_path / "reports" / "proof_tt.md"]

    (tmp_path / "reports" / "proof_tt.md").write_text("refreshed\n")
    assert proof.provenance(tmp_path, outputs) == f"at commit {head}"
    (tmp_path / "model.py").write_text("value = 2\n")
    assert proof.provenance(tmp_path, outputs) == f"at commit {head} with uncommitted changes"
    git(tmp_path, "checkout", "model.py")
    assert proof.provenance(tmp_path, outputs[:1]) == f"at commit {head} with uncommitted changes"
    (tmp_path / "plain").mkdir()
    (tmp_path / "plain" / ".git").write_text("gitdir: nowhere\n")
    assert proof.provenance(tmp_path / "plain", outputs) == "outside any git commit"


def test_provenance_without_git(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert proof.provenance(config.ROOT, []) == "outside git (git is not installed)"


def test_default_report_paths(monkeypatch, tmp_path):
    monkeypatch.setenv("STACKLEAK_BUILD", str(tmp_path))
    assert proof.default_report(TT, selfcheck=True, some_cells=False) == tmp_path / "reports" / f"proof_{TT}.md"
    assert proof.default_report(TT, selfcheck=True, some_cells=True) == tmp_path / "proof" / f"proof_{TT}.md"
    assert proof.default_report(TT, selfcheck=False, some_cells=False) == tmp_path / "proof" / f"states_{TT}.md"
    assert proof.default_report(TT, selfcheck=False, some_cells=True) == tmp_path / "proof" / f"states_{TT}.md"
    assert proof.report_path(TT) == tmp_path / "reports" / f"proof_{TT}.md"
    assert proof.committed_report(TT) == config.ROOT / "reports" / f"proof_{TT}.md"


def test_kit_table_note():
    assert "2 °C" in proof.kit_table_note(config.corner(TT))
    assert proof.kit_table_note(config.corner("ss_1p08V_125C")) is None
    odd = config.Corner("tt_odd", "mos_tt", 1.2, 27, "typ_1p20V")
    with pytest.raises(proof.ProofError, match="typ_1p20V"):
        proof.kit_table_note(odd)


# REFERENCE INDEPENDENCE

MODEL_PATH = {"stack", "tables", "liberty", "netlist", "split", "settle", "block", "search"}


def import_graph(package):
    """{module: package modules it imports}, read with ast from every file of the package folder."""
    modules = {path.stem for path in package.glob("*.py")}
    graph = {}
    for path in sorted(package.glob("*.py")):
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Call) and getattr(node.func, "attr", getattr(node.func, "id", None)) in (
                    "import_module", "__import__"):
                raise AssertionError(f"{path}:{node.lineno}: a dynamic import hides the import graph")
            if isinstance(node, ast.Import):
                for alias in node.names:
                    parts = alias.name.split(".")
                    if parts[0] == package.name:
                        if len(parts) < 2:
                            raise AssertionError(f"{path}:{node.lineno}: import {alias.name} names no module")
                        found.add(parts[1])
            elif isinstance(node, ast.ImportFrom):
                parts = (node.module or "").split(".")
                if node.level > 1:
                    raise AssertionError(f"{path}:{node.lineno}: import from outside the package")
                if node.level == 0 and parts[0] != package.name:
                    continue
                inner = parts[1:] if node.level == 0 else [part for part in parts if part]
                found |= {inner[0]} if inner else {alias.name for alias in node.names}
        unknown = found - modules
        if unknown:
            raise AssertionError(f"{path}: imports {', '.join(sorted(unknown))}, which are not modules of "
                                 f"{package.name}")
        # Python runs __init__ before any module of the package
        graph[path.stem] = found | ({"__init__"} if path.stem != "__init__" else set())
    return graph


def reached(graph, start):
    seen, todo = set(), [start]
    while todo:
        for module in graph[todo.pop()]:
            if module not in seen:
                seen.add(module)
                todo.append(module)
    return seen


def test_proof_reaches_no_model_module():
    graph = import_graph(PACKAGE)
    assert {"proof", "results", "ngspice", "config"} | MODEL_PATH <= set(graph)
    assert reached(graph, "proof") & MODEL_PATH == set()
    assert reached(graph, "results") & MODEL_PATH == set()
    assert reached(graph, "proof") == {"__init__", "config", "ngspice", "results", "waveform"}


def test_liberty_reaches_neither_netlist_nor_tables():
    assert reached(import_graph(PACKAGE), "liberty") & {"netlist", "tables", "stack"} == set()


def fake_package(tmp_path, files):
    package = tmp_path / "pkg"
    package.mkdir()
    (package / "__init__.py").write_text("")
    for name, text in files.items():
        (package / f"{name}.py").write_text(text)
    return package


@pytest.mark.parametrize("proof_text, middle_text", [
    ("from . import stack\n", ""),
    ("from .stack import solve\n", ""),
    ("import pkg.stack\n", ""),
    ("from pkg import stack\n", ""),
    ("from . import middle\n", "from .stack import solve\n"),
    ("def late():\n    from .middle import thing\n", "import pkg.stack as hidden\n"),
])
def test_import_graph_finds_a_path_to_the_model(tmp_path, proof_text, middle_text):
    package = fake_package(tmp_path, {"proof": proof_text, "middle": middle_text, "stack": ""})
    assert "stack" in reached(import_graph(package), "proof")


def test_import_graph_passes_a_clean_package(tmp_path):
    package = fake_package(tmp_path, {"proof": "import json\nfrom . import middle\n", "middle": "", "stack": ""})
    assert reached(import_graph(package), "proof") == {"__init__", "middle"}


@pytest.mark.parametrize("text, words", [
    ("def broken(:\n", "invalid syntax"),
    ("import importlib\nimportlib.import_module('pkg.stack')\n", "dynamic import"),
    ("stack = __import__('pkg.stack')\n", "dynamic import"),
    ("from . import nothing\n", "nothing, which are not modules"),
    ("from .. import other\n", "outside the package"),
    ("import pkg\n", "names no module"),
])
def test_import_graph_refuses_what_it_cannot_read(tmp_path, text, words):
    package = fake_package(tmp_path, {"proof": text, "stack": ""})
    with pytest.raises((AssertionError, SyntaxError), match=words):
        import_graph(package)
