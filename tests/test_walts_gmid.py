import dataclasses
import math
import os
import re
import shutil
import time
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from walts import gmid, ngspice, views
from walts.gmid import TableError
from walts.ngspice import SimulationError

from helpers import stand_in

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "walts"
LIMIT = 0.03


# SYNTHETIC TABLE
# log(id_w) is linear in V_GS and V_SB, a cubic in V_DS, and a polynomial in log L on each side
# of the bin edge at 4 um, with a kink there, so the look-up is exact where it keeps the bins
# apart. Each
# device, corner and temperature has its own factor, so a look-up in the wrong slice shows.

SMALL = gmid.Settings(devices=("nfet_01v8", "pfet_01v8"), corners=("tt", "ss"),
                      temps_c=(-40, 27), lengths_um=(1.0, 1.5, 2.0, 3.0, 4.0, 8.0, 16.0),
                      bin_edges_um=(4.0,), vsb_v=(0.0, 0.2, 0.4), vds_v=(0.1, 0.3, 0.6, 1.0, 1.5),
                      vgs_steps=18)


def factor(device, corner, temp_c):
    return (1 + SMALL.devices.index(device) + 10 * SMALL.corners.index(corner)
            + 100 * SMALL.temps_c.index(temp_c))


def length_law(l_um):
    """Cubic in log L below 4 um and a quadratic above, meeting at 4 um with a kink, as the
    kit's bins meet."""
    x = math.log(l_um)
    edge = math.log(4.0)
    below = -x + 0.2 * x ** 2 - 0.05 * x ** 3
    if l_um < 4.0:
        return below
    at_edge = -edge + 0.2 * edge ** 2 - 0.05 * edge ** 3
    return at_edge - 0.3 * (x - edge) + 0.1 * (x - edge) ** 2


def drain_law(vds):
    """Cubic in V_DS, so the look-up along V_DS is exact too."""
    return 0.2 * vds - 0.1 * vds ** 2 + 0.04 * vds ** 3


def id_w(device, corner, temp_c, l_um, vgs, vsb, vds):
    return (factor(device, corner, temp_c) * 1e-12
            * math.exp(vgs / 0.05 - vsb / 0.2 + drain_law(vds) + length_law(l_um)))


def gm_id(device, corner, temp_c, l_um, vgs, vsb, vds):
    return factor(device, corner, temp_c) + 25 - 10 * vgs + vsb + drain_law(vds)


def small_arrays(settings=SMALL):
    arrays = {name: np.empty(settings.shape) for name in gmid.VARIABLES}
    for index in np.ndindex(settings.shape):
        device, corner, temp, length, vsb, vds, vgs = index
        point = (settings.devices[device], settings.corners[corner], settings.temps_c[temp],
                 settings.lengths_um[length], settings.vgs_v[vgs], settings.vsb_v[vsb],
                 settings.vds_v[vds])
        arrays["id_w"][index] = id_w(*point)
        arrays["gm_id"][index] = gm_id(*point)
        arrays["gm_w"][index] = arrays["id_w"][index] * arrays["gm_id"][index]
        arrays["gds_w"][index] = arrays["id_w"][index] * 0.01
        arrays["cgg_w"][index] = 5e-15
        arrays["cdg_w"][index] = -1e-15
    return arrays


@pytest.fixture(scope="module")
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


def operating_point(device, corner, temp_c, l_um, vgs, vsb, vds, run_dir):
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
            f"vd d 0 {sign * (vsb + vds):g}",
            f"xm d g s b {model} w={gmid.FINGER_W_UM:g} l={l_um:g} nf=1",
            ".control", "op",
            f"let gm_s = @m.xm.m{model}[gm]",
            f"let id_a = @m.xm.m{model}[id]",
            "print gm_s id_a", ".endc", ".end"]
    output = ngspice.run("\n".join(deck) + "\n", run_dir, "op")
    values = ngspice.printed_values(output, ["gm_s", "id_a"], run_dir / "op.out")
    return {"gm_id": values["gm_s"] / values["id_a"],
            "id_w": values["id_a"] / gmid.FINGER_W_UM}


