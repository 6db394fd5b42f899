import json
import re
from pathlib import Path

import numpy as np
import pytest

from stackleak import block, config, liberty, results, scale, search

TT = "tt_1p20V_27C"
SS = "ss_1p08V_125C"
CASES = Path(__file__).parent / "cases"
COMMITTED = {name: config.ROOT / "lib" / f"stackleak_sg13g2_{name}.lib" for name in (TT, SS)}


# SYNTHETIC NETLISTS

def cell(name, inputs, leakage, logic=None):
    """A cell model from {label: leakage} and {output: {label: level}}; the output defaults to a NAND."""
    labels = results.labels(inputs)
    logic = logic or {"Y": {label: int("0" in label) for label in labels}}
    return block.CellModel(name, tuple(inputs), tuple(logic), dict(leakage), logic)


def synthetic(instances, inputs=("x", "y"), outputs=("o",), cells=None):
    """A block from [(instance, cell, {pin: net name})], with one-bit ports named as their nets."""
    names = {}

    def bit(net):
        return names.setdefault(net, len(names) + 2)

    ports = {name: {"direction": "input", "bits": [bit(name)]} for name in inputs}
    ports.update({name: {"direction": "output", "bits": [bit(name)]} for name in outputs})
    found = {name: {"type": kind, "connections": {pin: [bit(net)] for pin, net in pins.items()}}
             for name, kind, pins in instances}
    return block.netlist_of(ports, found, cells, "synthetic", "synthetic netlist")


def greedy(model):
    """Follow the child of least bound down to a leaf, never going back."""
    values = [search.UNKNOWN] * len(model.block.inputs)
    for index in range(len(values)):
        bounds = []
        for bit in (0, 1):
            values[index] = bit
            bounds.append(model.bound(tuple(values)))
        values[index] = 0 if bounds[0] <= bounds[1] else 1
    return "".join(map(str, values)), model.bound(tuple(values))


@pytest.fixture()
def trap():
    # Cell P leaks least at (1, 0) and cell Q at (1, 1), so the bound under x = 1 is 0 while every
    # vector under it leaks 10. Under x = 0 both cells leak 3 whatever y is.
    cells = {
        "P": cell("P", ["A", "B"], {"00": 3, "01": 3, "10": 0, "11": 10}),
        "Q": cell("Q", ["A", "B"], {"00": 3, "01": 3, "10": 10, "11": 0}),
    }
    netlist = synthetic([("p", "P", {"A": "x", "B": "y", "Y": "o"}), ("q", "Q", {"A": "x", "B": "y", "Y": "n"})],
                        cells=cells)
    return block.MacroModel(netlist, cells)


def test_greedy_choice_is_wrong_and_the_search_is_not(trap):
    assert greedy(trap) == ("10", 10)
    found = search.branch_and_bound(trap)
    assert (found.vector, found.leakage_w, found.proved) == ("00", 6, True)
    # root, x=1, (1,0), x=0, (0,0); (1,1) and (0,1) are cut by their bounds
    assert (found.nodes, found.evaluations) == (5, 7)
    assert search.least(search.exhaustive(trap)) == ("00", 6)


def test_one_node_short_gives_the_gap_and_no_minimum(trap):
    short = search.branch_and_bound(trap, limit=4)
    assert (short.vector, short.leakage_w, short.nodes, short.proved) == ("10", 10, 4, False)
    assert (short.floor_w, short.gap_w) == (6, 4)
    exact = search.branch_and_bound(trap, limit=5)
    assert exact.proved and exact.gap_w == 0 and exact.floor_w == 6


def test_limit_of_one_node_reaches_no_vector(trap):
    found = search.branch_and_bound(trap, limit=1)
    assert (found.vector, found.nodes, found.proved) == ("", 1, False)
    assert found.leakage_w == float("inf")


@pytest.mark.parametrize("low, high", [(1.0, 2.0), (2.0, 1.0)])
def test_unequal_leakage_in_both_orders(low, high):
    cells = {"B": cell("B", ["A", "B"], {"00": 5.0, "01": low, "10": high, "11": 5.0})}
    model = block.MacroModel(synthetic([("u", "B", {"A": "x", "B": "y", "Y": "o"})], cells=cells), cells)
    wanted = "01" if low < high else "10"
    found = search.branch_and_bound(model)
    assert (found.vector, found.leakage_w) == (wanted, min(low, high))
    assert search.least(search.exhaustive(model)) == (wanted, min(low, high))


