import os
import resource
import subprocess

# A runaway deck is stopped by a cap on its address space and not by the clock, because parallel workers
# and other runs on the machine stretch a deck's wall time several times over. The decks of the tests
# peak under 100 MB.
MEMORY_BYTES = 1 << 30


def _cap_memory():
    resource.setrlimit(resource.RLIMIT_AS, (MEMORY_BYTES, MEMORY_BYTES))


def start(folder, deck="cell.sp"):
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            stdin=subprocess.DEVNULL, text=True, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            preexec_fn=_cap_memory)


def finish(process, name):
    stdout, stderr = process.communicate()
    assert process.returncode == 0, f"{name}: ngspice exited {process.returncode}: {stderr[-2000:]}"
    return stdout


def run(folder, deck="cell.sp"):
    return finish(start(folder, deck), f"{folder}/{deck}")
