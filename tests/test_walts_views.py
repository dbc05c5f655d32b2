from pathlib import Path

import pytest

from walts import ngspice, views
from walts.ngspice import SimulationError
from walts.views import Corner

ROOT = Path(__file__).resolve().parents[1]
SEGMENTS_DECK = ROOT / "tests" / "cases" / "res_segment_views.sp"


# CORNERS

def test_view_corners():
    pairs = [(view, corner.name) for view, corner in views.view_corners()]
    assert pairs[:5] == [("flat", name) for name in ("tt", "ss", "ff", "ss_rclow", "ff_rchigh")]
    assert pairs[5:] == [("card", name) for name in
                         ("tt", "ss", "ff", "ss_rclow", "ff_rchigh", "ll", "hh", "hl", "lh")]


def test_sections_of_the_corners():
    assert Corner("tt", "tt").section == "tt"
    assert Corner("ff", "ff").section == "ff"
    assert Corner("ss_rclow", "ss", "low").section is None
    assert Corner("ll", "tt", resistor="ll").section == "ll"


# MODEL LINES

def section_lines(library, name):
    """.param and .include lines of one section of a kit library, includes made absolute."""
    lines = []
    inside = False
    for line in library.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", name]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            return lines
        elif inside and words[:1] == [".param"]:
            lines.append(line.strip())
        elif inside and words[:1] == [".include"]:
            included = library.parent / words[1].strip('"')
            lines.append(f".include {included}")
    raise AssertionError(f"{library}: no section {name}")


@pytest.mark.parametrize("view", ["flat", "card"])
@pytest.mark.parametrize("corner", [views.LOCKED[0], views.LOCKED[2], views.CARD_RESISTOR[0]])
def test_corner_with_its_own_section(view, corner):
    library = views.library(view)
    assert views.model_lines(view, corner) == [f".lib {library} {corner.section}"]
    section_lines(library, corner.section)


# A composed corner must load what the set's section of its transistor corner loads, with the
# resistor and capacitor files of its passive corner in place of the typical ones.
@pytest.mark.parametrize("view", ["flat", "card"])
@pytest.mark.parametrize("corner", views.LOCKED[3:])
def test_composed_corner_follows_the_set(view, corner):
    library = views.library(view)
    passives = corner.passives
    expected = [line.replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}")
                .replace("parameters_res_nom", f"parameters_res_{passives}")
                .replace("parameters_cap_nom", f"parameters_cap_{passives}")
                for line in section_lines(library, corner.process)]
    lines = views.model_lines(view, corner)
    assert lines == expected
    assert sum(f"_{passives}" in line for line in lines) >= 2
    for line in lines:
        if line.startswith(".include "):
            assert Path(line.removeprefix(".include ")).is_file()


def test_unknown_view_fails():
    with pytest.raises(SimulationError, match="unknown model view combined"):
        views.model_lines("combined", views.LOCKED[0])


def test_unset_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT is not set"):
        views.model_lines("flat", views.LOCKED[0])


def test_kit_without_sky130a_fails(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="holds no sky130A folder"):
        views.model_lines("card", views.LOCKED[0])


def test_kit_without_the_view_or_its_files_fails(tmp_path, monkeypatch):
    folder = tmp_path / "nokit" / "sky130A" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SimulationError, match="holds no card model library"):
        views.model_lines("card", views.LOCKED[0])
    (folder / "sky130.lib.spice").write_text("* stand-in\n")
    assert views.model_lines("card", views.LOCKED[0])[0].endswith(" tt")
    with pytest.raises(SimulationError, match="corner ss_rclow: kit file .*ss.spice not found"):
        views.model_lines("card", views.LOCKED[3])


# ONE SEGMENT OF EACH MATERIAL IN BOTH VIEWS (DESIGN REVIEW R12)

def body_ohm(ohm, tc1, tc2, tnom_c, temp_c):
    return ohm * (1 + tc1 * (temp_c - tnom_c) + tc2 * (temp_c - tnom_c) ** 2)


# libs.ref res_xhigh_po__base, coefficients about the default tnom
def card_xhigh_ohm(temp_c):
    contact = -46.62 / 0.69 ** 2 + 331.73 / 0.69 + 20.576
    return body_ohm(2.13 * 2000 / 0.69, -1.47e-3, 2.7e-6, 27.0, temp_c) + contact


