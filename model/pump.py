# ==============================================================================
# pump.py    Charge-domain model of the two-stage pump
# ==============================================================================

import dataclasses
import math

import numpy

from parameters import Parameters, Stage

SUBSTEPS = 16


# ------------------------------------------------------------------------------
# Charge iteration
# ------------------------------------------------------------------------------

def charge_step(vout, vin, r):
    """One ideal transfer of a doubler, Vout[k+1] = (1 - r) Vout[k] + 2 r Vin."""
    return (1 - r) * vout + 2 * r * vin


def capacitor_ratio(flying, load):
    """r = Cs / (CL + Cs)."""
    return flying / (load + flying)


def settled_share(resistance, capacitance, time):
    """Share of a charge exchange completed through a resistance in a given time."""
    if math.isinf(resistance):
        return 0.0
    if resistance <= 0:
        return 1.0
    return 1.0 - math.exp(-time / (resistance * capacitance))


def resistive_drain(voltage, resistance, capacitance, time):
    """Charge a resistor takes from an equivalent capacitance in a given time.

    This is the equivalent-capacitance treatment of a resistive load,
    Q = V Ceq (1 - exp(-T / (R Ceq))).
    """
    if math.isinf(resistance):
        return 0.0
    return voltage * capacitance * (1.0 - math.exp(-time / (resistance * capacitance)))


def slewed_charge(step, resistance, capacitance, limit, time):
    """Charge that a step drives through a resistance into a capacitance in a given time.

    The current is held to a limit, as a driver in saturation holds it. While the
    step over the resistance exceeds the limit the charge rises at the limit, and
    the rest of the step then settles through the resistance.
    """
    if math.isinf(resistance):
        return 0.0
    if math.isinf(limit) or abs(step) <= limit * resistance:
        return capacitance * step * settled_share(resistance, capacitance, time)
    slewed = abs(step) - limit * resistance
    slewing = capacitance * slewed / limit
    if time <= slewing:
        return math.copysign(limit * time, step)
    settled = capacitance * slewed + capacitance * limit * resistance * settled_share(resistance, capacitance, time - slewing)
    return math.copysign(settled, step)


def exchange(high, low, resistance, high_capacitance, low_capacitance, time, limit=math.inf):
    """Charge that flows from one node to another through a switch in a given time."""
    if low_capacitance is None:
        series = high_capacitance
    elif high_capacitance is None:
        series = low_capacitance
    else:
        series = high_capacitance * low_capacitance / (high_capacitance + low_capacitance)
    return slewed_charge(high - low, resistance, series, limit, time)


def start_up(diode, high, low, high_capacitance, low_capacitance, time):
    """Charge through a start-up device in a given time, never past equal voltages."""
    if diode is None or high <= low:
        return 0.0
    if high_capacitance is None:
        series = low_capacitance
    else:
        series = high_capacitance * low_capacitance / (high_capacitance + low_capacitance)
    return min(diode.current_at(high - low) * time, series * (high - low))


def path(switch, driver, drive, rail):
    """Resistance and current limit of a switch in series with its plate driver.

    Each device conducts as a resistance up to its saturation current, and the
    smaller of the two currents holds the path.
    """
    resistance, limit = 0.0, math.inf
    if switch is not None:
        resistance, limit = switch.on_resistance(drive), switch.limit_at(drive)
    if driver is not None:
        resistance += driver.resistance_at(rail)
        limit = min(limit, driver.limit_at(rail))
    return resistance, limit


# ------------------------------------------------------------------------------
# One doubler
# ------------------------------------------------------------------------------

