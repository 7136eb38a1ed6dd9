import math

import numpy as np
import pytest
from scipy import signal

from nisqal import spectrum
from nisqal.spectrum import SpectrumError, Verdict

Q2M_FS = 128e6
Q2M_BAND = (0.0, 2e6)
Q2M_SETTLE = 192
NBR_FS = 64.8e6
NBR_BAND = (0.0, 200e3)
NBR_SETTLE = 256
AMPLITUDE = 0.5


@pytest.fixture(scope="module")
def q2m_taps():
    return spectrum.decimation_filter(Q2M_FS, Q2M_BAND, True, 161)


@pytest.fixture(scope="module")
def nbr_taps():
    return spectrum.decimation_filter(NBR_FS, NBR_BAND, False, 225)


@pytest.fixture(scope="module")
def image_taps():
    return spectrum.decimation_filter(Q2M_FS, Q2M_BAND, False, 161)


def complex_tone(bins, amplitudes, length, settle):
    n = np.arange(-settle, length)
    return sum(a * np.exp(2j * np.pi * k * n / length) for k, a in zip(bins, amplitudes))


# decimation filter

@pytest.mark.parametrize("length", [129, 161, 191])
def test_q2m_filter_rejects_100_db(length):
    taps = spectrum.decimation_filter(Q2M_FS, Q2M_BAND, True, length)
    edges = spectrum.stop_edges_hz(Q2M_FS, Q2M_BAND, True, length)
    assert taps.dtype.kind == "c" and len(taps) == length
    assert edges[0] < Q2M_BAND[0] and edges[1] > Q2M_BAND[1]
    assert spectrum.stopband_rejection_db(taps, Q2M_FS, edges) >= 100.0
    _, response = signal.freqz(taps, worN=np.linspace(*Q2M_BAND, 201), fs=Q2M_FS)
    gain_db = 20 * np.log10(np.abs(response))
    assert gain_db.max() - gain_db.min() <= 0.05


@pytest.mark.parametrize("length", [161, 225, 255])
def test_nbr_filter_rejects_100_db(length):
    taps = spectrum.decimation_filter(NBR_FS, NBR_BAND, False, length)
    edges = spectrum.stop_edges_hz(NBR_FS, NBR_BAND, False, length)
    assert taps.dtype.kind == "f" and len(taps) == length
    assert edges[0] == -edges[1] and edges[1] > NBR_BAND[1]
    assert spectrum.stopband_rejection_db(taps, NBR_FS, edges) >= 100.0
    _, response = signal.freqz(taps, worN=np.linspace(*NBR_BAND, 201), fs=NBR_FS)
    gain_db = 20 * np.log10(np.abs(response))
    assert gain_db.max() - gain_db.min() <= 0.05


def test_longer_filter_has_the_nearer_stop_edge():
    edges = [spectrum.stop_edges_hz(NBR_FS, NBR_BAND, False, length)[1] for length in (161, 225, 255)]
    assert edges[0] > edges[1] > edges[2]


def test_short_filter_reads_below_100_db():
    # the 161-tap q2m stop edge with 129 taps cannot reach 100 dB
    low, high = spectrum.stop_edges_hz(Q2M_FS, Q2M_BAND, True, 161)
    stop_edge = (high - low) / 2
    taps = spectrum.lowpass_taps(Q2M_FS, 1e6, stop_edge, 129)
    assert spectrum.stopband_rejection_db(taps, Q2M_FS, (-stop_edge, stop_edge)) < 100.0


def test_too_few_taps_for_any_stop_edge_fail():
    with pytest.raises(SpectrumError, match="more taps"):
        spectrum.decimation_filter(NBR_FS, NBR_BAND, False, 9)


def test_rejection_of_a_two_tap_sum_by_hand():
    # |1 + exp(-j 2 pi f / fs)| = 2 |cos(pi f / fs)|: 2 at DC, sqrt(2) at the edges fs/4
    fs = 1e6
    assert spectrum.stopband_rejection_db([1.0, 1.0], fs, (-fs / 4, fs / 4)) == pytest.approx(
        20 * math.log10(2 / math.sqrt(2)), abs=1e-9)
    # moved to 0.1 fs, the same figure around the new centre
    shifted = [1.0, np.exp(2j * np.pi * 0.1)]
    assert spectrum.stopband_rejection_db(shifted, fs, (-0.15 * fs, 0.35 * fs)) == pytest.approx(
        20 * math.log10(2 / math.sqrt(2)), abs=1e-9)


