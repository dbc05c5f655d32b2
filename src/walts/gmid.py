import bisect
import dataclasses
import hashlib
import itertools
import json
import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from walts import WaltsError, ngspice, views
from walts.devices import KIT_PREFIX
from walts.ngspice import SimulationError

DEVICES = ("nfet_01v8_lvt", "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt")
FINGER_W_UM = 4.0
VIEW = "flat"                   # the sign-off's model set

VARIABLES = ("gm_id", "id_w", "gm_w", "gds_w", "cgg_w")
LOG_VARIABLES = ("id_w", "gm_w", "gds_w", "cgg_w")
QUANTITIES = ("id", "gm", "gds", "cgg")     # per instance, as swept

# ngspice 45 has no cggb for BSIM4v5, and its cgg holds the intrinsic part only. The overlap
# capacitances cgso and cgdo are added, which matches the gate's AC admittance within 1 %.
INSTANCE_VECTORS = {
    "id": ("id",),
    "gm": ("gm",),
    "gds": ("gds",),
    "cgg": ("cgg", "cgso", "cgdo"),
}


class TableError(WaltsError):
    pass


@dataclass(frozen=True)
class Settings:
    devices: tuple = DEVICES
    corners: tuple = ("tt", "ss", "ff")
    temps_c: tuple = (-40, 27, 125)
    # Half-octave steps, because the kit's L bins meet at each octave and bend within.
    lengths_um: tuple = (0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.0, 16.0)
    vsb_v: tuple = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7)
    vgs_stop_v: float = 1.8
    vgs_steps: int = 180        # 10 mV
    vds_v: float = 0.9
    width_um: float = FINGER_W_UM
    gmin: float = 1e-15

    @property
    def vgs_v(self):
        return np.linspace(0.0, self.vgs_stop_v, self.vgs_steps + 1)

    @property
    def shape(self):
        return (len(self.devices), len(self.corners), len(self.temps_c), len(self.lengths_um),
                len(self.vsb_v), self.vgs_steps + 1)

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
            digest.update(sweep_deck(device, corner, settings)[0].encode())
    return Path(build_dir) / "gmid" / f"{views.library(VIEW).name}.{digest.hexdigest()[:16]}.npz"


def build(build_dir, settings=SETTINGS):
    """Tables of every device, corner and temperature, read from the cache or swept anew."""
    path = cache_path(build_dir, settings)
    if path.exists():
        ngspice.say(f"gm/ID     tables read from {path}")
        return load(path, settings)

    run_root = Path(build_dir) / "gmid" / "runs"
    jobs = [(device, corner) for device in settings.devices for corner in settings.corners]

    def folder(job):
        device, corner = job
        return run_root / f"{device}_{corner}"

    def one(job):
        return sweep(*job, settings, folder(job))

    results = ngspice.run_pool("gm/ID", jobs, one, folder)

    arrays = {name: np.empty(settings.shape) for name in QUANTITIES}
    for (device, corner), result in zip(jobs, results):
        index = (settings.devices.index(device), settings.corners.index(corner))
        for name in QUANTITIES:
            arrays[name][index] = result[name]

    tables = Tables(settings, per_width(arrays, settings.width_um), path)
    save(tables, path)
    ngspice.say(f"gm/ID     tables swept into {path}")
    return tables


