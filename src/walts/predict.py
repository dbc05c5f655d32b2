import math
import re
from dataclasses import dataclass
from pathlib import Path

from walts import WaltsError, cells, devices, law, ngspice, resistors, views
from walts.bgr_ota import FIGURES, INPUT_LEVELS_V, read_points
from walts.netlist import read_subcircuit, refuse_multipliers, restore_top
from walts.spec import named

BENCH = Path("benches/bgr_core.sp")
SUPPLY_V = 1.8
TYPICAL_TEMP_C = 27.0

IPTAT_REL_TOL = 0.10            # a factor of 2 in current is far outside
VPTAT_REL_TOL = 0.10            # a factor of 2 in current or in R_P is far outside
VCTAT_ABS_TOL_V = 0.010         # a factor of 2 in current moves V_CTAT by about 18 mV
OTA_GAIN_TOL_DB = 4.0           # a factor of 2 in gain is 6 dB
OTA_BENCH = Path("benches/bgr_ota.sp")
BGR_BENCH = Path("benches/bgr.sp")
BUILD_DIR = Path("build/walts/predict")


@dataclass(frozen=True)
class Figure:
    name: str
    unit: str
    predicted: float
    simulated: float
    relative_limit: float = None
    absolute_limit: float = None

    @property
    def difference(self):
        return self.simulated - self.predicted

    @property
    def relative_error(self):
        if self.predicted == 0:
            return math.nan
        return self.difference / self.predicted

    @property
    def passed(self):
        if not (math.isfinite(self.predicted) and math.isfinite(self.simulated)):
            return False
        if self.relative_limit is not None and self.predicted == 0:
            return False
        if self.relative_limit is not None and abs(self.relative_error) > self.relative_limit:
            return False
        if self.absolute_limit is not None and abs(self.difference) > self.absolute_limit:
            return False
        return True

    def limit_text(self):
        if self.relative_limit is not None:
            return f"{self.relative_limit * 100:g} %"
        if self.unit == "V":
            return f"{self.absolute_limit * 1e3:g} mV"
        return f"{self.absolute_limit:g} {self.unit}"

    def difference_text(self):
        if self.unit == "dB":
            return f"{self.difference:+.2f} dB"
        if self.unit == "V":
            return f"{self.difference * 1e3:+.2f} mV"
        return f"{self.difference:+.4f} {self.unit}"

    def judged_text(self):
        """The difference in the terms of the limit: relative where the limit is relative."""
        if self.relative_limit is not None:
            return f"{self.relative_error * 100:+.2f} %"
        return self.difference_text()


def gain_figure(level_v, predicted_db, simulated_db):
    return Figure(f"ota_gain_{level_v:g}v_db", "dB", predicted_db, simulated_db,
                  absolute_limit=OTA_GAIN_TOL_DB)


def iptat_figure(predicted_ua, simulated_ua, name="iptat_ua"):
    return Figure(name, "uA", predicted_ua, simulated_ua, relative_limit=IPTAT_REL_TOL)


def vctat_figure(predicted_v, simulated_v):
    return Figure("vctat_v", "V", predicted_v, simulated_v, absolute_limit=VCTAT_ABS_TOL_V)


def vptat_figure(predicted_v, simulated_v):
    return Figure("vptat_v", "V", predicted_v, simulated_v, relative_limit=VPTAT_REL_TOL)


# PREDICTION

@dataclass(frozen=True)
class R1Sizes:
    r1_segments: int
    res_l_um: float
    r1_fit_ohm: float


def predicted_figures(table, build_dir, rp_string):
    """I_PTAT = V_T ln(N) / R1, and from one device sweep at the flat view, tt: V_CTAT of a PNP
    unit at that current, and V_PTAT of the netlist's R_P string at that current."""
    fit = resistors.resistor_fit(table, build_dir / "res_segment")
    _, r1_segments, length = resistors.size_r1(table, fit)
    r1 = R1Sizes(r1_segments, length, r1_segments * fit.at(length))
    iptat = law.iptat_a(r1.r1_fit_ohm, table["temp_c"], table["pnp_ratio"])

    sweep = devices.corner_sweep("flat", views.LOCKED[0], (table["temp_c"],), length,
                                 table["iptat_ua"] * 1e-6, build_dir / "devices")
    vctat = law.vbe_at(*sweep.pnp[0], iptat)
    rp_ohm = sum(sweep.resistance(material, 0) for material, _ in rp_string)
    return r1, iptat * 1e6, vctat, iptat * rp_ohm


# SIMULATION

