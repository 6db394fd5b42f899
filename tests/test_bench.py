import copy
import json
import math
import re
from pathlib import Path

import pytest

from stackleak import bench, cli, config, proof, stack, tables
from stackleak.bench import BenchError

CASES = Path(__file__).parent / "cases"
TT = "tt_1p20V_27C"
NAND3 = "sg13g2_nand3_1"
INV = "sg13g2_inv_1"
COMMAND = "python -m stackleak.cli bench --corner tt_1p20V_27C -j 2 --sample"
ORIGIN = "at commit abc1234"


@pytest.fixture()
def measured():
    return json.loads((CASES / "bench_measurements.json").read_text())


def text_of(found):
    return bench.report_text(config.corner(TT), found, COMMAND, ORIGIN)


def row(text, figure):
    found = [line for line in text.splitlines() if line.startswith(f"| {figure} |")]
    assert len(found) == 1, f"no single row {figure}"
    return found[0]


# REPORT

def test_report_gives_every_figure_with_its_budget_and_ratio(measured):
    text = text_of(measured)
    assert text.startswith(f"# Speed at {TT}\n")
    assert "2 workers on the CPUs 4, 5" in text
    assert row(text, "table step, most CPU of 2 tables") == \
        "| table step, most CPU of 2 tables | 24.5 s (lv_pmos w1.12u l0.13u ng1) | 20 s a table | 1.23 | no |"
    assert row(text, "table size, largest of 2") == \
        "| table size, largest of 2 | 16.0 MiB (lv_pmos w1.12u l0.13u ng1) | 15 MiB a table | 1.07 | no |"
    assert row(text, "ngspice sessions a table") == "| ngspice sessions a table | 2 | none given | | |"
    assert row(text, "table loads in one solve of the corner") == \
        "| table loads in one solve of the corner | 4, taking 12.0 s of its 30.0 s | none given | | |"
    assert row(text, "solve a state against a direct ngspice operating point") == \
        "| solve a state against a direct ngspice operating point | 5 ms against 100 ms a state | none given | 0.05 | |"
    assert row(text, "solve and state proof of every cell at this corner") == \
        "| solve and state proof of every cell at this corner | 31.0 s | 2 min for every cell and corner | 0.26 | yes |"
    assert row(text, "settling model, CPU a change over 3 changes") == \
        "| settling model, CPU a change over 3 changes | 200 ms | 0.5 s a change | 0.40 | yes |"
    assert row(text, "settling model, most CPU of one change") == \
        "| settling model, most CPU of one change | 300 ms (sg13g2_nand3_1 A+B+C 111 to 000) | none given | | |"
    assert row(text, "settling model against the ngspice transient") == \
        "| settling model against the ngspice transient | 200 ms against 3.3 s a change | at most 0.1 | 0.06 | yes |"
    assert row(text, "lv_nmos w0.74u l0.13u ng1") == \
        "| lv_nmos w0.74u l0.13u ng1 | 777,925 | 2 | 12.0 s | 6.0 s | 18.0 s | 10.0 MiB |"
    assert row(text, NAND3) == f"| {NAND3} | 8 | 40 ms | 800 ms | 2 | 500 ms | 9.0 s |"
    assert row(text, INV) == f"| {INV} | 2 | 10 ms | 200 ms | 1 | 100 ms | 1.0 s |"
    assert "the committed sample of stackleak.toml only (3 changes)" in text
    assert text.splitlines()[-1] == f"Written by `{COMMAND}` {ORIGIN}."


def test_sessions_that_differ_between_tables_are_given_as_a_range(measured):
    measured["tables"][1]["sessions"] = 3
    assert row(text_of(measured), "ngspice sessions a table") == "| ngspice sessions a table | 2 to 3 | none given | | |"


