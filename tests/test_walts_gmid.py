import dataclasses
import math
import os
import shutil
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from walts import gmid, ngspice, views
from walts.gmid import TableError
from walts.ngspice import SimulationError

from helpers import stand_in

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "walts"
LIMIT = 0.03


# SYNTHETIC TABLE
# Every per-width value is exponential in V_GS and V_SB and a power of L, so linear
# interpolation of its logarithm is exact. Each device, corner and temperature has its own
# factor, so a look-up in the wrong slice shows.

SMALL = gmid.Settings(devices=("nfet_01v8", "pfet_01v8"), corners=("tt", "ss"),
                      temps_c=(-40, 27), lengths_um=(1.0, 4.0, 16.0), vsb_v=(0.0, 0.2, 0.4),
                      vgs_steps=18)


def factor(device, corner, temp_c):
    return (1 + SMALL.devices.index(device) + 10 * SMALL.corners.index(corner)
            + 100 * SMALL.temps_c.index(temp_c))


def id_w(device, corner, temp_c, l_um, vgs, vsb):
    return factor(device, corner, temp_c) * 1e-12 * math.exp(vgs / 0.05 - vsb / 0.2) / l_um


def gm_id(device, corner, temp_c, l_um, vgs, vsb):
    return factor(device, corner, temp_c) + 25 - 10 * vgs + vsb


def small_arrays():
    arrays = {name: np.empty(SMALL.shape) for name in gmid.VARIABLES}
    for index in np.ndindex(SMALL.shape):
        device, corner, temp, length, vsb, vgs = index
        point = (SMALL.devices[device], SMALL.corners[corner], SMALL.temps_c[temp],
                 SMALL.lengths_um[length], SMALL.vgs_v[vgs], SMALL.vsb_v[vsb])
        arrays["id_w"][index] = id_w(*point)
        arrays["gm_id"][index] = gm_id(*point)
        arrays["gm_w"][index] = arrays["id_w"][index] * arrays["gm_id"][index]
        arrays["gds_w"][index] = arrays["id_w"][index] * 0.01
        arrays["cgg_w"][index] = 5e-15
    return arrays


@pytest.fixture
def small():
    return gmid.Tables(SMALL, small_arrays(), "synthetic")


def small_cache(build_dir):
    path = gmid.cache_path(build_dir, SMALL)
    gmid.save(gmid.Tables(SMALL, small_arrays(), "synthetic"), path)
    return path


# SWEPT TABLES
# Built once into the repository's build/walts, so that walts size finds the cache.

@pytest.fixture(scope="module")
def swept():
    start = time.perf_counter()
    tables = gmid.build(BUILD)
    print(f"\ngm/ID tables ready in {time.perf_counter() - start:.1f} s from {tables.source}")
    return tables


def operating_point(device, corner, temp_c, l_um, vgs, vsb, run_dir):
    """gm/ID and id_w of one instance from its own operating point, PMOS below its body."""
    model = gmid.KIT_PREFIX + device
    sign = -1 if device.startswith("pfet") else 1
    locked = next(item for item in views.LOCKED if item.name == corner)
    deck = [f"* operating point of {model}",
            *views.model_lines("flat", locked),
            ".option gmin=1e-15",
            f".temp {temp_c:g}",
            "vb b 0 0",
            f"vs s 0 {sign * vsb:g}",
            f"vg g 0 {sign * (vsb + vgs):g}",
            f"vd d 0 {sign * (vsb + 0.9):g}",
            f"xm d g s b {model} w={gmid.FINGER_W_UM:g} l={l_um:g} nf=1",
            ".control", "op",
            f"let gm_s = @m.xm.m{model}[gm]",
            f"let id_a = @m.xm.m{model}[id]",
            "print gm_s id_a", ".endc", ".end"]
    output = ngspice.run("\n".join(deck) + "\n", run_dir, "op")
    values = ngspice.printed_values(output, ["gm_s", "id_a"], run_dir / "op.out")
    return {"gm_id": values["gm_s"] / values["id_a"],
            "id_w": values["id_a"] / gmid.FINGER_W_UM}


