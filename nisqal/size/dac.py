import itertools
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from multiprocessing import get_context
from pathlib import Path

from nisqal import grid, loop, modes, spice
from nisqal.mismatch import relative_sigma
from nisqal.cell import Capacitor, Cell, Mos, Resistor
from nisqal.layout.tile import CommonCentroid
from nisqal.modes import kit_path
from nisqal.size.ota_telescopic import VCM, VREF
from nisqal.size.worst import Requirement, worst, worst_table

LINES = 7
PAIRS = LINES
CELLS = 2 * PAIRS
REFERENCE_UNITS = 2
OUTPUTS = ("ip", "in", "qp", "qn")

# The paper's complex DAC has 16 cells for 8 code lines. The flash here has 7 lines a path, so
# 14 cells switch and the two remaining places of the 4 by 4 core hold the reference diode.
ARRAY_COLUMNS = 4

# The widths of every device that carries a multiple of the unit current are given at this unit
# current, the first impedance level's, and scale with the unit current so that each keeps its
# current density, Vdsat and headroom.
BASE_UNIT_CURRENT = 1.1948e-6
UNIT_WIDTH = 4.0
CASCODE = (4.0, 0.5)
SWITCH_LENGTH = 0.15
LOGIC_N = (0.42, 0.15)
LOGIC_P = (0.84, 0.15)
DRIVER_UNITS = 8
GATE_UNITS = 6
CLOCK_UNITS = 16
LATCH_UNITS = 4
RETURN = (4.0, 2.0)
RETURN_UNITS = 7
RETURN_REFERENCE_UNITS = 2
DECOUPLING_SIDE = 20.0
SWAP_LOGIC_UNITS = 2
NODESET_IREF = 1.0
NODESET_CASCODE = 1.15
NODESET_RETURN = 0.85

# Every unit, return cell and bias diode stands on a res_xhigh_po of this width, whose drop at the
# nominal current is the candidate's; its 4kT/R then sets most of a path's noise.
DEGENERATION_WIDTH = 1.41
RETURN_DEGENERATION_WIDTH = 5.73
# The units' gate line is filtered from the reference diode's by a kit resistor into a gate-oxide
# capacitor, about 50 Hz, so that the diode's noise, which all units of a path share, stays below
# the narrowband-real band. At 200 Hz a path with all seven units on one side read 6.02 to 6.22 R1
# bodies on the extracted cell, 0.5 above a balanced code, and at 100 Hz 5.74 to 6.01. At power-up
# the line settles with a time constant of 3.2 ms.
FILTER_OHMS = 40e6
FILTER_WIDTH = 0.35
FILTER_BODIES = 50
FILTER_CAP = (10.0, 10.0)
FILTER_CAP_UNITS = 96
# gate capacitance a um2 of nfet_01v8 in inversion, from the kit's 4.15 nm oxide
GATE_FARADS_PER_UM2 = 8.33e-15

# a unit sigma that keeps the I/Q gain mismatch of 7 units inside R1's 0.37 % without the swapper
UNIT_SIGMA_BUDGET = 1.0
# Each mismatch sample estimates the sigma from 14 units, which spreads by about 19 %, and every
# one of the 8 samples must hold, so the prediction keeps this factor below the budget.
SAMPLE_SPREAD = 1.3
MIRROR_ERROR = 0.5
HEADROOM = 0.05
SETTLING_TAUS = 7.0
FASTEST_FS = 128e6

UNIT_LENGTHS = (1.0, 2.0, 4.0)
CASCODE_BIAS_LENGTHS = (0.5, 1.0, 2.0, 3.0)
CASCODE_BIAS_WIDTH = 0.42
SWITCH_WIDTHS = (0.84, 1.68, 3.36, 6.72)
MISMATCH_DRAWS = 300
MISMATCH_SEED = 1
NGSPICE_TIMEOUT = 600


def coupling_nets():
    """Lines that switch each period, and the output and bias nets that their coupling must not reach."""
    aggressors = {"clk_dac", "clkb"}
    for n in range(LINES):
        for path in ("i", "q"):
            aggressors |= {f"d{path}{n}", f"d{path}b{n}", f"h{path}{n}", f"{path}{n}", f"{path}b{n}",
                           f"l{path}{n}_ps", f"l{path}{n}_ns"}
        aggressors |= {f"x{n}", f"hs{n}", f"s{n}", f"ns{n}", f"ls{n}_ps", f"ls{n}_ns"}
    # The degeneration and cascode nodes carry the unit current at a high impedance, so a kick there
    # reaches an output as surely as one on the output itself.
    victims = set(OUTPUTS) | {"iref", "vbn", "vbn_cas", "vbp_ret", "e_ref", "u_ref", "e_bias", "f_ref"}
    victims |= {f"{node}{k}" for node in ("e", "u", "c") for k in range(CELLS)}
    victims |= {f"j{path}{n}" for path in ("i", "q") for n in range(PAIRS)}
    victims |= {f"f_{output}" for output in OUTPUTS}
    return aggressors, victims


def nodesets():
    """A .nodeset line that starts a bench's operating point with the bias on.

    With ideal reference currents into iref and vbn_cas, ngspice can settle on a point with a
    reference node far above the supply, since the sources have no compliance. These starting
    values, near the bias at 1.8 V, lead it to the point with the bias on."""
    return f".nodeset v(iref)={NODESET_IREF:g} v(vbn_cas)={NODESET_CASCODE:g} v(vbp_ret)={NODESET_RETURN:g}"


