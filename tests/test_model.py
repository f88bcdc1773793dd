# ==============================================================================
# test_model.py    Known answers of the charge-pump model
# ==============================================================================

import dataclasses
import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import bench                                                        # noqa: E402
import budget                                                       # noqa: E402
import parameters                                                   # noqa: E402
import pump                                                         # noqa: E402
import rerun                                                        # noqa: E402
from parameters import ParameterError, Parameters, Stage            # noqa: E402

CASES = ROOT / "tests" / "cases"
RATIOS = (0.01, 0.1, 0.5, 0.9, 0.99)


def ideal_stage(r, flying=1e-12, top=0.0):
    return Stage(flying=flying, load=flying * (1 - r) / r, top=top)


def ideal_pump(vdd=1.2):
    return Parameters(vdd=vdd, vref=math.inf, first=ideal_stage(0.5), second=ideal_stage(0.05))


# ------------------------------------------------------------------------------
# Steady-state gain
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("r", RATIOS)
def test_iteration_gain_is_two_for_any_ratio(r):
    vout = 0.0
    for _ in range(20000):
        vout = pump.charge_step(vout, 1.0, r)
    assert vout == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("r", RATIOS)
def test_doubler_follows_the_iteration(r):
    # Table 1 of the paper: Av[k] = 2 (1 - (1 - r)^k)
    for transfers in (1, 2, 3, 7):
        expected = 2 * (1 - (1 - r) ** transfers)
        assert pump.single_stage(ideal_stage(r), 1.0, transfers) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("r", RATIOS)
def test_doubler_gain_is_two_for_any_ratio(r):
    transfers = int(40 / r)
    assert pump.single_stage(ideal_stage(r), 0.9, transfers) / 0.9 == pytest.approx(2.0, abs=1e-6)


def test_top_plate_parasitic_divides_the_swing():
    # gain 1 + 1/(1 + alpha), below 2 and not above it
    gain = pump.single_stage(ideal_stage(0.1, top=0.1e-12), 1.0, 2000)
    assert gain == pytest.approx(1 + 1 / 1.1, abs=1e-6)


