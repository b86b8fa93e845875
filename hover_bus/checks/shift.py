import numpy as np

from .unseen import read_tables
from ..errors import HoverBusError


class ShiftError(HoverBusError):
    pass


def compare(delivered_path, raw_path):
    """The delivered and raw libraries must differ only by the Z index shift of each edge."""
    delivered = read_tables(delivered_path)
    raw = read_tables(raw_path)
    if set(delivered) != set(raw):
        raise ShiftError(f"cells differ: {sorted(set(delivered) ^ set(raw))}")
    compared = 0
    for cell, ours in delivered.items():
        other = raw[cell]
        for name in ("rise_capacitance", "fall_capacitance"):
            if ours[name] != other[name]:
                raise ShiftError(f"{cell}: Z {name} differs ({ours[name]} and {other[name]})")
        if set(ours["tables"]) != set(other["tables"]):
            raise ShiftError(f"{cell}: tables differ: {sorted(set(ours['tables']) ^ set(other['tables']))}")
        for key, table in ours["tables"].items():
            base = other["tables"][key]
            edge = "rise" if "rise" in key[2] else "fall"
            shift = ours[f"{edge}_capacitance"]
            if not np.array_equal(table.index_1, base.index_1):
                raise ShiftError(f"{cell} {key}: slew index differs")
            if not np.array_equal(table.values, base.values):
                raise ShiftError(f"{cell} {key}: values differ")
            expected = base.index_2 + shift
            if not np.allclose(table.index_2, expected, rtol=1e-6, atol=1e-9):
                raise ShiftError(f"{cell} {key}: load index is {table.index_2.tolist()}, expected raw plus {shift} pF: {expected.tolist()}")
            compared += table.values.size
    if not compared:
        raise ShiftError("no table entry to compare")
    return compared