def test_tie_goes_to_the_first_vector():
    assert search.least({"01": 1.0, "10": 1.0, "00": 2.0}) == ("01", 1.0)
    assert search.least({"10": 1.0, "01": 1.0}) == ("10", 1.0)
    with pytest.raises(search.SearchError, match="no vectors"):
        search.least({})


@pytest.mark.parametrize("limit", [0, -1, 1.5, True, None])
def test_limit_must_be_a_positive_count(trap, limit):
    with pytest.raises(search.SearchError, match="not a positive count"):
        search.branch_and_bound(trap, limit=limit)


@pytest.mark.parametrize("order", [[0], [0, 0], [1, 2], [0, 1, 2]])
def test_order_must_be_a_permutation(trap, order):
    with pytest.raises(search.SearchError, match="not a permutation"):
        search.branch_and_bound(trap, order)


def test_random_search_follows_its_seed(trap):
    assert search.random_search(trap, 8, 1) == search.random_search(trap, 8, 1)
    assert search.random_search(trap, 1, 3)[1] in (6, 10)
    with pytest.raises(search.SearchError, match="0 random evaluations"):
        search.random_search(trap, 0, 1)


def test_output_unknown_until_the_inputs_decide_it():
    # an inverter chain: the second cell sees the first one's output, and A=X leaves both unknown
    inverter = cell("I", ["A"], {"0": 1.0, "1": 4.0}, {"Y": {"0": 1, "1": 0}})
    cells = {"I": inverter}
    netlist = synthetic([("u0", "I", {"A": "x", "Y": "m"}), ("u1", "I", {"A": "m", "Y": "o"})], inputs=("x",),
                        cells=cells)
    model = block.MacroModel(netlist, cells)
    assert model.bound((search.UNKNOWN,)) == 2.0
    assert model.vector("0") == (5.0, {"u0": "0", "u1": "1"}, {"o": 0})
    assert model.vector("1") == (5.0, {"u0": "1", "u1": "0"}, {"o": 1})


# NETLIST CHECKS

def small(cells=None):
    cells = cells or {"I": cell("I", ["A"], {"0": 1.0, "1": 2.0}, {"Y": {"0": 1, "1": 0}})}
    ports = {"x": {"direction": "input", "bits": [2]}, "o": {"direction": "output", "bits": [3]}}
    instances = {"u0": {"type": "I", "connections": {"A": [2], "Y": [3]}}}
    return ports, instances, cells


@pytest.mark.parametrize("change, words", [
    (lambda p, i: i["u0"].update(type="sg13g2_nor2_1"), "instance u0 is sg13g2_nor2_1, which is not a characterised"),
    (lambda p, i: i["u0"]["connections"].update(A=["0"]), "pin A of instance u0 is tied to the constant '0'"),
    (lambda p, i: i["u0"]["connections"].update(A=[7]), "pin A of instance u0 is on a net that nothing drives"),
    (lambda p, i: i["u0"]["connections"].pop("A"), "instance u0 \\(I\\) connects \\['Y'\\]"),
    (lambda p, i: i["u0"]["connections"].update(A=[2, 3]), "pin A of instance u0 connects \\[2, 3\\], not one net"),
    (lambda p, i: i.update(u1={"type": "I", "connections": {"A": [2], "Y": [3]}}), "drives a net that instance u0"),
    (lambda p, i: i["u0"]["connections"].update(A=[3]), "instances u0 form a loop"),
    (lambda p, i: p["o"].update(bits=[2]), "output o is driven by input x, not by a cell"),
    (lambda p, i: p["o"].update(direction="inout"), "port o has direction 'inout'"),
    (lambda p, i: p.pop("o"), "needs inputs and outputs"),
])
def test_bad_netlists_fail_with_their_names(change, words):
    ports, instances, cells = small()
    change(ports, instances)
    with pytest.raises(block.BlockError, match=words):
        block.netlist_of(ports, instances, cells, "small", "small netlist")