class Doubler:
    """Top plates of one cross-coupled doubler and the transfers through them.

    The bottom plate of the high side sits at the drive rail and the other at
    ground. A plate edge moves its top plate by the swing that the top-plate
    parasitic leaves, Cs / (Cs + Ctop) of the drive. Through a transfer the
    low side's top plate is charged from the input through the NMOS switch,
    gated by the high side's top plate, and the high side's top plate is
    emptied into the output through the PMOS switch, gated by the low side's.
    """

    def __init__(self, stage: Stage, start):
        self.stage = stage
        self.node = stage.flying + stage.top
        self.swing = stage.flying / self.node
        # bottom parasitic and Cs in series with Ctop, as a bottom plate drives them
        self.bottom_load = stage.bottom + stage.flying * (1 - self.swing)
        start = stage.start if stage.start is not None else start
        self.tops = [start, start]
        self.high = 1
        self.rail = None

    def edge(self, drive):
        """Toggle the plates, return the charge the rising bottom plate draws from the drive."""
        fall = drive if self.rail is None else self.rail
        self.high = 1 - self.high
        self.rail = drive
        self.tops[self.high] += self.swing * drive
        self.tops[1 - self.high] -= self.swing * fall
        return self.bottom_load * drive + self.edge_cost(drive)

    def follow(self, rail, rail_capacitance):
        """Move the high bottom plate with its rail, return the charge drawn from the rail.

        The driver holds the high bottom plate on its rail through the whole
        slot, so a rail that moves carries the high top plate by
        Cs / (Cs + Ctop) of its change. The plate's charge shares the change
        with the rail's capacitance, and the rail settles where they meet.
        """
        if self.rail is None:
            return 0.0
        level = (rail_capacitance * rail + self.bottom_load * self.rail) / (rail_capacitance + self.bottom_load)
        step = level - self.rail
        self.rail = level
        self.tops[self.high] += self.swing * step
        return self.bottom_load * step

    def edge_cost(self, drive):
        """Charge an edge draws beyond its plate: level shifters, gates and both drivers on at once."""
        stage = self.stage
        if stage.edge_rail is None:
            return 0.0
        return float(numpy.interp(drive, stage.edge_rail, stage.edge_charge))

    def delay(self, drive):
        """Time from the clock edge to this stage's plate edge, at a rail."""
        stage = self.stage
        if stage.edge_delay is None:
            return 0.0
        return float(numpy.interp(drive, stage.edge_rail, stage.edge_delay))

    def switches(self, drive):
        """True where the rail is high enough for the plate drive to toggle."""
        stage = self.stage
        return stage.edge_rail is None or drive >= stage.edge_rail[0]

    def discharge(self, output, output_capacitance, time, rail_capacitance=None):
        """Charge passed from the high top plate to the output, and the drive charge it costs.

        A rail of finite capacitance gives way as the high bottom plate draws
        from it, so the high top plate then sees Ctop plus Cs in series with
        the rail's capacitance, and the rail falls by Cs / (Cs + Crail) of the
        top plate's fall.
        """
        stage = self.stage
        high, low = self.tops[self.high], self.tops[1 - self.high]
        drive = max(high, output) - low
        resistance, limit = path(stage.output_switch, stage.up, drive, self.rail)
        if rail_capacitance is None:
            plate, share = self.node, stage.flying / self.node
        else:
            plate = stage.top + stage.flying * rail_capacitance / (stage.flying + rail_capacitance)
            share = stage.flying * rail_capacitance / (plate * (stage.flying + rail_capacitance))
        charge = exchange(high, output, resistance, plate, output_capacitance, time, limit)
        self.tops[self.high] -= charge / plate
        if rail_capacitance is not None:
            self.rail -= share * charge / rail_capacitance
        return charge, share * charge

    def recharge(self, supply, supply_capacitance, time):
        """Charge taken from the input by the low top plate."""
        high, low = self.tops[self.high], self.tops[1 - self.high]
        drive = high - min(low, supply)
        resistance, limit = path(self.stage.charge_switch, self.stage.down, drive, self.rail)
        charge = exchange(supply, low, resistance, supply_capacitance, self.node, time, limit)
        self.tops[1 - self.high] += charge / self.node
        return charge


# ------------------------------------------------------------------------------
# Whole pump
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Record:
    time: numpy.ndarray
    vout: numpy.ndarray
    vmid: numpy.ndarray
    supply_charge: numpy.ndarray     # C drawn from vdd since the start
    transfers: numpy.ndarray         # 1 for each slot that ran a transfer

    def mean(self, name, start, end):
        mask = (self.time >= start) & (self.time <= end)
        return float(numpy.mean(getattr(self, name)[mask]))

    def supply_current(self, start, end):
        charge = numpy.interp([start, end], self.time, self.supply_charge)
        return (charge[1] - charge[0]) / (end - start)


