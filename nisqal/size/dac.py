import itertools
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from multiprocessing import get_context
from pathlib import Path

from nisqal import grid, loop, spice
from nisqal.mismatch import relative_sigma
from nisqal.cell import Capacitor, Cell, Mos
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

# The widths of every device that carries a multiple of the unit current were sized at this unit
# current, the first impedance level's, and scale with the unit current so that each keeps its
# current density, Vdsat and headroom.
PROVEN_UNIT_CURRENT = 1.1948e-6
UNIT_WIDTH = 2.0
CASCODE = (2.0, 1.0)
SWITCH_LENGTH = 0.15
LOGIC_N = (0.42, 0.15)
LOGIC_P = (0.84, 0.15)
DRIVER_UNITS = 8
GATE_UNITS = 6
CLOCK_UNITS = 16
LATCH_UNITS = 4
RETURN = (2.0, 4.0)
RETURN_UNITS = 7
RETURN_REFERENCE_UNITS = 2
DECOUPLING_SIDE = 20.0

# a unit sigma that keeps the I/Q gain mismatch of 7 units inside R1's 0.37 % without the swapper
UNIT_SIGMA_BUDGET = 1.0
# Each mismatch sample estimates the sigma from 14 units, which spreads by about 19 %, and every
# one of the 8 samples must hold, so the prediction keeps this factor below the budget.
SAMPLE_SPREAD = 1.3
MIRROR_ERROR = 0.5
HEADROOM = 0.05
SETTLING_TAUS = 7.0
FASTEST_FS = 128e6

UNIT_LENGTHS = (8.0, 12.0, 16.0)
CASCODE_BIAS_LENGTHS = (3.0, 4.0, 5.0, 6.0)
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
    victims = set(OUTPUTS) | {"iref", "vbn", "vbn_cas", "vbp_ret"}
    return aggressors, victims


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
        return self.unit_current / PROVEN_UNIT_CURRENT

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


