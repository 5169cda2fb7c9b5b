"""Process pool for ngspice and Magic runs, one run folder a job."""

import hashlib
import json
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


class JobError(Exception):
    pass


@dataclass
class Job:
    name: str                   # printed on the progress line
    folder: Path
    command: list
    files: dict                 # file name -> text, written into the folder
    inputs: list = field(default_factory=list)   # files read by the run, hashed into the key
    tool: str = "ngspice"
    parse: object = None        # parse(folder, stdout) -> JSON-able result; raises on a bad run
    points: int = 0


@lru_cache(maxsize=None)
def tool_version(tool):
    if tool == "ngspice":
        command = ["ngspice", "--version"]
    elif tool == "magic":
        command = ["magic", "--version"]
    else:
        raise JobError(f"unknown tool {tool}")
    try:
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise JobError(f"{tool} is not on the path") from None
    text = (done.stdout + done.stderr).strip()
    if not text:
        raise JobError(f"{tool} printed no version")
    return text


@lru_cache(maxsize=None)
def _file_digest(path, stamp):
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def file_digest(path):
    path = Path(path)
    if path.is_dir():
        digest = hashlib.sha256()
        for item in sorted(path.rglob("*")):
            if item.is_file():
                digest.update(str(item.relative_to(path)).encode())
                digest.update(file_digest(item).encode())
        return digest.hexdigest()
    if not path.is_file():
        raise JobError(f"{path}: input file missing")
    stat = path.stat()
    return _file_digest(str(path), (stat.st_mtime_ns, stat.st_size))


def key(job):
    """Hash of what the run reads: its own files, every input's bytes and the tool's version."""
    digest = hashlib.sha256()
    digest.update(tool_version(job.tool).encode())
    digest.update(json.dumps(job.command).encode())
    for name in sorted(job.files):
        digest.update(name.encode())
        digest.update(job.files[name].encode())
    if job.tool == "ngspice":
        digest.update(SPICEINIT.encode())
    for path in job.inputs:
        digest.update(file_digest(path).encode())
    return digest.hexdigest()


def _cached(job, wanted):
    path = job.folder / "result.json"
    if not path.is_file():
        return None
    try:
        stored = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError):
        return None
    if not isinstance(stored, dict) or stored.get("key") != wanted:
        return None
    return stored.get("result")


def _run_one(job):
    wanted = key(job)
    found = _cached(job, wanted)
    if found is not None:
        return found, 0.0, True
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / "result.json").unlink(missing_ok=True)
    for name, text in job.files.items():
        (job.folder / name).write_text(text)
    if job.tool == "ngspice":
        (job.folder / ".spiceinit").write_text(SPICEINIT)
    start = time.monotonic()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(job.folder / "run.log", "w") as log:
        done = subprocess.run(job.command, cwd=job.folder, stdout=subprocess.PIPE, stderr=log,
                              stdin=subprocess.DEVNULL, text=True, env=env)
    seconds = time.monotonic() - start
    (job.folder / "stdout.txt").write_text(done.stdout)
    if done.returncode != 0:
        raise JobError(f"{job.name}: {job.command[0]} exited {done.returncode}, see {job.folder}/run.log")
    result = job.parse(job.folder, done.stdout) if job.parse else done.stdout
    partial = job.folder / "result.json.part"
    partial.write_text(json.dumps({"key": wanted, "seconds": seconds, "result": result}))
    partial.rename(job.folder / "result.json")
    return result, seconds, False


def workers(count=None):
    return max(1, count or os.cpu_count() or 1)


def run(jobs, count=None, stream=sys.stdout):
    """Runs the jobs, count at a time, and returns their results in order; every failure is raised together."""
    results = [None] * len(jobs)
    failures = []
    total = len(jobs)
    finished = 0
    with ThreadPoolExecutor(max_workers=workers(count)) as pool:
        futures = {pool.submit(_run_one, job): index for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            index = futures[future]
            job = jobs[index]
            finished += 1
            try:
                result, seconds, cached = future.result()
            except Exception as error:
                failures.append(f"{job.name}: {error}")
                print(f"[{finished}/{total}] {job.name} FAILED: {error}", file=stream, flush=True)
                continue
            results[index] = result
            state = "cached" if cached else f"{seconds:.1f} s"
            print(f"[{finished}/{total}] {job.name} {job.points} points {state}", file=stream, flush=True)
    if failures:
        raise JobError("; ".join(failures))
    return results
