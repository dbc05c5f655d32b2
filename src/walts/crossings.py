import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from walts import WaltsError, ngspice, views
from walts.files import markdown_table
from walts.predict import BGR_BENCH, bench_deck, read_bench, read_netlist

ROWS = Path("signoff/tempsens.toml")
BUILD_DIR = Path("build/walts/crossings")
BENCHES = {"bgr": BGR_BENCH, "bgr_startup": Path("benches/bgr_startup.sp")}
ROW_PREFIX = "bgr_"

# Table columns as (bench, figure, format)
COLUMNS = (
    ("bgr", "iptat_ua", ".3f"),
    ("bgr", "vctat_v", ".4f"),
    ("bgr", "vptat_v", ".4f"),
    ("bgr", "vr1_vctat_mv", ".3f"),
    ("bgr", "phase_margin_deg", ".1f"),
    ("bgr", "loop_ugf_hz", ".3g"),
    ("bgr_startup", "startup_us", ".2f"),
    ("bgr_startup", "wake_us", ".2f"),
    ("bgr", "ipd_na", ".3f"),
    ("bgr", "law_err2pt_c", ".2f"),
)


@dataclass(frozen=True)
class Case:
    name: str
    corner: views.Corner
    vdd: float
    temp_c: float

    @property
    def label(self):
        return f"{self.name}_{ngspice.temp_label(self.temp_c)}"


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = True


@dataclass
class Result:
    case: Case
    view: str
    values: dict = field(default_factory=dict)     # (bench, figure) to value
    failures: list = field(default_factory=list)
    misses: list = field(default_factory=list)

    @property
    def verdict(self):
        if self.failures:
            return "FAIL"
        return "MISS" if self.misses else "pass"


# CASES

def _corner(process, passives, vdd):
    supply = f"{vdd:g}".replace(".", "v")
    names = {"typical": "", "low": "_rclow", "high": "_rchigh"}
    return views.Corner(f"{process}{names[passives]}_{supply}", process, passives)


def cases():
    """The crossings that the ranges of the specification allow."""
    found = []
    for process, temp_c in (("ss", -40.0), ("ff", 125.0), ("sf", -40.0), ("fs", -40.0)):
        corner = _corner(process, "typical", 1.7)
        found.append(Case(corner.name, corner, 1.7, temp_c))

    # Transistors against passives, at the supply where the pairing is worse
    for process, passives, vdd in (("ss", "low", 1.7), ("ff", "high", 1.9),
                                   ("ss", "high", 1.7), ("ff", "low", 1.9)):
        corner = _corner(process, passives, vdd)
        for temp_c in (-40.0, 125.0):
            found.append(Case(corner.name, corner, vdd, temp_c))
    return found


# ROWS

def _limit(value, name, key, path):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise WaltsError(f"{path}: row {name}: {key} = {value!r} is not a number")
    return float(value)


