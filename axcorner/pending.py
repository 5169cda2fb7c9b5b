"""Prints signoff/pending and fails when an accuracy gate stands on it."""

import fnmatch
import re
import sys
from pathlib import Path

# Accuracy gates fail CI when missed and can never be left open as a pending row.
GATES = (
    "axcorner:reference*",
    "axcorner:goals:kit_median*",
    "own:unseen*",
    "own:paths*",
)


class PendingError(Exception):
    pass


def rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such file")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = re.split(r"\s{2,}|\t", text, maxsplit=1)
        if len(parts) != 2 or not parts[1].strip() or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: a row is a key and a reason: {text}")
        found.append((parts[0], parts[1].strip(), number))
    return found


def gates(found):
    return [(key, reason, number) for key, reason, number in found
            if any(fnmatch.fnmatch(key, pattern) for pattern in GATES)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = Path(argv[0] if argv else "signoff/pending")
    try:
        found = rows(path)
    except PendingError as error:
        print(f"error: {error}")
        return 1
    print(f"{path}: {len(found)} rows")
    for key, reason, _ in found:
        print(f"  {key:44s} {reason}")
    standing = gates(found)
    for key, _, number in standing:
        print(f"error: {path}:{number}: {key} is an accuracy gate and cannot stand on the pending list")
    return 1 if standing else 0


if __name__ == "__main__":
    sys.exit(main())
