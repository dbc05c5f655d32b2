import math
from dataclasses import dataclass

from walts import WaltsError, devices

BOLTZMANN = 1.380649e-23        # J/K
CHARGE = 1.602176634e-19        # C
ZERO_CELSIUS = 273.15           # K

MAX_R1_SEGMENTS = 100
MIN_MIRROR_W_UM = 0.5
MIRROR_ORDER = ("DUMMY", "ITA", "VPTAT", "VCTAT", "VR1", "IBIAS", "ITB", "DUMMY")


class SizingError(WaltsError):
    """A table value that the sizing cannot serve; key names the table entry to change."""

    def __init__(self, message, key):
        super().__init__(message)
        self.key = key


@dataclass(frozen=True)
class ResistorSizes:
    r1_ohm: float               # target from the table
    r1_segments: int
    rp_segments: int
    res_l_um: float
    fit: devices.LinearFit
    res_order: tuple

    @property
    def r1_fit_ohm(self):
        return self.r1_segments * self.fit.at(self.res_l_um)

    @property
    def k_ratio(self):
        return self.rp_segments / self.r1_segments


@dataclass(frozen=True)
class BgrCoreSizes:
    resistors: ResistorSizes
    pnp_grid: tuple
    mirror_w_um: float
    mirror_l_um: float
    mirror_density_ua_per_um: float
    pullup_w_um: float
    pullup_l_um: float


# BANDGAP EQUATIONS

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def delta_vbe(temp_c, pnp_ratio):
    return thermal_voltage(temp_c) * math.log(pnp_ratio)


def r1_ohm(iptat_a, temp_c, pnp_ratio):
    return delta_vbe(temp_c, pnp_ratio) / iptat_a


def iptat_a(r1, temp_c, pnp_ratio):
    return delta_vbe(temp_c, pnp_ratio) / r1


# SEGMENT GRID

def r1_segment_count(k_step_max):
    """Least number of R1 segments for which one R_P segment moves K by k_step_max or less."""
    for count in range(1, MAX_R1_SEGMENTS + 1):
        if 1 / count <= k_step_max:
            return count
    raise SizingError(f"{k_step_max:g} needs more than {MAX_R1_SEGMENTS} R1 segments", "k_step_max")


def rp_segment_count(k_ratio, r1_segments):
    return math.floor(k_ratio * r1_segments + 0.5)


def round_to(value, step):
    return math.floor(value / step + 0.5) * step


def resistor_order(r1_segments, rp_segments):
    """Segment order across the array: dummies at both ends, R1 (A) spread among R_P (P).

    R1 segment i sits at the centre of the i-th of r1_segments equal parts of the string,
    and the left half is mirrored onto the right so the order stays symmetric."""
    total = r1_segments + rp_segments
    if r1_segments % 2 == 1 and total % 2 == 0:
        raise SizingError(
            f"{r1_segments} R1 and {rp_segments} R_P segments cannot be placed symmetrically "
            "(an odd R1 count needs an odd total); change k_step_max or k_ratio", "k_step_max")
    order = ["P"] * total
    for index in range(r1_segments // 2):
        position = (2 * index + 1) * total // (2 * r1_segments)
        order[position] = "A"
        order[total - 1 - position] = "A"
    if r1_segments % 2 == 1:
        order[total // 2] = "A"
    return ("D", *order, "D")


def pnp_grid(pnp_ratio):
    """Common-centroid square of units with Q1 in the centre."""
    side = math.isqrt(pnp_ratio + 1)
    if side * side != pnp_ratio + 1 or side % 2 == 0:
        raise SizingError(f"{pnp_ratio} does not fill an odd square around Q1 (8, 24 or 48 do)",
                          "pnp_ratio")
    units = ["Q2"] * (side * side)
    units[len(units) // 2] = "Q1"
    return tuple(units)


# SIZING

def segment_grid(table):
    r1_segments = r1_segment_count(table["k_step_max"])
    rp_segments = rp_segment_count(table["k_ratio"], r1_segments)
    if rp_segments < 1:
        raise SizingError(f"{table['k_ratio']:g} gives no R_P segment on {r1_segments} R1 segments",
                          "k_ratio")
    return r1_segments, rp_segments, resistor_order(r1_segments, rp_segments)


def size_resistors(table, fit):
    target = r1_ohm(table["iptat_ua"] * 1e-6, table["temp_c"], table["pnp_ratio"])
    r1_segments, rp_segments, order = segment_grid(table)
    length = segment_length(target / r1_segments, fit)
    return ResistorSizes(
        r1_ohm=target,
        r1_segments=r1_segments,
        rp_segments=rp_segments,
        res_l_um=length,
        fit=fit,
        res_order=order,
    )


def segment_length(segment_ohm, fit):
    length = round(round_to((segment_ohm - fit.offset) / fit.slope, 0.01), 2)
    if length <= 0:
        raise SizingError(f"gives a segment length of {length:g} um, which is not positive",
                          "iptat_ua")
    return length


def mirror_width(current_a, density_a_per_um):
    width = round(round_to(current_a / density_a_per_um, 0.5), 1)
    if width < MIN_MIRROR_W_UM:
        raise SizingError(f"gives a mirror width of {width:g} um, below {MIN_MIRROR_W_UM:g} um "
                          "(raise iptat_ua or lower mirror_vov_v)", "iptat_ua")
    return width


def check_table(table):
    """Checks that need no sweep, so that bad input fails before any ngspice run."""
    pnp_grid(table["pnp_ratio"])
    segment_grid(table)


def resistor_fit(table, run_dir):
    return devices.resistor_fit(table["temp_c"], table["iptat_ua"] * 1e-6, run_dir)


def size(table, build_dir):
    """Every size of bgr_core from the [bgr_core] table; runs its own sweeps under build_dir."""
    check_table(table)
    grid = pnp_grid(table["pnp_ratio"])

    fit = resistor_fit(table, build_dir / "res_segment")
    resistors = size_resistors(table, fit)

    vsg, density = devices.pfet_sweep(table["temp_c"], table["mirror_l_um"],
                                      build_dir / "pfet_mirror")
    try:
        mirror_density = devices.density_at_vov(vsg, density, table["mirror_vov_v"])
    except devices.SimulationError as error:
        raise SizingError(str(error), "mirror_vov_v") from None
    mirror_w = mirror_width(table["iptat_ua"] * 1e-6, mirror_density)

    return BgrCoreSizes(
        resistors=resistors,
        pnp_grid=grid,
        mirror_w_um=mirror_w,
        mirror_l_um=table["mirror_l_um"],
        mirror_density_ua_per_um=mirror_density * 1e6,
        pullup_w_um=table["pullup_w_um"],
        pullup_l_um=table["pullup_l_um"],
    )
