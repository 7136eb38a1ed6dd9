import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from nisqal import grid, loop, modes, spice
from nisqal.size import dac
from nisqal.size.ota_telescopic import VCM, VREF

KIT_RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$", re.IGNORECASE)
XHIGH_PO = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_(\d+)p(\d+))?$", re.IGNORECASE)
RESISTOR_PARAMETERS = ("l", "w", "m", "mult")

# signoff names the typical passive corner typ, the model card nominal
RES_LEVELS = {"typ": "nominal", "nominal": "nominal", "low": "low", "high": "high"}

SHORT_NAMES = {"narrowband-real": "nbr", "quadrature-2M": "q2m"}

POINTS_PER_DECADE = 20
NGSPICE_TIMEOUT = 1800


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class KitResistor:
    """A res_xhigh_po instance, `count` bodies in parallel."""

    name: str
    p: str
    n: str
    width: float
    length: float
    count: int = 1

    def ohms(self, res, temp):
        """The value that ngspice simulates, which has no temperature coefficient in its body."""
        return grid.xhigh_po_ohms(self.width, self.length, res, temp, with_tc=False) / self.count


def _parameters(words, line):
    found = {}
    for word in words:
        key, text = word.split("=", 1)
        key = key.lower()
        if key not in RESISTOR_PARAMETERS:
            raise NoiseError(f"unknown parameter {key} in {line!r}")
        if key in found:
            raise NoiseError(f"{key} is given twice in {line!r}")
        try:
            found[key] = spice.number(text)
        except ValueError:
            raise NoiseError(f"can't read {word!r} in {line!r}") from None
    return found


def kit_resistor(line):
    """The kit resistor of one logical netlist line, or None for any other line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    if not words or not words[0].lower().startswith("x"):
        return None
    pins = [word for word in words[1:] if "=" not in word]
    if not pins or not KIT_RESISTOR.match(pins[-1]):
        return None
    model = pins[-1]
    match = XHIGH_PO.match(model)
    if not match:
        raise NoiseError(f"no noise substitute for {model} in {line!r}")
    if len(pins) != 4:
        raise NoiseError(f"a kit resistor has two ends and a body terminal, in {line!r}")
    parameters = _parameters([word for word in words[1:] if "=" in word], line)

    width = float(f"{match[1]}.{match[2]}") if match[1] else parameters.get("w")
    if width is None:
        raise NoiseError(f"no width for {model} in {line!r}")
    if match[1] and parameters.get("w", width) != width:
        raise NoiseError(f"w= disagrees with the width in the model name in {line!r}")
    length = parameters.get("l")
    if length is None or length <= 0:
        raise NoiseError(f"no positive l= in {line!r}")
    # mult scales only the kit's mismatch, m is the count of bodies in parallel
    count = parameters.get("m", 1.0)
    if count < 1 or count != int(count):
        raise NoiseError(f"multiplier {count:g} is not a whole number in {line!r}")
    return KitResistor(words[0], pins[0], pins[1], width, length, int(count))


def _statements(lines):
    """Physical line spans [first, last] of each statement, continuations joined and comments skipped."""
    spans = []
    for k, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and spans:
            spans[-1][1] = k
        elif stripped and not stripped.startswith(("*", "$", ";")):
            spans.append([k, k])
    return spans


def _rewrite(text, replacement):
    try:
        spice.logical_lines(text)
    except ValueError as error:
        raise NoiseError(str(error)) from None
    lines = text.splitlines()
    spans = _statements(lines)
    statements = [spice.logical_lines("\n".join(lines[first:last + 1]))[0] for first, last in spans]
    names = {statement.split()[0].lower() for statement in statements}

    changes = {}
    for (first, last), statement in zip(spans, statements):
        resistor = kit_resistor(statement)
        if resistor is None:
            continue
        original = lines[first:last + 1]
        new_lines = replacement(resistor, original)
        taken = [line.split()[0] for line in new_lines if line not in original and line.split()[0].lower() in names]
        if taken:
            raise NoiseError(f"{' '.join(taken)} is already in the netlist")
        changes[first] = (last, new_lines)
    if not changes:
        return text

    result = []
    k = 0
    while k < len(lines):
        if k in changes:
            last, new_lines = changes[k]
            result += new_lines
            k = last + 1
        else:
            result.append(lines[k])
            k += 1
    return "\n".join(result) + ("\n" if text.endswith("\n") else "")


def substitute(text, res, temp):
    """The netlist with a linear resistor of each kit resistor's value, at the level res and the
    temperature temp, and a VCCS of -1/R across the same two nodes.

    ngspice gives the kit resistor's body no noise. The pair adds 4kT/R where the body sits and no
    conductance, since G p n p n g carries g V(p, n) from p to n as a resistor of conductance g does.
    The kit's two heads are plain resistors with noise of their own, so they count twice, which is
    under 0.2 % of a figure.
    """
    def replacement(resistor, original):
        ohms = float(f"{resistor.ohms(res, temp):.12g}")
        p, n = resistor.p, resistor.n
        return original + [f"rnoise_{resistor.name} {p} {n} {ohms:.12g}",
                           f"gnoise_{resistor.name} {p} {n} {p} {n} {-1 / ohms:.12g}"]
    return _rewrite(text, replacement)


def linear(text, res, temp):
    """The netlist with a linear resistor of each kit resistor's value in its place."""
    def replacement(resistor, original):
        return [f"rlinear_{resistor.name} {resistor.p} {resistor.n} {resistor.ohms(res, temp):.12g}"]
    return _rewrite(text, replacement)