@pytest.mark.parametrize("edges", [(-0.2, 0.3), (-0.3, 0.2)])
def test_rejection_takes_the_nearer_stop_edge_on_either_side(edges):
    # the reference sits midway at +-0.05 fs, the worst at the edge 0.2 fs from DC
    fs = 1e6
    expected = 20 * math.log10(math.cos(0.05 * math.pi) / math.cos(0.2 * math.pi))
    rejection = spectrum.stopband_rejection_db([1.0, 1.0], fs, (edges[0] * fs, edges[1] * fs))
    assert rejection == pytest.approx(expected, abs=1e-9)


def test_filtered_starts_from_zero_state():
    taps = np.array([1.0, 2.0, 3.0])
    samples = np.arange(1.0, 7.0)
    expected = np.convolve(samples, taps)[:len(samples)]
    assert np.allclose(spectrum.filtered(samples, taps, 2), expected[2:])
    assert np.allclose(spectrum.filtered(samples, taps, 5), expected[5:])


def test_filtered_refuses_start_up_left_in():
    taps = np.ones(5)
    assert len(spectrum.filtered(np.ones(10), taps, 4)) == 6
    with pytest.raises(SpectrumError, match="start-up"):
        spectrum.filtered(np.ones(10), taps, 3)
    with pytest.raises(SpectrumError, match="start-up"):
        spectrum.filtered(np.ones(10), taps, 10)


# bins

def test_band_bins_short_forms():
    assert spectrum.band_bins(Q2M_FS, 512, Q2M_BAND).tolist() == list(range(8))
    assert spectrum.band_bins(NBR_FS, 1024, NBR_BAND).tolist() == [0, 1, 2, 3]
    assert spectrum.band_bins(Q2M_FS, 512, (-2e6, 2e6)).tolist() == list(range(-8, 8))


def test_band_bins_upper_edge_on_a_bin_is_out():
    # 1,296 periods at 64.8 MHz are 50 kHz bins, so 200 kHz is bin 4 exactly
    assert spectrum.band_bins(NBR_FS, 1296, NBR_BAND).tolist() == [0, 1, 2, 3]
    assert spectrum.band_bins(NBR_FS, 1296, (50e3, 200e3)).tolist() == [1, 2, 3]


# SNDR

def test_sndr_complex_tone_in_white_noise(q2m_taps):
    # tone power A^2 = 0.25; complex noise of total power 1.6e-3 over 128 MHz has
    # 1.6e-3 / 64 = 2.5e-5 in the 2 MHz band, so SNDR = 10 log10(0.25 / 2.5e-5) = 40 dB
    # (512 noise bins spread the estimate by about 0.2 dB)
    length = 32768
    tone_bin = 256
    variance = 1.6e-3
    rng = np.random.default_rng(11)
    noise = rng.normal(0.0, math.sqrt(variance / 2), (2, Q2M_SETTLE + length))
    record = complex_tone([tone_bin], [AMPLITUDE], length, Q2M_SETTLE) + noise[0] + 1j * noise[1]
    sndr = spectrum.sndr_db([record], Q2M_FS, Q2M_BAND, tone_bin, True, q2m_taps, Q2M_SETTLE)
    assert sndr == pytest.approx(40.0, abs=0.5)


def test_sndr_real_records_pooled(nbr_taps):
    # tone power A^2 / 2 = 0.125; real noise of variance 2.025e-4 has
    # 2.025e-4 * 200 kHz / 32.4 MHz = 1.25e-6 in band, so SNDR = 10 log10(0.125 / 1.25e-6) = 50 dB
    # (two records of 202 noise bins each spread the estimate by about 0.2 dB)
    length = 65536
    tone_bin = 101
    variance = 2.025e-4
    rng = np.random.default_rng(12)
    n = np.arange(-NBR_SETTLE, length)
    records = [AMPLITUDE * np.cos(2 * np.pi * tone_bin * n / length + phase)
               + rng.normal(0.0, math.sqrt(variance), len(n)) for phase in (0.3, 1.9)]
    sndr = spectrum.sndr_db(records, NBR_FS, NBR_BAND, tone_bin, False, nbr_taps, NBR_SETTLE)
    assert sndr == pytest.approx(50.0, abs=0.5)


def sndr_with_dc_counted(records, fs, band, tone_bin, taps, discard):
    """The SNDR as sndr_db takes it, but with every in-band bin other than the tone's counted as noise."""
    spectra = [np.fft.fft(spectrum.filtered(record, taps, discard)) for record in records]
    bins = spectrum.band_bins(fs, len(spectra[0]), band)
    noise_bins = bins[bins != tone_bin]
    tone = sum(abs(each[tone_bin]) ** 2 for each in spectra)
    noise = sum(np.sum(np.abs(each[noise_bins]) ** 2) for each in spectra)
    return 10 * math.log10(tone / noise)


