import bisect
import dataclasses
import hashlib
import json
import math
import os
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from walts import WaltsError, ngspice, views
from walts.devices import KIT_PREFIX
from walts.ngspice import SimulationError

DEVICES = ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
FINGER_W_UM = 4.0
VIEW = "flat"                   # the sign-off's model set

VARIABLES = ("gm_id", "id_w", "gm_w", "gds_w", "cgg_w", "cdg_w")
LOG_VARIABLES = ("id_w", "gm_w", "gds_w", "cgg_w")
QUANTITIES = ("id", "gm", "gds", "cgg", "cdg")     # per instance, as swept

# Each quantity is a signed sum of instance parameters. ngspice 45 has no cggb for BSIM4v5,
# and its cgg holds the intrinsic part only, so the overlap capacitances cgso and cgdo are
# added, which matches the gate's AC admittance within 1 %. cdg is the drain-gate
# transcapacitance: the drain current of a device in saturation is (gm + s cdg) v_gs, with
# cdg negative, which gives the right-half-plane zero gm / |cdg|. The overlap cgdo is
# subtracted from it, so that cdg is what an AC run of one device reads.
INSTANCE_VECTORS = {
    "id": (("id", 1),),
    "gm": (("gm", 1),),
    "gds": (("gds", 1),),
    "cgg": (("cgg", 1), ("cgso", 1), ("cgdo", 1)),
    "cdg": (("cdg", 1), ("cgdo", -1)),
}
DRAIN = "v(d)"                  # the V_DS of every instance, written beside its columns


class TableError(WaltsError):
    pass


@dataclass(frozen=True)
class Settings:
    devices: tuple = DEVICES
    corners: tuple = ("tt", "ss", "ff")
    temps_c: tuple = (-40, 27, 125)
    # The kit's models are binned in L, and the four devices change bin at 1, 2, 4 and 8 um
    # (pfet_01v8_lvt at 1.5 um too). Each bin edge is a grid point, and a look-up interpolates
    # only between the points of the bin that holds its L, because the models bend within a
    # bin and kink at its edges.
    lengths_um: tuple = (0.5, 0.6, 0.7, 0.85, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0, 5.5, 8.0,
                         11.0, 16.0)
    bin_edges_um: tuple = (1.0, 1.5, 2.0, 4.0, 8.0)
    vsb_v: tuple = (0.0, 0.2, 0.4, 0.6, 0.8)
    # Denser near the saturation edge, where g_ds falls by decades
    vds_v: tuple = (0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 1.8)
    vgs_stop_v: float = 1.8
    vgs_steps: int = 90         # 20 mV
    width_um: float = FINGER_W_UM
    gmin: float = 1e-15

    def __post_init__(self):
        for name in ("lengths_um", "vsb_v", "vds_v"):
            axis = getattr(self, name)
            if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
                raise TableError(f"sweep settings: {name} must rise, with two points at least")
        for edge in self.bin_edges_um:
            if edge not in self.lengths_um[1:-1]:
                raise TableError(f"sweep settings: bin edge {edge:g} um is not an inner "
                                 "length of the grid")

    @property
    def vgs_v(self):
        return np.linspace(0.0, self.vgs_stop_v, self.vgs_steps + 1)

    @property
    def shape(self):
        return (len(self.devices), len(self.corners), len(self.temps_c), len(self.lengths_um),
                len(self.vsb_v), len(self.vds_v), self.vgs_steps + 1)

    def text(self):
        return json.dumps(dataclasses.asdict(self), sort_keys=True)


SETTINGS = Settings()


def cache_path(build_dir, settings):
    """The cache file of these settings. Its key holds every sweep deck and the content of
    every model file that the deck of each corner loads."""
    digest = hashlib.sha256(settings.text().encode())
    for corner in settings.corners:
        digest.update(views.models_digest(views.model_lines(VIEW, locked_corner(corner))).encode())
        for device in settings.devices:
            for temp_c in settings.temps_c:
                digest.update(sweep_deck(device, corner, temp_c, settings)[0].encode())
    return Path(build_dir) / "gmid" / f"{views.library(VIEW).name}.{digest.hexdigest()[:16]}.npz"


def jobs_of(settings):
    """One ngspice run a device, corner and temperature, so that a pool of a few CPUs
    finishes them in even rounds."""
    return [(device, corner, temp_c) for device in settings.devices
            for corner in settings.corners for temp_c in settings.temps_c]


