import itertools

import pytest

from nisqal import grid
from nisqal.cell import Mos
from nisqal.size.dac import GATE_FARADS_PER_UM2, Candidate, Design, assignment, cell, output_units, thermometer

R1 = 119563.54
LINES = 7
CODES = range(LINES + 1)
CODE_PAIRS = list(itertools.product(CODES, CODES))
VREF = 0.4

# Equation 11 of the paper, section 5-2: outputs of cells 2n and 2n+1 for the bits (I[n], Q[n]).
# Equal bits swap the pair, so cell 2n takes the Q path. A one sinks from the positive virtual ground.
SWAP_RULE = {
    (0, 0): ("qn", "in"),
    (1, 1): ("qp", "ip"),
    (1, 0): ("ip", "qn"),
    (0, 1): ("in", "qp"),
}

# level-1 switches of each cell, by the parity of the cell and the gate's net
LEVEL_ONE = {(0, "s"): "jq", (0, "ns"): "ji", (1, "s"): "ji", (1, "ns"): "jq"}
DATA = {"ji": {"i": "ip", "ib": "in"}, "jq": {"q": "qp", "qb": "qn"}}


def lines(code):
    return [int(n < code) for n in range(LINES)]


def expected(i_code, q_code):
    outputs = {}
    for n, bits in enumerate(zip(lines(i_code), lines(q_code))):
        outputs[2 * n], outputs[2 * n + 1] = SWAP_RULE[bits]
    return outputs


@pytest.fixture(scope="module")
def design():
    return Design(R1, Candidate(12.0, 4.0, 0.84, 0.3, 0.35))


@pytest.fixture(scope="module")
def dac(design):
    return cell(design)


def mosfets(dac):
    return [device for device in dac.devices if isinstance(device, Mos)]


def conducts(device, values):
    gate = values[device.g]
    return gate == 1 if device.kind == "nfet" else gate == 0


def driven(dac, net, values):
    """Level of a net from the devices whose drain is on it: each one that conducts passes its source.
    A net that no conducting device reaches from a known level floats, and reads None."""
    passed = {values[device.s] for device in mosfets(dac) if device.d == net and device.g in values
              and device.s in values and conducts(device, values)}
    assert len(passed) <= 1, f"{net} is driven to {sorted(passed)}"
    return passed.pop() if passed else None


def reached(dac, net, values):
    """Drains of the conducting devices whose source is on the net."""
    return [device.d for device in mosfets(dac) if device.s == net and device.g in values
            and conducts(device, values)]


def pair_levels(dac, n, i_bit, q_bit):
    """Levels of one pair's lines with the latches open: comparator lines, the swap decision before the
    latches, then each latch's clocked inverter and its two output inverters."""
    values = {"vdd": 1, "vss": 0, "clk_dac": 1, f"di{n}": i_bit, f"dq{n}": q_bit}
    latches = ((f"i{n}", f"hi{n}", f"ib{n}"), (f"q{n}", f"hq{n}", f"qb{n}"), (f"s{n}", f"hs{n}", f"ns{n}"))
    nets = ["clkb", f"dib{n}", f"dqb{n}", f"x{n}"]
    for tag, held, inverse in latches:
        nets += [f"l{tag}_ps", f"l{tag}_ns", held, tag, inverse]
    for net in nets:
        level = driven(dac, net, values)
        if level is not None:
            values[net] = level
    return values


# swap rule

@pytest.mark.parametrize("i_code, q_code", CODE_PAIRS)
def test_assignment_follows_equation_11(i_code, q_code):
    assert assignment(i_code, q_code) == expected(i_code, q_code)


@pytest.mark.parametrize("i_code, q_code", CODE_PAIRS)
def test_each_path_carries_its_code(i_code, q_code):
    outputs = assignment(i_code, q_code)
    assert sorted(outputs) == list(range(2 * LINES))
    assert all(output in ("ip", "in", "qp", "qn") for output in outputs.values())
    assert output_units(i_code, q_code) == {"ip": i_code, "in": LINES - i_code, "qp": q_code, "qn": LINES - q_code}


def test_every_cell_serves_both_paths():
    paths = {k: set() for k in range(2 * LINES)}
    for i_code, q_code in CODE_PAIRS:
        for k, output in assignment(i_code, q_code).items():
            paths[k].add(output[0])
    assert all(served == {"i", "q"} for served in paths.values())


def test_full_scale_i_with_zero_q_does_not_swap():
    outputs = assignment(LINES, 0)
    assert [outputs[2 * n] for n in range(LINES)] == ["ip"] * LINES
    assert [outputs[2 * n + 1] for n in range(LINES)] == ["qn"] * LINES


@pytest.mark.parametrize("code, bits", [(0, [0] * 7), (3, [1, 1, 1, 0, 0, 0, 0]), (7, [1] * 7)])
def test_thermometer_lines(code, bits):
    assert thermometer(code) == bits


@pytest.mark.parametrize("code", [-1, 8])
def test_thermometer_refuses_codes_past_the_range(code):
    with pytest.raises(ValueError, match=str(code)):
        thermometer(code)


@pytest.mark.parametrize("code", [2.5, "3", None])
def test_thermometer_refuses_a_garbled_code(code):
    with pytest.raises((TypeError, ValueError)):
        thermometer(code)


# cell netlist