def test_two_stages_give_four():
    assert pump.steady_gain(ideal_pump(1.2)) == pytest.approx(4.0, abs=1e-3)
    assert pump.steady_gain(ideal_pump(0.7)) == pytest.approx(4.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Resistive load
# ------------------------------------------------------------------------------

def test_power_is_largest_at_half_the_open_circuit_voltage():
    stage = ideal_stage(0.05)
    open_circuit = pump.single_stage(stage, 1.0, 2000)
    loads = numpy.logspace(4, 8, 161)
    voltages = numpy.array([pump.single_stage(stage, 1.0, 1000, load_resistance=load) for load in loads])
    power = voltages ** 2 / loads
    best = int(numpy.argmax(power))
    assert 0 < best < len(loads) - 1
    assert voltages[best] / open_circuit == pytest.approx(0.5, abs=0.03)


def test_resistive_drain_is_the_equivalent_capacitance_charge():
    # Q = V Ceq (1 - exp(-T / (R Ceq)))
    charge = pump.resistive_drain(3.0, 1e6, 150e-12, 50e-9)
    assert charge == pytest.approx(3.0 * 150e-12 * (1 - math.exp(-50e-9 / 150e-6)), rel=1e-12)
    assert charge == pytest.approx(3.0 / 1e6 * 50e-9, rel=1e-3)
    assert pump.resistive_drain(3.0, math.inf, 150e-12, 50e-9) == 0


# ------------------------------------------------------------------------------
# Regulation with the typical parameters
# ------------------------------------------------------------------------------

def test_typical_pump_regulates_near_the_trip():
    p = parameters.load(CASES / "model_typical.json")
    record = pump.Pump(p).run(10e-6, load_current=30e-6)
    mean = record.mean("vout", 8e-6, 10e-6)
    assert 3.0 < mean < 3.1
    assert 0 < record.transfers[record.time > 8e-6].sum() < 40


def test_comparator_offset_raises_the_trip():
    p = parameters.load(CASES / "model_typical.json")
    shifted = dataclasses.replace(p, comparator=dataclasses.replace(p.comparator, offset=0.02))
    low = pump.Pump(p).run(10e-6, load_current=30e-6).mean("vout", 8e-6, 10e-6)
    high = pump.Pump(shifted).run(10e-6, load_current=30e-6).mean("vout", 8e-6, 10e-6)
    assert high - low == pytest.approx(0.02 / p.comparator.ratio, abs=0.015)


def test_switch_below_threshold_does_not_conduct():
    p = parameters.load(CASES / "model_typical.json")
    switch = p.first.charge_switch
    assert math.isinf(switch.on_resistance(switch.threshold - 0.01))
    assert switch.on_resistance(1.0) == pytest.approx(60.0)


# ------------------------------------------------------------------------------
# Bottom-plate drivers
# ------------------------------------------------------------------------------

def test_slewed_charge_rises_at_the_limit_then_settles():
    # 2 V through 100 ohm into 10 pF at 1 mA: slews 1.9 V in 19 ns, then settles with 1 ns
    charge = lambda time: pump.slewed_charge(2.0, 100.0, 10e-12, 1e-3, time)
    assert charge(10e-9) == pytest.approx(10e-12, rel=1e-9)
    assert charge(19e-9) == pytest.approx(19e-12, rel=1e-9)
    assert charge(20e-9) == pytest.approx(19e-12 + 1e-12 * (1 - math.exp(-1)), rel=1e-9)
    assert charge(1e-6) == pytest.approx(20e-12, rel=1e-9)
    assert pump.slewed_charge(-2.0, 100.0, 10e-12, 1e-3, 10e-9) == pytest.approx(-10e-12, rel=1e-9)


def test_slewed_charge_without_limit_is_the_rc_charge():
    expected = 10e-12 * 2.0 * (1 - math.exp(-0.5))
    assert pump.slewed_charge(2.0, 100.0, 10e-12, math.inf, 0.5e-9) == pytest.approx(expected, rel=1e-12)
    # a step below limit times resistance never slews
    assert pump.slewed_charge(0.05, 100.0, 10e-12, 1e-3, 0.5e-9) == pytest.approx(0.05 * 10e-12 * (1 - math.exp(-0.5)), rel=1e-12)


def limited_stage(limit):
    driver = parameters.Driver(rail=[0.5, 2.0], resistance=[1.0, 1.0], limit=[limit, limit])
    return Stage(flying=10e-12, load=1e-9, up=driver, down=driver)


def test_current_limited_driver_sets_the_charge_of_a_transfer():
    # 10 ns at 1 mA moves 10 pC into 1 nF, where an unlimited driver moves about 20 pC
    limited = pump.single_stage(limited_stage(1e-3), 1.0, 1, period=20e-9)
    unlimited = pump.single_stage(limited_stage(1.0), 1.0, 1, period=20e-9)
    assert limited == pytest.approx(10e-3, rel=1e-3)
    assert unlimited == pytest.approx(2.0 * 10e-12 / 1.01e-9, rel=1e-3)


def test_driver_tables_interpolate_by_rail():
    driver = parameters.Driver(rail=[1.0, 2.0], resistance=[400.0, 100.0], limit=[1e-4, 1e-3])
    assert driver.resistance_at(1.5) == pytest.approx(200.0, rel=1e-9)
    assert driver.limit_at(2.0) == pytest.approx(1e-3, rel=1e-9)


def test_second_stage_drivers_run_on_vmid():
    p = parameters.load(CASES / "model_typical.json")
    unit = pump.Pump(p)
    unit.vmid = 1.7
    record = {"time": [0.0], "vout": [0.0], "vmid": [1.7], "supply_charge": [0.0], "transfers": [0]}
    unit.slot(True, lambda vout: 0.0, math.inf, record)
    assert unit.first.rail == pytest.approx(p.vdd)
    # the second stage's rail is the present vmid, which the slot has moved
    assert unit.second.rail == pytest.approx(unit.vmid, rel=1e-12)
    assert abs(unit.vmid - 1.7) > 0.01


# ------------------------------------------------------------------------------
# High bottom plate on a moving rail
# ------------------------------------------------------------------------------

def rail_doubler(high, low, rail):
    stage = Stage(flying=10e-12, load=100e-12, top=1e-12, bottom=0.5e-12)
    doubler = pump.Doubler(stage, 0.0)
    doubler.tops, doubler.high, doubler.rail = [high, low], 0, rail
    return doubler


@pytest.mark.parametrize("rail, level", ((1.5, 1.2), (1.2, 1.5)))
def test_high_plate_follows_its_rail(rail, level):
    # 0.5 pF bottom and 10 pF in series with 1 pF share the step with 100 pF
    plate = 0.5e-12 + 10e-12 * 1e-12 / 11e-12
    settled = (100e-12 * level + plate * rail) / (100e-12 + plate)
    doubler = rail_doubler(3.0, 1.0, rail)
    charge = doubler.follow(level, 100e-12)
    assert doubler.rail == pytest.approx(settled, rel=1e-12)
    assert level - charge / 100e-12 == pytest.approx(settled, rel=1e-12)
    assert doubler.tops == [pytest.approx(3.0 + (settled - rail) * 10 / 11, rel=1e-12), 1.0]
    assert math.copysign(1, charge) == math.copysign(1, level - rail)


def test_rail_that_has_not_toggled_stays_still():
    doubler = rail_doubler(3.0, 1.0, None)
    assert doubler.follow(1.5, 100e-12) == 0.0
    assert doubler.tops == [3.0, 1.0]


@pytest.mark.parametrize("output", (1.0, 2.0))
def test_discharge_on_a_finite_rail_solves_the_capacitor_network(output):
    # top 3.0 V on 1 pF to ground and 10 pF to a 10 pF rail at 1.5 V, joined to 20 pF
    ctop, cs, crail, cout = 1e-12, 10e-12, 10e-12, 20e-12
    top, rail = 3.0, 1.5
    matrix = numpy.array([[ctop + cs + cout, -cs], [-cs, crail + cs]])
    island = numpy.array([ctop * top + cs * (top - rail) + cout * output, crail * rail + cs * (rail - top)])
    joined, settled = numpy.linalg.solve(matrix, island)
    doubler = rail_doubler(top, 0.5, rail)
    charge, drawn = doubler.discharge(output, cout, 1e-6, crail)
    assert output + charge / cout == pytest.approx(joined, rel=1e-9)
    assert doubler.tops[0] == pytest.approx(joined, rel=1e-9)
    assert doubler.rail == pytest.approx(settled, rel=1e-9)
    assert rail - drawn / crail == pytest.approx(settled, rel=1e-9)


def test_discharge_on_a_stiff_rail_keeps_the_plate_node():
    doubler = rail_doubler(3.0, 0.5, 1.5)
    charge, drawn = doubler.discharge(1.0, 20e-12, 1e-6)
    node = 11e-12
    assert charge == pytest.approx(2.0 * node * 20e-12 / (node + 20e-12), rel=1e-9)
    assert drawn == pytest.approx(charge * 10 / 11, rel=1e-9)
    assert doubler.rail == 1.5


# ------------------------------------------------------------------------------
# Start-up devices and edge charge
# ------------------------------------------------------------------------------

def test_start_up_device_follows_its_table_and_stops_at_equal_voltages():
    diode = parameters.Diode(voltage=[0.5, 2.0], current=[1e-6, 1e-3])
    # 1e-5 A at 1 V by log interpolation, for 1 ns
    assert pump.start_up(diode, 1.0, 0.0, None, 1e-9, 1e-9) == pytest.approx(1e-14, rel=1e-9)
    # 1 mA for 1 us would pass the 2 pC that equalises 1 pF at 2 V
    assert pump.start_up(diode, 2.0, 0.0, None, 1e-12, 1e-6) == pytest.approx(2e-12, rel=1e-9)
    assert pump.start_up(diode, 2.0, 0.0, 1e-12, 1e-12, 1e-6) == pytest.approx(1e-12, rel=1e-9)
    assert pump.start_up(diode, 0.0, 1.0, None, 1e-9, 1e-9) == 0.0
    assert pump.start_up(diode, 0.4, 0.0, None, 1e-9, 1e-9) == 0.0


def test_edge_charge_adds_to_the_plate_charge():
    stage = Stage(flying=10e-12, load=100e-12, top=1e-12, bottom=0.5e-12,
                  edge_rail=[1.0, 2.0], edge_charge=[1e-12, 3e-12])
    doubler = pump.Doubler(stage, 1.0)
    plate = (0.5e-12 + 10e-12 * (1 - 10 / 11)) * 1.5
    assert doubler.edge(1.5) == pytest.approx(plate + 2e-12, rel=1e-9)


def test_second_stage_holds_below_its_lowest_rail():
    p = parameters.load(CASES / "model_typical.json")
    second = dataclasses.replace(p.second, edge_rail=[1.2, 2.0], edge_charge=[0.5e-12, 1e-12])
    p = dataclasses.replace(p, second=second)
    for vmid, toggles in ((1.0, False), (1.3, True)):
        unit = pump.Pump(p)
        unit.vmid = vmid
        high = unit.second.high
        record = {"time": [0.0], "vout": [0.0], "vmid": [vmid], "supply_charge": [0.0], "transfers": [0]}
        unit.slot(True, lambda vout: 0.0, math.inf, record)
        assert (unit.second.high != high) == toggles
        assert (unit.vout > 1e-3) == toggles


def test_second_stage_plates_move_after_their_delay():
    # slot parts of 2.9375 ns after 3 ns: a 30 ns delay first transfers in the part ending at 35.3 ns
    p = parameters.load(CASES / "model_typical.json")
    for delay, first_rise in ((0.0, 5.9375e-9), (30e-9, 35.3125e-9)):
        second = dataclasses.replace(p.second, edge_rail=[1.0, 2.0], edge_charge=[0.0, 0.0],
                                     edge_delay=[delay, delay])
        unit = pump.Pump(dataclasses.replace(p, second=second))
        unit.vmid = 1.7
        record = {"time": [0.0], "vout": [0.0], "vmid": [1.7], "supply_charge": [0.0], "transfers": [0]}
        unit.slot(True, lambda vout: 0.0, math.inf, record)
        rises = [time for time, vout in zip(record["time"], record["vout"]) if vout > 1e-6]
        assert rises[0] == pytest.approx(first_rise, rel=1e-6)


# ------------------------------------------------------------------------------
# Error budget
# ------------------------------------------------------------------------------

def test_budget_terms_scale_to_the_output():
    terms = budget.terms(offset_sigma=4e-3, ripple=0.05, ratio=0.4)
    assert terms["reference"] == pytest.approx(0.015, rel=1e-6)
    assert terms["offset"] == pytest.approx(0.030, rel=1e-6)
    assert terms["ripple"] == pytest.approx(0.025, rel=1e-6)
    # 5% over 1 um2 scaled to 97.5 um2, 0.6 of it, root of 1/4 + 1/6
    assert budget.divider_sigma() == pytest.approx(0.6 * 0.05 / math.sqrt(97.536) * math.sqrt(5 / 12), rel=1e-6)


def test_budget_band_is_symmetric_about_the_model_mean():
    low, high = budget.band(offset_sigma=4e-3, mean=3.01, ratio=0.4)
    spread = 0.015 + 3 * budget.divider_sigma() * 3.0 + 0.030
    assert (low, high) == (pytest.approx(3.01 - spread, abs=1e-9), pytest.approx(3.01 + spread, abs=1e-9))


def test_budget_regulates_with_the_typical_parameters():
    p = parameters.load(CASES / "model_typical.json")
    parts, rows = budget.corner_budget(p, "tt")
    assert parts["offset"] == pytest.approx(3 * 3.62e-3 / 0.4, rel=1e-6)
    for peak, mean, (low, high) in rows.values():
        assert 0 < peak < 0.2 and 2.95 < mean < 3.1 and low < mean < high


def test_budget_of_an_unknown_corner_fails():
    p = parameters.load(CASES / "model_typical.json")
    with pytest.raises(budget.BudgetError, match="no comparator offset sigma"):
        budget.corner_budget(p, "nokit")


def test_budget_of_a_pump_that_never_skips_fails():
    p = dataclasses.replace(parameters.load(CASES / "model_typical.json"), vref=2.0)
    with pytest.raises(budget.BudgetError, match="does not regulate"):
        budget.ripple(p, 30e-6)


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_missing_parameter_file_fails():
    with pytest.raises(ParameterError, match="cannot read"):
        parameters.load(CASES / "model_absent.json")


def test_garbled_parameter_file_fails():
    with pytest.raises(ParameterError, match="not JSON"):
        parameters.load(CASES / "model_garbled.json")


def test_parameter_that_is_not_a_number_fails():
    with pytest.raises(ParameterError, match="second.flying is not a number"):
        parameters.load(CASES / "model_not_a_number.json")


def test_parameter_file_round_trip(tmp_path):
    p = parameters.load(CASES / "model_typical.json")
    parameters.save(p, tmp_path / "copy.json")
    assert parameters.load(tmp_path / "copy.json") == p


# ------------------------------------------------------------------------------
# Bench netlist and logs
# ------------------------------------------------------------------------------

def test_flatten_names_devices_and_nets_as_the_extracted_core():
    circuits, ports = bench.read_subcircuits(CASES / "model_hierarchy.sp")
    entries = {entry[0]: entry for entry in bench.flatten(circuits, ports, "core")}
    assert set(entries) == {"xd1.xma", "xd1.cw", "xd2.xma", "xd2.cw", "xc1"}
    assert entries["xd1.xma"][1] == ["mid", "a", "vss", "vss"]
    assert entries["xd2.xma"][1] == ["b", "mid", "vss", "vss"]
    assert entries["xd2.cw"][3] == {"value": "1f"}


def test_printed_value_is_read_and_a_missing_one_fails():
    log = "c_s1top = 2.644e-12\nrail_charge_0 = -5.8e-12\n"
    assert bench.printed(log, "rail_charge_0") == pytest.approx(-5.8e-12)
    with pytest.raises(bench.BenchError, match="no value c_s2top"):
        bench.printed(log, "c_s2top")


def test_short_or_missing_sweep_fails():
    with pytest.raises(bench.BenchError, match="incomplete"):
        bench.read_sweep(CASES / "model_sweep_short.dat")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.read_sweep(CASES / "model_sweep_absent.dat")


# ------------------------------------------------------------------------------
# Model against a stored bench run
# ------------------------------------------------------------------------------

def bench_folder(folder, table=True, columns=None):
    folder.mkdir()
    (folder / "parameters.json").write_text((CASES / "model_typical.json").read_text())
    if table:
        # vout ramps from enable at 2 us to 3 V at 5 us, entering the 5% band at 4.85 us,
        # vmid sits at 1.5 V and the top plates of each stage 0.6 V apart
        time = numpy.arange(0.0, 16e-6 + 1e-12, 10e-9)
        waves = {"time": time, "v(vout)": numpy.clip((time - 2e-6) / 3e-6, 0.0, 1.0) * 3.0,
                 "v(xpump.vmid)": numpy.full_like(time, 1.5),
                 "v(xpump.xcore.xd1.topa)": numpy.full_like(time, 1.2),
                 "v(xpump.xcore.xd1.topb)": numpy.full_like(time, 1.8),
                 "v(xpump.xcore.xd2.topa)": numpy.full_like(time, 2.1),
                 "v(xpump.xcore.xd2.topb)": numpy.full_like(time, 1.5)}
        names = columns or list(waves)
        lines = [" ".join(names)] + [" ".join(f"{waves[name][row]:.9e}" for name in names)
                                     for row in range(len(time))]
        (folder / "transistor.dat").write_text("\n".join(lines) + "\n")
    return folder


def test_rerun_measures_the_stored_transistor_run(tmp_path):
    figures = rerun.compare(bench_folder(tmp_path / "run"))
    assert figures["t_settle_transistor_us"] == pytest.approx(2.85, abs=0.01)
    assert figures["vout_final_transistor_v"] == pytest.approx(3.0, abs=1e-6)
    error = 100 * abs(figures["t_settle_model_us"] - 2.85) / 2.85
    assert figures["t_settle_error_pct"] == pytest.approx(error, abs=0.5)


def test_rerun_without_a_transistor_run_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path / "run", table=False)
    assert rerun.main([str(folder)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_rerun_with_garbled_parameters_fails(tmp_path, capsys):
    folder = bench_folder(tmp_path / "run")
    (folder / "parameters.json").write_text((CASES / "model_garbled.json").read_text())
    assert rerun.main([str(folder)]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_rerun_gives_the_slope_and_vmid_of_the_transistors(tmp_path):
    # 1 V/us between 2 and 5 us, flat after, so 0.5 V/us across the corner at 5 us
    folder = bench_folder(tmp_path / "run")
    rows = rerun.trace(folder, [3e-6, 5e-6])
    assert [row[0] for row in rows] == [3e-6, 5e-6]
    assert rows[0][1:4] == (pytest.approx(1.0, rel=1e-6), pytest.approx(1e6, rel=1e-6), pytest.approx(1.5))
    assert rows[1][1:4] == (pytest.approx(3.0, rel=1e-6), pytest.approx(0.5e6, rel=1e-6), pytest.approx(1.5))


def test_rerun_without_vmid_fails(tmp_path):
    folder = bench_folder(tmp_path / "run", columns=["time", "v(vout)"])
    with pytest.raises(rerun.MeasureError, match="no column xpump.vmid"):
        rerun.trace(folder, [3e-6])


def test_rerun_slot_starts_at_the_nearest_clock_edge(tmp_path):
    # edges at 2.02 us and every 50 ns after, the transistors' vout rises 50 mV per slot
    folder = bench_folder(tmp_path / "run")
    edge, step, vmid, model_step, model_vmid = rerun.one_slot(folder, 3.03e-6)
    assert edge == pytest.approx(3.02e-6, rel=1e-9)
    assert step == pytest.approx(0.05, rel=1e-6)
    assert vmid == pytest.approx(1.5)
    assert math.isfinite(model_step) and math.isfinite(model_vmid)


def test_rerun_slot_outside_the_record_fails(tmp_path):
    folder = bench_folder(tmp_path / "run")
    with pytest.raises(rerun.MeasureError, match="not inside the record"):
        rerun.one_slot(folder, 15.99e-6)
