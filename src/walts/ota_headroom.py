from dataclasses import dataclass

from walts.core_load import PMOS, TEMPS_C, Point
from walts.law import thermal_voltage
from walts.spec import SizingError

PAIR = "nfet_01v8_lvt"
NMOS = "nfet_01v8"
MAX_PAIR_FINGERS = 64           # per side
TAIL_BISECTIONS = 30          # 0.8 V / 2^30, below a nanovolt


# DEVICE LOOK-UPS

@dataclass(frozen=True)
class Bias:
    vgs: float
    vds: float
    gm: float
    gds: float
    cgg: float
    cdg: float                  # drain-gate transcapacitance, negative in saturation
    gm_id: float


def bias_at(tables, device, point, length, width, current, vgs, vds, vsb=0.0):
    def value(variable):
        return tables.lookup(device, point.process, point.temp_c, variable, length, vgs, vds, vsb)

    gm_id = value("gm_id")
    return Bias(vgs, vds, gm_id * current, value("gds_w") * width, value("cgg_w") * width,
                value("cdg_w") * width, gm_id)


def device_bias(tables, device, point, length, width, current, vds, vsb=0.0):
    vgs = tables.vgs_at(device, point.process, point.temp_c, length, current / width, vds, vsb)
    return bias_at(tables, device, point, length, width, current, vgs, vds, vsb)


def diode_bias(tables, device, point, length, width, current):
    vgs = tables.diode_vgs(device, point.process, point.temp_c, length, current / width)
    return bias_at(tables, device, point, length, width, current, vgs, vgs)


def pair_bias(tables, point, sizes, input_v, current, drain_v):
    """The input pair with its source, the tail node, as far above the body as it sits, and
    its drain at drain_v. The tail node V_S solves V_S = input_v - V_GS(V_S) by bisection.

    Where the drain would come nearer to the tail node than the table's least V_DS, the pair
    is out of saturation. It is then read at that least V_DS, and the returned Bias holds the
    V_DS that it was read at. A size that comes to this fails the pair headroom check where
    the input is the highest V_CTAT, and bgr_ota refuses it at the bench's input levels
    (Stage.pair_drain_v)."""
    width = sizes.pair_w_um * sizes.pair_fingers
    least_vds = tables.vds_range[0]

    def bias_at_source(vsb):
        vds = max(drain_v - vsb, least_vds)
        return device_bias(tables, PAIR, point, sizes.pair_l_um, width, current, vds, vsb)

    low, high = 0.0, min(input_v, tables.vsb_range[1])
    if input_v - bias_at_source(low).vgs <= 0:
        return bias_at_source(low), 0.0
    if input_v - bias_at_source(high).vgs > high:
        raise SizingError(f"the input pair's source would sit above {high:g} V, the top of "
                          f"the table's V_SB, at {point.corner}, {point.temp_c:g} C and "
                          f"{input_v:g} V in", "pair_gmid")
    for _ in range(TAIL_BISECTIONS):
        middle = (low + high) / 2
        if input_v - bias_at_source(middle).vgs > middle:
            low = middle
        else:
            high = middle
    vsb = (low + high) / 2
    return bias_at_source(vsb), vsb


def saturation_voltage(gm_id, temp_c):
    """2 / (gm/ID) in strong inversion, never below 4 V_T in weak inversion."""
    return max(2.0 / gm_id, 4.0 * thermal_voltage(temp_c))


@dataclass(frozen=True)
class Stage:
    point: Point
    input_v: float
    tail_a: float
    stage_a: float
    pair: Bias                  # M2, drain on X
    tail_node_v: float
    diode: Bias                 # MB, whose current density the tail and the sink copy
    load: Bias                  # M3, the diode of the mirror load
    mirror: Bias                # M4, drain on X
    output: Bias                # M6
    sink: Bias                  # M7

    @property
    def pair_drain_v(self):
        """V_DS of M2, from X to the tail node, as the circuit sets it."""
        return self.point.vdd - self.output.vgs - self.tail_node_v


def stage_bias(tables, point, sizes, input_v):
    """Every device at its own V_DS. X sits where M6 carries its current with its drain on
    VG, and M2 and M4 have their drains there."""
    units = sizes.bias_units
    tail = point.ibias_a * units["MT"] / units["MB"]
    output_a = point.ibias_a * units["M7"] / units["MB"]
    load_width = sizes.load_w_um * sizes.load_fingers
    output = device_bias(tables, PMOS, point, sizes.load_l_um,
                         sizes.load_w_um * sizes.stage_fingers, output_a, point.vdd - point.vg_v)
    pair, vsb = pair_bias(tables, point, sizes, input_v, tail / 2, point.vdd - output.vgs)
    return Stage(
        point, input_v, tail, output_a, pair, vsb,
        diode=diode_bias(tables, NMOS, point, sizes.bias_l_um, sizes.bias_w_um * units["MB"],
                         point.ibias_a),
        load=diode_bias(tables, PMOS, point, sizes.load_l_um, load_width, tail / 2),
        mirror=device_bias(tables, PMOS, point, sizes.load_l_um, load_width, tail / 2,
                           output.vgs),
        output=output,
        sink=device_bias(tables, NMOS, point, sizes.bias_l_um, sizes.bias_w_um * units["M7"],
                         output_a, point.vg_v),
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
        # the tail copies the bias diode's current density, so its saturation voltage is the
        # diode's, read in saturation whatever the tail node does
        checks.append(tail_headroom(where, low.input_v, low.pair.vgs,
                                    saturation_voltage(low.diode.gm_id, point.temp_c), margin))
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


