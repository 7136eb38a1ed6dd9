import pytest

from nisqal import compare

FIGURES = {"gain_db": 44.0, "ugf_mhz": 390.0, "pm_deg": 70.0, "gain_nbr_db": 46.0, "ugf_nbr_mhz": 350.0,
           "pm_nbr_deg": 72.0, "cm_error_mv": 10.0}
LOG = """Circuit: ota1 open-loop bench
cm_error_mv = 1.084034e+01
a0q                 =  4.456384e+01
fuq                 =  3.939212e+08
gain_db = 4.456384e+01
ugf_mhz = 3.939212e+02
pm_deg = 7.093640e+01
gain_nbr_db = 4.649524e+01
ugf_nbr_mhz = 3.553477e+02
pm_nbr_deg = 7.278260e+01
cm_ring_pct = 0.000000e+00
"""


def test_log_figures():
    found = compare.figures(LOG, compare.TOLERANCES)
    assert found["gain_db"] == pytest.approx(44.56384)
    assert found["ugf_mhz"] == pytest.approx(393.9212)
    assert found["cm_error_mv"] == pytest.approx(10.84034)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("pm_deg = 7.093640e+01\n", ""), "no pm_deg"),
    (lambda text: text.replace("pm_deg = 7.093640e+01", "pm_deg = nan"), "pm_deg is nan"),
    (lambda text: text + "Error: measure fuq failed\n", "reported"),
    (lambda text: "", "no gain_db"),
])
def test_bad_log_fails(change, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.figures(change(LOG), compare.TOLERANCES)


def shifted(name, delta):
    figures = dict(FIGURES)
    figures[name] += delta
    return figures


@pytest.mark.parametrize("name, inside, outside", [
    ("gain_db", 0.099, 0.101),
    ("ugf_mhz", 3.89, 3.91),
    ("pm_deg", 0.49, 0.51),
    ("cm_error_mv", 0.99, 1.01),
])
def test_tolerance_in_both_orders(name, inside, outside):
    for first, second in ((FIGURES, shifted(name, inside)), (shifted(name, inside), FIGURES)):
        assert all(row[-1] for row in compare.compare(first, second))
    for first, second in ((FIGURES, shifted(name, outside)), (shifted(name, outside), FIGURES)):
        missed = [row[0] for row in compare.compare(first, second) if not row[-1]]
        assert missed == [name]


def test_relative_difference_of_zero_fails():
    with pytest.raises(compare.CompareError, match="zero"):
        compare.compare(shifted("ugf_mhz", -390.0), FIGURES)


def test_corner_deck_sets_the_corner(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\nvsupply vdd 0 {vdd}\n.end\n")
    text = compare.corner_deck(deck, tmp_path / "cell.spice", "ss", -40, 1.62)
    lines = text.splitlines()
    assert lines[0] == "title"
    assert lines[1].endswith("sky130.lib.spice ss")
    assert lines[2:4] == [".param vdd=1.62", ".temp -40"]
    assert lines[4] == f".include {tmp_path / 'cell.spice'}"
