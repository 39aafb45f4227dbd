import copy
import json
import sys
from pathlib import Path

from urban_pi import drift, files, results

FOLDER = Path(__file__).resolve().parent
NET = "NAND2xp33.A.Y.B=1.rise.thin.100"
QUANTITY = "far_delay_ps"

# Each candidate moves one value of the reference by this share of its threshold
MOVES = {"up": 1.001, "down": -1.001, "short": 0.999}


def reference_set(path):
    """The committed reference, checked against its digest. A reference stored before result sets carried a digest
    is sealed here with the figures it holds."""
    try:
        document = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise drift.DriftError(f"result set {path} does not read: {error}") from None
    if isinstance(document, dict) and "digest" not in document:
        document = drift.seal(document)
        drift.check_set(document, f"result set {path}")
        return document
    return drift.load_set(path)


def derive(reference, thresholds):
    """The candidates of the drift bench, each the reference with one net's value moved."""
    digest = reference["set"].rpartition("-")[2]
    for kind, share in MOVES.items():
        document = copy.deepcopy(reference)
        (row,) = [row for row in document["nets"] if row["net"] == NET]
        row[QUANTITY] *= 1.0 + share * thresholds[QUANTITY] / 100.0
        document["name"] = kind
        document["set"] = f"{kind}-{digest}"
        document["configuration"] = {
            "generated_by": "tests/cases/drift/derive.py", "derived_from": reference["set"],
            "moved": {"net": NET, "quantity": QUANTITY, "share_of_threshold": share}}
        yield drift.seal(document)


def main(folder=FOLDER, thresholds_path=drift.THRESHOLDS):
    (path,) = sorted(Path(folder).glob("reference-*.json"))
    reference = reference_set(path)
    written = [files.replace(path, results.text(reference))]
    written += [files.replace(Path(folder) / f"{document['set']}.json", results.text(document))
                for document in derive(reference, drift.read_thresholds(thresholds_path))]
    for path in written:
        print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
