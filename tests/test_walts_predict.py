import math
import re
from pathlib import Path

import pytest

from walts import WaltsError, devices, law, ngspice, predict, resistors, views
from walts.devices import LinearFit
from walts.netlist import parse_subcircuit, signatures

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "bgr_core_reference.spice"


# TOLERANCES

# 1 / 10 is exactly the limit 0.1 in floating point, so 10 against 11 or 9 sits on it.
@pytest.mark.parametrize("predicted, simulated, passed", [
    (2.0, 2.19, True), (2.0, 2.21, False), (2.0, 1.81, True), (2.0, 1.79, False),
    (2.0, 1.0, False), (2.0, 4.0, False),
    (10.0, 11.0, True), (10.0, 9.0, True), (10.0, 11.0001, False), (10.0, 8.9999, False),
])
def test_iptat_tolerance(predicted, simulated, passed):
    assert predict.iptat_figure(predicted, simulated).passed is passed


@pytest.mark.parametrize("simulated, passed", [
    (0.7095, True), (0.7105, False), (0.6905, True), (0.6895, False),
    (0.70999, True), (0.71001, False), (0.69001, True), (0.68999, False),
])
def test_vctat_tolerance(simulated, passed):
    assert predict.vctat_figure(0.700, simulated).passed is passed


@pytest.mark.parametrize("predicted, simulated", [
    (math.nan, 2.0), (2.0, math.nan), (math.inf, 2.0), (2.0, math.inf), (2.0, -math.inf), (0.0, 2.0),
])
def test_iptat_figure_that_is_not_finite_fails(predicted, simulated):
    assert predict.iptat_figure(predicted, simulated).passed is False


@pytest.mark.parametrize("predicted, simulated", [
    (math.nan, 0.698), (0.698, math.nan), (math.inf, 0.698), (0.698, -math.inf),
])
def test_vctat_figure_that_is_not_finite_fails(predicted, simulated):
    assert predict.vctat_figure(predicted, simulated).passed is False


def test_factor_of_two_in_current_fails_both_figures():
    # V_CTAT moves by V_T ln 2 = 17.9 mV at 27 C when the current halves
    shift = law.thermal_voltage(27.0) * 0.693147
    assert predict.iptat_figure(2.0, 1.0).passed is False
    assert predict.vctat_figure(0.700, 0.700 - shift).passed is False


# 0.1 relative is not exact in floating point for these values, so the cases sit just off it.
@pytest.mark.parametrize("simulated, passed", [
    (0.5499, True), (0.5501, False), (0.4501, True), (0.4499, False), (0.25, False), (1.0, False),
])
def test_vptat_tolerance(simulated, passed):
    assert predict.vptat_figure(0.5, simulated).passed is passed


@pytest.mark.parametrize("predicted, simulated", [
    (math.nan, 0.9), (0.9, math.nan), (math.inf, 0.9), (0.9, -math.inf), (0.0, 0.9),
])
def test_vptat_figure_that_is_not_finite_fails(predicted, simulated):
    assert predict.vptat_figure(predicted, simulated).passed is False


# the text of each figure kind: difference, difference in the limit's terms, limit
@pytest.mark.parametrize("figure, difference, judged, limit", [
    (predict.iptat_figure(2.0, 2.1), "+0.1000 uA", "+5.00 %", "10 %"),
    (predict.vctat_figure(0.700, 0.697), "-3.00 mV", "-3.00 mV", "10 mV"),
    (predict.vptat_figure(0.500, 0.520), "+20.00 mV", "+4.00 %", "10 %"),
    (predict.gain_figure(0.49, 83.0, 81.5), "-1.50 dB", "-1.50 dB", "4 dB"),
], ids=["iptat", "vctat", "vptat", "ota_gain"])
def test_figure_texts(figure, difference, judged, limit):
    assert figure.difference_text() == difference
    assert figure.judged_text() == judged
    assert figure.limit_text() == limit