@pytest.mark.parametrize("device, corner, temp_c, l_um, vgs, vsb", [
    ("nfet_01v8_lvt", "tt", 27, 1.5, 0.355, 0.15),
    ("pfet_01v8", "ss", -40, 3.0, 1.275, 0.25),
], ids=["nfet_01v8_lvt_weak", "pfet_01v8_moderate"])
def test_lookup_matches_operating_point(swept, tmp_path, device, corner, temp_c, l_um, vgs,
                                        vsb):
    direct = operating_point(device, corner, temp_c, l_um, vgs, vsb, tmp_path / "op")
    errors = {}
    figures = []
    for variable in ("gm_id", "id_w"):
        table = swept.lookup(device, corner, temp_c, variable, l_um, vgs, vsb)
        errors[variable] = table / direct[variable] - 1
        figures.append(f"{variable} table {table:.4g}, op {direct[variable]:.4g}, "
                       f"{100 * errors[variable]:+.2f} %")
    text = (f"{device} {corner} {temp_c} C, L = {l_um} um, V_GS = {vgs} V, V_SB = {vsb} V: "
            + "; ".join(figures))
    print(text)
    assert all(abs(error) <= LIMIT for error in errors.values()), text


def test_swept_round_trip(swept):
    vgs = swept.vgs_at("nfet_01v8_lvt", "tt", 27, 1.5, 2e-9, 0.15)
    assert 0.2 < vgs < 0.5
    assert swept.lookup("nfet_01v8_lvt", "tt", 27, "id_w", 1.5, vgs, 0.15) == \
        pytest.approx(2e-9, rel=1e-6)


def test_second_build_reads_the_cache(swept, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, "exit 3\n")))
    start = time.perf_counter()
    again = gmid.build(BUILD)
    print(f"\ncached gm/ID tables read in {time.perf_counter() - start:.2f} s")
    assert again.source == swept.source
    for variable in gmid.VARIABLES:
        assert np.array_equal(again.arrays[variable], swept.arrays[variable])


# LOOK-UPS

def test_lookup_between_grid_points(small):
    point = ("pfet_01v8", "ss", -40, 2.5, 0.337, 0.13)
    assert small.lookup(*point[:3], "id_w", *point[3:]) == pytest.approx(id_w(*point), rel=1e-9)
    assert small.lookup(*point[:3], "gm_id", *point[3:]) == pytest.approx(gm_id(*point), rel=1e-9)
    other = ("nfet_01v8", "tt", 27, 2.5, 0.337, 0.13)
    assert small.lookup(*other[:3], "id_w", *other[3:]) == pytest.approx(id_w(*other), rel=1e-9)


@pytest.mark.parametrize("device, corner, temp_c, variable, l_um, vgs, vsb", [
    ("nfet_01v8", "tt", 27, "gm_id", 16.0, 1.8, 0.4),
    ("nfet_01v8", "tt", 27, "gm_id", 1.0, 0.0, 0.0),
])
def test_lookup_at_the_table_edges(small, device, corner, temp_c, variable, l_um, vgs, vsb):
    expected = gm_id(device, corner, temp_c, l_um, vgs, vsb)
    assert small.lookup(device, corner, temp_c, variable, l_um, vgs, vsb) == \
        pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("device, corner, temp_c, variable, l_um, vgs, vsb, words", [
    ("nfet_01v8", "tt", 27, "gm_id", 16.01, 0.5, 0.0, "L = 16.01 um"),
    ("nfet_01v8", "tt", 27, "gm_id", 0.99, 0.5, 0.0, "L = 0.99 um"),
    ("nfet_01v8", "tt", 27, "id_w", 4.0, 1.801, 0.0, "V_GS = 1.801 V"),
    ("nfet_01v8", "tt", 27, "id_w", 4.0, -0.001, 0.0, "V_GS = -0.001 V"),
    ("pfet_01v8", "tt", 27, "gm_w", 4.0, 0.5, -0.001, "V_SB = -0.001 V"),
    ("pfet_01v8", "tt", 27, "gm_w", 4.0, 0.5, 0.401, "V_SB = 0.401 V"),
    ("pfet_01v8", "tt", 85, "gds_w", 4.0, 0.5, 0.0, "85 C"),
    ("pfet_01v8", "sf", 27, "cgg_w", 4.0, 0.5, 0.0, "corner sf"),
    ("nfet_03v3_nvt", "tt", 27, "gm_id", 4.0, 0.5, 0.0, "unknown device"),
    ("nfet_01v8", "tt", 27, "vth", 4.0, 0.5, 0.0, "unknown variable"),
])
def test_lookup_outside_the_table_fails(small, device, corner, temp_c, variable, l_um, vgs,
                                        vsb, words):
    with pytest.raises(TableError) as raised:
        small.lookup(device, corner, temp_c, variable, l_um, vgs, vsb)
    message = str(raised.value)
    assert message.startswith(f"{device} {variable}: ")
    assert words in message


