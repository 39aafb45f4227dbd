import dataclasses
import math
import re

SUFFIX = "__edit"

# The kit's device names start with M; the extracted cells prefix them with N for OSDI.
OSDI_PREFIX = "N"
NFIN = re.compile(r"(?i)(\bnfin=)(\S+)")


class EditError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Edit:
    """nfin of one device of a kit cell, by the kit's names; BSIM-CMG takes a fraction of a fin."""
    cell: str
    device: str
    nfin: float

    def __post_init__(self):
        if isinstance(self.nfin, bool) or not isinstance(self.nfin, (int, float)) or not 0.0 < self.nfin < math.inf:
            raise EditError(f"edit of {self.cell} {self.device}: nfin {self.nfin!r} is not a positive number")


def copy_names(edits):
    """The renamed copy of each edited cell, CELL__edit1, CELL__edit2 and on in the order of their first edit."""
    names = {}
    for edit in edits:
        names.setdefault(edit.cell, f"{edit.cell}{SUFFIX}{len(names) + 1}")
    return names


def instance(edits, cell):
    """The subcircuit that a deck instantiates for a cell: its renamed copy where the cell is edited."""
    return copy_names(edits).get(cell, cell)


def _block(text, cell):
    found = list(re.finditer(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text))
    if len(found) != 1:
        raise EditError(f"the cell netlist holds {len(found)} subcircuits named {cell}; an edit needs one")
    return found[0].group(0)


def edited_copy(text, cell, edits):
    """The cell's own subcircuit out of text, renamed to its copy, with each edit's device at its nfin.

    The parasitic subcircuits are not copied, since the copy calls them under their own names."""
    copy = instance(edits, cell)
    lines = _block(text, cell).splitlines()
    lines[0] = re.sub(rf"(?i)^(\.subckt\s+){re.escape(cell)}(?=\s)", rf"\g<1>{copy}", lines[0])
    for edit in (edit for edit in edits if edit.cell == cell):
        name = f"{OSDI_PREFIX}{edit.device}".lower()
        starts = [position for position, line in enumerate(lines)
                  if line.split() and line.split()[0].lower() == name]
        if len(starts) != 1:
            raise EditError(f"cell {cell} has {len(starts)} devices named {edit.device}; an edit needs one")

        # A device line may go on in '+' lines, and nfin may stand on any of them
        end = starts[0] + 1
        while end < len(lines) and lines[end].startswith("+"):
            end += 1
        holding = [position for position in range(starts[0], end) if NFIN.search(lines[position])]
        if len(holding) != 1:
            raise EditError(f"device {edit.device} of cell {cell} gives nfin {len(holding)} times; an edit needs "
                            f"one")
        lines[holding[0]] = NFIN.sub(lambda match: f"{match.group(1)}{edit.nfin:g}", lines[holding[0]])
    return "\n".join(lines) + "\n"


def check(edits, cells):
    """Every edited cell must be one that the decks instantiate, and a device may be edited once."""
    seen = set()
    for edit in edits:
        if edit.cell not in cells:
            raise EditError(f"edit of {edit.cell} {edit.device}: no deck of the run instantiates {edit.cell}; the "
                            f"cells are {', '.join(sorted(cells))}")
        if (edit.cell, edit.device.lower()) in seen:
            raise EditError(f"device {edit.device} of {edit.cell} is edited twice")
        seen.add((edit.cell, edit.device.lower()))
