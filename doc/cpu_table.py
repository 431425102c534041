"""Prints README.md's CPU table from the run folders of a sign-off run.

Usage: python3 doc/cpu_table.py build/signoff/etfuse [SECONDS]

SECONDS, when given, is the CPU of one mc sample at the second cut's settings
on the same machine, and the table then gives every bench in those units.

A deck run counts from its deck file to the last write of its log, which is
one core's time when no more runs share the machine than it has cores. The
read-path, trip, trim, model and flow benches print their own CPU time
(cpu_s), and a gear rerun after a stop counts as one more ngspice run; another
command bench counts from its command file to the last write of its log.
"""

import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)
RUNS = re.compile(r"^runs = ([0-9]+)\s*$", re.MULTILINE)
RERUNS = re.compile(r"^gear_reruns = ([0-9]+)\s*$", re.MULTILINE)


def samples(path):
    """(working folder, CPU seconds) of each ngspice process in a sampler file."""
    result = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split("\t")
        try:
            result.append((fields[1], float(fields[0])))
        except (IndexError, ValueError):
            raise SystemExit(f"cpu_table: {path} line {number} is not 'seconds<TAB>folder<TAB>command'") from None
    return result


def sampled(run, processes):
    """CPU seconds and count of the ngspice processes in run's folder or below it."""
    folder = str(run.resolve())
    found = [seconds for cwd, seconds in processes if cwd == folder or cwd.startswith(folder + "/")]
    return sum(found), len(found)


def measure(folder, processes=None):
    """(runs, seconds) of each run folder of one bench."""
    results = []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        seconds, count = sampled(run, processes) if processes is not None else (0.0, 0)
        command = run / "command.log"
        if command.is_file():
            text = command.read_text(errors="replace")
            cpu = CPU.search(text)
            runs = RUNS.search(text)
            reruns = RERUNS.search(text)
            if cpu:
                # the flow prints its CPU but runs no ngspice
                count = (int(runs.group(1)) if runs else 0) + (int(reruns.group(1)) if reruns else 0)
                results.append((count, float(cpu.group(1))))
                continue
            if runs:
                raise SystemExit(f"cpu_table: {command} has a runs line but no cpu_s")
            if count:
                results.append((count, seconds))
                continue
            started = run / "command.log.cmd"
            if not started.is_file():
                raise SystemExit(f"cpu_table: {run} has no command file")
            results.append((0, command.stat().st_mtime - started.stat().st_mtime))
            continue
        deck, log = run / "run.sp", run / "run.log"
        if not deck.is_file() or not log.is_file():
            raise SystemExit(f"cpu_table: {run} has neither a command log nor a deck and its log")
        if processes is not None:
            if not count:
                raise SystemExit(f"cpu_table: no ngspice process of {run} was sampled")
            results.append((count, seconds))
            continue
        results.append((1, log.stat().st_mtime - deck.stat().st_mtime))
    return results


def main(argv):
    processes = None
    if "--cpu" in argv:
        at = argv.index("--cpu")
        if at + 1 >= len(argv):
            print(__doc__.strip().splitlines()[2], file=sys.stderr)
            return 2
        processes = samples(argv[at + 1])
        argv = argv[:at] + argv[at + 2:]
    if len(argv) not in (1, 2):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    unit = None
    if len(argv) == 2:
        try:
            unit = float(argv[1])
        except ValueError:
            unit = 0.0
        if not unit > 0:
            print(f"cpu_table: the unit must be a positive number of seconds, not {argv[1]!r}", file=sys.stderr)
            return 2
    spec = Path(argv[0]) / "spec"
    if not spec.is_dir():
        print(f"cpu_table: {spec} is not a folder", file=sys.stderr)
        return 1
    extra = " units |" if unit else ""
    print("| bench | samples or runs | ngspice runs | CPU time, all runs | mean a sample | longest sample |" + extra)
    print("|---|---|---|---|---|---|" + ("---|" if unit else ""))
    total = 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        results = measure(bench, processes)
        if not results:
            continue
        seconds = [second for _, second in results]
        total += sum(seconds)
        units = f" {sum(seconds) / unit:.1f} |" if unit else ""
        print(
            f"| {bench.name} | {len(results)} | {sum(runs for runs, _ in results)} | {sum(seconds) / 60:.1f} min "
            f"| {sum(seconds) / len(seconds):.0f} s | {max(seconds):.0f} s |" + units
        )
    units = f" {total / unit:.1f} |" if unit else ""
    print(f"| all benches | | | {total / 3600:.2f} h | | |" + units)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
