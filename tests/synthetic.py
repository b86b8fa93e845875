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