def cell(design, name="dac1"):
    c = design.candidate
    unit, cascode, return_unit = design.unit, design.cascode, design.return_unit
    switch = (c.switch_width, SWITCH_LENGTH)
    devices = []

    def mos(device_name, kind, size, d, g, s, role, units=1):
        body = "vss" if kind == "nfet" else "vdd"
        devices.append(Mos(device_name, kind, size[0], size[1], units, d, g, s, body, role))

    # unit sources and cascodes
    for k in range(CELLS):
        mos(f"unit{k}", "nfet", unit, f"u{k}", "iref", "vss", "array")
        mos(f"cas{k}", "nfet", cascode, f"c{k}", "vbn_cas", f"u{k}", "ncascode")
    # The reference current, vref over a res_xhigh_po resistor of R1's width, comes from the bias
    # cell into the cascoded diode, whose gate line is the units'.
    mos("unit_ref", "nfet", unit, "u_ref", "iref", "vss", "array", REFERENCE_UNITS)
    mos("cas_ref", "nfet", cascode, "iref", "vbn_cas", "u_ref", "ncascode", REFERENCE_UNITS)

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

    # retiming latches, transparent while the DAC clock is high, each with both senses buffered
    mos("clk_n", "nfet", LOGIC_N, "clkb", "clk_dac", "vss", "logic", CLOCK_UNITS)
    mos("clk_p", "pfet", LOGIC_P, "clkb", "clk_dac", "vdd", "logic", CLOCK_UNITS)
    for path in ("i", "q"):
        for n in range(LINES):
            line, held, out, inverse = f"d{path}{n}", f"h{path}{n}", f"{path}{n}", f"{path}b{n}"
            mos(f"l{path}{n}_pd", "pfet", LOGIC_P, f"l{path}{n}_ps", line, "vdd", "logic", LATCH_UNITS)
            mos(f"l{path}{n}_pc", "pfet", LOGIC_P, held, "clkb", f"l{path}{n}_ps", "logic", LATCH_UNITS)
            mos(f"l{path}{n}_nc", "nfet", LOGIC_N, held, "clk_dac", f"l{path}{n}_ns", "logic", LATCH_UNITS)
            mos(f"l{path}{n}_nd", "nfet", LOGIC_N, f"l{path}{n}_ns", line, "vss", "logic", LATCH_UNITS)
            mos(f"l{path}{n}_po", "pfet", LOGIC_P, out, held, "vdd", "logic", DRIVER_UNITS)
            mos(f"l{path}{n}_no", "nfet", LOGIC_N, out, held, "vss", "logic", DRIVER_UNITS)
            mos(f"l{path}{n}_pb", "pfet", LOGIC_P, inverse, out, "vdd", "logic", DRIVER_UNITS)
            mos(f"l{path}{n}_nb", "nfet", LOGIC_N, inverse, out, "vss", "logic", DRIVER_UNITS)

    # swapper: s is the exclusive nor of the I and Q lines and ns its exclusive or, each passed by
    # two transmission gates, so that both change together and the swap switches of a cell are
    # never both off for longer than the edges take
    for n in range(PAIRS):
        for out, when_q, when_qb in ((f"s{n}", f"i{n}", f"ib{n}"), (f"ns{n}", f"ib{n}", f"i{n}")):
            mos(f"x{out}_n1", "nfet", LOGIC_N, out, f"q{n}", when_q, "logic", GATE_UNITS)
            mos(f"x{out}_p1", "pfet", LOGIC_P, out, f"qb{n}", when_q, "logic", GATE_UNITS)
            mos(f"x{out}_n0", "nfet", LOGIC_N, out, f"qb{n}", when_qb, "logic", GATE_UNITS)
            mos(f"x{out}_p0", "pfet", LOGIC_P, out, f"q{n}", when_qb, "logic", GATE_UNITS)

    # return mirror and cascode bias, both from the reference diode
    mos("cas_bias", "nfet", design.cascode_bias, "vbn_cas", "vbn_cas", "vss", "bias")
    devices.append(Capacitor("cdecouple", DECOUPLING_SIDE, DECOUPLING_SIDE, "vbn_cas", "vss", role="decoupling"))
    mos("sink_ret", "nfet", unit, "u_ret", "iref", "vss", "bias")
    mos("cas_ret", "nfet", cascode, "vbp_ret", "vbn_cas", "u_ret", "ncascode")
    mos("ret_ref", "pfet", return_unit, "vbp_ret", "vbp_ret", "vdd", "return", RETURN_REFERENCE_UNITS)
    devices.append(Capacitor("cdecouple_ret", DECOUPLING_SIDE, DECOUPLING_SIDE, "vbp_ret", "vdd", role="decoupling"))
    mos("feed_cas", "pfet", return_unit, "vbn_cas", "vbp_ret", "vdd", "bias", 2 * RETURN_REFERENCE_UNITS)

    # half-scale return cells
    for output in OUTPUTS:
        mos(f"ret_{output}", "pfet", return_unit, output, "vbp_ret", "vdd", "return", RETURN_UNITS)

    ports = (["vdd", "vss", "iref", "clk_dac"] + [f"di{n}" for n in range(LINES)] + [f"dq{n}" for n in range(LINES)]
             + list(OUTPUTS) + [f"i{n}" for n in range(LINES)] + [f"q{n}" for n in range(LINES)])
    matched = [tuple(f"ret_{output}" for output in OUTPUTS)]
    array = CommonCentroid(tuple((f"unit{2 * n}", f"unit{2 * n + 1}") for n in range(PAIRS)), "unit_ref",
                           REFERENCE_UNITS, ARRAY_COLUMNS)
    # The logic rows meet across the border of the two regions, so that the code lines stay short
    # and run beside the reference node's wiring for as little length as possible.
    order = {"p": ("ncascode", "switch", "bias", "decoupling", "logic"),
             "n": ("logic", "return", "bias")}
    aggressors, victims = coupling_nets()
    nets = {net for device in devices for net in device.terminals.values()}
    result = Cell(name, ports, devices, matched, arrays=[array], order=order, aggressors=aggressors & nets,
                  victims=victims & nets)
    result.check()
    return result


def candidates():
    for unit_length, bias_length, switch_width in itertools.product(UNIT_LENGTHS, CASCODE_BIAS_LENGTHS,
                                                                    SWITCH_WIDTHS):
        yield Candidate(unit_length, bias_length, switch_width)


# Each grid point takes the reference current of each res level with the card's temperature
# coefficient. That spans a wider current range than ngspice sees, and every figure here is monotonic
# in the current, so the points that ngspice simulates lie inside these.
VARIANTS = grid.LEVELS
QUANTITIES = ("iu", "unit_margin", "cascode_margin", "tau", "return_margin")


def _mos(name, kind, size, d, g, s, b, units=1):
    model = f"sky130_fd_pr__{kind}_01v8"
    return f"x{name} {d} {g} {s} {b} {model} w={size[0]:g} l={size[1]:g} m={units} mult={units}"


def _op(name, kind, field):
    return f"@m.x{name}.msky130_fd_pr__{kind}_01v8[{field}]"


def reference_current(design, point):
    return VREF / grid.xhigh_po_ohms(design.r1_width, design.reference_length, point.res, point.temp)


