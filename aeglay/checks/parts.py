"""Open list against built parts."""

import csv
from pathlib import Path, PurePosixPath

BUILD_PREFIX = "aeglay:build:"


class PartsError(RuntimeError):
    """The parts table or the open list cannot be read, so nothing was checked."""


def data_lines(path, what):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PartsError(f"cannot read {what} {path}: {error.strerror}") from error
    return [(number, line) for number, line in enumerate(text.splitlines(), 1)
            if line.strip() and not line.lstrip().startswith("#")]


def read_parts(path):
    """Return (part, path) rows of the parts table; a part may own several files."""
    lines = data_lines(path, "parts table")
    if not lines or [cell.strip() for cell in lines[0][1].split(",")] != ["part", "path"]:
        raise PartsError(f"{path}: the first row must be the header 'part,path'")
    rows = []
    for number, line in lines[1:]:
        cells = next(csv.reader([line]))
        if len(cells) != 2 or not all(cell.strip() for cell in cells):
            raise PartsError(f"{path}:{number}: expected a part and a path, found {line!r}")
        part, file = (cell.strip() for cell in cells)
        relative = PurePosixPath(file)
        if relative.is_absolute() or ".." in relative.parts:
            raise PartsError(f"{path}:{number}: {file} is not a path inside the repository")
        if (part, file) in rows:
            raise PartsError(f"{path}:{number}: {part}, {file} is listed twice")
        rows.append((part, file))
    if not rows:
        raise PartsError(f"{path} lists no part")
    return rows


def read_pending(path):
    """Return the open list as key to reason; a row without a reason is refused."""
    rows = {}
    for number, line in data_lines(path, "open list"):
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise PartsError(f"{path}:{number}: row {fields[0]} gives no reason")
        if fields[0] in rows:
            raise PartsError(f"{path}:{number}: row {fields[0]} stands twice")
        rows[fields[0]] = fields[1].strip()
    return rows


def check(root, parts_path, pending_path):
    """Return every part whose open row disagrees with its files, and every build row of no part."""
    files = {}
    for part, file in read_parts(parts_path):
        files.setdefault(part, []).append(file)
    pending = read_pending(pending_path)
    problems = []

    # Each part built or listed, never both
    for part, paths in files.items():
        missing = [file for file in paths if not (Path(root) / file).exists()]
        listed = BUILD_PREFIX + part in pending
        if not missing and listed:
            problems.append(f"{part}: {', '.join(paths)} exists, but row {BUILD_PREFIX}{part} still stands")
        if missing and not listed:
            problems.append(f"{part}: {', '.join(missing)} is missing, and no row {BUILD_PREFIX}{part} stands")

    # Build rows that name no part
    for key in pending:
        if key.startswith(BUILD_PREFIX) and key[len(BUILD_PREFIX):] not in files:
            problems.append(f"row {key} names no part of the table")
    return problems

