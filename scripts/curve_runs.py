# ==============================================================================
# curve_runs.py    Figures and tables of the sweep run folders
# ==============================================================================
"""Readers of the run folders that signoff sim leaves, for plot_datasheet.py."""

import re
from pathlib import Path

import numpy

from measure_regulation import SUFFIXES, MeasureError, read_table

FIGURE_LINE = re.compile(r"(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)$", re.I)
STOP_LINE   = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_figures(path):
    """The name = number lines of a post log, every line of which must be one."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    figures = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise MeasureError(f"{path}:{number}: not a figure line: {line.strip()}")
        figures[match[1]] = float(match[2])
    if not figures:
        raise MeasureError(f"{path} holds no figure")
    return figures


def stop_time(run_log):
    """The time at which ngspice stopped the transient, or None if it ran through."""
    try:
        text = Path(run_log).read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"cannot read {run_log}: {error.strerror}") from None
    match = STOP_LINE.search(text)
    return float(match[1]) if match else None


def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise MeasureError(f"not a value: {text}")
    return float(match[1]) * SUFFIXES[match[2]]


def parse_run(name):
    """Corner and load current of a folder named CORNER_iload_VALUE."""
    match = re.fullmatch(r"(\w+?)_iload_(.+)", name)
    if not match:
        raise MeasureError(f"not a load run folder: {name}")
    return match[1], parse_value(match[2])


def load_runs(folders):
    """{corner: [(iload, figures, folder)]} sorted by load, and the runs left out.

    Where two folders hold the same corner and load, the first that has
    figures serves."""
    runs, left_out = {}, []
    found = False
    for folder in folders:
        for run in sorted(Path(folder, "spec", "load").glob("*_iload_*")):
            found = True
            corner, iload = parse_run(run.name)
            post = run / "post.log"
            stopped = stop_time(run / "run.log") if (run / "run.log").exists() else None
            if stopped is not None:
                left_out.append((corner, iload, f"ngspice stopped at {stopped * 1e6:.3g} us"))
                continue
            if not post.exists():
                left_out.append((corner, iload, "no figures"))
                continue
            if post.read_text().startswith("measure_load:"):
                left_out.append((corner, iload, post.read_text().strip()))
                continue
            if any(abs(entry[0] - iload) < 1e-12 for entry in runs.get(corner, [])):
                continue
            runs.setdefault(corner, []).append((iload, read_figures(post), run))
    if not found:
        raise MeasureError(f"no load run in {', '.join(str(folder) for folder in folders)}")
    for corner in runs:
        runs[corner].sort(key=lambda entry: entry[0])
    return runs, left_out


def waveform(folder, name, columns):
    """A run's table, cut where ngspice stopped, and the stop time or None."""
    table = read_table(Path(folder) / name, columns)
    stopped = stop_time(Path(folder) / "run.log")
    if stopped is not None:
        keep = table["time"] <= stopped
        if numpy.count_nonzero(keep) < 2:
            raise MeasureError(f"{folder}: ngspice stopped before the record began")
        table = {key: values[keep] for key, values in table.items()}
    return table, stopped
