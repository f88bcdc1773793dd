# ==============================================================================
# test_kit_rules.py    Tests of the latch-up and wide-metal spacing check
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import kit_rules  # noqa: E402

SCRIPT = ROOT / "scripts" / "kit_rules.py"
LAYER = kit_rules.LAYER


# ------------------------------------------------------------------------------
# Layout cases
# ------------------------------------------------------------------------------

def box(layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    return gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype)


def write(folder, shapes, name="case.gds", top="core"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(top)
    cell.add(*shapes)
    path = folder / name
    library.write_gds(str(path))
    return path


def counts(path, top="core"):
    return {finding.rule: finding.count for finding in kit_rules.check(path, top)}


def transistor(x, y):
    """N+ diffusion of an NMOS, 2 um square."""
    return [box("activ", x, y, x + 2, y + 2)]


def tie(x, y, height=1):
    """Substrate tie, 1 um wide under pSD."""
    return [box("activ", x, y, x + 1, y + height), box("psd", x - 0.1, y - 0.1, x + 1.1, y + height + 0.1)]


def wide_and_narrow(layer, gap, wide_first=True, wide_left=True, width=0.5, length=5.0):
    """A wide line and a narrow line side by side, gap apart."""
    narrow_width = 0.2
    if wide_left:
        wide = box(layer, 0, 0, width, length)
        narrow = box(layer, width + gap, 0, width + gap + narrow_width, length)
    else:
        narrow = box(layer, 0, 0, narrow_width, length)
        wide = box(layer, narrow_width + gap, 0, narrow_width + gap + width, length)
    return [wide, narrow] if wide_first else [narrow, wide]


def clean_case():
    shapes = transistor(0, 0) + tie(10, 0)
    shapes += wide_and_narrow("metal1", 0.22)
    for number in range(2, 6):
        shapes += [shape.translate(0, 10 * number) for shape in wide_and_narrow(f"metal{number}", 0.24)]
    return shapes


# ------------------------------------------------------------------------------
# Clean layout
# ------------------------------------------------------------------------------

def test_clean_layout_passes(tmp_path):
    path = write(tmp_path, clean_case())
    assert set(counts(path).values()) == {0}
    result = subprocess.run([sys.executable, SCRIPT, path, "--top", "core"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "kit_rules.LU.b = 0" in result.stdout
    assert "kit_rules.TM2.bR = 0" in result.stdout


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("wide_left", [True, False])
def test_metal2_gap_beside_wide_line(tmp_path, wide_first, wide_left):
    failing = write(tmp_path, wide_and_narrow("metal2", 0.23, wide_first, wide_left), "fail.gds")
    passing = write(tmp_path, wide_and_narrow("metal2", 0.25, wide_first, wide_left), "pass.gds")
    assert counts(failing)["M2.e"] == 1
    assert counts(passing)["M2.e"] == 0


def test_horizontal_lines_and_upper_metals(tmp_path):
    for number in range(3, 6):
        shapes = [shape.rotate(1.5707963267948966) for shape in wide_and_narrow(f"metal{number}", 0.23)]
        assert counts(write(tmp_path, shapes))[f"M{number}.e"] == 1


def test_width_and_run_limits(tmp_path):
    assert counts(write(tmp_path, wide_and_narrow("metal2", 0.23, width=0.38)))["M2.e"] == 0
    assert counts(write(tmp_path, wide_and_narrow("metal2", 0.23, length=0.9)))["M2.e"] == 0
    assert counts(write(tmp_path, wide_and_narrow("metal2", 0.23, length=1.1)))["M2.e"] == 1


def test_metal1_wide_line(tmp_path):
    assert counts(write(tmp_path, wide_and_narrow("metal1", 0.21, width=0.35)))["M1.e"] == 1
    assert counts(write(tmp_path, wide_and_narrow("metal1", 0.22, width=0.35)))["M1.e"] == 0
    assert counts(write(tmp_path, wide_and_narrow("metal1", 0.21, width=0.28)))["M1.e"] == 0


@pytest.mark.parametrize("layer, rule", [("metal1", "M1.f"), ("metal4", "M4.f")])
def test_very_wide_line(tmp_path, layer, rule):
    failing = counts(write(tmp_path, wide_and_narrow(layer, 0.5, width=12, length=12)))
    assert failing[rule] == 1
    assert failing[rule.replace(".f", ".e")] == 0
    assert counts(write(tmp_path, wide_and_narrow(layer, 0.6, width=12, length=12)))[rule] == 0
    assert counts(write(tmp_path, wide_and_narrow(layer, 0.5, width=12, length=9)))[rule] == 0


def test_metal_between_lines_shields(tmp_path):
    # Only the wide line and the middle strip face each other
    shapes = [box("metal2", 0, 0, 0.5, 5), box("metal2", 0.6, 0, 0.65, 5), box("metal2", 0.72, 0, 0.92, 5)]
    assert counts(write(tmp_path, shapes))["M2.e"] == 1


def test_notch_in_one_polygon_is_not_a_line_space(tmp_path):
    # Mn.e speaks of the space of lines, Mn.b alone of a notch
    shapes = [box("metal2", 0, 0, 0.5, 5), box("metal2", 0.73, 0, 0.93, 5), box("metal2", 0, 5, 0.93, 5.5)]
    assert counts(write(tmp_path, shapes))["M2.e"] == 0


def test_topmetal2_wide_line(tmp_path):
    def lines(gap):
        return [box("topmetal2", 0, 0, 6, 60), box("topmetal2", 6 + gap, 0, 8 + gap, 60)]

    assert counts(write(tmp_path, lines(4.9)))["TM2.bR"] == 1
    assert counts(write(tmp_path, lines(5.0)))["TM2.bR"] == 0
    assert counts(write(tmp_path, lines(4.9) + [box("ind", -1, -1, 20, 61)]))["TM2.bR"] == 0


# ------------------------------------------------------------------------------
# Latch-up tie distance
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tie_first", [True, False])
@pytest.mark.parametrize("tie_left", [True, False])
def test_tie_distance(tmp_path, tie_first, tie_left):
    # The far side of the diffusion lies distance from the tie
    def case(distance):
        diffusion = transistor(0, 0)
        tie_shapes = tie(-1 - distance + 2, 0, height=2) if tie_left else tie(distance, 0, height=2)
        return tie_shapes + diffusion if tie_first else diffusion + tie_shapes

    assert counts(write(tmp_path, case(19), "near.gds"))["LU.b"] == 0
    assert counts(write(tmp_path, case(21), "far.gds"))["LU.b"] == 1


def test_diagonal_tie_distance(tmp_path):
    # Far corner to tie corner is 13.4 or 14.8 um along each axis, 18.95 or 20.93 um apart
    assert counts(write(tmp_path, transistor(0, 0) + tie(13.4, 13.4)))["LU.b"] == 0
    assert counts(write(tmp_path, transistor(0, 0) + tie(14.8, 14.8)))["LU.b"] == 1


def test_diffusion_in_nwell_and_under_psd_is_not_checked(tmp_path):
    shapes = transistor(0, 0) + [box("nwell", -1, -1, 3, 3)] + transistor(40, 0)
    shapes += [box("psd", 39.9, -0.1, 42.1, 2.1)]
    assert counts(write(tmp_path, shapes))["LU.b"] == 0


def test_no_tie_fails(tmp_path):
    assert counts(write(tmp_path, transistor(0, 0)))["LU.b"] == 1


def test_isolated_pwell_needs_its_own_tie(tmp_path):
    ring = [box("nwell", 0, 0, 20, 2), box("nwell", 0, 18, 20, 20),
            box("nwell", 0, 0, 2, 20), box("nwell", 18, 0, 20, 20), box("nbulay", 0, 0, 20, 20)]
    outside = tie(-5, 9)
    inside = transistor(8, 8)
    assert counts(write(tmp_path, ring + outside + inside))["LU.b"] == 1
    assert counts(write(tmp_path, ring + outside + inside + tie(4, 4)))["LU.b"] == 0
    # Without nBuLay the pocket is substrate
    assert counts(write(tmp_path, ring[:4] + outside + inside))["LU.b"] == 0


# ------------------------------------------------------------------------------
# Inputs that cannot be checked
# ------------------------------------------------------------------------------

def run_script(path, top="core"):
    return subprocess.run([sys.executable, SCRIPT, str(path), "--top", top], capture_output=True, text=True)


def test_violation_exit_status(tmp_path):
    result = run_script(write(tmp_path, wide_and_narrow("metal2", 0.23)))
    assert result.returncode == 1
    assert "kit_rules.M2.e = 1" in result.stdout
    assert "kit_rules.M2.e worst: space 0.230 um over run 5.000 um" in result.stdout


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path / "absent.gds").returncode == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert run_script(path).returncode == 2
    good = write(tmp_path, clean_case()).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(good[:len(good) // 2])
    assert run_script(cut).returncode == 2


def test_missing_top_cell_fails(tmp_path):
    assert run_script(write(tmp_path, clean_case(), top="other")).returncode == 2


def test_oblique_metal_fails(tmp_path):
    shapes = [gdstk.Polygon([(0, 0), (1, 0), (2, 1), (0, 1)], layer=10)]
    assert run_script(write(tmp_path, shapes)).returncode == 2