def test_uncharacterised_cell_in_a_mapped_file_fails_with_its_name():
    cells = {"sg13g2_inv_1": cell("sg13g2_inv_1", ["A"], {"0": 1.0, "1": 2.0}, {"Y": {"0": 1, "1": 0}})}
    with pytest.raises(block.BlockError, match="instance u1 is sg13g2_nor2_1, which is not a characterised cell"):
        block.read_mapped(CASES / "block_uncharacterised.json", cells)


@pytest.mark.parametrize("name, words", [("block_garbled.json", "not a Yosys JSON netlist of module cmp4"),
                                         ("absent.json", "mapped netlist is missing")])
def test_garbled_or_missing_mapped_file_fails(name, words):
    with pytest.raises(block.BlockError, match=words):
        block.read_mapped(CASES / name, {})


# CMP4 ON THE SOLVED CELLS

@pytest.fixture(scope="module")
def cmp4(solved, tmp_path_factory):
    """{corner: (macro model, macro results)} of cmp4 mapped onto a library of the freshly solved cells."""
    found = {}
    for name in (TT, SS):
        at = config.corner(name)
        data = solved(at)
        folder = tmp_path_factory.mktemp(f"cmp4_{name}")
        library = liberty.write_library(at, data, folder / "cells.lib")
        mapped, _, _ = block.map_block(library, folder)
        cells = {name: block.cell_model(entry, name) for name, entry in data.items()}
        netlist = block.read_mapped(mapped, cells)
        found[name] = (block.MacroModel(netlist, cells), block.macro(at, netlist, cells, mapped))
    return found


def test_cmp4_maps_onto_the_characterised_cells(cmp4):
    model, data = cmp4[TT]
    assert data["cells"] == {"sg13g2_a21oi_1": 5, "sg13g2_inv_1": 12, "sg13g2_nand2_1": 7, "sg13g2_nand3_1": 1,
                             "sg13g2_nor4_2": 1, "sg13g2_o21ai_1": 3, "sg13g2_xor2_1": 2}
    assert data["inputs"] == ["a[3]", "a[2]", "a[1]", "a[0]", "b[3]", "b[2]", "b[1]", "b[0]"]
    assert data["area_um2"] == pytest.approx(248.5728, abs=1e-9)
    assert block.branch_order(model.block) == [0, 4, 1, 5, 2, 6, 3, 7]
    results.check_macro(data, "cmp4 at tt", "cmp4", config.corner(TT))


@pytest.mark.parametrize("name, vector, nodes", [(TT, "00000111", 105), (SS, "11000000", 65)])
def test_search_equals_the_exhaustive_minimum_on_cmp4(cmp4, name, vector, nodes):
    model, data = cmp4[name]
    every = search.exhaustive(model)
    assert search.least(every) == (vector, data["exhaustive"]["leakage_w"])
    found = data["search"]
    assert (found["vector"], found["nodes"], found["proved"], found["gap_w"]) == (vector, nodes, True, 0.0)
    assert found["limit"] == search.NODE_LIMIT == 1_000_000
    assert found["leakage_w"] == min(every.values())
    short = data["search_short"]
    assert (short["nodes"], short["limit"], short["proved"]) == (nodes - 1, nodes - 1, False)
    assert short["gap_w"] > 0 and short["floor_w"] < found["leakage_w"]


def test_bound_is_never_above_a_completion(cmp4):
    model, _ = cmp4[TT]
    every = search.exhaustive(model)
    generator = np.random.default_rng(7)
    for _ in range(200):
        values = tuple(int(value) for value in generator.integers(0, 3, size=8))
        completions = [label for label in every
                       if all(value == search.UNKNOWN or int(bit) == value for bit, value in zip(label, values))]
        assert model.bound(values) <= min(every[label] for label in completions) * (1 + 1e-12)


def test_cmp4_logic_is_the_comparison(cmp4):
    _, data = cmp4[TT]
    for row in data["vectors"]:
        a, b = int(row["label"][:4], 2), int(row["label"][4:], 2)
        assert row["outputs"] == {"lt": int(a < b), "eq": int(a == b), "gt": int(a > b)}
    functions = liberty.macro_functions(data)
    for label in results.labels(data["inputs"]):
        values = {pin: int(bit) for pin, bit in zip(data["inputs"], label)}
        a, b = int(label[:4], 2), int(label[4:], 2)
        assert [liberty.evaluate(functions[name], values) for name in ("lt", "eq", "gt")] == [a < b, a == b, a > b]


