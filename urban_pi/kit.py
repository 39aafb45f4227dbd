import dataclasses
import functools
import gzip
import hashlib
import os
import re
from pathlib import Path

from liberty.parser import parse_liberty

from .measure import Thresholds


class KitError(Exception):
    pass


KITS = ("asap7",)
FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
DRIVERS = ("NAND2xp33", "AOI22xp5", "OAI21xp5", "XOR2xp5", "FAx1", "BUFx4")
RECEIVER = "INVx2"


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    card: str
    vdd: float
    temp: float
    liberty_tag: str


CORNERS = {
    "tt": Corner("tt", "models/ngspice/7nm_TT.pm", 0.70, 25.0, "TT"),
    "ff": Corner("ff", "models/ngspice/7nm_FF.pm", 0.77, 0.0, "FF"),
    "ss": Corner("ss", "models/ngspice/7nm_SS.pm", 0.63, 100.0, "SS"),
}


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}'; the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def cell_name(base, flavour):
    return f"{base}_ASAP7_75t_{flavour}"


def _flavour(flavour):
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour '{flavour}'; the flavours are {', '.join(FLAVOURS)}")
    return flavour


def _environment(variable):
    value = os.environ.get(variable)
    if not value:
        raise KitError(f"${variable} is not set; it must name the folder that holds the kit")
    return Path(value)


# KIT FILES

class Kit:
    def __init__(self, name="asap7"):
        if name not in KITS:
            raise KitError(f"no kit '{name}' on this machine; urban-pi knows {', '.join(KITS)}")
        self.name = name
        self.root = _environment("PDK_ROOT") / name
        self.platform = _environment("FLOW_HOME") / "platforms" / name
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} does not exist")

    def file(self, relative):
        path = self.root / relative
        if not path.is_file():
            raise KitError(f"kit file {path} does not exist")
        return path

    def card(self, corner_name):
        return self.file(corner(corner_name).card)

    def card_corners(self):
        """The corner of each kit card by its fingerprint."""
        return {card_fingerprint(_read_text(self.card(name))): name for name in CORNERS}

    @property
    def osdi(self):
        return self.file("models/osdi/bsimcmg.osdi")

    def netlist(self, flavour):
        return self.file(f"netlist/asap7sc7p5t_28_{_flavour(flavour)}.sp")

    def liberty_files(self, flavour, corner_name):
        pattern = f"*_{FLAVOURS[_flavour(flavour)]}_{corner(corner_name).liberty_tag}_nldm_*"
        files = sorted(path for path in (self.platform / "lib" / "NLDM").glob(pattern) if ".lib" in path.name)
        if not files:
            raise KitError(f"no kit Liberty {pattern} under {self.platform / 'lib' / 'NLDM'}")
        return files

    def lef(self, flavour):
        files = sorted((self.platform / "lef").glob(f"asap7sc7p5t_28_{_flavour(flavour)}_1x_*.lef"))
        if not files:
            raise KitError(f"no cell LEF for flavour {flavour} under {self.platform / 'lef'}")
        return files[-1]

    # CELL NETLISTS

    def cell_netlist(self, flavour, cell):
        return extract_cell(subckt_blocks(self.netlist(flavour)), cell, self.netlist(flavour))

    def cell_ports(self, flavour, cell):
        return subckt_ports(self.cell_netlist(flavour, cell), cell)

    def has_cell(self, flavour, cell):
        return cell.lower() in subckt_blocks(self.netlist(flavour))

    # LIBERTY

    def thresholds(self, flavour, corner_name):
        found = {}
        for path in self.liberty_files(flavour, corner_name):
            found[path.name] = header_thresholds(_read_text(path), path)
        values = set(found.values())
        if len(values) != 1:
            raise KitError(f"kit Liberty files of {flavour}/{corner_name} disagree on thresholds: {found}")
        return values.pop()

    def liberty_cell(self, flavour, corner_name, cell):
        text = self.liberty_cell_text(flavour, corner_name, cell)
        return parse_liberty("library (kit) {\n" + text + "\n}\n").get_group("cell", cell)

    def liberty_cell_text(self, flavour, corner_name, cell):
        blocks = {}
        for path in self.liberty_files(flavour, corner_name):
            block = cell_blocks(path).get(cell)
            if block is not None:
                blocks[path.name] = block
        if not blocks:
            raise KitError(f"cell {cell} is in no kit Liberty of {flavour}/{corner_name}")
        if len(set(blocks.values())) > 1:
            raise KitError(f"cell {cell} differs between kit Liberty files {sorted(blocks)}")
        return next(iter(blocks.values()))

    def liberty_cells(self, flavour, corner_name):
        names = set()
        for path in self.liberty_files(flavour, corner_name):
            names.update(cell_blocks(path))
        return sorted(names)

    def area(self, flavour, cell):
        return lef_area(_read_text(self.lef(flavour)), cell)


@functools.lru_cache(maxsize=64)
def _read_text_cached(path, stamp):
    opener = gzip.open if path.endswith(".gz") else open
    with opener(path, "rt") as handle:
        return handle.read()


def _read_text(path):
    path = Path(path)
    stat = path.stat()
    return _read_text_cached(str(path), (stat.st_mtime_ns, stat.st_size))


