import math
from dataclasses import dataclass

from walts import WaltsError

BOLTZMANN = 1.380649e-23        # J/K
CHARGE = 1.602176634e-19        # C
ZERO_CELSIUS = 273.15           # K

LAW_TEMPS_C = (-40.0, -15.0, 0.0, 25.0, 40.0, 60.0, 85.0, 105.0, 125.0)
LINE_TEMPS_C = (25.0, 85.0)


class LawError(WaltsError):
    pass


# BANDGAP EQUATIONS

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def delta_vbe(temp_c, pnp_ratio):
    return thermal_voltage(temp_c) * math.log(pnp_ratio)


def r1_ohm(iptat_a, temp_c, pnp_ratio):
    return delta_vbe(temp_c, pnp_ratio) / iptat_a


def iptat_a(r1, temp_c, pnp_ratio):
    return delta_vbe(temp_c, pnp_ratio) / r1


@dataclass(frozen=True)
class LineError:
    error_c: float              # largest absolute error
    temp_c: float               # where it is largest


def two_point_error(temps_c, readings, required=LAW_TEMPS_C, line=LINE_TEMPS_C):
    """Largest absolute error of the temperature read off the line through two points.

    readings are proportional to the output frequency. Every required temperature must be
    present, and the readings must be finite and differ at the two line points."""
    points = _readings(temps_c, readings, (*required, *line))
    worst = LineError(0.0, line[0])
    for temp, estimate in zip(points, _line(points, line)):
        error = abs(estimate - temp)
        if error > worst.error_c:
            worst = LineError(error, temp)
    return worst


def line_temperatures(temps_c, readings, line=LINE_TEMPS_C):
    """The temperature that the line through two points reads at each reading."""
    return _line(_readings(temps_c, readings, line), line)


def _readings(temps_c, readings, required):
    """{temperature: reading}, each finite, none twice, and every required one present."""
    points = {}
    for temp, reading in zip(temps_c, readings, strict=True):
        if not math.isfinite(reading):
            raise LawError(f"reading at {temp:g} C is {reading}")
        if temp in points:
            raise LawError(f"{temp:g} C appears twice")
        points[temp] = reading
    missing = [temp for temp in required if temp not in points]
    if missing:
        raise LawError(f"no reading at {', '.join(f'{temp:g} C' for temp in sorted(set(missing)))}")
    return points


def _line(points, line):
    low, high = line
    slope = (points[high] - points[low]) / (high - low)
    if slope == 0:
        raise LawError(f"the readings at {low:g} and {high:g} C are equal")
    return [low + (reading - points[low]) / slope for reading in points.values()]


def worst_of(errors):
    """The (key, LineError) pair with the largest error; the first of equal ones wins."""
    if not errors:
        raise LawError("no error to compare")
    best_key = None
    for key, error in errors.items():
        if best_key is None or error.error_c > errors[best_key].error_c:
            best_key = key
    return best_key, errors[best_key]


# BANDGAP CORE WITH AN IDEAL AMPLIFIER

def vbe_at(currents, vbe, current_a):
    """V_BE at current_a, linear in log current between the sweep points."""
    low, high = 0, len(currents) - 1
    if not currents[low] <= current_a <= currents[high] or currents[low] <= 0:
        raise LawError(f"{current_a:.3e} A lies outside the PNP sweep "
                       f"({currents[low]:.1e} to {currents[high]:.1e} A)")
    while high - low > 1:
        middle = (low + high) // 2
        if currents[middle] <= current_a:
            low = middle
        else:
            high = middle
    weight = math.log(current_a / currents[low]) / math.log(currents[high] / currents[low])
    return vbe[low] + weight * (vbe[high] - vbe[low])


def core_current(r1_ohm, currents, vbe, pnp_ratio):
    """Current of each branch where V_BE(Q1) - V_BE(Q2) equals I R1, Q2 being pnp_ratio units."""
    def excess(current):
        return (vbe_at(currents, vbe, current) - vbe_at(currents, vbe, current / pnp_ratio)
                - current * r1_ohm)

    low = currents[0] * pnp_ratio
    high = currents[-1]
    if not excess(low) > 0 > excess(high):
        raise LawError(f"R1 = {r1_ohm:.0f} ohm has no operating point inside the PNP sweep")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# THE IDEAL LAW OF A RESISTOR STRING

@dataclass(frozen=True)
class CorePoint:
    temp_c: float
    current_a: float            # I_PTAT
    vctat_v: float
    segments: dict              # material -> (segment ohm, body ohm)


@dataclass(frozen=True)
class StringResult:
    error: LineError
    vptat_max_v: float


def core_points(sweep, r1_segments, pnp_ratio, r1_material="res_xhigh_po"):
    """I_PTAT and V_CTAT at each temperature of a corner sweep, with an ideal amplifier."""
    points = []
    for index, temp in enumerate(sweep.temps_c):
        currents, vbe = sweep.pnp[index]
        r1 = r1_segments * sweep.resistance(r1_material, index)
        try:
            current = core_current(r1, currents, vbe, pnp_ratio)
        except LawError as error:
            raise LawError(f"{sweep.view} {sweep.corner} at {temp:g} C: {error}") from None
        segments = {}
        for material, _ in sweep.segments:
            if material not in segments:
                whole = sweep.resistance(material, index)
                segments[material] = (whole, sweep.resistance(material, index, 2.0) - whole)
        points.append(CorePoint(temp, current, vbe_at(currents, vbe, current), segments))
    return points


def string_result(points, counts, sheet_factors=None, temps_c=LAW_TEMPS_C):
    """Two-point error of f ~ I_PTAT / (V_CTAT + V_PTAT) for an R_P string of counts
    {material: segments}; sheet_factors scale the body of a material's segments."""
    sheet_factors = sheet_factors or {}
    temps = []
    readings = []
    highest = -math.inf
    for point in points:
        if point.temp_c not in temps_c:
            continue
        resistance = 0.0
        for material, count in counts.items():
            whole, body = point.segments[material]
            resistance += count * (whole + (sheet_factors.get(material, 1.0) - 1) * body)
        vptat = point.current_a * resistance
        highest = max(highest, vptat)
        temps.append(point.temp_c)
        readings.append(point.current_a / (point.vctat_v + vptat))
    return StringResult(two_point_error(temps, readings, required=temps_c), highest)
