import math
import re
import shutil
from pathlib import Path

import pytest

from walts import bgr_core, devices
from walts.bgr_core import SizingError
from walts.cli import main
from walts.devices import LinearFit
from walts.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = ("xschem/bgr_core.sch", "xschem/bgr_core.sym", "layout/bgr_core_sizes.tcl")

# variable names of the sizes file that the layout generator reads
SIZES_NAMES = ("pnp_model", "pnp_grid", "res_model", "res_w", "res_l", "r1_segments",
               "rp_segments", "res_order", "mirror_model", "mirror_w", "mirror_l",
               "mirror_order", "pullup_w", "pullup_l")


# R1

def test_r1_against_hand_calculation():
    # V_T = k T / q at 300.15 K is 25.865 mV, times ln 8 = 2.0794 gives 53.785 mV
    hand = 1.380649e-23 * 300.15 / 1.602176634e-19 * 2.0794415 / 2e-6
    assert hand == pytest.approx(26893, abs=2)
    assert bgr_core.r1_ohm(2e-6, 27.0, 8) == pytest.approx(hand, rel=1e-6)


def test_iptat_inverts_r1():
    assert bgr_core.iptat_a(bgr_core.r1_ohm(2e-6, 27.0, 8), 27.0, 8) == pytest.approx(2e-6)


# SEGMENT GRID

@pytest.mark.parametrize("step, count", [
    (0.26, 4), (0.25, 4), (0.24, 5), (0.2, 5), (0.1999, 6), (1.0, 1),
])
def test_r1_segment_count_at_the_k_step(step, count):
    assert bgr_core.r1_segment_count(step) == count


def test_r1_segment_count_has_a_bound():
    assert bgr_core.r1_segment_count(0.01) == 100
    with pytest.raises(SizingError, match="more than 100") as error:
        bgr_core.r1_segment_count(0.0099)
    assert error.value.key == "k_step_max"


@pytest.mark.parametrize("k_ratio, rp_segments", [(0.125, 1), (0.1249, None), (0.01, None)])
def test_k_ratio_that_gives_no_rp_segment(k_ratio, rp_segments):
    table = {"k_step_max": 0.25, "k_ratio": k_ratio}
    if rp_segments:
        assert bgr_core.segment_grid(table)[:2] == (4, rp_segments)
        return
    with pytest.raises(SizingError, match="no R_P segment") as error:
        bgr_core.segment_grid(table)
    assert error.value.key == "k_ratio"


def test_rp_segment_count():
    assert bgr_core.rp_segment_count(11.5, 4) == 46
    assert bgr_core.rp_segment_count(11.5, 5) == 58    # 57.5 rounds up
    assert bgr_core.rp_segment_count(11.4, 5) == 57


def test_res_order_of_the_committed_grid():
    order = bgr_core.resistor_order(4, 46)
    expected = ("D P P P P P P A P P P P P P P P P P P A P P P P P P P P P P P P A "
                "P P P P P P P P P P P A P P P P P P D").split()
    assert order == tuple(expected)


@pytest.mark.parametrize("r1_segments, rp_segments", [(4, 46), (5, 58), (4, 47), (6, 69), (1, 12), (2, 23)])
def test_res_order_is_symmetric_with_dummies_at_the_ends(r1_segments, rp_segments):
    order = bgr_core.resistor_order(r1_segments, rp_segments)
    assert order[0] == "D" and order[-1] == "D"
    assert "D" not in order[1:-1]
    assert order == tuple(reversed(order))
    assert order.count("A") == r1_segments and order.count("P") == rp_segments
    positions = [index for index, kind in enumerate(order) if kind == "A"]
    gaps = [later - earlier for earlier, later in zip(positions, positions[1:])]
    assert not gaps or max(gaps) - min(gaps) <= 1


def test_res_order_refuses_an_asymmetric_grid():
    with pytest.raises(SizingError, match="symmetric") as error:
        bgr_core.resistor_order(5, 57)
    assert error.value.key == "k_step_max"


def test_pnp_grid():
    assert bgr_core.pnp_grid(8) == ("Q2",) * 4 + ("Q1",) + ("Q2",) * 4
    assert bgr_core.pnp_grid(24)[12] == "Q1"
    assert bgr_core.pnp_grid(24).count("Q1") == 1
    for ratio in (7, 9, 15, 3):
        with pytest.raises(SizingError, match="odd square") as error:
            bgr_core.pnp_grid(ratio)
        assert error.value.key == "pnp_ratio"


def test_segment_length_rounding():
    table = {"iptat_ua": 2.0, "temp_c": 27.0, "pnp_ratio": 8, "k_ratio": 11.5, "k_step_max": 0.25}
    fit = LinearFit(3168.0, -108.0)     # a sweep at 1 V across a segment
    assert bgr_core.size_resistors(table, fit).res_l_um == pytest.approx(2.16)
    fit = LinearFit(3154.6, -2.8)       # a sweep at the core current
    assert bgr_core.size_resistors(table, fit).res_l_um == pytest.approx(2.13)


# LENGTH, WIDTH AND LINEARITY LIMITS

