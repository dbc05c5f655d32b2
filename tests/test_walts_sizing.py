import math
import re
import shutil
from pathlib import Path

import pytest

from walts import bgr_core, devices, law, resistors, views
from walts.spec import SizingError
from walts.cli import main
from walts.devices import LinearFit
from walts.law import LAW_TEMPS_C, LineError
from walts.ngspice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
OUTPUTS = ("xschem/bgr_core.sch", "xschem/bgr_core.sym", "layout/bgr_core_sizes.tcl")

# variable names of the sizes file that the layout generator reads
SIZES_NAMES = ("pnp_model", "pnp_grid", "res_models", "res_w", "res_l", "r1_segments",
               "rp_segments", "res_rows", "mirror_model", "mirror_w", "mirror_l",
               "mirror_fingers", "mirror_rows", "pullup_w", "pullup_l")


# R1

def test_r1_against_hand_calculation():
    # V_T = k T / q at 300.15 K is 25.865 mV, times ln 8 = 2.0794 gives 53.785 mV
    hand = 1.380649e-23 * 300.15 / 1.602176634e-19 * 2.0794415 / 2e-6
    assert hand == pytest.approx(26893, abs=2)
    assert law.r1_ohm(2e-6, 27.0, 8) == pytest.approx(hand, rel=1e-6)


def test_iptat_inverts_r1():
    assert law.iptat_a(law.r1_ohm(2e-6, 27.0, 8), 27.0, 8) == pytest.approx(2e-6)


# SEGMENT GRID

@pytest.mark.parametrize("step, count", [
    (0.26, 4), (0.25, 4), (0.24, 5), (0.2, 5), (0.1999, 6), (1.0, 1),
])
def test_r1_segment_count_at_the_k_step(step, count):
    assert resistors.r1_segment_count(step) == count


def test_r1_segment_count_has_a_bound():
    assert resistors.r1_segment_count(0.01) == 100
    with pytest.raises(SizingError, match="more than 100") as error:
        resistors.r1_segment_count(0.0099)
    assert error.value.key == "k_step_max"


# R_P ROWS

def test_rows_of_the_committed_string():
    unit = "SSSSSSSSSPSSSSSSSSSASSSSSSSSPSSSSSSSSS"
    first, second = resistors.resistor_rows(4, {"P": 8, "S": 140})
    assert "".join(first) == "D" + unit * 2 + "D"
    assert "".join(second) == "D" + (unit * 2)[::-1] + "D"


def units_of(rows, r1_segments):
    string = [*rows[0][1:-1], *rows[1][1:-1]]
    length = len(string) // r1_segments
    return [string[index:index + length] for index in range(0, len(string), length)]


@pytest.mark.parametrize("r1_segments, counts", [
    (4, {"P": 8, "S": 140}), (4, {"P": 0, "S": 8}), (2, {"P": 2, "S": 4}), (6, {"P": 6}),
    (4, {"S": 12, "P": 4}), (8, {"P": 40, "S": 16}), (2, {"P": 0, "S": 2}),
])
def test_rows_are_point_symmetric_with_dummies_at_the_ends(r1_segments, counts):
    rows = resistors.resistor_rows(r1_segments, counts)
    first, second = rows
    assert second == tuple(reversed(first))
    for row in rows:
        assert row[0] == "D" and row[-1] == "D" and "D" not in row[1:-1]
    letters = first + second
    assert letters.count("A") == r1_segments
    for letter, count in counts.items():
        assert letters.count(letter) == count
    for unit in units_of(rows, r1_segments):
        assert unit.count("A") == 1
        for letter, count in counts.items():
            assert unit.count(letter) == count // r1_segments


@pytest.mark.parametrize("counts", [{"P": 2, "S": 35}, {"S": 35, "P": 2}])
def test_rarer_letter_is_spread_through_the_unit(counts):
    unit = resistors.spread(38, counts)
    assert "".join(unit) == "SSSSSSSSSPSSSSSSSSSASSSSSSSSPSSSSSSSSS"
    swapped = resistors.spread(38, {"P": counts["S"], "S": counts["P"]})
    assert "".join(swapped) == "PPPPPPPPPSPPPPPPPPPAPPPPPPPPSPPPPPPPPP"


@pytest.mark.parametrize("r1_segments, counts, words", [
    (3, {"P": 6}, "3 R1 segments"), (5, {"P": 10, "S": 5}, "5 R1 segments"),
    (4, {"P": 8, "S": 138}, "138 S segments"), (4, {"P": 8, "S": 142}, "142 S segments"),
    (4, {"P": 6, "S": 140}, "6 P segments"),
])
def test_rows_refuse_an_uneven_string(r1_segments, counts, words):
    with pytest.raises(SizingError, match=words) as error:
        resistors.resistor_rows(r1_segments, counts)
    assert error.value.key == "k_step_max"