def test_report_prints_the_gain_difference_in_db_beside_its_limit():
    line = predict.report([predict.gain_figure(0.84, 86.0, 80.5)]).splitlines()[1]
    assert line.split()[-4:] == ["dB", "4", "dB", "FAIL"]
    assert line.split()[3:7] == ["-5.50", "dB", "-5.50", "dB"]
    assert "%" not in line


def test_report_marks_each_figure():
    figures = [predict.iptat_figure(2.0, 2.02), predict.vctat_figure(0.700, 0.730),
               predict.vptat_figure(0.900, 0.989)]
    lines = predict.report(figures).splitlines()
    assert lines[1].startswith("iptat_ua") and lines[1].endswith("pass")
    assert lines[2].startswith("vctat_v") and lines[2].endswith("FAIL")
    assert lines[3].startswith("vptat_v") and lines[3].endswith("pass") and "10 %" in lines[3]


# PREDICTED FIGURES

def test_vctat_and_vptat_are_read_at_the_predicted_current(monkeypatch, tmp_path):
    calls = []

    def segment_sweep(view, corner, temps_c, length_um, current_a, run_dir):
        segments = {("res_xhigh_po", 0): (6577.0, 12751.0), ("res_high_po", 0): (1550.0, 2597.0),
                    ("res_generic_nd", 0): (1200.0, 2300.0)}
        calls.append((view, corner.name, temps_c, length_um, current_a))
        pnp = (((1e-6, 4e-6), (0.60, 0.64)),)
        return devices.CornerSweep(view, corner.name, temps_c, segments, pnp, length_um)

    monkeypatch.setattr(resistors, "resistor_fit", lambda table, run_dir: LinearFit(3154.6, -2.8))
    monkeypatch.setattr(devices, "corner_sweep", segment_sweep)
    table = {"iptat_ua": 2.0, "temp_c": 27.0, "pnp_ratio": 8, "k_step_max": 0.25}
    string = [("res_xhigh_po", 2.13)] * 8 + [("res_high_po", 2.13)] * 140
    r1, iptat_ua, vctat_v, vptat_v = predict.predicted_figures(table, tmp_path, string)

    # R1 = 4 x (3154.6 x 2.13 - 2.8) = 26866.0 ohm, and V_T ln 8 = 53.785 mV at 27 C
    assert (r1.r1_segments, r1.res_l_um) == (4, pytest.approx(2.13))
    assert r1.r1_fit_ohm == pytest.approx(26866.0, abs=0.1)
    assert iptat_ua == pytest.approx(53.785e-3 / 26866.0 * 1e6, rel=1e-4)
    # log base 4 of 2.002 is 0.5007, so V_CTAT is half way between 0.60 and 0.64 V
    assert vctat_v == pytest.approx(0.60 + 0.04 * math.log(iptat_ua) / math.log(4), abs=1e-5)
    assert vctat_v == pytest.approx(0.6200, abs=2e-4)
    # R_P = 8 x 6577 + 140 x 1550 = 269616 ohm at the predicted current
    assert vptat_v == pytest.approx(iptat_ua * 1e-6 * 269616.0, rel=1e-9)
    assert calls == [("flat", "tt", (27.0,), pytest.approx(2.13), 2e-6)]


# BENCH AND OUTPUT

def test_bench_deck_adds_the_corner_and_one_thread():
    deck = predict.bench_deck("* title\nx1 a b c\n.control\nop\n.endc\n.end\n", "n.spice", 27.0)
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert any(line.startswith(".lib ") and line.endswith(" tt") for line in lines)
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    deck = predict.bench_deck("* title\n.control\nset num_threads=1\nop\n.endc\n", "n.spice", 27.0)
    assert deck.count("num_threads") == 1


def test_bench_deck_takes_models_supply_and_note():
    models = [".param mc_mm_switch=0", ".include corners/ss.spice"]
    deck = predict.bench_deck("* title\n.control\nop\n.endc\n", "n.spice", 27.0, models=models,
                              vdd=1.7, note="walts card")
    lines = deck.splitlines()
    assert lines[:7] == ["* title", "* run copy written by walts card", *models,
                         ".include n.spice", ".param vdd=1.7", ".temp 27"]
    assert not any(line.startswith(".lib ") for line in lines)


