import math

import numpy as np
import pytest

from nisqal import loop, modes, sets, study
from nisqal.size import switch


def drift(**change):
    values = dict(mode="quadrature-2M", rc=1.0, sndr_db=65.0, msi_dbfs=-2.0, swings=(0.1, 0.2, 0.2), longest_run=4,
                  oob_gain=1.5, bits=3)
    values.update(change)
    return study.Drift(**values)


# the limits of the drift study, each just inside and just outside

@pytest.mark.parametrize("mode, row", [("quadrature-2M", 60.0), ("narrowband-real", 70.0)])
def test_sndr_row_either_side(mode, row):
    assert drift(mode=mode, sndr_db=row).misses() == []
    assert drift(mode=mode, sndr_db=row - 0.01).misses() == [f"SNDR {row - 0.01:.1f} dB"]
    assert drift(mode=mode, sndr_db=math.nan).misses()


def test_maximum_stable_input_either_side():
    assert drift(msi_dbfs=-4.0).misses() == []
    assert drift(msi_dbfs=-5.0).misses()
    assert drift(msi_dbfs=-math.inf).misses()


@pytest.mark.parametrize("stage", [0, 1, 2])
def test_swing_budget_either_side(stage):
    inside = [0.1, 0.1, 0.1]
    inside[stage] = loop.OTA_SWING_V[stage]
    assert drift(swings=tuple(inside)).misses() == []
    outside = list(inside)
    outside[stage] *= 1.001
    assert drift(swings=tuple(outside)).misses()


@pytest.mark.parametrize("bits, limit", [(1, 1.6), (3, 3.5)])
def test_out_of_band_gain_at_nominal_rc_either_side(bits, limit):
    assert drift(bits=bits, oob_gain=limit).misses() == []
    assert drift(bits=bits, oob_gain=limit + 0.01).misses() == [f"out-of-band gain {limit + 0.01:.2f} above {limit:g}"]
    assert drift(bits=bits, oob_gain=math.nan).misses()
    # the limit holds at nominal RC only
    assert drift(bits=bits, oob_gain=limit + 1, rc=0.59).misses() == []


def test_end_code_run_against_the_run_length():
    # 12 x 1.5 = 18 fits a run length of 18, 13 does not
    assert drift(longest_run=12).misses() == []
    assert drift(longest_run=13).misses()


def test_longest_runs_by_hand():
    # path 0: runs of 7 of length 3 and of 0 of length 2; path 1: no end code
    codes = np.array([[[7, 3], [7, 3], [7, 4], [3, 4], [0, 3], [0, 4]]])
    assert list(study.longest_runs(codes, 3)) == [3, 0]
    # with 1 bit every repeated code counts
    assert list(study.longest_runs(np.array([[[0, 7], [0, 0], [0, 0], [7, 0]]]), 1)) == [3, 3]


# the drift study as a test against the pending list

