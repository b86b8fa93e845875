import pytest

_approx = pytest.approx


def approx(expected, rel=None, abs=None, nan_ok=False):
    # times and capacitances in SI lie far below pytest's default absolute tolerance of 1e-12,
    # so none is kept unless a test asks for one, and a slip of 1000 in units cannot pass
    return _approx(expected, rel=1e-6 if rel is None else rel, abs=0.0 if abs is None else abs, nan_ok=nan_ok)


pytest.approx = approx
