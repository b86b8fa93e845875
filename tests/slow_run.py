import os
import sys
from pathlib import Path

from hover_bus import characterise, cli, layout
from hover_bus.devices import playback, showmod
from hover_bus.pool import Job

QUICK = 2
SLOW = 4


def deck(label, stop):
    return "\n".join([
        f"rc step, {label}",
        "v1 in 0 pulse(0 1.8 100p 10p 10p 2n 4n)",
        "r1 in out 1k",
        "c1 out 0 10f",
        ".control",
        f"tran 0.01p {stop}",
        'echo "delay = 1"',
        ".endc",
        ".end",
        "",
    ])


# a 2 us transient at 0.01 ps steps takes ngspice many minutes
JOBS = [Job(deck(f"quick {index}", "300p"), ("delay",), f"quick {index}") for index in range(QUICK)] + \
       [Job(deck(f"slow {index}", "2u"), ("delay",), f"slow {index}") for index in range(SLOW)]


def main(mode, arguments):
    folder = Path(os.environ["SLOW_RUN_FOLDER"])
    layout.BUILD, layout.CACHE, layout.RUNS = folder / "build", folder / "cache", folder / "runs"

    if mode == "lib":
        cli.extract = lambda kit, shorts: None
        characterise.characterise = lambda pool, kit, short, corner, grid=None: pool.run(JOBS)
        return cli.main(["lib", *arguments, "--cells", "ebufn_1", "--corners", "tt_025C_1v80", "-j", "2"])
    if mode == "playback":
        playback.playback = lambda pool, kit, shorts=None, corner_names=None: pool.run(JOBS)
        return playback.main(["-j", "2"])
    if mode == "showmod":
        showmod.Group.text = lambda group: deck(group.label, "2u")
        return showmod.main(["-j", "2"])
    raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2:]))
