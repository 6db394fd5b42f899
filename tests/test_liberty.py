import itertools
import json
import re
import stat
from pathlib import Path

import pytest

from stackleak import config, liberty, results
from stackleak.liberty import LibertyError
from stackleak.results import ResultsError

CASES = Path(__file__).resolve().parent / "cases"
NAND3 = CASES / "liberty_nand3_tt.json"
CORNER = "tt_1p20V_27C"


def nand3():
    return json.loads(NAND3.read_text())


def fake_results(cell, inputs, output, logic, corner=CORNER, vdd=1.2, temp=27):
    """Results with made-up leakage, distinct per state, for a cell whose output follows logic."""
    states = []
    for index, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        current = (index + 1) * 1.0e-11
        states.append({
            "label": "".join(map(str, bits)),
            "inputs": dict(zip(inputs, bits)),
            "nodes": {output: vdd if logic(*bits) else 0.0},
            "i_vdd": current, "i_vss": -current, "i_inputs": {name: 0.0 for name in inputs},
            "leakage_a": current, "leakage_w": vdd * current,
            "iterations": 4, "method": "newton", "residual_a": 1e-19,
            "currents": {"XN0": {**dict.fromkeys(results.MECHANISMS, 0.0), "channel": current}},
            "components": {**dict.fromkeys(results.COMPONENTS, 0.0), "channel": current}, "gate_ratio": 0.0,
        })
    return {"schema": results.SCHEMA, "source": "stack", "cell": cell, "corner": corner, "vdd": vdd, "temp": temp,
            "inputs": list(inputs), "outputs": [output], "internal_nets": [output], "devices": ["XN0"],
            "states": states}


def vectors(names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


def mode(path):
    return stat.S_IMODE(path.stat().st_mode)


def groups(text):
    """[(when, value)] of every leakage_power group, and {cell: cell_leakage_power}."""
    found = [(when, float(value)) for when, value in
             re.findall(r'leakage_power \(\) \{\s*when : "([^"]*)";\s*value : ([^;]*);', text)]
    means = {cell: float(value) for cell, value in re.findall(r"cell \((\w+)\) \{.*?cell_leakage_power : ([^;]*);", text, re.S)}
    return found, means


# MINIMISATION

LOGIC = {
    "nand3": (["A", "B", "C"], lambda a, b, c: 1 - (a & b & c), 3),
    "nor4": (["A", "B", "C", "D"], lambda a, b, c, d: 1 - (a | b | c | d), 1),
    "xor2": (["A", "B"], lambda a, b: a ^ b, 2),
    "mux2": (["A0", "A1", "S"], lambda a0, a1, s: a1 if s else a0, 2),
}


@pytest.mark.parametrize("name", LOGIC)
def test_sum_of_products_matches_table(name):
    inputs, logic, terms = LOGIC[name]
    ones = [index for index, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))) if logic(*bits)]
    text = liberty.sum_of_products(inputs, ones)
    for values in vectors(inputs):
        assert liberty.evaluate(text, values) == logic(*values.values()), (text, values)
    assert len(text.split("|")) == terms


def test_nand3_function_text():
    assert liberty.sum_of_products(["A", "B", "C"], range(7)) == "!A | !B | !C"


@pytest.mark.parametrize("order", [1, -1])
def test_cyclic_core_takes_least_cover(order):
    # m(0,1,2,5,6,7) has six primes and no essential one; a least cover has three terms
    ones = [0, 1, 2, 5, 6, 7][::order]
    text = liberty.sum_of_products(["A", "B", "C"], ones)
    assert len(text.split("|")) == 3
    for index, values in enumerate(vectors(["A", "B", "C"])):
        assert liberty.evaluate(text, values) == int(index in ones)


def test_constant_functions():
    assert liberty.sum_of_products(["A", "B"], []) == "0"
    assert liberty.sum_of_products(["A", "B"], range(4)) == "1"


def test_eight_inputs_minimised_nine_refused():
    names = [f"I{k}" for k in range(9)]
    text = liberty.sum_of_products(names[:8], [255])
    assert text == "(" + "&".join(names[:8]) + ")"
    with pytest.raises(LibertyError, match="9 inputs"):
        liberty.sum_of_products(names, [511])


