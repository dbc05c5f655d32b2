import math
from dataclasses import dataclass

from walts import ngspice, views
from walts.ngspice import SimulationError

KIT_PREFIX = "sky130_fd_pr__"
RES_MODEL = KIT_PREFIX + "res_xhigh_po_0p69"
RES_W_UM = 0.69

# R_P materials: instance model and the parameters besides the length. R1 is res_xhigh_po.
RESISTORS = {
    "res_xhigh_po": (RES_MODEL, ""),
    "res_high_po": (KIT_PREFIX + "res_high_po_0p69", ""),
    "res_generic_nd": (KIT_PREFIX + "res_generic_nd", f"w={RES_W_UM:g}"),
}
RESISTOR_SYMBOLS = {
    "res_xhigh_po": "sky130_fd_pr/res_xhigh_po_0p69.sym",
    "res_high_po": "sky130_fd_pr/res_high_po_0p69.sym",
    "res_generic_nd": "sky130_fd_pr/res_generic_nd.sym",
}
PNP_MODEL = KIT_PREFIX + "pnp_05v5_W3p40L3p40"
PFET_MODEL = KIT_PREFIX + "pfet_01v8"
NFET_MODEL = KIT_PREFIX + "nfet_01v8"

CORNER = "tt"
RES_SWEEP_L_UM = (2.0, 4.0, 8.0)
LINEARITY_LIMIT = 0.005
PFET_SWEEP_W_UM = 5.0
PFET_SWEEP_VSD_V = 1.1
PFET_SWEEP_VDD_V = 1.8
CORNER_PNP_STEP_A = 20e-9       # Q2 units run near 0.2 uA at -40 C
CORNER_PNP_STOP_A = 10e-6


@dataclass(frozen=True)
class LinearFit:
    slope: float                # ohm per um
    offset: float               # ohm

    def at(self, length_um):
        return self.slope * length_um + self.offset


def _header(title, temp_c):
    return (f"* {title}\n"
            f"{views.model_lines('flat', views.LOCKED[0])[0]}\n"
            f".temp {temp_c:g}\n")


def _sweep(deck, run_dir, name, columns, written=None):
    """Ends a deck whose .control block is open, runs it and reads its wrdata columns."""
    deck += ("set wr_singlescale\nset wr_vecnames\n"
             f"wrdata {name}.txt {' '.join(written or columns)}\n"
             ".endc\n.end\n")
    ngspice.run(deck, run_dir, name)
    return ngspice.read_columns(run_dir / f"{name}.txt", columns)


# RESISTOR SEGMENT

def resistor_fit(temp_c, current_a, run_dir, lengths_um=RES_SWEEP_L_UM):
    """R = slope * L + offset of one res_xhigh_po_0p69 segment, fitted over a few lengths.

    Each segment carries the core current, because the resistance drops by about 1 %
    at 1 V across a segment, and a segment of R1 sees only some 13 mV."""
    deck = _header("res_xhigh_po_0p69 segment against length", temp_c)
    names = []
    for index, length in enumerate(lengths_um):
        deck += (f"i{index} 0 n{index} {current_a:.6e}\n"
                 f"x{index} n{index} 0 0 {RES_MODEL} l={length:g}\n")
        names.append(f"r{index}_ohm")
    deck += ".control\nset num_threads=1\nop\n"
    for index, name in enumerate(names):
        deck += f"let {name} = v(n{index}) / {current_a:.6e}\n"
    deck += f"print {' '.join(names)}\n.endc\n.end\n"

    output = ngspice.run(deck, run_dir, "res_segment")
    values = ngspice.printed_values(output, names, run_dir / "res_segment.out")
    resistances = [values[name] for name in names]
    return linear_fit(lengths_um, resistances, run_dir)


def linear_fit(lengths_um, resistances, source):
    """Straight line through the segment resistances, refused when a point is 0.5 % off it."""
    fit = _least_squares(lengths_um, resistances)
    for length, resistance in zip(lengths_um, resistances):
        if not resistance > 0 or abs(fit.at(length) / resistance - 1) > LINEARITY_LIMIT:
            raise SimulationError(
                f"{source}: segment resistance is not linear in L "
                f"({resistance:.1f} ohm at L = {length:g} um, fit {fit.at(length):.1f})")
    return fit


def _least_squares(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
             / sum((x - mean_x) ** 2 for x in xs))
    return LinearFit(slope, mean_y - slope * mean_x)


# PFET CURRENT DENSITY

def pfet_sweep(temp_c, length_um, run_dir):
    """Drain current per um of width against V_SG, at fixed V_SD."""
    width = PFET_SWEEP_W_UM
    drain_v = PFET_SWEEP_VDD_V - PFET_SWEEP_VSD_V
    deck = _header("pfet_01v8 current density against V_SG", temp_c)
    deck += (f"vs s 0 {PFET_SWEEP_VDD_V:g}\n"
             f"vg g 0 {PFET_SWEEP_VDD_V:g}\n"
             f"vd d 0 {drain_v:g}\n"
             f"xm d g s s {PFET_MODEL} w={width:g} l={length_um:g} nf=1\n"
             ".control\nset num_threads=1\n"
             f"dc vg {PFET_SWEEP_VDD_V:g} 0 -0.005\n"
             f"let vsg = {PFET_SWEEP_VDD_V:g} - v(g)\n"
             f"let jd = -i(vs) / {width:g}\n")
    columns = _sweep(deck, run_dir, "pfet_sweep", ["vsg", "jd"])
    return columns["vsg"], columns["jd"]


