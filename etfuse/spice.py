"""ngspice runner for the command benches."""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "etfuse.toml"

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI_FOLDER = "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_MODELS = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
SETTINGS = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")

ERROR_MARKERS = (
    "Error",
    "ERROR",
    "error:",
    "Simulation interrupted",
    "Timestep too small",
    "timestep too small",
    "simulation(s) aborted",
    "d_cosim failed to load simulation binary",
    "no such vector",
    "could not find",
    "Could not find",
    "Fatal",
)

STOP_MARKER = "timestep too small"

# the deck parameter that switches a read-family deck to gear in its control block
GEAR_PARAM = re.compile(r"^\s*\.param\s+gear\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

# files of a run that stopped, kept beside its gear rerun
STOPPED = {"deck.sp": "stopped.sp", "ngspice.log": "stopped.log", "ngspice.err": "stopped.err"}

# ngspice prints this once for every analysis that has finished, in batch and
# control mode alike, and never when the deck stops before an analysis.
ANALYSIS_MARKER = "No. of Data Rows"

FIGURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=(.*)$")
FIGURE_VALUE = re.compile(
    r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)"
    r"((?:\s+(?:targ|trig|from|to)=\s*\S+)*)\s*$",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


class Stopped(SpiceError):
    pass


# folders of this process's runs that stopped and were rerun with gear
gear_reruns = []


def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise SpiceError("PDK_ROOT is not set")
    return Path(value)


def configured_init(config=CONFIG):
    """The [spice] init lines of the sign-off configuration, which its deck benches get too."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read the simulator settings of {config}: {error}") from None
    lines = data.get("spice", {}).get("init", [])
    if not isinstance(lines, list) or not all(isinstance(line, str) for line in lines):
        raise SpiceError(f"[spice] init of {config} is not a list of lines")
    return lines


def spiceinit(kit=True, config=CONFIG):
    lines = list(SETTINGS)
    if kit:
        folder = pdk_root() / OSDI_FOLDER
        for name in OSDI_MODELS:
            path = folder / name
            if not path.is_file():
                raise SpiceError(f"OSDI model {path} is missing")
            lines.append(f"osdi {path}")
    lines += configured_init(config)
    return "\n".join(lines) + "\n"


def bench_includes():
    """Files that every bench deck includes: header, standard cells, netlist."""
    paths = []
    for variable in ("SIGNOFF_HEADER", None, "SIGNOFF_NETLIST"):
        if variable is None:
            path = pdk_root() / STDCELLS
        else:
            value = os.environ.get(variable)
            if not value:
                raise SpiceError(f"{variable} is not set")
            path = Path(value).resolve()
        if not path.is_file():
            raise SpiceError(f"include file {path} is missing")
        paths.append(path)
    return paths


def format_figures(figures, spec=".4f"):
    """Figures as 'name = number' lines, integers as they are."""
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else format(value, spec)
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def format_value(value):
    if isinstance(value, bool):
        return str(int(value))
    if isinstance(value, int):
        return str(value)
    return f"{value:.12g}"


INCLUDE_LINE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def inline(lines, root, depth=0):
    """Project files included through $ROOT, read in place with $ROOT filled in.

    ngspice reads an included file as it is, so a $ROOT inside it (the cosim
    library path in the top cell) would reach the simulator unresolved.
    """
    if depth > 8:
        raise SpiceError("project includes nest more than 8 deep")
    result = []
    for line in lines:
        match = INCLUDE_LINE.match(line)
        if not match or "$ROOT" not in match.group(1):
            result.append(line.replace("$ROOT", str(root)))
            continue
        path = Path(match.group(1).strip("\"'").replace("$ROOT", str(root)))
        if not path.is_file():
            raise SpiceError(f"include file {path} is missing")
        result.extend(inline(path.read_text().splitlines(), root, depth + 1))
    return result


def with_params(lines, overrides):
    """Lines with .param overrides just before .end, where a later .param wins."""
    body = list(lines)
    params = [f".param {name}={format_value(value)}" for name, value in (overrides or {}).items()]
    end = len(body)
    for i in range(len(body) - 1, 0, -1):
        words = body[i].split()
        if words and words[0].lower() == ".end":
            end = i
            break
    body[end:end] = params
    return body


def render(deck, includes=(), overrides=None, root=ROOT):
    lines = inline(deck.splitlines(), root)
    if not lines:
        raise SpiceError("empty deck")

    # includes after the title line
    body = [lines[0]] + [f".include {path}" for path in includes] + lines[1:]
    return "\n".join(with_params(body, overrides)) + "\n"


def parse(text, required=()):
    """Figures printed as 'name = number'.

    A required figure must be there, finite, and printed with one value only.
    Others that are malformed or printed with two values are left out.
    """
    seen = {}
    malformed = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value = FIGURE_VALUE.match(rest)
        if not value:
            malformed.setdefault(name, rest.strip())
            continue
        seen.setdefault(name, []).append(float(value.group(1)))

    figures = {}
    for name, values in seen.items():
        if len(set(values)) == 1 and name not in malformed:
            figures[name] = values[0]

    for name in required:
        if name in malformed:
            raise SpiceError(f"figure {name} is not a number: {malformed[name]!r}")
        if name not in seen:
            raise SpiceError(f"figure {name} is missing")
        if name not in figures:
            raise SpiceError(f"figure {name} is printed with different values {seen[name]}")
        if not math.isfinite(figures[name]):
            raise SpiceError(f"figure {name} is not finite: {figures[name]}")
    return figures


def decoded(raw):
    if b"\0" in raw:
        raise SpiceError("log is garbled (NUL bytes)")
    try:
        return raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise SpiceError(f"log is garbled ({error})") from None


def check_log(raw, returncode=0, required=(), errors=b""):
    """Figures from a log, or SpiceError for a run that cannot be trusted.

    errors is what ngspice wrote to its standard error, kept apart so that its
    notes cannot split a figure's line; error markers are looked for in both.
    """
    if returncode != 0:
        raise SpiceError(f"ngspice exited with status {returncode}")
    text = decoded(raw)
    both = text + "\n" + decoded(errors)

    for line in both.splitlines():
        for marker in ERROR_MARKERS:
            if marker in line:
                raise SpiceError(f"ngspice error: {line.strip()}")

    if ANALYSIS_MARKER not in both:
        raise SpiceError("the deck ran no analysis")
    return parse(text, required)


def stop_line(*streams):
    """The line that reports a "timestep too small" stop, or None."""
    for raw in streams:
        for line in raw.decode("utf-8", "replace").splitlines():
            if STOP_MARKER in line.lower():
                return line.strip()
    return None


def gear_switch(deck):
    """True for a deck that holds the gear parameter and still runs trapezoidal."""
    values = GEAR_PARAM.findall(deck)
    if not values:
        return False
    try:
        return float(values[-1]) == 0
    except ValueError:
        return False


# ngspice's d_cosim compares each new output of the controller with event storage that it
# allocates and never initialises (valgrind), and in its source as we read it an output whose
# first change equals what that memory held is never passed on. In one CI run the trip deck read
# fuses 4 to 7 as open at slow_cold, under CI's environment only, and read them right with
# MALLOC_PERTURB_ set, which makes glibc fill fresh and freed memory with a byte pattern that is
# no output value (design notes, Runs that follow the deck's text). The Makefile exports the same value for the decks that signoff runs itself.
MALLOC_PERTURB = "85"


def ngspice_env():
    """The environment of an ngspice run: the caller's, with MALLOC_PERTURB_ fixed."""
    env = dict(os.environ)
    env["MALLOC_PERTURB_"] = MALLOC_PERTURB
    return env


def simulate(deck, folder, required, kit):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "deck.sp").write_text(deck)
    log = folder / "ngspice.log"
    notes = folder / "ngspice.err"
    # Standard error goes to a file of its own: merged, a gmin-stepping note once split
    # a figure's line in two and the figure was lost.
    try:
        with open(log, "wb") as output, open(notes, "wb") as errors:
            process = subprocess.run(
                ["ngspice", "-b", "deck.sp"],
                cwd=folder,
                env=ngspice_env(),
                stdin=subprocess.DEVNULL,
                stdout=output,
                stderr=errors,
            )
    except OSError as error:
        raise SpiceError(f"cannot start ngspice: {error}") from None
    try:
        raw, noted = log.read_bytes(), notes.read_bytes()
    except OSError as error:
        raise SpiceError(f"{log}: cannot read the log: {error.strerror}") from None
    stop = stop_line(raw, noted)
    if stop:
        raise Stopped(f"{log}: ngspice error: {stop}")
    try:
        return check_log(raw, process.returncode, required, noted)
    except SpiceError as error:
        raise SpiceError(f"{log}: {error}") from None


def run(deck, folder, required=(), kit=True):
    """Write a rendered deck into folder, run ngspice there and return its figures.

    A deck that holds the gear parameter and stops with "timestep too small" is
    run once more in the same folder with gear=1. The stopped run's files are
    kept as stopped.sp, stopped.log and stopped.err, and a stop under gear fails.
    """
    folder = Path(folder)
    try:
        return simulate(deck, folder, required, kit)
    except Stopped:
        if not gear_switch(deck):
            raise

    for name, kept in STOPPED.items():
        if (folder / name).exists():
            (folder / name).replace(folder / kept)
    gear_reruns.append(folder)
    print(
        f"gear rerun: {folder} stopped with \"timestep too small\" under trapezoidal integration "
        "and is run once more with gear",
        flush=True,
    )
    deck = "\n".join(with_params(deck.splitlines(), {"gear": 1})) + "\n"
    try:
        return simulate(deck, folder, required, kit)
    except Stopped as error:
        raise SpiceError(f"{error}, under gear too (the trapezoidal run's log is {folder / 'stopped.log'})") from None
