import dataclasses
import re
from pathlib import Path

import pytest

from nisqal import grid, loop, modes, noise, spice

CASES = Path(__file__).parent / "cases" / "noise"
ROOM = 27.0


@pytest.fixture(scope="module")
def all_modes():
    return modes.load_all()


@pytest.fixture(scope="module")
def r1(all_modes):
    return loop.choose_r1(list(all_modes.values()))[0]


def header(path, temp=ROOM):
    library = modes.kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f".lib {library} tt\n.temp {temp:g}\n.param vdd=1.8\n")
    return path


def hand_deck(element, runs, library=None):
    """One element between a virtual ground held at 1 V and vss, its current as a voltage of 1 V per A."""
    lines = ["hand calculation of a resistor's noise", f'.include "{library}"' if library else f".temp {ROOM:g}",
             "vip ip 0 dc 1.0 ac 1", *element.splitlines(), "hi noise_i 0 vip 1",
             ".control", *noise.analysis_lines(runs, "vip"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def hand_bodies(run_dir, element, all_modes, r1, library=None):
    bands = {noise.short_name(mode): loop.noise_band(mode) for mode in all_modes.values()}
    runs = [(f"hand_{short}", "noise_i", frequencies) for short, frequencies in bands.items()]
    found = noise.simulate(hand_deck(element, runs, library), run_dir, [name for name, _, _ in runs], ROOM)
    return {short: noise.bodies(found[f"hand_{short}"], r1, ROOM, frequencies) for short, frequencies in bands.items()}


# bands

def test_bands_start_at_one_percent_of_the_bandwidth(all_modes):
    assert loop.noise_band(all_modes["narrowband-real"]) == pytest.approx((2e3, 200e3))
    assert loop.noise_band(all_modes["quadrature-2M"]) == pytest.approx((20e3, 2e6))


def test_a_band_below_dc_counts_over_its_mirror(all_modes):
    below = dataclasses.replace(all_modes["quadrature-2M"], centre_hz=-3e6)
    assert loop.noise_band(below) == pytest.approx((2e6, 4e6))


def test_a_band_across_dc_counts_from_one_percent_up_to_its_farther_edge(all_modes):
    across = dataclasses.replace(all_modes["quadrature-2M"], centre_hz=0.5e6)
    assert loop.noise_band(across) == pytest.approx((20e3, 1.5e6))


# hand calculation

def test_a_linear_r1_reads_one_body(tmp_path, all_modes, r1):
    found = hand_bodies(tmp_path, f"rone ip 0 {r1:.9g}", all_modes, r1)
    assert found == pytest.approx({"nbr": 1.0, "q2m": 1.0}, rel=0.01)


def test_a_kit_r1_reads_no_noise_until_it_is_substituted(tmp_path, all_modes, r1):
    width, length = loop.r1_width(r1)
    element = f"xone ip 0 0 sky130_fd_pr__res_xhigh_po_{str(width).replace('.', 'p')} l={length:g}"
    library = header(tmp_path / "header.spice")
    plain = hand_bodies(tmp_path / "plain", element, all_modes, r1, library)
    # only the two heads make noise in ngspice, about 0.15 % of the body's
    assert max(plain.values()) < 0.01
    substituted = hand_bodies(tmp_path / "substituted", noise.substitute(element, "nominal", ROOM), all_modes, r1,
                              library)
    # the body is R1 at 27 C on the model card, so its substitute reads one body
    assert substituted == pytest.approx({"nbr": 1.0, "q2m": 1.0}, rel=0.1)


# the sense of the VCCS

def divider_middle(run_dir, cells):
    library = header(run_dir / "header.spice")
    (run_dir / "cells.spice").write_text(cells)
    deck = "\n".join(["divider", f'.include "{library}"', f'.include "{run_dir / "cells.spice"}"',
                      "vtop top 0 1.0", "xdivider top middle 0 divider",
                      ".control", "op", "let middle = v(middle)", "print middle", ".endc", ".end"]) + "\n"
    return spice.printed_values(spice.run(deck, run_dir, 600), ["middle"])["middle"]


def test_the_substitute_leaves_the_operating_point(tmp_path):
    text = (CASES / "divider.spice").read_text()
    substituted = noise.substitute(text, "nominal", ROOM)
    plain = divider_middle(tmp_path / "plain", text)
    assert divider_middle(tmp_path / "substituted", substituted) == pytest.approx(plain, rel=1e-6)
    # without the VCCS the linear resistors load the divider, so the test can tell
    unbalanced = "\n".join(line for line in substituted.splitlines() if not line.startswith("gnoise_"))
    assert divider_middle(tmp_path / "unbalanced", unbalanced) != pytest.approx(plain, rel=1e-3)


# substitution

def test_each_kit_resistor_gets_its_resistor_and_vccs():
    text = (CASES / "kit_resistors.spice").read_text()
    assert noise.kit_resistors(text) == [noise.KitResistor("X0", "top", "mid", 5.73, 40.0, 1),
                                         noise.KitResistor("X1", "mid", "bottom", 0.35, 12.5, 2)]
    lines = noise.substitute(text, "high", 125.0).splitlines()
    ohms = grid.xhigh_po_ohms(0.35, 12.5, "high", 125.0, with_tc=False) / 2
    resistor, vccs = lines[lines.index("+ l=12.5 M=2") + 1:][:2]
    assert resistor.split()[:3] == ["rnoise_X1", "mid", "bottom"]
    assert float(resistor.split()[3]) == pytest.approx(ohms, rel=1e-9)
    assert vccs.split()[:5] == ["gnoise_X1", "mid", "bottom", "mid", "bottom"]
    assert float(vccs.split()[5]) == pytest.approx(-1 / ohms, rel=1e-9)
    assert [line for line in lines if not re.match(r"[rg]noise_", line)] == text.splitlines()
    assert lines.index(".ends pair") > lines.index(vccs)


def test_linear_stand_ins_take_the_place_of_the_kit_resistors():
    text = (CASES / "kit_resistors.spice").read_text()
    lines = noise.linear(text, "nominal", ROOM).splitlines()
    assert not any("res_xhigh_po" in line or line.startswith("+") for line in lines)
    stand_in = next(line for line in lines if line.startswith("rlinear_X1 "))
    assert float(stand_in.split()[3]) == pytest.approx(grid.xhigh_po_ohms(0.35, 12.5, "nominal", ROOM, with_tc=False) / 2, rel=1e-9)


def test_a_netlist_without_kit_resistors_passes_unchanged():
    text = (CASES / "no_kit_resistor.spice").read_text()
    assert noise.substitute(text, "nominal", ROOM) == text
    assert noise.linear(text, "nominal", ROOM) == text


@pytest.mark.parametrize("case", ["garbled_length", "missing_length", "missing_node", "fractional_multiplier",
                                  "other_kit_resistor", "taken_name"])
def test_a_resistor_that_cant_be_read_fails(case):
    with pytest.raises(noise.NoiseError):
        noise.substitute((CASES / f"{case}.spice").read_text(), "nominal", ROOM)


# reading the totals

def test_a_deck_without_its_noise_plot_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.simulate((CASES / "no_noise_plot.sp").read_text(), tmp_path, ["balanced_i_nbr"], ROOM)


def test_an_aborted_analysis_after_a_good_one_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.simulate((CASES / "second_noise_aborted.sp").read_text(), tmp_path,
                       ["balanced_i_nbr", "balanced_i_q2m"], ROOM)


@pytest.mark.parametrize("case", ["other_temperature", "nan_total", "negative_total"])
def test_a_total_that_cant_be_used_fails(case):
    with pytest.raises(noise.NoiseError):
        noise.totals((CASES / f"{case}.txt").read_text(), ["balanced_i_nbr"], ROOM)


# the largest figure

def test_the_largest_figure_in_either_order():
    assert noise.largest({"balanced_i_nbr": 2.0, "one_side_i_nbr": 3.0}) == ("one_side_i_nbr", 3.0)
    assert noise.largest({"balanced_i_nbr": 3.0, "one_side_i_nbr": 2.0}) == ("balanced_i_nbr", 3.0)


def test_no_figures_or_one_not_a_number_fails():
    with pytest.raises(noise.NoiseError):
        noise.largest({})
    with pytest.raises(noise.NoiseError):
        noise.largest({"balanced_i_nbr": 2.0, "one_side_i_nbr": float("nan")})


# the command

def set_environment(monkeypatch, tmp_path, netlist, temp=ROOM):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path / "header.spice", temp)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", f"{ROOM:g}")
    monkeypatch.setenv("SIGNOFF_RES", "typ")


def test_the_command_prints_each_figure_and_the_largest(tmp_path, monkeypatch, capsys):
    set_environment(monkeypatch, tmp_path, CASES / "fake_dac1.spice")
    assert noise.main(["dac1"]) == 0
    names = [f"{code}_{path}_{band}" for code in noise.DAC1_CODES for path in "iq" for band in ("nbr", "q2m")]
    printed = spice.printed_values(capsys.readouterr().out, names + ["bodies", "linear_error_pct"])
    # a kit R1 from each of a path's two virtual grounds to vss
    assert [printed[name] for name in names] == pytest.approx([2.0] * len(names), rel=0.05)
    assert printed["bodies"] == max(printed[name] for name in names)
    assert printed["linear_error_pct"] < 1.0


def test_a_missing_netlist_fails_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    set_environment(monkeypatch, tmp_path, tmp_path / "absent.spice")
    assert noise.main(["dac1"]) == 1
    assert capsys.readouterr().out == ""


def test_a_header_at_another_temperature_fails(tmp_path, monkeypatch, capsys):
    set_environment(monkeypatch, tmp_path, CASES / "fake_dac1.spice", temp=125.0)
    assert noise.main(["dac1"]) == 1
    assert capsys.readouterr().out == ""


def test_a_missing_variable_fails(tmp_path, monkeypatch, capsys):
    set_environment(monkeypatch, tmp_path, CASES / "fake_dac1.spice")
    monkeypatch.delenv("SIGNOFF_RES")
    assert noise.main(["dac1"]) == 1
    assert capsys.readouterr().out == ""
