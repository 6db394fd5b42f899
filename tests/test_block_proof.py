import json
from pathlib import Path

import pytest

from stackleak import block_proof, config, proof
from test_proof import MODEL_PATH, PACKAGE, import_graph, reached

TT = "tt_1p20V_27C"
CASES = Path(__file__).parent / "cases"
COMMITTED = config.ROOT / "lib" / f"stackleak_sg13g2_{TT}.lib"
VECTORS = ["00000111", "11111110"]


@pytest.fixture(scope="module")
def flat(tmp_path_factory):
    """cmp4 mapped onto the committed tt library, its flat netlist, and a reference run of two vectors."""
    from stackleak import block
    root = tmp_path_factory.mktemp("block_proof")
    mapped, _, _ = block.map_block(COMMITTED, root / "map")
    netlist = root / "cmp4.sp"
    netlist.write_text(block_proof.flat_netlist(mapped, proof.cell_netlist_path(), TT))
    pins, inputs, outputs = block_proof.block_ports(netlist)
    runs = root / "runs"
    found, seconds, fallbacks = block_proof.run_chunk(netlist, TT, VECTORS, runs / "part0", proof.OP_TOLERANCES)
    return {"mapped": mapped, "netlist": netlist, "pins": pins, "inputs": inputs, "outputs": outputs,
            "vectors": found, "seconds": seconds, "fallbacks": fallbacks, "run": runs / "part0"}


def test_flat_netlist_follows_the_kit_pin_order(flat):
    text = flat["netlist"].read_text()
    assert f".include {proof.cell_netlist_path()}" in text
    assert ".subckt cmp4 a[3] a[2] a[1] a[0] b[3] b[2] b[1] b[0] lt eq gt VDD VSS" in text
    # the kit card of sg13g2_a21oi_1 is Y A1 A2 B1 VDD VSS, and two of the five drive lt and eq
    cards = [line.split() for line in text.splitlines() if line.endswith(" sg13g2_a21oi_1")]
    assert len(cards) == 5
    assert sorted(card[1] for card in cards if not card[1].startswith("n")) == ["eq", "lt"]
    assert all(card[5:7] == ["VDD", "VSS"] for card in cards)
    assert sum(line.startswith("X") for line in text.splitlines()) == 31
    assert (flat["inputs"], flat["outputs"]) == (["a[3]", "a[2]", "a[1]", "a[0]", "b[3]", "b[2]", "b[1]", "b[0]"],
                                                 ["lt", "eq", "gt"])


def test_reference_vectors_hold_levels_and_leakage(flat):
    least, greatest = flat["vectors"]
    assert (least["label"], least["outputs"]) == ("00000111", {"lt": 1, "eq": 0, "gt": 0})
    assert greatest["outputs"] == {"lt": 0, "eq": 0, "gt": 1}
    for row in flat["vectors"]:
        high = [pin for pin, bit in zip(flat["inputs"], row["label"]) if bit == "1"]
        assert row["leakage_a"] == pytest.approx(row["i_vdd"] + sum(row["i_inputs"][pin] for pin in high), rel=1e-12)
        assert row["leakage_w"] == pytest.approx(1.2 * row["leakage_a"])
    # the macro's figures at tt (reports/cmp4_tt_1p20V_27C.csv), 5 % apart at most
    assert least["leakage_w"] == pytest.approx(2886.96e-12, rel=0.05)
    assert greatest["leakage_w"] == pytest.approx(3546.11e-12, rel=0.05)
    assert flat["seconds"] > 0


def test_applied_level_must_match_the_label(flat):
    path = flat["run"] / block_proof.raw_name("00000111")
    with pytest.raises(block_proof.BlockProofError, match=r"pin b\[0\] is at 1.2 V .* expected 0 V"):
        block_proof.read_vector(path, flat["pins"], flat["inputs"], flat["outputs"], "00000110", 1.2, "here")


