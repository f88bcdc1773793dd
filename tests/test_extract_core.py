# ==============================================================================
# test_extract_core.py    Tests of the finger merge in the extracted core
# ==============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import extract_core  # noqa: E402

FINGER_A = "X0 out gate mid vss sg13_hv_nmos ad=1.9p pd=10.38u as=1.0p ps=6.0u w=10u l=0.45u pre_layout=0"
FINGER_B = "X1 mid gate out vss sg13_hv_nmos ad=3.0p pd=12.0u as=1.5p ps=8.0u w=10u l=0.45u pre_layout=0"


def fields(line):
    words = line.split()
    return words[1:6], dict(word.split("=") for word in words[6:])


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def test_spice_number_scales():
    assert extract_core.spice_number("0.58884m") == pytest.approx(0.58884e-3)
    assert extract_core.spice_number("1.9p") == pytest.approx(1.9e-12)
    assert extract_core.spice_number("10u") == pytest.approx(1e-5)


def test_spice_number_garbled_fails():
    with pytest.raises(ValueError):
        extract_core.spice_number("1.9q")


# ------------------------------------------------------------------------------
# Merge
# ------------------------------------------------------------------------------

def test_fingers_with_swapped_drain_merge_by_net():
    for lines in ([FINGER_A, FINGER_B], [FINGER_B, FINGER_A]):
        merged, others = extract_core.merge_fingers(lines)
        assert others == [] and len(merged) == 1
        nets, values = fields(merged[0])
        assert nets == ["mid", "gate", "out", "vss", "sg13_hv_nmos"]
        assert values["w"] == "20u" and values["ng"] == "2" and values["l"] == "0.45u"
        # mid holds A's source and B's drain, out holds A's drain and B's source
        assert values["ad"] == "4p" and values["pd"] == "18u"
        assert values["as"] == "3.4p" and values["ps"] == "18.38u"


def test_other_gate_or_length_stays_apart():
    other_gate = FINGER_B.replace(" gate ", " gate2 ")
    other_length = FINGER_B.replace("l=0.45u", "l=0.9u")
    for second in (other_gate, other_length):
        merged, _ = extract_core.merge_fingers([FINGER_A, second])
        assert len(merged) == 2


def test_capacitors_pass_through():
    cap = "X11 vout vss cap_cmim l=50u w=50u"
    merged, others = extract_core.merge_fingers([FINGER_A, cap])
    assert len(merged) == 1 and others == [cap]


def test_missing_width_fails():
    with pytest.raises(KeyError):
        extract_core.merge_fingers([FINGER_A.replace(" w=10u", "")])


# ------------------------------------------------------------------------------
# Schematic names
# ------------------------------------------------------------------------------

def test_instance_label_follows_ngspice_path():
    assert extract_core.instance_label("d2.Mpa") == "Xd2.xmpa"
    assert extract_core.instance_label("d1.Xisoa") == "Xd1.xisoa"
    assert extract_core.instance_label("Mtop") == "Xmtop"


SCHEMATIC = {
    "d1.Mna": {"model": "sg13_hv_nmos", "nets": ["vdd", "d1.topb", "d1.topa", "d1.pwa"],
               "params": {"w": "20u", "l": "0.45u", "ng": "2"}},
    "d1.Mnb": {"model": "sg13_hv_nmos", "nets": ["vdd", "d1.topa", "d1.topb", "d1.pwb"],
               "params": {"w": "20u", "l": "0.45u", "ng": "2"}},
}


def merged_line(gate, low, high, body, width):
    return (f"XM0 {low} {gate} {high} {body} sg13_hv_nmos w={width} l=0.45u ng=2 "
            "ad=1p pd=1u as=1p ps=1u pre_layout=0")


def test_merged_transistor_takes_schematic_name_and_nets():
    line = merged_line("xd1_topb", "vdd", "xd1_topa", "xd1_pwa", "20u")
    cap = "Cw0 xd1_topa vss 1f"
    named, others, _ = extract_core.schematic_names([line], [cap], SCHEMATIC)
    assert named[0].split()[:5] == ["Xd1.xmna", "vdd", "xd1.topb", "xd1.topa", "xd1.pwa"]
    assert others == ["Cw0 xd1.topa vss 1f"]


def test_swapped_gate_takes_the_other_name():
    line = merged_line("xd1_topa", "vdd", "xd1_topb", "xd1_pwb", "20u")
    named, _, _ = extract_core.schematic_names([line], [], SCHEMATIC)
    assert named[0].split()[0] == "Xd1.xmnb"


def test_other_width_keeps_extracted_name():
    line = merged_line("xd1_topb", "vdd", "xd1_topa", "xd1_pwa", "40u")
    named, _, _ = extract_core.schematic_names([line], [], SCHEMATIC)
    assert named[0].split()[0] == "XM0"
