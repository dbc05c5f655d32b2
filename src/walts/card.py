import re
from dataclasses import dataclass
from pathlib import Path

from walts import WaltsError, law, ngspice, views
from walts.devices import RESISTORS, RES_MODEL
from walts.predict import BENCH, BGR_BENCH, bench_deck, read_pair
from walts.resistors import RATIO_SPREAD
from walts.spec import locked_corners

BUILD_DIR = Path("build/walts/card")
ERROR_LIMIT_C = 5.0             # the err2pt row
AGREEMENT_C = 0.01              # bench arithmetic against walts.law on the printed points
SWEEP_TEMP_C = 27.0             # the bench's own operating points; the sweep sets its own
CARD_RESISTOR_VDD = 1.8

POINT_LINE = re.compile(r"^law_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


@dataclass(frozen=True)
class Case:
    name: str                   # corner, or the ratio case
    corner: views.Corner
    vdd: float
    sheet_factor: float = 1.0   # length factor of the second material's segments


@dataclass(frozen=True)
class Result:
    case: Case
    view: str
    error_c: float
    temp_c: float               # where the error is largest
    vptat_max_v: float
    cell: str = "bgr_core"      # bgr_core with the bench amplifier, or bgr closed by its OTA


def cases(root):
    found = [Case(corner.name, corner, vdd) for corner, vdd in locked_corners(root)]
    found += [Case(corner.name, corner, CARD_RESISTOR_VDD) for corner in views.CARD_RESISTOR]
    typical = views.Corner("tt", "tt")
    for sign in (1, -1):
        found.append(Case(f"tt, sheet {sign * RATIO_SPREAD * 100:+g} %", typical,
                          CARD_RESISTOR_VDD, 1 + sign * RATIO_SPREAD))
    return found


def scaled_netlist(text, factor):
    """The netlist with every segment of the second R_P material lengthened by factor, which
    moves its body resistance, and so its sheet, by that factor."""
    if factor == 1.0:
        return text
    second = {model for model, _ in RESISTORS.values()} - {RES_MODEL}
    count = 0

    def scale(match):
        nonlocal count
        count += 1
        return f"{match.group(1)}L={float(match.group(2)) * factor:.6g}"

    lines = []
    for line in text.splitlines():
        if any(f" {model} " in line for model in second):
            line = re.sub(r"(\s)L=([0-9.eE+-]+)", scale, line)
        lines.append(line)
    if count == 0:
        raise WaltsError("the netlist holds no segment of a second R_P material")
    return "\n".join(lines) + "\n"


def read_points(output, source):
    temps, readings, vptat = [], [], []
    for line in output.splitlines():
        match = POINT_LINE.match(line)
        if match:
            try:
                values = [float(part) for part in match.groups()]
            except ValueError:
                raise WaltsError(f"{source}: garbled line: {line.strip()}") from None
            temps.append(values[0])
            readings.append(values[1])
            vptat.append(values[2])
        elif line.startswith("law_point"):
            raise WaltsError(f"{source}: garbled line: {line.strip()}")
    return temps, readings, vptat


def judge(output, source):
    """Law error of one bench run, checked against walts.law on the printed points."""
    values = ngspice.printed_values(output, ["law_err2pt_c", "vptat_max_v"], source)
    temps, readings, vptat = read_points(output, source)
    refit = law.two_point_error(temps, readings)
    if abs(refit.error_c - values["law_err2pt_c"]) > AGREEMENT_C:
        raise WaltsError(f"{source}: the bench prints law_err2pt_c = {values['law_err2pt_c']:.4f} C "
                         f"and its points give {refit.error_c:.4f} C")
    if abs(max(vptat) - values["vptat_max_v"]) > 1e-5:
        raise WaltsError(f"{source}: vptat_max_v = {values['vptat_max_v']:.6f} V disagrees with "
                         f"its points ({max(vptat):.6f} V)")
    return refit, values["vptat_max_v"]


def run_folder(build_dir, case, view, cell):
    """The run folder of one job. Signs and points are kept, so the ratio cases of either sign
    get folders of their own."""
    label = re.sub(r"[^A-Za-z0-9.+-]+", "_", case.name).strip("_")
    return build_dir / f"{cell}_{view}_{label}"


def run_case(case, view, cell, netlist_text, bench_text, build_dir):
    folder = run_folder(build_dir, case, view, cell)
    deck = bench_deck(bench_text, f"{cell}.spice", SWEEP_TEMP_C,
                      models=views.model_lines(view, case.corner), vdd=case.vdd, note="walts card")
    netlist = scaled_netlist(netlist_text, case.sheet_factor)
    output = ngspice.run(deck, folder, cell, extra_files={f"{cell}.spice": netlist})
    error, highest = judge(output, folder / f"{cell}.out")
    return Result(case, view, error.error_c, error.temp_c, highest, cell)


def run(root, netlist_path, build_dir, bgr_path=None):
    """Every case in both views, on the bgr_core bench and, given its netlist, the bgr bench."""
    benches = {"bgr_core": read_pair(root, netlist_path, "bgr_core", BENCH)}
    if bgr_path is not None:
        benches["bgr"] = read_pair(root, bgr_path, "bgr", BGR_BENCH)

    jobs = [(case, view, cell) for cell in benches for case in cases(root) for view in views.VIEWS]
    return ngspice.run_pool("card", jobs, lambda job: run_case(*job, *benches[job[2]], build_dir),
                            lambda job: run_folder(build_dir, *job))


def report(results):
    tables = {}
    for result in results:
        tables.setdefault(result.cell, {}).setdefault(result.case.name, {})[result.view] = result
    titles = {"bgr_core": "bgr_core, loop closed by the bench amplifier",
              "bgr": "bgr, loop closed by its OTA"}
    lines = []
    failed = []
    for cell, table in tables.items():
        if lines:
            lines.append("")
        lines += [titles[cell],
                  f"{'case':<20} {'vdd':>4} {'flat':>17} {'card':>17} {'V_PTAT max':>11}  result"]
        for name, row in table.items():
            cells = []
            for view in views.VIEWS:
                result = row[view]
                cells.append(f"{result.error_c:6.2f} C at {result.temp_c:4g} C")
            highest = max(result.vptat_max_v for result in row.values())
            worst = max(result.error_c for result in row.values())
            verdict = "pass" if worst <= ERROR_LIMIT_C else "FAIL"
            if verdict == "FAIL":
                failed.append(f"{cell} {name}")
            vdd = next(iter(row.values())).case.vdd
            lines.append(f"{name:<20} {vdd:>4g} {cells[0]:>17} {cells[1]:>17} {highest:>9.3f} V  "
                         f"{verdict}")
    return "\n".join(lines), failed


# COMMAND

HELP = "ideal-law error of the bench in both model views"


def add_arguments(parser):
    parser.add_argument("--netlist", required=True, help="netlisted bgr_core schematic")
    parser.add_argument("--bgr-netlist", help="netlisted bgr schematic, for the closed loop")


def command(arguments):
    root = Path(arguments.root)
    results = run(root, Path(arguments.netlist), root / BUILD_DIR, arguments.bgr_netlist)
    text, failed = report(results)
    print(text)
    if failed:
        print(f"card check failed: an ideal-law error above {ERROR_LIMIT_C:g} C at "
              f"{', '.join(failed)}")
        return 1
    print(f"card check passed: every ideal-law error is at most {ERROR_LIMIT_C:g} C")
    return 0
