import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nisqal import behave, cli, loop, modes, sets

PUBLISHED = Path(__file__).resolve().parent.parent / "modes" / "published"
CASES = Path(__file__).resolve().parent / "cases"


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
    assert any(text.startswith("RC 0.76, delay 0.5 Ts: NTF pole") for text in failures)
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
    with pytest.raises(SystemExit, match="refused.*RC 0.59, delay 0.5 Ts: NTF pole"):
        cli.main(["build", "quadrature-2M", "--modes-dir", str(PUBLISHED), "--out", str(tmp_path)])


# the acceptance rule, each bound just inside and just outside

TONES = (0.25e6, 1e6, 1.75e6)


def factor(**change):
    values = dict(rc=1.0, delay=0.5, pole=0.9, oob_gain=1.5, tones_hz=TONES, tone_sqnr_db=(80.0, 80.0, 80.0),
                  overloaded=0, draws=200, peaks=(0.1, 0.1, 0.1))
    values.update(change)
    return sets.Factor(**values)


def study(**change):
    """Every factor and delay of the study, each with the figures of `factor`."""
    return sets.Acceptance("quadrature-2M", 3, tuple(factor(rc=rc, delay=delay, **change) for rc in sets.STUDY_RC
                                                     for delay in sets.DAC_DELAYS), ())


def test_pole_on_the_unit_circle_is_refused():
    assert factor(pole=0.999).failures("quadrature-2M") == []
    assert factor(pole=1.0, delay=0.53).failures("quadrature-2M") == ["RC 1.0, delay 0.53 Ts: NTF pole at |z| = 1.000"]


def test_one_overloaded_draw_is_refused():
    assert factor(overloaded=1).failures("quadrature-2M")
    assert factor(overloaded=0, draws=0).failures("quadrature-2M")


@pytest.mark.parametrize("mode, floor", [("quadrature-2M", 70.0), ("narrowband-real", 80.0)])
def test_sqnr_ten_db_above_the_row(mode, floor):
    assert factor(tone_sqnr_db=(floor, floor + 3, floor + 8)).failures(mode) == []
    # one tone just past the floor refuses the set, and the message names that tone
    past = factor(tone_sqnr_db=(floor + 3, floor - 0.01, floor + 8)).failures(mode)
    assert len(past) == 1 and "1 MHz" in past[0] and f"{floor - 0.01:.2f} dB" in past[0]
    assert factor(tone_sqnr_db=(floor + 3, math.nan, floor + 8)).failures(mode)


@pytest.mark.parametrize("sqnr, tone", [((74.0, 71.0, 78.0), 1e6), ((71.0, 74.0, 78.0), 0.25e6),
                                        ((78.0, 74.0, 71.0), 1.75e6), ((78.0, 71.0, 74.0), 1e6)])
def test_worst_tone_in_either_order(sqnr, tone):
    worst = factor(tone_sqnr_db=sqnr)
    assert worst.worst_tone() == (tone, 71.0)
    assert worst.sqnr_db == 71.0


def test_nan_tone_is_the_worst_and_missing_tones_fail():
    assert factor(tone_sqnr_db=(90.0, math.nan, 60.0)).worst_tone()[0] == 1e6
    assert factor(tone_sqnr_db=()).failures("quadrature-2M")
    assert factor(tone_sqnr_db=(80.0, 80.0)).failures("quadrature-2M")


def test_worst_factor_and_peaks_in_either_order():
    low = factor(rc=1.5, delay=0.53, tone_sqnr_db=(75.0, 72.0, 80.0), peaks=(0.2, 0.5, 0.1))
    high = factor(rc=0.59, delay=0.47, tone_sqnr_db=(90.0, 88.0, 85.0), peaks=(0.4, 0.3, 0.1))
    for order in ((low, high), (high, low)):
        acceptance = sets.Acceptance("quadrature-2M", 3, order, ())
        assert acceptance.worst() is low
        assert acceptance.peaks() == (0.4, 0.5, 0.1)


@pytest.mark.parametrize("bits, limit", [(1, 1.6), (3, 3.5)])
@pytest.mark.parametrize("delay", sets.DAC_DELAYS)
def test_out_of_band_gain_bound_at_nominal_rc_and_every_delay(bits, limit, delay):
    inside = replace(study(), bits=bits)
    inside = replace(inside, factors=tuple(replace(f, oob_gain=limit if f.rc == 1.0 else 9.0) for f in inside.factors))
    assert inside.failures() == [] and inside.accepted
    outside = replace(inside, factors=tuple(replace(f, oob_gain=limit * 1.001) if (f.rc, f.delay) == (1.0, delay)
                                            else f for f in inside.factors))
    assert outside.failures() == [f"RC 1.0, delay {delay} Ts: out-of-band gain {limit * 1.001:.3f} above {limit} "
                                  f"for {bits} bits"]


