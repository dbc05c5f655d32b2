import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from walts import WaltsError


class SimulationError(WaltsError):
    pass


KIT = "sky130A"

# The compatibility mode of the kit's xschem set-up and of signoff's runs.
SPICEINIT = """\
set ngbehavior=hsa
set num_threads=1
set rndseed=1
"""

# Lines that make a run count as failed, even when ngspice exits with 0.
FAILURE_PATTERNS = re.compile(
    r"error|fatal|checkvalid|aborted|interrupted|could not find|unknown subckt|"
    r"unknown model|singular matrix|timestep too small|no such|transient op",
    re.IGNORECASE)
# ngspice warns of a singular matrix on a Newton step that its gmin stepping then gets past.
# An operating point that it cannot reach ends in an "aborted" line, which still fails.
PASSING_WARNINGS = re.compile(
    r"^\s*Warning: singular matrix:\s+check (node \S+|nodes \S+ and \S+)\s*$")

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


OUTPUT_LOCK = threading.Lock()


def say(text):
    """One whole line on stdout, so that lines of runs in parallel threads never share one."""
    with OUTPUT_LOCK:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


def workers():
    """Size of a pool of ngspice runs, one thread each, over the CPUs this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def temp_label(temp_c):
    """A temperature as run folders name it: m40c for -40 C."""
    return f"m{-temp_c:g}c" if temp_c < 0 else f"{temp_c:g}c"


def children_cpu_s():
    """CPU time, user and system, of every finished child process, ngspice runs among them."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def add_workers_argument(parser):
    parser.add_argument("--workers", type=int, help="ngspice runs at once (default: every CPU)")


def pool_size(arguments):
    if arguments.workers is not None and arguments.workers < 1:
        raise WaltsError(f"--workers {arguments.workers}: at least one ngspice run is needed")
    return arguments.workers


def run_pool(label, jobs, function, folder, pool_size=None):
    """function(job) for every job on a pool of threads, with the results in job order.

    folder(job) is the run folder of a job, and a list in which two jobs share one is refused
    before any run, because each run empties its folder. A line 'label done/total folder' is
    printed as each job ends."""
    jobs = list(jobs)
    owners = {}
    for job in jobs:
        path = Path(folder(job)).resolve()
        if path in owners:
            raise WaltsError(f"{label}: jobs {owners[path]!r} and {job!r} share the run folder "
                             f"{folder(job)}")
        owners[path] = job
    results = [None] * len(jobs)
    done = 0
    with ThreadPoolExecutor(max_workers=pool_size or workers()) as pool:
        futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        try:
            for future in as_completed(futures):
                index = futures[future]
                results[index] = future.result()
                done += 1
                say(f"{label:<9} {done}/{len(jobs)} {folder(jobs[index])}")
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results