def per_width(arrays, width_um):
    return {
        "gm_id": arrays["gm"] / arrays["id"],
        "id_w": arrays["id"] / width_um,
        "gm_w": arrays["gm"] / width_um,
        "gds_w": arrays["gds"] / width_um,
        "cgg_w": arrays["cgg"] / width_um,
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


def sweep_deck(device, corner, settings):
    """One instance per length and V_SB, with V_GS swept at every temperature.

    Voltages are magnitudes, so a PMOS is biased with every node below its body."""
    model = KIT_PREFIX + device
    sign = -1 if device.startswith("pfet") else 1
    lines = [f"* gm/ID sweep of {model}, {VIEW} models, corner {corner}",
             *views.model_lines(VIEW, locked_corner(corner)),
             f".option gmin={settings.gmin:g}",
             "vgs g 0 0",
             "vb b 0 0"]
    saved = []
    lets = []
    for vsb_index, vsb in enumerate(settings.vsb_v):
        lines += [f"vs{vsb_index} s{vsb_index} 0 {sign * vsb:g}",
                  f"vg{vsb_index} g{vsb_index} g {sign * vsb:g}",
                  f"vd{vsb_index} d{vsb_index} 0 {sign * (vsb + settings.vds_v):g}"]
        for length_index, length in enumerate(settings.lengths_um):
            instance = f"x{length_index}_{vsb_index}"
            lines.append(f"{instance} d{vsb_index} g{vsb_index} s{vsb_index} b {model} "
                         f"w={settings.width_um:g} l={length:g} nf=1")
            for quantity, parameters in INSTANCE_VECTORS.items():
                vectors = [f"@m.{instance}.m{model}[{parameter}]" for parameter in parameters]
                saved += vectors
                lets.append(f"let {column(device, quantity, length_index, vsb_index)} = "
                            + " + ".join(vectors))
    step = settings.vgs_stop_v / settings.vgs_steps
    columns = [column(device, quantity, length_index, vsb_index)
               for quantity in QUANTITIES
               for length_index in range(len(settings.lengths_um))
               for vsb_index in range(len(settings.vsb_v))]
    lines += [".save " + " ".join(saved),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "let index = 0",
              f"foreach temp_c {' '.join(f'{temp:g}' for temp in settings.temps_c)}",
              "option temp=$temp_c",
              "let index = index + 1",
              "set point = $&index",
              f"dc vgs 0 {sign * settings.vgs_stop_v:g} {sign * step:g}",
              *lets,
              f"wrdata gmid_{{$point}}.txt {' '.join(columns)}",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", columns


def sweep(device, corner, settings, run_dir):
    """Per-instance quantities of one device and corner, each shaped (temp, L, V_SB, V_GS)."""
    deck, columns = sweep_deck(device, corner, settings)
    name = f"gmid_{device}_{corner}"
    ngspice.run(deck, run_dir, name)

    shape = settings.shape[2:]
    result = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for temp_index, temp in enumerate(settings.temps_c):
        path = run_dir / f"gmid_{temp_index + 1}.txt"
        values = read_table(path, device, columns, settings, temp)
        for quantity in QUANTITIES:
            for length_index in range(len(settings.lengths_um)):
                for vsb_index in range(len(settings.vsb_v)):
                    result[quantity][temp_index, length_index, vsb_index] = \
                        values[column(device, quantity, length_index, vsb_index)]
    return result


def read_table(path, device, columns, settings, temp_c):
    """Columns of one swept table, which must be of the device asked for and hold every V_GS
    point of the settings."""
    try:
        first = path.read_text().split("\n", 1)[0].split()
    except OSError:
        raise SimulationError(f"{path}: ngspice wrote no data file") from None
    owners = sorted({name.split("__")[0] for name in first if "__" in name})
    if owners and owners != [device]:
        raise SimulationError(f"{path}:1: the table holds {', '.join(owners)}, not {device}")
    values = ngspice.read_columns(path, ["v-sweep", *columns])
    vgs = settings.vgs_v
    count = len(values["v-sweep"])
    if count != len(vgs):
        raise SimulationError(f"{path}:{count + 1}: {count} V_GS points at {temp_c:g} C, "
                              f"expected {len(vgs)}")
    for index, (found, expected) in enumerate(zip(values["v-sweep"], vgs)):
        if abs(abs(found) - expected) > 1e-9:
            raise SimulationError(f"{path}:{index + 2}: V_GS = {found:g} V, the sweep settings "
                                  f"give {expected:g} V")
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

    def lookup(self, device, corner, temp_c, variable, l_um, vgs, vsb=0.0):
        grid = self.grid(device, corner, temp_c, variable)
        settings = self.settings
        for name, value, axis, unit in (("L", l_um, settings.lengths_um, "um"),
                                        ("V_SB", vsb, settings.vsb_v, "V"),
                                        ("V_GS", vgs, (0.0, settings.vgs_stop_v), "V")):
            if not min(axis) <= value <= max(axis):
                raise TableError(f"{device} {variable}: {name} = {value:g} {unit} is outside the "
                                 f"table ({min(axis):g} to {max(axis):g} {unit})")
        value = grid.at((math.log(l_um), vsb, vgs))
        return math.exp(value) if variable in LOG_VARIABLES else value

    def vgs_at(self, device, corner, temp_c, l_um, density, vsb=0.0):
        """V_GS where id_w equals density. id_w rises with V_GS in every table, so the root is
        unique. The interpolated log(id_w) is linear in V_GS between two grid points, so the
        root is found by bisection over the grid points and then solved in one step."""
        def id_w(vgs):
            return self.lookup(device, corner, temp_c, "id_w", l_um, vgs, vsb)

        steps = self.settings.vgs_v.tolist()
        low, high = 0, len(steps) - 1
        least, most = id_w(steps[low]), id_w(steps[high])
        if not least <= density <= most:
            raise TableError(f"{device} id_w: {density:.3g} A/um is outside the table "
                             f"({least:.3g} to {most:.3g} A/um at L = {l_um:g} um, "
                             f"V_SB = {vsb:g} V, {corner}, {temp_c:g} C)")
        bottom, top = math.log(least), math.log(most)
        target = math.log(density)
        while high - low > 1:
            middle = (low + high) // 2
            value = math.log(id_w(steps[middle]))
            if value <= target:
                low, bottom = middle, value
            else:
                high, top = middle, value
        share = (target - bottom) / (top - bottom)
        return steps[low] + share * (steps[high] - steps[low])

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
            axes = (np.log(settings.lengths_um), np.array(settings.vsb_v), settings.vgs_v)
            self.grids[key] = Grid(axes, values)
        return self.grids[key]


class Grid:
    """Linear interpolation on a rectilinear grid of any dimension.

    Scalar look-ups run in plain Python, about thirty times faster than scipy's
    RegularGridInterpolator on one point. The corners of the cell are weighted and summed in the
    order of its general path, so in three dimensions both give the same value to the last bit."""

    def __init__(self, axes, values):
        self.axes = [np.asarray(axis, dtype=float).tolist() for axis in axes]
        values = np.asarray(values, dtype=float)
        if values.shape != tuple(len(axis) for axis in self.axes):
            raise TableError(f"a grid of shape {values.shape} on axes of "
                             f"{', '.join(str(len(axis)) for axis in self.axes)} points")
        self.nested = values.tolist()

    def at(self, point):
        """The interpolated value at a point inside the grid."""
        ends = []
        for axis, value in zip(self.axes, point, strict=True):
            index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
            distance = (value - axis[index]) / (axis[index + 1] - axis[index])
            ends.append(((index, 1 - distance), (index + 1, distance)))
        total = 0.0
        for corner in itertools.product(*ends):
            weight = 1.0
            entry = self.nested
            for index, share in corner:
                weight = weight * share
                entry = entry[index]
            total = total + entry * weight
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
