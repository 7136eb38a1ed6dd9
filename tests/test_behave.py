import math
from dataclasses import replace

import numpy as np
import pytest

from nisqal import behave, loop, modes
from nisqal.spectrum import ntf_from_run

R1 = 39062.5


@pytest.fixture(scope="module")
def all_modes():
    return modes.load_all()


@pytest.fixture(scope="module")
def q2m(all_modes):
    mode = all_modes["quadrature-2M"]
    return mode, behave.design(mode.coefficients, mode.fs_hz, R1, 3)


def textbook_set(oob_gain=1.5):
    return loop.ct_coefficients(loop.butterworth_ntf(3, oob_gain))


def open_loop(model, **stage):
    """The loop with its DACs off and the given OTA figures on every stage."""
    paths = []
    for path in model.paths:
        stages = tuple(replace(s, **stage) for s in path.stages)
        paths.append(replace(path, stages=stages, dac1=(0.0,) * 7, dac3=(0.0,) * 7, direct=(0.0,) * 7))
    return replace(model, paths=tuple(paths))


def constant(volts_i, volts_q=0.0):
    def stimulus(t):
        t = np.asarray(t)
        return np.stack([np.full(t.shape, volts_i), np.full(t.shape, volts_q)], axis=-1)
    return stimulus


# hand calculations on one stage

def test_finite_gain_integrator_by_hand(all_modes):
    nbr = all_modes["narrowband-real"]
    model = open_loop(behave.design(textbook_set(), nbr.fs_hz, R1, 1), gain=100.0)
    run = behave.simulate(model, constant(1e-3), 51)
    # R1 C1 = Ts: x1 = A u (1 - exp(-t / ((A + 1) Ts))) from rest
    expected = 100 * 1e-3 * (1 - math.exp(-50 / 101))
    assert run.states[0, 50, 0, 0] == pytest.approx(expected, rel=1e-9)


def test_unity_gain_frequency_slows_the_integrator_by_hand(all_modes):
    nbr = all_modes["narrowband-real"]
    fs = nbr.fs_hz
    model = open_loop(behave.design(textbook_set(), fs, R1, 1), unity_gain_hz=2 * fs)
    run = behave.simulate(model, constant(1e-3), 40)
    # a one-pole OTA of unity-gain frequency wu scales the ramp by 1 / (1 + 1 / (wu R C))
    slope = run.states[0, 39, 0, 0] - run.states[0, 38, 0, 0]
    assert slope == pytest.approx(1e-3 / (1 + 1 / (2 * math.pi * 2)), rel=1e-6)


@pytest.mark.parametrize("rc_factor", [1.0, 2.0])
def test_full_scale_dac_ramps_stage_one_by_one_volt_per_period(all_modes, rc_factor):
    nbr = all_modes["narrowband-real"]
    model = behave.design(textbook_set(), nbr.fs_hz, R1, 3, rc_factor=rc_factor)
    low = tuple(np.arange(7) - 10.0)
    paths = tuple(replace(p, thresholds=low, dac3=(0.0,) * 7, direct=(0.0,) * 7) for p in model.paths)
    run = behave.simulate(replace(model, paths=paths, clear_length=0), constant(0.0), 5)
    # code 7 drives vref/R1 into C1, and R1 C1 = Ts with 1 V full scale, times 1/rc_factor
    assert np.all(run.codes == 7)
    assert np.diff(run.states[0, :, 0, 0]) == pytest.approx(np.full(4, -1.0 / rc_factor))


def test_clipping_holds_the_stage_at_its_swing(all_modes):
    nbr = all_modes["narrowband-real"]
    model = open_loop(behave.design(textbook_set(), nbr.fs_hz, R1, 1), swing=0.3)
    run = behave.simulate(model, constant(0.1, -0.1), 10)
    assert run.states[0, -1, 0, 0] == pytest.approx(0.3)
    assert run.states[0, -1, 1, 0] == pytest.approx(-0.3)
    assert run.states[0, 3, 0, 0] == pytest.approx(0.3)
    assert run.states[0, 2, 0, 0] == pytest.approx(0.2)


