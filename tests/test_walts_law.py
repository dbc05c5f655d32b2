import math

import pytest

from walts import law
from walts.law import thermal_voltage
from walts.law import LAW_TEMPS_C, CorePoint, LawError, LineError


# TWO-POINT ERROR

def readings(function, temps=LAW_TEMPS_C):
    return list(temps), [function(temp) for temp in temps]


def test_straight_line_has_no_error():
    error = law.two_point_error(*readings(lambda temp: 1.0 + 0.01 * temp))
    assert error.error_c == pytest.approx(0.0, abs=1e-9)


# For r = a + b T + c T^2 the line through 25 and 85 C has the slope b + c (25 + 85), and
# r(T) - r(25) = (T - 25) (b + c (T + 25)). The temperature read off the line is then
# T + c (T - 25) (T - 85) / (b + 110 c). (T - 25) (T - 85) is largest over the range at
# -40 C (65 x 125 = 8125). With b = 0.01 and c = 1e-5 the error there is
# 8125e-5 / 0.0111 = 7.3198 C, and at 125 C it is 4000e-5 / 0.0111 = 3.6036 C.
@pytest.mark.parametrize("sign", [1, -1])
def test_parabola_against_hand_calculation(sign):
    error = law.two_point_error(*readings(lambda temp: sign * (1.0 + 0.01 * temp + 1e-5 * temp ** 2)))
    assert error.error_c == pytest.approx(8125e-5 / 0.0111, rel=1e-9)
    assert error.error_c == pytest.approx(7.3198, abs=1e-4)
    assert error.temp_c == -40.0


def test_parabola_without_its_worst_point():
    temps, values = readings(lambda temp: 1.0 + 0.01 * temp + 1e-5 * temp ** 2, LAW_TEMPS_C[1:])
    error = law.two_point_error(temps, values, required=())
    assert error.error_c == pytest.approx(4000e-5 / 0.0111, rel=1e-9)
    assert error.temp_c == 125.0


def test_missing_required_temperature_fails():
    temps, values = readings(lambda temp: 1.0 + 0.01 * temp)
    index = temps.index(105.0)
    with pytest.raises(LawError, match="no reading at 105 C"):
        law.two_point_error(temps[:index] + temps[index + 1:], values[:index] + values[index + 1:])


def test_missing_line_point_fails():
    temps, values = readings(lambda temp: 1.0 + 0.01 * temp, (-40.0, 25.0, 125.0))
    with pytest.raises(LawError, match="no reading at 85 C"):
        law.two_point_error(temps, values, required=(-40.0, 125.0))


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_reading_that_is_not_finite_fails(bad):
    temps, values = readings(lambda temp: 1.0 + 0.01 * temp)
    values[0] = bad
    with pytest.raises(LawError, match="reading at -40 C"):
        law.two_point_error(temps, values)


def test_equal_readings_at_the_line_points_fail():
    temps, values = readings(lambda temp: 1.0 + 0.01 * temp)
    values[temps.index(85.0)] = values[temps.index(25.0)]
    with pytest.raises(LawError, match="equal"):
        law.two_point_error(temps, values)


def test_repeated_temperature_fails():
    temps, values = readings(lambda temp: 1.0 + 0.01 * temp)
    with pytest.raises(LawError, match="twice"):
        law.two_point_error(temps + [25.0], values + [values[3]])


# WORST OF SEVERAL

@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_is_found_in_either_order(order):
    errors = {"tt": LineError(1.2, 125.0), "ss": LineError(1.9, -40.0)}
    key, worst = law.worst_of({name: errors[name] for name in order})
    assert key == "ss" and worst.error_c == 1.9


def test_first_of_equal_errors_wins():
    errors = {"tt": LineError(1.5, 125.0), "ss": LineError(1.5, -40.0)}
    assert law.worst_of(errors)[0] == "tt"


def test_no_error_to_compare_fails():
    with pytest.raises(LawError, match="no error"):
        law.worst_of({})


# CORE WITH AN IDEAL AMPLIFIER

IS_A = 1e-16
GRID_A = [10 ** (-10 + index * 0.05) for index in range(121)]       # 0.1 nA to 100 uA


def diode(temp_c=27.0):
    return GRID_A, [thermal_voltage(temp_c) * math.log(current / IS_A) for current in GRID_A]