@pytest.mark.parametrize("n", range(LINES))
def test_level_one_switches_follow_the_swap_rule(dac, n):
    for parity in (0, 1):
        k = 2 * n + parity
        assert dac.device(f"cas{k}").s == dac.device(f"unit{k}").d
        switches = [d for d in mosfets(dac) if d.s == dac.device(f"cas{k}").d]
        gates = {d.g: d.d for d in switches}
        assert len(switches) == 2
        assert gates == {f"{control}{n}": f"{junction}{n}" for (p, control), junction in LEVEL_ONE.items()
                         if p == parity}


@pytest.mark.parametrize("n", range(LINES))
def test_data_switches_take_the_line_bits(dac, n):
    for junction, outputs in DATA.items():
        switches = [d for d in mosfets(dac) if d.s == f"{junction}{n}"]
        assert {d.g: d.d for d in switches} == {f"{control}{n}": output for control, output in outputs.items()}


@pytest.mark.parametrize("n", range(LINES))
@pytest.mark.parametrize("bits", list(SWAP_RULE))
def test_swapper_is_the_exclusive_nor(dac, n, bits):
    values = pair_levels(dac, n, *bits)
    assert values[f"x{n}"] == int(bits[0] == bits[1])
    assert (values[f"i{n}"], values[f"q{n}"]) == bits
    assert values[f"s{n}"] == int(bits[0] == bits[1])
    assert values[f"ns{n}"] == 1 - values[f"s{n}"]


@pytest.mark.parametrize("n", range(LINES))
@pytest.mark.parametrize("bits", list(SWAP_RULE))
def test_each_cell_reaches_the_output_of_equation_11(dac, n, bits):
    values = pair_levels(dac, n, *bits)
    for parity in (0, 1):
        junctions = reached(dac, f"c{2 * n + parity}", values)
        assert len(junctions) == 1
        outputs = reached(dac, junctions[0], values)
        assert outputs == [SWAP_RULE[bits][parity]]


def test_every_port_reaches_a_device(dac):
    nets = {net for device in dac.devices for net in device.terminals.values()}
    assert set(dac.ports) <= nets
    assert len(dac.ports) == len(set(dac.ports))


def test_units_and_reference_are_of_one_size(dac):
    units = [dac.device(f"unit{k}") for k in range(2 * LINES)]
    reference = dac.device("unit_ref")
    assert {(d.kind, d.w, d.l, d.units) for d in units} == {(reference.kind, reference.w, reference.l, 1)}
    assert reference.units == 2
    cascodes = [dac.device(f"cas{k}") for k in range(2 * LINES)] + [dac.device("cas_ref")]
    assert len({(d.kind, d.w, d.l) for d in cascodes}) == 1


# design figures

def test_unit_current_and_full_scale(design):
    assert design.unit_current == pytest.approx(1 / (7 * R1), rel=1e-12)
    assert design.full_scale == pytest.approx(3.5 / (7 * R1), rel=1e-12)
    assert design.full_scale == pytest.approx(0.5 / R1, rel=1e-12)


def test_reference_resistor_sets_two_units(dac, design):
    ohms = grid.xhigh_po_ohms(design.r1_width, design.reference_length)
    assert ohms == pytest.approx(VREF / (2 * design.unit_current), rel=5e-3)
    assert "iref" in dac.ports


@pytest.mark.parametrize("tag", ["i3", "q3", "s3"])
def test_swap_and_data_latches_take_one_clock_through_equal_gates(dac, tag):
    """The swap lines change on the clock edge that moves the data lines, through the same gates."""
    latch = [dac.device(f"l{tag}_{part}") for part in ("pd", "pc", "nc", "nd", "po", "no", "pb", "nb")]
    reference = [dac.device(f"li3_{part}") for part in ("pd", "pc", "nc", "nd", "po", "no", "pb", "nb")]
    assert [(d.kind, d.w, d.l, d.units, d.g if d.g.startswith("clk") else "") for d in latch] == [
        (d.kind, d.w, d.l, d.units, d.g if d.g.startswith("clk") else "") for d in reference]


def test_every_unit_and_return_cell_is_degenerated(dac, design):
    for k in range(2 * LINES):
        resistor = dac.device(f"rdeg{k}")
        assert (resistor.p, resistor.n) == (dac.device(f"unit{k}").s, "vss")
        assert (resistor.w, resistor.l) == design.unit_resistor
    for output in ("ip", "in", "qp", "qn"):
        resistor = dac.device(f"rdeg_{output}")
        assert (resistor.p, resistor.n) == ("vdd", dac.device(f"ret_{output}").s)


def test_drops_by_hand(design):
    # 0.3 V over the unit resistor at the unit current and 27 C, and 0.35 V over a return cell's at 3.5 units
    assert grid.xhigh_po_ohms(*design.unit_resistor) * design.unit_current == pytest.approx(0.3, rel=5e-3)
    assert grid.xhigh_po_ohms(*design.return_cell_resistor) * 3.5 * design.unit_current == pytest.approx(
        0.35, rel=5e-3)


def test_the_units_gate_line_is_filtered_below_the_band(dac, design):
    """The filter resistor and the gate capacitance put the corner near 50 Hz, below both bands."""
    resistor = dac.device("rfilter")
    ohms = resistor.units * grid.xhigh_po_ohms(resistor.w, resistor.l)
    cap = dac.device("cfilter")
    farads = GATE_FARADS_PER_UM2 * cap.w * cap.l * cap.units
    assert {resistor.p, resistor.n} == {"iref", "vbn"} and cap.g == "vbn"
    assert 35 < 1 / (2 * 3.141592653589793 * ohms * farads) < 65
    assert all(dac.device(f"unit{k}").g == "vbn" for k in range(2 * LINES)) and dac.device("unit_ref").g == "iref"