def test_cross_resistor_turns_stage_one_at_positive_frequency(q2m):
    mode, model = q2m
    model = open_loop(model)
    initial = np.zeros((1, behave.state_size(model)))
    initial[0, 0] = 0.1
    run = behave.simulate(model, constant(0.0), 200, initial=initial)
    phasor = run.states[0, :, 0, 0] + 1j * run.states[0, :, 1, 0]
    # stage 1 alone rotates at w = kc1 fs, anticlockwise
    step = np.angle(phasor[1:] / phasor[:-1])
    assert step == pytest.approx(np.full(199, mode.coefficients.kc1))
    assert np.abs(phasor) == pytest.approx(np.full(200, 0.1))


def test_clear_switch_discharges_by_hand(all_modes):
    nbr = all_modes["narrowband-real"]
    model = behave.design(textbook_set(), nbr.fs_hz, R1, 3)
    paths = []
    for p, path in enumerate(model.paths):
        paths.append(replace(path, dac1=(0.0,) * 7, dac3=(0.0,) * 7, direct=(0.0,) * 7,
                             thresholds=tuple(np.arange(7) - 10.0) if p == 0 else path.thresholds))
    model = replace(model, paths=tuple(paths), clear_ohms=R1, clear_length=3, run_length=16)
    initial = np.zeros((1, behave.state_size(model)))
    initial[0, 0] = 0.2
    run = behave.simulate(model, constant(0.0), 22, initial=initial)
    # path I sits at code 7 from the first sample, so its sixteenth period fires
    assert not run.fired[0, :15].any()
    assert run.fired[0, 15, 0]
    assert list(np.flatnonzero(run.cleared[0])) == [15, 16, 17]
    # a clear switch of R1 across C1 takes exp(-1) per period
    x = run.states[0, :, 0, 0]
    assert x[16] / x[15] == pytest.approx(math.exp(-1.0), rel=1e-9)
    assert x[18] / x[15] == pytest.approx(math.exp(-3.0), rel=1e-9)
    assert x[19] == pytest.approx(x[18])


# the overload counters

def counter_hits(sequence, bits=3, run_length=16):
    codes = np.array(sequence, dtype=int)
    counters = behave.Counters(codes[0:1].reshape(1, -1) * 0 + 4, bits, run_length)
    return [bool(counters.update(code.reshape(1, -1))[0, 0]) for code in codes.reshape(len(codes), -1)]


def test_counter_fires_on_the_sixteenth_end_code():
    hits = counter_hits([7] * 16)
    assert hits.index(True) == 15
    assert not any(counter_hits([7] * 15))


def test_counter_restarts_when_its_code_leaves_the_end():
    assert not any(counter_hits([0] * 10 + [7] * 10))
    assert not any(counter_hits([7] * 15 + [6] + [7] * 15))
    assert not any(counter_hits([3] * 40))


def test_counter_counts_any_repeated_code_with_one_bit():
    assert counter_hits([0] * 16, bits=1).index(True) == 15
    assert not any(counter_hits([0, 7] * 20, bits=1))


def test_counters_are_per_path():
    # each path changes code every third period, out of step, so neither runs past 3
    i_codes = ([0, 0, 0, 7, 7, 7] * 6)
    q_codes = ([0, 0, 7, 7, 7, 0] * 6)
    counters = behave.Counters(np.array([[7, 7]]), 1, 16)
    hits = [counters.update(np.array([[i, q]])) for i, q in zip(i_codes, q_codes)]
    assert not np.any(hits)
    assert counters.run.max() == 3


def test_counter_refuses_garbled_codes():
    counters = behave.Counters(np.array([[0, 0]]), 3, 16)
    with pytest.raises(ValueError):
        counters.update(np.array([[8, 0]]))
    with pytest.raises(ValueError):
        counters.update(np.array([0, 0, 0]))


