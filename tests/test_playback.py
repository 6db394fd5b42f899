import json
import re
import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from stackleak import block, block_proof, config, liberty, playback, proof
from test_proof import MODEL_PATH, PACKAGE, import_graph, reached

CASES = Path(__file__).parent / "cases"
TT = "tt_1p20V_27C"
VDD = 1.2
NAND3 = "sg13g2_nand3_1"
NAND2 = "sg13g2_nand2_1"
COMMITTED = config.ROOT / "lib" / f"stackleak_sg13g2_{TT}.lib"
POWER_UNITS = {"W": Decimal(1), "mW": Decimal("1e-3"), "uW": Decimal("1e-6"), "nW": Decimal("1e-9"),
               "pW": Decimal("1e-12"), "fW": Decimal("1e-15")}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """ngspice references of every characterised tt cell, in the layout of the proof's run folders."""
    root = tmp_path_factory.mktemp("runs")
    for cell in config.characterised()[TT]:
        proof.run_reference(cell, TT, root)
    return root


@pytest.fixture(scope="module")
def block_runs(tmp_path_factory):
    """cmp4 mapped onto the committed library, its flat netlist and a reference of two sample vectors, in
    the layout of a build folder."""
    root = tmp_path_factory.mktemp("block_build")
    folder = root / "cmp4" / TT
    mapped, _, _ = block.map_block(COMMITTED, folder)
    (folder / "cmp4.sp").write_text(block_proof.flat_netlist(mapped, proof.cell_netlist_path(), TT))
    found, _, _ = block_proof.run_chunk(folder / "cmp4.sp", TT, ["00000111", "11000000"], root / "run",
                                           proof.OP_TOLERANCES)
    pins, inputs, outputs = block_proof.block_ports(folder / "cmp4.sp")
    reference = {"block": "cmp4", "corner": TT, "vdd": VDD, "inputs": inputs, "outputs": outputs, "vectors": found}
    path = root / "runs" / "block" / TT / "op" / "reference.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps(reference))
    return root


@pytest.fixture()
def with_block(build, block_runs):
    """The build folder holding the block's flat netlist and its reference runs."""
    shutil.copytree(block_runs / "cmp4", build / "cmp4")
    shutil.copytree(block_runs / "runs", build / "runs")
    return build


def cell_block(text, cell):
    start = text.index(f"  cell ({cell}) {{")
    return start, text.index("\n  }\n", start)


def edited_library(tmp_path, cell, old, new):
    """A copy of the committed library with one text of one cell's group replaced."""
    text = COMMITTED.read_text()
    start, end = cell_block(text, cell)
    block = text[start:end]
    assert block.count(old) == 1
    path = tmp_path / f"edited_{TT}.lib"
    path.write_text(text[:start] + block.replace(old, new) + text[end:])
    return path


def library_value(text, cell, condition):
    """Leakage of one when group of a library text, in watts, read with the library's power unit."""
    unit = re.search(r'leakage_power_unit : "(\d+)(\w+)";', text)
    start, end = cell_block(text, cell)
    value = re.search(r'when : "' + re.escape(condition) + r'";\s*value : ([-+0-9.eE]+);', text[start:end])
    return float(Decimal(value.group(1)) * Decimal(unit.group(1)) * POWER_UNITS[unit.group(2)])


def miss_states(output):
    return sorted(re.findall(r"^MISS \S+ state (\d+) ", output, re.MULTILINE))


# OPENSTA FIGURES

def test_figure_is_the_library_value_of_its_when(tmp_path):
    ports = proof.cell_ports(NAND3)
    played, _ = playback.play_library(COMMITTED, {NAND3: ports}, tmp_path)
    assert sorted(played[NAND3]) == ["000", "001", "010", "011", "100", "101", "110", "111"]
    assert played[NAND3]["110"] == library_value(COMMITTED.read_text(), NAND3, "A&B&!C")
    assert played[NAND3]["110"] == 39.964e-12


