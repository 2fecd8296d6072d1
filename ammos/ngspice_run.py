# ngspice in a run folder

import os
import re
import shutil
import subprocess
import time
from pathlib import Path

# A warning anywhere on a line, as the kit's OSDI models print it mid-line, or an error or fatal line
COMPLAINT = re.compile(r"\bwarning\b|^\s*(error|fatal)", re.IGNORECASE)


def complaints(log):
    return [line.strip() for line in log.splitlines() if COMPLAINT.search(line)]


def run(folder, deck, text, failure, report=print, timeout=600):
    """Run DECK in a fresh FOLDER with the kit's .spiceinit; returns ngspice's standard output.

    Every warning or error fails with FAILURE, because the kit's warnings are design errors here.
    The log goes beside the deck under the deck's name with .log.
    """
    executable = shutil.which("ngspice")
    if executable is None:
        raise failure("ngspice is not on PATH")
    kit_root = os.environ.get("PDK_ROOT", "")
    spiceinit = Path(kit_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_root or not spiceinit.is_file():
        raise failure(f"cannot read {spiceinit}; set PDK_ROOT")

    # Start from an empty folder
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / deck).write_text(text)
    shutil.copy(spiceinit, folder / ".spiceinit")

    report(f"running ngspice in {folder}")
    began = time.monotonic()
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([executable, "-b", deck], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise failure(f"ngspice in {folder} did not finish in {timeout} s") from None
    except OSError as error:
        raise failure(f"cannot run ngspice: {error}") from None
    log = result.stdout + result.stderr
    (folder / Path(deck).with_suffix(".log").name).write_text(log)
    report(f"ngspice in {folder} finished in {time.monotonic() - began:.1f} s")

    found = complaints(log)
    if result.returncode or found:
        first = found[0] if found else "no message"
        raise failure(f"ngspice failed in {folder} (exit {result.returncode}): {first}")
    return result.stdout
