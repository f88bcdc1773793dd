# ==============================================================================
# test_sizing.py    Known answers and bad input for the sizing scripts
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))

import delay  # noqa: E402
import gmid  # noqa: E402
import simulate  # noqa: E402
import switch  # noqa: E402

# ------------------------------------------------------------------------------
# gm/ID reduction
# ------------------------------------------------------------------------------


def square_law(vgs, vds, gain=2e-4, threshold=0.4, modulation=0.1):
    return gain * (vgs - threshold) ** 2 * (1 + modulation * vds)


def test_square_law_gm_id():
    vgs = np.arange(0.6, 1.5001, 0.01)
    vds, step, width = 1.0, 0.05, 5.0
    table = gmid.reduce_sweep(vgs, square_law(vgs, vds - step / 2), square_law(vgs, vds + step / 2),
                              np.full_like(vgs, 2e-15), step, width)

    assert table["gm_id"] == pytest.approx(2 / (vgs - 0.4), rel=1e-6)
    assert table["gds_id"] == pytest.approx(np.full_like(vgs, 0.1 / 1.1), rel=1e-6)
    assert table["id_per_width"] == pytest.approx(square_law(vgs, vds) / width * 1e6, rel=1e-6)
    gm = 2 * 2e-4 * (vgs - 0.4) * 1.1
    assert table["ft_ghz"] == pytest.approx(gm / (2 * np.pi * 2e-15) * 1e-9, rel=1e-6)


def test_subthreshold_gm_id():
    slope = 1.5 * 0.02585
    vgs = np.arange(0.1, 0.4001, 0.01)
    current = 1e-8 * np.exp(vgs / slope)
    table = gmid.reduce_sweep(vgs, current, current, np.ones_like(vgs), 0.05, 1.0)
    assert table["gm_id"] == pytest.approx(np.full_like(vgs, 1 / slope), rel=0.03)


def test_pmos_magnitudes_and_swapped_drain_sweeps():
    vgs = np.arange(0.6, 1.5001, 0.01)
    low, high = square_law(vgs, 0.975), square_law(vgs, 1.025)
    table = gmid.reduce_sweep(-vgs, -low, -high, -np.full_like(vgs, 1e-15), 0.05, 1.0)
    assert np.all(table["gds_id"] > 0)
    swapped = gmid.reduce_sweep(vgs, high, low, np.full_like(vgs, 1e-15), 0.05, 1.0)
    assert np.all(swapped["gds_id"] < 0)


def test_dead_sweep_raises():
    vgs = np.arange(0.0, 0.3, 0.01)
    with pytest.raises(ValueError):
        gmid.reduce_sweep(vgs, np.zeros_like(vgs), np.zeros_like(vgs), np.ones_like(vgs), 0.05, 1.0)


# ------------------------------------------------------------------------------
# Switch resistance
# ------------------------------------------------------------------------------


def test_switch_resistance_and_interpolation():
    vgs = np.arange(0.5, 2.0001, 0.01)
    ron = 1e3 * np.exp(-2 * vgs)
    current = 0.025 / (ron / 10.0)
    assert switch.resistance_width(current, 0.025, 10.0) == pytest.approx(ron, rel=1e-9)
    assert switch.interpolate_at(vgs, ron, 0.805) == pytest.approx(1e3 * np.exp(-1.61), rel=1e-6)
    with pytest.raises(ValueError):
        switch.interpolate_at(vgs, ron, 2.5)
    with pytest.raises(ValueError):
        switch.resistance_width(np.zeros(3), 0.025, 10.0)


# ------------------------------------------------------------------------------
# Delay and edge
# ------------------------------------------------------------------------------


def ramp(time, start, end, first, last):
    return np.interp(time, [start, end], [first, last])


def test_rising_output_delay_and_edge():
    time = np.linspace(0, 10e-9, 2001)
    source = ramp(time, 1e-9, 2e-9, 1.2, 0.0)
    output = ramp(time, 3e-9, 5e-9, 0.0, 1.2)
    figures = delay.edge_figures(time, source, output, 1.2, True)
    assert figures == pytest.approx((2.5e-9, 1.6e-9), rel=1e-6)


def test_falling_output_delay_and_edge():
    time = np.linspace(0, 10e-9, 2001)
    source = ramp(time, 1e-9, 1.5e-9, 0.0, 2.0)
    output = ramp(time, 2e-9, 6e-9, 2.0, 0.0)
    figures = delay.edge_figures(time, source, output, 2.0, False)
    assert figures == pytest.approx((2.75e-9, 3.2e-9), rel=1e-6)


def test_wrong_edge_direction_raises():
    time = np.linspace(0, 10e-9, 2001)
    source = ramp(time, 1e-9, 2e-9, 1.2, 0.0)
    output = ramp(time, 3e-9, 5e-9, 0.0, 1.2)
    with pytest.raises(ValueError):
        delay.edge_figures(time, source, output, 1.2, False)


# ------------------------------------------------------------------------------
# Missing or garbled ngspice output
# ------------------------------------------------------------------------------


def write(path, text):
    path.write_text(text)
    return path


def test_wrdata_reads_good_file(tmp_path):
    path = write(tmp_path / "good.txt", " v-sweep a b\n 0 1 2\n 1 3 4\n")
    assert simulate.read_wrdata(path, 3).tolist() == [[0, 1, 2], [1, 3, 4]]


@pytest.mark.parametrize("text", [
    "",
    " v-sweep a b\n",
    " v-sweep a b\n 0 1 2\n 1 3\n",
    " v-sweep a b\n 0 1 2\n 1 x 4\n",
    " v-sweep a b\n 0 1 2\n 1 nan 4\n",
    " v-sweep a\n 0 1\n 1 3\n",
])
def test_wrdata_garbled_raises(tmp_path, text):
    with pytest.raises(simulate.SimulationError):
        simulate.read_wrdata(write(tmp_path / "bad.txt", text), 3)


def test_missing_results_raise(tmp_path):
    with pytest.raises(simulate.SimulationError):
        gmid.read_device(tmp_path, "sg13_hv_nmos")
    with pytest.raises(simulate.SimulationError):
        switch.read_tables(tmp_path)
    with pytest.raises(simulate.SimulationError):
        delay.read_group(tmp_path, 0, "lv", 1.2)


def test_failed_run_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(simulate, "BUILD", tmp_path)
    deck = "broken deck\nx1 a b no_such_subcircuit\n.control\nop\nwrdata never.txt v(a)\n.endc\n.end\n"
    with pytest.raises(simulate.SimulationError):
        with simulate.run_deck(deck, "broken", ["never.txt"]):
            pass
