#!/usr/bin/env python3
"""Run a command and print its wall and CPU time."""

import resource
import subprocess
import sys
import time


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: timed.py COMMAND [ARGUMENT ...]")
    start = time.monotonic()
    status = subprocess.call(sys.argv[1:])
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime
    print(f"time: {' '.join(sys.argv[1:])} took {wall / 60:.1f} min ({wall:.1f} s) of wall time and {cpu / 60:.1f} min ({cpu:.1f} s) of CPU", flush=True)
    sys.exit(status)


if __name__ == "__main__":
    main()
