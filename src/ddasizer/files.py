import os
import tempfile
from pathlib import Path


class OutputError(Exception):
    pass


def write(path, fill, mode=0o644):
    """Write path through a temporary file beside it, so that a failed write keeps the old file.

    fill(temporary) writes the content; the temporary name ends like path, for writers that pick the format by it.
    """
    path = Path(path)
    if path.is_dir():
        raise OutputError(f"{path}: is a folder, where a file was asked for")
    temporary = scratch(path.parent, f".{path.name}.", path.suffix, path)
    try:
        fill(temporary)
        os.chmod(temporary, mode)
        os.replace(temporary, path)
    except (OSError, RuntimeError) as error:
        # klayout reports a failed write as a RuntimeError
        os.unlink(temporary)
        raise OutputError(f"{path}: can't be written ({getattr(error, 'strerror', None) or error})") from None
    except BaseException:
        os.unlink(temporary)
        raise
    return path


def write_text(path, text):
    return write(path, lambda temporary: Path(temporary).write_text(text))


def writable(folder, named=None):
    """Fail now, before a long run, when no file can be written in folder; the error names named, or else folder."""
    os.unlink(scratch(Path(folder), ".probe.", "", named or folder))


def scratch(folder, prefix, suffix, named):
    try:
        folder.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(dir=folder, prefix=prefix, suffix=suffix)
    except OSError as error:
        raise OutputError(f"{named}: can't be written ({error.strerror})") from None
    os.close(handle)
    return temporary
