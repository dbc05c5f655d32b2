import math
from dataclasses import dataclass

from walts import WaltsError, bgr_core, bgr_ota, ngspice, resistors, views
from walts.cells import Need, Sized
from walts.core_load import core_points, read_core
from walts.devices import NFET_MODEL, PFET_MODEL
from walts.files import markdown_table
from walts.layout import read_sizes_file, sizes_file
from walts.netlist import parse_subcircuit, refuse_multipliers
from walts.schematic import Sheet, cell_instance, chain, mos, number, pfet, symbol as box_symbol
from walts.spec import SizingError

NAME = "bgr"
SECTIONS = ("bgr", "bgr_core")     # tables read, its own first
NEEDS = (Need("bgr_core", "extracted"), Need("bgr_ota", "xschem"))

PORTS = (                       # name, direction; the order is the subcircuit order
    ("VDD", "inout"),
    ("VSS", "inout"),
    ("PWRUP", "in"),
    ("VDDI", "out"),
    ("VG", "inout"),
    ("OTAOUT", "out"),
    ("VCTAT", "out"),
    ("VR1", "out"),
    ("VPTAT", "out"),
    ("ITA", "out"),
    ("ITB", "out"),
)

TEMPS_C = (-40.0, 27.0, 125.0)
HEADER_TEMP_C = 125.0
HEADER_PROCESS = "ss"
MAX_HEADER_FINGERS = 64
MAX_WEAK_DEVICES = 8


@dataclass(frozen=True)
class OtaBias:
    """What the start-up needs of the bgr_ota netlist: its bias diode."""
    fingers: int
    width_um: float
    length_um: float


@dataclass(frozen=True)
class BgrSizes:
    header_w_um: float          # one finger
    header_l_um: float
    header_fingers: int
    switch_w_um: float
    switch_l_um: float
    weak_w_um: float
    weak_l_um: float
    weak_count: int             # devices in series in the start-up pull-up
    copy_w_um: float            # one finger of the OTA's bias diode
    copy_l_um: float
    pull_w_um: float
    pull_l_um: float


@dataclass(frozen=True)
class Design:
    sizes: BgrSizes
    header_finger_a: float      # one finger at the header's sizing point
    header_drop_v: float        # at the budget's active current with the chosen fingers
    weak_a: dict                # devices in series -> highest current over corners and temperatures
    weak_where: dict            # devices in series -> (corner, temperature) of that current
    copy_a: float               # least copy current over corners and temperatures
    copy_where: tuple           # (corner, temperature) of it
    release_margin: float       # copy current over weak current at the chosen count


def check_table(table):
    if table["pull_l_um"] < table["switch_l_um"]:
        raise SizingError(f"{table['pull_l_um']:g} um is shorter than the switches' "
                          f"{table['switch_l_um']:g} um, and a strong start-up pull overshoots "
                          "into the zero-current state", "pull_l_um")


# NETLISTS OF THE PARTS

def ibias_share(load):
    """Width of the bgr_core IBIAS branch over that of the VCTAT branch."""
    if not load.ibias_w_um:
        raise WaltsError("the bgr_core netlist has no mirror finger on VG that feeds IBIAS")
    return load.ibias_w_um / load.branch_w_um


def read_ota_bias(text, source):
    """The diode-connected NMOS fingers on IBIAS of the bgr_ota netlist."""
    subcircuit = parse_subcircuit(text, "bgr_ota", source)
    refuse_multipliers(subcircuit, source)
    fingers = []
    for instance in subcircuit.instances:
        if instance.model != NFET_MODEL or len(instance.nodes) != 4:
            continue
        drain, gate, source_net, _ = instance.nodes
        if gate == "IBIAS" and "IBIAS" in (drain, source_net):
            try:
                fingers.append((float(instance.parameters["w"]), float(instance.parameters["l"])))
            except (KeyError, ValueError):
                raise WaltsError(f"{source}:{instance.line}: {instance.name} has no width or "
                                 "length") from None
    if not fingers:
        raise WaltsError(f"{source}: no diode-connected nfet on IBIAS")
    if len(set(fingers)) != 1:
        raise WaltsError(f"{source}: the IBIAS diode has fingers of unequal sizes {sorted(set(fingers))}")
    width, length = fingers[0]
    return OtaBias(len(fingers), width, length)


