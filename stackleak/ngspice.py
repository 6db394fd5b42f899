import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from .config import kit_root


class SpiceError(RuntimeError):
    pass


# ngspice prints one of these on a failed parse, analysis or measure, and any such line voids a run
ERROR_LINE = re.compile(
    r"\berror\b|\bfatal\b|singular matrix|timestep too small|doanalyses|aborted|could not find"
    r"|cannot open|no such vector|unknown subckt|unknown model|measure.*failed",
    re.IGNORECASE,
)


# DECK TEMPLATES

FIELD = re.compile(r"@([A-Z_]+)@")


def render(template, fields, where):
    """Fill @NAME@ fields of a deck template; a field without a value or a value without a field is an error."""
    used = set()

    def fill(match):
        name = match.group(1)
        if name not in fields:
            raise SpiceError(f"{where}: field @{name}@ has no value")
        used.add(name)
        return str(fields[name])

    text = FIELD.sub(fill, template)
    unused = sorted(set(fields) - used)
    if unused:
        raise SpiceError(f"{where}: template has no field {', '.join(unused)}")
    return text


def spiceinit_path():
    path = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"{path}: the kit's .spiceinit is missing")
    return path


def prepare_run(run_dir):
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(spiceinit_path(), run_dir / ".spiceinit")
    return run_dir


def spice_env():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    kit_root()
    return env


def error_lines(log_text):
    found = []
    for line in log_text.splitlines():
        if ERROR_LINE.search(line):
            found.append(line.strip())
    return found


def run_deck(deck_text, run_dir, outputs=(), label="ngspice run", min_bytes=1, files=None):
    """Run one deck in its own folder and return the folder.

    files maps further file names to the text they hold, such as circuits that the deck loads
    by source. Every listed output must exist with at least min_bytes. A non-zero exit, an
    error line in the log or a missing output raises SpiceError naming the run and the folder.
    """
    run_dir = prepare_run(run_dir)
    for name, text in (files or {}).items():
        (run_dir / name).write_text(text)
    deck = run_dir / "deck.sp"
    deck.write_text(deck_text)
    log = run_dir / "ngspice.log"
    with open(log, "w") as handle:
        proc = subprocess.run(
            ["ngspice", "-b", deck.name],
            cwd=run_dir,
            env=spice_env(),
            stdout=handle,
            stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
        )
    check_log(run_dir, label, outputs, min_bytes, proc.returncode)
    return run_dir


def check_log(run_dir, label, outputs=(), min_bytes=1, returncode=0):
    """Check a finished run folder: its log, the exit code and every listed output."""
    run_dir = Path(run_dir)
    log = run_dir / "ngspice.log"
    if not log.is_file():
        raise SpiceError(f"{label}: {log} is missing")
    errors = error_lines(log.read_text(errors="replace"))
    if returncode != 0:
        first = f": {errors[0]}" if errors else " (see ngspice.log)"
        raise SpiceError(f"{label}: ngspice exited with {returncode} in {run_dir}{first}")
    if errors:
        raise SpiceError(f"{label}: ngspice printed an error in {run_dir}: {errors[0]}")
    for name in outputs:
        path = run_dir / name
        if not path.is_file():
            raise SpiceError(f"{label}: output {path} is missing")
        if path.stat().st_size < min_bytes:
            raise SpiceError(f"{label}: output {path} is short ({path.stat().st_size} bytes)")


# JOBS

def parallel(function, calls, jobs=None, done=None):
    """function(*arguments) for every (key, arguments) of calls, one process a worker. Returns {key: result}.

    done(key, result) is called as each finishes. The first failure cancels what has not started
    and is raised.
    """
    calls = list(calls)
    found = {}
    if not calls:
        return found
    with ProcessPoolExecutor(max_workers=max(1, min(jobs or os.cpu_count(), len(calls)))) as pool:
        futures = {pool.submit(function, *arguments): key for key, arguments in calls}
        try:
            for future in as_completed(futures):
                key = futures[future]
                found[key] = future.result()
                if done is not None:
                    done(key, found[key])
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return found


# RAW FILES

def read_raw(path):
    """Read a binary or ASCII ngspice raw file with one real plot. Returns {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: raw file is missing")
    try:
        return _read_raw(path, path.read_bytes())
    except (ValueError, IndexError, KeyError, UnicodeDecodeError) as exc:
        raise SpiceError(f"{path}: garbled raw file ({exc})") from exc


def _read_raw(path, data):
    header = {}
    names = []
    pos = 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise SpiceError(f"{path}: raw header ends early")
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key, _, value = line.partition(":")
        key = key.strip()
        if key == "Variables":
            try:
                count = int(header["No. Variables"])
            except (KeyError, ValueError) as exc:
                raise SpiceError(f"{path}: garbled raw header ({exc})") from exc
            for _ in range(count):
                end = data.find(b"\n", pos)
                fields = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(fields) < 3:
                    raise SpiceError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if key in ("Binary", "Values"):
            break
        header[key] = value.strip()
    if "complex" in header.get("Flags", ""):
        raise SpiceError(f"{path}: complex plots are not read")
    try:
        nvar = int(header["No. Variables"])
        npts = int(header["No. Points"])
    except (KeyError, ValueError) as exc:
        raise SpiceError(f"{path}: raw header lacks {exc}") from exc
    if key == "Binary":
        expected = nvar * npts * 8
        body = data[pos:pos + expected]
        if len(body) != expected:
            raise SpiceError(f"{path}: short raw file, {len(body)} of {expected} bytes")
        table = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    else:
        numbers = data[pos:].decode("latin-1").split()
        values = []
        index = 0
        for _ in range(npts):
            index += 1
            values.extend(float(v) for v in numbers[index:index + nvar])
            index += nvar
        if len(values) != npts * nvar:
            raise SpiceError(f"{path}: short raw file")
        table = np.array(values).reshape(npts, nvar)
    if npts == 0:
        raise SpiceError(f"{path}: raw file holds no points")
    return {name: table[:, k].copy() for k, name in enumerate(names)}
