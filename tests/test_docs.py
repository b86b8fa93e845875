import argparse
import re
from pathlib import Path

import pytest

from hover_bus import cli

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()
MANUAL = ROOT / "doc" / "method.rst"


def options(parser):
    found = set()
    for action in parser._actions:
        if isinstance(action, argparse._SubParsersAction):
            for sub in action.choices.values():
                found |= options(sub)
        found |= {option for option in action.option_strings if option.startswith("--") and option != "--help"}
    return found


def test_readme_reference_names_every_option():
    reference = README[README.index("## Reference"):]
    missing = sorted(option for option in options(cli.build_parser()) if f"`{option}" not in reference and f" {option}" not in reference)
    assert not missing, missing


def test_readme_says_what_pdk_root_and_python_must_be():
    assert re.search(r"`PDK_ROOT` must be set to the folder that holds the open_pdks install of `sky130A`", README)
    assert "Python 3.11 or later" in README


def manual_sections():
    lines = MANUAL.read_text().splitlines()
    return {line.strip() for line, under in zip(lines, lines[1:]) if line.strip() and re.fullmatch(r"([-=~])\1+", under.strip())}


def citations():
    sources = [ROOT / "README.md", *sorted((ROOT / "doc").rglob("*.rst")), *sorted((ROOT / "doc").rglob("*.md"))]
    for path in sources:
        text = " ".join(path.read_text().split())
        for match in re.finditer(r"Method manual, (?:its )?sections? ([A-Z][\w\- ]*?)(?: and ([A-Z][\w\- ]*?))?(?=[,.)])", text):
            for name in match.groups():
                if name:
                    yield path.name, name


def test_manual_citations_name_existing_sections():
    sections = manual_sections()
    assert "Unseen-point check" in sections and "Disable arc" in sections
    cited = list(citations())
    assert cited
    wrong = [(name, section) for name, section in cited if section not in sections]
    assert not wrong, wrong


def test_design_review_cites_only_documents_in_the_repository():
    text = (ROOT / "doc" / "design_review.rst").read_text()
    assert not re.search(r"architecture", text, re.I)
