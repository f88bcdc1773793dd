# ==============================================================================
# test_measure_regulation.py    Tests of the regulation and start-up measurements
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import measure_regulation  # noqa: E402
import measure_startup  # noqa: E402

SCRIPT  = ROOT / "scripts" / "measure_regulation.py"
STARTUP = ROOT / "scripts" / "measure_startup.py"
PERIOD  = 100e-9
STEP    = 1e-9
VDD     = 1.2
COLUMNS = ("time", "vout", "vmid", "ph1", "idd", "iload", "vdd", "irev")


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
# ph1 is high from sample 10 to sample 49 of each running cycle, so its
# rising edge interpolates to 9.5 ns. Running cycles are given as the clock
# period indices in which the pump runs.

def make_table(duration, running, vout=None, vmid=None, idd=None, iload=None, irev=None):
    sample = numpy.arange(round(duration / STEP) + 1)
    time = sample * STEP
    per_cycle = round(PERIOD / STEP)
    cycle, phase = sample // per_cycle, sample % per_cycle
    pulse = (phase >= 10) & (phase < 50)
    ph1 = numpy.where(numpy.isin(cycle, sorted(running)) & pulse, VDD, 0.0)
    flat = numpy.ones_like(time)
    return {
        "time":  time,
        "vout":  vout(time) if vout else 3.0 * flat,
        "vmid":  vmid(time) if vmid else 2.0 * flat,
        "ph1":   ph1,
        "idd":   idd(time, ph1) if idd else 100e-6 * flat,
        "iload": iload(time) if iload else 30e-6 * flat,
        "vdd":   VDD * flat,
        "irev":  irev(time, ph1) if irev else 0.0 * flat,
    }


def write_table(path, table, names=COLUMNS):
    data = numpy.column_stack([table[name] for name in COLUMNS])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def bursts(first_cycles, length):
    """Running cycle indices of bursts of one length starting at the given cycles."""
    return {start + k for start in first_cycles for k in range(length)}


def edge_time(cycle):
    return cycle * PERIOD + 9.5e-9


def near(times):
    return pytest.approx(times, abs=1e-12)


# ------------------------------------------------------------------------------
# Burst periods
# ------------------------------------------------------------------------------

def test_partial_bursts_at_window_edges_are_excluded():
    # Bursts of three cycles every 20 cycles, from cycle 5
    table = make_table(12e-6, bursts(range(5, 120, 20), 3))
    edges = measure_regulation.rising_edges(table["time"], table["ph1"], VDD / 2)
    starts = measure_regulation.burst_starts(edges, 0.0, PERIOD)
    assert starts == near([edge_time(c) for c in range(5, 120, 20)])

    # The window opens inside the burst at cycle 25 and closes inside the period from 85
    start, end, count = measure_regulation.window_span(edges, starts, (2.6e-6, 10.4e-6), PERIOD)
    assert (start, end, count) == (near(edge_time(45)), near(edge_time(85)), 2)


def test_burst_start_on_window_end_closes_a_period():
    table = make_table(12e-6, bursts(range(5, 120, 20), 3))
    edges = measure_regulation.rising_edges(table["time"], table["ph1"], VDD / 2)
    starts = measure_regulation.burst_starts(edges, 0.0, PERIOD)
    window = (edge_time(25) - 1e-9, edge_time(105) + 1e-9)
    start, end, count = measure_regulation.window_span(edges, starts, window, PERIOD)
    assert (start, end, count) == (near(edge_time(25)), near(edge_time(105)), 4)


def test_record_opening_inside_a_burst():
    table = make_table(6e-6, {0, 1, 2} | bursts(range(20, 60, 20), 2))
    edges = measure_regulation.rising_edges(table["time"], table["ph1"], VDD / 2)
    starts = measure_regulation.burst_starts(edges, 0.0, PERIOD)
    assert starts == near([edge_time(20), edge_time(40)])


# ------------------------------------------------------------------------------
# Figures with known answers
# ------------------------------------------------------------------------------

def triangle_between(starts, depths):
    """vout swings by each depth about 3.0 V across each burst period, symmetric in time."""
    def vout(time):
        values = numpy.full_like(time, 3.0)
        for (begin, finish), depth in zip(zip(starts[:-1], starts[1:]), depths):
            inside = (time >= begin) & (time < finish)
            phase = (time[inside] - begin) / (finish - begin)
            values[inside] = 3.0 + depth / 2 * numpy.interp(phase, [0, 0.25, 0.75, 1], [0, 1, -1, 0])
        return values
    return vout