def test_dc_is_left_out_of_a_real_band(nbr_taps):
    # noise about 75 dB below the tone in 10 bins, offsets of 5 and -10 mV on the two paths
    length = 4096
    rng = np.random.default_rng(16)
    n = np.arange(-NBR_SETTLE, length)
    tones = [AMPLITUDE * np.cos(2 * np.pi * 8 * n / length + phase) + rng.normal(0.0, 1e-3, len(n))
             for phase in (0.3, 1.9)]
    offsets = [tone + dc for tone, dc in zip(tones, (0.005, -0.01))]
    clean = spectrum.sndr_db(tones, NBR_FS, NBR_BAND, 8, False, nbr_taps, NBR_SETTLE)
    shifted = spectrum.sndr_db(offsets, NBR_FS, NBR_BAND, 8, False, nbr_taps, NBR_SETTLE)
    assert shifted == pytest.approx(clean, abs=0.1)

    # with DC counted, the pooled figure is 2 A^2 / (4 (d1^2 + d2^2)) = 30 dB, as the noise is far below
    counted = sndr_with_dc_counted(offsets, NBR_FS, NBR_BAND, 8, nbr_taps, NBR_SETTLE)
    assert counted == pytest.approx(30.0, abs=0.1)
    assert sndr_with_dc_counted(tones, NBR_FS, NBR_BAND, 8, nbr_taps, NBR_SETTLE) > counted + 20


def test_dc_is_left_out_of_the_complex_band(q2m_taps):
    # complex noise about 87 dB below the tone and an offset of 5 - 3j mV, 38.7 dB below it
    rng = np.random.default_rng(17)
    noise = rng.normal(0.0, 1e-4, (2, Q2M_SETTLE + 512))
    tone = complex_tone([4], [AMPLITUDE], 512, Q2M_SETTLE) + noise[0] + 1j * noise[1]
    offset = 0.005 - 0.003j
    clean = spectrum.sndr_db([tone], Q2M_FS, Q2M_BAND, 4, True, q2m_taps, Q2M_SETTLE)
    shifted = spectrum.sndr_db([tone + offset], Q2M_FS, Q2M_BAND, 4, True, q2m_taps, Q2M_SETTLE)
    assert shifted == pytest.approx(clean, abs=0.1)

    counted = sndr_with_dc_counted([tone + offset], Q2M_FS, Q2M_BAND, 4, q2m_taps, Q2M_SETTLE)
    assert counted == pytest.approx(10 * math.log10(AMPLITUDE ** 2 / abs(offset) ** 2), abs=0.1)
    assert clean > counted + 20


@pytest.mark.parametrize("taps, fs, band, complex_band", [
    ("q2m_taps", Q2M_FS, Q2M_BAND, True), ("image_taps", Q2M_FS, (-2e6, 2e6), True),
    ("nbr_taps", NBR_FS, NBR_BAND, False)])
def test_a_tone_on_dc_fails(request, taps, fs, band, complex_band):
    rng = np.random.default_rng(18)
    noise = rng.normal(0.0, 1e-3, (2, NBR_SETTLE + 512))
    tone = AMPLITUDE + noise[0] + 1j * noise[1]
    records = [tone] if complex_band else [tone.real, tone.imag]
    with pytest.raises(SpectrumError, match="tone_bin: 0 lies inside the main lobe about DC"):
        spectrum.sndr_db(records, fs, band, 0, complex_band, request.getfixturevalue(taps), NBR_SETTLE)


@pytest.mark.parametrize("spur", [1, -1])
def test_the_bins_beside_dc_count(image_taps, spur):
    # the main lobe of the rectangular window ends on bins 1 and -1, which a steady offset leaves empty
    record = complex_tone([4, spur], [AMPLITUDE, AMPLITUDE / 100], 512, Q2M_SETTLE) + 0.01
    sndr = spectrum.sndr_db([record], Q2M_FS, (-2e6, 2e6), 4, True, image_taps, Q2M_SETTLE)
    assert sndr == pytest.approx(40.0, abs=0.06)


def test_a_band_with_no_noise_bin_clear_of_dc_fails(nbr_taps):
    # 100 kHz holds bins 0 and 1 of 1,024 periods at 64.8 MHz
    rng = np.random.default_rng(19)
    n = np.arange(-NBR_SETTLE, 1024)
    record = AMPLITUDE * np.cos(2 * np.pi * n / 1024) + rng.normal(0.0, 1e-3, len(n))
    with pytest.raises(SpectrumError, match="no noise bin clear of DC"):
        spectrum.sndr_db([record], NBR_FS, (0.0, 100e3), 1, False, nbr_taps, NBR_SETTLE)