def test_ratio_is_the_model_over_ngspice_in_both_orders(measured):
    assert bench.ratio(1.0, 4.0, "here") == 0.25
    assert bench.ratio(4.0, 1.0, "here") == 4.0
    for change in measured["settling"]:
        change["model_cpu"], change["spice_cpu"] = change["spice_cpu"], change["model_cpu"]
    for cell in measured["cells"]:
        cell["solve_cpu"], cell["op_cpu"] = cell["op_cpu"], cell["solve_cpu"]
    text = text_of(measured)
    assert row(text, "settling model against the ngspice transient") == \
        "| settling model against the ngspice transient | 3.3 s against 200 ms a change | at most 0.1 | 16.7 | no |"
    assert row(text, "solve a state against a direct ngspice operating point") == \
        "| solve a state against a direct ngspice operating point | 100 ms against 5 ms a state | none given | 20 | |"


def test_worst_table_and_change_do_not_depend_on_their_order(measured):
    text = text_of(measured)
    reordered = copy.deepcopy(measured)
    reordered["tables"].reverse()
    reordered["settling"].reverse()
    again = text_of(reordered)
    for figure in ("table step, most CPU of 2 tables", "table size, largest of 2",
                   "settling model, most CPU of one change"):
        assert row(again, figure) == row(text, figure)


def test_greatest_keeps_the_first_of_equal_values():
    rows = [{"name": "first", "value": 2.0}, {"name": "second", "value": 2.0}, {"name": "less", "value": 1.0}]
    assert bench.greatest(rows, lambda item: item["value"])["name"] == "first"


@pytest.mark.parametrize("past, verdict", [(0.0, "yes"), (1e-9, "no")])
def test_budgets_hold_at_their_limit_and_fail_just_past_it(measured, past, verdict):
    measured["tables"][1].update(spice_cpu=bench.TABLE_CPU - 9.5 + past, bytes=bench.TABLE_SIZE + (1 if past else 0))
    measured["solve"]["cpu"] = bench.PROOF_CPU - 1.0 + past
    for change in measured["settling"]:
        change.update(model_cpu=bench.SETTLE_CPU + past, spice_cpu=5.0)
    text = text_of(measured)
    for figure in ("table step, most CPU of 2 tables", "table size, largest of 2",
                   "solve and state proof of every cell at this corner", "settling model, CPU a change over 3 changes",
                   "settling model against the ngspice transient"):
        assert row(text, figure).endswith(f"| {verdict} |"), figure


# REFUSED MEASUREMENTS

@pytest.mark.parametrize("path, words", [
    (("tables",), "measurement tables is missing"),
    (("solve",), "measurement solve is missing"),
    (("workers",), "measurement workers is missing"),
    (("solve", "loads"), "solve: measurement loads is missing"),
    (("cells", 1, "op_cpu"), f"cells of {INV}: measurement op_cpu is missing"),
    (("settling", 1, "spice_cpu"), "settling of sg13g2_nand3_1 A+B+C 111 to 000: measurement spice_cpu is missing"),
    (("tables", 0, "bytes"), "tables of lv_nmos w0.74u l0.13u ng1: measurement bytes is missing"),
])
def test_a_missing_measurement_is_refused_by_name(measured, path, words):
    place = measured
    for key in path[:-1]:
        place = place[key]
    del place[path[-1]]
    with pytest.raises(BenchError, match=re.escape(f"speed measurements of {TT}")) as raised:
        text_of(measured)
    assert words in str(raised.value)


@pytest.mark.parametrize("path, value", [
    (("cells", 0, "op_cpu"), "0.8 s"),
    (("settling", 0, "model_cpu"), math.nan),
    (("tables", 1, "spice_cpu"), -1.0),
    (("solve", "loads"), 0),
    (("workers",), True),
    (("cpus",), []),
    (("changes",), "some"),
    (("settling",), []),
    (("cells",), {"cell": NAND3}),
])
def test_a_garbled_measurement_is_refused(measured, path, value):
    place = measured
    for key in path[:-1]:
        place = place[key]
    place[path[-1]] = value
    with pytest.raises(BenchError, match=f"speed measurements of {TT}.*{path[-1]}"):
        text_of(measured)


def test_no_ratio_without_ngspice_cpu(measured):
    for change in measured["settling"]:
        change["spice_cpu"] = 0.0
    with pytest.raises(BenchError, match="settling: ngspice took 0.0 s of CPU, so there is no ratio to form"):
        text_of(measured)


