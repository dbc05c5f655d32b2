import cmath
import math
import re
from pathlib import Path

import pytest

from walts import WaltsError, bgr, ngspice, views
from walts.cli import main
from walts.core_load import CoreLoad
from walts.spec import BGR_KEYS, SizingError, SpecError, load_table

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "tempsens.toml"
BENCH = ROOT / "benches" / "bgr.sp"

STEP = 1 / 1024                 # exact in binary, so the limit cases sit exactly on the limit


def table():
    return load_table(SPEC, "bgr", BGR_KEYS)


def sizes(**changes):
    values = dict(header_w_um=5.0, header_l_um=1.0, header_fingers=8, switch_w_um=1.0,
                  switch_l_um=1.0, weak_w_um=0.55, weak_l_um=20.0, weak_count=3, copy_w_um=4.75,
                  copy_l_um=4.0, pull_w_um=0.42, pull_l_um=10.0)
    values.update(changes)
    return bgr.BgrSizes(**values)


# HEADER

@pytest.mark.parametrize("active, fingers", [
    (4.0, 4), (4.0 + STEP, 5), (4.0 - STEP, 4), (1.0, 1), (bgr.MAX_HEADER_FINGERS, 64),
])
def test_header_fingers_carry_the_current(active, fingers):
    assert bgr.header_fingers(active, 1.0) == fingers


def test_header_of_too_many_fingers_is_refused():
    with pytest.raises(SizingError, match="more than 64"):
        bgr.header_fingers(bgr.MAX_HEADER_FINGERS + STEP, 1.0)


def test_header_drop_against_a_second_simulation(tmp_path):
    """The linear drop that the sizing reports, against the whole header run at the budget's
    current; a factor of 2 in fingers or current moves it far outside 10 %."""
    values = table()
    finger = bgr.header_finger_current(values, tmp_path / "size", 1.7)
    fingers = bgr.header_fingers(values["active_ua"] * 1e-6, finger)
    predicted = values["header_drop_v"] * values["active_ua"] * 1e-6 / (fingers * finger)
    deck = [
        "* header at the active current",
        *views.model_lines("flat", views.Corner("ss", "ss")),
        ".temp 125",
        "vs s 0 1.7",
        f"ia d 0 {values['active_ua'] * 1e-6:g}",
        *(f"xh{index} d 0 s s sky130_fd_pr__pfet_01v8 w={values['header_w_um']:g} "
          f"l={values['header_l_um']:g} nf=1" for index in range(fingers)),
        ".control", "op", "let drop = 1.7 - v(d)", "print drop", ".endc", ".end"]
    output = ngspice.run("\n".join(deck) + "\n", tmp_path / "check", "header")
    simulated = ngspice.printed_values(output, ["drop"], tmp_path / "check")["drop"]
    assert simulated == pytest.approx(predicted, rel=0.10)
    assert 0.03 < simulated <= values["header_drop_v"]


# START-UP RELEASE

WEAK = {1: 1.0, 2: 0.5, 3: 0.25, 4: 0.125}


@pytest.mark.parametrize("copy, count", [
    (1.0, 2), (1.0 - STEP, 3), (2.0, 1), (2.0 - STEP, 2), (0.25, 4),
])
def test_weak_count_is_the_strongest_that_releases(copy, count):
    assert bgr.weak_count(WEAK, copy, 2.0) == count


def test_weak_count_in_either_order():
    reverse = dict(sorted(WEAK.items(), reverse=True))
    assert bgr.weak_count(reverse, 1.0, 2.0) == 2


def test_no_chain_that_releases_is_refused():
    with pytest.raises(SizingError, match="even 4 weak devices"):
        bgr.weak_count(WEAK, 0.25 - STEP, 2.0)


@pytest.mark.parametrize("pull_l, passed", [(1.0, True), (1.0 - STEP, False), (10.0, True)])
def test_pull_no_shorter_than_the_switches(pull_l, passed):
    values = {**table(), "pull_l_um": pull_l, "switch_l_um": 1.0}
    if passed:
        bgr.check_table(values)
    else:
        with pytest.raises(SizingError, match="overshoots"):
            bgr.check_table(values)