def bench_deck(bench_text, netlist_name, temp_c, models=None, vdd=SUPPLY_V, note="walts predict"):
    lines = bench_text.splitlines()
    if not lines or not lines[0].strip():
        raise WaltsError(f"{BENCH}: the first line must be the title")
    if not any(re.match(r"\s*\.control\b", line, re.IGNORECASE) for line in lines):
        raise WaltsError(f"{BENCH}: no .control block")
    if models is None:
        models = views.model_lines("flat", views.LOCKED[0])
    names = [netlist_name] if isinstance(netlist_name, str) else list(netlist_name)
    added = [
        *models,
        *(f".include {name}" for name in names),
        f".param vdd={vdd:g}",
        f".temp {temp_c:g}",
    ]
    threads = any(re.match(r"\s*set\s+num_threads\s*=\s*1\s*$", line) for line in lines)
    deck = [lines[0], f"* run copy written by {note}", *added]
    for line in lines[1:]:
        deck.append(line)
        if not threads and re.match(r"\s*\.control\b", line, re.IGNORECASE):
            deck.append("set num_threads=1")
    return "\n".join(deck) + "\n"


def check_sizes(subcircuit, r1, pnp_ratio, source):
    """The netlist must hold the sizes that the prediction is made for."""
    lengths = resistors.r1_string(subcircuit, source)
    if len(lengths) != r1.r1_segments or any(
            abs(length - r1.res_l_um) > 0.001 for length in lengths):
        found = ", ".join(f"{length:g}" for length in lengths)
        raise WaltsError(
            f"{source}: R1 is {len(lengths)} segments of L = {found} um, the table sizes "
            f"{r1.r1_segments} of {r1.res_l_um:g} um (run walts size, then "
            "make netlist)")
    rp = resistors.rp_string(subcircuit, source)
    if any(abs(length - r1.res_l_um) > 0.001 for _, length in rp):
        raise WaltsError(f"{source}: R_P holds segments whose length is not the R1 segment's "
                         f"{r1.res_l_um:g} um (run walts size, then make netlist)")
    units = sum(1 for instance in subcircuit.instances
                if instance.model == devices.PNP_MODEL and instance.nodes[-1] == "E2")
    if units != pnp_ratio:
        raise WaltsError(f"{source}: Q2 has {units} PNP units, the table asks for {pnp_ratio}")


