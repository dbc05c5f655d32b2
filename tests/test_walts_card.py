from pathlib import Path

import pytest

from walts import WaltsError, card, views
from walts.cli import main
from walts.law import LAW_TEMPS_C
from walts.netlist import parse_subcircuit

ROOT = Path(__file__).resolve().parents[1]
REFERENCE = ROOT / "tests" / "cases" / "bgr_core_reference.spice"
SECOND_MODELS = ("sky130_fd_pr__res_high_po_0p69", "sky130_fd_pr__res_generic_nd")


# RATIO CASE NETLIST

NETLIST = """\
XR1_1 VR1 R1_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=2.13 mult=1 m=1
XRP_1 VPTAT RP_1 VSS sky130_fd_pr__res_high_po_0p69 L=2.13 mult=1 m=1
XRP_2 RP_1 VSS VSS sky130_fd_pr__res_generic_nd W=0.69 L=2.13 mult=1 m=1
"""


@pytest.mark.parametrize("factor, length", [(1.16, "2.4708"), (0.84, "1.7892")])
def test_scaled_netlist_lengthens_only_the_second_material(factor, length):
    lines = card.scaled_netlist(NETLIST, factor).splitlines()
    assert lines[0] == NETLIST.splitlines()[0]
    assert lines[1] == f"XRP_1 VPTAT RP_1 VSS sky130_fd_pr__res_high_po_0p69 L={length} mult=1 m=1"
    assert lines[2] == f"XRP_2 RP_1 VSS VSS sky130_fd_pr__res_generic_nd W=0.69 L={length} mult=1 m=1"


def test_scaled_reference_netlist():
    before = parse_subcircuit(REFERENCE.read_text(), "bgr_core", "before").instances
    after = parse_subcircuit(card.scaled_netlist(REFERENCE.read_text(), 1.16), "bgr_core",
                             "after").instances
    scaled = 0
    for old, new in zip(before, after, strict=True):
        assert (old.name, old.nodes, old.model) == (new.name, new.nodes, new.model)
        if old.model in SECOND_MODELS:
            assert float(new.parameters["l"]) == pytest.approx(1.16 * float(old.parameters["l"]))
            scaled += 1
        else:
            assert new.parameters == old.parameters
    assert scaled > 0


def test_factor_one_leaves_the_text_alone():
    assert card.scaled_netlist(NETLIST, 1.0) == NETLIST
    assert card.scaled_netlist("* no resistor\n", 1.0) == "* no resistor\n"


def test_netlist_without_a_second_material_fails():
    with pytest.raises(WaltsError, match="no segment of a second R_P material"):
        card.scaled_netlist(NETLIST.splitlines()[0] + "\n", 1.16)


# BENCH OUTPUT

def parabola(temp):
    return 1.0 + 0.01 * temp + 1e-5 * temp ** 2


ERROR_C = 8125e-5 / 0.0111      # the parabola's two-point error, at -40 C
VPTAT_MAX_V = 0.875              # 0.5 V + 3 mV/K at 125 C


def bench_output(error_c=ERROR_C, vptat_max_v=VPTAT_MAX_V, temps=LAW_TEMPS_C, extra=""):
    lines = ["Circuit: bench stand-in"]
    lines += [f"law_point {temp:g} {parabola(temp):.9e} {0.5 + 0.003 * temp:.6f}" for temp in temps]
    if error_c is not None:
        lines.append(f"law_err2pt_c = {error_c:.6f}")
    lines.append(f"vptat_max_v = {vptat_max_v:.6f}")
    return "\n".join(lines) + "\n" + extra


def test_read_points():
    temps, readings, vptat = card.read_points(bench_output(), "x")
    assert temps == list(LAW_TEMPS_C)
    assert readings[0] == pytest.approx(parabola(-40.0))
    assert max(vptat) == pytest.approx(VPTAT_MAX_V)


@pytest.mark.parametrize("line", [
    "law_point 25 abc 0.575", "law_point 25 1.2", "law_point 25 1.2 0.575 0.1", "law_point",
])
def test_read_points_refuses_a_garbled_line(line):
    with pytest.raises(WaltsError, match="garbled line"):
        card.read_points(bench_output(extra=line + "\n"), "x")


@pytest.mark.parametrize("offset_c, agreed", [
    (0.009, True), (-0.009, True), (0.011, False), (-0.011, False),
])
def test_judge_checks_the_bench_against_its_points(offset_c, agreed):
    output = bench_output(error_c=ERROR_C + offset_c)
    if agreed:
        error, highest = card.judge(output, "x")
        assert error.error_c == pytest.approx(ERROR_C, abs=1e-6) and error.temp_c == -40.0
        assert highest == pytest.approx(VPTAT_MAX_V)
        return
    with pytest.raises(WaltsError, match="its points give"):
        card.judge(output, "x")


