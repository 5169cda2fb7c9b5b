import atexit
import functools
import shutil
import tempfile

from axcorner import models


@functools.cache
def subset(process="tt"):
    """The model subset of a process, written once per test process into a folder removed at its exit."""
    folder = tempfile.mkdtemp(prefix="axcorner-models-")
    atexit.register(shutil.rmtree, folder, True)
    return models.write(folder, process).path