def test_vbe_at_reads_the_diode():
    currents, vbe = diode()
    assert law.vbe_at(currents, vbe, 2e-6) == pytest.approx(
        thermal_voltage(27.0) * math.log(2e-6 / IS_A), abs=1e-12)
    assert law.vbe_at(currents, vbe, currents[0]) == pytest.approx(vbe[0])
    assert law.vbe_at(currents, vbe, currents[-1]) == pytest.approx(vbe[-1])


@pytest.mark.parametrize("current", [GRID_A[0] * 0.999, GRID_A[-1] * 1.001])
def test_vbe_at_outside_the_sweep_fails(current):
    with pytest.raises(LawError, match="outside the PNP sweep"):
        law.vbe_at(*diode(), current)


def test_vbe_at_refuses_a_sweep_from_zero():
    with pytest.raises(LawError):
        law.vbe_at([0.0, 1e-6, 2e-6], [0.0, 0.6, 0.62], 1.5e-6)


# I = V_T ln(8) / R1, 2.0 uA for 26893 ohm at 27 C
def test_core_current_of_an_ideal_diode():
    r1 = thermal_voltage(27.0) * math.log(8) / 2e-6
    assert r1 == pytest.approx(26893, abs=1)
    assert law.core_current(r1, *diode(), 8) == pytest.approx(2e-6, rel=1e-9)


# The operating point must lie between 8 x the first sweep current and the last one.
@pytest.mark.parametrize("edge_a, factor, found", [
    (GRID_A[0] * 8, 0.9999, True), (GRID_A[0] * 8, 1.0001, False),
    (GRID_A[-1], 1.0001, True), (GRID_A[-1], 0.9999, False),
])
def test_core_current_needs_an_operating_point_in_the_sweep(edge_a, factor, found):
    r1 = thermal_voltage(27.0) * math.log(8) / edge_a * factor
    if found:
        assert law.core_current(r1, *diode(), 8) == pytest.approx(edge_a / factor, rel=1e-9)
        return
    with pytest.raises(LawError, match="no operating point"):
        law.core_current(r1, *diode(), 8)


# STRING RESULT

def points():
    """2 uA PTAT from 27 C and V_CTAT falling 2 mV/K, with each segment as (whole, body) ohm."""
    found = []
    for temp in LAW_TEMPS_C:
        current = 2e-6 * (temp + 273.15) / 300.15
        found.append(CorePoint(temp, current, 0.6 - 2e-3 * (temp - 27),
                               {"P": (6600.0, 6200.0), "S": (1550.0, 1050.0)}))
    return found


def test_vptat_max_is_the_highest_point():
    result = law.string_result(points(), {"P": 8, "S": 140})
    highest = 2e-6 * 398.15 / 300.15 * (8 * 6600.0 + 140 * 1550.0)
    assert result.vptat_max_v == pytest.approx(highest, rel=1e-12)


def test_points_off_the_law_temperatures_are_left_out():
    found = points() + [CorePoint(27.0, 1e-3, 0.6, {"P": (6600.0, 6200.0), "S": (1550.0, 1050.0)})]
    result = law.string_result(found, {"P": 8, "S": 140})
    assert result == law.string_result(points(), {"P": 8, "S": 140})


def test_sheet_factor_scales_only_the_body():
    scaled = law.string_result(points(), {"P": 8, "S": 140}, {"S": 1.16})
    highest = 2e-6 * 398.15 / 300.15 * (8 * 6600.0 + 140 * (1550.0 + 0.16 * 1050.0))
    assert scaled.vptat_max_v == pytest.approx(highest, rel=1e-12)
    # a factor on a material outside the string changes nothing
    other = law.string_result(points(), {"P": 8}, {"S": 1.16})
    assert other == law.string_result(points(), {"P": 8})


def test_string_error_is_the_two_point_error_of_the_readings():
    found = points()
    result = law.string_result(found, {"P": 8, "S": 140})
    temps = [point.temp_c for point in found]
    values = [point.current_a / (point.vctat_v + point.current_a * (8 * 6600.0 + 140 * 1550.0))
              for point in found]
    assert result.error == law.two_point_error(temps, values)


def test_string_result_needs_every_law_temperature():
    with pytest.raises(LawError, match="no reading at 125 C"):
        law.string_result(points()[:-1], {"P": 8})