def build(build_dir, settings=SETTINGS):
    """Tables of every device, corner and temperature, read from the cache or swept anew."""
    path = cache_path(build_dir, settings)
    if path.exists():
        ngspice.say(f"gm/ID     tables read from {path}")
        return load(path, settings)

    run_root = Path(build_dir) / "gmid" / "runs"
    jobs = jobs_of(settings)

    def folder(job):
        device, corner, temp_c = job
        return run_root / f"{device}_{corner}_{ngspice.temp_label(temp_c)}"

    def one(job):
        return sweep(*job, settings, folder(job))

    start = time.perf_counter()
    before = ngspice.children_cpu_s()
    results = ngspice.run_pool("gm/ID", jobs, one, folder)
    cpu_s = ngspice.children_cpu_s() - before

    arrays = {name: np.empty(settings.shape) for name in QUANTITIES}
    for (device, corner, temp_c), result in zip(jobs, results):
        index = (settings.devices.index(device), settings.corners.index(corner),
                 settings.temps_c.index(temp_c))
        for name in QUANTITIES:
            arrays[name][index] = result[name]

    tables = Tables(settings, per_width(arrays, settings.width_um), path)
    save(tables, path)
    ngspice.say(f"gm/ID     tables swept into {path} in {time.perf_counter() - start:.1f} s, "
                f"{len(jobs)} ngspice runs, {cpu_s:.0f} s of ngspice CPU time")
    return tables


def per_width(arrays, width_um):
    return {
        "gm_id": arrays["gm"] / arrays["id"],
        "id_w": arrays["id"] / width_um,
        "gm_w": arrays["gm"] / width_um,
        "gds_w": arrays["gds"] / width_um,
        "cgg_w": arrays["cgg"] / width_um,
        "cdg_w": arrays["cdg"] / width_um,
    }


# SWEEP

def locked_corner(name):
    for corner in views.LOCKED:
        if corner.name == name:
            return corner
    raise TableError(f"corner {name} is not a locked corner")


def column(device, quantity, length_index, vsb_index):
    """Vector name in the sweep, which names the device, so a table says whose it is."""
    return f"{device}__{quantity}_{length_index}_{vsb_index}"