def test_garbled_or_missing_raw_file_fails(flat, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes((flat["run"] / block_proof.raw_name("00000111")).read_bytes()[:300])
    for path in (garbled, tmp_path / "absent.raw"):
        with pytest.raises(block_proof.BlockProofError, match="here: cannot read"):
            block_proof.read_vector(path, flat["pins"], flat["inputs"], flat["outputs"], "00000111", 1.2, "here")


def test_ports_need_both_rails_and_a_driven_output(tmp_path, flat):
    text = flat["netlist"].read_text()
    netlist = tmp_path / "no_vss.sp"
    netlist.write_text(text.replace(" VDD VSS\n", " VDD\n", 1))
    with pytest.raises(block_proof.BlockProofError, match="has no VSS pin"):
        block_proof.block_ports(netlist)
    netlist = tmp_path / "short.sp"
    netlist.write_text(text.replace(" sg13g2_inv_1", " VDD sg13g2_inv_1", 1))
    with pytest.raises(block_proof.BlockProofError, match="gives 5 nodes for the 4 pins of sg13g2_inv_1"):
        block_proof.block_ports(netlist)


def test_flat_netlist_refuses_a_constant_and_an_unknown_cell(tmp_path, flat):
    data = json.loads(flat["mapped"].read_text())
    module = data["modules"]["cmp4"]
    first = sorted(module["cells"])[0]
    module["cells"][first]["connections"]["A"] = ["1"]
    path = tmp_path / "constant.json"
    path.write_text(json.dumps(data))
    with pytest.raises(block_proof.BlockProofError, match=f"pin A of instance {first} .* connects \\['1'\\]"):
        block_proof.flat_netlist(path, proof.cell_netlist_path(), TT)
    data = json.loads((CASES / "block_uncharacterised.json").read_text())
    data["modules"]["cmp4"]["cells"]["u1"]["type"] = "sg13g2_nor9_1"
    path.write_text(json.dumps(data))
    with pytest.raises(block_proof.BlockProofError, match="instance u1: .*no .subckt card for cell sg13g2_nor9_1"):
        block_proof.flat_netlist(path, proof.cell_netlist_path(), TT)
    with pytest.raises(block_proof.BlockProofError, match="not a Yosys JSON netlist"):
        block_proof.flat_netlist(CASES / "block_garbled.json", proof.cell_netlist_path(), TT)


# COMPARISON

def macro_of(rows, inputs):
    return {"inputs": inputs, "vectors": rows}


def reference_of(values, inputs, outputs=None):
    return {"inputs": inputs, "vectors": [{"label": label, "leakage_a": value,
                                           "outputs": outputs or {"y": 1}} for label, value in values.items()]}


@pytest.mark.parametrize("model, passed", [
    (1.0499e-9, True), (1.0501e-9, False), (0.9501e-9, True), (0.9499e-9, False),   # 5 % of 1 nA
    (110.9e-12, True), (111.1e-12, False),                                          # 10 pA floor over 5 % of 101 pA
])
def test_leakage_just_inside_and_past_the_bound(model, passed):
    reference = 1e-9 if model > 0.5e-9 else 101e-12
    rows = block_proof.compare(macro_of([{"label": "01", "leakage_a": model, "outputs": {"y": 1}}], ["x", "z"]),
                               reference_of({"01": reference}, ["x", "z"]))
    assert [row["passed"] for row in rows] == [passed]


def test_logic_mismatch_is_a_miss():
    rows = block_proof.compare(macro_of([{"label": "1", "leakage_a": 1e-9, "outputs": {"y": 0}}], ["x"]),
                               reference_of({"1": 1e-9}, ["x"]))
    assert [(row["figure"], row["passed"]) for row in rows] == [("leakage", True), ("logic", False)]
    assert block_proof.miss_line(rows[1]) == "MISS cmp4 vector 1 (x) logic model {'y': 0} ngspice {'y': 1}"


def test_vector_missing_from_the_macro_fails():
    with pytest.raises(block_proof.BlockProofError, match="vector 1: missing from the macro results"):
        block_proof.compare(macro_of([], ["x"]), reference_of({"1": 1e-9}, ["x"]))


@pytest.mark.parametrize("first, second", [(1.0e-9, 1.0e-9 * 1.02), (1.0e-9 * 1.02, 1.0e-9)])
def test_selfcheck_worst_in_both_orders(first, second):
    nominal = reference_of({"0": 1.0e-9, "1": first}, ["x"])
    tight = reference_of({"0": 1.0e-9, "1": second}, ["x"])
    rows = block_proof.selfcheck(nominal, tight)
    assert [row["passed"] for row in rows] == [True, False]
    assert max(rows, key=lambda row: row["ratio"])["state"] == "1"


def test_sample_must_name_known_vectors(monkeypatch):
    monkeypatch.setattr(config, "block_sample", lambda data=None: ["0101", "0102"])
    with pytest.raises(block_proof.BlockProofError, match="block.sample lists 0102"):
        block_proof.chosen_vectors("sample", ["a", "b", "c", "d"])
    assert len(block_proof.chosen_vectors("every", ["a", "b", "c", "d"])) == 16
    with pytest.raises(block_proof.BlockProofError, match="vectors 'some' is neither every nor sample"):
        block_proof.chosen_vectors("some", ["a"])


def test_sample_listed_twice_or_missing_fails():
    with pytest.raises(config.ConfigError, match="block.sample lists 00 twice"):
        config.block_sample({"block": {"sample": ["00", "00"]}})
    with pytest.raises(config.ConfigError, match="block.sample is missing"):
        config.block_sample({})


def test_committed_sample_names_both_least_vectors():
    listed = config.block_sample()
    assert listed[:2] == ["00000111", "11000000"]
    assert {"00001100", "00011101", "10000100", "10000101"} <= set(listed)
    assert len(listed) == len(set(listed)) == 8


@pytest.mark.parametrize("text, count", [
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", 0),
    ("Note: Transient op started\nNote: Transient op finished successfully\n" * 2, 2),
])
def test_transient_operating_points_are_counted(tmp_path, text, count):
    log = tmp_path / "ngspice.log"
    log.write_text(text)
    assert block_proof.transient_ops(log) == count


def test_transient_operating_point_that_does_not_finish_fails(tmp_path, flat):
    log = tmp_path / "ngspice.log"
    log.write_text("Note: Transient op started\nNote: Transient op finished successfully\nNote: Transient op started\n")
    with pytest.raises(block_proof.BlockProofError, match="2 transient operating points started and 1 finished"):
        block_proof.transient_ops(log)
    with pytest.raises(block_proof.BlockProofError, match="ngspice log is missing"):
        block_proof.transient_ops(tmp_path / "absent.log")
    assert flat["fallbacks"] == 0
    assert "optran 1 1 1 1u 10m 0" in (flat["run"] / "deck.sp").read_text()


def test_garbled_reference_fails(build):
    corner = config.corner(TT)
    with pytest.raises(block_proof.BlockProofError, match="no ngspice reference for cmp4"):
        block_proof.read_reference(corner)
    path = block_proof.reference_path(TT)
    path.parent.mkdir(parents=True)
    path.write_text('{"block": "cmp4", "corner": "tt_1p20V_27C", "inputs": ["x"], "vectors": [{"label": "2"}]}')
    with pytest.raises(block_proof.BlockProofError, match="garbled block reference|vector '2' is unknown"):
        block_proof.read_reference(corner)


def test_block_proof_reaches_no_model_module():
    graph = import_graph(PACKAGE)
    assert {"block", "search"} <= MODEL_PATH
    assert reached(graph, "block_proof") == {"__init__", "config", "ngspice", "proof", "results", "waveform"}
    assert reached(graph, "playback") & MODEL_PATH == set()


def test_comparison_keeps_the_labels_asked_for():
    reference = reference_of({"00": 1e-9, "01": 2e-9}, ["x", "z"])
    macro = macro_of([{"label": label, "leakage_a": value, "outputs": {"y": 1}}
                      for label, value in (("00", 1e-9), ("01", 2e-9))], ["x", "z"])
    assert [row["state"] for row in block_proof.compare(macro, reference, labels=["01"])] == ["01"]
    assert [row["state"] for row in block_proof.compare(macro, reference)] == ["00", "01"]


def test_report_paths_of_every_vector_and_of_the_sample(build):
    assert block_proof.default_reports(TT, "every") == (build / "reports" / f"cmp4_{TT}.md",
                                                        build / "reports" / f"cmp4_{TT}.csv")
    assert block_proof.default_reports(TT, "sample") == (build / "cmp4" / TT / f"cmp4_sample_{TT}.md",
                                                         build / "cmp4" / TT / f"cmp4_sample_{TT}.csv")


def test_reference_run_merges_its_parts(build, flat):
    netlist = block_proof.netlist_path(TT)
    netlist.parent.mkdir(parents=True)
    netlist.write_text(flat["netlist"].read_text())
    reference = block_proof.run_reference(config.corner(TT), ["11111110", "00000111"], 2)
    assert [row["label"] for row in reference["vectors"]] == ["00000111", "11111110"]
    assert reference["transient_ops"] == 0 and reference["cpu_s"] > 0
    assert json.loads(block_proof.reference_path(TT).read_text()) == reference
    leakages, inputs = block_proof.read_reference(config.corner(TT))
    assert leakages == {row["label"]: row["leakage_a"] for row in flat["vectors"]}
    assert inputs == flat["inputs"]


@pytest.mark.parametrize("rows", [
    [{"label": "1", "leakage_a": 1e-9}, {"label": "1", "leakage_a": 1e-9}],
    [{"label": "1", "leakage_a": float("nan")}],
])
def test_reference_vector_twice_or_not_finite_fails(build, rows):
    path = block_proof.reference_path(TT)
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"block": "cmp4", "corner": TT, "inputs": ["x"], "vectors": rows}))
    with pytest.raises(block_proof.BlockProofError, match="vector '1' is unknown, listed twice or not finite"):
        block_proof.read_reference(config.corner(TT))


