import dataclasses
import hashlib
import inspect
import json
import sys
from pathlib import Path

from liberty.parser import LibertyParserError

from . import ceff, cell, config, deck, drift, files, kit, liberty, netbench, nets, ngspice, reduce
from . import table, wire

RESULTS = "results"
HASH_DIGITS = 12
CEFF_FIGURES = ("ceff1_ff", "ceff2_ff", "iterations1", "iterations2", "driver_delay_ps", "driver_slew_ps",
                "far_delay_ps", "far_slew_ps", "elmore_ps")


class ResultsError(ValueError):
    pass


# RECORDED RUNS

class Recorder:
    """A runner that keeps the cache key and measuring code of every deck it runs, and the hash of every file the
    decks reach, by file name, with the corner of each one that is a kit card."""

    def __init__(self, runner, card_corners=None):
        self.runner = runner
        self.card_corners = card_corners or {}
        self.keys = set()
        self.measuring_code = {}
        self.files = {}
        self.cards = {}
        self._visited = set()
        self._paths = {}

    def run(self, jobs, stage=None):
        records = self.runner.run(jobs, stage=stage)
        for job, record in zip(jobs, records):
            self.keys.add(record["key"])
            self.measuring_code[job.measure] = ngspice.measurement_hash(job.measure)
            for source, text in deck.walk(job.deck, job.base, visited=self._visited):
                if source != "deck":
                    self._file(source, text)
        return records

    def _file(self, source, text):
        name = Path(source).name
        if self._paths.setdefault(name, source) != source:
            raise ResultsError(f"the decks reach two files named {name}, {self._paths[name]} and {source}")
        self.files[name] = hashlib.sha256(text.encode("utf-8")).hexdigest()
        corner = self.card_corners.get(kit.card_fingerprint(text))
        if corner:
            self.cards[name] = corner


# SETTINGS

def configuration_setting(configuration, kit_access, build):
    """The card, temperature, supply and options of a configuration, with the kit's cells of its flavour."""
    text = config.header_text(configuration)
    digest = hashlib.sha256(text.encode()).hexdigest()[:HASH_DIGITS]
    header = files.replace(Path(build) / "configs" / f"{configuration.name}-{digest}.sp", text)
    corner = dataclasses.replace(kit.corner(configuration.corner), card="", vdd=configuration.vdd,
                                 temp=configuration.temp)
    return netbench.Setting(corner, configuration.flavour, header.resolve(), kit_access.netlist(configuration.flavour),
                            config.option_text(configuration), configuration.edits)


def own_library(setting, build):
    path = netbench.library_path(setting, build)
    if not path.is_file():
        raise ResultsError(f"{path} does not exist; characterise the {setting.flavour} library at "
                           f"{setting.corner.name} first, since the Ceff figures of a result set read it")
    return path


def code_hash():
    """The code that makes a set's figures out of its records, our Ceff figures included, which no cache key
    covers."""
    sources = [inspect.getsource(module) for module in (sys.modules[__name__], netbench, ceff, reduce, table, liberty,
                                                        wire)]
    return hashlib.sha256("\n".join(sources).encode()).hexdigest()


def file_sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# RESULT SETS

def run(runner, kit_access, setting, net_list, build, name, configuration, configuration_sha256):
    """The result set of a setting: every net of the sample from ngspice of the distributed net, with our Ceff
    calculator's figures on our Liberty of the corner beside them."""
    library_path = own_library(setting, build)
    recorder = Recorder(runner, kit_access.card_corners())
    rows = netbench.simulate_nets(recorder, kit_access, setting, net_list, build, playback=False)

    # Our calculator on each net
    thresholds = kit_access.thresholds(setting.flavour, setting.corner.name)
    drivers = cell.driver_setups(kit_access, setting.flavour, setting.corner.name)
    cases = netbench.sta_cases(drivers, net_list, rows)
    sample = {net.name: net for net in net_list.sample}
    try:
        library = liberty.read_library(library_path)
    except (ValueError, LibertyParserError) as error:
        raise ResultsError(f"{library_path} does not read: {error}") from None
    found = []
    for case, row in zip(cases, rows):
        group = netbench.own_cell(library, library_path, case.driver)
        figures = netbench.ceff_figures(group, case, row, sample[row["net"]], net_list, thresholds)
        found.append({
            "net": row["net"], "output_edge": row["output_edge"],
            "driver_delay_ps": row["net_delay_ps"], "driver_slew_ps": row["net_slew_ps"],
            "far_delay_ps": row["far_delay_ps"], "far_slew_ps": row["far_slew_ps"],
            "peak_supply_ma": row["peak_supply_ma"],
            "ceff": figures if "error" in figures else {key: figures[key] for key in CEFF_FIGURES}})

    # What the name covers
    keys = sorted(recorder.keys)
    inputs = {"configuration": configuration_sha256, "files": dict(sorted(recorder.files.items())),
              "osdi": ngspice.file_hash(runner.osdi), "ngspice": ngspice.ngspice_version(),
              "measuring_code": dict(sorted(recorder.measuring_code.items())),
              "liberty": file_sha256(library_path), "set_code": code_hash()}
    return drift.seal({"set": set_name(name, keys, inputs), "name": name, "configuration": configuration,
                       "temp": setting.corner.temp, "corner": setting.corner.name,
                       "cards": dict(sorted(recorder.cards.items())), "inputs": inputs, "keys": keys, "nets": found})


def set_name(name, keys, inputs):
    """NAME-<hash> over the sorted cache keys of the decks, which cover the files they reach, the OSDI binary,
    ngspice and the measuring code, and over the configuration, the Liberty of the Ceff figures and the code that
    makes the set."""
    covered = {"keys": keys, "configuration": inputs["configuration"], "liberty": inputs["liberty"],
               "set_code": inputs["set_code"]}
    digest = hashlib.sha256(json.dumps(covered, sort_keys=True).encode()).hexdigest()
    return f"{name}-{digest[:HASH_DIGITS]}"


def run_configuration(runner, kit_access, configuration, build):
    setting = configuration_setting(configuration, kit_access, build)
    return run(runner, kit_access, setting, nets.read(configuration.nets), build, configuration.name,
               config.to_dict(configuration), configuration.sha256)


def text(document):
    return json.dumps(document, indent=1) + "\n"


def store(document, build):
    """Write a result set under build/results; a stored set of the same name must hold the same figures, and is
    never overwritten."""
    path = Path(build) / RESULTS / f"{document['set']}.json"
    written = text(document)
    if path.exists():
        try:
            stored = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise ResultsError(f"stored result set {path} does not read: {error}") from None
        if stored != written:
            raise ResultsError(f"stored result set {path} holds other figures than this run's set of the same name; "
                               f"it is kept and this run's set is not written")
        return path, False
    return files.replace(path, written), True