@pytest.mark.parametrize("outside", [8, -1, 20])
def test_complex_spur_counts_in_band_only(q2m_taps, outside):
    # a spur 40 dB down at bin 6 is in band; one as loud at 2 MHz (bin 8), at -250 kHz or far
    # out of band is not
    bins, amplitudes = [4, 6, outside], [AMPLITUDE, AMPLITUDE / 100, AMPLITUDE / 100]
    record = complex_tone(bins, amplitudes, 512, Q2M_SETTLE)
    sndr = spectrum.sndr_db([record], Q2M_FS, Q2M_BAND, 4, True, q2m_taps, Q2M_SETTLE)
    assert sndr == pytest.approx(40.0, abs=0.06)


def test_out_of_band_tone_does_not_leak_in(q2m_taps):
    # a full-scale tone at 20.1 MHz, off the bins, against noise 40 dB below the test tone
    length = 4096
    rng = np.random.default_rng(13)
    noise = rng.normal(0.0, math.sqrt(0.8e-3), (2, Q2M_SETTLE + length))
    clean = complex_tone([32], [AMPLITUDE], length, Q2M_SETTLE) + noise[0] + 1j * noise[1]
    n = np.arange(-Q2M_SETTLE, length)
    loud = clean + np.exp(2j * np.pi * 20.1e6 * n / Q2M_FS)
    figures = [spectrum.sndr_db([record], Q2M_FS, Q2M_BAND, 32, True, q2m_taps, Q2M_SETTLE)
               for record in (clean, loud)]
    assert figures[1] == pytest.approx(figures[0], abs=0.01)


def test_sndr_short_form_tone_bins(q2m_taps):
    rng = np.random.default_rng(14)
    noise = rng.normal(0.0, 0.01, Q2M_SETTLE + 512)
    record = complex_tone([4], [AMPLITUDE], 512, Q2M_SETTLE) + noise * (1 + 1j)
    assert math.isfinite(spectrum.sndr_db([record], Q2M_FS, Q2M_BAND, 7, True, q2m_taps, Q2M_SETTLE))
    with pytest.raises(SpectrumError, match="outside the band"):
        spectrum.sndr_db([record], Q2M_FS, Q2M_BAND, 8, True, q2m_taps, Q2M_SETTLE)
    with pytest.raises(SpectrumError, match="outside the band"):
        spectrum.sndr_db([record], Q2M_FS, Q2M_BAND, -1, True, q2m_taps, Q2M_SETTLE)
    with pytest.raises(SpectrumError, match="integer"):
        spectrum.sndr_db([record], Q2M_FS, Q2M_BAND, 4.0, True, q2m_taps, Q2M_SETTLE)
    with pytest.raises(SpectrumError, match="start-up"):
        spectrum.sndr_db([record[:Q2M_SETTLE]], Q2M_FS, Q2M_BAND, 4, True, q2m_taps, Q2M_SETTLE)


def test_sndr_refuses_records_of_the_wrong_kind(q2m_taps, nbr_taps):
    rng = np.random.default_rng(15)
    real = rng.normal(0.0, 0.1, NBR_SETTLE + 1024)
    both = real + 1j * real
    with pytest.raises(SpectrumError, match="complex record"):
        spectrum.sndr_db([real], Q2M_FS, Q2M_BAND, 4, True, q2m_taps, NBR_SETTLE)
    with pytest.raises(SpectrumError, match="one complex record"):
        spectrum.sndr_db([both, both], Q2M_FS, Q2M_BAND, 4, True, q2m_taps, NBR_SETTLE)
    with pytest.raises(SpectrumError, match="real records"):
        spectrum.sndr_db([real, both], NBR_FS, NBR_BAND, 2, False, nbr_taps, NBR_SETTLE)
    with pytest.raises(SpectrumError, match="unequal"):
        spectrum.sndr_db([real, real[:-1]], NBR_FS, NBR_BAND, 2, False, nbr_taps, NBR_SETTLE)
    with pytest.raises(SpectrumError, match="DC"):
        spectrum.sndr_db([real], NBR_FS, NBR_BAND, 0, False, nbr_taps, NBR_SETTLE)
    with pytest.raises(SpectrumError, match="band kind"):
        spectrum.sndr_db([real], NBR_FS, NBR_BAND, 2, "real", nbr_taps, NBR_SETTLE)
    with pytest.raises(SpectrumError, match="list"):
        spectrum.sndr_db(real, NBR_FS, NBR_BAND, 2, False, nbr_taps, NBR_SETTLE)
    with pytest.raises(SpectrumError, match="no noise"):
        spectrum.sndr_db([np.zeros_like(real)], NBR_FS, NBR_BAND, 2, False, nbr_taps, NBR_SETTLE)


