import math
import os
import re
import shlex
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from .. import layout
from ..errors import HoverBusError, failed
from ..files import write_text

TCL = Path(__file__).resolve().parents[1] / "sta"
EXECUTABLE = "sta"

MIN_MAX = ("min", "max")
EDGES = ("rise", "fall")

# OpenSTA marks tri-state transitions as 0Z, Z1 and the like
TRANSITION_EDGE = {"^": "rise", "Z1": "rise", "0Z": "rise", "v": "fall", "Z0": "fall", "1Z": "fall"}
ARC_KIND = {
    "combinational": "combinational",
    "tristate enable": "three_state_enable",
    "tristate disable": "three_state_disable",
}
AXIS_NAMES = ("input_net_transition", "total_output_net_capacitance")

# dcalc.tcl sets the report units to ns and pF, and every figure is read into seconds and farads
TIME = 1e-9
CAPACITANCE = 1e-12
AXIS_UNITS = {"input_net_transition": TIME, "total_output_net_capacitance": CAPACITANCE}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


class StaError(HoverBusError):
    pass


@dataclass(frozen=True)
class Read:
    path: Path
    library: str
    cells: int


@dataclass(frozen=True)
class Lookup:
    table: float
    result: float
    axes: dict
    constant: bool
    scale: float


@dataclass(frozen=True)
class Arc:
    library: str
    cell: str
    sense: str
    kind: str
    from_pin: str
    from_transition: str
    to_pin: str
    to_transition: str
    pvt: tuple
    delay: Lookup
    slew: Lookup

    @property
    def edge(self):
        return TRANSITION_EDGE[self.to_transition]

    @property
    def input_slew(self):
        return self._axis("input_net_transition")

    @property
    def load(self):
        return self._axis("total_output_net_capacitance")

    def _axis(self, name):
        for lookup in (self.delay, self.slew):
            if name in lookup.axes:
                return lookup.axes[name]
        return None


# running OpenSTA

def run(script, env, cwd, library, executable=EXECUTABLE):
    """Run one Tcl script in a fresh OpenSTA on a library, and return the finished run."""
    script = Path(script)
    command = [executable, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)]
    try:
        done = subprocess.run(command, cwd=cwd, env={**os.environ, **env}, capture_output=True, text=True)
    except FileNotFoundError:
        raise StaError(f"{executable} is not on PATH") from None
    if done.returncode != 0:
        how = f"signal {-done.returncode}" if done.returncode < 0 else f"exit {done.returncode}"
        raise _failure(f"{executable} {script.name} on {library} ended with {how}", library, done, env)
    if done.stderr.strip():
        raise _failure(f"{executable} {script.name} on {library} wrote to standard error", library, done, env)
    return done


def complaints(text):
    return [line.strip() for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]


def _failure(problem, library, done, env):
    """One line that quotes OpenSTA's first warning or error, else its first line, and names the whole log."""
    output = done.stderr + "\n" + done.stdout
    first = (complaints(output) or [line.strip() for line in output.splitlines() if line.strip()] or [""])[0]
    name = re.sub(r"[^\w.-]+", "_", str(_shown(Path(library).resolve()))).strip("_")
    log = layout.sta_logs() / f"{Path(done.args[-1]).stem}_{name}.log"
    command = shlex.join([f"{key}={value}" for key, value in env.items()] + done.args)
    write_text(log, f"{command}\nstatus: {done.returncode}\n\nstandard output:\n{done.stdout}\n"
                    f"standard error:\n{done.stderr}")
    quote = f": {first.rstrip('. ')}" if first else ", with no output"
    return StaError(f"{problem}{quote}; whole log: {_shown(log)}")


def _shown(path):
    return path.relative_to(layout.ROOT) if path.is_relative_to(layout.ROOT) else path


# reading check

def read_one(path, executable=EXECUTABLE):
    path = Path(path)
    if not path.is_file():
        raise StaError(f"{path} is missing")
    env = {"HOVER_BUS_LIBERTY": str(path.resolve())}
    with tempfile.TemporaryDirectory(prefix="hover_bus_sta_") as folder:
        done = run(TCL / "read.tcl", env, folder, path, executable)
    if complaints(done.stdout):
        raise _failure(f"OpenSTA complains about {path}", path, done, env)

    found = []
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"hover_bus_read (\d+) (\S+)", line.strip())
        if not match:
            raise StaError(f"{path}: unexpected OpenSTA output {line!r}")
        found.append(Read(path, match.group(2), int(match.group(1))))
    if len(found) != 1:
        raise StaError(f"{path}: OpenSTA reported {len(found)} libraries, expected exactly one")
    if found[0].cells < 1:
        raise StaError(f"{path}: library {found[0].library} holds no cell")
    return found[0]


