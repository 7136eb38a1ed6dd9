import argparse
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from nisqal import spice
from nisqal.layout import magic

TCL = Path(__file__).with_name("extract.tcl")
KIT_MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$", re.IGNORECASE)
KIT_MIM = re.compile(r"sky130_fd_pr__cap_mim_m\d_\d$", re.IGNORECASE)
KIT_RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$", re.IGNORECASE)
CAPACITANCE_SPREAD = 0.05


class ExtractError(Exception):
    pass


@dataclass
class Summary:
    mosfet_instances: int
    mosfets: int
    mim_instances: int
    mims: int
    resistors: int
    capacitors: int
    capacitance_f: float


def value(text, cell, line):
    try:
        return spice.number(text)
    except ValueError as error:
        raise ExtractError(f"{cell}: {error} in {line!r}") from None


def logical_lines(text, cell="netlist"):
    try:
        return spice.logical_lines(text)
    except ValueError as error:
        raise ExtractError(f"{cell}: {error}") from None


def schematic_ports(schematic, cell):
    path = Path(schematic)
    if not path.is_file():
        raise ExtractError(f"{cell}: the schematic {path} is missing")
    for line in logical_lines(path.read_text(), cell):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            if not ports:
                raise ExtractError(f"{cell}: the schematic {path} gives {cell} no ports")
            return ports
    raise ExtractError(f"{cell}: the schematic {path} has no subcircuit {cell}")


def multiplier(words, cell, line):
    found = [value(word.split("=", 1)[1], cell, line) for word in words if word.lower().startswith("m=")]
    if len(found) > 1:
        raise ExtractError(f"{cell}: two multipliers in {line!r}")
    count = found[0] if found else 1.0
    if count < 1 or count != int(count):
        raise ExtractError(f"{cell}: multiplier {count:g} is not a whole number in {line!r}")
    return int(count)


def finish(raw, cell, ports):
    """Magic's flat netlist of CELL as a subcircuit named CELL with the schematic's ports.

    A merged device carries M=, which ngspice multiplies by, and the kit's own multiplier, which
    scales its mismatch: mult for a MOSFET, and for a MIM capacitor mult in the combined library
    and mf in the per-device model files. Without it a merged device draws the mismatch of one
    finger for the whole device.
    """
    lines = logical_lines(raw, cell)
    subckts = [k for k, line in enumerate(lines) if line.split()[0].lower() == ".subckt"]
    ends = [k for k, line in enumerate(lines) if line.split()[0].lower() == ".ends"]
    if not subckts:
        raise ExtractError(f"{cell}: the extracted netlist has no .subckt line")
    if len(subckts) != 1:
        raise ExtractError(f"{cell}: the extracted netlist has {len(subckts)} subcircuits, a flat one was expected")
    if not ends or ends[-1] < subckts[0]:
        raise ExtractError(f"{cell}: the extracted netlist has no .ends after its .subckt, so it is truncated")

    body = []
    nodes = set()
    for line in lines[subckts[0] + 1:ends[-1]]:
        words = line.split()
        name = words[0].lower()
        if name.startswith("x"):
            pins = [word for word in words[1:] if "=" not in word]
            if len(pins) < 2:
                raise ExtractError(f"{cell}: instance without a model in {line!r}")
            model = pins[-1]
            count = multiplier(words, cell, line)
            own = ["mult"] if KIT_MOSFET.match(model) else ["mult", "mf"] if KIT_MIM.match(model) else []
            if not own and not KIT_RESISTOR.match(model):
                raise ExtractError(f"{cell}: {model} in {line!r} is not a kit device")
            words = [word for word in words if word.split("=")[0].lower() not in ("mult", "mf")]
            words += [f"{key}={count}" for key in own]
            nodes.update(pins[:-1])
        elif name.startswith("c") or name.startswith("r"):
            if len(words) != 4:
                raise ExtractError(f"{cell}: can't read {line!r}")
            value(words[3], cell, line)
            nodes.update(words[1:3])
        else:
            raise ExtractError(f"{cell}: unexpected line {line!r} in the extracted netlist")
        body.append(" ".join(words))

    missing = [port for port in ports if port not in nodes]
    if missing:
        raise ExtractError(f"{cell}: ports {' '.join(missing)} reach no device of the extracted netlist")
    return "\n".join([f"* made by nisqal.extract from the layout of {cell}, Magic ext2spice merge conservative",
                      f".subckt {cell} {' '.join(ports)}", *body, f".ends {cell}", ""])


def summary(text, cell="netlist"):
    """Devices and capacitance of a flat extracted netlist, with M= expanded."""
    lines = logical_lines(text, cell)
    if not lines:
        raise ExtractError(f"{cell}: the netlist is empty")
    if not any(line.split()[0].lower() == ".ends" for line in lines):
        raise ExtractError(f"{cell}: the netlist has no .ends, so it is truncated")
    result = Summary(0, 0, 0, 0, 0, 0, 0.0)
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("."):
            continue
        if name.startswith("x"):
            pins = [word for word in words[1:] if "=" not in word]
            model = pins[-1] if pins else ""
            count = multiplier(words, cell, line)
            if KIT_MOSFET.match(model):
                result.mosfet_instances += 1
                result.mosfets += count
            elif KIT_MIM.match(model):
                result.mim_instances += 1
                result.mims += count
            elif KIT_RESISTOR.match(model):
                result.resistors += count
            else:
                raise ExtractError(f"{cell}: {model or 'no model'} in {line!r} is not a kit device")
        elif name.startswith("c") and len(words) == 4:
            result.capacitors += 1
            result.capacitance_f += value(words[3], cell, line)
        elif name.startswith("r") and len(words) == 4:
            result.resistors += 1
        else:
            raise ExtractError(f"{cell}: can't read {line!r}")
    if result.mosfets + result.mims + result.resistors == 0:
        raise ExtractError(f"{cell}: the netlist holds no device")
    return result


