import copy
import json
import stat
from pathlib import Path

import pytest

from stackleak import config, results
from stackleak.results import ResultsError

CASES = Path(__file__).resolve().parent / "cases"
NAND3 = CASES / "liberty_nand3_tt.json"
CORNER = "tt_1p20V_27C"
CELL = "sg13g2_nand3_1"


def nand3():
    return json.loads(NAND3.read_text())


def reference():
    """The nand3 case as a reference: source ngspice, with its own fields and none of the model's."""
    data = nand3()
    data["source"] = "ngspice"
    data["options"] = {"reltol": 1e-5, "abstol": 1e-15, "vntol": 1e-9, "gmin": 1e-15}
    data["run_dir"] = "build/runs/proof/tt_1p20V_27C/sg13g2_nand3_1/op"
    for state in data["states"]:
        for key in ("iterations", "method", "residual_a", "currents", "components", "gate_ratio"):
            del state[key]
        state["gate_currents"] = {device: -1e-12 for device in data["devices"]}
    return data


def check(data, **given):
    return results.check(data, "case", CELL, config.corner(CORNER), **given)


# SCHEMA

def test_model_and_reference_pass():
    check(nand3(), source="stack")
    check(reference(), source="ngspice")


@pytest.mark.parametrize("version", [0, 1, 3, "2", None])
def test_other_schema_version_fails(tmp_path, version):
    data = nand3()
    data["schema"] = version
    path = tmp_path / f"{CELL}.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ResultsError, match=f"{path} \\(sg13g2_nand3_1\\): schema version {version!r}, where this "
                                           f"stackleak reads version 2; run make solve"):
        results.read(path, CELL)


def test_file_without_schema_version_fails(tmp_path):
    data = nand3()
    del data["schema"]
    path = tmp_path / f"{CELL}.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ResultsError, match=r"\(sg13g2_nand3_1\): no schema version, .*run make solve"):
        results.read(path, CELL)


@pytest.mark.parametrize("key", ["iterations", "method", "residual_a", "currents", "components", "gate_ratio"])
def test_model_fields_needed_for_stack_only(key):
    data = nand3()
    del data["states"][4][key]
    with pytest.raises(ResultsError, match=f"case \\(sg13g2_nand3_1\\) state 100 lacks {key}"):
        check(data)
    check(reference())


def test_model_field_in_a_reference_fails():
    data = reference()
    data["states"][1]["iterations"] = 3
    with pytest.raises(ResultsError, match="state 001 has unknown fields iterations"):
        check(data)


@pytest.mark.parametrize("key", ["options", "run_dir"])
def test_reference_fields_needed_for_ngspice_only(key):
    data = reference()
    del data[key]
    with pytest.raises(ResultsError, match=f"case \\(sg13g2_nand3_1\\) lacks {key}"):
        check(data)


@pytest.mark.parametrize("source, words", [("spectre", "source is 'spectre', expected one of stack, ngspice"),
                                           (None, "source is None")])
def test_unknown_source_fails(source, words):
    data = nand3()
    data["source"] = source
    with pytest.raises(ResultsError, match=words):
        check(data)


def test_requested_source_must_match():
    with pytest.raises(ResultsError, match="source is ngspice, expected stack"):
        check(reference(), source="stack")
    with pytest.raises(ResultsError, match="source is stack, expected ngspice"):
        check(nand3(), source="ngspice")


def test_partial_reference_needs_the_flag():
    data = reference()
    data["states"] = [data["states"][0], data["states"][3], data["states"][7]]
    with pytest.raises(ResultsError, match="3 states where 3 inputs need 8; missing 001 010 100 101 110"):
        check(data)
    assert check(data, partial=True) is data
    data["states"] = []
    with pytest.raises(ResultsError, match="states is \\[\\], not a list of states"):
        check(data, partial=True)


# STATES

def test_wrong_state_count_fails():
    short = nand3()
    del short["states"][3]
    with pytest.raises(ResultsError, match=r"7 states .* missing 011"):
        results.check(short, "short", CELL, config.corner(CORNER))
    doubled = nand3()
    doubled["states"].append(copy.deepcopy(doubled["states"][0]))
    with pytest.raises(ResultsError, match="state 000: state is listed twice"):
        results.check(doubled, "doubled", CELL, config.corner(CORNER))