def run(deck, run_dir, name, extra_files=None):
    """Run one deck in batch mode in an emptied run folder and return its output.

    The output of the last run in the folder is returned without a run when its record
    holds the same key and every file of the folder is as the run left it."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice not found on PATH")

    run_dir = Path(run_dir)
    extra_files = dict(extra_files or {})
    key = run_key(executable, deck, run_dir, name, extra_files)
    output, reason = _stored_output(run_dir, name, key, extra_files)
    if output is not None:
        say(f"reused    {name} in {run_dir}")
        return output
    if reason:
        say(f"rerun     {name} in {run_dir}: {reason}")

    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    for file_name, text in extra_files.items():
        (run_dir / file_name).write_text(text)
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(deck)
    say(f"ngspice   {name} in {run_dir}")

    result = subprocess.run([executable, "-b", deck_path.name], cwd=run_dir,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (run_dir / f"{name}.out").write_text(output, encoding="utf-8")

    if result.returncode != 0:
        raise SimulationError(
            f"ngspice exited with {result.returncode} on {deck_path}: {_first_failure(output)}")
    failure = _first_failure(output, default=None)
    if failure:
        raise SimulationError(f"ngspice reported a failure on {deck_path}: {failure}")

    # A load edited during the run leaves the folder without a record.
    if run_key(executable, deck, run_dir, name, extra_files) == key:
        _write_record(run_dir, key)
    return output


# RUN CACHE
# Every run folder holds the record of its last good run, with the key of its inputs and
# the SHA-256 of each file that the run left.

RUN_FORMAT = "walts-run-1"
RECORD = "run.json"
DIGEST = re.compile(r"^[0-9a-f]{64}$")

EXECUTABLES = {}
EXECUTABLE_LOCK = threading.Lock()


def executable_digest(executable):
    """Real path and SHA-256 of an ngspice executable, read once a process."""
    path = os.path.realpath(executable)
    with EXECUTABLE_LOCK:
        if path not in EXECUTABLES:
            EXECUTABLES[path] = _file_digest(path)
        return [path, EXECUTABLES[path]]


def run_key(executable, deck, run_dir, name, extra_files):
    """SHA-256 of everything that a run reads: ngspice, its start-up file, the deck, the
    extra files and every file that the deck loads with .lib and .include."""
    from walts import views     # views imports this module

    folder = Path(os.path.abspath(run_dir))
    written = {folder / ".spiceinit": SPICEINIT}
    written.update((folder / file_name, text) for file_name, text in extra_files.items())
    written[folder / f"{name}.sp"] = deck
    parts = {
        "format": RUN_FORMAT,
        "ngspice": executable_digest(executable),
        "spiceinit": SPICEINIT,
        "name": name,
        "deck": deck,
        "extra_files": list(extra_files.items()),
        "loads": views.models_digest(deck.splitlines(), folder, written),
    }
    return hashlib.sha256(json.dumps(parts, sort_keys=True).encode()).hexdigest()


def _file_digest(path):
    with open(path, "rb") as stream:
        return hashlib.file_digest(stream, "sha256").hexdigest()


def _stored_output(run_dir, name, key, extra_files):
    """Output of the recorded run in run_dir, or None with the reason when there is one."""
    try:
        text = (run_dir / RECORD).read_text(encoding="utf-8")
    except (FileNotFoundError, NotADirectoryError):
        return None, None
    except (OSError, UnicodeDecodeError):
        return None, f"{RECORD} cannot be read"
    try:
        record = json.loads(text)
    except ValueError:
        return None, f"{RECORD} is not JSON"
    if not _well_formed(record):
        return None, f"{RECORD} is garbled"
    if record["key"] != key:
        return None, None

    listed = record["files"]
    out_name = f"{name}.out"
    for needed in (".spiceinit", *extra_files, f"{name}.sp", out_name):
        if needed not in listed:
            return None, f"{RECORD} does not list {needed}"
    with os.scandir(run_dir) as entries:
        for entry in entries:
            if not entry.is_file(follow_symlinks=False):
                return None, f"{entry.name} is not a plain file"
            if entry.name != RECORD and entry.name not in listed:
                return None, f"{entry.name} was not left by the run"

    output = None
    for file_name, digest in listed.items():
        try:
            data = (run_dir / file_name).read_bytes()
        except FileNotFoundError:
            return None, f"{file_name} missing since the run"
        except OSError:
            return None, f"{file_name} cannot be read"
        if hashlib.sha256(data).hexdigest() != digest:
            return None, f"{file_name} changed since the run"
        if file_name == out_name:
            output = data
    try:
        return output.decode("utf-8"), None
    except UnicodeDecodeError:
        return None, f"{out_name} cannot be read"


def _well_formed(record):
    if not isinstance(record, dict) or not isinstance(record.get("key"), str):
        return False
    files = record.get("files")
    if not isinstance(files, dict):
        return False
    for file_name, digest in files.items():
        if file_name in ("", ".", "..", RECORD) or "/" in file_name or "\0" in file_name:
            return False
        if not isinstance(digest, str) or not DIGEST.match(digest):
            return False
    return True


def _write_record(run_dir, key):
    """Record the key and the digest of every file of a good run, written whole or not at all."""
    files = {}
    with os.scandir(run_dir) as entries:
        for entry in entries:
            # a run that leaves a folder, a link or a file of the record's name is not kept
            if entry.name == RECORD or not entry.is_file(follow_symlinks=False):
                return
            files[entry.name] = _file_digest(entry.path)
    temporary = run_dir / f"{RECORD}.part"
    temporary.write_text(json.dumps({"key": key, "files": files}, indent=1, sort_keys=True) + "\n",
                         encoding="utf-8")
    os.replace(temporary, run_dir / RECORD)


def printed_values(output, names, source):
    """Values printed as 'name = value', each exactly once."""
    found = {}
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SimulationError(f"{source}: {match.group(1)} printed more than once")
            found[match.group(1)] = parse_number(match.group(2), f"{source}: {match.group(1)}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{source}: no value printed for {', '.join(missing)}")
    return found


def printed_series(output, name, source):
    """Every value printed as 'name = value', in order."""
    values = []
    for line in output.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1) == name:
            values.append(parse_number(match.group(2), f"{source}: {name}"))
    return values


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: ngspice wrote no data file")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: too few rows ({len(lines)} lines with text)")
    header_line, header = lines[0]
    for name in names:
        if name not in header:
            raise SimulationError(f"{path}:{header_line}: column {name} missing")
    places = [(name, header.index(name)) for name in names]
    columns = {name: [] for name in names}
    for number, row in lines[1:]:
        if len(row) != len(header):
            raise SimulationError(f"{path}:{number}: expected {len(header)} columns, "
                                  f"found {len(row)}")
        for name, place in places:
            # The message is only built for a bad cell, since a table holds millions.
            try:
                value = float(row[place])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                parse_number(row[place], f"{path}:{number}: {name}")
            columns[name].append(value)
    return columns


def parse_number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{source} = {text} is not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{source} = {text} is not a finite number")
    return value


def _first_failure(output, default="no message"):
    for line in output.splitlines():
        if FAILURE_PATTERNS.search(line) and not PASSING_WARNINGS.match(line):
            return line.strip()
    return default