class Pump:
    """Both doublers iterated together, stage 2 fed from vmid, gated per transfer."""

    def __init__(self, parameters: Parameters):
        self.parameters = parameters
        first, second = parameters.first, parameters.second
        self.vmid = parameters.vmid_start
        self.vout = parameters.vout_start
        self.first = Doubler(first, 0.5 * (parameters.vdd + self.vmid))
        self.second = Doubler(second, 0.5 * (self.vmid + self.vout))
        self.supply_charge = 0.0

    # load

    def drain(self, time, load_current, load_resistance):
        """Output charge taken by the load and the divider in a given time, and the start-up devices."""
        p = self.parameters
        capacitance = p.second.load
        charge = resistive_drain(self.vout, p.divider, capacitance, time)
        charge += resistive_drain(self.vout, load_resistance, capacitance, time)
        charge += load_current(self.vout) * time
        self.vout -= charge / capacitance

        charge = start_up(p.first.start_up, p.vdd, self.vmid, None, p.first.load, time)
        self.vmid += charge / p.first.load
        charge = start_up(p.second.start_up, self.vmid, self.vout, p.first.load, p.second.load, time)
        self.vmid -= charge / p.first.load
        self.vout += charge / p.second.load

    # one slot

    def slot(self, run, load_current, load_resistance, record):
        """Half a clock period from an edge, with or without a transfer."""
        p = self.parameters
        half = p.period / 2
        step = (half - p.dead_time) / SUBSTEPS
        start = record["time"][-1]

        self.drain(p.dead_time, load_current, load_resistance)
        # The second stage's plates move once the level shifters and its drivers
        # have turned over, which takes longer on a low vmid.
        pending = run and self.second.switches(self.vmid)
        second = False
        if run:
            self.supply_charge += self.first.edge(p.vdd)
        self.sample(record, start + p.dead_time, 0)

        for index in range(1, SUBSTEPS + 1):
            if pending and (index == SUBSTEPS or p.dead_time + (index - 1) * step >= self.second.delay(self.vmid)):
                self.vmid -= self.second.edge(self.vmid) / p.first.load
                pending, second = False, True
            if run:
                self.transfer(step, second)
            self.drain(step, load_current, load_resistance)
            # The second stage's high bottom plate rides on vmid.
            self.vmid -= self.second.follow(self.vmid, p.first.load) / p.first.load
            self.sample(record, start + p.dead_time + index * step, int(run) if index == SUBSTEPS else 0)

    def transfer(self, time, second=True):
        """Charge exchanged by both stages in a part of a slot."""
        p = self.parameters

        charge, drive = self.first.discharge(self.vmid, p.first.load, time)
        self.vmid += charge / p.first.load
        self.supply_charge += drive

        if second:
            charge = self.second.recharge(self.vmid, p.first.load, time)
            self.vmid -= charge / p.first.load

            charge, drive = self.second.discharge(self.vout, p.second.load, time, p.first.load)
            self.vout += charge / p.second.load
            self.vmid -= drive / p.first.load

        self.supply_charge += self.first.recharge(p.vdd, None, time)

    def sample(self, record, time, transfer):
        record["time"].append(time)
        record["vout"].append(self.vout)
        record["vmid"].append(self.vmid)
        record["supply_charge"].append(self.supply_charge)
        record["transfers"].append(transfer)

    # regulation loop

    def decide(self, vout):
        c = self.parameters.comparator
        if self.vmid < c.ready:
            return True
        return c.ratio * vout < self.parameters.vref + c.offset

    def latency(self):
        """Slots from the edge after which the comparator strobes to the edge it gates."""
        p, c = self.parameters, self.parameters.comparator
        return max(1, math.ceil((c.strobe + c.decision + c.capture) / (p.period / 2)))

    def run(self, duration, first_edge=0.0, load_current=0.0, load_resistance=math.inf):
        """Start-up and regulation from enable for a given time, as a Record."""
        p = self.parameters
        half = p.period / 2
        current = load_current if callable(load_current) else (lambda vout, value=load_current: value)
        record = {"time": [0.0], "vout": [self.vout], "vmid": [self.vmid],
                  "supply_charge": [0.0], "transfers": [0]}

        self.drain(first_edge, current, load_resistance)
        self.sample(record, first_edge, 0)

        slots = int(math.ceil((duration - first_edge) / half))
        lag = self.latency()
        decisions = [True] * lag
        for _ in range(slots):
            edge = record["time"][-1]
            self.slot(decisions.pop(0), current, load_resistance, record)
            strobe = edge + p.comparator.strobe
            sampled = numpy.interp(strobe, record["time"], record["vout"])
            decisions.append(self.decide(sampled))

        return Record(**{name: numpy.array(values) for name, values in record.items()})


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def steady_gain(parameters: Parameters, slots=4000):
    """Open-circuit gain vout/vdd of the pump with every transfer run."""
    p = dataclasses.replace(parameters, vref=math.inf, divider=math.inf)
    record = Pump(p).run(slots * p.period / 2)
    return record.vout[-1] / p.vdd


def efficiency(record: Record, vdd, load_current, start, end):
    """Output power over supply power of the doublers between two times."""
    vout = record.mean("vout", start, end)
    return vout * load_current / (vdd * record.supply_current(start, end))


def single_stage(stage: Stage, vin, transfers, vout=0.0, load_resistance=math.inf, period=100e-9):
    """Output of one doubler fed from an ideal source after a number of transfers."""
    doubler = Doubler(stage, vin)
    half = period / 2
    for _ in range(transfers):
        doubler.edge(vin)
        charge, _ = doubler.discharge(vout, stage.load, half)
        vout += charge / stage.load
        doubler.recharge(vin, None, half)
        vout -= resistive_drain(vout, load_resistance, stage.load, half) / stage.load
    return vout