def regulation_case(first_depth, second_depth):
    """Two 2 us burst periods in the load window, equal bursts of 4 cycles."""
    cycles = [10, 30, 50, 70, 110, 130, 150, 170]
    running = bursts(cycles, 4)
    starts = [edge_time(c) for c in cycles]
    depths = [0.5, first_depth, second_depth, 0.5, 0.5, 0.02, 0.02]

    def idd(time, ph1):
        return numpy.where(ph1 > VDD / 2, 1.0e-3, 50e-6)

    return make_table(18e-6, running, vout=triangle_between(starts, depths), idd=idd)


def test_load_window_figures():
    table = regulation_case(0.04, 0.08)
    figures, notes = measure_regulation.measure(table, (2.5e-6, 7.05e-6), (10.5e-6, 17.5e-6))

    # Periods from cycle 30 to 50 and 50 to 70
    assert figures["bursts_30ua"] == 2
    assert figures["vout_mean_30ua"] == pytest.approx(3.0, abs=1e-4)
    assert figures["ripple_30ua_mv"] == pytest.approx(80.0, abs=0.5)
    assert figures["run_fraction_30ua"] == pytest.approx(4 / 20)
    assert figures["vmid_mean"] == pytest.approx(2.0)

    # ph1 is high for 40 ns of each running cycle: 4 x 40 ns at 1 mA in 2 us
    supply = 50e-6 + (1.0e-3 - 50e-6) * 4 * 40e-9 / 2e-6
    assert figures["efficiency_pct"] == pytest.approx(3.0 * 30e-6 / (VDD * supply) * 100, rel=2e-3)
    assert 50 < figures["efficiency_pct"] < 60
    assert figures["skips_30ua"] == 1
    assert notes == []


def test_reverse_charge_per_running_cycle():
    # 2 mA backwards for 5 ns at the start of every ph1 pulse is 10 pC a running cycle
    def irev(time, ph1):
        phase = numpy.round(time / STEP).astype(int) % round(PERIOD / STEP)
        return numpy.where((ph1 > 0) & (phase < 15), 2e-3, 0.0)
    table = make_table(20e-6, bursts(range(5, 200, 20), 3), irev=irev)
    figures, _ = measure_regulation.measure(table, (2.5e-6, 9.05e-6), (10.5e-6, 17.5e-6))
    assert figures["reverse_charge_pc"] == pytest.approx(10.0, rel=0.05)


def test_worst_ripple_in_either_order():
    for depths in ((0.04, 0.08), (0.08, 0.04)):
        figures, _ = measure_regulation.measure(regulation_case(*depths), (2.5e-6, 7.05e-6), (10.5e-6, 17.5e-6))
        assert figures["ripple_30ua_mv"] == pytest.approx(80.0, abs=0.5)
        assert figures["vout_mean_30ua"] == pytest.approx(3.0, abs=1e-4)


def test_unequal_bursts_in_either_order():
    # Bursts of 6 then 2 cycles, or 2 then 6, each period 20 cycles
    for lengths in ((6, 2), (2, 6)):
        running = bursts([10, 50], lengths[0]) | bursts([30, 70], lengths[1])
        table = make_table(9e-6, running)
        figures, _ = measure_regulation.measure(table, (0.5e-6, 7.5e-6), (0.5e-6, 7.5e-6))
        assert figures["bursts_30ua"] == 3
        assert figures["run_fraction_30ua"] == pytest.approx((2 * lengths[0] + lengths[1]) / 60)


def test_no_load_window_figures():
    table = regulation_case(0.04, 0.08)
    figures, _ = measure_regulation.measure(table, (2.5e-6, 7.05e-6), (10.5e-6, 17.5e-6))

    # Periods from cycle 110 to 130, 130 to 150 and 150 to 170
    assert figures["bursts_0ua"] == 3
    assert figures["ripple_0ua_mv"] == pytest.approx(500.0, abs=1)
    assert figures["vout_mean_0ua"] == pytest.approx(3.0, abs=1e-4)
    expected = 50e-6 + (1.0e-3 - 50e-6) * 3 * 4 * 40e-9 / 6e-6
    assert figures["idd_0ua_ua"] == pytest.approx(expected * 1e6, rel=2e-3)


def test_pump_running_every_cycle():
    table = make_table(5e-6, set(range(50)), vout=lambda time: 2.7 + 0.01 * numpy.sin(2 * numpy.pi * time / PERIOD))
    figures, notes = measure_regulation.measure(table, (0.25e-6, 4.8e-6), (0.25e-6, 4.8e-6))
    assert figures["skips_30ua"] == 0
    assert figures["bursts_30ua"] == 0
    assert figures["run_fraction_30ua"] == pytest.approx(1.0)
    assert figures["vout_mean_30ua"] == pytest.approx(2.7, abs=1e-5)
    assert figures["ripple_30ua_mv"] == pytest.approx(20.0, abs=0.1)
    assert notes[0] == "load window: no whole burst period, 44 clock periods used"


