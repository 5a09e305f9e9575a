# Cut-down model deck

import hashlib
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import AnofitError, kit

DEVICES = ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5")

# Change this whenever the generator writes different bytes, so that old decks in the cache are not reused
FORMAT = "anofit models 2"

DEPTH = 20
DIGEST_CHARS = 16

# Names that an ngspice expression may use without a definition
FUNCTIONS = {
    "abs", "acos", "acosh", "agauss", "aunif", "asin", "asinh", "atan", "atanh", "ceil", "cos", "cosh", "exp",
    "floor", "gauss", "int", "limit", "ln", "log", "log10", "max", "min", "nint", "pow", "pwr", "sgn", "sin",
    "sinh", "sqrt", "tan", "tanh", "ternary_fcn", "unif", "temper", "hertz", "time", "pi",
}

IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?[A-Za-z]*")
RANDOM = re.compile(r"\b(agauss|gauss|aunif|unif|limit)\s*\(", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([A-Za-z_][A-Za-z0-9_.]*)\s*=(?!=)")


@dataclass
class Statement:
    """One SPICE statement, its first line and continuations joined, comments dropped."""

    path: Path
    line: int
    text: str
    end: int = 0

    @property
    def where(self):
        return f"{self.path}:{self.line}"

    @property
    def keyword(self):
        words = self.text.split()
        return words[0].lower() if words else ""


@dataclass
class Subcircuit:
    name: str
    path: Path
    line: int
    lines: list
    body: list


@dataclass
class Library:
    """What one section of the model library defines at the top level, in reading order."""

    files: list = field(default_factory=list)
    options: list = field(default_factory=list)
    params: list = field(default_factory=list)
    subcircuits: dict = field(default_factory=dict)
    models: dict = field(default_factory=dict)


def cache_root():
    value = os.environ.get("XDG_CACHE_HOME")
    base = Path(value) if value else Path.home() / ".cache"
    return base / "anofit"


def deck(section="tt", library=None):
    """The path of a model deck that defines nfet_g5v0d10v5 and pfet_g5v0d10v5 as the library's section does.

    Put `.include <path>` where a deck has `.lib <library> <section>`. The deck holds the section's options, the
    parameters that the two subcircuits reach (with MC_MM_SWITCH=0 and the mismatch constants, so that a later
    `.param MC_MM_SWITCH=1` turns mismatch on), the parameters that draw random numbers where they are set, and
    the two subcircuits as the kit writes them. It is written once into a cache folder named by a digest of every
    kit file that the section reads, and reused while those files are unchanged. library defaults to the kit's
    combined library (anofit.kit.library()).
    """
    library = Path(library) if library else kit.library()
    read = Library()
    texts = {}
    statements = _section(library, section, read, texts)
    digest = _digest(read.files, texts, section)
    path = cache_root() / digest / f"g5v0d10v5_{section}.spice"
    if path.is_file():
        return path

    _collect(statements, read, texts)
    text = _write(library, section, read, digest)

    # Write beside the deck and rename, so that a parallel run never reads half a deck
    partial = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text, encoding="utf-8", errors="surrogateescape")
        os.replace(partial, path)
    except OSError as error:
        raise AnofitError(f"{path}: cannot write the model deck, {error.strerror}") from None
    return path


# Reading

def _read(path, texts, parent=None):
    if path in texts:
        return texts[path]
    told = f" (included from {parent.where})" if parent else ""
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise AnofitError(f"{path}: no such file{told}") from None
    except OSError as error:
        raise AnofitError(f"{path}: cannot be read, {error.strerror}{told}") from None
    texts[path] = data
    return data


def _statements(path, data):
    text = data.decode("utf-8", errors="surrogateescape")
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = _strip_comment(raw).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not statements:
                raise AnofitError(f"{path}:{number}: a continuation line with no statement before it")
            statements[-1].text += " " + line[1:].strip()
            statements[-1].end = number
            continue
        statements.append(Statement(path, number, line, number))
    return statements


def _strip_comment(line):
    if line.lstrip().startswith("*"):
        return ""
    if ";" not in line and "$" not in line and "//" not in line:
        return line
    depth = 0
    quoted = False
    for index, char in enumerate(line):
        if char == "'":
            quoted = not quoted
        elif char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
        elif not quoted and depth <= 0:
            if char == ";" or line.startswith("//", index) or (char == "$" and (index == 0 or line[index - 1] in " \t")):
                return line[:index]
    return line


def _argument(statement, position):
    words = statement.text.split()
    if len(words) <= position:
        raise AnofitError(f"{statement.where}: {words[0]} without its argument")
    return words[position].strip("\"'")


def _resolve(statement, name):
    name = os.path.expandvars(os.path.expanduser(name))
    path = Path(name)
    if not path.is_absolute():
        path = statement.path.parent / path
    return Path(os.path.normpath(path))


# Walking the section

