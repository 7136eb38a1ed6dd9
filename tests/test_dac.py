import itertools

import pytest

from nisqal import grid
from nisqal.cell import Mos
from nisqal.size.dac import Candidate, Design, assignment, cell, output_units, thermometer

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
    return Design(R1, Candidate(12.0, 4.0, 0.84))


@pytest.fixture(scope="module")
def dac(design):
    return cell(design)


def mosfets(dac):
    return [device for device in dac.devices if isinstance(device, Mos)]


def conducts(device, values):
    gate = values[device.g]
    return gate == 1 if device.kind == "nfet" else gate == 0


def driven(dac, net, values):
    """Level of a net from the devices whose drain is on it: each one that conducts passes its source."""
    passed = {values[device.s] for device in mosfets(dac) if device.d == net and conducts(device, values)}
    assert len(passed) == 1, f"{net} is driven to {sorted(passed)}"
    return passed.pop()


def reached(dac, net, values):
    """Drains of the conducting devices whose source is on the net."""
    return [device.d for device in mosfets(dac) if device.s == net and device.g in values
            and conducts(device, values)]


def pair_levels(dac, n, i_bit, q_bit):
    values = {"vdd": 1, "vss": 0, f"hi{n}": 1 - i_bit, f"hq{n}": 1 - q_bit}
    for net in (f"i{n}", f"q{n}", f"ib{n}", f"qb{n}"):
        values[net] = driven(dac, net, values)
    values[f"s{n}"] = driven(dac, f"s{n}", values)
    values[f"ns{n}"] = driven(dac, f"ns{n}", values)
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
    assert "iref" in dac.ports and not dac.resistors()