@pytest.mark.parametrize("key, value, words", [
    ("leakage_w", float("nan"), "leakage_w"),
    ("leakage_w", float("inf"), "leakage_w"),
    ("leakage_w", -1e-12, "must be positive"),
    ("leakage_w", 2.0e-11, "not vdd times leakage_a"),
    ("label", "01", "not 3 bits"),
])
def test_bad_state_fails_naming_it(key, value, words):
    data = nand3()
    data["states"][2][key] = value
    with pytest.raises(ResultsError, match=words) as caught:
        check(data)
    assert "sg13g2_nand3_1" in str(caught.value)


def test_non_finite_node_fails():
    data = nand3()
    data["states"][5]["nodes"]["net2"] = float("nan")
    with pytest.raises(ResultsError, match="state 101 nodes net2 is nan"):
        check(data)


@pytest.mark.parametrize("key, value", [("corner", "ss_1p08V_125C"), ("vdd", 1.08), ("temp", 25),
                                        ("cell", "sg13g2_nand2_1")])
def test_results_of_another_corner_or_cell_fail(key, value):
    data = nand3()
    data[key] = value
    with pytest.raises(ResultsError, match=key):
        check(data)


@pytest.mark.parametrize("key, offset", [("vdd", 1e-9), ("temp", 1e-9)])
def test_corner_values_just_inside_and_past_the_limit(key, offset):
    data = nand3()
    data[key] += 0.9 * offset
    if key == "vdd":
        for state in data["states"]:
            state["leakage_w"] = data["vdd"] * state["leakage_a"]
    check(data)
    data[key] += 0.2 * offset
    with pytest.raises(ResultsError, match=f"{key} is"):
        check(data)


