import math
from dataclasses import dataclass

from walts import devices, resistors
from walts.cells import Sized
from walts.devices import PFET_MODEL, PNP_MODEL, RES_W_UM, RESISTORS
from walts.files import markdown_table
from walts.layout import read_sizes_file, row, rows, sizes_file
from walts.resistors import round_to, string_order
from walts.schematic import Sheet, chain, number, pfet, pnp, resistor, symbol as box_symbol
from walts.spec import SizingError

NAME = "bgr_core"
SECTIONS = ("bgr_core",)     # tables read, its own first
NEEDS = ()

PORTS = (                       # name, direction; the order is the subcircuit order
    ("VDDI", "inout"),
    ("VSS", "inout"),
    ("PWRUP", "in"),
    ("VG", "in"),
    ("VCTAT", "out"),
    ("VR1", "out"),
    ("VPTAT", "out"),
    ("ITA", "out"),
    ("ITB", "out"),
    ("IBIAS", "out"),
)

MIN_MIRROR_W_UM = 0.5

# Mirror branches in the pairs that are interleaved; the second row swaps each pair.
MIRROR_PAIRS = (("VCTAT", "VR1"), ("ITA", "ITB"), ("VPTAT", "IBIAS"))
MIRROR_NAMES = {"VCTAT": "MA", "VR1": "MB", "ITA": "MTA", "ITB": "MTB",
                "VPTAT": "MP", "IBIAS": "MBIAS", "DUMMY": "MD"}


@dataclass(frozen=True)
class BgrCoreSizes:
    resistors: resistors.ResistorSizes
    pnp_grid: tuple
    mirror_w_um: float          # one finger
    mirror_l_um: float
    mirror_fingers: int         # per branch
    mirror_rows: tuple
    mirror_density_ua_per_um: float
    pullup_w_um: float
    pullup_l_um: float


@dataclass(frozen=True)
class Drawing:
    """What the schematic, the symbol and the layout sizes hold."""
    pnp_grid: tuple
    res_materials: dict         # letter of the resistor rows -> material
    res_l_um: float
    r1_segments: int
    rp_segments: int
    res_rows: tuple
    mirror_w_um: float
    mirror_l_um: float
    mirror_fingers: int
    mirror_rows: tuple
    pullup_w_um: float
    pullup_l_um: float


# SIZES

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

def mirror_width(current_a, density_a_per_um, fingers):
    """Width of one finger, so that the fingers of a branch carry current_a together."""
    width = round(round_to(current_a / density_a_per_um / fingers, 0.5), 1)
    if width < MIN_MIRROR_W_UM:
        raise SizingError(f"gives a mirror finger width of {width:g} um, below "
                          f"{MIN_MIRROR_W_UM:g} um (raise iptat_ua or lower mirror_vov_v)",
                          "iptat_ua")
    return width