# the loop against loop.py

@pytest.mark.parametrize("rc_factor", [1.0, 1.3])
def test_ntf_of_the_complex_loop_matches_loop_py(all_modes, rc_factor):
    mode = all_modes["quadrature-2M"]
    model = behave.design(mode.coefficients, mode.fs_hz, R1, 3, rc_factor=rc_factor)
    periods = 16384 + 256
    run = behave.simulate(model, behave.tone(-6, 1e6 / mode.fs_hz * periods, periods, True), periods)
    levels = run.complex_levels()[0, 256:]
    inputs = run.quantizer_inputs[0, 256:, 0] + 1j * run.quantizer_inputs[0, 256:, 1]
    # one in-band point away from the tone and one far out of band
    wanted = np.array([0.5e6, 20e6]) / mode.fs_hz
    measured, freqs = ntf_from_run(levels, inputs, wanted, True)
    points = [freqs[np.argmin(abs(freqs - f))] for f in wanted]
    expected = 20 * np.log10(np.abs(loop.ntf_response(mode.coefficients, points, rc_factor)))
    assert measured == pytest.approx(expected, abs=1.0)
    assert expected[0] < -50 and expected[1] > 0


def test_ntf_of_a_real_loop_matches_loop_py(all_modes):
    nbr = all_modes["narrowband-real"]
    coefficients = textbook_set()
    model = behave.design(coefficients, nbr.fs_hz, R1, 3)
    periods = 16384 + 256
    # the tone sits out of band, and long segments keep the -95 dB in-band point clear of
    # leakage from the shaped noise
    run = behave.simulate(model, behave.tone(-6, 3e6 / nbr.fs_hz * periods, periods, False), periods)
    levels = run.levels[0, 256:, 0]
    wanted = np.array([100e3, 10e6]) / nbr.fs_hz
    measured, freqs = ntf_from_run(levels, run.quantizer_inputs[0, 256:, 0], wanted, False, segment=8192)
    points = [freqs[np.argmin(abs(freqs - f))] for f in wanted]
    expected = 20 * np.log10(np.abs(loop.ntf_response(coefficients, points)))
    assert measured == pytest.approx(expected, abs=1.0)


def test_textbook_set_reproduces_its_ntf():
    poles = loop.butterworth_ntf(3, 1.5)
    coefficients = loop.ct_coefficients(poles)
    found, gain = loop.real_ntf((coefficients.a3, coefficients.a2.real, coefficients.a1), coefficients.d2 / 2)
    assert sorted(abs(found))[1:] == pytest.approx(sorted(abs(poles)), abs=1e-9)
    assert gain == pytest.approx(1.5, abs=1e-6)


def test_ct_coefficients_recover_the_published_set():
    poles, _ = loop.real_ntf((2.0537, 1.3958, 0.4576), 0.862)
    # the fourth pole of the published set sits near 0.001 and is dropped by a third-order target
    largest = poles[np.argsort(-abs(poles))][:3]
    found = loop.ct_coefficients(largest)
    assert (found.a3, found.a2.real, found.a1, found.d2) == pytest.approx((2.0537, 1.3958, 0.4576, 1.724), rel=2e-3)


def test_complex_ntf_reduces_to_the_real_prototype(all_modes):
    k = all_modes["quadrature-2M"].coefficients
    real = replace(k, a2=complex(k.a2.real), kc1=0.0, kc2=0.0)
    ours = sorted(abs(loop.ntf_poles(real)))
    theirs = sorted(abs(loop.real_ntf((k.a3, k.a2.real, k.a1), k.d2 / 2)[0]))
    assert ours == pytest.approx(theirs, abs=1e-12)


# mismatch and refusals