def test_sndr_refuses_taps_that_do_not_pass_the_band(nbr_taps):
    # the 200 kHz low-pass cuts the upper half of the 2 MHz band
    record = complex_tone([2], [AMPLITUDE], 512, NBR_SETTLE) + 1e-3
    with pytest.raises(SpectrumError, match="does not pass"):
        spectrum.sndr_db([record], Q2M_FS, Q2M_BAND, 2, True, nbr_taps, NBR_SETTLE)


# image rejection

def test_image_50_db(image_taps):
    length = 512
    record = complex_tone([4, -4], [AMPLITUDE, AMPLITUDE * 10 ** (-50 / 20)], length, Q2M_SETTLE)
    rejection = spectrum.image_rejection_db(record, Q2M_FS, [4], image_taps, Q2M_SETTLE)
    assert rejection == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("levels_db", [(40.0, 50.0, 60.0), (60.0, 50.0, 40.0), (50.0, 40.0, 60.0)])
@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_image_worst_of_three(image_taps, levels_db, order):
    length = 512
    bins = [2, 4, 7]
    images = [AMPLITUDE * 10 ** (-level / 20) for level in levels_db]
    record = complex_tone(bins + [-k for k in bins], [AMPLITUDE] * 3 + images, length, Q2M_SETTLE)
    listed = [bins[i] for i in order]
    ratios = spectrum.image_ratios_db(record, Q2M_FS, listed, image_taps, Q2M_SETTLE)
    assert ratios == pytest.approx([levels_db[i] for i in order], abs=0.1)
    assert spectrum.image_rejection_db(record, Q2M_FS, listed, image_taps, Q2M_SETTLE) == pytest.approx(40.0, abs=0.1)


def test_image_refuses_the_band_pass(q2m_taps, image_taps):
    record = complex_tone([4, -4], [AMPLITUDE, 1e-3], 512, Q2M_SETTLE)
    with pytest.raises(SpectrumError, match="does not pass"):
        spectrum.image_rejection_db(record, Q2M_FS, [4], q2m_taps, Q2M_SETTLE)
    with pytest.raises(SpectrumError, match="image of another"):
        spectrum.image_rejection_db(record, Q2M_FS, [4, -4], image_taps, Q2M_SETTLE)
    with pytest.raises(SpectrumError, match="DC"):
        spectrum.image_rejection_db(record, Q2M_FS, [0], image_taps, Q2M_SETTLE)
    with pytest.raises(SpectrumError, match="complex record"):
        spectrum.image_rejection_db(record.real, Q2M_FS, [4], image_taps, Q2M_SETTLE)


# hold window and stability

def test_hold_window_three_quarters_of_a_cycle():
    # 1 MHz at 128 MHz: 128 periods a cycle, 96 to the negative peak
    assert spectrum.hold_window(192, 1e6, Q2M_FS) == (192, 288)
    # 1.1 MHz: 87.3 periods, rounded up
    assert spectrum.hold_window(192, 1.1e6, Q2M_FS) == (192, 280)
    # 100 kHz at 64.8 MHz: 486 periods exactly, and a hair slower tone needs one more
    assert spectrum.hold_window(256, 100e3, NBR_FS) == (256, 742)
    assert spectrum.hold_window(256, 99.99e3, NBR_FS) == (256, 743)


BUDGETS = (1.0, 0.8, 0.5)


def quiet(periods=100, paths=2):
    return np.zeros(periods, dtype=bool), np.full((periods, paths, 3), 0.1)


def test_state_leaving_its_budget_names_the_period():
    fired, states = quiet()
    states[40, 1, 1] = 0.8 * 1.001
    verdict = spectrum.stability(fired, states, BUDGETS, (10, 90))
    assert verdict == Verdict(False, verdict.reason, 40)
    assert "period 40" in verdict.reason and "stage 2 of path 1" in verdict.reason


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_state_on_its_budget_is_stable(sign):
    fired, states = quiet()
    states[40, 0, 2] = sign * 0.5
    assert spectrum.stability(fired, states, BUDGETS, (10, 90)).stable
    states[40, 0, 2] = sign * 0.5 * 1.001
    assert spectrum.stability(fired, states, BUDGETS, (10, 90)).period == 40


@pytest.mark.parametrize("period, stable", [(9, True), (10, False), (90, False), (91, True)])
def test_counter_judged_inside_the_window_only(period, stable):
    fired, states = quiet()
    fired[period] = True
    verdict = spectrum.stability(fired, states, BUDGETS, (10, 90))
    assert verdict.stable is stable
    assert verdict.period == (None if stable else period)


def test_counter_per_path_names_the_path():
    _, states = quiet()
    fired = np.zeros((100, 2), dtype=bool)
    fired[55, 1] = True
    verdict = spectrum.stability(fired, states, BUDGETS, (0, 99))
    assert verdict.period == 55 and "counter of path 1" in verdict.reason


