import math
import re
import tomllib
from contextlib import contextmanager
from dataclasses import dataclass
from pathlib import Path

from walts import WaltsError
from walts.views import Corner


class SpecError(WaltsError):
    pass


class SizingError(WaltsError):
    """A table value that the sizing cannot serve; key names the entry to change."""

    def __init__(self, message, key):
        super().__init__(message)
        self.key = key


@contextmanager
def named(path, section):
    """Turns a SizingError into an error that names the file, the line and the key."""
    try:
        yield
    except SizingError as error:
        raise SpecError(f"{where(path, section, error.key)} {error}") from None


LIMITS = Path("signoff/tempsens.limits.toml")


@dataclass(frozen=True)
class Key:
    kind: type
    low: float = None           # inclusive
    high: float = None          # inclusive
    above: float = None         # exclusive lower bound
    reason: str = ""

    def check(self, value):
        """None when the value is in range, else the reason."""
        if self.above is not None and not value > self.above:
            return f"must be above {self.above:g}"
        if self.low is not None and self.high is not None and not self.low <= value <= self.high:
            return f"must be from {self.low:g} to {self.high:g}{self.reason}"
        if self.low is not None and not value >= self.low:
            return f"must be at least {self.low:g}{self.reason}"
        if self.high is not None and not value <= self.high:
            return f"must be at most {self.high:g}{self.reason}"
        return None


# Ranges are what the sizing can serve, so a value that it would refuse after its
# sweeps is refused here instead.
BGR_CORE_KEYS = {
    "iptat_ua": Key(float, low=0.5, high=10.0),
    "temp_c": Key(float, low=-40.0, high=125.0, reason=" (the sensor's range)"),
    "k_step_max": Key(float, above=0.0, high=1.0),
    "vptat_max_v": Key(float, low=0.3, high=1.2, reason=" (comparator input range)"),
    "pnp_ratio": Key(int, low=1),
    "mirror_l_um": Key(float, low=0.15, high=20.0, reason=" (pfet_01v8 length)"),
    "mirror_vov_v": Key(float, low=0.1, high=0.5, reason=" (range of the pfet sweep)"),
    "mirror_fingers": Key(int, low=4, high=16, reason=" (fingers per mirror branch)"),
    "pullup_w_um": Key(float, low=0.42, high=100.0, reason=" (pfet_01v8 width)"),
    "pullup_l_um": Key(float, low=0.15, high=100.0, reason=" (pfet_01v8 length)"),
}

BGR_OTA_KEYS = {
    "tail_ua": Key(float, low=0.1, high=10.0),
    "stage2_ua": Key(float, low=0.1, high=20.0),
    "pair_l_um": Key(float, low=0.5, high=16.0, reason=" (range of the gm/ID tables)"),
    "pair_gmid": Key(float, low=5.0, high=30.0),
    "bias_l_um": Key(float, low=0.5, high=16.0, reason=" (range of the gm/ID tables)"),
    "bias_gmid": Key(float, low=5.0, high=30.0),
    "load_l_um": Key(float, low=0.5, high=16.0, reason=" (range of the gm/ID tables)"),
    "load_gmid": Key(float, low=5.0, high=30.0),
    "load_fingers": Key(int, low=2, high=16, reason=" (fingers a side of the mirror load)"),
    "switch_w_um": Key(float, low=0.42, high=10.0),
    "switch_l_um": Key(float, low=0.5, high=10.0, reason=" (no minimum length in power-down)"),
    "headroom_v": Key(float, low=0.0, high=0.3),
    "phase_margin_deg": Key(float, low=45.0, high=90.0),
    "phase_margin_aim_deg": Key(float, low=45.0, high=90.0),
    "gain_budget_c": Key(float, above=0.0, high=0.5,
                         reason=" (the budget of OTA offset and mirror mismatch)"),
}

BGR_KEYS = {
    "active_ua": Key(float, low=1.0, high=100.0, reason=" (the active-current limit)"),
    "header_drop_v": Key(float, low=0.01, high=0.2),
    "header_w_um": Key(float, low=0.42, high=20.0, reason=" (pfet_01v8 finger width)"),
    "header_l_um": Key(float, low=0.5, high=4.0, reason=" (no minimum length in power-down)"),
    "switch_w_um": Key(float, low=0.42, high=10.0),
    "switch_l_um": Key(float, low=0.5, high=10.0, reason=" (no minimum length in power-down)"),
    "weak_w_um": Key(float, low=0.55, high=2.0, reason=" (pfet_01v8 at L = 20 um has no "
                                                       "valid ss model at 0.42 um)"),
    "weak_l_um": Key(float, low=1.0, high=20.0, reason=" (pfet_01v8 length)"),
    "release_margin": Key(float, low=1.2, high=10.0),
    "pull_w_um": Key(float, low=0.42, high=2.0),
    "pull_l_um": Key(float, low=0.5, high=10.0, reason=" (nfet_01v8 of 0.42 um beyond 10 um has "
                                                       "no valid ss model)"),
}