@pytest.mark.parametrize("device, corner, temp_c, l_um, vgs, vsb, vds", [
    ("nfet_01v8_lvt", "tt", 27, 1.4, 0.355, 0.15, 0.7),
    ("pfet_01v8", "ss", -40, 3.3, 1.275, 0.25, 0.45),
], ids=["nfet_01v8_lvt_weak", "pfet_01v8_moderate"])
def test_lookup_matches_operating_point(swept, tmp_path, device, corner, temp_c, l_um, vgs,
                                        vsb, vds):
    direct = operating_point(device, corner, temp_c, l_um, vgs, vsb, vds, tmp_path / "op")
    errors = {}
    figures = []
    for variable in ("gm_id", "id_w"):
        table = swept.lookup(device, corner, temp_c, variable, l_um, vgs, vds, vsb)
        errors[variable] = table / direct[variable] - 1
        figures.append(f"{variable} table {table:.4g}, op {direct[variable]:.4g}, "
                       f"{100 * errors[variable]:+.2f} %")
    text = (f"{device} {corner} {temp_c} C, L = {l_um} um, V_GS = {vgs} V, V_SB = {vsb} V, "
            f"V_DS = {vds} V: " + "; ".join(figures))
    print(text)
    assert all(abs(error) <= LIMIT for error in errors.values()), text


def test_swept_round_trip(swept):
    vgs = swept.vgs_at("nfet_01v8_lvt", "tt", 27, 1.4, 2e-9, 0.7, 0.15)
    assert 0.2 < vgs < 0.5
    assert swept.lookup("nfet_01v8_lvt", "tt", 27, "id_w", 1.4, vgs, 0.7, 0.15) == \
        pytest.approx(2e-9, rel=1e-6)


def test_second_build_reads_the_cache(swept, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, "exit 3\n")))
    start = time.perf_counter()
    again = gmid.build(BUILD)
    print(f"\ncached gm/ID tables read in {time.perf_counter() - start:.2f} s")
    assert again.source == swept.source
    for variable in gmid.VARIABLES:
        assert np.array_equal(again.arrays[variable], swept.arrays[variable])


def test_length_grid_holds_every_bin_edge_of_the_kit():
    # Each device's L bins at the table's finger width, read from the flat model set: every
    # edge inside the table's range must be a bin edge of the settings.
    models = views.library(gmid.VIEW).parent / "continuous" / "models_fet.spice"
    text = models.read_text()
    width = gmid.FINGER_W_UM * 1e-6
    low, high = min(gmid.SETTINGS.lengths_um), max(gmid.SETTINGS.lengths_um)
    for device in gmid.SETTINGS.devices:
        start = text.index(f".subckt  sky130_fd_pr__{device} ")
        body = text[start:text.index(".ends", start)]
        edges = set()
        for match in re.finditer(r"lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s*\n"
                                 r"\+\s*wmax\s*=\s*(\S+)", body):
            lmin, lmax, wmin, wmax = (float(value) for value in match.groups())
            if wmin <= width < wmax:
                edges.update({round(lmin * 1e6, 6), round(lmax * 1e6, 6)})
        assert len(edges) > 3, f"{device}: no bins found at W = {gmid.FINGER_W_UM:g} um"
        inside = {edge for edge in edges if low < edge < high}
        assert inside <= set(gmid.SETTINGS.bin_edges_um), (device, sorted(inside))


# LOOK-UPS

