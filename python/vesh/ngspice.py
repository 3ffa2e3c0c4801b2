# ngspice batch runs

import os
import re
import shutil
import subprocess
from pathlib import Path

OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# A run this long means a hung simulator, not a slow sweep.
RUN_TIMEOUT_S = 600

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the IHP SG13G2 models cannot be found")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SimulationError(f"PDK_ROOT={root} holds no ihp-sg13g2 folder")
    return Path(root)


def kit_osdi_files():
    folder = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    paths = tuple(folder / name for name in OSDI_FILES)
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SimulationError("OSDI model files missing: " + ", ".join(missing))
    return paths


def ngspice_executable():
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice was not found on PATH")
    return path


def write_spiceinit(folder, osdi_files=()):
    lines = ["set num_threads=1"]
    lines += [f"osdi '{path}'" for path in osdi_files]
    path = Path(folder) / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(deck, cwd, timeout=RUN_TIMEOUT_S):
    """Run one deck in batch mode and return its log text; timeout None waits for the end."""
    executable = ngspice_executable()
    deck = Path(deck)
    log = deck.with_suffix(".log")
    try:
        result = subprocess.run(
            [executable, "-b", deck.name],
            cwd=cwd,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"ngspice did not finish {deck} within {timeout} s") from error
    log.write_text(result.stdout)

    # check exit status and error lines
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with status {result.returncode} on {deck}, see {log}")
    errors = [line.strip() for line in result.stdout.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise SimulationError(f"ngspice reported errors on {deck} (see {log}): " + "; ".join(errors[:3]))
    return result.stdout