def test_check_macro_refuses_a_miscount(cmp4):
    _, data = cmp4[TT]
    broken = json.loads(json.dumps(data))
    broken["cells"]["sg13g2_inv_1"] = 11
    with pytest.raises(results.ResultsError, match="do not count the instances"):
        results.check_macro(broken, "broken")
    broken = json.loads(json.dumps(data))
    broken["vectors"][3]["leakage_w"] *= 2
    with pytest.raises(results.ResultsError, match="vector 00000011: leakage_w .* is not vdd times leakage_a"):
        results.check_macro(broken, "broken")


# THE COMMITTED LIBRARY

def liberty_value(text, cell, when):
    start = text.index(f"  cell ({cell}) {{")
    body = text[start:text.index("\n  }\n", start)]
    match = re.search(r'when : "' + re.escape(when) + r'";\s*value : ([^;]+);', body)
    assert match, f"{cell} has no group for {when}"
    return float(match.group(1))


def test_macro_at_one_vector_is_the_hand_sum_of_its_instances():
    # cmp4 at tt with a = 0000 and b = 0111, its least-leakage vector. The state of each of the 31
    # instances was labelled by reading the mapped netlist (build/cmp4/tt_1p20V_27C/cmp4_mapped.v) gate
    # by gate from the inputs, and lt = 1, eq = 0, gt = 0 came out as they must.
    states = {
        ("sg13g2_inv_1", "!A"): 5, ("sg13g2_inv_1", "A"): 7,
        ("sg13g2_nand2_1", "!A&!B"): 4, ("sg13g2_nand2_1", "!A&B"): 1, ("sg13g2_nand2_1", "A&!B"): 1,
        ("sg13g2_nand2_1", "A&B"): 1,
        ("sg13g2_a21oi_1", "!A1&!A2&!B1"): 2, ("sg13g2_a21oi_1", "!A1&!A2&B1"): 1,
        ("sg13g2_a21oi_1", "!A1&A2&!B1"): 1, ("sg13g2_a21oi_1", "A1&A2&B1"): 1,
        ("sg13g2_o21ai_1", "A1&!A2&B1"): 1, ("sg13g2_o21ai_1", "A1&A2&B1"): 2,
        ("sg13g2_nand3_1", "!A&B&C"): 1,
        ("sg13g2_nor4_2", "A&!B&!C&!D"): 1,
        ("sg13g2_xor2_1", "!A&B"): 1, ("sg13g2_xor2_1", "A&B"): 1,
    }
    text = COMMITTED[TT].read_text()
    assert sum(states.values()) == 31
    hand = sum(count * liberty_value(text, name, when) for (name, when), count in states.items())
    when = "!a[3]&!a[2]&!a[1]&!a[0]&!b[3]&b[2]&b[1]&b[0]"
    assert liberty_value(text, "cmp4", when) == pytest.approx(hand, rel=1e-5)


def test_corners_that_map_otherwise_fail(build):
    mapped = {name: block.mapped_json(name) for name in (TT, SS)}
    data = json.loads((CASES / "block_uncharacterised.json").read_text())
    for name, path in mapped.items():
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(data))
    block.check_same_mapping([TT, SS])
    data["modules"]["cmp4"]["cells"]["u1"]["connections"]["A"] = [3]
    mapped[SS].write_text(json.dumps(data))
    with pytest.raises(block.BlockError, match=f"cmp4 maps to one netlist at {TT} .* and to another at {SS}"):
        block.check_same_mapping([TT, SS])
    with pytest.raises(block.BlockError, match="not a Yosys JSON netlist of module cmp4"):
        block.mapped_cells(CASES / "block_garbled.json")


def test_vector_time_is_the_least_pass_over_the_labels(trap, monkeypatch):
    ticks = iter(range(100))
    monkeypatch.setattr(block.time, "process_time", lambda: float(next(ticks)))
    assert block.timed_vectors(trap, ["00", "01", "10", "11"], repeats=3) == 0.25


