import copy
import json
import re
import shlex
import stat
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from stackleak import (bench, block, block_proof, cli, config, kit, leakage, netlist, playback, proof, results,
                       settle_proof, table_study, tables)

RUNS = config.build_dir() / "runs" / "test_cli"
TABLES = config.build_dir() / "tables"          # the tables of make tables, before a test moves the build
CASES = Path(__file__).parent / "cases"
TT = "tt_1p20V_27C"
NAND3 = "sg13g2_nand3_1"
NOR4 = "sg13g2_nor4_2"
SS = "ss_1p08V_125C"


@pytest.fixture(scope="module")
def references():
    return {cell: proof.run_reference(cell, TT, RUNS / "fixture") for cell in (NAND3, NOR4)}


@pytest.fixture(autouse=True)
def settling(monkeypatch):
    """The settling proof of proof, replaced by one that writes its reports and returns status["code"].

    tests/test_settle_proof.py tests the proof itself, and CI runs it on the committed sample.
    """
    status = {"code": 0, "calls": [], "results": []}

    def fake(corner, names, command, which="every", jobs=None, partial=False, results_dir=None, **given):
        status["calls"].append((corner.name, list(names), which, jobs))
        status["results"].append(results_dir)
        for path in settle_proof.report_paths(corner.name, partial or which == "sample"):
            results.write_output(path, f"{path.name} of {corner.name}\n")
        return status["code"]

    monkeypatch.setattr(settle_proof, "prove_settling", fake)
    return status


@pytest.fixture(autouse=True)
def library_checks(monkeypatch):
    """The playback and the kit comparison of proof, replaced by ones that write their reports and
    return codes["playback"] and codes["kit"].

    tests/test_playback.py and tests/test_kit.py test the checks themselves.
    """
    codes = {"playback": 0, "kit": 0, "calls": []}

    def fake_play(corner_name, command, library=None, runs=None, report=None, cells=None):
        codes["calls"].append(("playback", corner_name, cells))
        results.write_output(report or playback.default_report(corner_name, bool(cells)), f"playback of {corner_name}\n")
        return codes["playback"]

    def fake_compare(corner_name, command, **given):
        codes["calls"].append(("kit", corner_name, None))
        for path in kit.paths(corner_name):
            results.write_output(path, f"{path.name}\n")
        return codes["kit"]

    monkeypatch.setattr(playback, "play", fake_play)
    monkeypatch.setattr(kit, "compare", fake_compare)
    return codes


@pytest.fixture(autouse=True)
def block_steps(monkeypatch):
    """The block steps of lib and proof, replaced by ones that record their calls.

    The block step writes a small macro of one inverter, so that lib writes a library with a macro.
    The proof of the block returns steps["code"]. tests/test_block.py and tests/test_block_proof.py
    test the block itself, and CI runs it at both corners.
    """
    steps = {"code": 0, "calls": []}
    small = json.loads((CASES / "block_macro_small.json").read_text())

    def fake_block(corner):
        steps["calls"].append(("block", corner.name))
        data = dict(small, corner=corner.name, vdd=corner.vdd, temp=corner.temp)
        for row in data["vectors"]:
            row["leakage_w"] = corner.vdd * row["leakage_a"]
        results.write_macro(data, results.macro_path(corner.name, block.NAME))

    def fake_prove(args, corner):
        steps["calls"].append(("prove", corner.name, args.vectors))
        for path in block_proof.default_reports(corner.name, args.vectors):
            results.write_output(path, f"{path.name}\n")
        return steps["code"]

    monkeypatch.setattr(cli, "_block", fake_block)
    monkeypatch.setattr(cli, "_prove_block", fake_prove)
    monkeypatch.setattr(block, "check_mapping", lambda corner_name, path: steps["calls"].append(("mapping", corner_name)))
    return steps


@pytest.fixture()
def build(build, monkeypatch):
    """The shared build folder, with the characterised list cut to the two cells that the reference fixture runs."""
    monkeypatch.setattr(config, "characterised", lambda data=None: {TT: [NAND3, NOR4]})
    return build