@pytest.mark.parametrize("offset_v, agreed", [
    (0.9e-5, True), (-0.9e-5, True), (1.1e-5, False), (-1.1e-5, False),
])
def test_judge_checks_the_highest_vptat(offset_v, agreed):
    output = bench_output(vptat_max_v=VPTAT_MAX_V + offset_v)
    if agreed:
        card.judge(output, "x")
        return
    with pytest.raises(WaltsError, match="vptat_max_v"):
        card.judge(output, "x")


def test_judge_needs_the_bench_figure_and_every_point():
    with pytest.raises(WaltsError, match="no value printed for law_err2pt_c"):
        card.judge(bench_output(error_c=None), "x")
    with pytest.raises(WaltsError, match="no reading at 105 C"):
        card.judge(bench_output(temps=[temp for temp in LAW_TEMPS_C if temp != 105.0]), "x")


# REPORT

def results(flat_c, card_c, reverse=False, cell="bgr_core"):
    case = card.Case("tt_1v8", views.Corner("tt_1v8", "tt"), 1.8)
    found = [card.Result(case, "flat", flat_c, 125.0, 0.90, cell),
             card.Result(case, "card", card_c, -40.0, 0.92, cell)]
    return found[::-1] if reverse else found


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("flat_c, card_c, passed", [
    (5.0, 1.0, True), (5.01, 1.0, False), (1.0, 5.0, True), (1.0, 5.01, False),
])
def test_report_limit_in_each_column(flat_c, card_c, passed, reverse):
    text, failed = card.report(results(flat_c, card_c, reverse))
    row = text.splitlines()[2]
    assert row.startswith("tt_1v8") and "0.920 V" in row
    assert row.index(f"{flat_c:6.2f} C at  125 C") < row.index(f"{card_c:6.2f} C at  -40 C")
    assert failed == ([] if passed else ["bgr_core tt_1v8"])
    assert row.endswith("pass" if passed else "FAIL")


@pytest.mark.parametrize("core_c, bgr_c, failed", [
    (1.0, 5.01, ["bgr tt_1v8"]), (5.01, 1.0, ["bgr_core tt_1v8"]), (1.0, 5.0, []),
])
def test_report_judges_the_closed_loop_apart(core_c, bgr_c, failed):
    text, found = card.report(results(core_c, 1.0) + results(1.0, bgr_c, cell="bgr"))
    lines = text.splitlines()
    assert lines[0].startswith("bgr_core") and lines[4].startswith("bgr, loop closed by its OTA")
    assert f"{bgr_c:6.2f} C at  -40 C" in lines[6]
    assert found == failed


# CASES

def test_cases_add_the_resistor_corners_and_the_ratio_case():
    found = card.cases(ROOT)
    assert len(found) == 9 + 4 + 2
    assert [case.name for case in found[9:13]] == ["ll", "hh", "hl", "lh"]
    assert [(case.name, case.sheet_factor) for case in found[13:]] == [
        ("tt, sheet +16 %", 1.16), ("tt, sheet -16 %", 0.84)]


def test_ratio_cases_of_either_sign_get_folders_of_their_own(tmp_path):
    plus, minus = card.cases(ROOT)[13:]
    assert plus.name.replace("+", "-") == minus.name
    assert card.run_folder(tmp_path, plus, "card", "bgr") == tmp_path / "bgr_card_tt_sheet_+16"
    assert card.run_folder(tmp_path, minus, "card", "bgr") == tmp_path / "bgr_card_tt_sheet_-16"


def test_every_card_job_has_a_folder_of_its_own(tmp_path):
    jobs = [(case, view, cell) for cell in ("bgr_core", "bgr") for case in card.cases(ROOT)
            for view in views.VIEWS]
    assert len({card.run_folder(tmp_path, *job) for job in jobs}) == len(jobs) == 60


# COMMAND

def test_card_fails_without_a_netlist(tmp_path, capsys):
    code = main(["--root", str(ROOT), "card", "--netlist", str(tmp_path / "bgr_core.spice")])
    assert code == 2
    assert "netlist not found" in capsys.readouterr().err


def test_run_case_with_a_stand_in_ngspice(tmp_path, monkeypatch):
    (tmp_path / "bin").mkdir()
    (tmp_path / "output.txt").write_text(bench_output())
    script = tmp_path / "bin" / "ngspice"
    script.write_text("#!/bin/sh\nwhile IFS= read -r line; do echo \"$line\"; done < "
                      f"{tmp_path / 'output.txt'}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))

    case = card.cases(ROOT)[13]
    bench = (ROOT / "benches" / "bgr_core.sp").read_text()
    result = card.run_case(case, "card", "bgr_core", REFERENCE.read_text(), bench,
                           tmp_path / "build")
    assert result.error_c == pytest.approx(ERROR_C, abs=1e-6)
    assert result.vptat_max_v == pytest.approx(VPTAT_MAX_V)

    folder = tmp_path / "build" / "bgr_core_card_tt_sheet_+16"
    deck = (folder / "bgr_core.sp").read_text().splitlines()
    assert deck[2] == f".lib {views.library('card')} tt"
    assert ".param vdd=1.8" in deck
    assert (folder / "bgr_core.spice").read_text() == card.scaled_netlist(REFERENCE.read_text(), 1.16)
