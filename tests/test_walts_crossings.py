import shutil
from pathlib import Path

import pytest

from walts import WaltsError, crossings, views
from walts.cli import main
from walts.files import markdown_table

from helpers import stand_in

ROOT = Path(__file__).resolve().parents[1]


# CASES

def test_cases_hold_every_crossing():
    found = {(case.corner.process, case.corner.passives, case.vdd, case.temp_c): case.name
             for case in crossings.cases()}
    assert found == {
        ("ss", "typical", 1.7, -40.0): "ss_1v7",
        ("ff", "typical", 1.7, 125.0): "ff_1v7",
        ("sf", "typical", 1.7, -40.0): "sf_1v7",
        ("fs", "typical", 1.7, -40.0): "fs_1v7",
        ("ss", "low", 1.7, -40.0): "ss_rclow_1v7",
        ("ss", "low", 1.7, 125.0): "ss_rclow_1v7",
        ("ff", "high", 1.9, -40.0): "ff_rchigh_1v9",
        ("ff", "high", 1.9, 125.0): "ff_rchigh_1v9",
        ("ss", "high", 1.7, -40.0): "ss_rchigh_1v7",
        ("ss", "high", 1.7, 125.0): "ss_rchigh_1v7",
        ("ff", "low", 1.9, -40.0): "ff_rclow_1v9",
        ("ff", "low", 1.9, 125.0): "ff_rclow_1v9",
    }
    assert len({case.label for case in crossings.cases()}) == 12
    assert set(views.VIEWS) == {"flat", "card"}


@pytest.mark.parametrize("view", ["flat", "card"])
def test_composed_corners_load_in_both_views(view):
    for case in crossings.cases():
        lines = views.model_lines(view, case.corner)
        if case.corner.passives == "typical":
            assert lines == [f".lib {views.library(view)} {case.corner.process}"]
        else:
            assert any(f"res_{case.corner.passives}__cap_{case.corner.passives}.spice" in line
                       for line in lines)


# ROWS AND JUDGING

MIN_ROW = '[[spec]]\nname = "bgr_phase_margin"\nfigure = "bgr.phase_margin_deg"\nmin = 45.0\n' \
          'unit = "deg"\n'
MAX_ROW = '[[spec]]\nname = "bgr_wake"\nfigure = "bgr_startup.wake_us"\nmax = 20.0\nunit = "us"\n' \
          'stretch = true\n'
OTHER_ROWS = ('[[spec]]\nname = "bgr_core_pd_current"\nfigure = "bgr_core.ipd_na"\nmax = 0.5\n'
              '[[spec]]\nname = "iact"\nfigure = "bgr.iact_ua"\nmax = 1.0\n'
              '[[spec]]\nname = "bgr_mc"\nfigure = "bgr.vptat_max_v"\nmax = 0.1\nsamples = 20\n')


def rows_file(tmp_path, text):
    path = tmp_path / "rows.toml"
    path.write_text(text)
    return path


def judged(rows, margin_deg, wake_us):
    case = crossings.cases()[0]
    result = crossings.Result(case, "flat", {("bgr", "phase_margin_deg"): margin_deg,
                                             ("bgr_startup", "wake_us"): wake_us})
    return crossings.judge(result, rows)


@pytest.mark.parametrize("text", [MIN_ROW + MAX_ROW, OTHER_ROWS + MAX_ROW + MIN_ROW])
def test_read_rows_keeps_the_rows_of_both_benches(tmp_path, text):
    rows = crossings.read_rows(rows_file(tmp_path, text))
    assert sorted(rows, key=lambda row: row.name) == [
        crossings.Row("bgr_phase_margin", "bgr", "phase_margin_deg", 45.0, None, "deg", False),
        crossings.Row("bgr_wake", "bgr_startup", "wake_us", None, 20.0, "us", True),
    ]


@pytest.mark.parametrize("text", [MIN_ROW + MAX_ROW, MAX_ROW + MIN_ROW])
@pytest.mark.parametrize("margin_deg, wake_us, misses", [
    (45.001, 19.999, []),
    (44.999, 19.999, ["bgr_phase_margin (binding) 44.999 deg < 45"]),
    (45.001, 20.001, ["bgr_wake (stretch) 20.001 us > 20"]),
    (44.999, 20.001, ["bgr_phase_margin (binding) 44.999 deg < 45", "bgr_wake (stretch) 20.001 us > 20"]),
])
def test_judge_at_a_min_and_a_max(tmp_path, text, margin_deg, wake_us, misses):
    rows = crossings.read_rows(rows_file(tmp_path, text))
    result = judged(rows, margin_deg, wake_us)
    assert sorted(result.misses) == misses
    assert result.verdict == ("MISS" if misses else "pass")


@pytest.mark.parametrize("text, words", [
    (OTHER_ROWS, "no bgr_ row"),
    (MIN_ROW.replace("min = 45.0\n", ""), "neither min nor max"),
    (MIN_ROW.replace("45.0", '"45"'), "is not a number"),
    (MIN_ROW.replace('"bgr.phase_margin_deg"', '"bgr"'), "names no value"),
    ("[[spec]\n", "cannot read the rows"),
])
def test_read_rows_refuses_a_bad_file(tmp_path, text, words):
    with pytest.raises(WaltsError, match=words):
        crossings.read_rows(rows_file(tmp_path, text))


