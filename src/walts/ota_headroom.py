from dataclasses import dataclass

from walts.core_load import PMOS, TEMPS_C, Point
from walts.law import thermal_voltage
from walts.spec import SizingError

PAIR = "nfet_01v8_lvt"
NMOS = "nfet_01v8"
MAX_PAIR_FINGERS = 64           # per side
VSB_ITERATIONS = 8


# DEVICE LOOK-UPS

@dataclass(frozen=True)
class Bias:
    vgs: float
    gm: float
    gds: float
    cgg: float
    gm_id: float


def device_bias(tables, device, point, length, width, current, vsb=0.0):
    vgs = tables.vgs_at(device, point.process, point.temp_c, length, current / width, vsb)

    def value(variable):
        return tables.lookup(device, point.process, point.temp_c, variable, length, vgs, vsb)

    gm_id = value("gm_id")
    return Bias(vgs, gm_id * current, value("gds_w") * width, value("cgg_w") * width, gm_id)


def pair_bias(tables, point, sizes, input_v, current):
    """The input pair with its source (the tail node) as high above the body as it sits."""
    width = sizes.pair_w_um * sizes.pair_fingers
    vsb = 0.0
    for _ in range(VSB_ITERATIONS):
        bias = device_bias(tables, PAIR, point, sizes.pair_l_um, width, current, vsb)
        vsb = max(0.0, input_v - bias.vgs)
    return bias, vsb


def saturation_voltage(gm_id, temp_c):
    """2 / (gm/ID) in strong inversion, never below 4 V_T in weak inversion."""
    return max(2.0 / gm_id, 4.0 * thermal_voltage(temp_c))


@dataclass(frozen=True)
class Stage:
    point: Point
    input_v: float
    tail_a: float
    stage_a: float
    pair: Bias
    tail_node_v: float
    tail: Bias
    load: Bias
    output: Bias
    sink: Bias


def stage_bias(tables, point, sizes, input_v):
    units = sizes.bias_units
    tail = point.ibias_a * units["MT"] / units["MB"]
    output = point.ibias_a * units["M7"] / units["MB"]
    pair, vsb = pair_bias(tables, point, sizes, input_v, tail / 2)
    load_width = sizes.load_w_um * sizes.load_fingers
    return Stage(
        point, input_v, tail, output, pair, vsb,
        tail=device_bias(tables, NMOS, point, sizes.bias_l_um, sizes.bias_w_um * units["MT"], tail),
        load=device_bias(tables, PMOS, point, sizes.load_l_um, load_width, tail / 2),
        output=device_bias(tables, PMOS, point, sizes.load_l_um,
                           sizes.load_w_um * sizes.stage_fingers, output),
        sink=device_bias(tables, NMOS, point, sizes.bias_l_um, sizes.bias_w_um * units["M7"],
                         output),
    )


# HEADROOM (design review R4 and R14)

@dataclass(frozen=True)
class Headroom:
    name: str
    where: str
    available_v: float
    needed_v: float

    @property
    def passed(self):
        return self.available_v >= self.needed_v

    @property
    def spare_v(self):
        return self.available_v - self.needed_v


def tail_headroom(where, input_v, pair_vgs, tail_vdsat, margin):
    """The tail device under the input pair at the lowest input level."""
    return Headroom("tail", where, input_v - pair_vgs, tail_vdsat + margin)


def pair_headroom(where, vdd, load_vsg, input_v, pair_vgs, pair_vdsat, margin):
    """The input pair under its load at the highest input level."""
    return Headroom("pair", where, (vdd - load_vsg) - (input_v - pair_vgs), pair_vdsat + margin)


def output_low_headroom(where, vg_low, sink_vdsat, margin):
    """The output sink at the lowest VG."""
    return Headroom("output low", where, vg_low, sink_vdsat + margin)


def output_high_headroom(where, vdd, vg_high, stage_vdsat, margin):
    """The output device at the highest VG."""
    return Headroom("output high", where, vdd - vg_high, stage_vdsat + margin)


def headroom_checks(tables, points, sizes, margin):
    """Every headroom check at every locked corner and temperature.

    The input pair is judged at the lowest V_CTAT that any corner has at that temperature,
    with its own corner's V_GS, and at the highest V_CTAT for its drain."""
    lowest = {temp: min(point.vctat_v for point in points if point.temp_c == temp)
              for temp in TEMPS_C}
    highest = {temp: max(point.vctat_v for point in points if point.temp_c == temp)
               for temp in TEMPS_C}
    checks = []
    for point in points:
        where = f"{point.corner}, {point.temp_c:g} C"
        low = stage_bias(tables, point, sizes, lowest[point.temp_c])
        high = stage_bias(tables, point, sizes, highest[point.temp_c])
        checks.append(tail_headroom(where, low.input_v, low.pair.vgs,
                                    saturation_voltage(low.tail.gm_id, point.temp_c), margin))
        checks.append(pair_headroom(where, point.vdd, high.load.vgs, high.input_v, high.pair.vgs,
                                    saturation_voltage(high.pair.gm_id, point.temp_c), margin))
        checks.append(output_low_headroom(where, point.vg_v,
                                          saturation_voltage(low.sink.gm_id, point.temp_c), margin))
        checks.append(output_high_headroom(where, point.vdd, point.vg_v,
                                           saturation_voltage(low.output.gm_id, point.temp_c),
                                           margin))
    return checks


def headroom_failure(checks):
    """The error that names the check with the least spare, the one furthest from passing."""
    failed = min(checks, key=lambda check: check.spare_v)
    return SizingError(f"no input pair up to {MAX_PAIR_FINGERS} fingers a side passes the "
                       f"{failed.name} headroom at {failed.where} ({failed.available_v:.3f} V "
                       f"for {failed.needed_v:.3f} V)", "headroom_v")


def worst_check(checks, name):
    return min((check for check in checks if check.name == name), key=lambda check: check.spare_v)