def test_string_order_runs_back_along_the_second_row():
    rows = (("D", "A", "P", "S", "D"), ("D", "P", "A", "S", "D"))
    assert resistors.string_order(rows, "A") == [(0, 1, "A"), (1, 2, "A")]
    assert resistors.string_order(rows, "PS") == [(0, 2, "P"), (0, 3, "S"), (1, 3, "S"), (1, 1, "P")]
    assert resistors.string_order(rows, "D") == [(0, 0, "D"), (0, 4, "D"), (1, 4, "D"), (1, 0, "D")]


def test_letters_of_the_materials():
    assert resistors.letter_of("res_xhigh_po") == "P"
    assert resistors.letter_of("res_high_po") == "S"
    assert resistors.letter_of("res_generic_nd") == "S"


# MIRROR ROWS

COMMITTED_MIRROR_ROWS = (
    ("DUMMY", "VCTAT", "VR1", "ITA", "ITB", "VPTAT", "IBIAS",
     "IBIAS", "VPTAT", "ITB", "ITA", "VR1", "VCTAT", "DUMMY"),
    ("DUMMY", "VR1", "VCTAT", "ITB", "ITA", "IBIAS", "VPTAT",
     "VPTAT", "IBIAS", "ITA", "ITB", "VCTAT", "VR1", "DUMMY"),
)
PARTNER = {"VCTAT": "VR1", "VR1": "VCTAT", "ITA": "ITB", "ITB": "ITA",
           "VPTAT": "IBIAS", "IBIAS": "VPTAT", "DUMMY": "DUMMY"}


def test_mirror_rows_of_four_fingers():
    assert bgr_core.mirror_rows(4) == COMMITTED_MIRROR_ROWS


@pytest.mark.parametrize("fingers", [4, 8, 12, 16])
def test_mirror_rows_are_symmetric_and_interleaved(fingers):
    first, second = bgr_core.mirror_rows(fingers)
    for row in (first, second):
        assert row == tuple(reversed(row))
        assert row[0] == "DUMMY" and row[-1] == "DUMMY" and "DUMMY" not in row[1:-1]
    assert second == tuple(PARTNER[branch] for branch in first)
    for branch in set(PARTNER) - {"DUMMY"}:
        assert (first + second).count(branch) == fingers
        assert first.count(branch) == second.count(branch)


@pytest.mark.parametrize("fingers", [6, 5, 2, 18])
def test_mirror_rows_refuse_a_finger_count_off_four(fingers):
    with pytest.raises(SizingError, match=f"{fingers} fingers") as error:
        bgr_core.mirror_rows(fingers)
    assert error.value.key == "mirror_fingers"


def test_pnp_grid():
    assert bgr_core.pnp_grid(8) == ("Q2",) * 4 + ("Q1",) + ("Q2",) * 4
    assert bgr_core.pnp_grid(24)[12] == "Q1"
    assert bgr_core.pnp_grid(24).count("Q1") == 1
    for ratio in (7, 9, 15, 3):
        with pytest.raises(SizingError, match="odd square") as error:
            bgr_core.pnp_grid(ratio)
        assert error.value.key == "pnp_ratio"


def test_segment_length_rounding():
    table = {"iptat_ua": 2.0, "temp_c": 27.0, "pnp_ratio": 8, "k_step_max": 0.25}
    fit = LinearFit(3168.0, -108.0)     # a sweep at 1 V across a segment
    assert resistors.size_r1(table, fit)[2] == pytest.approx(2.16)
    fit = LinearFit(3154.6, -2.8)       # a sweep at the core current
    target, r1_segments, length = resistors.size_r1(table, fit)
    assert (r1_segments, length) == (4, pytest.approx(2.13))
    assert target == pytest.approx(law.r1_ohm(2e-6, 27.0, 8))


TABLE = {"pnp_ratio": 8, "k_step_max": 0.25, "mirror_fingers": 4}


@pytest.mark.parametrize("key, value, words", [
    ("k_step_max", 0.34, "gives 3 R1 segments"), ("k_step_max", 0.2499, "gives 5 R1 segments"),
    ("mirror_fingers", 6, "6 fingers"), ("mirror_fingers", 5, "5 fingers"),
    ("pnp_ratio", 9, "odd square"),
])
def test_check_table_refuses_before_any_sweep(key, value, words):
    bgr_core.check_table(TABLE)
    bgr_core.check_table({**TABLE, "k_step_max": 0.5, "mirror_fingers": 8})
    with pytest.raises(SizingError, match=words) as error:
        bgr_core.check_table({**TABLE, key: value})
    assert error.value.key == key