def test_committed_rows_judge_both_benches():
    rows = {row.name: row for row in crossings.read_rows(ROOT / crossings.ROWS)}
    assert not rows["bgr_phase_margin"].stretch and rows["bgr_phase_margin"].minimum is not None
    assert {row.bench for row in rows.values()} == set(crossings.BENCHES)
    assert not any(name.startswith(("bgr_core", "bgr_ota")) for name in rows)


# READING VALUES

BGR_OUTPUT = {"iptat_ua": 1.8, "vctat_v": 0.62, "vptat_v": 0.51, "vr1_vctat_mv": 0.01,
              "phase_margin_deg": 62.0, "loop_ugf_hz": 2.1e5, "ipd_na": 0.2,
              "law_err2pt_c": 0.9, "startup_gate_v": 0.01, "vptat_max_v": 0.72}
STARTUP_OUTPUT = {"startup_us": 7.1, "wake_us": 6.8}


def output(values, drop=None, garble=None):
    lines = ["Circuit: stand-in"]
    for name, value in values.items():
        if name == drop:
            continue
        lines.append(f"{name} = {'1.2.3' if name == garble else format(value, 'e')}")
    return "\n".join(lines) + "\n"


def test_missing_and_garbled_values_fail():
    names = list(BGR_OUTPUT)
    for text, words in ((output(BGR_OUTPUT, drop="ipd_na"), "no value printed for ipd_na"),
                        (output(BGR_OUTPUT, garble="loop_ugf_hz"), "loop_ugf_hz = 1.2.3 is not")):
        result = crossings.Result(crossings.cases()[0], "card")
        crossings.read_values(result, "bgr", text, names, "x")
        assert len(result.failures) == 1 and words in result.failures[0]
        assert len(result.values) == len(names) - 1
        assert result.verdict == "FAIL"
        table, failed = crossings.report([result])
        assert f"FAIL: bgr: x: {words}" in table and failed == ["ss_1v7 at -40 C (card)"]


def test_report_table_keeps_one_column_per_cell():
    assert markdown_table(("case", "verdict"), [("ss_1v7", "MISS: a | b")]) == [
        "| case | verdict |", "|---|---|", "| ss_1v7 | MISS: a / b |"]


# STAND-IN RUN

NETLIST = ".subckt bgr VDD VSS PWRUP VDDI VG OTAOUT VCTAT VR1 VPTAT ITA ITB\n" \
          "XCORE VDDI VSS PWRUP VG VCTAT VR1 VPTAT ITA ITB IBIAS bgr_core\n.ends\n"


def study_root(tmp_path, startup=STARTUP_OUTPUT, startup_code=0):
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    shutil.copytree(ROOT / "benches", root / "benches")
    (root / crossings.ROWS).write_text(MIN_ROW + MAX_ROW)
    (tmp_path / "bgr.txt").write_text(output(BGR_OUTPUT))
    (tmp_path / "bgr_startup.txt").write_text(output(startup))
    (root / "bgr.spice").write_text(NETLIST)
    script = (f'while IFS= read -r line; do echo "$line"; done < {tmp_path}/"${{2%.sp}}.txt"\n'
              f'[ "$2" = bgr.sp ] || exit {startup_code}\n')
    return root, stand_in(tmp_path, script)


def test_study_with_a_stand_in_ngspice(tmp_path, monkeypatch, capsys):
    root, folder = study_root(tmp_path)
    monkeypatch.setenv("PATH", str(folder))
    results, _ = crossings.run(root, root / "bgr.spice", tmp_path / "build", pool_size=2)
    assert [(result.case, result.view) for result in results] == [
        (case, view) for case in crossings.cases() for view in views.VIEWS]
    assert all(result.verdict == "pass" for result in results)
    assert results[0].values[("bgr_startup", "wake_us")] == 6.8

    run_dir = tmp_path / "build" / "ff_rchigh_1v9_125c_card"
    for bench in crossings.BENCHES:
        deck = (run_dir / bench / f"{bench}.sp").read_text().splitlines()
        assert ".temp 125" in deck and ".param vdd=1.9" in deck
        assert any(line.endswith("res_high__cap_high.spice") for line in deck)
        assert (run_dir / bench / "bgr.spice").read_text() == NETLIST

    code = main(["--root", str(root), "crossings", "--netlist", str(root / "bgr.spice"),
                 "--workers", "3"])
    text = capsys.readouterr().out
    assert code == 0 and "crossings passed: 24 rows" in text
    assert "| ff_1v7 | flat | 1.7 | 125 | 1.800 | 0.6200 |" in text


def test_failed_runs_and_misses_fail_the_study(tmp_path, monkeypatch, capsys):
    root, folder = study_root(tmp_path, {"startup_us": 7.1, "wake_us": 21.0}, startup_code=1)
    monkeypatch.setenv("PATH", str(folder))
    code = main(["--root", str(root), "crossings", "--netlist", str(root / "bgr.spice"),
                 "--workers", "2"])
    text = capsys.readouterr().out
    assert code == 1 and "crossings failed: 24 of 24 rows" in text
    row = next(line for line in text.splitlines() if line.startswith("| sf_1v7 | card |"))
    assert "| 7.10 | 21.00 |" in row
    assert "FAIL: bgr_startup: ngspice exited with 1" in row
    assert "bgr_wake (stretch) 21 us > 20" in row


def test_flat_names_follow_the_extracted_netlist():
    text = "let x = v(xdut.xota.x)\n.nodeset v(xdut.sub)=0 v(vg)=0.5\n"
    assert crossings.flat_names(text) == "let x = v(xdut.xota_x)\n.nodeset v(xdut.sub)=0 v(vg)=0.5\n"
