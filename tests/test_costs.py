import json
import sys

import pytest

from axcorner import costs


def _job(root, folder, name, started, seconds, cpu=None):
    path = root / folder / "result.json"
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"key": "k", "name": name, "started": started, "seconds": seconds,
                                "cpu_seconds": seconds * 0.5 if cpu is None else cpu, "stdout": ""}))


def _command(root, name, started, seconds, cpu=0.0):
    path = costs.folder(root) / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"name": name, "started": started, "seconds": seconds, "status": 0, "cpu_seconds": cpu}))


# WALL TIME OF OVERLAPPING JOBS

@pytest.mark.parametrize("intervals, seconds", [
    ([(0, 10), (5, 12)], 12),
    ([(5, 12), (0, 10)], 12),
    ([(0, 10), (2, 3)], 10),
    ([(2, 3), (0, 10)], 10),
    ([(0, 1), (2, 4)], 3),
    ([(0, 1), (1, 4)], 4),
    ([], 0),
])
def test_covered_counts_overlaps_once(intervals, seconds):
    assert costs.covered(intervals) == seconds


# TABLE

def test_table_against_a_hand_calculation(tmp_path):
    _command(tmp_path, "pytest", 1000, 50, cpu=90)
    _command(tmp_path, "sample", 1050, 40)
    _command(tmp_path, "signoff", 1090, 20, cpu=35)
    _job(tmp_path, "char/run/a", "char nand2_1 tt_105C_1v70 reduced 1", 1055, 10, cpu=6)
    _job(tmp_path, "char/run/b", "char fa_2 tt_105C_1v70 reduced 1", 1060, 7, cpu=5)
    _job(tmp_path, "compare/run/a", "compare fa_2 tt_105C_1v70 full 1.1", 1080, 4, cpu=3)
    _job(tmp_path, "old/run/a", "char fa_2 tt_105C_1v70 reduced 1", 900, 99)          # an earlier run
    _job(tmp_path, "late/run/a", "char fa_2 tt_105C_1v70 reduced 1", 5000, 9)         # a later run
    _job(tmp_path, "signoff/copy/run/a", "char fa_2 tt_105C_1v70 reduced 1", 1095, 3)  # the sign-off tool's own
    untimed = tmp_path / "older" / "run" / "a" / "result.json"
    untimed.parent.mkdir(parents=True)
    untimed.write_text(json.dumps({"key": "k", "seconds": 3, "stdout": ""}))
    rows, total, left_out = costs.table(tmp_path, ["pytest", "sample", "signoff"])
    found = {stage: (count, cpu, wall) for stage, count, cpu, wall in rows}
    assert found["characterisation"] == (2, 11, 12)
    assert found["reduced against full"] == (1, 3, 4)
    # 40 s of the sample less the 12 s and 4 s in which jobs ran
    assert found["Python between runs"] == (None, None, 24)
    assert found["pytest"] == (None, 90, 50)
    assert found["sign-off run"] == (None, 35, 20)
    assert [stage for stage, *_ in rows] == ["pytest", "characterisation", "reduced against full",
                                             "Python between runs", "sign-off run"]
    assert total == 110 and left_out == 1
    text = costs.markdown(rows, total)
    assert "| characterisation | 2 | 11 | 12 |" in text and "| all | | | 110 |" in text


@pytest.mark.parametrize("started, seconds, counted", [(1050, 40, True), (1050, 40.5, False), (1049.5, 1, False),
                                                       (1089.5, 0.5, True)])
def test_job_counts_only_inside_a_recorded_command(tmp_path, started, seconds, counted):
    _command(tmp_path, "sample", 1050, 40)
    _job(tmp_path, "char/run/a", "char nand2_1 tt_105C_1v70 reduced 1", started, seconds)
    rows, _, _ = costs.table(tmp_path, ["sample"])
    assert ("characterisation" in [stage for stage, *_ in rows]) == counted


def test_missing_command_record_fails(tmp_path):
    _command(tmp_path, "pytest", 1000, 50)
    with pytest.raises(costs.CostError, match="sample.json is missing"):
        costs.table(tmp_path, ["pytest", "sample"])


@pytest.mark.parametrize("text, message", [
    ("{not json", "result.json"),
    (json.dumps({"name": "char x", "started": 1000, "seconds": -1, "cpu_seconds": 1}), "seconds is -1, not a time"),
    (json.dumps({"name": "char x", "started": 1000, "seconds": "7", "cpu_seconds": 1}), "seconds is '7', not a time"),
    ('{"name": "char x", "started": 1000, "seconds": Infinity, "cpu_seconds": 1}', "seconds is inf, not a time"),
    ('{"name": "char x", "started": 1000, "seconds": 1, "cpu_seconds": NaN}', "cpu_seconds is nan, not a time"),
    (json.dumps({"name": "plot x", "started": 1000, "seconds": 1, "cpu_seconds": 1}), "belongs to no stage"),
    (json.dumps({"started": 1000, "seconds": 1, "cpu_seconds": 1}), "belongs to no stage"),
])
def test_garbled_job_record_fails(tmp_path, text, message):
    _command(tmp_path, "sample", 1000, 50)
    path = tmp_path / "char" / "run" / "a" / "result.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(costs.CostError, match=message):
        costs.table(tmp_path, ["sample"])


# RECORDING A COMMAND

def test_record_keeps_the_status_and_the_cpu_time_of_the_command(tmp_path):
    busy = [sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"]
    assert costs.record(tmp_path, "busy", busy) == 0
    data = json.loads((costs.folder(tmp_path) / "busy.json").read_text())
    assert data["cpu_seconds"] >= 0.3 and data["seconds"] >= data["cpu_seconds"] * 0.5
    assert costs.record(tmp_path, "failing", [sys.executable, "-c", "raise SystemExit(3)"]) == 3
    assert json.loads((costs.folder(tmp_path) / "failing.json").read_text())["status"] == 3


def test_record_without_a_command_fails(tmp_path, capsys):
    assert costs.main(["record", "--build", str(tmp_path), "nothing", "--"]) == 2