def as_model(reference, change=None):
    """The reference recast as model results, with one change where given."""
    model = copy.deepcopy(reference)
    model["source"] = "stack"
    del model["options"], model["run_dir"]
    for state in model["states"]:
        gate = {device: abs(current) for device, current in state.pop("gate_currents").items()}
        state.update(iterations=1, method="newton", residual_a=0.0)
        state["currents"] = {device: {**dict.fromkeys(results.MECHANISMS, 0.0), "igs": current}
                             for device, current in gate.items()}
        total = sum(gate.values())
        state["components"] = {**dict.fromkeys(results.COMPONENTS, 0.0), "igs": total,
                               "channel": state["leakage_a"] - total}
        state["gate_ratio"] = total / state["leakage_a"]
    if change:
        change(model)
    return model


def raise_011(model):
    # every component scales with the total, so only the leakage figure misses
    state = next(state for state in model["states"] if state["label"] == "011")
    scale = 179e-12 / 1.2 / state["leakage_a"]
    state["leakage_a"] = 179e-12 / 1.2
    state["leakage_w"] = 179e-12
    state["components"] = {name: part * scale for name, part in state["components"].items()}
    state["gate_ratio"] = state["components"]["igs"] / state["leakage_a"]


def write_models(references, folder, change=None, cells=(NAND3, NOR4)):
    for cell in cells:
        results.write(as_model(references[cell], change if cell == NAND3 else None), results.path(TT, cell, folder))


def solve_with(monkeypatch, references, change=None, cells=(NAND3, NOR4)):
    """Replace the solve step of lib by writing the given model results."""
    monkeypatch.setattr(cli, "cmd_solve", lambda args: write_models(references, None, change, cells))


def proof_args(tmp_path, *extra):
    return ["proof", "--corner", TT, "--cell", NAND3, "-j", "1", "--results", str(tmp_path / "results"),
            *extra]


def mode(path):
    return stat.S_IMODE(path.stat().st_mode)


# PROOF

def test_proof_miss_is_one_and_names_the_state(references, tmp_path, build, capsys):
    write_models(references, tmp_path / "results", raise_011, cells=[NAND3])
    argv = proof_args(tmp_path, "--report", str(tmp_path / "proof.md"), "--runs", str(tmp_path / "runs"))
    assert cli.main(argv) == 1
    out = capsys.readouterr().out
    assert "MISS sg13g2_nand3_1 state 011 (!A&B&C) leakage model 149.2 pA reference" in out
    assert out.count("MISS ") == 1
    report = (tmp_path / "proof.md").read_text()
    assert "| sg13g2_nand3_1 | 8 | 7 | 1 |" in report
    assert "2 °C" in report


def test_proof_pass_is_zero_and_the_footer_names_the_command(references, tmp_path, build, capsys):
    write_models(references, tmp_path / "results", cells=[NAND3])
    argv = proof_args(tmp_path, "--report", str(tmp_path / "proof.md"), "--runs", str(tmp_path / "runs"))
    assert cli.main(argv) == 0
    assert "MISS" not in capsys.readouterr().out
    report = (tmp_path / "proof.md").read_text()
    assert "0 of 15 figures missed" in report
    assert f"Written by `{shlex.join(['python', '-m', 'stackleak.cli', *argv])}` at commit " in report


def test_results_option_moves_the_state_and_the_settling_results(build, monkeypatch, settling, tmp_path):
    given = []

    def prove(corner, command, results_dir=None, **rest):
        given.append(results_dir)
        return 0

    monkeypatch.setattr(proof, "prove", prove)
    folder = str(tmp_path / "results")
    assert cli.main(["proof", "--corner", TT, "--cell", NAND3, "-j", "1", "--results", folder]) == 0
    assert given == [folder] and settling["results"] == [folder]
    assert cli.main(["proof", "--corner", TT, "--cell", NAND3, "-j", "1"]) == 0
    assert given[1:] == [None] and settling["results"][1:] == [None]


