import math
from dataclasses import dataclass

from walts import devices, law, ngspice, views
from walts.netlist import series_string
from walts.spec import SizingError

MAX_R1_SEGMENTS = 100
MAX_RP_SEGMENTS = 400
R1_MATERIAL = "res_xhigh_po"
SECOND_MATERIALS = ("res_high_po", "res_generic_nd")
LETTERS = {"res_xhigh_po": "P", "second": "S"}
RATIO_SPREAD = 0.16             # sheet of the second material against res_xhigh_po (R18)
MIX_TOLERANCE_C = 0.2           # mixes this close at the corners are told apart by the ratio case


@dataclass(frozen=True)
class Mix:
    material: str               # second R_P material
    counts: dict                # material -> R_P segments
    k_ratio: float              # R_P / R1, flat view, tt, at the sizing temperature
    errors: dict                # (view, corner) -> law.LineError
    ratio_errors: dict          # (view, "+16 %" or "-16 %") -> law.LineError, tt
    vptat_max_v: float          # over every view, corner and temperature

    @property
    def worst(self):
        return law.worst_of(self.errors)

    @property
    def ratio_worst(self):
        return law.worst_of(self.ratio_errors)

    @property
    def segments(self):
        return sum(self.counts.values())


@dataclass(frozen=True)
class ResistorSizes:
    r1_ohm: float               # target from the table
    r1_segments: int
    res_l_um: float
    fit: devices.LinearFit
    mix: Mix
    rows: tuple

    @property
    def r1_fit_ohm(self):
        return self.r1_segments * self.fit.at(self.res_l_um)

    @property
    def rp_segments(self):
        return self.mix.segments

    @property
    def letter_materials(self):
        """Material of each letter of the rows; dummies are res_xhigh_po."""
        materials = {"A": R1_MATERIAL, "D": R1_MATERIAL}
        for material in self.mix.counts:
            materials[letter_of(material)] = material
        return materials


# SEGMENT GRID

def r1_segment_count(k_step_max):
    """Least number of R1 segments for which one R_P segment moves K by k_step_max or less."""
    for count in range(1, MAX_R1_SEGMENTS + 1):
        if 1 / count <= k_step_max:
            return count
    raise SizingError(f"{k_step_max:g} needs more than {MAX_R1_SEGMENTS} R1 segments", "k_step_max")


def round_to(value, step):
    return math.floor(value / step + 0.5) * step


def letter_of(material):
    return LETTERS[R1_MATERIAL] if material == R1_MATERIAL else LETTERS["second"]


