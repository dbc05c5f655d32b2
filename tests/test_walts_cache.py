import json
import os
import shutil
import subprocess

import pytest

from walts import ngspice
from walts.ngspice import SimulationError

from helpers import stand_in

BENCH = "r1 in 0 {rval*gain*scale}\n"
LIBRARY = """\
.lib tt
.include corner/tt.spice
.param gain=1
.endl tt
.lib ff
.include corner/ff.spice
.param gain=1
.endl ff
"""
MODELS = {
    "lib.spice": LIBRARY,
    "corner/tt.spice": ".include base.spice\n.param rval={base*1}\n",
    "corner/base.spice": ".param base=1k\n",
    "corner/ff.spice": ".param rval=9k\n",
}


class Bench:
    """A deck that prints and writes the resistance of r1, on a local model library."""

    def __init__(self, tmp_path):
        self.models = tmp_path / "models"
        for name, text in MODELS.items():
            (self.models / name).parent.mkdir(parents=True, exist_ok=True)
            (self.models / name).write_text(text)
        self.run_dir = tmp_path / "run"
        self.name = "cache"
        self.corner = "tt"
        self.scale = 1
        self.extra_files = {"bench.spice": BENCH, "spare.spice": "* not loaded\n"}

    def deck(self):
        return (f"* run cache\n"
                f".lib {self.models / 'lib.spice'} {self.corner}\n"
                f".include bench.spice\n"
                f".param scale={self.scale}\n"
                "v1 in 0 1\n"
                ".control\nop\nlet ohm = -1 / i(v1)\nprint ohm\nwrdata values.txt ohm\n"
                ".endc\n.end\n")

    def run(self):
        return ngspice.run(self.deck(), self.run_dir, self.name, self.extra_files)

    def ohm(self, output=None):
        return ngspice.printed_values(output or self.run(), ["ohm"], self.name)["ohm"]


@pytest.fixture
def bench(tmp_path):
    return Bench(tmp_path)


@pytest.fixture
def runs(monkeypatch):
    """Every ngspice process started, by its deck."""
    started = []
    real_run = subprocess.run

    def counted(arguments, **options):
        started.append(arguments[-1])
        return real_run(arguments, **options)

    monkeypatch.setattr(ngspice.subprocess, "run", counted)
    return started


def said(capsys):
    return [line.split()[0] for line in capsys.readouterr().out.splitlines()]


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# REUSE

def test_same_inputs_run_once(bench, runs, capsys):
    first = bench.run()
    second = bench.run()
    assert second == first
    assert bench.ohm(second) == pytest.approx(1000)
    assert runs == ["cache.sp"]
    assert capsys.readouterr().out.splitlines() == [f"ngspice   cache in {bench.run_dir}",
                                                    f"reused    cache in {bench.run_dir}"]
    record = json.loads((bench.run_dir / "run.json").read_text())
    assert sorted(record["files"]) == [".spiceinit", "bench.spice", "cache.out", "cache.sp",
                                       "spare.spice", "values.txt"]


def setting(attribute, value):
    return lambda bench, monkeypatch: setattr(bench, attribute, value)


def extra_edit(name, text):
    return lambda bench, monkeypatch: bench.extra_files.update({name: text})


def model_edit(name, old, new):
    return lambda bench, monkeypatch: edit(bench.models / name, old, new)


def other_spiceinit(bench, monkeypatch):
    monkeypatch.setattr(ngspice, "SPICEINIT", ngspice.SPICEINIT + "set rndseed=2\n")


def copy_of_ngspice(bench, monkeypatch):
    folder = bench.run_dir.parent / "bin"
    folder.mkdir()
    shutil.copy(shutil.which("ngspice"), folder / "ngspice")
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def other_ngspice_bytes(bench, monkeypatch):
    path = os.path.realpath(shutil.which("ngspice"))
    ngspice.executable_digest(path)
    monkeypatch.setitem(ngspice.EXECUTABLES, path, "0" * 64)


# Each change is made after a first run, and the next run must start ngspice and return the
# resistance that the changed inputs give.
CHANGES = {
    "deck": (setting("scale", 2), 2000),
    "extra_file": (extra_edit("bench.spice", BENCH.replace("{r", "{3*r")), 3000),
    "extra_file_not_loaded": (extra_edit("spare.spice", "* changed\n"), 1000),
    "library": (model_edit("lib.spice", "gain=1\n.endl tt", "gain=5\n.endl tt"), 5000),
    "included_by_library": (model_edit("corner/tt.spice", "base*1", "base*7"), 7000),
    "nested_include": (model_edit("corner/base.spice", "1k", "4k"), 4000),
    "corner": (setting("corner", "ff"), 9000),
    "spiceinit": (other_spiceinit, 1000),
    "ngspice_path": (copy_of_ngspice, 1000),
    "ngspice_bytes": (other_ngspice_bytes, 1000),
    "name": (setting("name", "renamed"), 1000),
}


@pytest.mark.parametrize("change", CHANGES)
def test_changed_input_runs_again(bench, runs, monkeypatch, capsys, change):
    assert bench.ohm() == pytest.approx(1000)
    spoil, ohm = CHANGES[change]
    spoil(bench, monkeypatch)
    assert bench.ohm() == pytest.approx(ohm)
    assert len(runs) == 2
    assert said(capsys) == ["ngspice", "ngspice"]
    assert bench.ohm() == pytest.approx(ohm)
    assert len(runs) == 2