def deck(designs, process, temp, vdd):
    """One unit's path with ideal reference currents: the cascoded diode, the cascode bias, the unit,
    its cascode and one swap and one data switch, both on, into a virtual ground at vcm."""
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* dac1 unit path, {process} {temp:g} C {vdd:g} V",
             f".lib {library} {process}", f".temp {temp:g}",
             f"vsupply vdd 0 {vdd:g}", f"vcm vcm 0 {VCM:g}"]
    prints = []
    for d, design in enumerate(designs):
        c = design.candidate
        unit, cascode, return_unit = design.unit, design.cascode, design.return_unit
        switch = (c.switch_width, SWITCH_LENGTH)
        for v, res in enumerate(VARIANTS):
            iref = reference_current(design, grid.Point(process, res, "nominal", temp, vdd))
            t = f"d{d}v{v}"
            lines += [
                f"iref{t} vdd vbn{t} {iref:.6g}",
                _mos(f"cr{t}", "nfet", cascode, f"vbn{t}", f"vbc{t}", f"ur{t}", "0", REFERENCE_UNITS),
                _mos(f"ur{t}", "nfet", unit, f"ur{t}", f"vbn{t}", "0", "0", REFERENCE_UNITS),
                f"icas{t} vdd vbc{t} {iref:.6g}",
                _mos(f"cb{t}", "nfet", design.cascode_bias, f"vbc{t}", f"vbc{t}", "0", "0"),
                _mos(f"mu{t}", "nfet", unit, f"u{t}", f"vbn{t}", "0", "0"),
                _mos(f"mc{t}", "nfet", cascode, f"c{t}", f"vbc{t}", f"u{t}", "0"),
                _mos(f"s1{t}", "nfet", switch, f"j{t}", "vdd", f"c{t}", "0"),
                _mos(f"s2{t}", "nfet", switch, f"o{t}", "vdd", f"j{t}", "0"),
                f"vo{t} vcm o{t} 0",
                f"iret{t} vr{t} 0 {iref / REFERENCE_UNITS:.6g}",
                _mos(f"pr{t}", "pfet", return_unit, f"vr{t}", f"vr{t}", "vdd", "vdd", RETURN_REFERENCE_UNITS),
                _mos(f"po{t}", "pfet", return_unit, "vcm", f"vr{t}", "vdd", "vdd", RETURN_UNITS),
            ]
            margin = "{0}[vds] - {0}[vdsat]"
            c_node = (f"abs({_op(f'mc{t}', 'nfet', 'cdd')}) + abs({_op(f'mc{t}', 'nfet', 'capbd')})"
                      f" + 2 * (abs({_op(f's1{t}', 'nfet', 'css')}) + abs({_op(f's1{t}', 'nfet', 'capbs')}))")
            j_node = (f"2 * (abs({_op(f's1{t}', 'nfet', 'cdd')}) + abs({_op(f's1{t}', 'nfet', 'capbd')})"
                      f" + abs({_op(f's2{t}', 'nfet', 'css')}) + abs({_op(f's2{t}', 'nfet', 'capbs')}))")
            # seen from its source, a switch conducts gm + gmbs in saturation and gds in triode
            g1 = " + ".join(_op(f"s1{t}", "nfet", field) for field in ("gm", "gmbs", "gds"))
            g2 = " + ".join(_op(f"s2{t}", "nfet", field) for field in ("gm", "gmbs", "gds"))
            prints += [
                f"let {t}_iu = i(vo{t})",
                f"let {t}_unit_margin = {margin.format(_op(f'mu{t}', 'nfet', '').rstrip('[]'))}",
                f"let {t}_cascode_margin = {margin.format(_op(f'mc{t}', 'nfet', '').rstrip('[]'))}",
                f"let {t}_tau = ({c_node}) / ({g1}) + ({j_node}) / ({g2})",
                f"let {t}_return_margin = abs({_op(f'po{t}', 'pfet', 'vds')}) - abs({_op(f'po{t}', 'pfet', 'vdsat')})",
            ]
            prints += [f"print {t}_{quantity}" for quantity in QUANTITIES]
    lines += [".control", "op"] + prints + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _evaluate(job):
    designs, process, temp, vdd, run_dir = job
    log = spice.run(deck(designs, process, temp, vdd), run_dir, NGSPICE_TIMEOUT)
    names = [f"d{d}v{v}_{q}" for d in range(len(designs)) for v in range(len(VARIANTS)) for q in QUANTITIES]
    return process, temp, vdd, spice.printed_values(log, names)


def figures(designs, workers=1, run_root=None):
    """Every quantity of every design at every process, temperature, supply and res level."""
    points = list(itertools.product(grid.PROCESSES, grid.TEMPERATURES, grid.SUPPLIES))
    with tempfile.TemporaryDirectory(dir=run_root) as scratch:
        jobs = [(designs, process, temp, vdd, Path(scratch) / f"{process}_{temp:g}_{vdd:g}")
                for process, temp, vdd in points]
        if workers > 1:
            with ProcessPoolExecutor(workers, mp_context=get_context("spawn")) as pool:
                results = list(pool.map(_evaluate, jobs))
        else:
            results = [_evaluate(job) for job in jobs]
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


