from dataclasses import replace

import numpy as np
import pytest

from nisqal import behave, loop, modes, spectrum

R1 = 39062.5


@pytest.fixture(scope="module")
def all_modes():
    return modes.load_all()


def q2m_loop(mode, a3_offset=0.0):
    coefficients = replace(mode.coefficients, a3=mode.coefficients.a3 + a3_offset)
    return behave.design(coefficients, mode.fs_hz, R1, 3)


def nbr_loop(mode):
    return behave.design(loop.ct_coefficients(loop.butterworth_ntf(3, 1.5)), mode.fs_hz, R1, 1)


@pytest.fixture(scope="module")
def twin_bands(all_modes):
    mode = all_modes["quadrature-2M"]
    return [behave.short_form_band(q2m_loop(mode, offset), mode, seed=seed) for offset, seed in ((0.0, 1), (1e-4, 2))]


def test_loops_apart_in_one_coefficient_fall_in_each_others_band(twin_bands):
    (band_a, values_a), (band_b, values_b) = twin_bands
    band_a.check(np.median(values_b), "median of loop b")
    band_b.check(np.median(values_a), "median of loop a")
    # a band of 200 records holds as little as 96.9 % of fresh records of the own quadrature-2M
    # set (python -m nisqal.behave coverage), and these two loops 92.5 % (B8 in the review table)
    assert np.mean([band_a.contains(v) for v in values_b]) >= 0.9
    assert np.mean([band_b.contains(v) for v in values_a]) >= 0.9


@pytest.mark.xfail(strict=True, reason="listed miss B8: a band of 200 records holds as few as 92.5 % of the "
                                       "other loop's records on the own quadrature-2M set")
def test_nearly_every_record_of_one_loop_falls_in_the_others_band(twin_bands):
    (band_a, values_a), (band_b, values_b) = twin_bands
    # a 0.5 to 99.5 percentile band leaves about one record in a hundred outside by construction
    assert np.mean([band_a.contains(v) for v in values_b]) >= 0.97
    assert np.mean([band_b.contains(v) for v in values_a]) >= 0.97


def test_figure_just_outside_the_band_is_refused(twin_bands):
    band, _ = twin_bands[0]
    band.check(band.high, "upper edge")
    band.check(band.low, "lower edge")
    with pytest.raises(spectrum.SpectrumError, match="outside"):
        band.check(band.high + 0.01, "just above")
    with pytest.raises(spectrum.SpectrumError, match="outside"):
        band.check(band.low - 0.01, "just below")


@pytest.mark.parametrize("name", ["quadrature-2M", "narrowband-real"])
def test_short_form_spread_holds_the_long_record(all_modes, name):
    mode = all_modes[name]
    model = q2m_loop(mode) if name == "quadrature-2M" else nbr_loop(mode)
    band, values = behave.short_form_band(model, mode)
    form = behave.SHORT_FORMS[name]
    run = behave.sndr_run(model, mode, form, record_length=16384)
    long_figure = behave.sndr_of_records(run, mode, form, record_length=16384)[0]
    band.check(long_figure, f"{name} 16,384-period SNDR")
    print(f"{name}: long {long_figure:.1f} dB, short median {np.median(values):.1f} dB, "
          f"band {band.low:.1f} to {band.high:.1f} dB")


def test_short_form_record_refuses_a_run_of_the_wrong_length(all_modes):
    mode = all_modes["quadrature-2M"]
    form = behave.SHORT_FORMS[mode.name]
    run = behave.sndr_run(q2m_loop(mode), mode, form)
    with pytest.raises(ValueError):
        behave.sndr_of_records(run, mode, form, record_length=1024)
    with pytest.raises(ValueError):
        behave.sndr_of_records(run, mode, form, record_length=700)


@pytest.mark.parametrize("name", ["quadrature-2M", "narrowband-real"])
def test_short_form_spread_holds_the_long_record_of_the_own_set(name):
    mode, model = behave.mode_loops()[name]
    band, values = behave.short_form_band(model, mode)
    form = behave.SHORT_FORMS[name]
    run = behave.sndr_run(model, mode, form, record_length=16384)
    long_figure = behave.sndr_of_records(run, mode, form, record_length=16384)[0]
    band.check(long_figure, f"{name} 16,384-period SNDR of the own set")
