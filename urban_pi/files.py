import os
import tempfile
import threading
from pathlib import Path


def temporary_name(path):
    """A name beside path that no other process or thread writes."""
    path = Path(path)
    return path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")


def replace(path, data):
    """Write data under a temporary name beside path and rename it, so that a stopped run leaves no half file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = temporary_name(path)
    try:
        temporary.write_bytes(data if isinstance(data, bytes) else data.encode("utf-8"))
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


# CHECKS BEFORE WRITING

def unwritable(folder):
    """Why no file can be made in folder, or None. Root may write a folder whose mode says otherwise, so we make a
    file and do not read the mode."""
    try:
        with tempfile.TemporaryFile(dir=folder):
            pass
    except OSError as error:
        return error.strerror or str(error)
    return None


def output_fault(path, stores, inputs):
    """Why an output may not go to path, or None. stores maps each folder whose files no output replaces to what
    it holds, and inputs maps each file that the run reads to its role."""
    path = Path(path)
    if path.is_dir():
        return "is a folder; give a file name"
    for folder in path.absolute().parents:
        if folder.exists():
            if not folder.is_dir():
                return f"cannot be written, since {folder} is a file and not a folder"
            break

    # A link or '..' in either path must not hide that both name one file
    target = path.resolve()
    for store, what in stores.items():
        store = Path(store).resolve()
        if target == store or store in target.parents:
            return f"lies in {store}, which holds the {what}; no output replaces them"
    for role, source in inputs.items():
        if target.exists() and Path(source).exists() and os.path.samefile(target, source):
            return f"is {role} of this run; no output replaces an input"
    return None
