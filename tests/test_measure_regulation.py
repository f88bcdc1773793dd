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
SLOT    = PERIOD / 2
STEP    = 1e-9
VDD     = 1.2
COLUMNS = ("time", "vout", "vmid", "ph1", "idd", "iload", "vdd", "irev")


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
# The phase state toggles at sample 10 of each transfer slot of 50 samples in
# which the pump runs, so ph1 crosses vdd/2 at 9.5 ns into the slot, rising
# or falling. Transfers are given as the slot indices in which the pump runs.
# A supply current function gets the time and a mask of the 40 ns that follow
# each transfer.

def make_table(duration, transfers, vout=None, vmid=None, idd=None, iload=None, irev=None, vdd=None):
    sample = numpy.arange(round(duration / STEP) + 1)
    time = sample * STEP
    per_slot = round(SLOT / STEP)
    slot, phase = sample // per_slot, sample % per_slot
    toggles = numpy.isin(slot, sorted(transfers)) & (phase == 10)
    ph1 = VDD * (numpy.cumsum(toggles) % 2)
    busy = numpy.isin(slot, sorted(transfers)) & (phase >= 10)
    flat = numpy.ones_like(time)
    return {
        "time":  time,
        "vout":  vout(time) if vout else 3.0 * flat,
        "vmid":  vmid(time) if vmid else 2.0 * flat,
        "ph1":   ph1,
        "idd":   idd(time, busy) if idd else 100e-6 * flat,
        "iload": iload(time) if iload else 30e-6 * flat,
        "vdd":   vdd(time) if vdd else VDD * flat,
        "irev":  irev(time, busy) if irev else 0.0 * flat,
    }


def write_table(path, table, names=COLUMNS):
    data = numpy.column_stack([table[name] for name in COLUMNS])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def bursts(first_slots, length):
    """Running slot indices of bursts of one length starting at the given slots."""
    return {start + k for start in first_slots for k in range(length)}


def transfer_time(slot):
    return slot * SLOT + 9.5e-9


def near(times):
    return pytest.approx(times, abs=1e-12)


def transfers_of(table):
    return measure_regulation.crossings(table["time"], table["ph1"], VDD / 2)


# ------------------------------------------------------------------------------
# Transfers and burst periods
# ------------------------------------------------------------------------------

def test_rising_and_falling_crossings_are_transfers():
    table = make_table(2e-6, {3, 4, 10})
    assert transfers_of(table) == near([transfer_time(3), transfer_time(4), transfer_time(10)])
    assert table["ph1"][round(transfer_time(3) / STEP) + 5] == VDD
    assert table["ph1"][round(transfer_time(4) / STEP) + 5] == 0


def test_partial_bursts_at_window_edges_are_excluded():
    # Bursts of three transfers every 20 slots, from slot 5
    table = make_table(6e-6, bursts(range(5, 120, 20), 3))
    transfers = transfers_of(table)
    starts = measure_regulation.burst_starts(transfers, 0.0, SLOT)
    assert starts == near([transfer_time(s) for s in range(5, 120, 20)])

    # The window opens inside the burst at slot 25 and closes inside the period from 85
    start, end, count = measure_regulation.window_span(transfers, starts, (1.3e-6, 5.2e-6), SLOT)
    assert (start, end, count) == (near(transfer_time(45)), near(transfer_time(85)), 2)


def test_burst_start_on_window_end_closes_a_period():
    table = make_table(6e-6, bursts(range(5, 120, 20), 3))
    transfers = transfers_of(table)
    starts = measure_regulation.burst_starts(transfers, 0.0, SLOT)
    window = (transfer_time(25) - 1e-9, transfer_time(105) + 1e-9)
    start, end, count = measure_regulation.window_span(transfers, starts, window, SLOT)
    assert (start, end, count) == (near(transfer_time(25)), near(transfer_time(105)), 4)


def test_record_opening_inside_a_burst():
    table = make_table(3e-6, {0, 1, 2} | bursts(range(20, 60, 20), 2))
    starts = measure_regulation.burst_starts(transfers_of(table), 0.0, SLOT)
    assert starts == near([transfer_time(20), transfer_time(40)])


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


def sawtooth_between(starts, rise):
    """vout jumps by the rise at each burst start and falls back linearly over the period.

    It holds the top for the first fifth of each period, so its time-mean lies
    0.1 of the rise above the mid-range."""
    def vout(time):
        values = numpy.full_like(time, 3.0)
        for begin, finish in zip(starts[:-1], starts[1:]):
            inside = (time >= begin) & (time < finish)
            phase = (time[inside] - begin) / (finish - begin)
            values[inside] = 3.0 + rise * numpy.interp(phase, [0, 0.2, 1], [1, 1, 0])
        return values
    return vout


def busy_current(time, busy):
    return numpy.where(busy, 1.0e-3, 50e-6)