# COUNTERS

def test_counting_sees_every_name_of_a_function_and_restores_them(monkeypatch):
    seen = []

    def load(dtype, corner):
        seen.append(dtype)
        return dtype

    monkeypatch.setattr(tables, "load_table", load)
    monkeypatch.setattr(stack, "load_table", load, raising=False)
    loads = bench.table_loads(lambda: [tables.load_table("n", TT), stack.load_table("p", TT)])
    assert (loads.count, seen) == (2, ["n", "p"])
    assert tables.load_table is load and stack.load_table is load

    with pytest.raises(RuntimeError, match="inside"):
        with bench.counting(load):
            raise RuntimeError("inside")
    assert tables.load_table is load


def test_counting_a_function_no_module_holds_fails():
    with pytest.raises(BenchError, match="is bound in no stackleak module"):
        with bench.counting(lambda: None):
            pass


# MEASUREMENT

def test_changes_are_those_of_make_settle_or_the_sample():
    every = bench.settling_changes([NAND3, INV], "every")
    assert len(every) == 3 * 8 + 1 + 2
    assert every[:2] == [(NAND3, "000", "100"), (NAND3, "000", "010")]
    assert (NAND3, "111", "000") in every
    assert bench.settling_changes([NAND3, INV], "sample") == [(NAND3, "111", "000"), (NAND3, "000", "100"),
                                                              (NAND3, "100", "000"), (INV, "1", "0")]
    with pytest.raises(BenchError, match="no settling changes"):
        bench.settling_changes(["sg13g2_nand4_1"], "sample")
    with pytest.raises(BenchError, match="neither every nor sample"):
        bench.settling_changes([NAND3], "all")


@pytest.fixture()
def workers(monkeypatch):
    """The ngspice and table work of measure, replaced by fixed figures run in this process."""
    def serial(function, calls, jobs=None, done=None):
        found = {}
        for key, arguments in calls:
            found[key] = function(*arguments)
            if done:
                done(key, found[key])
        return found

    def table(folder, dtype, corner_name, position):
        return {"type": dtype.label, "points": 8, "sessions": 2, "spice_cpu": 1.0, "python_cpu": 1.0, "bytes": 100}

    def points(folder, cell, corner_name, runs):
        return {"states": 8 if cell == NAND3 else 2, "op_cpu": 0.5, "op_sessions": 1}

    monkeypatch.setattr(bench.ngspice, "parallel", serial)
    monkeypatch.setattr(bench, "_table", table)
    monkeypatch.setattr(bench, "_operating_points", points)
    monkeypatch.setattr(bench, "_settle_model", lambda folder, cell, corner_name, pairs: {pair: 0.1 for pair in pairs})
    monkeypatch.setattr(bench, "_transient", lambda *arguments: {"spice_cpu": 2.0, "sessions": 1})
    monkeypatch.setattr(bench, "solve_states", lambda corner, names: {NAND3: (8, 0.2), INV: (2, 0.1)})
    monkeypatch.setattr(tables, "load_table", lambda dtype, corner: None)


def test_measure_gathers_every_figure_into_the_bench_folder(build, workers):
    corner = config.corner(TT)

    def solve():
        assert config.build_dir() == build / "bench" / TT
        for _ in range(5):
            tables.load_table(None, corner)

    found = bench.measure(corner, [NAND3, INV], "sample", 2, solve, report=lambda line: None)
    assert config.build_dir() == build
    assert [row["sessions"] for row in found["tables"]] == [2] * len(found["tables"])
    assert found["solve"]["loads"] == 5
    assert [(row["cell"], row["states"], row["solve_cpu"]) for row in found["cells"]] == [(NAND3, 8, 0.2),
                                                                                        (INV, 2, 0.1)]
    assert [row["change"] for row in found["settling"]] == [f"{NAND3} A+B+C 111 to 000", f"{NAND3} A 000 to 100",
                                                            f"{NAND3} A 100 to 000", f"{INV} A 1 to 0"]
    bench.check(found, "measured")


