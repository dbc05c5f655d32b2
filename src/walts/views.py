import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from walts.ngspice import KIT, SimulationError

# Model sets of the kit. The combined set drops tc1 and tc2 of res_xhigh_po, the card set applies them.
VIEWS = {
    "flat": Path("libs.tech/combined/sky130.lib.spice"),
    "card": Path("libs.tech/ngspice/sky130.lib.spice"),
}


@dataclass(frozen=True)
class Corner:
    name: str
    process: str                # transistor corner
    passives: str = "typical"   # typical, low or high, resistor and capacitor together
    resistor: str = None        # a card resistor corner with its own section (ll, hh, hl, lh)

    @property
    def section(self):
        """Section of the model file that holds this corner, or None where it is composed."""
        if self.resistor:
            return self.resistor
        if self.passives == "typical":
            return self.process
        return None


# The transistor and passive corners of the locked table, without their supplies.
LOCKED = (
    Corner("tt", "tt"),
    Corner("ss", "ss"),
    Corner("ff", "ff"),
    Corner("ss_rclow", "ss", "low"),
    Corner("ff_rchigh", "ff", "high"),
)

# Resistor corners of the card set, which R17 of the design review found to set the worst case.
CARD_RESISTOR = tuple(Corner(name, "tt", resistor=name) for name in ("ll", "hh", "hl", "lh"))


def view_corners():
    """Every (view, corner) that WALTS and make card judge the law at."""
    pairs = [("flat", corner) for corner in LOCKED]
    pairs += [("card", corner) for corner in LOCKED + CARD_RESISTOR]
    return pairs


def kit_folder():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError(f"PDK_ROOT is not set (it names the folder that holds {KIT})")
    folder = Path(pdk_root) / KIT
    if not folder.is_dir():
        raise SimulationError(f"PDK_ROOT = {pdk_root} holds no {KIT} folder")
    return folder


def library(view):
    if view not in VIEWS:
        raise SimulationError(f"unknown model view {view} (flat or card)")
    path = kit_folder() / VIEWS[view]
    if not path.is_file():
        raise SimulationError(f"PDK_ROOT holds no {view} model library ({path})")
    return path


def model_lines(view, corner):
    """Lines that load the models of one view at one corner.

    A corner that the set has no section for is composed from its transistor corner file and
    its resistor and capacitor files, in the order that the set's own sections use."""
    path = library(view)
    if corner.section:
        return [f".lib {path} {corner.section}"]
    files = f"res_{corner.passives}__cap_{corner.passives}"
    if view == "card":
        folder = path.parent
        names = [folder / "corners" / f"{corner.process}.spice",
                 folder / "r+c" / f"{files}.spice",
                 folder / "r+c" / f"{files}__lin.spice",
                 folder / "corners" / corner.process / "specialized_cells.spice"]
        lines = [".param mc_mm_switch=0", ".param mc_pr_switch=0"]
    else:
        folder = path.parent
        continuous = folder / "continuous"
        names = [continuous / f"parameters_fet_{corner.process}.spice",
                 continuous / f"parameters_res_{corner.passives}.spice",
                 continuous / f"parameters_cap_{corner.passives}.spice"]
        names += [continuous / f"models_{part}.spice"
                  for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
        names += [folder / "corners" / f"{corner.process}.spice",
                  folder / "corners" / corner.process / "specialized_cells.spice",
                  folder / "rescap" / f"{files}.spice",
                  folder / "rescap" / f"{files}__lin.spice"]
        lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
                 ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in names:
        if not name.is_file():
            raise SimulationError(f"{view} corner {corner.name}: kit file {name} not found")
        lines.append(f".include {name}")
    return lines


# MODEL FILES
# A cached result is keyed by the content of every file that its model lines load.

LOAD_LINE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?\s*$", re.IGNORECASE)
# ngspice reads every line that begins so as a load, .incl and .library as well
LOAD_START = re.compile(r"^\s*\.(inc|lib)", re.IGNORECASE)


def _section(text, name, path):
    """Lines of one .lib section of a library file."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == name.lower():
            inside = True
        elif inside and words and words[0].lower() == ".endl":
            return lines
        elif inside:
            lines.append(line)
    raise SimulationError(f"{path}: no section {name}")


def _statements(lines, source):
    """(kind, name, section) of every load among lines."""
    found = []
    for line in lines:
        match = LOAD_LINE.match(line)
        if match and (match.group(1).lower() == "lib" or not match.group(3)):
            kind, name, section = match.groups()
        elif LOAD_START.match(line):
            raise SimulationError(f"{source}: unparsed load line {line.strip()!r}")
        else:
            continue
        if kind.lower() == "lib" and section is None:
            continue        # the start of a section, not a load
        found.append((kind, name, section))
    return found


# The loads of a kit file are parsed once a process, keyed by its content and section.
PARSED = {}


def _loads(text, section, path):
    """Load statements of a file, or of one section of a library file."""
    key = (hashlib.sha256(text.encode("utf-8", "surrogateescape")).digest(),
           section.lower() if section else None)
    if key not in PARSED:
        lines = _section(text, section, path) if section else text.splitlines()
        PARSED[key] = _statements(lines, path)
    return PARSED[key]


def _real(path):
    return Path(os.path.realpath(path))


def loaded_files(lines, folder=None, given=None):
    """Every file that the .lib and .include lines load, in the order they are first read,
    with the sections of each library that are used.

    A relative name is found beside the file that loads it, and a name in lines themselves
    in the current folder. With folder, names are found as ngspice finds them when it runs in
    folder: in folder first, then beside the loading file. given maps a path to the text that
    is read in place of the file, and the files in folder are those of given alone, because a
    run writes its folder afresh."""
    found = {}
    texts = {_real(path): text for path, text in (given or {}).items()}
    run_folder = _real(folder) if folder is not None else None

    def locate(name, beside):
        path = Path(name)
        if path.is_absolute():
            return path
        if folder is not None and _real(Path(folder) / path) in texts:
            return Path(folder) / path
        return beside / path

    def read(path):
        real = _real(path)
        if real in texts:
            return texts[real]
        if run_folder is not None and real.is_relative_to(run_folder):
            raise SimulationError(f"{path}: cannot read a model file: the run does not "
                                  f"write it")
        try:
            return path.read_bytes().decode("utf-8", "surrogateescape")
        except OSError as error:
            raise SimulationError(f"{path}: cannot read a model file: "
                                  f"{error.strerror}") from None

    def visit(statements, beside):
        for _, name, section in statements:
            path = locate(name.strip('"\''), beside)
            key = (path, section.lower() if section else None)
            if key in found:
                continue
            text = read(path)
            found[key] = text

            # ngspice reads a library beside its real path, an included file beside its name
            visit(_loads(text, section, path), _real(path).parent if section else path.parent)

    visit(_statements(lines, "model lines"), Path(folder) if folder is not None else Path.cwd())
    return list(found.items())


def models_digest(lines, folder=None, given=None):
    """SHA-256 of the model lines and of every file that they load."""
    digest = hashlib.sha256()
    for line in lines:
        digest.update(line.encode("utf-8", "surrogateescape") + b"\n")
    for (path, section), text in loaded_files(lines, folder, given):
        digest.update(f"{path} {section}\n".encode("utf-8", "surrogateescape"))
        digest.update(hashlib.sha256(text.encode("utf-8", "surrogateescape")).digest())
    return digest.hexdigest()