def thermometer(code):
    if isinstance(code, bool) or not isinstance(code, int):
        raise ValueError(f"code {code!r} is not a whole number")
    if not 0 <= code <= LINES:
        raise ValueError(f"code {code} is outside 0 to {LINES}")
    return [1 if n < code else 0 for n in range(LINES)]


def assignment(i_code, q_code):
    """Output of each cell for one pair of codes, from the swap rule of the paper's equation 11.

    Cell 2n serves I and cell 2n+1 serves Q while line n of I and line n of Q differ; while they
    agree the two cells change places. A one sinks from the positive virtual ground.
    """
    outputs = {}
    for n, (i, q) in enumerate(zip(thermometer(i_code), thermometer(q_code))):
        i_output = "ip" if i else "in"
        q_output = "qp" if q else "qn"
        swapped = i == q
        outputs[2 * n] = q_output if swapped else i_output
        outputs[2 * n + 1] = i_output if swapped else q_output
    return outputs


def output_units(i_code, q_code):
    counts = dict.fromkeys(OUTPUTS, 0)
    for output in assignment(i_code, q_code).values():
        counts[output] += 1
    return counts


@dataclass(frozen=True)
class Candidate:
    unit_length: float
    cascode_bias_length: float
    switch_width: float
    drop: float
    return_drop: float


@dataclass(frozen=True)
class Design:
    r1: float
    candidate: Candidate

    @property
    def r1_width(self):
        return loop.r1_width(self.r1)[0]

    @property
    def unit_current(self):
        """Seven units carry 1/R1 differentially, so half of them balance 0.5 V over R1."""
        return 1.0 / (LINES * self.r1)

    @property
    def reference_current(self):
        return REFERENCE_UNITS * self.unit_current

    @property
    def reference_length(self):
        return loop.resistor_length(VREF / self.reference_current, self.r1_width)

    @property
    def full_scale(self):
        return LINES / 2 * self.unit_current

    @property
    def width_scale(self):
        return self.unit_current / BASE_UNIT_CURRENT

    def scaled(self, size):
        return (round(size[0] * self.width_scale, 2), size[1])

    @property
    def unit(self):
        return self.scaled((UNIT_WIDTH, self.candidate.unit_length))

    @property
    def cascode(self):
        return self.scaled(CASCODE)

    @property
    def cascode_bias(self):
        return self.scaled((CASCODE_BIAS_WIDTH, self.candidate.cascode_bias_length))

    @property
    def return_unit(self):
        return self.scaled(RETURN)

    @property
    def return_unit_current(self):
        return self.unit_current / RETURN_REFERENCE_UNITS

    def degeneration(self, drop, current):
        """Width and length of the res_xhigh_po that drops `drop` at `current` and 27 C."""
        return DEGENERATION_WIDTH, loop.resistor_length(drop / current, DEGENERATION_WIDTH)

    @property
    def unit_resistor(self):
        return self.degeneration(self.candidate.drop, self.unit_current)

    @property
    def return_cell_resistor(self):
        """A return cell carries 3.5 units through one resistor, so it is drawn wider than a unit's to
        keep the offset that its mismatch leaves between the two sides of a path."""
        ohms = self.candidate.return_drop / (RETURN_UNITS * self.return_unit_current)
        return RETURN_DEGENERATION_WIDTH, loop.resistor_length(ohms, RETURN_DEGENERATION_WIDTH)

    @property
    def return_reference_resistor(self):
        return self.degeneration(self.candidate.return_drop, RETURN_REFERENCE_UNITS * self.return_unit_current)

    @property
    def filter_body(self):
        return FILTER_WIDTH, loop.resistor_length(FILTER_OHMS / FILTER_BODIES, FILTER_WIDTH)


