import math
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(Exception):
    pass


VALUE_LINE = re.compile(rf"\s*(?P<name>[a-z_][a-z0-9_]*)\s*=\s*(?P<value>{NUMBER}|nan|-?inf)(\s.*)?", re.IGNORECASE)


def printed_values(log, names):
    """The value printed once for each name as `name = value`; an error line, a missing,
    repeated or non-finite value fails."""
    found = {}
    for line in log.splitlines():
        if re.match(r"\s*error\b", line, re.IGNORECASE):
            raise SpiceError(f"ngspice reported {line.strip()!r}")
        match = VALUE_LINE.fullmatch(line)
        if not match or match["name"].lower() not in names:
            continue
        name = match["name"].lower()
        if name in found:
            raise SpiceError(f"{name} is printed more than once")
        found[name] = float(match["value"])
    for name in names:
        if name not in found:
            raise SpiceError(f"no {name} in the ngspice output")
        if not math.isfinite(found[name]):
            raise SpiceError(f"{name} is {found[name]}")
    return found


def number(text):
    """A SPICE value with an optional scale suffix; anything after the suffix is refused."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def logical_lines(text):
    """Lines of a netlist with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", line)[0].strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line {line!r} with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def run(text, run_dir, timeout):
    """Runs a deck with one ngspice thread in its own folder and returns the log."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.sp").write_text(text)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    log = run_dir / "ngspice.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran longer than {timeout} s, see {log}") from None
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed with exit {result.returncode}, see {log}")
    return log.read_text(errors="replace")
