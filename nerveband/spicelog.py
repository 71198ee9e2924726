import os
import re
import sys
from pathlib import Path

from .rawfile import RawFileError, read_raw

FALLBACK = re.compile(r"Transient op (started|finished)")

# ngspice warns on every rung of its operating-point ladder that fails, even when
# a later rung converges, so these lines alone are not a failed run.
BENIGN = re.compile(r"^\s*Warning: (Dynamic gmin|True gmin|source) stepping failed\s*$")

FAILURES = [
    re.compile(r"^\s*(Error|ERROR|Fatal)\b"),
    re.compile(r"\bfailed\b"),
    re.compile(r"\bno such (vector|variable|command|plot|device|parameter|model)\b"),
    re.compile(r"not available or has zero length"),
    re.compile(r"can't find model"),
    re.compile(r"[Tt]ime ?step too small"),
    re.compile(r"simulation\(s\) aborted"),
    re.compile(r"[Ss]imulation interrupted"),
    re.compile(r"no simulations run"),
    re.compile(r"could not be simulated"),
]


class SimulationError(RuntimeError):
    pass


def check_log(text):
    """Raise SimulationError on a transient-fallback operating point, an ngspice error or a failed measure."""
    for line in text.splitlines():
        if FALLBACK.search(line):
            raise SimulationError("operating point came from ngspice's transient fallback "
                                  f"({line.strip()!r}), so it may not be a DC solution")

    for line in text.splitlines():
        # the deck's title is echoed here and may hold any word
        if line.startswith("Circuit:") or BENIGN.match(line):
            continue
        for pattern in FAILURES:
            if pattern.search(line):
                raise SimulationError(f"ngspice log reports a failure: {line.strip()!r}")


def _read_log(directory, log_name):
    if directory is None:
        if "SIGNOFF_DIR" not in os.environ:
            raise SimulationError("SIGNOFF_DIR is not set and no run folder was given")
        directory = os.environ["SIGNOFF_DIR"]
    log = Path(directory) / log_name
    try:
        return Path(directory), log.read_text(errors="replace")
    except OSError as error:
        raise SimulationError(f"{log}: cannot read log ({error.strerror})") from error


def open_run(raw_name, directory=None, log_name="run.log"):
    """Plots of a bench run whose log has passed check_log.

    The run folder is $SIGNOFF_DIR unless given. On any fault the reason goes to
    stderr and the script exits with status 1 before it prints a figure.
    """
    try:
        directory, text = _read_log(directory, log_name)
        check_log(text)
        return read_raw(directory / raw_name)
    except (SimulationError, RawFileError) as error:
        print(f"{Path(sys.argv[0]).name}: {error}", file=sys.stderr)
        raise SystemExit(1) from None