@pytest.mark.parametrize("ports, order", [
    ({"a": 2}, [0, 1]),
    ({"a": 2, "b": 2}, [0, 2, 1, 3]),
    ({"a": 2, "b": 1}, [0, 1, 2]),
])
def test_branch_order_pairs_equal_ports_bit_by_bit(ports, order):
    inputs = tuple(results.bit_name(port, index, width) for port, width in ports.items()
                   for index in range(width - 1, -1, -1))
    netlist = block.Block("b", inputs, ("o",), tuple(range(len(inputs))), (9,), (), 10)
    assert block.branch_order(netlist) == order


def test_mapping_onto_the_written_library_must_match(build, monkeypatch):
    first = block.mapped_json(TT)
    first.parent.mkdir(parents=True)
    text = (CASES / "block_uncharacterised.json").read_text()
    first.write_text(text)
    calls = []

    def fake_map(library, out_dir, **given):
        calls.append(Path(out_dir))
        out_dir.mkdir(parents=True, exist_ok=True)
        (out_dir / "cmp4_mapped.json").write_text(changed)
        return out_dir / "cmp4_mapped.json", None, None

    monkeypatch.setattr(block, "map_block", fake_map)
    changed = text
    assert block.check_mapping(TT, "written.lib") == block.folder(TT) / "written" / "cmp4_mapped.json"
    assert calls == [block.folder(TT) / "written"]
    changed = text.replace('"B": [3]', '"B": [2]')
    with pytest.raises(block.BlockError, match="written.lib: cmp4 maps to .* which differs from the netlist"):
        block.check_mapping(TT, "written.lib")


def test_lef_abstract_is_one_row_of_the_cells(cmp4):
    model, data = cmp4[TT]
    text = block.lef_text(model.block)
    assert "  SIZE 65.76 BY 3.78 ;" in text
    assert 65.76 * 3.78 == pytest.approx(data["area_um2"], abs=1e-9)
    pins = re.findall(r"^  PIN (\S+)\n    DIRECTION (\w+) ;\n    USE (\w+) ;", text, re.MULTILINE)
    assert pins == ([(name, "INPUT", "SIGNAL") for name in data["inputs"]]
                    + [(name, "OUTPUT", "SIGNAL") for name in ("lt", "eq", "gt")]
                    + [("VDD", "INOUT", "POWER"), ("VSS", "INOUT", "GROUND")])


def test_lef_abstract_needs_one_row_height():
    cells = {name: cell(name, ["A"], {"0": 1.0, "1": 2.0}, {"Y": {"0": 1, "1": 0}})
             for name in ("cell_low", "cell_tall")}
    netlist = synthetic([("u0", "cell_low", {"A": "x", "Y": "m"}), ("u1", "cell_tall", {"A": "m", "Y": "o"})],
                        inputs=("x",), cells=cells)
    with pytest.raises(block.BlockError, match=r"heights \[Decimal\('3.78'\), Decimal\('7.56'\)\], not one row"):
        block.lef_text(netlist, CASES / "block_heights.lef")
    short = synthetic([("u0", "cell_low", {"A": "x", "Y": "o"})], inputs=("x",), cells=cells)
    assert "  SIZE 1.92 BY 3.78 ;" in block.lef_text(short, CASES / "block_heights.lef")


# SCALE STUDY

def test_scale_rows_and_report(solved, tmp_path):
    at = config.corner(TT)
    data = solved(at)
    library = liberty.write_library(at, data, tmp_path / "cells.lib")
    cells = {name: block.cell_model(entry, name) for name, entry in data.items()}
    full = scale.measure(at, cells, library, 4, search.NODE_LIMIT, 1, tmp_path)
    assert (full["inputs"], full["instances"], full["found"].nodes, full["found"].proved) == (8, 31, 105, True)
    short = scale.measure(at, cells, library, 4, 20, 1, tmp_path)
    assert (short["found"].nodes, short["found"].proved) == (20, False) and short["found"].gap_w > 0
    model = block.MacroModel(block.read_mapped(tmp_path / "width4" / "cmp4_mapped.json", cells), cells)
    assert short["random_w"] == search.random_search(model, short["found"].evaluations, 1)[1]

    text = scale.report_text(at, [full, short], 20, 1, "pytest", "here")
    assert "| 4 | 8 | 31 | 105 | 205 |" in text and "| yes |" in text and "| no |" in text
    beaten = short["random_w"] < short["found"].leakage_w
    assert ("At width 4 the random search found less" in text) == beaten
    assert text.endswith("Written by `pytest` here.\n")
