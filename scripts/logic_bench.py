#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py    Self-checking bench and reset test in Icarus
# ==============================================================================

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))

import pump_ctrl_model  # noqa: E402

DESCRIPTION = """\
Run the control logic's self-checking bench and its reset test in Icarus.

The reference model writes the vectors, Icarus compiles the RTL with each
bench, and the figures are read from the two logs. The script prints
"failures = N" and "unknown_outputs = N", or prints nothing and exits with
status 1 when Icarus is missing, a compilation or simulation fails, or a log
lacks a figure or its count of checks."""

RTL          = ROOT / "rtl" / "pump_ctrl.sv"
BENCH        = ROOT / "tests" / "logic" / "pump_ctrl_tb.sv"
RESET_BENCH  = ROOT / "tests" / "logic" / "pump_ctrl_reset_tb.sv"
RESET_CHECKS = 400
TIME_LIMIT   = 600


class BenchError(Exception):
    """A run or a log that cannot give the figures."""


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def read_counts(text, names):
    """The integers printed as "name = N", each name exactly once."""
    counts = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"the log prints {name} {len(found)} times")
        if not re.fullmatch(r"\d+", found[0]):
            raise BenchError(f"{name} is not a count: {found[0]}")
        counts[name] = int(found[0])
    return counts


def bench_failures(text, vector_count):
    """Failed checks of the self-checking bench, which must check every vector."""
    counts = read_counts(text, ("checks", "failures"))
    if counts["checks"] != vector_count:
        raise BenchError(f"the bench checked {counts['checks']} of {vector_count} vectors")
    if counts["failures"] > counts["checks"]:
        raise BenchError("more failures than checks")
    return counts["failures"]


def reset_unknowns(text, check_count=RESET_CHECKS):
    """Slots with pgood unknown after reset, over the whole reset test."""
    counts = read_counts(text, ("checks", "unknown_outputs"))
    if counts["checks"] != check_count:
        raise BenchError(f"the reset test checked {counts['checks']} of {check_count} slots")
    if counts["unknown_outputs"] > counts["checks"]:
        raise BenchError("more unknown outputs than checks")
    return counts["unknown_outputs"]


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run(command, log_path):
    """Run a command, keep its output in a log, and return the output."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(command[0]).name} ran past {TIME_LIMIT} s") from None
    output = result.stdout + result.stderr
    Path(log_path).write_text(output)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} failed, see {log_path}")
    return output


def simulate(bench, work, plusargs=()):
    """Compile the RTL with one bench and run it, returning the log."""
    stem = Path(bench).stem
    image = work / f"{stem}.vvp"
    run([tool("iverilog"), "-g2012", "-o", str(image), str(RTL), str(bench)],
        work / f"{stem}_compile.log")
    return run([tool("vvp"), "-n", str(image), *plusargs], work / f"{stem}.log")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=DESCRIPTION,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic/bench"),
                        help="folder for vectors, images and logs")
    parser.add_argument("--seed", type=int, default=1, help="seed of the random sequence")
    parser.add_argument("--random", type=int, default=20000, help="slots of the random sequence")
    args = parser.parse_args(argv)

    work = Path(args.out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        rows = pump_ctrl_model.vectors(args.random, args.seed)
        vector_path = work / "vectors.txt"
        pump_ctrl_model.write_vectors(vector_path, rows)

        failures = bench_failures(simulate(BENCH, work, [f"+vectors={vector_path}"]), len(rows))
        unknowns = reset_unknowns(simulate(RESET_BENCH, work))
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
