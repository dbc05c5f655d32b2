import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy

from walts import (WaltsError, core_load, gmid, ota_gain, ota_headroom, ota_response,
                   resistors, views)
from walts.cells import Need, Sized
from walts.core_load import PMOS, sweep_key
from walts.devices import KIT_PREFIX, PFET_MODEL, RES_MODEL, RES_W_UM
from walts.files import markdown_table
from walts.layout import read_sizes_file, row, sizes_file
from walts.ota_gain import GAIN_FLOOR_DB
from walts.ota_headroom import MAX_PAIR_FINGERS, NMOS, PAIR
from walts.ota_response import CC_MODEL
from walts.resistors import R1_MATERIAL
from walts.schematic import Sheet, chain, mim, mos, number, resistor, symbol as box_symbol
from walts.spec import SizingError

NAME = "bgr_ota"
SECTIONS = ("bgr_ota", "bgr_core")     # tables read, its own first
NEEDS = (Need("bgr_core", "extracted"),)

PORTS = (                       # name, direction; the order is the subcircuit order
    ("VDDI", "inout"),
    ("VSS", "inout"),
    ("PWRUP", "in"),
    ("IBIAS", "in"),
    ("INP", "in"),
    ("INN", "in"),
    ("OUT", "out"),
)

INPUT_LEVELS_V = (0.49, 0.84)   # V_CTAT at 125 C and at -40 C, the levels of the bench
MAX_BIAS_UNITS = 8
CC_SIDES_UM = tuple(range(10, 31, 2))
MODELS = {"pair": KIT_PREFIX + PAIR, "nmos": KIT_PREFIX + NMOS, "pmos": PFET_MODEL,
          "cc": CC_MODEL}
FIGURES = Path("build/walts/size/bgr_ota.json")   # what walts size predicts, for walts predict
POINT_FIGURES = ("gain_db", "ugf_hz", "phase_margin_deg")
SIGNOFF = Path("signoff/tempsens.toml")
GAIN_ROW = "bgr_ota_gain"


# SIZES

@dataclass(frozen=True)
class OtaSizes:
    pair_w_um: float            # one finger
    pair_l_um: float
    pair_fingers: int           # per side
    bias_w_um: float
    bias_l_um: float
    bias_units: dict            # MB, MT, M7 -> fingers
    load_w_um: float
    load_l_um: float
    load_fingers: int           # M3 and M4 each
    stage_fingers: int          # M6
    switch_w_um: float
    switch_l_um: float
    rz_segments: int
    rz_l_um: float
    rz_ohm: float               # flat view, tt, at the sizing temperature
    cc_side_um: float
    cc_units: int
    cc_f: float

    @property
    def pair_row(self):
        return centroid_row(("M1", "M2"), self.pair_fingers)

    @property
    def bias_row(self):
        return bias_row(self.bias_units)

    @property
    def load_row(self):
        return load_row(self.load_fingers, self.stage_fingers)