# NETLISTS OF THE PARTS

OTA = """\
.subckt bgr_ota VDDI VSS PWRUP IBIAS INP INN OUT
XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.75 nf=1
XMB_2 VSS IBIAS IBIAS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.75 nf=1
XMT_1 TAIL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.75 nf=1
XCC_1 CZ OUT sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
.ends
"""

def test_ota_bias_diode_in_either_drain_order():
    assert bgr.read_ota_bias(OTA, "ota") == bgr.OtaBias(2, 4.75, 4.0)


@pytest.mark.parametrize("old, new, words", [
    ("XMB_2 VSS IBIAS IBIAS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.75",
     "XMB_2 VSS IBIAS IBIAS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.7", "unequal sizes"),
    ("XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.75",
     "XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4", "no width or length"),
    (".subckt bgr_ota", ".subckt bgr_amp", "bgr_ota"),
    ("XMB_2 VSS IBIAS IBIAS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.75",
     "XMB_2 VSS IBIAS IBIAS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.75 m=2", r"ota:\d+: XMB_2: m=2"),
    ("XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.75",
     "XMB_1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.75 mult=3", r"ota:\d+: XMB_1: mult=3"),
], ids=["unequal", "no_width", "other_name", "diode_m", "diode_mult"])
def test_garbled_ota_netlist_is_refused(old, new, words):
    with pytest.raises(WaltsError, match=words):
        bgr.read_ota_bias(OTA.replace(old, new), "ota")


def test_ota_without_a_bias_diode_is_refused():
    text = "\n".join(line for line in OTA.splitlines() if not line.startswith("XMB")) + "\n"
    with pytest.raises(WaltsError, match="no diode-connected nfet on IBIAS"):
        bgr.read_ota_bias(text, "ota")


def core_load(ibias_w_um):
    return CoreLoad(4, 2.13, (), ((2.0, 12.0),) * 6, 4.0, 0.0, ibias_w_um)


def test_ibias_share_of_the_core_load():
    assert bgr.ibias_share(core_load(2.0)) == pytest.approx(0.5)


def test_core_without_an_ibias_branch_is_refused():
    with pytest.raises(WaltsError, match="feeds IBIAS"):
        bgr.ibias_share(core_load(0.0))


def test_size_bgr_needs_both_netlists(tmp_path, capsys):
    core = ROOT / "tests" / "cases" / "bgr_core_extracted_case.spice"
    code = main(["--root", str(tmp_path), "size", str(SPEC), "--cell", "bgr", "--netlist",
                 f"bgr_core={core}"])
    assert code == 2
    assert (f"{tmp_path / 'build' / 'xschem' / 'bgr_ota.spice'}: cannot read the netlisted "
            "bgr_ota netlist, which walts size --cell bgr needs") in capsys.readouterr().err
    code = main(["--root", str(tmp_path), "size", str(SPEC), "--cell", "bgr", "--netlist",
                 f"bgr_ota={tmp_path / 'bgr_ota.spice'}"])
    assert code == 2
    assert "cannot read the extracted bgr_core netlist" in capsys.readouterr().err


# TABLE

@pytest.mark.parametrize("key, inside, past", [
    ("active_ua", "100", "100.1"), ("header_l_um", "0.5", "0.49"),
    ("switch_l_um", "0.5", "0.49"), ("weak_w_um", "0.55", "0.54"),
    ("pull_l_um", "10", "10.1"), ("release_margin", "1.2", "1.19"),
])
def test_bgr_range_limits(tmp_path, key, inside, past):
    def written(value):
        text = SPEC.read_text()
        section = text.index("[bgr]\n")
        head, tail = text[:section], text[section:]
        tail = re.sub(rf"(?m)^{key} = [^ \n]+", f"{key} = {value}", tail, count=1)
        path = tmp_path / "tempsens.toml"
        path.write_text(head + tail)
        return path

    assert load_table(written(inside), "bgr", BGR_KEYS)[key] == float(inside)
    with pytest.raises(SpecError, match=rf"\[bgr\] {key}: must be"):
        load_table(written(past), "bgr", BGR_KEYS)


# SCHEMATIC AND SIZES

