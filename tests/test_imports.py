import ast
from pathlib import Path

import pytest

import hover_bus

PACKAGE = Path(hover_bus.__file__).resolve().parent


def module_name(path, root=PACKAGE):
    parts = path.relative_to(root.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def is_package(path):
    return path.name == "__init__.py"


def imported(path, known, root=PACKAGE):
    """Modules of the package that one file imports, at its top or inside a function."""
    name = module_name(path, root)
    here = name if is_package(path) else name.rsplit(".", 1)[0]
    found = set()

    def add(target):
        if target in known:
            found.add(target)

    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            for alias in node.names:
                add(alias.name)
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                base = here.split(".")
                base = base[:len(base) - node.level + 1]
                if not base:
                    raise AssertionError(f"{path}: relative import above the package")
                source = ".".join(base + ([node.module] if node.module else []))
            else:
                source = node.module
            add(source)
            for alias in node.names:
                add(f"{source}.{alias.name}")
    found.discard(name)
    return found


def graph(root=PACKAGE):
    files = sorted(root.rglob("*.py"))
    known = {module_name(path, root): path for path in files}
    edges = {}
    for name, path in known.items():
        targets = imported(path, known, root)
        # importing a module runs the __init__ of every package above it
        for target in list(targets):
            parts = target.split(".")
            targets |= {".".join(parts[:count]) for count in range(1, len(parts)) if ".".join(parts[:count]) in known}
        targets.discard(name)
        edges[name] = targets
    return edges


def cycle(edges):
    """One import cycle as a list of modules, or None."""
    state = {}
    trail = []

    def visit(name):
        state[name] = "open"
        trail.append(name)
        for target in sorted(edges[name]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        state[name] = "done"
        trail.pop()
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def test_hover_bus_imports_form_no_cycle():
    edges = graph()
    assert "hover_bus.liberty" in edges and "hover_bus.checks.shift" in edges
    assert "hover_bus.kit" in edges["hover_bus.cells"]
    found = cycle(edges)
    assert found is None, "import cycle: " + " -> ".join(found)


def write(root, files):
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


def test_function_local_and_nested_imports_close_a_cycle(tmp_path):
    package = tmp_path / "bus"
    write(package, {
        "__init__.py": "",
        "first.py": "from . import second\n",
        "second.py": "from .deeper import third\n",
        "deeper/__init__.py": "",
        "deeper/third.py": "def late():\n    from .. import first\n",
    })
    edges = graph(package)
    assert edges["bus.deeper.third"] == {"bus", "bus.first"}
    found = cycle(edges)
    assert found[0] == found[-1] and sorted(found[1:]) == ["bus.deeper.third", "bus.first", "bus.second"]


def test_package_init_import_closes_a_cycle(tmp_path):
    package = tmp_path / "bus"
    write(package, {
        "__init__.py": "",
        "first.py": "import bus.deeper.third\n",
        "deeper/__init__.py": "from ..first import something\n",
        "deeper/third.py": "",
    })
    found = cycle(graph(package))
    assert found[0] == found[-1] and sorted(found[1:]) == ["bus.deeper", "bus.first"]


def test_one_way_imports_form_no_cycle(tmp_path):
    package = tmp_path / "bus"
    write(package, {
        "__init__.py": "",
        "first.py": "from . import second\nfrom .second import name\n",
        "second.py": "import json\nfrom . import third\n",
        "third.py": "",
    })
    edges = graph(package)
    assert edges["bus.first"] == {"bus", "bus.second"}
    assert cycle(edges) is None


def test_garbled_module_fails(tmp_path):
    package = tmp_path / "bus"
    write(package, {"__init__.py": "", "first.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        graph(package)


# imports that are not used

def unused_imports(path):
    """Names that a module's plain import lines bring in and it never uses. A from-import can be a re-export
    (characterise.write_json), so it is not judged."""
    tree = ast.parse(path.read_text(), str(path))
    used = {node.id for node in ast.walk(tree) if isinstance(node, ast.Name)}
    brought = [alias.asname or alias.name.split(".")[0]
               for node in tree.body if isinstance(node, ast.Import) for alias in node.names]
    return [name for name in brought if name not in used]


def test_every_module_uses_its_imports():
    found = {module_name(path): unused_imports(path) for path in sorted(PACKAGE.rglob("*.py"))}
    assert {name: names for name, names in found.items() if names} == {}


def test_unused_import_is_found(tmp_path):
    write(tmp_path, {"first.py": "import math\nimport os.path\nimport re as pattern\n\nos.path.join(pattern.escape('x'))\n"})
    assert unused_imports(tmp_path / "first.py") == ["math"]


def test_combined_models_are_named_in_kit_alone():
    found = [module_name(path) for path in sorted(PACKAGE.rglob("*.py")) if "sky130.lib.spice" in path.read_text()]
    assert found == ["hover_bus.kit"]