def test_proof_of_some_cells_reports_under_build_proof(references, tmp_path, build):
    write_models(references, tmp_path / "results", cells=[NAND3])
    assert cli.main(proof_args(tmp_path, "--runs", str(RUNS / "some_cells"))) == 0
    report = build / "proof" / f"proof_{TT}.md"
    assert report.read_text().startswith(f"# State proof at {TT}\n")
    assert "| sg13g2_nand3_1 | 8 | 8 | 0 |" in report.read_text()
    assert not (build / "reports").exists()


def test_node_error_of_millivolts_is_shown_in_summary_and_report(references, tmp_path, build, capsys):
    def shift_net2(model):
        state = next(state for state in model["states"] if state["label"] == "000")
        state["nodes"]["net2"] += 2e-3

    write_models(references, tmp_path / "results", shift_net2, cells=[NAND3])
    argv = proof_args(tmp_path, "--report", str(tmp_path / "proof.md"), "--runs", str(tmp_path / "runs"))
    assert cli.main(argv) == 0
    out = capsys.readouterr().out
    assert re.search(r"sg13g2_nand3_1: 8 states, 8 pass, 0 miss, worst leakage .*, worst node 0\.\d+ at 000, "
                     r"net2 \(\+2 mV\), worst ratio ", out, re.M)
    report = (tmp_path / "proof.md").read_text()
    assert re.search(r"^\| sg13g2_nand3_1 \| 8 \| 8 \| 0 \| [^|]* \| 0\.\d+ at 000, net2 \(\+2 mV\) \| ", report, re.M)


def test_ratio_sum_and_order_misses_fail_the_proof(references, tmp_path, capsys):
    model = as_model(references[NAND3])
    states = {state["label"]: state for state in model["states"]}
    high = states["111"]
    high["components"]["igs"] *= 1.06
    high["components"]["channel"] = high["leakage_a"] - high["components"]["igs"]
    high["gate_ratio"] = high["components"]["igs"] / high["leakage_a"]
    states["011"]["components"]["junction"] = 2e-3 * states["011"]["leakage_a"]
    results.write(model, results.path(TT, NAND3, tmp_path / "results"))
    report = tmp_path / "proof.md"
    status = proof.prove(TT, "python -m stackleak.cli proof-states", cells=[NAND3], jobs=1,
                         results_dir=tmp_path / "results", report=report, runs=RUNS / "misses", selfcheck=False)
    assert status == 1
    out = capsys.readouterr().out
    assert re.search(r"^MISS sg13g2_nand3_1 state 111 \(A&B&C\) gate ratio model 0\.319\d+ reference 0\.301\d+ "
                     r"bound 0\.015\d+$", out, re.M)
    assert re.search(r"^MISS sg13g2_nand3_1 state 011 \(!A&B&C\) sum of components 76\.8\d+ pA model leakage "
                     r"76\.7\d+ pA bound 0\.0767\d pA$", out, re.M)
    assert out.count("MISS ") == 2
    assert re.search(r"^sg13g2_nand3_1: 8 states, 6 pass, 2 miss, worst leakage .*, worst node .*, worst ratio "
                     r"1\.2 at 111 .*, worst sum 2 at 011 \(\+0\.2 %\), ranking least 110 in both, \d+ pairs, "
                     r"0 misordered$", out, re.M)
    assert "| sg13g2_nand3_1 | 8 | 6 | 2 |" in report.read_text()

    # 111 and 110 swapped in the model: 111 is the greatest and 110 the least in the reference
    model = as_model(references[NAND3])
    states = {state["label"]: state for state in model["states"]}
    for field in ("leakage_a", "leakage_w"):
        states["111"][field], states["110"][field] = states["110"][field], states["111"][field]
    for label in ("111", "110"):
        gate = states[label]["components"]["igs"]
        states[label]["components"]["channel"] = states[label]["leakage_a"] - gate
        states[label]["gate_ratio"] = gate / states[label]["leakage_a"]
    results.write(model, results.path(TT, NAND3, tmp_path / "results"))
    status = proof.prove(TT, "python -m stackleak.cli proof-states", cells=[NAND3], jobs=1,
                         results_dir=tmp_path / "results", report=report, runs=RUNS / "misses", selfcheck=False)
    assert status == 1
    out = capsys.readouterr().out
    assert "MISS sg13g2_nand3_1 least-leakage state model 111 reference 110, reference leakage" in out
    assert re.search(r"^MISS sg13g2_nand3_1 order of states 110 and 111 model 213\.6 pA and 33\.3 pA", out, re.M)
    assert "## Misses" in report.read_text()


