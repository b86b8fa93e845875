import math
import re

from hover_bus.provenance import Provenance

NS, PF = 1e-9, 1e-12

# what a made-up library names as its source
NGSPICE = "ngspice-45 : Circuit level simulation program"
WRITTEN_BY = Provenance("hover-bus lib --kit hd -j 2", "0123456789abcdef0123456789abcdef01234567", NGSPICE)


def synthetic(short="ebufn_1", corner="tt_025C_1v80"):
    """A measured result in seconds and farads, whose values are simple in ns and pF."""
    slews = [0.01, 0.1, 1.5]
    loads = [0.0005, 0.004, 0.03]

    def grid(base):
        return [[(base + 0.1 * slew + 3 * load + 0.01 * row) * NS for load in loads] for row, slew in enumerate(slews)]

    def farads(caps):
        return {name: value * PF for name, value in caps.items()}

    tables = []
    for timing in ("combinational", "three_state_enable"):
        for edge, base in (("rise", 0.05), ("fall", 0.04)):
            tables.append({"timing_type": timing, "edge": edge, "slews": [slew * NS for slew in slews],
                           "loads_ext": [load * PF for load in loads],
                           "values": {"delay": grid(base), "transition": grid(base / 2)}, "converged": True})
    for edge, delay in (("rise", 0.03), ("fall", -0.01)):
        tables.append({"timing_type": "three_state_disable", "edge": edge, "slews": [slew * NS for slew in slews],
                       "loads_ext": [0.0005 * PF], "values": {"delay": [[(delay + 0.01 * row) * NS] for row in range(3)]},
                       "converged": True})
    enable = "TE" if short.startswith("einvp") else "TE_B"
    caps = farads({"rise": 0.002, "fall": 0.0018, "capacitance": 0.002})
    return {
        "kit": "hd", "short": short, "cell": f"sky130_fd_sc_hd__{short}", "corner": corner,
        "pins": {"A": caps, enable: caps,
                 "Z": {"max": farads({"rise": 0.0034, "fall": 0.0044, "capacitance": 0.0044}),
                       "min": farads({"rise": 0.0020, "fall": 0.0024, "capacitance": 0.0024})}},
        "max_load_ext": 0.03 * PF, "tables": tables,
    }


class BranchPool:
    """A pool that answers charge, quasi-static and sweep decks with no ngspice, each pin and state drawing the
    threshold charge of a capacitance beside a second one behind a resistance, and 1.1 times that on falling edges.

    `branches` maps (pin, state) to (Ca, Cb, tau) in F, F and s, the state as the result keys it (A=0 for Z with
    A low). The sweep carries no current and each stack node starts at 0.3 V."""

    def __init__(self, vdd, branches):
        self.vdd = vdd
        self.branches = branches
        self.batches = []

    def threshold(self, pin, state, edge, ramp):
        ca, cb, tau = self.branches[(pin, state)]
        per_volt = ca + cb * (1 - 2 * tau / ramp * (1 - math.exp(-ramp / (2 * tau))))
        return per_volt * (1.0 if edge == "rise" else 1.1)

    def run(self, jobs):
        self.batches.append(list(jobs))
        return [self.answer(job) for job in jobs]

    def answer(self, job):
        pin, kind, state = job.label.split("/")[3:6]
        state = state.split()[0]
        if kind == "DC sweep":
            values = {"points": 101.0}
            for index in range(101):
                values[f"v{index}"], values[f"i{index}"] = self.vdd * index / 100, 0.0
            return values
        if kind == "quasi-static":
            ends = re.search(r"^set ends = \( (.*) \)$", job.deck, re.M)[1].split()
            ramps = [float(end[:-1]) * NS - 0.2 * NS for end in ends]
        else:
            start, end = re.search(r"^vin \S+ 0 pwl\(0 \S+ (\S+)n \S+ (\S+)n \S+\)$", job.deck, re.M).groups()
            ramps = [(float(end) - float(start)) * NS]
        values = {}
        for name in job.expect:
            edge, *middle, last = name.split("_")
            ramp = ramps[int(middle[0][1:]) - 1] if middle else ramps[0]
            if last.startswith("node"):
                values[name] = 0.3
                continue
            step = self.vdd * int(last[1:]) / 10 * (1 if edge == "rise" else -1)

            # current into the source is positive, so the deck prints minus the charge delivered
            values[name] = -self.threshold(pin, state, edge, ramp) * step
        return values
