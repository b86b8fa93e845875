import os
import subprocess
import sys
import tempfile
from pathlib import Path

from . import arguments
from . import cells as cellmod
from . import kit as kitmod
from . import layout
from .errors import HoverBusError, failed


class ExtractError(HoverBusError):
    pass


def extract(kit, names=None, force=False):
    """Extract the netlists of full cell names into build/extracted and return the paths written.

    Without force a netlist already in place is kept. A failure leaves build/extracted as it was."""
    kitmod.kit_info(kit)
    if names is None:
        names = [cellmod.cell(kit, short).name for short in cellmod.DEFAULT_CELLS]
    names = list(dict.fromkeys(names))
    if not names:
        raise ExtractError("no cell to extract")
    config = layout.signoff_config(kit)
    if not config.is_file():
        raise ExtractError(f"{config} is missing")
    try:
        kitmod.pdk_root()
    except kitmod.KitError as problem:
        raise ExtractError(f"{problem}; signoff extract needs the kit's netlists") from None

    wanted = [name for name in names if force or not layout.extracted(name).is_file()]
    if not wanted:
        return []

    # signoff extract deletes each CELL.spice in its --to folder before it tries the cell, so it writes
    # into an empty folder beside build/extracted and the netlists are moved in once all of them are good
    layout.EXTRACTED.mkdir(parents=True, exist_ok=True)
    logs = layout.extract_logs(kit)
    logs.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix=f"{layout.EXTRACTED.name}.", dir=layout.EXTRACTED.parent) as folder:
        folder = Path(folder)
        command = ["signoff", "extract", str(config.relative_to(layout.ROOT)), "--to", str(folder),
                   "--out", str(logs), *wanted]
        print("extract:", " ".join(command), file=sys.stderr)
        try:
            done = subprocess.run(command, cwd=layout.ROOT, capture_output=True, text=True)
        except FileNotFoundError:
            raise ExtractError("signoff is not on PATH") from None
        said = f"{done.stdout}{done.stderr}".rstrip()
        if done.returncode != 0:
            raise ExtractError(f"signoff extract failed (exit {done.returncode}):\n{said}")

        for name in wanted:
            netlist = folder / f"{name}.spice"
            if not netlist.is_file():
                raise ExtractError(f"signoff extract wrote no netlist for {name}:\n{said}")
            try:
                kitmod.subckt_ports(netlist, name)
            except kitmod.KitError:
                raise ExtractError(f"the netlist that signoff extract wrote for {name} has no .subckt {name}") from None

        # a layout made by signoff comes with its GDS
        written = []
        for name in wanted:
            target = layout.extracted(name)
            gds = folder / f"{name}.gds"
            if gds.is_file():
                os.replace(gds, target.with_suffix(".gds"))
            os.replace(folder / f"{name}.spice", target)
            written.append(target)
    return written


def shown(path):
    return path.relative_to(layout.ROOT) if path.is_relative_to(layout.ROOT) else path


def main(argv=None):
    parser = arguments.Parser(prog="python -m hover_bus.extract")
    arguments.add_kit(parser)
    parser.add_argument("--force", action="store_true", help="extract again the netlists already in place")
    parser.add_argument("cells", nargs="*", help="full cell names (default: the default cells of the kit)")
    options = parser.parse_args(argv)
    try:
        arguments.built(options.kit)
        written = extract(options.kit, options.cells or None, options.force)
    except HoverBusError as problem:
        return failed(problem)
    for path in written:
        print(f"wrote {shown(path)}")
    if not written:
        print(f"netlists in place under {shown(layout.EXTRACTED)}; --force extracts them again")
    return 0


if __name__ == "__main__":
    sys.exit(main())
