import hashlib
import io
import json
import sys

import pytest

from axcorner import jobs
from axcorner.jobs import JobError

DIVIDER = """.subckt divider top mid
r1 top mid 1k
r2 mid 0 3k
c1 mid 0 1f
.ends
"""

DECK = """* divider
.include "{netlist}"
vsupply top 0 {supply}
x1 top mid divider
.control
op
echo "AXDIVIDER $&v(mid)"
quit
.endc
.end
"""


class Divider:
    """A resistor divider job that counts its tool runs and its parses."""

    def __init__(self, folder):
        self.folder = folder
        self.netlist = folder / "divider.spice"
        self.netlist.write_text(DIVIDER)
        self.supply = 4
        self.runs = 0
        self.parses = 0
        self.fail = False
        self.limit = None

    def parse(self, run_folder, stdout):
        self.parses += 1
        if self.fail:
            raise ValueError("parse refused the run")
        words = [line.split() for line in stdout.splitlines() if line.startswith("AXDIVIDER")]
        if len(words) != 1:
            raise ValueError("no AXDIVIDER line")
        value = float(words[0][1])
        if self.limit is not None and value > self.limit:
            raise ValueError(f"{value} V is over the limit {self.limit} V")
        return value

    def job(self, inputs=None):
        deck = DECK.format(netlist=self.netlist, supply=self.supply)
        return jobs.Job(name="divider test", folder=self.folder / "run", command=["ngspice", "-b", "deck.sp"],
                        files={"deck.sp": deck}, inputs=[self.netlist] if inputs is None else inputs,
                        parse=self.parse, points=1)

    def run(self, **options):
        stream = io.StringIO()
        try:
            [result] = jobs.run([self.job(**options)], count=1, stream=stream)
        finally:
            self.runs += "cached" not in stream.getvalue() and "FAILED" not in stream.getvalue()
        return result, stream.getvalue()


@pytest.fixture
def divider(tmp_path):
    return Divider(tmp_path)


@pytest.fixture
def fresh_version():
    jobs.tool_version.cache_clear()
    yield
    jobs.tool_version.cache_clear()


def stored(divider):
    return json.loads((divider.folder / "run" / "result.json").read_text())


# CACHE KEY

def test_second_run_is_cached(divider):
    result, log = divider.run()
    assert result == pytest.approx(3.0)
    assert divider.runs == 1
    assert "cached" not in log
    assert stored(divider)["key"] == jobs.key(divider.job())
    assert (divider.folder / "run" / ".spiceinit").read_text() == jobs.SPICEINIT

    result, log = divider.run()
    assert result == pytest.approx(3.0)
    assert divider.runs == 1
    assert divider.parses == 2
    assert "divider test 1 points cached" in log


def test_input_edit_runs_again(divider):
    divider.run()
    divider.netlist.write_text(DIVIDER.replace("c1 mid 0 1f", "c1 mid 0 2f"))
    divider.run()
    assert divider.runs == 2

    divider.run()
    assert divider.runs == 2


def test_deck_edit_runs_again(divider):
    divider.run()
    divider.supply = 8
    result, log = divider.run()
    assert divider.runs == 2
    assert result == pytest.approx(6.0)
    assert "cached" not in log


def test_folder_input_edit_runs_again(divider):
    models = divider.folder / "models"
    (models / "corners").mkdir(parents=True)
    (models / "corners" / "tt.spice").write_text("* tt\n")
    divider.run(inputs=[divider.netlist, models])
    divider.run(inputs=[divider.netlist, models])
    assert divider.runs == 1

    (models / "corners" / "tt.spice").write_text("* tt edited\n")
    divider.run(inputs=[divider.netlist, models])
    assert divider.runs == 2

    (models / "corners" / "ss.spice").write_text("* ss\n")
    divider.run(inputs=[divider.netlist, models])
    assert divider.runs == 3


def test_tool_version_and_spiceinit_are_in_the_key(divider, monkeypatch):
    divider.run()
    monkeypatch.setattr(jobs, "tool_version", lambda tool: "ngspice-0")
    divider.run()
    assert divider.runs == 2

    monkeypatch.setattr(jobs, "SPICEINIT", jobs.SPICEINIT + "set filetype=ascii\n")
    divider.run()
    assert divider.runs == 3


# STORED RESULTS