# LENGTH, WIDTH AND LINEARITY LIMITS

@pytest.mark.parametrize("segment_ohm, length", [(10.0, 0.01), (4.9, None), (-20.0, None)])
def test_segment_length_must_be_positive(segment_ohm, length):
    fit = LinearFit(1000.0, 0.0)
    if length:
        assert resistors.segment_length(segment_ohm, fit) == pytest.approx(length)
        return
    with pytest.raises(SizingError, match="not positive") as error:
        resistors.segment_length(segment_ohm, fit)
    assert error.value.key == "iptat_ua"


# Each of 4 fingers carries a quarter of the branch current.
@pytest.mark.parametrize("current_a, width", [(1e-6, 0.5), (0.9996e-6, None), (8e-6, 2.0)])
def test_least_mirror_width(current_a, width):
    density = 1e-6               # A per um
    if width:
        assert bgr_core.mirror_width(current_a, density, 4) == width
        return
    with pytest.raises(SizingError, match="below 0.5 um") as error:
        bgr_core.mirror_width(current_a, density, 4)
    assert error.value.key == "iptat_ua"


def test_mirror_finger_width_falls_with_the_finger_count():
    assert bgr_core.mirror_width(8e-6, 1e-6, 1) == 8.0
    assert bgr_core.mirror_width(8e-6, 1e-6, 8) == 1.0
    assert bgr_core.mirror_width(8e-6, 1e-6, 16) == 0.5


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


# R_P MIX

def mix(worst, ratio, segments=148):
    errors = {("flat", "tt"): LineError(worst - 0.5, 125.0), ("card", "ll"): LineError(worst, -40.0)}
    ratio_errors = {("flat", "-16 %"): LineError(ratio - 0.3, 125.0),
                    ("card", "+16 %"): LineError(ratio, -40.0)}
    counts = {"res_xhigh_po": 8, "res_high_po": segments - 8}
    return resistors.Mix("res_high_po", counts, 10.0, errors, ratio_errors, 0.9)


def test_mix_reports_its_worst_corner_and_ratio_case():
    found = mix(1.0, 2.0)
    assert found.worst == (("card", "ll"), LineError(1.0, -40.0))
    assert found.ratio_worst == (("card", "+16 %"), LineError(2.0, -40.0))
    assert found.segments == 148