@pytest.mark.parametrize("text", ["A &", "(A | B", "A B", "A $ B", "A & Q"])
def test_garbled_expression_fails(text):
    with pytest.raises(LibertyError, match="expression"):
        liberty.evaluate(text, {"A": 1, "B": 0})


def test_when_is_true_on_its_state_only():
    inputs = ["A", "B", "C"]
    for label in ("".join(bits) for bits in itertools.product("01", repeat=3)):
        when = liberty.when_of(inputs, label)
        hits = [values for values in vectors(inputs) if liberty.evaluate(when, values)]
        assert hits == [dict(zip(inputs, map(int, label)))]


# OUTPUT LEVELS

@pytest.mark.parametrize("volts, level", [(0.4 * 1.2 - 1e-4, 0), (0.6 * 1.2 + 1e-4, 1)])
def test_output_just_outside_mid_band_is_read(volts, level):
    data = nand3()
    data["states"][7]["nodes"]["Y"] = volts
    assert liberty.output_levels(data, "case")["Y"]["111"] == level


@pytest.mark.parametrize("volts", [0.4 * 1.2 + 1e-4, 0.6, 0.6 * 1.2 - 1e-4])
def test_mid_rail_output_fails(volts):
    data = nand3()
    data["states"][7]["nodes"]["Y"] = volts
    with pytest.raises(LibertyError, match=r"sg13g2_nand3_1\) state 111: output Y"):
        liberty.output_levels(data, "case")


def test_function_follows_solved_levels():
    data = nand3()
    assert liberty.functions_of(data, "case") == {"Y": "!A | !B | !C"}
    data["states"][6]["nodes"]["Y"] = 0.01
    text = liberty.functions_of(data, "case")["Y"]
    for values in vectors(["A", "B", "C"]):
        assert liberty.evaluate(text, values) == int(not (values["A"] and values["B"]))


# LEF

def test_area_from_lef_nand3():
    lef = config.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    text = lef.read_text()
    block = text[text.index("MACRO sg13g2_nand3_1\n"):]
    width, height = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", block).groups()
    area = liberty.cell_area("sg13g2_nand3_1", liberty.lef_sizes())
    assert float(area) == pytest.approx(float(width) * float(height), rel=1e-12)


def test_lef_missing_file_or_cell_fails(tmp_path):
    with pytest.raises(LibertyError, match="nothing.lef: cell LEF is missing"):
        liberty.lef_sizes(tmp_path / "nothing.lef")
    sizes = liberty.lef_sizes(CASES / "liberty_cells.lef")
    assert liberty.cell_area("sg13g2_nand3_1", sizes) == liberty.Decimal("3")
    with pytest.raises(LibertyError, match="no SIZE for sg13g2_inv_1"):
        liberty.cell_area("sg13g2_inv_1", sizes)


def test_lef_garbled_size_fails():
    with pytest.raises(LibertyError, match=r"liberty_garbled.lef:\d+: cannot read SIZE of sg13g2_inv_1"):
        liberty.lef_sizes(CASES / "liberty_garbled.lef")


# WRITING

def test_library_states_and_mean(tmp_path):
    path = tmp_path / "nand3.lib"
    xor2 = fake_results("sg13g2_xor2_1", ["A", "B"], "X", lambda a, b: a ^ b)
    liberty.write_library(CORNER, {"sg13g2_nand3_1": NAND3, "sg13g2_xor2_1": xor2}, path)
    text = path.read_text()
    assert text.startswith("/* Generated by stackleak")
    assert "library (stackleak_sg13g2_tt_1p20V_27C)" in text
    found, means = groups(text)
    assert len(found) == 8 + 4

    solved = {state["label"]: state["leakage_w"] * 1e12 for state in nand3()["states"]}
    nand3_groups = found[:8]
    for when, value in nand3_groups:
        hits = ["".join(str(values[n]) for n in "ABC") for values in vectors("ABC") if liberty.evaluate(when, values)]
        assert len(hits) == 1
        assert value == pytest.approx(solved[hits[0]], rel=1e-6)
    assert means["sg13g2_nand3_1"] == pytest.approx(sum(v for _, v in nand3_groups) / 8, rel=1e-6)
    assert means["sg13g2_xor2_1"] == pytest.approx(sum(v for _, v in found[8:]) / 4, rel=1e-6)
    assert 'function : "(!A&B) | (A&!B)";' in text
    assert "area : 9.072;" in text