def test_missing_factor_or_delay_is_not_accepted():
    whole = study()
    assert whole.accepted
    for dropped in (lambda f: f.rc == 0.59, lambda f: f.delay == 0.53):
        partial = replace(whole, factors=tuple(f for f in whole.factors if not dropped(f)))
        assert partial.failures() == [] and not partial.accepted
        with pytest.raises(sets.SetError):
            sets.require(partial)


@pytest.mark.parametrize("gain, refused", [(1.59, False), (1.61, True)])
def test_one_bit_sets_either_side_of_the_gain_bound(gain, refused):
    found = sets.screen(sets.synthesise_real(gain), 1, factors=(1.0,), delays=(sets.NOMINAL_DELAY,))
    assert bool(found) == refused


# sets that hold at Ts/2 and not at 0.53 Ts

# a 1-bit Butterworth set whose gain at nominal RC is 1.548 at Ts/2, 1.6006 at 0.53 Ts and 1.6121 at 0.47 Ts
GAIN_AT_THE_BOUND = modes.Coefficients(a1=0.05517, a2=complex(0.3057, 0), a3=0.8586, d1=0.0, d2=0.7844,
                                       kc1=0.0, kc2=0.0)

# the 1-bit Butterworth set aimed at 1.28, between the own set's 1.25 and the refused 1.3; at RC 0.59
# and 0.53 Ts one of the 200 held draws overloads, with a stage-2 peak of 45.05 against 21.48 at Ts/2
HELD_ONLY_AT_HALF = modes.Coefficients(a1=0.01184, a2=complex(0.1075, 0), a3=0.4908, d1=0.0, d2=0.4644,
                                       kc1=0.0, kc2=0.0)


def test_gain_under_the_bound_at_half_a_period_and_past_it_at_0_53():
    assert sets.oob_gain(GAIN_AT_THE_BOUND, 1.0, 0.5) == pytest.approx(1.548, abs=5e-4)
    assert sets.oob_gain(GAIN_AT_THE_BOUND, 1.0, 0.53) == pytest.approx(1.6006, abs=2e-4)
    assert sets.screen(GAIN_AT_THE_BOUND, 1, delays=(0.5,)) == []
    assert sets.screen(GAIN_AT_THE_BOUND, 1, delays=(0.53,)) == [
        "RC 1.0, delay 0.53 Ts: out-of-band gain 1.601 above 1.6 for 1 bits"]
    refused = sets.accept(modes.load_all()["narrowband-real"], GAIN_AT_THE_BOUND, 1)
    assert not refused.accepted and refused.factors == ()
    assert [text.split(":")[0] for text in refused.failures()] == ["RC 1.0, delay 0.47 Ts", "RC 1.0, delay 0.53 Ts"]


def test_set_held_at_half_a_period_overloads_at_0_53(own):
    mode = own["narrowband-real"]
    half = sets.accept(mode, HELD_ONLY_AT_HALF, 1, workers=3, delays=(0.5,))
    assert half.failures() == [] and len(half.factors) == len(sets.STUDY_RC)
    late = sets.accept(mode, HELD_ONLY_AT_HALF, 1, factors=(0.59,), delays=(0.53,))
    assert late.failures() == ["RC 0.59, delay 0.53 Ts: 1 of 200 draws overload at -4 dBFS"]
    assert late.factors[0].peaks[1] == pytest.approx(45.05, abs=0.01)


# tones

@pytest.mark.parametrize("name, length, wanted", [
    ("quadrature-2M", 16384, (0.25e6, 1e6, 1.75e6)),
    ("narrowband-real", 32768, (13 * 64.8e6 / 32768, 51 * 64.8e6 / 32768, 88 * 64.8e6 / 32768)),
])
def test_tones_whole_bins_across_the_band(own, name, length, wanted):
    mode = own[name]
    bins = sets.tone_bins(mode, length)
    assert tuple(k * mode.fs_hz / length for k in bins) == pytest.approx(wanted)
    low, high = mode.band_edges_hz
    assert all(low < f < high for f in wanted)