def pending_with(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text("qdsm:spec:sndr_q2m*  not built yet\n" + (row + "\n" if row else ""))
    return path


def test_pending_names_each_miss(tmp_path):
    results = [drift(), drift(rc=0.59, longest_run=13)]
    assert study.check_pending(results, pending_with(tmp_path, None))
    named = pending_with(tmp_path, f"{study.DRIFT_ROW}  quadrature-2M at RC 0.59: end-code run 13 against a "
                                   "run length of 18")
    assert study.check_pending(results, named) == []
    wrong = pending_with(tmp_path, f"{study.DRIFT_ROW}  quadrature-2M at RC 0.65: end-code run 13")
    assert study.check_pending(results, wrong)


def test_pending_row_goes_when_every_figure_holds(tmp_path):
    results = [drift(), drift(rc=0.59)]
    assert study.check_pending(results, pending_with(tmp_path, None)) == []
    assert study.check_pending(results, pending_with(tmp_path, f"{study.DRIFT_ROW}  old row"))


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(OSError):
        study.check_pending([drift()], tmp_path / "absent")


def test_drift_over_the_rc_range_holds():
    results = study.drift(list(modes.load_all().values()), workers=4)
    print(study.drift_table(results))
    assert {(d.mode, d.rc) for d in results} == {(m, rc) for m in ("quadrature-2M", "narrowband-real")
                                                 for rc in sets.STUDY_RC}
    assert study.check_pending(results) == []


# counters (V3) and the run length

def test_no_counter_fires_at_minus_six_and_minus_four_dbfs():
    results = study.counter_study(list(modes.load_all().values()), workers=4)
    assert len(results) == 16
    assert not [label for _, _, rows in results for label, fired, _ in rows if fired]
    length, longest = study.chosen_run_length(results)
    assert longest * study.RUN_MARGIN <= study.RUN_LENGTH
    assert length <= study.RUN_LENGTH


def test_chosen_run_length_by_hand():
    rows = [("m", 1.0, [((-4.0, 0.0, 1), False, 12), ((-6.0, 0.0, 1), False, 15)])]
    # only the -4 dBFS runs count: 1.5 x 12 = 18
    assert study.chosen_run_length(rows) == (18, 12)
    assert study.chosen_run_length([("m", 1.0, [((-4.0, 0.0, 1), False, 3)])]) == (16, 3)


# the clear

def test_switch_for_clear_by_hand():
    # 1 % in 4 periods needs R <= 4 / (fs C ln 100)
    assert study.switch_for_clear(4, 1e-12, 100e6) == pytest.approx(4 / (100e6 * 1e-12 * math.log(100)))
    assert switch.clear_residue(4, 100e6, 1e-12, study.switch_for_clear(4, 1e-12, 100e6)) == pytest.approx(0.01)


def test_loop_recovers_from_two_dbfs_with_the_clear():
    mode = modes.load_all()["quadrature-2M"]
    r1, _ = loop.choose_r1(modes.load_all().values())
    result = study.recovery_run(mode, 1.0, r1, 2.0, study.RUN_LENGTH, 8, 10e3, draws=4)
    assert result["overloaded"] == 4
    assert result["unrecovered"] == 0
    assert result["periods_to_recover"] < study.QUIET_AFTER


def test_noise_density_by_hand():
    # (2 R1 bodies + 6 for DAC1) x 4 k (398.15 K) x 100 kOhm, plus OTA1's 14.8 uV rms over 198 kHz
    assert loop.noise_density(100e3) == pytest.approx(8 * 4 * 1.380649e-23 * 398.15 * 100e3 + 14.8e-6 ** 2 / 198e3)
    # with a mode, the cross-resistor bodies and OTA1's noise gain
    q2m = modes.load_all()["quadrature-2M"]
    cross, gain = loop.noise_gain(q2m)
    assert loop.noise_density(100e3, mode=q2m) == pytest.approx(
        (8 + cross) * 4 * 1.380649e-23 * 398.15 * 100e3 + 14.8e-6 ** 2 / 198e3 * gain ** 2)


# the mode switch in the C1 bank and the clear that reaches through it

@pytest.fixture(scope="module")
def r1():
    return loop.choose_r1(modes.load_all().values())[0]


def test_only_the_larger_c1_is_banked(r1):
    all_modes = modes.load_all()
    connected = study.c1_connected(r1)
    q2m = study.mode_model(all_modes["quadrature-2M"], 1.0, r1, mode_switch_ohms=3e3)
    assert q2m == study.mode_model(all_modes["quadrature-2M"], 1.0, r1)
    assert q2m.paths[0].stages[0].capacitance == pytest.approx(connected)
    nbr = study.mode_model(all_modes["narrowband-real"], 1.0, r1, mode_switch_ohms=3e3)
    first = nbr.paths[0].stages[0]
    assert first.switch_ohms == 3e3
    assert first.capacitance - first.switched_capacitance == pytest.approx(connected)
    share = study.switched_share(r1)
    assert share == pytest.approx(first.switched_capacitance / first.capacitance)


def stub_readings(finger_ohms):
    """Readings of a gate whose Ron a finger rises to finger_ohms at 0.9 V, at two points."""
    levels = set(switch.levels_for(0.29)) | set(switch.levels_for(0.15)) | {0.9, 1.0}
    share = study.switched_share(loop.choose_r1(modes.load_all().values())[0])
    levels |= set(switch.levels_for(switch.mode_swing(share)))
    readings = []
    for process, temp, vdd, scale in (("ss", -40.0, 1.62, 1.0), ("tt", 27.0, 1.8, 0.1), ("ss", 125.0, 1.62, 0.02)):
        for level in sorted(levels):
            ohms = scale * finger_ohms / (1 + 100 * (level - 0.9) ** 2)
            readings.append(switch.Reading(process, temp, vdd, level, ohms))
    return readings


def test_switch_sizes_from_stubbed_readings(r1):
    sizes = study.switch_sizes(readings=stub_readings(300e3))
    mode, clear = sizes.mode, sizes.clear
    assert mode.worst.point == "ss -40 C 1.62 V" and mode.worst.level < 1.0
    assert mode.ohms <= r1 / 10 < mode.worst.ohms / (mode.fingers - 1)
    assert clear.residue < 0.01 and clear.capacitor.mode == "narrowband-real" and clear.capacitor.stage == 1
    assert clear.clear.level == pytest.approx(0.9)
    assert clear.options[clear.length - 2][1] is None
    assert sizes.corners["worst"] == (clear.ohms, clear.mode_ohms)
    assert sizes.corners["typical"][0] == pytest.approx(clear.ohms / 10)
    lines = study.switch_table(sizes)
    assert f"clear: {clear.length} periods leave" in lines and "ss -40 C 1.62 V, terminals at 0.900 V" in lines


def test_rc_factors_pair_with_their_temperatures():
    # the card's coefficient gives 0.87 to 1.55 at -40 C, 0.75 to 1.30 at 27 C and 0.60 to 1.00 at 125 C;
    # 0.59 and 0.65 occur only above about 89 C, so 27 C brackets them from below
    assert study.temperatures_at(0.59) == [27.0, 125.0]
    assert study.temperatures_at(0.65) == [27.0, 125.0]
    assert study.temperatures_at(0.76) == [-40.0, 27.0, 125.0]
    assert study.temperatures_at(1.0) == [-40.0, 27.0, 125.0]
    assert study.temperatures_at(1.5) == [-40.0, 27.0]
    low, high = study.rc_range(125.0)
    assert study.temperatures_at(low - 0.009) == [125.0]
    with pytest.raises(switch.SwitchError):
        study.temperatures_at(low - 0.011)
    with pytest.raises(switch.SwitchError):
        study.temperatures_at(study.rc_range(-40.0)[1] + 0.011)


def test_mode_switch_takes_the_worst_gate_of_each_factor(r1):
    sizes = study.switch_sizes(readings=stub_readings(300e3))
    by_factor = sizes.mode_by_factor
    assert by_factor[1.5] == sizes.mode.ohms
    assert by_factor[0.76] == sizes.mode.ohms
    # 0.59 is bracketed by 27 and 125 C, where the stub's gate is 10 and 50 times stronger than at -40 C
    assert by_factor[0.59] == pytest.approx(sizes.mode.ohms * 0.1)
    # the worst of two temperatures in either order
    swapped = [switch.Reading(r.process, r.temp, r.vdd, r.level, r.ohms * (0.1 if r.temp == 27.0 else 1.0)
                              * (10.0 if r.temp == 125.0 else 1.0)) for r in stub_readings(300e3)]
    again = study.mode_ohms_by_factor(swapped, sizes.mode)
    assert again[0.59] == pytest.approx(sizes.mode.ohms * 0.2)


def test_switch_sizes_fail_when_the_gate_is_too_weak():
    with pytest.raises(switch.SwitchError):
        study.switch_sizes(readings=stub_readings(300e6))


def test_clear_table_counts_the_mode_switch(r1):
    q2m, nbr = (modes.load_all()[name] for name in ("quadrature-2M", "narrowband-real"))
    plain = study.clear_table([nbr, q2m], 3e3)
    through = study.clear_table([nbr, q2m], 3e3, mode_switch_ohms=3e3)
    for (name, length, left, single, ohms), other in zip(plain, through):
        assert left == pytest.approx(single)
        if name == "narrowband-real":
            assert other[2] > left
        else:
            assert other[2] == left
    assert [row[1] for row in plain if row[0] == "quadrature-2M"] == list(switch.CLEAR_LENGTHS)


def test_one_bit_loop_recovers_with_the_mode_switch_and_the_clear(r1):
    mode = modes.load_all()["narrowband-real"]
    result = study.recovery_run(mode, 1.0, r1, 2.0, study.RUN_LENGTH, 16, 3.4e3, draws=4, mode_switch_ohms=3.4e3)
    assert result["overloaded"] == 4
    assert result["unrecovered"] == 0
    assert result["periods_to_recover"] < study.QUIET_AFTER
