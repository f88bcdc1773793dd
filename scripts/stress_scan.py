#!/usr/bin/env python3
# ==============================================================================
# stress_scan.py    Device terminal-pair and junction scan for ngspice
# ==============================================================================

import argparse
import fnmatch
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

DESCRIPTION = """\
Write ngspice control lines that find the worst device stress of a transient.

The netlist files hold the design's subcircuits. Each --top line is an
instance line of the bench and names the nets that the design sees at the
top level. The scan file goes into the bench's .control section after tran.
It prints vpair_max_v, the largest |V(a) - V(b)| over every distinct terminal
pair of every device, and well_fwd_max_v, the largest forward bias of any MOS
source or drain junction against its body, never below 0. An echo line names
the device and pins behind each figure. The save file holds the matching save
commands and goes before tran.

Each --window NAME=START:STOP (several spans joined by commas) adds
well_fwd_NAME_v, the worst forward bias inside its spans. Each --group
NAME=PATTERN,... takes the devices whose instance path matches a pattern
(shell style), and adds well_fwd_GROUP_v over the record and
well_fwd_WINDOW_GROUP_v in each window. Devices in no group fall into the
group other. A window outside the record makes the scan fail in ngspice."""

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

MOS_PINS      = ("d", "g", "s", "b")
KIT_DEVICES   = {
    "sg13_lv_nmos": ("nmos", MOS_PINS),
    "sg13_hv_nmos": ("nmos", MOS_PINS),
    "sg13_lv_pmos": ("pmos", MOS_PINS),
    "sg13_hv_pmos": ("pmos", MOS_PINS),
    "cap_cmim":     ("passive", ("plus", "minus")),
    "rhigh":        ("passive", ("1", "2", "bn")),
    "rppd":         ("passive", ("1", "2", "bn")),
    "rsil":         ("passive", ("1", "2", "bn")),
    "isolbox":      ("isolbox", ("isosub", "nwell", "bn")),
}
TWO_PINS      = ("1", "2")
GROUND        = "0"
IGNORED_CARDS = {".param", ".global", ".model", ".func", ".option", ".options", ".include", ".inc",
                 ".lib", ".temp", ".ic", ".nodeset", ".end", ".csparam"}
RESERVED      = {"stress_scan_value", "stress_scan_difference", "vpair_max_v", "well_fwd_max_v"}
NODE_NAME     = re.compile(r"[a-z0-9_]+")
LABEL_NAME    = re.compile(r"[a-z][a-z0-9]*")
OTHER_GROUP   = "other"
SAVE_PER_LINE = 8
SUFFIXES      = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ScanError(Exception):
    """A netlist that cannot be scanned."""


@dataclass
class Element:
    name: str
    tokens: list
    source: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)
    source: str = ""


@dataclass
class Device:
    path: str
    kind: str
    pins: tuple
    nets: tuple


@dataclass
class Window:
    name: str
    spans: tuple


@dataclass
class Group:
    name: str
    patterns: tuple


# ------------------------------------------------------------------------------
# Windows and groups
# ------------------------------------------------------------------------------

