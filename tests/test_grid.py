import re
import subprocess

import pytest

from nisqal import grid
from nisqal.modes import kit_path


def test_grid_size_and_typical_point():
    points = grid.points()
    assert len(points) == 5 * 3 * 3 * 3 * 3
    assert grid.TYPICAL in points
    assert len(set(points)) == len(points)


def test_rc_range_with_and_without_the_temperature_coefficient():
    with_tc = [grid.rc_factor(p) for p in grid.points()]
    without = [grid.rc_factor(p, with_tc=False) for p in grid.points()]
    assert min(with_tc) == pytest.approx(0.59, abs=0.02)
    assert max(with_tc) == pytest.approx(1.5, abs=0.06)
    assert 0.72 < min(without) < 0.78 and 1.25 < max(without) < 1.32


def test_resistor_temperature_coefficient_sense():
    cold = grid.xhigh_po_ohms(1.41, 20.0, temp=-40.0)
    hot = grid.xhigh_po_ohms(1.41, 20.0, temp=125.0)
    assert cold > grid.xhigh_po_ohms(1.41, 20.0) > hot
    assert grid.xhigh_po_ohms(1.41, 20.0, "high") > grid.xhigh_po_ohms(1.41, 20.0, "low")
    assert grid.mim_farads(10, 10, "high") > grid.mim_farads(10, 10, "low")


def test_resistor_and_capacitor_against_ngspice(tmp_path):
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = tmp_path / "rc.sp"
    deck.write_text(f"""rc against the model card
.lib {library} tt
.temp 27
v1 a 0 dc 1 ac 1
xr a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=20
v2 b 0 dc 0 ac 1
xc b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.control
op
let r_ohms = 1 / abs(i(v1))
print r_ohms
ac lin 1 1e6 1e6
let c_farads = abs(i(v2)) / (2 * pi * 1e6)
print c_farads
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    values = dict(re.findall(r"^(r_ohms|c_farads) = ([-0-9.e+]+)", run.stdout, re.M))
    assert set(values) == {"r_ohms", "c_farads"}, run.stdout
    assert float(values["r_ohms"]) == pytest.approx(grid.xhigh_po_ohms(1.41, 20.0, with_tc=False), rel=0.02)
    assert float(values["c_farads"]) == pytest.approx(grid.mim_farads(10, 10), rel=0.02)


def test_missing_model_card_fails(monkeypatch, tmp_path):
    grid.xhigh_po_card.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "sky130A").mkdir()
    with pytest.raises(OSError):
        grid.xhigh_po_card()
    grid.xhigh_po_card.cache_clear()


def test_garbled_model_card_fails(monkeypatch, tmp_path):
    continuous = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    source = kit_path("sky130") / "libs.tech" / "combined" / "continuous"
    for name in ("parameters_res_low.spice", "parameters_res_nom.spice", "parameters_res_high.spice"):
        (continuous / name).write_text((source / name).read_text())
    text = (source / "models_resistors.spice").read_text().replace("tc2 = 2.7e-6 tnom = 25", "tc2 = x tnom = 25")
    (continuous / "models_resistors.spice").write_text(text)
    grid.xhigh_po_card.cache_clear()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="temperature coefficients"):
        grid.xhigh_po_card()
    grid.xhigh_po_card.cache_clear()