@pytest.mark.parametrize("density", [3e-12, 1e-9, 2e-6])
def test_vgs_at_round_trip(small, density):
    vgs = small.vgs_at("pfet_01v8", "ss", -40, 2.5, density, 0.13)
    assert small.lookup("pfet_01v8", "ss", -40, "id_w", 2.5, vgs, 0.13) == \
        pytest.approx(density, rel=1e-6)


def test_vgs_at_the_top_of_the_table(small):
    top = small.lookup("nfet_01v8", "tt", 27, "id_w", 4.0, 1.8)
    assert small.vgs_at("nfet_01v8", "tt", 27, 4.0, top) == pytest.approx(1.8)
    with pytest.raises(TableError, match=r"^nfet_01v8 id_w: .* A/um is outside the table"):
        small.vgs_at("nfet_01v8", "tt", 27, 4.0, top * 1.001)


def test_vgs_at_below_the_table_fails(small):
    bottom = small.lookup("nfet_01v8", "tt", 27, "id_w", 4.0, 0.0)
    with pytest.raises(TableError, match=r"^nfet_01v8 id_w: .* A/um is outside the table"):
        small.vgs_at("nfet_01v8", "tt", 27, 4.0, bottom * 0.999)


def test_vgs_at_the_bottom_of_the_table(small):
    bottom = small.lookup("pfet_01v8", "ss", -40, "id_w", 2.5, 0.0, 0.13)
    assert small.vgs_at("pfet_01v8", "ss", -40, 2.5, bottom, 0.13) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("density", [1e-12, 4e-9, 3e-7, 2e-5])
def test_vgs_at_against_a_root_finder(swept, density):
    # a second solution on the swept tables, between grid points of L and V_SB: brentq on
    # the interpolated id_w, to 1e-12 V
    def excess(vgs):
        return math.log(swept.lookup("nfet_01v8_lvt", "tt", 27, "id_w", 1.5, vgs, 0.15) / density)

    expected = brentq(excess, 0.0, 1.8, xtol=1e-12)
    assert swept.vgs_at("nfet_01v8_lvt", "tt", 27, 1.5, density, 0.15) == \
        pytest.approx(expected, abs=1e-9)


# INTERPOLATION GRID

def random_grid(seed, shape):
    generator = np.random.default_rng(seed)
    axes = [np.cumsum(generator.uniform(0.1, 1.0, size)) for size in shape]
    return axes, generator.normal(size=shape)


def grid_points(axes):
    generator = np.random.default_rng(8)
    points = [tuple(generator.uniform(axis[0], axis[-1]) for axis in axes) for _ in range(500)]
    return points + [tuple(axis[0] for axis in axes), tuple(axis[-1] for axis in axes),
                     tuple(axis[1] for axis in axes), tuple(axis[-2] for axis in axes)]


def test_grid_gives_the_bits_of_scipy_in_three_dimensions():
    axes, values = random_grid(7, (11, 8, 181))
    grid = gmid.Grid(axes, values)
    reference = RegularGridInterpolator(axes, values)
    for point in grid_points(axes):
        assert grid.at(point) == float(reference([point])[0]), point


def test_grid_in_two_dimensions():
    # scipy has a path of its own for two dimensions, which sums in another order
    axes, values = random_grid(7, (5, 7))
    grid = gmid.Grid(axes, values)
    reference = RegularGridInterpolator(axes, values)
    for point in grid_points(axes):
        assert grid.at(point) == pytest.approx(float(reference([point])[0]), rel=1e-12, abs=1e-14)


def test_grid_refuses_values_of_another_shape():
    axes, values = random_grid(7, (3, 4))
    with pytest.raises(TableError, match=r"shape \(4, 3\) on axes of 3, 4 points"):
        gmid.Grid(axes, values.T)


# TABLE CHECKS

@pytest.mark.parametrize("variable, index, value, words", [
    ("id_w", (1, 0, 1, 2, 1, 5), np.nan, "pfet_01v8 id_w has a missing point"),
    ("cgg_w", (0, 1, 0, 0, 2, 0), np.inf, "nfet_01v8 cgg_w has a missing point"),
    ("gds_w", (0, 0, 0, 1, 0, 3), 0.0, "nfet_01v8 gds_w is not positive everywhere"),
    ("id_w", (1, 1, 1, 0, 0, 7), 1.0, "pfet_01v8 id_w does not rise with V_GS"),
])
def test_bad_point_is_refused(variable, index, value, words):
    arrays = small_arrays()
    arrays[variable][index] = value
    with pytest.raises(TableError, match=words):
        gmid.Tables(SMALL, arrays, "synthetic")


# CORNERS

@pytest.mark.parametrize("name", [corner.name for corner in views.LOCKED])
def test_locked_corner_is_found_by_its_own_name(name):
    assert gmid.locked_corner(name).name == name


