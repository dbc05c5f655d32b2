from dataclasses import dataclass
from pathlib import Path

from walts import WaltsError, ngspice, views
from walts.bgr_ota import FIGURES, INPUT_LEVELS_V, POINT_FIGURES, read_points
from walts.core_load import TEMPS_C
from walts.files import markdown_table
from walts.predict import OTA_BENCH, level_values, read_bench, read_netlist, run_ota_bench
from walts.spec import locked_corners

BUILD_DIR = Path("build/walts/ota_corners")
GAIN_AIM_DB = 1.5
MARGIN_AIM_DEG = 3.0
BENCH_NAMES = {"gain_db": "dc_gain_db", "phase_margin_deg": "phase_margin_deg",
               "ugf_hz": "ugf_hz"}


@dataclass(frozen=True)
class Comparison:
    corner: str
    temp_c: float
    input_v: float
    predicted: dict             # figure name -> value
    simulated: dict

    def difference(self, name):
        return self.predicted[name] - self.simulated[name]

    @property
    def misses(self):
        found = []
        if abs(self.difference("gain_db")) > GAIN_AIM_DB:
            found.append(f"gain {self.difference('gain_db'):+.2f} dB")
        if abs(self.difference("phase_margin_deg")) > MARGIN_AIM_DEG:
            found.append(f"margin {self.difference('phase_margin_deg'):+.2f} deg")
        return found


# BENCH RUNS

def run_folder(build_dir, corner, temp_c):
    return build_dir / f"{corner.name}_{ngspice.temp_label(temp_c)}"


def bench_figures(output, source):
    """{input_v: {figure: value}} of one run of the bench."""
    found = {level: {} for level in INPUT_LEVELS_V}
    for name in POINT_FIGURES:
        for level, value in level_values(output, BENCH_NAMES[name], source).items():
            found[level][name] = value
    return found


def run_bench(corner, vdd, temp_c, texts, build_dir):
    folder = run_folder(build_dir, corner, temp_c)
    output = run_ota_bench(texts, temp_c, folder, views.model_lines("flat", corner), vdd,
                           "walts ota-corners")
    return bench_figures(output, folder / "bgr_ota.out")


def compare(predictions, runs):
    """A Comparison for every point that the benches ran. A bench point without a prediction
    is an error, because the two must cover the same corners."""
    found = []
    for (corner, temp_c), figures in runs:
        for level, simulated in figures.items():
            key = (corner, temp_c, level)
            if key not in predictions:
                raise WaltsError(f"no prediction at {corner}, {temp_c:g} C, {level:g} V in "
                                 "(run walts size --cell bgr_ota)")
            found.append(Comparison(corner, temp_c, level, predictions[key], simulated))
    return found


def run(root, core_path, ota_path, build_dir, pool_size=None):
    predictions = read_points(root / FIGURES)
    texts = {"core": read_netlist(core_path, "bgr_core")[1],
             "ota": read_netlist(ota_path, "bgr_ota")[1],
             "bench": read_bench(root, OTA_BENCH)}
    jobs = [(corner, vdd, temp_c) for corner, vdd in locked_corners(root) for temp_c in TEMPS_C]
    before = ngspice.children_cpu_s()
    results = ngspice.run_pool("ota", jobs, lambda job: run_bench(*job, texts, build_dir),
                               lambda job: run_folder(build_dir, job[0], job[2]), pool_size)
    cpu_s = ngspice.children_cpu_s() - before
    runs = [((corner.name, temp_c), figures) for (corner, _, temp_c), figures in zip(jobs, results)]
    return compare(predictions, runs), cpu_s


# REPORT

def worst(comparisons, name):
    return max(comparisons, key=lambda item: abs(item.difference(name)))


def report(comparisons):
    header = ("Corner", "Temp (C)", "Input (V)", "Gain, WALTS (dB)", "Gain, bench (dB)",
              "Difference (dB)", "Margin, WALTS (deg)", "Margin, bench (deg)",
              "Difference (deg)", "Aim")
    rows = []
    for item in comparisons:
        misses = item.misses
        rows.append((item.corner, f"{item.temp_c:g}", f"{item.input_v:g}",
                     f"{item.predicted['gain_db']:.2f}", f"{item.simulated['gain_db']:.2f}",
                     f"{item.difference('gain_db'):+.2f}",
                     f"{item.predicted['phase_margin_deg']:.2f}",
                     f"{item.simulated['phase_margin_deg']:.2f}",
                     f"{item.difference('phase_margin_deg'):+.2f}",
                     "miss: " + ", ".join(misses) if misses else "met"))
    lines = markdown_table(header, rows)
    for name, unit in (("gain_db", "dB"), ("phase_margin_deg", "deg")):
        item = worst(comparisons, name)
        lines.append(f"worst {name}: {item.difference(name):+.2f} {unit} at {item.corner}, "
                     f"{item.temp_c:g} C, {item.input_v:g} V in")
    return "\n".join(lines)


# COMMAND

HELP = "bgr_ota predictions against its bench at every locked corner"


def add_arguments(parser):
    parser.add_argument("--core-netlist", required=True, help="bgr_core netlist, the load")
    parser.add_argument("--ota-netlist", required=True, help="bgr_ota netlist")
    ngspice.add_workers_argument(parser)


def command(arguments):
    root = Path(arguments.root)
    comparisons, cpu_s = run(root, Path(arguments.core_netlist), Path(arguments.ota_netlist),
                             root / BUILD_DIR, ngspice.pool_size(arguments))
    print(report(comparisons))
    print(f"ngspice CPU time: {cpu_s:.0f} s")
    missed = [item for item in comparisons if item.misses]
    print(f"ota corners: {len(comparisons) - len(missed)} of {len(comparisons)} points within "
          f"{GAIN_AIM_DB:g} dB and {MARGIN_AIM_DEG:g} deg, {len(missed)} listed as misses")
    return 0
