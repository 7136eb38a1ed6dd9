import numpy as np
import pytest

from nisqal import dacbench
from nisqal.bench import dac_columns, dac1_settle_steps, dac1_static_steps
from nisqal.size import dac

UNIT = 1.2e-6
R1_CURRENT = 3.5 * UNIT


def ideal_level(i_code, q_code, units=None):
    """Sink currents of an ideal DAC1 for one code pair, with return cells of 3.5 units."""
    units = units or {k: UNIT for k in range(2 * dac.LINES)}
    sinks = dict.fromkeys(dac.OUTPUTS, -3.5 * UNIT)
    for k, output in dac.assignment(i_code, q_code).items():
        sinks[output] += units[k]
    return sinks


def static_data(units=None, swap_fault=None, scale=1.0):
    steps = dac1_static_steps()
    columns = dac_columns()
    data = {dacbench.STEP: np.arange(len(steps), dtype=float)}
    for name in columns:
        data[name] = np.zeros(len(steps))
    data["v(vdd)"][:] = 1.8
    data["i(vr1_top)"][:] = -R1_CURRENT
    for k, (i_code, q_code) in enumerate(steps):
        for output, value in ideal_level(i_code, q_code, units).items():
            data[f"i(v{output})"][k] = -value * scale
        for n, (i, q) in enumerate(zip(dac.thermometer(i_code), dac.thermometer(q_code))):
            swapped = i == q if (k, n) != swap_fault else i != q
            data[f"v(xdut.s{n})"][k] = 1.8 * swapped
            data[f"v(ri{n})"][k] = 1.8 * i
            data[f"v(rq{n})"][k] = 1.8 * q
    return data