def test_proof_without_model_result_is_two(tmp_path, capsys):
    argv = ["proof", "--corner", TT, "--cell", NAND3, "--results", str(tmp_path), "--report",
            str(tmp_path / "proof.md"), "--runs", str(RUNS / "command_error")]
    assert cli.main(argv) == 2
    err = capsys.readouterr().err
    assert f"{tmp_path / NAND3}.json: result file is missing" in err
    assert "Traceback" not in err
    assert not (tmp_path / "proof.md").exists()


def test_proof_with_unknown_corner_is_two(capsys):
    assert cli.main(["proof", "--corner", "nocorner"]) == 2
    assert "unknown corner nocorner" in capsys.readouterr().err


def test_full_proof_report_and_update(references, build, tmp_path, capsys):
    assert cli.main(["report-update", "--corner", TT]) == 2
    assert f"proof_{TT}.md: no built proof report; run make proof" in capsys.readouterr().err
    assert not (tmp_path / "reports").exists()

    write_models(references, None)
    argv = ["proof", "--corner", TT, "-j", "2", "--runs", str(RUNS / "full")]
    assert cli.main(argv) == 0
    built = build / "reports" / f"proof_{TT}.md"
    text = built.read_text()
    assert "| sg13g2_nand3_1 | 8 | 8 | 0 |" in text and "| sg13g2_nor4_2 | 16 | 16 | 0 |" in text
    assert "0 of 33 figures missed" in text
    assert f"Written by `python -m stackleak.cli proof --corner {TT} -j 2 --runs {RUNS / 'full'}` at commit" in text
    assert mode(built) == 0o644

    leakage.build_report(TT, "python -m stackleak.cli lib")
    assert cli.main(["report-update", "--corner", TT]) == 2
    assert f"table_study_{TT}.md: no built off-grid study; run make table-study" in capsys.readouterr().err
    assert not (tmp_path / "reports").exists()
    study = table_study.report_path(TT)
    study.write_text("# Off-grid error of the device tables\n")
    results.write_output(bench.report_path(TT), "speed report\n")
    assert cli.main(["report-update", "--corner", TT]) == 0
    assert (tmp_path / "reports" / study.name).read_text() == study.read_text()
    assert (tmp_path / "reports" / f"speed_{TT}.md").read_text() == "speed report\n"
    copied = tmp_path / "reports" / f"proof_{TT}.md"
    assert copied.read_text() == text
    assert mode(copied) == 0o644
    for built_leakage in leakage.report_paths(TT):
        assert (tmp_path / "reports" / built_leakage.name).read_text() == built_leakage.read_text()


def test_crash_is_two_with_its_traceback(references, tmp_path, build, monkeypatch, capsys):
    write_models(references, tmp_path / "results", cells=[NAND3])
    report = build / "proof" / f"proof_{TT}.md"
    report.parent.mkdir(parents=True)
    report.write_text("older report\n")

    def broken(model, reference, *rest, **given):
        return {}["net2"]

    monkeypatch.setattr(proof, "compare", broken)
    assert cli.main(proof_args(tmp_path, "--runs", str(RUNS / "crash"))) == 2
    err = capsys.readouterr().err
    assert "Traceback (most recent call last)" in err and "KeyError: 'net2'" in err
    assert "stackleak proof: crashed (traceback above)" in err
    assert not report.exists()


