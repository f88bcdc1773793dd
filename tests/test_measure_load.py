# ==============================================================================
# test_measure_load.py    Tests of the load measurement and curve readers
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "curves"
sys.path.insert(0, str(ROOT / "scripts"))

import measure_load  # noqa: E402
from measure_regulation import MeasureError  # noqa: E402

SCRIPT  = ROOT / "scripts" / "measure_load.py"
PERIOD  = 100e-9
SLOT    = PERIOD / 2
STEP    = 1e-9
VDD     = 1.2
COLUMNS = ("time", "vout", "vmid", "ph1", "idd", "iload", "vdd")


# ------------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------------
# ph1 toggles 10 ns into every slot in which the pump runs. Bursts of three
# transfers start every 20 slots, so a burst period is 1 us.

def make_table(duration=6e-6, first=5, every=20, length=3, vout=None, idd=100e-6, iload=30e-6):
    sample = numpy.arange(round(duration / STEP) + 1)
    time = sample * STEP
    per_slot = round(SLOT / STEP)
    slot, phase = sample // per_slot, sample % per_slot
    running = {start + k for start in range(first, 10 * round(duration / SLOT), every) for k in range(length)}
    toggles = numpy.isin(slot, sorted(running)) & (phase == 10)
    flat = numpy.ones_like(time)
    return {
        "time":  time,
        "vout":  vout(time) if vout else 3.0 * flat,
        "vmid":  2.0 * flat,
        "ph1":   VDD * (numpy.cumsum(toggles) % 2),
        "idd":   idd * flat,
        "iload": iload * flat,
        "vdd":   VDD * flat,
    }


def write_table(path, table, names=COLUMNS):
    data = numpy.column_stack([table[name] for name in COLUMNS])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def burst_time(index):
    return (5 + 20 * index) * SLOT + 9.5e-9


# ------------------------------------------------------------------------------
# Figures with known answers
# ------------------------------------------------------------------------------

def test_efficiency_and_currents():
    figures = measure_load.measure(make_table(), (0.5e-6, 6e-6))
    assert figures["efficiency_pct"] == pytest.approx(3.0 * 30 / (1.2 * 100) * 100, rel=1e-6)
    assert figures["idd_ua"] == pytest.approx(100, rel=1e-6)
    assert figures["iload_ua"] == pytest.approx(30, rel=1e-6)
    assert figures["bursts"] == 4
    assert figures["span_us"] == pytest.approx(burst_time(5) * 1e6 - burst_time(1) * 1e6, abs=1e-6)
    assert figures["run_fraction"] == pytest.approx(3 / 20)


def test_efficiency_catches_half_load_and_swapped_currents():
    half = measure_load.measure(make_table(iload=15e-6), (0.5e-6, 6e-6))
    assert half["efficiency_pct"] == pytest.approx(37.5, rel=1e-6)
    swapped = measure_load.measure(make_table(idd=30e-6, iload=100e-6), (0.5e-6, 6e-6))
    assert swapped["efficiency_pct"] == pytest.approx(3.0 * 100 / (1.2 * 30) * 100, rel=1e-6)
    with pytest.raises(MeasureError, match="sign of idd"):
        measure_load.measure(make_table(idd=-100e-6), (0.5e-6, 6e-6))
    with pytest.raises(MeasureError, match="iload is negative"):
        measure_load.measure(make_table(iload=-30e-6), (0.5e-6, 6e-6))


def test_mean_and_ripple_over_whole_burst_periods():
    # vout falls 20 mV across each 1 us period and steps back at each burst start
    def vout(time):
        phase = ((time - burst_time(0)) % 1e-6) / 1e-6
        return 3.01 - 0.02 * phase
    figures = measure_load.measure(make_table(vout=vout), (0.5e-6, 6e-6))
    assert figures["vout_mean_v"] == pytest.approx(3.0, abs=2e-5)
    assert figures["ripple_mv"] == pytest.approx(20, abs=0.1)


def test_drift_of_a_rising_and_a_falling_output():
    rising = measure_load.measure(make_table(vout=lambda time: 3.0 + 5e3 * time), (0.5e-6, 6e-6))
    falling = measure_load.measure(make_table(vout=lambda time: 3.0 - 5e3 * time), (0.5e-6, 6e-6))
    assert rising["drift_mv_per_us"] == pytest.approx(5, rel=1e-6)
    assert falling["drift_mv_per_us"] == pytest.approx(-5, rel=1e-6)
    assert rising["ripple_mv"] == pytest.approx(5 * rising["span_us"], rel=1e-3)


def test_drift_without_whole_burst_periods():
    table = make_table(duration=2e-6, first=15, every=40, vout=lambda time: 3.0 - 2e3 * time)
    figures = measure_load.measure(table, (0.5e-6, 2e-6))
    assert figures["bursts"] == 0
    assert figures["drift_mv_per_us"] == pytest.approx(-2, rel=1e-6)


def test_regulated_sawtooth_has_no_drift():
    def vout(time):
        phase = ((time - burst_time(0)) % 1e-6) / 1e-6
        return 3.01 - 0.02 * phase
    figures = measure_load.measure(make_table(vout=vout), (0.5e-6, 6e-6))
    assert figures["drift_mv_per_us"] == pytest.approx(0, abs=1e-3)


