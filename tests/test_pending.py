"""Pending list tests."""

import pytest

from tallycheck import pending

ROWS = """planned:cell:tc_c2_1                   release 1 C-element
study:kit_compare:precharge            precharge at ss is 0.64 ns against 0.60
"""


@pytest.fixture
def listed(tmp_path):
    path = tmp_path / "pending"
    path.write_text(ROWS)
    return path


def test_rows_read(listed):
    rows = pending.read_rows(listed)
    assert rows["study:kit_compare:precharge"] == "precharge at ss is 0.64 ns against 0.60"
    assert len(rows) == 2


def test_listed_miss_is_printed(listed):
    lines = pending.judge("study:kit_compare:precharge", ["0.640 ns, over 0.60 ns"], listed)
    print(lines)
    assert lines == ["listed miss study:kit_compare:precharge: 0.640 ns, over 0.60 ns"]


def test_miss_without_row_fails(listed):
    with pytest.raises(pending.PendingError, match="study:hold_sweep:droop is missed and not in"):
        pending.judge("study:hold_sweep:droop", ["ff_n40C_1v80: droop 101 mV, over 100 mV"], listed)


def test_row_without_miss_fails(listed):
    with pytest.raises(pending.PendingError, match="nothing under it is missed: remove the row"):
        pending.judge("study:kit_compare:precharge", [], listed)


def test_pass_without_row(listed):
    assert pending.judge("study:hold_sweep:droop", [], listed) == []


@pytest.mark.parametrize("text, message", [
    ("study:kit_compare:precharge\n", "a row is a key and its reason"),
    (ROWS + "planned:cell:tc_c2_1   again\n", "listed twice"),
])
def test_garbled_list_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(pending.PendingError, match=message):
        pending.read_rows(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="pending list not found"):
        pending.read_rows(tmp_path / "pending")


def test_project_list_reads():
    rows = pending.read_rows()
    assert all(key.count(":") >= 1 for key in rows)