def test_tone_off_the_band_is_refused(own, monkeypatch):
    mode = own["quadrature-2M"]
    monkeypatch.setitem(sets.SQNR_TONES_HZ, mode.name, (0.25e6, 1e6, 2.1e6))
    with pytest.raises(sets.SetError, match="inside the band"):
        sets.tone_bins(mode, 16384)
    monkeypatch.setitem(sets.SQNR_TONES_HZ, mode.name, (1e6, 1e6 + 1e3, 1.75e6))
    with pytest.raises(sets.SetError, match="distinct"):
        sets.tone_bins(mode, 16384)


def test_tones_of_one_batch_read_as_single_runs(own):
    mode = own["quadrature-2M"]
    model = sets.unit_model(mode, mode.coefficients, 1.0, 3)
    tones, batch = sets.tone_sqnr(model, mode, 512)
    assert tones == pytest.approx((0.25e6, 1e6, 1.75e6))
    # the 1 MHz tone is record 1 of the batch and starts from the second seeded draw
    form = behave.SHORT_FORMS[mode.name]
    initial = behave.initial_states(model, 3, 1e-3, sets.SEED)[1:2]
    stimulus = behave.tone(-6.0, 4 * (form.settle + 512) / 512, form.settle + 512, True)
    run = behave.simulate(model, stimulus, form.settle + 512, initial=initial)
    assert batch[1] == pytest.approx(behave.sndr_of_records(run, mode, form)[0], abs=1e-9)


# own sets

@pytest.mark.parametrize("name", ["quadrature-2M", "narrowband-real"])
def test_own_set_accepted_at_every_factor(own, name):
    acceptance = sets.accept(own[name], workers=3)
    assert acceptance.accepted, acceptance.failures()
    assert sets.swing_failures(own[name].scales, acceptance.peaks()) == []
    assert {(f.rc, f.delay) for f in acceptance.factors} == {(rc, d) for rc in sets.STUDY_RC for d in sets.DAC_DELAYS}
    print(sets.report_table(acceptance))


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
    assert own["quadrature-2M"].scales == (0.23, 0.15, 0.28)
    for bad in ("stage1 = 0", "stage1 = -0.2", 'stage1 = "x"', "stage4 = 0.1"):
        path = tmp_path / "bad.toml"
        path.write_text(text.replace("stage1 = 0.23", bad))
        with pytest.raises(modes.ModeError, match="scaling"):
            modes.load(path)


# clear errors of the command

def run_main(capsys, *argv):
    code = sets.main(list(argv))
    captured = capsys.readouterr()
    return code, captured.err.splitlines()


def test_garbled_mode_file_names_the_file_and_the_field(capsys):
    code, err = run_main(capsys, "accept", str(CASES / "garbled_mode.toml"))
    assert code == 2 and len(err) == 1
    assert "garbled_mode.toml" in err[0] and "line 3" in err[0] and "fs_hz = 128e6 MHz" in err[0]


def test_incomplete_mode_file_names_the_field(capsys):
    code, err = run_main(capsys, "accept", str(CASES / "incomplete_mode.toml"))
    assert (code, err) == (2, ["python -m nisqal.sets: incomplete_mode.toml: coefficients.a3: missing"])


def test_missing_mode_file_fails(capsys):
    code, err = run_main(capsys, "accept", str(CASES / "absent_mode.toml"))
    assert code == 2 and len(err) == 1 and err[0].startswith("python -m nisqal.sets: absent_mode.toml: file: ")


def test_unknown_mode_name_fails(capsys):
    code, err = run_main(capsys, "synthesise", "nomode")
    assert code == 2 and len(err) == 1
    assert "name: no mode file with name 'nomode' (have narrowband-real, quadrature-2M)" in err[0]


def test_mode_without_a_study_fails(capsys, tmp_path):
    path = tmp_path / "wideband.toml"
    path.write_text((Path(modes.mode_dir()) / "quadrature-2M.toml").read_text().replace('"quadrature-2M"', '"wideband"'))
    code, err = run_main(capsys, "accept", str(path))
    assert code == 2 and len(err) == 1 and "wideband.toml: name: the acceptance study has no tones" in err[0]
    with pytest.raises(sets.SetError, match="wideband: name"):
        sets.accept(modes.load(path))


@pytest.mark.parametrize("argv, named", [(("accept", str(CASES / "garbled_mode.toml")), "garbled_mode.toml"),
                                         (("synthesise", "nomode"), "'nomode'")])
def test_command_ends_in_one_line_without_a_traceback(argv, named):
    done = subprocess.run([sys.executable, "-m", "nisqal.sets", *argv], capture_output=True, text=True,
                          cwd=Path(__file__).resolve().parent.parent)
    assert done.returncode == 2 and done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and named in done.stderr and "Traceback" not in done.stderr
