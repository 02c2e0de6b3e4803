# Own test cases listed as open in signoff/pending run as expected failures, so that a
# known miss stays in without failing CI; a listed case that passes fails, so its row goes.
from pathlib import Path

import pytest

PENDING = Path(__file__).parents[1] / "signoff" / "pending"


def listed_cases():
    rows = {}
    for line in PENDING.read_text().splitlines():
        words = line.split(None, 1)
        if words and words[0].startswith("tests:case:"):
            rows[words[0].removeprefix("tests:case:")] = words[1] if len(words) > 1 else ""
    return rows


def pytest_collection_modifyitems(config, items):
    rows = listed_cases()
    seen = set()
    for item in items:
        for name in (item.nodeid, item.name):
            if name in rows:
                item.add_marker(pytest.mark.xfail(reason=rows[name], strict=True))
                seen.add(name)
    files = {item.nodeid.split("::")[0] for item in items}
    missing = {name for name in set(rows) - seen if name.split("::")[0] in files}
    if missing:
        raise pytest.UsageError(f"signoff/pending lists test cases that do not exist: {', '.join(sorted(missing))}")
