"""ngspice batch runs."""

import os
import re
import subprocess
from pathlib import Path

from rawfile import read_raw

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
ERROR_LINES = re.compile(r"(?im)^\s*error\b|simulation interrupted|timestep too small")


def bench_environment():
    """Header, netlist, run folder and supply that signoff passes to a command bench."""
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
            float(os.environ["SIGNOFF_VDD"]))


def prepare(folder):
    (Path(folder) / ".spiceinit").write_text(SPICEINIT)


def run_deck(folder, name, text, error, raw=None, prefix=()):
    """Write name.sp, run it in batch mode, keep its output in name.log and return that text.

    A raw file named by raw is removed first, so a failed run cannot leave an old one to read.
    A non-zero exit or an error line in the output raises error.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    if raw is not None:
        (folder / raw).unlink(missing_ok=True)
    result = subprocess.run([*prefix, "ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise error(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    if ERROR_LINES.search(log):
        raise error(f"{name}: ngspice reported an error, see {name}.log")
    return log


def read_vectors(path, names, error, label=None):
    """Vectors of a raw file that must hold every one of names; any failure raises error."""
    label = path if label is None else label
    try:
        vectors = read_raw(path)
    except (OSError, ValueError) as problem:
        raise error(f"{label}: {problem}") from problem
    missing = [node for node in names if node not in vectors]
    if missing:
        raise error(f"{label}: raw file lacks {missing}")
    return vectors
