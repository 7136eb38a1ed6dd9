import math
from pathlib import Path

import numpy as np
import pytest

from nisqal.size import switch

CASES = Path(__file__).parent / "cases"
SUPPLIES = (1.62, 1.98)
LEVELS = (0.95, 1.0)


def reading(ohms, process="ss", temp=-40.0, vdd=1.62, level=1.0):
    return switch.Reading(process, temp, vdd, level, ohms)


# the deck and its reader

def test_deck():
    deck = switch.deck("ss", -40.0, SUPPLIES, LEVELS)
    assert "xn a vdd b 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15\n" in deck
    assert "xp a 0 b vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15\n" in deck
    assert "sky130.lib.spice ss\n" in deck and ".temp -40\n" in deck
    # the last point: 1.98 V, terminals 10 mV apart around 1.0 V
    assert "alter vdd dc=1.98\nalter va dc=1.005\nalter vb dc=0.995\nop\n" in deck
    assert deck.count("print ohms_") == 4
    assert " m=4\n" in switch.deck("ss", -40.0, SUPPLIES, LEVELS, fingers=4)


@pytest.mark.parametrize("sizes", [dict(width=0.0), dict(length=-0.15), dict(step=0.0), dict(fingers=0),
                                   dict(levels=(1.0, 1.62)), dict(levels=(0.0,)), dict(levels=()),
                                   dict(supplies=())])
def test_deck_refuses_a_bad_size(sizes):
    arguments = dict(supplies=SUPPLIES, levels=LEVELS) | sizes
    with pytest.raises(switch.SwitchError):
        switch.deck("ss", -40.0, **arguments)


def test_readings_from_a_log():
    values = switch.read((CASES / "switch_log_good.txt").read_text(), SUPPLIES, LEVELS)
    assert values == {(1.62, 0.95): 157124.0, (1.62, 1.0): 55231.8, (1.98, 0.95): 872.1527, (1.98, 1.0): 1513.531}


@pytest.mark.parametrize("case", ["missing", "garbled", "error", "negative"])
def test_a_bad_log_fails(case):
    with pytest.raises(switch.SwitchError):
        switch.read((CASES / f"switch_log_{case}.txt").read_text(), SUPPLIES, LEVELS)


def test_an_empty_log_fails():
    with pytest.raises(switch.SwitchError):
        switch.read("", SUPPLIES, LEVELS)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(switch.SwitchError, match="not installed"):
        switch.gate_ohms("tt", 27.0, 1.8, tmp_path / "run")


# ngspice on the kit

def test_gate_of_review_v7(tmp_path):
    ohms = switch.gate_ohms("ss", -40.0, 1.62, tmp_path / "base", width=10.0)
    fine = switch.gate_ohms("ss", -40.0, 1.62, tmp_path / "fine", width=10.0, step=0.001)
    wide = switch.gate_ohms("ss", -40.0, 1.62, tmp_path / "wide", width=20.0)
    assert fine == pytest.approx(ohms, rel=0.01)
    assert wide == pytest.approx(ohms / 2, rel=0.1)
    # the V7 figure of the fault predictions
    assert ohms == pytest.approx(30.59e3, rel=0.01)


def test_fingers_divide_the_resistance_of_one(tmp_path):
    values = switch.measure("ss", -40.0, SUPPLIES, LEVELS, tmp_path / "one")
    four = switch.measure("ss", -40.0, SUPPLIES, LEVELS, tmp_path / "four", fingers=4)
    for key, ohms in values.items():
        assert four[key] == pytest.approx(ohms / 4, rel=1e-5)
    # the same finger reads 55.2 kOhm at 1.0 V and 157 kOhm at 0.95 V in the cold at 1.62 V
    assert values[1.62, 1.0] == pytest.approx(55.23e3, rel=1e-3)
    assert values[1.62, 0.95] > 2.5 * values[1.62, 1.0]


