import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nisqal import behave, cli, loop, modes, sets

PUBLISHED = Path(__file__).resolve().parent.parent / "modes" / "published"


@pytest.fixture(scope="module")
def own():
    return modes.load_all()


@pytest.fixture(scope="module")
def published():
    return modes.load_all(PUBLISHED)


# the published sets

def test_published_sets_read_from_their_own_files(published, own):
    q2m = published["quadrature-2M"].coefficients
    assert (q2m.a1, q2m.a2, q2m.a3, q2m.d2, q2m.kc1, q2m.kc2) == (0.4576, complex(1.3958, 0.1786), 2.0537, 1.724,
                                                                  0.183, 0.087)
    assert own["quadrature-2M"].coefficients != q2m


def test_published_set_refused_at_rc_0_76(published):
    failures = sets.screen(published["quadrature-2M"].coefficients, 3, factors=(0.76, 1.0))
    assert any(text.startswith("RC 0.76: NTF pole") for text in failures)
    # on the block's complex structure its gain already exceeds what 3 bits hold
    assert sets.oob_gain(published["quadrature-2M"].coefficients) == pytest.approx(3.73, abs=0.01)


def test_published_real_set_on_the_structure(published):
    k = published["narrowband-real"].coefficients
    assert sets.largest_pole(k) == pytest.approx(0.53, abs=0.01)
    assert sets.oob_gain(k) == pytest.approx(3.2, abs=0.1)
    assert sets.largest_pole(k, 0.76) == pytest.approx(1.05, abs=0.01)
    assert sets.largest_pole(k, 0.59) == pytest.approx(1.62, abs=0.01)


@pytest.mark.parametrize("level", [-60.0, -20.0, -4.0])
def test_published_real_set_diverges_with_one_bit(published, level):
    mode = published["narrowband-real"]
    model = behave.design(mode.coefficients, mode.fs_hz, 39062.5, 1, scales=(1.0, 1.0, 1.0))
    periods = 2048
    run = behave.simulate(model, behave.tone(level, 8, periods, False, 0.0), periods)
    assert np.abs(run.states).max() > 100


def test_transposed_form_of_r1_is_refused(published):
    k = published["narrowband-real"].coefficients
    transposed = replace(k, a1=k.a3, a3=k.a1)
    assert any("NTF pole" in text for text in sets.screen(transposed, 3))


def test_build_refuses_the_published_sets(tmp_path):
    with pytest.raises(SystemExit, match="refused.*out-of-band gain 3.2"):
        cli.main(["build", "narrowband-real", "--modes-dir", str(PUBLISHED), "--out", str(tmp_path)])
    with pytest.raises(SystemExit, match="refused.*RC 0.59: NTF pole"):
        cli.main(["build", "quadrature-2M", "--modes-dir", str(PUBLISHED), "--out", str(tmp_path)])


# the acceptance rule, each bound just inside and just outside

def factor(**change):
    values = dict(rc=1.0, pole=0.9, oob_gain=1.5, sqnr_db=80.0, overloaded=0, draws=200, peaks=(0.1, 0.1, 0.1))
    values.update(change)
    return sets.Factor(**values)


def test_pole_on_the_unit_circle_is_refused():
    assert factor(pole=0.999).failures("quadrature-2M", 3) == []
    assert factor(pole=1.0).failures("quadrature-2M", 3)


def test_one_overloaded_draw_is_refused():
    assert factor(overloaded=1).failures("quadrature-2M", 3)


@pytest.mark.parametrize("mode, floor", [("quadrature-2M", 70.0), ("narrowband-real", 80.0)])
def test_sqnr_ten_db_above_the_row(mode, floor):
    assert factor(sqnr_db=floor).failures(mode, 3) == []
    assert factor(sqnr_db=floor - 0.01).failures(mode, 3)
    assert factor(sqnr_db=math.nan).failures(mode, 3)


