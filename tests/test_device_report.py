import pytest

from hover_bus import cli


def test_devices_prints_every_transistor_of_ebufn_1(capsys):
    assert cli.main(["devices", "ebufn_1", "--corner", "tt_025C_1v80"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("sky130_fd_sc_hd__ebufn_1 at tt_025C_1v80 (section tt")
    rows = {line.split()[0]: line.split() for line in lines[2:] if line.startswith("X")}
    assert sorted(rows) == [f"X{index}" for index in range(8)]

    # the pfet on Z of R15: bin 32, vth0 of the architecture's figure, overlap given by the card
    z_pfet = rows["X0"]
    assert z_pfet[1:4] == ["Z", "sky130_fd_pr__pfet_01v8_hvt", "phighvt_model.32"]
    assert z_pfet[4:7] == ["0.15", "1", "1"]
    assert float(z_pfet[9]) == pytest.approx(-1.10524, abs=5e-6)
    assert z_pfet[-6:] == ["5.93202e-11", "given", "5.93202e-11", "given", "0.00000e+00", "given"]

    # the 0.42 um nfet sits in the lowest width bin
    assert rows["X1"][1:4] == ["a_193_369", "sky130_fd_pr__nfet_01v8", "nshort_model.48"]


def test_devices_at_the_slow_corner_reads_the_ss_section(capsys):
    assert cli.main(["devices", "einvp_2", "--corner", "ss_125C_1v60"]) == 0
    out = capsys.readouterr().out
    assert "(section ss," in out
    assert sum(line.startswith("X") for line in out.splitlines()) == 10


@pytest.mark.parametrize("argv, said", [
    (["devices", "nokit_1", "--corner", "tt_025C_1v80"], "unknown cell 'nokit_1'"),
    (["devices", "ebufn_1", "--corner", "tt_000C_0v00"], "corner 'tt_000C_0v00' is not among the locked corners"),
])
def test_devices_refuses_an_unknown_cell_or_corner(capsys, argv, said):
    assert cli.main(argv) == 2
    assert said in capsys.readouterr().err


def test_devices_needs_a_corner(capsys):
    with pytest.raises(SystemExit):
        cli.main(["devices", "ebufn_1"])
