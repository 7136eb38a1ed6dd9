import os
import subprocess
import tempfile
from pathlib import Path


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the sky130A Magic setup cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise RuntimeError(f"{path} is missing")
    return path


def run(script, cwd=None, timeout=600):
    """Runs a Magic script in batch mode and returns its output; a Tcl error or a non-zero exit raises."""
    with tempfile.TemporaryDirectory() as work:
        wrapper = Path(work) / "run.tcl"
        # Magic keeps going after an error in a script, so the body is caught and the marker checked.
        wrapper.write_text("crashbackups stop\nif {[catch {\n" + script + "\n} problem]} {\n"
                           "    puts \"NISQAL ERROR: $problem\"\n} else {\n    puts \"NISQAL DONE\"\n}\nquit -noprompt\n")
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(wrapper)],
                                cwd=cwd or work, capture_output=True, text=True, timeout=timeout,
                                stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "NISQAL DONE" not in output:
        tail = "\n".join(output.splitlines()[-20:])
        raise RuntimeError(f"magic failed (exit {result.returncode}):\n{tail}")
    return output


def gds(tcl, out):
    tcl, out = Path(tcl).resolve(), Path(out).resolve()
    if not tcl.is_file():
        raise FileNotFoundError(tcl)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_suffix(".gds.part")
    run(f"source {{{tcl}}}\ngds write {{{partial}}}")
    partial.replace(out)
    return out