# combined models_resistors.spice, body model with tnom = 30
def flat_high_ohm(temp_c):
    head = 345.8312 / (0.689 + 0.1558)
    return body_ohm(325 * (2.13 + 0.247) / 0.689, 0.514e-3, 1.22e-6, 30.0, temp_c) + head


# The end of the card res_high_po_0p69 is not a plain 389.9 ohm. It carries a cubic in
# x = min(|V| - 1.7, 0.3), each term divided by L and scaled by 1 - 4.27e-3 (T - 30). At 2 uA
# x is near -1.697, and ngspice takes pow() of its magnitude, so the end grows by 29 % at 30 C
# and falls with temperature. The few millivolts across the segment are solved for.
def card_high_ohm(temp_c):
    ohm = 1550.0
    for _ in range(3):
        x = min(2e-6 * ohm - 1.7, 0.3)
        cubic = (-3.9e-4 * x + 0.137 * x ** 2 + 0.0452 * abs(x) ** 3) / 2.13
        end = 389.9 * (1 + cubic * (1 - 4.27e-3 * (temp_c - 30)))
        ohm = body_ohm(2.13 * 491.36, 0.514e-3, 1.22e-6, 27.0, temp_c) + end
    return ohm


HAND_OHM = {("card", "xhigh"): card_xhigh_ohm, ("flat", "high"): flat_high_ohm,
            ("card", "high"): card_high_ohm}
TEMPS = {"cold": -40.0, "room": 27.0, "hot": 125.0}

# A factor of 2 in tc1, or its sign swapped, moves a ratio by 2.3 % or more (res_high_po at
# -40 C), against 0.2 % here. The flat res_xhigh_po body has no coefficient, but its two
# 92 ohm heads keep tc1 = -4.3e-4 and tc2 = -1.3e-5 about 25 C, which take 0.47 % off at 125 C.
RATIO_TOL = 0.002
FLAT_XHIGH_TOL = 0.006


def test_hand_resistances_at_room_temperature():
    assert card_xhigh_ohm(27.0) == pytest.approx(6577.3, abs=0.1)
    assert flat_high_ohm(27.0) == pytest.approx(1528.8, abs=0.1)
    assert card_high_ohm(27.0) == pytest.approx(1550.7, abs=0.1)


@pytest.mark.parametrize("view", ["flat", "card"])
def test_segment_of_each_material_against_the_model_card(tmp_path, view):
    lines = SEGMENTS_DECK.read_text().splitlines()
    deck = "\n".join([lines[0], *views.model_lines(view, views.LOCKED[0]), *lines[1:]]) + "\n"
    output = ngspice.run(deck, tmp_path / view, "res_segment_views")
    names = [f"{material}_{temp}_ohm" for material in ("xhigh", "high") for temp in TEMPS]
    values = ngspice.printed_values(output, names, "res_segment_views")

    for material in ("xhigh", "high"):
        room = values[f"{material}_room_ohm"]
        hand = HAND_OHM.get((view, material))
        if hand:
            assert room == pytest.approx(hand(27.0), rel=RATIO_TOL)
        for temp, temp_c in TEMPS.items():
            ratio = values[f"{material}_{temp}_ohm"] / room
            if hand:
                assert ratio == pytest.approx(hand(temp_c) / hand(27.0), abs=RATIO_TOL)
            else:
                assert ratio == pytest.approx(1.0, abs=FLAT_XHIGH_TOL)


# MODEL FILES OF A RUN

def model_set(tmp_path):
    """A library whose section tt includes a file that includes another."""
    (tmp_path / "inner").mkdir()
    (tmp_path / "inner" / "devices.spice").write_text("* devices\n.include params.spice\n")
    (tmp_path / "inner" / "params.spice").write_text(".param a=1\n")
    (tmp_path / "other.spice").write_text(".param b=2\n")
    (tmp_path / "lib.spice").write_text(
        ".lib tt\n.include inner/devices.spice\n.endl tt\n.lib ss\n.include other.spice\n.endl ss\n")
    return [f".lib {tmp_path / 'lib.spice'} tt"]