def test_header_names_the_command_without_run_arguments(tmp_path):
    path = liberty.write_library(CORNER, {"sg13g2_nand3_1": NAND3}, tmp_path / "header.lib", readers=False)
    first = path.read_text().splitlines()[0]
    assert first == "/* Generated by stackleak (python -m stackleak.cli lib) from its own ngspice runs; do not edit."


def test_pins_come_from_results_alone(tmp_path):
    # A macro has no .subckt card in the kit netlist, so the writer takes the pins the results give.
    data = fake_results("sg13g2_nand3_1", ["A", "B", "D"], "Y", lambda a, b, d: 1 - (a & b & d))
    path = liberty.write_library(CORNER, {"sg13g2_nand3_1": data}, tmp_path / "pins.lib", readers=False)
    text = path.read_text()
    assert "pin (D) {" in text and "pin (C) {" not in text
    assert 'function : "!A | !B | !D";' in text


def test_reference_results_are_refused(tmp_path):
    data = nand3()
    data["source"] = "ngspice"
    data["options"] = {"reltol": 1e-5}
    data["run_dir"] = "build/runs/proof"
    for state in data["states"]:
        for key in ("iterations", "method", "residual_a", "currents", "components", "gate_ratio"):
            del state[key]
        state["gate_currents"] = dict.fromkeys(data["devices"], 0.0)
    with pytest.raises(ResultsError, match=r"results of sg13g2_nand3_1 \(sg13g2_nand3_1\): source is ngspice, "
                                           r"expected stack"):
        liberty.write_library(CORNER, {"sg13g2_nand3_1": data}, tmp_path / "reference.lib", readers=False)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("mask, expected", [(0o022, 0o644), (0o027, 0o640), (0o002, 0o664)])
def test_library_mode_follows_the_umask(tmp_path, umask, mask, expected):
    path = tmp_path / "mode.lib"
    path.write_text("older library\n")
    path.chmod(0o600)
    umask(mask)
    liberty.write_library(CORNER, {"sg13g2_nand3_1": NAND3}, path)
    assert mode(path) == expected
    assert path.read_text().startswith("/* Generated by stackleak")


def test_unread_library_leaves_the_older_one(tmp_path, monkeypatch):
    path = tmp_path / "kept.lib"
    path.write_text("older library\n")

    def refuse(library):
        raise LibertyError(f"{library}: OpenSTA did not read it cleanly")

    monkeypatch.setattr(liberty, "check_readers", refuse)
    with pytest.raises(LibertyError, match="OpenSTA did not read it"):
        liberty.write_library(CORNER, {"sg13g2_nand3_1": NAND3}, path)
    assert path.read_text() == "older library\n"
    assert [entry.name for entry in tmp_path.iterdir()] == ["kept.lib"]


def test_update_copies_the_built_library(tmp_path, monkeypatch, umask):
    monkeypatch.setenv("STACKLEAK_BUILD", str(tmp_path / "build"))
    committed = tmp_path / "lib" / "committed.lib"
    monkeypatch.setattr(liberty, "committed_path", lambda corner: committed)
    with pytest.raises(LibertyError, match=r"stackleak_sg13g2_tt_1p20V_27C.lib: no built library to copy for "
                                           r"corner tt_1p20V_27C; run make lib"):
        liberty.update_library(CORNER)
    assert not committed.exists()

    built = liberty.write_library(CORNER, {"sg13g2_nand3_1": NAND3}, liberty.build_path(CORNER), readers=False)
    umask(0o022)
    assert liberty.update_library(CORNER) == committed
    assert committed.read_text() == built.read_text()
    assert mode(committed) == 0o644


