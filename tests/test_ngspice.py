import numpy as np
import pytest

from stackleak import ngspice

DECK = """* divider
v1 a 0 1.2
r1 a b 1k
r2 b 0 2k
.control
set num_threads=1
set filetype=binary
op
write out.raw
.endc
.end
"""


def test_run_and_read(tmp_path):
    run = ngspice.run_deck(DECK, tmp_path / "run", outputs=["out.raw"], label="divider")
    data = ngspice.read_raw(run / "out.raw")
    assert data["v(b)"][0] == pytest.approx(0.8)
    assert (run / ".spiceinit").is_file()


def test_error_line_stops_the_run(tmp_path):
    with pytest.raises(ngspice.SpiceError, match=r"divider: ngspice exited with 1 in .*: .*unknown subckt"):
        ngspice.run_deck(DECK.replace("r2 b 0 2k", "r2 b 0 2k\nx9 b 0 no_such_cell"), tmp_path / "run",
                         outputs=["out.raw"], label="divider")


def test_error_line_in_log_text():
    assert ngspice.error_lines("Note: No compatibility mode selected!\nError: unknown subckt: x9 b 0 nosuch\n")
    assert not ngspice.error_lines("Note: No compatibility mode selected!\nbinary raw file \"out.raw\"\n")


def test_missing_output(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="output .*other.raw is missing"):
        ngspice.run_deck(DECK, tmp_path / "run", outputs=["other.raw"], label="divider")


def test_short_raw_file(tmp_path):
    run = ngspice.run_deck(DECK, tmp_path / "run", outputs=["out.raw"], label="divider")
    data = (run / "out.raw").read_bytes()
    (run / "cut.raw").write_bytes(data[:-4])
    with pytest.raises(ngspice.SpiceError, match="short raw file"):
        ngspice.read_raw(run / "cut.raw")


def test_garbled_raw_header(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: two\nNo. Points: 1\nVariables:\n")
    with pytest.raises(ngspice.SpiceError):
        ngspice.read_raw(path)