SECTIONS = {"bgr_core": BGR_CORE_KEYS, "bgr_ota": BGR_OTA_KEYS, "bgr": BGR_KEYS}

TYPE_NAMES = {float: "a number", int: "a whole number"}


def load_table(path, section, keys=None):
    """Read one table of the specification file and check its keys, those of SECTIONS
    unless keys are given."""
    if keys is None:
        if section not in SECTIONS:
            raise SpecError(f"no table [{section}] in the specification")
        keys = SECTIONS[section]
    path = Path(path)
    text = _read(path)
    try:
        document = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(_toml_message(path, text, error)) from None

    table = document.get(section)
    if not isinstance(table, dict):
        raise SpecError(f"{path}: table [{section}] is missing")

    for key in table:
        if key not in keys:
            raise SpecError(f"{where(path, section, key, text)} unknown key")

    values = {}
    for key, rule in keys.items():
        if key not in table:
            raise SpecError(f"{path}: [{section}] {key}: key is missing")
        value = table[key]
        if not _has_type(value, rule.kind):
            raise SpecError(f"{where(path, section, key, text)} must be {TYPE_NAMES[rule.kind]}, "
                            f"got {type(value).__name__} {value!r}")
        value = rule.kind(value)
        if not math.isfinite(value):
            raise SpecError(f"{where(path, section, key, text)} must be finite, got {value!r}")
        problem = rule.check(value)
        if problem:
            raise SpecError(f"{where(path, section, key, text)} {problem}, got {value!r}")
        values[key] = value
    return values


def where(path, section, key, text=None):
    """'FILE:LINE: [SECTION] KEY:' for a message about one key."""
    if text is None:
        text = _read(Path(path))
    return f"{path}:{_key_line(text, section, key)}: [{section}] {key}:"


def _read(path):
    try:
        return path.read_bytes().decode("utf-8")
    except OSError as error:
        raise SpecError(f"{path}: cannot read the specification: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: not a UTF-8 text file") from None


def _has_type(value, kind):
    if isinstance(value, bool):
        return False
    if kind is float:
        return isinstance(value, (int, float))
    return isinstance(value, kind)


def _toml_message(path, text, error):
    # tomllib puts the position only into the message text
    match = re.search(r"\(at line (\d+), column \d+\)", str(error))
    reason = re.sub(r"\s*\(at (line \d+, column \d+|end of document)\)", "", str(error))
    if not match:
        return f"{path}: invalid TOML: {reason}"
    number = int(match.group(1))
    lines = text.splitlines()
    source = lines[number - 1].strip() if 0 < number <= len(lines) else ""
    key = re.match(r"\s*([A-Za-z0-9_\-\[\]. ]+?)\s*=", source)
    at_key = f" key {key.group(1)}:" if key else ""
    return f"{path}:{number}:{at_key} invalid TOML: {reason} (line reads: {source})"


def _key_line(text, section, key):
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        header = re.match(r"\s*\[\s*([^\]]+?)\s*\]", line)
        if header:
            current = header.group(1)
        elif current == section and re.match(rf"\s*{re.escape(key)}\s*=", line):
            return number
    return "?"


# LOCKED CORNERS

def locked_corners(root):
    """Corners of the locked table as (Corner, vdd) pairs."""
    path = root / LIMITS
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise WaltsError(f"{path}: cannot read the corners: {error}") from None
    corners = []
    for entry in table.get("corner", []):
        try:
            passives = entry.get("res", "typical")
            if entry.get("cap", passives) != passives:
                raise WaltsError(f"{path}: corner {entry['name']}: res and cap differ")
            corner = Corner(entry["name"], entry["process"], passives)
            vdd = entry["vdd"]
            if isinstance(vdd, bool) or not isinstance(vdd, (int, float)):
                raise WaltsError(f"{path}: corner {entry['name']}: vdd = {vdd!r} is not a number")
            corners.append((corner, float(vdd)))
        except KeyError as error:
            raise WaltsError(f"{path}: a corner has no {error.args[0]}") from None
    if not corners:
        raise WaltsError(f"{path}: no [[corner]] entries")
    return corners