def cell(design, name="dac1"):
    c = design.candidate
    unit, cascode, return_unit = design.unit, design.cascode, design.return_unit
    switch = (c.switch_width, SWITCH_LENGTH)
    devices = []

    def mos(device_name, kind, size, d, g, s, role, units=1):
        body = "vss" if kind == "nfet" else "vdd"
        devices.append(Mos(device_name, kind, size[0], size[1], units, d, g, s, body, role))

    def resistor(device_name, size, p, n, role, units=1):
        devices.append(Resistor(device_name, size[0], size[1], p, n, "vss", units, role))

    # degenerated unit sources and cascodes on the filtered gate line
    for k in range(CELLS):
        mos(f"unit{k}", "nfet", unit, f"u{k}", "vbn", f"e{k}", "array")
        resistor(f"rdeg{k}", design.unit_resistor, f"e{k}", "vss", "degeneration")
        mos(f"cas{k}", "nfet", cascode, f"c{k}", "vbn_cas", f"u{k}", "ncascode")
    # The reference current, vref over a res_xhigh_po resistor of R1's width, comes from the bias
    # cell into the cascoded diode. Two unit resistors in parallel degenerate its two units.
    mos("unit_ref", "nfet", unit, "u_ref", "iref", "e_ref", "array", REFERENCE_UNITS)
    for side in ("a", "b"):
        resistor(f"rdeg_ref_{side}", design.unit_resistor, "e_ref", "vss", "degeneration")
    mos("cas_ref", "nfet", cascode, "iref", "vbn_cas", "u_ref", "ncascode", REFERENCE_UNITS)

    # gate-line filter
    resistor("rfilter", design.filter_body, "iref", "vbn", "filter", FILTER_BODIES)
    mos("cfilter", "nfet", FILTER_CAP, "vss", "vbn", "vss", "decoupling", FILTER_CAP_UNITS)

    # swap switches, then data switches
    for n in range(PAIRS):
        a, b = 2 * n, 2 * n + 1
        mos(f"swa_i{n}", "nfet", switch, f"ji{n}", f"ns{n}", f"c{a}", "switch")
        mos(f"swa_q{n}", "nfet", switch, f"jq{n}", f"s{n}", f"c{a}", "switch")
        mos(f"swb_q{n}", "nfet", switch, f"jq{n}", f"ns{n}", f"c{b}", "switch")
        mos(f"swb_i{n}", "nfet", switch, f"ji{n}", f"s{n}", f"c{b}", "switch")
        mos(f"sip{n}", "nfet", switch, "ip", f"i{n}", f"ji{n}", "switch")
        mos(f"sin{n}", "nfet", switch, "in", f"ib{n}", f"ji{n}", "switch")
        mos(f"sqp{n}", "nfet", switch, "qp", f"q{n}", f"jq{n}", "switch")
        mos(f"sqn{n}", "nfet", switch, "qn", f"qb{n}", f"jq{n}", "switch")

    # The swap decision x is the exclusive nor of the comparator lines, formed before the latches, so
    # that its own latch changes s and ns on the same clock edge and through the same gates as the data.
    for n in range(PAIRS):
        for line in (f"di{n}", f"dq{n}"):
            inverse = f"{line[:2]}b{n}"
            mos(f"v{line}_p", "pfet", LOGIC_P, inverse, line, "vdd", "logic", SWAP_LOGIC_UNITS)
            mos(f"v{line}_n", "nfet", LOGIC_N, inverse, line, "vss", "logic", SWAP_LOGIC_UNITS)
        for when, gate_n, gate_p in ((f"di{n}", f"dq{n}", f"dqb{n}"), (f"dib{n}", f"dqb{n}", f"dq{n}")):
            mos(f"x{n}_{when}_n", "nfet", LOGIC_N, f"x{n}", gate_n, when, "logic", SWAP_LOGIC_UNITS)
            mos(f"x{n}_{when}_p", "pfet", LOGIC_P, f"x{n}", gate_p, when, "logic", SWAP_LOGIC_UNITS)

    # retiming latches, transparent while the DAC clock is high, each with both senses buffered
    mos("clk_n", "nfet", LOGIC_N, "clkb", "clk_dac", "vss", "logic", CLOCK_UNITS)
    mos("clk_p", "pfet", LOGIC_P, "clkb", "clk_dac", "vdd", "logic", CLOCK_UNITS)
    latches = [(f"{path}{n}", f"d{path}{n}", f"h{path}{n}", f"{path}{n}", f"{path}b{n}")
               for path in ("i", "q") for n in range(LINES)]
    latches += [(f"s{n}", f"x{n}", f"hs{n}", f"s{n}", f"ns{n}") for n in range(PAIRS)]
    for tag, line, held, out, inverse in latches:
        mos(f"l{tag}_pd", "pfet", LOGIC_P, f"l{tag}_ps", line, "vdd", "logic", LATCH_UNITS)
        mos(f"l{tag}_pc", "pfet", LOGIC_P, held, "clkb", f"l{tag}_ps", "logic", LATCH_UNITS)
        mos(f"l{tag}_nc", "nfet", LOGIC_N, held, "clk_dac", f"l{tag}_ns", "logic", LATCH_UNITS)
        mos(f"l{tag}_nd", "nfet", LOGIC_N, f"l{tag}_ns", line, "vss", "logic", LATCH_UNITS)
        mos(f"l{tag}_po", "pfet", LOGIC_P, out, held, "vdd", "logic", DRIVER_UNITS)
        mos(f"l{tag}_no", "nfet", LOGIC_N, out, held, "vss", "logic", DRIVER_UNITS)
        mos(f"l{tag}_pb", "pfet", LOGIC_P, inverse, out, "vdd", "logic", DRIVER_UNITS)
        mos(f"l{tag}_nb", "nfet", LOGIC_N, inverse, out, "vss", "logic", DRIVER_UNITS)

    # The bias cell feeds the cascode bias diode and draws the return reference's current, each
    # degenerated like the units. A PMOS feed and an NMOS sink inside DAC1 would each need about 0.4 V
    # more than 1.62 V leaves beside a PMOS diode with its drop and an NMOS diode with its drop.
    mos("cas_bias", "nfet", design.cascode_bias, "vbn_cas", "vbn_cas", "e_bias", "bias")
    for side in ("a", "b"):
        resistor(f"rdeg_bias_{side}", design.unit_resistor, "e_bias", "vss", "degeneration")
    devices.append(Capacitor("cdecouple", DECOUPLING_SIDE, DECOUPLING_SIDE, "vbn_cas", "vss", role="decoupling"))
    mos("ret_ref", "pfet", return_unit, "vbp_ret", "vbp_ret", "f_ref", "return", RETURN_REFERENCE_UNITS)
    resistor("rdeg_ret_ref", design.return_reference_resistor, "vdd", "f_ref", "degeneration")
    devices.append(Capacitor("cdecouple_ret", DECOUPLING_SIDE, DECOUPLING_SIDE, "vbp_ret", "vdd", role="decoupling"))

    # half-scale return cells
    for output in OUTPUTS:
        mos(f"ret_{output}", "pfet", return_unit, output, "vbp_ret", f"f_{output}", "return", RETURN_UNITS)
        resistor(f"rdeg_{output}", design.return_cell_resistor, "vdd", f"f_{output}", "degeneration")

    ports = (["vdd", "vss", "iref", "vbn_cas", "vbp_ret", "clk_dac"] + [f"di{n}" for n in range(LINES)] + [f"dq{n}" for n in range(LINES)]
             + list(OUTPUTS) + [f"i{n}" for n in range(LINES)] + [f"q{n}" for n in range(LINES)])
    matched = [tuple(f"ret_{output}" for output in OUTPUTS), tuple(f"rdeg_{output}" for output in OUTPUTS)]
    array = CommonCentroid(tuple((f"unit{2 * n}", f"unit{2 * n + 1}") for n in range(PAIRS)), "unit_ref",
                           REFERENCE_UNITS, ARRAY_COLUMNS)
    # The logic rows meet across the border of the two regions, so that the code lines stay short
    # and run beside the reference node's wiring for as little length as possible. The filter and the
    # decoupling sit below the cascodes, so that no switch line crosses them.
    order = {"p": ("filter", "decoupling", "degeneration", "ncascode", "switch", "bias", "logic"),
             "n": ("logic", "return", "bias")}
    aggressors, victims = coupling_nets()
    nets = {net for device in devices for net in device.terminals.values()}
    result = Cell(name, ports, devices, matched, arrays=[array], order=order, aggressors=aggressors & nets,
                  victims=victims & nets)
    result.check()
    return result