@pytest.mark.parametrize("point", [
    ("pfet_01v8", "ss", -40, 2.5, 0.337, 0.13, 0.45),
    ("nfet_01v8", "tt", 27, 1.2, 0.337, 0.13, 0.8),
    ("nfet_01v8", "tt", 27, 6.0, 0.71, 0.31, 1.2),
    ("pfet_01v8", "tt", -40, 12.0, 1.03, 0.05, 0.2),
], ids=["lower_bin", "lower_bin_start", "upper_bin", "upper_bin_end"])
def test_lookup_between_grid_points(small, point):
    device, corner, temp_c, l_um, vgs, vsb, vds = point
    arguments = (l_um, vgs, vds, vsb)
    assert small.lookup(device, corner, temp_c, "id_w", *arguments) == \
        pytest.approx(id_w(*point), rel=1e-9)
    assert small.lookup(device, corner, temp_c, "gm_id", *arguments) == \
        pytest.approx(gm_id(*point), rel=1e-9)


@pytest.mark.parametrize("l_um", [3.5, 3.99, 4.0, 4.01, 5.0])
def test_bins_are_kept_apart(small, l_um):
    # the law kinks at 4 um, which a polynomial across the edge would smooth
    point = ("nfet_01v8", "tt", 27, l_um, 0.5, 0.2, 0.6)
    assert small.lookup("nfet_01v8", "tt", 27, "id_w", l_um, 0.5, 0.6, 0.2) == \
        pytest.approx(id_w(*point), rel=1e-9)


@pytest.mark.parametrize("device, corner, temp_c, variable, l_um, vgs, vsb, vds", [
    ("nfet_01v8", "tt", 27, "gm_id", 16.0, 1.8, 0.4, 1.5),
    ("nfet_01v8", "tt", 27, "gm_id", 1.0, 0.0, 0.0, 0.1),
])
def test_lookup_at_the_table_edges(small, device, corner, temp_c, variable, l_um, vgs, vsb,
                                   vds):
    expected = gm_id(device, corner, temp_c, l_um, vgs, vsb, vds)
    assert small.lookup(device, corner, temp_c, variable, l_um, vgs, vds, vsb) == \
        pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("device, corner, temp_c, variable, l_um, vgs, vsb, vds, words", [
    ("nfet_01v8", "tt", 27, "gm_id", 16.01, 0.5, 0.0, 0.5, "L = 16.01 um is outside the table (1 to 16 um)"),
    ("nfet_01v8", "tt", 27, "gm_id", 0.99, 0.5, 0.0, 0.5, "L = 0.99 um is outside"),
    ("nfet_01v8", "tt", 27, "id_w", 4.0, 1.801, 0.0, 0.5, "V_GS = 1.801 V is outside the table (0 to 1.8 V)"),
    ("nfet_01v8", "tt", 27, "id_w", 4.0, -0.001, 0.0, 0.5, "V_GS = -0.001 V is outside"),
    ("pfet_01v8", "tt", 27, "gm_w", 4.0, 0.5, -0.001, 0.5, "V_SB = -0.001 V is outside"),
    ("pfet_01v8", "tt", 27, "gm_w", 4.0, 0.5, 0.401, 0.5, "V_SB = 0.401 V is outside the table (0 to 0.4 V)"),
    ("pfet_01v8", "tt", 27, "gds_w", 4.0, 0.5, 0.0, 0.099, "V_DS = 0.099 V is outside the table (0.1 to 1.5 V)"),
    ("pfet_01v8", "tt", 27, "gds_w", 4.0, 0.5, 0.0, 1.501, "V_DS = 1.501 V is outside"),
    ("pfet_01v8", "tt", 85, "gds_w", 4.0, 0.5, 0.0, 0.5, "85 C"),
    ("pfet_01v8", "sf", 27, "cgg_w", 4.0, 0.5, 0.0, 0.5, "corner sf"),
    ("nfet_03v3_nvt", "tt", 27, "gm_id", 4.0, 0.5, 0.0, 0.5, "unknown device"),
    ("nfet_01v8", "tt", 27, "vth", 4.0, 0.5, 0.0, 0.5, "unknown variable"),
])
def test_lookup_outside_the_table_fails(small, device, corner, temp_c, variable, l_um, vgs,
                                        vsb, vds, words):
    with pytest.raises(TableError) as raised:
        small.lookup(device, corner, temp_c, variable, l_um, vgs, vds, vsb)
    message = str(raised.value)
    assert message.startswith(f"{device} {variable}: ")
    assert words in message