def read_check(paths, executable=EXECUTABLE):
    paths = list(paths)
    if not paths:
        raise StaError("no Liberty file to read")
    return [read_one(path, executable) for path in paths]


# report_dcalc

class _Lines:
    def __init__(self, text):
        self.lines = [line.rstrip() for line in text.splitlines()]
        self.position = 0

    def skip_blank(self):
        while self.position < len(self.lines) and not self.lines[self.position].strip():
            self.position += 1

    def peek(self):
        self.skip_blank()
        return self.lines[self.position] if self.position < len(self.lines) else None

    def take(self, pattern, what):
        line = self.peek()
        if line is None:
            raise StaError(f"report_dcalc output ends where {what} was expected")
        match = re.fullmatch(pattern, line)
        if not match:
            raise StaError(f"report_dcalc line {self.position + 1}: expected {what}, got {line!r}")
        self.position += 1
        return match


def _number(text, where):
    value = float(text)
    if not math.isfinite(value):
        raise StaError(f"report_dcalc gives {text} for {where}")
    return value


def _lookup(lines, result_name):
    first = lines.peek()
    if first is not None and first.startswith("Table value constant"):
        table = _number(lines.take(rf"Table value constant = ({NUMBER})", "a constant table").group(1), "a constant") * TIME
        axes = {}
        constant = True
    else:
        axes = {}
        for prefix in (r"-------", r"\|"):
            match = lines.take(rf"{prefix}\s+(\w+) = ({NUMBER})", "a table axis")
            name = match.group(1)
            if name not in AXIS_NAMES or name in axes:
                raise StaError(f"report_dcalc line {lines.position}: unexpected table axis {name}")
            axes[name] = _number(match.group(2), name) * AXIS_UNITS[name]
        columns = lines.take(rf"\|((?:\s+{NUMBER})+)", "the table's column index").group(1).split()
        lines.take(r"v\s+-+", "the table's ruling")
        rows = 0
        while re.fullmatch(rf"{NUMBER} \|(?:\s+{NUMBER})+", lines.peek() or ""):
            cells = lines.take(rf"{NUMBER} \|((?:\s+{NUMBER})+)", "a table row").group(1).split()
            if len(cells) != len(columns):
                raise StaError(f"report_dcalc line {lines.position}: row has {len(cells)} values for {len(columns)} columns")
            rows += 1
        if rows == 0:
            raise StaError(f"report_dcalc line {lines.position + 1}: table without rows")
        table = _number(lines.take(rf"Table value = ({NUMBER})", "the table value").group(1), "the table value") * TIME
        constant = False

    # printed only when the library has operating conditions
    scale = 1.0
    if (lines.peek() or "").startswith("PVT scale factor"):
        scale = _number(lines.take(rf"PVT scale factor = ({NUMBER})", "the PVT scale factor").group(1), "the scale")
    result = _number(lines.take(rf"{result_name} = ({NUMBER})", result_name).group(1), result_name) * TIME
    return Lookup(table, result, axes, constant, scale)


def parse_dcalc(text):
    """Every arc of one report_dcalc. A line out of place fails the whole report."""
    lines = _Lines(text)
    arcs = []
    group = None
    while lines.peek() is not None:
        if lines.peek().startswith("Library:"):
            library = lines.take(r"Library: (\S+)", "the library").group(1)
            cell = lines.take(r"Cell: (\S+)", "the cell").group(1)
            sense = lines.take(r"Arc sense: (\S+)", "the arc sense").group(1)
            kind = lines.take(r"Arc type: (.+)", "the arc type").group(1).strip()
            group = (library, cell, sense, ARC_KIND.get(kind, kind))
        if group is None:
            raise StaError(f"report_dcalc line {lines.position + 1}: arc before any library header: {lines.peek()!r}")
        transition = r"(\^|v|[01Z]{2})"
        match = lines.take(rf"(\S+) {transition} -> (\S+) {transition}", "an arc")
        pvt = None
        if (lines.peek() or "").startswith("P = "):
            found = lines.take(rf"P = ({NUMBER}) V = ({NUMBER}) T = ({NUMBER})", "the operating point")
            pvt = tuple(_number(value, "the operating point") for value in found.groups())
        delay = _lookup(lines, "Delay")
        slew = _lookup(lines, "Slew")
        if (lines.peek() or "").startswith("Driver waveform slew"):
            lines.take(rf"Driver waveform slew = ({NUMBER})", "the driver waveform slew")
        lines.take(r"\.{10,}", "the arc separator")
        for name in AXIS_NAMES:
            if name in delay.axes and name in slew.axes and delay.axes[name] != slew.axes[name]:
                raise StaError(f"report_dcalc gives two values of {name} for one arc")
        from_pin, from_transition, to_pin, to_transition = match.groups()
        if to_transition not in TRANSITION_EDGE:
            raise StaError(f"report_dcalc: unknown transition {to_transition!r} of {to_pin}")
        arcs.append(Arc(*group, from_pin, from_transition, to_pin, to_transition, pvt, delay, slew))
    if not arcs:
        raise StaError("report_dcalc printed no arc")
    return arcs