def write_wrdata(path, data, scale):
    names = [scale] + [name for name in data if name != scale]
    rows = np.column_stack([data[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# linearity by hand

def test_a_straight_sweep_has_no_nonlinearity():
    inl, dnl = dacbench.linearity([2 * k - 7 for k in range(8)])
    assert inl == pytest.approx(0, abs=1e-12) and dnl == pytest.approx(0, abs=1e-12)


def test_one_step_a_quarter_unit_long():
    # levels -7..7 in steps of 2 with the fourth step 2.5: the end points move the line by 0.5/7
    levels = [2 * k - 7 for k in range(8)]
    for k in range(4, 8):
        levels[k] += 0.5
    lsb = 14.5 / 7
    line = [levels[0] + lsb * k for k in range(8)]
    inl = max(abs(a - b) for a, b in zip(levels, line)) / lsb
    dnl = max(abs(b - a - lsb) for a, b in zip(levels, levels[1:])) / lsb
    assert dacbench.linearity(levels) == pytest.approx((inl, dnl))
    assert dnl == pytest.approx((2.5 - lsb) / lsb)


@pytest.mark.parametrize("levels", [[1.0] * 8, [7 - 2 * k for k in range(8)], [0.0] * 7, [0.0] * 7 + [float("nan")]])
def test_a_flat_falling_short_or_broken_sweep_fails(levels):
    with pytest.raises(dacbench.BenchError):
        dacbench.linearity(levels)


# static figures

def test_ideal_static_figures():
    figures = dacbench.static_figures(static_data(), R1_CURRENT)
    assert figures["fs_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["full_scale_ua"] == pytest.approx(3.5 * UNIT * 1e6)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)
    assert figures["cm_shift_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["offset_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["swap_errors"] == 0
    assert figures["unit_ua"] == pytest.approx(UNIT * 1e6)
    assert figures["unit_spread_pct"] == pytest.approx(0, abs=1e-9)


def test_units_are_read_back_one_by_one():
    units = {k: UNIT * (1 + 0.01 * (k - 6.5)) for k in range(2 * dac.LINES)}
    levels = dacbench.static_levels(static_data(units))
    found = dacbench.units(levels)
    assert found == pytest.approx(units, rel=1e-9)
    values = np.array(list(units.values()))
    figures = dacbench.static_figures(static_data(units), R1_CURRENT)
    assert figures["unit_spread_pct"] == pytest.approx(100 * values.std(ddof=1) / values.mean(), rel=1e-9)


def test_full_scale_two_percent_high_and_low():
    for scale, sign in ((1.021, 1), (0.979, -1)):
        figures = dacbench.static_figures(static_data(scale=scale), R1_CURRENT)
        assert sign * figures["fs_error_pct"] == pytest.approx(2.1, abs=1e-6)


def test_worst_full_scale_is_taken_whichever_sweep_holds_it():
    # a unit that only the Q sweeps use more of changes the I and Q full scale differently; the
    # worst must be found whether it sits in an early or a late sweep
    for k in (0, 1):
        units = {j: UNIT for j in range(2 * dac.LINES)}
        units[k] = 1.3 * UNIT
        data = static_data(units)
        levels = dacbench.static_levels(data)
        scales = [(sweep[-1] - sweep[0]) / 4 for sweep in dacbench.sweeps(levels)]
        worst = max(scales, key=lambda value: abs(value / R1_CURRENT - 1))
        figures = dacbench.static_figures(data, R1_CURRENT)
        assert figures["fs_error_pct"] == pytest.approx(100 * (worst / R1_CURRENT - 1))


def test_common_mode_current_by_hand():
    data = static_data()
    data["i(vip)"] -= 0.1e-6
    data["i(vin)"] -= 0.1e-6
    figures = dacbench.static_figures(data, R1_CURRENT)
    # 0.1 uA into each node of a pair, through R1 = 0.5 V / R1_CURRENT
    assert figures["cm_shift_mv"] == pytest.approx(0.1e-6 * 0.5 / R1_CURRENT * 1e3)


# offset of each path

def with_offsets(data, i_offset=0.0, q_offset=0.0):
    """Each path's differential sink current moved by its offset, half on each output."""
    for (p, n), offset in ((("ip", "in"), i_offset), (("qp", "qn"), q_offset)):
        data[f"i(v{p})"] = data[f"i(v{p})"] - offset / 2
        data[f"i(v{n})"] = data[f"i(v{n})"] + offset / 2
    return data


def millivolts(offset):
    return 1e3 * offset * 0.5 / R1_CURRENT


def test_offset_of_one_path_by_hand():
    # ip - in 0.05 uA high at every code moves both ends of the I sweeps' end-point lines, so their
    # midpoints are 0.05 uA and the Q sweeps' stay at zero
    levels = [ideal_level(*codes) for codes in dac1_static_steps()]
    for level in levels:
        level["ip"] += 0.025e-6
        level["in"] -= 0.025e-6
    assert dacbench.offsets(levels) == pytest.approx([0.05e-6, 0.05e-6, 0, 0], abs=1e-15)
    figures = dacbench.static_figures(with_offsets(static_data(), i_offset=0.05e-6), R1_CURRENT)
    assert figures["offset_mv"] == pytest.approx(millivolts(0.05e-6))
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("i_offset, q_offset", [(0.06e-6, -0.09e-6), (-0.09e-6, 0.06e-6)])
def test_larger_offset_is_found_on_either_path(i_offset, q_offset):
    figures = dacbench.static_figures(with_offsets(static_data(), i_offset, q_offset), R1_CURRENT)
    assert figures["offset_mv"] == pytest.approx(millivolts(0.09e-6))


@pytest.mark.parametrize("millivolt, past", [(10.01, True), (9.99, False)])
def test_offset_about_the_row(millivolt, past):
    offset = millivolt * 1e-3 * R1_CURRENT / 0.5
    figures = dacbench.static_figures(with_offsets(static_data(), q_offset=-offset), R1_CURRENT)
    assert figures["offset_mv"] == pytest.approx(millivolt)
    assert (figures["offset_mv"] > 10) is past


def test_offset_with_a_code_missing_fails():
    data = static_data()
    kept = data[dacbench.STEP] != 7
    data = {name: values[kept] for name, values in data.items()}
    with pytest.raises(dacbench.BenchError, match="step 7 is recorded 0 times"):
        dacbench.static_figures(data, R1_CURRENT)
    levels = [ideal_level(*codes) for codes in dac1_static_steps()]
    with pytest.raises(dacbench.BenchError, match="31 static levels"):
        dacbench.offsets(levels[:7] + levels[8:])


def test_a_wrong_swap_line_is_counted():
    assert dacbench.static_figures(static_data(swap_fault=(3, 2)), R1_CURRENT)["swap_errors"] == 1
    assert dacbench.static_figures(static_data(swap_fault=(30, 6)), R1_CURRENT)["swap_errors"] == 1


def test_no_r1_current_fails():
    with pytest.raises(dacbench.BenchError):
        dacbench.static_figures(static_data(), 0.0)


# files

def test_static_file_round_trip(tmp_path):
    write_wrdata(tmp_path / "dac1_static.txt", static_data(), dacbench.STEP)
    figures = dacbench.figures("static", tmp_path)
    assert figures["swap_errors"] == 0 and figures["fs_error_pct"] == pytest.approx(0, abs=1e-6)


def test_missing_empty_and_garbled_files_fail(tmp_path):
    with pytest.raises(dacbench.BenchError, match="No such file"):
        dacbench.figures("static", tmp_path)
    (tmp_path / "dac1_static.txt").write_text("")
    with pytest.raises(dacbench.BenchError, match="empty"):
        dacbench.figures("static", tmp_path)
    (tmp_path / "dac1_static.txt").write_text("v-sweep i(vip)\n0 1\n1 two\n")
    with pytest.raises(dacbench.BenchError):
        dacbench.figures("static", tmp_path)
    write_wrdata(tmp_path / "dac1_static.txt", {dacbench.STEP: np.arange(3.0), "i(vip)": np.zeros(3)},
                 dacbench.STEP)
    with pytest.raises(dacbench.BenchError, match="no column"):
        dacbench.figures("static", tmp_path)


def test_a_step_recorded_twice_fails():
    data = static_data()
    data[dacbench.STEP][5] = 4.0
    with pytest.raises(dacbench.BenchError, match="step 4"):
        dacbench.static_levels(data)


def test_the_command_fails_on_a_missing_file(tmp_path, capsys):
    assert dacbench.main(["static", "--folder", str(tmp_path)]) == 1
    assert "dacbench:" in capsys.readouterr().err


# settling by hand

def settle_data(tau, steps, fs=128e6, points=400, delays=None):
    """Each output moves exponentially with time constant tau, or at once for tau 0, from its last
    level to its new one at each rising clock edge, or at the step's delay after it in whole points.
    The clock rises at each period's start from the first."""
    period = 1 / fs
    sample = np.arange((len(steps) + 1) * points)
    time = sample * period / points
    data = {"time": time, "v(vdd)": np.full_like(time, 1.8), "i(vr1_top)": np.full_like(time, -R1_CURRENT)}
    data["v(clk)"] = np.where((sample % points) < points / 2, 1.8, 0.0)
    data["v(clk)"][sample < points] = 0.0
    levels = [ideal_level(*codes) for codes in steps]
    delays = delays or [0.0] * len(steps)
    for output in dac.OUTPUTS:
        current = np.full_like(time, levels[0][output])
        for k in range(1, len(steps)):
            shift = round(delays[k] * fs * points)
            edge = (k + 1) * period + shift * period / points
            after = sample >= (k + 1) * points + shift
            start = current[np.flatnonzero(after)[0] - 1]
            decay = np.exp(-(time[after] - edge) / tau) if tau > 0 else 0.0
            current[after] = levels[k][output] + (start - levels[k][output]) * decay
        data[f"i(v{output})"] = -current
    return data


def test_settling_time_of_an_exponential():
    steps = [(0, 0), (0, 0), (7, 0), (0, 7)]
    tau = 0.2e-9
    times = dacbench.settle_times(settle_data(tau, steps), R1_CURRENT, steps)
    # the largest step is 7 units on ip or in and on qp or qn; half a unit is reached after tau ln 14
    assert max(times) == pytest.approx(tau * np.log(14), abs=2 * (1 / 128e6) / 400)


def test_slower_settling_is_found_whichever_edge_holds_it():
    # a step of m units settles to half a unit after tau ln 2m; the first edge brings no change
    tolerance = 2 * (1 / 128e6) / 400
    for steps, largest in (([(0, 0), (0, 0), (1, 0), (7, 0)], 6), ([(0, 0), (0, 0), (7, 0), (6, 0)], 7)):
        times = dacbench.settle_times(settle_data(0.2e-9, steps), R1_CURRENT, steps)
        assert times[0] == 0
        assert max(times) == pytest.approx(0.2e-9 * np.log(2 * largest), abs=tolerance)
        assert min(times[1:]) == pytest.approx(0.2e-9 * np.log(2), abs=tolerance)


def test_settling_past_a_quarter_period_reads_past_it():
    steps = [(0, 0), (0, 0), (7, 7)]
    times = dacbench.settle_times(settle_data(1.0e-9, steps), R1_CURRENT, steps)
    assert max(times) > 1 / (4 * 128e6)


def test_missing_clock_edges_fail():
    steps = dac1_settle_steps()
    data = settle_data(0.1e-9, steps[:4])
    with pytest.raises(dacbench.BenchError, match="rising clock edges"):
        dacbench.settle_times(data, R1_CURRENT, steps)


# charge against the code's level

def test_charge_error_of_an_exponential_by_hand():
    # a step of m units on each output of a path settles with tau, so each output is short by
    # m unit tau of charge in the direction of its step; the pair's difference is 2 m tau in unit periods
    steps = [(0, 0), (0, 0), (7, 0), (7, 0)]
    tau = 0.2e-9
    errors = dacbench.charge_errors(settle_data(tau, steps + [(7, 0)]), R1_CURRENT, steps)
    i_path = errors[2]
    assert i_path == pytest.approx(-100 * 2 * 7 * tau * 128e6, rel=0.02)
    assert errors[0] == pytest.approx(0, abs=1e-6) and errors[4] == pytest.approx(0, abs=0.01)


def test_larger_charge_error_is_found_whichever_period_holds_it():
    for steps in ([(0, 0), (0, 0), (1, 0), (7, 0)], [(0, 0), (0, 0), (7, 0), (6, 0)]):
        errors = dacbench.charge_errors(settle_data(0.2e-9, steps + [steps[-1]]), R1_CURRENT, steps)
        largest = max(abs(e) for e in errors)
        # the largest I step of the list, 6 or 7 units
        units = 6 if steps[2] == (1, 0) else 7
        assert largest == pytest.approx(100 * 2 * units * 0.2e-9 * 128e6, rel=0.02)


def test_charge_needs_the_edge_after_the_last_step():
    steps = [(0, 0), (0, 0), (7, 0)]
    with pytest.raises(dacbench.BenchError, match="edge after"):
        dacbench.charge_errors(settle_data(0.1e-9, steps), R1_CURRENT, steps)


# delay as the charge centroid of each step; the delays are whole points of 3.90625 ps

def delay_data(tau, steps, delays):
    """settle_data at 2000 points a period, with the last codes held for the edge after them."""
    return settle_data(tau, steps + [steps[-1]], points=2000, delays=delays + [0.0])


def test_delay_of_an_ideal_step():
    steps = [(0, 0), (0, 0), (7, 0), (7, 0)]
    data = delay_data(0.0, steps, [0, 0, 0.5e-9, 0])
    assert dacbench.delays(data, R1_CURRENT, steps) == pytest.approx([0.5e-9], rel=0.01)


def test_delay_of_a_late_exponential_by_hand():
    # (final - current) is the whole step for d and then decays with tau, so its integral is the
    # step times d + tau (1 - exp(-(T - d) / tau)), where exp(-38) is nothing
    steps = [(0, 0), (0, 0), (0, 7), (0, 7)]
    tau, delay = 0.2e-9, 0.25e-9
    data = delay_data(tau, steps, [0, 0, delay, 0])
    assert dacbench.delays(data, R1_CURRENT, steps) == pytest.approx([delay + tau], rel=0.01)


@pytest.mark.parametrize("late", [2, 3])
def test_later_and_earlier_steps_are_found_whichever_edge_holds_them(late):
    steps = [(0, 0), (0, 0), (7, 0), (0, 0), (0, 0)]
    shifts = [0, 0, 0.125e-9, 0.125e-9, 0]
    shifts[late] = 0.375e-9
    found = dacbench.delays(delay_data(0.0, steps, shifts), R1_CURRENT, steps)
    assert len(found) == 2
    assert max(found) == pytest.approx(0.375e-9, rel=0.01) and min(found) == pytest.approx(0.125e-9, rel=0.01)


def test_a_falling_step_reads_the_same_delay():
    # I falls and rises, then Q falls and rises
    steps = [(7, 7), (7, 7), (0, 7), (7, 7), (7, 0), (7, 7)]
    data = delay_data(0.0, steps, [0, 0, 0.25e-9, 0.25e-9, 0.25e-9, 0.25e-9])
    found = dacbench.delays(data, R1_CURRENT, steps)
    assert found == pytest.approx([0.25e-9] * 4, rel=0.01)


def test_only_steps_of_half_the_swing_count_unless_asked_and_no_step_fails():
    # from (0, 0) to (3, 4) I moves by 6 units and Q by 8, then each by 2
    steps = [(0, 0), (0, 0), (3, 4), (4, 3), (4, 3)]
    data = delay_data(0.0, steps, [0, 0, 0.25e-9, 0.25e-9, 0])
    assert dacbench.delays(data, R1_CURRENT, steps) == pytest.approx([0.25e-9], rel=0.01)
    assert dacbench.delays(data, R1_CURRENT, steps, least=1) == pytest.approx([0.25e-9] * 4, rel=0.01)
    steps = [(0, 0), (0, 0), (0, 0), (0, 0)]
    with pytest.raises(dacbench.BenchError, match="no step"):
        dacbench.delays(settle_data(0.1e-9, steps + [(0, 0)]), R1_CURRENT, steps)


def test_delay_without_an_output_column_fails(tmp_path):
    steps = [(0, 0), (0, 0), (7, 0), (7, 0)]
    data = settle_data(0.1e-9, steps + [(7, 0)])
    del data["i(vqn)"]
    with pytest.raises(dacbench.BenchError, match="no column"):
        dacbench.delays(data, R1_CURRENT, steps)
    write_wrdata(tmp_path / "dac1_settle.txt", data, "time")
    with pytest.raises(dacbench.BenchError, match="no column"):
        dacbench.figures("settle", tmp_path)


def test_delay_needs_the_edge_after_the_last_step():
    steps = [(0, 0), (0, 0), (7, 0)]
    with pytest.raises(dacbench.BenchError, match="edge after"):
        dacbench.delays(settle_data(0.1e-9, steps), R1_CURRENT, steps)


@pytest.mark.parametrize("late, past", [(0.234375e-9, True), (0.23046875e-9, False)])
def test_settle_figures_give_the_largest_and_least_delay_in_ns(late, past):
    # a row of 3 % of Ts at 128 MHz, 0.234 ns, lies between the two late steps
    steps = dac1_settle_steps()
    shifts = [0.0] + [0.125e-9] * (len(steps) - 1)
    shifts[7] = late
    data = delay_data(0.0, steps, shifts)
    figures = dacbench.settle_figures(data)
    assert figures["delay_ns"] == pytest.approx(late * 1e9, rel=0.01)
    assert (figures["delay_ns"] > 0.234) is past
    assert figures["delay_least_ns"] == pytest.approx(0.125, rel=0.01)
