import hashlib
import re
import string
from pathlib import Path

from . import files

TEMPLATES = Path(__file__).parent / "decks"

INCLUDE = re.compile(r"\s*\.(include|inc|lib)(\s.*)?", re.IGNORECASE)
FIELD = re.compile(r"""\s*("[^"]*"|'[^']*'|[^\s"']\S*)""")
DIGEST = re.compile(r"[0-9a-f]{64}")

# The characters at which str.splitlines ends a line
LINE_BREAK = re.compile(r"[\n\r\v\f\x1c\x1d\x1e\x85\u2028\u2029]")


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

def _lines(text):
    """Yield each logical line, '+' continuations joined to the line before, with the physical text it spans."""
    physical = text.splitlines(keepends=True)
    start = 0
    while start < len(physical):
        end = start + 1
        while end < len(physical) and physical[end].startswith("+"):
            end += 1
        parts = [line.rstrip("\r\n") for line in physical[start:end]]
        yield " ".join([parts[0]] + [part[1:] for part in parts[1:]]), "".join(physical[start:end])
        start = end


def _logical_lines(text):
    return [logical for logical, _ in _lines(text)]


def include_line(path):
    """The .include line of a file, its path in double quotes so that a blank in it is read as part of it."""
    text = str(path)
    if '"' in text or LINE_BREAK.search(text):
        raise DeckError(f"the path {text!r} holds a double quote or a line break, which no include line can carry")
    return f'.include "{text}"'


def _fields(text):
    """The fields of an include line after its keyword, each quoted one without its quotes; None where a quote
    is left open."""
    fields, position = [], 0
    while text[position:].strip():
        match = FIELD.match(text, position)
        if not match:
            return None
        field = match.group(1)
        fields.append(field[1:-1] if field[0] in "\"'" else field)
        position = match.end()
    return fields


def _include(line, source):
    """The file and .lib section that a line includes, or None for a line that includes nothing."""
    match = INCLUDE.fullmatch(line)
    if not match:
        return None
    keyword, fields = match.group(1).lower(), _fields(match.group(2) or "")

    def garbled(problem):
        return DeckError(f"{source}: {line.strip()} {problem}")

    if fields is None:
        raise garbled("has an unclosed quote")
    if not fields:
        raise garbled("names no file")
    if keyword != "lib":
        if len(fields) > 1:
            raise garbled("names more than one file; a path with a blank is written in double quotes")
        return fields[0], None

    # A .lib line with one argument opens a section of a library file; it includes nothing.
    if len(fields) == 1:
        return None
    if len(fields) > 2:
        raise garbled("does not read as .lib FILE SECTION")
    return fields[0], fields[1]


def _include_target(found, base):
    name, section = found
    path = Path(name)
    if not path.is_absolute():
        path = Path(base) / path
    if not path.is_file():
        raise DeckError(f"included file {name} does not exist (looked in {base})")
    return path.resolve(), section


def _label(path, section):
    return f"{path}" + (f" section {section}" if section else "")


def _section(text, section, source):
    match = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text)
    if not match:
        raise DeckError(f"{source} has no .lib section {section}")
    return match.group(1)


def _decode(data):
    # Bytes that are not UTF-8 pass through unchanged, so that a stored copy holds what the file held.
    return data.decode("utf-8", "surrogateescape")


def _encode(text):
    return text.encode("utf-8", "surrogateescape")


def _read(path, section=None):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise DeckError(f"included file {path} does not read: {error}") from None
    if not data.strip():
        raise DeckError(f"included file {path} is empty")
    text = _decode(data)
    return _section(text, section, path) if section else text


def walk(text, base, source="deck", seen=(), visited=None):
    """Yield (source, text) for the deck and, once each, every file it reaches through .include and .lib."""
    visited = set() if visited is None else visited
    yield source, text
    for line in _logical_lines(text):
        found = _include(line, source)
        if not found:
            continue
        path, section = _include_target(found, base)
        label = _label(path, section)
        if label in seen:
            raise DeckError(f"{label} includes itself")
        if label in visited:
            continue
        visited.add(label)
        yield from walk(_read(path, section), path.parent, label, (*seen, label), visited)