@pytest.mark.parametrize("vds", [0.099, 1.501])
def test_vgs_at_outside_the_drain_range_fails(small, vds):
    with pytest.raises(TableError, match=rf"^nfet_01v8 id_w: V_DS = {vds:g} V is outside"):
        small.vgs_at("nfet_01v8", "tt", 27, 4.0, 1e-9, vds)


@pytest.mark.parametrize("density", [6e-12, 1e-9, 2e-6])
@pytest.mark.parametrize("vds", [0.1, 0.45, 1.5])
def test_vgs_at_round_trip(small, density, vds):
    vgs = small.vgs_at("pfet_01v8", "ss", -40, 2.5, density, vds, 0.13)
    assert small.lookup("pfet_01v8", "ss", -40, "id_w", 2.5, vgs, vds, 0.13) == \
        pytest.approx(density, rel=1e-6)


def test_vgs_at_the_top_of_the_table(small):
    top = small.lookup("nfet_01v8", "tt", 27, "id_w", 4.0, 1.8, 0.6)
    assert small.vgs_at("nfet_01v8", "tt", 27, 4.0, top, 0.6) == pytest.approx(1.8)
    with pytest.raises(TableError, match=r"^nfet_01v8 id_w: .* A/um is outside the table"):
        small.vgs_at("nfet_01v8", "tt", 27, 4.0, top * 1.001, 0.6)


def test_vgs_at_below_the_table_fails(small):
    bottom = small.lookup("nfet_01v8", "tt", 27, "id_w", 4.0, 0.0, 0.6)
    with pytest.raises(TableError, match=r"^nfet_01v8 id_w: .* A/um is outside the table"):
        small.vgs_at("nfet_01v8", "tt", 27, 4.0, bottom * 0.999, 0.6)


def test_vgs_at_the_bottom_of_the_table(small):
    bottom = small.lookup("pfet_01v8", "ss", -40, "id_w", 2.5, 0.0, 0.6, 0.13)
    assert small.vgs_at("pfet_01v8", "ss", -40, 2.5, bottom, 0.6, 0.13) == \
        pytest.approx(0.0, abs=1e-9)


def test_diode_vgs_sits_at_its_own_drain(small):
    # V_GS moves with V_DS in the synthetic law, so the diode's V_GS is where the two agree
    density = id_w("nfet_01v8", "tt", 27, 2.5, 0.6, 0.0, 0.6)
    vgs = small.diode_vgs("nfet_01v8", "tt", 27, 2.5, density)
    assert small.vgs_at("nfet_01v8", "tt", 27, 2.5, density, vgs) == pytest.approx(vgs, abs=1e-6)
    assert vgs == pytest.approx(0.6, abs=1e-6)


def test_diode_below_the_drain_range_fails(small):
    density = id_w("nfet_01v8", "tt", 27, 2.5, 0.05, 0.0, 0.1)
    with pytest.raises(TableError, match=r"a diode at .* sits at V_GS = 0.0\d+ V, outside"):
        small.diode_vgs("nfet_01v8", "tt", 27, 2.5, density)


@pytest.mark.parametrize("density", [1e-12, 4e-9, 3e-7, 2e-5])
def test_vgs_at_against_a_root_finder(swept, density):
    # a second solution on the swept tables, between grid points of L, V_SB and V_DS: brentq
    # on the interpolated id_w, to 1e-12 V
    def excess(vgs):
        return math.log(swept.lookup("nfet_01v8_lvt", "tt", 27, "id_w", 1.4, vgs, 0.7, 0.15)
                        / density)

    expected = brentq(excess, 0.0, 1.8, xtol=1e-12)
    assert swept.vgs_at("nfet_01v8_lvt", "tt", 27, 1.4, density, 0.7, 0.15) == \
        pytest.approx(expected, abs=1e-9)