def test_unknown_corner_fails():
    with pytest.raises(TableError, match="corner sf is not a locked corner"):
        gmid.locked_corner("sf")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_sweep_deck_loads_its_own_corner(corner):
    deck, _ = gmid.sweep_deck("nfet_01v8", corner, TINY)
    loads = [line for line in deck.splitlines() if line.startswith(".lib")]
    assert loads == [f".lib {views.library(gmid.VIEW)} {corner}"]


# CACHE

def test_cache_is_read_without_ngspice(tmp_path, monkeypatch):
    path = small_cache(tmp_path)
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, "exit 3\n")))
    tables = gmid.build(tmp_path, SMALL)
    assert tables.source == path
    assert tables.lookup("pfet_01v8", "ss", -40, "id_w", 2.5, 0.337, 0.13) == \
        pytest.approx(id_w("pfet_01v8", "ss", -40, 2.5, 0.337, 0.13), rel=1e-9)


def test_changed_setting_sweeps_anew(tmp_path, monkeypatch):
    small_cache(tmp_path)
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, "exit 3\n")))
    changed = dataclasses.replace(SMALL, vds_v=0.8)
    assert gmid.cache_path(tmp_path, changed) != gmid.cache_path(tmp_path, SMALL)
    with pytest.raises(SimulationError, match="ngspice exited with 3"):
        gmid.build(tmp_path, changed)


def kit_copy(tmp_path, monkeypatch):
    """A copy of the flat model set under a PDK_ROOT of its own. Its corner files load parts
    of libs.ref, which is linked."""
    kit = views.kit_folder()
    source = views.library(gmid.VIEW).parent
    target = tmp_path / "pdk" / "sky130A" / source.relative_to(kit)
    shutil.copytree(source, target)
    (tmp_path / "pdk" / "sky130A" / "libs.ref").symlink_to(kit / "libs.ref")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return target


@pytest.mark.parametrize("part", ["corner_file", "shared_file", "unused_file"])
def test_cache_key_holds_the_model_files_of_each_corner(tmp_path, monkeypatch, part):
    folder = kit_copy(tmp_path, monkeypatch)
    settings = dataclasses.replace(TINY, corners=("ss",))
    before = gmid.cache_path(tmp_path, settings)
    changed = {"corner_file": folder / "corners" / "ss.spice",
               "shared_file": folder / "continuous" / "models_fet.spice",
               "unused_file": folder / "corners" / "ff.spice"}[part]
    with changed.open("a") as stream:
        stream.write("* one more line\n")
    after = gmid.cache_path(tmp_path, settings)
    assert (after != before) == (part != "unused_file")


def test_cache_key_holds_the_corner(tmp_path):
    keys = {gmid.cache_path(tmp_path, dataclasses.replace(TINY, corners=(corner,)))
            for corner in ("tt", "ss", "ff")}
    assert len(keys) == 3


def wrong_shape(path):
    arrays = {name: values[:, :, :, :2] for name, values in small_arrays().items()}
    with path.open("wb") as stream:
        np.savez(stream, settings=np.array(SMALL.text()), **arrays)


def other_settings(path):
    changed = dataclasses.replace(SMALL, gmin=1e-14)
    with path.open("wb") as stream:
        np.savez(stream, settings=np.array(changed.text()), **small_arrays())


def missing_point(path):
    arrays = small_arrays()
    arrays["gm_id"][0, 0, 0, 0, 0, 0] = np.nan
    with path.open("wb") as stream:
        np.savez(stream, settings=np.array(SMALL.text()), **arrays)


@pytest.mark.parametrize("spoil, words", [
    (lambda path: path.write_bytes(b"not a table\n" * 40), "cannot be read"),
    (lambda path: path.write_bytes(path.read_bytes()[: path.stat().st_size // 2]),
     "cannot be read"),
    (lambda path: path.write_bytes(b""), "cannot be read"),
    (wrong_shape, "shape"),
    (other_settings, "other sweep settings"),
    (missing_point, "missing point"),
], ids=["garbled", "truncated", "empty", "wrong_shape", "other_settings", "missing_point"])
def test_bad_cache_file_is_named(tmp_path, monkeypatch, spoil, words):
    path = small_cache(tmp_path)
    spoil(path)
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, "exit 3\n")))
    with pytest.raises(TableError, match=words) as raised:
        gmid.build(tmp_path, SMALL)
    assert str(path) in str(raised.value)


# SWEEP OUTPUT