@pytest.mark.parametrize("text", ["", "* title\nop\n.end\n"])
def test_bench_deck_refuses_a_garbled_bench(text):
    with pytest.raises(WaltsError):
        predict.bench_deck(text, "n.spice", 27.0)


def test_printed_values_needs_each_value_once():
    output = "iptat_ua = 2.0e+00\nvctat_v = 6.98e-01\n"
    assert ngspice.printed_values(output, ["iptat_ua", "vctat_v"], "x") == {
        "iptat_ua": 2.0, "vctat_v": 0.698}
    with pytest.raises(WaltsError, match="vctat_v"):
        ngspice.printed_values("iptat_ua = 2.0\n", ["iptat_ua", "vctat_v"], "x")
    with pytest.raises(WaltsError, match="more than once"):
        ngspice.printed_values(output + "iptat_ua = 3.0\n", ["iptat_ua"], "x")
    for garbled in ("nan", "-nan", "inf", "2.0.1", "2,0"):
        with pytest.raises(WaltsError, match="iptat_ua"):
            ngspice.printed_values(f"iptat_ua = {garbled}\n", ["iptat_ua"], "x")


def test_read_columns_refuses_bad_tables(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("a b\n1 2\n3 4\n")
    assert ngspice.read_columns(path, ["a", "b"]) == {"a": [1.0, 3.0], "b": [2.0, 4.0]}
    for text, words in [("a b\n1 2\n3 nan\n", "not a finite number"),
                        ("a b\n1 2\n3 inf\n", "not a finite number"),
                        ("a b\n1 2\n3 x\n", "not a number"),
                        ("a b\n1 2\n3\n", "columns"),
                        ("a c\n1 2\n3 4\n", "column b missing"),
                        ("a b\n1 2\n", "too few rows")]:
        path.write_text(text)
        with pytest.raises(WaltsError, match=words):
            ngspice.read_columns(path, ["a", "b"])
    with pytest.raises(WaltsError, match="no data file"):
        ngspice.read_columns(tmp_path / "none.txt", ["a"])


# NETLIST SIZES

def r1_sizes(length=2.13, r1_segments=4):
    return predict.R1Sizes(r1_segments=r1_segments, res_l_um=length, r1_fit_ohm=26866.0)


def reference():
    return parse_subcircuit(REFERENCE.read_text(), "bgr_core", REFERENCE)


def test_reference_netlist_holds_the_sizes():
    assert resistors.r1_string(reference(), REFERENCE) == [2.13] * 4
    predict.check_sizes(reference(), r1_sizes(), 8, REFERENCE)


@pytest.mark.parametrize("sizes, ratio", [
    (r1_sizes(length=2.12), 8), (r1_sizes(length=2.14), 8),
    (r1_sizes(r1_segments=5), 8), (r1_sizes(r1_segments=3), 8), (r1_sizes(), 24),
])
def test_stale_netlist_is_refused(sizes, ratio):
    with pytest.raises(WaltsError, match="table"):
        predict.check_sizes(reference(), sizes, ratio, REFERENCE)


def one_segment_changed(length):
    text = REFERENCE.read_text().replace("XR1_3 R1_2 R1_3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13",
                                         f"XR1_3 R1_2 R1_3 VSS sky130_fd_pr__res_xhigh_po_0p69 L={length}")
    assert text != REFERENCE.read_text()
    return parse_subcircuit(text, "bgr_core", "x")


@pytest.mark.parametrize("length", ["2.12", "2.14", "4.26"])
def test_one_r1_segment_of_another_length_is_refused(length):
    with pytest.raises(WaltsError, match="table"):
        predict.check_sizes(one_segment_changed(length), r1_sizes(), 8, "x")


def q2_units_changed(count):
    lines = REFERENCE.read_text().splitlines()
    units = [line for line in lines if line.startswith("XQ2_")]
    first = lines.index(units[0])
    extra = [f"XQ2_{index + 1} VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40" for index in range(count)]
    lines[first:first + len(units)] = extra
    return parse_subcircuit("\n".join(lines), "bgr_core", "x")


@pytest.mark.parametrize("count, passed", [(7, False), (8, True), (9, False), (1, False)])
def test_q2_unit_count_in_both_directions(count, passed):
    subcircuit = q2_units_changed(count)
    if passed:
        predict.check_sizes(subcircuit, r1_sizes(), 8, "x")
        return
    with pytest.raises(WaltsError, match=f"Q2 has {count} PNP units, the table asks for 8"):
        predict.check_sizes(subcircuit, r1_sizes(), 8, "x")


def test_prediction_reader_refuses_a_multiplied_pnp(tmp_path):
    """check_sizes counts the Q2 units, so one unit with mult=8 must not pass for eight."""
    text = REFERENCE.read_text()
    units = [line for line in text.splitlines() if line.startswith("XQ2_")]
    changed = text.replace(units[0], units[0] + " mult=8")
    for unit in units[1:]:
        changed = changed.replace(unit + "\n", "")
    path = tmp_path / "bgr_core.spice"
    path.write_text(changed)
    line = changed.splitlines().index(units[0] + " mult=8") + 1
    with pytest.raises(WaltsError, match=f"{path}:{line}: XQ2_1: mult=8, where one instance"):
        predict.read_netlist(path, "bgr_core")


def test_absent_multiplier_counts_as_one():
    def signature(text):
        return parse_subcircuit(f".subckt c a b\n{text}\n.ends\n", "c", "x").instances[0].signature()
    plain = signature("X1 a b VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13")
    assert plain == signature("X1 a b VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1 nf=1")
    assert plain != signature("X1 a b VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=2")
    assert plain != signature("X1 a b VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 m=2")


def test_netlisted_schematic_matches_the_reference():
    netlist = ROOT / "build" / "xschem" / "bgr_core.spice"
    assert netlist.is_file(), "run make netlist first"
    built = parse_subcircuit(netlist.read_text(), "bgr_core", netlist)
    assert built.ports == reference().ports
    assert signatures(built) == signatures(reference())


def test_broken_r1_string_is_refused():
    text = REFERENCE.read_text().replace("R1_3 E2 VSS", "R1_3 E3 VSS")
    with pytest.raises(WaltsError, match="VR1 to E2"):
        resistors.r1_string(parse_subcircuit(text, "bgr_core", "x"), "x")


def test_one_rp_segment_of_another_length_is_refused():
    lines = REFERENCE.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("XRP_7 "))
    lines[index] = lines[index].replace("L=2.13", "L=2.14")
    with pytest.raises(WaltsError, match="R_P holds segments"):
        predict.check_sizes(parse_subcircuit("\n".join(lines), "bgr_core", "x"), r1_sizes(), 8, "x")