# INTERPOLATION WEIGHTS

@pytest.mark.parametrize("x", [0.0, 0.3, 1.7, 2.5, 4.0])
def test_lagrange_weights_give_a_cubic_exactly(x):
    axis = [0.0, 0.5, 1.0, 2.0, 3.0, 4.0]
    weights = gmid.lagrange_weights(axis, x, 0, len(axis) - 1)
    assert len(weights) == 4
    assert sum(weight for _, weight in weights) == pytest.approx(1.0)
    cubic = [1 - 2 * value + 0.5 * value ** 2 - 0.1 * value ** 3 for value in axis]
    assert sum(cubic[index] * weight for index, weight in weights) == \
        pytest.approx(1 - 2 * x + 0.5 * x ** 2 - 0.1 * x ** 3, abs=1e-12)


def test_lagrange_weights_stay_inside_their_range():
    axis = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    assert [index for index, _ in gmid.lagrange_weights(axis, 1.5, 1, 3)] == [1, 2, 3]
    assert [index for index, _ in gmid.lagrange_weights(axis, 3.0, 3, 5)] == [3, 4, 5]
    assert [index for index, _ in gmid.lagrange_weights(axis, 0.5, 0, 1)] == [0, 1]


def test_grid_refuses_values_of_another_shape():
    with pytest.raises(TableError, match=r"shape \(2, 2, 3, 4\) on axes of 2, 2, 4, 3 points"):
        gmid.Grid((1.0, 2.0), (), ((0.0, 1.0), (0.1, 0.2, 0.3, 0.4), (0.0, 0.5, 1.0)),
                  np.zeros((2, 2, 3, 4)))


@pytest.mark.parametrize("change, words", [
    ({"bin_edges_um": (5.0,)}, "bin edge 5 um is not an inner length"),
    ({"bin_edges_um": (16.0,)}, "bin edge 16 um is not an inner length"),
    ({"vds_v": (0.1, 0.3, 0.2)}, "vds_v must rise"),
    ({"lengths_um": (1.0,), "bin_edges_um": ()}, "lengths_um must rise, with two points"),
])
def test_settings_are_checked(change, words):
    with pytest.raises(TableError, match=words):
        dataclasses.replace(SMALL, **change)


# TABLE CHECKS

@pytest.mark.parametrize("variable, index, value, words", [
    ("id_w", (1, 0, 1, 2, 1, 3, 5), np.nan, "pfet_01v8 id_w has a missing point"),
    ("cgg_w", (0, 1, 0, 0, 2, 0, 0), np.inf, "nfet_01v8 cgg_w has a missing point"),
    ("cdg_w", (0, 1, 0, 0, 2, 4, 0), np.nan, "nfet_01v8 cdg_w has a missing point"),
    ("gds_w", (0, 0, 0, 1, 0, 2, 3), 0.0, "nfet_01v8 gds_w is not positive everywhere"),
    ("id_w", (1, 1, 1, 0, 0, 1, 7), 1.0, "pfet_01v8 id_w does not rise with V_GS"),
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
    deck, _ = gmid.sweep_deck("nfet_01v8", corner, 27, TINY)
    loads = [line for line in deck.splitlines() if line.startswith(".lib")]
    assert loads == [f".lib {views.library(gmid.VIEW)} {corner}"]
    assert ".temp 27" in deck.splitlines()


def test_sweep_deck_biases_a_pmos_below_its_body():
    deck, _ = gmid.sweep_deck("pfet_01v8", "tt", -40, TINY)
    lines = deck.splitlines()
    assert "vs1 s1 0 -0.2" in lines and "vd1 d1 d -0.2" in lines
    assert "foreach drain_v -0.1 -0.5" in lines
    assert any(line.startswith("dc vgs 0 -1.8 -0.1") for line in lines)


def test_every_job_has_its_own_folder():
    jobs = gmid.jobs_of(gmid.SETTINGS)
    assert len(jobs) == len(set(jobs)) == 36
    assert ngspice.temp_label(-40) == "m40c" and ngspice.temp_label(125) == "125c"


# CACHE

def test_cache_is_read_without_ngspice(tmp_path, monkeypatch):
    path = small_cache(tmp_path)
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, "exit 3\n")))
    tables = gmid.build(tmp_path, SMALL)
    assert tables.source == path
    point = ("pfet_01v8", "ss", -40, 2.5, 0.337, 0.13, 0.45)
    assert tables.lookup("pfet_01v8", "ss", -40, "id_w", 2.5, 0.337, 0.45, 0.13) == \
        pytest.approx(id_w(*point), rel=1e-9)


