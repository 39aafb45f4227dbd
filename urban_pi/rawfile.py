from dataclasses import dataclass
from pathlib import Path

import numpy as np

HEADER_KEYS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")

# Command and Option may repeat. Dimensions only says how the flat vectors fold, so it is skipped.
OPTIONAL_KEYS = ("Dimensions", "Command", "Option")


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    variables: list[str]
    data: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        for variable in self.variables:
            if variable.lower() == name.lower():
                return self.data[variable]
        raise KeyError(f"no variable {name!r} in plot {self.name!r} (it has {', '.join(self.variables)})")

    @property
    def points(self) -> int:
        return len(self.data[self.variables[0]]) if self.variables else 0


def read_raw(path) -> list[Plot]:
    content = Path(path).read_bytes()
    if not content:
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(content):
        if not content.startswith(b"Title:", position):
            if not plots:
                raise RawFileError(f"{path}: does not begin with a 'Title:' line")
            raise RawFileError(
                f"{path}: {len(content) - position} bytes after plot {plots[-1].name!r} "
                f"do not begin a new plot; its point count is wrong or the file is garbled"
            )
        plot, position = _read_plot(path, content, position)
        plots.append(plot)
    return plots


def _read_line(path, content: bytes, position: int) -> tuple[str, int]:
    end = content.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: header ends without a 'Binary:' line")
    return content[position:end].decode("utf-8", errors="replace"), end + 1


def _read_plot(path, content: bytes, position: int) -> tuple[Plot, int]:
    # Header lines
    header = {}
    while True:
        line, position = _read_line(path, content, position)
        if line == "Variables:":
            break
        key, colon, value = line.partition(":")
        if colon and key in OPTIONAL_KEYS:
            continue
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{path}: unknown header line {line[:60]!r}")
        if key in header:
            raise RawFileError(f"{path}: second '{key}:' line in one plot header")
        header[key] = value.strip()
    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise RawFileError(f"{path}: plot header lacks {', '.join(missing)}")
    name = header["Plotname"]
    counts = header["No. Variables"], header["No. Points"]
    if not all(text.isdigit() for text in counts):
        raise RawFileError(f"{path}: counts {counts} of plot {name!r} are not whole numbers")
    variable_count, points = map(int, counts)

    # Real or complex data
    flag_words = set(header["Flags"].split()) - {"padded"}
    if flag_words not in ({"real"}, {"complex"}):
        raise RawFileError(f"{path}: flags {header['Flags']!r} of plot {name!r} are not read")
    complex_data = flag_words == {"complex"}

    # Variable names
    variables = []
    while True:
        line, position = _read_line(path, content, position)
        if line == "Binary:":
            break
        if line == "Values:":
            raise RawFileError(f"{path}: plot {name!r} is ASCII ('Values:'); only binary raw files are read")
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(variables)):
            raise RawFileError(
                f"{path}: expected variable {len(variables)} or 'Binary:' in plot {name!r}, found {line[:60]!r}"
            )
        variables.append(fields[1])
    if len(variables) != variable_count:
        raise RawFileError(f"{path}: plot {name!r} declares {variable_count} variables but lists {len(variables)}")
    if len({variable.lower() for variable in variables}) != len(variables):
        raise RawFileError(f"{path}: plot {name!r} lists a variable name twice")

    # Binary values
    item = np.dtype("<c16" if complex_data else "<f8")
    size = points * variable_count * item.itemsize
    if position + size > len(content):
        raise RawFileError(
            f"{path}: plot {name!r} promises {points} points of {variable_count} variables "
            f"({size} bytes) but {len(content) - position} bytes follow its header"
        )
    table = np.frombuffer(content[position:position + size], dtype=item).reshape(points, variable_count)
    data = {
        variable: table[:, column].astype(complex if complex_data else float)
        for column, variable in enumerate(variables)
    }
    plot = Plot(header["Title"], name, header["Flags"], variables, data)
    return plot, position + size
