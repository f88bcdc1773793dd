# Sizing tables

## 1. Tables

The scripts in this folder run ngspice on the kit's corner models and write CSV tables under `build/sizing/`, which is not kept in the repository. `gmid.py` gives gm/ID, ID/W, gds/ID, fT and Vgs for the LV and HV MOS devices at several lengths and drain voltages. `switch.py` gives on-resistance times width of the HV switches at minimum length against gate drive and body bias. `delay.py` gives delay and 10-90 edge of LV inverters on vdd and of HV inverters on 1.2 to 2.3 V against width and load, with the PMOS two (LV) or three (HV) times as wide as the NMOS. An edge that does not finish within the 50 ns half period is written as nan. `plot.py` draws the two figures in `doc/figures/` from the tables.

## 2. Running

Each script is run from the project root with the corner as its argument (`tt`, `slow` or `fast`), for example `python3 sizing/gmid.py slow`. The corners are mos_tt at 27 C, mos_ss at -20 C and mos_ff at 85 C, with the LV supply at 1.20, 1.05 and 1.35 V. The scripts need python3 with numpy, ngspice and `PDK_ROOT`, and `plot.py` also needs matplotlib. A failed run, or a missing or unreadable result file, stops the script with an error and keeps its folder under `build/sizing/`. The tests are in `tests/test_sizing.py`.