@pytest.mark.parametrize("change", [{"vds_v": (0.1, 0.3, 0.6, 1.0, 1.6)}, {"gmin": 1e-14},
                                    {"lengths_um": (1.0, 1.5, 2.0, 3.0, 4.0, 8.0, 15.0)}])
def test_changed_setting_sweeps_anew(tmp_path, monkeypatch, change):
    small_cache(tmp_path)
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, "exit 3\n")))
    changed = dataclasses.replace(SMALL, **change)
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
    arrays["gm_id"][0, 0, 0, 0, 0, 0, 0] = np.nan
    with path.open("wb") as stream:
        np.savez(stream, settings=np.array(SMALL.text()), **arrays)


def missing_variable(path):
    arrays = small_arrays()
    del arrays["cdg_w"]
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
    (missing_variable, "cannot be read"),
], ids=["garbled", "truncated", "empty", "wrong_shape", "other_settings", "missing_point",
        "missing_variable"])
def test_bad_cache_file_is_named(tmp_path, monkeypatch, spoil, words):
    path = small_cache(tmp_path)
    spoil(path)
    monkeypatch.setenv("PATH", str(stand_in(tmp_path, "exit 3\n")))
    with pytest.raises(TableError, match=words) as raised:
        gmid.build(tmp_path, SMALL)
    assert str(path) in str(raised.value)


# SWEEP OUTPUT

TINY = gmid.Settings(devices=("nfet_01v8",), corners=("tt",), temps_c=(27,),
                     lengths_um=(1.0, 4.0), bin_edges_um=(), vsb_v=(0.0, 0.2),
                     vds_v=(0.1, 0.5), vgs_steps=18)


def sweep_text(vds, drop_row=False, drop_field=False, nan=False, drain=None):
    _, columns = gmid.sweep_deck("nfet_01v8", "tt", 27, TINY)
    rows = [" v-sweep v(d) " + " ".join(columns)]
    for vgs in TINY.vgs_v:
        current = 1e-12 * math.exp(vgs / 0.05 + vds)
        values = {"id": current, "gm": current / 0.05, "gds": current * 0.01, "cgg": 5e-14,
                  "cdg": -1e-14}
        rows.append(" ".join(f"{number:.6e}" for number in
                             [vgs, vds if drain is None else drain]
                             + [values[name.split("__")[1].split("_")[0]] for name in columns]))
    if nan:
        rows[5] = rows[5].rsplit(" ", 1)[0] + " nan"
    if drop_field:
        rows[7] = rows[7].rsplit(" ", 1)[0]
    if drop_row:
        rows.pop()
    return "\n".join(rows) + "\n"


