from pathlib import Path

import pytest

from walts import WaltsError, spec, views
from walts.cli import main
from walts.spec import BGR_CORE_KEYS, BGR_OTA_KEYS, SpecError, load_table, locked_corners

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "tempsens.toml"


def tree(root):
    return sorted(str(path.relative_to(root)) for path in root.rglob("*"))


def run_size(root, spec_path, capsys):
    before = tree(root)
    code = main(["--root", str(root), "size", str(spec_path)])
    captured = capsys.readouterr()
    return code, captured.err, before, tree(root)


def write_spec(root, text):
    path = root / "spec" / "tempsens.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def good_text():
    return SPEC.read_text()


# BAD TABLES

def test_missing_file_names_the_file(tmp_path, capsys):
    code, error, before, after = run_size(tmp_path, tmp_path / "spec" / "nothere.toml", capsys)
    assert code != 0
    assert "nothere.toml" in error
    assert before == after


def test_garbled_toml_names_file_line_and_key(tmp_path, capsys):
    text = good_text().replace("vptat_max_v = 0.95", "vptat_max_v = 0.95.2")
    path = write_spec(tmp_path, text)
    line = next(number for number, row in enumerate(text.splitlines(), 1) if "0.95.2" in row)
    code, error, before, after = run_size(tmp_path, path, capsys)
    assert code != 0
    assert f"tempsens.toml:{line}:" in error
    assert "vptat_max_v" in error
    assert before == after


@pytest.mark.parametrize("key", ["mirror_vov_v", "vptat_max_v", "mirror_fingers"])
def test_missing_key_names_file_and_key(tmp_path, capsys, key):
    text = "\n".join(row for row in good_text().splitlines() if not row.startswith(key))
    path = write_spec(tmp_path, text)
    code, error, before, after = run_size(tmp_path, path, capsys)
    assert code != 0
    assert "tempsens.toml" in error and key in error and "missing" in error
    assert before == after


@pytest.mark.parametrize("old, new, key", [
    ("iptat_ua = 2.0", 'iptat_ua = "2.0"', "iptat_ua"),
    ("pnp_ratio = 8", "pnp_ratio = 8.0", "pnp_ratio"),
    ("k_step_max = 0.25", "k_step_max = true", "k_step_max"),
    ("mirror_fingers = 4", "mirror_fingers = 4.0", "mirror_fingers"),
    ("mirror_fingers = 4", 'mirror_fingers = "4"', "mirror_fingers"),
    ("vptat_max_v = 0.95", 'vptat_max_v = "0.95"', "vptat_max_v"),
])
def test_wrong_type_names_file_line_and_key(tmp_path, capsys, old, new, key):
    text = good_text().replace(old, new)
    assert new in text
    path = write_spec(tmp_path, text)
    line = next(number for number, row in enumerate(text.splitlines(), 1) if row.startswith(new))
    code, error, before, after = run_size(tmp_path, path, capsys)
    assert code != 0
    assert f"tempsens.toml:{line}:" in error and key in error
    assert before == after


def replace_value(text, key, value):
    lines = [f"{key} = {value}" if row.split("=")[0].strip() == key else row
             for row in text.splitlines()]
    assert f"{key} = {value}" in lines
    return "\n".join(lines) + "\n"


def key_line(path, key):
    return next(number for number, row in enumerate(path.read_text().splitlines(), 1)
                if row.startswith(f"{key} ="))


def read_with(tmp_path, key, value):
    return load_table(write_spec(tmp_path, replace_value(good_text(), key, value)), "bgr_core")


# RANGES

NUMBERS = sorted(BGR_CORE_KEYS)


@pytest.mark.parametrize("key", NUMBERS)
@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_nan_and_inf_are_refused(tmp_path, key, value):
    with pytest.raises(SpecError, match=rf"tempsens.toml:\d+: \[bgr_core\] {key}:"):
        read_with(tmp_path, key, value)


def test_integer_is_accepted_for_a_number(tmp_path):
    table = read_with(tmp_path, "temp_c", "27")
    assert table["temp_c"] == 27.0 and isinstance(table["temp_c"], float)
    assert read_with(tmp_path, "iptat_ua", "2")["iptat_ua"] == 2.0


