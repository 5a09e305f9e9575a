# Pending list

from pathlib import Path

from . import AnofitError

PENDING = Path("signoff/pending")


def reason(key, path=PENDING):
    """The reason of the row KEY in the pending list, or None when it has no such row."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AnofitError(f"{path}: no such file") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise AnofitError(f"{path}:{number}: row {words[0]} has no reason")
        if words[0] == key:
            return words[1].strip()
    return None