def test_skip_flag_looks_at_last_microsecond_only():
    # Skips end at cycle 30, the pump runs every cycle after it
    running = bursts([5, 15, 25], 3) | set(range(30, 60))
    table = make_table(6e-6, running)
    figures, _ = measure_regulation.measure(table, (0.2e-6, 5.9e-6), (0.2e-6, 5.9e-6))
    assert figures["skips_30ua"] == 0

    # One cycle skipped 0.5 us before the window ends
    table = make_table(6e-6, running - {53})
    figures, _ = measure_regulation.measure(table, (0.2e-6, 5.9e-6), (0.2e-6, 5.9e-6))
    assert figures["skips_30ua"] == 1


def test_efficiency_catches_sign_and_scale():
    table = make_table(5e-6, bursts([5, 25, 45], 2), idd=lambda time, ph1: 150e-6 + 0 * time)
    figures, _ = measure_regulation.measure(table, (0.4e-6, 4.6e-6), (0.4e-6, 4.6e-6))
    assert figures["efficiency_pct"] == pytest.approx(3.0 * 30e-6 / (VDD * 150e-6) * 100, rel=1e-6)

    table["idd"] = -table["idd"]
    with pytest.raises(measure_regulation.MeasureError, match="sign of idd"):
        measure_regulation.measure(table, (0.4e-6, 4.6e-6), (0.4e-6, 4.6e-6))


# ------------------------------------------------------------------------------
# Command line and inputs that must fail
# ------------------------------------------------------------------------------

FIGURES = ["vout_mean_30ua", "ripple_30ua_mv", "efficiency_pct", "skips_30ua", "bursts_30ua", "vmid_mean",
           "run_fraction_30ua", "reverse_charge_pc", "vout_mean_0ua", "ripple_0ua_mv", "idd_0ua_ua", "bursts_0ua"]


