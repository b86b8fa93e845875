import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def makefile_rules():
    """{target: (prerequisites, recipe lines)} of the project's Makefile."""
    rules, target = {}, None
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line.startswith("\t") and target:
            rules[target][1].append(line.strip())
        elif re.match(r"[\w-]+:", line):
            target, _, needs = line.partition(":")
            rules[target] = (needs.split(), [])
    return rules
