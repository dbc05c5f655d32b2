from pathlib import Path

import pytest

from walts.cli import main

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
    text = good_text().replace("k_ratio = 11.5", "k_ratio = 11.5.2")
    path = write_spec(tmp_path, text)
    line = next(number for number, row in enumerate(text.splitlines(), 1) if "11.5.2" in row)
    code, error, before, after = run_size(tmp_path, path, capsys)
    assert code != 0
    assert f"tempsens.toml:{line}:" in error
    assert "k_ratio" in error
    assert before == after


def test_missing_key_names_file_and_key(tmp_path, capsys):
    text = "\n".join(row for row in good_text().splitlines() if not row.startswith("mirror_vov_v"))
    path = write_spec(tmp_path, text)
    code, error, before, after = run_size(tmp_path, path, capsys)
    assert code != 0
    assert "tempsens.toml" in error and "mirror_vov_v" in error and "missing" in error
    assert before == after


@pytest.mark.parametrize("old, new, key", [
    ("iptat_ua = 2.0", 'iptat_ua = "2.0"', "iptat_ua"),
    ("pnp_ratio = 8", "pnp_ratio = 8.0", "pnp_ratio"),
    ("k_step_max = 0.25", "k_step_max = true", "k_step_max"),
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


@pytest.mark.parametrize("old, new, named", [
    ("iptat_ua = 2.0", "iptat_ua = -2.0", "iptat_ua"),
    ("k_ratio = 11.5", "k_ratio = 11.5\nk_raito = 11.5", "k_raito"),
    ("[bgr_core]", "[bgr]", "[bgr_core]"),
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
