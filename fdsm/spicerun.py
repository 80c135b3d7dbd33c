"""ngspice runs shared between benches"""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

from . import spiceout

STORE = Path(__file__).resolve().parent.parent / "build" / "spicestore"
COMMENT = re.compile(r"^[ \t]*\*.*\n?", re.M)
INCLUDE = re.compile(r"^[ \t]*\.(?:include|inc|lib)[ \t]+\"?([^\s\"]+)", re.I | re.M)


def _file_key(path, seen):
    """Hash of a file's text with each include replaced by its own hash, so that paths do not matter."""
    path = Path(path).resolve()
    kit = os.environ.get("PDK_ROOT")
    if kit and path.is_relative_to(Path(kit).resolve()):
        return f"kit:{path}"
    if path in seen:
        return f"loop:{path.name}"
    if not path.is_file():
        return f"missing:{path}"

    # Drop comment lines, since signoff names the bench in the first line of each run's netlist
    text = COMMENT.sub("", path.read_text(errors="surrogateescape"))
    return _text_key(text, path.parent, seen | {path})


def _text_key(text, folder, seen=frozenset()):
    text = INCLUDE.sub(lambda match: match[0].replace(match[1], _file_key(folder / match[1], seen)), text)
    return hashlib.sha256(text.encode(errors="surrogateescape")).hexdigest()


def key(deck, folder):
    """Everything that decides the run: the deck and what it includes, the init file and the simulator."""
    parts = [_text_key(deck, Path(folder))]
    for init in (Path(os.environ.get("SPICE_USERINIT_DIR", folder)) / ".spiceinit", Path(folder) / ".spiceinit"):
        parts.append(_file_key(init, frozenset()) if init.is_file() else "")
    program = shutil.which("ngspice")
    if program:
        status = Path(program).resolve().stat()
        parts.append(f"{Path(program).resolve()} {status.st_size} {status.st_mtime_ns}")
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def _snapshot(folder):
    return {entry.name: (entry.stat().st_size, entry.stat().st_mtime_ns) for entry in folder.iterdir() if entry.is_file()}


def run(folder, name, deck, store=None):
    """Write name.sp in folder and run it; return (exit code, standard output, standard error).

    A deck whose key was run before to a clean exit is not run again: its output and the files that it
    wrote are copied from the store. Benches at one corner repeat the same trim search, so this saves
    most of their time. A run in progress holds a lock, so another bench with the same deck waits for it.
    """
    folder = Path(folder)
    store = Path(store or STORE)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    digest = key(deck, folder)
    store.mkdir(parents=True, exist_ok=True)
    kept = store / digest
    with open(store / f"{digest}.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)

        # Copy a clean earlier run
        if (kept / "run.json").is_file():
            record = json.loads((kept / "run.json").read_text())
            for file in (kept / "files").iterdir():
                shutil.copyfile(file, folder / file.name)
            print(f"store: {name} is the same deck as an earlier run ({digest[:12]}), so its output was copied",
                  flush=True)
            return 0, record["stdout"], record["stderr"]

        # Run and keep a clean exit
        before = _snapshot(folder)
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        if result.returncode == 0:
            after = _snapshot(folder)
            written = [file for file, state in after.items() if file != path.name and before.get(file) != state]
            partial = store / f"{digest}.partial"
            shutil.rmtree(partial, ignore_errors=True)
            (partial / "files").mkdir(parents=True)
            for file in written:
                shutil.copyfile(folder / file, partial / "files" / file)
            (partial / "run.json").write_text(json.dumps({"name": name, "stdout": result.stdout, "stderr": result.stderr}))
            shutil.rmtree(kept, ignore_errors=True)
            partial.rename(kept)
        return result.returncode, result.stdout, result.stderr


def simulate(folder, name, deck, store=None):
    """Run a deck through the store, keep its log as name.log and fail on any ngspice error.

    Returns the standard output and the whole log.
    """
    status, stdout, stderr = run(folder, name, deck, store)
    log = stdout + stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if status != 0:
        raise spiceout.SpiceError(f"ngspice exited with {status} on {Path(folder) / name}.sp")
    spiceout.check_log(log)
    return stdout, log