# R_P STRING

STRING = """\
.subckt bgr_core VPTAT VR1 VSS
XRP_2 RP_1 RP_2 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_1 VPTAT RP_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRD_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_3 RP_2 VSS VSS sky130_fd_pr__res_generic_nd W=0.69 L=4.26 mult=1 m=1
XR1_1 VR1 E2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
.ends
"""


def test_rp_string_walks_from_vptat_to_vss():
    string = resistors.rp_string(parse_subcircuit(STRING, "bgr_core", "x"), "x")
    assert string == [("res_xhigh_po", 2.13), ("res_high_po", 2.13), ("res_generic_nd", 4.26)]


@pytest.mark.parametrize("old, new, words", [
    ("RP_2 VSS VSS", "RP_9 VSS VSS", "node RP_2 has 0 segments"),
    ("RP_2 VSS VSS", "RP_2 RP_1 VSS", "no single resistor string"),
    ("XRD_1 VSS VSS", "XRD_1 RP_1 VSS", "node RP_1 has 2 segments"),
    ("VPTAT RP_1 VSS", "VPTAT1 RP_1 VSS", "node VPTAT has 0 segments"),
    ("res_high_po_0p69 L=2.13", "res_high_po_0p69", "XRP_2 has no length"),
    ("W=0.69 L=4.26", "W=0.69 L=long", "XRP_3 has no length"),
])
def test_broken_rp_string_is_refused(old, new, words):
    assert old in STRING
    subcircuit = parse_subcircuit(STRING.replace(old, new), "bgr_core", "x")
    with pytest.raises(WaltsError, match=words):
        resistors.rp_string(subcircuit, "x")


