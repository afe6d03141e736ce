# =============================================================================
# tests/casefiles.py
# Expected figures written into the test cases
# =============================================================================

from pathlib import Path

CASES = Path(__file__).parent / "cases"


def read_expect(name):
    """{key: value} of the '# expect key=value ...' lines of a case file."""
    expect = {}
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("# expect "):
            for item in line[len("# expect "):].split():
                key, _, value = item.partition("=")
                expect[key] = value
    assert expect, f"{name} has no expectation"
    return expect
