"""Files written whole or not at all."""

import contextlib
import os
import pathlib
import tempfile


@contextlib.contextmanager
def replacing(path):
    """A binary stream to a temporary file beside path, renamed onto path when the block ends.

    On any failure the temporary file is removed, so a failed run leaves no partial file.
    """
    path = pathlib.Path(path)
    handle, partial = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".part", dir=path.parent)
    try:
        with os.fdopen(handle, "wb") as stream:
            yield stream
        os.chmod(partial, 0o644)
        os.replace(partial, path)
    except BaseException:
        os.unlink(partial)
        raise


class OutputError(ValueError):
    pass


def writable(path):
    """The path of a file to write, refused at once where its folder is missing or it names a folder.

    Commands call this on their output options before they run anything, so a run of minutes does
    not end in a file that cannot be written.
    """
    path = pathlib.Path(path)
    folder = path.parent
    if not folder.is_dir():
        raise OutputError(f"{path}: folder {folder} does not exist")
    if path.is_dir():
        raise OutputError(f"{path}: is a folder, not a file")
    if not os.access(folder, os.W_OK):
        raise OutputError(f"{path}: folder {folder} is not writable")
    return path