def parse_time(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise ScanError(f"not a time: {text}")
    return float(match[1]) * SUFFIXES[match[2]]


def parse_label(text, kind):
    name, separator, value = text.partition("=")
    name = name.strip().lower()
    if not separator or not value.strip():
        raise ScanError(f"{kind} '{text}' needs NAME=VALUE")
    if not LABEL_NAME.fullmatch(name) or name in ("max", OTHER_GROUP):
        raise ScanError(f"{kind} name '{name}' must be a plain word other than max and {OTHER_GROUP}")
    return name, value


def parse_window(text):
    name, value = parse_label(text, "window")
    spans = []
    for span in value.split(","):
        start, separator, stop = span.partition(":")
        if not separator:
            raise ScanError(f"window {name}: span '{span}' needs START:STOP")
        start, stop = parse_time(start), parse_time(stop)
        if not 0 <= start < stop:
            raise ScanError(f"window {name}: span '{span}' does not run forward from 0 or later")
        spans.append((start, stop))
    return Window(name, tuple(spans))


def parse_group(text):
    name, value = parse_label(text, "group")
    patterns = tuple(pattern.strip().lower() for pattern in value.split(",") if pattern.strip())
    if not patterns:
        raise ScanError(f"group {name} has no pattern")
    return Group(name, patterns)


def group_of(path, groups):
    """The first group with a pattern that matches the device path, else other."""
    for group in groups:
        if any(fnmatch.fnmatchcase(path, pattern) for pattern in group.patterns):
            return group.name
    return OTHER_GROUP


def check_labels(windows, groups, devices):
    names = [window.name for window in windows] + [group.name for group in groups]
    if len(set(names)) != len(names):
        raise ScanError("window and group names must all differ")
    for group in groups:
        if not any(group_of(device.path, [group]) == group.name for device in devices):
            raise ScanError(f"group {group.name} matches no device")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(path):
    """Comment-free lines with continuations joined, each with its origin."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ScanError(f"cannot read {path}: {error.strerror}") from None

    lines = []
    in_control = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r";.*|\s\$(\s.*)?$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control:
            continue
        if line.startswith("+"):
            if not lines:
                raise ScanError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][0] += " " + line[1:].strip()
            continue
        lines.append([line, f"{path}:{number}"])
    return [(line, where) for line, where in lines]


def tokenize(line):
    line = re.sub(r"\s*=\s*", "=", line)
    words = re.findall(r"""(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S)+""", line)
    return [word for word in words if word.lower() != "params:"]


def read_netlists(paths):
    """Subcircuits and global nets of the design files."""
    subcircuits = {}
    global_nets = set()
    for path in paths:
        current = None
        for line, where in logical_lines(path):
            words = tokenize(line)
            card = words[0].lower()

            if card == ".subckt":
                if current is not None:
                    raise ScanError(f"{where}: nested .subckt inside {current.name}")
                ports = [word.lower() for word in words[2:] if "=" not in word]
                if len(words) < 2 or not ports:
                    raise ScanError(f"{where}: .subckt needs a name and ports")
                name = words[1].lower()
                if name in subcircuits or name in KIT_DEVICES:
                    raise ScanError(f"{where}: subcircuit {name} is defined twice")
                current = Subcircuit(name, ports, source=where)
            elif card == ".ends":
                if current is None:
                    raise ScanError(f"{where}: .ends without .subckt")
                if len(words) > 1 and words[1].lower() != current.name:
                    raise ScanError(f"{where}: .ends {words[1]} closes {current.name}")
                subcircuits[current.name] = current
                current = None
            elif card == ".global":
                global_nets.update(word.lower() for word in words[1:])
            elif card.startswith("."):
                if card not in IGNORED_CARDS:
                    raise ScanError(f"{where}: unsupported card {words[0]}")
            elif current is None:
                raise ScanError(f"{where}: element outside a subcircuit, pass top lines with --top")
            else:
                current.elements.append(Element(words[0].lower(), words, where))

        if current is not None:
            raise ScanError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits, global_nets


# ------------------------------------------------------------------------------
# Hierarchy expansion
# ------------------------------------------------------------------------------

def expand(subcircuits, global_nets, top_lines):
    """Every device of the design with its pins on full ngspice node names."""
    devices = []

    def resolve(node, ports, prefix):
        node = node.lower()
        if node in ("0", "gnd"):
            return GROUND
        if node in global_nets:
            return node
        if node in ports:
            return ports[node]
        return prefix + node

    def visit(element, ports, prefix, stack):
        positional = [word for word in element.tokens[1:] if "=" not in word]
        letter = element.name[0]
        path = prefix + element.name

        if letter in "xm":
            if len(positional) < 2:
                raise ScanError(f"{element.source}: malformed line '{' '.join(element.tokens)}'")
            nodes, cell = positional[:-1], positional[-1].lower()
            if cell in KIT_DEVICES:
                kind, pins = KIT_DEVICES[cell]
                if letter == "m" and kind not in ("nmos", "pmos"):
                    raise ScanError(f"{element.source}: {cell} is not a MOS model")
                if len(nodes) != len(pins):
                    raise ScanError(f"{element.source}: {cell} takes {len(pins)} pins, got {len(nodes)}")
                nets = tuple(resolve(node, ports, prefix) for node in nodes)
                devices.append(Device(path, kind, pins, nets))
                return
            if letter == "x" and cell in subcircuits:
                child = subcircuits[cell]
                if cell in stack:
                    raise ScanError(f"{element.source}: {cell} instantiates itself")
                if len(nodes) != len(child.ports):
                    raise ScanError(f"{element.source}: {cell} has {len(child.ports)} ports, got {len(nodes)}")
                mapping = {port: resolve(node, ports, prefix) for port, node in zip(child.ports, nodes)}
                for inner in child.elements:
                    visit(inner, mapping, path + ".", stack + (cell,))
                return
            raise ScanError(f"{element.source}: unknown device or subcircuit {cell}")

        # XSPICE code models have no junction
        if letter == "a":
            return

        if letter in "cr":
            if len(positional) < 3:
                raise ScanError(f"{element.source}: malformed line '{' '.join(element.tokens)}'")
            nets = tuple(resolve(node, ports, prefix) for node in positional[:2])
            devices.append(Device(path, "passive", TWO_PINS, nets))
            return

        raise ScanError(f"{element.source}: unknown device {element.tokens[0]}")

    for number, line in enumerate(top_lines, 1):
        words = tokenize(line)
        if not words:
            raise ScanError(f"--top {number}: empty line")
        visit(Element(words[0].lower(), words, f"--top {number}"), {}, "", ())

    if not devices:
        raise ScanError("the top lines contain no device")

    for device in devices:
        for net in device.nets:
            if net == GROUND:
                continue
            if not all(NODE_NAME.fullmatch(part) for part in net.split(".")):
                raise ScanError(f"{device.path}: node name {net} cannot be used in a control expression")
            if net in RESERVED:
                raise ScanError(f"{device.path}: node name {net} clashes with a scan vector")
    return devices


# ------------------------------------------------------------------------------
# Pair and junction lists
# ------------------------------------------------------------------------------

def terminal_pairs(devices):
    """Distinct node pairs across all devices, each with the first device that has it."""
    pairs = {}
    for device in devices:
        count = len(device.pins)
        for i in range(count):
            for j in range(i + 1, count):
                first, second = device.nets[i], device.nets[j]
                if first == second:
                    continue
                key = tuple(sorted((first, second)))
                pins = f"{device.pins[i]}-{device.pins[j]}"
                pairs.setdefault(key, (device.path, pins, first, second))
    return dict(sorted(pairs.items()))


def junctions(devices):
    """Well junctions keyed (anode, cathode), with the first device that has each.

    A MOS device has its source and drain junctions. An isolbox has the
    isolated p-well and the substrate, each against its n-type buried layer."""
    found = {}
    for device in devices:
        if device.kind == "isolbox":
            pwell, buried, substrate = device.nets
            for pin, net in (("isosub", pwell), ("bn", substrate)):
                if net != buried:
                    found.setdefault((net, buried), (device.path, f"{pin}-nwell", net, buried))
            continue
        if device.kind not in ("nmos", "pmos"):
            continue
        drain, _, source, body = device.nets
        for pin, net in (("d", drain), ("s", source)):
            if net == body:
                continue
            if device.kind == "nmos":
                found.setdefault((body, net), (device.path, f"b-{pin}", body, net))
            else:
                found.setdefault((net, body), (device.path, f"{pin}-b", net, body))
    return dict(sorted(found.items()))


# ------------------------------------------------------------------------------
# Control lines
# ------------------------------------------------------------------------------

def voltage(net):
    return None if net == GROUND else f"v({net})"


def difference(first, second):
    high, low = voltage(first), voltage(second)
    if low is None:
        return high
    if high is None:
        return f"-{low}"
    return f"{high}-{low}"


def reduction(figure, label, entries, expression):
    lines = [f"let {figure} = 0", f'set {label} = "none"']
    for path, pins, first, second in entries.values():
        lines += [
            f"let stress_scan_value = vecmax({expression(first, second)})",
            f"if stress_scan_value > {figure}",
            f"  let {figure} = stress_scan_value",
            f'  set {label} = "{path} {pins} ({first}, {second})"',
            "end",
        ]
    return lines


def header(name, description, netlists, top_lines):
    rule = "* " + "=" * 78
    lines = [rule, f"* {name}    {description}", rule]
    lines.append("* Generated by scripts/stress_scan.py. Do not edit, run the script again.")
    lines.append("* Netlists: " + " ".join(str(path) for path in netlists))
    lines += [f'* Top line: "{line}"' for line in top_lines]
    return lines


def section(title):
    rule = "* " + "-" * 78
    return ["", rule, f"* {title}", rule]


def window_masks(windows):
    """Mask and floor vectors of each window, with a check that it holds samples."""
    lines = []
    for window in windows:
        spans = " or ".join(f"((time ge {start:.6g}) and (time lt {stop:.6g}))" for start, stop in window.spans)
        lines += [
            f"let stress_scan_mask_{window.name} = {spans}",
            f"let stress_scan_floor_{window.name} = -100*(1-stress_scan_mask_{window.name})",
            f"if vecmax(stress_scan_mask_{window.name}) < 1",
            f'  echo "stress scan: window {window.name} holds no sample"',
            f"  let stress_scan_value = stress_scan_window_{window.name}_is_empty",
            "end",
        ]
    return lines


def junction_lines(diodes, windows, groups, group_names):
    """Worst forward bias over the record, in each window and in each group."""
    figures = ["well_fwd_max_v"]
    figures += [f"well_fwd_{window.name}_v" for window in windows]
    if groups:
        figures += [f"well_fwd_{group}_v" for group in group_names]
        figures += [f"well_fwd_{window.name}_{group}_v" for window in windows for group in group_names]
    labels = {figure: figure.replace("well_fwd_", "well_worst_").removesuffix("_v") for figure in figures}

    lines = window_masks(windows)
    for figure in figures:
        lines += [f"let {figure} = 0", f'set {labels[figure]} = "none"']

    def update(figure, label_text):
        return [f"if stress_scan_value > {figure}",
                f"  let {figure} = stress_scan_value",
                f'  set {labels[figure]} = "{label_text}"',
                "end"]

    for path, pins, first, second in diodes.values():
        text = f"{path} {pins} ({first}, {second})"
        group = group_of(path, groups)
        lines += [f"let stress_scan_difference = {difference(first, second)}",
                  "let stress_scan_value = vecmax(stress_scan_difference)"]
        lines += update("well_fwd_max_v", text)
        if groups:
            lines += update(f"well_fwd_{group}_v", text)
        for window in windows:
            lines.append(f"let stress_scan_value = vecmax(stress_scan_difference*stress_scan_mask_{window.name}"
                         f" + stress_scan_floor_{window.name})")
            lines += update(f"well_fwd_{window.name}_v", text)
            if groups:
                lines += update(f"well_fwd_{window.name}_{group}_v", text)

    for figure in figures:
        where = figure.removeprefix("well_fwd_").removesuffix("_v")
        lines.append(f'echo "well worst {where}: ${labels[figure]} at $&{figure} V"')
    lines += [f'echo "{figure} = $&{figure}"' for figure in figures]
    return lines


def scan_lines(name, netlists, top_lines, devices, pairs, diodes, windows=(), groups=()):
    lines = header(name, "Generated device stress scan, do not edit", netlists, top_lines)
    lines.append(f"* {len(devices)} devices, {len(pairs)} terminal pairs, {len(diodes)} junctions")
    for window in windows:
        spans = ", ".join(f"{start:g} to {stop:g} s" for start, stop in window.spans)
        lines.append(f"* Window {window.name}: {spans}")
    for group in groups:
        lines.append(f"* Group {group.name}: {' '.join(group.patterns)}")

    lines += section("Terminal pairs")
    lines += reduction("vpair_max_v", "vpair_worst", pairs,
                       lambda first, second: f"abs({difference(first, second)})")
    lines += ['echo "vpair worst: $vpair_worst at $&vpair_max_v V"',
              'echo "vpair_max_v = $&vpair_max_v"']

    # Junctions start from 0 so a reverse-biased design reports 0
    lines += section("Junction forward bias")
    if not windows and not groups:
        lines += reduction("well_fwd_max_v", "well_worst", diodes, difference)
        lines += ['echo "well worst: $well_worst at $&well_fwd_max_v V"',
                  'echo "well_fwd_max_v = $&well_fwd_max_v"']
        return lines
    group_names = [group.name for group in groups]
    if groups and any(group_of(entry[0], groups) == OTHER_GROUP for entry in diodes.values()):
        group_names.append(OTHER_GROUP)
    lines += junction_lines(diodes, windows, groups, group_names)
    return lines


def save_lines(name, netlists, top_lines, pairs, diodes):
    nodes = sorted({net for key in (*pairs, *diodes) for net in key if net != GROUND})
    lines = header(name, "Generated save list of the stress scan", netlists, top_lines)
    lines.append("")
    for start in range(0, len(nodes), SAVE_PER_LINE):
        lines.append("save " + " ".join(f"v({net})" for net in nodes[start:start + SAVE_PER_LINE]))
    return lines


def generate(netlists, top_lines, scan_name="scan.inc", save_name="save.inc", windows=(), groups=()):
    """Return the scan and save files' text for a design and its top lines."""
    subcircuits, global_nets = read_netlists(netlists)
    devices = expand(subcircuits, global_nets, top_lines)
    pairs = terminal_pairs(devices)
    diodes = junctions(devices)
    if not pairs:
        raise ScanError("no terminal pair on distinct nets")
    check_labels(windows, groups, devices)
    scan = scan_lines(scan_name, netlists, top_lines, devices, pairs, diodes, windows, groups)
    save = save_lines(save_name, netlists, top_lines, pairs, diodes)
    return "\n".join(scan) + "\n", "\n".join(save) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog='example: stress_scan.py --netlist spice/*.sp '
               '--top "xpump clk en vref vout vdd 0 pump" '
               '--scan benches/startup_scan.inc --save benches/startup_save.inc')
    parser.add_argument("--netlist", nargs="+", required=True, metavar="FILE",
                        help="design files holding the subcircuits")
    parser.add_argument("--top", action="append", required=True, metavar="LINE",
                        help="instance line of the bench, repeat for more than one")
    parser.add_argument("--scan", required=True, metavar="OUT",
                        help="control lines to place after tran")
    parser.add_argument("--save", required=True, metavar="OUT",
                        help="save commands to place before tran")
    parser.add_argument("--window", action="append", default=[], metavar="NAME=START:STOP[,START:STOP]",
                        help="time spans of a named window, repeat for more windows")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=PATTERN[,PATTERN]",
                        help="device paths of a named group, repeat for more groups")
    arguments = parser.parse_args(argv)

    netlists = sorted(arguments.netlist)
    try:
        windows = [parse_window(text) for text in arguments.window]
        groups = [parse_group(text) for text in arguments.group]
        scan, save = generate(netlists, arguments.top, Path(arguments.scan).name, Path(arguments.save).name,
                              windows, groups)
    except ScanError as error:
        print(f"stress_scan: {error}", file=sys.stderr)
        return 1

    Path(arguments.scan).write_text(scan)
    Path(arguments.save).write_text(save)
    return 0


if __name__ == "__main__":
    sys.exit(main())
