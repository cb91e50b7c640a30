"""fiemo's ngspice runner: one deck, one run folder, one thread, and the figures that the deck prints."""

import functools
import math
import os
import re
import resource
import shutil
import signal
import subprocess
from pathlib import Path

from . import kit

CPU_LIMIT = 3600  # s of CPU time, a hang guard only
DECK = "deck.spice"
LOG = "ngspice.log"

FIGURE = re.compile(r"\s*([A-Za-z_@][^\s=]*)\s*=\s*(\S+)\s*")
FAILURE = re.compile(r"\s*(error|fatal)\b(?!\s*=)|.*could not find a valid modelname|.*simulation\(s\) aborted", re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run that did not give every figure it was asked for."""

    def __init__(self, folder, reason):
        super().__init__(f"ngspice run in {folder}: {reason}")
        self.folder = Path(folder)
        self.reason = reason


def corners(models):
    """The section names of the kit's combined library, such as tt, ss, ff, sf and fs."""
    return [match[1] for match in re.finditer(r"^\.lib\s+(\S+)\s*$", models.read_text(), re.MULTILINE)]


def run(deck, folder, figures, corner="tt", temp=27, cpu_limit=CPU_LIMIT):
    """Run deck at corner and temp in folder and return every printed `name = number` as a dict.

    The deck's first line is its title, as in any SPICE deck. The models, `wnflag=1` and the temperature go
    right after it. ngspice keeps the first value of an option given twice, so a later `.option wnflag=0`
    in the deck does not unset it.
    """
    folder = Path(folder)
    try:
        models = kit.models()
    except kit.KitError as error:
        raise SpiceError(folder, str(error)) from error
    if corner not in corners(models):
        raise SpiceError(folder, f"corner {corner!r} is not a section of {models.name}, "
                                 f"which has {', '.join(corners(models))}")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise SpiceError(folder, f"temp must be a number in degrees C, not {temp!r}")
    title, _newline, body = deck.partition("\n")
    if not body.strip():
        raise SpiceError(folder, "the deck has a title line and nothing else")

    # full deck
    header = [f".lib {models} {corner}", ".option wnflag=1", f".temp {temp:g}"]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / DECK
    path.write_text("\n".join([title, *header, body]))

    # run and judge
    status, output = ngspice(path, cpu_limit)
    failures = [line.strip() for line in output.splitlines() if FAILURE.match(line)]
    if status != 0 or failures:
        shown = "; ".join(failures[:3]) or "no error line"
        raise SpiceError(folder, f"ngspice exited with status {status}: {shown} (see {LOG})")
    try:
        found = parse(output)
    except ValueError as error:
        raise SpiceError(folder, f"{error} (see {LOG})") from error
    missing = [name for name in figures if name not in found]
    if missing or not found:
        raise SpiceError(folder, f"the deck printed no {', '.join(missing) or 'figure'} (see {LOG})")
    return found


def ngspice(path, cpu_limit=CPU_LIMIT):
    """Run ngspice in batch mode on the deck at path, in its folder with one thread; return status and output."""
    path = Path(path)
    folder = path.parent
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError(folder, "ngspice is not on PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    # The hang guard is CPU time rather than wall time, so a loaded machine cannot trip it.
    process = subprocess.run([program, "-b", path.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             preexec_fn=functools.partial(limit_cpu, cpu_limit))
    output = process.stdout.decode(errors="replace")
    (folder / LOG).write_text(output)
    if process.returncode == -signal.SIGXCPU:
        raise SpiceError(folder, f"ngspice ran past its limit of {cpu_limit} s of CPU time (see {LOG})")
    if process.returncode < 0:
        raise SpiceError(folder, f"ngspice was stopped by {signal.Signals(-process.returncode).name} (see {LOG})")
    return process.returncode, output


def limit_cpu(seconds):
    _soft, hard = resource.getrlimit(resource.RLIMIT_CPU)
    if hard != resource.RLIM_INFINITY:
        seconds = min(seconds, hard)
    resource.setrlimit(resource.RLIMIT_CPU, (int(seconds), hard))


def parse(output):
    """Every `name = number` line of ngspice's output as a dict.

    A value that is not a finite number, or a name printed twice with two values, raises ValueError.
    """
    found = {}
    for line in output.splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, text = match[1], match[2]
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{name} was printed as {text!r}, which is not a finite number")
        if name in found and found[name] != value:
            raise ValueError(f"{name} was printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    return found