@pytest.mark.parametrize("segment_ohm, length", [(10.0, 0.01), (4.9, None), (-20.0, None)])
def test_segment_length_must_be_positive(segment_ohm, length):
    fit = LinearFit(1000.0, 0.0)
    if length:
        assert bgr_core.segment_length(segment_ohm, fit) == pytest.approx(length)
        return
    with pytest.raises(SizingError, match="not positive") as error:
        bgr_core.segment_length(segment_ohm, fit)
    assert error.value.key == "iptat_ua"


@pytest.mark.parametrize("current_a, width", [(0.25e-6, 0.5), (0.2499e-6, None), (2e-6, 2.0)])
def test_least_mirror_width(current_a, width):
    density = 1e-6               # A per um
    if width:
        assert bgr_core.mirror_width(current_a, density) == width
        return
    with pytest.raises(SizingError, match="below 0.5 um") as error:
        bgr_core.mirror_width(current_a, density)
    assert error.value.key == "iptat_ua"


# The middle of three points on R = 3000 L is moved by the factor. The least-squares line
# then misses a point by 0.497 % at 0.58 % and by 0.506 % at 0.59 %, against 0.5 %.
@pytest.mark.parametrize("factor, linear", [
    (1.0058, True), (1.0059, False), (0.9942, True), (0.9941, False),
])
def test_resistor_linearity_limit(factor, linear):
    lengths = (2.0, 4.0, 8.0)
    resistances = [6000.0, 12000.0 * factor, 24000.0]
    if linear:
        fit = devices.linear_fit(lengths, resistances, "case")
        assert fit.slope == pytest.approx(3000.0, rel=0.01)
        return
    with pytest.raises(SimulationError, match="not linear"):
        devices.linear_fit(lengths, resistances, "case")


def test_resistor_fit_refuses_a_non_positive_resistance():
    with pytest.raises(SimulationError, match="not linear"):
        devices.linear_fit((2.0, 4.0, 8.0), (0.0, 0.0, 0.0), "case")


# DEVICE LOOK-UPS

def test_vbe_interpolates_in_log_current():
    currents = [1e-6, 4e-6]
    vbe = [0.60, 0.64]
    assert devices.vbe_at(currents, vbe, 2e-6) == pytest.approx(0.62)
    with pytest.raises(SimulationError):
        devices.vbe_at(currents, vbe, 5e-6)
    with pytest.raises(SimulationError):
        devices.vbe_at(currents, vbe, 0.9e-6)


def square_law(vth=0.9, k=1e-5):
    vsg = [index * 0.01 for index in range(181)]
    density = [max(k * (v - vth) ** 2, 1e-15) + 1e-15 for v in vsg]
    return vsg, density


def test_density_at_vov_on_a_square_law():
    vsg, density = square_law()
    # square law: 2 I/gm = V_SG - V_th, so V_ov = 0.3 V is at V_SG = 1.2 V
    expected = 1e-5 * 0.3 ** 2
    assert devices.density_at_vov(vsg, density, 0.3) == pytest.approx(expected, rel=0.02)


def test_density_at_vov_out_of_range():
    vsg, density = square_law()
    with pytest.raises(SimulationError):
        devices.density_at_vov(vsg, density, 0.95)
    with pytest.raises(SimulationError):
        devices.density_at_vov(vsg, density, 0.001)


# WHOLE RUN

def read_outputs(root):
    return {name: (root / name).read_bytes() for name in OUTPUTS}


def test_size_twice_gives_the_committed_files(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    shutil.copy(ROOT / "spec" / "tempsens.toml", tmp_path / "spec" / "tempsens.toml")
    spec = str(tmp_path / "spec" / "tempsens.toml")

    assert main(["--root", str(tmp_path), "size", spec]) == 0
    first = read_outputs(tmp_path)
    printed = capsys.readouterr().out
    for sweep in ("res_segment", "pfet_sweep"):
        assert re.search(rf"^ngspice +{sweep} in ", printed, re.MULTILINE)
    summary = (tmp_path / "build" / "walts" / "size" / "summary.md").read_text()
    assert "| R1, R_P | 4 and 46 segments, K = 11.5" in summary
    assert summary in printed
    assert main(["--root", str(tmp_path), "size", spec]) == 0
    assert read_outputs(tmp_path) == first
    assert first == read_outputs(ROOT), "committed outputs differ from walts size on the table"

    written = sorted(str(path.relative_to(tmp_path)) for path in tmp_path.rglob("*")
                     if path.is_file() and "build" not in path.parts)
    assert written == sorted(OUTPUTS + ("spec/tempsens.toml",))


def test_sizes_file_keeps_its_names():
    lines = (ROOT / "layout" / "bgr_core_sizes.tcl").read_text().splitlines()
    assert lines[0].startswith("# Generated by walts size from spec/tempsens.toml")
    names = tuple(line.split()[1].removeprefix("bgr_core(").removesuffix(")") for line in lines[1:])
    assert names == SIZES_NAMES


def test_schematic_says_it_is_generated():
    text = (ROOT / "xschem" / "bgr_core.sch").read_text()
    assert "Generated by walts size from spec/tempsens.toml" in text
    multipliers = re.findall(r"\b(?:m|mult)=([^\s}]+)", text)
    assert multipliers and set(multipliers) == {"1"}
