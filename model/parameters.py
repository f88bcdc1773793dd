# ==============================================================================
# parameters.py    Parameters of the charge-pump model
# ==============================================================================

import dataclasses
import json
import math
from pathlib import Path


class ParameterError(Exception):
    """A parameter file that cannot give a complete, sane set of parameters."""


@dataclasses.dataclass
class Switch:
    """A switch in the path of one transfer."""
    threshold: float                 # V, gate drive below which it does not conduct
    gate_drive: list                 # V, gate drive of the tables
    resistance: list                 # ohm, on-resistance at each gate drive
    limit: list = None               # A, saturation current at each gate drive

    def on_resistance(self, drive):
        """Resistance at a gate drive, infinite below threshold."""
        if drive <= self.threshold:
            return math.inf
        return float(_log_interp(drive, self.gate_drive, self.resistance))

    def limit_at(self, drive):
        """Saturation current at a gate drive, unlimited without a table."""
        if self.limit is None:
            return math.inf
        return float(_log_interp(drive, self.gate_drive, self.limit))


@dataclasses.dataclass
class Driver:
    """A bottom-plate driver whose gate swings over the rail it drives from."""
    rail: list                       # V, rail of the table, also the gate drive
    resistance: list                 # ohm, at a small drain voltage
    limit: list                      # A, with the whole rail across it

    def resistance_at(self, rail):
        return float(_log_interp(rail, self.rail, self.resistance))

    def limit_at(self, rail):
        return float(_log_interp(rail, self.rail, self.limit))


@dataclasses.dataclass
class Diode:
    """The start-up device from a stage's input to its output, gate on drain."""
    voltage: list                    # V, input over output
    current: list                    # A at each voltage

    def current_at(self, voltage):
        if voltage <= self.voltage[0]:
            return 0.0
        return float(_log_interp(voltage, self.voltage, self.current))


@dataclasses.dataclass
class Stage:
    """One cross-coupled doubler."""
    flying: float                    # F, each flying capacitor
    load: float                      # F, capacitance on the stage output
    top: float = 0.0                 # F, top-plate parasitic of each flying capacitor
    bottom: float = 0.0              # F, bottom-plate parasitic of each flying capacitor
    charge_switch: Switch = None     # input to top plate, NMOS
    output_switch: Switch = None     # top plate to output, PMOS
    up: Driver = None                # pull-up of the rising bottom plate
    down: Driver = None              # pull-down of the falling bottom plate
    start_up: Diode = None           # start-up device from input to output
    edge_rail: list = None           # V, rails of the edge-charge table
    edge_charge: list = None         # C, drawn from the rail by each edge beyond the plate's charge
    edge_delay: list = None          # s from the clock edge to the later plate at half the rail
    start: float = None              # V of both top plates at enable


@dataclasses.dataclass
class Comparator:
    offset: float = 0.0              # V at the tap, positive raises the trip
    strobe: float = 0.0              # s from the clock edge to the strobe
    decision: float = 0.0            # s from the strobe to run
    capture: float = 0.0             # s before the edge at which clkgen captures run
    ratio: float = 0.4               # divider ratio, tap over vout
    ready: float = 0.0               # V of vmid below which run is held high


@dataclasses.dataclass
class Parameters:
    vdd: float
    vref: float = 1.2
    period: float = 100e-9           # s, clock period, one transfer slot is half
    dead_time: float = 3e-9          # s of each slot in which no plate moves
    divider: float = math.inf        # ohm, divider resistance from vout to ground
    first: Stage = None
    second: Stage = None
    comparator: Comparator = dataclasses.field(default_factory=Comparator)
    vmid_start: float = 0.0          # V at enable
    vout_start: float = 0.0          # V at enable

    def to_dict(self):
        return dataclasses.asdict(self)


def _log_interp(x, xs, ys):
    """Interpolation of a positive table in log scale."""
    import numpy
    return math.exp(numpy.interp(x, xs, numpy.log(ys)))