def test_loaded_files_follow_sections_and_includes(tmp_path):
    lines = model_set(tmp_path)
    loaded = [(path.relative_to(tmp_path).as_posix(), section)
              for (path, section), _ in views.loaded_files(lines)]
    assert loaded == [("lib.spice", "tt"), ("inner/devices.spice", None),
                      ("inner/params.spice", None)]


@pytest.mark.parametrize("changed, moves", [("inner/params.spice", True), ("other.spice", False)])
def test_models_digest_follows_the_loaded_files_alone(tmp_path, changed, moves):
    lines = model_set(tmp_path)
    before = views.models_digest(lines)
    with (tmp_path / changed).open("a") as stream:
        stream.write("* changed\n")
    assert (views.models_digest(lines) != before) is moves


@pytest.mark.parametrize("spoil, words", [
    (lambda root: (root / "inner" / "params.spice").unlink(), "params.spice: cannot read a model file"),
    (lambda root: (root / "lib.spice").write_text(".lib ss\n.endl ss\n"), "lib.spice: no section tt"),
], ids=["missing_include", "missing_section"])
def test_bad_model_set_fails(tmp_path, spoil, words):
    lines = model_set(tmp_path)
    spoil(tmp_path)
    with pytest.raises(SimulationError, match=words):
        views.models_digest(lines)


# MODEL FILES OF A RUN FOLDER

def run_folder(tmp_path):
    """A run folder that still holds a file of the last run, and the files of the next."""
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "netlist.spice").write_text("* left by the last run\n")
    given = {folder / "netlist.spice": ".include params.spice\n",
             folder / "params.spice": ".param a=3\n"}
    return folder, given


def test_relative_names_are_read_from_the_given_files(tmp_path):
    folder, given = run_folder(tmp_path)
    loaded = views.loaded_files([".include netlist.spice"], folder, given)
    assert loaded == [((folder / "netlist.spice", None), ".include params.spice\n"),
                      ((folder / "params.spice", None), ".param a=3\n")]


# ngspice looks for a relative name in the folder it runs in before the folder of the file
# that holds the line.
def test_run_folder_comes_before_the_loading_file(tmp_path):
    lines = model_set(tmp_path)
    folder, given = run_folder(tmp_path)
    loaded = [(path.relative_to(tmp_path).as_posix(), section)
              for (path, section), _ in views.loaded_files(lines, folder, given)]
    assert loaded == [("lib.spice", "tt"), ("inner/devices.spice", None),
                      ("run/params.spice", None)]
    del given[folder / "params.spice"]
    loaded = [path.name for (path, _), _ in views.loaded_files(lines, folder, given)]
    assert loaded == ["lib.spice", "devices.spice", "params.spice"]


def test_given_text_moves_the_digest(tmp_path):
    folder, given = run_folder(tmp_path)
    lines = [".include netlist.spice"]
    before = views.models_digest(lines, folder, given)
    given[folder / "params.spice"] = ".param a=4\n"
    assert views.models_digest(lines, folder, given) != before


def test_file_that_the_run_does_not_write_fails(tmp_path):
    folder, given = run_folder(tmp_path)
    del given[folder / "netlist.spice"]
    with pytest.raises(SimulationError, match="netlist.spice: cannot read a model file: the run"):
        views.loaded_files([".include netlist.spice"], folder, given)


# ngspice reads the sections of a library beside its real path.
def test_library_is_followed_beside_its_real_path(tmp_path):
    model_set(tmp_path)
    (tmp_path / "linked").mkdir()
    (tmp_path / "linked" / "lib.spice").symlink_to(tmp_path / "lib.spice")
    lines = [f".lib {tmp_path / 'linked' / 'lib.spice'} tt"]
    loaded = [path for (path, _), _ in views.loaded_files(lines)]
    assert loaded[1:] == [tmp_path / "inner" / "devices.spice", tmp_path / "inner" / "params.spice"]


@pytest.mark.parametrize("line", [".incl params.spice", ".library lib.spice tt",
                                  ".include 'a b.spice'", ".lib lib.spice tt $ typical"])
def test_unparsed_load_line_fails(line):
    with pytest.raises(SimulationError, match="model lines: unparsed load line"):
        views.loaded_files([line])