def test_measure_fails_where_the_solve_loads_nothing_or_builds_a_table(build, workers):
    corner = config.corner(TT)
    with pytest.raises(BenchError, match="loaded no table in this process"):
        bench.measure(corner, [NAND3, INV], "sample", 2, lambda: None, report=lambda line: None)

    def builds():
        tables.load_table(None, corner)
        path = tables.corner_folder(corner) / "code" / "type.npz"
        path.parent.mkdir(parents=True)
        path.write_text("table\n")

    with pytest.raises(BenchError, match="changed the tables"):
        bench.measure(corner, [NAND3, INV], "sample", 2, builds, report=lambda line: None)


def test_measure_fails_where_the_proof_ran_other_states(build, workers, monkeypatch):
    monkeypatch.setattr(bench, "solve_states", lambda corner, names: {NAND3: (7, 0.2), INV: (2, 0.1)})
    with pytest.raises(BenchError, match=f"{NAND3}: the state proof ran 8 states where the solve timed 7"):
        bench.measure(config.corner(TT), [NAND3, INV], "sample", 2, lambda: tables.load_table(None, None),
                      report=lambda line: None)


# REPORT FILES AND COMMAND

@pytest.mark.parametrize("sample", [False, True])
def test_bench_writes_its_report_and_report_update_copies_only_a_full_one(build, tmp_path, monkeypatch, measured,
                                                                            capsys, sample):
    monkeypatch.setattr(config, "characterised", lambda: {TT: [NAND3, INV]})
    calls = []

    def measure(corner, names, kind, jobs, solve, report=print):
        calls.append((corner.name, names, kind, jobs))
        return dict(measured, changes=kind)

    monkeypatch.setattr(bench, "measure", measure)
    argv = ["bench", "--corner", TT, "-j", "2"] + (["--sample"] if sample else [])
    assert cli.main(argv) == 0
    assert calls == [(TT, [NAND3, INV], "sample" if sample else "every", 2)]
    built = bench.report_path(TT, partial=sample)
    assert built == build / ("bench" if sample else "reports") / f"speed_{TT}.md"
    footer = rf"Written by `python -m stackleak.cli {' '.join(argv)}` at commit [0-9a-f]+( with uncommitted changes)?\."
    assert re.fullmatch(footer, built.read_text().splitlines()[-1])

    if sample:
        assert bench.missing_reports([TT]) == [f"{bench.report_path(TT)}: no built speed report; run make bench"]
        with pytest.raises(BenchError, match="no built speed report; run make bench"):
            bench.update_reports([TT])
        assert not (tmp_path / "reports").exists()
    else:
        assert bench.update_reports([TT]) == [(TT, tmp_path / "reports" / f"speed_{TT}.md")]
        assert (tmp_path / "reports" / f"speed_{TT}.md").read_text() == built.read_text()


def test_failed_bench_leaves_no_older_report(build, monkeypatch, capsys):
    monkeypatch.setattr(config, "characterised", lambda: {TT: [NAND3]})
    older = bench.report_path(TT)
    older.parent.mkdir(parents=True)
    older.write_text("older report\n")

    def fails(corner, names, kind, jobs, solve, report=print):
        raise BenchError(f"the solve of {corner.name} loaded no table in this process")

    monkeypatch.setattr(bench, "measure", fails)
    assert cli.main(["bench", "--corner", TT, "-j", "1"]) == 2
    assert f"stackleak bench: the solve of {TT} loaded no table" in capsys.readouterr().err
    assert not older.exists()


def test_report_update_names_make_bench_where_the_speed_report_is_missing(build, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(config, "characterised", lambda: {TT: [NAND3]})
    monkeypatch.setattr(proof, "report_path", lambda name: build / "reports" / f"proof_{name}.md")
    assert cli.main(["report-update", "--corner", TT]) == 2
    assert f"{bench.report_path(TT)}: no built speed report; run make bench" in capsys.readouterr().err
    assert not (tmp_path / "reports").exists()
