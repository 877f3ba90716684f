"""PALCAP signoff output folders."""

import os
import stat
from pathlib import Path


def open_for_writing():
    """Paths that some process on the machine holds open for writing."""
    found = set()
    for link in Path("/proc").glob("[0-9]*/fd/[0-9]*"):
        try:
            if os.lstat(link).st_mode & stat.S_IWUSR:
                found.add(os.readlink(link))
        except OSError:
            continue
    return found


def state(output, writing):
    """running, finished or stopped.

    signoff keeps .signoff open for the whole run and writes report.json last, so a
    folder with neither open nor written was left by a run that broke off.
    """
    output = Path(output).resolve()
    if str(output / ".signoff") in writing:
        return "running"
    if (output / "report.json").exists():
        return "finished"
    return "stopped"


def is_writing(path, writing):
    return str(Path(path).resolve()) in writing