# (key, accepted at the limit, refused just past it)
LIMITS = [
    ("iptat_ua", "0.5", "0.499"), ("iptat_ua", "10.0", "10.01"), ("iptat_ua", "0.5", "0"),
    ("temp_c", "-40", "-40.1"), ("temp_c", "125", "125.1"), ("temp_c", "27", "-300"),
    ("k_step_max", "0.01", "0"), ("k_step_max", "1.0", "1.01"),
    ("vptat_max_v", "0.3", "0.299"), ("vptat_max_v", "1.2", "1.201"),
    ("pnp_ratio", "8", "0"),
    ("mirror_l_um", "0.15", "0.149"), ("mirror_l_um", "20", "20.1"),
    ("mirror_vov_v", "0.1", "0.099"), ("mirror_vov_v", "0.5", "0.501"), ("mirror_vov_v", "0.19", "5"),
    ("mirror_fingers", "4", "3"), ("mirror_fingers", "16", "17"),
    ("pullup_w_um", "0.42", "0.419"), ("pullup_w_um", "100", "100.1"),
    ("pullup_l_um", "0.15", "0.149"), ("pullup_l_um", "100", "100.1"),
]


@pytest.mark.parametrize("key, inside, past", LIMITS)
def test_range_limits(tmp_path, key, inside, past):
    assert read_with(tmp_path, key, inside)[key] == float(inside)
    with pytest.raises(SpecError, match=rf"tempsens.toml:\d+: \[bgr_core\] {key}: must be"):
        read_with(tmp_path, key, past)


@pytest.mark.parametrize("key, value", [
    ("temp_c", "-300"), ("iptat_ua", "1e-9"), ("mirror_vov_v", "5"), ("iptat_ua", "0"),
    ("vptat_max_v", "1.5"), ("mirror_fingers", "32"),
])
def test_out_of_range_is_refused_before_any_sweep(tmp_path, capsys, key, value):
    path = write_spec(tmp_path, replace_value(good_text(), key, value))
    line = key_line(path, key)
    code, error, before, after = run_size(tmp_path, path, capsys)
    assert code != 0
    assert f"tempsens.toml:{line}: [bgr_core] {key}: must be" in error
    assert before == after


@pytest.mark.parametrize("key, value, words", [
    ("k_step_max", "0.34", "gives 3 R1 segments"),
    ("k_step_max", "0.2499", "gives 5 R1 segments"),
    ("k_step_max", "0.001", "more than 100 R1 segments"),
    ("mirror_fingers", "6", "6 fingers do not fill two symmetric rows"),
    ("mirror_fingers", "5", "5 fingers do not fill two symmetric rows"),
    ("pnp_ratio", "9", "odd square"),
])
def test_sizing_errors_name_file_line_and_key(tmp_path, capsys, key, value, words):
    path = write_spec(tmp_path, replace_value(good_text(), key, value))
    line = key_line(path, key)
    code, error, before, after = run_size(tmp_path, path, capsys)
    assert code != 0
    assert f"tempsens.toml:{line}: [bgr_core] {key}:" in error and words in error
    assert before == after


# OTHER BAD INPUT

@pytest.mark.parametrize("old, new, named", [
    ("iptat_ua = 2.0", "iptat_ua = -2.0", "iptat_ua"),
    ("vptat_max_v = 0.95", "vptat_max_v = 0.95\nvptat_mx_v = 0.95", "vptat_mx_v"),
    ("k_step_max = 0.25", "k_step_max = 0.25\nk_ratio = 11.5", "k_ratio"),
    ("[bgr_core]", "[bgr_cores]", "[bgr_core]"),
])
def test_bad_table_is_refused(tmp_path, capsys, old, new, named):
    path = write_spec(tmp_path, good_text().replace(old, new))
    code, error, before, after = run_size(tmp_path, path, capsys)
    assert code != 0 and named in error
    assert before == after


def test_predict_refuses_a_bad_table_too(tmp_path, capsys):
    path = write_spec(tmp_path, good_text().replace("temp_c = 27.0", 'temp_c = "warm"'))
    code = main(["--root", str(tmp_path), "predict", str(path), "--netlist", str(tmp_path / "x.spice")])
    assert code != 0
    assert "temp_c" in capsys.readouterr().err


