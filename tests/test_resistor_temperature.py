import pytest

from nisqal import grid, modes, predict, spice

WIDTH = 5.73
LENGTH = 80.0
CURRENT = 10e-6
TEMPERATURES = {"cold": -40.0, "room": 27.0, "hot": 125.0}


def deck():
    library = modes.kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    lines = ["res_xhigh_po against temperature", f".lib {library} tt",
             f"iforce 0 a dc {CURRENT:g}", f"xr a 0 0 sky130_fd_pr__res_xhigh_po_5p73 l={LENGTH:g}", ".control"]
    # each op opens a plot of its own, so each value is printed before the next op
    for name, temp in TEMPERATURES.items():
        lines += [f"option temp={temp:g}", "op", f"let r_{name} = v(a) / {CURRENT:g}", f"print r_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ngspice_ohms(run_dir):
    log = spice.run(deck(), run_dir, 600)
    values = predict.ngspice_values(log, [f"r_{name}" for name in TEMPERATURES])
    return {name: values[f"r_{name}"] for name in TEMPERATURES}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return ngspice_ohms(tmp_path_factory.mktemp("resistor"))


def test_ngspice_drops_the_temperature_coefficient(measured):
    # ngspice reads 28.230, 28.231 and 28.222 kOhm at -40, 27 and 125 C, 0.03 % apart,
    # because the kit writes the body as an expression of its own voltage
    assert max(measured.values()) / min(measured.values()) - 1 < 0.005
    assert min(measured.values()) > 0


def test_the_model_card_coefficient_moves_the_resistor(measured):
    # with the card's tc1 and tc2 the same body is 33.08, 28.09 and 22.02 kOhm at -40, 27 and 125 C
    cold = grid.xhigh_po_ohms(WIDTH, LENGTH, temp=-40.0)
    hot = grid.xhigh_po_ohms(WIDTH, LENGTH, temp=125.0)
    assert cold / hot - 1 > 0.20
    # without the coefficient grid.py reads what ngspice reads, 28.231 kOhm
    assert grid.xhigh_po_ohms(WIDTH, LENGTH, with_tc=False) == pytest.approx(measured["room"], rel=0.005)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        ngspice_ohms(tmp_path / "run")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        ngspice_ohms(tmp_path / "run")