def labels(text):
    """{instance: [net of each pin label after it]}."""
    found = {}
    current = None
    for line in text.splitlines():
        name = re.search(r"\{name=(\w+)", line)
        if line.startswith("C {devices/lab_pin.sym}") and current:
            found[current].append(re.search(r"lab=(\S+)\}", line).group(1))
        elif line.startswith("C {") and name:
            current = name.group(1)
            found[current] = []
    return found


def test_schematic_nets_of_the_new_devices():
    found = labels(bgr.schematic(sizes(weak_count=3, header_fingers=2), "spec/tempsens.toml"))
    assert found["MW_1"] == ["SW_1", "VSS", "VDDI", "VDDI"]
    assert found["MW_2"] == ["SW_2", "VSS", "SW_1", "VDDI"]
    assert found["MW_3"] == ["SUB", "VSS", "SW_2", "VDDI"]
    assert found["MS"] == ["SUB", "IBIAS", "VSS", "VSS"]
    assert found["MSU"] == ["VG", "SUB", "VSS", "VSS"]
    assert found["MNG"] == ["VG", "PWRUPB", "VSS", "VSS"]
    assert found["MH_2"] == ["VDDI", "PWRUPB", "VDD", "VDD"] and "MH_3" not in found
    assert found["XOTA"] == ["VDDI", "VSS", "PWRUP", "IBIAS", "VR1", "VCTAT", "OTAOUT"]
    assert found["XCORE"][3] == "VG" and "OTAOUT" not in found["XCORE"]


def test_one_weak_device_joins_the_supply_to_the_start_up_gate():
    found = labels(bgr.schematic(sizes(weak_count=1), "spec/tempsens.toml"))
    assert found["MW_1"] == ["SUB", "VSS", "VDDI", "VDDI"] and "MW_2" not in found


def test_symbol_has_every_port_once():
    text = bgr.symbol("spec/tempsens.toml")
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=", text, re.MULTILINE)
    assert pins == [name for name, _ in bgr.PORTS]


def test_sizes_file_for_the_generator():
    text = bgr.sizes_tcl(sizes(), "spec/tempsens.toml")
    assert "set bgr(weak_count) 3\n" in text and "set bgr(header_fingers) 8\n" in text
    assert "set bgr(pull_l) 10\n" in text and "set bgr(copy_w) 4.75\n" in text


# LOOP GAIN BY COMBINED INJECTION

def loop_block():
    text = BENCH.read_text()
    start = text.index("* LOOP GAIN")
    end = text.index("print voltage_margin_excess_deg", start)
    return text[start:text.index("\n", end)]


def toy_admittances(gain, pole_hz, ro, rl, cl, cp):
    """y11, y12, y21, y22 of the toy loop seen from the probe, OTAOUT the first port and VG
    the second: a driver of gain -gain with one pole, ro out, a load rl and cl on VG, and cp
    from OTAOUT to VG, which the closed loop shorts."""
    def admittances(frequency):
        s = 2j * math.pi * frequency
        forward = gain / (1 + s / (2 * math.pi * pole_hz)) / ro
        return (1 / ro + s * cp, forward - s * cp, -s * cp, 1 / rl + s * cl + s * cp)
    return admittances


def loop_gains(admittances, frequency):
    """The loop gain of both injections combined, of voltage injection alone and of current
    injection alone, by hand from the two-port: (y12 - y21) / (y11 + y22 + 2 y21),
    (y12 + y22) / (y11 + y21) and (y11 + y12) / (y21 + y22)."""
    y11, y12, y21, y22 = admittances(frequency)
    return {"combined": (y12 - y21) / (y11 + y22 + 2 * y21),
            "voltage": (y12 + y22) / (y11 + y21),
            "current": (y11 + y12) / (y21 + y22)}


