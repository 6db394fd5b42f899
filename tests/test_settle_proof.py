import shutil
from pathlib import Path

import pytest

from stackleak import config, proof
from stackleak import settle_proof as settle
from test_proof import PACKAGE, import_graph, reached

CASES = Path(__file__).parent / "cases"
RUNS = config.build_dir() / "runs" / "test_settle_proof"
TT = "tt_1p20V_27C"
S1 = settle.Transition("sg13g2_a21oi_1", "A2", "011", "001")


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


def test_three_input_cell_has_24_transitions_in_order():
    found = settle.transitions(["A", "B", "C"], "sg13g2_nand3_1")
    assert len(found) == 24 == len(set(found))
    assert [(item.pin, item.before, item.after) for item in found[:4]] == [
        ("A", "000", "100"), ("B", "000", "010"), ("C", "000", "001"), ("A", "001", "101")]
    assert [(item.pin, item.before, item.after) for item in found[-3:]] == [
        ("A", "111", "011"), ("B", "111", "101"), ("C", "111", "110")]
    assert str(found[-3]) == "sg13g2_nand3_1 A 111 to 011"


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
    assert abs(net1[-1] - s1.dc_after["net1"]) <= settle.SETTLED * settle.BAND_FLOOR
    assert s1.span == pytest.approx(1e-4) and s1.tries == 3


# REFERENCE INDEPENDENCE

def test_settle_proof_reaches_no_model_module():
    assert reached(import_graph(PACKAGE), "settle_proof") == {"__init__", "config", "ngspice", "proof", "results"}