def spread(unit_length, letters):
    """One R_P unit: an R1 segment (A) in the middle and the R_P letters interleaved evenly."""
    slots = [None] * unit_length
    slots[unit_length // 2] = "A"
    free = [index for index, letter in enumerate(slots) if letter is None]
    counts = dict(letters)
    # the rarer material takes evenly spaced slots, the commoner one fills the rest
    order = sorted(counts, key=lambda letter: (counts[letter], letter))
    for letter in order[:-1]:
        count = counts[letter]
        picked = [free[int((index + 0.5) * len(free) / count)] for index in range(count)]
        for index in picked:
            slots[index] = letter
        free = [index for index in free if index not in picked]
    for index in free:
        slots[index] = order[-1]
    return slots


def resistor_rows(r1_segments, counts):
    """Two rows of segments, each with a dummy (D) at both ends.

    The string is r1_segments units, each an R1 segment (A) among an equal share of every
    R_P material (P for res_xhigh_po, S for the second material). The second half of the
    string is the first half reversed, so the rows are point-symmetric and every kind of
    segment has its centroid in the middle of the array."""
    if r1_segments % 2:
        raise SizingError(f"{r1_segments} R1 segments do not split into two rows of equal units",
                          "k_step_max")
    for letter, count in counts.items():
        if count % r1_segments:
            raise SizingError(f"{count} {letter} segments do not share out over "
                              f"{r1_segments} units", "k_step_max")
    share = {letter: count // r1_segments for letter, count in counts.items() if count}
    unit_length = 1 + sum(share.values())
    half = []
    for _ in range(r1_segments // 2):
        half += spread(unit_length, share)
    string = half + half[::-1]
    row_length = len(string) // 2
    return (("D", *string[:row_length], "D"), ("D", *string[row_length:], "D"))


def string_order(rows, letters):
    """Segments of the given letters in the order that the layout chains them: along the
    first row from the left, back along the second from the right."""
    first, second = rows
    visits = [(0, slot) for slot in range(len(first))]
    visits += [(1, slot) for slot in reversed(range(len(second)))]
    return [(row, slot, rows[row][slot]) for row, slot in visits if rows[row][slot] in letters]


# R1

def size_r1(table, fit):
    """R1 target, segment count and segment length from the flat view at tt."""
    target = law.r1_ohm(table["iptat_ua"] * 1e-6, table["temp_c"], table["pnp_ratio"])
    r1_segments = r1_segment_count(table["k_step_max"])
    return target, r1_segments, segment_length(target / r1_segments, fit)


def segment_length(segment_ohm, fit):
    length = round(round_to((segment_ohm - fit.offset) / fit.slope, 0.01), 2)
    if length <= 0:
        raise SizingError(f"gives a segment length of {length:g} um, which is not positive",
                          "iptat_ua")
    return length


def resistor_fit(table, run_dir):
    return devices.resistor_fit(table["temp_c"], table["iptat_ua"] * 1e-6, run_dir)


# R_P MIX OVER BOTH VIEWS

def corner_sweeps(table, length_um, build_dir, pairs=None):
    """Device sweeps of every view and corner, one ngspice run each, on a pool of workers."""
    temps = tuple(sorted(set(law.LAW_TEMPS_C) | {table["temp_c"]}))
    pairs = pairs or views.view_corners()

    def folder(pair):
        view, corner = pair
        return build_dir / f"{view}_{corner.name}"

    def one(pair):
        view, corner = pair
        return devices.corner_sweep(view, corner, temps, length_um, table["iptat_ua"] * 1e-6,
                                    folder(pair))

    return ngspice.run_pool("sweeps", pairs, one, folder)


def evaluate_mix(points, counts, material, vptat_limit):
    """Errors of one R_P string at every view and corner and in the ratio case; None when
    V_PTAT passes vptat_limit anywhere."""
    errors = {}
    highest = 0.0
    for key, corner_points in points.items():
        result = law.string_result(corner_points, counts)
        if result.vptat_max_v > vptat_limit:
            return None
        errors[key] = result.error
        highest = max(highest, result.vptat_max_v)
    ratio_errors = {}
    for key, corner_points in points.items():
        view, corner = key
        if corner != "tt":
            continue
        for sign in (1, -1):
            factors = {material: 1 + sign * RATIO_SPREAD}
            result = law.string_result(corner_points, counts, factors)
            ratio_errors[(view, f"{sign * RATIO_SPREAD * 100:+g} %")] = result.error
    return errors, ratio_errors, highest


def choose_mix(sweeps, r1_segments, table):
    """The second material, the mix and K with the least worst law error over both views and
    every corner. Among mixes within MIX_TOLERANCE_C of the best, the one with the least error
    in the ratio case wins, then the one with fewer segments."""
    points = {(sweep.view, sweep.corner): law.core_points(sweep, r1_segments, table["pnp_ratio"])
              for sweep in sweeps}
    typical = [sweep for sweep in sweeps if (sweep.view, sweep.corner) == ("flat", "tt")]
    if not typical:
        raise SizingError("no flat tt sweep to set K at", "temp_c")
    sizing_point = typical[0].temps_c.index(table["temp_c"])
    r1 = r1_segments * typical[0].resistance(R1_MATERIAL, sizing_point)

    candidates = []
    for material in SECOND_MATERIALS:
        # strings of res_xhigh_po alone are tried with the first material only
        start = 0 if material == SECOND_MATERIALS[0] else r1_segments
        for second in range(start, MAX_RP_SEGMENTS + 1, r1_segments):
            for first in range(0, MAX_RP_SEGMENTS + 1 - second, r1_segments):
                if first + second == 0:
                    continue
                counts = {R1_MATERIAL: first, material: second}
                found = evaluate_mix(points, counts, material, table["vptat_max_v"])
                if found is None:
                    break           # more segments only raise V_PTAT
                errors, ratio_errors, highest = found
                rp = (first * typical[0].resistance(R1_MATERIAL, sizing_point)
                      + second * typical[0].resistance(material, sizing_point))
                candidates.append(Mix(material, counts, rp / r1, errors, ratio_errors, highest))
    if not candidates:
        raise SizingError(f"leaves no R_P string with V_PTAT at or below "
                          f"{table['vptat_max_v']:g} V", "vptat_max_v")
    return pick_mix(candidates)


def pick_mix(candidates):
    best = min(mix.worst[1].error_c for mix in candidates)
    close = [mix for mix in candidates if mix.worst[1].error_c <= best + MIX_TOLERANCE_C]
    return min(close, key=lambda mix: (mix.ratio_worst[1].error_c, mix.segments))


def size_resistors(table, fit, build_dir):
    target, r1_segments, length = size_r1(table, fit)
    sweeps = corner_sweeps(table, length, build_dir / "corners")
    mix = choose_mix(sweeps, r1_segments, table)
    letters = {letter_of(material): count for material, count in mix.counts.items()}
    return ResistorSizes(
        r1_ohm=target,
        r1_segments=r1_segments,
        res_l_um=length,
        fit=fit,
        mix=mix,
        rows=resistor_rows(r1_segments, letters),
    )


# NETLIST STRINGS

def r1_string(subcircuit, source):
    """Segment lengths of the resistor string from VR1 to E2, in order."""
    string = series_string(subcircuit, {devices.RES_MODEL}, "VR1", "E2", "R1", MAX_R1_SEGMENTS,
                           source)
    return [length for _, length in string]


MATERIALS = {model: material for material, (model, _) in devices.RESISTORS.items()}


def rp_string(subcircuit, source):
    """(material, length) of each segment of R_P from VPTAT to VSS, in order."""
    string = series_string(subcircuit, MATERIALS, "VPTAT", "VSS", "R_P", MAX_RP_SEGMENTS,
                           source)
    return [(MATERIALS[instance.model], length) for instance, length in string]
