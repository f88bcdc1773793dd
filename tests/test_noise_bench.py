# ==============================================================================
# test_noise_bench.py    Inner names of the noise bench against the schematic
# ==============================================================================

import re
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "noise.sp"
SENSE = ROOT / "spice" / "sense.sp"


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
# ngspice connects a source on xdut.fire to the net fire inside the sense
# cell, but makes a new floating net if the cell has none by that name. The
# bench then runs with the tail off and prints figures of no meaning.

def sense_names(text):
    """Nets and device names of the sense subcircuit, lower case."""
    body = re.search(r"(?ims)^\.subckt\s+sense\s+(.*?)^\.ends", text)
    assert body, "spice/sense.sp holds no sense subcircuit"
    lines = body[1].splitlines()
    nets = set(lines[0].lower().split())
    devices = set()
    for line in lines[1:]:
        words = line.split("$")[0].lower().split()
        if not words or words[0].startswith(("*", "+", ".")):
            continue
        devices.add(words[0])
        nets.update(word for word in words[1:] if "=" not in word)
    return nets, devices


def bench_references(text):
    """Inner nets and devices of xdut that the bench names."""
    text = "\n".join(line for line in text.lower().splitlines() if not line.startswith("*"))
    nets = set(re.findall(r"\bxdut\.(\w+)\b(?!\.)", text))
    devices = set(re.findall(r"@n\.xdut\.x(\w+)\.", text))
    return nets, devices


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_every_inner_net_and_device_exists():
    nets, devices = sense_names(SENSE.read_text())
    used_nets, used_devices = bench_references(BENCH.read_text())
    assert {"fire", "strobe", "pt", "pr", "xt", "xr", "tap"} <= used_nets
    assert {"mlat_nt", "min_t"} <= used_devices
    assert used_nets <= nets, sorted(used_nets - nets)
    assert used_devices <= devices, sorted(used_devices - devices)


def test_reader_finds_a_renamed_net():
    nets, _ = sense_names(SENSE.read_text().replace(" fire ", " fire_n "))
    assert "fire" not in nets
