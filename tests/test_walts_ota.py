import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from walts import (WaltsError, bgr_ota, core_load, gmid, law, netlist, ngspice, ota_gain,
                   ota_headroom, ota_response, predict, views)
from walts.bgr_ota import OtaSizes, check_gain_row
from walts.cli import main
from walts.core_load import Point
from walts.law import thermal_voltage
from walts.ota_gain import LawPoint
from walts.ota_headroom import Bias, Headroom, Stage
from walts.law import LawError
from walts.netlist import parse_subcircuit, restore_top
from walts.ngspice import SimulationError
from walts.spec import BGR_OTA_KEYS, SizingError, load_table

from helpers import stand_in

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "bgr_core_extracted_case.spice"
CORE_NETLIST = ROOT / "build" / "xschem" / "bgr_core.spice"

STEP = 1 / 1024                 # exact in binary, so the limit cases sit exactly on the limit


# HEADROOM

# check, arguments at the limit, and the sense in which each argument moves the spare
HEADROOM = {
    # 0.5 - 0.25 = 0.25 available, 0.1875 + 0.0625 = 0.25 needed
    "tail": (ota_headroom.tail_headroom,
             {"input_v": 0.5, "pair_vgs": 0.25, "tail_vdsat": 0.1875, "margin": 0.0625},
             {"input_v": 1, "pair_vgs": -1, "tail_vdsat": -1, "margin": -1}),
    # (1.75 - 0.75) - (0.75 - 0.25) = 0.5 available, 0.4375 + 0.0625 = 0.5 needed
    "pair": (ota_headroom.pair_headroom,
             {"vdd": 1.75, "load_vsg": 0.75, "input_v": 0.75, "pair_vgs": 0.25,
              "pair_vdsat": 0.4375, "margin": 0.0625},
             {"vdd": 1, "load_vsg": -1, "input_v": -1, "pair_vgs": 1, "pair_vdsat": -1,
              "margin": -1}),
    # 0.25 available, 0.1875 + 0.0625 = 0.25 needed
    "output low": (ota_headroom.output_low_headroom,
                   {"vg_low": 0.25, "sink_vdsat": 0.1875, "margin": 0.0625},
                   {"vg_low": 1, "sink_vdsat": -1, "margin": -1}),
    # 1.75 - 1.5 = 0.25 available, 0.1875 + 0.0625 = 0.25 needed
    "output high": (ota_headroom.output_high_headroom,
                    {"vdd": 1.75, "vg_high": 1.5, "stage_vdsat": 0.1875, "margin": 0.0625},
                    {"vdd": 1, "vg_high": -1, "stage_vdsat": -1, "margin": -1}),
}
AT_LIMIT = {"tail": (0.25, 0.25), "pair": (0.5, 0.5), "output low": (0.25, 0.25),
            "output high": (0.25, 0.25)}


@pytest.mark.parametrize("name", HEADROOM)
def test_headroom_exactly_at_the_limit_passes(name):
    function, arguments, _ = HEADROOM[name]
    check = function("tt, 27 C", **arguments)
    assert (check.name, check.where) == (name, "tt, 27 C")
    assert (check.available_v, check.needed_v) == AT_LIMIT[name]
    assert check.spare_v == 0.0 and check.passed


@pytest.mark.parametrize("name, argument", [(name, argument) for name in HEADROOM
                                            for argument in HEADROOM[name][2]])
@pytest.mark.parametrize("direction", [1, -1], ids=["up", "down"])
def test_headroom_just_past_the_limit(name, argument, direction):
    function, arguments, senses = HEADROOM[name]
    moved = {**arguments, argument: arguments[argument] + direction * STEP}
    check = function("tt, 27 C", **moved)
    spare = senses[argument] * direction * STEP
    assert check.spare_v == spare
    assert check.passed is (spare > 0)


@pytest.mark.parametrize("temp_c, thermal_v", [(-40.0, 0.0200913125), (27.0, 0.0258649258),
                                               (125.0, 0.0343099124)])
def test_saturation_voltage_switches_at_four_thermal_voltages(temp_c, thermal_v):
    # V_T = k T / q; 2 / (gm/ID) = 4 V_T at gm/ID = 24.886 /V (-40 C), 19.331 (27 C), 14.573 (125 C)
    assert thermal_voltage(temp_c) == pytest.approx(thermal_v, rel=1e-8)
    switch = 2 / (4 * thermal_v)
    strong = switch * (1 - 1e-3)
    weak = switch * (1 + 1e-3)
    assert ota_headroom.saturation_voltage(strong, temp_c) == pytest.approx(2 / strong, rel=1e-9)
    assert ota_headroom.saturation_voltage(weak, temp_c) == pytest.approx(4 * thermal_v, rel=1e-8)
    assert ota_headroom.saturation_voltage(10.0, temp_c) == pytest.approx(0.2)


