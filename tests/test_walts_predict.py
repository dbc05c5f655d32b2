from pathlib import Path

import pytest

from walts import WaltsError, bgr_core, ngspice, predict
from walts.devices import LinearFit
from walts.netlist import parse_subcircuit, signatures

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "bgr_core_reference.spice"


# TOLERANCES

@pytest.mark.parametrize("simulated, passed", [
    (2.19, True), (2.21, False), (1.81, True), (1.79, False), (1.0, False), (4.0, False),
])
def test_iptat_tolerance(simulated, passed):
    assert predict.iptat_figure(2.0, simulated).passed is passed


@pytest.mark.parametrize("simulated, passed", [
    (0.7095, True), (0.7105, False), (0.6905, True), (0.6895, False),
])
def test_vctat_tolerance(simulated, passed):
    assert predict.vctat_figure(0.700, simulated).passed is passed


def test_factor_of_two_in_current_fails_both_figures():
    # V_CTAT moves by V_T ln 2 = 17.9 mV at 27 C when the current halves
    shift = bgr_core.thermal_voltage(27.0) * 0.693147
    assert predict.iptat_figure(2.0, 1.0).passed is False
    assert predict.vctat_figure(0.700, 0.700 - shift).passed is False


def test_report_marks_each_figure():
    figures = [predict.iptat_figure(2.0, 2.02), predict.vctat_figure(0.700, 0.730)]
    lines = predict.report(figures).splitlines()
    assert lines[1].startswith("iptat_ua") and lines[1].endswith("pass")
    assert lines[2].startswith("vctat_v") and lines[2].endswith("FAIL")


# BENCH AND OUTPUT

def test_bench_deck_adds_the_corner_and_one_thread():
    deck = predict.bench_deck("* title\nx1 a b c\n.control\nop\n.endc\n.end\n", "n.spice", 27.0)
    lines = deck.splitlines()
    assert lines[0] == "* title"
    assert any(line.startswith(".lib ") and line.endswith(" tt") for line in lines)
    assert lines[lines.index(".control") + 1] == "set num_threads=1"
    deck = predict.bench_deck("* title\n.control\nset num_threads=1\nop\n.endc\n", "n.spice", 27.0)
    assert deck.count("num_threads") == 1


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
    with pytest.raises(WaltsError):
        ngspice.printed_values("iptat_ua = nan\n", ["iptat_ua"], "x")


# NETLIST SIZES

def resistors(length=2.13, r1_segments=4):
    return bgr_core.ResistorSizes(r1_ohm=26893.0, r1_segments=r1_segments, rp_segments=46,
                                  res_l_um=length, fit=LinearFit(3154.6, -2.8), res_order=())


def reference():
    return parse_subcircuit(REFERENCE.read_text(), "bgr_core", REFERENCE)


def test_reference_netlist_holds_the_sizes():
    assert predict.r1_string(reference(), REFERENCE) == [2.13] * 4
    predict.check_sizes(reference(), resistors(), 8, REFERENCE)


@pytest.mark.parametrize("sizes, ratio", [
    (resistors(length=2.12), 8), (resistors(length=2.14), 8),
    (resistors(r1_segments=5), 8), (resistors(r1_segments=3), 8), (resistors(), 24),
])
def test_stale_netlist_is_refused(sizes, ratio):
    with pytest.raises(WaltsError, match="table"):
        predict.check_sizes(reference(), sizes, ratio, REFERENCE)


def test_netlisted_schematic_matches_the_reference():
    netlist = ROOT / "build" / "xschem" / "bgr_core.spice"
    assert netlist.is_file(), "run make netlist first"
    built = parse_subcircuit(netlist.read_text(), "bgr_core", netlist)
    assert built.ports == reference().ports
    assert signatures(built) == signatures(reference())


def test_broken_r1_string_is_refused():
    text = REFERENCE.read_text().replace("R1_3 E2 VSS", "R1_3 E3 VSS")
    with pytest.raises(WaltsError, match="VR1 to E2"):
        predict.r1_string(parse_subcircuit(text, "bgr_core", "x"), "x")
