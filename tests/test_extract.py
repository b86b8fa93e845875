import os
import shutil
import sys

import pytest

from hover_bus import extract, layout
from hover_bus.errors import PREFIX

KIT = "hd"
NAMES = ("sky130_fd_sc_hd__ebufn_1", "sky130_fd_sc_hd__einvp_2")
PORTS = {"sky130_fd_sc_hd__ebufn_1": "A TE_B VGND VNB VPB VPWR Z", "sky130_fd_sc_hd__einvp_2": "A TE VGND VNB VPB VPWR Z"}


def netlist(name, body="m1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"):
    return f"* {name}, extracted by Magic\n.subckt {name} {PORTS[name]}\n{body}\n.ends {name}\n"


# a project root of its own, so that no fake or real run reaches the real build folder
@pytest.fixture
def root(tmp_path, monkeypatch):
    root = tmp_path / "root"
    shutil.copytree(layout.SIGNOFF, root / "signoff")
    monkeypatch.setattr(layout, "ROOT", root)
    monkeypatch.setattr(layout, "SIGNOFF", root / "signoff")
    monkeypatch.setattr(layout, "BUILD", root / "build")
    monkeypatch.setattr(layout, "EXTRACTED", root / "build" / "extracted")
    layout.EXTRACTED.mkdir(parents=True)
    for name in NAMES:
        layout.extracted(name).write_text(netlist(name))
    return root


def contents():
    return {path.name: path.read_bytes() for path in sorted(layout.EXTRACTED.iterdir())}


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """Put a signoff first on PATH whose extract runs `body` and records its arguments."""
    folder = tmp_path / "bin"
    folder.mkdir()
    calls = tmp_path / "calls"

    def make(body):
        script = folder / "signoff"
        script.write_text("\n".join([
            f"#!{sys.executable}",
            "import pathlib, sys",
            "arguments = sys.argv[1:]",
            f"with open({str(calls)!r}, 'a') as calls:",
            "    print(' '.join(arguments), file=calls)",
            "target = pathlib.Path(arguments[arguments.index('--to') + 1] if '--to' in arguments else 'build/extracted')",
            "cells = [word for word in arguments[2:] if word.startswith('sky130')]",
            body,
            "",
        ]))
        script.chmod(0o755)
        monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
        return calls

    return make


CLEARS_AND_FAILS = """
for old in target.iterdir():
    old.unlink()
print('FAIL  sky130_fd_sc_hd__ebufn_1: the fake layout does not match the schematic')
sys.exit(1)
"""

WRITES_NOTHING = """
for cell in cells:
    print(f'wrote {target}/{cell}.spice')
"""

WRITES_NO_SUBCKT = """
target.mkdir(parents=True, exist_ok=True)
for cell in cells:
    (target / f'{cell}.spice').write_text(f'* {cell}, extracted by Magic\\n')
"""

WRITES_ONE = """
target.mkdir(parents=True, exist_ok=True)
(target / f'{cells[0]}.spice').write_text(f'* {cells[0]}, extracted by Magic\\n.subckt {cells[0]} A Z\\n.ends\\n')
"""

WRITES_ALL = """
target.mkdir(parents=True, exist_ok=True)
for cell in cells:
    (target / f'{cell}.spice').write_text(f'* {cell}, extracted by Magic\\n.subckt {cell} A Z\\nr1 A Z 1\\n.ends\\n')
"""


# a failed run keeps the netlists in place

def test_failed_run_keeps_netlists(root, fake):
    fake(CLEARS_AND_FAILS)
    before = contents()
    with pytest.raises(extract.ExtractError, match="the fake layout does not match the schematic"):
        extract.extract(KIT, force=True)
    assert contents() == before


@pytest.mark.parametrize("body, problem", [
    (WRITES_NOTHING, "wrote no netlist for sky130_fd_sc_hd__ebufn_1"),
    (WRITES_NO_SUBCKT, "has no .subckt sky130_fd_sc_hd__ebufn_1"),
    (WRITES_ONE, "wrote no netlist for sky130_fd_sc_hd__einvp_2"),
], ids=["nothing", "no subckt", "one of two"])
def test_run_without_good_netlists_fails(root, fake, body, problem):
    fake(body)
    before = contents()
    with pytest.raises(extract.ExtractError, match=problem):
        extract.extract(KIT, force=True)
    assert contents() == before


def test_good_run_replaces_netlists(root, fake):
    calls = fake(WRITES_ALL)
    written = extract.extract(KIT, force=True)
    assert written == [layout.extracted(name) for name in NAMES]
    assert all("r1 A Z 1" in path.read_text() for path in written)
    assert sorted(path.name for path in layout.BUILD.iterdir()) == ["extract", "extracted"]
    (call,) = calls.read_text().splitlines()
    assert call.startswith("extract signoff/hd.toml --to ")
    assert call.endswith(" ".join(NAMES))


# without force only missing netlists are extracted

def test_netlists_in_place_are_kept(root, fake):
    calls = fake(CLEARS_AND_FAILS)
    assert extract.extract(KIT) == []
    assert not calls.exists()


def test_only_missing_netlist_is_extracted(root, fake):
    calls = fake(WRITES_ALL)
    layout.extracted(NAMES[1]).unlink()
    before = contents()
    assert extract.extract(KIT) == [layout.extracted(NAMES[1])]
    (call,) = calls.read_text().splitlines()
    assert call.split()[-1] == NAMES[1] and NAMES[0] not in call
    assert contents()[f"{NAMES[0]}.spice"] == before[f"{NAMES[0]}.spice"]


# signoff is not run without a kit

@pytest.mark.parametrize("value, problem", [("", "PDK_ROOT is not set"), (None, "holds no sky130A")])
def test_bad_pdk_root_stops_before_signoff(root, fake, monkeypatch, tmp_path, value, problem):
    calls = fake(CLEARS_AND_FAILS)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path) if value is None else value)
    before = contents()
    with pytest.raises(extract.ExtractError, match=problem) as caught:
        extract.extract(KIT, force=True)
    assert "\n" not in str(caught.value)
    assert not calls.exists()
    assert contents() == before


def test_unknown_kit(root):
    with pytest.raises(extract.HoverBusError, match="unknown kit 'nokit'"):
        extract.extract("nokit")


def test_missing_signoff(root, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(extract.ExtractError, match="signoff is not on PATH"):
        extract.extract(KIT, force=True)


def test_main_prints_one_line(root, fake, monkeypatch, capsys):
    calls = fake(CLEARS_AND_FAILS)
    monkeypatch.setenv("PDK_ROOT", "")
    assert extract.main(["--kit", KIT, "--force"]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert error == [f"{PREFIX}PDK_ROOT is not set; signoff extract needs the kit's netlists"]
    assert not calls.exists()


# the machine's signoff

@pytest.mark.signoff
def test_signoff_writes_both_netlists(root):
    before = contents()
    assert extract.extract(KIT, force=True) == [layout.extracted(name) for name in NAMES]
    for name in NAMES:
        text = layout.extracted(name).read_text()
        assert f".subckt {name} {PORTS[name]}\n" in text
        assert text != before[f"{name}.spice"].decode()
