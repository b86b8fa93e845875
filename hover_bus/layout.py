from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SIGNOFF = ROOT / "signoff"
GRIDS = ROOT / "tests/cases/grids"
MODEL_CASES = ROOT / "tests/cases/models"
BUS_CASES = ROOT / "tests/cases/bus"

CACHE = BUILD / "cache"
RUNS = BUILD / "runs"
EXTRACTED = BUILD / "extracted"


def extracted(cell):
    return EXTRACTED / f"{cell}.spice"


def extract_logs(kit):
    return BUILD / "extract" / kit


def grid(kit, corner, short):
    return GRIDS / kit / corner / f"{short}.json"


def char_dir(kit):
    return BUILD / "char" / kit


def result(kit, corner, short):
    return char_dir(kit) / corner / f"{short}.json"


def summary(kit):
    return char_dir(kit) / "summary.json"


def unseen(kit):
    return char_dir(kit) / "unseen.json"


def z_computed(kit):
    return char_dir(kit) / "z_computed.json"


def equivalence(kit):
    return char_dir(kit) / "equivalence.json"


def playback(kit):
    return BUILD / "devices" / kit / "playback.json"


def showmod(kit):
    return BUILD / "devices" / kit / "showmod.json"


def overlap(kit):
    return BUILD / "devices" / kit / "overlap.json"


def bus_dir(kit):
    return BUILD / "bus" / kit


def bus_result(kit, case):
    return bus_dir(kit) / f"{case}.json"


def library_dir(kit):
    return BUILD / "lib" / kit


def library(kit, corner, variant):
    return library_dir(kit) / variant / f"{corner}.lib"


def bus_models(kit, corner, folder=None):
    return Path(folder or library_dir(kit)) / f"{corner}.bus.json"


def left_out(kit, corner):
    return library_dir(kit) / "left_out" / f"{corner}.lib"


def sta_logs():
    return BUILD / "sta"


def limits(kit):
    return SIGNOFF / f"{kit}.limits.toml"


def signoff_config(kit):
    return SIGNOFF / f"{kit}.toml"


def pending():
    return SIGNOFF / "pending"