def test_saturation_voltage_points_by_hand():
    assert ota_headroom.saturation_voltage(24.0, -40.0) == pytest.approx(0.083333, abs=1e-6)
    assert ota_headroom.saturation_voltage(26.0, -40.0) == pytest.approx(0.080365, abs=1e-6)
    assert ota_headroom.saturation_voltage(14.0, 125.0) == pytest.approx(0.142857, abs=1e-6)
    assert ota_headroom.saturation_voltage(15.0, 125.0) == pytest.approx(0.137240, abs=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_check_takes_the_least_spare_of_its_name(reverse):
    checks = [Headroom("tail", "ss, 125 C", 0.30, 0.20), Headroom("tail", "ff, -40 C", 0.25, 0.20),
              Headroom("pair", "tt, 27 C", 0.10, 0.20), Headroom("tail", "tt, 27 C", 0.40, 0.20)]
    if reverse:
        checks.reverse()
    assert ota_headroom.worst_check(checks, "tail").where == "ff, -40 C"
    assert ota_headroom.worst_check(checks, "pair").where == "tt, 27 C"


@pytest.mark.parametrize("reverse", [False, True])
def test_headroom_failure_names_the_check_with_the_least_spare(reverse):
    checks = [Headroom("tail", "ss, 125 C", 0.15, 0.20), Headroom("pair", "ff, -40 C", 0.05, 0.20),
              Headroom("output low", "tt, 27 C", 0.30, 0.20)]
    if reverse:
        checks.reverse()
    error = ota_headroom.headroom_failure(checks)
    assert isinstance(error, SizingError) and error.key == "headroom_v"
    assert "passes the pair headroom at ff, -40 C (0.050 V for 0.200 V)" in str(error)


# Every device has its own V_GS and gm/ID, so a check that reads the wrong device shows.
class FlatTables:
    VGS = {ota_headroom.PAIR: 0.25, ota_headroom.NMOS: 0.5, core_load.PMOS: 0.75}
    GM_ID = {ota_headroom.PAIR: 25.0, ota_headroom.NMOS: 12.5, core_load.PMOS: 10.0}
    vds_range = (0.1, 1.8)
    vsb_range = (0.0, 0.8)

    def __init__(self):
        self.densities = []
        self.drains = []

    def vgs_at(self, device, corner, temp_c, l_um, density, vds, vsb=0.0):
        self.densities.append((device, corner, temp_c, l_um, density))
        self.drains.append((device, vds))
        return self.VGS[device]

    def diode_vgs(self, device, corner, temp_c, l_um, density, vsb=0.0):
        return self.vgs_at(device, corner, temp_c, l_um, density, self.VGS[device], vsb)

    def lookup(self, device, corner, temp_c, variable, l_um, vgs, vds, vsb=0.0):
        return {"gm_id": self.GM_ID[device], "gds_w": 1e-9, "cgg_w": 1e-15 * l_um,
                "cdg_w": -0.3e-15 * l_um}[variable]


SIZES = OtaSizes(
    pair_w_um=4.0, pair_l_um=1.0, pair_fingers=4, bias_w_um=4.75, bias_l_um=4.0,
    bias_units={"MB": 2, "MT": 1, "M7": 2}, load_w_um=5.77, load_l_um=4.0, load_fingers=2,
    stage_fingers=8, switch_w_um=1.0, switch_l_um=1.0, rz_segments=3, rz_l_um=2.13,
    rz_ohm=20e3, cc_side_um=18.0, cc_units=2, cc_f=1.3e-12)


def point(corner, temp_c, vctat_v, vg_v, vdd=1.8):
    return Point(corner, corner, vdd, temp_c, 2e-6, vctat_v, 0.5, vg_v, 3e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_headroom_checks_take_the_lowest_and_highest_input_of_each_temperature(reverse):
    points = [point("tt", 27.0, 0.70, 0.50), point("ss", 27.0, 0.75, 0.40),
              point("ff", 27.0, 0.65, 0.60), point("tt", 125.0, 0.50, 0.45),
              point("tt", -40.0, 0.80, 0.55)]
    if reverse:
        points.reverse()
    checks = ota_headroom.headroom_checks(FlatTables(), points, SIZES, 0.05)
    assert len(checks) == 4 * len(points)
    found = {(check.name, check.where): check for check in checks}
    vt = thermal_voltage(27.0)
    for corner, vg in (("tt", 0.50), ("ss", 0.40), ("ff", 0.60)):
        where = f"{corner}, 27 C"
        # lowest V_CTAT at 27 C is 0.65 V, highest 0.75 V, whatever the own corner's
        assert found[("tail", where)].available_v == pytest.approx(0.65 - 0.25)
        assert found[("tail", where)].needed_v == pytest.approx(2 / 12.5 + 0.05)
        assert found[("pair", where)].available_v == pytest.approx((1.8 - 0.75) - (0.75 - 0.25))
        assert found[("pair", where)].needed_v == pytest.approx(4 * vt + 0.05)
        assert found[("output low", where)].available_v == pytest.approx(vg)
        assert found[("output high", where)].available_v == pytest.approx(1.8 - vg)
        assert found[("output high", where)].needed_v == pytest.approx(2 / 10.0 + 0.05)
    assert found[("tail", "tt, 125 C")].available_v == pytest.approx(0.50 - 0.25)
    assert found[("pair", "tt, -40 C")].available_v == pytest.approx((1.8 - 0.75) - (0.80 - 0.25))


# OPERATING POINTS AND VG LOAD

def test_vg_capacitance_sums_the_fingers_and_the_wiring():
    load = core_load.CoreLoad(4, 2.13, (), ((2.0, 12.0), (2.0, 12.0), (3.0, 12.0)), 2.0, 5e-15)
    # (2 + 2 + 3) um x 12e-15 F/um + 5 fF
    assert core_load.vg_capacitance(FlatTables(), "tt", 27.0, load, 1.3, 1.1) == \
        pytest.approx(7 * 12e-15 + 5e-15, rel=1e-12)


def test_operating_points_read_vg_at_the_branch_density():
    load = core_load.CoreLoad(4, 2.0, (("res_high_po", 4.0),), ((2.0, 12.0),) * 8, 4.0, 0.0)
    segments = {"res_high_po": (1000.0, 400.0), "res_xhigh_po": (6700.0, 6500.0)}
    core = {("tt", "typical"): [law.CorePoint(temp, 2e-6 * (1 + index), 0.7, segments)
                                for index, temp in enumerate(core_load.TEMPS_C)]}
    tables = FlatTables()
    found = core_load.operating_points(tables, core, [(views.LOCKED[0], 1.8)], load,
                                     {"low": 0.9})
    assert [item.temp_c for item in found] == list(core_load.TEMPS_C)
    assert all(item.vg_v == pytest.approx(1.8 - 0.75) for item in found)
    # 2, 4 and 6 uA through a branch of 4 um
    assert [density for *_, density in tables.densities] == \
        pytest.approx([0.5e-6, 1.0e-6, 1.5e-6])
    # a 4 um segment of a 2 um fit: 1000 + (4 / 2 - 1) x 400 ohm at 2 uA
    assert found[0].vptat_v == pytest.approx(2e-6 * 1400.0)
    assert found[0].load_f == pytest.approx(8 * 2.0 * 12e-15)
    # the nulling-resistor segment of the corner, and no MIM scale at typical passives
    assert found[0].segment_ohm == 6700.0
    assert found[0].mim_scale == 1.0

    core[("tt", "typical")].pop(1)
    with pytest.raises(WaltsError, match="no point at 27 C"):
        core_load.operating_points(tables, core, [(views.LOCKED[0], 1.8)], load)


# OPEN-LOOP RESPONSE

FREQUENCIES = ota_response.FREQUENCIES_HZ
S = 2j * math.pi * FREQUENCIES


def test_one_pole_response():
    # A0 = 1e4 and a pole at p = 2 pi 100 rad/s: UGF = A0 p / (2 pi) = 1 MHz, phase margin 90 deg
    pole = 2 * math.pi * 100.0
    response = ota_response.measure_response(FREQUENCIES, 1e4 / (1 + S / pole))
    assert response.gain_db == pytest.approx(80.0, abs=1e-3)
    assert response.ugf_hz == pytest.approx(1e4 * pole / (2 * math.pi), rel=1e-3)
    assert response.phase_margin_deg == pytest.approx(90.0, abs=0.1)


def test_two_pole_response():
    # A0 = 1e4, poles at 100 Hz and 1 MHz. Well above 100 Hz, |A| = 1 where
    # 1e4 x sqrt(1 + x^2) = 1e4 / (f / 100 Hz) with x = f / 1 MHz, so x^2 (1 + x^2) = 1,
    # x^2 = (sqrt 5 - 1) / 2 = 0.618034 and x = 0.786151: UGF = 786.15 kHz.
    # Phase margin = 180 - atan(7861.51) - atan(0.786151) = 180 - 89.9927 - 38.1727 = 51.835 deg.
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert x == pytest.approx(0.786151, abs=1e-6)
    margin = 180 - math.degrees(math.atan(x * 1e4)) - math.degrees(math.atan(x))
    assert margin == pytest.approx(51.835, abs=1e-3)
    gains = 1e4 / ((1 + S / (2 * math.pi * 100.0)) * (1 + S / (2 * math.pi * 1e6)))
    response = ota_response.measure_response(FREQUENCIES, gains)
    assert response.ugf_hz == pytest.approx(x * 1e6, rel=0.01)
    assert response.phase_margin_deg == pytest.approx(margin, abs=0.2)


@pytest.mark.parametrize("gains, words", [
    (-1e4 / (1 + S / (2 * math.pi * 100.0)), "not positive"),
    (1e4 / (1 + S / (2 * math.pi * 1e6)), "stays above 1"),
    (0.5 / (1 + S / (2 * math.pi * 100.0)), "open-loop gain is 0.5"),
], ids=["inverting", "never_below_1", "dc_gain_below_1"])
def test_response_that_cannot_be_measured_fails(gains, words):
    with pytest.raises(WaltsError, match=words):
        ota_response.measure_response(FREQUENCIES, gains)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_response_that_is_not_finite_fails(value):
    gains = 1e4 / (1 + S / (2 * math.pi * 100.0))
    gains[100] = value
    with pytest.raises(WaltsError, match="not finite"):
        ota_response.measure_response(FREQUENCIES, gains)


def hand_stage(gm1=10e-6, gm6=400e-6, cdg1=0.0, cdg6=0.0):
    """Two stages whose second pole (near 250 MHz) and mirror pole (80 MHz) are far out."""
    return Stage(Point("tt", "tt", 1.8, 27.0, 2e-6, 0.70, 0.5, 0.5, 0.2e-12), 0.49, 1e-6, 2e-6,
                 pair=Bias(0.4, 0.6, gm1, 3e-8, 1e-14, cdg1, 20.0),
                 tail_node_v=0.1,
                 diode=Bias(0.5, 0.5, 10e-6, 1e-8, 1e-14, 0.0, 10.0),
                 load=Bias(1.0, 1.0, 10e-6, 1e-8, 10e-15, 0.0, 10.0),
                 mirror=Bias(1.0, 1.0, 10e-6, 7e-8, 10e-15, 0.0, 10.0),
                 output=Bias(1.0, 1.3, gm6, 0.5e-6, 50e-15, cdg6, 10.0),
                 sink=Bias(0.5, 0.5, 10e-6, 1.5e-6, 1e-14, 0.0, 10.0))


CC_F = 2e-12
RZ_OHM = 1 / 400e-6             # 1 / gm6 puts the zero at infinity


def test_stage_response_against_hand_formula():
    # DC gain = gm1 gm6 / ((gds2 + gds4)(gds6 + gds7))
    #         = 10u x 400u / ((30n + 70n)(0.5u + 1.5u)) = 4e-9 / 2e-13 = 2e4, 86.02 dB
    # UGF = gm1 / (2 pi Cc) = 10u / (2 pi 2p) = 795.8 kHz
    response = ota_response.stage_response(hand_stage(), RZ_OHM, CC_F)
    assert response.gain_db == pytest.approx(20 * math.log10(2e4), abs=0.05)
    assert response.ugf_hz == pytest.approx(10e-6 / (2 * math.pi * CC_F), rel=0.02)
    assert response.phase_margin_deg > 85.0


def test_pair_transcapacitance_is_a_right_half_plane_zero():
    # (gm1 + s cdg1) / 2 (1 + M) with cdg1 < 0 puts a zero at gm1 / (2 pi |cdg1|) in the right
    # half plane: it takes atan(f / zero) off the margin at the unity-gain frequency f, 5.7
    # degrees at 796 kHz for a zero at 8 MHz.
    plain = ota_response.stage_response(hand_stage(), RZ_OHM, CC_F)
    stage = hand_stage(cdg1=-10e-6 / (2 * math.pi * 8e6))
    response = ota_response.stage_response(stage, RZ_OHM, CC_F)
    expected = math.degrees(math.atan(response.ugf_hz / 8e6))
    assert plain.phase_margin_deg - response.phase_margin_deg == pytest.approx(expected, abs=0.2)
    assert response.gain_db == pytest.approx(plain.gain_db, abs=1e-6)


def bench_like_stage(cdg6):
    """Near the OTA at tt, 1.8 V, 27 C and 0.49 V in: M6 at 32.4 uS with 0.78 pF on X, 3.2 pF
    of VG load and the mirror pole near 3.3 MHz."""
    return Stage(Point("tt", "tt", 1.8, 27.0, 2e-6, 0.70, 0.5, 0.5, 3.18e-12), 0.49, 1e-6, 2e-6,
                 pair=Bias(0.35, 0.6, 14.1e-6, 1.9e-7, 0.27e-12, 0.0, 27.9),
                 tail_node_v=0.14,
                 diode=Bias(0.6, 0.6, 36e-6, 1e-7, 0.2e-12, 0.0, 18.0),
                 load=Bias(1.05, 1.05, 8.1e-6, 3.8e-9, 0.194e-12, 0.0, 16.0),
                 mirror=Bias(1.05, 1.05, 8.1e-6, 3.8e-9, 0.194e-12, 0.0, 16.0),
                 output=Bias(1.05, 1.33, 32.4e-6, 1.3e-8, 0.777e-12, cdg6, 16.0),
                 sink=Bias(0.61, 0.47, 36.4e-6, 1.44e-7, 0.198e-12, 0.0, 18.0))


@pytest.mark.parametrize("sign", [-1, 1])
def test_output_transcapacitance_moves_the_margin_by_its_sign(sign):
    # M6's cdg feeds X forward to OUT beside the Miller branch. At -0.247 pF, as ngspice reads
    # it there, it took about 3 degrees off the margin in the study of the bench; the opposite
    # sign must add about as much.
    plain = ota_response.stage_response(bench_like_stage(0.0), 94e3, 3.5e-12)
    response = ota_response.stage_response(bench_like_stage(sign * 0.247e-12), 94e3, 3.5e-12)
    assert 1.0 < sign * (response.phase_margin_deg - plain.phase_margin_deg) < 5.0


def test_stage_response_catches_a_halved_gm1_and_a_swapped_gm6():
    response = ota_response.stage_response(hand_stage(gm1=5e-6), RZ_OHM, CC_F)
    assert abs(response.gain_db - 20 * math.log10(2e4)) > 0.05
    assert abs(response.ugf_hz / (10e-6 / (2 * math.pi * CC_F)) - 1) > 0.02
    with pytest.raises(WaltsError, match="not positive"):
        ota_response.stage_response(hand_stage(gm6=-400e-6), RZ_OHM, CC_F)


# phase margin of a fake response: 50 deg + 10 deg a pF, less 1 deg a segment away from 5,
# less the stage's own offset
def fake_margin(stage, rz_ohm, cc_f):
    segments = round(rz_ohm / 1e3)
    return ota_response.Response(80.0, 1e6, 50 + 10 * cc_f * 1e12 - abs(segments - 5) - stage)


def typical_passives(stages, segments, capacitance):
    return [fake_margin(stage, segments * 1e3, capacitance) for stage in stages]


@pytest.mark.parametrize("reverse", [False, True])
def test_compensation_takes_the_least_capacitor_that_reaches_the_aim(monkeypatch, reverse):
    monkeypatch.setattr(ota_response, "compensated_all", typical_passives)
    stages = [0.0, 3.0, 1.0]
    if reverse:
        stages.reverse()
    units = {10: 1e-12, 12: 1.6e-12}
    # 1, 1.6, 2 and 3 pF give at best 57, 63, 67 and 77 deg at the stage 3 deg down
    found = ota_response.choose_compensation(stages, units, 1e3, 70.0)
    assert (found.cc_side_um, found.cc_units, found.rz_segments) == (10, 3, 5)
    assert found.cc_f == pytest.approx(3e-12) and found.rz_ohm == pytest.approx(5e3)
    assert found.worst[0] == 3.0
    assert found.worst[1].phase_margin_deg == pytest.approx(77.0)
    assert ota_response.choose_compensation(stages, units, 1e3, 66.99).cc_f == pytest.approx(2e-12)
    assert ota_response.choose_compensation(stages, units, 1e3, 67.01).cc_f == pytest.approx(3e-12)


def test_compensation_that_cannot_reach_the_aim_names_it(monkeypatch):
    monkeypatch.setattr(ota_response, "compensated_all", typical_passives)
    # 4 units of 1.6 pF give at best 50 + 64 - 3 = 111 deg
    ota_response.choose_compensation([3.0], {10: 1e-12, 12: 1.6e-12}, 1e3, 110.99)
    with pytest.raises(SizingError, match="reaches 111.01 degrees") as error:
        ota_response.choose_compensation([3.0], {10: 1e-12, 12: 1.6e-12}, 1e3, 111.01)
    assert error.value.key == "phase_margin_aim_deg"


def test_compensation_takes_each_stage_at_its_own_passives(monkeypatch):
    seen = []
    def responses(stages, rz, cc):
        seen.append((rz, cc))
        return [ota_response.Response(80.0, 1e6, 60.0)] * len(stages)

    monkeypatch.setattr(ota_response, "stage_responses", responses)
    low = Point("ss_rclow_1v7", "ss", 1.7, 27.0, 2e-6, 0.7, 0.5, 0.4, 3e-12, 5000.0, 0.9)
    typical = Point("tt_1v8", "tt", 1.8, 27.0, 2e-6, 0.7, 0.5, 0.4, 3e-12, 4000.0, 1.0)
    ota_response.compensated(SimpleNamespace(point=low), 3, 2e-12)
    ota_response.compensated_all([SimpleNamespace(point=typical), SimpleNamespace(point=low)], 2,
                                 1e-12)
    assert seen == [(pytest.approx([15000.0]), pytest.approx([1.8e-12])),
                    (pytest.approx([8000.0, 10000.0]), pytest.approx([1e-12, 0.9e-12]))]


def test_stages_solved_together_read_as_each_alone():
    stages = [hand_stage(), hand_stage(gm6=200e-6), hand_stage(gm1=20e-6)]
    rz, cc = [RZ_OHM, 2 * RZ_OHM, RZ_OHM / 2], [CC_F, CC_F / 2, 3 * CC_F]
    together = ota_response.stage_responses(stages, rz, cc)
    alone = [ota_response.stage_response(*case) for case in zip(stages, rz, cc)]
    assert together == alone
    assert len({response.phase_margin_deg for response in together}) == 3


def test_mim_unit_against_the_kit_formula(tmp_path):
    # flat view, tt: C = 2 fF/um^2 x (side + 0.15 um)^2, so 18 um gives 2e-15 x 18.15^2 = 0.65885 pF
    found = ota_response.mim_capacitance((10, 18), tmp_path / "mim")
    assert found[18] == pytest.approx(0.658845e-12, rel=0.005)
    assert found[10] == pytest.approx(2e-15 * 10.15 ** 2, rel=0.005)


# SIZING STEPS

class LinearTables:
    """gm/ID = 30 - 10 V_GS and id_w = 1e-6 exp(V_GS), read with the drain at the gate."""
    vds_range = (0.1, 1.8)

    def lookup(self, device, corner, temp_c, variable, l_um, vgs, vds, vsb=0.0):
        assert vds == vgs
        return {"gm_id": 30 - 10 * vgs, "id_w": 1e-6 * math.exp(vgs)}[variable]


@pytest.mark.parametrize("gm_id, vgs", [(20.0, 1.0), (12.05, 1.795), (28.9, 0.11)])
def test_density_at_gmid(gm_id, vgs):
    density = bgr_ota.density_at_gmid(LinearTables(), ota_headroom.NMOS, 4.0, gm_id, "bias_gmid")
    assert density == pytest.approx(1e-6 * math.exp(vgs), rel=1e-6)


@pytest.mark.parametrize("gm_id, words", [(11.9, "below the gm/ID"), (29.01, "above the gm/ID")])
def test_density_at_gmid_out_of_reach(gm_id, words):
    with pytest.raises(SizingError, match=words) as error:
        bgr_ota.density_at_gmid(LinearTables(), ota_headroom.NMOS, 4.0, gm_id, "bias_gmid")
    assert error.value.key == "bias_gmid"


# finger width in um against current / density, rounded to 10 nm, and the 0.42 um floor
@pytest.mark.parametrize("width, drawn", [(0.42, 0.42), (0.4151, 0.42), (0.4149, None),
                                          (5.7749, 5.77)])
def test_finger_width_floor(width, drawn):
    if drawn:
        assert bgr_ota.finger_width(width * 2e-6, 2, 1e-6, "load_gmid") == drawn
        return
    with pytest.raises(SizingError, match="below 0.42 um") as error:
        bgr_ota.finger_width(width * 2e-6, 2, 1e-6, "load_gmid")
    assert error.value.key == "load_gmid"


@pytest.mark.parametrize("value, count", [(8.0, 8), (8.0000009, 8), (7.9999991, 8),
                                          (8.000002, None), (1.0, 1), (0.0, None), (-2.0, None)])
def test_whole_count(value, count):
    if count:
        assert bgr_ota.whole(value, "fingers", "stage2_ua") == count
        return
    with pytest.raises(SizingError, match="not a whole number") as error:
        bgr_ota.whole(value, "fingers", "stage2_ua")
    assert error.value.key == "stage2_ua"


# FINITE-GAIN ERROR

# Three law points with V_PTAT = 0 and delta V_BE = V_T ln 8, read off the 25 and 85 C line.
LAW_CASE = [LawPoint(temp, current, vctat, 0.0, thermal_voltage(temp) * math.log(8))
            for temp, current, vctat in ((-40.0, 1.5e-6, 0.80), (25.0, 2.0e-6, 0.70),
                                         (85.0, 2.5e-6, 0.60))]


def flat_vg(temp_c):
    return 0.6


def test_gain_error_against_hand_calculation():
    # VG = 0.6 V at every temperature, gain 1e4, vdd 1.8 V. The rest at vdd is the farther one:
    # e = (0.6 - 1.8) / 1e4 = -1.2e-4 V on VR1.
    # With V_PTAT = 0, f = I (1 + s) / (V_CTAT + V_T ln(1 + s)) and s = e / delta V_BE, so to
    # first order f moves by d = f s (1 - V_T / V_CTAT):
    #   -40 C: f = 1.875e-6, s = -1.2e-4 / 41.779 mV = -2.87228e-3, V_T = 20.0913 mV
    #    25 C: f = 2.857143e-6, s = -2.24609e-3, V_T = 25.6926 mV
    #    85 C: f = 4.166667e-6, s = -1.86981e-3, V_T = 30.8630 mV
    # d = -5.25027e-9, -6.18185e-9, -7.39011e-9. The plain line has a slope of
    # m = (4.166667 - 2.857143)e-6 / 60 = 2.18254e-8 per C and reads -40 C as
    # 25 + (1.875 - 2.857143) / 0.0218254 = -20.0 C. The shifted line moves that reading by
    # (d(-40) - chord) / m, chord = d(25) + (-20 - 25) / 60 x (d(85) - d(25)) = -5.27566e-9,
    # so by (-5.25027 + 5.27566)e-9 / 2.18254e-8 = 1.1635e-3 C.
    e = (0.6 - 1.8) / 1e4
    plain = [item.current_a / item.vctat_v for item in LAW_CASE]
    shifts = [reading * e / item.delta_vbe_v * (1 - thermal_voltage(item.temp_c) / item.vctat_v)
              for reading, item in zip(plain, LAW_CASE)]
    slope = (plain[2] - plain[1]) / 60
    read = 25 + (plain[0] - plain[1]) / slope
    chord = shifts[1] + (read - 25) / 60 * (shifts[2] - shifts[1])
    hand = abs(shifts[0] - chord) / slope
    assert read == pytest.approx(-20.0, abs=1e-9)
    assert hand == pytest.approx(1.1635e-3, rel=1e-3)
    assert ota_gain.gain_error_c(1e4, LAW_CASE, flat_vg, 1.8) == pytest.approx(hand, rel=0.02)


def test_gain_error_falls_as_one_over_gain():
    first = ota_gain.gain_error_c(1e4, LAW_CASE, flat_vg, 1.8)
    assert ota_gain.gain_error_c(2e4, LAW_CASE, flat_vg, 1.8) == pytest.approx(first / 2, rel=0.01)


def test_gain_error_takes_the_farther_rest():
    # VG at 0.6 V sits 0.6 V from ground and 1.2 V from vdd, VG at 1.2 V the other way round
    near = ota_gain.gain_error_c(1e4, LAW_CASE, flat_vg, 1.8)
    mirrored = ota_gain.gain_error_c(1e4, LAW_CASE, lambda temp_c: 1.2, 1.8)
    assert mirrored == pytest.approx(near, rel=0.02)
    assert ota_gain.gain_error_c(1e4, LAW_CASE, flat_vg, 1.2) == pytest.approx(near / 2, rel=0.02)


def test_gain_error_refuses_missing_or_garbled_points():
    with pytest.raises(LawError, match="no reading at 85 C"):
        ota_gain.gain_error_c(1e4, LAW_CASE[:2], flat_vg, 1.8)
    with pytest.raises(LawError, match="reading at -40 C is nan"):
        ota_gain.gain_error_c(1e4, LAW_CASE, lambda temp_c: math.nan, 1.8)


FLOOR = 10 ** (ota_gain.GAIN_FLOOR_DB / 20)


def fake_error(monkeypatch):
    monkeypatch.setattr(ota_gain, "gain_error_c", lambda gain, scale, vg, vdd: scale / gain)


# the error at the floor against a budget of 0.1 C, and the least gain
@pytest.mark.parametrize("factor, least_db", [
    (0.999, ota_gain.GAIN_FLOOR_DB), (1.0, ota_gain.GAIN_FLOOR_DB),
    (1.001, ota_gain.GAIN_FLOOR_DB + 20 * math.log10(1.001)),
    (10.0, ota_gain.GAIN_FLOOR_DB + 20.0), (0.01, ota_gain.GAIN_FLOOR_DB),
])
def test_least_gain_scales_with_the_error(monkeypatch, factor, least_db):
    fake_error(monkeypatch)
    least, error = ota_gain.least_gain_db(0.1, [(0.1 * factor * FLOOR, None, 1.8)])
    assert error == pytest.approx(0.1 * factor, rel=1e-12)
    assert least == pytest.approx(least_db, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_gain_takes_the_worst_corner(monkeypatch, reverse):
    fake_error(monkeypatch)
    corners = [(0.2 * FLOOR, None, 1.8), (0.4 * FLOOR, None, 1.8), (0.3 * FLOOR, None, 1.8)]
    if reverse:
        corners.reverse()
    least, error = ota_gain.least_gain_db(0.1, corners)
    assert error == pytest.approx(0.4)
    assert least == pytest.approx(ota_gain.GAIN_FLOOR_DB + 20 * math.log10(4.0))


def test_least_gain_meets_the_budget_on_the_hand_case():
    least, error = ota_gain.least_gain_db(1e-3, [(LAW_CASE, flat_vg, 1.8)])
    assert error == pytest.approx(1.1635e-3 * 1e4 / FLOOR, rel=0.02)
    assert least > ota_gain.GAIN_FLOOR_DB
    at_least = ota_gain.gain_error_c(10 ** (least / 20), LAW_CASE, flat_vg, 1.8)
    assert at_least == pytest.approx(1e-3, rel=0.01)


def test_line_temperatures():
    temps = [-40.0, 25.0, 85.0, 125.0]
    assert law.line_temperatures(temps, [0.35, 1.0, 1.6, 2.0]) == pytest.approx(temps)
    with pytest.raises(LawError, match="no reading at 25 C"):
        law.line_temperatures([-40.0, 85.0], [0.35, 1.6])
    with pytest.raises(LawError, match="equal"):
        law.line_temperatures([25.0, 85.0], [1.0, 1.0])
    with pytest.raises(LawError, match="appears twice"):
        law.line_temperatures([25.0, 85.0, 25.0], [1.0, 1.6, 1.0])
    with pytest.raises(LawError, match="is inf"):
        law.line_temperatures([25.0, 85.0], [1.0, math.inf])


# ROWS

def centroid(row, device):
    places = [index for index, name in enumerate(row) if name == device]
    return sum(places) / len(places)


def check_row(row, counts):
    middle = (len(row) - 1) / 2
    assert row[0] == "DUMMY" and row[-1] == "DUMMY" and "DUMMY" not in row[1:-1]
    assert len(row) == 2 + sum(counts.values())
    for device, count in counts.items():
        assert row.count(device) == count
        assert centroid(row, device) == middle, f"{device} centred at {centroid(row, device)}"


@pytest.mark.parametrize("fingers", [2, 4, 16, 64])
def test_pair_row_is_common_centroid(fingers):
    check_row(bgr_ota.centroid_row(("M1", "M2"), fingers), {"M1": fingers, "M2": fingers})


@pytest.mark.parametrize("fingers", [1, 3, 0, -2])
def test_pair_row_refuses_an_odd_or_small_count(fingers):
    with pytest.raises(SizingError, match=f"{fingers} fingers") as error:
        bgr_ota.centroid_row(("M1", "M2"), fingers)
    assert error.value.key == "pair_gmid"


@pytest.mark.parametrize("load_fingers, stage_fingers", [(2, 8), (4, 2), (2, 16), (6, 12)])
def test_load_row_is_common_centroid(load_fingers, stage_fingers):
    check_row(bgr_ota.load_row(load_fingers, stage_fingers),
              {"M3": load_fingers, "M4": load_fingers, "M6": stage_fingers})


@pytest.mark.parametrize("stage_fingers", [7, 1])
def test_load_row_refuses_an_odd_output_stage(stage_fingers):
    with pytest.raises(SizingError, match=f"{stage_fingers} output-stage") as error:
        bgr_ota.load_row(2, stage_fingers)
    assert error.value.key == "stage2_ua"


def test_load_row_names_load_fingers_for_an_odd_count():
    with pytest.raises(SizingError) as error:
        bgr_ota.load_row(3, 12)
    assert error.value.key == "load_fingers"


def test_bias_row_of_even_units_is_common_centroid():
    units = {"MB": 2, "MT": 2, "M7": 4}
    check_row(bgr_ota.bias_row(units), units)


def test_bias_row_of_the_committed_units_is_common_centroid():
    units = {"MB": 2, "MT": 1, "M7": 2}
    check_row(bgr_ota.bias_row(units), units)


@pytest.mark.parametrize("tail_ua, stage2_ua, iptat_ua, units", [
    (1.0, 2.0, 2.0, {"MB": 2, "MT": 1, "M7": 2}),
    (1.0, 2.0 / 3.0, 2.0, {"MB": 6, "MT": 3, "M7": 2}),
    (2.0 / 3.0, 1.0, 2.0, {"MB": 6, "MT": 2, "M7": 3}),
    (0.25, 0.5, 2.0, {"MB": 8, "MT": 1, "M7": 2}),
    (2.0, 4.0, 2.0, {"MB": 1, "MT": 1, "M7": 2}),
])
def test_bias_units_find_whole_ratios(tail_ua, stage2_ua, iptat_ua, units):
    table = {"tail_ua": tail_ua, "stage2_ua": stage2_ua, "iptat_ua": iptat_ua}
    assert bgr_ota.bias_units(table) == units


@pytest.mark.parametrize("tail_ua, stage2_ua", [(2.0 / 9.0, 2.0), (2.0, 2.0 / 9.0), (0.3, 2.0),
                                                (2.0, 1.0001)])
def test_bias_units_refuse_a_ratio_past_the_unit_limit(tail_ua, stage2_ua):
    with pytest.raises(SizingError, match="no whole multiples") as error:
        bgr_ota.bias_units({"tail_ua": tail_ua, "stage2_ua": stage2_ua, "iptat_ua": 2.0})
    assert error.value.key == "tail_ua"


# EXTRACTED CORE

def test_read_core_of_the_extracted_case():
    load = core_load.read_core(CASE.read_text(), CASE)
    assert load.r1_segments == 4
    assert load.res_l_um == pytest.approx(2.13)
    assert load.rp_string == (("res_high_po", 2.13), ("res_xhigh_po", 2.13),
                              ("res_high_po", 2.13))
    assert load.vg_fingers == ((2.0, 12.0),) * 8
    assert load.branch_w_um == pytest.approx(4.0)
    assert load.ibias_w_um == pytest.approx(2.0)  # X18 names IBIAS as its source
    # VG to VCTAT and to VDDI; VG to itself is left out
    assert load.wiring_f == pytest.approx(1.5e-15 + 2.25e-15, rel=1e-12)


def test_case_capacitors_are_parsed():
    subcircuit = parse_subcircuit(CASE.read_text(), "bgr_core", CASE)
    assert [(item.name, item.nodes, item.value) for item in subcircuit.capacitors] == [
        ("Cw0", ("IBIAS", "ITA"), 1.25e-16), ("Cw1", ("VCTAT", "VG"), 1.5e-15),
        ("Cw2", ("VG", "VDDI"), 2.25e-15), ("Cw3", ("VG", "VG"), 4e-15),
        ("Cw4", ("ITA", "ITB"), 8e-15)]
    assert len(subcircuit.instances) == 21


def test_branch_is_read_from_the_vctat_fingers_alone():
    text = CASE.read_text().replace("X11 VCTAT VG VDDI", "X11 VR1 VG VDDI")
    assert core_load.read_core(text, CASE).branch_w_um == pytest.approx(2.0)


def test_ibias_branch_in_the_other_drain_order():
    text = CASE.read_text().replace("X18 VDDI VG IBIAS VDDI", "X18 IBIAS VG VDDI VDDI")
    assert core_load.read_core(text, CASE).ibias_w_um == pytest.approx(2.0)


# replacements in the case, and the words of the error
GARBLED_CORES = [
    ((("X11 VCTAT VG VDDI", "X11 VR1 VG VDDI"), ("X12 VDDI VG VCTAT", "X12 VDDI VG VR1")),
     "no mirror finger with its gate on VG and drain on VCTAT"),
    ((("w=2 l=12\nX16", "w=2 l=10\nX16"),), "mirror fingers on VG of unequal lengths"),
    ((("w=2 l=12\nX16", "l=12\nX16"),), ":26: X15 has no width or length"),
    ((("VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.13\nX6", "VSS sky130_fd_pr__res_xhigh_po_0p69 "
                                                          "l=2.5\nX6"),),
     "R1 segments of unequal lengths"),
    ((("X6 e2 net_16_8_1_2", "X6 e3 net_16_8_1_2"),),
     "no single resistor string from VR1 to E2"),
]


@pytest.mark.parametrize("replacements, words", GARBLED_CORES,
                         ids=["no_vctat_finger", "unequal_finger_length", "finger_without_width",
                              "unequal_r1", "r1_open"])
def test_garbled_core_fails(replacements, words):
    text = CASE.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(WaltsError, match=words):
        core_load.read_core(text, CASE)


# one line of the case changed, and the file and line that the error must name
GARBLED_LINES = [
    ("X11 VCTAT VG VDDI VDDI", "X11 VCTAT VG", ":22: X11: 2 nodes, where a transistor has four"),
    ("X7 VPTAT rp_1 VSS", "X7 VPTAT", ":16: X7: 1 nodes, where a resistor has three"),
    ("X13 VR1 VG VDDI", "X13 VR1 VG 'VDDI", ":24: garbled line"),
    ("Cw4 ITA ITB 8e-15\n", "Cw4 ITA ITB 8e-15\n'\n", ":41: garbled line"),
    ("* bgr_core in the form", "+ bgr_core in the form", ":1: continuation line"),
    ("Cw4 ITA ITB 8e-15\n.ends", "Cw4 ITA ITB 8e-15", ":2: .subckt bgr_core has no .ends"),
    ("w=2 l=12\nX16", "w=2 l=12 m=2\nX16", ":26: X15: m=2, where one instance must stand"),
    ("w=2 l=12\nX16", "w=2 l=12 mult=2\nX16", ":26: X15: mult=2, where one instance"),
    ("e2 sky130_fd_pr__pnp_05v5_W3p40L3p40\nX2", "e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 mult=8\nX2",
     ":6: X1: mult=8, where one instance"),
    ("X4 net_12_4_1_2 net_14_6_1_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.13",
     "X4 net_12_4_1_2 net_14_6_1_2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=2.13 m=0.5",
     ":11: X4: m=0.5, where one instance"),
    ("w=2 l=12\nX16", "w=2 l=12 m=two\nX16", ":26: X15: m=two, where one instance"),
    ("Cw2 VG VDDI 2.25e-15", "Cw2 VG VDDI", ":38: Cw2: a capacitor needs two nodes and a value"),
    ("Cw2 VG VDDI 2.25e-15", "Cw2 VG VDDI 2.25e-15 m=2",
     ":38: Cw2: a capacitor needs two nodes and a value"),
    ("Cw2 VG VDDI 2.25e-15", "Cw2 VG VDDI 2.25p", ":38: Cw2: value 2.25p is not a number"),
    ("Cw2 VG VDDI 2.25e-15", "Cw2 VG VDDI -2.25e-15",
     ":38: Cw2: value -2.25e-15 is negative or not finite"),
    ("Cw2 VG VDDI 2.25e-15", "Cw2 VG VDDI nan", ":38: Cw2: value nan is negative or not finite"),
    ("Cw2 VG VDDI 2.25e-15", "Cw2 VG VDDI inf", ":38: Cw2: value inf is negative or not finite"),
]


@pytest.mark.parametrize("old, new, words", GARBLED_LINES,
                         ids=["two_node_fet", "one_node_resistor", "stray_quote", "quote_line",
                              "continuation_first", "truncated", "finger_m", "finger_mult",
                              "pnp_mult", "segment_m", "garbled_m", "capacitor_three_tokens",
                              "capacitor_five_tokens", "capacitor_suffix", "capacitor_negative",
                              "capacitor_nan", "capacitor_inf"])
def test_garbled_core_line_is_named(old, new, words):
    text = CASE.read_text()
    assert old in text
    text = text.replace(old, new)
    with pytest.raises(WaltsError, match=re.escape(f"{CASE}{words}")):
        core_load.read_core(text, CASE)


def test_read_core_takes_multipliers_of_one():
    text = CASE.read_text().replace("w=2 l=12\nX16", "w=2 l=12 m=1 mult=1.0\nX16")
    assert core_load.read_core(text, CASE).vg_fingers == ((2.0, 12.0),) * 8


def test_string_walk_takes_segments_either_way_round():
    subcircuit = parse_subcircuit(CASE.read_text(), "bgr_core", CASE)
    string = netlist.series_string(subcircuit, {"sky130_fd_pr__res_xhigh_po_0p69"}, "VR1", "E2", "R1",
                             10, CASE)
    assert [instance.name for instance, _ in string] == ["X3", "X4", "X5", "X6"]
    with pytest.raises(WaltsError, match="more than 3 segments"):
        netlist.series_string(subcircuit, {"sky130_fd_pr__res_xhigh_po_0p69"}, "VR1", "E2", "R1", 3,
                        CASE)


# PREDICTION CHECK OF THE GAIN

@pytest.mark.parametrize("simulated, passed", [
    (88.99, True), (89.01, False), (81.01, True), (80.99, False),
    (85.0 + 20 * math.log10(2), False), (85.0 - 20 * math.log10(2), False), (math.nan, False),
])
def test_gain_figure_tolerance(simulated, passed):
    figure = predict.gain_figure(0.49, 85.0, simulated)
    assert figure.name == "ota_gain_0.49v_db"
    assert figure.passed is passed


def test_printed_series_keeps_order_and_repeats():
    output = "dc_gain_db = 8.51e+01\nugf_hz = 1e6\n  dc_gain_db = 84.0\ndc_gain_db_x = 1\n"
    assert ngspice.printed_series(output, "dc_gain_db", "run") == [85.1, 84.0]
    assert ngspice.printed_series(output, "pm_deg", "run") == []
    with pytest.raises(SimulationError, match="dc_gain_db = nan"):
        ngspice.printed_series("dc_gain_db = nan\n", "dc_gain_db", "run")
    with pytest.raises(SimulationError, match="not a number"):
        ngspice.printed_series("dc_gain_db = 8.5.1\n", "dc_gain_db", "run")


def figure_point(corner, temp_c, input_v, gain_db):
    return {"corner": corner, "temp_c": temp_c, "input_v": input_v, "gain_db": gain_db,
            "ugf_hz": 9.9e5, "phase_margin_deg": 76.1}


# the typical points among others, which the prediction check must leave aside
FIGURES = {"least_gain_db": 70.0, "floor_error_c": 0.018,
           "points": [figure_point("tt_1v8", -40.0, 0.49, 81.0),
                      figure_point("tt_1v8", 27.0, 0.49, 85.3),
                      figure_point("ss_1v7", 27.0, 0.84, 80.0),
                      figure_point("tt_1v8", 27.0, 0.84, 85.5)]}


def write_figures(root, text):
    path = root / bgr_ota.FIGURES
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_predicted_gains_are_read(tmp_path):
    write_figures(tmp_path, json.dumps(FIGURES))
    assert predict.predicted_gains(tmp_path) == {0.49: 85.3, 0.84: 85.5}


@pytest.mark.parametrize("text, words", [
    (None, "no bgr_ota figures"),
    ('{"points": [', r"bgr_ota.json:1: garbled"),
    ('{\n"points": [\n{"input_v" 0.49}]}', r"bgr_ota.json:3: garbled"),
    ('{"least_gain_db": 70.0}', "no per-point figures"),
    ('{"points": [{"corner": "tt_1v8", "temp_c": 27, "input_v": 0.49}]}', "point 1 is garbled"),
    ('{"points": 3}', "point 1 is garbled"),
], ids=["missing", "cut_short", "no_colon", "no_points", "no_gain", "not_a_list"])
def test_predicted_gains_refuse_missing_or_garbled_figures(tmp_path, text, words):
    if text is not None:
        write_figures(tmp_path, text)
    with pytest.raises(WaltsError, match=words):
        predict.predicted_gains(tmp_path)


@pytest.mark.parametrize("gain", ['"85.3"', "null"], ids=["text", "null"])
def test_predicted_gains_refuse_a_gain_that_is_no_number(tmp_path, gain):
    point = json.dumps(figure_point("tt_1v8", 27.0, 0.49, "GAIN")).replace('"GAIN"', gain)
    write_figures(tmp_path, f'{{"points": [{point}]}}')
    with pytest.raises(WaltsError, match="point 1 holds a figure that is no number"):
        predict.predicted_gains(tmp_path)


OTA_CASE = """\
* bgr_ota stand-in
.subckt bgr_ota VDDI VSS PWRUP IBIAS INP INN OUT
X1 OUT INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


def ota_project(tmp_path, monkeypatch, printed, figures):
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    shutil.copy(ROOT / predict.OTA_BENCH, root / predict.OTA_BENCH)
    write_figures(root, json.dumps(figures))
    ota_path = tmp_path / "bgr_ota.spice"
    ota_path.write_text(OTA_CASE)
    lines = "".join(f"echo '{line}'\n" for line in printed.splitlines())
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, lines + "exit 0\n")))
    return root, ota_path


@pytest.mark.parametrize("printed, passed", [
    ("dc_gain_db = 84.0\ndc_gain_db = 86.0\n", [True, True]),
    ("dc_gain_db = 80.0\ndc_gain_db = 86.0\n", [False, True]),
    ("dc_gain_db = 84.0\n", None),
])
def test_ota_figures_pair_each_level_with_its_gain(tmp_path, monkeypatch, printed, passed):
    root, ota_path = ota_project(tmp_path, monkeypatch, printed, FIGURES)
    if passed is None:
        with pytest.raises(WaltsError, match="1 dc_gain_db values for 2 input levels"):
            predict.ota_figures(root, "* core\n", ota_path, tmp_path / "build")
        return
    figures = predict.ota_figures(root, "* core\n", ota_path, tmp_path / "build")
    assert [figure.name for figure in figures] == ["ota_gain_0.49v_db", "ota_gain_0.84v_db"]
    assert [figure.predicted for figure in figures] == [85.3, 85.5]
    assert [figure.passed for figure in figures] == passed
    deck = (tmp_path / "build" / "ota_bench" / "bgr_ota.sp").read_text().splitlines()
    assert {".include bgr_core.spice", ".include bgr_ota.spice", ".temp 27",
            "set num_threads=1"} <= set(deck)


def test_ota_figures_need_a_prediction_at_each_level(tmp_path, monkeypatch):
    figures = {**FIGURES, "points": FIGURES["points"][:3]}
    root, ota_path = ota_project(tmp_path, monkeypatch, "dc_gain_db = 84.0\ndc_gain_db = 86.0\n",
                                 figures)
    with pytest.raises(WaltsError, match="no predicted gain at 0.84 V"):
        predict.ota_figures(root, "* core\n", ota_path, tmp_path / "build")


def test_ota_figures_refuse_a_missing_netlist(tmp_path):
    with pytest.raises(WaltsError, match="netlist not found"):
        predict.ota_figures(tmp_path, "* core\n", tmp_path / "bgr_ota.spice", tmp_path / "build")


# COMMAND LINE

def project(tmp_path):
    root = tmp_path / "project"
    (root / "spec").mkdir(parents=True)
    shutil.copy(ROOT / "spec" / "tempsens.toml", root / "spec")
    return root


def size_ota(root, *extra):
    return main(["--root", str(root), "size", str(root / "spec" / "tempsens.toml"),
                 "--cell", "bgr_ota", *extra])


def test_size_ota_needs_the_extracted_core(tmp_path, capsys):
    root = project(tmp_path)
    assert size_ota(root) == 2
    error = capsys.readouterr().err
    assert f"{root / 'build' / 'extracted' / 'bgr_core.spice'}: cannot read the extracted " \
        "bgr_core netlist, which walts size --cell bgr_ota needs" in error
    assert sorted(path.name for path in root.iterdir()) == ["spec"]


@pytest.mark.parametrize("option, words", [
    ("bgr_ota=x.spice", "reads no netlist of bgr_ota"),
    ("bgr_core", "give CELL=PATH"),
    ("=x.spice", "give CELL=PATH"),
    ("bgr_core=", "give CELL=PATH"),
])
def test_size_ota_refuses_a_wrong_netlist_option(tmp_path, capsys, option, words):
    root = project(tmp_path)
    assert size_ota(root, "--netlist", option) == 2
    assert words in capsys.readouterr().err


def test_size_ota_refuses_a_missing_load(tmp_path, capsys):
    root = project(tmp_path)
    missing = tmp_path / "bgr_core.spice"
    assert size_ota(root, "--netlist", f"bgr_core={missing}") == 2
    assert f"{missing}: cannot read the extracted bgr_core netlist" in capsys.readouterr().err
    assert sorted(path.name for path in root.iterdir()) == ["spec"]


def test_size_ota_refuses_a_garbled_load(tmp_path, capsys):
    root = project(tmp_path)
    garbled = tmp_path / "bgr_core.spice"
    garbled.write_text(CASE.read_text().replace("Cw2 VG VDDI 2.25e-15", "Cw2 VG VDDI"))
    assert size_ota(root, "--netlist", f"bgr_core={garbled}") == 2
    assert f"{garbled}:38: Cw2: a capacitor needs two nodes and a value" in capsys.readouterr().err
    assert sorted(path.name for path in root.iterdir()) == ["spec"]


@pytest.mark.parametrize("aim, passes", [(60.0, True), (59.99, False)])
def test_phase_margin_aim_may_not_fall_below_the_row(aim, passes):
    table = load_table(ROOT / "spec" / "tempsens.toml", "bgr_ota", BGR_OTA_KEYS)
    core = load_table(ROOT / "spec" / "tempsens.toml", "bgr_core")
    table = {**table, "phase_margin_deg": 60.0, "phase_margin_aim_deg": aim}
    if passes:
        bgr_ota.check_table(table, core)
        return
    with pytest.raises(SizingError, match="below the 60 degrees") as error:
        bgr_ota.check_table(table, core)
    assert error.value.key == "phase_margin_aim_deg"


def test_size_ota_refuses_an_odd_load_count_before_any_run(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    table = root / "spec" / "tempsens.toml"
    text = table.read_text()
    assert "load_fingers = 2 " in text
    table.write_text(text.replace("load_fingers = 2 ", "load_fingers = 3 "))
    load = tmp_path / "bgr_core.spice"
    load.write_text(CASE.read_text())
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, "echo 'stand-in ran' >&2\nexit 3\n")))
    assert size_ota(root, "--netlist", f"bgr_core={load}") == 2
    error = capsys.readouterr().err
    line = next(number for number, entry in enumerate(table.read_text().splitlines(), start=1)
                if entry.startswith("load_fingers"))
    assert f"tempsens.toml:{line}: [bgr_ota] load_fingers:" in error
    assert "stand-in ran" not in error


GAIN_ROW = """\
[[spec]]
name = "bgr_ota_gain"
figure = "bgr_ota.dc_gain_db"
min = {minimum}
unit = "dB"
"""
OTHER_ROW = """\
[[spec]]
name = "bgr_ota_pm"
min = 90.0
"""


@pytest.mark.parametrize("minimum, least_db, passed", [
    (72.5, 72.5, True), (72.46, 72.5, True), (72.44, 72.5, False), (80.0, 72.5, True),
    (70, 70.0, True), (69.9, 70.0, False),
])
def test_gain_row_holds_the_derived_gain(tmp_path, minimum, least_db, passed):
    path = tmp_path / "tempsens.toml"
    path.write_text(OTHER_ROW + GAIN_ROW.format(minimum=minimum))
    if passed:
        check_gain_row(path, least_db)
        return
    with pytest.raises(WaltsError, match=f"holds the gain to {minimum:g} dB, below the "
                                         f"{least_db:.1f} dB"):
        check_gain_row(path, least_db)


@pytest.mark.parametrize("text, words", [
    (OTHER_ROW, "no single row bgr_ota_gain"),
    (GAIN_ROW.format(minimum=70.0) * 2, "no single row bgr_ota_gain"),
    (GAIN_ROW.format(minimum='"70"'), "no single row bgr_ota_gain"),
    (GAIN_ROW.replace("min = {minimum}\n", ""), "no single row bgr_ota_gain"),
    (GAIN_ROW.format(minimum="70.0 dB"), "cannot read the sign-off rows"),
    (None, "cannot read the sign-off rows"),
], ids=["no_row", "two_rows", "text_min", "no_min", "garbled", "missing"])
def test_gain_row_missing_or_garbled_fails(tmp_path, text, words):
    path = tmp_path / "tempsens.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(WaltsError, match=words):
        check_gain_row(path, 70.0)


def test_committed_gain_row_holds_the_floor():
    rows = tomllib.loads((ROOT / "signoff" / "tempsens.toml").read_text())["spec"]
    assert [row["min"] for row in rows if row["name"] == "bgr_ota_gain"] == [70.0]
    check_gain_row(ROOT / "signoff" / "tempsens.toml", ota_gain.GAIN_FLOOR_DB)


# SCHEMATIC, SYMBOL AND SIZES FILE

# drain, gate, source and body of every finger, and its model
CIRCUIT = {
    "M1": (("Y", "INN", "TAIL", "VSS"), "nfet_01v8_lvt"),
    "M2": (("X", "INP", "TAIL", "VSS"), "nfet_01v8_lvt"),
    "MDN": (("VSS", "VSS", "VSS", "VSS"), "nfet_01v8_lvt"),
    "MB": (("IBIAS", "IBIAS", "VSS", "VSS"), "nfet_01v8"),
    "MT": (("TAIL", "IBIAS", "VSS", "VSS"), "nfet_01v8"),
    "M7": (("OUT", "IBIAS", "VSS", "VSS"), "nfet_01v8"),
    "MDB": (("VSS", "VSS", "VSS", "VSS"), "nfet_01v8"),
    "M3": (("Y", "Y", "VDDI", "VDDI"), "pfet_01v8"),
    "M4": (("X", "Y", "VDDI", "VDDI"), "pfet_01v8"),
    "M6": (("OUT", "X", "VDDI", "VDDI"), "pfet_01v8"),
    "MDP": (("VDDI", "VDDI", "VDDI", "VDDI"), "pfet_01v8"),
    "MIP": (("PWRUPB", "PWRUP", "VDDI", "VDDI"), "pfet_01v8"),
    "MIN": (("PWRUPB", "PWRUP", "VSS", "VSS"), "nfet_01v8"),
}
# fingers of SIZES: pair 4 a side, bias 2 + 1 + 2, load 2 + 2 and output 8, two dummies a row
COUNTS = {"M1": 4, "M2": 4, "MDN": 2, "MB": 2, "MT": 1, "M7": 2, "MDB": 2, "M3": 2, "M4": 2,
          "M6": 8, "MDP": 2, "MIP": 1, "MIN": 1}
# A power-down switch conducts while PWRUP is low: a PMOS gated by PWRUP pulls a node of the
# amplifier to VDDI, an NMOS gated by PWRUPB pulls one to VSS.
SWITCHED_NETS = {"X", "Y", "TAIL", "OUT", "IBIAS"}
SWITCH_RULE = {"pfet_01v8": ("PWRUP", "VDDI"), "nfet_01v8": ("PWRUPB", "VSS")}
SIZE_OF = {"nfet_01v8_lvt": (4.0, 1.0), "nfet_01v8": (4.75, 4.0), "pfet_01v8": (5.77, 4.0)}


@pytest.fixture(scope="module")
def ota_netlist(tmp_path_factory):
    """The schematic of SIZES, netlisted by xschem as make netlist does."""
    folder = tmp_path_factory.mktemp("xschem")
    (folder / "home" / ".xschem").mkdir(parents=True)
    schematic = folder / "bgr_ota.sch"
    schematic.write_text(bgr_ota.schematic(bgr_ota.drawing(SIZES), "spec/case.toml"))
    result = subprocess.run(
        ["xschem", "--rcfile", "xschem/xschemrc", "--tcl", "set undo_type memory", "-n", "-s",
         "-q", "-x", "-o", str(folder), str(schematic)],
        cwd=ROOT, env={**os.environ, "HOME": str(folder / "home")},
        capture_output=True, text=True, timeout=120)
    netlist = folder / "bgr_ota.spice"
    if result.returncode != 0 or not netlist.is_file():
        pytest.fail(f"xschem did not netlist the bgr_ota schematic: {result.stderr}")
    return parse_subcircuit(netlist.read_text(), "bgr_ota", netlist)


def instance_prefix(name):
    return re.sub(r"_\d+$", "", name.removeprefix("X"))


def test_schematic_netlists_to_the_circuit(ota_netlist):
    assert ota_netlist.ports == tuple(name for name, _ in bgr_ota.PORTS)
    found = {}
    switches = []
    for instance in ota_netlist.instances:
        prefix = instance_prefix(instance.name)
        if prefix in ("RZ", "CC"):
            continue
        size = (float(instance.parameters["w"]), float(instance.parameters["l"]))
        if prefix not in CIRCUIT:
            model = instance.model.removeprefix(bgr_ota.KIT_PREFIX)
            drain, gate, source, body = instance.nodes
            assert (gate, source) == SWITCH_RULE[model] and body == source, instance.name
            assert drain in SWITCHED_NETS, instance.name
            assert size == (SIZES.switch_w_um, SIZES.switch_l_um), instance.name
            switches.append((drain, source))
            continue
        nodes, model = CIRCUIT[prefix]
        assert instance.nodes == nodes, instance.name
        assert instance.model == bgr_ota.KIT_PREFIX + model, instance.name
        if prefix in ("MIP", "MIN"):
            assert size == (SIZES.switch_w_um, SIZES.switch_l_um), instance.name
        else:
            assert size == SIZE_OF[model], instance.name
        found[prefix] = found.get(prefix, 0) + 1
    assert found == COUNTS
    # X and OUT high turn the output stage and the core mirror off, IBIAS low the bias
    assert {("X", "VDDI"), ("OUT", "VDDI"), ("IBIAS", "VSS")} <= set(switches)
    assert len({drain for drain, _ in switches}) == len(switches)


def test_schematic_compensation(ota_netlist):
    string = netlist.series_string(ota_netlist, {bgr_ota.KIT_PREFIX + "res_xhigh_po_0p69"}, "X", "CZ",
                             "RZ", 10, "bgr_ota")
    assert [length for _, length in string] == [2.13] * SIZES.rz_segments
    capacitors = [instance for instance in ota_netlist.instances
                  if instance.model == ota_response.CC_MODEL]
    assert len(capacitors) == SIZES.cc_units
    for instance in capacitors:
        assert instance.nodes == ("CZ", "OUT")
        assert float(instance.parameters["w"]) == float(instance.parameters["l"]) == 18.0


def test_symbol_pins():
    text = bgr_ota.symbol("spec/case.toml")
    pins = {match.group(3): (float(match.group(1)), match.group(4)) for match in re.finditer(
        r"^B 5 (\S+) (\S+) \S+ \S+ \{name=(\w+) dir=(\w+)\}$", text, re.MULTILINE)}
    assert pins == {name: (pins[name][0], direction) for name, direction in bgr_ota.PORTS}
    assert {name for name, (x, _) in pins.items() if x > 0} == {"OUT"}
    assert "Generated by walts size from spec/case.toml" in text


SIZES_NAMES = ("pair_model", "pair_w", "pair_l", "pair_row", "nmos_model", "bias_w", "bias_l",
               "bias_row", "pmos_model", "load_w", "load_l", "load_row", "switch_w", "switch_l",
               "rz_model", "rz_w", "rz_l", "rz_segments", "cc_model", "cc_w", "cc_l", "cc_units")


def tcl_values(text):
    values = {}
    for line in text.splitlines()[1:]:
        match = re.fullmatch(r"set bgr_ota\((\w+)\) (.+)", line)
        assert match, line
        assert match.group(1) not in values
        values[match.group(1)] = match.group(2)
    return values


def test_sizes_file_of_the_hand_sizes():
    text = bgr_ota.sizes_tcl(bgr_ota.drawing(SIZES), "spec/case.toml")
    assert text.startswith("# Generated by walts size from spec/case.toml")
    values = tcl_values(text)
    assert tuple(values) == SIZES_NAMES
    assert values["pair_row"] == "{DUMMY M1 M2 M2 M1 M1 M2 M2 M1 DUMMY}"
    assert values["bias_row"] == "{" + " ".join(SIZES.bias_row) + "}"
    assert values["load_row"] == "{DUMMY M6 M6 M6 M6 M3 M4 M4 M3 M6 M6 M6 M6 DUMMY}"
    assert (values["pair_model"], values["nmos_model"], values["pmos_model"]) == (
        "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
    assert (values["bias_w"], values["load_w"], values["rz_l"], values["cc_w"]) == \
        ("4.75", "5.77", "2.13", "18")
    assert (values["rz_segments"], values["cc_units"]) == ("3", "2")


def test_committed_sizes_file_keeps_its_names():
    values = tcl_values((ROOT / "layout" / "bgr_ota_sizes.tcl").read_text())
    assert tuple(values) == SIZES_NAMES


# VG LOAD AGAINST AN AC SIMULATION

SUPPLY_V = 1.8
# near the bench's operating point at tt, 27 C, with the outputs at 0.6 V as in the bench
HELD_V = {"vctat": 0.70, "vr1": 0.70, "vptat": 0.54, "ita": 0.6, "itb": 0.6, "ibias": 0.6}
VG_LOAD_LIMIT = 0.05            # a factor of 2 is far outside


def test_vg_load_against_an_ac_simulation(tmp_path):
    # The loop is cut: every mirror drain is held by a source and VG alone is driven, at the
    # mirror's V_SG for I_PTAT from the tables, with 1 V of AC at 1 kHz.
    if not CORE_NETLIST.is_file():
        pytest.fail(f"{CORE_NETLIST} not found; make netlist (run by make pytest) writes it")
    text = restore_top(CORE_NETLIST.read_text())
    load = core_load.read_core(text, CORE_NETLIST)
    assert load.wiring_f == 0.0

    tables = gmid.build(ROOT / "build" / "walts")
    core_table = tomllib.loads((ROOT / "spec" / "tempsens.toml").read_text())["bgr_core"]
    current = core_table["iptat_ua"] * 1e-6
    length = load.vg_fingers[0][1]
    # the mirror's drains sit at VCTAT and the held outputs, about 1.1 V below the supply
    vsd = SUPPLY_V - HELD_V["vctat"]
    vsg = tables.vgs_at(core_load.PMOS, "tt", 27.0, length, current / load.branch_w_um, vsd)
    predicted = core_load.vg_capacitance(tables, "tt", 27.0, load, vsg, vsd)

    deck = ["* VG load of bgr_core, loop cut, VG driven alone",
            *views.model_lines("flat", views.LOCKED[0]),
            ".include bgr_core.spice",
            ".temp 27",
            f"vdd vddi 0 {SUPPLY_V:g}",
            "vss vss 0 0",
            f"vpwrup pwrup 0 {SUPPLY_V:g}",
            f"vg vg 0 dc {SUPPLY_V - vsg:.6f} ac 1",
            *(f"v{node} {node} 0 {voltage:g}" for node, voltage in HELD_V.items()),
            "xdut vddi vss pwrup vg vctat vr1 vptat ita itb ibias bgr_core",
            ".control", "set num_threads=1",
            "op", "let ita_ua = i(vita) * 1e6", "print ita_ua",
            "ac lin 1 1k 1k",
            "let vg_load_f = imag(-i(vg)) / (2 * pi * 1e3)", "print vg_load_f",
            ".endc", ".end"]
    run_dir = tmp_path / "vg_load"
    output = ngspice.run("\n".join(deck) + "\n", run_dir, "vg_load",
                         extra_files={"bgr_core.spice": text})
    values = ngspice.printed_values(output, ["ita_ua", "vg_load_f"], run_dir / "vg_load.out")
    simulated = values["vg_load_f"]
    print(f"\nVG load at tt, 27 C, V_SG = {vsg:.4f} V: tables {predicted * 1e12:.4f} pF, "
          f"ngspice {simulated * 1e12:.4f} pF ({(predicted / simulated - 1) * 100:+.2f} %), "
          f"ITA {values['ita_ua']:.3f} uA")
    # the mirror must be on, or the comparison says nothing about C_gg in saturation
    assert 1.0 < values["ita_ua"] < 4.0
    assert predicted == pytest.approx(simulated, rel=VG_LOAD_LIMIT)


# INPUT PAIR AND STAGE BIAS

class BodyTables(FlatTables):
    """The pair's V_GS rises by 0.3 V a volt of V_SB."""

    def vgs_at(self, device, corner, temp_c, l_um, density, vds, vsb=0.0):
        base = super().vgs_at(device, corner, temp_c, l_um, density, vds, vsb)
        return base + 0.3 * vsb if device == ota_headroom.PAIR else base


def test_pair_source_solves_the_body_effect():
    # V_S = 0.49 - (0.25 + 0.3 V_S), so V_S = 0.24 / 1.3
    tables = BodyTables()
    bias, vsb = ota_headroom.pair_bias(tables, point("tt", 27.0, 0.7, 0.5), SIZES, 0.49, 0.5e-6, 1.0)
    assert vsb == pytest.approx(0.24 / 1.3, abs=1e-8)
    assert bias.vgs == pytest.approx(0.25 + 0.3 * 0.24 / 1.3, abs=1e-8)
    assert bias.vds == pytest.approx(1.0 - 0.24 / 1.3, abs=1e-8)


def test_pair_out_of_saturation_is_read_at_the_least_drain():
    # the drain 0.05 V above the tail node: read at the table's 0.1 V, and held as such
    tables = FlatTables()
    bias, vsb = ota_headroom.pair_bias(tables, point("tt", 27.0, 0.7, 0.5), SIZES, 0.84, 0.5e-6,
                                       0.64)
    assert vsb == pytest.approx(0.59, abs=1e-8)
    assert bias.vds == 0.1


def test_pair_source_above_the_table_fails():
    with pytest.raises(SizingError, match="above 0.8 V, the top of the table's V_SB") as error:
        ota_headroom.pair_bias(FlatTables(), point("tt", 27.0, 0.7, 0.5), SIZES, 1.2, 0.5e-6, 1.5)
    assert error.value.key == "pair_gmid"


def test_stage_bias_reads_each_device_at_its_own_drain():
    tables = FlatTables()
    stage = ota_headroom.stage_bias(tables, point("tt", 27.0, 0.7, 0.45, vdd=1.7), SIZES, 0.49)
    # M6 from the supply to VG, M7 at VG, M4 at M6's V_SG (X sits there), diodes at their V_GS
    assert stage.output.vds == pytest.approx(1.7 - 0.45)
    assert stage.sink.vds == pytest.approx(0.45)
    assert stage.mirror.vds == pytest.approx(0.75)
    assert stage.load.vds == pytest.approx(0.75) and stage.diode.vds == pytest.approx(0.5)
    # the pair's drain on X = 1.7 - 0.75, its source at 0.49 - 0.25
    assert stage.pair.vds == pytest.approx(0.95 - 0.24)
    assert stage.pair_drain_v == pytest.approx(0.95 - 0.24)
    assert stage.tail_node_v == pytest.approx(0.24)
