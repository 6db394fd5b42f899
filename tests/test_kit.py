import csv
import dataclasses
import math
import re
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from stackleak import config, kit
from stackleak.kit import KitError
from test_proof import MODEL_PATH, PACKAGE, import_graph, reached

CASES = Path(__file__).resolve().parent / "cases"
TT = "tt_1p20V_27C"
SS = "ss_1p08V_125C"
COMMAND = "python -m stackleak.cli kit --corner tt_1p20V_27C"
COMMITTED_LIBRARY = config.ROOT / "lib" / "stackleak_sg13g2_tt_1p20V_27C.lib"
TT_CELLS = {"sg13g2_nand3_1": 8, "sg13g2_nor4_2": 16, "sg13g2_a21oi_1": 8, "sg13g2_o21ai_1": 8, "sg13g2_mux2_1": 8,
            "sg13g2_xor2_1": 4, "sg13g2_inv_1": 2, "sg13g2_buf_1": 2, "sg13g2_nand2_1": 4}
# kit evaluates Liberty expressions with liberty.evaluate, so liberty is the one model module it may reach
MODEL_MODULES = MODEL_PATH - {"liberty"}
EDGES = [-100, -40, -20, -10, -5, 0, 5, 10, 20, 40, 100, 200]


def read(name):
    return kit.read_library(CASES / name)


def variant(tmp_path, name, old, new):
    """A copy of a case file with one piece of text replaced."""
    text = (CASES / name).read_text()
    assert text.count(old) == 1
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def read_csv(path):
    lines = path.read_text().splitlines()
    return list(csv.DictReader(line for line in lines if not line.startswith("#")))


def count_bins(errors_pct):
    """Bin counts worked out here from the written errors, apart from the code under test."""
    counts = [0] * len(EDGES)
    for value in errors_pct:
        for place in range(len(EDGES) - 1, -1, -1):
            if value >= EDGES[place]:
                counts[place] += 1
                break
    return counts


def histogram_table(path):
    found = []
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\| (-?\d+ to -?\d+ %|\d+ % and up) \| (\d+) \|", line)
        if match:
            found.append(int(match.group(2)))
    return found


def svg_counts(path):
    root = ElementTree.parse(path).getroot()
    bars = [element for element in root.iter("{http://www.w3.org/2000/svg}rect") if element.get("class") == "bar"]
    return [int(bar.find("{http://www.w3.org/2000/svg}title").text.rsplit(": ", 1)[1]) for bar in bars]


def errors_of(path):
    return [math.inf if row["error_pct"] == "inf" else float(row["error_pct"]) for row in read_csv(path)]


# READER

def test_reader_takes_comments_continuations_and_complex_attributes():
    library = read("kit_reader.lib")
    assert library.name == "kit_reader"
    assert library.unit_w == 1e-12
    assert library.nom_voltage == 1.2
    assert list(library.cells) == ["cell_nand2"]

    cell = library.cells["cell_nand2"]
    assert [(pin.name, pin.direction, pin.function) for pin in cell.pins.values()] == [
        ("Y", "output", "!(A*B)"), ("A", "input", None), ("B", "input", None)]
    assert [group.when for group in cell.states] == ["!A&!B", "!A&B", "A*!B", "A*B"]
    assert [group.value_w for group in cell.states] == pytest.approx([40.5e-12, 60.25e-12, 30e-12, 150e-12],
                                                                      rel=1e-12)
    assert [group.value_w for group in cell.defaults] == pytest.approx([999e-12], rel=1e-12)
    assert [group.line for group in cell.states] == [17, 21, 26, 30]


def test_reader_joins_continued_strings_and_counts_lines():
    path = CASES / "kit_reader.lib"
    found = kit.tokens(path.read_text(), path)
    assert found[0] == ("word", "library", 3)
    strings = {line: text for kind, text, line in found if kind == "string" and 40 <= line <= 46}
    assert list(strings) == [41, 44, 45]
    assert "\\" not in strings[41]
    assert [float(number) for number in strings[41].split(",")] == [0.01, 0.1]
    assert (strings[44], strings[45]) == ("0.1, 0.2", "0.3, 0.4")
    assert found[-1] == ("}", "}", 57)