# DEVICE RUNS

def header_finger_current(table, build_dir, vdd):
    """Drain current of one header finger with its gate at VSS and header_drop_v across it."""
    corner = views.Corner(HEADER_PROCESS, HEADER_PROCESS)
    deck = [f"* one header finger, {HEADER_PROCESS}, {HEADER_TEMP_C:g} C, {vdd:g} V",
            *views.model_lines("flat", corner),
            f".temp {HEADER_TEMP_C:g}",
            f"vs s 0 {vdd:g}",
            f"vd d 0 {vdd - table['header_drop_v']:g}",
            f"xh d 0 s s {PFET_MODEL} w={table['header_w_um']:g} l={table['header_l_um']:g} nf=1",
            ".control", "op", "let header_a = i(vd)", "print header_a", ".endc", ".end"]
    output = ngspice.run("\n".join(deck) + "\n", build_dir / "header", "header")
    value = ngspice.printed_values(output, ["header_a"], build_dir / "header")["header_a"]
    if value <= 0:
        raise SizingError(f"one header finger carries {value:.3g} A at its sizing point",
                          "header_w_um")
    return value


def weak_folder(build_dir, corner, vdd):
    return build_dir / f"weak_{corner.name}_{vdd:g}"


def weak_currents(table, corner, vdd, build_dir):
    """Current of series chains of 1 to MAX_WEAK_DEVICES weak PMOS, gates and far end at VSS,
    at each temperature of one corner; {count: [current per temperature]}."""
    deck = [f"* start-up pull-up chains, corner {corner.name}, {vdd:g} V",
            *views.model_lines("flat", corner),
            f"vs s 0 {vdd:g}"]
    for count in range(1, MAX_WEAK_DEVICES + 1):
        nets = ["s", *(f"n{count}_{index}" for index in range(1, count)), f"d{count}"]
        for index in range(count):
            deck.append(f"xw{count}_{index} {nets[index + 1]} 0 {nets[index]} s {PFET_MODEL} "
                        f"w={table['weak_w_um']:g} l={table['weak_l_um']:g} nf=1")
        deck.append(f"vd{count} d{count} 0 0")
    deck += [".control"]
    for temp in TEMPS_C:
        deck += [f"set temp = {temp:g}", "op"]
        deck += [f"let weak{count} = i(vd{count})" for count in range(1, MAX_WEAK_DEVICES + 1)]
        deck += ["print " + " ".join(f"weak{count}" for count in range(1, MAX_WEAK_DEVICES + 1))]
    deck += [".endc", ".end"]
    folder = weak_folder(build_dir, corner, vdd)
    output = ngspice.run("\n".join(deck) + "\n", folder, "weak")
    found = {count: ngspice.printed_series(output, f"weak{count}", folder)
             for count in range(1, MAX_WEAK_DEVICES + 1)}
    for count, values in found.items():
        if len(values) != len(TEMPS_C):
            raise WaltsError(f"{folder}: {len(values)} values of weak{count} for "
                             f"{len(TEMPS_C)} temperatures")
    return found


# CHOICES

def header_fingers(active_a, finger_a):
    """Least number of header fingers that carry the active current within the drop."""
    fingers = math.ceil(active_a / finger_a - 1e-9)
    if fingers > MAX_HEADER_FINGERS:
        raise SizingError(f"the header needs {fingers} fingers, more than {MAX_HEADER_FINGERS}",
                          "header_w_um")
    return fingers


def weak_count(weak_a, copy_a, margin):
    """Fewest series devices whose highest current the least copy current beats by margin.

    Fewer devices give a stronger pull-up and a faster start, but the copy must pull the
    start-up gate down at every corner, or the start-up never releases."""
    for count in sorted(weak_a):
        if copy_a >= margin * weak_a[count]:
            return count
    raise SizingError(f"even {max(weak_a)} weak devices in series carry "
                      f"{weak_a[max(weak_a)] * 1e9:.0f} nA, and the least copy current of "
                      f"{copy_a * 1e9:.0f} nA does not beat it by {margin:g}", "release_margin")