def regulation_case(first_depth, second_depth):
    """Two 1 us burst periods in the load window, equal bursts of 4 transfers."""
    slots = [10, 30, 50, 70, 110, 130, 150, 170]
    starts = [transfer_time(s) for s in slots]
    depths = [0.5, first_depth, second_depth, 0.5, 0.5, 0.02, 0.02]
    return make_table(9e-6, bursts(slots, 4), vout=triangle_between(starts, depths), idd=busy_current)


def test_load_window_figures():
    table = regulation_case(0.04, 0.08)
    figures, notes = measure_regulation.measure(table, (1.25e-6, 3.53e-6), (5.25e-6, 8.75e-6))

    # Periods from slot 30 to 50 and 50 to 70
    assert figures["bursts_30ua"] == 2
    assert figures["vout_mean_30ua"] == pytest.approx(3.0, abs=1e-4)
    assert figures["ripple_30ua_mv"] == pytest.approx(80.0, abs=0.5)
    assert figures["run_fraction_30ua"] == pytest.approx(4 / 20)
    assert figures["vmid_mean"] == pytest.approx(2.0)

    # 40 ns at 1 mA after each of 4 transfers in 1 us
    supply = 50e-6 + (1.0e-3 - 50e-6) * 4 * 40e-9 / 1e-6
    assert figures["efficiency_pct"] == pytest.approx(3.0 * 30e-6 / (VDD * supply) * 100, rel=2e-3)
    assert 30 < figures["efficiency_pct"] < 40
    assert figures["skips_30ua"] == 1
    assert notes == []


def test_time_mean_of_an_asymmetric_sawtooth():
    # A mid-range would read 3.05 V, the time-mean is 3.06 V
    slots = list(range(10, 200, 20))
    table = make_table(10e-6, bursts(slots, 2), vout=sawtooth_between([transfer_time(s) for s in slots], 0.1))
    figures, _ = measure_regulation.measure(table, (1.0e-6, 5.0e-6), (5.0e-6, 9.5e-6))
    assert figures["vout_mean_30ua"] == pytest.approx(3.06, abs=2e-4)
    assert figures["vout_mean_0ua"] == pytest.approx(3.06, abs=2e-4)
    assert figures["ripple_30ua_mv"] == pytest.approx(100.0, abs=0.5)


def test_input_power_takes_the_mean_of_the_product():
    # vdd is high exactly while the supply current is high, so the mean of the
    # product exceeds the product of the means by a quarter.
    slots = list(range(10, 200, 20))

    def idd(time, busy):
        return numpy.where((time % 1e-6) < 0.5e-6, 150e-6, 50e-6)

    def vdd(time):
        return numpy.where((time % 1e-6) < 0.5e-6, 1.35, 1.05)

    table = make_table(10e-6, bursts(slots, 2), idd=idd, vdd=vdd)
    figures, _ = measure_regulation.measure(table, (transfer_time(30) - 1e-9, transfer_time(110) + 1e-9),
                                            (5.0e-6, 9.5e-6))
    input_power = (1.35 * 150e-6 + 1.05 * 50e-6) / 2
    assert figures["efficiency_pct"] == pytest.approx(3.0 * 30e-6 / input_power * 100, rel=2e-3)


def test_reverse_charge_per_transfer():
    # 2 mA backwards for 5 ns after every transfer is 10 pC a transfer
    def irev(time, busy):
        phase = numpy.round(time / STEP).astype(int) % round(SLOT / STEP)
        return numpy.where(busy & (phase < 15), 2e-3, 0.0)
    table = make_table(10e-6, bursts(range(5, 200, 20), 3), irev=irev)
    figures, _ = measure_regulation.measure(table, (1.25e-6, 4.55e-6), (5.25e-6, 8.75e-6))
    assert figures["reverse_charge_pc"] == pytest.approx(10.0, rel=0.05)


def test_worst_ripple_in_either_order():
    for depths in ((0.04, 0.08), (0.08, 0.04)):
        figures, _ = measure_regulation.measure(regulation_case(*depths), (1.25e-6, 3.53e-6), (5.25e-6, 8.75e-6))
        assert figures["ripple_30ua_mv"] == pytest.approx(80.0, abs=0.5)
        assert figures["vout_mean_30ua"] == pytest.approx(3.0, abs=1e-4)


def test_unequal_bursts_in_either_order():
    # Bursts of 6 then 2 transfers, or 2 then 6, each period 20 slots
    for lengths in ((6, 2), (2, 6)):
        running = bursts([10, 50], lengths[0]) | bursts([30, 70], lengths[1])
        table = make_table(4.5e-6, running)
        figures, _ = measure_regulation.measure(table, (0.25e-6, 3.75e-6), (0.25e-6, 3.75e-6))
        assert figures["bursts_30ua"] == 3
        assert figures["run_fraction_30ua"] == pytest.approx((2 * lengths[0] + lengths[1]) / 60)


