import math
from pathlib import Path

import pytest

from walts import gmid, ngspice, views
from walts.ota_headroom import saturation_voltage

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "walts"

# Three lengths between grid points: the shortest interval, where short-channel effects bend
# the models most; the 2 to 4 um bin, where nfet_01v8_lvt bends at high V_GS; and the long
# interval where the bgr_core mirror (12 um) lies.
LENGTHS_UM = (0.55, 2.2, 13.0)
# V_DS, V_SB and V_GS all between grid points of the table
VDS_V = (0.35, 0.9)
VSB_V = (0.0, 0.3)
VGS_V = tuple(round(0.01 + 0.02 * index, 3) for index in range(89))
LIMITS = {"id_w": 0.03, "gm_id": 0.03, "gds_w": 0.10}

# Weak to strong inversion: from 1e-11 A/um, two decades below the least current density
# that the project draws, up to a gm/ID of 5 /V. A point is judged in saturation only, with
# V_DS at least the saturation voltage of the headroom checks plus their 50 mV, because the
# sizing reads no device below that.
LEAST_DENSITY = 1e-11
LEAST_GM_ID = 5.0
SATURATION_MARGIN_V = 0.05

# Cases past a limit, listed so that they stay in and are printed, and do not fail CI:
# (device, length) -> the reason. Empty when every case holds.
MISSES = {}