# largest drop first, for the least noise that the headroom allows
DROPS = (0.40, 0.35, 0.30, 0.25)
RETURN_DROPS = (0.40, 0.35, 0.30)
# Every margin is read with the reference current this much above nominal, the allowance
# for the bias cell's spread and for mismatch.
HEADROOM_CURRENT = 1.15
NOISE_TEMP = 125.0
BALANCED_CODE = 4
NOISE_POINTS_PER_DECADE = 20


def candidates(unit_lengths=UNIT_LENGTHS):
    for unit_length, drop, return_drop, bias_length, switch_width in itertools.product(
            unit_lengths, DROPS, RETURN_DROPS, CASCODE_BIAS_LENGTHS, SWITCH_WIDTHS):
        yield Candidate(unit_length, bias_length, switch_width, drop, return_drop)


# Each grid point takes the reference current of each res level with the card's temperature
# coefficient. That spans a wider current range than ngspice sees, and every figure here is monotonic
# in the current, so the points that ngspice simulates lie inside these.
VARIANTS = grid.LEVELS
QUANTITIES = ("iu", "unit_margin", "cascode_margin", "tau", "return_margin")


def _mos(name, kind, size, d, g, s, b, units=1):
    model = f"sky130_fd_pr__{kind}_01v8"
    return f"x{name} {d} {g} {s} {b} {model} w={size[0]:g} l={size[1]:g} m={units} mult={units}"


def _res(name, size, p, n):
    model = f"sky130_fd_pr__res_xhigh_po_{str(size[0]).replace('.', 'p')}"
    return f"x{name} {p} {n} 0 {model} l={size[1]:g}"


def _op(name, kind, field):
    return f"@m.x{name}.msky130_fd_pr__{kind}_01v8[{field}]"


def reference_current(design, point):
    return VREF / grid.xhigh_po_ohms(design.r1_width, design.reference_length, point.res, point.temp)


def _degeneration(name, size, p, n, res, temp):
    """A degeneration resistor at the value that the silicon has at this res level and temperature.

    ngspice drops the body's temperature coefficient of the kit resistor, and these decks take the
    reference current with it, so a kit instance here would drop more or less than the silicon does,
    where the reference resistor and the degeneration track."""
    return f"r{name} {p} {n} {grid.xhigh_po_ohms(size[0], size[1], res, temp):.6g}"


def _bias_lines(design, b, iref, res, temp):
    """The cascoded, degenerated reference diode, the cascode bias and one return cell on its reference,
    which every switch width of a design shares."""
    unit, return_unit = design.unit, design.return_unit
    r_unit = design.unit_resistor
    return [
        f"iref{b} vdd vbn{b} {iref:.6g}",
        _mos(f"cr{b}", "nfet", design.cascode, f"vbn{b}", f"vbc{b}", f"ur{b}", "0", REFERENCE_UNITS),
        _mos(f"ur{b}", "nfet", unit, f"ur{b}", f"vbn{b}", f"er{b}", "0", REFERENCE_UNITS),
        _degeneration(f"rra{b}", r_unit, f"er{b}", "0", res, temp),
        _degeneration(f"rrb{b}", r_unit, f"er{b}", "0", res, temp),
        f"icas{b} vdd vbc{b} {iref:.6g}",
        _mos(f"cb{b}", "nfet", design.cascode_bias, f"vbc{b}", f"vbc{b}", f"eb{b}", "0"),
        _degeneration(f"rba{b}", r_unit, f"eb{b}", "0", res, temp),
        _degeneration(f"rbb{b}", r_unit, f"eb{b}", "0", res, temp),
        f"iret{b} vr{b} 0 {iref / REFERENCE_UNITS:.6g}",
        _mos(f"pr{b}", "pfet", return_unit, f"vr{b}", f"vr{b}", f"fr{b}", "vdd", RETURN_REFERENCE_UNITS),
        _degeneration(f"rpr{b}", design.return_reference_resistor, "vdd", f"fr{b}", res, temp),
        _mos(f"po{b}", "pfet", return_unit, "vcm", f"vr{b}", f"fo{b}", "vdd", RETURN_UNITS),
        _degeneration(f"rpo{b}", design.return_cell_resistor, "vdd", f"fo{b}", res, temp),
    ]