def test_typical_is_far_below_the_cold_corner(tmp_path):
    typical = switch.gate_ohms("tt", 27.0, 1.8, tmp_path / "tt")
    cold = switch.gate_ohms("ss", -40.0, 1.62, tmp_path / "ss")
    assert cold > 10 * typical


# the worst point

def test_worst_reading_in_either_order():
    high, low = reading(2e3, "ss"), reading(1e3, "sf")
    assert switch.worst([high, low], 0.0) == high
    assert switch.worst([low, high], 0.0) == high


def test_worst_reading_keeps_to_the_swing_and_the_point():
    inside, outside = reading(2e3, level=0.93), reading(9e3, level=0.92)
    assert switch.worst([inside, outside], 0.07) == inside
    assert switch.worst([outside, inside], 0.08) == outside
    other = reading(5e3, process="tt")
    assert switch.worst([inside, other], 0.07, point="ss -40 C 1.62 V") == inside


@pytest.mark.parametrize("readings", [[], [reading(1e3, level=0.9)], [reading(math.nan)], [reading(-1.0)]])
def test_worst_reading_fails_without_a_good_value(readings):
    with pytest.raises(switch.SwitchError):
        switch.worst(readings, 0.05)


def test_levels_span_the_swing():
    assert switch.levels_for(0.012) == (0.988, 0.99, 0.995, 1.0, 1.005, 1.01, 1.012)
    assert switch.levels_for(0.01) == (0.99, 0.995, 1.0, 1.005, 1.01)
    assert switch.levels_for(0.0) == (1.0,)
    for swing in (-0.1, math.nan):
        with pytest.raises(switch.SwitchError):
            switch.levels_for(swing)


# the mode switch

def test_fingers_just_inside_and_just_past_the_limit():
    assert switch.fingers_for(20 * 3e3, 3e3) == 20
    assert switch.fingers_for(20 * 3e3 * (1 + 1e-9), 3e3) == 21
    assert switch.fingers_for(1e3, 3e3) == 1
    with pytest.raises(switch.SwitchError):
        switch.fingers_for(201 * 3e3, 3e3)
    with pytest.raises(switch.SwitchError):
        switch.fingers_for(math.nan, 3e3)


def test_mode_swing_by_hand():
    # a tenth of R1 carrying (1 + 0.631) V / R1 differential into a part of 0.87, half a side
    assert switch.mode_swing(0.87) == pytest.approx(0.1 * 0.87 * (1 + 10 ** (-4 / 20)) / 2 + 0.05)
    assert switch.mode_swing(0.87, common_mode=0.0) == pytest.approx(0.1 * 0.87 * (1 + 10 ** (-4 / 20)) / 2)


@pytest.mark.parametrize("past, fingers", [(False, 40), (True, 41)])
def test_mode_switch_from_stubbed_readings(past, fingers):
    r1 = 30e3
    swing = switch.mode_swing(0.8)
    finger = 40 * r1 / 10 * (1 + 1e-9 if past else 1 - 1e-9)
    readings = [reading(finger, level=round(1 - swing, 6)), reading(finger / 3, level=1.0),
                reading(finger * 5, level=round(1 - 2 * swing, 6)), reading(finger / 2, process="tt")]
    chosen = switch.mode_switch(readings, r1, 0.8)
    assert chosen.fingers == fingers
    assert chosen.worst == readings[0]
    assert chosen.ohms <= r1 / 10 < finger / (fingers - 1)
    assert chosen.width == 5.0 * fingers


# the clear

def test_clear_residue_by_hand():
    # one period through 10 kOhm into 1 pF at 100 MHz is exp(-1)
    assert switch.clear_residue(1, 100e6, 1e-12, 10e3) == pytest.approx(math.exp(-1))
    # a mode switch near zero leaves the whole bank to the clear switch
    assert switch.clear_residue(4, 100e6, 1e-12, 10e3, 0.8e-12, 1e-3) == pytest.approx(math.exp(-4), rel=1e-6)
    # a clear switch near zero leaves the switched part to the mode switch alone
    assert switch.clear_residue(4, 100e6, 1e-12, 1e-3, 0.8e-12, 10e3) == pytest.approx(math.exp(-4 / 0.8), rel=1e-6)
    # in between the mode switch slows the clear
    assert switch.clear_residue(4, 100e6, 1e-12, 10e3, 0.8e-12, 2e3) > math.exp(-4)