TINY = gmid.Settings(devices=("nfet_01v8",), corners=("tt",), temps_c=(27,),
                     lengths_um=(1.0, 4.0), vsb_v=(0.0, 0.2), vgs_steps=18)


def sweep_text(drop_row=False, drop_field=False, nan=False):
    _, columns = gmid.sweep_deck("nfet_01v8", "tt", TINY)
    rows = [" v-sweep " + " ".join(columns)]
    for vgs in TINY.vgs_v:
        current = 1e-12 * math.exp(vgs / 0.05)
        values = {"id": current, "gm": current / 0.05, "gds": current * 0.01, "cgg": 5e-14}
        rows.append(" ".join(f"{number:.6e}"
                             for number in [vgs] + [values[name.split("__")[1].split("_")[0]] for name in columns]))
    if nan:
        rows[5] = rows[5].rsplit(" ", 1)[0] + " nan"
    if drop_field:
        rows[7] = rows[7].rsplit(" ", 1)[0]
    if drop_row:
        rows.pop()
    return "\n".join(rows) + "\n"


def sweep_with(tmp_path, monkeypatch, text):
    data = tmp_path / "data"
    data.mkdir()
    (data / "gmid_1.txt").write_text(text)
    folder = stand_in(tmp_path, f"cp {data}/gmid_1.txt .\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return gmid.build(tmp_path / "build", TINY)


def test_sweep_output_is_read(tmp_path, monkeypatch):
    tables = sweep_with(tmp_path, monkeypatch, sweep_text())
    assert tables.lookup("nfet_01v8", "tt", 27, "gm_id", 2.0, 0.45, 0.1) == pytest.approx(20.0)
    assert tables.lookup("nfet_01v8", "tt", 27, "id_w", 2.0, 0.45, 0.1) == \
        pytest.approx(1e-12 * math.exp(9) / 4, rel=1e-9)
    assert tables.source.is_file()


@pytest.mark.parametrize("spoil, words", [
    ({"nan": True}, r"gmid_1.txt:6: nfet_01v8__\w+ = nan is not a finite number"),
    ({"drop_row": True}, r"gmid_1.txt:19: 18 V_GS points at 27 C, expected 19"),
    ({"drop_field": True}, r"gmid_1.txt:8: expected 17 columns"),
], ids=["nan", "short_column", "short_row"])
def test_missing_sweep_point_fails(tmp_path, monkeypatch, spoil, words):
    with pytest.raises(SimulationError, match=words):
        sweep_with(tmp_path, monkeypatch, sweep_text(**spoil))
    assert not list((tmp_path / "build" / "gmid").glob("*.npz"))


@pytest.mark.parametrize("spoil, words", [
    (lambda text: text.replace("4.000000e-01 ", "4.0000x0e-01 ", 1),
     r"gmid_1.txt:\d+: v-sweep = 4.0000x0e-01 is not a number"),
    (lambda text: text.replace("1.000000e-01 ", "1.000000e-01 1.0 ", 1),
     r"gmid_1.txt:3: expected 17 columns, found 18"),
    (lambda text: text.replace("2.000000e-01 ", "2.500000e-01 ", 1),
     r"gmid_1.txt:4: V_GS = 0.25 V, the sweep settings give 0.2 V"),
    (lambda text: text[:len(text) * 2 // 3],
     r"gmid_1.txt:\d+: expected 17 columns|gmid_1.txt:\d+: \d+ V_GS points"),
    (lambda text: text.split("\n", 1)[0] + "\n",
     r"gmid_1.txt: too few rows"),
    (lambda text: text.replace("nfet_01v8__", "pfet_01v8__"),
     r"gmid_1.txt:1: the table holds pfet_01v8, not nfet_01v8"),
], ids=["garbled_number", "extra_field", "other_vgs", "truncated", "header_only", "other_device"])
def test_garbled_sweep_table_fails(tmp_path, monkeypatch, spoil, words):
    text = sweep_text()
    assert spoil(text) != text
    with pytest.raises(SimulationError, match=words):
        sweep_with(tmp_path, monkeypatch, spoil(text))
    assert not list((tmp_path / "build" / "gmid").glob("*.npz"))


@pytest.mark.parametrize("script, words", [
    ("echo 'Circuit: stand-in'\nexit 3\n", "ngspice exited with 3"),
    ("echo 'Error: unknown subckt: x0_0'\nexit 0\n", "reported a failure"),
], ids=["exit_3", "error_text"])
def test_failed_sweep_is_an_error(tmp_path, monkeypatch, script, words):
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, script)))
    with pytest.raises(SimulationError, match=words):
        gmid.build(tmp_path, TINY)
    assert not list((tmp_path / "gmid").glob("*.npz"))