def _unit_lines(design, t, b, res, temp):
    """One unit, its cascode and one swap and one data switch, both on, into a virtual ground at vcm."""
    switch = (design.candidate.switch_width, SWITCH_LENGTH)
    return [
        _mos(f"mu{t}", "nfet", design.unit, f"u{t}", f"vbn{b}", f"eu{t}", "0"),
        _degeneration(f"ru{t}", design.unit_resistor, f"eu{t}", "0", res, temp),
        _mos(f"mc{t}", "nfet", design.cascode, f"c{t}", f"vbc{b}", f"u{t}", "0"),
        _mos(f"s1{t}", "nfet", switch, f"j{t}", "vdd", f"c{t}", "0"),
        _mos(f"s2{t}", "nfet", switch, f"o{t}", "vdd", f"j{t}", "0"),
        f"vo{t} vcm o{t} 0",
    ]


def deck(designs, process, temp, vdd):
    """Each design's unit path at one grid point for each res level, with the reference current
    HEADROOM_CURRENT above what the bias cell gives there."""
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* dac1 unit path, {process} {temp:g} C {vdd:g} V",
             f".lib {library} {process}", f".temp {temp:g}",
             f"vsupply vdd 0 {vdd:g}", f"vcm vcm 0 {VCM:g}"]
    prints = []
    biases = {}
    for d, design in enumerate(designs):
        c = design.candidate
        key = (c.unit_length, c.drop, c.cascode_bias_length, c.return_drop)
        for v, res in enumerate(VARIANTS):
            iref = HEADROOM_CURRENT * reference_current(design, grid.Point(process, res, "nominal", temp, vdd))
            if (key, v) not in biases:
                biases[key, v] = f"b{len(biases)}"
                lines += _bias_lines(design, biases[key, v], iref, res, temp)
            b = biases[key, v]
            t = f"d{d}v{v}"
            lines += _unit_lines(design, t, b, res, temp)
            margin = "{0}[vds] - {0}[vdsat]"
            c_node = (f"abs({_op(f'mc{t}', 'nfet', 'cdd')}) + abs({_op(f'mc{t}', 'nfet', 'capbd')})"
                      f" + 2 * (abs({_op(f's1{t}', 'nfet', 'css')}) + abs({_op(f's1{t}', 'nfet', 'capbs')}))")
            j_node = (f"2 * (abs({_op(f's1{t}', 'nfet', 'cdd')}) + abs({_op(f's1{t}', 'nfet', 'capbd')})"
                      f" + abs({_op(f's2{t}', 'nfet', 'css')}) + abs({_op(f's2{t}', 'nfet', 'capbs')}))")
            # seen from its source, a switch conducts gm + gmbs in saturation and gds in triode
            g1 = " + ".join(_op(f"s1{t}", "nfet", field) for field in ("gm", "gmbs", "gds"))
            g2 = " + ".join(_op(f"s2{t}", "nfet", field) for field in ("gm", "gmbs", "gds"))
            prints += [
                f"let {t}_iu = i(vo{t}) / {HEADROOM_CURRENT}",
                f"let {t}_unit_margin = {margin.format(_op(f'mu{t}', 'nfet', '').rstrip('[]'))}",
                f"let {t}_cascode_margin = {margin.format(_op(f'mc{t}', 'nfet', '').rstrip('[]'))}",
                f"let {t}_tau = ({c_node}) / ({g1}) + ({j_node}) / ({g2})",
                f"let {t}_return_margin = abs({_op(f'po{b}', 'pfet', 'vds')}) - abs({_op(f'po{b}', 'pfet', 'vdsat')})",
            ]
            prints += [f"print {t}_{quantity}" for quantity in QUANTITIES]
    lines += [".control", "op"] + prints + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _evaluate(job):
    designs, process, temp, vdd, run_dir = job
    log = spice.run(deck(designs, process, temp, vdd), run_dir, NGSPICE_TIMEOUT)
    names = [f"d{d}v{v}_{q}" for d in range(len(designs)) for v in range(len(VARIANTS)) for q in QUANTITIES]
    return process, temp, vdd, spice.printed_values(log, names)


def _pool_map(function, jobs, workers):
    if workers > 1:
        with ProcessPoolExecutor(workers, mp_context=get_context("spawn")) as pool:
            return list(pool.map(function, jobs))
    return [function(job) for job in jobs]


