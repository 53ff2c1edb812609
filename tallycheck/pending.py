"""The pending list: the rows of signoff/pending, and misses that a row lists.

A project check whose miss stands in the list prints it and goes on, and one
whose row stands although nothing is missed fails, as sign-off does with its
own rows.
"""

import re

from tallycheck import config

PENDING = "signoff/pending"
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def read_rows(path=None):
    """The rows {key: reason} of the pending list. A row without a reason or a key given twice fails."""
    path = path or config.root() / PENDING
    if not path.is_file():
        raise PendingError(f"{path}: pending list not found")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = ROW.match(line)
        if not match:
            raise PendingError(f"{path}:{number}: a row is a key and its reason: {line!r}")
        key, reason = match.groups()
        if key in rows:
            raise PendingError(f"{path}:{number}: {key} is listed twice")
        rows[key] = reason
    return rows


def judge(key, misses, path=None):
    """Judge a check's misses, [text]. Returns the lines to print, or raises where the list disagrees."""
    listed = key in read_rows(path)
    if misses and not listed:
        raise PendingError(f"{key} is missed and not in {PENDING}:\n  " + "\n  ".join(misses))
    if not misses and listed:
        raise PendingError(f"{key} stands in {PENDING}, but nothing under it is missed: remove the row")
    return [f"listed miss {key}: {miss}" for miss in misses]