def test_garbled_file_fails_with_its_line():
    with pytest.raises(KitError, match=r"kit_garbled\.lib:6: 'pW' where ; was expected"):
        read("kit_garbled.lib")


@pytest.mark.parametrize("old, new, message", [
    ('when : "!A&!B";', 'when : "!A&!B;', r"kit_reader\.lib:19: cannot read an unclosed string"),
    ("/* trailing comment */", "/* trailing comment", r"kit_reader\.lib:13: cannot read an unclosed comment"),
    ("value : 30;", "value : 30 \\ ;", r"kit_reader\.lib:27: cannot read '\\'"),
    ("value : 30;", "value : thirty;", r"kit_reader\.lib:27: leakage of cell_nand2 is 'thirty', not a number"),
    ("value : 30;", "value : -30;", r"kit_reader\.lib:27: leakage of cell_nand2 is -30.0, below zero"),
    ("value : 30;", "value : 30;\n      value : 31;", r"kit_reader\.lib:28: leakage_power group of cell_nand2 "
                                                   r"gives value twice \(first at line 27\)"),
    ("    pin (B) {", "    pin (A) {", r"kit_reader\.lib:53: cell cell_nand2 gives pin A twice"),
    ("  cell (cell_nand2) {", "  cell (cell_nand2) }", r"kit_reader\.lib:12: '}' where { or ; was expected"),
])
def test_garbled_variants_fail_with_their_line(tmp_path, old, new, message):
    with pytest.raises(KitError, match=message):
        kit.read_library(variant(tmp_path, "kit_reader.lib", old, new))