def _section(library, section, read, texts, parent=None):
    """The statements between `.lib section` and its `.endl` in a library file."""
    data = _read(library, texts, parent)
    if library not in read.files:
        read.files.append(library)
    inside = None
    found = []
    for statement in _statements(library, data):
        words = statement.text.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and inside is None and words[1].lower() == section.lower():
            inside = found
            continue
        if keyword == ".endl" and inside is not None:
            return _expand(found, read, texts, 0)
        if inside is not None:
            found.append(statement)
    if inside is not None:
        raise AnofitError(f"{library}: section {section} has no .endl")
    raise AnofitError(f"{library}: no section {section}")


def _expand(statements, read, texts, depth):
    """The statements with every .include and .lib file section replaced by what it reads."""
    if depth > DEPTH:
        raise AnofitError(f"{statements[0].where}: includes nest deeper than {DEPTH}")
    result = []
    skipping = None
    for statement in statements:
        keyword = statement.keyword
        words = statement.text.split()

        # Skip sections that an included file defines, as ngspice does
        if skipping is not None:
            if keyword == ".endl":
                skipping = None
            continue
        if keyword == ".lib" and len(words) == 2:
            skipping = statement
            continue

        if keyword in (".include", ".inc"):
            path = _resolve(statement, _argument(statement, 1))
            data = _read(path, texts, statement)
            if path not in read.files:
                read.files.append(path)
            result.extend(_expand(_statements(path, data), read, texts, depth + 1))
        elif keyword == ".lib":
            path = _resolve(statement, _argument(statement, 1))
            result.extend(_section(path, _argument(statement, 2), read, texts, statement))
        else:
            result.append(statement)
    if skipping is not None:
        raise AnofitError(f"{skipping.where}: .lib with no .endl")
    return result


def _digest(files, texts, section):
    root = _kit_root(files[0])
    digest = hashlib.sha256(f"{FORMAT}\n{section}\n{' '.join(DEVICES)}\n".encode())
    for path in files:
        digest.update(f"{_relative(path, root)}\n".encode())
        digest.update(hashlib.sha256(texts[path]).digest())
    return digest.hexdigest()[:DIGEST_CHARS]


def _kit_root(library):
    parts = library.parts
    return Path(*parts[: parts.index(kit.NAME)]) if kit.NAME in parts else library.parent


def _relative(path, root):
    try:
        return str(path.relative_to(root))
    except ValueError:
        return str(path)


# Sorting the statements

def _collect(statements, read, texts):
    index = 0
    while index < len(statements):
        statement = statements[index]
        keyword = statement.keyword
        if keyword == ".subckt":
            end = _subcircuit_end(statements, index)
            _add_subcircuit(statements[index:end + 1], read, texts)
            index = end + 1
            continue
        if keyword == ".param":
            for name, value in _assignments(statement):
                read.params.append((name, value, statement))
        elif keyword in (".option", ".options"):
            if statement.text not in read.options:
                read.options.append(statement.text)
        elif keyword == ".model":
            name = _argument(statement, 1).lower()
            read.models.setdefault(_base_name(name), []).append(statement)
        else:
            raise AnofitError(f"{statement.where}: {statement.text[:40]!r} is not a statement the model generator knows")
        index += 1


def _subcircuit_end(statements, start):
    depth = 0
    for index in range(start, len(statements)):
        keyword = statements[index].keyword
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
            if depth == 0:
                return index
    raise AnofitError(f"{statements[start].where}: .subckt with no .ends")


def _add_subcircuit(body, read, texts):
    first, last = body[0], body[-1]
    if last.path != first.path:
        raise AnofitError(f"{first.where}: .subckt ends in another file ({last.where})")
    name = _argument(first, 1).lower()
    lines = texts[first.path].decode("utf-8", errors="surrogateescape").splitlines()[first.line - 1:last.end]
    read.subcircuits.setdefault(name, []).append(Subcircuit(name, first.path, first.line, lines, body))


def _base_name(name):
    # ngspice picks a binned model name.N for an instance that names the model alone
    stem, dot, suffix = name.rpartition(".")
    return stem if dot and suffix.isdigit() else name


def _assignments(statement):
    """(name, value) pairs of a .param statement, split where a name and '=' start at the top level."""
    text = statement.text.split(None, 1)[1] if len(statement.text.split(None, 1)) > 1 else ""
    starts = []
    depth = 0
    quoted = False
    for index, char in enumerate(text):
        if char == "'":
            quoted = not quoted
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        if quoted or depth or (index and text[index - 1] not in " \t,"):
            continue
        match = ASSIGNMENT.match(text, index)
        if match and text[match.end() - 2:match.end()] not in ("<=", ">=", "!="):
            starts.append(match)
    if not starts or starts[0].start() != len(text) - len(text.lstrip()):
        raise AnofitError(f"{statement.where}: cannot read the .param statement {statement.text[:60]!r}")
    pairs = []
    for number, match in enumerate(starts):
        end = starts[number + 1].start() if number + 1 < len(starts) else len(text)
        value = text[match.end():end].strip()
        if not value:
            raise AnofitError(f"{statement.where}: parameter {match.group(1)} has no value")
        pairs.append((match.group(1), value))
    return pairs


