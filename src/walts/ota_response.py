import math
from dataclasses import dataclass

import numpy

from walts import WaltsError, ngspice, views
from walts.devices import KIT_PREFIX
from walts.spec import SizingError

FREQUENCIES_HZ = numpy.logspace(-1, 9, 201)         # 20 a decade
MAX_RZ_SEGMENTS = 40
MAX_CC_UNITS = 4
CC_MODEL = KIT_PREFIX + "cap_mim_m3_1"


# SMALL-SIGNAL RESPONSE

@dataclass(frozen=True)
class Response:
    gain_db: float
    ugf_hz: float
    phase_margin_deg: float


def stage_response(stage, rz_ohm, cc_f, frequencies=FREQUENCIES_HZ):
    """Open-loop gain of the two stages with the nulling resistor, the Miller capacitor, the
    mirror pole and the VG load, from the node equations of X, the resistor-capacitor node
    and OUT, solved at every frequency at once."""
    return stage_responses([stage], [rz_ohm], [cc_f], frequencies)[0]


def stage_responses(stages, rz_ohm, cc_f, frequencies=FREQUENCIES_HZ):
    """stage_response of several stages, each with its own resistor and capacitor, solved as
    one array with a row a stage.

    Each transconductance carries its drain-gate transcapacitance, gm + s cdg, a zero in the
    right half plane. At tt, 1.8 V and 27 C that of M6 alone is worth about 3 degrees of
    phase margin."""
    def column(values):
        return numpy.asarray(values, dtype=float)[:, None]

    s = 2j * math.pi * numpy.asarray(frequencies)
    g1 = column([stage.pair.gds + stage.mirror.gds for stage in stages])
    g2 = column([stage.output.gds + stage.sink.gds for stage in stages])
    gz = 1 / column(rz_ohm)
    miller = s * column(cc_f)
    # half the signal reaches X through the mirror, which adds a pole and a zero
    mirror = ((column([stage.mirror.gm for stage in stages])
               + s * column([stage.mirror.cdg for stage in stages]))
              / (column([stage.load.gm for stage in stages])
                 + s * 2 * column([stage.load.cgg for stage in stages])))
    pair = (column([stage.pair.gm for stage in stages])
            + s * column([stage.pair.cdg for stage in stages]))
    current = pair / 2 * (1 + mirror)
    output = (column([stage.output.gm for stage in stages])
              + s * column([stage.output.cdg for stage in stages]))

    shared = gz + miller
    x_x = g1 + s * column([stage.output.cgg for stage in stages]) + gz - gz ** 2 / shared
    x_out = -gz * miller / shared
    out_x = output - miller * gz / shared
    out_out = (g2 + s * (column([stage.point.load_f for stage in stages]) + column(cc_f))
               - miller ** 2 / shared)
    gains = out_x * current / (x_x * out_out - x_out * out_x)

    return measure_responses(frequencies, gains)


def measure_response(frequencies, gains):
    """DC gain, unity-gain frequency and phase margin of a sampled open-loop response that
    starts non-inverting."""
    return measure_responses(frequencies, numpy.asarray(gains)[None, :])[0]