def kit_resistors(text):
    try:
        lines = spice.logical_lines(text)
    except ValueError as error:
        raise NoiseError(str(error)) from None
    return [resistor for resistor in map(kit_resistor, lines) if resistor is not None]


def subcircuit_ports(text, cell):
    try:
        lines = spice.logical_lines(text)
    except ValueError as error:
        raise NoiseError(str(error)) from None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise NoiseError(f"the netlist has no subcircuit {cell}")


def short_name(mode):
    return SHORT_NAMES.get(mode.name, re.sub(r"\W", "_", mode.name).lower())


def bodies(total, r1, temp, frequencies):
    """An rms current over a band in R1 bodies, the current noise 4kT/R1 of R1 over the same band."""
    start, stop = frequencies
    return total ** 2 / (loop.four_kt(temp) / r1 * (stop - start))


def analysis_lines(runs, source):
    """Control lines that run one noise analysis for each (name, output node, band) and print its
    total under the name. onoise_total is the rms output over the band, so with a transresistance
    of 1 ohm it is the rms current in amperes."""
    lines = []
    for name, output, (start, stop) in runs:
        # a total left from an earlier analysis would stand in for one that aborted
        lines += ["destroy all",
                  f"noise v({output}) {source} dec {POINTS_PER_DECADE} {start:.9g} {stop:.9g}",
                  f"let {name} = onoise_total", f"print {name}"]
    return lines


