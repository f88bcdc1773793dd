#!/usr/bin/env python3
# ==============================================================================
# switch.py    On-resistance of HV switches against drive and body
# ==============================================================================

import argparse

import numpy as np

from simulate import BUILD, CORNERS, MIN_LENGTH_UM, model_lines, read_wrdata, run_deck, write_csv

# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

DEVICES = ["sg13_hv_nmos", "sg13_hv_pmos"]
WIDTH_UM = 10.0
VDS = 0.025
VGS_MIN = 0.3
VGS_MAX = 3.0
VGS_STEP = 0.01
BODY_BIAS = [0.0, 0.5, 1.0, 1.5, 2.0, 2.5]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def build_deck(corner):
    """Both switches at minimum length, source at ground, 25 mV across.

    The PMOS runs with negative gate and drain and its well at +Vsb, the
    NMOS with its body at -Vsb, so both tables read in magnitudes.
    """
    lines = [f"switch resistance {corner}", model_lines(corner),
             "vgn gn 0 0", "vdn dn 0 {0}".format(VDS), "vbn bn 0 0",
             "vgp gp 0 0", "vdp dp 0 {0}".format(-VDS), "vbp bp 0 0",
             f"xn dn gn 0 bn sg13_hv_nmos w={WIDTH_UM}u l={MIN_LENGTH_UM['sg13_hv_nmos']}u ng=1",
             f"xp dp gp 0 bp sg13_hv_pmos w={WIDTH_UM}u l={MIN_LENGTH_UM['sg13_hv_pmos']}u ng=1"]
    saves = ["@n.xn.nsg13_hv_nmos[ids]", "@n.xn.nsg13_hv_nmos[vth]",
             "@n.xp.nsg13_hv_pmos[ids]", "@n.xp.nsg13_hv_pmos[vth]"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save " + " ".join(saves)]
    for step, bias in enumerate(BODY_BIAS):
        control += [f"alter vbn dc={-bias}", f"alter vbp dc={bias}",
                    f"dc vgn {VGS_MIN} {VGS_MAX} {VGS_STEP}",
                    f"wrdata nmos_{step}.txt " + " ".join(saves[:2]),
                    f"dc vgp {-VGS_MIN} {-VGS_MAX} {-VGS_STEP}",
                    f"wrdata pmos_{step}.txt " + " ".join(saves[2:])]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def resistance_width(drain_current, vds, width_um):
    """Ron times width in ohm um from the channel current at a small Vds."""
    current = np.abs(np.asarray(drain_current, dtype=float))
    if np.any(current <= 0):
        raise ValueError("switch carries no current at some point")
    return abs(vds) / current * width_um


def interpolate_at(vgs, values, target):
    """Log-linear interpolation, since Ron spans decades near threshold."""
    vgs = np.asarray(vgs, dtype=float)
    if not vgs[0] <= target <= vgs[-1]:
        raise ValueError(f"gate drive {target} V lies outside the table")
    return float(np.exp(np.interp(target, vgs, np.log(values))))


def read_tables(folder):
    rows = []
    for device, prefix in (("sg13_hv_nmos", "nmos"), ("sg13_hv_pmos", "pmos")):
        for step, bias in enumerate(BODY_BIAS):
            data = read_wrdata(folder / f"{prefix}_{step}.txt", 3)
            vgs = np.abs(data[:, 0])
            ron = resistance_width(data[:, 1], VDS, WIDTH_UM)
            vth = np.abs(data[:, 2])
            for point in range(len(vgs)):
                rows.append([device, bias, float(vgs[point]), float(vgs[point] - vth[point]),
                             float(vth[point]), float(ron[point])])
    return rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

HEADER = ["device", "vsb_v", "vgs_v", "overdrive_v", "vth_v", "ron_ohm_um"]
SUMMARY_DRIVE = [0.8, 1.0, 1.2, 1.5, 2.0, 2.5]


def main():
    parser = argparse.ArgumentParser(description="switch on-resistance tables from ngspice")
    parser.add_argument("corner", choices=sorted(CORNERS))
    arguments = parser.parse_args()

    outputs = [f"{prefix}_{step}.txt" for prefix in ("nmos", "pmos")
               for step in range(len(BODY_BIAS))]
    with run_deck(build_deck(arguments.corner), "switch", outputs) as folder:
        rows = read_tables(folder)
    path = write_csv(BUILD / f"switch_{arguments.corner}.csv", HEADER, rows)
    print(f"{path.relative_to(BUILD.parent.parent)}  {len(rows)} rows")

    print(f"\nRon*W (ohm um) at Vsb = 0, {arguments.corner}")
    print("device          " + "".join(f"{drive:>10.1f}" for drive in SUMMARY_DRIVE))
    for device in DEVICES:
        selected = [row for row in rows if row[0] == device and row[1] == 0.0]
        vgs = [row[2] for row in selected]
        ron = [row[5] for row in selected]
        values = [interpolate_at(vgs, ron, drive) for drive in SUMMARY_DRIVE]
        print(f"{device:<16}" + "".join(f"{value:>10.4g}" for value in values))


if __name__ == "__main__":
    main()
