from dataclasses import dataclass

from walts import WaltsError, law, resistors, views
from walts.devices import PFET_MODEL
from walts.netlist import parse_subcircuit, refuse_multipliers

TEMPS_C = (-40.0, 27.0, 125.0)
PMOS = "pfet_01v8"


# CORE AS SEEN BY THE OTA

@dataclass(frozen=True)
class CoreLoad:
    """What the OTA needs of the extracted bgr_core."""
    r1_segments: int
    res_l_um: float
    rp_string: tuple            # (material, length) of each R_P segment
    vg_fingers: tuple           # (W, L) of every mirror finger whose gate is VG
    branch_w_um: float          # width of one mirror branch, the one that feeds VCTAT
    wiring_f: float             # capacitance of VG to every other net
    ibias_w_um: float = 0.0     # width of the branch that feeds IBIAS


def read_core(text, source):
    subcircuit = parse_subcircuit(text, "bgr_core", source)
    refuse_multipliers(subcircuit, source)
    r1 = resistors.r1_string(subcircuit, source)
    if len({round(length, 3) for length in r1}) != 1:
        raise WaltsError(f"{source}: R1 segments of unequal lengths {sorted(set(r1))}")
    rp = tuple(resistors.rp_string(subcircuit, source))

    fingers = []
    branch = 0.0
    ibias = 0.0
    for instance in subcircuit.instances:
        if instance.model != PFET_MODEL:
            continue
        if len(instance.nodes) != 4:
            raise WaltsError(f"{source}:{instance.line}: {instance.name}: {len(instance.nodes)} "
                             "nodes, where a transistor has four")
        if instance.nodes[1] != "VG":
            continue
        try:
            width = float(instance.parameters["w"])
            length = float(instance.parameters["l"])
        except (KeyError, ValueError):
            raise WaltsError(f"{source}:{instance.line}: {instance.name} has no width or "
                             "length") from None
        fingers.append((width, length))
        # an extracted device may name its drain and source either way round
        if "VCTAT" in (instance.nodes[0], instance.nodes[2]):
            branch += width
        if "IBIAS" in (instance.nodes[0], instance.nodes[2]):
            ibias += width
    if not branch:
        raise WaltsError(f"{source}: no mirror finger with its gate on VG and drain on VCTAT")
    if len({length for _, length in fingers}) != 1:
        raise WaltsError(f"{source}: mirror fingers on VG of unequal lengths")

    wiring = sum(capacitor.value for capacitor in subcircuit.capacitors
                 if "VG" in capacitor.nodes and capacitor.nodes[0] != capacitor.nodes[1])
    return CoreLoad(len(r1), r1[0], rp, tuple(fingers), branch, wiring, ibias)


# OPERATING POINTS

@dataclass(frozen=True)
class Point:
    corner: str                 # locked corner
    process: str                # transistor corner of the tables
    vdd: float
    temp_c: float
    ibias_a: float              # the IBIAS branch of bgr_core, a copy of I_PTAT
    vctat_v: float
    vptat_v: float
    vg_v: float                 # mirror gate that the bandgap sets
    load_f: float               # capacitance on VG
    segment_ohm: float = 0.0    # one res_xhigh_po segment of the nulling resistor
    mim_scale: float = 1.0      # MIM capacitance against its typical value


def sweep_key(corner):
    return (corner.process, corner.passives)


def vg_capacitance(tables, process, temp_c, load, vsg, vsd):
    """The mirror gates at the V_SD of the VCTAT branch, which C_gg barely follows in
    saturation, and the wiring."""
    gates = sum(width * tables.lookup(PMOS, process, temp_c, "cgg_w", length, vsg, vsd)
                for width, length in load.vg_fingers)
    return gates + load.wiring_f


def core_points(sweeps, load, pnp_ratio):
    """{(process, passives): [law.CorePoint]} with V_PTAT of the load's R_P string."""
    found = {}
    for sweep in sweeps:
        corner = next(corner for corner in views.LOCKED if corner.name == sweep.corner)
        found[sweep_key(corner)] = law.core_points(sweep, load.r1_segments, pnp_ratio)
    return found


def vptat(point, rp_string, length_um):
    resistance = 0.0
    for material, length in rp_string:
        whole, body = point.segments[material]
        resistance += whole + (length / length_um - 1) * body
    return point.current_a * resistance


def operating_points(tables, points_by_corner, corners, load, mim_scales=None):
    """The bandgap's current, V_CTAT, V_PTAT and VG at every locked corner and temperature,
    with the nulling-resistor segment and the MIM scale of its passives."""
    mim_scales = mim_scales or {}
    found = []
    length = load.vg_fingers[0][1]
    for corner, vdd in corners:
        core = {point.temp_c: point for point in points_by_corner[sweep_key(corner)]}
        for temp in TEMPS_C:
            if temp not in core:
                raise WaltsError(f"the core sweep of {corner.name} has no point at {temp:g} C")
            current = core[temp].current_a
            vsd = vdd - core[temp].vctat_v
            vsg = tables.vgs_at(PMOS, corner.process, temp, length, current / load.branch_w_um,
                                vsd)
            found.append(Point(corner.name, corner.process, vdd, temp, current,
                               core[temp].vctat_v, vptat(core[temp], load.rp_string, load.res_l_um),
                               vdd - vsg,
                               vg_capacitance(tables, corner.process, temp, load, vsg, vsd),
                               core[temp].segments[resistors.R1_MATERIAL][0],
                               mim_scales.get(corner.passives, 1.0)))
    return found


