import os
import re
import shutil
import subprocess

import pytest

SETTINGS = ("set ngbehavior=hsa", "set skywaterpdk", "set ng_nomodcheck", "set num_threads=1")


def run_ngspice(folder, lines, timeout=300):
    """Runs the deck lines in folder with one thread and HOME there; any failure fails the test."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("\n".join(SETTINGS) + "\n")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, HOME=str(folder), OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish within {timeout} s in {folder}")
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}, see {folder / 'run.log'}")
    errors = re.findall(r"^\s*error\b.*$", log, re.IGNORECASE | re.MULTILINE)
    if errors:
        pytest.fail(f"ngspice reported {errors[0]!r}, see {folder / 'run.log'}")
    return log