def direct_deck(device, corner):
    """Every length and V_SB one instance, V_GS swept at each V_DS and temperature."""
    model = gmid.KIT_PREFIX + device
    sign = -1 if device.startswith("pfet") else 1
    lines = [f"* direct sweep of {model} between table points, corner {corner}",
             *views.model_lines(gmid.VIEW, gmid.locked_corner(corner)),
             ".option gmin=1e-15", "vb b 0 0", "vgate g 0 0", "vdrain d 0 0"]
    names = []
    for vsb_index, vsb in enumerate(VSB_V):
        lines += [f"vs{vsb_index} s{vsb_index} 0 {sign * vsb:g}",
                  f"vg{vsb_index} g{vsb_index} g {sign * vsb:g}",
                  f"vd{vsb_index} d{vsb_index} d {sign * vsb:g}"]
        for length_index, length in enumerate(LENGTHS_UM):
            instance = f"m{length_index}_{vsb_index}"
            lines.append(f"x{instance} d{vsb_index} g{vsb_index} s{vsb_index} b {model} "
                         f"w={gmid.FINGER_W_UM:g} l={length:g} nf=1")
            for quantity in ("id", "gm", "gds"):
                names.append((f"{quantity}_{instance}", f"@m.x{instance}.m{model}[{quantity}]"))
    lines += [".save " + " ".join(vector for _, vector in names),
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "let index = 0",
              f"foreach temp_c {' '.join(f'{temp:g}' for temp in gmid.SETTINGS.temps_c)}",
              "option temp=$temp_c",
              f"foreach drain_v {' '.join(f'{sign * vds:g}' for vds in VDS_V)}",
              "alter vdrain dc = $drain_v",
              "let index = index + 1",
              "set point = $&index",
              f"dc vgate {sign * VGS_V[0]:g} {sign * VGS_V[-1]:g} {sign * 0.02:g}",
              *(f"let {name} = {vector}" for name, vector in names),
              f"wrdata direct_{{$point}}.txt {' '.join(name for name, _ in names)}",
              "end", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", [name for name, _ in names]


def direct_sweep(device, corner, run_dir):
    """{(temp, V_DS, V_SB, L): [(V_GS, id_w, gm_id, gds_w)]} from ngspice."""
    deck, names = direct_deck(device, corner)
    ngspice.run(deck, run_dir, "direct")
    found = {}
    index = 0
    for temp_c in gmid.SETTINGS.temps_c:
        for vds in VDS_V:
            index += 1
            values = ngspice.read_columns(run_dir / f"direct_{index}.txt", ["v-sweep", *names])
            assert len(values["v-sweep"]) == len(VGS_V), run_dir / f"direct_{index}.txt"
            for vsb_index, vsb in enumerate(VSB_V):
                for length_index, length in enumerate(LENGTHS_UM):
                    instance = f"m{length_index}_{vsb_index}"
                    rows = []
                    for row, vgs in enumerate(VGS_V):
                        current = abs(values[f"id_{instance}"][row])
                        rows.append((vgs, current / gmid.FINGER_W_UM,
                                     abs(values[f"gm_{instance}"][row]) / current,
                                     abs(values[f"gds_{instance}"][row]) / gmid.FINGER_W_UM))
                    found[(temp_c, vds, vsb, length)] = rows
    return found


@pytest.fixture(scope="module")
def swept():
    return gmid.build(BUILD)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    root = tmp_path_factory.mktemp("direct")
    jobs = [(device, corner) for device in gmid.SETTINGS.devices
            for corner in gmid.SETTINGS.corners]
    results = ngspice.run_pool("direct", jobs, lambda job: direct_sweep(*job, root / "_".join(job)),
                               lambda job: root / "_".join(job))
    return dict(zip(jobs, results))


def errors(tables, device, length, direct):
    """Every judged point of one device and length, with the relative error of each table
    look-up against the direct sweep."""
    found = []
    for corner in gmid.SETTINGS.corners:
        for (temp_c, vds, vsb, at_length), rows in direct[(device, corner)].items():
            if at_length != length:
                continue
            for vgs, density, gm_id, gds in rows:
                if density < LEAST_DENSITY or gm_id < LEAST_GM_ID:
                    continue
                if vds < saturation_voltage(gm_id, temp_c) + SATURATION_MARGIN_V:
                    continue
                point = (corner, temp_c, vds, vsb, vgs)
                for variable, value in (("id_w", density), ("gm_id", gm_id), ("gds_w", gds)):
                    table = tables.lookup(device, corner, temp_c, variable, length, vgs, vds, vsb)
                    found.append((variable, table / value - 1, point))
    return found


@pytest.mark.parametrize("device", gmid.SETTINGS.devices)
@pytest.mark.parametrize("length", LENGTHS_UM)
def test_table_against_a_direct_sweep(swept, direct, device, length):
    for edge in (*gmid.SETTINGS.lengths_um,):
        assert edge != length, f"{length} um is a grid point"
    found = errors(swept, device, length, direct)
    assert found, f"{device} at {length} um: no point in the judged band"
    lines = []
    misses = []
    for variable, limit in LIMITS.items():
        mine = [item for item in found if item[0] == variable]
        worst = max(mine, key=lambda item: abs(item[1]))
        corner, temp_c, vds, vsb, vgs = worst[2]
        lines.append(f"{variable} {100 * worst[1]:+.2f} % at {corner}, {temp_c:g} C, "
                     f"V_DS {vds:g} V, V_SB {vsb:g} V, V_GS {vgs:g} V "
                     f"({len(mine)} points)")
        misses += [item for item in mine if abs(item[1]) > limit]
    text = f"{device}, L = {length:g} um: " + "; ".join(lines)
    print(text)
    if (device, length) in MISSES:
        pytest.xfail(f"listed miss: {MISSES[(device, length)]}; {text}")
    assert not misses, f"{len(misses)} points past the limits; {text}"


def test_a_table_one_factor_off_is_caught(direct):
    # The comparison must see an error of a few per cent: a table with every current 5 %
    # high fails it.
    class Scaled:
        def lookup(self, *arguments):
            value = swept_tables.lookup(*arguments)
            return value * 1.05 if arguments[3] == "id_w" else value

    swept_tables = gmid.build(BUILD)
    found = errors(Scaled(), "nfet_01v8", LENGTHS_UM[1], direct)
    worst = max(abs(error) for variable, error, _ in found if variable == "id_w")
    assert worst > LIMITS["id_w"]