# CONTENT HASH

def _rewrite(text, reach, source):
    """The digest of a text whose include lines read '.include sha256:<digest of what they reach>', and the
    text with each include line replaced as reach(found, logical, physical) returns it with that digest."""
    hashed, rewritten = [], []
    for logical, physical in _lines(text):
        found = _include(logical, source)
        if found:
            digest, physical = reach(found, logical, physical)
            logical = f".include sha256:{digest}"
        hashed.append(logical)
        rewritten.append(physical)
    return hashlib.sha256(_encode("\n".join(hashed))).hexdigest(), "".join(rewritten)


def _ending(physical):
    return physical[len(physical.rstrip("\r\n")):]


def content_hash(text, base, seen=()):
    """SHA-256 of a deck or file with each include line replaced by the hash of what it reaches.

    A .lib FILE SECTION line hashes as an include of the section's text, which is how it is stored."""
    def reach(found, logical, physical):
        path, section = _include_target(found, base)
        label = _label(path, section)
        if label in seen:
            raise DeckError(f"{label} includes itself")
        return content_hash(_read(path, section), path.parent, (*seen, label)), physical

    return _rewrite(text, reach, seen[-1] if seen else "deck")[0]


# STORE

def put(store_root, digest, data):
    """Write data to store_root/digest unless those bytes are there."""
    path = Path(store_root) / digest
    if path.is_file() and path.read_bytes() == data:
        return path

    # A stored file names the stored copies it includes by absolute path. In a copy of the build folder,
    # as signoff makes for each fault, the file under the same digest still names the first folder, so it
    # is written again.
    return files.replace(path, data)


def store_file(path, store_root):
    """Copy a file to store_root/<its SHA-256>; returns the copy and the digest of the bytes read."""
    data = Path(path).read_bytes()
    digest = hashlib.sha256(data).hexdigest()
    return put(store_root, digest, data), digest


def store(text, base, store_root):
    """The deck with every file it reaches copied to store_root/<content hash> and included from there.

    Each file is read once, and the text hashed is the text stored, with its include lines naming stored
    copies. The digest returned equals content_hash(text, base)."""
    store_root = Path(store_root).resolve()
    texts, stored = {}, {}

    def stored_text(text, base, seen):
        def reach(found, logical, physical):
            path, section = _include_target(found, base)
            label = _label(path, section)
            if label in seen:
                raise DeckError(f"{label} includes itself")
            if label not in stored:
                if path not in texts:
                    texts[path] = _read(path)
                body = _section(texts[path], section, path) if section else texts[path]
                digest, copy = stored_text(body, path.parent, (*seen, label))
                put(store_root, digest, _encode(copy))
                stored[label] = digest
            digest = stored[label]
            return digest, include_line(store_root / digest) + _ending(physical)

        return _rewrite(text, reach, seen[-1] if seen else "deck")

    digest, text = stored_text(text, base, ())
    return text, digest


def check_stored(text, store_root):
    """The content hash of a stored deck, after checking that every file it reaches lies in store_root and
    hashes to its name."""
    store_root = Path(store_root).resolve()

    def digest_of(text, seen):
        def reach(found, logical, physical):
            name, section = found
            path = Path(name)
            if section is not None or path.parent != store_root or not DIGEST.fullmatch(path.name):
                raise DeckError(f"{logical.strip()} names no stored input under {store_root}")
            if path.name in seen:
                raise DeckError(f"stored input {path} includes itself")
            if not path.is_file():
                raise DeckError(f"stored input {path} is missing")
            digest = digest_of(_read(path), (*seen, path.name))
            if digest != path.name:
                raise DeckError(f"stored input {path} hashes to {digest}, remove it so that the next run stores "
                                f"it again")
            return digest, physical

        return _rewrite(text, reach, str(store_root / seen[-1]) if seen else "deck")[0]

    return digest_of(text, ())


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