def run_script(arguments, folder=None, script=SCRIPT):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(script), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_command_reads_signoff_folder(tmp_path):
    names = ("time", "v(vout)", "v(vmid)", "v(ph1)", "idd", "iload", "v(vdd)", "irev")
    write_table(tmp_path / "regulation.dat", regulation_case(0.04, 0.08), names)
    result = run_script(["--load", "2.5u", "7.05u", "--noload", "10.5e-6", "17.5e-6"], tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert list(printed) == FIGURES
    assert float(printed["ripple_30ua_mv"]) == pytest.approx(80.0, abs=0.5)
    assert printed["bursts_30ua"] == "2"


def test_table_written_by_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = """regulation table format
Vdd   vdd  0 1.2
Rdd   vdd  0 8k
Vph   ph1  0 pulse(0 1.2 10n 1n 1n 39n 100n)
Vout  vout 0 sin(3.0 0.01 10meg)
Iload vout 0 30u
Vmid  vmid 0 2.0
.control
set num_threads=1
tran 1n 3u
linearize
let idd = -i(vdd)
let iload = -i(vout)
let irev = 0*iload
set wr_singlescale
set wr_vecnames
wrdata regulation.dat v(vout) v(vmid) v(ph1) idd iload v(vdd) irev
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, timeout=60)
    result = run_script(["--load", "0.2u", "2.8u", "--noload", "0.2u", "2.8u"], tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["vout_mean_30ua"]) == pytest.approx(3.0, abs=1e-4)
    assert float(printed["ripple_30ua_mv"]) == pytest.approx(20.0, abs=0.1)
    assert float(printed["efficiency_pct"]) == pytest.approx(50.0, abs=0.05)
    assert float(printed["idd_0ua_ua"]) == pytest.approx(150.0, abs=0.05)
    assert printed["skips_30ua"] == "0"
    assert printed["bursts_30ua"] == "0"


def garbled(text):
    return lambda path: path.write_text(text)


def dropped_column(path):
    table = make_table(5e-6, set(range(50)))
    lines = write_table(path, table).read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")


def bad_row(path):
    write_table(path, make_table(5e-6, set(range(50))))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def short_row(path):
    write_table(path, make_table(5e-6, set(range(50))))
    path.write_text(path.read_text() + " 5.1e-06 3.0\n")


def coarse(path):
    table = make_table(5e-6, set(range(50)))
    write_table(path, {name: values[::20] for name, values in table.items()})


@pytest.mark.parametrize("prepare, load, message", [
    (None,                       ("0.2u", "4.8u"), "cannot read"),
    (garbled(""),                ("0.2u", "4.8u"), "is empty"),
    (garbled("time vout vmid ph1 idd iload vdd irev\n0 3 2 0 1e-4 3e-5 1.2 0\n"), ("0", "0"), "too few"),
    (lambda path: write_table(path, make_table(5e-6, set(range(50)), irev=lambda time, ph1: -1e-6 + 0 * time)),
                                 ("0.2u", "4.8u"), "irev is negative"),
    (dropped_column,             ("0.2u", "4.8u"), "no column irev"),
    (bad_row,                    ("0.2u", "4.8u"), "not a number"),
    (short_row,                  ("0.2u", "4.8u"), "values for 8 columns"),
    (coarse,                     ("0.2u", "4.8u"), "too coarse"),
    (lambda path: write_table(path, make_table(5e-6, set(range(50)))), ("0.2u", "0.25u"), "no whole clock period"),
    (lambda path: write_table(path, make_table(5e-6, set(range(50)))), ("0.2u", "6u"), "not inside the record"),
])
def test_bad_input_fails(tmp_path, prepare, load, message):
    path = tmp_path / "regulation.dat"
    if prepare is not None:
        prepare(path)
    result = run_script(["--file", str(path), "--load", *load, "--noload", "0.2u", "4.8u"])
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_missing_folder_and_file_argument_fails():
    result = run_script(["--load", "0.2u", "4.8u", "--noload", "0.2u", "4.8u"])
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# ------------------------------------------------------------------------------
# Start-up settling time
# ------------------------------------------------------------------------------
# vout ramps from 0 V at enable (1 us) to 3.0 V at 11 us, so it enters the
# 2.85 to 3.15 V band at 10.5 us. Excursions are triangles 1 us wide.

def startup_table(excursions=(), tail=None):
    time = numpy.arange(round(26e-6 / STEP) + 1) * STEP
    vout = numpy.interp(time, [0, 1e-6, 11e-6, 26e-6], [0, 0, 3.0, 3.0])
    for centre, height in excursions:
        vout += height * numpy.interp(time, [centre - 0.5e-6, centre, centre + 0.5e-6], [0, 1, 0])
    if tail is not None:
        vout = numpy.where(time > 25.3e-6, tail, vout)
    return {"time": time, "vout": vout}


def write_startup(path, table, names=("time", "v(vout)")):
    lines = [" ".join(names)] + [f"{t: .8e} {v: .8e}" for t, v in zip(table["time"], table["vout"])]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_settle_time_of_a_ramp():
    settle, final = measure_startup.settle_time(startup_table(), 1e-6, 25.5e-6)
    assert final == pytest.approx(3.0)
    assert settle == pytest.approx(9.5e-6, abs=1e-9)


def test_settle_time_after_leaving_the_band():
    # Overshoot to 3.3 V at 13 us then a dip to 2.7 V at 16 us, and the reverse
    cases = {
        ((13e-6, 0.3), (16e-6, -0.3)): 16.25e-6,
        ((13e-6, -0.3), (16e-6, 0.3)): 16.25e-6,
        ((13e-6, -0.3), (19e-6, 0.6)): 19.375e-6,
    }
    for excursions, entry in cases.items():
        settle, _ = measure_startup.settle_time(startup_table(excursions), 1e-6, 25.5e-6)
        assert settle == pytest.approx(entry - 1e-6, abs=1e-9)


def test_startup_command(tmp_path):
    write_startup(tmp_path / "startup.dat", startup_table())
    result = run_script(["--enable", "1u", "--end", "25.5u"], tmp_path, STARTUP)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["t_settle_us = 9.5", "vout_final_v = 3"]


@pytest.mark.parametrize("table, message", [
    (None,                                          "cannot read"),
    ({"time": numpy.arange(50) * 1e-9, "vout": numpy.full(50, 3.0)}, "not inside the record"),
    ({"time": numpy.arange(30001) * 1e-9, "vout": numpy.full(30001, 3.0)}, "already within 5%"),
    (startup_table(tail=3.5),                       "outside the 5% band"),
])
def test_startup_bad_input_fails(tmp_path, table, message):
    path = tmp_path / "startup.dat"
    if table is not None:
        write_startup(path, table)
    result = run_script(["--file", str(path), "--enable", "1u", "--end", "25.5u"], script=STARTUP)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_startup_missing_column_fails(tmp_path):
    path = write_startup(tmp_path / "startup.dat", startup_table(), names=("time", "v(vmid)"))
    result = run_script(["--file", str(path), "--enable", "1u", "--end", "25.5u"], script=STARTUP)
    assert result.returncode == 1
    assert "no column vout" in result.stderr
