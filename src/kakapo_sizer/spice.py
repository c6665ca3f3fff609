# =============================================================================
# spice.py  ngspice batch runs and their printed figures
# =============================================================================

import math
import os
import re
import subprocess
from pathlib import Path

from .errors import KakapoError
from .files import staged


# ---------------------------------------------------------------- log patterns

# lines after which a run's results are worthless
ERROR = re.compile(
    r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)"
    r"|simulation\(s\) aborted|interrupted due to error|Timestep too small"
    r"|no such (?:command|vector)|is not a valid .* line, ignored|Undefined parameter"
    r"|Unable to open input file|could not find a valid modelname"
    r"|Too (?:few|many) parameters for subcircuit|Warning from checkvalid"
    r"|^\s*\.?meas\w*\s.*\bfailed!"
)

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")

# enough for the comparator benches, each of which takes seconds
MINUTES = 10


# ---------------------------------------------------------------- runs


def errors(text):
    """The lines of an ngspice log that void its run."""
    return [line.strip()[:200] for line in text.splitlines() if ERROR.search(line)]


def run(deck, folder, name, minutes=MINUTES, files=None):
    """Run the deck text in batch as folder/NAME.sp and return its log.

    The run works in a scratch folder, so the deck and every file it writes
    reach folder only when ngspice ends cleanly.  A failed run leaves only its
    whole log, folder/NAME.log, and raises KakapoError with the lines that failed.
    files maps further names to the text that the run needs beside the deck,
    such as a .spiceinit.
    """
    folder = Path(folder)
    environment = dict(os.environ)
    # keep one thread where no .spiceinit says so
    environment.setdefault("OMP_NUM_THREADS", "1")
    with staged(folder) as scratch:
        (scratch / f"{name}.sp").write_text(deck)
        for other, text in (files or {}).items():
            (scratch / other).write_text(text)
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=scratch, env=environment,
                                  stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, errors="replace", timeout=minutes * 60)
        except FileNotFoundError:
            raise KakapoError("ngspice is not on PATH, so no deck can run") from None
        except subprocess.TimeoutExpired:
            raise KakapoError(f"ngspice ran {name}.sp for over {minutes} minutes and was stopped") from None
        log = folder / f"{name}.log"
        found = errors(done.stdout)
        if found or done.returncode != 0:
            folder.mkdir(parents=True, exist_ok=True)
            log.write_text(done.stdout)
            shown = "; ".join(found[:3]) or f"exit code {done.returncode} and no error line"
            raise KakapoError(f"ngspice failed on {name}.sp: {shown}; see {log}")
        (scratch / log.name).write_text(done.stdout)
    return done.stdout


# ---------------------------------------------------------------- figures


def figures(text, names):
    """{name: value} of the lines 'name = number' for each of names.

    A name that is never printed, printed with no finite number (a failed
    measure prints 'failed'), or printed twice with two values is refused.
    """
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name, word = wanted[match[1].lower()], match[2]
        if not NUMBER.fullmatch(word) or not math.isfinite(float(word)):
            raise KakapoError(f"the line '{line.strip()[:80]}' gives {name} no finite number")
        value = float(word)
        if name in found and found[name] != value:
            raise KakapoError(f"{name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise KakapoError(f"no line 'name = number' gives {', '.join(missing)}")
    return found