def read_netlist(netlist_path, cell):
    """The subcircuit of a netlisted cell and its text with the top subcircuit restored."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise WaltsError(f"{netlist_path}: netlist not found (run make netlist first)")
    subcircuit = read_subcircuit(netlist_path, cell)
    refuse_multipliers(subcircuit, netlist_path)
    return subcircuit, restore_top(netlist_path.read_text())


def read_bench(root, bench):
    bench_path = root / bench
    try:
        return bench_path.read_text()
    except OSError as error:
        raise WaltsError(f"{bench_path}: cannot read the bench: {error.strerror}") from None


def read_pair(root, netlist_path, cell, bench):
    """The restored netlist of a cell and the text of its bench, both read before any run so
    that a missing file fails early."""
    _, text = read_netlist(netlist_path, cell)
    return text, read_bench(root, bench)


def read_inputs(root, netlist_path):
    """Netlist and bench texts, read before any sweep so that a missing file fails early."""
    subcircuit, text = read_netlist(netlist_path, "bgr_core")
    return subcircuit, text, read_bench(root, BENCH)


def simulated_figures(netlist_text, bench_text, temp_c, run_dir):
    deck = bench_deck(bench_text, "bgr_core.spice", temp_c)
    output = ngspice.run(deck, run_dir, "bgr_core", extra_files={"bgr_core.spice": netlist_text})
    values = ngspice.printed_values(output, ["iptat_ua", "vctat_v", "vptat_v"],
                                    run_dir / "bgr_core.out")
    return values["iptat_ua"], values["vctat_v"], values["vptat_v"]


# CHECK

def report(figures):
    lines = [f"{'figure':<18} {'predicted':>10} {'simulated':>10} {'difference':>12} "
             f"{'judged':>10} {'limit':>7}  result"]
    for figure in figures:
        lines.append(
            f"{figure.name:<18} {figure.predicted:>10.5g} {figure.simulated:>10.5g} "
            f"{figure.difference_text():>12} {figure.judged_text():>10} "
            f"{figure.limit_text():>7}  {'pass' if figure.passed else 'FAIL'}")
    return "\n".join(lines)


def run(table, root, netlist_path, build_dir, ota_path=None, bgr_path=None):
    subcircuit, netlist_text, bench_text = read_inputs(root, netlist_path)
    string = resistors.rp_string(subcircuit, netlist_path)
    r1, iptat_ua, vctat_v, vptat_v = predicted_figures(table, build_dir, string)
    check_sizes(subcircuit, r1, table["pnp_ratio"], netlist_path)
    simulated_iptat, simulated_vctat, simulated_vptat = simulated_figures(
        netlist_text, bench_text, table["temp_c"], build_dir / "bench")
    figures = [iptat_figure(iptat_ua, simulated_iptat), vctat_figure(vctat_v, simulated_vctat),
               vptat_figure(vptat_v, simulated_vptat)]
    if ota_path is not None:
        figures += ota_figures(root, netlist_text, ota_path, build_dir)
    if bgr_path is not None:
        figures.append(iptat_figure(iptat_ua, closed_loop_iptat(root, bgr_path, table["temp_c"],
                                                                build_dir),
                                    "bgr_iptat_ua"))
    header = (f"bgr_core at {devices.CORNER}, {SUPPLY_V:g} V, {table['temp_c']:g} C: "
              f"R1 = {r1.r1_segments} x {r1.res_l_um:.2f} um = {r1.r1_fit_ohm / 1e3:.3f} kOhm")
    return figures, header + "\n" + report(figures)


# BGR_OTA DC GAIN

TYPICAL_CORNER = "tt_1v8"


def predicted_gains(root):
    """The DC gains that walts size predicted for each input level at tt, 1.8 V and 27 C."""
    points = read_points(root / FIGURES)
    return {level: figures["gain_db"] for (corner, temp_c, level), figures in points.items()
            if corner == TYPICAL_CORNER and temp_c == TYPICAL_TEMP_C}


def level_values(output, name, source):
    """{input_v: value} of a figure that the bgr_ota bench prints once an input level, in the
    order of INPUT_LEVELS_V."""
    series = ngspice.printed_series(output, name, source)
    if len(series) != len(INPUT_LEVELS_V):
        raise WaltsError(f"{source}: {len(series)} {name} values for {len(INPUT_LEVELS_V)} "
                         "input levels")
    return dict(zip(INPUT_LEVELS_V, series))


def run_ota_bench(texts, temp_c, run_dir, models=None, vdd=SUPPLY_V, note="walts predict"):
    """Output of the bgr_ota bench on a core and an OTA netlist. texts holds the two netlists
    ('core', 'ota') and the bench ('bench')."""
    deck = bench_deck(texts["bench"], ["bgr_core.spice", "bgr_ota.spice"], temp_c,
                      models=models, vdd=vdd, note=note)
    return ngspice.run(deck, run_dir, "bgr_ota", extra_files={
        "bgr_core.spice": texts["core"], "bgr_ota.spice": texts["ota"]})


def ota_figures(root, core_text, ota_path, build_dir):
    ota_text, bench_text = read_pair(root, ota_path, "bgr_ota", OTA_BENCH)
    predicted = predicted_gains(root)

    run_dir = build_dir / "ota_bench"
    output = run_ota_bench({"core": core_text, "ota": ota_text, "bench": bench_text},
                           TYPICAL_TEMP_C, run_dir)
    simulated = level_values(output, "dc_gain_db", run_dir / "bgr_ota.out")
    figures = []
    for level, gain in simulated.items():
        if level not in predicted:
            raise WaltsError(f"{root / FIGURES}: no predicted gain at {level:g} V")
        figures.append(gain_figure(level, predicted[level], gain))
    return figures


# BGR CLOSED LOOP

def closed_loop_iptat(root, bgr_path, temp_c, build_dir):
    """I_PTAT of the bgr bench on the netlisted bgr, the loop closed by the OTA."""
    bgr_text, bench_text = read_pair(root, bgr_path, "bgr", BGR_BENCH)
    run_dir = build_dir / "bgr_bench"
    deck = bench_deck(bench_text, "bgr.spice", temp_c)
    output = ngspice.run(deck, run_dir, "bgr", extra_files={"bgr.spice": bgr_text})
    return ngspice.printed_values(output, ["iptat_ua"], run_dir / "bgr.out")["iptat_ua"]


# COMMAND

HELP = "predicted against simulated figures"


def add_arguments(parser):
    parser.add_argument("spec", help="specification table, e.g. spec/tempsens.toml")
    parser.add_argument("--netlist", required=True, help="netlisted bgr_core schematic")
    parser.add_argument("--ota-netlist", help="netlisted bgr_ota schematic, for the OTA DC gain")
    parser.add_argument("--bgr-netlist", help="netlisted bgr schematic, for the closed-loop I_PTAT")


def command(arguments):
    root = Path(arguments.root)
    spec_path = Path(arguments.spec)
    table = cells.read_tables(cells.module("bgr_core"), spec_path)["bgr_core"]
    with named(spec_path, "bgr_core"):
        figures, text = run(table, root, Path(arguments.netlist), root / BUILD_DIR,
                            arguments.ota_netlist, arguments.bgr_netlist)
    print(text)
    failed = [figure.name for figure in figures if not figure.passed]
    if failed:
        print(f"prediction check failed: {', '.join(failed)}")
        return 1
    print("prediction check passed")
    return 0