@pytest.mark.parametrize("counter, state", [(30, 50), (50, 30)])
def test_first_event_wins_either_way(counter, state):
    fired, states = quiet()
    fired[counter] = True
    states[state, 0, 0] = 2.0
    verdict = spectrum.stability(fired, states, BUDGETS, (0, 99))
    assert verdict.period == 30
    assert ("counter" in verdict.reason) is (counter == 30)
    assert ("stage 1 of path 0" in verdict.reason) is (state == 30)


def test_state_outside_the_window_is_not_judged():
    fired, states = quiet()
    states[5, 0, 0] = 2.0
    assert spectrum.stability(fired, states, BUDGETS, (10, 90)).stable


def test_stability_refuses_garbled_input():
    fired, states = quiet()
    with pytest.raises(SpectrumError, match="bool"):
        spectrum.stability(fired.astype(int), states, BUDGETS, (0, 99))
    with pytest.raises(SpectrumError, match="periods"):
        spectrum.stability(fired[:-1], states, BUDGETS, (0, 99))
    with pytest.raises(SpectrumError, match="paths"):
        spectrum.stability(np.zeros((100, 3), dtype=bool), states, BUDGETS, (0, 99))
    with pytest.raises(SpectrumError, match="stages"):
        spectrum.stability(fired, states, BUDGETS[:2], (0, 99))
    with pytest.raises(SpectrumError, match="window"):
        spectrum.stability(fired, states, BUDGETS, (0, 100))
    with pytest.raises(SpectrumError, match="window"):
        spectrum.stability(fired, states, BUDGETS, (50, 40))
    with pytest.raises(SpectrumError, match="positive"):
        spectrum.stability(fired, states, (1.0, 0.0, 0.5), (0, 99))


# maximum stable input

STABLE = Verdict(True, "held", None)
UNSTABLE = Verdict(False, "period 300: the overload counter fired", 300)


@pytest.mark.parametrize("reverse", [False, True])
def test_max_stable_input_below_the_first_unstable(reverse):
    results = [(-6.0, STABLE), (-4.0, STABLE), (-2.0, STABLE), (-1.0, UNSTABLE), (0.0, STABLE)]
    if reverse:
        results.reverse()
    assert spectrum.max_stable_input_dbfs(dict(results)) == -2.0


def test_max_stable_input_ends():
    assert spectrum.max_stable_input_dbfs({-4.0: STABLE, -5.0: UNSTABLE}) == -math.inf
    assert spectrum.max_stable_input_dbfs({-2.0: STABLE, 0.0: STABLE, -1.0: STABLE}) == 0.0


def test_max_stable_input_refuses_garbled_results():
    with pytest.raises(SpectrumError, match="empty"):
        spectrum.max_stable_input_dbfs({})
    with pytest.raises(SpectrumError, match="Verdict"):
        spectrum.max_stable_input_dbfs({-2.0: True})
    with pytest.raises(SpectrumError, match="finite"):
        spectrum.max_stable_input_dbfs({math.nan: STABLE})
    with pytest.raises(SpectrumError, match="not a number"):
        spectrum.max_stable_input_dbfs({"-2": STABLE})


# noise transfer

def shaped(complex_band, periods=16384, zero=0.0, scale=0.5):
    """Levels that carry the error through 1 - exp(j 2 pi zero) z^-1, and the quantizer input in volts."""
    rng = np.random.default_rng(3)
    error = rng.uniform(-1, 1, periods)
    if complex_band:
        error = error + 1j * rng.uniform(-1, 1, periods)
    levels = error.copy()
    levels[1:] -= np.exp(2j * np.pi * zero) * error[:-1] if complex_band else error[:-1]
    return levels, (levels - error) * scale


def test_ntf_of_a_first_difference_by_hand():
    levels, inputs = shaped(False)
    # |1 - exp(-j 2 pi f)| = 2 sin(pi f): 3.01 dB at fs/4 and -20.16 dB at fs/64
    figures, grid = spectrum.ntf_from_run(levels, inputs, [0.25, 1 / 64], False)
    assert figures == pytest.approx([20 * math.log10(2 * math.sin(math.pi * f)) for f in (0.25, 1 / 64)], abs=0.05)
    assert grid[1] == pytest.approx(1 / 2048)


def test_ntf_of_a_complex_zero_by_hand():
    levels, inputs = shaped(True, zero=0.1, scale=0.31)
    # the zero sits at +0.1 fs only, so -0.15 and 0.35 fs, both 0.25 fs from it, read alike,
    # while 0.05 fs reads -10.09 dB and -0.05 fs -0.84 dB
    wanted = [-0.15, 0.35, 0.05, -0.05]
    figures, _ = spectrum.ntf_from_run(levels, inputs, wanted, True, input_full_scale=0.31)
    expected = [20 * math.log10(abs(1 - np.exp(2j * np.pi * (0.1 - f)))) for f in wanted]
    assert figures == pytest.approx(expected, abs=0.05)
    assert figures[2] < figures[3] - 9