def disagreements(own, reference, cell="cell"):
    """Where a merged netlist departs from another extraction of the same layout."""
    problems = []
    for what, mine, theirs in (("MOSFETs", own.mosfets, reference.mosfets), ("MIM units", own.mims, reference.mims)):
        if mine != theirs:
            problems.append(f"{cell}: {mine} {what} after M= expansion against {theirs}")
    if reference.capacitance_f <= 0:
        problems.append(f"{cell}: the reference netlist holds no capacitance")
    elif abs(own.capacitance_f - reference.capacitance_f) > CAPACITANCE_SPREAD * reference.capacitance_f:
        problems.append(f"{cell}: {own.capacitance_f * 1e15:.1f} fF against {reference.capacitance_f * 1e15:.1f} fF, "
                        f"more than {CAPACITANCE_SPREAD:.0%} apart")
    return problems


def extract(cell, gds, schematic, out, timeout=600):
    gds, out = Path(gds).resolve(), Path(out).resolve()
    if not gds.is_file():
        raise ExtractError(f"{cell}: the layout {gds} is missing")
    ports = schematic_ports(schematic, cell)

    work = out.parent / f"{cell}.work"
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("*"):
        old.unlink()
    raw = work / f"{cell}_flat.spice"
    script = TCL.read_text().replace("@CELL@", cell).replace("@GDS@", str(gds)).replace("@OUT@", str(raw))
    try:
        magic.run(script, cwd=work, timeout=timeout)
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        raise ExtractError(f"{cell}: Magic failed on {gds}: {error}") from None
    if not raw.is_file() or raw.stat().st_size == 0:
        raise ExtractError(f"{cell}: Magic wrote no netlist to {raw}")

    text = finish(raw.read_text(errors="replace"), cell, ports)
    summary(text, cell)
    partial = out.with_suffix(".spice.part")
    partial.write_text(text)
    partial.replace(out)
    return out


def unmerged(cell, gds, schematic, out, timeout=600):
    """signoff's own extraction of the same layout, every finger an instance, for comparison.

    signoff extract returns the netlist named by a cell's `extracted` entry when there is one,
    so it is run on a configuration of its own that names the layout and the schematic alone.
    """
    gds, schematic, out = Path(gds).resolve(), Path(schematic).resolve(), Path(out).resolve()
    if not gds.is_file():
        raise ExtractError(f"{cell}: the layout {gds} is missing")
    work = out.parent / f"{cell}.signoff"
    work.mkdir(parents=True, exist_ok=True)
    produced = work / "build" / "extracted" / f"{cell}.spice"
    produced.unlink(missing_ok=True)
    (work / "cell.toml").write_text(f'kind = "analog"\nkit = "sky130"\n\n[[cell]]\nname = "{cell}"\n'
                                    f'layout = "{gds}"\nschematic = "{schematic}"\n')
    try:
        result = subprocess.run(["signoff", "extract", "cell.toml", cell], cwd=work, capture_output=True,
                                text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ExtractError(f"{cell}: signoff extract did not run: {error}") from None
    if result.returncode != 0 or not produced.is_file():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise ExtractError(f"{cell}: signoff extract failed (exit {result.returncode}):\n{tail}")
    summary(produced.read_text(), cell)
    out.write_text(produced.read_text())
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.extract",
                                     description="flat extraction with merged fingers, one Magic run per cell")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--schematic", default="design/spice", help="folder of CELL.spice, for the port order")
    parser.add_argument("--out", help="folder of the netlists (default build/extracted/own, or "
                                          "build/extracted/unmerged with --unmerged)")
    parser.add_argument("--unmerged", action="store_true",
                        help="signoff's own extraction, one instance per finger, for comparison")
    args = parser.parse_args(argv)
    run = unmerged if args.unmerged else extract
    folder = Path(args.out or f"build/extracted/{'unmerged' if args.unmerged else 'own'}")
    for cell in args.cells:
        out = folder / f"{cell}.spice"
        out.parent.mkdir(parents=True, exist_ok=True)
        try:
            run(cell, Path(args.gds) / f"{cell}.gds", Path(args.schematic) / f"{cell}.spice", out)
            found = summary(out.read_text(), cell)
        except ExtractError as error:
            print(f"extract: {error}", file=sys.stderr)
            return 1
        print(f"{out}: {found.mosfet_instances} MOSFET instances ({found.mosfets} fingers), "
              f"{found.mim_instances} MIM instances ({found.mims} units), {found.capacitors} capacitors, "
              f"{found.capacitance_f * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
