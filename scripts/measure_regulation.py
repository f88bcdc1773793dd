#!/usr/bin/env python3
# ==============================================================================
# measure_regulation.py    Regulation figures over whole burst periods
# ==============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

DESCRIPTION = """\
Print the regulation bench's figures from the table that the deck writes.

The table is a wrdata file written with wr_singlescale and wr_vecnames, with
the columns time, vout, vmid, ph1, idd, iload, vdd and irev (a name may also
appear as v(name) or i(name)). idd is the supply current into the pump and
iload the current drawn from vout, both positive. irev is the current that
flows backwards from vout into the second stage's top plates, positive.

Each clock edge can start one transfer, which toggles the phase state, so a
transfer is any crossing of ph1 through vdd/2, rising or falling, and the
transfer slot is half a clock period. A burst is a run of transfers in
consecutive slots, and a burst period runs from the start of one burst to
the start of the next. Each window's figures are taken over the whole burst
periods inside it. A load window with no whole burst period falls back to
its whole slots and reports 0 bursts. A no-load window with no whole burst
period, or a load window with no transfer, fails. Every figure is printed
as "name = number", or nothing is printed and the exit status is 1."""

COLUMNS          = ("time", "vout", "vmid", "ph1", "idd", "iload", "vdd", "irev")
PERIOD           = 100e-9
SKIP_SPAN        = 1e-6
MIN_ROWS         = 3
STEPS_PER_PERIOD = 10
SUFFIXES         = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MeasureError(Exception):
    """An input that cannot give a full set of figures."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def column_name(word):
    word = word.lower()
    match = re.fullmatch(r"[vi]\((.+)\)", word)
    return match[1] if match else word


def read_table(path, columns):
    """The named columns of a wrdata table as arrays, time strictly rising."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    lines = [line.split() for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = [column_name(word) for word in lines[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name")

    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path} has {len(rows)} rows, too few to measure")

    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    table = {name: data[:, names.index(name)] for name in columns}
    if numpy.any(numpy.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not rise strictly")
    return table


def parse_time(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise argparse.ArgumentTypeError(f"not a time: {text}")
    return float(match[1]) * SUFFIXES[match[2]]


# ------------------------------------------------------------------------------
# Transfers and bursts
# ------------------------------------------------------------------------------

def crossings(time, signal, threshold):
    """Interpolated times at which the signal crosses the threshold, either way."""
    level = signal - threshold
    index = numpy.nonzero(((level[:-1] < 0) & (level[1:] >= 0)) | ((level[:-1] >= 0) & (level[1:] < 0)))[0]
    fraction = -level[index] / (level[index + 1] - level[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def burst_starts(transfers, record_start, slot):
    """Transfers that follow at least one skipped slot."""
    starts = []
    previous = None
    for transfer in transfers:
        if previous is None:
            # The record may begin inside a burst, so its first transfer counts only after a gap.
            if transfer - record_start > 1.5 * slot:
                starts.append(transfer)
        elif transfer - previous > 1.5 * slot:
            starts.append(transfer)
        previous = transfer
    return numpy.array(starts)


def window_span(transfers, starts, window, slot, fallback=True):
    """Start, end and burst count of the span measured in a window."""
    low, high = window
    inside = starts[(starts >= low) & (starts <= high)]
    if len(inside) >= 2:
        return inside[0], inside[-1], len(inside) - 1
    if not fallback:
        raise MeasureError(f"window {low:g} to {high:g} s holds no whole burst period")

    # Whole slots, in the clock's phase where the transfers show it
    first = low
    if len(transfers):
        first = transfers[0] + math.ceil((low - transfers[0]) / slot - 1e-6) * slot
    count = math.floor((high - first) / slot + 1e-6)
    if count < 1:
        raise MeasureError(f"window {low:g} to {high:g} s holds no whole transfer slot")
    return first, first + count * slot, 0


def running_share(transfers, start, end, slot):
    slots = round((end - start) / slot)
    running = numpy.count_nonzero((transfers >= start - slot / 4) & (transfers < end - slot / 4))
    return running / slots


def skipped_near_end(transfers, window, slot):
    """True when a slot in the window's last microsecond had no transfer."""
    low, high = window
    start = max(low, high - SKIP_SPAN)
    anchor = transfers[0]
    first = math.ceil((start - anchor) / slot - 1e-6)
    last = math.floor((high - anchor) / slot + 1e-6)
    for k in range(first, last + 1):
        expected = anchor + k * slot
        if not numpy.any(numpy.abs(transfers - expected) < slot / 4):
            return True
    return False


# ------------------------------------------------------------------------------
# Averages over a span
# ------------------------------------------------------------------------------

def clip(time, values, start, end):
    """Samples inside the span with interpolated end points."""
    inside = (time > start) & (time < end)
    span_time = numpy.concatenate(([start], time[inside], [end]))
    span_values = numpy.concatenate(([numpy.interp(start, time, values)], values[inside],
                                     [numpy.interp(end, time, values)]))
    return span_time, span_values


def time_mean(time, values, start, end):
    span_time, span_values = clip(time, values, start, end)
    area = numpy.sum(0.5 * (span_values[1:] + span_values[:-1]) * numpy.diff(span_time))
    return area / (end - start)


def peak_to_peak(time, values, start, end):
    _, span_values = clip(time, values, start, end)
    return span_values.max() - span_values.min()


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(table, load, noload=None, period=PERIOD, tag="30ua"):
    """Every figure of the windows, in print order, and notes for the log.

    The load window's figures carry the tag, such as 30ua. Without a no-load
    window only the load window is measured."""
    time = table["time"]
    windows = [("load", load)] + ([("no-load", noload)] if noload is not None else [])
    for name, (low, high) in windows:
        if not time[0] <= low < high <= time[-1]:
            raise MeasureError(f"{name} window {low:g} to {high:g} s is not inside the record "
                               f"{time[0]:g} to {time[-1]:g} s")
    step = numpy.max(numpy.diff(time))
    if step > period / STEPS_PER_PERIOD:
        raise MeasureError(f"sample step {step:g} s is too coarse for a {period:g} s clock")

    slot = period / 2
    transfers = crossings(time, table["ph1"], table["vdd"] / 2)
    if not numpy.any((transfers >= load[0]) & (transfers <= load[1])):
        raise MeasureError(f"load window {load[0]:g} to {load[1]:g} s holds no transfer")
    starts = burst_starts(transfers, time[0], slot)
    notes = []

    # Load window
    start, end, bursts = window_span(transfers, starts, load, slot)
    if bursts == 0:
        notes.append(f"load window: no whole burst period, {round((end - start) / slot)} transfer slots used")
    output_power = time_mean(time, table["vout"] * table["iload"], start, end)
    input_power = time_mean(time, table["vdd"] * table["idd"], start, end)
    if input_power <= 0:
        raise MeasureError("mean supply power in the load window is not positive, check the sign of idd")
    if numpy.any(table["irev"] < 0):
        raise MeasureError("irev is negative, it must hold the backward current alone")
    running = running_share(transfers, start, end, slot)
    if running == 0:
        raise MeasureError("the span measured in the load window holds no transfer")
    reverse_charge = time_mean(time, table["irev"], start, end) * (end - start)
    figures = {
        f"vout_mean_{tag}":    time_mean(time, table["vout"], start, end),
        f"ripple_{tag}_mv":    peak_to_peak(time, table["vout"], start, end) * 1e3,
        "efficiency_pct":      output_power / input_power * 100,
        f"skips_{tag}":        int(skipped_near_end(transfers, load, slot)),
        f"bursts_{tag}":       bursts,
        "vmid_mean":           time_mean(time, table["vmid"], start, end),
        f"run_fraction_{tag}": running,
        "reverse_charge_pc":   reverse_charge / (running * round((end - start) / slot)) * 1e12,
    }
    if noload is None:
        return figures, notes

    # No-load window
    start, end, bursts = window_span(transfers, starts, noload, slot, fallback=False)
    supply_current = time_mean(time, table["idd"], start, end)
    if supply_current <= 0:
        raise MeasureError("mean supply current in the no-load window is not positive, check the sign of idd")
    figures.update({
        "vout_mean_0ua":  time_mean(time, table["vout"], start, end),
        "ripple_0ua_mv":  peak_to_peak(time, table["vout"], start, end) * 1e3,
        "idd_0ua_ua":     supply_current * 1e6,
        "bursts_0ua":     bursts,
    })
    return figures, notes


def tag_name(text):
    if not re.fullmatch(r"[a-z0-9]+", text):
        raise argparse.ArgumentTypeError(f"not a plain tag: {text}")
    return text


def table_path(parser, path, name):
    """The table named on the command line, else the one in the run folder."""
    if path is not None:
        return path
    if "SIGNOFF_DIR" not in os.environ:
        parser.error("--file is needed when SIGNOFF_DIR is not set")
    return Path(os.environ["SIGNOFF_DIR"]) / name


def format_figure(value):
    return str(value) if isinstance(value, int) else f"{value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="example: measure_regulation.py --file $SIGNOFF_DIR/regulation.dat "
               "--load 2u 14u --noload 17u 32u")
    parser.add_argument("--file", help="table written by the deck, default $SIGNOFF_DIR/regulation.dat")
    parser.add_argument("--load", nargs=2, type=parse_time, required=True, metavar=("START", "STOP"),
                        help="loaded window, in seconds (suffixes f p n u m allowed)")
    parser.add_argument("--noload", nargs=2, type=parse_time, metavar=("START", "STOP"),
                        help="no-load window, in seconds; without it only the load window is measured")
    parser.add_argument("--tag", default="30ua", type=tag_name,
                        help="suffix of the load window's figures, default 30ua")
    parser.add_argument("--period", type=parse_time, default=PERIOD, help="clock period, default 100n")
    arguments = parser.parse_args(argv)

    path = table_path(parser, arguments.file, "regulation.dat")

    try:
        table = read_table(path, COLUMNS)
        noload = tuple(arguments.noload) if arguments.noload else None
        figures, notes = measure(table, tuple(arguments.load), noload, arguments.period, arguments.tag)
    except MeasureError as error:
        print(f"measure_regulation: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