def chain(count, top="VPTAT", bottom="VSS"):
    nodes = [top, *(f"RP_{index}" for index in range(1, count)), bottom]
    lines = [f"XRP_{index + 1} {upper} {lower} VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13"
             for index, (upper, lower) in enumerate(zip(nodes, nodes[1:]))]
    return parse_subcircuit(f".subckt bgr_core {top} {bottom} VSS\n" + "\n".join(lines)
                            + "\n.ends\n", "bgr_core", "x")


def test_rp_string_of_the_most_segments():
    assert len(resistors.rp_string(chain(resistors.MAX_RP_SEGMENTS), "x")) == resistors.MAX_RP_SEGMENTS


def test_rp_string_of_one_segment_too_many_is_refused():
    with pytest.raises(WaltsError, match="more than"):
        resistors.rp_string(chain(resistors.MAX_RP_SEGMENTS + 1), "x")


def test_r1_string_of_the_most_segments_and_one_more():
    most = resistors.MAX_R1_SEGMENTS
    assert len(resistors.r1_string(chain(most, "VR1", "E2"), "x")) == most
    with pytest.raises(WaltsError, match="more than"):
        resistors.r1_string(chain(most + 1, "VR1", "E2"), "x")


def tcl_value(name):
    text = (ROOT / "layout" / "bgr_core_sizes.tcl").read_text()
    return re.search(rf"^set bgr_core\({name}\) (.*)$", text, re.MULTILINE).group(1)


def test_reference_rp_string_follows_the_layout_rows():
    rows = tuple(tuple(row.split()) for row in re.findall(r"\{([^{}]*)\}", tcl_value("res_rows")))
    words = tcl_value("res_models").strip("{}").split()
    models = dict(zip(words[::2], words[1::2]))
    expected = [(resistors.MATERIALS[models[letter]], float(tcl_value("res_l")))
                for _, _, letter in resistors.string_order(rows, "PS")]
    assert resistors.rp_string(reference(), REFERENCE) == expected
    assert len(expected) == int(tcl_value("rp_segments"))


# PNP CASE

def test_pnp_delta_vbe_case(tmp_path):
    # the deck behind the note on the +1 % of I_PTAT in doc/bgr_core.md
    lines = (ROOT / "tests" / "cases" / "pnp_delta_vbe.sp").read_text().splitlines()
    deck = "\n".join([lines[0], views.model_lines("flat", views.LOCKED[0])[0], ".temp 27", *lines[1:]]) + "\n"
    output = ngspice.run(deck, tmp_path / "run", "pnp_delta_vbe")
    values = ngspice.printed_values(output, ["dvbe_mv", "beta1", "beta2"], "pnp_delta_vbe")

    ideal_mv = law.delta_vbe(27.0, 8) * 1e3
    assert ideal_mv == pytest.approx(53.785, abs=0.001)
    assert values["dvbe_mv"] == pytest.approx(54.45, abs=0.02)
    assert values["beta1"] == pytest.approx(14.4, abs=0.05)
    assert values["beta2"] == pytest.approx(13.6, abs=0.05)

    # base currents change the collector current ratio, which explains about 0.1 mV of the gap
    gain_mv = law.thermal_voltage(27.0) * 1e3 * math.log(
        (1 + 1 / values["beta2"]) / (1 + 1 / values["beta1"]))
    assert gain_mv == pytest.approx(0.098, abs=0.005)
    assert values["dvbe_mv"] - ideal_mv - gain_mv > 0.5
