"""Records the CPU time of the ngspice processes of its own session while a sign-off runs.

Usage: python3 doc/cpu_sampler.py OUT [SECONDS]

Every SECONDS (0.5 by default) it reads the user and system time of each
ngspice process in the sampler's session from /proc, with its working folder.
Other sessions' simulations on a shared machine are left out. On SIGTERM or
SIGINT it writes OUT, one line a process: CPU seconds, working folder, command
line. A process's time after its last sample is lost, at most one interval a run.
"""

import os
import signal
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def sample(seen):
    session = os.getsid(0)
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            command = Path(entry.path, "cmdline").read_bytes().split(b"\0")
            if not command or os.path.basename(command[0]) != b"ngspice":
                continue
            fields = Path(entry.path, "stat").read_text().rsplit(")", 1)[1].split()
            cwd = os.readlink(Path(entry.path, "cwd"))
        except OSError:
            continue
        # fields after the name: state is 0, session 3, utime 11, stime 12, starttime 19
        if int(fields[3]) != session:
            continue
        key = (entry.name, fields[19])
        ticks = int(fields[11]) + int(fields[12])
        args = b" ".join(command).decode(errors="replace").strip()
        if key not in seen or ticks > seen[key][0]:
            seen[key] = (ticks, cwd, args)


def write(seen, out):
    lines = [f"{ticks / TICKS:.2f}\t{cwd}\t{args}" for ticks, cwd, args in seen.values()]
    Path(out).write_text("".join(line + "\n" for line in sorted(lines, key=lambda line: line.split("\t")[1])))


def main(argv):
    if len(argv) not in (1, 2):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    interval = float(argv[1]) if len(argv) == 2 else 0.5
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    signal.signal(signal.SIGINT, lambda *_: stop.append(1))
    while not stop:
        sample(seen)
        time.sleep(interval)
    sample(seen)
    write(seen, argv[0])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
