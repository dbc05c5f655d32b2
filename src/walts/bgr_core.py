import math
from dataclasses import dataclass

from walts import WaltsError, devices

BOLTZMANN = 1.380649e-23        # J/K
CHARGE = 1.602176634e-19        # C
ZERO_CELSIUS = 273.15           # K

MAX_R1_SEGMENTS = 100
MIRROR_ORDER = ("DUMMY", "ITA", "VPTAT", "VCTAT", "VR1", "IBIAS", "ITB", "DUMMY")


class SizingError(WaltsError):
    pass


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
    raise SizingError(f"k_step_max = {k_step_max} needs more than {MAX_R1_SEGMENTS} R1 segments")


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
            "(an odd R1 count needs an odd total); change k_ratio or k_step_max")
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
        raise SizingError(
            f"pnp_ratio = {pnp_ratio} does not fill an odd square around Q1 (8, 24 or 48 do)")
    units = ["Q2"] * (side * side)
    units[len(units) // 2] = "Q1"
    return tuple(units)


# SIZING

def segment_grid(table):
    r1_segments = r1_segment_count(table["k_step_max"])
    rp_segments = rp_segment_count(table["k_ratio"], r1_segments)
    if rp_segments < 1:
        raise SizingError(f"k_ratio = {table['k_ratio']} gives no R_P segment")
    return r1_segments, rp_segments, resistor_order(r1_segments, rp_segments)


def size_resistors(table, fit):
    target = r1_ohm(table["iptat_ua"] * 1e-6, table["temp_c"], table["pnp_ratio"])
    r1_segments, rp_segments, order = segment_grid(table)
    length = round(round_to((target / r1_segments - fit.offset) / fit.slope, 0.01), 2)
    if length <= 0:
        raise SizingError(f"segment length {length} um is not positive")
    return ResistorSizes(
        r1_ohm=target,
        r1_segments=r1_segments,
        rp_segments=rp_segments,
        res_l_um=length,
        fit=fit,
        res_order=order,
    )


def resistor_fit(table, run_dir):
    return devices.resistor_fit(table["temp_c"], table["iptat_ua"] * 1e-6, run_dir)


def size(table, build_dir):
    """Every size of bgr_core from the [bgr_core] table; runs its own sweeps under build_dir."""
    # table-only checks first, so bad input fails before any sweep
    grid = pnp_grid(table["pnp_ratio"])
    segment_grid(table)

    fit = resistor_fit(table, build_dir / "res_segment")
    resistors = size_resistors(table, fit)

    vsg, density = devices.pfet_sweep(table["temp_c"], table["mirror_l_um"],
                                      build_dir / "pfet_mirror")
    mirror_density = devices.density_at_vov(vsg, density, table["mirror_vov_v"])
    mirror_w = round(round_to(table["iptat_ua"] * 1e-6 / mirror_density, 0.5), 1)
    if mirror_w < 0.5:
        raise SizingError(f"mirror width {mirror_w} um is below 0.5 um")

    return BgrCoreSizes(
        resistors=resistors,
        pnp_grid=grid,
        mirror_w_um=mirror_w,
        mirror_l_um=table["mirror_l_um"],
        mirror_density_ua_per_um=mirror_density * 1e6,
        pullup_w_um=table["pullup_w_um"],
        pullup_l_um=table["pullup_l_um"],
    )
