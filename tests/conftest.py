import os
import sys
import re

import pytest

KNOWN_MISSES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "known_misses.md")
ROW = re.compile(r"^\|\s*`(tests/[^`]+::[^`]+)`\s*\|(.+)\|$")


def known_misses():
    """Node ids and reasons from the table in known_misses.md."""
    misses = {}
    with open(KNOWN_MISSES, encoding="utf-8") as text:
        for line in text:
            match = ROW.match(line.strip())
            if match:
                misses[match.group(1)] = match.group(2).strip()
    return misses


# A listed miss must still fail (strict), so that one that starts to pass is
# reported and taken off the list. Only a failed assertion counts as the miss,
# so that a case that crashes or cannot run is reported as an error. A listed name that no longer exists in a
# collected file is an error, so that a renamed case cannot drop out unseen.
def pytest_collection_modifyitems(config, items):
    misses = known_misses()
    collected = {item.nodeid for item in items}
    files = {nodeid.split("::")[0] for nodeid in collected}
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(strict=True, raises=AssertionError,
                                               reason="known miss: " + misses[item.nodeid]))
    lost = [nodeid for nodeid in misses if nodeid.split("::")[0] in files and nodeid not in collected
            and not any(arg.count("::") for arg in config.args)]
    if lost:
        raise pytest.UsageError("known_misses.md lists tests that do not exist: " + ", ".join(sorted(lost)))


# The router's random channels are figures as well as cases, so make test prints them.
def pytest_terminal_summary(terminalreporter):
    router_tests = sys.modules.get("test_router")
    figures = getattr(router_tests, "RANDOM_FIGURES", None)
    if not figures:
        return
    ratios = {index: tracks / density for index, (tracks, density, _) in figures.items()}
    grown = sum(1 for _, _, added in figures.values() if added)
    over = [f"{index} ({figures[index][0]} tracks for {figures[index][1]})"
            for index, ratio in sorted(ratios.items()) if ratio > router_tests.RATIO_LIMIT]
    terminalreporter.write_line(
        f"router: {len(figures)} of {router_tests.RANDOM_COUNT} random channels routed "
        f"({grown} with an added column), tracks over density mean {sum(ratios.values()) / len(ratios):.3f}, "
        f"largest {max(ratios.values()):.3f}, over {router_tests.RATIO_LIMIT}: {', '.join(over) or 'none'}")
