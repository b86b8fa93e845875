import pytest

from hover_bus.checks import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_list_has_no_gate():
    rows = pending.check("signoff/pending")
    assert any(reason.startswith("tool:") for _, reason, _ in rows)


def test_tool_and_unbuilt_rows_pass(tmp_path):
    path = write(tmp_path, "ci_hd-delivered:arcs:*/delay/*  tool: measured\nhover-bus:bus:calculator  not built yet\n")
    assert len(pending.check(path)) == 2


@pytest.mark.parametrize("key", [
    "ci_hd:reference",
    "ci_hd-delivered:reference:tt_025C_1v80/extracted",
    "hover-bus:unseen:ebufn_1",
    "hover-bus:bus_delay:case",
    "hover-bus:timed_paths",
    "hover-bus:z_capacitance:ebufn_1",
    "ci_hd:goals:kit_median_error_tt_025C_1v80_extracted_pct",
])
def test_gate_rows_fail(tmp_path, key):
    path = write(tmp_path, f"hover-bus:bus:calculator  not built yet\n{key}  12% over\n")
    with pytest.raises(pending.PendingError, match="line 2"):
        pending.check(path)


def test_missing_and_garbled(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.check(tmp_path / "nothing")
    with pytest.raises(pending.PendingError, match="not a row"):
        pending.check(write(tmp_path, "a row without a key\n"))
    with pytest.raises(pending.PendingError, match="not a row"):
        pending.check(write(tmp_path, "hover-bus:bus:calculator\n"))


def test_corner_reasons_of_the_named_configurations(tmp_path):
    path = write(tmp_path, "ci_hd:liberty:ff_n40C_1v95/present  left out: median; cell_x misses bus equivalence\n"
                           "hd:liberty:ff_n40C_1v95/present     left out: as for ci_hd\n"
                           "ci_hd:liberty:cell_y/tt_025C_1v80/present  left out: median\n"
                           "ci_hdll:liberty:ss_125C_1v60/present  left out: other kit\n")
    reasons = pending.corner_reasons(path, {"hd", "ci_hd"})
    assert reasons == {"ff_n40C_1v95": ["left out: median; cell_x misses bus equivalence", "left out: as for ci_hd"]}


def test_corner_reasons_of_a_missing_or_garbled_list_fail(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.corner_reasons(tmp_path / "nothing", {"hd"})
    with pytest.raises(pending.PendingError, match="not a row"):
        pending.corner_reasons(write(tmp_path, "ci_hd:liberty:ff_n40C_1v95/present\n"), {"hd"})


def test_left_out_by_names_each_row(tmp_path):
    path = write(tmp_path, "ci_hd:liberty:ff_n40C_1v95/present  left out: median\n"
                           "hd:liberty:ff_n40C_1v95/present     left out: as for ci_hd\n"
                           "ci_hd:liberty:cell_y/tt_025C_1v80/present  left out: median\n"
                           "ci_hdll:liberty:ss_125C_1v60/present  left out: other kit\n"
                           "hover-bus:bus:calculator  not built yet\n")
    assert pending.left_out_by(path, {"hd", "ci_hd"}) == {
        "ff_n40C_1v95": ["ci_hd:liberty:ff_n40C_1v95/present", "hd:liberty:ff_n40C_1v95/present"],
        ("cell_y", "tt_025C_1v80"): ["ci_hd:liberty:cell_y/tt_025C_1v80/present"]}
    with pytest.raises(pending.PendingError, match="cannot read the left-out item"):
        pending.left_out_by(write(tmp_path, "hd:liberty:a/b/c/present  left out\n"), {"hd"})