@pytest.mark.parametrize("arguments", [(4, 100e6, 1e-12, 0.0), (4, 100e6, 1e-12, 10e3, 1e-12, 1e3),
                                       (-1, 100e6, 1e-12, 10e3)])
def test_clear_residue_refuses_a_bad_bank(arguments):
    with pytest.raises(switch.SwitchError):
        switch.clear_residue(*arguments)


def capacitor(farads=1e-12, swing=0.15):
    return switch.Capacitor("m", 1, 100e6, farads, swing)


def mode_gate(fingers=1, swing=0.07):
    return switch.ModeSwitch(fingers, reading(1e3), 1e3, swing)


@pytest.mark.parametrize("past, fingers", [(False, 10), (True, 11)])
def test_clear_just_inside_and_just_past_one_percent(past, fingers):
    # 1 % in 4 periods of 1 pF at 100 MHz needs 4 / (fs C ln 100); 3 periods would need 14 fingers
    limit = 4 / (100e6 * 1e-12 * math.log(100))
    finger = 10 * limit * (1 + 1e-6 if past else 1 - 1e-6)
    chosen = switch.clear_switch([reading(finger)], [capacitor()], mode_gate(), lengths=(3, 4), most=12)
    assert chosen.options[0] == (3, None)
    assert (chosen.length, chosen.fingers) == (4, fingers)
    assert chosen.residue < 0.01
    if not past:
        assert chosen.residue == pytest.approx(0.01, rel=1e-5)


def test_clear_fails_when_no_length_is_enough():
    limit = 4 / (100e6 * 1e-12 * math.log(100))
    with pytest.raises(switch.SwitchError):
        switch.clear_switch([reading(10 * limit * (1 + 1e-6))], [capacitor()], mode_gate(), lengths=(3, 4), most=10)


def test_clear_prefers_the_shortest_length():
    limit = 4 / (100e6 * 1e-12 * math.log(100))
    chosen = switch.clear_switch([reading(limit * (1 - 1e-6))], [capacitor()], mode_gate(), lengths=(2, 4, 8),
                                 most=10)
    # half the length needs twice the conductance
    assert chosen.options == ((2, 2), (4, 1), (8, 1))
    assert (chosen.length, chosen.fingers) == (2, 2)


def test_clear_worst_point_in_either_order():
    slow, fast = reading(4e3, "ss"), reading(1e3, "ff")
    for readings in ([slow, fast], [fast, slow]):
        chosen = switch.clear_switch(readings, [capacitor()], mode_gate(), lengths=(4,))
        assert chosen.clear == slow


def test_clear_worst_capacitor_in_either_order():
    large, small = capacitor(2e-12), capacitor(1e-12)
    for capacitors in ([large, small], [small, large]):
        assert switch.clear_switch([reading(1e3)], capacitors, mode_gate(), lengths=(8,)).capacitor == large


def test_clear_reaches_the_switched_part_through_the_mode_switch():
    bank = switch.Capacitor("m", 1, 100e6, 8e-12, 0.15, 7e-12)
    plain = switch.Capacitor("m", 1, 100e6, 8e-12, 0.15)
    readings = [reading(50e3), reading(50e3, level=0.93)]
    with_mode = switch.clear_switch(readings, [bank], mode_gate(20), lengths=tuple(range(1, 19)), most=100)
    without = switch.clear_switch(readings, [plain], mode_gate(20), lengths=tuple(range(1, 19)), most=100)
    assert with_mode.mode_ohms == pytest.approx(50e3 / 20)
    assert without.mode_ohms == 0.0
    assert with_mode.length > without.length
    assert with_mode.residue < 0.01 and without.residue < 0.01
    assert np.isclose(without.residue, math.exp(-without.length / (100e6 * without.ohms * 8e-12)))
