"""Prints README.md's CPU tables and the run's CPU against its budget, from a sign-off run.

Usage: python3 doc/cpu_table.py --cpu build/logs/ngspice_cpu.tsv FOLDER...

Each FOLDER (build/signoff/etfuse) gets a table, in the order given. The unit
is the mean CPU of one run of etfuse's mc bench, taken from the sampler file of
the same run, and the budget is in units, so it holds on a machine of any speed.

A deck run counts the CPU of its sampled ngspice processes. The read-path,
trip, trim, model and flow benches print their own CPU time (cpu_s), and a
gear rerun after a stop counts as one more ngspice run; another command bench
counts its sampled processes, or from its command file to the last write of
its log when it runs no ngspice.
"""

import os
import re
import sys
from pathlib import Path

CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.MULTILINE)
RUNS = re.compile(r"^runs = ([0-9]+)\s*$", re.MULTILINE)
RERUNS = re.compile(r"^gear_reruns = ([0-9]+)\s*$", re.MULTILINE)

TICKS = os.sysconf("SC_CLK_TCK")

# budget in units: the CPU of the CI run of commit 00757d0 (21,225 s at a unit of 30.15 s), and
# wall time with room for the drawn array
REFERENCE_UNIT_S = 30.15
BUDGET_CPU_UNITS = 704
BUDGET_WALL_UNITS = 95


def samples(path):
    """(working folder, CPU seconds) of each ngspice process in a sampler file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"cpu_table: cannot read the sampler file {path}: {error.strerror}") from None
    result = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("\t")
        try:
            result.append((fields[1], float(fields[0])))
        except (IndexError, ValueError):
            raise SystemExit(f"cpu_table: {path} line {number} is not 'seconds<TAB>folder<TAB>command'") from None
    return result


def inside(cwd, folder):
    return cwd == folder or cwd.startswith(folder + "/")


def sampled(run, processes):
    """CPU seconds and count of the ngspice processes in run's folder or below it."""
    folder = str(run.resolve())
    found = [seconds for cwd, seconds in processes if inside(cwd, folder)]
    return sum(found), len(found)


def measure(folder, processes):
    """(runs, seconds) of each run folder of one bench."""
    results = []
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        seconds, count = sampled(run, processes)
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
        if not (run / "run.sp").is_file() or not (run / "run.log").is_file():
            raise SystemExit(f"cpu_table: {run} has neither a command log nor a deck and its log")
        if not count:
            raise SystemExit(f"cpu_table: no ngspice process of {run} was sampled")
        results.append((count, seconds))
    return results


def unit(etfuse, processes):
    """(mean CPU seconds of one mc run, runs) from the sampler file."""
    mc = Path(etfuse) / "spec" / "mc"
    runs = sorted(path for path in mc.iterdir() if path.is_dir()) if mc.is_dir() else []
    if not runs:
        raise SystemExit(f"cpu_table: {mc} holds no mc run, so this run has no CPU unit")
    total = 0.0
    for run in runs:
        seconds, count = sampled(run, processes)
        if not count or not seconds > 0:
            raise SystemExit(f"cpu_table: the sampler file holds no CPU of the mc run {run}")
        total += seconds
    return total / len(runs), len(runs)


def ci_totals(pid, proc=Path("/proc")):
    """(CPU seconds, wall seconds) so far of the .ci/run above process pid, or None.

    .ci/run's closing lines count only the children it has waited for, which
    leaves out make and this recipe while they run, so every process from pid
    up to .ci/run adds its own time and that of the children it has waited for.
    """
    cpu = 0.0
    try:
        while pid > 1:
            # fields after the name: parent 1, utime 11, stime 12, cutime 13, cstime 14, starttime 19
            fields = (proc / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()
            cpu += sum(int(field) for field in fields[11:15]) / TICKS
            command = (proc / str(pid) / "cmdline").read_bytes().split(b"\0")
            if any(Path(os.fsdecode(arg)).parts[-2:] == (".ci", "run") for arg in command if arg):
                uptime = float((proc / "uptime").read_text().split()[0])
                return cpu, uptime - int(fields[19]) / TICKS
            pid = int(fields[1])
    except (OSError, ValueError, IndexError):
        return None
    return None


def table(folder, processes, unit_s):
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"cpu_table: {spec} is not a folder")
    print(f"{folder}:")
    print()
    print("| bench | samples or runs | ngspice runs | CPU time, all runs | mean a sample | longest sample | units |")
    print("|---|---|---|---|---|---|---|")
    total = 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        results = measure(bench, processes)
        if not results:
            continue
        seconds = [second for _, second in results]
        total += sum(seconds)
        print(
            f"| {bench.name} | {len(results)} | {sum(runs for runs, _ in results)} | {sum(seconds) / 60:.1f} min "
            f"| {sum(seconds) / len(seconds):.0f} s | {max(seconds):.0f} s | {sum(seconds) / unit_s:.1f} |"
        )
    print(f"| all benches | | | {total / 3600:.2f} h | | | {total / unit_s:.1f} |")
    print()


def main(argv):
    usage = __doc__.strip().splitlines()[2]
    if "--cpu" not in argv or argv.index("--cpu") + 1 >= len(argv):
        print(usage, file=sys.stderr)
        return 2
    at = argv.index("--cpu")
    processes = samples(argv[at + 1])
    folders = argv[:at] + argv[at + 2:]
    if not folders:
        print(usage, file=sys.stderr)
        return 2

    # CPU unit
    etfuse = Path(folders[0]).parent / "etfuse"
    unit_s, runs = unit(etfuse, processes)
    scale = unit_s / REFERENCE_UNIT_S
    print(
        f"CPU unit: {unit_s:.2f} s, the mean of the {runs} mc runs in {etfuse} "
        f"(against {REFERENCE_UNIT_S} s in the CI run of commit 00757d0, a scale of {scale:.3f})"
    )
    print()

    for folder in folders:
        table(folder, processes, unit_s)

    # whole run
    everything = sum(seconds for _, seconds in processes)
    places = [str(Path(folder).resolve()) for folder in folders]
    outside = sum(seconds for cwd, seconds in processes if not any(inside(cwd, place) for place in places))
    print(
        f"ngspice CPU of the run: {everything:,.0f} s ({everything / unit_s:.1f} units), "
        f"{outside:,.0f} s of it outside these folders (the faults)"
    )
    budget_cpu = BUDGET_CPU_UNITS * unit_s
    budget_minutes = BUDGET_WALL_UNITS * unit_s / 60
    totals = ci_totals(os.getpid())
    if totals is None:
        print(
            f"whole run: not under .ci/run, so its CPU and wall time are not known here; "
            f"its budget is {budget_cpu:,.0f} s of CPU ({BUDGET_CPU_UNITS} units) and {budget_minutes:.1f} minutes "
            f"({BUDGET_WALL_UNITS} units)"
        )
        return 0
    cpu, wall = totals
    print(
        f"whole run so far: {cpu:,.0f} s of CPU ({cpu / unit_s:.1f} units) against at most {budget_cpu:,.0f} s "
        f"({BUDGET_CPU_UNITS} units, {'within' if cpu <= budget_cpu else 'over'}), and {wall / 60:.1f} minutes "
        f"({wall / unit_s:.1f} units) against at most {budget_minutes:.1f} ({BUDGET_WALL_UNITS} units, "
        f"{'within' if wall <= budget_minutes * 60 else 'over'})"
    )
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