# Taking what the two devices need

def _identifiers(text):
    """Names in an expression, with numbers and their scale suffixes (1.5e-9, 10u) left out."""
    names = []
    index = 0
    while index < len(text):
        char = text[index]
        if char.isdigit() or (char == "." and text[index + 1:index + 2].isdigit()):
            index = NUMBER.match(text, index).end()
        elif char.isalpha() or char == "_":
            match = IDENTIFIER.match(text, index)
            names.append(match.group(0).lower())
            index = match.end()
        else:
            index += 1
    return names


def _expressions(text):
    """The text inside braces and quotes of a statement."""
    found = []
    depth = 0
    quoted = False
    start = 0
    for index, char in enumerate(text):
        if char == "'" and not depth:
            if quoted:
                found.append(text[start:index])
            quoted = not quoted
            start = index + 1
        elif char == "{" and not quoted:
            if not depth:
                start = index + 1
            depth += 1
        elif char == "}" and not quoted:
            depth -= 1
            if not depth:
                found.append(text[start:index])
    return found


def _locals(subcircuit):
    header = subcircuit.body[0].text.split()[2:]
    names = {word.split("=")[0].lower() for word in header}
    for statement in subcircuit.body[1:]:
        keyword = statement.keyword
        if keyword == ".param":
            names.update(name.lower() for name, _ in _assignments(statement))
        elif keyword == ".model":
            names.add(_base_name(_argument(statement, 1).lower()))
        elif keyword == ".subckt":
            names.add(_argument(statement, 1).lower())
    return names


def _needs(read):
    """The top-level parameters, models and subcircuits that the two devices reach."""
    globals_ = {}
    for name, value, statement in read.params:
        globals_.setdefault(name.lower(), []).append((value, statement))

    for name in DEVICES:
        if name not in read.subcircuits:
            raise AnofitError(f"{read.files[0]}: the section defines no subcircuit {name}")

    subcircuits = []
    models = []
    params = set()
    pending = list(DEVICES)

    # Keep every parameter that draws a random number where it is set, so that a seed gives the same sample.
    # ngspice stores a parameter with a random function as its expression and draws anew wherever it is used.
    drawn = {name for name, definitions in globals_.items() if any(RANDOM.search(value) for value, _ in definitions)}
    for name, value, _ in read.params:
        if not RANDOM.search(value) and drawn.intersection(_identifiers(value)):
            pending.append(name.lower())
    while pending:
        name = pending.pop()
        if name in read.subcircuits:
            if name in (entry.name for entry in subcircuits):
                continue
            definitions = read.subcircuits[name]
            if len({tuple(entry.lines) for entry in definitions}) > 1:
                raise AnofitError(f"{definitions[1].path}:{definitions[1].line}: subcircuit {name} is defined twice, differently")
            subcircuit = definitions[0]
            subcircuits.append(subcircuit)
            local = _locals(subcircuit)
            for statement in subcircuit.body:
                _check_defined(statement, _expressions(statement.text), local, globals_, read)
                pending.extend(sorted(set(_identifiers(statement.text)) - local))
        elif name in read.models:
            if any(statement in models for statement in read.models[name]):
                continue
            for statement in read.models[name]:
                models.append(statement)
                _check_defined(statement, _expressions(statement.text), set(), globals_, read)
                pending.extend(sorted(set(_identifiers(statement.text))))
        elif name in globals_:
            if name in params:
                continue
            params.add(name)
            for value, statement in globals_[name]:
                _check_defined(statement, [value], set(), globals_, read)
                pending.extend(sorted(set(_identifiers(value))))
    return subcircuits, models, params


def _check_defined(statement, expressions, local, globals_, read):
    for expression in expressions:
        for word in _identifiers(expression):
            if word not in local and word not in globals_ and word not in FUNCTIONS and word not in read.models:
                raise AnofitError(f"{statement.where}: {word} is used but the section does not define it")


# Writing

def _write(library, section, read, digest):
    subcircuits, models, params = _needs(read)
    root = _kit_root(library)
    lines = [
        f"* sky130A models of {' and '.join(DEVICES)}, section {section}",
        f"* Written by anofit from {_relative(library, root)} (digest {digest}); do not edit, anofit writes it again",
        "",
        "* Options",
        *read.options,
        "",
        "* Parameters in the order the section sets them",
    ]
    for name, value, statement in read.params:
        if name.lower() in params:
            lines.append(f".param {name} = {value}")

    if models:
        lines += ["", "* Models"]
        for statement in sorted(models, key=lambda entry: (str(entry.path), entry.line)):
            lines.append(f"* from {_relative(statement.path, root)}:{statement.line}")
            lines.append(statement.text)

    for subcircuit in sorted(subcircuits, key=lambda entry: (str(entry.path), entry.line)):
        lines += ["", f"* from {_relative(subcircuit.path, root)}:{subcircuit.line}", *subcircuit.lines]
    return "\n".join(lines) + "\n"