def figures(designs, workers=1, run_root=None):
    """Every quantity of every design at every process, temperature, supply and res level."""
    points = list(itertools.product(grid.PROCESSES, grid.TEMPERATURES, grid.SUPPLIES))
    with tempfile.TemporaryDirectory(dir=run_root) as scratch:
        jobs = [(designs, process, temp, vdd, Path(scratch) / f"{process}_{temp:g}_{vdd:g}")
                for process, temp, vdd in points]
        results = _pool_map(_evaluate, jobs, workers)
    table = {d: {q: [] for q in QUANTITIES} for d in range(len(designs))}
    for process, temp, vdd, values in results:
        for d, design in enumerate(designs):
            for v, res in enumerate(VARIANTS):
                point = f"{process} res-{res} {temp:g}C {vdd:g}V"
                iref = reference_current(design, grid.Point(process, res, "nominal", temp, vdd))
                for quantity in QUANTITIES:
                    value = values[f"d{d}v{v}_{quantity}"]
                    if quantity == "iu":
                        value = 100 * (value / (iref / REFERENCE_UNITS) - 1)
                    table[d][quantity].append((point, value))
    return table


def noise_bands():
    return {name: loop.noise_band(mode) for name, mode in sorted(modes.load_all().items())}


def _linear(name, size, p, n, temp):
    ohms = grid.xhigh_po_ohms(size[0], size[1], "nominal", temp, with_tc=False)
    return f"r{name} {p} {n} {ohms:.6g}"


