#!/usr/bin/env python3
# ==============================================================================
# rerun.py    Model start-up against a stored bench run
# ==============================================================================
# A bench folder holds the parameters that the bench wrote and the
# transistors' start-up waveform. The model is run again from those
# parameters, so a change to the model is judged on the same transistor run.

import argparse
import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

from bench import CLOCK_DELAY, ENABLE, END, LOAD, PERIOD, RECORDED, model_settle  # noqa: E402
from measure_regulation import MeasureError, read_table     # noqa: E402
from measure_startup import settle_time                     # noqa: E402
from parameters import ParameterError, load                 # noqa: E402
from pump import Pump                                       # noqa: E402

SLOPE_SPAN = 0.4e-6         # s of vout about each time for its slope


def compare(folder):
    """Settling times and final vout of the model and the transistors in a bench folder."""
    folder = Path(folder)
    parameters = load(folder / "parameters.json")
    table = read_table(folder / "transistor.dat", ["time", "vout"])
    transistor, transistor_final = settle_time(table, ENABLE, END)
    (model, model_final), _ = model_settle(parameters)
    return {
        "t_settle_model_us": model * 1e6, "t_settle_transistor_us": transistor * 1e6,
        "t_settle_error_pct": 100 * abs(model - transistor) / transistor,
        "vout_final_model_v": model_final, "vout_final_transistor_v": transistor_final,
    }


def slope_and_vmid(time, vout, vmid, when):
    """vout at a time, its slope over the span about it, and the mean vmid over the period before it."""
    ends = numpy.interp([when - SLOPE_SPAN / 2, when + SLOPE_SPAN / 2], time, vout)
    window = (time > when - PERIOD) & (time <= when)
    if numpy.count_nonzero(window) < 2:
        raise MeasureError(f"too few points in the period before {when * 1e6:g} us")
    level = float(numpy.interp(when, time, vout))
    return level, (ends[1] - ends[0]) / SLOPE_SPAN, float(numpy.mean(vmid[window]))


def trace(folder, times):
    """Slope of vout and mean vmid of the model and the transistors at each time."""
    folder = Path(folder)
    parameters = load(folder / "parameters.json")
    table = read_table(folder / "transistor.dat", ["time", "vout", "xpump.vmid"])
    _, record = model_settle(parameters)
    rows = []
    for when in times:
        transistor = slope_and_vmid(table["time"], table["vout"], table["xpump.vmid"], when)
        model = slope_and_vmid(record.time + ENABLE, record.vout, record.vmid, when)
        rows.append((when, *transistor, *model))
    return rows


def one_slot(folder, when):
    """vout step and final vmid over one slot, the model started from the transistors' state.

    The slot starts at the clock edge nearest the time. Each doubler's top
    plates are taken one by one, the higher as the high side.
    """
    folder = Path(folder)
    parameters = load(folder / "parameters.json")
    columns = ["time"] + [name[2:-1] for name in RECORDED]
    table = read_table(folder / "transistor.dat", columns)
    half = PERIOD / 2
    edge = ENABLE + CLOCK_DELAY + round((when - ENABLE - CLOCK_DELAY) / half) * half
    if not (table["time"][0] <= edge and edge + half <= table["time"][-1]):
        raise MeasureError(f"the slot at {edge * 1e6:g} us is not inside the record")
    level = lambda at: [float(numpy.interp(at, table["time"], table[name])) for name in columns[1:]]
    vout, vmid, first_a, first_b, second_a, second_b = level(edge)
    pump = Pump(parameters)
    pump.vout, pump.vmid = vout, vmid
    for doubler, tops in ((pump.first, [first_a, first_b]), (pump.second, [second_a, second_b])):
        doubler.tops, doubler.high = tops, int(tops[1] > tops[0])
        doubler.rail = parameters.vdd if doubler is pump.first else vmid
    record = {"time": [edge], "vout": [vout], "vmid": [vmid], "supply_charge": [0.0], "transfers": [0]}
    pump.slot(True, lambda level: LOAD * math.tanh(level / 0.2), math.inf, record)
    after = level(edge + half)
    return edge, after[0] - vout, after[1], pump.vout - vout, pump.vmid


def main(arguments):
    parser = argparse.ArgumentParser(description="Model start-up against a stored bench run")
    parser.add_argument("folders", nargs="+", metavar="BENCH_FOLDER")
    parser.add_argument("--at", type=float, nargs="+", default=[], metavar="US",
                        help="times in us at which to give vout, its slope and the mean vmid")
    parser.add_argument("--slot", type=float, nargs="+", default=[], metavar="US",
                        help="times in us of slots to run from the transistors' state")
    options = parser.parse_args(arguments)
    for folder in options.folders:
        try:
            figures = compare(folder)
            rows = trace(folder, [when * 1e-6 for when in options.at])
            slots = [one_slot(folder, when * 1e-6) for when in options.slot]
        except (ParameterError, MeasureError) as error:
            print(f"rerun: {error}", file=sys.stderr)
            return 1
        for name, value in figures.items():
            print(f"{folder}: {name} = {value:.6g}")
        for when, vout, slope, vmid, model_vout, model_slope, model_vmid in rows:
            print(f"{folder}: at {when * 1e6:g} us vout_transistor_v = {vout:.4g} vout_model_v = {model_vout:.4g} "
                  f"slope_transistor_v_per_us = {slope * 1e-6:.4g} slope_model_v_per_us = {model_slope * 1e-6:.4g} "
                  f"vmid_transistor_v = {vmid:.4g} vmid_model_v = {model_vmid:.4g}")
        for edge, step, vmid, model_step, model_vmid in slots:
            print(f"{folder}: slot at {edge * 1e6:g} us vout_step_transistor_mv = {step * 1e3:.4g} "
                  f"vout_step_model_mv = {model_step * 1e3:.4g} "
                  f"vmid_end_transistor_v = {vmid:.4g} vmid_end_model_v = {model_vmid:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
