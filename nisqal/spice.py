import os
import subprocess
from pathlib import Path

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SpiceError(Exception):
    pass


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