def test_mismatch_draws_each_path_on_its_own(q2m):
    _, model = q2m
    first = behave.mismatched(model, np.random.default_rng(7), resistor=0.01, capacitor=0.003, dac=0.002)
    again = behave.mismatched(model, np.random.default_rng(7), resistor=0.01, capacitor=0.003, dac=0.002)
    assert first == again
    i_path, q_path = first.paths
    assert i_path.r1 != q_path.r1
    assert i_path.stages[0].capacitance != q_path.stages[0].capacitance
    assert len(set(i_path.dac1)) == 7
    assert behave.mismatched(model, np.random.default_rng(7)) == model


def test_refuses_a_garbled_loop(q2m):
    _, model = q2m
    path = model.paths[0]
    bad = [
        replace(model, bits=2),
        replace(model, delay=1.0),
        replace(model, paths=(replace(path, thresholds=(0.0,) * 7), path)),
        replace(model, paths=(replace(path, dac1=(1e-6,) * 6), path)),
        replace(model, paths=(replace(path, direct=(math.nan,) * 7), path)),
        replace(model, paths=(replace(path, r2=-1.0), path)),
        replace(model, paths=(replace(path, stages=path.stages[:2]), path)),
        replace(model, paths=(replace(path, stages=(replace(path.stages[0], capacitance=0.0),) + path.stages[1:]), path)),
    ]
    for each in bad:
        with pytest.raises(ValueError):
            behave.simulate(each, constant(0.0), 4)
    with pytest.raises(ValueError):
        behave.simulate(model, constant(0.0), 4, initial=np.zeros((1, 3)))
    with pytest.raises(ValueError):
        behave.simulate(model, constant(math.nan), 4)
    with pytest.raises(ValueError):
        behave.simulate(model, constant(0.0), 0)


# stability runs, each amplitude held from a zero crossing through both peaks

BUDGETS = (10.0, 10.0, 10.0)
NBR_TONE_HZ = 3 * 64.8e6 / 1024


def test_tone_starts_each_path_at_its_own_zero_crossing():
    stimulus = behave.tone(-4.0, 4, 512, True, start=64)
    t = np.arange(0, 512, 0.25)
    values = stimulus(t)
    amplitude = 10 ** (-4 / 20)
    # Q, a quarter of a 128-period cycle behind I, starts at its falling zero crossing at period 32
    assert np.all(values[t < 64, 0] == 0) and np.all(values[t < 32, 1] == 0)
    assert np.max(np.abs(np.diff(values, axis=0))) < amplitude * 2 * np.pi / 128 * 0.25 * 1.001
    assert values[t == 96, 0] == pytest.approx(amplitude)
    assert values[t == 64, 1] == pytest.approx(-amplitude)
    assert values[t == 128, 1] == pytest.approx(amplitude)


@pytest.mark.parametrize("lag, expected", [(0.0, 0.0), (90.0, -0.25), (135.0, -0.125), (45.0, 0.125), (180.0, 0.0)])
def test_path_starts_take_the_nearest_zero_crossing(lag, expected):
    assert behave.path_starts(1.0, 100.0, False, lag, 64) == pytest.approx((64.0, 64 + 100 * expected))


def test_held_tone_reaches_both_peaks_in_the_window(all_modes):
    nbr = all_modes["narrowband-real"]
    model = behave.design(textbook_set(), nbr.fs_hz, R1, 1)
    verdict, run = behave.stability_run(model, nbr, -4.0, NBR_TONE_HZ, BUDGETS, phase_degrees=135.0)
    # 190 kHz at 64.8 MHz takes 341 periods: Q starts 43 periods before I, and I's second
    # peak comes three quarters of a cycle, 256 periods, after its start
    assert run.codes.shape[1] == 64 + 256 + 1
    assert verdict.stable
    stimulus = behave.tone(-4.0, NBR_TONE_HZ / nbr.fs_hz * 321, 321, False, 135.0, 64)
    held = stimulus(np.arange(21, 321))
    amplitude = 10 ** (-4 / 20)
    assert held.max(axis=0) == pytest.approx([amplitude] * 2, rel=1e-3)
    assert held.min(axis=0) == pytest.approx([-amplitude] * 2, rel=1e-3)


