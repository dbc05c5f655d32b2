import subprocess
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from walts.cli import _finish
from walts.files import stale_files, write_all

ROOT = Path(__file__).resolve().parents[1]


def generated(tmp_path):
    outputs = {tmp_path / "xschem" / "cell.sch": "v {xschem}\nC {pfet} 0 0\n",
               tmp_path / "xschem" / "cell.sym": "v {xschem}\n",
               tmp_path / "layout" / "cell_sizes.tcl": "set cell(w) 4\n"}
    write_all(outputs)
    return outputs


# WRITER

def test_write_all_writes_only_what_changes(tmp_path):
    outputs = generated(tmp_path)
    changed = dict(outputs)
    path = tmp_path / "layout" / "cell_sizes.tcl"
    changed[path] = "set cell(w) 3\n"
    assert write_all(changed) == [path]
    assert path.read_text() == "set cell(w) 3\n"
    assert write_all(changed) == []


# STALE FILES

@pytest.mark.parametrize("spoil", ["none", "one_byte", "missing", "extra_line"])
def test_stale_files(tmp_path, spoil):
    outputs = generated(tmp_path)
    path = tmp_path / "xschem" / "cell.sch"
    if spoil == "one_byte":
        path.write_text(outputs[path].replace("0 0", "0 1"))
    elif spoil == "missing":
        path.unlink()
    elif spoil == "extra_line":
        path.write_text(outputs[path] + "\n")
    assert stale_files(outputs) == ([] if spoil == "none" else [path])


@pytest.mark.parametrize("stale", [False, True])
def test_check_writes_nothing_and_fails_on_a_stale_file(tmp_path, capsys, stale):
    outputs = generated(tmp_path)
    path = tmp_path / "layout" / "cell_sizes.tcl"
    if stale:
        path.write_text("set cell(w) 3\n")
    arguments = SimpleNamespace(check=True, cell="cell")
    code = _finish(arguments, outputs, "# cell sizes\n", tmp_path / "build" / "summary.md")
    printed = capsys.readouterr().out.splitlines()
    assert code == (1 if stale else 0)
    assert (f"STALE     {path}" in printed) is stale
    assert (f"current   {path}" in printed) is not stale
    assert any(line.startswith("walts size --check failed: sizing the table changes 1 of 3 "
                               "generated files of cell") for line in printed) is stale
    assert path.read_text() == ("set cell(w) 3\n" if stale else "set cell(w) 4\n")
    assert (tmp_path / "build" / "summary.md").read_text() == "# cell sizes\n"


def test_size_without_check_writes(tmp_path, capsys):
    outputs = generated(tmp_path)
    path = tmp_path / "layout" / "cell_sizes.tcl"
    path.write_text("set cell(w) 3\n")
    arguments = SimpleNamespace(check=False, cell="cell")
    assert _finish(arguments, outputs, "# cell sizes\n", tmp_path / "summary.md") == 0
    assert f"written   {path}" in capsys.readouterr().out.splitlines()
    assert path.read_text() == "set cell(w) 4\n"


# FAULT PATCHES

FAULTS = tomllib.loads((ROOT / "signoff" / "tempsens.toml").read_text())["fault"]


@pytest.mark.parametrize("fault", FAULTS, ids=[entry["name"] for entry in FAULTS])
def test_fault_patch_applies_to_the_tree(fault):
    path = ROOT / fault["patch"]
    assert path.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--force", "-i", str(path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