def run_toy(tmp_path, gain, pole_hz, ro, rl, cl, cp):
    deck = [
        "* toy loop",
        "vprobe otaout vg dc 0 ac 0",
        "iinj 0 vg dc 0 ac 0",
        f"rl vg 0 {rl:g}",
        f"cl vg 0 {cl:g}",
        f"cp otaout vg {cp:g}",
        "ebuffer sense 0 vg 0 1",
        f"rpole sense lag {1 / (2 * math.pi * pole_hz * 1e-9):g}",
        "cpole lag 0 1n",
        f"eamp drive 0 lag 0 {-gain:g}",
        f"ro drive otaout {ro:g}",
        ".control",
        "op",
        loop_block(),
        ".endc",
        ".end",
    ]
    output = ngspice.run("\n".join(deck) + "\n", tmp_path / "toy", "toy")
    return ngspice.printed_values(
        output, ["loop_gain_db", "loop_ugf_hz", "phase_margin_deg", "voltage_ugf_hz",
                 "phase_margin_voltage_deg", "current_ugf_hz", "phase_margin_current_deg",
                 "voltage_margin_excess_deg"], tmp_path / "toy")


@pytest.mark.parametrize("cp", [0.0, 1e-12], ids=["without_cp", "with_cp"])
def test_loop_gain_methods_on_a_toy_loop(tmp_path, cp):
    """A driver of 100 kOhm output resistance into a 1 Meg, 1 pF load, with a pole in the
    amplifier. Each margin of the bench must be that of its hand formula. Voltage injection
    alone reads this loop wrong, the combination must not, and a capacitor across the break,
    which the closed loop shorts, must leave the combined loop gain alone."""
    parts = (1000.0, 1e3, 1e5, 1e6, 1e-12, cp)
    values = run_toy(tmp_path, *parts)
    admittances = toy_admittances(*parts)
    for method, ugf, margin in (("combined", "loop_ugf_hz", "phase_margin_deg"),
                                ("voltage", "voltage_ugf_hz", "phase_margin_voltage_deg"),
                                ("current", "current_ugf_hz", "phase_margin_current_deg")):
        loop = loop_gains(admittances, values[ugf])[method]
        assert abs(loop) == pytest.approx(1.0, abs=0.01), method
        assert values[margin] == pytest.approx(180 + math.degrees(cmath.phase(loop)),
                                               abs=0.5), method
    low = loop_gains(admittances, 0.1)
    assert values["loop_gain_db"] == pytest.approx(20 * math.log10(abs(low["combined"])),
                                                   abs=0.01)
    assert values["voltage_margin_excess_deg"] == pytest.approx(
        values["phase_margin_voltage_deg"] - values["phase_margin_deg"], abs=1e-6)
    assert 20 * math.log10(abs(low["voltage"])) - values["loop_gain_db"] > 0.5

    # the toy without cp, by its own transfer function
    s = 2j * math.pi * values["loop_ugf_hz"]
    load = 1e6 / (1 + s * 1e6 * 1e-12)
    plain = 1000.0 / (1 + s / (2 * math.pi * 1e3)) * load / (load + 1e5)
    assert abs(plain) == pytest.approx(1.0, abs=0.01)
    assert values["phase_margin_deg"] == pytest.approx(180 + math.degrees(cmath.phase(plain)),
                                                       abs=0.5)


# LEAKAGE AT TWO GMIN VALUES

def test_header_leakage_is_no_gmin_floor(tmp_path):
    """The off header at ff, 125 C and 1.9 V reads the same at gmin 1e-15, the bench's value,
    and at 1e-18, so the power-down point reads the device and not the solver's floor."""
    values = table()
    currents = {}
    for gmin in (1e-15, 1e-18):
        deck = [
            "* off header",
            *views.model_lines("flat", views.Corner("ff", "ff")),
            ".temp 125",
            f".option gmin={gmin:g}",
            "vs s 0 1.9",
            "vd d 0 0",
            *(f"xh{index} d s s s sky130_fd_pr__pfet_01v8 w={values['header_w_um']:g} "
              f"l={values['header_l_um']:g} nf=1" for index in range(8)),
            ".control", "op", "let leak = -i(vs)", "print leak", ".endc", ".end"]
        folder = tmp_path / f"gmin_{gmin:g}"
        output = ngspice.run("\n".join(deck) + "\n", folder, "leak")
        currents[gmin] = ngspice.printed_values(output, ["leak"], folder)["leak"]
    assert currents[1e-15] == pytest.approx(currents[1e-18], rel=0.01)
    assert 1e-12 < currents[1e-15] < 1e-9
