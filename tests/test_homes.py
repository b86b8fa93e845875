import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[1] / "hover_bus"
TESTS = Path(__file__).resolve().parent


def sources(*folders):
    for folder in folders:
        yield from sorted(folder.rglob("*.py"))


def test_liberty_is_parsed_in_one_module():
    found = [path.name for path in sources(PACKAGE, TESTS)
             if path.name != "test_homes.py" and "parse_liberty" in path.read_text()]
    assert found == ["liberty_text.py"]


def test_build_layout_is_spelt_out_in_one_module():
    pattern = re.compile(r"""["'/]\s*"?(build|extracted|char|cache|runs|left_out)["/]""")
    found = []
    for path in sources(PACKAGE):
        if path.name == "layout.py":
            continue
        for number, line in enumerate(path.read_text().splitlines(), 1):
            code = line.split("#")[0]
            if re.search(r'(ROOT|BUILD)\s*/\s*"', code) or re.search(r'"build/', code):
                found.append(f"{path.name}:{number}: {line.strip()}")
    assert not found, found


def test_bound_is_not_a_constant_of_the_package():
    found = [f"{path.name}:{number}" for path in sources(PACKAGE)
             for number, line in enumerate(path.read_text().splitlines(), 1)
             if re.search(r"\b(ARC_ERROR|5% or 2 ps)", line)]
    assert not found, found
