import math

import pytest

from nisqal import grid, loop, modes


@pytest.fixture(scope="module")
def all_modes():
    return modes.load_all()


def test_r1_and_c1_by_hand(all_modes):
    r1, noise_limit = loop.choose_r1(all_modes.values())
    # C1 floor of 0.2 pF at 128 MHz and unit stage-1 gain: R1 = 1/(128e6 * 0.2e-12)
    assert r1 == pytest.approx(39062.5)
    # narrowband-real binds the noise: 0.1256 V2 / 1e7 / 10**0.6 over 6 * 4kT(398 K) * 200 kHz
    assert noise_limit == pytest.approx(119.5e3, rel=2e-3)

    q2m = loop.stage_one(all_modes["quadrature-2M"], r1)
    # stage 2 is impedance-scaled by 5: R2 = 5 R1 and C2 = C1 / 5 = 40 fF
    assert q2m.c1 == pytest.approx(0.2e-12)
    assert q2m.r2 == pytest.approx(195312.5)
    assert 1 / (128e6 * q2m.r2 * q2m.c2) == pytest.approx(1.0)
    assert q2m.r_ff == pytest.approx(1 / (128e6 * 2.0537 * 0.5 * 40e-15))
    assert q2m.r_cross1 == pytest.approx(39062.5 / 0.183)
    assert q2m.load_ohms == pytest.approx(1 / (1 / 195312.5 + 1 / q2m.r_ff + 1 / q2m.r_cross1 + 1 / q2m.r_ff_cross))

    nbr = loop.stage_one(all_modes["narrowband-real"], r1)
    assert nbr.c1 == pytest.approx(1 / (64.8e6 * 39062.5))
    assert math.isinf(nbr.r_cross1)
    assert nbr.load_ohms > q2m.load_ohms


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