def size(table, core_table, load, ota_bias, corners, build_dir):
    check_table(table)
    run_dir = build_dir / "size" / "bgr"

    # header
    lowest = min(vdd for corner, vdd in corners if corner.process == HEADER_PROCESS)
    finger = header_finger_current(table, run_dir, lowest)
    fingers = header_fingers(table["active_ua"] * 1e-6, finger)
    drop = table["header_drop_v"] * table["active_ua"] * 1e-6 / (fingers * finger)

    # least copy current of the core's IBIAS branch
    share = ibias_share(load)
    sweeps = resistors.corner_sweeps(core_table, load.res_l_um, run_dir / "corners",
                                    [("flat", corner) for corner in views.LOCKED])
    points = core_points(sweeps, load, core_table["pnp_ratio"])
    copy_a, copy_where = math.inf, None
    for corner, _ in corners:
        for point in points[(corner.process, corner.passives)]:
            current = point.current_a * share / ota_bias.fingers
            if current < copy_a:
                copy_a, copy_where = current, (corner.name, point.temp_c)

    # weak pull-up at every corner's own supply
    def one(pair):
        corner, vdd = pair
        return pair, weak_currents(table, corner, vdd, run_dir)

    results = ngspice.run_pool("weak", corners, one,
                               lambda pair: weak_folder(run_dir, *pair))
    weak_a, weak_where = {}, {}
    for (corner, _), found in results:
        for count, values in found.items():
            for temp, value in zip(TEMPS_C, values):
                if value > weak_a.get(count, -math.inf):
                    weak_a[count], weak_where[count] = value, (corner.name, temp)
    count = weak_count(weak_a, copy_a, table["release_margin"])

    sizes = BgrSizes(
        header_w_um=table["header_w_um"], header_l_um=table["header_l_um"],
        header_fingers=fingers,
        switch_w_um=table["switch_w_um"], switch_l_um=table["switch_l_um"],
        weak_w_um=table["weak_w_um"], weak_l_um=table["weak_l_um"], weak_count=count,
        copy_w_um=ota_bias.width_um, copy_l_um=ota_bias.length_um,
        pull_w_um=table["pull_w_um"], pull_l_um=table["pull_l_um"])
    return Design(sizes, finger, drop, weak_a, weak_where, copy_a, copy_where,
                  copy_a / weak_a[count])


def summary(design, table, source, load_source):
    sizes = design.sizes
    rows = [
        ("Header", f"{sizes.header_fingers} fingers of W = {sizes.header_w_um:g} um, "
                   f"L = {sizes.header_l_um:g} um, {design.header_drop_v * 1e3:.1f} mV at "
                   f"{table['active_ua']:g} uA ({HEADER_PROCESS}, {HEADER_TEMP_C:g} C, "
                   f"{design.header_finger_a * 1e6:.2f} uA a finger at "
                   f"{table['header_drop_v'] * 1e3:g} mV)"),
        ("PWRUP inverter and pull-downs", f"W = {sizes.switch_w_um:g} um, "
                                          f"L = {sizes.switch_l_um:g} um"),
        ("Start-up pull-up", f"{sizes.weak_count} in series of W = {sizes.weak_w_um:g} um, "
                             f"L = {sizes.weak_l_um:g} um"),
        ("Start-up copy", f"one finger of the OTA bias diode, W = {sizes.copy_w_um:g} um, "
                          f"L = {sizes.copy_l_um:g} um"),
        ("Start-up pull on VG", f"W = {sizes.pull_w_um:g} um, L = {sizes.pull_l_um:g} um"),
    ]
    lines = [f"# bgr sizes from {source} and {load_source}", ""]
    lines += markdown_table(("Part", "Size"), rows)
    release = []
    for count in sorted(design.weak_a):
        corner, temp = design.weak_where[count]
        mark = " (chosen)" if count == sizes.weak_count else ""
        release.append((f"{count}{mark}", f"{design.weak_a[count] * 1e9:.0f} nA",
                        f"{corner}, {temp:g} C"))
    lines += ["", "## Start-up release", ""]
    lines += markdown_table(("Devices in series", "Highest pull-up current", "Where"), release)
    corner, temp = design.copy_where
    lines += ["", f"Least copy current: {design.copy_a * 1e9:.0f} nA ({corner}, {temp:g} C), "
              f"{design.release_margin:.2f} times the chosen pull-up "
              f"(at least {table['release_margin']:g})."]
    return "\n".join(lines) + "\n"


