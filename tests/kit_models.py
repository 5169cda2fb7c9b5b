import functools
import tempfile

from axcorner import models


@functools.cache
def subset(process="tt"):
    """The model subset of a process, written once per test process into a folder of its own."""
    folder = tempfile.mkdtemp(prefix="axcorner-models-")
    return models.write(folder, process).path