@pytest.mark.parametrize("bits, limit", [(1, 1.6), (3, 3.5)])
def test_out_of_band_gain_bound_at_nominal_only(bits, limit):
    inside = sets.Acceptance("quadrature-2M", bits, tuple(factor(rc=rc, oob_gain=limit if rc == 1.0 else 9.0)
                                                          for rc in sets.STUDY_RC), ())
    assert inside.failures() == [] and inside.accepted
    outside = replace(inside, factors=tuple(replace(f, oob_gain=limit * 1.001) if f.rc == 1.0 else f
                                            for f in inside.factors))
    assert any("out-of-band gain" in text for text in outside.failures())


def test_missing_factor_is_not_accepted():
    partial = sets.Acceptance("quadrature-2M", 3, tuple(factor(rc=rc) for rc in sets.STUDY_RC[1:]), ())
    assert partial.failures() == [] and not partial.accepted
    with pytest.raises(sets.SetError):
        sets.require(partial)


@pytest.mark.parametrize("gain, refused", [(1.59, False), (1.61, True)])
def test_one_bit_sets_either_side_of_the_gain_bound(gain, refused):
    found = sets.screen(sets.synthesise_real(gain), 1, factors=(1.0,))
    assert bool(found) == refused


# own sets

@pytest.mark.parametrize("name", ["quadrature-2M", "narrowband-real"])
def test_own_set_accepted_at_every_factor(own, name):
    acceptance = sets.accept(own[name], workers=4)
    assert acceptance.accepted, acceptance.failures()
    assert sets.swing_failures(own[name].scales, acceptance.peaks()) == []
    worst = min(f.sqnr_db for f in acceptance.factors)
    print(f"{name}: worst SQNR {worst:.1f} dB, peaks {acceptance.peaks()}")


def test_mode_files_carry_the_rounded_sets(own):
    for mode in own.values():
        assert sets.rounded(mode.coefficients) == mode.coefficients


# zeros on the band

def test_published_kc_put_the_zeros_on_the_papers_band_only(published):
    k = published["quadrature-2M"].coefficients
    at_64 = sets.zero_frequencies(k, 64e6)
    assert at_64 == pytest.approx((0.0, 0.89e6, 1.86e6), abs=0.01e6)
    at_128 = sets.zero_frequencies(k, 128e6)
    assert max(at_128) > 2e6
    assert not sets.zeros_on_band(k, published["quadrature-2M"])[0]


def test_own_zeros_inside_the_band_and_centred(own):
    mode = own["quadrature-2M"]
    ok, zeros = sets.zeros_on_band(mode.coefficients, mode)
    assert ok
    assert all(0 <= f <= 2e6 for f in zeros)
    assert abs(np.mean(zeros) - 1e6) <= 0.05 * 2e6
    # the resonator zeros sit where kc puts them, kc fs / 2 pi
    assert zeros[1:] == pytest.approx([mode.coefficients.kc1 * 128e6 / (2 * math.pi),
                                       mode.coefficients.kc2 * 128e6 / (2 * math.pi)], rel=1e-6)


@pytest.mark.parametrize("mean_offset, centred", [(-0.049, True), (-0.051, False), (0.049, True), (0.051, False)])
def test_zero_centre_rule_either_side(own, mean_offset, centred):
    mode = own["quadrature-2M"]
    # zeros at 0, f and f + 0.6 MHz, with their mean moved from the centre by a share of the bandwidth
    mean = 1e6 + mean_offset * 2e6
    first = (3 * mean - 0.6e6) / 2
    kc = [2 * math.pi * f / 128e6 for f in (first, first + 0.6e6)]
    trial = replace(mode.coefficients, kc1=kc[0], kc2=kc[1])
    assert sets.zeros_on_band(trial, mode)[0] == centred


# R and C