def measure_responses(frequencies, gains):
    """measure_response of every row of gains."""
    frequencies = numpy.asarray(frequencies)
    magnitudes = numpy.abs(gains)
    if not numpy.all(numpy.isfinite(magnitudes)):
        raise WaltsError("the open-loop response holds a value that is not finite")
    for row in range(len(gains)):
        if not gains[row, 0].real > 0:
            raise WaltsError(f"the open-loop gain at {frequencies[0]:g} Hz is not positive "
                             f"({gains[row, 0]:.3g})")
        if not magnitudes[row, 0] > 1:
            raise WaltsError(f"the open-loop gain is {magnitudes[row, 0]:.3g} at "
                             f"{frequencies[0]:g} Hz")
    below = magnitudes < 1
    high = numpy.argmax(below, axis=1)
    rows = numpy.arange(len(gains))
    if not numpy.all(below[rows, high]):
        raise WaltsError(f"the open-loop gain stays above 1 up to {frequencies[-1]:g} Hz")
    low = high - 1

    weight = (numpy.log(magnitudes[rows, low])
              / numpy.log(magnitudes[rows, low] / magnitudes[rows, high]))
    log_low, log_high = numpy.log(frequencies[low]), numpy.log(frequencies[high])
    ugf = numpy.exp(log_low + weight * (log_high - log_low))
    phases = numpy.unwrap(numpy.angle(gains), axis=-1)
    at_ugf = (phases[rows, low] + weight * (phases[rows, high] - phases[rows, low])
              - phases[:, 0])
    gain_db = 20 * numpy.log10(magnitudes[:, 0])
    margin = 180 + numpy.degrees(at_ugf)
    return [Response(float(gain), float(frequency), float(degrees))
            for gain, frequency, degrees in zip(gain_db, ugf, margin)]


# COMPENSATION

def mim_capacitance(sides_um, run_dir, corner=views.LOCKED[0]):
    """Capacitance of one square cap_mim_m3_1 unit of each side, flat view."""
    deck = [f"* cap_mim_m3_1 units against side", *views.model_lines("flat", corner)]
    names = []
    for index, side in enumerate(sides_um):
        deck += [f"v{index} n{index} 0 dc 0 ac 1", f"x{index} n{index} 0 {CC_MODEL} w={side:g} l={side:g}"]
        names.append(f"c{index}")
    deck += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    deck += [f"let c{index} = imag(-i(v{index})) / (2 * pi * 1e6)" for index in range(len(sides_um))]
    deck += [f"print {' '.join(names)}", ".endc", ".end"]
    output = ngspice.run("\n".join(deck) + "\n", run_dir, "mim_units")
    values = ngspice.printed_values(output, names, run_dir / "mim_units.out")
    found = {}
    for index, side in enumerate(sides_um):
        capacitance = values[f"c{index}"]
        if not 0 < capacitance < 1e-11:
            raise WaltsError(f"{run_dir}: a {side:g} um MIM unit reads {capacitance:.3g} F")
        found[side] = capacitance
    return found


@dataclass(frozen=True)
class Compensation:
    cc_side_um: float
    cc_units: int
    cc_f: float
    rz_segments: int
    rz_ohm: float
    worst: tuple                # (Stage, Response) with the least phase margin


def compensated(stage, segments, capacitance):
    """Response of one stage with the resistor and capacitor of its own passive corner."""
    return compensated_all([stage], segments, capacitance)[0]


def compensated_all(stages, segments, capacitance):
    """compensated of every stage, in one array."""
    return stage_responses(stages, [segments * stage.point.segment_ohm for stage in stages],
                           [capacitance * stage.point.mim_scale for stage in stages])


def choose_compensation(stages, units_f, segment_ohm, aim_deg):
    """The least Miller capacitance, in whole MIM units, for which some count of nulling
    resistor segments gives every stage at least aim_deg of phase margin; that count is the
    one with the largest least margin. units_f and segment_ohm are typical values."""
    candidates = sorted((units * capacitance, side, units)
                        for side, capacitance in units_f.items()
                        for units in range(1, MAX_CC_UNITS + 1))
    best = None
    for capacitance, side, units in candidates:
        for segments in range(1, MAX_RZ_SEGMENTS + 1):
            rz = segments * segment_ohm
            responses = list(zip(stages, compensated_all(stages, segments, capacitance)))
            worst = min(responses, key=lambda pair: pair[1].phase_margin_deg)
            margin = worst[1].phase_margin_deg
            if best is None or margin > best.worst[1].phase_margin_deg:
                best = Compensation(side, units, capacitance, segments, rz, worst)
        if best.worst[1].phase_margin_deg >= aim_deg:
            return best
        best = None
    raise SizingError(f"no Miller capacitor up to {MAX_CC_UNITS} MIM units of "
                      f"{max(units_f):g} um reaches {aim_deg:g} degrees", "phase_margin_aim_deg")


