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
    assert q2m.scales == (0.27, 0.18, 0.31)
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


def test_band_edge_just_past_half_fs():
    data = table("narrowband-real.toml")
    data["bandwidth_hz"] = data["fs_hz"] / 2
    modes.parse(data, "case")
    data["bandwidth_hz"] = data["fs_hz"] / 2 * 1.001
    with pytest.raises(modes.ModeError, match="bandwidth_hz"):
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
    with pytest.raises(modes.ModeError, match="not TOML"):
        modes.load(path)
    with pytest.raises(modes.ModeError, match="file"):
        modes.load(tmp_path / "absent.toml")
