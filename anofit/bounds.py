# Size bounds for the refinement

from . import AnofitError
from .comparator import GROUPS
from .sizes import group_tables, read_text

SIZES = ("w", "l", "count")


def _range(path, name, key, value):
    where = f"{path}: group {name}: {key}"
    if not isinstance(value, list) or len(value) != 2:
        raise AnofitError(f"{where} is not a [lower, upper] pair")
    for bound in value:
        if isinstance(bound, bool) or not isinstance(bound, (int, float)):
            raise AnofitError(f"{where}: {bound!r} is not a number")
    lower, upper = value
    if key == "count" and not all(isinstance(bound, int) for bound in value):
        raise AnofitError(f"{where}: a count is a whole number")
    if not 0 < lower <= upper:
        raise AnofitError(f"{where}: [{lower}, {upper}] is not a range of positive values")
    return float(lower), float(upper)


def parse(text, path="bounds.toml"):
    table = group_tables(text, path)
    bounds = {}
    for name in GROUPS:
        if name not in table:
            raise AnofitError(f"{path}: group {name} has no bounds")
        entry = table[name]
        extra = sorted(set(entry) - set(SIZES) - {f"{key}_reason" for key in SIZES})
        if extra:
            raise AnofitError(f"{path}: group {name}: unknown key {extra[0]}")
        bounds[name] = {}
        for key in SIZES:
            if key not in entry:
                raise AnofitError(f"{path}: group {name}: no {key} range")
            reason = entry.get(f"{key}_reason")
            if not isinstance(reason, str) or not reason.strip():
                raise AnofitError(f"{path}: group {name}: {key} has no reason")
            bounds[name][key] = (*_range(path, name, key, entry[key]), reason)
    return bounds


def load(path):
    return parse(read_text(path), str(path))


def check(groups, bounds, source="sizes"):
    """Stop at the first size outside its group's range."""
    for name, group in groups.items():
        if name not in bounds:
            raise AnofitError(f"group {name} has no bounds")
        for key in SIZES:
            lower, upper, _ = bounds[name][key]
            value = getattr(group, key)
            unit = "" if key == "count" else " um"
            if not lower - 1e-9 <= value <= upper + 1e-9:
                raise AnofitError(f"{source}: group {name}: {key} = {value:g}{unit} is outside its bounds "
                                  f"{lower:g} to {upper:g}{unit}")


def cases(limits, today, seed=None):
    """Named size sets at the bounds: every group at its lower and at its upper ends together, and each size of
    each group alone at either end with the others at today's sizes; the seed's sizes when given."""
    import dataclasses

    found = {"today": today}
    if seed is not None:
        found["seed"] = seed
    for end, label in ((0, "lower"), (1, "upper")):
        found[f"every group {label}"] = {name: dataclasses.replace(group, w=limits[name]["w"][end],
                                                                   l=limits[name]["l"][end])
                                         for name, group in today.items()}
        for name in today:
            for key in ("w", "l"):
                changed = dict(today)
                changed[name] = dataclasses.replace(today[name], **{key: limits[name][key][end]})
                found[f"{name} {key} {label}"] = changed
    return found
