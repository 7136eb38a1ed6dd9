import math
from dataclasses import replace

import pytest

from nisqal import grid, loop, modes


@pytest.fixture(scope="module")
def all_modes():
    return modes.load_all()


def test_r1_and_c1_by_hand(all_modes):
    r1, noise_limit = loop.choose_r1(all_modes.values())
    # the C1 floor of 1 pF at stage-1 scale 0.23 and 128 MHz: 1/(0.23 x 128e6 x 1e-12)
    assert r1 == pytest.approx(33.967e3, rel=1e-4)
    # narrowband-real binds the noise: 0.1256 V2 / 1e7 / 10**0.6 / 200 kHz = 1.577e-14 V2/Hz, less
    # OTA1's 1.106e-15 times its noise gain |1 + j 0.3287|^2 = 1.108, over 8 R1 bodies of 4kT(398 K) = 2.199e-20 J
    assert noise_limit == pytest.approx((1.577e-14 - 1.106e-15 * 1.108) / (8 * 2.199e-20), rel=2e-3)
    assert r1 < noise_limit

    q2m = loop.stage_one(all_modes["quadrature-2M"], r1)
    table = q2m.elements
    assert q2m.c1 == pytest.approx(1e-12)
    assert q2m.load_farads == pytest.approx(q2m.c1 + loop.WIRING_F)
    # OTA1 drives stage 2, the other path's stage 1 and stage 3 through a2
    assert q2m.load_ohms == pytest.approx(1 / (1 / table.r2 + 1 / table.r_cross1 + 1 / table.r_ff2))
    assert math.isinf(table.r_ff_cross)

    nbr = loop.stage_one(all_modes["narrowband-real"], r1)
    assert math.isinf(nbr.elements.r_cross1)
    assert nbr.c1 == pytest.approx(1 / (0.059 * 64.8e6 * r1))


def test_noise_limited_snr_by_hand(all_modes):
    # q2m at 28.94 kOhm: kc1/s1 = 0.04682/0.23 = 0.2036 R1 bodies of Rcross1 a side, and OTA1's noise
    # gain |1 + 0.2036 + j 2 pi 2 MHz / (0.23 x 128 MHz)| = |1.2036 + j 0.4269| = 1.2770
    q2m = all_modes["quadrature-2M"]
    cross, gain = loop.noise_gain(q2m)
    assert cross == pytest.approx(2 * 0.04682 / 0.23) and gain == pytest.approx(1.2770, abs=1e-4)
    density = (8 + 2 * 0.2036) * 2.199e-20 * 28935 + 1.106e-15 * 1.2770 ** 2
    snr = loop.noise_limited_snr_db(q2m, 28935.0)
    assert snr == pytest.approx(10 * math.log10(0.2512 / (density * 2e6)), abs=0.01)
    # nbr: no cross resistor, gain |1 + j 2 pi 200 kHz / (0.059 x 64.8 MHz)| = 1.0526, half the signal power
    nbr = all_modes["narrowband-real"]
    assert loop.noise_gain(nbr) == pytest.approx((0.0, 1.0526), abs=1e-4)
    density = 8 * 2.199e-20 * 28935 + 1.106e-15 * 1.0526 ** 2
    assert loop.noise_limited_snr_db(nbr, 28935.0) == pytest.approx(10 * math.log10(0.1256 / (density * 2e5)), abs=0.01)


def test_noise_limit_just_past_and_inside(all_modes):
    nbr = all_modes["narrowband-real"]
    limit = loop.in_band_noise_limit(nbr)
    floor = loop.SNDR_ROWS_DB[nbr.name] + loop.NOISE_MARGIN_DB
    assert loop.noise_limited_snr_db(nbr, limit * 0.999) > floor
    assert loop.noise_limited_snr_db(nbr, limit * 1.001) < floor


