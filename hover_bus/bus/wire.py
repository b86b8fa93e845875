from dataclasses import dataclass


@dataclass(frozen=True)
class Network:
    nodes: tuple[str, ...]
    resistors: tuple[tuple[str, str, float], ...]
    capacitors: tuple[tuple[str, float], ...]
    pins: dict[str, str]

    @property
    def total_resistance(self):
        return sum(ohm for _, _, ohm in self.resistors)

    @property
    def total_capacitance(self):
        return sum(farad for _, farad in self.capacitors)