def test_maximum_stable_input_of_the_textbook_one_bit_loop(all_modes):
    from nisqal import spectrum

    nbr = all_modes["narrowband-real"]
    model = behave.design(textbook_set(), nbr.fs_hz, R1, 1)
    # one draw, from rest; near the limit the verdict varies with the initial state
    verdicts = {amplitude: behave.stability_run(model, nbr, amplitude, NBR_TONE_HZ, BUDGETS, phase_degrees=0.0)[0]
                for amplitude in (-5, -4, -3, -2, -1, 0)}
    assert verdicts[-2].stable
    assert not verdicts[-1].stable
    assert "overload counter" in verdicts[-1].reason
    assert spectrum.max_stable_input_dbfs(verdicts) == -2


def test_a_path_started_at_its_peak_is_a_step(all_modes):
    from nisqal import spectrum

    nbr = all_modes["narrowband-real"]
    model = behave.design(textbook_set(), nbr.fs_hz, R1, 1)
    amplitude = 10 ** (-2 / 20)
    omega = 2 * np.pi * NBR_TONE_HZ / nbr.fs_hz

    def stepped(t):
        # Q 90 degrees behind I, both switched on at period 64, so Q starts at its negative peak
        t = np.asarray(t, dtype=float)
        phase = omega * (t - 64)
        on = t >= 64
        return np.stack([np.where(on, amplitude * np.sin(phase), 0.0),
                         np.where(on, -amplitude * np.cos(phase), 0.0)], axis=-1)

    run = behave.simulate(model, stepped, 321 + 86)
    verdict = spectrum.stability(run.fired[0], run.states[0], BUDGETS, (64, 321 + 85))
    assert not verdict.stable
    assert "path 1 fired" in verdict.reason
    # from each path's zero crossing, with Q 135 degrees behind so that it starts in the
    # settling, this draw holds
    held, _ = behave.stability_run(model, nbr, -2.0, NBR_TONE_HZ, BUDGETS, phase_degrees=135.0)
    assert held.stable


def test_complex_stability_window_holds_both_paths(all_modes):
    q2m = all_modes["quadrature-2M"]
    model = behave.design(q2m.coefficients, q2m.fs_hz, R1, 3)
    verdict, run = behave.stability_run(model, q2m, -4.0, 1e6, BUDGETS)
    # Q starts 32 periods before I, so the window is periods 32 to 160 and costs no period
    assert run.codes.shape[1] == 64 + 96 + 1
    assert verdict.stable
    assert "periods 32 to 160" in verdict.reason


def test_stability_run_refuses_a_start_before_zero(all_modes):
    nbr = all_modes["narrowband-real"]
    model = behave.design(textbook_set(), nbr.fs_hz, R1, 1)
    with pytest.raises(ValueError, match="settle"):
        behave.stability_run(model, nbr, -4.0, NBR_TONE_HZ, BUDGETS, phase_degrees=90.0)


