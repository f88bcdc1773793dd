#!/usr/bin/env python3
# ==============================================================================
# measure_startup.py    Start-up settling time of the pumped output
# ==============================================================================

import argparse
import sys

import numpy

from measure_regulation import MeasureError, parse_time, read_table, table_path, time_mean

DESCRIPTION = """\
Print the start-up bench's settling time from the table that the deck writes.

The table is a wrdata file written with wr_singlescale and wr_vecnames, with
at least the columns time and vout. The final value is the time-mean of vout
over the last part of the settle window. t_settle_us runs from enable to the
moment vout enters the band of 5% about the final value for the last time
before the end of the settle window. vout_final_v is printed beside it. A run
in which vout starts inside the band, or ends outside it, prints nothing and
exits with status 1."""

COLUMNS    = ("time", "vout")
BAND       = 0.05
FINAL_SPAN = 1e-6
MIN_STEPS  = 10


def settle_time(table, enable, end, final_span=FINAL_SPAN):
    """Settling time from enable in seconds, and the final vout."""
    time, vout = table["time"], table["vout"]
    if not time[0] <= enable < end <= time[-1]:
        raise MeasureError(f"enable {enable:g} s and end {end:g} s are not inside the record "
                           f"{time[0]:g} to {time[-1]:g} s")
    if not 0 < final_span <= end - enable:
        raise MeasureError(f"final span {final_span:g} s does not fit between enable and end")
    if numpy.count_nonzero((time >= end - final_span) & (time <= end)) < MIN_STEPS:
        raise MeasureError("too few points in the final span")

    final = time_mean(time, vout, end - final_span, end)
    inside = (time > enable) & (time < end)
    span_time = numpy.concatenate(([enable], time[inside], [end]))
    span_vout = numpy.interp(span_time, time, vout)
    distance = numpy.abs(span_vout - final) - BAND * abs(final)

    if distance[-1] > 0:
        raise MeasureError(f"vout is outside the 5% band about {final:.4g} V at the end of the settle window")
    outside = numpy.nonzero(distance > 0)[0]
    if not len(outside):
        raise MeasureError(f"vout is already within 5% of {final:.4g} V at enable")

    # Band entry interpolated after the last sample outside it
    i = outside[-1]
    fraction = distance[i] / (distance[i] - distance[i + 1])
    entry = span_time[i] + fraction * (span_time[i + 1] - span_time[i])
    return entry - enable, final


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=DESCRIPTION, formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="example: measure_startup.py --file $SIGNOFF_DIR/startup.dat --enable 0.5u --end 25.5u")
    parser.add_argument("--file", help="table written by the deck, default $SIGNOFF_DIR/startup.dat")
    parser.add_argument("--enable", type=parse_time, required=True, help="time at which en rises")
    parser.add_argument("--end", type=parse_time, required=True, help="end of the settle window")
    parser.add_argument("--final", type=parse_time, default=FINAL_SPAN,
                        help="span before the end that sets the final value, default 1u")
    arguments = parser.parse_args(argv)

    path = table_path(parser, arguments.file, "startup.dat")

    try:
        table = read_table(path, COLUMNS)
        settle, final = settle_time(table, arguments.enable, arguments.end, arguments.final)
    except MeasureError as error:
        print(f"measure_startup: {error}", file=sys.stderr)
        return 1

    print(f"t_settle_us = {settle * 1e6:.6g}")
    print(f"vout_final_v = {final:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
