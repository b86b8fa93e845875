import subprocess

import pytest

from hover_bus import layout, provenance


def git(root, *arguments):
    subprocess.run(["git", "-C", str(root), *arguments], check=True, capture_output=True)


@pytest.fixture
def checkout(tmp_path):
    root = tmp_path / "tree"
    root.mkdir()
    git(root, "init", "-q")
    git(root, "config", "user.email", "tests@example.invalid")
    git(root, "config", "user.name", "tests")
    (root / ".gitignore").write_text("build/\n")
    (root / "tracked.txt").write_text("one\n")
    git(root, "add", ".")
    git(root, "commit", "-q", "-m", "first")
    head = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"], capture_output=True, text=True, check=True)
    return root, head.stdout.strip()


def test_clean_checkout_gives_its_head(checkout):
    root, head = checkout
    (root / "build").mkdir()
    (root / "build" / "ignored.txt").write_text("cache\n")
    assert provenance.commit(root) == head


def test_changed_or_untracked_file_marks_the_commit_dirty(checkout):
    root, head = checkout
    (root / "tracked.txt").write_text("two\n")
    assert provenance.commit(root) == head + "-dirty"
    git(root, "checkout", "tracked.txt")
    (root / "new.txt").write_text("new\n")
    assert provenance.commit(root) == head + "-dirty"


def test_tree_that_is_not_a_checkout_says_so(tmp_path, checkout):
    plain = tmp_path / "plain"
    plain.mkdir()
    assert provenance.commit(plain) == provenance.NOT_A_CHECKOUT

    # a folder inside another checkout is not that checkout
    root, _ = checkout
    inner = root / "unpacked"
    inner.mkdir()
    assert provenance.commit(inner) == provenance.NOT_A_CHECKOUT


def test_missing_git_says_so(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert provenance.commit(tmp_path) == provenance.NO_GIT


def test_checkout_without_a_commit_fails(tmp_path):
    git(tmp_path, "init", "-q")
    with pytest.raises(provenance.ProvenanceError, match="git rev-parse HEAD .* failed"):
        provenance.commit(tmp_path)


def test_project_tree_gives_a_commit():
    found = provenance.commit(layout.ROOT)
    assert found == provenance.NOT_A_CHECKOUT or len(found.removesuffix("-dirty")) == 40


def test_command_line_quotes_what_the_shell_would_need():
    assert provenance.command_line(["lib", "--kit", "hd", "-j", "2"]) == "hover-bus lib --kit hd -j 2"
    assert provenance.command_line(["lib", "--cells", "a b"]) == "hover-bus lib --cells 'a b'"