def test_ntf_takes_the_input_full_scale():
    levels, inputs = shaped(False, scale=0.1)
    right, _ = spectrum.ntf_from_run(levels, inputs, [0.25], False, input_full_scale=0.1)
    wrong, _ = spectrum.ntf_from_run(levels, inputs, [0.25], False)
    assert right[0] == pytest.approx(20 * math.log10(2 * math.sin(math.pi / 4)), abs=0.05)
    assert abs(wrong[0] - right[0]) > 1


def test_ntf_segment_and_frequency_limits():
    levels, inputs = shaped(False, periods=2048)
    spectrum.ntf_from_run(levels, inputs, [0.0, 0.5], False)
    with pytest.raises(SpectrumError, match="longer than the record"):
        spectrum.ntf_from_run(levels[:-1], inputs[:-1], [0.25], False)
    with pytest.raises(SpectrumError, match="leave 0 to 0.5"):
        spectrum.ntf_from_run(levels, inputs, [np.nextafter(0.5, 1)], False)
    with pytest.raises(SpectrumError, match="leave 0 to 0.5"):
        spectrum.ntf_from_run(levels, inputs, [-1e-9], False)
    levels, inputs = shaped(True, periods=2048)
    spectrum.ntf_from_run(levels, inputs, [-0.5, 0.5], True)
    with pytest.raises(SpectrumError, match="leave -0.5 to 0.5"):
        spectrum.ntf_from_run(levels, inputs, [np.nextafter(-0.5, -1)], True)


def test_ntf_refuses_garbled_runs():
    real, real_inputs = shaped(False, periods=4096)
    both, both_inputs = shaped(True, periods=4096)
    with pytest.raises(SpectrumError, match="1-D"):
        spectrum.ntf_from_run(real.reshape(2, -1), real_inputs.reshape(2, -1), [0.25], False)
    with pytest.raises(SpectrumError, match="4095 periods against 4096"):
        spectrum.ntf_from_run(real, real_inputs[:-1], [0.25], False)
    with pytest.raises(SpectrumError, match="NaN"):
        spectrum.ntf_from_run(real, np.where(np.arange(4096) == 7, math.nan, real_inputs), [0.25], False)
    with pytest.raises(SpectrumError, match="complex band needs"):
        spectrum.ntf_from_run(real, real_inputs, [0.25], True)
    with pytest.raises(SpectrumError, match="real band takes"):
        spectrum.ntf_from_run(both, both_inputs, [0.25], False)
    with pytest.raises(SpectrumError, match="1-D list"):
        spectrum.ntf_from_run(real, real_inputs, [[0.25, 0.1]], False)
    with pytest.raises(SpectrumError, match="must be positive"):
        spectrum.ntf_from_run(real, real_inputs, [0.25], False, input_full_scale=0.0)
    with pytest.raises(SpectrumError, match="at least 16"):
        spectrum.ntf_from_run(real, real_inputs, [0.25], False, segment=8)
    # levels that equal the quantizer input carry no error
    with pytest.raises(SpectrumError, match="undefined"):
        spectrum.ntf_from_run(real, real * 0.5, [0.25], False)


# percentile band

def test_percentile_band_edges():
    band = spectrum.percentile_band(np.arange(100.0))
    assert (band.low, band.high, band.count) == pytest.approx((0.495, 98.505, 100))
    band.check(band.low, "sndr")
    band.check(band.high, "sndr")
    assert band.contains(50.0)
    with pytest.raises(SpectrumError, match=r"sndr: 98.50500000000001 lies outside 0.495 to 98.505"):
        band.check(np.nextafter(band.high, math.inf), "sndr")
    with pytest.raises(SpectrumError, match="sndr"):
        band.check(np.nextafter(band.low, -math.inf), "sndr")
    with pytest.raises(SpectrumError, match="finite"):
        band.check(math.nan, "sndr")


def test_percentile_band_needs_20_finite_values():
    assert spectrum.percentile_band(np.arange(20.0)).count == 20
    with pytest.raises(SpectrumError, match="fewer than 20"):
        spectrum.percentile_band(np.arange(19.0))
    with pytest.raises(SpectrumError, match="NaN"):
        spectrum.percentile_band(np.append(np.arange(20.0), math.nan))


# garbled input for every public function

