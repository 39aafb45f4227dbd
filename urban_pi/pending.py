import re
from pathlib import Path

ACCURACY = re.compile(r"^[^:\s]+:(spec|arcs|reference|goals)(:|$)")
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list {path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        rows.append((match.group(1), match.group(2).strip()))
    return rows


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if ACCURACY.match(key)]
