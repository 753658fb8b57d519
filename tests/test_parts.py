# Open list against built parts
import pytest

from aeglay.checks import parts
from conftest import ROOT, progress

TABLE = ROOT / "tests" / "cases" / "parts.csv"
PENDING = ROOT / "signoff" / "pending"


def test_every_part_is_built_or_listed():
    rows = parts.read_parts(TABLE)
    progress(f"{len(rows)} files of {len({part for part, _ in rows})} parts against signoff/pending")
    assert parts.check(ROOT, TABLE, PENDING) == []


def project(tmp_path, table, pending, files=()):
    """Write a small repository with a parts table, an open list and some files."""
    (tmp_path / "parts.csv").write_text(table)
    (tmp_path / "pending").write_text(pending)
    for file in files:
        (tmp_path / file).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / file).write_text("")
    return parts.check(tmp_path, tmp_path / "parts.csv", tmp_path / "pending")


TWO_PARTS = "# Parts\npart,path\nmirror,layout/mirror.py\nrouter,layout/router.py\nrouter,tests/router.py\n"


def test_agreeing_repository_passes(tmp_path):
    progress("mirror built, router listed")
    pending = "aeglay:build:router   no router yet\n"
    assert project(tmp_path, TWO_PARTS, pending, ["layout/mirror.py"]) == []


def test_built_part_with_its_row_fails(tmp_path):
    progress("mirror built while its row stands")
    pending = "aeglay:build:mirror   no mirror yet\naeglay:build:router   no router yet\n"
    problems = project(tmp_path, TWO_PARTS, pending, ["layout/mirror.py"])
    assert problems == ["mirror: layout/mirror.py exists, but row aeglay:build:mirror still stands"]


def test_missing_part_without_a_row_fails(tmp_path):
    progress("router missing and not listed")
    problems = project(tmp_path, TWO_PARTS, "", ["layout/mirror.py"])
    assert problems == ["router: layout/router.py, tests/router.py is missing, and no row aeglay:build:router stands"]


@pytest.mark.parametrize("present", ["layout/router.py", "tests/router.py"])
def test_half_built_part_needs_its_row(tmp_path, present):
    progress(f"router with only {present}")
    problems = project(tmp_path, TWO_PARTS, "", ["layout/mirror.py", present])
    assert len(problems) == 1 and problems[0].startswith("router:") and present not in problems[0], problems
    pending = "aeglay:build:router   half built\n"
    assert project(tmp_path, TWO_PARTS, pending, ["layout/mirror.py", present]) == []


def test_row_of_no_part_fails(tmp_path):
    progress("row for a part the table does not hold")
    pending = "aeglay:build:router   no router yet\naeglay:build:antenna   not a part\n"
    problems = project(tmp_path, TWO_PARTS, pending, ["layout/mirror.py"])
    assert problems == ["row aeglay:build:antenna names no part of the table"]


def test_missing_files_fail(tmp_path):
    progress("no parts table, then no open list")
    (tmp_path / "pending").write_text("")
    with pytest.raises(parts.PartsError, match="cannot read parts table"):
        parts.check(tmp_path, tmp_path / "parts.csv", tmp_path / "pending")
    (tmp_path / "parts.csv").write_text(TWO_PARTS)
    (tmp_path / "pending").unlink()
    with pytest.raises(parts.PartsError, match="cannot read open list"):
        parts.check(tmp_path, tmp_path / "parts.csv", tmp_path / "pending")


@pytest.mark.parametrize("table,message", [
    ("", "header"),
    ("part;path\nmirror;layout/mirror.py\n", "header"),
    ("part,path\n", "lists no part"),
    ("part,path\nmirror\n", "expected a part and a path"),
    ("part,path\nmirror,layout/mirror.py,extra\n", "expected a part and a path"),
    ("part,path\nmirror, \n", "expected a part and a path"),
    ("part,path\nmirror,/etc/passwd\n", "not a path inside"),
    ("part,path\nmirror,../elsewhere.py\n", "not a path inside"),
    ("part,path\nmirror,layout/mirror.py\nmirror,layout/mirror.py\n", "listed twice"),
])
def test_garbled_table_fails(tmp_path, table, message):
    progress(f"parts table {table!r}")
    with pytest.raises(parts.PartsError, match=message):
        project(tmp_path, table, "")


@pytest.mark.parametrize("pending,message", [
    ("aeglay:build:router\n", "gives no reason"),
    ("aeglay:build:router   one\naeglay:build:router   two\n", "stands twice"),
])
def test_garbled_open_list_fails(tmp_path, pending, message):
    progress(f"open list {pending!r}")
    with pytest.raises(parts.PartsError, match=message):
        project(tmp_path, TWO_PARTS, pending)