@functools.lru_cache(maxsize=8)
def _subckt_blocks_cached(path, stamp):
    return {match.group(1).lower(): match.group(0)
            for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*", _read_text(path))}


def subckt_blocks(path):
    stat = Path(path).stat()
    return _subckt_blocks_cached(str(path), (stat.st_mtime_ns, stat.st_size))


# SWEEP SOURCE

def sweep_source(kit_access, flavour):
    """The inverter of the flavour with the most fins on its output: its name, its fins and the count of inverters."""
    candidates = []
    for name in kit_access.liberty_cells(flavour, "tt"):
        text = kit_access.liberty_cell_text(flavour, "tt", name)
        inputs = re.findall(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{[^{}]*?direction\s*:\s*input", text)
        functions = re.findall(r"\bfunction\s*:\s*\"([^\"]*)\"", text)
        if inputs == ["A"] and len(functions) == 1 and re.sub(r"[\s()]", "", functions[0]) == "!A":
            candidates.append(name)
    if not candidates:
        raise KitError(f"no cell of function !A in the {flavour} kit Liberty")
    fins = {name: output_fins(kit_access.cell_netlist(flavour, name), name, "Y") for name in candidates}
    best = max(candidates, key=lambda name: (fins[name]["n"] + fins[name]["p"], name))
    return best, fins[best], len(candidates)


# NETLIST EXTRACTION

def extract_cell(blocks, cell, source="netlist"):
    if isinstance(blocks, str):
        blocks = {match.group(1).lower(): match.group(0)
                  for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*", blocks)}
    if cell.lower() not in blocks:
        raise KitError(f"cell {cell} is not in {source}")
    chosen = [block for name, block in blocks.items() if name.startswith(f"pm_{cell.lower()}%")]
    chosen.append(blocks[cell.lower()])
    return "\n".join(_device_line(line) for block in chosen for line in block.splitlines()) + "\n"


def _device_line(line):
    if not re.match(r"(?i)^M\S*\s", line):
        return line
    line = "N" + line
    return re.sub(r"(?i)\s+W=\S+", "", line)


def card_fingerprint(text):
    """SHA-256 of a model card's statements, lower case with their blanks collapsed, comments and blank lines left
    out, so that a copy names its corner and a copy with one value changed does not."""
    statements = [" ".join(line.lower().split()) for line in text.splitlines()]
    kept = [statement for statement in statements if statement and not statement.startswith("*")]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()


def subckt_ports(text, cell):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)", text)
    if not match:
        raise KitError(f"no .subckt {cell}")
    return match.group(1).split()


def output_fins(text, cell, output):
    nodes = set()
    for match in re.finditer(rf"(?im)^x\S*\s+(.*?)\s+pm_{re.escape(cell)}%{re.escape(output)}\s*$",
                             _joined(text)):
        nodes.update(node.lower() for node in match.group(1).split())

    # The parasitic subcircuit takes the ground rail as its first port; a device whose source is on a
    # rail is not on the output net.
    if not nodes:
        raise KitError(f"{cell} has no parasitic subcircuit for output {output}")
    nodes -= {"vss", "vdd"}
    fins = {"n": 0, "p": 0}
    for line in _joined(text).splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("NM"):
            continue
        drain, source, model = fields[1].lower(), fields[3].lower(), fields[5].lower()
        nfin = re.search(r"(?i)\bnfin=(\d+)", line)
        if (drain in nodes or source in nodes) and nfin:
            fins["p" if model.startswith("pmos") else "n"] += int(nfin.group(1))
    return fins


def _joined(text):
    return re.sub(r"\n\+", " ", text)


# LIBERTY SCANNING

BRACE = re.compile(r"[{}]")
CELL_HEADER = re.compile(r"(?m)^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{")


@functools.lru_cache(maxsize=32)
def _cell_blocks_cached(path, stamp):
    text = _read_text(path)
    return {match.group(1): cell_block(text, match.group(1), match.start()) for match in CELL_HEADER.finditer(text)}


def cell_blocks(path):
    stat = Path(path).stat()
    return _cell_blocks_cached(str(path), (stat.st_mtime_ns, stat.st_size))


def cell_block(text, cell, start=None):
    if start is None:
        found = re.search(rf"(?m)^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text)
        if not found:
            return None
        start = found.start()
    depth = 0
    for brace in BRACE.finditer(text, text.index("{", start)):
        depth += 1 if brace.group(0) == "{" else -1
        if depth == 0:
            return text[start:brace.end()]
    raise KitError(f"cell {cell} has no closing brace in the kit Liberty")


def header_thresholds(text, source="Liberty"):
    head = text[:CELL_HEADER.search(text).start()] if CELL_HEADER.search(text) else text

    def attribute(name):
        match = re.search(rf"(?m)^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", head)
        if not match:
            raise KitError(f"{source} has no header attribute {name}")
        return float(match.group(1))

    return Thresholds(
        input_rise=attribute("input_threshold_pct_rise"),
        input_fall=attribute("input_threshold_pct_fall"),
        output_rise=attribute("output_threshold_pct_rise"),
        output_fall=attribute("output_threshold_pct_fall"),
        slew_lower_rise=attribute("slew_lower_threshold_pct_rise"),
        slew_lower_fall=attribute("slew_lower_threshold_pct_fall"),
        slew_upper_rise=attribute("slew_upper_threshold_pct_rise"),
        slew_upper_fall=attribute("slew_upper_threshold_pct_fall"),
        slew_derate=attribute("slew_derate_from_library"),
    )


def lef_area(text, cell):
    match = re.search(rf"(?ms)^MACRO\s+{re.escape(cell)}\s*$(.*?)^END\s+{re.escape(cell)}\s*$", text)
    if not match:
        raise KitError(f"cell {cell} has no MACRO in the LEF")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", match.group(1))
    if not size:
        raise KitError(f"MACRO {cell} has no SIZE")
    return round(float(size.group(1)) * float(size.group(2)), 6)
