import numpy as np

from .. import liberty
from ..errors import HoverBusError


class ShiftError(HoverBusError):
    pass


def compare(delivered_path, raw_path):
    """The delivered and raw libraries must differ only by the Z index shift of each edge."""
    delivered = liberty.read_library(delivered_path)
    raw = liberty.read_library(raw_path)
    if set(delivered) != set(raw):
        raise ShiftError(f"cells differ: {sorted(set(delivered) ^ set(raw))}")
    compared = 0
    for cell in delivered:
        ours = liberty.output(delivered[cell], cell, delivered_path)
        other = liberty.output(raw[cell], cell, raw_path)
        if ours.capacitance != other.capacitance:
            raise ShiftError(f"{cell}: Z capacitance differs ({ours.capacitance} and {other.capacitance})")
        if set(ours.tables) != set(other.tables):
            raise ShiftError(f"{cell}: tables differ: {sorted(set(ours.tables) ^ set(other.tables))}")
        for key, table in ours.tables.items():
            base = other.tables[key]
            edge = "rise" if "rise" in key[2] else "fall"
            shift = ours.capacitance[edge]
            if not np.array_equal(table.index_1, base.index_1):
                raise ShiftError(f"{cell} {key}: slew index differs")
            if not np.array_equal(table.values, base.values):
                raise ShiftError(f"{cell} {key}: values differ")
            expected = base.index_2 + shift
            if not np.allclose(table.index_2, expected, rtol=1e-6, atol=1e-21):
                raise ShiftError(f"{cell} {key}: load index is {table.index_2.tolist()} F, "
                                 f"expected raw plus {shift} F: {expected.tolist()}")
            compared += table.values.size
    if not compared:
        raise ShiftError("no table entry to compare")
    return compared