def test_crash_in_a_reference_worker_is_two(tmp_path, references, monkeypatch, capsys):
    write_models(references, tmp_path / "results", cells=[NAND3])

    def broken(*args, **given):
        raise ZeroDivisionError("worker fault")

    monkeypatch.setattr(proof, "read_run", broken)
    argv = proof_args(tmp_path, "--report", str(tmp_path / "proof.md"), "--runs", str(RUNS / "worker_crash"))
    assert cli.main(argv) == 2
    err = capsys.readouterr().err
    assert "ZeroDivisionError: worker fault" in err and "Traceback" in err
    assert not (tmp_path / "proof.md").exists()


def test_report_update_copies_nothing_when_one_corner_is_missing(build, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(config, "characterised", lambda: {TT: [NAND3], SS: [NAND3]})
    built = proof.report_path(TT)
    built.parent.mkdir(parents=True)
    built.write_text("tt report\n")
    for path in leakage.report_paths(TT) + leakage.report_paths(SS):
        path.write_text(f"{path.name}\n")
    for path in settle_proof.report_paths(TT) + settle_proof.report_paths(SS):
        path.write_text(f"{path.name}\n")
    for name in (TT, SS):
        playback.report_path(name).write_text(f"playback of {name}\n")
        for path in [*kit.paths(name), *block_proof.default_reports(name, "every"), table_study.report_path(name),
                     bench.report_path(name)]:
            path.write_text(f"{path.name}\n")
    assert cli.main(["report-update"]) == 2
    assert f"proof_{SS}.md: no built proof report; run make proof" in capsys.readouterr().err
    assert not (tmp_path / "reports").exists()

    proof.report_path(SS).write_text("ss report\n")
    assert cli.main(["report-update"]) == 0
    assert (tmp_path / "reports" / f"proof_{TT}.md").read_text() == "tt report\n"
    assert (tmp_path / "reports" / f"proof_{SS}.md").read_text() == "ss report\n"
    assert (tmp_path / "reports" / f"leakage_{SS}.csv").read_text() == f"leakage_{SS}.csv\n"
    assert (tmp_path / "reports" / f"playback_{SS}.md").read_text() == f"playback of {SS}\n"
    assert (tmp_path / "reports" / f"kit_{TT}.csv").read_text() == f"kit_{TT}.csv\n"
    assert not (tmp_path / "reports" / f"kit_{TT}.svg").exists()
    assert (tmp_path / "reports" / f"cmp4_{SS}.csv").read_text() == f"cmp4_{SS}.csv\n"
    assert (tmp_path / "reports" / f"table_study_{TT}.md").read_text() == f"table_study_{TT}.md\n"
    assert (tmp_path / "reports" / f"speed_{SS}.md").read_text() == f"speed_{SS}.md\n"


@pytest.mark.parametrize("missing", ["playback", "kit", "cmp4", "speed"])
def test_report_update_needs_the_playback_kit_block_and_speed_reports(build, tmp_path, monkeypatch, capsys, missing):
    monkeypatch.setattr(config, "characterised", lambda: {TT: [NAND3]})
    for path in [proof.report_path(TT), *leakage.report_paths(TT), *settle_proof.report_paths(TT),
                 playback.report_path(TT), *kit.paths(TT), *block_proof.default_reports(TT, "every"),
                 bench.report_path(TT)]:
        results.write_output(path, f"{path.name}\n")
    gone = {"playback": playback.report_path(TT), "kit": kit.paths(TT)[1],
            "cmp4": block_proof.default_reports(TT, "every")[1], "speed": bench.report_path(TT)}[missing]
    gone.unlink()
    assert cli.main(["report-update"]) == 2
    assert f"{gone.name}: no built {missing} report" in capsys.readouterr().err
    assert not (tmp_path / "reports").exists()


@pytest.mark.parametrize("failing, code", [(None, 0), ("playback", 1), ("kit", 1)])
def test_proof_plays_back_and_compares_with_the_kit_at_every_corner(build, monkeypatch, library_checks, failing,
                                                                     code):
    monkeypatch.setattr(config, "characterised", lambda: {TT: [NAND3], SS: [NAND3]})
    monkeypatch.setattr(proof, "prove", lambda corner, command, selfcheck, **given: 0)
    if failing:
        library_checks[failing] = 1
    assert cli.main(["proof", "-j", "1"]) == code
    assert library_checks["calls"] == [("playback", TT, None), ("kit", TT, None), ("playback", SS, None),
                                       ("kit", SS, None)]


def test_proof_of_some_cells_plays_them_back_and_leaves_the_kit_out(build, monkeypatch, library_checks):
    monkeypatch.setattr(config, "characterised", lambda: {TT: [NAND3, NOR4]})
    monkeypatch.setattr(proof, "prove", lambda corner, command, selfcheck, **given: 0)
    assert cli.main(["proof", "-j", "1", "--cell", NOR4]) == 0
    assert library_checks["calls"] == [("playback", TT, [NOR4])]


def test_playback_library_needs_a_corner(build, capsys):
    assert cli.main(["playback", "--library", "some.lib"]) == 2
    assert "--library needs --corner" in capsys.readouterr().err


@pytest.mark.parametrize("argv, which", [([], "every"), (["--settling", "sample"], "sample")])
@pytest.mark.parametrize("code", [0, 1])
def test_proof_runs_the_settling_proof_of_every_characterised_cell(build, monkeypatch, settling, argv, which, code):
    monkeypatch.setattr(config, "characterised", lambda: {TT: [NAND3, NOR4]})
    monkeypatch.setattr(proof, "prove", lambda corner, command, selfcheck, **given: 0)
    settling["code"] = code
    assert cli.main(["proof", "-j", "3", *argv]) == code
    assert settling["calls"] == [(TT, [NAND3, NOR4], which, 3)]


def test_settling_proof_of_the_sample_or_some_cells_stays_out_of_reports(build):
    assert settle_proof.report_paths(TT) == (build / "reports" / f"settling_{TT}.md", build / "reports" / f"settling_{TT}.csv")
    assert settle_proof.report_paths(TT, partial=True)[0] == build / "proof" / f"settling_{TT}.md"


def test_proof_states_runs_no_settling_proof(build, monkeypatch, settling):
    monkeypatch.setattr(config, "characterised", lambda: {TT: [NAND3]})
    monkeypatch.setattr(proof, "prove", lambda corner, command, selfcheck, **given: 0)
    assert cli.main(["proof-states", "-j", "1"]) == 0
    assert settling["calls"] == []


@pytest.mark.parametrize("step", ["proof", "proof-states"])
@pytest.mark.parametrize("missed", [TT, SS])
def test_a_miss_at_either_corner_is_one(build, monkeypatch, step, missed):
    monkeypatch.setattr(config, "characterised", lambda: {TT: [NAND3], SS: [NAND3]})
    seen = []

    def fake_prove(corner, command, selfcheck, **given):
        seen.append((corner.name, selfcheck))
        return 1 if corner.name == missed else 0

    monkeypatch.setattr(proof, "prove", fake_prove)
    assert cli.main([step, "-j", "1"]) == 1
    assert seen == [(TT, step == "proof"), (SS, step == "proof")]


# SOLVE

def test_solve_loads_each_table_once_per_corner(build, monkeypatch):
    # inv_1 and nand2_1 share both their device types.
    names = ["sg13g2_inv_1", "sg13g2_nand2_1"]
    monkeypatch.setattr(config, "characterised", lambda data=None: {TT: names})
    (build / "tables").mkdir(parents=True)
    (build / "tables" / TT).symlink_to(TABLES / TT)
    monkeypatch.setattr(tables, "_LOADED", {})
    monkeypatch.setattr(tables, "LOADS", Counter())
    per_cell = [tables.table_path(dtype, config.corner(TT)) for cell in netlist.read_cells(names=names).values()
                for dtype in cell.device_types()]
    assert len(per_cell) == 4 and len(set(per_cell)) == 2
    assert cli.main(["solve", "--corner", TT, "-j", "1"]) == 0
    assert tables.LOADS == {path: 1 for path in per_cell}
    for name in names:
        assert results.read(results.path(TT, name), name, config.corner(TT), "stack")["cell"] == name


# STATE PROOF AND LIBRARY

def test_proof_states_has_no_selfcheck(references, tmp_path, build, capsys):
    write_models(references, None, raise_011)
    runs = RUNS / "states"
    assert cli.main(["proof-states", "--corner", TT, "-j", "2", "--runs", str(runs)]) == 1
    assert "MISS sg13g2_nand3_1 state 011 (!A&B&C) leakage" in capsys.readouterr().out
    report = (build / "proof" / f"states_{TT}.md").read_text()
    assert "The reference self-check was not run. It runs in `stackleak proof` only." in report
    assert "figures missed" not in report
    assert sorted(path.name for path in (runs / TT / NAND3).iterdir()) == ["op"]
    assert not (build / "reports").exists()


def test_lib_writes_updates_and_stops(references, build, tmp_path, monkeypatch, capsys):
    solve_with(monkeypatch, references)
    assert cli.main(["lib", "--corner", TT, "-j", "2"]) == 0
    built = build / "lib" / f"stackleak_sg13g2_{TT}.lib"
    assert built.read_text().startswith("/* Generated by stackleak (python -m stackleak.cli lib) ")
    assert mode(built) == 0o644
    states = (build / "proof" / f"states_{TT}.md").read_text()
    assert f"Written by `python -m stackleak.cli lib --corner {TT} -j 2` at commit" in states
    assert "was not run" in states
    assert not proof.report_path(TT).exists()
    markdown, table = leakage.report_paths(TT)
    assert f"Written by `python -m stackleak.cli lib --corner {TT} -j 2` at commit" in markdown.read_text()
    assert table.read_text().startswith("cell,when,total_pW,")

    assert cli.main(["lib-update", "--corner", TT]) == 0
    committed = tmp_path / "lib" / f"{TT}.lib"
    assert committed.read_text() == built.read_text()
    assert mode(committed) == 0o644

    solve_with(monkeypatch, references, cells=[NAND3])
    (build / "results" / TT / f"{NOR4}.json").unlink()
    capsys.readouterr()
    assert cli.main(["lib", "--corner", TT, "-j", "2"]) == 2
    assert ("sg13g2_nor4_2.json: result file is missing (results of sg13g2_nor4_2 are missing"
            in capsys.readouterr().err)
    assert not built.exists()
    assert not markdown.exists() and not table.exists()


def test_lib_miss_is_one_and_writes_no_library(references, build, monkeypatch, capsys):
    solve_with(monkeypatch, references, raise_011)
    assert cli.main(["lib", "--corner", TT, "-j", "2"]) == 1
    out = capsys.readouterr().out
    assert "MISS sg13g2_nand3_1 state 011 (!A&B&C) leakage" in out
    assert f"lib {TT}: the state proof missed; no library written" in out
    assert not (build / "lib").exists()
    assert not (build / "reports").exists()


def test_lib_update_without_a_build_is_two(build, capsys):
    assert cli.main(["lib-update", "--corner", TT]) == 2
    assert "no built library to copy for corner tt_1p20V_27C; run make lib" in capsys.readouterr().err


# COMMAND LINE

@pytest.mark.parametrize("argv", [["proof", "-j", "0"], ["proof", "-j", "two"], ["nocommand"], [],
                                  ["lib", "--cell", NAND3]])
def test_usage_errors_are_two(argv, capsys):
    assert cli.main(argv) == 2
    assert "usage:" in capsys.readouterr().err


def test_help_is_zero(capsys):
    assert cli.main(["proof", "--help"]) == 0
    assert "--results" in capsys.readouterr().out


def test_unknown_corner_is_two_for_every_step(capsys):
    for step in ("tables", "solve", "lib", "lib-update", "proof", "proof-states", "report-update"):
        assert cli.main([step, "--corner", "nocorner"]) == 2
        assert "unknown corner nocorner" in capsys.readouterr().err


def test_module_exit_code(references, tmp_path):
    write_models(references, tmp_path / "results", raise_011, cells=[NAND3])
    command = [sys.executable, "-m", "stackleak.cli", "proof-states", "--corner", TT, "--cell", NAND3, "-j", "1",
               "--results", str(tmp_path / "results"), "--report", str(tmp_path / "states.md"),
               "--runs", str(RUNS / "module")]
    run = subprocess.run(command, cwd=config.ROOT, capture_output=True, text=True)
    assert run.returncode == 1, run.stderr
    assert "MISS sg13g2_nand3_1 state 011 (!A&B&C) leakage" in run.stdout
    run = subprocess.run([sys.executable, "-m", "stackleak.cli", "proof", "--corner", "nocorner"],
                         cwd=config.ROOT, capture_output=True, text=True)
    assert run.returncode == 2
    assert "unknown corner nocorner" in run.stderr


# CELL CHOICE

def test_chosen_cells_are_the_named_ones_once_each_or_the_characterised(monkeypatch):
    monkeypatch.setattr(config, "characterised", lambda: {TT: [NAND3, NOR4], SS: []})
    assert config.chosen_cells(TT, [NOR4, NAND3, NOR4]) == ([NOR4, NAND3], True)
    assert config.chosen_cells(TT) == ([NAND3, NOR4], False)
    for name in (SS, "nocorner"):
        with pytest.raises(config.ConfigError, match=f"no characterised cells for corner {name}"):
            config.chosen_cells(name)


# BLOCK

@pytest.mark.parametrize("argv, vectors", [([], "every"), (["--vectors", "sample"], "sample")])
@pytest.mark.parametrize("code", [0, 1])
def test_proof_proves_the_block_at_every_corner(build, monkeypatch, block_steps, argv, vectors, code):
    monkeypatch.setattr(config, "characterised", lambda: {TT: [NAND3], SS: [NAND3]})
    monkeypatch.setattr(proof, "prove", lambda corner, command, selfcheck, **given: 0)
    block_steps["code"] = code
    assert cli.main(["proof", "-j", "1", *argv]) == code
    assert block_steps["calls"] == [("prove", TT, vectors), ("prove", SS, vectors)]


def test_proof_of_some_cells_leaves_the_block_out(build, monkeypatch, block_steps):
    monkeypatch.setattr(proof, "prove", lambda corner, command, selfcheck, **given: 0)
    assert cli.main(["proof", "-j", "1", "--cell", NAND3]) == 0
    assert block_steps["calls"] == []


def test_lib_builds_the_block_and_writes_its_macro(references, build, monkeypatch, block_steps):
    solve_with(monkeypatch, references)
    assert cli.main(["lib", "--corner", TT, "-j", "2"]) == 0
    assert block_steps["calls"] == [("block", TT), ("mapping", TT)]
    text = (build / "lib" / f"stackleak_sg13g2_{TT}.lib").read_text()
    assert text.index(f"cell ({NOR4})") < text.index("cell (cmp4)")
    assert 'when : "!a";\n      value : 48;' in text


def test_lib_whose_block_maps_otherwise_leaves_no_library(references, build, monkeypatch, capsys):
    solve_with(monkeypatch, references)

    def differs(corner_name, path):
        raise block.BlockError(f"{path}: cmp4 maps to another netlist")

    monkeypatch.setattr(block, "check_mapping", differs)
    assert cli.main(["lib", "--corner", TT, "-j", "2"]) == 2
    assert "cmp4 maps to another netlist" in capsys.readouterr().err
    assert not (build / "lib" / f"stackleak_sg13g2_{TT}.lib").exists()
