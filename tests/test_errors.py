import importlib
import inspect
import pkgutil

import pytest

import hover_bus
from hover_bus import cli, extract, report
from hover_bus.checks import enable_start, reference, sta
from hover_bus.errors import PREFIX, HoverBusError


def modules():
    for info in pkgutil.walk_packages(hover_bus.__path__, "hover_bus."):
        yield importlib.import_module(info.name)


def test_every_error_derives_from_one_base():
    found = []
    for module in modules():
        for name, value in vars(module).items():
            if inspect.isclass(value) and issubclass(value, Exception) and value.__module__ == module.__name__:
                found.append(value)
                assert issubclass(value, HoverBusError), f"{module.__name__}.{name}"
    assert len(found) >= 14


# each entry point prints one line with the one prefix, and no traceback

@pytest.mark.parametrize("entry, argv", [
    (cli.main, ["lib", "--cells", "nocell"]),
    (cli.main, ["lib", "--corners", "tt_nokit"]),
    (report.main, ["--kit", "nokit"]),
    (enable_start.main, ["--cells", "nocell"]),
    (reference.main, ["tests/cases/nofile.lib", "--corner", "tt_025C_1v80"]),
    (sta.main, ["tests/cases/nofile.lib"]),
    (extract.main, ["--kit", "nokit"]),
])
def test_entry_points_print_one_prefix(entry, argv, capsys):
    status = entry(argv)
    assert status == 2
    error = capsys.readouterr().err.strip().splitlines()
    assert error and error[-1].startswith(PREFIX), error
    assert not any("Traceback" in line for line in error)
