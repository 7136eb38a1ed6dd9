import math
import re

import numpy as np
import pytest

from nisqal import loop, modes, plots


def hertz(text):
    value, unit = text.split()
    return float(value) * {"kHz": 1e3, "MHz": 1e6}[unit]


def decibels(text):
    value, unit = text.split()
    assert unit == "dB"
    return float(value)


def test_ntf_command_prints_the_live_sets_against_loop_py(capsys):
    assert plots.main(["ntf"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert re.split(r"\s{2,}", lines[0]) == ["loop", "RC", "frequency", "behavioural", "loop.ntf_response"]
    rows = [re.split(r"\s{2,}", line) for line in lines[1:]]
    assert [(row[0], row[1], row[2]) for row in rows] == [
        ("quadrature-2M, own set", "1.0", "500 kHz"),
        ("quadrature-2M, own set", "1.0", "20 MHz"),
        ("real 3-bit Butterworth, gain 1.5", "1.0", "102.8 kHz"),
        ("real 3-bit Butterworth, gain 1.5", "1.0", "9.998 MHz"),
    ]

    live = modes.load_all()
    q2m, nbr = live["quadrature-2M"], live["narrowband-real"]
    textbook = loop.ct_coefficients(loop.butterworth_ntf(3, 1.5))
    sets = [(q2m.coefficients, q2m.fs_hz)] * 2 + [(textbook, nbr.fs_hz)] * 2
    for row, (coefficients, fs_hz) in zip(rows, sets):
        # the printed frequency is rounded to four digits, which moves the in-band points by
        # under 0.01 dB
        expected = 20 * math.log10(abs(loop.ntf_response(coefficients, hertz(row[2]) / fs_hz)[0]))
        assert decibels(row[4]) == pytest.approx(expected, abs=0.02), row
        assert decibels(row[3]) == pytest.approx(decibels(row[4]), abs=1.0), row
    assert decibels(rows[0][4]) < -50 and decibels(rows[1][4]) > 0


def test_figures_stay_the_default(monkeypatch, tmp_path):
    written = []
    monkeypatch.setattr(plots, "FIGURES", tmp_path / "figures")
    monkeypatch.setattr(plots, "ntf_figure", lambda path: written.append(path.name))
    monkeypatch.setattr(plots, "spectrum_figure", lambda path: written.append(path.name))
    monkeypatch.setattr(plots, "sndr_figure", lambda path, workers: written.append((path.name, workers)))
    assert plots.main(["--workers", "3"]) == 0
    assert written == ["ntf.png", "spectrum_q2m.png", ("sndr_rc.png", 3)]
    assert plots.main(["figures"]) == 0
    assert written[-1] == ("sndr_rc.png", 1)


@pytest.mark.parametrize("arguments", [["bogus"], ["ntf", "extra"], ["--workers", "0"], ["--workers", "two"]])
def test_garbled_arguments_fail(arguments, monkeypatch):
    monkeypatch.setattr(plots, "ntf_points", lambda: pytest.fail("ran despite garbled arguments"))
    with pytest.raises(SystemExit) as stopped:
        plots.main(arguments)
    assert stopped.value.code == 2


def test_ntf_table_columns_line_up():
    points = [plots.NtfPoint("a", 1.0, 0.5e6, -62.157, -62.241),
              plots.NtfPoint("longer name", 1.3, 9.998e6, 3.5, np.float64(3.51))]
    lines = plots.ntf_table(points).splitlines()
    assert lines[1] == "a            1.0  500 kHz    -62.16 dB    -62.24 dB"
    assert lines[2] == "longer name  1.3  9.998 MHz  3.50 dB      3.51 dB"
    assert lines[0].index("RC") == lines[1].index("1.0")
