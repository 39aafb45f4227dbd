from pathlib import Path

import pytest

from urban_pi import pending

PENDING = Path(__file__).parent.parent / "signoff" / "pending"
MISS = "miss:"


def listed_misses(path=PENDING):
    """Test ids of the miss rows of the pending list, with their reasons."""
    return {key[len(MISS):]: reason for key, reason in pending.read_pending(path) if key.startswith(MISS)}


def pytest_collection_modifyitems(config, items):
    # A listed miss stays in the suite and must keep failing: strict, so that a repair shows as a pass to act on.
    try:
        misses = listed_misses()
    except pending.PendingError as error:
        raise pytest.UsageError(f"the pending list does not read: {error}") from None
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=f"listed miss: {misses[item.nodeid]}", strict=True))
