import math
import re
import tomllib
from pathlib import Path

from walts import WaltsError


class SpecError(WaltsError):
    pass


# Keys of each table, with their type and whether they must be positive.
BGR_CORE_KEYS = {
    "iptat_ua": (float, True),
    "temp_c": (float, False),
    "k_ratio": (float, True),
    "k_step_max": (float, True),
    "pnp_ratio": (int, True),
    "mirror_l_um": (float, True),
    "mirror_vov_v": (float, True),
    "pullup_w_um": (float, True),
    "pullup_l_um": (float, True),
}

TYPE_NAMES = {float: "a number", int: "a whole number"}


def load_table(path, section, keys=BGR_CORE_KEYS):
    """Read one table of the specification file and check its keys."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as error:
        raise SpecError(f"{path}: cannot read the specification: {error.strerror}") from None

    try:
        text = raw.decode("utf-8")
        document = tomllib.loads(text)
    except UnicodeDecodeError:
        raise SpecError(f"{path}: not a UTF-8 text file") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(_toml_message(path, text, error)) from None

    table = document.get(section)
    if not isinstance(table, dict):
        raise SpecError(f"{path}: table [{section}] is missing")

    for key in table:
        if key not in keys:
            line = _key_line(text, section, key)
            raise SpecError(f"{path}:{line}: [{section}] {key}: unknown key")

    values = {}
    for key, (kind, positive) in keys.items():
        if key not in table:
            raise SpecError(f"{path}: [{section}] {key}: key is missing")
        value = table[key]
        line = _key_line(text, section, key)
        if not _has_type(value, kind):
            raise SpecError(
                f"{path}:{line}: [{section}] {key}: must be {TYPE_NAMES[kind]}, "
                f"got {type(value).__name__} {value!r}")
        value = kind(value)
        if not math.isfinite(value):
            raise SpecError(f"{path}:{line}: [{section}] {key}: must be finite, got {value!r}")
        if positive and value <= 0:
            raise SpecError(f"{path}:{line}: [{section}] {key}: must be above 0, got {value!r}")
        values[key] = value
    return values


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
    where = f" key {key.group(1)}:" if key else ""
    return f"{path}:{number}:{where} invalid TOML: {reason} (line reads: {source})"


def _key_line(text, section, key):
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        header = re.match(r"\s*\[\s*([^\]]+?)\s*\]", line)
        if header:
            current = header.group(1)
        elif current == section and re.match(rf"\s*{re.escape(key)}\s*=", line):
            return number
    return "?"