def test_few_bursts_fall_back_to_whole_slots():
    figures = measure_load.measure(make_table(duration=2e-6, first=15, every=40), (0.5e-6, 2e-6))
    assert figures["bursts"] == 0
    assert figures["span_us"] == pytest.approx(1.45, abs=1e-6)


def test_window_without_transfer_fails():
    with pytest.raises(MeasureError, match="no transfer"):
        measure_load.measure(make_table(duration=2e-6, first=45), (0.5e-6, 2e-6))


def test_window_outside_record_fails():
    with pytest.raises(MeasureError, match="not inside the record"):
        measure_load.measure(make_table(duration=2e-6), (0.5e-6, 3e-6))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, capture_output=True, text=True)


def test_command_measures_to_record_end(tmp_path):
    path = write_table(tmp_path / "load.dat", make_table(), names=["time", "v(vout)", "vmid", "ph1", "idd", "iload",
                                                                   "v(vdd)"])
    result = run_script("--file", str(path), "--start", "0.5u")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["efficiency_pct"]) == pytest.approx(75, rel=1e-5)
    assert printed["bursts"] == "4"


def test_command_refuses_missing_and_garbled_tables(tmp_path):
    assert run_script("--file", str(tmp_path / "absent.dat"), "--start", "0.5u").returncode == 1
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time vout vmid ph1 idd iload vdd\n0 3.0 2.0 zero 1e-4 3e-5 1.2\n")
    result = run_script("--file", str(garbled), "--start", "0.5u")
    assert result.returncode == 1 and result.stdout == ""
    short = write_table(tmp_path / "short.dat", make_table(), names=["time", "vout", "vmid", "ph1", "idd", "iout",
                                                                      "vdd"])
    assert "no column iload" in run_script("--file", str(short), "--start", "0.5u").stderr


# ------------------------------------------------------------------------------
# Curve readers
# ------------------------------------------------------------------------------

import curve_runs  # noqa: E402


def test_sweep_folder_is_read_by_corner_and_load():
    runs, left_out = curve_runs.load_runs([CASES / "sweep"])
    assert [entry[0] for entry in runs["tt"]] == pytest.approx([0.0, 30e-6])
    assert runs["tt"][1][1]["efficiency_pct"] == pytest.approx(41.1546)
    assert "slow" not in runs and "fast" not in runs
    reasons = {(corner, round(iload * 1e6)): reason for corner, iload, reason in left_out}
    assert "no transfer" in reasons[("slow", 50)]
    assert reasons[("fast", 5)] == "ngspice stopped at 1.23 us"


def test_first_folder_serves_a_repeated_run(tmp_path):
    repeat = tmp_path / "spec" / "load" / "tt_iload_30u"
    repeat.mkdir(parents=True)
    (repeat / "post.log").write_text("vout_mean_v = 2.5\niload_ua = 30\nskips = 1\n")
    runs, _ = curve_runs.load_runs([CASES / "sweep", tmp_path])
    assert runs["tt"][1][1]["vout_mean_v"] == pytest.approx(3.00486)
    runs, _ = curve_runs.load_runs([tmp_path, CASES / "sweep"])
    assert runs["tt"][1][1]["vout_mean_v"] == pytest.approx(2.5)


def test_run_folder_names():
    assert curve_runs.parse_run("slow_iload_5u") == ("slow", pytest.approx(5e-6))
    assert curve_runs.parse_run("ss_hot_iload_0.0") == ("ss_hot", 0.0)
    with pytest.raises(MeasureError):
        curve_runs.parse_run("tt_vdd_1.2")
    with pytest.raises(MeasureError):
        curve_runs.parse_run("tt_iload_5x")


def test_garbled_and_missing_logs_fail(tmp_path):
    with pytest.raises(MeasureError, match="not a figure line"):
        curve_runs.read_figures(CASES / "post_garbled.log")
    with pytest.raises(MeasureError, match="cannot read"):
        curve_runs.read_figures(tmp_path / "post.log")
    with pytest.raises(MeasureError, match="no load run"):
        curve_runs.load_runs([tmp_path])


def test_stopped_run_is_cut_at_its_stop(tmp_path):
    assert curve_runs.stop_time(CASES / "clean_run.log") is None
    assert curve_runs.stop_time(CASES / "stopped_run.log") == pytest.approx(1.23456e-6)

    # ngspice fills the record past the stop with zeros
    time = numpy.arange(0, 3.001e-6, 10e-9)
    vout = numpy.where(time <= 1.23456e-6, time * 1e6, 0.0)
    lines = ["time v(vout)"] + [f"{a:.10e} {b:.10e}" for a, b in zip(time, vout)]
    (tmp_path / "startup.dat").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / "stopped_run.log", tmp_path / "run.log")
    table, stopped = curve_runs.waveform(tmp_path, "startup.dat", ("time", "vout"))
    assert stopped == pytest.approx(1.23456e-6)
    assert table["time"][-1] == pytest.approx(1.23e-6)
    assert table["vout"].min() == 0.0 and table["vout"][-1] == pytest.approx(1.23)