def sweep_deck(device, corner, temp_c, settings):
    """One instance per length and V_SB, with V_GS swept at every V_DS of the grid.

    Voltages are magnitudes, so a PMOS is biased with every node below its body. Each
    instance's source sits V_SB from the body, and its gate and drain ride on the swept V_GS
    and V_DS from there."""
    model = KIT_PREFIX + device
    sign = -1 if device.startswith("pfet") else 1
    lines = [f"* gm/ID sweep of {model}, {VIEW} models, corner {corner}, {temp_c:g} C",
             *views.model_lines(VIEW, locked_corner(corner)),
             f".option gmin={settings.gmin:g}",
             f".temp {temp_c:g}",
             "vgs g 0 0",
             "vds d 0 0",
             "vb b 0 0"]
    saved = [DRAIN]
    lets = []
    for vsb_index, vsb in enumerate(settings.vsb_v):
        lines += [f"vs{vsb_index} s{vsb_index} 0 {sign * vsb:g}",
                  f"vg{vsb_index} g{vsb_index} g {sign * vsb:g}",
                  f"vd{vsb_index} d{vsb_index} d {sign * vsb:g}"]
        for length_index, length in enumerate(settings.lengths_um):
            instance = f"x{length_index}_{vsb_index}"
            lines.append(f"{instance} d{vsb_index} g{vsb_index} s{vsb_index} b {model} "
                         f"w={settings.width_um:g} l={length:g} nf=1")
            for quantity, parameters in INSTANCE_VECTORS.items():
                vectors = [(f"@m.{instance}.m{model}[{parameter}]", factor)
                           for parameter, factor in parameters]
                saved += [vector for vector, _ in vectors if vector not in saved]
                terms = "".join(f" {'+' if factor > 0 else '-'} {vector}"
                                for vector, factor in vectors)
                lets.append(f"let {column(device, quantity, length_index, vsb_index)} ="
                            f"{terms.removeprefix(' +')}")
    step = settings.vgs_stop_v / settings.vgs_steps
    columns = [column(device, quantity, length_index, vsb_index)
               for quantity in QUANTITIES
               for length_index in range(len(settings.lengths_um))
               for vsb_index in range(len(settings.vsb_v))]
    lines += [".save " + " ".join(saved),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "let index = 0",
              f"foreach drain_v {' '.join(f'{sign * vds:g}' for vds in settings.vds_v)}",
              "alter vds dc = $drain_v",
              "let index = index + 1",
              "set point = $&index",
              f"dc vgs 0 {sign * settings.vgs_stop_v:g} {sign * step:g}",
              *lets,
              f"wrdata gmid_{{$point}}.txt {DRAIN} {' '.join(columns)}",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


def sweep(device, corner, temp_c, settings, run_dir):
    """Per-instance quantities of one device, corner and temperature, each shaped
    (L, V_SB, V_DS, V_GS)."""
    deck, columns = sweep_deck(device, corner, temp_c, settings)
    name = f"gmid_{device}_{corner}_{ngspice.temp_label(temp_c)}"
    ngspice.run(deck, run_dir, name)

    shape = settings.shape[3:]
    result = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for vds_index, vds in enumerate(settings.vds_v):
        path = run_dir / f"gmid_{vds_index + 1}.txt"
        values = read_table(path, device, columns, settings, vds)
        for quantity in QUANTITIES:
            for length_index in range(len(settings.lengths_um)):
                for vsb_index in range(len(settings.vsb_v)):
                    result[quantity][length_index, vsb_index, vds_index] = \
                        values[column(device, quantity, length_index, vsb_index)]
    return result


def read_table(path, device, columns, settings, vds):
    """Columns of one swept table, which must be of the device asked for, at the V_DS asked
    for, and hold every V_GS point of the settings."""
    try:
        first = path.read_text().split("\n", 1)[0].split()
    except OSError:
        raise SimulationError(f"{path}: ngspice wrote no data file") from None
    owners = sorted({name.split("__")[0] for name in first if "__" in name})
    if owners and owners != [device]:
        raise SimulationError(f"{path}:1: the table holds {', '.join(owners)}, not {device}")
    values = ngspice.read_columns(path, ["v-sweep", DRAIN, *columns])
    vgs = settings.vgs_v
    count = len(values["v-sweep"])
    if count != len(vgs):
        raise SimulationError(f"{path}:{count + 1}: {count} V_GS points at V_DS = {vds:g} V, "
                              f"expected {len(vgs)}")
    for index, (found, expected) in enumerate(zip(values["v-sweep"], vgs)):
        if abs(abs(found) - expected) > 1e-9:
            raise SimulationError(f"{path}:{index + 2}: V_GS = {found:g} V, the sweep settings "
                                  f"give {expected:g} V")
    for index, found in enumerate(values[DRAIN]):
        if abs(abs(found) - vds) > 1e-9:
            raise SimulationError(f"{path}:{index + 2}: V_DS = {found:g} V, the sweep settings "
                                  f"give {vds:g} V")
    return values


# CACHE

def save(tables, path):
    """Written next to its place and renamed, so a reader never sees half a file."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "wb") as stream:
            np.savez(stream, settings=np.array(tables.settings.text()), **tables.arrays)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def load(path, settings):
    try:
        with np.load(path, allow_pickle=False) as stored:
            text = str(stored["settings"])
            arrays = {name: stored[name] for name in VARIABLES}
    # np.load can raise many kinds of error on a damaged file, and each means the same here.
    except Exception as error:
        raise TableError(f"{path}: cache file cannot be read ({type(error).__name__}: {error}); "
                         "delete it to sweep again") from None
    if text != settings.text():
        raise TableError(f"{path}: cache file holds other sweep settings; delete it to sweep again")
    return Tables(settings, arrays, path)


# TABLES

class Tables:
    def __init__(self, settings, arrays, source):
        self.settings = settings
        self.arrays = arrays
        self.source = source
        self.grids = {}
        check(arrays, settings, source)

    @property
    def vds_range(self):
        return self.settings.vds_v[0], self.settings.vds_v[-1]

    @property
    def vsb_range(self):
        return self.settings.vsb_v[0], self.settings.vsb_v[-1]

    def lookup(self, device, corner, temp_c, variable, l_um, vgs, vds, vsb=0.0):
        grid = self.grid(device, corner, temp_c, variable)
        self.check_point(device, variable, l_um, vds, vsb, vgs)
        value = grid.at(l_um, vsb, vds, vgs)
        return math.exp(value) if variable in LOG_VARIABLES else value

    def check_point(self, device, variable, l_um, vds, vsb, vgs=None):
        settings = self.settings
        axes = [("L", l_um, settings.lengths_um, "um"), ("V_SB", vsb, settings.vsb_v, "V"),
                ("V_DS", vds, settings.vds_v, "V")]
        if vgs is not None:
            axes.append(("V_GS", vgs, (0.0, settings.vgs_stop_v), "V"))
        for name, value, axis, unit in axes:
            if not min(axis) <= value <= max(axis):
                raise TableError(f"{device} {variable}: {name} = {value:g} {unit} is outside the "
                                 f"table ({min(axis):g} to {max(axis):g} {unit})")

    def vgs_at(self, device, corner, temp_c, l_um, density, vds, vsb=0.0):
        """V_GS where id_w equals density. id_w rises with V_GS at every point of the table.
        The interpolated log(id_w) is linear in V_GS between two grid points, so the root is
        found by bisection over the grid points and then solved in one step."""
        grid = self.grid(device, corner, temp_c, "id_w")
        self.check_point(device, "id_w", l_um, vds, vsb)
        line = grid.line(l_um, vsb, vds)
        steps = self.settings.vgs_v.tolist()
        low, high = 0, len(steps) - 1
        bottom, top = line(low), line(high)
        target = math.log(density) if density > 0 else -math.inf
        if not bottom <= target <= top:
            raise TableError(f"{device} id_w: {density:.3g} A/um is outside the table "
                             f"({math.exp(bottom):.3g} to {math.exp(top):.3g} A/um at "
                             f"L = {l_um:g} um, V_DS = {vds:g} V, V_SB = {vsb:g} V, {corner}, "
                             f"{temp_c:g} C)")
        while high - low > 1:
            middle = (low + high) // 2
            value = line(middle)
            if value <= target:
                low, bottom = middle, value
            else:
                high, top = middle, value
        share = (target - bottom) / (top - bottom)
        return steps[low] + share * (steps[high] - steps[low])

    def diode_vgs(self, device, corner, temp_c, l_um, density, vsb=0.0):
        """V_GS of a diode-connected device, whose V_DS is its own V_GS. The drain moves its
        current little in saturation, so a few substitutions settle it."""
        drains = self.settings.vds_v
        vgs = self.vgs_at(device, corner, temp_c, l_um, density, drains[len(drains) // 2], vsb)
        for _ in range(DIODE_ITERATIONS):
            if not drains[0] <= vgs <= drains[-1]:
                raise TableError(f"{device} id_w: a diode at {density:.3g} A/um sits at "
                                 f"V_GS = {vgs:.3f} V, outside the table's V_DS "
                                 f"({drains[0]:g} to {drains[-1]:g} V)")
            again = self.vgs_at(device, corner, temp_c, l_um, density, vgs, vsb)
            if abs(again - vgs) < 1e-7:
                return again
            vgs = again
        raise TableError(f"{device} id_w: the diode V_GS at {density:.3g} A/um did not settle "
                         f"in {DIODE_ITERATIONS} steps")

    def grid(self, device, corner, temp_c, variable):
        settings = self.settings
        if device not in settings.devices:
            raise TableError(f"{device} {variable}: unknown device "
                             f"(tables hold {', '.join(settings.devices)})")
        if variable not in VARIABLES:
            raise TableError(f"{device} {variable}: unknown variable "
                             f"(tables hold {', '.join(VARIABLES)})")
        if corner not in settings.corners:
            raise TableError(f"{device} {variable}: corner {corner} is not in the tables "
                             f"({', '.join(settings.corners)})")
        if temp_c not in settings.temps_c:
            raise TableError(f"{device} {variable}: {temp_c:g} C is not a table temperature "
                             f"({', '.join(f'{temp:g}' for temp in settings.temps_c)} C)")

        key = (device, corner, temp_c, variable)
        if key not in self.grids:
            index = (settings.devices.index(device), settings.corners.index(corner),
                     settings.temps_c.index(temp_c))
            values = self.arrays[variable][index]
            if variable in LOG_VARIABLES:
                values = np.log(values)
            self.grids[key] = Grid(settings.lengths_um, settings.bin_edges_um,
                                   (settings.vsb_v, settings.vds_v, settings.vgs_v), values)
        return self.grids[key]


DIODE_ITERATIONS = 20
POLYNOMIAL_POINTS = 4           # cubic along L and V_DS where the points are there


def lagrange_weights(axis, x, first, last):
    """(index, weight) of the Lagrange polynomial through up to POLYNOMIAL_POINTS neighbouring
    points of axis[first:last + 1] around x."""
    inside = min(max(bisect.bisect_right(axis, x) - 1, first), last - 1)
    count = min(POLYNOMIAL_POINTS, last - first + 1)
    start = min(max(inside - (count - 1) // 2, first), last - count + 1)
    points = range(start, start + count)
    weights = []
    for index in points:
        weight = 1.0
        for other in points:
            if other != index:
                weight *= (x - axis[other]) / (axis[index] - axis[other])
        weights.append((index, weight))
    return weights


def linear_weights(axis, x):
    index = min(max(bisect.bisect_right(axis, x) - 1, 0), len(axis) - 2)
    share = (x - axis[index]) / (axis[index + 1] - axis[index])
    return ((index, 1.0 - share), (index + 1, share))


class Grid:
    """Interpolation in one slice of a table, shaped (L, V_SB, V_DS, V_GS).

    Along L it is a cubic in log L through the neighbouring grid points of the bin that holds
    L, along V_DS a cubic through the neighbouring points, where g_ds falls by decades near the
    saturation edge and a straight line between points can be 20 % off, and along V_SB and V_GS it
    is linear. Look-ups run in plain Python on a flat view of the values, which is faster than
    numpy for one point."""

    def __init__(self, lengths_um, bin_edges_um, axes, values):
        self.lengths = [math.log(length) for length in lengths_um]
        self.edges = [math.log(edge) for edge in sorted(bin_edges_um)]
        places = [self.lengths.index(edge) for edge in self.edges]
        self.bins = list(zip([0, *places], [*places, len(self.lengths) - 1]))
        self.axes = [np.asarray(axis, dtype=float).tolist() for axis in axes]
        values = np.ascontiguousarray(values, dtype=float)
        expected = (len(self.lengths), *(len(axis) for axis in self.axes))
        if values.shape != expected:
            raise TableError(f"a grid of shape {values.shape} on axes of "
                             f"{', '.join(str(size) for size in expected)} points")
        self.flat = memoryview(values.reshape(-1))
        self.strides = [size // values.itemsize for size in values.strides]

    def length_weights(self, l_um):
        """The points of the bin that holds l_um, both of its edges among them, since the
        kit's models nearly meet at a bin edge."""
        x = math.log(l_um)
        first, last = self.bins[bisect.bisect_right(self.edges, x)]
        return lagrange_weights(self.lengths, x, first, last)

    def terms(self, l_um, vsb, vds):
        """(offset, weight) of every V_GS line that the point mixes."""
        length_stride, vsb_stride, vds_stride, _ = self.strides
        drains = self.axes[1]
        sources = linear_weights(self.axes[0], vsb)
        drain_weights = lagrange_weights(drains, vds, 0, len(drains) - 1)
        found = []
        for length_index, length_weight in self.length_weights(l_um):
            for vsb_index, vsb_weight in sources:
                for vds_index, vds_weight in drain_weights:
                    weight = length_weight * vsb_weight * vds_weight
                    if weight:
                        found.append((length_index * length_stride + vsb_index * vsb_stride
                                      + vds_index * vds_stride, weight))
        return found

    def line(self, l_um, vsb, vds):
        """The interpolated values at the V_GS grid points, as a function of the point's index."""
        terms = self.terms(l_um, vsb, vds)
        flat = self.flat

        def at(index):
            return sum(flat[offset + index] * weight for offset, weight in terms)
        return at

    def at(self, l_um, vsb, vds, vgs):
        (low, low_share), (high, high_share) = linear_weights(self.axes[2], vgs)
        flat = self.flat
        total = 0.0
        for offset, weight in self.terms(l_um, vsb, vds):
            total += weight * (flat[offset + low] * low_share + flat[offset + high] * high_share)
        return total


def check(arrays, settings, source):
    """A table with a missing, non-finite or non-physical point is refused."""
    for variable in VARIABLES:
        if variable not in arrays:
            raise TableError(f"{source}: no {variable} table")
        values = arrays[variable]
        if not isinstance(values, np.ndarray) or values.dtype.kind != "f":
            raise TableError(f"{source}: {variable} table does not hold real numbers")
        if values.shape != settings.shape:
            raise TableError(f"{source}: {variable} table has shape {values.shape}, "
                             f"expected {settings.shape}")
        for device_index, device in enumerate(settings.devices):
            device_values = values[device_index]
            if not np.all(np.isfinite(device_values)):
                raise TableError(f"{source}: {device} {variable} has a missing point")
            if variable in LOG_VARIABLES and not np.all(device_values > 0):
                raise TableError(f"{source}: {device} {variable} is not positive everywhere")
            if variable == "id_w" and not np.all(np.diff(device_values, axis=-1) > 0):
                raise TableError(f"{source}: {device} {variable} does not rise with V_GS "
                                 "everywhere")