def test_leftover_temporary_file_is_not_used(divider):
    job = divider.job()
    folder = divider.folder / "run"
    folder.mkdir()
    stdout = "AXDIVIDER -1\n"
    record = {"key": jobs.key(job), "seconds": 0, "stdout": stdout,
              "stdout_sha256": hashlib.sha256(stdout.encode()).hexdigest(), "files": {}}
    (folder / ".result.x.part").write_text(json.dumps(record))
    result, _ = divider.run()
    assert result == pytest.approx(3.0)
    assert divider.runs == 1
    assert "AXDIVIDER 3" in stored(divider)["stdout"]


def test_stored_output_is_parsed_again_under_a_tighter_limit(divider):
    divider.run()
    divider.limit = 2.9
    with pytest.raises(JobError, match="over the limit 2.9 V"):
        divider.run()
    assert divider.runs == 1
    assert divider.parses == 2


def test_stored_output_edited_after_the_run_runs_again(divider):
    divider.run()
    path = divider.folder / "run" / "result.json"
    record = json.loads(path.read_text())
    record["stdout"] = record["stdout"].replace("AXDIVIDER 3", "AXDIVIDER 2")
    path.write_text(json.dumps(record))
    result, log = divider.run()
    assert result == pytest.approx(3.0)
    assert "cached" not in log and divider.runs == 2


def test_output_file_edited_after_the_run_runs_again(divider):
    job = divider.job()
    job.outputs = ["deck.sp"]
    jobs.run([job], count=1, stream=io.StringIO())
    stream = io.StringIO()
    jobs.run([job], count=1, stream=stream)
    assert "cached" in stream.getvalue()
    (job.folder / "deck.sp").write_text("* edited\n" + (job.folder / "deck.sp").read_text())
    stream = io.StringIO()
    jobs.run([job], count=1, stream=stream)
    assert "cached" not in stream.getvalue()


def test_outputs_of_an_earlier_run_are_removed_first(tmp_path):
    folder = tmp_path / "stops"
    (folder / "scratch").mkdir(parents=True)
    (folder / "out.txt").write_text("an earlier run\n")
    (folder / "scratch" / "part.ext").write_text("an earlier run\n")

    def parse(run_folder, stdout):
        if not (run_folder / "out.txt").is_file():
            raise ValueError("the tool wrote no out.txt")
        return True

    job = jobs.Job(name="stops early", folder=folder, tool="ngspice", command=["true"], files={}, parse=parse,
                   outputs=["out.txt"], scratch=["scratch"])
    with pytest.raises(JobError, match="stops early: the tool wrote no out.txt"):
        jobs.run([job], count=1, stream=io.StringIO())
    assert not (folder / "scratch").exists()


def test_input_changed_during_the_run_stores_nothing(divider, tmp_path):
    source = tmp_path / "input.txt"
    source.write_text("before\n")
    job = jobs.Job(name="edits its input", folder=tmp_path / "edits", tool="ngspice",
                   command=["sh", "-c", f"echo after >> {source}"], files={}, inputs=[source])
    with pytest.raises(JobError, match="edits its input: an input changed while the run went on"):
        jobs.run([job], count=1, stream=io.StringIO())
    assert not (job.folder / "result.json").exists()


@pytest.mark.parametrize("text", [
    json.dumps({"key": "0" * 64, "seconds": 0, "stdout": "AXDIVIDER -1\n", "files": {}}),
    json.dumps({"seconds": 0, "stdout": "AXDIVIDER -1\n", "files": {}}),
    json.dumps([-1.0]),
    '{"key": ',
])
def test_foreign_result_is_not_used(divider, text):
    folder = divider.folder / "run"
    folder.mkdir()
    (folder / "result.json").write_text(text)
    result, _ = divider.run()
    assert result == pytest.approx(3.0)
    assert divider.runs == 1
    assert stored(divider)["key"] == jobs.key(divider.job())


# FAILURES

def test_parse_failure_leaves_no_result(divider):
    divider.run()
    divider.supply = 8
    divider.fail = True
    with pytest.raises(JobError, match="divider test: parse refused the run"):
        divider.run()
    folder = divider.folder / "run"
    assert not (folder / "result.json").exists()
    assert not list(folder.glob("*.part"))

    divider.fail = False
    result, _ = divider.run()
    assert result == pytest.approx(6.0)
    assert "AXDIVIDER 6" in stored(divider)["stdout"]