def sweep_with(tmp_path, monkeypatch, first, second=None):
    data = tmp_path / "data"
    data.mkdir()
    (data / "gmid_1.txt").write_text(first)
    (data / "gmid_2.txt").write_text(second if second is not None else sweep_text(0.5))
    folder = stand_in(tmp_path, f"cp {data}/gmid_1.txt {data}/gmid_2.txt .\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return gmid.build(tmp_path / "build", TINY)


def test_sweep_output_is_read(tmp_path, monkeypatch):
    tables = sweep_with(tmp_path, monkeypatch, sweep_text(0.1))
    assert tables.lookup("nfet_01v8", "tt", 27, "gm_id", 2.0, 0.45, 0.3, 0.1) == \
        pytest.approx(20.0)
    # linear in V_DS between its two points: exp(9 + 0.3) / 4 at the middle
    assert tables.lookup("nfet_01v8", "tt", 27, "id_w", 2.0, 0.45, 0.3, 0.1) == \
        pytest.approx(1e-12 * math.exp(9.3) / 4, rel=1e-9)
    assert tables.lookup("nfet_01v8", "tt", 27, "cdg_w", 2.0, 0.45, 0.3, 0.1) == \
        pytest.approx(-1e-14 / 4)
    assert tables.source.is_file()


@pytest.mark.parametrize("spoil, words", [
    ({"nan": True}, r"gmid_1.txt:6: nfet_01v8__\w+ = nan is not a finite number"),
    ({"drop_row": True}, r"gmid_1.txt:19: 18 V_GS points at V_DS = 0.1 V, expected 19"),
    ({"drop_field": True}, r"gmid_1.txt:8: expected 22 columns"),
    ({"drain": 0.15}, r"gmid_1.txt:2: V_DS = 0.15 V, the sweep settings give 0.1 V"),
], ids=["nan", "short_column", "short_row", "other_drain"])
def test_missing_sweep_point_fails(tmp_path, monkeypatch, spoil, words):
    with pytest.raises(SimulationError, match=words):
        sweep_with(tmp_path, monkeypatch, sweep_text(0.1, **spoil))
    assert not list((tmp_path / "build" / "gmid").glob("*.npz"))


def test_second_drain_file_is_checked_too(tmp_path, monkeypatch):
    with pytest.raises(SimulationError,
                       match=r"gmid_2.txt:2: V_DS = 0.1 V, the sweep settings give 0.5 V"):
        sweep_with(tmp_path, monkeypatch, sweep_text(0.1), sweep_text(0.1))


def test_missing_drain_file_fails(tmp_path, monkeypatch):
    data = tmp_path / "data"
    data.mkdir()
    (data / "gmid_1.txt").write_text(sweep_text(0.1))
    folder = stand_in(tmp_path, f"cp {data}/gmid_1.txt .\n")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SimulationError, match=r"gmid_2.txt: ngspice wrote no data file"):
        gmid.build(tmp_path / "build", TINY)


@pytest.mark.parametrize("spoil, words", [
    (lambda text: text.replace("4.000000e-01 ", "4.0000x0e-01 ", 1),
     r"gmid_1.txt:\d+: v-sweep = 4.0000x0e-01 is not a number"),
    (lambda text: text.replace("3.000000e-01 1.000000e-01 ", "3.000000e-01 1.000000e-01 1.0 ", 1),
     r"gmid_1.txt:5: expected 22 columns, found 23"),
    (lambda text: text.replace("2.000000e-01 1.000000e-01", "2.500000e-01 1.000000e-01", 1),
     r"gmid_1.txt:4: V_GS = 0.25 V, the sweep settings give 0.2 V"),
    (lambda text: text[:len(text) * 2 // 3],
     r"gmid_1.txt:\d+: expected 22 columns|gmid_1.txt:\d+: \d+ V_GS points"),
    (lambda text: text.split("\n", 1)[0] + "\n",
     r"gmid_1.txt: too few rows"),
    (lambda text: text.replace("nfet_01v8__", "pfet_01v8__"),
     r"gmid_1.txt:1: the table holds pfet_01v8, not nfet_01v8"),
    (lambda text: text.replace(" v(d) ", " v(x) ", 1),
     r"gmid_1.txt:1: column v\(d\) missing"),
], ids=["garbled_number", "extra_field", "other_vgs", "truncated", "header_only",
        "other_device", "no_drain_column"])
def test_garbled_sweep_table_fails(tmp_path, monkeypatch, spoil, words):
    text = sweep_text(0.1)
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