@pytest.mark.parametrize("mismatch", [
    1.03,
    pytest.param(1.01, marks=pytest.mark.xfail(strict=True, reason="listed miss: at 1 % the image is 45 dB down "
                                                                     "and the loop's own image spur, "
                                                                     "67.6 dB down, moves bin 7 by 0.68 dB")),
])
def test_image_rejection_of_an_r1_mismatch_by_hand(q2m, mismatch):
    from nisqal import spectrum

    mode, model = q2m
    i_path, q_path = model.paths
    model = replace(model, paths=(replace(i_path, r1=i_path.r1 * mismatch), q_path))
    settle, record = 192, 512
    run = behave.simulate(model, behave.image_tones(-12.0, (1, 4, 7), record), settle + record)
    taps = spectrum.decimation_filter(mode.fs_hz, (0.0, mode.band_edges_hz[1]), False, 161)
    ratios = spectrum.image_ratios_db(run.complex_levels()[0], mode.fs_hz, (1, 4, 7), taps, settle)
    # I sees 1/1.03 of the input on R1, so (1 + g)/2 of it reaches stage 1 at +f and
    # (g - 1)/2 at -f, while the a3 path carries the tone alone; loop.py gives the STF
    gain = 1 / mismatch
    bins = np.array([1, 4, 7]) / record
    tone = loop.stf_response(mode.coefficients, bins, weights=((1 + gain) / 2, 1.0))
    image = loop.stf_response(mode.coefficients, -bins, weights=((gain - 1) / 2, 0.0))
    expected = 20 * np.log10(np.abs(tone / image))
    # the loop's own image spur, 67.6 dB below the tone at bin 7 without mismatch, moves
    # each ratio by up to 0.25 dB
    assert ratios == pytest.approx(expected, abs=0.4)
    # the STF differs between +f and -f, so the bare 20 log((1 + g)/(1 - g)) is off by more
    assert np.max(np.abs(expected - 20 * math.log10((1 + gain) / (1 - gain)))) > 0.5


def peak_dbfs(stimulus, record):
    values = stimulus(np.arange(0, record, 0.01))
    return 20 * np.log10(np.max(np.abs(values[:, 0] + 1j * values[:, 1])))


def test_three_tones_in_phase_overload_the_published_set(q2m):
    mode, _ = q2m
    published = modes.load_all(modes.mode_dir() / "published")["quadrature-2M"]
    model = behave.design(published.coefficients, mode.fs_hz, R1, 3)
    record, periods = 512, 704
    amplitude = 10 ** (-12 / 20)

    def in_phase(t):
        t = np.asarray(t, dtype=float)
        total = sum(amplitude * np.exp(2j * np.pi * b * t / record) for b in (1, 4, 7))
        return np.stack([total.real, total.imag], axis=-1)

    spread = behave.image_tones(-12.0, (1, 4, 7), record)
    # three -12 dBFS tones in phase reach 3 A, -2.5 dBFS
    assert peak_dbfs(in_phase, record) == pytest.approx(20 * np.log10(3 * amplitude), abs=0.01)
    assert peak_dbfs(spread, record) < -3.5
    assert np.abs(behave.simulate(model, in_phase, periods).states).max() > 100
    assert np.abs(behave.simulate(model, spread, periods).states).max() < 1.0


def test_image_tones_refuse_garbled_bins():
    for bins in ((1, 1, 4), (0, 4, 7), (1.5, 4, 7)):
        with pytest.raises(ValueError):
            behave.image_tones(-12.0, bins, 512)


def test_three_tones_in_phase_leave_the_swing_of_the_own_set(all_modes):
    mode = all_modes["quadrature-2M"]
    model = behave.design(mode.coefficients, mode.fs_hz, R1, 3, scales=mode.scales)
    amplitude = 10 ** (-12 / 20)

    def in_phase(t):
        t = np.asarray(t, dtype=float)
        total = sum(amplitude * np.exp(2j * np.pi * b * t / 512) for b in (1, 4, 7))
        return np.stack([total.real, total.imag], axis=-1)

    # the own set holds both, and in phase stage 2 swings further, close to what its OTA carries
    peaks = {}
    for name, stimulus in (("in phase", in_phase), ("newman", behave.image_tones(-12.0, (1, 4, 7), 512))):
        run = behave.simulate(model, stimulus, 704)
        assert not run.fired.any()
        peaks[name] = np.abs(run.states[0]).max(axis=(0, 1))
    assert peaks["in phase"][1] > 1.05 * peaks["newman"][1]
    assert peaks["in phase"][1] > 0.9 * loop.OTA_SWING_V[1]
    assert np.all(peaks["newman"] < np.array(loop.OTA_SWING_V))


