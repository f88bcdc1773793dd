#!/usr/bin/env python3
# ==============================================================================
# bench.py    Model start-up against the transistors at one corner
# ==============================================================================

import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

from measure_regulation import MeasureError, read_table     # noqa: E402
from measure_startup import settle_time                     # noqa: E402
from parameters import Comparator, Diode, Driver, Parameters, Stage, Switch, save  # noqa: E402
from pump import Doubler, Pump                              # noqa: E402

# start-up deck timing, as in the start-up bench
ENABLE      = 2e-6
END         = 16e-6
CLOCK_DELAY = 20e-9
LOAD        = 30e-6
PERIOD      = 100e-9
VREF        = 1.2
DEAD_TIME   = 3e-9          # s from a clock edge to the plate edge

RECORDED = ["v(vout)", "v(xpump.vmid)", "v(xpump.xcore.xd1.topa)", "v(xpump.xcore.xd1.topb)",
            "v(xpump.xcore.xd2.topa)", "v(xpump.xcore.xd2.topb)"]

AC_FREQUENCY = 1e6
SWEEP_STEP   = 0.02
SWEEP_TOP    = 3.3
SWITCH_VDS   = 0.05
VTH_CURRENT  = 1e-9          # A per square at threshold
DRIVER_MARGIN = 0.1          # V above threshold where a driver table starts
START_CURRENT = 1e-9         # A where a start-up device table starts
RAIL_LEVELS  = (0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.5, 1.7, 2.0)   # second-stage rail over vdd in the edge-charge run

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


class BenchError(Exception):
    """A simulation that failed or a figure that could not be measured."""


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)[a-z]*", text.lower())
    if not match:
        raise BenchError(f"not a value: {text}")
    return float(match[1]) * UNITS[match[2]]