def test_no_load_window_figures():
    table = regulation_case(0.04, 0.08)
    figures, _ = measure_regulation.measure(table, (1.25e-6, 3.53e-6), (5.25e-6, 8.75e-6))

    # Periods from slot 110 to 130, 130 to 150 and 150 to 170
    assert figures["bursts_0ua"] == 3
    assert figures["ripple_0ua_mv"] == pytest.approx(500.0, abs=1)
    assert figures["vout_mean_0ua"] == pytest.approx(3.0, abs=1e-4)
    expected = 50e-6 + (1.0e-3 - 50e-6) * 3 * 4 * 40e-9 / 3e-6
    assert figures["idd_0ua_ua"] == pytest.approx(expected * 1e6, rel=2e-3)


def test_pump_running_every_transfer():
    running = set(range(100)) | bursts([110, 130, 150], 2)
    table = make_table(8e-6, running, vout=lambda time: 2.7 + 0.01 * numpy.sin(2 * numpy.pi * time / PERIOD))
    figures, notes = measure_regulation.measure(table, (0.25e-6, 4.8e-6), (5.2e-6, 7.9e-6))
    assert figures["skips_30ua"] == 0
    assert figures["bursts_30ua"] == 0
    assert figures["run_fraction_30ua"] == pytest.approx(1.0)
    assert figures["vout_mean_30ua"] == pytest.approx(2.7, abs=1e-5)
    assert figures["ripple_30ua_mv"] == pytest.approx(20.0, abs=0.1)
    assert notes[0] == "load window: no whole burst period, 90 transfer slots used"


def test_skip_flag_looks_at_last_microsecond_only():
    # Skips end at slot 60, the pump runs every slot after it
    running = bursts([5, 25, 45], 5) | set(range(60, 120))
    table = make_table(6e-6, running)
    figures, _ = measure_regulation.measure(table, (0.2e-6, 5.9e-6), (0.2e-6, 5.9e-6))
    assert figures["skips_30ua"] == 0

    # One slot skipped 0.5 us before the window ends
    table = make_table(6e-6, running - {107})
    figures, _ = measure_regulation.measure(table, (0.2e-6, 5.9e-6), (0.2e-6, 5.9e-6))
    assert figures["skips_30ua"] == 1


def test_record_with_no_transfer_fails():
    # A dead clock leaves ph1 still, which must not read as a pump that skips
    table = make_table(6e-6, set())
    with pytest.raises(measure_regulation.MeasureError, match="holds no transfer"):
        measure_regulation.measure(table, (0.2e-6, 3.0e-6), (3.0e-6, 5.9e-6))


def test_no_load_window_without_a_whole_burst_period_fails():
    # One burst in the no-load window gives no whole period
    table = make_table(6e-6, bursts([10, 30, 50], 2) | {80})
    with pytest.raises(measure_regulation.MeasureError, match="no whole burst period"):
        measure_regulation.measure(table, (0.2e-6, 3.0e-6), (3.0e-6, 5.9e-6))


def test_efficiency_catches_sign_and_scale():
    table = make_table(5e-6, bursts([5, 25, 45, 65, 85], 2), idd=lambda time, busy: 150e-6 + 0 * time)
    figures, _ = measure_regulation.measure(table, (0.2e-6, 4.6e-6), (0.2e-6, 4.6e-6))
    assert figures["efficiency_pct"] == pytest.approx(3.0 * 30e-6 / (VDD * 150e-6) * 100, rel=1e-6)

    table["idd"] = -table["idd"]
    with pytest.raises(measure_regulation.MeasureError, match="sign of idd"):
        measure_regulation.measure(table, (0.2e-6, 4.6e-6), (0.2e-6, 4.6e-6))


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
    result = run_script(["--load", "1.25u", "3.53u", "--noload", "5.25e-6", "8.75e-6"], tmp_path)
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
Vph   ph1  0 pulse(0 1.2 10n 1n 1n 99n 400n)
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
    assert printed["skips_30ua"] == "1"
    assert printed["bursts_30ua"] == "11"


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
    (lambda path: write_table(path, make_table(5e-6, set(range(50)))), ("0.2u", "0.23u"), "no whole transfer slot"),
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


def test_heavy_load_window_alone(tmp_path):
    write_table(tmp_path / "heavy.dat", regulation_case(0.04, 0.08))
    result = run_script(["--file", str(tmp_path / "heavy.dat"), "--load", "1.25u", "3.53u", "--tag", "50ua"])
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert list(printed) == ["vout_mean_50ua", "ripple_50ua_mv", "efficiency_pct", "skips_50ua", "bursts_50ua",
                             "vmid_mean", "run_fraction_50ua", "reverse_charge_pc"]
    assert float(printed["ripple_50ua_mv"]) == pytest.approx(80.0, abs=0.5)

    result = run_script(["--file", str(tmp_path / "heavy.dat"), "--load", "1.25u", "3.53u", "--tag", "50 uA"])
    assert result.returncode != 0
    assert "not a plain tag" in result.stderr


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