def test_failure_names_the_job_among_good_ones(divider, tmp_path):
    good = divider.job()
    bad = jobs.Job(name="broken deck", folder=tmp_path / "broken", command=["ngspice", "-b", "deck.sp"],
                   files={"deck.sp": "* no control block\n.end\n"}, parse=divider.parse)
    with pytest.raises(JobError) as raised:
        jobs.run([good, bad], count=2, stream=io.StringIO())
    assert "broken deck" in str(raised.value)
    assert "divider test" not in str(raised.value)
    assert (good.folder / "result.json").is_file()
    assert not (bad.folder / "result.json").exists()


def test_run_each_keeps_the_good_results(divider, tmp_path):
    good = divider.job()
    bad = jobs.Job(name="broken deck", folder=tmp_path / "broken", command=["ngspice", "-b", "deck.sp"],
                   files={"deck.sp": "* no control block\n.end\n"}, parse=divider.parse)
    for order in ([bad, good], [good, bad]):
        results, failures = jobs.run_each(order, count=2, stream=io.StringIO())
        broken = order.index(bad)
        assert list(failures) == [broken] and "broken deck" in failures[broken]
        assert results[broken] is None and results[1 - broken] == pytest.approx(3.0)


def test_missing_input_fails(divider):
    missing = divider.folder / "absent.spice"
    with pytest.raises(JobError, match=r"divider test: .*absent\.spice: input file missing"):
        divider.run(inputs=[divider.netlist, missing])
    assert divider.runs == 0


def test_nonzero_exit_fails(divider, tmp_path):
    job = jobs.Job(name="no deck", folder=tmp_path / "empty", command=["ngspice", "-b", "absent.sp"], files={})
    with pytest.raises(JobError, match=r"no deck: ngspice exited 1, see .*run\.log"):
        jobs.run([job], count=1, stream=io.StringIO())
    assert not (job.folder / "result.json").exists()


def _empty_path(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))


def test_tool_off_the_path_fails(divider, tmp_path, monkeypatch, fresh_version):
    _empty_path(tmp_path, monkeypatch)
    with pytest.raises(JobError, match="divider test: ngspice is not on the path"):
        divider.run()
    assert divider.runs == 0
    assert not (divider.folder / "run" / "result.json").exists()


def test_tool_gone_after_its_version_was_read(divider, tmp_path, monkeypatch, fresh_version):
    jobs.tool_version("ngspice")
    _empty_path(tmp_path, monkeypatch)
    with pytest.raises(JobError, match="divider test"):
        divider.run()
    assert divider.runs == 0


def test_unknown_tool_fails(divider):
    job = divider.job()
    job.tool = "nosuchtool"
    with pytest.raises(JobError, match="unknown tool nosuchtool"):
        jobs.run([job], count=1, stream=io.StringIO())


# ORDER

def _costing(points, weight):
    return jobs.Job(name="cost", folder=None, command=[], files={}, points=points, weight=weight)


@pytest.mark.parametrize("costs, order", [
    ([(10, 1.0), (3, 5.0)], [1, 0]),
    ([(3, 5.0), (10, 1.0)], [0, 1]),
    ([(4, 2.0), (8, 1.0), (1, 1.0)], [0, 1, 2]),
    ([(1, 1.0), (8, 1.0), (4, 2.0)], [1, 2, 0]),
])
def test_costliest_job_starts_first_and_equals_keep_their_order(costs, order):
    assert jobs.longest_first([_costing(*cost) for cost in costs]) == order


def test_results_come_back_in_the_given_order(tmp_path):
    made = []
    for supply, points in ((2, 1), (8, 50)):
        (tmp_path / str(supply)).mkdir()
        divider = Divider(tmp_path / str(supply))
        divider.supply = supply
        job = divider.job()
        job.points = points
        made.append(job)
    stream = io.StringIO()
    assert jobs.run(made, count=1, stream=stream) == [pytest.approx(1.5), pytest.approx(6.0)]
    # the costlier second job ran first on the one worker
    assert stream.getvalue().index("50 points") < stream.getvalue().index("1 points")


def test_record_keeps_the_cpu_time_of_the_tool(tmp_path, monkeypatch):
    monkeypatch.setattr(jobs, "tool_version", lambda tool: "busy 1")
    busy = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass\nprint('done')"
    job = jobs.Job(name="busy", folder=tmp_path / "run", command=[sys.executable, "-c", busy], files={},
                   tool="yosys")
    assert jobs.run([job], count=1, stream=io.StringIO()) == ["done\n"]
    record = json.loads((tmp_path / "run" / "result.json").read_text())
    assert record["cpu_seconds"] >= 0.3 and record["seconds"] >= 0.3
    assert record["name"] == "busy" and record["started"] > 1.7e9
