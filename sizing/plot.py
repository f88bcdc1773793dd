#!/usr/bin/env python3
# ==============================================================================
# plot.py    Figures of switch resistance and HV gm/ID
# ==============================================================================

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from simulate import BUILD, ROOT, SimulationError  # noqa: E402

FIGURES = ROOT / "doc" / "figures"


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing table {path}, run the sizing script first")
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


# ------------------------------------------------------------------------------
# Switch resistance
# ------------------------------------------------------------------------------

COLOURS = {"slow": "tab:blue", "tt": "tab:green", "fast": "tab:red"}


def plot_switch(corners):
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    for corner in corners:
        rows = read_table(BUILD / f"switch_{corner}.csv")
        for device, style in (("sg13_hv_nmos", "-"), ("sg13_hv_pmos", "--")):
            selected = [row for row in rows if row["device"] == device and float(row["vsb_v"]) == 0]
            axes.semilogy([float(row["vgs_v"]) for row in selected],
                          [float(row["ron_ohm_um"]) for row in selected],
                          style, color=COLOURS[corner], label=f"{device[5:]} {corner}")
    axes.set_xlim(0.6, 3.0)
    axes.set_ylim(1e3, 1e6)
    axes.set_xlabel("gate drive |Vgs| (V)")
    axes.set_ylabel("Ron x W (ohm um)")
    axes.set_title("HV switches at minimum length, Vsb = 0")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    return save(figure, "switch_ron.png")


# ------------------------------------------------------------------------------
# gm/ID of the HV NMOS
# ------------------------------------------------------------------------------

def plot_gmid(corner, vds=1.0):
    rows = read_table(BUILD / f"gmid_{corner}_sg13_hv_nmos.csv")
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    for length in sorted({float(row["length_um"]) for row in rows}):
        selected = [row for row in rows if float(row["length_um"]) == length
                    and float(row["vds_v"]) == vds and float(row["id_ua_per_um"]) > 1e-3]
        axes.semilogx([float(row["id_ua_per_um"]) for row in selected],
                      [float(row["gm_id_per_v"]) for row in selected], label=f"L = {length:g} um")
    axes.set_xlabel("ID/W (uA/um)")
    axes.set_ylabel("gm/ID (1/V)")
    axes.set_title(f"sg13_hv_nmos, {corner}, Vds = {vds:g} V")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    return save(figure, f"gmid_hv_nmos_{corner}.png")


def save(figure, name):
    FIGURES.mkdir(parents=True, exist_ok=True)
    path = FIGURES / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    return path


def main():
    parser = argparse.ArgumentParser(description="sizing figures from the CSV tables")
    parser.add_argument("--corner", default="slow", help="corner of the gm/ID figure")
    arguments = parser.parse_args()
    for path in (plot_switch(["slow", "tt", "fast"]), plot_gmid(arguments.corner)):
        print(path.relative_to(ROOT))


if __name__ == "__main__":
    main()