def small_macro():
    """A macro of two 2-bit ports whose leakage is 100 pW plus the vector's number."""
    inputs = ["a[1]", "a[0]", "b[1]", "b[0]"]
    vectors = [{"label": format(number, "04b"), "leakage_w": (100 + number) * 1e-12,
                "leakage_a": (100 + number) * 1e-12 / 1.2, "outputs": {"y": 1}, "states": {}}
               for number in range(16)]
    found = {"vector": "0000", "leakage_w": 100e-12, "nodes": 9, "evaluations": 17, "limit": 1_000_000,
             "proved": True, "floor_w": 100e-12, "gap_w": 0.0}
    short = dict(found, vector="0110", leakage_w=106e-12, nodes=8, limit=8, proved=False, floor_w=100e-12,
                 gap_w=6e-12)
    return {"block": "cmp4", "inputs": inputs, "outputs": ["y"], "vectors": vectors, "cells": {"sg13g2_inv_1": 1},
            "area_um2": 5.4432, "mapped": "small.json", "search": found, "search_short": short,
            "exhaustive": {"vector": "0000", "leakage_w": 100e-12}}


def test_grid_has_a_row_a_value_of_the_first_port():
    lines = block_proof.grid_lines(small_macro())
    assert lines[:2] == ["| a \\ b | 00 | 01 | 10 | 11 |", "|---|---|---|---|---|"]
    assert lines[2:] == ["| 00 | 100.0 | 101.0 | 102.0 | 103.0 |", "| 01 | 104.0 | 105.0 | 106.0 | 107.0 |",
                         "| 10 | 108.0 | 109.0 | 110.0 | 111.0 |", "| 11 | 112.0 | 113.0 | 114.0 | 115.0 |"]


