import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

SETTINGS = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1")


def run(text, data, error, timeout, name):
    """The log and the data file of one batch run of ngspice in a fresh folder, one thread, HOME there.
    data names one file, whose text comes back, or a tuple of files, which come back as a dict by name.
    A missing ngspice, a time-out, a non-zero exit, an error line or a missing data file raises error."""
    if shutil.which("ngspice") is None:
        raise error("ngspice is not on PATH")
    with tempfile.TemporaryDirectory(prefix=f"{name}-") as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text("\n".join(SETTINGS) + "\n")
        (folder / f"{name}.sp").write_text(text)
        environment = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                                  text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise error(f"ngspice did not finish within {timeout} s") from None
        log = done.stdout + done.stderr
        if done.returncode != 0:
            tail = " | ".join(log.strip().splitlines()[-3:])
            raise error(f"ngspice exited with {done.returncode}: {tail}")
        errors = re.findall(r"^\s*error\b.*$", log, re.IGNORECASE | re.MULTILINE)
        if errors:
            raise error(f"ngspice reported {errors[0].strip()!r}")
        texts = {}
        for file in (data,) if isinstance(data, str) else data:
            path = folder / file
            if not path.is_file():
                raise error(f"ngspice wrote no {file}")
            texts[file] = path.read_text()
        return log, texts[data] if isinstance(data, str) else texts


def key(files, text, version):
    """Hash of a deck and of every model file it reads, by size and time of change."""
    digest = hashlib.sha256(text.encode())
    for path in files:
        state = Path(path).stat()
        digest.update(f"{path} {state.st_size} {state.st_mtime_ns}".encode())
    digest.update(str(version).encode())
    return digest.hexdigest()[:24]


def load(path):
    """A cached result, or None when there is none or it cannot be read."""
    path = Path(path)
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError):
        return None


def cached(path, compute):
    """The cached result at path, or compute's, which is then stored there."""
    value = load(path)
    if value is None:
        value = compute()
        store(path, value)
    return value


def store(path, value):
    """Writes a result to the cache. Two builds may simulate the same corner at once, so each writes
    its own file and renames it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(f".{os.getpid()}.part")
    temporary.write_text(json.dumps(value))
    temporary.replace(path)