def report_dcalc_text(liberty, verilog, top, from_pin, to_pin, input_slew, load, min_max="max",
                      executable=EXECUTABLE):
    """report_dcalc between two pins of a design, with every input port ramped and every output loaded."""
    if min_max not in MIN_MAX:
        raise StaError(f"min_max must be one of {MIN_MAX}, got {min_max!r}")
    for path in (liberty, verilog):
        if not Path(path).is_file():
            raise StaError(f"{path} is missing")
    env = {
        "HOVER_BUS_LIBERTY": str(Path(liberty).resolve()),
        "HOVER_BUS_VERILOG": str(Path(verilog).resolve()),
        "HOVER_BUS_TOP": top,
        "HOVER_BUS_FROM": from_pin,
        "HOVER_BUS_TO": to_pin,
        "HOVER_BUS_SLEW": repr(float(input_slew) / TIME),
        "HOVER_BUS_LOAD": repr(float(load) / CAPACITANCE),
        "HOVER_BUS_MIN_MAX": min_max,
    }
    with tempfile.TemporaryDirectory(prefix="hover_bus_sta_") as folder:
        done = run(TCL / "dcalc.tcl", env, folder, liberty, executable)
    if complaints(done.stdout):
        raise _failure(f"OpenSTA complains during report_dcalc on {liberty}", liberty, done, env)
    lines = done.stdout.splitlines()
    if lines.count("hover_bus_dcalc begin") != 1 or lines.count("hover_bus_dcalc end") != 1:
        raise _failure(f"report_dcalc on {liberty} did not run to its end", liberty, done, env)
    start, end = lines.index("hover_bus_dcalc begin"), lines.index("hover_bus_dcalc end")
    if any(line.strip() for line in lines[:start] + lines[end + 1:]):
        raise _failure(f"unexpected OpenSTA output around report_dcalc on {liberty}", liberty, done, env)
    return "\n".join(lines[start + 1:end])


def report_dcalc(liberty, verilog, top, from_pin, to_pin, input_slew, load, min_max="max",
                 executable=EXECUTABLE):
    return parse_dcalc(report_dcalc_text(liberty, verilog, top, from_pin, to_pin, input_slew, load, min_max,
                                         executable))


def pick(arcs, edge, kind=None):
    if edge not in EDGES:
        raise StaError(f"edge must be one of {EDGES}, got {edge!r}")
    chosen = [arc for arc in arcs if arc.edge == edge and kind in (None, arc.kind)]
    if len(chosen) != 1:
        listed = ", ".join(f"{arc.kind} {arc.from_transition}->{arc.to_transition}" for arc in arcs)
        raise StaError(f"{len(chosen)} arcs match {edge} {kind or ''} among: {listed}")
    return chosen[0]


def dcalc(liberty, cell, from_pin, to_pin, input_slew, load, edge, kind=None, min_max="max",
          executable=EXECUTABLE):
    """The arc from_pin to to_pin that ends on edge, in a design of one instance of the cell."""
    for name in (cell, from_pin, to_pin):
        if not NAME.match(name):
            raise StaError(f"{name!r} is not a plain Verilog name")
    if from_pin == to_pin:
        raise StaError(f"from and to are both {from_pin}")
    netlist = "\n".join([
        "module dcalc (source, sink);",
        "  input source;",
        "  output sink;",
        f"  {cell} u1 (.{from_pin}(source), .{to_pin}(sink));",
        "endmodule",
        "",
    ])
    with tempfile.TemporaryDirectory(prefix="hover_bus_dcalc_") as folder:
        verilog = Path(folder) / "dcalc.v"
        verilog.write_text(netlist)
        arcs = report_dcalc(liberty, verilog, "dcalc", f"u1/{from_pin}", f"u1/{to_pin}", input_slew, load,
                            min_max, executable)
    return pick(arcs, edge, kind)


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    try:
        for read in read_check(paths):
            print(f"{read.path}: {read.library}, {read.cells} cells")
    except HoverBusError as problem:
        return failed(problem)
    return 0


if __name__ == "__main__":
    sys.exit(main())