def test_report_rows_name_each_vector_with_its_condition():
    macro = small_macro()
    reference = {"vectors": [{"label": "0110", "leakage_a": macro["vectors"][6]["leakage_a"]}], "cpu_s": 0.5,
                 "transient_ops": 0, "netlist": "cmp4.sp",
                 "options": {"reltol": 1e-5, "abstol": 1e-15, "vntol": 1e-9, "gmin": 1e-15}}
    text = block_proof.report_text(config.corner(TT), macro, [], [], reference, dict(reference, vectors=[]),
                                   "sample", 1e-4, "pytest", "here")
    assert "| branch and bound | 0000 | `!a[1]&!a[0]&!b[1]&!b[0]` | 100.00 | 9 | 17 |" in text
    assert "stops with the best vector so far, 0110 at 106.00 pW, a floor of 100.00 pW and a gap of 6.00 pW" in text
    assert "| every vector listed | 0000 | `!a[1]&!a[0]&!b[1]&!b[0]` | 100.00 | 16 | 16 |" in text
    assert "| greatest leakage | 1111 | `a[1]&a[0]&b[1]&b[0]` | 115.00 | | |" in text
    assert "ngspice 0.500 s a vector" in text and "5,000 times faster" in text


def test_csv_gives_every_vector_and_the_ngspice_figure_where_it_ran():
    macro = small_macro()
    reference = {"vectors": [{"label": "0110", "leakage_w": 105e-12}]}
    lines = block_proof.csv_text(macro, reference, "pytest", "at commit here").splitlines()
    assert lines[0] == "vector,when,macro_pW,ngspice_pW,error_pct"
    assert len(lines) == 18
    assert lines[1] == "0000,!a[1]&!a[0]&!b[1]&!b[0],100,,"
    assert lines[7] == "0110,!a[1]&a[0]&b[1]&!b[0],106,105,0.9524"
    assert lines[-1] == "# Written by `pytest` at commit here."


def test_failed_reference_run_leaves_no_older_reference(build, flat):
    netlist = block_proof.netlist_path(TT)
    netlist.parent.mkdir(parents=True)
    netlist.write_text(flat["netlist"].read_text().replace(" sg13g2_inv_1\n", " sg13g2_nokit_1\n", 1))
    stale = block_proof.reference_path(TT)
    stale.parent.mkdir(parents=True)
    stale.write_text("{}")
    words = r"cmp4\.sp:\d+: Xu\d+: .*no \.subckt card for cell sg13g2_nokit_1"
    with pytest.raises(block_proof.BlockProofError, match=words):
        block_proof.run_reference(config.corner(TT), ["00000111"], 1)
    assert not stale.exists()
