"""Runs one ngspice deck in its own folder and reads the RESULT lines it echoes.

A deck prints every figure the code reads as `RESULT name value`, one per line,
from its .control block. A measure that failed leaves the value empty, which
comes back as None so that the caller decides whether that is a violation or
an error. Anything else that goes wrong (a non-zero exit, an ngspice error that
is not a failed measure, a result line we cannot read) raises SpiceError naming
the run folder. ngspice runs under setpriv with a death signal, so it ends with
the thread that started it when our process is killed. Each run's CPU seconds are read
from the kernel when it is reaped, and a run is added to the ledger file named by
TWILIGHT_LEDGER when that is set, so that a stage can sum the ngspice time it spent.

A deck of several transients can name each one with an `echo "TRANSIENT name"` line before
it. In batch mode ngspice goes on after a transient that stopped on "Timestep too small",
exits 0 (1, with an empty netlist error, when the last transient stopped) and lets wrdata
write the waveform up to the stop, so run(..., stops=True) lists such transients in
Result.stopped instead of raising, and the caller must not read their files.
"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

FATAL = re.compile(
    r"(timestep too small|simulation\(s\) aborted|singular matrix|"
    r"could not find|unknown subckt|unknown model|no such file|"
    r"fatal|aborted|analysis not run)", re.IGNORECASE)
TIMESTEP = re.compile(r"timestep too small", re.IGNORECASE)
MARK = re.compile(r"^TRANSIENT (\S+)$", re.MULTILINE)
# lines after a stopped transient, the last two where it was the last of the deck
STOP_FOLLOWS = ("tran simulation(s) aborted", "Error: incomplete or empty netlist")
MEASURE_ERRORS = re.compile(
    r"^Error: (measure\s+\S+|&\S+: no such variable|.*\bfailed!?$)", re.IGNORECASE)

# util-linux. preexec_fn could set the death signal too, but it is not safe with threads.
SETPRIV = Path("/usr/bin/setpriv")
NGSPICE = "ngspice"
LEDGER = "TWILIGHT_LEDGER"


class SpiceError(Exception):
    pass


@dataclass
class Result:
    folder: Path
    values: dict = field(default_factory=dict)   # name -> list of floats or None, in print order
    cpu_seconds: float = 0.0                     # user and system time of the ngspice process
    stopped: list = field(default_factory=list)  # transients that stopped on their time step, with stops

    def one(self, name):
        series = self.values.get(name)
        if not series:
            raise SpiceError(f"{self.folder}: deck printed no RESULT {name}")
        if len(series) != 1:
            raise SpiceError(f"{self.folder}: RESULT {name} printed {len(series)} times, expected once")
        return series[0]


def command():
    """The ngspice command line, with its death signal."""
    if not SETPRIV.is_file():
        raise SpiceError(f"{SETPRIV} missing (util-linux); it ends ngspice with its parent")
    if shutil.which(NGSPICE) is None:
        raise SpiceError(f"{NGSPICE} not found on PATH")
    return [str(SETPRIV), "--pdeathsig", "KILL", NGSPICE, "-b", "deck.sp"]


def run(deck, folder, stops=False):
    folder = Path(folder)
    line = command()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    log = folder / "run.log"
    with open(log, "w") as handle:
        returncode, cpu = reaped(subprocess.Popen(line, cwd=folder, env=kit.environment(), stdout=handle,
                                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL))
    record(folder, cpu)
    text = log.read_text(errors="replace")
    if returncode != 0 and not (stops and last_stopped(text, folder)):
        fatal = [line.strip() for line in text.splitlines() if FATAL.search(line) and not line.startswith("Note")]
        cause = f": {fatal[0]}" if fatal else ", see run.log"
        raise SpiceError(f"{folder}: ngspice exited {returncode}{cause}")
    result = parse(text, folder, stops)
    result.cpu_seconds = cpu
    return result


def last_stopped(text, folder):
    """ngspice -b exits 1 when the last transient of the deck stopped on its time step."""
    marks = MARK.findall(text)
    return bool(marks) and parse(text, folder, stops=True).stopped[-1:] == marks[-1:]


def reaped(process):
    """Exit code and CPU seconds of a finished process. setpriv execs ngspice in place, so
    the usage is ngspice's own."""
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def record(folder, cpu):
    """One line a run in the stage's ledger: CPU seconds and run folder."""
    path = os.environ.get(LEDGER)
    if path:
        with open(path, "a") as handle:
            handle.write(f"{cpu:.3f}\t{folder}\n")


def recovered(lines, at):
    """A singular matrix in the operating point that ngspice's gmin stepping then solved, as
    with many probe instances whose floating nodes sit at exactly zero under a clear."""
    if not lines[at].strip().startswith("Warning: singular matrix"):
        return False
    following = [line.strip() for line in lines[at + 1:at + 5] if line.strip()]
    return following[:2] == ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]


def parse(text, folder, stops=False):
    result = Result(Path(folder))
    lines = text.splitlines()
    transient = None
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        mark = MARK.match(stripped)
        if mark:
            transient = mark.group(1)
        elif stops and transient and TIMESTEP.search(stripped):
            if transient not in result.stopped:
                result.stopped.append(transient)
        elif stops and transient in result.stopped and stripped in STOP_FOLLOWS:
            continue
        elif stripped.startswith("RESULT"):
            words = stripped.split()
            if len(words) == 2:
                result.values.setdefault(words[1], []).append(None)
                continue
            if len(words) != 3:
                raise SpiceError(f"{folder}/run.log:{number}: cannot read {stripped!r}")
            try:
                value = float(words[2])
            except ValueError:
                raise SpiceError(f"{folder}/run.log:{number}: cannot read {stripped!r}") from None
            result.values.setdefault(words[1], []).append(value)
        elif MEASURE_ERRORS.match(stripped):
            continue
        elif recovered(lines, number - 1):
            continue
        elif FATAL.search(stripped) or stripped.lower().startswith("error"):
            raise SpiceError(f"{folder}/run.log:{number}: {stripped}")
    if not result.values:
        raise SpiceError(f"{folder}: ngspice printed no RESULT line, see run.log")
    return result