# (worst corner error, ratio-case error, segments) of two mixes and the one that wins
@pytest.mark.parametrize("first, second, winner", [
    ((1.0, 2.0, 148), (1.19, 1.5, 148), 1),     # within 0.2 C: the ratio case decides
    ((1.0, 2.0, 148), (1.21, 1.5, 148), 0),     # past 0.2 C: the corners decide
    ((1.0, 2.0, 148), (1.0, 2.0, 152), 0),      # all equal: fewer segments
    ((1.0, 2.0, 148), (1.19, 2.0, 144), 1),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_pick_mix(first, second, winner, reverse):
    candidates = [mix(*first), mix(*second)]
    expected = candidates[winner]
    if reverse:
        candidates.reverse()
    assert resistors.pick_mix(candidates) is expected


def test_resistor_sizes_name_the_material_of_each_letter():
    sizes = resistors.ResistorSizes(r1_ohm=26893.0, r1_segments=4, res_l_um=2.13,
                                   fit=LinearFit(3154.6, -2.8), mix=mix(1.0, 2.0),
                                   rows=resistors.resistor_rows(4, {"P": 8, "S": 140}))
    assert sizes.letter_materials == {"A": "res_xhigh_po", "D": "res_xhigh_po",
                                      "P": "res_xhigh_po", "S": "res_high_po"}
    assert sizes.rp_segments == 148
    assert sizes.r1_fit_ohm == pytest.approx(4 * (3154.6 * 2.13 - 2.8))


def ideal_pnp(temp_c):
    """V_BE of an ideal diode on a log grid, 0.7 V at 2 uA and 27 C falling 2 mV/K."""
    currents = [10 ** (-10 + index * 0.05) for index in range(121)]
    vbe = [0.7 - 2e-3 * (temp_c - 27) + law.thermal_voltage(temp_c) * math.log(current / 2e-6)
           for current in currents]
    return currents, vbe


SEGMENT_OHM = {"res_xhigh_po": (6600.0, 12800.0), "res_high_po": (1550.0, 2600.0),
               "res_generic_nd": (1200.0, 2300.0)}
CARD_TC1 = -1.47e-3


def corner_sweep(view, corner="tt", xhigh_tc1=0.0):
    temps = tuple(sorted({*LAW_TEMPS_C, 27.0}))
    segments = {}
    for index, temp in enumerate(temps):
        for material, (single, double) in SEGMENT_OHM.items():
            factor = 1 + xhigh_tc1 * (temp - 27) if material == "res_xhigh_po" else 1.0
            segments[(material, index)] = (single * factor, double * factor)
    pnp = tuple(ideal_pnp(temp) for temp in temps)
    return devices.CornerSweep(view, corner, temps, segments, pnp, 2.13)


def test_corner_sweep_scales_only_the_body():
    sweep = corner_sweep("flat")
    assert sweep.resistance("res_high_po", 0) == 1550.0
    assert sweep.resistance("res_high_po", 0, 1.16) == pytest.approx(1550.0 + 0.16 * 1050.0)


def test_core_points_of_the_synthetic_sweep():
    sweep = corner_sweep("card", xhigh_tc1=CARD_TC1)
    points = law.core_points(sweep, 4, 8)
    hot = points[-1]
    r1 = 4 * 6600.0 * (1 + CARD_TC1 * 98)
    assert hot.temp_c == 125.0
    assert hot.current_a == pytest.approx(law.delta_vbe(125.0, 8) / r1, rel=1e-9)
    assert hot.segments["res_high_po"] == (1550.0, 1050.0)


# The least V_PTAT of any string is that of 4 res_generic_nd segments, in the card sweep at
# 125 C, where res_xhigh_po and so R1 is lowest: V_T ln 8 x 1200 / (6600 (1 - 1.47e-3 x 98)).
LEAST_VPTAT_V = law.delta_vbe(125.0, 8) * 1200.0 / (6600.0 * (1 + CARD_TC1 * 98))
SWEEPS = (corner_sweep("flat"), corner_sweep("card", xhigh_tc1=CARD_TC1))


def test_choose_mix_takes_the_one_string_under_the_limit():
    table = {"temp_c": 27.0, "pnp_ratio": 8, "vptat_max_v": LEAST_VPTAT_V * (1 + 1e-9)}
    chosen = resistors.choose_mix(SWEEPS, 4, table)
    assert chosen.material == "res_generic_nd"
    assert chosen.counts == {"res_xhigh_po": 0, "res_generic_nd": 4}
    assert chosen.k_ratio == pytest.approx(1200.0 / 6600.0)
    assert chosen.vptat_max_v == pytest.approx(LEAST_VPTAT_V, rel=1e-9)
    assert set(chosen.errors) == {("flat", "tt"), ("card", "tt")}
    assert set(chosen.ratio_errors) == {(view, case) for view in ("flat", "card")
                                        for case in ("+16 %", "-16 %")}


@pytest.mark.parametrize("limit_v", [LEAST_VPTAT_V * (1 - 1e-9), 0.01])
def test_choose_mix_refuses_when_vptat_passes_the_limit_everywhere(limit_v):
    table = {"temp_c": 27.0, "pnp_ratio": 8, "vptat_max_v": limit_v}
    with pytest.raises(SizingError, match="V_PTAT") as error:
        resistors.choose_mix(SWEEPS, 4, table)
    assert error.value.key == "vptat_max_v"


def test_choose_mix_needs_a_flat_tt_sweep():
    table = {"temp_c": 27.0, "pnp_ratio": 8, "vptat_max_v": 0.95}
    with pytest.raises(SizingError, match="flat tt") as error:
        resistors.choose_mix(SWEEPS[1:], 4, table)
    assert error.value.key == "temp_c"


# DEVICE LOOK-UPS

def test_vbe_interpolates_in_log_current():
    currents = [1e-6, 4e-6]
    vbe = [0.60, 0.64]
    assert law.vbe_at(currents, vbe, 2e-6) == pytest.approx(0.62)
    with pytest.raises(law.LawError):
        law.vbe_at(currents, vbe, 5e-6)
    with pytest.raises(law.LawError):
        law.vbe_at(currents, vbe, 0.9e-6)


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
    sweeps = ["res_segment", "pfet_sweep"]
    sweeps += [f"sweep_{view}_{corner.name}" for view, corner in views.view_corners()]
    for sweep in sweeps:
        assert re.search(rf"^ngspice +{sweep} in ", printed, re.MULTILINE)
    summary = (tmp_path / "build" / "walts" / "size" / "bgr_core.md").read_text()
    assert "| R1 | 4 segments of res_xhigh_po, 26.866 kOhm |" in summary
    assert "| R_P | 8 res_xhigh_po, 140 res_high_po (148 segments), K = 9.967 |" in summary
    assert "| Second material | res_high_po |" in summary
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