def test_unclosed_library_fails(tmp_path):
    path = tmp_path / "kit_unclosed.lib"
    path.write_text("\n".join((CASES / "kit_reader.lib").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(KitError, match=r"kit_unclosed\.lib:56: library group of line 3 is not closed"):
        kit.read_library(path)


@pytest.mark.parametrize("marker, kept, line, expected", [
    ("  cell (cell_nand2) {", "  cell (cell_nand2", 12, ", or )"),
    ("  cell (cell_nand2) {", "  cell (cell_nand2)", 12, "{ or ;"),
    ('index_1 ("0.01, 0.1");', "index_1 (", 9, "word or string"),
    ('when : "!A&!B";', "when :", 19, "word or string"),
    ("value : 30;", "value : 30", 27, ";"),
])
def test_file_cut_off_inside_a_group_fails_with_its_line(tmp_path, marker, kept, line, expected):
    text = (CASES / "kit_reader.lib").read_text()
    assert text.count(marker) == 1
    path = tmp_path / "kit_cut.lib"
    path.write_text(text[:text.index(marker) + len(kept)])
    assert kit.tokens(path.read_text(), path)[-1][2] == line
    with pytest.raises(KitError, match=rf"kit_cut\.lib:{line}: file ends where {re.escape(expected)} was expected$"):
        kit.read_library(path)


def test_kit_typ_file_is_read_where_it_lies():
    path = kit.kit_path(TT)
    assert path == config.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    start = time.perf_counter()
    library = kit.read_library(path)
    print(f"kit typ file read in {time.perf_counter() - start:.2f} s")
    assert len(library.cells) == 84
    assert library.unit_w == 1e-12
    assert set(TT_CELLS) <= set(library.cells)


def test_kit_slow_file_is_the_ss_table():
    library = kit.read_library(kit.kit_path(SS))
    assert kit.kit_path(SS).name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert library.nom_voltage == 1.08
    assert len(library.cells) == 84
    assert set(TT_CELLS) <= set(library.cells)


# UNITS

def test_nanowatt_library_against_a_picowatt_one():
    ours, theirs = read("kit_units_nw.lib"), read("kit_pairing_kit.lib")
    assert ours.unit_w == 1e-9
    rows = kit.pair(ours, theirs)
    assert [row["ours_w"] for row in rows] == pytest.approx([125e-12, 40e-12, 0.0, 60e-12], rel=1e-12)
    assert [row["kit_w"] for row in rows] == pytest.approx([100e-12, 50e-12, 0.0, 80e-12], rel=1e-12)
    assert [row["error"] for row in rows] == pytest.approx([0.25, -0.2, 0.0, -0.25], rel=1e-9)


def test_absent_unit_fails(tmp_path):
    path = variant(tmp_path, "kit_units_nw.lib", '  leakage_power_unit : "1nW";\n', "")
    with pytest.raises(KitError, match=rf"{re.escape(str(path))}: library gives no leakage_power_unit"):
        kit.read_library(path)


@pytest.mark.parametrize("unit", ["1kW", "2nW", "1 pA", "pW"])
def test_unknown_unit_fails(tmp_path, unit):
    path = variant(tmp_path, "kit_units_nw.lib", '"1nW"', f'"{unit}"')
    with pytest.raises(KitError, match=rf"{re.escape(str(path))}:2: unknown leakage_power_unit '{unit}'"):
        kit.read_library(path)


@pytest.mark.parametrize("unit, watts", [("1pW", 1e-12), ("10nW", 1e-8), ("100uW", 1e-4), ("1mW", 1e-3),
                                         ("1W", 1.0), ("1fW", 1e-15)])
def test_known_units(tmp_path, unit, watts):
    path = variant(tmp_path, "kit_units_nw.lib", '"1nW"', f'"{unit}"')
    assert kit.read_library(path).unit_w == pytest.approx(watts, rel=1e-12)


# PAIRING

def test_kit_when_strings_are_resolved_through_the_output():
    ours, theirs = read("kit_pairing_ours.lib"), read("kit_pairing_kit.lib")
    rows = kit.pair(ours, theirs)
    assert [(row["cell"], row["label"], row["when"], row["kit_when"]) for row in rows] == [
        ("cell_nor2", "00", "!A&!B", "!A&!B&Y"),
        ("cell_nor2", "01", "!A&B", "!A&B&!Y"),
        ("cell_nor2", "10", "A&!B", "A&!B&!Y"),
        ("cell_nor2", "11", "A&B", "A&B&!Y"),
        ("cell_xor2", "00", "!A&!B", "!A&!B&!X"),
        ("cell_xor2", "01", "!A&B", "!A&B&X"),
        ("cell_xor2", "10", "A&!B", "A&!B&X"),
        ("cell_xor2", "11", "A&B", "A&B&!X"),
    ]
    assert [row["ours_w"] * 1e12 for row in rows] == pytest.approx([112, 46, 5, 80, 13, 700, 30, 10.6], rel=1e-9)
    assert [row["kit_w"] * 1e12 for row in rows] == pytest.approx([100, 50, 0, 80, 20, 200, 40, 10], rel=1e-9)
    errors = [row["error"] for row in rows]
    assert errors[2] == math.inf
    assert errors[:2] + errors[3:] == pytest.approx([0.12, -0.08, 0.0, -0.35, 2.5, -0.25, 0.06], rel=1e-9)


def test_state_that_pairs_twice_fails():
    ours, theirs = read("kit_pairing_bad.lib"), read("kit_pairing_kit.lib")
    with pytest.raises(KitError, match=r"cell_twice input vector 00 \(!A&!B\): 2 kit leakage groups hold where "
                                       r"exactly one must \(\"!A&Y\" \(line 63\), \"!A&!B\" \(line 67\)\)"):
        kit.pair_cell(ours.cells["cell_twice"], theirs.cells["cell_twice"], ours.path, theirs.path)


def test_state_that_pairs_with_nothing_fails():
    ours, theirs = read("kit_pairing_bad.lib"), read("kit_pairing_kit.lib")
    with pytest.raises(KitError, match=r"cell_none input vector 0 \(!A\): 0 kit leakage groups hold where "
                                       r"exactly one must \(no group\)"):
        kit.pair_cell(ours.cells["cell_none"], theirs.cells["cell_none"], ours.path, theirs.path)


def test_our_side_must_pair_exactly_once():
    ours, theirs = read("kit_pairing_ours.lib"), read("kit_pairing_kit.lib")
    cell = ours.cells["cell_nor2"]
    short = dataclasses.replace(cell, states=cell.states[1:])
    with pytest.raises(KitError, match=r"cell_nor2 input vector 00 \(!A&!B\): 0 our leakage groups hold"):
        kit.pair_cell(short, theirs.cells["cell_nor2"], ours.path, theirs.path)
    doubled = dataclasses.replace(cell, states=cell.states + cell.states[3:])
    with pytest.raises(KitError, match=r"cell_nor2 input vector 11 \(A&B\): 2 our leakage groups hold"):
        kit.pair_cell(doubled, theirs.cells["cell_nor2"], ours.path, theirs.path)


def test_kit_group_that_never_holds_fails():
    ours, theirs = read("kit_pairing_ours.lib"), read("kit_pairing_kit.lib")
    cell = theirs.cells["cell_nor2"]
    extra = dataclasses.replace(cell, states=cell.states + [kit.Leakage("A&B&Y", 1e-12, 99)])
    with pytest.raises(KitError, match=r"kit_pairing_kit\.lib:99: kit leakage group \"A&B&Y\" \(line 99\) of "
                                       r"cell_nor2 holds at no input vector"):
        kit.pair_cell(ours.cells["cell_nor2"], extra, ours.path, theirs.path)


def test_function_that_differs_from_the_kit_fails():
    ours, theirs = read("kit_pairing_ours.lib"), read("kit_pairing_kit.lib")
    cell = ours.cells["cell_nor2"]
    wrong = dataclasses.replace(cell, pins={**cell.pins, "Y": dataclasses.replace(cell.pins["Y"], function="!A")})
    with pytest.raises(KitError, match=r"cell_nor2 pin Y at input vector 01 \(!A&B\): our function \"!A\" gives 1, "
                                       r"the kit's \"!\(A\+B\)\" gives 0"):
        kit.pair_cell(wrong, theirs.cells["cell_nor2"], ours.path, theirs.path)


def test_input_pins_that_differ_fail():
    ours, theirs = read("kit_pairing_ours.lib"), read("kit_pairing_kit.lib")
    cell = theirs.cells["cell_nor2"]
    fewer = dataclasses.replace(cell, pins={name: pin for name, pin in cell.pins.items() if name != "B"})
    with pytest.raises(KitError, match=r"cell_nor2: input pins \['A', 'B'\] in .* differ from \['A'\] in "):
        kit.pair_cell(ours.cells["cell_nor2"], fewer, ours.path, theirs.path)


def test_cell_missing_in_the_kit_fails():
    ours, theirs = read("kit_pairing_ours.lib"), read("kit_pairing_kit.lib")
    kept = {name: cell for name, cell in theirs.cells.items() if name != "cell_xor2"}
    fewer = dataclasses.replace(theirs, cells=kept)
    with pytest.raises(KitError, match=r"kit_pairing_ours\.lib:\d+: cell cell_xor2 is not in the kit library"):
        kit.pair(ours, fewer)


def test_cells_are_paired_in_library_order():
    ours, theirs = read("kit_pairing_ours.lib"), read("kit_pairing_kit.lib")
    reordered = dataclasses.replace(ours, cells=dict(reversed(ours.cells.items())))
    assert list(dict.fromkeys(row["cell"] for row in kit.pair(reordered, theirs))) == ["cell_xor2", "cell_nor2"]


def test_own_macro_is_passed_over_and_any_other_stranger_fails(tmp_path):
    ours, theirs = read("kit_pairing_ours.lib"), read("kit_pairing_kit.lib")
    every = kit.pair(ours, theirs)
    assert kit.pair(ours, theirs, own=["cell_xor2"]) == [row for row in every if row["cell"] != "cell_xor2"]
    stranger = dataclasses.replace(theirs, cells={"cell_nor2": theirs.cells["cell_nor2"]})
    with pytest.raises(KitError, match=r"cell cell_xor2 is not in the kit library"):
        kit.pair(ours, stranger)
    assert kit.pair(ours, stranger, own=["cell_xor2"]) == kit.pair(ours, theirs, own=["cell_xor2"])

    assert kit.compare(TT, COMMAND, library=CASES / "kit_pairing_ours.lib", kit_library=CASES / "kit_pairing_kit.lib",
                       report_folder=tmp_path, own=["cell_xor2"]) == 0
    text = kit.paths(TT, tmp_path)[0].read_text()
    assert "Our library also holds cell_xor2, our own macro, which has no counterpart" in text
    assert "| cell_xor2 |" not in text
    with pytest.raises(KitError, match="holds no cell cmp4"):
        kit.compare(TT, COMMAND, library=CASES / "kit_pairing_ours.lib", kit_library=CASES / "kit_pairing_kit.lib",
                    report_folder=tmp_path, own=["cmp4"])


# FIGURES

@pytest.mark.parametrize("values, expected", [
    ([0.3, 0.1, 0.2], 0.2),
    ([0.2, 0.1, 0.3], 0.2),
    ([0.1, 0.4, 0.2, 0.3], 0.25),
    ([0.4, 0.3, 0.2, 0.1], 0.25),
    ([1.0, 3.0], 2.0),
    ([3.0, 1.0], 2.0),
    ([math.inf, 0.1, 0.2], 0.2),
    ([0.1, math.inf], math.inf),
    ([math.inf, 0.5, 0.1, 0.2], 0.35),
])
def test_median(values, expected):
    assert kit.median(values) == pytest.approx(expected, rel=1e-12)


def test_median_of_nothing_fails():
    with pytest.raises(KitError, match="no paired states"):
        kit.median([])


@pytest.mark.parametrize("ours, theirs, expected", [(3.0, 2.0, 0.5), (2.0, 3.0, -1 / 3), (1e-12, 0.0, math.inf),
                                                    (0.0, 0.0, 0.0), (0.0, 2.0, -1.0)])
def test_relative_error(ours, theirs, expected):
    assert kit.relative_error(ours, theirs) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("errors, chosen", [([0.1, -0.3], 1), ([-0.3, 0.1], 0), ([0.2, -0.2], 0),
                                            ([0.5, math.inf, 9.0], 1)])
def test_worst_state_is_the_largest_magnitude(errors, chosen):
    rows = [{"error": error} for error in errors]
    assert kit.worst(rows) is rows[chosen]


@pytest.mark.parametrize("figure, miss", [(0.4001, True), (0.3999, False), (0.40, False), (math.inf, True)])
def test_median_bound(figure, miss):
    assert kit.MEDIAN_BOUND == 0.40
    assert kit.missed(figure) is miss


@pytest.mark.parametrize("name, status, median_pct", [("kit_bound_over.lib", 1, 40.01),
                                                      ("kit_bound_under.lib", 0, 39.99)])
def test_median_just_past_the_bound(tmp_path, capsys, name, status, median_pct):
    found = kit.compare(TT, COMMAND, library=CASES / name, kit_library=CASES / "kit_bound_kit.lib",
                        report_folder=tmp_path)
    said = capsys.readouterr().out
    assert found == status
    rows = read_csv(tmp_path / f"kit_{TT}.csv")
    assert [row["kit_pW"] for row in rows] == ["100"] * 4
    errors = sorted(abs(error) for error in errors_of(tmp_path / f"kit_{TT}.csv"))
    assert (errors[1] + errors[2]) / 2 == pytest.approx(median_pct, abs=1e-9)
    assert ("MISS kit median at tt_1p20V_27C 40.01 % above the bound of 40 %" in said) is bool(status)
    assert sum(line.startswith("MISS ") for line in said.splitlines()) == status
    verdict = "MISS" if status else "PASS"
    assert f"| verdict | {verdict} |" in (tmp_path / f"kit_{TT}.md").read_text()


# HISTOGRAM

def test_histogram_edges():
    errors = [-1.0, -0.4, -0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2, 0.4, 1.0, 2.0, math.inf, -0.0001, 1.9999]
    assert kit.histogram(errors) == [1, 1, 1, 1, 2, 1, 1, 1, 1, 1, 2, 2]


def test_histogram_refuses_an_error_under_its_first_edge():
    with pytest.raises(KitError, match="under the first bin edge"):
        kit.histogram([-1.0001])


def test_histogram_counts_the_written_errors(tmp_path):
    assert kit.compare(TT, COMMAND, library=CASES / "kit_pairing_ours.lib", kit_library=CASES / "kit_pairing_kit.lib",
                       report_folder=tmp_path) == 0
    md, table, drawing = kit.paths(TT, tmp_path)
    counted = count_bins(errors_of(table))
    assert counted == [0, 2, 0, 1, 0, 1, 1, 1, 0, 0, 0, 2]
    assert histogram_table(md) == counted
    assert svg_counts(drawing) == counted


# REPORTS

def test_reports_of_a_small_pair(tmp_path):
    assert kit.compare(TT, COMMAND, library=CASES / "kit_pairing_ours.lib", kit_library=CASES / "kit_pairing_kit.lib",
                       report_folder=tmp_path) == 0
    md, table, _ = kit.paths(TT, tmp_path)
    rows = read_csv(table)
    assert [list(row.values()) for row in rows[:3]] == [["cell_nor2", "!A&!B", "112", "100", "12.0000"],
                                                       ["cell_nor2", "!A&B", "46", "50", "-8.0000"],
                                                       ["cell_nor2", "A&!B", "5", "0", "inf"]]
    lines = table.read_text().splitlines()
    assert lines[0] == "cell,when,stackleak_pW,kit_pW,error_pct"
    assert lines[-1].startswith(f"# Written by `{COMMAND}` ")
    text = md.read_text()
    assert "| median of the error magnitude | 18.50 % |" in text
    assert "| paired states | 8 |" in text
    assert "| worst state | cell_nor2 `A&!B` (+inf, 5 pW against 0 pW) |" in text
    assert "| cell_xor2 | 4 | 30.00 % | `!A&B` | +250.00 % | 700 | 200 |" in text
    assert "The kit table typ_1p20V_25C is at 25 °C, 2 °C from this corner." in text
    assert text.rstrip().splitlines()[-1].startswith(f"Written by `{COMMAND}` ")


def test_failed_run_leaves_no_report(tmp_path):
    for path in kit.paths(TT, tmp_path):
        path.write_text("older\n")
    with pytest.raises(KitError, match="cell_twice input vector 00"):
        kit.compare(TT, COMMAND, library=CASES / "kit_pairing_bad.lib", kit_library=CASES / "kit_pairing_kit.lib",
                    report_folder=tmp_path)
    assert not any(path.exists() for path in kit.paths(TT, tmp_path))


def test_voltage_of_another_corner_fails(tmp_path):
    with pytest.raises(KitError, match=r"kit_bound_kit\.lib: nom_voltage is 1.2 V, where corner ss_1p08V_125C is "
                                       r"at 1.08 V"):
        kit.compare(SS, COMMAND, library=variant(tmp_path, "kit_bound_under.lib", "1.2;", "1.08;"),
                    kit_library=CASES / "kit_bound_kit.lib", report_folder=tmp_path)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(KitError, match=r"nokit\.lib: Liberty file is missing"):
        kit.compare(TT, COMMAND, library=CASES / "kit_bound_under.lib", kit_library=tmp_path / "nokit.lib",
                    report_folder=tmp_path)


def test_missing_built_library_fails(build):
    with pytest.raises(KitError, match=rf"stackleak_sg13g2_{TT}\.lib: no built library for corner {TT}; run make lib"):
        kit.compare(TT, COMMAND)


def test_missing_kit_table_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=r"sg13g2_stdcell_typ_1p20V_25C\.lib: kit Liberty table typ_1p20V_25C of "
                                       r"corner tt_1p20V_27C is missing"):
        kit.compare(TT, COMMAND, library=CASES / "kit_bound_under.lib", report_folder=tmp_path)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(config, "kit_name", lambda data=None: "nokit")
    with pytest.raises(KitError, match="kit nokit not found"):
        kit.kit_path(TT)


def test_paths():
    folder = config.build_dir() / "reports"
    assert kit.paths(TT) == (folder / f"kit_{TT}.md", folder / f"kit_{TT}.csv", folder / f"kit_{TT}.svg")
    assert kit.committed_paths(TT) == (config.ROOT / "reports" / f"kit_{TT}.md",
                                       config.ROOT / "reports" / f"kit_{TT}.csv")


def test_update_copies_markdown_and_csv_once_all_are_built(build, tmp_path, monkeypatch):
    monkeypatch.setattr(kit, "committed_paths", lambda name: (tmp_path / "reports" / f"kit_{name}.md",
                                                              tmp_path / "reports" / f"kit_{name}.csv"))
    assert kit.compare(TT, COMMAND, library=CASES / "kit_bound_under.lib",
                       kit_library=CASES / "kit_bound_kit.lib") == 0
    assert [line.split(":")[0] for line in kit.missing_reports([TT, SS])] == [str(path) for path in kit.paths(SS)[:2]]
    with pytest.raises(KitError, match=rf"kit_{SS}\.md: no built kit report"):
        kit.update_reports([TT, SS])
    assert not (tmp_path / "reports").exists()

    copied = kit.update_reports([TT])
    assert [path.name for _, path in copied] == [f"kit_{TT}.md", f"kit_{TT}.csv"]
    for built, committed in zip(kit.paths(TT), kit.committed_paths(TT)):
        assert committed.read_text() == built.read_text()
    assert sorted(path.name for path in (tmp_path / "reports").iterdir()) == [f"kit_{TT}.csv", f"kit_{TT}.md"]


# INDEPENDENCE

def test_only_cli_imports_kit_and_kit_reaches_no_model_module():
    graph = import_graph(PACKAGE)
    assert "kit" in graph and MODEL_MODULES <= set(graph)
    assert {module for module, imported in graph.items() if "kit" in imported} <= {"cli"}
    assert reached(graph, "kit") & MODEL_MODULES == set()


# COMMITTED LIBRARY AGAINST THE KIT

def test_committed_tt_library_against_the_kit_typ_table(tmp_path, capsys):
    status = kit.compare(TT, COMMAND, library=COMMITTED_LIBRARY, report_folder=tmp_path, own=["cmp4"])
    md, table, drawing = kit.paths(TT, tmp_path)
    rows = read_csv(table)
    cells = {}
    for row in rows:
        cells[row["cell"]] = cells.get(row["cell"], 0) + 1
    assert cells == TT_CELLS
    assert list(cells) == list(TT_CELLS)
    assert len(rows) == 60

    errors = errors_of(table)
    figure = kit.median([abs(error) for error in errors])
    with capsys.disabled():
        print(f"\nkit median at {TT}: {figure:.3f} % over {len(rows)} states")
    assert figure < kit.MEDIAN_BOUND * 100
    assert status == 0
    assert histogram_table(md) == count_bins(errors) == svg_counts(drawing)
    text = md.read_text()
    assert "`$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib`" in text
    assert "The kit table typ_1p20V_25C is at 25 °C, 2 °C from this corner." in text
