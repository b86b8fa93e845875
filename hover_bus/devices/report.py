from .. import cells as cellmod
from .. import kit as kitmod
from .. import layout
from . import evaluate, models


COLUMNS = ("device", "drain", "model", "bin", "L (um)", "W (um)", "nf", "Leff (um)", "Weff (um)",
           "vth0 (V)", "u0 (m2/Vs)", "vsat (m/s)", "CGSO (F/m)", "CGDO (F/m)", "CGBO (F/m)")


def devices(kit, short, corner_name):
    """Every transistor of a cell's extracted netlist, evaluated at a locked corner."""
    cell = cellmod.cell(kit, short)
    corner = kitmod.corner(kit, corner_name)
    netlist = layout.extracted(cell.name)
    if not netlist.is_file():
        raise evaluate.EvaluationError(f"{netlist} is missing; make extract writes it")
    section = models.section(corner.process)
    return cell, corner, [evaluate.evaluate(section, transistor)
                          for transistor in evaluate.transistors(netlist, cell.name)]


def _overlap(device, name):
    value, given = device.given[name]
    return f"{value:.5e} {'given' if given else 'default'}"


def rows(found):
    result = []
    for device in found:
        values = device.values
        result.append((
            device.transistor.name, device.transistor.drain, device.wrapper, device.card,
            f"{device.length * 1e6:.4g}", f"{device.width * device.fingers * 1e6:.4g}", f"{device.fingers:g}",
            f"{device.leff * 1e6:.5f}", f"{device.weff * 1e6:.5f}",
            f"{values['vth0']:.5f}", f"{values['u0']:.5e}", f"{values['vsat']:.5e}",
            _overlap(device, "cgso"), _overlap(device, "cgdo"), _overlap(device, "cgbo"),
        ))
    return result


def table(kit, short, corner_name):
    cell, corner, found = devices(kit, short, corner_name)
    body = rows(found)
    widths = [max(len(column), *(len(row[index]) for row in body)) for index, column in enumerate(COLUMNS)]
    lines = [f"{cell.name} at {corner.name} (section {corner.process}, scale {models.section(corner.process).scale:g} m)"]
    lines.append("  ".join(column.ljust(width) for column, width in zip(COLUMNS, widths)).rstrip())
    for row in body:
        lines.append("  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip())
    lines.append("L and W are drawn, after scale; W is the total over fingers, and Weff is per finger. "
                 "vth0, u0 and vsat are binned at Leff and Weff, and the instance's delvto is not added to vth0.")
    return "\n".join(lines)