def density_at_vov(vsg, density, vov_v):
    """Current density where 2 I_D / g_m equals vov_v.

    The search starts at full gate drive and walks down. It stops where the overdrive
    stops falling, because below threshold the curve flattens and leakage bends it
    around again."""
    points = sorted(zip(vsg, density), reverse=True)
    previous = None
    for index in range(1, len(points) - 1):
        (v_high, j_high), (v_mid, j_mid), (v_low, j_low) = points[index - 1:index + 2]
        if min(j_high, j_mid, j_low) <= 0:
            break
        gm_over_id = (math.log(j_high) - math.log(j_low)) / (v_high - v_low)
        if gm_over_id <= 0:
            break
        vov = 2 / gm_over_id
        if previous and vov > previous[0]:
            break
        if previous and vov <= vov_v <= previous[0]:
            weight = (previous[0] - vov_v) / (previous[0] - vov)
            return math.exp(math.log(previous[1]) + weight * (math.log(j_mid) - math.log(previous[1])))
        if previous is None and vov < vov_v:
            raise SimulationError(
                f"overdrive {vov_v} V is above {vov:.3f} V, the largest of the pfet sweep")
        previous = (vov, j_mid)
    raise SimulationError(f"overdrive {vov_v} V is not reached in the pfet sweep")


# VIEW AND CORNER SWEEP

@dataclass(frozen=True)
class CornerSweep:
    view: str
    corner: str
    temps_c: tuple
    segments: dict              # (material, temp index) -> (R at L, R at 2 L) in ohm
    pnp: tuple                  # per temperature, (emitter currents, V_BE)
    length_um: float

    def resistance(self, material, point, sheet_factor=1.0):
        """One segment of length L, with its body (the part that grows with L) scaled."""
        single, double = self.segments[(material, point)]
        body = double - single
        return single + (sheet_factor - 1) * body


def corner_sweep(view, corner, temps_c, length_um, current_a, run_dir):
    """Resistor segments of every R_P material at L and 2 L, and V_BE of one PNP unit against
    emitter current, at each temperature of one view and corner, in one ngspice run."""
    deck = [f"* resistor segments and PNP unit, {view} models, corner {corner.name}",
            *views.model_lines(view, corner)]
    names = []
    for material, (model, parameters) in RESISTORS.items():
        for factor in (1, 2):
            node = f"{material}_{factor}"
            deck += [f"i_{node} 0 {node} {current_a:.6e}",
                     f"x_{node} {node} 0 0 {model} {parameters} l={length_um * factor:g}".replace("  ", " ")]
            names.append(node)
    deck += [f"ie 0 e {CORNER_PNP_STEP_A:.3e}",
             f"xq 0 0 e {PNP_MODEL}",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "let index = 0",
             f"foreach temp_c {' '.join(f'{temp:g}' for temp in temps_c)}",
             "option temp=$temp_c",
             "let index = index + 1",
             "set point = $&index",
             "op"]
    for node in names:
        deck += [f"let r_{node}_$point = v({node}) / {current_a:.6e}", f"print r_{node}_$point"]
    deck += [f"dc ie {CORNER_PNP_STEP_A:.3e} {CORNER_PNP_STOP_A:.3e} {CORNER_PNP_STEP_A:.3e}",
             "let vbe_v = v(e)",
             "wrdata pnp_{$point}.txt vbe_v",
             "end", ".endc", ".end"]

    name = f"sweep_{view}_{corner.name}"
    output = ngspice.run("\n".join(deck) + "\n", run_dir, name)
    wanted = [f"r_{node}_{point}" for node in names for point in range(1, len(temps_c) + 1)]
    values = ngspice.printed_values(output, wanted, run_dir / f"{name}.out")

    segments = {}
    pnp = []
    for point in range(len(temps_c)):
        for material in RESISTORS:
            single = values[f"r_{material}_1_{point + 1}"]
            double = values[f"r_{material}_2_{point + 1}"]
            if not 0 < single < double:
                raise SimulationError(f"{run_dir}: {material} at {temps_c[point]:g} C reads "
                                      f"{single:.1f} ohm at L and {double:.1f} ohm at 2 L")
            segments[(material, point)] = (single, double)
        columns = ngspice.read_columns(run_dir / f"pnp_{point + 1}.txt", ["i-sweep", "vbe_v"])
        pnp.append((tuple(columns["i-sweep"]), tuple(columns["vbe_v"])))
    return CornerSweep(view, corner.name, tuple(temps_c), segments, tuple(pnp), length_um)