def test_r1_follows_the_noise_limit_when_it_is_lower(all_modes):
    # at stage-1 scale 0.01 in narrowband-real alone the floor is 1/(0.01 x 64.8e6 x 1e-12) = 1.54 MOhm
    nbr = replace(all_modes["narrowband-real"], scales=(0.01, 1.0, 0.5))
    r1, noise_limit = loop.choose_r1([nbr])
    assert r1 == noise_limit


def test_r1_follows_the_c1_floor_in_the_fastest_mode(all_modes):
    # the floor is set by the larger s1 fs, whichever mode comes first
    ordered = list(all_modes.values())
    assert loop.choose_r1(ordered) == loop.choose_r1(ordered[::-1])
    fast = replace(all_modes["quadrature-2M"], scales=(1.0, 1.0, 0.5))
    r1, _ = loop.choose_r1([fast])
    assert r1 == pytest.approx(1 / (128e6 * loop.C1_MIN))


def test_r1_area_rule_of_r12():
    width, length = loop.r1_width(31250.0)
    assert width * length >= loop.R1_AREA_MIN_UM2
    narrower = loop.resistor_length(31250.0, 2.85)
    assert 2.85 * narrower < loop.R1_AREA_MIN_UM2
    assert width == 5.73


def test_r1_area_just_past_the_limit():
    # the resistance at which a 2.85 um body just reaches 160 um2
    ohms = grid.xhigh_po_ohms(2.85, 160.0 / 2.85)
    assert loop.r1_width(ohms * 1.01)[0] == 2.85
    assert loop.r1_width(ohms * 0.97)[0] == 5.73


def test_resistor_length_inverts_the_model():
    length = loop.resistor_length(40e3, 1.41)
    assert grid.xhigh_po_ohms(1.41, length) == pytest.approx(40e3, rel=1e-3)
    with pytest.raises(ValueError):
        loop.resistor_length(1e12, 0.35)


PUBLISHED = (2.0537, 1.3958, 0.4576)


def test_published_set_nominal_pole_radius_and_gain():
    poles, gain = loop.real_ntf(PUBLISHED, 0.862)
    assert max(abs(poles)) == pytest.approx(0.53, abs=0.01)
    assert gain == pytest.approx(3.2, abs=0.1)


def test_transposed_form_of_r1_is_unstable():
    poles, _ = loop.real_ntf(PUBLISHED[::-1], 0.862)
    assert max(abs(poles)) > 1.5


def test_published_set_at_rc_extremes():
    # second review, case 1: the published set loses stability as RC falls
    largest = {rc: max(abs(loop.real_ntf(PUBLISHED, 0.862, rc)[0])) for rc in (0.59, 0.76, 1.0)}
    assert largest[0.76] == pytest.approx(1.05, abs=0.01)
    assert largest[0.59] == pytest.approx(1.62, abs=0.01)
    assert largest[1.0] < 0.9
    assert loop.real_ntf(PUBLISHED, 0.862, 1.5)[1] > 3.5


def test_stf_is_unity_in_band_and_the_weights_split_it(all_modes):
    k = all_modes["quadrature-2M"].coefficients
    assert abs(loop.stf_response(k, 1e6 / 128e6)[0]) == pytest.approx(1.0, abs=1e-3)
    # the two input paths add up to the whole STF
    whole = loop.stf_response(k, [0.01, -0.02, 0.2])
    parts = (loop.stf_response(k, [0.01, -0.02, 0.2], weights=(1.0, 0.0))
             + loop.stf_response(k, [0.01, -0.02, 0.2], weights=(0.0, 1.0)))
    assert parts == pytest.approx(whole)
    # the a3 path alone feeds stage 3 only, which integrates it: a3 / (j w) times the NTF
    f = 0.2
    alone = loop.stf_response(k, f, weights=(0.0, 1.0))[0]
    assert alone == pytest.approx(k.a3 / (2j * math.pi * f) * loop.ntf_response(k, f)[0], rel=1e-9)
