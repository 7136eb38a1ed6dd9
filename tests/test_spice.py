import pytest

from nisqal import spice


@pytest.mark.parametrize("text, value", [("4", 4.0), ("0.70643p", 0.70643e-12), ("1meg", 1e6), ("1.08966K", 1089.66),
                                         ("-2e-3", -2e-3), ("12.3f", 12.3e-15)])
def test_number(text, value):
    assert spice.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["12.3q", "1.5pF", "{2*n}", "", "p"])
def test_garbled_number_fails(text):
    with pytest.raises(ValueError, match="not a number"):
        spice.number(text)


def test_logical_lines():
    text = "title\n* comment\nxq a b\n+ w=1 $ inline\n\n; whole line\nr1 a b 1k ; note\n"
    assert spice.logical_lines(text) == ["title", "xq a b w=1", "r1 a b 1k"]


def test_continuation_with_nothing_before_fails():
    with pytest.raises(ValueError, match="nothing to continue"):
        spice.logical_lines("* comment\n+ w=1\n")


def test_printed_values_read_each_name_once():
    log = "gain_db = 4.4e+01\nnoise line\n  ugf_mhz = 393.9 extra\n"
    assert spice.printed_values(log, ("gain_db", "ugf_mhz")) == {"gain_db": 44.0, "ugf_mhz": 393.9}


@pytest.mark.parametrize("log, message", [
    ("gain_db = 1\ngain_db = 2\n", "more than once"),
    ("gain_db = nan\n", "gain_db is nan"),
    ("gain_db = 1\nError: measure failed\n", "reported"),
    ("gain_db = 1x\n", "no gain_db"),
    ("", "no gain_db"),
])
def test_printed_values_refuse_a_garbled_log(log, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.printed_values(log, ("gain_db",))
