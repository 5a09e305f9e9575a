# Size file reader

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import AnofitError
from .comparator import GROUPS, KIT_PREFIX, NMOS, PMOS

GRID_UM = 0.01
MIN_W_UM = 0.42
MIN_L_UM = 0.5
KEYS = ("device", "w", "l", "count", "method", "calculation")
METHODS = ("hand calculation", "seed", "refinement", "rounding")


@dataclass(frozen=True)
class Group:
    name: str
    device: str
    w: float
    l: float
    count: int
    method: str
    calculation: str

    @property
    def model(self):
        return KIT_PREFIX + self.device


def _on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def _length(path, name, key, value, least):
    where = f"{path}: group {name}: {key} = {value!r}"
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise AnofitError(f"{where} is not a number")
    if value <= 0:
        raise AnofitError(f"{where} is not positive")
    if not _on_grid(value):
        raise AnofitError(f"{where} is off the {GRID_UM} um grid")
    if value < least:
        raise AnofitError(f"{where} is below the kit's least {key} of {least} um")
    return round(float(value), 2)


def _size_records(path, name, records):
    """Check the optional record of each size: the method and the equation that chose it."""
    if not isinstance(records, dict):
        raise AnofitError(f"{path}: group {name}: size is not a table")
    for key, record in records.items():
        where = f"{path}: group {name}: size.{key}"
        if key not in ("w", "l", "count"):
            raise AnofitError(f"{where} is not a size of the group")
        if not isinstance(record, dict) or sorted(record) != ["equation", "method"]:
            raise AnofitError(f"{where} must hold exactly method and equation")
        if record["method"] not in METHODS:
            raise AnofitError(f"{where}: method {record['method']!r} is not one of {', '.join(METHODS)}")
        if not isinstance(record["equation"], str) or not record["equation"].strip():
            raise AnofitError(f"{where}: equation is empty")


def group_tables(text, path):
    """The [group.NAME] tables of a TOML text, each named by a group of the topology."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise AnofitError(f"{path}: not valid TOML ({error})") from None
    table = data.get("group")
    if not isinstance(table, dict):
        raise AnofitError(f"{path}: no [group.NAME] tables")
    unknown = sorted(set(table) - set(GROUPS))
    if unknown:
        raise AnofitError(f"{path}: unknown group {unknown[0]}")
    return table


def parse(text, path="sizes.toml"):
    table = group_tables(text, path)
    missing = [name for name in GROUPS if name not in table]
    if missing:
        raise AnofitError(f"{path}: group {missing[0]} is missing")

    groups = {}
    for name, (kind, _) in GROUPS.items():
        entry = table[name]
        if not isinstance(entry, dict):
            raise AnofitError(f"{path}: group {name} is not a table")
        for key in KEYS:
            if key not in entry:
                raise AnofitError(f"{path}: group {name}: key {key} is missing")
        extra = sorted(set(entry) - set(KEYS) - {"size"})
        if extra:
            raise AnofitError(f"{path}: group {name}: unknown key {extra[0]}")

        device = entry["device"]
        if device not in (NMOS, PMOS):
            raise AnofitError(f"{path}: group {name}: unknown device {device!r}")
        if device != kind:
            raise AnofitError(f"{path}: group {name}: device {device} where the topology has {kind}")
        w = _length(path, name, "w", entry["w"], MIN_W_UM)
        l = _length(path, name, "l", entry["l"], MIN_L_UM)
        count = entry["count"]
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise AnofitError(f"{path}: group {name}: count = {count!r} is not a whole number of at least 1")
        method = entry["method"]
        if method not in METHODS:
            raise AnofitError(f"{path}: group {name}: method {method!r} is not one of {', '.join(METHODS)}")
        calculation = entry["calculation"]
        if not isinstance(calculation, str) or not calculation.strip():
            raise AnofitError(f"{path}: group {name}: calculation is empty")
        _size_records(path, name, entry.get("size", {}))
        groups[name] = Group(name, device, w, l, count, method, calculation)
    return groups


def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise AnofitError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise AnofitError(f"{path}: not text") from None


def load(path):
    return parse(read_text(path), str(path))


def dump(groups, title):
    """Sizes as a file that load reads back, each group with its method and calculation; per-size records
    ([group.NAME.size.w] and the like) are not written."""
    lines = [f"# {title}", ""]
    for name, group in groups.items():
        lines += [f"[group.{name}]", f'device = "{group.device}"', f"w = {group.w!r}", f"l = {group.l!r}",
                  f"count = {group.count}", f"method = {_quote(group.method)}",
                  f"calculation = {_quote(group.calculation)}", ""]
    return "\n".join(lines)


def _quote(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'
