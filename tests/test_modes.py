import tomllib
from pathlib import Path

import pytest

from nisqal import modes

CASES = Path(__file__).parent / "cases"


def table(name="quadrature-2M.toml"):
    return tomllib.loads((modes.mode_dir() / name).read_text())


def test_both_mode_files_load():
    loaded = modes.load_all()
    assert set(loaded) == {"quadrature-2M", "narrowband-real"}
    q2m = loaded["quadrature-2M"]
    assert q2m.fs_hz == 128e6
    assert q2m.band_edges_hz == (0.0, 2e6)
    assert q2m.coefficients.a2 == complex(0.2275, 0.0)
    assert q2m.scales == (0.23, 0.15, 0.28)
    assert modes.load_all(modes.mode_dir() / "published")["quadrature-2M"].coefficients.a2 == complex(1.3958, 0.1786)
    nbr = loaded["narrowband-real"]
    assert nbr.quantizer_bits == 1 and not nbr.cross_coupling


@pytest.mark.parametrize("field", ["fs_hz", "band", "kit", "dac_delay", "coefficients"])
def test_missing_field_is_named(field):
    data = table()
    del data[field]
    with pytest.raises(modes.ModeError, match=field):
        modes.parse(data, "case")


def test_missing_coefficient_is_named():
    data = table()
    del data["coefficients"]["kc2"]
    with pytest.raises(modes.ModeError, match="coefficients.kc2"):
        modes.parse(data, "case")


def test_garbled_value_is_named():
    data = table()
    data["fs_hz"] = "fast"
    with pytest.raises(modes.ModeError, match="fs_hz"):
        modes.parse(data, "case")
    data = table()
    data["coefficients"]["a2"] = {"re": 1.3958, "imag": 0.1}
    with pytest.raises(modes.ModeError, match="coefficients.a2.imag"):
        modes.parse(data, "case")


def test_kit_not_on_this_machine():
    data = table()
    data["kit"] = "nokit"
    with pytest.raises(modes.ModeError, match="kit"):
        modes.parse(data, "case")


PAST = [
    ("real_half_fs_past", {"bandwidth_hz", "fs_hz"}, "bandwidth_hz = 3.241e+07, fs_hz = 6.48e+07: a real band must lie below fs/2"),
    ("real_oversampling_past", {"bandwidth_hz", "fs_hz"}, "fs / (2 bandwidth) = 15.9992 is below 16"),
    ("real_centre_past", {"centre_hz"}, "centre_hz = 1: a real band is centred at 0"),
    ("real_cross_past", {"cross_coupling"}, "cross_coupling = true: a real band has no cross coupling"),
    ("delay_late_past", {"dac_delay"}, "dac_delay = 1: the DAC delay must lie in [0, 1) periods"),
    ("delay_early_past", {"dac_delay"}, "dac_delay = -0.001: the DAC delay"),
    ("complex_half_fs_past", {"centre_hz", "bandwidth_hz", "fs_hz"}, "must lie inside +-fs/2 = 6.4e+07 Hz"),
    ("complex_oversampling_past", {"bandwidth_hz", "fs_hz"}, "fs / bandwidth = 15.9998 is below 16"),
    ("zeros_above_past", {"centre_hz", "bandwidth_hz", "coefficients.kc1", "coefficients.kc2"},
     "the zeros lie above DC, but the band reaches down to -1000 Hz"),
    ("zeros_below_past", {"centre_hz", "bandwidth_hz", "coefficients.kc1", "coefficients.kc2"},
     "the zeros lie below DC, but the band reaches up to 1000 Hz"),
    ("zeros_both_sides", {"coefficients.kc1", "coefficients.kc2"}, "kc1 = -0.04682, coefficients.kc2 = 0.08719"),
]

INSIDE = ["real_oversampling_inside", "real_centre_inside", "real_cross_inside", "delay_late_inside",
          "delay_early_inside", "complex_half_fs_inside", "complex_oversampling_inside", "zeros_above_inside",
          "zeros_below_inside"]


@pytest.mark.parametrize("case, fields, text", PAST, ids=[case for case, _, _ in PAST])
def test_cross_field_rule_just_past_its_bound(case, fields, text):
    with pytest.raises(modes.ModeConflict) as error:
        modes.load(CASES / f"mode_{case}.toml")
    assert fields <= set(error.value.fields)
    assert text in str(error.value)


@pytest.mark.parametrize("case", INSIDE)
def test_cross_field_rule_just_inside_its_bound_loads(case):
    modes.load(CASES / f"mode_{case}.toml")


def test_real_band_just_inside_half_fs_fails_only_on_oversampling():
    with pytest.raises(modes.ModeConflict) as error:
        modes.load(CASES / "mode_real_half_fs_inside.toml")
    assert len(error.value.problems) == 1
    assert "oversampling" in str(error.value) and "fs/2" not in str(error.value)


def test_every_broken_rule_is_reported_at_once():
    with pytest.raises(modes.ModeConflict) as error:
        modes.load(CASES / "mode_real_many_past.toml")
    text = str(error.value)
    for rule in ("below fs/2", "centred at 0", "no cross coupling", "oversampling ratio", "DAC delay"):
        assert rule in text
    assert set(error.value.fields) == {"bandwidth_hz", "fs_hz", "centre_hz", "cross_coupling", "dac_delay"}


def test_oversampling_bound_is_inclusive():
    data = table()
    data["bandwidth_hz"] = 8e6
    data["centre_hz"] = 4e6
    modes.parse(data, "case")


def test_complex_band_past_half_fs_names_centre():
    data = table()
    data["centre_hz"] = data["fs_hz"] / 2
    with pytest.raises(modes.ModeError, match="centre_hz"):
        modes.parse(data, "case")


def test_cross_terms_without_cross_coupling():
    data = table()
    data["cross_coupling"] = False
    with pytest.raises(modes.ModeError, match="cross_coupling"):
        modes.parse(data, "case")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "broken.toml"
    path.write_text((CASES / "garbled_mode.toml").read_text())
    with pytest.raises(modes.ModeError, match="not TOML.*at line 3.*'fs_hz = 128e6 MHz'"):
        modes.load(path)
    with pytest.raises(modes.ModeError, match="file"):
        modes.load(tmp_path / "absent.toml")
