# ==============================================================================
# simulate.py    ngspice runs and result readers for sizing tables
# ==============================================================================

import contextlib
import csv
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "sizing"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

CORNERS = {
    "tt":   {"section": "mos_tt", "temp": 27,  "vdd": 1.20},
    "slow": {"section": "mos_ss", "temp": -20, "vdd": 1.05},
    "fast": {"section": "mos_ff", "temp": 85,  "vdd": 1.35},
}

MIN_LENGTH_UM = {
    "sg13_lv_nmos": 0.13,
    "sg13_lv_pmos": 0.13,
    "sg13_hv_nmos": 0.45,
    "sg13_hv_pmos": 0.40,
}


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    return Path(root)


def model_lines(corner):
    section = CORNERS[corner]["section"]
    models = pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib {section}",
        f".lib {models}/cornerMOShv.lib {section}",
        f".temp {CORNERS[corner]['temp']}",
    ])


# ------------------------------------------------------------------------------
# Run one deck
# ------------------------------------------------------------------------------

FAILURE_MARKS = ("error", "timestep too small", "simulation interrupted",
                 "no simulations run")


@contextlib.contextmanager
def run_deck(deck, name, outputs):
    """Run a deck in a fresh folder under build/ and yield the folder.

    Every file named in outputs must exist afterwards, otherwise the run
    counts as failed even when ngspice exits with status 0. The folder is
    removed after a clean read and kept when anything fails.
    """
    BUILD.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{name}_", dir=BUILD))
    shutil.copy(pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit",
                folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(deck)

    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode

    log_text = (folder / f"{name}.log").read_text(errors="replace").lower()
    marks = [mark for mark in FAILURE_MARKS if mark in log_text]
    if status != 0 or marks:
        raise SimulationError(f"ngspice failed in {folder} ({status}, {marks})")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"ngspice wrote no {output} in {folder}")

    yield folder
    shutil.rmtree(folder)


# ------------------------------------------------------------------------------
# Read wrdata output
# ------------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns an array of shape (rows, columns). A missing, empty, short or
    non-numeric file raises, so a failed run never turns into zeros.
    """
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing result file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"result file {path} holds fewer than two rows")

    header = lines[0].split()
    if len(header) != columns:
        raise SimulationError(f"{path} has {len(header)} columns, expected {columns}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise SimulationError(f"{path} line {number} has {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SimulationError(f"{path} line {number} is not numeric") from None

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds nan or inf")
    return data


# ------------------------------------------------------------------------------
# Write tables
# ------------------------------------------------------------------------------

def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value
                             for value in row])
    return path