def test_leakage_value_keeps_six_digits(tmp_path):
    data = nand3()
    data["states"][0]["leakage_a"] = 123.456789e-12 / 1.2
    data["states"][0]["leakage_w"] = 123.456789e-12
    data["states"][0]["gate_ratio"] = 4e-12 / data["states"][0]["leakage_a"]
    path = liberty.write_library(CORNER, {"sg13g2_nand3_1": data}, tmp_path / "digits.lib", readers=False)
    assert "value : 123.457;" in path.read_text()


def test_written_library_read_by_opensta_and_yosys(tmp_path):
    path = liberty.write_library(CORNER, {"sg13g2_nand3_1": NAND3}, tmp_path / "read.lib", readers=False)
    liberty.check_readers(path)


def test_reader_warning_fails(tmp_path):
    path = liberty.write_library(CORNER, {"sg13g2_nand3_1": NAND3}, tmp_path / "warn.lib", readers=False)
    path.write_text(path.read_text().replace("direction : input;", "direction : inbound;", 1))
    with pytest.raises(LibertyError, match="OpenSTA .*unknown port direction"):
        liberty.check_readers(path)


def test_reader_missing_tool_fails(tmp_path, monkeypatch):
    path = tmp_path / "any.lib"
    path.write_text("library (any) {\n}\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LibertyError, match="sta is not on PATH"):
        liberty.check_readers(path)


def test_reader_missing_library_fails(tmp_path):
    with pytest.raises(LibertyError, match="absent.lib: library is missing"):
        liberty.check_readers(tmp_path / "absent.lib")


@pytest.mark.parametrize("given, words", [
    (CASES / "liberty_garbled.json", "not JSON"),
    (CASES / "liberty_absent.json", "results of sg13g2_nand3_1 are missing"),
])
def test_bad_results_file_leaves_no_library(tmp_path, given, words):
    path = tmp_path / "lib" / "bad.lib"
    with pytest.raises(ResultsError, match=words) as caught:
        liberty.write_library(CORNER, {"sg13g2_nand3_1": given}, path)
    assert given.name in str(caught.value)
    assert not path.exists()
    assert not path.parent.exists() or not any(path.parent.iterdir())


def test_second_cell_bad_leaves_no_library(tmp_path):
    bad = fake_results("sg13g2_xor2_1", ["A", "B"], "X", lambda a, b: a ^ b)
    bad["states"][1]["nodes"]["X"] = 0.6
    path = tmp_path / "two.lib"
    with pytest.raises(LibertyError, match=r"sg13g2_xor2_1\) state 01: output X"):
        liberty.write_library(CORNER, {"sg13g2_nand3_1": NAND3, "sg13g2_xor2_1": bad}, path)
    assert list(tmp_path.iterdir()) == []


def test_yosys_error_fails(tmp_path, monkeypatch):
    script = tmp_path / "pass.tcl"
    script.write_text('puts "READ OK 1 cells"\nexit 0\n')
    monkeypatch.setattr(liberty, "READ_SCRIPT", script)
    path = liberty.write_library(CORNER, {"sg13g2_nand3_1": NAND3}, tmp_path / "yosys.lib", readers=False)
    path.write_text(path.read_text().replace("direction : input;", "direction : inbound;", 1))
    with pytest.raises(LibertyError, match="Yosys .*direction for pin A"):
        liberty.check_readers(path)


def test_kit_missing_under_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(config.ConfigError, match="kit ihp-sg13g2 not found"):
        liberty.write_library(CORNER, {"sg13g2_nand3_1": NAND3}, tmp_path / "nokit.lib")
    with pytest.raises(config.ConfigError, match="kit nokit not found"):
        config.kit_root("nokit")
    assert not (tmp_path / "nokit.lib").exists()


def test_corner_without_cells_fails(monkeypatch):
    monkeypatch.setattr(config, "characterised", lambda: {CORNER: []})
    with pytest.raises(LibertyError, match=f"no characterised cells for corner {CORNER}"):
        liberty.build_library(CORNER)
