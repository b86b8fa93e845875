from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Wire:
    layer: str
    width: float
    length: float


@dataclass(frozen=True)
class Driver:
    name: str
    cell: str
    at: float
    a: int


@dataclass(frozen=True)
class Receiver:
    name: str
    cell: str
    pin: str
    at: float
    load: float


@dataclass(frozen=True)
class Enable:
    driver: str
    holder: str | None
    edges: tuple[str, ...]
    slews: tuple[float, ...]


@dataclass(frozen=True)
class Case:
    name: str
    path: Path
    kit: str
    corners: tuple[str, ...]
    wire: Wire
    drivers: tuple[Driver, ...]
    receivers: tuple[Receiver, ...]
    enable: Enable
    settle: float
