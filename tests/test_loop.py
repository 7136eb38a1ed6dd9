import math
from dataclasses import replace

import pytest

from nisqal import grid, loop, modes


@pytest.fixture(scope="module")
def all_modes():
    return modes.load_all()


def test_r1_and_c1_by_hand(all_modes):
    r1, noise_limit = loop.choose_r1(all_modes.values())
    # narrowband-real binds the noise: 0.1256 V2 / 1e7 / 10**0.6 over 6 * 4kT(398 K) * 200 kHz
    assert noise_limit == pytest.approx(119.5e3, rel=2e-3)
    # the C1 floor of 0.2 pF at stage-1 scale 0.27 and 128 MHz allows 1/(0.27 x 128e6 x 0.2e-12)
    # = 144.7 kOhm, so the noise limit sets R1
    assert r1 == noise_limit

    q2m = loop.stage_one(all_modes["quadrature-2M"], r1)
    table = q2m.elements
    assert q2m.c1 == pytest.approx(1 / (0.27 * 128e6 * r1))
    assert q2m.load_farads == pytest.approx(q2m.c1 + loop.WIRING_F)
    # OTA1 drives stage 2, the other path's stage 1 and stage 3 through a2
    assert q2m.load_ohms == pytest.approx(1 / (1 / table.r2 + 1 / table.r_cross1 + 1 / table.r_ff2))
    assert math.isinf(table.r_ff_cross)

    nbr = loop.stage_one(all_modes["narrowband-real"], r1)
    assert math.isinf(nbr.elements.r_cross1)
    assert nbr.c1 == pytest.approx(1 / (0.068 * 64.8e6 * r1))


def test_r1_follows_the_c1_floor_when_noise_allows():
    # quadrature-2M alone at unit stage-1 scale: the floor is 1/(128e6 x 0.2e-12) = 39.06 kOhm
    fast = replace(modes.load_all()["quadrature-2M"], scales=(1.0, 1.0, 0.5))
    r1, noise_limit = loop.choose_r1([fast])
    assert r1 == pytest.approx(1 / (128e6 * loop.C1_MIN))
    assert r1 < noise_limit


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