# CELL

def check(tables):
    check_table(tables[NAME])


def size_cell(job):
    table = job.tables[NAME]
    core_path, core_text = job.netlists["bgr_core"]
    ota_path, ota_text = job.netlists["bgr_ota"]
    design = size(table, job.tables["bgr_core"], read_core(core_text, core_path),
                  read_ota_bias(ota_text, ota_path), job.corners(), job.build_dir)
    return Sized(design, design.sizes,
                 summary(design, table, job.source, job.relative(core_path)))


# GENERATED FILES

# cell, instance, {cell port: net}
PARTS = (
    (bgr_core, "XCORE", {port: port for port, _ in bgr_core.PORTS}),
    (bgr_ota, "XOTA", {"VDDI": "VDDI", "VSS": "VSS", "PWRUP": "PWRUP", "IBIAS": "IBIAS",
                       "INP": "VR1", "INN": "VCTAT", "OUT": "OTAOUT"}),
)


def schematic(sizes, source):
    sheet = Sheet(source, PORTS)

    # CORE AND AMPLIFIER
    # OTAOUT and VG are joined by the level above, and by a probe in the testbench.
    for index, (cell, name, nets) in enumerate(PARTS):
        cell_instance(sheet, cell.NAME, cell.PORTS, name, 500 * index, -200, nets)

    # POWER-DOWN HEADER AND PWRUP INVERTER
    for index in range(sizes.header_fingers):
        pfet(sheet, f"MH_{index + 1}", 200 * index, 200, sizes.header_w_um, sizes.header_l_um,
             "VDDI", "PWRUPB", "VDD")
    switches = (
        (PFET_MODEL, "MIP", ("PWRUPB", "PWRUP", "VDD", "VDD")),
        (NFET_MODEL, "MIN", ("PWRUPB", "PWRUP", "VSS", "VSS")),
        (NFET_MODEL, "MNV", ("VDDI", "PWRUPB", "VSS", "VSS")),
        (NFET_MODEL, "MNG", ("VG", "PWRUPB", "VSS", "VSS")),
    )
    for index, (model, name, nets) in enumerate(switches):
        mos(sheet, model, name, 200 * index, 400, sizes.switch_w_um, sizes.switch_l_um, nets)

    # START-UP
    for index, (top, bottom) in enumerate(chain("VDDI", "SUB", "SW", sizes.weak_count)):
        mos(sheet, PFET_MODEL, f"MW_{index + 1}", 200 * index, 600, sizes.weak_w_um,
            sizes.weak_l_um, (bottom, "VSS", top, "VDDI"))
    mos(sheet, NFET_MODEL, "MS", 0, 800, sizes.copy_w_um, sizes.copy_l_um,
        ("SUB", "IBIAS", "VSS", "VSS"))
    mos(sheet, NFET_MODEL, "MSU", 200, 800, sizes.pull_w_um, sizes.pull_l_um,
        ("VG", "SUB", "VSS", "VSS"))

    return sheet.render()


def symbol(source):
    return box_symbol(PORTS, source)


# name in the sizes file, field of BgrSizes, whole number
SIZES = (
    ("header_w", "header_w_um", False), ("header_l", "header_l_um", False),
    ("header_fingers", "header_fingers", True),
    ("switch_w", "switch_w_um", False), ("switch_l", "switch_l_um", False),
    ("weak_w", "weak_w_um", False), ("weak_l", "weak_l_um", False),
    ("weak_count", "weak_count", True),
    ("copy_w", "copy_w_um", False), ("copy_l", "copy_l_um", False),
    ("pull_w", "pull_w_um", False), ("pull_l", "pull_l_um", False),
)


def sizes_tcl(sizes, source):
    values = [("pmos_model", PFET_MODEL), ("nmos_model", NFET_MODEL)]
    for name, field, whole in SIZES:
        value = getattr(sizes, field)
        values.append((name, str(value) if whole else number(value)))
    return sizes_file(NAME, values, source)


def read_sizes(text, path):
    """(source table, BgrSizes) of a sizes file that sizes_tcl wrote."""
    source, settings = read_sizes_file(text, NAME, path)
    return source, BgrSizes(**{field: settings.whole(name) if whole else settings.number(name)
                               for name, field, whole in SIZES})
