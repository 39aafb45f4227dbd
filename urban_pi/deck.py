import hashlib
import re
import string
from pathlib import Path

TEMPLATES = Path(__file__).parent / "decks"

INCLUDE = re.compile(r"""^\s*\.(include|inc|lib)\s+("[^"]+"|'[^']+'|\S+)(?:\s+(\S+))?\s*$""", re.IGNORECASE)


class DeckError(Exception):
    pass


class DuplicateDefinition(DeckError):
    pass


def render(template, **values):
    path = TEMPLATES / template
    if not path.is_file():
        raise DeckError(f"no deck template {template}")
    try:
        return string.Template(path.read_text()).substitute(values)
    except KeyError as missing:
        raise DeckError(f"template {template} needs a value for {missing}") from None


# INCLUDES

def _logical_lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def _include(line):
    match = INCLUDE.match(line)

    # A .lib line with one argument opens a section of a library file; it includes nothing.
    if match and match.group(1).lower() == "lib" and match.group(3) is None:
        return None
    return match


def _include_target(match, base):
    name = match.group(2).strip("\"'")
    path = Path(name)
    if not path.is_absolute():
        path = Path(base) / path
    if not path.is_file():
        raise DeckError(f"included file {name} does not exist (looked in {base})")
    return path.resolve(), match.group(3)


def _section(text, section, source):
    match = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text)
    if not match:
        raise DeckError(f"{source} has no .lib section {section}")
    return match.group(1)


def _read(path, section=None):
    text = Path(path).read_text(errors="replace")
    return _section(text, section, path) if section else text


def walk(text, base, source="deck", seen=(), visited=None):
    """Yield (source, text) for the deck and, once each, every file it reaches through .include and .lib."""
    visited = set() if visited is None else visited
    yield source, text
    for line in _logical_lines(text):
        match = _include(line)
        if not match:
            continue
        path, section = _include_target(match, base)
        label = f"{path}" + (f" section {section}" if section else "")
        if label in seen:
            raise DeckError(f"{label} includes itself")
        if label in visited:
            continue
        visited.add(label)
        yield from walk(_read(path, section), path.parent, label, (*seen, label), visited)


def absolute_includes(text, base):
    """The deck with every include path made absolute, so that it runs from any folder."""
    lines = []
    for line in text.splitlines():
        match = _include(line)
        if match:
            path, section = _include_target(match, base)
            line = f".{match.group(1)} {path}" + (f" {section}" if section else "")
        lines.append(line)
    return "\n".join(lines) + "\n"


def content_hash(text, base, seen=()):
    """SHA-256 of a deck or file with each include line replaced by the hash of what it reaches."""
    lines = []
    for line in _logical_lines(text):
        match = _include(line)
        if match:
            path, section = _include_target(match, base)
            label = f"{path}:{section}"
            if label in seen:
                raise DeckError(f"{path} includes itself")
            digest = content_hash(_read(path, section), path.parent, (*seen, label))
            line = f".include sha256:{digest}" + (f" section {section}" if section else "")
        lines.append(line)
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


# DEFINITIONS

def definitions(text, base):
    """Every .model, .subckt and top-level .param name over the deck and its includes."""
    found = {}
    for source, body in walk(text, base):
        depth = 0
        for line in _logical_lines(body):
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            names = []
            if keyword == ".subckt" and len(fields) > 1:
                names = [("subckt", fields[1])]
                depth += 1
            elif keyword == ".ends":
                depth = max(depth - 1, 0)
            elif keyword == ".model" and len(fields) > 1 and depth == 0:
                names = [("model", fields[1])]
            elif keyword == ".param" and depth == 0:
                names = [("param", name) for name in re.findall(r"([A-Za-z_]\w*)\s*=", line[len(fields[0]):])]
            for kind, name in names:
                key = (kind, name.lower())
                if key in found:
                    raise DuplicateDefinition(
                        f".{kind} {name} is defined twice: in {found[key]} and in {source}")
                found[key] = source
    return found
