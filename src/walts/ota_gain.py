import math
from dataclasses import dataclass

import numpy

from walts import law, resistors
from walts.core_load import vptat
from walts.law import thermal_voltage

GAIN_FLOOR_DB = 70.0


# LEAST DC GAIN

def quadratic(temps, values):
    """The parabola through three (temperature, value) points."""
    coefficients = numpy.polyfit(temps, values, 2)
    return lambda temp: float(numpy.polyval(coefficients, temp))


@dataclass(frozen=True)
class LawPoint:
    temp_c: float
    current_a: float
    vctat_v: float
    vptat_v: float
    delta_vbe_v: float          # I_PTAT R1


def gain_error_c(gain, law_points, vg_of_temp, vdd):
    """Largest change of the temperature read off the 25 and 85 C line when VR1 sits
    (VG - VG0) / gain away from VCTAT, VG0 being where the output rests at zero input,
    anywhere from 0 to vdd."""
    temps = [point.temp_c for point in law_points]
    plain = [point.current_a / (point.vctat_v + point.vptat_v) for point in law_points]
    first = law.line_temperatures(temps, plain)
    worst = 0.0
    for rest in (0.0, vdd):
        shifted = []
        for point in law_points:
            share = (vg_of_temp(point.temp_c) - rest) / gain / point.delta_vbe_v
            shifted.append(point.current_a * (1 + share)
                           / (point.vctat_v + thermal_voltage(point.temp_c) * math.log1p(share)
                              + point.vptat_v * (1 + share)))
        second = law.line_temperatures(temps, shifted)
        worst = max(worst, max(abs(a - b) for a, b in zip(first, second)))
    return worst


def least_gain_db(budget_c, corners):
    """The least DC gain whose finite-gain error stays within budget_c at every corner, and
    never below GAIN_FLOOR_DB. corners holds (law points, VG against temperature, vdd).
    The error is linear in 1 / gain this far from a gain of 1, so one evaluation scales."""
    trial = 10 ** (GAIN_FLOOR_DB / 20)
    error = max(gain_error_c(trial, *corner) for corner in corners)
    needed = trial * error / budget_c
    return max(GAIN_FLOOR_DB, 20 * math.log10(needed)), error


def law_points(points, load):
    found = []
    for point in points:
        if point.temp_c not in law.LAW_TEMPS_C:
            continue
        segment, _ = point.segments[resistors.R1_MATERIAL]
        found.append(LawPoint(point.temp_c, point.current_a, point.vctat_v,
                              vptat(point, load.rp_string, load.res_l_um),
                              point.current_a * load.r1_segments * segment))
    return found