def totals(log, names, temp):
    """The totals that the analyses printed; an aborted analysis or one at another temperature fails."""
    aborted = re.search(r"^.*(simulation\(s\) aborted|no such plot|not available).*$", log,
                        re.MULTILINE | re.IGNORECASE)
    if aborted:
        raise NoiseError(f"ngspice reported {aborted[0].strip()!r}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not temperatures:
        raise NoiseError("ngspice ran no analysis")
    if any(abs(value - temp) > 0.01 for value in temperatures):
        raise NoiseError(f"ngspice ran at {' '.join(f'{value:g}' for value in sorted(temperatures))} C, not {temp:g} C")
    try:
        values = spice.printed_values(log, [name.lower() for name in names])
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None
    negative = [name for name, value in values.items() if value < 0]
    if negative:
        raise NoiseError(f"{' '.join(negative)} is negative")
    return values


def simulate(deck, run_dir, names, temp):
    try:
        log = spice.run(deck, run_dir, NGSPICE_TIMEOUT)
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None
    return totals(log, names, temp)


def largest(figures):
    if not figures:
        raise NoiseError("no figures to take the largest of")
    unreadable = [name for name, value in figures.items() if not math.isfinite(value)]
    if unreadable:
        raise NoiseError(f"{' '.join(unreadable)} is not a number")
    name = max(figures, key=figures.get)
    return name, figures[name]


DAC1_CODES = {"balanced": (4, 3), "one_side": (7, 7)}
DAC1_PATHS = {"i": ("ip", "in"), "q": ("qp", "qn")}
DAC1_PORTS = ("vdd", "vss", "iref", "vbn_cas", "vbp_ret", "clk_dac", "ip", "in", "qp", "qn",
              *(f"d{path}{n}" for path in "iq" for n in range(dac.LINES)))
LINEAR_CHECK = ("balanced", "i", "narrowband-real")


def dac1_deck(header, cells, ports, codes, r1, runs, cell="dac1"):
    """DAC1 at one pair of static codes, with a noise analysis of a path's differential current for
    each run. Each port meets the net of its own name."""
    missing = [port for port in DAC1_PORTS if port not in ports]
    if missing:
        raise NoiseError(f"{cell} has no port {' '.join(missing)}")
    design = dac.Design(r1, None)
    model = f"sky130_fd_pr__res_xhigh_po_{str(design.r1_width).replace('.', 'p')}"
    i_code, q_code = codes
    lines = [
        f"{cell} noise, I at {i_code} and Q at {q_code}, generated by nisqal.noise",
        f'.include "{header}"',
        f'.include "{cells}"',
        f".param vcm_v={VCM} vref_v={VREF}",
        "",
        "* ngspice runs .noise only from a source with an ac value, which sets no more than inoise",
        "vsupply vdd 0 dc {vdd} ac 1",
        "vground vss 0 0",
        "",
        "* The reference current is vref over a res_xhigh_po of R1's width, as in the static bench, read",
        "* at the operating point and then held by a current source. ngspice gives a current source no",
        "* noise, so the bias cell's noise stays out of DAC1's figure.",
        "vref vr 0 {vref_v}",
        f"xrref vr vr_sense vss {model} l={design.reference_length:g}",
        "vsense vr_sense 0 0",
        f"ireference vdd iref dc {design.reference_current:.6g}",
        f"icascode vdd vbn_cas dc {design.reference_current:.6g}",
        f"ireturn vbp_ret vss dc {design.reference_current / 2:.6g}",
        "",
        "* virtual grounds held at vcm",
        *(f"v{output} {output} 0 {{vcm_v}}" for output in dac.OUTPUTS),
        "",
        "* latches open, code lines static",
        "vclk clk_dac 0 {vdd}",
    ]
    for path, code in (("i", i_code), ("q", q_code)):
        for n, bit in enumerate(dac.thermometer(code)):
            lines.append(f"vd{path}{n} d{path}{n} 0 {'{vdd}' if bit else '0'}")
    lines += ["", "* each path's differential current as a voltage, 1 V per A"]
    lines += [f"h{path} noise_{path} 0 poly(2) v{p} v{n} 0 1 -1" for path, (p, n) in DAC1_PATHS.items()]
    lines += ["", f"xdut {' '.join(ports)} {cell}", dac.nodesets(), "",
              ".control", "op", "let reference = i(vsense)", "print reference", "alter ireference dc = reference",
              "alter icascode dc = reference", "let half = reference / 2", "alter ireturn dc = half",
              *analysis_lines(runs, "vsupply"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _environment(environment, key):
    value = environment.get(key)
    if not value:
        raise NoiseError(f"${key} is not set")
    return value


def dac1(environment, cell="dac1"):
    """DAC1's noise in R1 bodies for each code, path and band, and the percentage by which the deck
    with linear stand-ins for the kit resistors differs, for one of them."""
    netlist = Path(_environment(environment, "SIGNOFF_NETLIST"))
    header = Path(_environment(environment, "SIGNOFF_HEADER")).resolve()
    folder = Path(_environment(environment, "SIGNOFF_DIR")).resolve()
    level = _environment(environment, "SIGNOFF_RES")
    if level not in RES_LEVELS:
        raise NoiseError(f"res level {level!r} is none of {' '.join(RES_LEVELS)}")
    res = RES_LEVELS[level]
    try:
        temp = float(_environment(environment, "SIGNOFF_TEMP"))
    except ValueError:
        raise NoiseError(f"$SIGNOFF_TEMP {environment['SIGNOFF_TEMP']!r} is not a number") from None
    if not netlist.is_file():
        raise NoiseError(f"the netlist {netlist} is missing")
    if not header.is_file():
        raise NoiseError(f"the header {header} is missing")
    text = netlist.read_text()
    ports = subcircuit_ports(text, cell)

    all_modes = modes.load_all()
    r1 = loop.choose_r1(list(all_modes.values()))[0]
    # The body is R1 as ngspice has it at this res level, since the full scale that the noise is
    # measured against is 0.5 V over that R1.
    r1_body = grid.xhigh_po_ohms(*loop.r1_width(r1), res, temp, with_tc=False)
    bands = {short_name(mode): loop.noise_band(mode) for mode in all_modes.values()}
    folder.mkdir(parents=True, exist_ok=True)
    substituted = folder / f"{cell}_noise_cells.spice"
    substituted.write_text(substitute(text, res, temp))
    stand_ins = folder / f"{cell}_linear_cells.spice"
    stand_ins.write_text(linear(text, res, temp))

    figures = {}
    for code_name, codes in DAC1_CODES.items():
        runs = [(f"{code_name}_{path}_{short}", f"noise_{path}", frequencies)
                for path in DAC1_PATHS for short, frequencies in bands.items()]
        deck = dac1_deck(header, substituted, ports, codes, r1, runs, cell)
        found = simulate(deck, folder / f"noise_{code_name}", [name for name, _, _ in runs], temp)
        figures |= {name: bodies(found[name], r1_body, temp, frequencies) for name, _, frequencies in runs}

    code_name, path, mode_name = LINEAR_CHECK
    if mode_name not in all_modes:
        raise NoiseError(f"no mode {mode_name} for the linear stand-in check")
    short = short_name(all_modes[mode_name])
    run = (f"linear_{path}_{short}", f"noise_{path}", bands[short])
    deck = dac1_deck(header, stand_ins, ports, DAC1_CODES[code_name], r1, [run], cell)
    found = simulate(deck, folder / "noise_linear", [run[0]], temp)
    compared = figures[f"{code_name}_{path}_{short}"]
    if not compared > 0:
        raise NoiseError(f"{code_name}_{path}_{short} is {compared:g}, so the linear stand-ins have nothing to meet")
    error_pct = abs(bodies(found[run[0]], r1_body, temp, run[2]) / compared - 1) * 100
    return figures, error_pct


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.noise")
    parser.add_argument("cell", choices=["dac1"])
    arguments = parser.parse_args(argv)
    try:
        figures, error_pct = dac1(os.environ, arguments.cell)
        _, worst = largest(figures)
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"bodies = {worst:.6g}")
    print(f"linear_error_pct = {error_pct:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