def mirror_rows(fingers):
    """Two rows of mirror fingers with a dummy at both ends. Each row is symmetric about its
    middle, and the second row swaps the branches of every pair, so each pair is interleaved
    and every branch has its centroid in the middle of the block."""
    if fingers % 4:
        raise SizingError(f"{fingers} fingers do not fill two symmetric rows (use a multiple of 4)",
                          "mirror_fingers")
    rows = []
    for swap in (False, True):
        half = []
        for repeat in range(fingers // 4):
            flip = swap != bool(repeat % 2)
            for first, second in MIRROR_PAIRS:
                half += [second, first] if flip else [first, second]
        rows.append(("DUMMY", *half, *reversed(half), "DUMMY"))
    return tuple(rows)


def check_table(table):
    """Checks that need no sweep, so that bad input fails before any ngspice run."""
    pnp_grid(table["pnp_ratio"])
    r1_segments = resistors.r1_segment_count(table["k_step_max"])
    if r1_segments % 2:
        raise SizingError(f"gives {r1_segments} R1 segments, which do not split into two rows "
                          "(an even count is needed)", "k_step_max")
    mirror_rows(table["mirror_fingers"])


def check(tables):
    check_table(tables[NAME])


def size(table, build_dir):
    """Every size of bgr_core from the [bgr_core] table; runs its own sweeps under build_dir."""
    check_table(table)
    grid = pnp_grid(table["pnp_ratio"])

    fit = resistors.resistor_fit(table, build_dir / "res_segment")
    strings = resistors.size_resistors(table, fit, build_dir)

    vsg, density = devices.pfet_sweep(table["temp_c"], table["mirror_l_um"],
                                      build_dir / "pfet_mirror")
    try:
        mirror_density = devices.density_at_vov(vsg, density, table["mirror_vov_v"])
    except devices.SimulationError as error:
        raise SizingError(str(error), "mirror_vov_v") from None
    fingers = table["mirror_fingers"]
    mirror_w = mirror_width(table["iptat_ua"] * 1e-6, mirror_density, fingers)

    return BgrCoreSizes(
        resistors=strings,
        pnp_grid=grid,
        mirror_w_um=mirror_w,
        mirror_l_um=table["mirror_l_um"],
        mirror_fingers=fingers,
        mirror_rows=mirror_rows(fingers),
        mirror_density_ua_per_um=mirror_density * 1e6,
        pullup_w_um=table["pullup_w_um"],
        pullup_l_um=table["pullup_l_um"],
    )




def size_cell(job):
    table = job.tables[NAME]
    sizes = size(table, job.build_dir / "size" / NAME)
    return Sized(sizes, drawing(sizes), summary(table, sizes, job.source))


# GENERATED FILES

def drawing(sizes):
    strings = sizes.resistors
    return Drawing(
        pnp_grid=sizes.pnp_grid, res_materials=strings.letter_materials,
        res_l_um=strings.res_l_um, r1_segments=strings.r1_segments,
        rp_segments=strings.rp_segments, res_rows=strings.rows,
        mirror_w_um=sizes.mirror_w_um, mirror_l_um=sizes.mirror_l_um,
        mirror_fingers=sizes.mirror_fingers, mirror_rows=sizes.mirror_rows,
        pullup_w_um=sizes.pullup_w_um, pullup_l_um=sizes.pullup_l_um)


def schematic(drawing, source):
    sheet = Sheet(source, PORTS)

    # PNP PAIR
    q2_units = drawing.pnp_grid.count("Q2")
    pnp(sheet, "Q1", 0, -200, "VCTAT")
    for index in range(q2_units):
        pnp(sheet, f"Q2_{index + 1}", 160 * (index + 1), -200, "E2")

    # RESISTOR STRINGS
    # Both strings are chained in the order of the layout, so that the materials of R_P
    # follow each other in the same order in both.
    materials = drawing.res_materials
    segments = []
    for prefix, letters, top, bottom in (("R1", "A", "VR1", "E2"), ("RP", "PS", "VPTAT", "VSS")):
        order = string_order(drawing.res_rows, letters)
        for index, ((net_top, net_bottom), (_, _, letter)) in enumerate(
                zip(chain(top, bottom, prefix, len(order)), order, strict=True)):
            segments.append((f"{prefix}_{index + 1}", materials[letter], net_top, net_bottom))
    dummies = sum(line.count("D") for line in drawing.res_rows)
    for index in range(dummies):
        segments.append((f"RD_{index + 1}", materials["D"], "VSS", "VSS"))
    for index, (name, material, top, bottom) in enumerate(segments):
        line, column = divmod(index, 20)
        resistor(sheet, name, material, 140 * column, 100 + 160 * line, drawing.res_l_um,
                 top, bottom)

    # MIRROR AND PULL-UP
    # One instance per finger, numbered along the rows of the layout.
    mirror_y = 100 + 160 * ((len(segments) + 19) // 20) + 60
    counts = {}
    slot = 0
    for line in drawing.mirror_rows:
        for net in line:
            counts[net] = counts.get(net, 0) + 1
            name = f"{MIRROR_NAMES[net]}_{counts[net]}"
            drain, gate = (("VDDI", "VDDI") if net == "DUMMY" else (net, "VG"))
            pfet(sheet, name, 200 * (slot % 16), mirror_y + 200 * (slot // 16),
                 drawing.mirror_w_um, drawing.mirror_l_um, drain, gate, "VDDI")
            slot += 1
    pfet(sheet, "MPU", 200 * (slot % 16), mirror_y + 200 * (slot // 16), drawing.pullup_w_um,
         drawing.pullup_l_um, "VG", "PWRUP", "VDDI")

    return sheet.render()


def symbol(source):
    return box_symbol(PORTS, source)


def sizes_tcl(drawing, source):
    models = drawing.res_materials
    res_models = " ".join(f"{letter} {RESISTORS[models[letter]][0]}" for letter in sorted(models))
    values = (
        ("pnp_model", PNP_MODEL),
        ("pnp_grid", row(drawing.pnp_grid)),
        ("res_models", "{" + res_models + "}"),
        ("res_w", number(RES_W_UM)),
        ("res_l", number(drawing.res_l_um)),
        ("r1_segments", str(drawing.r1_segments)),
        ("rp_segments", str(drawing.rp_segments)),
        ("res_rows", rows(drawing.res_rows)),
        ("mirror_model", PFET_MODEL),
        ("mirror_w", number(drawing.mirror_w_um)),
        ("mirror_l", number(drawing.mirror_l_um)),
        ("mirror_fingers", str(drawing.mirror_fingers)),
        ("mirror_rows", rows(drawing.mirror_rows)),
        ("pullup_w", number(drawing.pullup_w_um)),
        ("pullup_l", number(drawing.pullup_l_um)),
    )
    return sizes_file(NAME, values, source)


def read_sizes(text, path):
    """(source table, Drawing) of a sizes file that sizes_tcl wrote."""
    source, settings = read_sizes_file(text, NAME, path)
    models = settings.words("res_models")
    if len(models) % 2:
        raise settings.error("res_models", "is not a list of letters and models")
    materials = {}
    for letter, model in zip(models[::2], models[1::2]):
        if model not in resistors.MATERIALS:
            raise settings.error("res_models", f"names {model}, which is no kit resistor")
        materials[letter] = resistors.MATERIALS[model]
    return source, Drawing(
        pnp_grid=tuple(settings.words("pnp_grid")), res_materials=materials,
        res_l_um=settings.number("res_l"), r1_segments=settings.whole("r1_segments"),
        rp_segments=settings.whole("rp_segments"), res_rows=settings.rows("res_rows"),
        mirror_w_um=settings.number("mirror_w"), mirror_l_um=settings.number("mirror_l"),
        mirror_fingers=settings.whole("mirror_fingers"), mirror_rows=settings.rows("mirror_rows"),
        pullup_w_um=settings.number("pullup_w"), pullup_l_um=settings.number("pullup_l"))


# SUMMARY

def summary(table, sizes, source):
    strings = sizes.resistors
    mix = strings.mix
    counts = ", ".join(f"{count} {material}" for material, count in mix.counts.items())
    parts = [
        ("R1 target", f"{strings.r1_ohm / 1e3:.3f} kOhm for {table['iptat_ua']:g} uA at "
                      f"{table['temp_c']:g} C"),
        ("Segment", f"R = {strings.fit.slope:.1f} ohm/um * L {strings.fit.offset:+.1f} ohm, "
                    f"L = {strings.res_l_um:.2f} um, W = 0.69 um"),
        ("R1", f"{strings.r1_segments} segments of res_xhigh_po, "
               f"{strings.r1_fit_ohm / 1e3:.3f} kOhm"),
        ("R_P", f"{counts} ({strings.rp_segments} segments), K = {mix.k_ratio:.3f}"),
        ("Second material", mix.material),
        ("Mirror", f"{sizes.mirror_fingers} fingers per branch, W = {sizes.mirror_w_um:g} um, "
                   f"L = {sizes.mirror_l_um:g} um ({sizes.mirror_density_ua_per_um:.3f} uA/um "
                   f"at V_ov = {table['mirror_vov_v']:g} V)"),
        ("Pull-up", f"W = {sizes.pullup_w_um:g} um, L = {sizes.pullup_l_um:g} um"),
    ]
    lines = [f"# bgr_core sizes from {source}", ""]
    lines += markdown_table(("Part", "Size"), parts)

    corners = []
    for _, corner in mix.errors:
        if corner not in corners:
            corners.append(corner)
    law = []
    for corner in corners:
        cells = [corner]
        for view in ("flat", "card"):
            error = mix.errors.get((view, corner))
            cells.append(f"{error.error_c:.2f} C at {error.temp_c:g} C" if error else "")
        law.append(cells)
    for case in sorted({case for _, case in mix.ratio_errors}):
        cells = [f"tt, {mix.material} sheet {case}"]
        for view in ("flat", "card"):
            error = mix.ratio_errors[(view, case)]
            cells.append(f"{error.error_c:.2f} C at {error.temp_c:g} C")
        law.append(cells)
    lines += ["", "## Ideal-law two-point error (25 and 85 C line)", ""]
    lines += markdown_table(("Corner", "flat", "card"), law)
    (view, corner), worst = mix.worst
    (ratio_view, case), ratio_worst = mix.ratio_worst
    lines += ["",
              f"Worst at the corners: {worst.error_c:.2f} C ({view}, {corner}, {worst.temp_c:g} C). "
              f"Ratio case: {ratio_worst.error_c:.2f} C ({ratio_view}, sheet {case}). "
              f"Highest V_PTAT: {mix.vptat_max_v:.3f} V (limit {table['vptat_max_v']:g} V)."]
    return "\n".join(lines) + "\n"
