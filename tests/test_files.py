import os
import threading
from concurrent.futures import ThreadPoolExecutor

import pytest

from hover_bus import characterise, files, liberty


def test_a_file_is_replaced_whole_and_no_temporary_stays(tmp_path):
    path = tmp_path / "results" / "page.md"
    files.write_text(path, "first\n")
    files.write_text(path, "second\n")
    assert path.read_text() == "second\n"
    assert [item.name for item in path.parent.iterdir()] == ["page.md"]


def test_a_failed_rename_leaves_the_target_and_no_temporary(tmp_path):
    # a folder in the page's place makes the rename fail after the text is written
    path = tmp_path / "page.md"
    (path / "inside").mkdir(parents=True)
    with pytest.raises(files.WriteError, match="cannot write .*page.md: Is a directory"):
        files.write_text(path, "text\n")
    assert sorted(item.name for item in tmp_path.iterdir()) == ["page.md"]
    assert (path / "inside").is_dir()


def test_a_file_in_the_place_of_the_folder_is_one_error(tmp_path):
    (tmp_path / "results").write_text("not a folder\n")
    with pytest.raises(files.WriteError, match="cannot write .*results/page.md: File exists"):
        files.write_text(tmp_path / "results" / "page.md", "text\n")
    assert (tmp_path / "results").read_text() == "not a folder\n"


def test_a_write_cut_short_leaves_the_old_file(tmp_path, monkeypatch):
    path = tmp_path / "page.md"
    path.write_text("old\n")

    def cut(source, target):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(os, "replace", cut)
    with pytest.raises(files.WriteError, match="No space left on device"):
        files.write_text(path, "new\n")
    assert path.read_text() == "old\n"
    assert [item.name for item in tmp_path.iterdir()] == ["page.md"]


def test_json_results_go_through_the_same_writer(tmp_path):
    assert characterise.write_json is files.write_json
    path = files.write_json(tmp_path / "rows.json", [{"a": 1}])
    assert path.read_text() == '[\n {\n  "a": 1\n }\n]\n'


def test_libraries_go_through_the_same_writer():
    assert liberty.write_text is files.write_text


def test_two_writers_of_one_library_leave_it_whole_and_no_temporary(tmp_path, monkeypatch):
    # both writers reach the rename before either makes it
    path = tmp_path / "lib" / "tt_025C_1v80.lib"
    meeting = threading.Barrier(2, timeout=10)
    replace = os.replace

    def meet(source, target):
        meeting.wait()
        replace(source, target)

    monkeypatch.setattr(os, "replace", meet)
    texts = ["library (first) {\n}\n", "library (second) {\n}\n"]
    with ThreadPoolExecutor(2) as runner:
        list(runner.map(lambda text: liberty.write_text(path, text), texts))
    assert path.read_text() in texts
    assert [item.name for item in path.parent.iterdir()] == [path.name]


def test_interrupted_library_write_leaves_the_old_file(tmp_path, monkeypatch):
    path = tmp_path / "tt_025C_1v80.lib"
    path.write_text("library (old) {\n}\n")

    def stop(source, target):
        raise KeyboardInterrupt

    monkeypatch.setattr(os, "replace", stop)
    with pytest.raises(KeyboardInterrupt):
        liberty.write_text(path, "library (new) {\n}\n")
    assert path.read_text() == "library (old) {\n}\n"
    assert [item.name for item in tmp_path.iterdir()] == [path.name]
