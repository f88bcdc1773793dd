#!/usr/bin/env python3
# ==============================================================================
# delay.py    Inverter delay and edge against width and load
# ==============================================================================

import argparse

import numpy as np

from simulate import BUILD, CORNERS, MIN_LENGTH_UM, model_lines, read_wrdata, run_deck, write_csv

# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

NMOS_WIDTHS_UM = [0.5, 1.0, 2.0, 4.0]
LOADS_FF = [10, 30, 100, 300, 1000]
HV_SUPPLIES = [1.2, 1.6, 1.9, 2.3]
PMOS_RATIO = {"lv": 2.0, "hv": 3.0}
DEVICES = {"lv": ("sg13_lv_nmos", "sg13_lv_pmos"), "hv": ("sg13_hv_nmos", "sg13_hv_pmos")}

PERIOD_NS = 100.0
STOP_NS = 104.0
STEP_PS = 20


def groups(corner, supplies):
    """Each group is one family on one supply: LV on vdd, HV on each supply."""
    return [("lv", CORNERS[corner]["vdd"])] + [("hv", supply) for supply in supplies]


def cells(group):
    for width in NMOS_WIDTHS_UM:
        for load in LOADS_FF:
            yield f"g{group}_w{width:g}_c{load}".replace(".", "p"), width, load


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def inverter(name, output, source, supply, family, width):
    nmos, pmos = DEVICES[family]
    pmos_width = PMOS_RATIO[family] * width
    return [f"x{name}n {output} {source} 0 0 {nmos} w={width}u l={MIN_LENGTH_UM[nmos]}u ng=1",
            f"x{name}p {output} {source} {supply} {supply} {pmos} "
            f"w={pmos_width}u l={MIN_LENGTH_UM[pmos]}u ng=1"]


def build_deck(corner, supplies):
    """Every cell is a pre-driver of the same size into the inverter under test.

    The pre-driver gives the measured inverter a realistic input edge, and
    the load is an ideal capacitor because it stands for the next stage.
    """
    half = PERIOD_NS / 2
    lines = [f"inverter delay {corner}", model_lines(corner)]
    saves, writes = [], []
    for group, (family, supply) in enumerate(groups(corner, supplies)):
        lines += [f"vs{group} s{group} 0 {supply}",
                  f"vi{group} i{group} 0 pulse(0 {supply} 2n 0.2n 0.2n {half - 0.2}n {PERIOD_NS}n)"]
        vectors = []
        for name, width, load in cells(group):
            lines += inverter(f"{name}a", f"m_{name}", f"i{group}", f"s{group}", family, width)
            lines += inverter(f"{name}b", f"o_{name}", f"m_{name}", f"s{group}", family, width)
            lines.append(f"c{name} o_{name} 0 {load}f")
            vectors += [f"v(m_{name})", f"v(o_{name})"]
        saves += vectors
        writes.append(f"wrdata group{group}.txt " + " ".join(vectors))

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save " + " ".join(saves), f"tran {STEP_PS}p {STOP_NS}n"]
    control += writes + ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def crossing(time, voltage, level, rising, after=0.0):
    """First time after `after` that voltage crosses level in one direction."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    above = voltage >= level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:] & (time[1:] > after))[0]
    if len(hits) == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:.3g} V after {after:.3g} s")
    i = hits[0]
    fraction = (level - voltage[i]) / (voltage[i + 1] - voltage[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def edge_figures(time, source, output, supply, output_rising, after=0.0):
    """Delay from the input's 50% to the output's 50%, and the 10-90 edge."""
    input_time = crossing(time, source, 0.5 * supply, not output_rising, after)
    output_time = crossing(time, output, 0.5 * supply, output_rising, input_time - 1e-9)
    first, last = (0.1, 0.9) if output_rising else (0.9, 0.1)
    start = crossing(time, output, first * supply, output_rising, input_time - 2e-9)
    end = crossing(time, output, last * supply, output_rising, start)
    return output_time - input_time, end - start


def read_group(folder, group, family, supply):
    names = list(cells(group))
    data = read_wrdata(folder / f"group{group}.txt", 1 + 2 * len(names))
    time = data[:, 0]
    rows = []
    second_half = (2.0 + PERIOD_NS / 2) * 1e-9
    for index, (name, width, load) in enumerate(names):
        source, output = data[:, 1 + 2 * index], data[:, 2 + 2 * index]
        rise = settled_edge(time[time < second_half], source[time < second_half],
                            output[time < second_half], supply, True)
        fall = settled_edge(time, source, output, supply, False, second_half)
        rows.append([family, supply, width, PMOS_RATIO[family] * width, load,
                     rise[0], fall[0], rise[1], fall[1]])
    return rows


def settled_edge(time, source, output, supply, output_rising, after=0.0):
    """Edge figures in ns, or nan for an edge that misses its half period.

    The half period is 50 ns, the clock's own, so an inverter that cannot
    finish its edge in it is of no use to the pump and gets no number.
    """
    try:
        delay, edge = edge_figures(time, source, output, supply, output_rising, after)
    except ValueError:
        if output.max() - output.min() < 0.5 * supply:
            raise
        return float("nan"), float("nan")
    return delay * 1e9, edge * 1e9


def edge_slope(rows, column):
    """Least-squares slope of an edge against load over width, in ns um/fF.

    Loads below 30 fF are left out because the inverter's own capacitance
    dominates there.
    """
    points = [(row[4] / row[2], row[column]) for row in rows
              if row[4] >= 30 and np.isfinite(row[column])]
    if len(points) < 2:
        raise ValueError("too few points for a slope")
    ratio, edge = np.array(points).T
    slope, _ = np.polyfit(ratio, edge, 1)
    return float(slope)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

HEADER = ["family", "supply_v", "wn_um", "wp_um", "load_ff",
          "delay_rise_ns", "delay_fall_ns", "edge_rise_ns", "edge_fall_ns"]


def main():
    parser = argparse.ArgumentParser(description="inverter delay tables from ngspice")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--supply", type=float, action="append",
                        help="HV inverter supply in V, repeatable (default 1.2 1.6 1.9 2.3)")
    arguments = parser.parse_args()
    supplies = arguments.supply or HV_SUPPLIES

    plan = groups(arguments.corner, supplies)
    outputs = [f"group{group}.txt" for group in range(len(plan))]
    rows = []
    with run_deck(build_deck(arguments.corner, supplies), "delay", outputs) as folder:
        for group, (family, supply) in enumerate(plan):
            rows += read_group(folder, group, family, supply)
    path = write_csv(BUILD / f"delay_{arguments.corner}.csv", HEADER, rows)
    print(f"{path.relative_to(BUILD.parent.parent)}  {len(rows)} rows")

    print(f"\n10-90 edge per fF of load for Wn = 1 um (ns um/fF), {arguments.corner}")
    print("family  supply_v  rise     fall")
    for family, supply in plan:
        selected = [row for row in rows if row[0] == family and row[1] == supply]
        print(f"{family:<8}{supply:<10.2f}{edge_slope(selected, 7):<9.4f}{edge_slope(selected, 8):.4f}")


if __name__ == "__main__":
    main()