# ------------------------------------------------------------------------------
# Reading and writing
# ------------------------------------------------------------------------------

def _build(cls, data, where):
    if not isinstance(data, dict):
        raise ParameterError(f"{where} is not a table")
    names = {field.name: field for field in dataclasses.fields(cls)}
    unknown = sorted(set(data) - set(names))
    if unknown:
        raise ParameterError(f"{where} has unknown keys: {', '.join(unknown)}")
    values = {}
    for name, field in names.items():
        if name not in data:
            if field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING:
                raise ParameterError(f"{where} lacks {name}")
            continue
        value = data[name]
        if value is None and field.default is None:
            values[name] = None
            continue
        inner = {"first": Stage, "second": Stage, "charge_switch": Switch,
                 "output_switch": Switch, "up": Driver, "down": Driver, "start_up": Diode,
                 "comparator": Comparator}.get(name)
        if inner is not None:
            value = _build(inner, value, f"{where}.{name}")
        elif isinstance(value, list):
            value = [_number(item, f"{where}.{name}") for item in value]
        else:
            value = _number(value, f"{where}.{name}")
        values[name] = value
    return cls(**values)


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{where} is not a number")
    if math.isnan(value):
        raise ParameterError(f"{where} is not a number")
    return float(value)


def check(parameters):
    """Reject values that no circuit can have."""
    if parameters.first is None or parameters.second is None:
        raise ParameterError("both stages must be given")
    if parameters.vdd <= 0 or parameters.period <= 0:
        raise ParameterError("vdd and the clock period must be positive")
    if not 0 <= parameters.dead_time < parameters.period / 2:
        raise ParameterError("the dead time must lie within half a clock period")
    for name, stage in (("first", parameters.first), ("second", parameters.second)):
        if stage.flying <= 0 or stage.load <= 0 or stage.top < 0 or stage.bottom < 0:
            raise ParameterError(f"{name} stage capacitances must be positive")
        for switch in (stage.charge_switch, stage.output_switch):
            if switch is None:
                continue
            tables = [switch.resistance] + ([switch.limit] if switch.limit is not None else [])
            _check_table(name, "switch", switch.gate_drive, tables)
        if stage.start_up is not None:
            _check_table(name, "start-up", stage.start_up.voltage, [stage.start_up.current])
        if (stage.edge_rail is None) != (stage.edge_charge is None):
            raise ParameterError(f"{name} stage edge tables must come together")
        if stage.edge_rail is not None:
            _check_table(name, "edge", stage.edge_rail, [stage.edge_charge], strict=False)
        if stage.edge_delay is not None:
            if stage.edge_rail is None:
                raise ParameterError(f"{name} stage edge delays need the edge rails")
            _check_table(name, "edge delay", stage.edge_rail, [stage.edge_delay])
        for driver in (stage.up, stage.down):
            if driver is None:
                continue
            _check_table(name, "driver", driver.rail, [driver.resistance, driver.limit])
    return parameters


def _check_table(stage, kind, inputs, outputs, least=0.0, strict=True):
    if any(len(values) != len(inputs) for values in outputs) or len(inputs) < 2:
        raise ParameterError(f"{stage} stage {kind} tables must pair up, with two points or more")
    if any(value < least or (strict and value == least) for values in outputs for value in values):
        raise ParameterError(f"{stage} stage {kind} tables must be {'positive' if strict else 'zero or more'}")
    if any(b <= a for a, b in zip(inputs, inputs[1:])):
        raise ParameterError(f"{stage} stage {kind} table inputs must rise")


def from_dict(data):
    return check(_build(Parameters, data, "parameters"))


def load(path):
    """Parameters from a JSON file, or ParameterError saying what is wrong."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    return from_dict(data)


def save(parameters, path):
    Path(path).write_text(json.dumps(parameters.to_dict(), indent=2) + "\n")