def centroid_row(pair, fingers, key="pair_gmid"):
    """ABBA repeats with a dummy at each end; both devices have their centroid in the middle."""
    if fingers < 2 or fingers % 2:
        raise SizingError(f"{fingers} fingers a side do not form ABBA groups", key)
    first, second = pair
    row = []
    for _ in range(fingers // 2):
        row += [first, second, second, first]
    return ("DUMMY", *row, "DUMMY")


def bias_row(units):
    """A row that reads the same both ways, so every device has its centroid in the middle:
    half of each device's fingers on each side, an odd finger in the middle."""
    odd = [name for name in ("M7", "MB", "MT") if units[name] % 2]
    if len(odd) > 1:
        raise SizingError(f"{' and '.join(odd)} both have an odd finger count, which no "
                          "symmetric row holds", "tail_ua")
    half = []
    for name in ("M7", "MB", "MT"):
        half += [name] * (units[name] // 2)
    return ("DUMMY", *half, *odd, *reversed(half), "DUMMY")


def load_row(load_fingers, stage_fingers):
    if stage_fingers % 2:
        raise SizingError(f"{stage_fingers} output-stage fingers do not split evenly", "stage2_ua")
    core = list(centroid_row(("M3", "M4"), load_fingers, "load_fingers")[1:-1])
    half = ["M6"] * (stage_fingers // 2)
    return ("DUMMY", *half, *core, *half, "DUMMY")


def bias_units(table):
    """Fingers of the bias diode, tail and sink, in whole units of one finger each."""
    tail = table["tail_ua"] / table["iptat_ua"]
    stage = table["stage2_ua"] / table["iptat_ua"]
    for diode in range(1, MAX_BIAS_UNITS + 1):
        counts = (tail * diode, stage * diode)
        if all(abs(count - round(count)) < 1e-6 and round(count) >= 1 for count in counts):
            return {"MB": diode, "MT": round(counts[0]), "M7": round(counts[1])}
    raise SizingError(f"tail_ua and stage2_ua are no whole multiples of iptat_ua / n for n up to "
                      f"{MAX_BIAS_UNITS}", "tail_ua")


# SIZING

@dataclass(frozen=True)
class OtaDesign:
    sizes: OtaSizes
    points: tuple
    checks: tuple               # Headroom of the accepted size
    responses: tuple            # (Stage, Response) at every point and input level
    least_gain_db: float
    floor_error_c: float        # finite-gain error at GAIN_FLOOR_DB


def density_at_gmid(tables, device, length, gm_id, key, temp_c=27.0):
    """Current density at tt where gm/ID falls to gm_id, searched down from full drive.

    The drain is read at the gate, as in a diode, so the search stops at the table's least
    V_DS. Every device that is sized here runs in saturation, where gm/ID hardly follows
    V_DS."""
    previous = None
    for vgs in numpy.arange(1.8, tables.vds_range[0], -0.005):
        value = tables.lookup(device, "tt", temp_c, "gm_id", length, vgs, vgs)
        if value >= gm_id:
            if previous is None:
                raise SizingError(f"{gm_id:g} /V is below the gm/ID of {device} at full drive",
                                  key)
            weight = (gm_id - previous[1]) / (value - previous[1])
            at = previous[0] + weight * (vgs - previous[0])
            return tables.lookup(device, "tt", temp_c, "id_w", length, at, at)
        previous = (vgs, value)
    raise SizingError(f"{gm_id:g} /V is above the gm/ID that {device} reaches", key)


def finger_width(current, fingers, density, key):
    width = round(current / fingers / density, 2)
    if width < 0.42:
        raise SizingError(f"gives a finger width of {width:g} um, below 0.42 um", key)
    return width


def whole(value, what, key):
    if abs(value - round(value)) > 1e-6 or round(value) < 1:
        raise SizingError(f"gives {value:g} {what}, not a whole number", key)
    return round(value)


def check_table(table, core_table):
    """Checks that need no sweep, so that bad input fails before any ngspice run."""
    if table["phase_margin_aim_deg"] < table["phase_margin_deg"]:
        raise SizingError(f"{table['phase_margin_aim_deg']:g} degrees is below the "
                          f"{table['phase_margin_deg']:g} degrees that the OTA must hold",
                          "phase_margin_aim_deg")
    units = bias_units({**table, "iptat_ua": core_table["iptat_ua"]})
    bias_row(units)
    load_row(table["load_fingers"], output_fingers(table["load_fingers"], units))


def output_fingers(load_fingers, units):
    """Fingers of M6, at the current density of the mirror load."""
    return whole(load_fingers * units["M7"] / (units["MT"] / 2), "output-stage fingers",
                 "stage2_ua")


def size(table, core_table, load, corners, build_dir):
    """Sizes of bgr_ota from the [bgr_ota] table, for the extracted bgr_core load."""
    check_table(table, core_table)

    tables = gmid.build(build_dir)
    run_dir = build_dir / "size" / "bgr_ota"
    sweeps = resistors.corner_sweeps(core_table, load.res_l_um, run_dir / "corners",
                                    [("flat", corner) for corner in views.LOCKED])
    by_corner = core_load.core_points(sweeps, load, core_table["pnp_ratio"])
    temp = core_table["temp_c"]
    ibias = core_table["iptat_ua"] * 1e-6
    typical = {point.temp_c: point for point in by_corner[sweep_key(views.LOCKED[0])]}
    segment_ohm = typical[temp].segments[R1_MATERIAL][0]
    mim = ota_response.mim_capacitance(CC_SIDES_UM, run_dir / "mim")
    largest = CC_SIDES_UM[-1]
    scales = {corner.passives: ota_response.mim_capacitance((largest,),
                                                            run_dir / f"mim_{corner.name}",
                                                            corner)[largest] / mim[largest]
              for corner in views.LOCKED if corner.passives != "typical"}
    points = core_load.operating_points(tables, by_corner, corners, load, scales)

    # currents and unit widths at the sizing temperature
    units = bias_units({**table, "iptat_ua": core_table["iptat_ua"]})
    tail = ibias * units["MT"] / units["MB"]
    bias_w = finger_width(ibias, units["MB"],
                          density_at_gmid(tables, NMOS, table["bias_l_um"], table["bias_gmid"],
                                          "bias_gmid", temp), "bias_gmid")
    load_w = finger_width(tail / 2, table["load_fingers"],
                          density_at_gmid(tables, PMOS, table["load_l_um"], table["load_gmid"],
                                          "load_gmid", temp), "load_gmid")
    stage_fingers = output_fingers(table["load_fingers"], units)
    pair_density = density_at_gmid(tables, PAIR, table["pair_l_um"], table["pair_gmid"],
                                   "pair_gmid", temp)
    first = math.ceil(tail / 2 / (pair_density * gmid.FINGER_W_UM))
    first += first % 2

    def sized(fingers, compensation=None):
        return OtaSizes(
            pair_w_um=gmid.FINGER_W_UM, pair_l_um=table["pair_l_um"], pair_fingers=fingers,
            bias_w_um=bias_w, bias_l_um=table["bias_l_um"], bias_units=units,
            load_w_um=load_w, load_l_um=table["load_l_um"], load_fingers=table["load_fingers"],
            stage_fingers=stage_fingers,
            switch_w_um=table["switch_w_um"], switch_l_um=table["switch_l_um"],
            rz_segments=compensation.rz_segments if compensation else 1,
            rz_l_um=load.res_l_um,
            rz_ohm=compensation.rz_ohm if compensation else segment_ohm,
            cc_side_um=compensation.cc_side_um if compensation else CC_SIDES_UM[0],
            cc_units=compensation.cc_units if compensation else 1,
            cc_f=compensation.cc_f if compensation else mim[CC_SIDES_UM[0]])

    # input pair: fingers are added until every headroom check holds
    for fingers in range(first, MAX_PAIR_FINGERS + 1, 2):
        checks = ota_headroom.headroom_checks(tables, points, sized(fingers), table["headroom_v"])
        if all(check.passed for check in checks):
            break
    else:
        raise ota_headroom.headroom_failure(checks)

    stages = [ota_headroom.stage_bias(tables, point, sized(fingers), level)
              for point in points for level in INPUT_LEVELS_V]
    for stage in stages:
        if stage.pair_drain_v < tables.vds_range[0]:
            raise SizingError(f"the input pair has {stage.pair_drain_v:.3f} V across it at "
                              f"{stage.point.corner}, {stage.point.temp_c:g} C and "
                              f"{stage.input_v:g} V in, out of saturation", "pair_gmid")
    compensation = ota_response.choose_compensation(stages, mim, segment_ohm, table["phase_margin_aim_deg"])
    sizes = sized(fingers, compensation)
    responses = tuple((stage, ota_response.compensated(stage, sizes.rz_segments, sizes.cc_f))
                      for stage in stages)

    corners_law = []
    for corner, vdd in corners:
        own = [point for point in points if point.corner == corner.name]
        vg = ota_gain.quadratic([point.temp_c for point in own], [point.vg_v for point in own])
        corners_law.append((ota_gain.law_points(by_corner[sweep_key(corner)], load), vg, vdd))
    least, floor_error = ota_gain.least_gain_db(table["gain_budget_c"], corners_law)

    return OtaDesign(sizes, tuple(points), tuple(checks), responses, least, floor_error)


# REPORT

def summary(design, table, source, load_source):
    sizes = design.sizes
    units = sizes.bias_units
    rows = [
        ("Input pair", f"{sizes.pair_fingers} + {sizes.pair_fingers} fingers of {PAIR}, "
                       f"W = {sizes.pair_w_um:g} um, L = {sizes.pair_l_um:g} um, with dummies"),
        ("NMOS mirror", f"{NMOS}, W = {sizes.bias_w_um:g} um, L = {sizes.bias_l_um:g} um a finger: "
                        f"diode {units['MB']}, tail {units['MT']}, output sink {units['M7']}"),
        ("PMOS", f"{PMOS}, W = {sizes.load_w_um:g} um, L = {sizes.load_l_um:g} um a finger: "
                 f"load {sizes.load_fingers} + {sizes.load_fingers}, output {sizes.stage_fingers}"),
        ("Power-down", f"switches and inverter W = {sizes.switch_w_um:g} um, "
                       f"L = {sizes.switch_l_um:g} um"),
        ("Nulling resistor", f"{sizes.rz_segments} segments of res_xhigh_po, L = "
                             f"{sizes.rz_l_um:g} um, {sizes.rz_ohm / 1e3:.1f} kOhm"),
        ("Miller capacitor", f"{sizes.cc_units} x cap_mim_m3_1 {sizes.cc_side_um:g} x "
                             f"{sizes.cc_side_um:g} um, {sizes.cc_f * 1e12:.3f} pF"),
    ]
    lines = [f"# bgr_ota sizes from {source}, load from {load_source}", ""]
    lines += markdown_table(("Part", "Size"), rows)

    headroom = []
    for name in ("tail", "pair", "output low", "output high"):
        check = ota_headroom.worst_check(design.checks, name)
        headroom.append((name, check.where, f"{check.available_v:.3f} V",
                         f"{check.needed_v:.3f} V"))
    lines += ["", "## Headroom (least spare of each check)", ""]
    lines += markdown_table(("Check", "Where", "Available", "Needed"), headroom)

    loop = []
    for label, attribute, unit, scale in (("DC gain", "gain_db", "dB", 1),
                                          ("Unity-gain frequency", "ugf_hz", "kHz", 1e-3),
                                          ("Phase margin", "phase_margin_deg", "deg", 1)):
        stage, response = min(design.responses, key=lambda pair: getattr(pair[1], attribute))
        loop.append((label, f"{getattr(response, attribute) * scale:.1f} {unit}",
                     f"{stage.point.corner}, {stage.point.temp_c:g} C, input "
                     f"{stage.input_v:g} V"))
    lines += ["", "## Predicted open loop with the VG load", ""]
    lines += markdown_table(("Figure", "Least", "Where"), loop)
    loads = [point.load_f for point in design.points]
    lines += ["", f"VG load {min(loads) * 1e12:.2f} to {max(loads) * 1e12:.2f} pF over the "
                  f"corners. Least DC gain from the {table['gain_budget_c']:g} C finite-gain "
                  f"budget: {design.least_gain_db:.1f} dB ({design.floor_error_c:.3f} C at "
                  f"{GAIN_FLOOR_DB:g} dB, never below {GAIN_FLOOR_DB:g} dB)."]
    return "\n".join(lines) + "\n"


def figures(design):
    """Figures that tests, the prediction check and walts ota-corners read back."""
    return {
        "least_gain_db": design.least_gain_db,
        "floor_error_c": design.floor_error_c,
        "points": [{"corner": stage.point.corner, "temp_c": stage.point.temp_c,
                    "input_v": stage.input_v, "gain_db": response.gain_db,
                    "ugf_hz": response.ugf_hz, "phase_margin_deg": response.phase_margin_deg}
                   for stage, response in design.responses],
    }


def read_points(path):
    """{(corner, temp_c, input_v): {figure: value}} of every point in a figures file."""
    try:
        entries = json.loads(path.read_text())["points"]
    except OSError:
        raise WaltsError(f"{path}: no bgr_ota figures (run walts size --cell bgr_ota first)") from None
    except json.JSONDecodeError as error:
        raise WaltsError(f"{path}:{error.lineno}: garbled bgr_ota figures ({error.msg})") from None
    except (KeyError, TypeError):
        raise WaltsError(f"{path}: no per-point figures (run walts size --cell bgr_ota)") from None
    found = {}
    for index, entry in enumerate(entries if isinstance(entries, list) else [None]):
        try:
            key = (str(entry["corner"]), float(entry["temp_c"]), float(entry["input_v"]))
            values = {name: entry[name] for name in POINT_FIGURES}
        except (KeyError, TypeError, ValueError):
            raise WaltsError(f"{path}: point {index + 1} is garbled") from None
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                   and math.isfinite(value) for value in values.values()):
            raise WaltsError(f"{path}: point {index + 1} holds a figure that is no number")
        if key in found:
            raise WaltsError(f"{path}: point {index + 1} repeats {key[0]}, {key[1]:g} C, "
                             f"{key[2]:g} V")
        found[key] = {name: float(value) for name, value in values.items()}
    return found


# CELL

def check_gain_row(path, least_db):
    """The sign-off row of the OTA gain must hold at least the gain that the sizing derives."""
    try:
        rows = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WaltsError(f"{path}: cannot read the sign-off rows: {error}") from None
    found = [row for row in rows if row.get("name") == GAIN_ROW]
    if len(found) != 1 or not isinstance(found[0].get("min"), (int, float)):
        raise WaltsError(f"{path}: no single row {GAIN_ROW} with a min")
    if found[0]["min"] < least_db - 0.05:
        raise WaltsError(f"{path}: row {GAIN_ROW} holds the gain to {found[0]['min']:g} dB, below "
                         f"the {least_db:.1f} dB that the sizing derives")


def check(tables):
    check_table(tables[NAME], tables["bgr_core"])


def size_cell(job):
    table = job.tables[NAME]
    path, text = job.netlists["bgr_core"]
    load = core_load.read_core(text, path)
    design = size(table, job.tables["bgr_core"], load, job.corners(), job.build_dir)
    check_gain_row(job.root / SIGNOFF, design.least_gain_db)
    return Sized(design, drawing(design.sizes),
                 summary(design, table, job.source, job.relative(path)),
                 {FIGURES: json.dumps(figures(design), indent=1) + "\n"})


# GENERATED FILES

# drain, gate and source of each finger of the three rows; bodies are VSS or VDDI
NETS = {
    "M1": ("Y", "INN", "TAIL"),
    "M2": ("X", "INP", "TAIL"),
    "MB": ("IBIAS", "IBIAS", "VSS"),
    "MT": ("TAIL", "IBIAS", "VSS"),
    "M7": ("OUT", "IBIAS", "VSS"),
    "M3": ("Y", "Y", "VDDI"),
    "M4": ("X", "Y", "VDDI"),
    "M6": ("OUT", "X", "VDDI"),
}

# power-down switches and the PWRUP inverter: name, drain, gate, source
SWITCHES = (
    ("MPX", "X", "PWRUP", "VDDI"),
    ("MPY", "Y", "PWRUP", "VDDI"),
    ("MPT", "TAIL", "PWRUP", "VDDI"),
    ("MPO", "OUT", "PWRUP", "VDDI"),
    ("MNB", "IBIAS", "PWRUPB", "VSS"),
    ("MIP", "PWRUPB", "PWRUP", "VDDI"),
    ("MIN", "PWRUPB", "PWRUP", "VSS"),
)


@dataclass(frozen=True)
class Drawing:
    """What the schematic, the symbol and the layout sizes hold."""
    models: dict                # pair, nmos, pmos and cc -> kit model
    pair_w_um: float
    pair_l_um: float
    pair_row: tuple
    bias_w_um: float
    bias_l_um: float
    bias_row: tuple
    load_w_um: float
    load_l_um: float
    load_row: tuple
    switch_w_um: float
    switch_l_um: float
    rz_l_um: float
    rz_segments: int
    cc_side_um: float
    cc_units: int


def drawing(sizes):
    return Drawing(
        models=MODELS, pair_w_um=sizes.pair_w_um, pair_l_um=sizes.pair_l_um,
        pair_row=sizes.pair_row, bias_w_um=sizes.bias_w_um, bias_l_um=sizes.bias_l_um,
        bias_row=sizes.bias_row, load_w_um=sizes.load_w_um, load_l_um=sizes.load_l_um,
        load_row=sizes.load_row, switch_w_um=sizes.switch_w_um, switch_l_um=sizes.switch_l_um,
        rz_l_um=sizes.rz_l_um, rz_segments=sizes.rz_segments, cc_side_um=sizes.cc_side_um,
        cc_units=sizes.cc_units)


def schematic(drawing, source):
    sheet = Sheet(source, PORTS)
    models = drawing.models

    # FINGER ROWS
    # One instance per finger, numbered along each row of the layout.
    lines = (
        (drawing.pair_row, models["pair"], drawing.pair_w_um, drawing.pair_l_um, "VSS", "MDN"),
        (drawing.bias_row, models["nmos"], drawing.bias_w_um, drawing.bias_l_um, "VSS", "MDB"),
        (drawing.load_row, models["pmos"], drawing.load_w_um, drawing.load_l_um, "VDDI", "MDP"),
    )
    counts = {}
    for line_index, (line, model, width, length, body, dummy) in enumerate(lines):
        for slot, device in enumerate(line):
            prefix = dummy if device == "DUMMY" else device
            counts[prefix] = counts.get(prefix, 0) + 1
            nets = (body, body, body) if device == "DUMMY" else NETS[device]
            mos(sheet, model, f"{prefix}_{counts[prefix]}", 200 * slot, 200 * line_index,
                width, length, (*nets, body))

    # POWER-DOWN
    for index, (name, drain, gate, source_net) in enumerate(SWITCHES):
        model = models["pmos"] if source_net == "VDDI" else models["nmos"]
        mos(sheet, model, name, 200 * index, 700, drawing.switch_w_um, drawing.switch_l_um,
            (drain, gate, source_net, source_net))

    # COMPENSATION
    for index, (top, bottom) in enumerate(chain("X", "CZ", "RZ", drawing.rz_segments)):
        resistor(sheet, f"RZ_{index + 1}", "res_xhigh_po", 140 * index, 1000, drawing.rz_l_um,
                 top, bottom)
    for index in range(drawing.cc_units):
        mim(sheet, f"CC_{index + 1}", 200 * index, 1300, drawing.cc_side_um, "CZ", "OUT")

    return sheet.render()


def symbol(source):
    return box_symbol(PORTS, source)


def sizes_tcl(drawing, source):
    models = drawing.models
    values = (
        ("pair_model", models["pair"]),
        ("pair_w", number(drawing.pair_w_um)),
        ("pair_l", number(drawing.pair_l_um)),
        ("pair_row", row(drawing.pair_row)),
        ("nmos_model", models["nmos"]),
        ("bias_w", number(drawing.bias_w_um)),
        ("bias_l", number(drawing.bias_l_um)),
        ("bias_row", row(drawing.bias_row)),
        ("pmos_model", models["pmos"]),
        ("load_w", number(drawing.load_w_um)),
        ("load_l", number(drawing.load_l_um)),
        ("load_row", row(drawing.load_row)),
        ("switch_w", number(drawing.switch_w_um)),
        ("switch_l", number(drawing.switch_l_um)),
        ("rz_model", RES_MODEL),
        ("rz_w", number(RES_W_UM)),
        ("rz_l", number(drawing.rz_l_um)),
        ("rz_segments", str(drawing.rz_segments)),
        ("cc_model", models["cc"]),
        ("cc_w", number(drawing.cc_side_um)),
        ("cc_l", number(drawing.cc_side_um)),
        ("cc_units", str(drawing.cc_units)),
    )
    return sizes_file(NAME, values, source)


def read_sizes(text, path):
    """(source table, Drawing) of a sizes file that sizes_tcl wrote."""
    source, settings = read_sizes_file(text, NAME, path)
    if settings.number("cc_w") != settings.number("cc_l"):
        raise settings.error("cc_l", "differs from cc_w, where the units are square")
    return source, Drawing(
        models={key: settings.text(f"{key}_model") for key in ("pair", "nmos", "pmos", "cc")},
        pair_w_um=settings.number("pair_w"), pair_l_um=settings.number("pair_l"),
        pair_row=tuple(settings.words("pair_row")),
        bias_w_um=settings.number("bias_w"), bias_l_um=settings.number("bias_l"),
        bias_row=tuple(settings.words("bias_row")),
        load_w_um=settings.number("load_w"), load_l_um=settings.number("load_l"),
        load_row=tuple(settings.words("load_row")),
        switch_w_um=settings.number("switch_w"), switch_l_um=settings.number("switch_l"),
        rz_l_um=settings.number("rz_l"), rz_segments=settings.whole("rz_segments"),
        cc_side_um=settings.number("cc_w"), cc_units=settings.whole("cc_units"))