def read_subcircuits(path):
    """Ports of every subcircuit, and its instances as (name, nodes, model, parameters)."""
    circuits, ports, current = {}, {}, None
    lines = Path(path).read_text().splitlines()
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            current = circuits.setdefault(words[1].lower(), [])
            ports[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xc":
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            plain = [word.lower() for word in words[1:] if "=" not in word]
            if head[0] == "c":
                current.append((words[0], plain[:2], "c", {"value": plain[2]}))
            else:
                current.append((words[0], plain[:-1], plain[-1], parameters))
    return circuits, ports


def device_line(entry, name, nodes):
    _, _, model, parameters = entry
    values = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{name} {' '.join(nodes)} {model} {values}"


def instance_line(entry, name, nodes):
    if entry[2] == "c":
        return f"{name} {' '.join(nodes)} {entry[3]['value']}"
    return device_line(entry, name, nodes)


def wire_capacitance(path, net):
    """Explicit capacitors from a net to ground in a hand-written level above the cells."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0][0].lower() == "c" and {words[1].lower(), words[2].lower()} == {net, "vss"}:
            total += number(words[3])
    return total


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run_deck(directory, name, text):
    """Run one deck in batch mode, one thread, and return its log."""
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=directory,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace") if log.exists() else ""
    failed = re.search(r"timestep too small|aborted|no simulations run|fatal|singular matrix", output, re.I)
    if result.returncode != 0 or failed:
        raise BenchError(f"{deck.name} failed: {failed[0] if failed else 'exit ' + str(result.returncode)}")
    return output


def header(environment):
    return (f".include {environment['SIGNOFF_HEADER']}\n"
            f".include {environment['SIGNOFF_NETLIST']}\n")


def write_spiceinit(directory):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (directory / ".spiceinit").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------
# Every block figure comes from the core as the pump simulates it, flattened
# to the names of the extracted netlist. Switches and drivers are copied and
# swept alone with their body on their source. Every node capacitance is the
# imaginary part of the current into a 1 MHz probe, with the devices on that
# node copied and every other node held at its level near the end of a
# transfer.

SWITCHES = {
    # name: (instance in the flat core, polarity)
    "first_charge":   ("xd1.xmna",  "n"),
    "first_output":   ("xd1.xmpa",  "p"),
    "second_charge":  ("xd2.xmna",  "n"),
    "second_output":  ("xd2.xmpa",  "p"),
}
DRIVERS = {
    "first_up":       ("xd1.xmpad", "p"),
    "first_down":     ("xd1.xmnad", "n"),
    "second_up":      ("xd2.xmpad", "p"),
    "second_down":    ("xd2.xmnad", "n"),
}
STARTS = {
    "first_start":    "xd1.xmst",
    "second_start":   "xd2.xmst",
}
STAGES = (("s1", "xd1."), ("s2", "xd2."))


def flatten(circuits, ports, cell, prefix="", outer=None):
    """Instances of a cell with its subcircuits expanded, in hierarchical names."""
    outer = outer or {node: node for node in ports[cell]}
    entries = []
    for name, nodes, model, parameters in circuits[cell]:
        mapped = [outer.get(node, prefix + node) for node in nodes]
        if model in circuits and model != cell:
            inner = dict(zip(ports[model], mapped))
            entries += flatten(circuits, ports, model, f"{prefix}{name.lower()}.", inner)
        else:
            entries.append((prefix + name.lower(), mapped, model, parameters))
    return entries


def levels(prefix, vdd, vmid, vout):
    """Node levels of one stage with side A recharging at the end of a transfer."""
    first = prefix == "xd1."
    vin, vstage = (vdd, vmid) if first else (vmid, vout)
    # drivers of plate A off, as in the dead time
    drivers = ({"xd1.upgatea": vdd, "xd1.downgatea": 0.0} if first else {"p1b": vmid, "p2": 0.0})
    inner = {"topa": vin, "topb": vstage, "bota": 0.0, "botb": vin,
             "pwa": vin, "nwa": vstage, "pwb": vin, "nwb": vstage}
    return {"vdd": vdd, "vmid": vmid, "vout": vout, "vss": 0.0, "en": vdd, **drivers,
            **{prefix + node: level for node, level in inner.items()}}


def node_fixture(entries, node, bias, tag, keep=lambda entry: True, alias=None):
    """Lines that probe the capacitance of one node."""
    lines = [f"Vprobe_{tag} {tag}_{node} 0 dc {bias[node]:.6g} ac 1"]
    held = set()
    alias = alias or {}
    for entry in entries:
        mapped = [alias.get(item, item) for item in entry[1]]
        if node not in mapped or not keep(entry):
            continue
        names = []
        for item in mapped:
            names.append(f"{tag}_{item}")
            if item != node:
                held.add(item)
        lines.append(instance_line(entry, f"{entry[0]}_{tag}", names))
    for item in sorted(held):
        lines.append(f"V{tag}_{item} {tag}_{item} 0 dc {bias.get(item, 0.0):.6g}")
    return lines


def flying(prefix):
    plates = ({prefix + "topa", prefix + "bota"}, {prefix + "topb", prefix + "botb"})
    return lambda entry: entry[2] == "cap_cmim" and set(entry[1]) in plates


def block_deck(environment, circuits, core, vdd):
    vmid, vout = 1.6 * vdd, 3.0
    lines = ["model block runs", header(environment)]
    devices = {entry[0]: entry for entry in core}

    # switches and drivers at a small drain voltage
    lines.append("Vgate gn 0 0")
    lines.append("Egate gp 0 gn 0 -1")
    for name, (device, polarity) in {**SWITCHES, **DRIVERS}.items():
        gate, vds = ("gn", SWITCH_VDS) if polarity == "n" else ("gp", -SWITCH_VDS)
        lines.append(f"Vd_{name} d_{name} 0 {vds}")
        lines.append(device_line(devices[device], f"X{name}", [f"d_{name}", gate, "0", "0"]))
    # start-up devices, gate on drain
    for name, device in STARTS.items():
        lines.append(f"Vs_{name} gn s_{name} 0")
        lines.append(device_line(devices[device], f"X{name}", [f"s_{name}", f"s_{name}", "0", "0"]))
    # saturation currents, drain on gate
    for name, (device, polarity) in {**SWITCHES, **DRIVERS}.items():
        gate = "gn" if polarity == "n" else "gp"
        lines.append(f"Vl_{name} {gate} l_{name} 0")
        lines.append(device_line(devices[device], f"Xl{name}", [f"l_{name}", gate, "0", "0"]))

    # divider
    divider = [entry for entry in circuits["sense"] if entry[0].lower().startswith("xrdiv")]
    if not divider:
        raise BenchError("sense has no divider units XRdiv")
    lines.append(f"Vdivider div_vout 0 {vout}")
    for entry in divider:
        nodes = ["0" if item == "vss" else f"div_{item}" for item in entry[1]]
        lines.append(instance_line(entry, f"{entry[0]}_div", nodes))

    # node capacitances
    tags = []
    for tag, prefix in STAGES:
        bias = levels(prefix, vdd, vmid, vout)
        output = "vmid" if prefix == "xd1." else "vout"
        top, bottom = prefix + "topa", prefix + "bota"
        # a recharging p-well is tied to its top plate by its selector
        alias = {prefix + "pwa": top}
        lines += node_fixture(core, top, bias, f"{tag}top", lambda entry: not flying(prefix)(entry), alias)
        lines += node_fixture(core, bottom, bias, f"{tag}bot", lambda entry: not flying(prefix)(entry))
        lines += node_fixture(core, top, bias, f"{tag}fly", flying(prefix))
        lines += node_fixture(core, output, bias, f"{tag}load")
        tags += [f"{tag}top", f"{tag}bot", f"{tag}fly", f"{tag}load"]

    saves = " ".join([f"i(vd_{name})" for name in {**SWITCHES, **DRIVERS}] +
                     [f"i(vl_{name})" for name in {**SWITCHES, **DRIVERS}] + [f"i(vs_{name})" for name in STARTS])
    lines += [
        ".control",
        "set num_threads=1",
        f"dc Vgate 0 {SWEEP_TOP} {SWEEP_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata switches.dat {saves}",
        "op",
        "print v(div_tap) i(Vdivider)",
        f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}",
    ]
    lines += [f"let c_{tag} = -imag(i(Vprobe_{tag}))/(2*pi*{AC_FREQUENCY:g})" for tag in tags]
    lines += [f"print c_{tag}" for tag in tags]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), tags


def printed(log, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M | re.I)
    if not match:
        raise BenchError(f"no value {name} in the block run")
    return float(match[1])


def read_sweep(path):
    """Columns of a wrdata sweep by name."""
    try:
        lines = Path(path).read_text().splitlines()
        names = [re.sub(r"^i\((.*)\)$", r"\1", word.lower()) for word in lines[0].split()]
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except (OSError, IndexError, ValueError) as error:
        raise BenchError(f"cannot read the sweep {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names) or len(data) < 10:
        raise BenchError(f"the sweep {path} is incomplete")
    return {name: data[:, index] for index, name in enumerate(names)}


def switch_tables(directory, devices):
    """Threshold, gate drives and resistances of each switch and driver."""
    table = read_sweep(directory / "switches.dat")
    drive = table["v-sweep"]
    tables = {}
    for name, (device, _) in {**SWITCHES, **DRIVERS}.items():
        current = numpy.abs(table[f"vd_{name}"])
        parameters = devices[device][3]
        squares = number(parameters["w"]) / number(parameters["l"])
        above = numpy.nonzero(current > VTH_CURRENT * squares)[0]
        if not len(above) or above[0] == 0:
            raise BenchError(f"{name} does not cross its threshold current in the sweep")
        i = above[0]
        threshold = numpy.interp(VTH_CURRENT * squares, current[i - 1:i + 1], drive[i - 1:i + 1])
        resistance = SWITCH_VDS / numpy.maximum(current, 1e-15)
        limit = numpy.maximum(numpy.abs(table[f"vl_{name}"]), 1e-15)
        tables[name] = (float(threshold), drive, resistance, limit)
    for name in STARTS:
        current = numpy.abs(table[f"vs_{name}"])
        on = current > START_CURRENT
        if numpy.count_nonzero(on) < 2:
            raise BenchError(f"{name} does not conduct in the sweep")
        tables[name] = Diode(voltage=[float(v) for v in drive[on]], current=[float(i) for i in current[on]])
    return tables


def comparator_deck(environment, vdd):
    vmid = 1.6 * vdd
    return f"""model comparator run
{header(environment)}
Vsupply   vdd      0   {vdd}
Vvmid     vmid_src 0   {vmid}
Rvmid     vmid_src vmid 1k
Cvmid     vmid     0   15p
Vvout     vout_src 0   pwl(0 2.95 0.8u 2.95 0.81u 3.05)
Rvout     vout_src vout 1k
Vref      vref_src 0   {VREF}
Rref      vref_src vref 1k
Cref      vref     0   1p
Vclk      clk_src  0   pulse(0 {vdd} 50n 1n 1n 49n 100n)
Rclk      clk_src  clk 200
Ven       en_src   0   pwl(0 0 149.5n 0 150.5n {vdd})
Ren       en_src   en  1k
Xdut      vout vref clk en run vmid vdd 0 sense
Crun      run      0   10f
.control
set num_threads=1
save v(clk) v(run) v(vmid) v(xdut.strobe)
tran 0.1n 1.2u
let vhalf = {vdd / 2}
let strobe_mid = v(xdut.strobe) - 0.5*v(vmid)
meas tran run_before min v(run) from=0.6u to=0.8u
meas tran tclock when v(clk)=$&vhalf rise=1 td=0.6u
meas tran tstrobe when strobe_mid=0 rise=1 td=$&tclock
meas tran trun when v(run)=$&vhalf fall=1 td=0.81u
let tsearch = trun - 50n
meas tran tdecide when strobe_mid=0 rise=1 td=$&tsearch
let strobe_ns = 1e9*(tstrobe - tclock)
let decision_ns = 1e9*(trun - tdecide)
let run_high = run_before gt vhalf
print strobe_ns decision_ns run_high
.endc
.end
"""


def transistor_deck(environment):
    return f"""model start-up run
{header(environment)}
.include {ROOT}/spice/pump.sp
Vdd    svdd  0 pwl(0 0 1u {{vdd}})
Rdd    svdd  vdd 0.5
Cdd    vdd   0   1n
Vclk   sclk  0 pulse(0 1 20n 1n 1n 49n 100n)
Bclk   bclk  0 v = v(sclk)*v(vdd)
Rclk   bclk  clk 200
Ven    sen   0 pwl(0 0 {ENABLE:g} 0 {ENABLE + 1e-9:g} 1)
Ben    ben   0 v = v(sen)*v(vdd)
Ren    ben   en 1k
Vref   sref  0 pwl(0 0 1u {VREF})
Rref   sref  vref 10k
Cref   vref  0 1p
Xpump  clk en vref vout pgood vdd 0 pump
.model logic_ctrl d_cosim simulation="ivlng" sim_args=["{ROOT}/build/logic/pump_ctrl.vvp"]
Bload  vout  0 i = {LOAD}*tanh(v(vout)/0.2)
.control
set num_threads=1
* XSPICE devices make ngspice lower trtol to 1, and xtrtol keeps its default.
set xtrtol=7
save {" ".join(RECORDED)}
* The step is capped at 0.2 ns, as in the whole-pump benches.
tran 0.2n {END:g} 0 0.2n uic
linearize {" ".join(RECORDED)}
set wr_singlescale
set wr_vecnames
wrdata transistor.dat {" ".join(RECORDED)}
.endc
.end
"""



# ------------------------------------------------------------------------------
# Second-stage edge charge
# ------------------------------------------------------------------------------
# The clock generator drives a copy of the level shifters and the second
# stage's bottom-plate drivers from the flat core, with the wiring among
# them, for each rail level. Each bottom plate carries its flying and
# bottom-plate capacitance to ground. What the rail gives per edge beyond
# charging one plate to the rail is the charge the edge costs vmid: level
# shifter and gate charge, and current through both drivers of a plate.
# The same run gives the time from the clock edge to the plate edge.

EDGE_PERIODS = 2             # clock periods measured at the end of the run
EDGE_RUN     = 0.8e-6        # s
OVERHEAD_NETS = ("ph1", "ph1b", "ph2", "ph2b", "p1", "p1b", "p2", "p2b", "vmid", "vss", "xd2.bota", "xd2.botb")


def overhead_nets(node):
    return node in OVERHEAD_NETS or node.startswith(("xls1.", "xls2."))


def edge_deck(environment, core, vdd, plate):
    ramp = 0.3e-6
    lines = ["model edge-charge run", header(environment),
             f"Vsupply vdd 0 pwl(0 0 {ramp:g} {vdd})",
             "Vclk sclk 0 pulse(0 1 20n 1n 1n 49n 100n)",
             "Bclk bclk 0 v = v(sclk)*v(vdd)",
             "Rclk bclk clk 200",
             f"Ven sen 0 pwl(0 0 {ramp + 0.1e-6:g} 0 {ramp + 0.101e-6:g} 1)",
             "Ben ben 0 v = v(sen)*v(vdd)",
             "Ren ben en 1k",
             "Rrun vdd run 1k",
             "Xclk clk en run ph1 ph1b ph2 ph2b vdd 0 clkgen"]
    copied = [entry for entry in core if all(overhead_nets(node) for node in entry[1])]
    if not any(entry[0].startswith("xd2.xmpad") for entry in copied):
        raise BenchError("the edge-charge run found no second-stage driver in the core")
    for index, level in enumerate(RAIL_LEVELS):
        tag = f"e{index}"
        ports = {"ph1": "ph1", "ph1b": "ph1b", "ph2": "ph2", "ph2b": "ph2b", "vss": "0", "vmid": f"{tag}_rail"}
        for entry in copied:
            nodes = [ports.get(node, f"{tag}_{node}") for node in entry[1]]
            lines.append(instance_line(entry, f"{entry[0]}_{tag}", nodes))
        lines += [f"Vrail_{tag} {tag}_rail 0 pwl(0 0 {ramp:g} {level * vdd:.6g})",
                  f"Cplatea_{tag} {tag}_xd2.bota 0 {plate:.6g}",
                  f"Cplateb_{tag} {tag}_xd2.botb 0 {plate:.6g}"]
    start = EDGE_RUN - EDGE_PERIODS * PERIOD
    plates = ["v(clk)"] + [f"v(e{index}_xd2.{plate})" for index in range(len(RAIL_LEVELS)) for plate in ("bota", "botb")]
    lines += [".control", "set num_threads=1",
              f"save {' '.join(f'i(vrail_e{index})' for index in range(len(RAIL_LEVELS)))} {' '.join(plates)}",
              f"tran 0.1n {EDGE_RUN:g} 0 0.1n uic"]
    for index in range(len(RAIL_LEVELS)):
        lines.append(f"meas tran rail_charge_{index} integ i(vrail_e{index}) from={start:g} to={EDGE_RUN:g}")
    lines += [f"print {' '.join(f'rail_charge_{index}' for index in range(len(RAIL_LEVELS)))}",
              f"linearize {' '.join(plates)}", "set wr_singlescale", "set wr_vecnames",
              f"wrdata plates.dat {' '.join(plates)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def crossing_times(time, wave, level):
    """Times at which a wave crosses a level, interpolated."""
    above = wave > level
    indices = numpy.nonzero(above[:-1] != above[1:])[0]
    return numpy.array([time[i] + (level - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i])
                        for i in indices])


def plate_delay(table, index, rail, clock_times):
    """Mean time from a clock edge to the later of the two plates at half the rail."""
    crossings = [crossing_times(table["time"], table[f"e{index}_xd2.{plate}"], 0.5 * rail) for plate in ("bota", "botb")]
    delays = []
    for clock in clock_times:
        later = [times[times > clock] for times in crossings]
        if all(len(times) for times in later):
            delays.append(max(times[0] for times in later) - clock)
    if not delays:
        raise BenchError(f"the plates did not cross half the rail of {rail:.3g} V after a clock edge")
    return float(numpy.mean(delays))


def edge_charge(directory, environment, core, vdd, plate):
    """Rails at which the second stage's plates toggle, the charge each edge costs vmid beyond
    its plate, and the delay from the clock edge to the later plate at half the rail.

    A rail that draws less than half its plate's charge per edge leaves the
    level shifters still, and the table starts above it.
    """
    log = run_deck(directory, "edges", edge_deck(environment, core, vdd, plate))
    names = ["time", "clk"] + [f"e{index}_xd2.{plate}" for index in range(len(RAIL_LEVELS)) for plate in ("bota", "botb")]
    table = read_table(directory / "plates.dat", names)
    clock_times = crossing_times(table["time"], table["clk"], 0.5 * vdd)
    clock_times = clock_times[(clock_times > EDGE_RUN - EDGE_PERIODS * PERIOD) & (clock_times < EDGE_RUN - PERIOD / 2)]
    rails, charges, delays = [], [], []
    for index, level in enumerate(RAIL_LEVELS):
        rail = level * vdd
        # the source's current flows into its positive node, so the rail's charge is negative
        drawn = -printed(log, f"rail_charge_{index}") / (2 * EDGE_PERIODS)
        if drawn < 0.5 * plate * rail:
            if rails:
                raise BenchError(f"the level shifters stopped at a rail of {rail:.3g} V above one where they toggled")
            continue
        rails.append(rail)
        # just above the lowest rail the plate does not reach the rail within a slot
        charges.append(max(drawn - plate * rail, 0.0))
        delays.append(plate_delay(table, index, rail, clock_times))
    if len(rails) < 2:
        raise BenchError("the level shifters toggled at fewer than two rails in the edge-charge run")
    return rails, charges, delays


# ------------------------------------------------------------------------------
# Parameters from the block runs
# ------------------------------------------------------------------------------

def switch(tables, name):
    threshold, drive, resistance, limit = tables[name]
    on = drive > threshold
    return Switch(threshold=threshold, gate_drive=[float(v) for v in drive[on]],
                  resistance=[float(r) for r in resistance[on]], limit=[float(i) for i in limit[on]])


def driver(tables, name):
    threshold, drive, resistance, limit = tables[name]
    on = drive > threshold + DRIVER_MARGIN
    return Driver(rail=[float(v) for v in drive[on]], resistance=[float(r) for r in resistance[on]],
                  limit=[float(i) for i in limit[on]])


def measure(directory, environment, vdd):
    """Parameters of the pump at the corner from the block runs, without its start."""
    circuits, ports = read_subcircuits(environment["SIGNOFF_NETLIST"])
    for cell in ("core", "sense"):
        if cell not in circuits:
            raise BenchError(f"the netlist holds no {cell}")
    core = flatten(circuits, ports, "core")
    devices = {entry[0]: entry for entry in core}
    missing = [device for device, _ in {**SWITCHES, **DRIVERS}.values() if device not in devices]
    missing += [device for device in STARTS.values() if device not in devices]
    if missing:
        raise BenchError(f"the core has no {', '.join(missing)}")

    deck, tags = block_deck(environment, circuits, core, vdd)
    log = run_deck(directory, "blocks", deck)
    capacitance = {tag: printed(log, f"c_{tag}") for tag in tags}
    tap = printed(log, "v(div_tap)")
    divider = 3.0 / abs(printed(log, "i(vdivider)"))
    tables = switch_tables(directory, devices)

    log = run_deck(directory, "comparator", comparator_deck(environment, vdd))
    if printed(log, "run_high") != 1:
        raise BenchError("run was not high below the trip in the comparator run")
    strobe, decision = printed(log, "strobe_ns") * 1e-9, printed(log, "decision_ns") * 1e-9

    for value in list(capacitance.values()) + [divider, tap]:
        if not math.isfinite(value) or value <= 0:
            raise BenchError("a block figure is not positive")

    plate = capacitance["s2fly"] + capacitance["s2bot"]
    edge_rails, edge_charges, edge_delays = edge_charge(directory, environment, core, vdd, plate)

    wires = {net: wire_capacitance(ROOT / "spice/pump.sp", net) for net in ("vmid", "vout")}
    stages = []
    for tag, prefix in STAGES:
        name = "first" if tag == "s1" else "second"
        output = "vmid" if tag == "s1" else "vout"
        stages.append(Stage(
            flying=capacitance[f"{tag}fly"],
            load=capacitance[f"{tag}load"] + wires[output],
            top=capacitance[f"{tag}top"],
            bottom=capacitance[f"{tag}bot"],
            charge_switch=switch(tables, f"{name}_charge"),
            output_switch=switch(tables, f"{name}_output"),
            up=driver(tables, f"{name}_up"),
            down=driver(tables, f"{name}_down"),
            start_up=tables[f"{name}_start"],
            edge_rail=None if tag == "s1" else edge_rails,
            edge_charge=None if tag == "s1" else edge_charges,
            edge_delay=None if tag == "s1" else edge_delays,
        ))

    return Parameters(
        vdd=vdd, vref=VREF, period=PERIOD, dead_time=DEAD_TIME, divider=divider,
        first=stages[0], second=stages[1],
        comparator=Comparator(offset=0.0, strobe=strobe, decision=decision, capture=0.0, ratio=tap / 3.0))


def started(parameters, start):
    """Parameters with the transistors' state at enable."""
    vout, vmid, tops = start
    first = dataclasses.replace(parameters.first, start=tops[0])
    second = dataclasses.replace(parameters.second, start=tops[1])
    return dataclasses.replace(parameters, first=first, second=second, vmid_start=vmid, vout_start=vout)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def model_settle(parameters):
    pump = Pump(parameters)
    record = pump.run(END - ENABLE, first_edge=CLOCK_DELAY,
                      load_current=lambda vout: LOAD * math.tanh(vout / 0.2))
    table = {"time": record.time + ENABLE, "vout": record.vout}
    return settle_time(table, ENABLE, END), record


def transistor_startup(directory, environment):
    """Settling time and final vout of the transistors, their state at enable, and the CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_deck(directory, "transistor", transistor_deck(environment))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    columns = ["time"] + [re.sub(r"^v\((.*)\)$", r"\1", name) for name in RECORDED]
    table = read_table(directory / "transistor.dat", columns)
    level = {name: float(numpy.interp(ENABLE, table["time"], table[name])) for name in columns[1:]}
    tops = [0.5 * (level[f"xpump.xcore.{cell}.topa"] + level[f"xpump.xcore.{cell}.topb"]) for cell in ("xd1", "xd2")]
    start = (level["vout"], level["xpump.vmid"], tops)
    return settle_time(table, ENABLE, END), start, seconds


def main():
    environment = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not environment.get(name)]
    if missing:
        print(f"bench: {', '.join(missing)} not set, run it through signoff", file=sys.stderr)
        return 1
    directory = Path(environment["SIGNOFF_DIR"])
    vdd = float(environment["SIGNOFF_VDD"])
    write_spiceinit(directory)

    try:
        parameters = measure(directory, environment, vdd)
        save(parameters, directory / "blocks.json")
        (transistor, transistor_final), start, seconds = transistor_startup(directory, environment)
        parameters = started(parameters, start)
        save(parameters, directory / "parameters.json")
        (model, model_final), record = model_settle(parameters)
    except (BenchError, MeasureError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1

    first, second = parameters.first, parameters.second
    rails = {"first": vdd, "second": 1.6 * vdd}
    figures = {
        "c1_flying_pf": first.flying * 1e12, "c1_load_pf": first.load * 1e12,
        "c1_top_pf": first.top * 1e12, "c1_bottom_pf": first.bottom * 1e12,
        "c2_flying_pf": second.flying * 1e12, "c2_load_pf": second.load * 1e12,
        "c2_top_pf": second.top * 1e12, "c2_bottom_pf": second.bottom * 1e12,
        "vth_n1_v": first.charge_switch.threshold, "vth_p1_v": first.output_switch.threshold,
        "vth_n2_v": second.charge_switch.threshold, "vth_p2_v": second.output_switch.threshold,
        "ron_n1_ohm": first.charge_switch.on_resistance(vdd * 0.6),
        "ron_p1_ohm": first.output_switch.on_resistance(vdd * 0.6),
        "ron_n2_ohm": second.charge_switch.on_resistance(1.0),
        "ron_p2_ohm": second.output_switch.on_resistance(1.0),
    }
    for name, stage in (("first", first), ("second", second)):
        number = 1 if name == "first" else 2
        for side in ("up", "down"):
            figures[f"rdriver_{side}{number}_ohm"] = getattr(stage, side).resistance_at(rails[name])
            figures[f"idriver_{side}{number}_ma"] = getattr(stage, side).limit_at(rails[name]) * 1e3
    stage_edge = Doubler(second, 0.0)
    figures["edge_delay2_ns"] = stage_edge.delay(rails["second"]) * 1e9
    figures["edge_charge2_pc"] = stage_edge.edge_cost(rails["second"]) * 1e12
    figures["lowest_rail2_v"] = second.edge_rail[0]
    figures.update({
        "divider_kohm": parameters.divider * 1e-3, "divider_ratio": parameters.comparator.ratio,
        "strobe_ns": parameters.comparator.strobe * 1e9, "decision_ns": parameters.comparator.decision * 1e9,
        "offset_mv": parameters.comparator.offset * 1e3,
        "vmid_start_v": parameters.vmid_start, "vout_start_v": parameters.vout_start,
        "vout_final_model_v": model_final, "vout_final_transistor_v": transistor_final,
        "transistor_cpu_s": seconds,
        "t_settle_model_us": model * 1e6, "t_settle_transistor_us": transistor * 1e6,
        "t_settle_error_pct": 100 * abs(model - transistor) / transistor,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
