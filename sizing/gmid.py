#!/usr/bin/env python3
# ==============================================================================
# gmid.py    gm/ID tables of the LV and HV MOS devices
# ==============================================================================

import argparse

import numpy as np

from simulate import BUILD, CORNERS, model_lines, read_wrdata, run_deck, write_csv

# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

WIDTH_UM = 5.0
VDS_STEP = 0.05
VGS_STEP = 0.01

DEVICES = {
    "sg13_lv_nmos": {"lengths": [0.13, 0.26, 0.5, 1.0, 2.0], "vds": [0.2, 0.6, 1.2], "vgs_max": 1.5},
    "sg13_lv_pmos": {"lengths": [0.13, 0.26, 0.5, 1.0, 2.0], "vds": [0.2, 0.6, 1.2], "vgs_max": 1.5},
    "sg13_hv_nmos": {"lengths": [0.45, 0.9, 2.0, 4.0],       "vds": [0.5, 1.0, 2.0], "vgs_max": 3.0},
    "sg13_hv_pmos": {"lengths": [0.40, 0.9, 2.0, 4.0],       "vds": [0.5, 1.0, 2.0], "vgs_max": 3.0},
}


def is_pmos(device):
    return device.endswith("pmos")


def probe(device, index, quantity):
    return f"@n.x{index}.n{device}[{quantity}]"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def build_deck(corner, device):
    """One deck per device: every length in parallel on shared gate and drain.

    PMOS devices are swept with negative gate and drain voltages and the
    source and bulk at ground, so the tables use magnitudes throughout.
    """
    plan = DEVICES[device]
    sign = -1.0 if is_pmos(device) else 1.0
    lines = [f"gm/ID sweep {device} {corner}", model_lines(corner),
             "vg g 0 0", "vd d 0 0"]
    for index, length in enumerate(plan["lengths"]):
        lines.append(f"x{index} d g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1")

    saves = []
    for index in range(len(plan["lengths"])):
        saves += [probe(device, index, "ids"), probe(device, index, "cgg")]

    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save " + " ".join(saves)]
    for step, vds in enumerate(plan["vds"]):
        for side, offset in (("low", -VDS_STEP / 2), ("high", VDS_STEP / 2)):
            control.append(f"alter vd dc={sign * (vds + offset):.4f}")
            control.append(f"dc vg 0 {sign * plan['vgs_max']} {sign * VGS_STEP}")
            control.append(f"wrdata vds{step}_{side}.txt " + " ".join(saves))
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def reduce_sweep(vgs, id_low, id_high, cgg, vds_step, width_um):
    """Reduce one gate sweep taken at Vds -/+ vds_step/2 to table columns.

    Currents and voltages are magnitudes. Returns id per width (uA/um),
    gm/ID and gds/ID (1/V) and fT (GHz) at the mean drain voltage. Points
    below 1 nA are dropped because their ratios are numerical noise.
    """
    vgs = np.abs(np.asarray(vgs, dtype=float))
    id_low = np.abs(np.asarray(id_low, dtype=float))
    id_high = np.abs(np.asarray(id_high, dtype=float))
    cgg = np.abs(np.asarray(cgg, dtype=float))
    if len(vgs) < 3 or np.any(np.diff(vgs) <= 0):
        raise ValueError("gate sweep must rise monotonically over three or more points")

    drain_current = 0.5 * (id_low + id_high)
    gm = np.gradient(drain_current, vgs, edge_order=2)
    gds = (id_high - id_low) / vds_step

    keep = drain_current > 1e-9
    if not np.any(keep):
        raise ValueError("no point of the sweep carries current")
    return {
        "vgs": vgs[keep],
        "id_per_width": drain_current[keep] / width_um * 1e6,
        "gm_id": gm[keep] / drain_current[keep],
        "gds_id": gds[keep] / drain_current[keep],
        "ft_ghz": gm[keep] / (2 * np.pi * cgg[keep]) * 1e-9,
    }


def read_device(folder, device):
    plan = DEVICES[device]
    count = len(plan["lengths"])
    rows = []
    for step, vds in enumerate(plan["vds"]):
        low = read_wrdata(folder / f"vds{step}_low.txt", 1 + 2 * count)
        high = read_wrdata(folder / f"vds{step}_high.txt", 1 + 2 * count)
        if low.shape != high.shape:
            raise ValueError(f"sweeps at vds {vds} differ in length")
        for index, length in enumerate(plan["lengths"]):
            table = reduce_sweep(low[:, 0], low[:, 1 + 2 * index], high[:, 1 + 2 * index],
                                 0.5 * (low[:, 2 + 2 * index] + high[:, 2 + 2 * index]),
                                 VDS_STEP, WIDTH_UM)
            for point in range(len(table["vgs"])):
                rows.append([length, vds, float(table["vgs"][point]),
                             float(table["id_per_width"][point]), float(table["gm_id"][point]),
                             float(table["gds_id"][point]), float(table["ft_ghz"][point])])
    return rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

HEADER = ["length_um", "vds_v", "vgs_v", "id_ua_per_um", "gm_id_per_v", "gds_id_per_v", "ft_ghz"]


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables from ngspice")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--device", choices=sorted(DEVICES), action="append")
    arguments = parser.parse_args()

    for device in arguments.device or sorted(DEVICES):
        outputs = [f"vds{step}_{side}.txt" for step in range(len(DEVICES[device]["vds"]))
                   for side in ("low", "high")]
        with run_deck(build_deck(arguments.corner, device), f"gmid_{device}", outputs) as folder:
            rows = read_device(folder, device)
        path = write_csv(BUILD / f"gmid_{arguments.corner}_{device}.csv", HEADER, rows)
        print(f"{path.relative_to(BUILD.parent.parent)}  {len(rows)} rows")


if __name__ == "__main__":
    main()