def test_predict_fails_without_a_netlist(tmp_path, capsys):
    code = main(["--root", str(ROOT), "predict", str(SPEC),
                 "--netlist", str(tmp_path / "bgr_core.spice")])
    assert code != 0
    assert "bgr_core.spice" in capsys.readouterr().err


# BGR_OTA TABLE

OTA_LIMITS = [
    ("tail_ua", "0.1", "0.099"), ("stage2_ua", "20", "20.1"),
    ("pair_l_um", "0.5", "0.49"), ("pair_gmid", "30", "30.1"),
    ("load_fingers", "16", "17"), ("switch_l_um", "0.5", "0.49"),
    ("headroom_v", "0.3", "0.301"), ("phase_margin_aim_deg", "45", "44.9"),
    ("gain_budget_c", "0.5", "0.501"), ("gain_budget_c", "0.001", "0"),
]


@pytest.mark.parametrize("key, inside, past", OTA_LIMITS)
def test_ota_range_limits(tmp_path, key, inside, past):
    path = write_spec(tmp_path, replace_value(good_text(), key, inside))
    assert load_table(path, "bgr_ota", BGR_OTA_KEYS)[key] == float(inside)
    path = write_spec(tmp_path, replace_value(good_text(), key, past))
    with pytest.raises(SpecError, match=rf"tempsens.toml:{key_line(path, key)}: \[bgr_ota\] {key}: "
                                        r"must be"):
        load_table(path, "bgr_ota", BGR_OTA_KEYS)


def test_ota_missing_key_and_unknown_key(tmp_path):
    text = good_text()
    path = write_spec(tmp_path, "\n".join(row for row in text.splitlines()
                                          if not row.startswith("pair_gmid")) + "\n")
    with pytest.raises(SpecError, match=r"\[bgr_ota\] pair_gmid: key is missing"):
        load_table(path, "bgr_ota", BGR_OTA_KEYS)
    path = write_spec(tmp_path, text.replace("pair_gmid = ", "pair_gm = "))
    with pytest.raises(SpecError, match=r"\[bgr_ota\] pair_gm: unknown key"):
        load_table(path, "bgr_ota", BGR_OTA_KEYS)


# LOCKED CORNERS

def test_locked_corners_of_the_committed_limits():
    corners = locked_corners(ROOT)
    assert len(corners) == 9
    assert corners[0] == (views.Corner("tt_1v8", "tt"), 1.8)
    assert (views.Corner("ss_rclow_1v7", "ss", "low"), 1.7) in corners
    assert (views.Corner("ff_rchigh_1v9", "ff", "high"), 1.9) in corners


def limits_root(tmp_path, text):
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / spec.LIMITS).write_text(text)
    return tmp_path


CORNER = '[[corner]]\nname = "tt_1v8"\nprocess = "tt"\nvdd = 1.8\n'


@pytest.mark.parametrize("text, words", [
    ('kind = "analog"\n', "no \\[\\[corner\\]\\] entries"),
    ('[[corner]\nname = "tt"\n', "cannot read the corners"),
    (CORNER.replace("vdd = 1.8\n", ""), "a corner has no vdd"),
    (CORNER.replace('process = "tt"\n', ""), "a corner has no process"),
    (CORNER + 'res = "low"\ncap = "high"\n', "res and cap differ"),
])
def test_locked_corners_refuse_a_bad_limits_file(tmp_path, text, words):
    locked_corners(limits_root(tmp_path, CORNER))
    with pytest.raises(WaltsError, match=words):
        locked_corners(limits_root(tmp_path, text))


def test_locked_corners_need_the_limits_file(tmp_path):
    with pytest.raises(WaltsError, match="cannot read the corners"):
        locked_corners(tmp_path)


@pytest.mark.parametrize("vdd", ['"high"', "true"])
def test_locked_corners_refuse_a_garbled_vdd(tmp_path, vdd):
    with pytest.raises(WaltsError, match="vdd"):
        locked_corners(limits_root(tmp_path, CORNER.replace("vdd = 1.8", f"vdd = {vdd}")))