def test_committed_library_plays_back(with_block, runs, capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(playback, "committed_report", lambda name: tmp_path / "reports" / f"playback_{name}.md")
    assert playback.play(TT, "pytest playback", library=COMMITTED, runs=runs) == 0
    said = capsys.readouterr().out
    assert miss_states(said) == []
    assert f"playback {TT}: PASS, 62 states" in said
    assert "cmp4: 2 states, 2 pass, 0 miss" in said

    text = playback.report_path(TT).read_text()
    rows = re.findall(r"^\| (sg13g2_\w+|cmp4) \| (\d+) \| (\d+) \| (\d+) \|", text, re.MULTILINE)
    assert [row[0] for row in rows] == config.characterised()[TT] + ["cmp4"]
    assert sum(int(row[1]) for row in rows) == 62
    assert "played through its bus pins in all 256 vectors" in text
    assert all(row[1] == row[2] and row[3] == "0" for row in rows)
    assert "## Misses" not in text
    assert text.rstrip().endswith(".") and "Written by `pytest playback`" in text

    ((corner_name, copied),) = playback.update_reports([TT])
    assert corner_name == TT and copied.read_text() == text


def test_update_without_a_built_report_fails(build, monkeypatch, tmp_path):
    monkeypatch.setattr(playback, "committed_report", lambda name: tmp_path / "reports" / f"playback_{name}.md")
    assert playback.missing_reports([TT]) == [f"{playback.report_path(TT)}: no built playback report; run make proof"]
    with pytest.raises(playback.PlaybackError, match=f"playback_{TT}.md: no built playback report"):
        playback.update_reports([TT])
    assert not (tmp_path / "reports").exists()


# BAD LIBRARIES

@pytest.mark.parametrize("garbled, words", [
    ("A&B&&!C&!D", "when syntax error"),
    ("A&B&!C&!Q", "when references unknown port Q"),
])
def test_garbled_when_fails_with_its_cell_named(with_block, runs, tmp_path, garbled, words):
    library = edited_library(tmp_path, "sg13g2_nor4_2", '"A&B&!C&!D"', f'"{garbled}"')
    # OpenSTA names the line that opens the group, the one above its when
    lines = library.read_text().splitlines()
    number = lines.index(f'      when : "{garbled}";')
    assert lines[number - 1] == "    leakage_power () {"
    stale = playback.report_path(TT)
    stale.parent.mkdir(parents=True)
    stale.write_text("an older report\n")
    with pytest.raises(playback.PlaybackError, match=rf"line {number}\b.*\(cell sg13g2_nor4_2\).*{words}"):
        playback.play(TT, "pytest playback", library=library, runs=runs)
    assert not playback.report_path(TT).exists()


@pytest.mark.parametrize("written, missed", [
    ("!A&!B&C", ["001", "110"]),
    ("", ["110"]),
])
def test_misplaced_when_misses_its_states(build, runs, tmp_path, capsys, written, missed):
    library = edited_library(tmp_path, NAND3, '"A&B&!C"', f'"{written}"')
    assert playback.play(TT, "pytest playback", library=library, runs=runs, cells=[NAND3]) == 1
    said = capsys.readouterr().out
    assert miss_states(said) == missed
    assert "MISS sg13g2_nand3_1 state 110 (A&B&!C) playback " in said

    report = playback.default_report(TT, some_cells=True)
    assert f"| {NAND3} | 8 | {8 - len(missed)} | {len(missed)} |" in report.read_text()
    assert not playback.report_path(TT).exists()


def test_inverted_when_moves_both_figures(tmp_path):
    """Of two groups whose when holds, OpenSTA takes the later one, and a state no when holds for gets
    the cell_leakage_power."""
    library = edited_library(tmp_path, NAND3, '"A&B&!C"', '"!A&!B&C"')
    played, _ = playback.play_library(library, {NAND3: proof.cell_ports(NAND3)}, tmp_path / "play")
    text = COMMITTED.read_text()
    assert played[NAND3]["001"] == library_value(text, NAND3, "A&B&!C")
    start, end = cell_block(text, NAND3)
    mean = float(re.search(r"cell_leakage_power : ([0-9.]+);", text[start:end]).group(1)) * 1e-12
    assert played[NAND3]["110"] == pytest.approx(mean, rel=1e-5)
    for label in ("000", "010", "011", "100", "101", "111"):
        assert played[NAND3][label] == library_value(text, NAND3, proof.when(label, ["A", "B", "C"]))


def test_default_library_is_the_one_make_lib_writes(build):
    assert playback.library_path(TT) == liberty.build_path(TT)


def test_default_references_are_those_of_the_proof_runs(build):
    assert playback.runs_root() == build / "runs" / "proof"
    assert playback.runs_root(build / "elsewhere") == build / "elsewhere"
    reference = build / "runs" / "proof" / TT / NAND3 / "op" / "reference.json"
    assert playback.reference_path(TT, NAND3) == reference
    with pytest.raises(playback.PlaybackError, match=rf"^{re.escape(str(reference))}: no ngspice reference for {NAND3} "
                                                     rf"at {TT}; run make proof-states$"):
        playback.play(TT, "pytest playback", library=COMMITTED, cells=[NAND3])


def test_missing_library_fails(build, tmp_path):
    with pytest.raises(playback.PlaybackError, match=rf"nokit\.lib: no library for corner {TT}; run make lib"):
        playback.play(TT, "pytest playback", library=tmp_path / "nokit.lib")


def test_cell_not_in_the_kit_fails_before_opensta_runs(build, tmp_path):
    stale = playback.default_report(TT, some_cells=True)
    stale.parent.mkdir(parents=True)
    stale.write_text("an older report\n")
    with pytest.raises(playback.PlaybackError, match=r"sg13g2_stdcell\.spice: no \.subckt card for cell nocell$"):
        playback.play(TT, "pytest playback", library=COMMITTED, runs=tmp_path / "runs", cells=[NAND3, "nocell"])
    assert list(playback.folder(TT).iterdir()) == []


def test_block_needs_its_flat_netlist(build, runs):
    with pytest.raises(playback.PlaybackError, match=r"cmp4\.sp: flat netlist of cmp4 is missing; run make lib"):
        playback.play(TT, "pytest playback", library=COMMITTED, runs=runs)


def test_bus_pins_form_one_port_each():
    ports = proof.Ports("cmp4", [], ["a[1]", "a[0]", "b"], ["lt"], [])
    assert playback.wrapper_text({"cmp4": ports}) == "\n".join([
        "module play_cmp4 (a, b, lt);",
        "  input [1:0] a;",
        "  input b;",
        "  output lt;",
        "  cmp4 u0 (.a(a), .b(b), .lt(lt));",
        "endmodule",
        "",
    ])


@pytest.mark.parametrize("names, words", [
    (["a[2]", "a[0]"], "the bits of a are not one bus from 1 down to 0"),
    (["a[0]", "a[1]"], "the bits of a are not one bus"),
    (["a[0]", "a"], "the bits of a are not one bus"),
    (["a-b"], "a-b cannot be written as a plain Verilog name"),
])
def test_odd_ports_fail(names, words):
    with pytest.raises(playback.PlaybackError, match=words):
        playback.ports_of("cmp4", names)


# REFERENCES

def test_reference_missing_a_state_fails(build, runs, tmp_path):
    source = playback.reference_path(TT, NAND3, runs)
    data = json.loads(source.read_text())
    data["states"] = [state for state in data["states"] if state["label"] != "011"]
    target = playback.reference_path(TT, NAND3, tmp_path / "runs")
    target.parent.mkdir(parents=True)
    target.write_text(json.dumps(data))
    with pytest.raises(playback.PlaybackError, match=r"\(sg13g2_nand3_1\): 7 states .*missing 011; run make proof-states"):
        playback.play(TT, "pytest playback", library=COMMITTED, runs=tmp_path / "runs", cells=[NAND3])


def test_absent_reference_fails(build, tmp_path):
    with pytest.raises(playback.PlaybackError, match=r"no ngspice reference for sg13g2_nand3_1 at "
                                                     r"tt_1p20V_27C; run make proof-states"):
        playback.play(TT, "pytest playback", library=COMMITTED, runs=tmp_path / "runs", cells=[NAND3])


# OPENSTA OUTPUT

def test_real_output_cut_off_before_the_count_fails(tmp_path):
    ports = {NAND2: proof.cell_ports(NAND2)}
    verilog = tmp_path / "wrappers.v"
    states = tmp_path / "states.txt"
    verilog.write_text(playback.wrapper_text(ports))
    states.write_text(playback.states_text(ports))
    returncode, stdout, stderr = playback.run_sta(COMMITTED, verilog, states)
    lines = stdout.splitlines()
    assert returncode == 0 and stderr == "" and lines[-1] == "PLAYED 4" and len(lines) == 5
    expected = {NAND2: ["A", "B"]}
    played = playback.read_output(stdout, stderr, returncode, expected, COMMITTED)
    assert played[NAND2]["11"] == library_value(COMMITTED.read_text(), NAND2, "A&B")
    with pytest.raises(playback.PlaybackError, match=r"after sg13g2_nand2_1 state 11 \(A&B\); the run was cut off"):
        playback.read_output("\n".join(lines[:-1]) + "\n", stderr, returncode, expected, COMMITTED)


@pytest.mark.parametrize("states, words", [
    ("playback_states_open_pin.txt", r"sg13g2_nand2_1: library inputs A B differ from the listed inputs A$"),
    ("playback_states_swapped.txt", r"sg13g2_inv_1: instance u0 of wrapper play_swapped is a sg13g2_buf_1$"),
    ("playback_states_absent_cell.txt", r"sg13g2_nor2_1: not in .*stackleak_sg13g2_tt_1p20V_27C.lib$"),
    ("playback_states_apart.txt", r"sg13g2_buf_1: its states are not together in .* \(line 3\)$"),
    ("playback_states_long_label.txt", r"sg13g2_inv_1 state 01: label is not one bit for each of the inputs A "),
])
def test_script_refuses_states_that_do_not_fit(states, words):
    returncode, stdout, stderr = playback.run_sta(COMMITTED, CASES / "playback_wrappers.v", CASES / states)
    assert returncode == 1 and stdout.splitlines()[-1].startswith("Error: ")
    with pytest.raises(playback.PlaybackError, match=words):
        playback.read_output(stdout, stderr, returncode, {}, COMMITTED)


def read_case(name, returncode=0, expected=None):
    text = (CASES / name).read_text()
    return playback.read_output(text, "", returncode, expected or {NAND2: ["A", "B"]}, "case.lib")


def test_good_output_gives_every_figure():
    played = read_case("playback_good.txt")
    assert played == {NAND2: {"00": 48.0878e-12, "01": 67.4863e-12, "10": 40.3628e-12, "11": 170.892e-12}}


@pytest.mark.parametrize("name, returncode, words", [
    ("playback_cut_off.txt", 0, r"ends without the count .*, after sg13g2_nand2_1 state 01 \(!A&B\); the run was cut off"),
    ("playback_stray_line.txt", 0, r"cannot read OpenSTA output line 3 .*, after sg13g2_nand2_1 state 01 \(!A&B\)"),
    ("playback_twice.txt", 0, r"played sg13g2_nand2_1 state 01 \(!A&B\) twice \(line 3\)"),
    ("playback_nan.txt", 0, r"sg13g2_nand2_1 state 10 \(A&!B\): OpenSTA leakage 'nan' is not a finite number"),
    ("playback_zero.txt", 0, r"sg13g2_nand2_1 state 01 \(!A&B\): OpenSTA leakage is 0.000000e\+00 W"),
    ("playback_short.txt", 0, r"sg13g2_nand2_1 state 10 \(A&!B\): OpenSTA gave no figure"),
    ("playback_miscount.txt", 0, r"counts 5 states played where its output holds 4"),
    ("playback_failed.txt", 1, r"failed \(exit 1\): Error: sg13g2_nand2_1 state 01: set_case_analysis 1 B"),
    ("playback_good.txt", 1, r"failed \(exit 1\): PLAYED 4"),
])
def test_bad_output_fails(name, returncode, words):
    with pytest.raises(playback.PlaybackError, match=words):
        read_case(name, returncode)


def test_state_not_asked_for_fails():
    with pytest.raises(playback.PlaybackError, match=r"played sg13g2_nand2_1 state 00, which was not asked for"):
        read_case("playback_good.txt", expected={NAND2: ["A", "B", "C"]})


# BOUND

@pytest.mark.parametrize("reference, bound", [(1e-9, 50e-12), (100e-12, 10e-12)])
@pytest.mark.parametrize("sign", [1, -1])
def test_state_bound_edges(reference, bound, sign):
    def row(error):
        return playback.state_row(NAND2, ["A", "B"], "11", (reference + sign * error) * VDD, reference, VDD)

    inside, past = row(bound * (1 - 1e-6)), row(bound * (1 + 1e-6))
    assert inside["bound"] == pytest.approx(bound, rel=1e-12)
    assert inside["passed"] and inside["ratio"] == pytest.approx(1 - 1e-6, rel=1e-9)
    assert not past["passed"] and past["ratio"] == pytest.approx(1 + 1e-6, rel=1e-9)
    assert past["model"] == pytest.approx(reference + sign * bound * (1 + 1e-6), rel=1e-12)
    assert past["when"] == "A&B"


@pytest.mark.parametrize("order", [1, -1])
def test_report_names_the_worst_state_in_either_order(order):
    low = playback.state_row(NAND2, ["A", "B"], "01", (60e-12 + 2e-12) * VDD, 60e-12, VDD)
    high = playback.state_row(NAND2, ["A", "B"], "11", (200e-12 - 7e-12) * VDD, 200e-12, VDD)
    past = playback.state_row(NAND2, ["A", "B"], "00", (40e-12 + 12e-12) * VDD, 40e-12, VDD)
    corner = config.corner(TT)
    text = playback.report_text(corner, "case.lib", "runs", [(NAND2, [low, high][::order])], "cmd", "here")
    assert f"| {NAND2} | 2 | 2 | 0 | 0.7 at 11 (-3.5 %, -7 pA) |" in text
    text = playback.report_text(corner, "case.lib", "runs", [(NAND2, [low, past, high][::order])], "cmd", "here")
    assert f"| {NAND2} | 3 | 2 | 1 | 1.2 at 00 (+30 %, +12 pA) |" in text
    assert ("MISS sg13g2_nand2_1 state 00 (!A&!B) playback 62.4 pW (52 pA) reference 40 pA bound 10 pA"
            in text.splitlines())


# INDEPENDENCE

def test_playback_reaches_no_model_module():
    graph = import_graph(PACKAGE)
    assert "playback" in graph
    assert reached(graph, "playback") & MODEL_PATH == set()
    assert reached(graph, "playback") == {"__init__", "block_proof", "config", "ngspice", "proof", "results", "waveform"}