@pytest.mark.parametrize("field, exact, limit, words", [
    ("leakage_w", lambda state: 1.2 * state["leakage_a"], 1e-6, "leakage_w .* is not vdd times leakage_a"),
    ("gate_ratio", lambda state: (state["components"]["igs"] + state["components"]["igd"]) / state["leakage_a"], 1e-9,
     "gate_ratio .* is not the gate components over leakage_a"),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_derived_figures_agree_with_their_sources(field, exact, limit, words, sign):
    data = nand3()
    state = data["states"][6]
    value = exact(state)
    assert value != pytest.approx(0.0)
    state[field] = value * (1 + sign * 0.99 * limit)
    check(data)
    state[field] = value * (1 + sign * 1.01 * limit)
    with pytest.raises(ResultsError, match=f"state 110: {words}"):
        check(data)


def test_smallest_positive_leakage_passes_and_zero_fails():
    data = nand3()
    data["states"][0]["leakage_a"] = 1e-300
    data["states"][0]["leakage_w"] = 1.2e-300
    data["states"][0]["components"] = {"channel": 1e-300, "igs": 0.0, "igd": 0.0, "igb": 0.0, "junction": 0.0}
    data["states"][0]["gate_ratio"] = 0.0
    check(data)
    data["states"][0]["leakage_a"] = 0.0
    data["states"][0]["leakage_w"] = 0.0
    with pytest.raises(ResultsError, match="state 000: leakage_w is 0.0 W; leakage must be positive"):
        check(data)


@pytest.mark.parametrize("field, change, words", [
    ("nodes", lambda nodes: nodes.pop("net3"), "state 010 nodes net3 is missing"),
    ("nodes", lambda nodes: nodes.update(net9=0.1), "state 010 nodes holds net9, which the cell does not list"),
    ("i_inputs", lambda currents: currents.pop("B"), "state 010 i_inputs B is missing"),
    ("i_inputs", lambda currents: currents.update(B="5e-12"), "state 010 i_inputs B is '5e-12'"),
    ("inputs", lambda levels: levels.update(C=1), "state 010 inputs .* do not match the label"),
    ("inputs", lambda levels: levels.update(B=True), "state 010 inputs .* do not match the label"),
    ("inputs", lambda levels: levels.pop("A"), "state 010 inputs .* do not match the label"),
    ("currents", lambda devices: devices.pop("XN2"), "state 010 currents XN2 is missing"),
    ("currents", lambda devices: devices.update(XN9=devices["XN2"]),
     "state 010 currents holds XN9, which the cell does not list"),
    ("currents", lambda devices: devices["XN1"].pop("igidl"), "state 010 currents of XN1 igidl is missing"),
    ("currents", lambda devices: devices["XN1"].update(igd=float("nan")), "state 010 currents of XN1 igd is nan"),
    ("currents", lambda devices: devices["XP0"].update(igx=0.0),
     "state 010 currents of XP0 holds igx, which the cell does not list"),
    ("components", lambda parts: parts.pop("junction"), "state 010 components junction is missing"),
    ("components", lambda parts: parts.update(igcs=0.0), "state 010 components holds igcs"),
])
def test_per_name_fields_are_complete(field, change, words):
    data = nand3()
    change(data["states"][2][field])
    with pytest.raises(ResultsError, match=f"case \\(sg13g2_nand3_1\\) {words}"):
        check(data)


def test_reference_gate_currents_name_every_device():
    data = reference()
    del data["states"][7]["gate_currents"]["XP2"]
    with pytest.raises(ResultsError, match="state 111 gate_currents XP2 is missing"):
        check(data, source="ngspice")


def test_negative_gate_ratio_fails():
    data = nand3()
    data["states"][2]["gate_ratio"] = -0.1
    with pytest.raises(ResultsError, match="state 010 gate_ratio is -0.1, not a share of the total"):
        check(data)


@pytest.mark.parametrize("value", [-1, 2.0, True, "6"])
def test_iterations_must_be_a_count(value):
    data = nand3()
    data["states"][3]["iterations"] = value
    with pytest.raises(ResultsError, match=f"state 011 iterations is {value!r}, not a count"):
        check(data)


def test_unknown_field_fails():
    data = nand3()
    data["states"][7]["gate_a"] = 1e-12
    with pytest.raises(ResultsError, match="state 111 has unknown fields gate_a"):
        check(data)
    data = nand3()
    data["settling"] = []
    with pytest.raises(ResultsError, match=r"case \(sg13g2_nand3_1\) has unknown fields settling"):
        check(data)


@pytest.mark.parametrize("change, words", [
    (lambda data: data.update(inputs=["A", "B", "A"]), "inputs names A twice"),
    (lambda data: data.update(outputs=["A"]), "share a pin"),
    (lambda data: data.update(outputs=["Z"]), "outputs Z are not among the internal nets"),
    (lambda data: data.update(internal_nets=["Y", "net2", "net3", "C"]), "appear among the internal nets"),
    (lambda data: data.update(inputs=[]), "inputs is \\[\\], not a list of names"),
])
def test_pins_and_nets_must_be_consistent(change, words):
    data = nand3()
    change(data)
    with pytest.raises(ResultsError, match=words):
        check(data)


def test_every_error_names_file_cell_and_state(tmp_path):
    data = nand3()
    data["states"][2]["i_vss"] = None
    path = tmp_path / f"{CELL}.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ResultsError) as caught:
        results.read(path, CELL, config.corner(CORNER))
    assert str(caught.value) == f"{path} (sg13g2_nand3_1) state 010 i_vss is None, not a finite number"


# FILES

def test_missing_model_result_fails(tmp_path):
    path = tmp_path / "sg13g2_nand3_1.json"
    with pytest.raises(ResultsError, match=f"{path}: result file is missing"):
        results.read(path, CELL)


def test_garbled_model_result_fails():
    with pytest.raises(ResultsError, match="proof_model_garbled.json: garbled JSON"):
        results.read(CASES / "proof_model_garbled.json", CELL)


def test_model_result_without_a_node_fails():
    with pytest.raises(ResultsError, match=r"proof_model_bad_node.json \(sg13g2_nand3_1\) state 001 nodes net3 "
                                           r"is missing"):
        results.read(CASES / "proof_model_bad_node.json", CELL)


def test_result_path(tmp_path, monkeypatch):
    monkeypatch.setenv("STACKLEAK_BUILD", str(tmp_path / "build"))
    assert results.path(CORNER, CELL) == tmp_path / "build" / "results" / CORNER / f"{CELL}.json"
    assert results.path(CORNER, CELL, tmp_path / "given") == tmp_path / "given" / f"{CELL}.json"


def test_written_results_read_back(tmp_path, umask):
    umask(0o022)
    path = results.write(nand3(), tmp_path / "results" / f"{CELL}.json")
    assert results.read(path, CELL, config.corner(CORNER), "stack") == nand3()
    assert stat.S_IMODE(path.stat().st_mode) == 0o644


def test_bad_results_are_not_written(tmp_path):
    data = nand3()
    data["states"][1]["nodes"]["net2"] = float("inf")
    path = tmp_path / f"{CELL}.json"
    path.write_text("older\n")
    with pytest.raises(ResultsError, match="state 001 nodes net2 is inf"):
        results.write(data, path)
    assert path.read_text() == "older\n"
    assert [entry.name for entry in tmp_path.iterdir()] == [path.name]


@pytest.mark.parametrize("mask, expected", [(0o022, 0o644), (0o077, 0o600)])
def test_output_mode_follows_the_umask(tmp_path, umask, mask, expected):
    umask(mask)
    path = results.write_output(tmp_path / "out" / "report.md", "text\n")
    assert stat.S_IMODE(path.stat().st_mode) == expected


def test_failed_check_leaves_the_older_output(tmp_path):
    path = tmp_path / "report.md"
    path.write_text("older\n")

    def refuse(hidden):
        assert hidden.read_text() == "newer\n"
        raise ResultsError("refused")

    with pytest.raises(ResultsError, match="refused"):
        results.write_output(path, "newer\n", refuse)
    assert path.read_text() == "older\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["report.md"]


# SETTLING

def settling():
    """One change of a two-input cell: Y with a figure, net1 without."""
    figures = {"Y": {"dc_before_V": 1.2, "dc_after_V": 0.0, "band_V": 0.12, "peak_V": 1.2, "due": True,
                     "t90_s": 2e-11, "slope_s_per_V": -1e-10},
               "net1": {"dc_before_V": 0.0, "dc_after_V": 0.0, "band_V": 1e-3, "peak_V": 4e-3, "due": False,
                        "t90_s": None, "slope_s_per_V": None}}
    return {"schema": results.SETTLING_SCHEMA, "source": "stack", "cell": "cell_x", "corner": CORNER, "vdd": 1.2,
            "temp": 27.0, "inputs": ["A", "B"], "internal_nets": ["Y", "net1"], "edge_start_s": 100e-12,
            "edge_s": 50e-12,
            "transitions": [{"inputs": ["A"], "from": "01", "to": "11", "wall_s": 0.5, "steps": 120, "rejected": 3,
                             "nets": figures}]}


def test_settling_path(tmp_path, monkeypatch):
    monkeypatch.setenv("STACKLEAK_BUILD", str(tmp_path / "build"))
    assert results.settling_path(CORNER, CELL, "stack") == \
        tmp_path / "build" / "results" / CORNER / "settling" / "stack" / f"{CELL}.json"
    assert results.settling_path(CORNER, CELL, "ngspice", tmp_path / "given") == \
        tmp_path / "given" / "ngspice" / f"{CELL}.json"


def test_settling_results_read_back_for_their_own_cell_only(tmp_path):
    path = results.write_settling(settling(), tmp_path / "cell_x.json")
    assert results.read_settling(path, "cell_x", config.corner(CORNER), "stack") == settling()
    with pytest.raises(ResultsError, match=r"\(cell_y\): holds cell cell_x, expected cell_y$"):
        results.read_settling(path, "cell_y")


@pytest.mark.parametrize("data", [[], "cell_x", None])
def test_settling_results_that_are_not_a_mapping_fail(data):
    with pytest.raises(ResultsError, match=r"^case \(no cell named\): settling results are not a mapping$"):
        results.check_settling(data, "case")


def test_settling_cell_that_is_not_a_name_fails():
    data = settling()
    data["cell"] = 5
    with pytest.raises(ResultsError, match=r"^case \(no cell named\) cell is 5, not a name$"):
        results.check_settling(data, "case")