def test_r_and_c_against_the_papers_wcdma_table(published):
    k = published["quadrature-2M"].coefficients
    # the paper's fs of 64 MHz, R1 = 15.625 kOhm and 1 pF everywhere, every state at unit scale:
    # C1 = 1/(64 MHz x 15.625 kOhm) = 1 pF by hand, and each R = 1/(fs k C)
    table = loop.elements(k, 64e6, 15.625e3, (1.0, 1.0, 1.0), capacitors=(1e-12, 1e-12))
    assert table.c1 == pytest.approx(1e-12)
    assert table.r_ff_cross == pytest.approx(1 / (64e6 * 0.1786 * 1e-12))
    paper = {"r3": 34.1405e3, "r_ff1": 7.59e3, "r_ff2": 11.197e3, "r_ff_cross": 87.49e3,
             "r_cross1": 85.41e3, "r_cross2": 179.6e3}
    for name, value in paper.items():
        assert getattr(table, name) / table.r1 == pytest.approx(value / 15.625e3, rel=0.003), name


def test_own_r_and_c_by_hand(own):
    mode = own["quadrature-2M"]
    r1, _ = loop.choose_r1(own.values())
    table = loop.elements(mode.coefficients, mode.fs_hz, r1, mode.scales)
    s1, s2, s3 = mode.scales
    # C1 = 1/(s1 fs R1); R2 carries unit gain from stage 1 into C2 at scale s2
    assert table.c1 == pytest.approx(1 / (s1 * 128e6 * r1))
    assert table.r2 == pytest.approx(s1 / (s2 * 128e6 * table.c2))
    assert table.dac1_unit * 7 == pytest.approx(1.0 / r1)
    assert table.thresholds[-1] == pytest.approx(s3 * 6 / 7)
    assert max(r for r in (table.r2, table.r3, table.r_ff1, table.r_ff2, table.r_cross1, table.r_cross2)
               if math.isfinite(r)) <= loop.R_MAX * (1 + 1e-9)


def test_rc_factor_scales_resistors_and_dac(own):
    mode = own["quadrature-2M"]
    base = loop.elements(mode.coefficients, mode.fs_hz, 1e5, mode.scales)
    slow = loop.elements(mode.coefficients, mode.fs_hz, 1e5, mode.scales, rc_factor=1.3)
    assert slow.r3 == pytest.approx(1.3 * base.r3)
    assert slow.dac1_unit == pytest.approx(base.dac1_unit / 1.3)
    assert (slow.c1, slow.direct_unit) == (base.c1, base.direct_unit)


# state scales

def test_state_scales_fit_each_ota_by_hand():
    # a stage-1 peak of 1 V needs 0.30 / (1.3 x 1) = 0.2307, rounded down to 0.23
    assert loop.state_scales((1.0, 1.0, 1.0)) == (0.23, 0.44, 0.44)
    assert loop.state_scales((0.1, 0.1, 0.1)) == (1.0, 1.0, 0.5)
    with pytest.raises(ValueError):
        loop.state_scales((0.0, 1.0, 1.0))
    with pytest.raises(ValueError):
        loop.state_scales((math.nan, 1.0, 1.0))


def test_swing_just_inside_and_just_outside():
    peak = loop.OTA_SWING_V[0] / loop.SWING_MARGIN
    assert sets.swing_failures((1.0, 1.0, 1.0), (peak, 0.1, 0.1)) == []
    assert sets.swing_failures((1.0, 1.0, 1.0), (peak * 1.001, 0.1, 0.1))


def test_mode_scaling_table_is_read_and_checked(tmp_path, own):
    text = (Path(modes.mode_dir()) / "quadrature-2M.toml").read_text()
    assert own["quadrature-2M"].scales == (0.27, 0.18, 0.31)
    for bad in ("stage1 = 0", "stage1 = -0.2", 'stage1 = "x"', "stage4 = 0.1"):
        path = tmp_path / "bad.toml"
        path.write_text(text.replace("stage1 = 0.27", bad))
        with pytest.raises(modes.ModeError, match="scaling"):
            modes.load(path)
