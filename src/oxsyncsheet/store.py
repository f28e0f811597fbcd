# Records and atomic writes
import json
import os
import tempfile
from pathlib import Path


class RecordError(RuntimeError):
    pass


def section(record, keys, error):
    """The value under a path of nested keys, or error(path) raised for the first part of the path that is missing."""
    value = record
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise error(".".join(keys[:depth + 1]))
        value = value[key]
    return value


# read the umask once, since reading it means setting it for the whole process
UMASK = os.umask(0)
os.umask(UMASK)


def atomic_write(path, text):
    """Write beside the target and rename, so a reader never sees a truncated file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)

        # give the file the mode a plain open would, since mkstemp makes it private
        os.chmod(temporary, 0o666 & ~UMASK)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def record_path(folder, corner, cell):
    return Path(folder) / corner / f"{cell}.json"


def write_record(folder, record):
    path = record_path(folder, record["corner"], record["cell"])
    atomic_write(path, json.dumps(record, indent=1, sort_keys=True) + "\n")
    return path


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"the record {path} is missing: characterise the cell first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"the record {path} is not valid JSON: {error}") from None
    for key in ("cell", "corner", "vdd", "temp", "hashes"):
        if key not in record:
            raise RecordError(f"the record {path} has no '{key}'")
    return record
