#!/usr/bin/env python3
# ==============================================================================
# budget.py    Error budget of the mean output voltage
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from parameters import ParameterError, load                 # noqa: E402
from pump import Pump                                       # noqa: E402

TRIP             = 3.0      # V
REFERENCE        = 0.005    # relative, the SoC's reference tolerance, assumed
SHEET_MISMATCH   = 0.05     # relative sheet-resistance sigma of a 1 um2 rhigh strip, from the kit
UNIT_WIDTH       = 0.96     # um, effective width of a divider unit
UNIT_LENGTH      = 101.6    # um
UNITS_BELOW      = 4
UNITS_ABOVE      = 6
SIGMAS           = 3
LOADS            = (0.0, 30e-6)     # A
DURATION         = 16e-6            # s of model run from enable
WINDOW           = 4e-6             # s at the end over which ripple and mean are taken

# comparator offset sigma at the tap, from the 20-sample mismatch sweep of the sense bench
OFFSET_SIGMA = {"tt": 3.62e-3, "slow": 3.28e-3, "fast": 3.65e-3}


class BudgetError(Exception):
    """A corner or a model run that cannot give a budget."""


# ------------------------------------------------------------------------------
# Terms
# ------------------------------------------------------------------------------

def divider_sigma():
    """Relative sigma of the divider ratio from independent unit mismatch."""
    unit = SHEET_MISMATCH / math.sqrt(UNIT_WIDTH * UNIT_LENGTH)
    ratio = UNITS_BELOW / (UNITS_BELOW + UNITS_ABOVE)
    return (1 - ratio) * unit * math.sqrt(1 / UNITS_BELOW + 1 / UNITS_ABOVE)


def terms(offset_sigma, ripple, ratio=0.4, trip=TRIP):
    """Each term in output volts: symmetric terms as half-widths, the ripple as a mean shift."""
    return {
        "reference": REFERENCE * trip,
        "divider": SIGMAS * divider_sigma() * trip,
        "offset": SIGMAS * offset_sigma / ratio,
        "ripple": ripple / 2,
    }


def band(offset_sigma, mean, ratio=0.4, trip=TRIP):
    """Lowest and highest predicted mean vout about the model's mean, terms added linearly."""
    parts = terms(offset_sigma, 0.0, ratio, trip)
    spread = parts["reference"] + parts["divider"] + parts["offset"]
    return mean - spread, mean + spread


# ------------------------------------------------------------------------------
# Regulation from the model
# ------------------------------------------------------------------------------

def ripple(parameters, load_current, duration=DURATION, window=WINDOW):
    """Peak-to-peak vout and its time mean in regulation, from the model."""
    record = Pump(parameters).run(duration, load_current=load_current)
    mask = record.time >= duration - window
    slots = int(round(window / (parameters.period / 2)))
    if record.transfers[mask].sum() >= slots:
        raise BudgetError(f"the model runs every transfer at {load_current * 1e6:g} uA, so it does not regulate")
    time, vout = record.time[mask], record.vout[mask]
    mean = numpy.trapezoid(vout, time) / (time[-1] - time[0])
    return float(numpy.ptp(vout)), float(mean)


def corner_budget(parameters, corner):
    """Terms, ripple, model mean and predicted band at each load for one corner."""
    if corner not in OFFSET_SIGMA:
        raise BudgetError(f"no comparator offset sigma for corner {corner}")
    sigma = OFFSET_SIGMA[corner]
    ratio = parameters.comparator.ratio
    rows = {}
    for load_current in LOADS:
        peak, mean = ripple(parameters, load_current)
        rows[load_current] = (peak, mean, band(sigma, mean, ratio))
    return terms(sigma, 0.0, ratio), rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the error budget of the mean vout for one corner "
                                                 "from the model bench's parameter file.")
    parser.add_argument("parameters", help="parameters.json written by the model bench")
    parser.add_argument("--corner", required=True, choices=sorted(OFFSET_SIGMA))
    options = parser.parse_args(argv)
    try:
        parts, rows = corner_budget(load(options.parameters), options.corner)
    except (ParameterError, BudgetError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    for name in ("reference", "divider", "offset"):
        print(f"{name}_mv = {parts[name] * 1e3:.4g}")
    for load_current, (peak, mean, (low, high)) in rows.items():
        tag = f"{load_current * 1e6:.0f}ua"
        print(f"ripple_{tag}_mv = {peak * 1e3:.4g}")
        print(f"mean_{tag}_v = {mean:.5g}")
        print(f"band_low_{tag}_v = {low:.5g}")
        print(f"band_high_{tag}_v = {high:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