def test_input_noise_sets_the_sndr_by_hand(all_modes):
    mode = all_modes["quadrature-2M"]
    _, model = behave.mode_loops()[mode.name]
    form = behave.SHORT_FORMS[mode.name]
    periods = form.settle + 16384
    stimulus = behave.tone(-6.0, form.tone_bin * periods / form.record, periods, True)
    # each path takes S one-sided, so I + jQ carries S two-sided and S x 2 MHz in the band:
    # 0.25 / (1.25e-13 x 2e6) is 60 dB, far above the quantization noise
    run = behave.simulate(model, stimulus, periods, noise=(1.25e-13, 3))
    figure = behave.sndr_of_records(run, mode, form, record_length=16384)[0]
    assert figure == pytest.approx(60.0, abs=0.5)


def test_noise_draws_differ_by_record_and_repeat_by_seed(q2m):
    _, model = q2m
    first = behave.simulate(model, constant(0.0), 64, records=2, noise=(1e-12, 5)).quantizer_inputs
    again = behave.simulate(model, constant(0.0), 64, records=2, noise=(1e-12, 5)).quantizer_inputs
    assert np.array_equal(first, again)
    assert not np.array_equal(first[0], first[1])
    with pytest.raises(ValueError):
        behave.simulate(model, lambda t: np.zeros((len(t), 3)), 8)


# the C1 bank and its mode switch

def banked(model, switched, ohms, **stage):
    """The loop with `switched` farads of each path's C1 behind a mode switch of `ohms`."""
    paths = tuple(replace(p, stages=(replace(p.stages[0], switched_capacitance=switched, switch_ohms=ohms, **stage),)
                          + p.stages[1:]) for p in model.paths)
    return replace(model, paths=paths)


@pytest.mark.parametrize("stage, tolerance", [({}, 1e-9), ({"gain": 1e9}, 1e-6), ({"unity_gain_hz": 1e14}, 1e-4)])
def test_mode_switch_in_series_by_hand(all_modes, stage, tolerance):
    nbr = all_modes["narrowband-real"]
    model = open_loop(behave.design(textbook_set(), nbr.fs_hz, R1, 1))
    capacitance = model.paths[0].stages[0].capacitance
    switched, ohms = 0.8 * capacitance, R1 / 4
    run = behave.simulate(banked(model, switched, ohms, **stage), constant(1e-3), 8)
    # R1 C1 = Ts, so u / R1 ramps the bank by u a period, and the mode switch adds a step of
    # u (Ron / R1) (Cs / C)^2 that settles with Ron Cs (C - Cs) / C
    periods = np.arange(8)
    settle = ohms * switched * (capacitance - switched) / capacitance * nbr.fs_hz
    expected = 1e-3 * (periods + ohms / R1 * 0.8 ** 2 * (1 - np.exp(-periods / settle)))
    assert run.states[0, :, 0, 0] == pytest.approx(expected, rel=tolerance, abs=1e-15)
    # a switch twice as large gives twice the step, which the tolerance does not take
    doubled = behave.simulate(banked(model, switched, 2 * ohms, **stage), constant(1e-3), 8)
    assert doubled.states[0, :, 0, 0] != pytest.approx(expected, rel=tolerance, abs=1e-15)


def test_a_bank_without_its_switch_is_the_plain_capacitor(all_modes):
    nbr = all_modes["narrowband-real"]
    model = behave.design(nbr.coefficients, nbr.fs_hz, R1, 1, scales=nbr.scales)
    capacitance = model.paths[0].stages[0].capacitance
    stimulus = behave.tone(-6.0, 3, 1024, False)
    plain = behave.simulate(model, stimulus, 1024)
    for split in (banked(model, 0.8 * capacitance, 0.0), banked(model, 0.0, 3e3)):
        assert behave.state_size(split) == behave.state_size(model)
        run = behave.simulate(split, stimulus, 1024)
        assert np.array_equal(run.codes, plain.codes)
        assert np.array_equal(run.states, plain.states)
    # a switch of a milliohm adds a state to each path and changes nothing that shows
    tiny = banked(model, 0.8 * capacitance, 1e-3)
    assert behave.state_size(tiny) == behave.state_size(model) + 2
    assert np.array_equal(behave.simulate(tiny, stimulus, 1024).codes, plain.codes)