def test_model_file_that_is_not_loaded_is_not_in_the_key(bench, runs):
    bench.run()
    edit(bench.models / "corner" / "ff.spice", "9k", "8k")
    bench.run()
    assert len(runs) == 1


# ngspice looks for a relative name in its run folder before the folder of the file that
# holds the line, so an extra file of that name takes the place of the library's own.
def test_run_folder_comes_first_for_a_nested_include(bench, runs):
    bench.extra_files["base.spice"] = ".param base=2k\n"
    assert bench.ohm() == pytest.approx(2000)
    edit(bench.models / "corner" / "base.spice", "1k", "4k")
    assert bench.ohm() == pytest.approx(2000)
    assert len(runs) == 1
    bench.extra_files["base.spice"] = ".param base=6k\n"
    assert bench.ohm() == pytest.approx(6000)
    assert len(runs) == 2


# DAMAGE

def file_edit(name, old, new):
    return lambda run_dir: edit(run_dir / name, old, new)


def removal(name):
    return lambda run_dir: (run_dir / name).unlink()


def addition(name, text):
    return lambda run_dir: (run_dir / name).write_text(text)


def record_edit(change):
    def spoil(run_dir):
        record = json.loads((run_dir / "run.json").read_text())
        change(record)
        (run_dir / "run.json").write_text(json.dumps(record))
    return spoil


# Each damage is done after a first run, with the line that the next run must say.
DAMAGE = {
    "output_edited": (file_edit("cache.out", "1.000000e+03", "2.000000e+03"),
                      "cache.out changed since the run"),
    "data_edited": (file_edit("values.txt", "1.00000000e+03", "2.0e+03"),
                    "values.txt changed since the run"),
    "data_deleted": (removal("values.txt"), "values.txt missing since the run"),
    "output_deleted": (removal("cache.out"), "cache.out missing since the run"),
    "file_added": (addition("stray.txt", "ohm = 5\n"), "stray.txt was not left by the run"),
    "record_not_json": (addition("run.json", '{"key": '), "run.json is not JSON"),
    "record_empty": (addition("run.json", "{}"), "run.json is garbled"),
    "record_files_type": (record_edit(lambda record: record.update(files=list(record["files"]))),
                          "run.json is garbled"),
    "record_digest": (record_edit(lambda record: record["files"].update({"cache.out": "0" * 64})),
                      "cache.out changed since the run"),
    "record_key": (record_edit(lambda record: record.update(key="0" * 64)), None),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_run_folder_runs_again(bench, runs, capsys, damage):
    fresh = bench.run()
    data = (bench.run_dir / "values.txt").read_text()
    spoil, reason = DAMAGE[damage]
    spoil(bench.run_dir)
    capsys.readouterr()

    assert bench.run() == fresh
    assert (bench.run_dir / "values.txt").read_text() == data
    assert not (bench.run_dir / "stray.txt").exists()
    assert len(runs) == 2
    lines = capsys.readouterr().out.splitlines()
    rerun = [f"rerun     cache in {bench.run_dir}: {reason}"] if reason else []
    assert lines == [*rerun, f"ngspice   cache in {bench.run_dir}"]
    bench.run()
    assert len(runs) == 2


# FAILED RUNS

FAILED_RUNS = [
    (None, "* rejected\nx1 in 0 nosuch\n.end\n", "ngspice exited with 1"),
    (None, "* failure line\nv1 in 0 1\nr1 in 0 1k\n.control\nop\nprint nosuch\n.endc\n.end\n",
     "ngspice reported a failure"),
    ("echo 'ohm = 1'\nexit 3\n", "* deck\n.end\n", "ngspice exited with 3"),
]


@pytest.mark.parametrize("script, deck, words", FAILED_RUNS,
                         ids=["rejected_deck", "failure_line", "stand_in_exit_3"])
def test_failed_run_leaves_no_record(tmp_path, monkeypatch, runs, script, deck, words):
    if script:
        monkeypatch.setenv("PATH", str(stand_in(tmp_path, script)))
    for _ in range(2):
        with pytest.raises(SimulationError, match=words):
            ngspice.run(deck, tmp_path / "run", "deck")
        assert sorted(path.name for path in (tmp_path / "run").iterdir()) == [
            ".spiceinit", "deck.out", "deck.sp"]
    assert len(runs) == 2


def test_missing_load_fails_before_a_run(bench, runs):
    (bench.models / "corner" / "base.spice").unlink()
    with pytest.raises(SimulationError, match="base.spice: cannot read a model file"):
        bench.run()
    assert runs == []


# POOL OF RUNS

def test_pool_runs_nothing_the_second_time(tmp_path, runs, capsys):
    benches = {}
    for job in ("tt", "ff", "tt_scaled"):
        benches[job] = Bench(tmp_path / job)
        benches[job].corner = job[:2]
        benches[job].scale = 3 if job.endswith("scaled") else 1

    def one(job):
        return benches[job].ohm()

    passes = [ngspice.run_pool("cache", benches, one, lambda job: benches[job].run_dir, 2)
              for _ in range(2)]
    assert passes[0] == passes[1] == pytest.approx([1000, 9000, 3000])
    assert len(runs) == 3
    assert said(capsys).count("reused") == 3
