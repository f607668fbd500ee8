"""ngspice with the kit's models: run folders and batch runs on one thread."""

import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# corner: model section, supply (V), temperature (C)
CORNERS = {"tt": ("mos_tt", 1.20, 27), "ss": ("mos_ss", 1.08, 125)}


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    returncode: int
    log: str
    cpu_s: float


def run_folder(path):
    """A fresh folder at path holding the kit's .spiceinit, which loads the PSP103 models, and one thread."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"no {spiceinit}")

    path = Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    shutil.copy(spiceinit, path)
    # ngspice runs two threads unless told otherwise, and a worker is one thread
    with open(path / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")
    return path


def run(deck, folder, timeout_s):
    """ngspice -b on the deck in folder, on one thread; the log is kept as ngspice.log beside it."""
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True, text=True,
                                timeout=timeout_s)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice took more than {timeout_s:g} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    log = result.stdout + result.stderr
    (Path(folder) / "ngspice.log").write_text(log)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Run(result.returncode, log, cpu_s)


def error_lines(log):
    """The lines of an ngspice log that report an error or a fatal error."""
    return [line.strip() for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I)]
