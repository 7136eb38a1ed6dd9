import math

import numpy as np
import pytest

from nisqal import loop, modes, sets, study


def drift(**change):
    values = dict(mode="quadrature-2M", rc=1.0, sndr_db=65.0, msi_dbfs=-2.0, swings=(0.1, 0.2, 0.2), longest_run=4)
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

def test_clear_residue_and_switch_by_hand():
    # one period through 10 kOhm into 1 pF at 100 MHz is exp(-1)
    assert study.clear_residue(1, 10e3, 1e-12, 100e6) == pytest.approx(math.exp(-1))
    # 1 % in 4 periods needs R <= 4 / (fs C ln 100)
    assert study.switch_for_clear(4, 1e-12, 100e6) == pytest.approx(4 / (100e6 * 1e-12 * math.log(100)))
    assert study.clear_residue(4, study.switch_for_clear(4, 1e-12, 100e6), 1e-12, 100e6) == pytest.approx(0.01)


def test_loop_recovers_from_two_dbfs_with_the_clear():
    mode = modes.load_all()["quadrature-2M"]
    r1, _ = loop.choose_r1(modes.load_all().values())
    result = study.recovery_run(mode, 1.0, r1, 2.0, study.RUN_LENGTH, 8, 10e3, draws=4)
    assert result["overloaded"] == 4
    assert result["unrecovered"] == 0
    assert result["periods_to_recover"] < study.QUIET_AFTER


def test_noise_density_by_hand():
    # 3 x 2 x 4 k (398.15 K) x 100 kOhm
    assert study.noise_density(100e3) == pytest.approx(3 * 2 * 4 * 1.380649e-23 * 398.15 * 100e3)