def noise_deck(design, bands):
    """A path at a balanced code and a path with all seven units on one side, each with its two return
    cells, on the shared and filtered reference, at tt and NOISE_TEMP. Linear resistors of the kit
    values stand in for the res_xhigh_po, which ngspice gives no noise."""
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    temp = NOISE_TEMP
    unit, cascode, return_unit = design.unit, design.cascode, design.return_unit
    r_unit = design.unit_resistor
    iref = design.reference_current
    filter_ohms = FILTER_BODIES * grid.xhigh_po_ohms(*design.filter_body, "nominal", temp, with_tc=False)
    lines = [f"* dac1 path noise at {temp:g} C", f".lib {library} tt", f".temp {temp:g}",
             "vsupply vdd 0 1.8", f"vcm vcm 0 {VCM:g}",
             f"iref vdd iref {iref:.6g} ac 1",
             _mos("cas_ref", "nfet", cascode, "iref", "vbn_cas", "u_ref", "0", REFERENCE_UNITS),
             _mos("unit_ref", "nfet", unit, "u_ref", "iref", "e_ref", "0", REFERENCE_UNITS),
             _linear("ref_a", r_unit, "e_ref", "0", temp), _linear("ref_b", r_unit, "e_ref", "0", temp),
             f"rfilter iref vbn {filter_ohms:.6g}",
             f"cfilter vbn 0 {GATE_FARADS_PER_UM2 * FILTER_CAP[0] * FILTER_CAP[1] * FILTER_CAP_UNITS:.6g}",
             f"icas vdd vbn_cas {2 * design.unit_current:.6g}",
             _mos("cas_bias", "nfet", design.cascode_bias, "vbn_cas", "vbn_cas", "e_bias", "0"),
             _linear("bias_a", r_unit, "e_bias", "0", temp), _linear("bias_b", r_unit, "e_bias", "0", temp),
             f"cdecouple vbn_cas 0 {2e-15 * DECOUPLING_SIDE ** 2:.6g}",
             f"iret vbp_ret 0 {design.unit_current:.6g}",
             _mos("ret_ref", "pfet", return_unit, "vbp_ret", "vbp_ret", "f_ref", "vdd", RETURN_REFERENCE_UNITS),
             _linear("ret_ref", design.return_reference_resistor, "vdd", "f_ref", temp),
             f"cdecouple_ret vbp_ret vdd {2e-15 * DECOUPLING_SIDE ** 2:.6g}"]
    codes = {"balanced": BALANCED_CODE, "one_side": LINES}
    for path, code in codes.items():
        for k in range(LINES):
            output = f"{path}_p" if k < code else f"{path}_n"
            lines += [_mos(f"u{path}{k}", "nfet", unit, f"s{path}{k}", "vbn", f"e{path}{k}", "0"),
                      _linear(f"u{path}{k}", r_unit, f"e{path}{k}", "0", temp),
                      _mos(f"c{path}{k}", "nfet", cascode, output, "vbn_cas", f"s{path}{k}", "0")]
        for side in ("p", "n"):
            node = f"{path}_{side}"
            lines += [f"v{node} {node} 0 {VCM:g}",
                      _mos(f"r{node}", "pfet", return_unit, node, "vbp_ret", f"f{node}", "vdd", RETURN_UNITS),
                      _linear(f"r{node}", design.return_cell_resistor, "vdd", f"f{node}", temp)]
        lines.append(f"h{path} out_{path} 0 poly(2) v{path}_p v{path}_n 0 1 -1")
    lines += [".control"]
    names = {}
    for path in codes:
        for band, (low, high) in bands.items():
            name = f"{path}_{len(names)}"
            names[name] = (band, path)
            lines += [f"noise v(out_{path}) iref dec {NOISE_POINTS_PER_DECADE} {low:g} {high:g}",
                      f"setplot noise{2 * len(names)}", f"let {name} = onoise_total", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def noise_bodies(design, run_dir, bands=None):
    """In-band noise of a path in R1 bodies, 4kT/R1 over the same band at NOISE_TEMP, for each mode and code."""
    bands = noise_bands() if bands is None else bands
    text, names = noise_deck(design, bands)
    values = spice.printed_values(spice.run(text, run_dir, NGSPICE_TIMEOUT), list(names))
    body = 4 * loop.BOLTZMANN * (NOISE_TEMP + 273.15) / design.r1
    result = {}
    for name, (band, path) in names.items():
        low, high = bands[band]
        result[(band, path)] = values[name] ** 2 / (body * (high - low))
    return result


def _noise_job(job):
    design, run_dir = job
    return noise_bodies(design, run_dir)


def requirements():
    return [
        Requirement("mirror_error_pct", MIRROR_ERROR, "max", "%"),
        Requirement("unit_margin", HEADROOM, "min", "V"),
        Requirement("cascode_margin", HEADROOM, "min", "V"),
        Requirement("return_margin", HEADROOM, "min", "V"),
        Requirement("settling_taus_s", 1 / (4 * FASTEST_FS), "max", "s"),
        Requirement("noise_bodies", loop.DAC1_NOISE_BODIES, "max", "R1 bodies"),
        Requirement("unit_sigma_pct", UNIT_SIGMA_BUDGET, "max", "%"),
    ]


TYPICAL_POINT = "tt res-nominal 27C 1.8V"
SHOWN = {"mirror_error_pct": abs, "settling_taus_s": lambda tau: SETTLING_TAUS * tau}
SHOWN.update({name: lambda value: value for name in ("unit_margin", "cascode_margin", "return_margin")})
QUANTITY_OF = {"mirror_error_pct": "iu", "unit_margin": "unit_margin", "cascode_margin": "cascode_margin",
               "return_margin": "return_margin", "settling_taus_s": "tau"}


def mismatch_deck(unit, resistor, gate, draws=MISMATCH_DRAWS, seed=MISMATCH_SEED):
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* dac1 unit mismatch, {draws} draws", f".lib {library} tt_mm", f".options seed={seed}",
             f"vg g 0 {gate:.6g}", "vd d 0 0.5"]
    for k in range(draws):
        lines += [f"v{k} d n{k} 0", _mos(f"u{k}", "nfet", unit, f"n{k}", "g", f"e{k}", "0"),
                  _res(f"r{k}", resistor, f"e{k}", "0")]
    lines += [".control", "op"]
    for k in range(draws):
        lines += [f"let unit{k} = i(v{k})", f"print unit{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_gate(unit, resistor, current, run_dir):
    """Gate voltage of one typical degenerated unit at its current."""
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    text = "\n".join([f"* dac1 unit gate at {current:.4g} A", f".lib {library} tt",
                      f"iu 0 g {current:.6g}", _mos("u", "nfet", unit, "g", "g", "e", "0"), _res("r", resistor, "e", "0"),
                      ".control", "op", "let gate = v(g)", "print gate", ".endc", ".end"]) + "\n"
    return spice.printed_values(spice.run(text, run_dir, NGSPICE_TIMEOUT), ["gate"])["gate"]


def unit_sigma(unit, resistor, current, run_dir):
    """Relative sigma of one degenerated unit's current over the draws, in percent."""
    gate = unit_gate(unit, resistor, current, Path(run_dir) / "gate")
    log = spice.run(mismatch_deck(unit, resistor, gate), Path(run_dir) / "draws", NGSPICE_TIMEOUT)
    found = spice.printed_values(log, [f"unit{k}" for k in range(MISMATCH_DRAWS)])
    return 100 * relative_sigma(list(found.values()))


@dataclass
class Result:
    design: Design
    worst: list
    tried: int
    points: int
    sigma: float
    typical: dict

    def met(self):
        return all(w.met for w in self.worst)

    def report(self):
        c = self.design.candidate
        lines = [
            ".. generated by nisqal.size.dac through nisqal build; edit the sizer, not this file",
            "",
            "DAC1 sizing report",
            "==================",
            "",
            f"Candidates evaluated: {self.tried}. Each was evaluated at {self.points} points, every process,"
            " temperature and supply of the grid with each res level and the res_xhigh_po temperature coefficient,"
            f" which spans the reference currents that ngspice gives, with the current {HEADROOM_CURRENT - 1:.0%}"
            " above it. The noise of a path is read at tt and 125 C with linear resistors of the kit values.",
            "",
        ]
        lines += worst_table(self.worst, lambda w: _shown(w.requirement, w.requirement.limit),
                             lambda w: _shown(w.requirement, w.value))
        lines += [
            "", ".. list-table:: Sizes and what set them", "   :header-rows: 1", "",
            "   * - size", "     - value", "     - set by",
            "   * - unit current", f"     - {self.design.unit_current * 1e6:.4f} uA", "     - R1 and 7 units a path",
            "   * - full-scale current a side", f"     - {self.design.full_scale * 1e6:.4f} uA",
            "     - 0.5 V over R1",
            "   * - unit source", f"     - {self.design.unit[0]:g} / {c.unit_length:g} um", "     - unit_sigma_pct",
            "   * - cascode and return unit widths",
            f"     - {self.design.cascode[0]:g} um and {self.design.return_unit[0]:g} um",
            f"     - {self.design.width_scale:.3f} times the widths given at {BASE_UNIT_CURRENT * 1e6:g} uA",
            "   * - cascode bias diode", f"     - {self.design.cascode_bias[0]:g} / {c.cascode_bias_length:g} um",
            "     - unit_margin, cascode_margin",
            "   * - switches", f"     - {c.switch_width:g} / {SWITCH_LENGTH:g} um",
            "     - cascode_margin, settling_taus_s",
            "   * - unit degeneration",
            f"     - {c.drop:g} V, {self.design.unit_resistor[0]:g} x {self.design.unit_resistor[1]:g} um",
            "     - noise_bodies, unit_margin, cascode_margin",
            "   * - return cell degeneration",
            f"     - {c.return_drop:g} V, {self.design.return_cell_resistor[0]:g} x"
            f" {self.design.return_cell_resistor[1]:g} um", "     - noise_bodies, return_margin",
            "   * - gate-line filter",
            f"     - {FILTER_BODIES} bodies of {self.design.filter_body[0]:g} x {self.design.filter_body[1]:g} um,"
            f" {FILTER_CAP_UNITS} gates of {FILTER_CAP[0]:g} / {FILTER_CAP[1]:g} um",
            "     - noise_bodies at the all-one-side code",
            "   * - reference resistor",
            f"     - {self.design.r1_width:g} x {self.design.reference_length:g} um",
            "     - vref over two units, in the bias cell",
            "",
            f"Predicted at the typical point: unit sigma {self.sigma:.3f} %, full-scale current"
            f" {self.typical['full_scale'] * 1e6:.4f} uA a side, settling time constant"
            f" {self.typical['tau'] * 1e12:.0f} ps.",
            "",
        ]
        return "\n".join(lines)


def _shown(requirement, value):
    if requirement.unit == "V":
        return f"{value * 1e3:.0f} mV"
    if requirement.unit == "s":
        return f"{value * 1e9:.3f} ns"
    return f"{value:.3g} {requirement.unit}"


def _sigma_job(job):
    unit, resistor, current, run_dir = job
    return unit_sigma(unit, resistor, current, run_dir)


def size(r1, workers=1, run_root=None):
    """The shortest unit whose predicted sigma meets the budget, then the first drops, cascode bias and
    switch, in order, that meet every other requirement at its worst point; the largest drops come
    first, for the least noise."""
    first = Design(r1, next(candidates()))
    unit_current = first.unit_current
    pairs = list(itertools.product(UNIT_LENGTHS, DROPS))
    with tempfile.TemporaryDirectory(dir=run_root) as scratch:
        jobs = []
        for length, drop in pairs:
            design = Design(r1, Candidate(length, CASCODE_BIAS_LENGTHS[0], SWITCH_WIDTHS[0], drop, RETURN_DROPS[0]))
            jobs.append((design.unit, design.unit_resistor, unit_current, Path(scratch) / f"l{length:g}_d{drop:g}"))
        sigmas = dict(zip(pairs, _pool_map(_sigma_job, jobs, workers)))
    rows = requirements()
    tried = 0
    result = None
    for length in UNIT_LENGTHS:
        spread = {drop: [("tt 27C, 300 draws, times 1.3 for the sample spread", sigmas[length, drop] * SAMPLE_SPREAD)]
                  for drop in DROPS}
        if not any(worst(rows[-1], spread[drop]).met for drop in DROPS) and length != UNIT_LENGTHS[-1]:
            continue
        # The return cells' margins depend on the return drop alone, so the NMOS side is swept at the
        # first return drop and the return side once for each return drop.
        designs = [Design(r1, candidate) for candidate in candidates((length,))]
        nmos = [design for design in designs if design.candidate.return_drop == RETURN_DROPS[0]]
        returns = [Design(r1, Candidate(length, CASCODE_BIAS_LENGTHS[0], SWITCH_WIDTHS[0], DROPS[-1], return_drop))
                   for return_drop in RETURN_DROPS]
        swept = figures(nmos + returns, workers, run_root)
        index = {design.candidate: d for d, design in enumerate(nmos)}
        return_index = {design.candidate.return_drop: len(nmos) + k for k, design in enumerate(returns)}
        table = {}
        for d, design in enumerate(designs):
            c = design.candidate
            table[d] = dict(swept[index[Candidate(c.unit_length, c.cascode_bias_length, c.switch_width, c.drop,
                                                  RETURN_DROPS[0])]])
            table[d]["return_margin"] = swept[return_index[c.return_drop]]["return_margin"]
        drops = list(itertools.product(DROPS, RETURN_DROPS))
        with tempfile.TemporaryDirectory(dir=run_root) as scratch:
            jobs = [(Design(r1, Candidate(length, CASCODE_BIAS_LENGTHS[0], SWITCH_WIDTHS[0], drop, return_drop)),
                     Path(scratch) / f"n{drop:g}_{return_drop:g}") for drop, return_drop in drops]
            noise = dict(zip(drops, _pool_map(_noise_job, jobs, workers)))
        for d, design in enumerate(designs):
            c = design.candidate
            tried += 1
            values = {row.name: [(point, SHOWN[row.name](value)) for point, value in table[d][QUANTITY_OF[row.name]]]
                      for row in rows if row.name in QUANTITY_OF}
            values["noise_bodies"] = [(f"{mode}, {code} code, tt {NOISE_TEMP:g}C", value)
                                      for (mode, code), value in noise[c.drop, c.return_drop].items()]
            values["unit_sigma_pct"] = spread[c.drop]
            worst_rows = [worst(row, values[row.name]) for row in rows]
            typical = {q: next(v for p, v in table[d][q] if p == TYPICAL_POINT) for q in ("iu", "tau")}
            typical["full_scale"] = design.full_scale * (1 + typical["iu"] / 100)
            result = Result(design, worst_rows, tried, len(table[d]["iu"]), sigmas[length, c.drop], typical)
            if result.met():
                return result
    return result
