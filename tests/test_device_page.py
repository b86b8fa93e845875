import json

import pytest

from hover_bus import layout
from hover_bus.devices import page


def _bin_row(case, agree=True, bin=(1.5e-7, 1.8e-7, 1e-6, 3e-6)):
    return {"case": case, "corner": "tt_025C_1v80", "l": 0.15, "w": 1.0, "nf": 1.0,
            "evaluator": list(bin), "ngspice": list(bin) if agree else None, "agree": agree}


def test_bin_section_counts_cells_and_edges_and_names_a_disagreement():
    rows = [_bin_row("ebufn_1 X0"), _bin_row("pfet_01v8_hvt l inner 0.18 -1e-09 rel"),
            _bin_row("nfet_01v8 l top 20.2 on", agree=False)]
    text = "\n".join(page.bins_section(rows))
    assert "2 of 3 cases take the bin" in text
    assert "(1 cell transistors at the three corners, 2 edge cases" in text
    assert "| pfet_01v8_hvt | l inner 0.18 | [0.15, 0.18) x [1, 3) | -1e-09 | 1 | 1 of 1 |" in text
    assert "| nfet_01v8 | l top 20.2 | none | on | 1 | 0 of 1 |" in text


def test_playback_section_marks_a_failed_flattened_run():
    rows = [{"check": "current", "cell": "sky130_fd_sc_hd__ebufn_1", "name": "X0 sky130_fd_pr__pfet_01v8_hvt w=1 "
             "l=0.15 drain Z", "corner": "tt_025C_1v80", "bias": None, "reference": -1.3e-4, "flattened": None,
             "error": None, "passed": False},
            {"check": "delay", "cell": "sky130_fd_sc_hd__ebufn_1", "corner": "tt_025C_1v80", "edge": "rise",
             "slew": 1e-10, "load": 5e-15, "reference": 1.9e-10, "flattened": 1.9019e-10, "error": 1e-3,
             "passed": True}]
    text = "\n".join(page.playback_section(rows))
    assert "1 of 2 rows lie within 0.1%" in text
    assert "| tt_025C_1v80 | - | -130 | failed | failed |" in text
    assert "| sky130_fd_sc_hd__ebufn_1 | tt_025C_1v80 | rise | 190 | 190.19 | 1.00e-01% |" in text


@pytest.mark.parametrize("content, said", [
    (None, "is missing; make devices writes"),
    ("{not json", "is not JSON"),
    ("[]", "holds no rows"),
    ('{"rows": 1}', "holds no rows"),
])
def test_a_missing_or_garbled_row_file_fails(tmp_path, content, said):
    path = tmp_path / "showmod.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(page.PageError, match=said):
        page._rows(path, "bin-choice rows")


def test_page_entry_point_fails_without_rows(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(layout, "BUILD", tmp_path / "build")
    assert page.main(["--kit", "hd", "--page", str(tmp_path / "page.md")]) == 2
    assert "make devices writes the bin-choice rows" in capsys.readouterr().err
    assert not (tmp_path / "page.md").exists()