TAPS = np.ones(3)
RECORD = np.exp(2j * np.pi * 4 * np.arange(16) / 8)
STATES = np.zeros((10, 2, 3))
FIRED = np.zeros(10, dtype=bool)
NTF_LEVELS, NTF_INPUTS = shaped(False, periods=64)

GARBLED = {
    "decimation_filter": [
        lambda bad: spectrum.decimation_filter(bad, Q2M_BAND, True, 161),
        lambda bad: spectrum.decimation_filter(Q2M_FS, bad, True, 161),
        lambda bad: spectrum.decimation_filter(Q2M_FS, Q2M_BAND, bad, 161),
        lambda bad: spectrum.decimation_filter(Q2M_FS, Q2M_BAND, True, bad),
    ],
    "stop_edges_hz": [lambda bad: spectrum.stop_edges_hz(Q2M_FS, bad, True, 161)],
    "lowpass_taps": [lambda bad: spectrum.lowpass_taps(Q2M_FS, bad, 4e6, 161)],
    "stopband_rejection_db": [
        lambda bad: spectrum.stopband_rejection_db(bad, 1e6, (-1e5, 1e5)),
        lambda bad: spectrum.stopband_rejection_db(TAPS, 1e6, bad),
    ],
    "filtered": [
        lambda bad: spectrum.filtered(bad, TAPS, 2),
        lambda bad: spectrum.filtered(RECORD, bad, 2),
        lambda bad: spectrum.filtered(RECORD, TAPS, bad),
    ],
    "band_bins": [
        lambda bad: spectrum.band_bins(bad, 512, Q2M_BAND),
        lambda bad: spectrum.band_bins(Q2M_FS, bad, Q2M_BAND),
        lambda bad: spectrum.band_bins(Q2M_FS, 512, bad),
    ],
    "sndr_db": [
        lambda bad: spectrum.sndr_db([bad], 128.0, (0.0, 16.0), 1, True, TAPS, 2),
        lambda bad: spectrum.sndr_db(bad, 128.0, (0.0, 16.0), 1, True, TAPS, 2),
        lambda bad: spectrum.sndr_db([RECORD], 128.0, (0.0, 16.0), bad, True, TAPS, 2),
    ],
    "image_ratios_db": [
        lambda bad: spectrum.image_ratios_db(bad, 128.0, [1], TAPS, 2),
        lambda bad: spectrum.image_ratios_db(RECORD, 128.0, bad, TAPS, 2),
    ],
    "image_rejection_db": [lambda bad: spectrum.image_rejection_db(bad, 128.0, [1], TAPS, 2)],
    "hold_window": [
        lambda bad: spectrum.hold_window(bad, 1e6, Q2M_FS),
        lambda bad: spectrum.hold_window(192, bad, Q2M_FS),
    ],
    "stability": [
        lambda bad: spectrum.stability(bad, STATES, BUDGETS, (0, 9)),
        lambda bad: spectrum.stability(FIRED, bad, BUDGETS, (0, 9)),
        lambda bad: spectrum.stability(FIRED, STATES, bad, (0, 9)),
        lambda bad: spectrum.stability(FIRED, STATES, BUDGETS, bad),
    ],
    "max_stable_input_dbfs": [lambda bad: spectrum.max_stable_input_dbfs(bad)],
    "ntf_from_run": [
        lambda bad: spectrum.ntf_from_run(bad, NTF_INPUTS, [0.25], False, segment=16),
        lambda bad: spectrum.ntf_from_run(NTF_LEVELS, bad, [0.25], False, segment=16),
        lambda bad: spectrum.ntf_from_run(NTF_LEVELS, NTF_INPUTS, bad, False, segment=16),
        lambda bad: spectrum.ntf_from_run(NTF_LEVELS, NTF_INPUTS, [0.25], bad, segment=16),
        lambda bad: spectrum.ntf_from_run(NTF_LEVELS, NTF_INPUTS, [0.25], False, segment=bad),
        lambda bad: spectrum.ntf_from_run(NTF_LEVELS, NTF_INPUTS, [0.25], False, segment=16, input_full_scale=bad),
    ],
    "percentile_band": [lambda bad: spectrum.percentile_band(bad)],
    "Band.check": [lambda bad: spectrum.Band(0.0, 1.0, 20).check(bad, "figure")],
}

BAD_VALUES = {
    "empty": [],
    "nan": math.nan,
    "nan array": np.full(40, math.nan),
    "wrong shape": np.zeros((4, 4)),
    "string": "0.5",
}


@pytest.mark.parametrize("bad", BAD_VALUES.values(), ids=BAD_VALUES.keys())
@pytest.mark.parametrize("name", GARBLED)
def test_garbled_input_fails(name, bad):
    for call in GARBLED[name]:
        with pytest.raises(SpectrumError):
            call(bad)