def requirements():
    return [
        Requirement("mirror_error_pct", MIRROR_ERROR, "max", "%"),
        Requirement("unit_margin", HEADROOM, "min", "V"),
        Requirement("cascode_margin", HEADROOM, "min", "V"),
        Requirement("return_margin", HEADROOM, "min", "V"),
        Requirement("settling_taus_s", 1 / (4 * FASTEST_FS), "max", "s"),
        Requirement("unit_sigma_pct", UNIT_SIGMA_BUDGET, "max", "%"),
    ]


TYPICAL_POINT = "tt res-nominal 27C 1.8V"
SHOWN = {"mirror_error_pct": abs, "settling_taus_s": lambda tau: SETTLING_TAUS * tau}
SHOWN.update({name: lambda value: value for name in ("unit_margin", "cascode_margin", "return_margin")})
QUANTITY_OF = {"mirror_error_pct": "iu", "unit_margin": "unit_margin", "cascode_margin": "cascode_margin",
               "return_margin": "return_margin", "settling_taus_s": "tau"}


def mismatch_deck(unit, gate, draws=MISMATCH_DRAWS, seed=MISMATCH_SEED):
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = [f"* dac1 unit mismatch, {draws} draws", f".lib {library} tt_mm", f".options seed={seed}",
             f"vg g 0 {gate:.6g}", "vd d 0 0.5"]
    for k in range(draws):
        lines += [f"v{k} d n{k} 0", _mos(f"u{k}", "nfet", unit, f"n{k}", "g", "0", "0")]
    lines += [".control", "op"]
    for k in range(draws):
        lines += [f"let unit{k} = i(v{k})", f"print unit{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_gate(unit, current, run_dir):
    """Gate voltage of one typical unit at its current, by bisection on ngspice."""
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    text = "\n".join([f"* dac1 unit gate at {current:.4g} A", f".lib {library} tt",
                      f"iu 0 g {current:.6g}", _mos("u", "nfet", unit, "g", "g", "0", "0"),
                      ".control", "op", "let gate = v(g)", "print gate", ".endc", ".end"]) + "\n"
    return spice.printed_values(spice.run(text, run_dir, NGSPICE_TIMEOUT), ["gate"])["gate"]


def unit_sigma(unit, current, run_dir):
    """Relative sigma of one unit's current over the draws, in percent."""
    gate = unit_gate(unit, current, Path(run_dir) / "gate")
    log = spice.run(mismatch_deck(unit, gate), Path(run_dir) / "draws", NGSPICE_TIMEOUT)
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
            " which spans the reference currents that ngspice gives.",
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
            f"     - {self.design.width_scale:.3f} times the widths sized at {PROVEN_UNIT_CURRENT * 1e6:g} uA",
            "   * - cascode bias diode", f"     - {self.design.cascode_bias[0]:g} / {c.cascode_bias_length:g} um",
            "     - unit_margin, cascode_margin",
            "   * - switches", f"     - {c.switch_width:g} / {SWITCH_LENGTH:g} um", "     - settling_taus_s",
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


def size(r1, workers=1, run_root=None):
    """The shortest unit whose predicted sigma meets the budget, then the first cascode bias and
    switch, in order, that meet every other requirement at its worst point."""
    first = Design(r1, next(candidates()))
    unit_current = first.unit_current
    with tempfile.TemporaryDirectory(dir=run_root) as scratch:
        sigmas = {length: unit_sigma(first.scaled((UNIT_WIDTH, length)), unit_current, Path(scratch) / f"l{length:g}")
                  for length in UNIT_LENGTHS}
    rows = requirements()
    tried = 0
    result = None
    for length in UNIT_LENGTHS:
        sigma = [("tt 27C, 300 draws, times 1.3 for the sample spread", sigmas[length] * SAMPLE_SPREAD)]
        if not worst(rows[-1], sigma).met and length != UNIT_LENGTHS[-1]:
            continue
        designs = [Design(r1, candidate) for candidate in candidates() if candidate.unit_length == length]
        table = figures(designs, workers, run_root)
        for d, design in enumerate(designs):
            tried += 1
            values = {row.name: [(point, SHOWN[row.name](value)) for point, value in table[d][QUANTITY_OF[row.name]]]
                      for row in rows if row.name in QUANTITY_OF}
            values["unit_sigma_pct"] = sigma
            worst_rows = [worst(row, values[row.name]) for row in rows]
            typical = {q: next(v for p, v in table[d][q] if p == TYPICAL_POINT) for q in ("iu", "tau")}
            typical["full_scale"] = design.full_scale * (1 + typical["iu"] / 100)
            result = Result(design, worst_rows, tried, len(table[d]["iu"]), sigmas[length], typical)
            if result.met():
                return result
    return result