@pytest.mark.parametrize("name", ["narrowband-real", "quadrature-2M"])
@pytest.mark.parametrize("rc_factor", [0.59, 1.0])
def test_linear_ntf_matches_loop_py(all_modes, name, rc_factor):
    mode = all_modes[name]
    model = behave.design(mode.coefficients, mode.fs_hz, R1, mode.quantizer_bits, rc_factor=rc_factor,
                          scales=mode.scales)
    frequencies = np.linspace(-0.5, 0.5, 201)
    response = behave.linear_ntf(model, frequencies, mode.band == "complex")
    assert np.abs(response) == pytest.approx(np.abs(loop.ntf_response(mode.coefficients, frequencies, rc_factor)),
                                             rel=1e-9)


def test_mode_switch_raises_the_out_of_band_gain(all_modes):
    nbr = all_modes["narrowband-real"]
    model = behave.design(nbr.coefficients, nbr.fs_hz, R1, 1, scales=nbr.scales)
    ideal = behave.out_of_band_gain(model, False)
    connected = model.paths[0].stages[0].capacitance / 8
    gains = [behave.out_of_band_gain(behave.with_bank(model, connected, share * R1), False)
             for share in (1e-6, 0.1, 0.4)]
    assert gains[0] == pytest.approx(ideal, rel=1e-4)
    assert ideal < gains[1] < gains[2]


def test_bank_of_each_mode(all_modes):
    nbr, q2m = (all_modes[name] for name in ("narrowband-real", "quadrature-2M"))
    small = behave.design(q2m.coefficients, q2m.fs_hz, R1, 3, scales=q2m.scales)
    large = behave.design(nbr.coefficients, nbr.fs_hz, R1, 1, scales=nbr.scales)
    connected = small.paths[0].stages[0].capacitance
    assert behave.with_bank(small, connected, 3e3) == small
    first = behave.with_bank(large, connected, 3e3).paths[1].stages[0]
    assert first.switched_capacitance == pytest.approx(large.paths[1].stages[0].capacitance - connected)
    assert first.switch_ohms == 3e3 and first.banked
    with pytest.raises(ValueError):
        behave.with_bank(large, 0.0, 3e3)


def test_mismatch_keeps_the_split_of_the_bank(all_modes):
    nbr = all_modes["narrowband-real"]
    model = behave.design(nbr.coefficients, nbr.fs_hz, R1, 1, scales=nbr.scales)
    split = behave.with_bank(model, model.paths[0].stages[0].capacitance / 8, 3e3)
    drawn = behave.mismatched(split, np.random.default_rng(3), capacitor=0.01)
    plain = behave.mismatched(model, np.random.default_rng(3), capacitor=0.01)
    for path, reference in zip(drawn.paths, plain.paths):
        assert path.stages[0].capacitance == reference.stages[0].capacitance
        assert path.stages[0].switched_capacitance == pytest.approx(path.stages[0].capacitance * 7 / 8)


@pytest.mark.parametrize("switched, ohms", [(2.0, 3e3), (1.0, 3e3), (0.5, -1.0), (0.5, math.inf)])
def test_refuses_a_bad_bank(all_modes, switched, ohms):
    nbr = all_modes["narrowband-real"]
    model = behave.design(nbr.coefficients, nbr.fs_hz, R1, 1, scales=nbr.scales)
    capacitance = model.paths[0].stages[0].capacitance
    with pytest.raises(ValueError):
        behave.simulate(banked(model, switched * capacitance, ohms), constant(0.0), 4)