def read_rows(path):
    """Rows of the sign-off file that judge a figure of the bgr benches.

    Rows over mismatch samples are left out, because one run gives no sample statistic."""
    path = Path(path)
    try:
        entries = tomllib.loads(path.read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WaltsError(f"{path}: cannot read the rows: {error}") from None
    rows = []
    for entry in entries:
        name = entry.get("name", "")
        if not name.startswith(ROW_PREFIX) or "samples" in entry:
            continue
        bench, _, figure = str(entry.get("figure", "")).partition(".")
        if bench not in BENCHES:
            continue
        if not figure:
            raise WaltsError(f"{path}: row {name}: figure {entry.get('figure')!r} names no value")
        minimum = _limit(entry.get("min"), name, "min", path)
        maximum = _limit(entry.get("max"), name, "max", path)
        if minimum is None and maximum is None:
            raise WaltsError(f"{path}: row {name} has neither min nor max")
        rows.append(Row(name, bench, figure, minimum, maximum, entry.get("unit", ""),
                        entry.get("stretch", False) is True))
    if not rows:
        raise WaltsError(f"{path}: no {ROW_PREFIX} row judges a figure of "
                         f"{' or '.join(BENCHES)}")
    return rows


def figures(rows):
    """Every (bench, figure) that the table shows or a row judges, in table order."""
    found = [(bench, figure) for bench, figure, _ in COLUMNS]
    found += [(row.bench, row.figure) for row in rows if (row.bench, row.figure) not in found]
    return found


def judge(result, rows):
    """Misses of the rows by the values read. A figure that no run gave is skipped here: its
    run or read_values has already written it down as a failure."""
    for row in rows:
        value = result.values.get((row.bench, row.figure))
        if value is None:
            continue
        kind = "stretch" if row.stretch else "binding"
        unit = f" {row.unit}" if row.unit else ""
        if row.minimum is not None and value < row.minimum:
            result.misses.append(f"{row.name} ({kind}) {value:.5g}{unit} < {row.minimum:g}")
        if row.maximum is not None and value > row.maximum:
            result.misses.append(f"{row.name} ({kind}) {value:.5g}{unit} > {row.maximum:g}")
    return result


# RUNS

def read_values(result, bench, output, names, source):
    """Each figure on its own, so that one missing or garbled value leaves the others."""
    for name in names:
        try:
            value = ngspice.printed_values(output, [name], source)[name]
        except WaltsError as error:
            result.failures.append(f"{bench}: {error}")
            continue
        result.values[(bench, name)] = value


def run_folder(build_dir, case, view, bench):
    return build_dir / f"{case.label}_{view}" / bench


def run_bench(case, view, bench, netlist_text, bench_text, names, build_dir):
    """Values and failures of one bench run at one case and view."""
    result = Result(case, view)
    folder = run_folder(build_dir, case, view, bench)
    deck = bench_deck(bench_text, "bgr.spice", case.temp_c,
                      models=views.model_lines(view, case.corner), vdd=case.vdd,
                      note="walts crossings")
    try:
        output = ngspice.run(deck, folder, bench, extra_files={"bgr.spice": netlist_text})
    except ngspice.SimulationError as error:
        # The row names the run, so the deck path is left out of the reason.
        result.failures.append(f"{bench}: {str(error).replace(f' on {folder / bench}.sp', '')}")

        # A failed run still shows what it printed, but its row stays failed.
        try:
            output = (folder / f"{bench}.out").read_text()
        except OSError:
            return result
        salvaged = Result(case, view)
        read_values(salvaged, bench, output, names, folder / f"{bench}.out")
        result.values.update(salvaged.values)
        return result
    read_values(result, bench, output, names, folder / f"{bench}.out")
    return result


def flat_names(bench_text):
    """The bench with every net two levels down (xdut.xota.x) named as the flat extracted
    netlist names it (xdut.xota_x), as signoff does for its own runs."""
    return re.sub(r"\bxdut\.(\w+)\.(\w+)", r"xdut.\1_\2", bench_text)


def read_inputs(root, netlist_path):
    subcircuit, netlist_text = read_netlist(netlist_path, "bgr")
    flat = not any(instance.model in ("bgr_core", "bgr_ota") for instance in subcircuit.instances)
    texts = {}
    for bench, path in BENCHES.items():
        texts[bench] = read_bench(root, path)
        if flat:
            texts[bench] = flat_names(texts[bench])
    return netlist_text, texts


def run(root, netlist_path, build_dir, pool_size=None):
    """Both benches at every case in both views, judged against the rows.

    Returns the results in case order and the CPU time of the ngspice runs in seconds."""
    rows = read_rows(root / ROWS)
    netlist_text, bench_texts = read_inputs(root, netlist_path)
    wanted = figures(rows)
    names = {bench: [figure for owner, figure in wanted if owner == bench] for bench in BENCHES}

    jobs = [(case, view, bench) for case in cases() for view in views.VIEWS for bench in BENCHES]
    before = ngspice.children_cpu_s()
    parts = ngspice.run_pool(
        "crossings", jobs,
        lambda job: run_bench(*job, netlist_text, bench_texts[job[2]], names[job[2]], build_dir),
        lambda job: run_folder(build_dir, *job), pool_size)
    cpu_s = ngspice.children_cpu_s() - before

    results = {}
    for part in parts:
        result = results.setdefault((part.case, part.view), Result(part.case, part.view))
        result.values.update(part.values)
        result.failures += part.failures
    return [judge(result, rows) for result in results.values()], cpu_s


# REPORT

def _cell(result, bench, figure, style):
    value = result.values.get((bench, figure))
    return "-" if value is None else format(value, style)


def report(results):
    """Markdown table, one row per case and view, and the names of the rows that did not pass."""
    header = ["case", "view", "vdd", "temp"] + [figure for _, figure, _ in COLUMNS] + ["verdict"]
    rows = []
    failed = []
    for result in results:
        case = result.case
        cells = [case.name, result.view, f"{case.vdd:g}", f"{case.temp_c:g}"]
        cells += [_cell(result, *column) for column in COLUMNS]
        reasons = result.failures + result.misses
        verdict = result.verdict if not reasons else f"{result.verdict}: {'; '.join(reasons)}"
        rows.append(cells + [verdict])
        if result.verdict != "pass":
            failed.append(f"{case.name} at {case.temp_c:g} C ({result.view})")
    return "\n".join(markdown_table(header, rows)), failed


# COMMAND

HELP = "bgr benches at the crossings in both model views"


def add_arguments(parser):
    parser.add_argument("--netlist", required=True, help="bgr netlist, extracted or netlisted")
    ngspice.add_workers_argument(parser)


def command(arguments):
    root = Path(arguments.root)
    results, cpu_s = run(root, Path(arguments.netlist), root / BUILD_DIR,
                         ngspice.pool_size(arguments))
    text, failed = report(results)
    print(text)
    print(f"ngspice CPU time: {cpu_s:.0f} s")
    if failed:
        print(f"crossings failed: {len(failed)} of {len(results)} rows miss or fail "
              f"({', '.join(failed)})")
        return 1
    print(f"crossings passed: {len(results)} rows")
    return 0
