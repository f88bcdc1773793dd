#!/usr/bin/env python3
# ==============================================================================
# measure_load.py    Regulation figures at one load current
# ==============================================================================

import argparse
import sys

import numpy

from measure_regulation import (PERIOD, MeasureError, burst_starts, crossings, format_figure, parse_time,
                                peak_to_peak, read_table, running_share, skipped_near_end, table_path,
                                time_mean, window_span)

DESCRIPTION = """\
Print the load bench's figures from the table that the deck writes.

The table is a wrdata file written with wr_singlescale and wr_vecnames, with
the columns time, vout, vmid, ph1, idd, iload and vdd. idd is the supply
current into the pump and iload the current drawn from vout, both positive.
The window runs from --start to --stop, or to the end of the record.
Transfers and bursts are found as in measure_regulation.py, and the figures
are taken over the whole burst periods inside the window, or over its whole
transfer slots when it holds fewer than two burst starts (bursts = 0). A
window with no transfer fails.

drift_mv_per_us shows a run that has not settled. It is the change of the
mean vout from the first whole burst period to the last over the time
between them, or with fewer than two periods the slope of a straight line
fitted to vout over the span, which over one period includes the ripple's
own slope. Every figure is printed as "name = number", or nothing is
printed and the exit status is 1."""

COLUMNS          = ("time", "vout", "vmid", "ph1", "idd", "iload", "vdd")
STEPS_PER_PERIOD = 10


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def drift(time, vout, starts, start, end):
    """Slope of vout in V/s, from whole burst periods where there are two."""
    if len(starts) >= 3:
        first = time_mean(time, vout, starts[0], starts[1])
        last = time_mean(time, vout, starts[-2], starts[-1])
        return (last - first) / (0.5 * (starts[-2] + starts[-1]) - 0.5 * (starts[0] + starts[1]))
    inside = (time >= start) & (time <= end)
    return numpy.polyfit(time[inside], vout[inside], 1)[0]


def measure(table, window, period=PERIOD):
    """The figures over the window, in print order."""
    time = table["time"]
    low, high = window
    if not time[0] <= low < high <= time[-1]:
        raise MeasureError(f"window {low:g} to {high:g} s is not inside the record {time[0]:g} to {time[-1]:g} s")
    step = numpy.max(numpy.diff(time))
    if step > period / STEPS_PER_PERIOD:
        raise MeasureError(f"sample step {step:g} s is too coarse for a {period:g} s clock")
    if numpy.any(table["iload"] < 0):
        raise MeasureError("iload is negative, it must be the current drawn from vout")

    slot = period / 2
    transfers = crossings(time, table["ph1"], table["vdd"] / 2)
    if not numpy.any((transfers >= low) & (transfers <= high)):
        raise MeasureError(f"window {low:g} to {high:g} s holds no transfer")
    starts = burst_starts(transfers, time[0], slot)
    start, end, bursts = window_span(transfers, starts, window, slot)

    input_power = time_mean(time, table["vdd"] * table["idd"], start, end)
    if input_power <= 0:
        raise MeasureError("mean supply power is not positive, check the sign of idd")
    output_power = time_mean(time, table["vout"] * table["iload"], start, end)
    slope = drift(time, table["vout"], starts[(starts >= start) & (starts <= end)], start, end)
    return {
        "span_us":          (end - start) * 1e6,
        "vout_mean_v":      time_mean(time, table["vout"], start, end),
        "ripple_mv":        peak_to_peak(time, table["vout"], start, end) * 1e3,
        "drift_mv_per_us":  slope * 1e-3,
        "efficiency_pct":   output_power / input_power * 100,
        "idd_ua":           time_mean(time, table["idd"], start, end) * 1e6,
        "iload_ua":         time_mean(time, table["iload"], start, end) * 1e6,
        "vmid_mean_v":      time_mean(time, table["vmid"], start, end),
        "run_fraction":     running_share(transfers, start, end, slot),
        "bursts":           bursts,
        "skips":            int(skipped_near_end(transfers, window, slot)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="example: measure_load.py --file $SIGNOFF_DIR/load.dat --start 0.5u")
    parser.add_argument("--file", help="table written by the deck, default $SIGNOFF_DIR/load.dat")
    parser.add_argument("--start", type=parse_time, required=True,
                        help="start of the measured window, in seconds (suffixes f p n u m allowed)")
    parser.add_argument("--stop", type=parse_time, help="end of the measured window, default the end of the record")
    parser.add_argument("--period", type=parse_time, default=PERIOD, help="clock period, default 100n")
    arguments = parser.parse_args(argv)

    path = table_path(parser, arguments.file, "load.dat")

    try:
        table = read_table(path, COLUMNS)
        stop = table["time"][-1] if arguments.stop is None else arguments.stop
        figures = measure(table, (arguments.start, stop), arguments.period)
    except MeasureError as error:
        print(f"measure_load: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
