import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from nisqal import behave, grid, loop, modes, predict
from nisqal.size import ota_telescopic as ota

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def q2m():
    return modes.load_all()["quadrature-2M"]


@pytest.fixture(scope="module")
def designs():
    healthy = ota.Design(predict.chosen_candidate(), predict.ota1_loads())
    return healthy, predict.scaled_tail(healthy)


# ngspice output

def test_values_are_read_from_a_log():
    values = predict.ngspice_values((CASES / "predict_log_good.txt").read_text(),
                                    ("switch_ohms", "gain_db", "bandwidth_hz"))
    assert values == {"switch_ohms": 30585.31, "gain_db": -6.463445, "bandwidth_hz": 145786700.0}


@pytest.mark.parametrize("case", ["missing", "repeated", "nan", "garbled", "error"])
def test_a_garbled_log_fails(case):
    with pytest.raises(predict.PredictError):
        predict.ngspice_values((CASES / f"predict_log_{case}.txt").read_text(), ("switch_ohms", "gain_db"))


def test_an_empty_log_fails():
    with pytest.raises(predict.PredictError):
        predict.ngspice_values("", ("switch_ohms",))


def test_missing_ngspice_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert predict.main(["v7", "--out", str(tmp_path / "run")]) == 1
    assert "not installed" in capsys.readouterr().err


# kit sections

def test_corner_library_takes_the_levels_of_the_point():
    lines = predict.corner_library("ss", "low", "low")
    text = "\n".join(lines)
    for name in ("parameters_fet_ss", "parameters_res_low", "parameters_cap_low", "models_fet",
                 "res_low__cap_low.spice"):
        assert name in text
    assert "corners/" not in text and "_nom" not in text and "typical" not in text
    assert all(Path(line.split()[1]).is_file() for line in lines if line.startswith(".include"))


def test_corner_library_keeps_every_model_include_of_the_kit():
    kit = predict.combined_library().read_text()
    section = kit[kit.index(".lib tt\n"):kit.index(".endl tt")]
    wanted = {line.split()[1].strip('"') for line in section.splitlines()
              if line.startswith(".include") and "corners/" not in line}
    taken = {str(Path(line.split()[1]).relative_to(predict.combined_library().parent))
             for line in predict.corner_library("tt") if line.startswith(".include")}
    assert taken == wanted


@pytest.mark.parametrize("arguments", [("xx",), ("tt", "lowest"), ("tt", "nominal", "medium")])
def test_corner_library_refuses_an_unknown_corner(arguments):
    with pytest.raises(predict.PredictError):
        predict.corner_library(*arguments)


def test_corner_library_without_the_kit_fails(tmp_path):
    with pytest.raises(predict.PredictError):
        predict.corner_library("tt", library=tmp_path / "sky130.lib.spice")


# verdicts

@pytest.mark.parametrize("bands, verdict", [
    ([(50.0, 59.99)], "caught"),
    ([(50.0, 60.0)], "uncertain"),
    ([(60.0, 70.0)], "missed"),
    ([(59.99, 70.0)], "uncertain"),
    ([(70.0, 80.0), (50.0, 59.0)], "caught"),
    ([(50.0, 59.0), (70.0, 80.0)], "caught"),
    ([(70.0, 80.0), (59.0, 65.0)], "uncertain"),
    ([(59.0, 65.0), (70.0, 80.0)], "uncertain"),
    ([(61.0, 65.0), (70.0, 80.0)], "missed"),
])
def test_fault_verdict(bands, verdict):
    assert predict.fault_verdict(bands, 60.0) == verdict


@pytest.mark.parametrize("bands", [[], [(math.nan, 70.0)], [(70.0, 60.0)], [("low", 70.0)], [(60.0,)]])
def test_fault_verdict_refuses_garbled_figures(bands):
    with pytest.raises(predict.PredictError):
        predict.fault_verdict(bands, 60.0)


# R9: the sizing and the quartered tail

def test_candidate_of_the_committed_sizing():
    candidate = predict.chosen_candidate()
    assert (candidate.tail_units, candidate.input_units, candidate.load_units, candidate.shunt_references) == (47, 96, 154, 14)
    assert candidate.compensation_farads == pytest.approx(0.2e-12)


def test_candidate_of_a_hand_written_report():
    candidate = predict.chosen_candidate(CASES / "predict_sizing_good.rst")
    assert candidate == ota.Candidate(9, 0.5, 32, 0.15, 8, 0.25, 16, 1.0, 16, 0.2, 0.25, 1, 0, 0.0)
    assert isinstance(candidate.tail_units, int)


@pytest.mark.parametrize("case", ["missing", "fractional", "duplicate", "unknown", "word", "short_row", "negative",
                                  "no_table", "absent"])
def test_a_garbled_sizing_report_fails(case):
    with pytest.raises(predict.PredictError):
        predict.chosen_candidate(CASES / f"predict_sizing_{case}.rst")


def test_the_fault_scales_the_tail_alone(designs):
    healthy, faulty = designs
    assert faulty.candidate == replace(healthy.candidate, tail_units=11.75)
    assert faulty.sizes() == replace(healthy.sizes(), tail=replace(healthy.sizes().tail, units=47))
    assert healthy.candidate.tail_units == 47
    # (11.75 x 20 uA - 20 uA) / 2
    assert faulty.half_current == pytest.approx(107.5e-6)
    for fraction in (0.0, -0.25):
        with pytest.raises(predict.PredictError):
            predict.scaled_tail(healthy, fraction)


def test_sizer_figures_of_the_fault(designs):
    corners = predict.locked_corners()
    assert [name for name, _ in corners] == ["tt", "slow_hot", "fast_cold"]
    healthy, faulty = (predict.ota1_figures(design, corners) for design in designs)
    for name, _ in corners:
        assert healthy[name].gain_db - faulty[name].gain_db == pytest.approx(6.5, abs=1.0)
        assert healthy[name].unity_gain_hz / faulty[name].unity_gain_hz == pytest.approx(3.74, abs=0.3)
        # the sizer's own common-mode error says that the loads cannot carry the tail's current
        assert healthy[name].cm_error_v < ota.CM_ERROR < 1.0 < faulty[name].cm_error_v
    assert healthy["tt"].gain_db == pytest.approx(48.43, abs=0.01)
    assert faulty["slow_hot"].gain_db == pytest.approx(40.35, abs=0.01)


def test_sizer_figures_without_tables_fail(designs, tmp_path):
    with pytest.raises(predict.PredictError):
        predict.ota1_figures(designs[0], predict.locked_corners(), ota.Tables(str(tmp_path)))


def test_locked_corners_of_a_garbled_file_fail():
    with pytest.raises(predict.PredictError):
        predict.locked_corners(CASES / "predict_sizing_good.rst")


def test_tail_netlist_changes_the_tail_line_only():
    text = (CASES / "predict_ota1_tail.spice").read_text()
    faulty = predict.tail_netlist(text)
    changed = [(a, b) for a, b in zip(text.splitlines(), faulty.splitlines()) if a != b]
    assert changed == [("XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=56 mult=56",
                        "XMtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=14 mult=14")]
    assert "m=14 mult=14" in predict.tail_netlist(predict.OTA1_NETLIST.read_text())


@pytest.mark.parametrize("case", ["no_tail", "two_tails", "unequal_mult", "odd_tail", "bare_tail"])
def test_a_garbled_netlist_fails(case):
    with pytest.raises(predict.PredictError):
        predict.tail_netlist((CASES / f"predict_ota1_{case}.spice").read_text())


def test_ngspice_sees_the_outputs_rail_with_the_tail_quartered(tmp_path):
    name, point = predict.locked_corners()[0]
    load = predict.ota1_loads()[predict.MODE]
    text = predict.OTA1_NETLIST.read_text()
    healthy = predict.ota1_ngspice(text, [(name, point)], load, tmp_path / "healthy")[name]
    faulty = predict.ota1_ngspice(predict.tail_netlist(text), [(name, point)], load, tmp_path / "faulty")[name]
    # the healthy cell reads as the ota1 rows of doc/ota1.rst, 47.1 to 48.9 dB
    assert 47.1 <= healthy.gain_db <= 48.9
    assert abs(healthy.output_cm_v - ota.VCM) < 0.03
    # a 107.5 uA half current against loads that the CMFB shunt alone holds well above it
    assert faulty.output_cm_v > point.vdd - 0.05
    assert faulty.gain_db < 0


def test_the_railed_ota_in_the_loop_at_fast_cold(q2m, tmp_path):
    # 20 records for the band here, 200 in python -m nisqal.predict (band 63.7 to 84.3 dB there)
    name, point = predict.locked_corners()[2]
    assert name == "fast_cold"
    text = predict.tail_netlist(predict.OTA1_NETLIST.read_text())
    amplifier = predict.ota1_ngspice(text, [(name, point)], predict.ota1_loads()[predict.MODE], tmp_path)[name]
    assert amplifier.gain_db == pytest.approx(-4.63, abs=0.05)
    model = predict.mode_model(q2m, grid.rc_factor(point, with_tc=False))
    figures = predict.sndr_figures(predict.with_stage_one(model, 10 ** (amplifier.gain_db / 20),
                                                          amplifier.unity_gain_hz), q2m, records=20)
    assert figures.long_db == pytest.approx(72.6, abs=0.1)
    assert figures.band.low > predict.SNDR_ROW_DB
    assert predict.fault_verdict([(figures.band.low, figures.band.high)], predict.SNDR_ROW_DB) == "missed"


def test_stage_one_alone_takes_the_ota_figures(q2m):
    model = predict.mode_model(q2m)
    changed = predict.with_stage_one(model, 50.0, 1e8)
    for before, after in zip(model.paths, changed.paths):
        assert after.stages[0] == replace(before.stages[0], gain=50.0, unity_gain_hz=1e8)
        assert after.stages[1:] == before.stages[1:]


def test_stage_one_leaks_as_by_hand(q2m):
    gain = 10.0
    model = predict.with_stage_one(predict.mode_model(q2m), gain, math.inf)
    silent = tuple(replace(p, dac1=(0.0,) * 7, dac3=(0.0,) * 7, direct=(0.0,) * 7) for p in model.paths)
    model = replace(model, paths=silent)
    initial = np.zeros((1, behave.state_size(model)))
    initial[0, 0] = 1e-3

    def rest(t):
        return np.zeros((len(np.atleast_1d(t)), 2))

    run = behave.simulate(model, rest, 41, initial=initial)
    magnitude = np.abs(run.states[0, :, 0, 0] + 1j * run.states[0, :, 1, 0])
    assert magnitude[40] / magnitude[0] == pytest.approx(math.exp(-40 * predict.leak_per_period(q2m, gain)), rel=1e-6)
    with pytest.raises(predict.PredictError):
        predict.leak_per_period(q2m, 0.0)


def test_finite_gain_against_the_leaky_integrator_estimate(q2m):
    # 16,384 periods, since the in-band noise of a short record spreads by more than the rise
    gain = 10.0
    estimate = predict.leaky_noise_rise_db(q2m, predict.leak_per_period(q2m, gain))
    form = behave.SHORT_FORMS[q2m.name]
    figures = []
    for model in (predict.mode_model(q2m), predict.with_stage_one(predict.mode_model(q2m), gain, math.inf)):
        run = behave.sndr_run(model, q2m, form, record_length=predict.LONG_RECORD)
        figures.append(behave.sndr_of_records(run, q2m, form, record_length=predict.LONG_RECORD)[0])
    # 5.3 dB by hand against 4.9 dB in the loop
    assert estimate == pytest.approx(figures[0] - figures[1], abs=2.0)
    assert estimate > 3.0


def test_no_leak_no_rise(q2m):
    assert predict.leaky_noise_rise_db(q2m, 0.0) == pytest.approx(0.0, abs=1e-9)


# R8: the open cross resistor

def test_cross_open_takes_one_path(q2m):
    model = predict.mode_model(q2m)
    opened = predict.cross_open(model, 0)
    assert math.isinf(opened.paths[0].r_cross1)
    assert opened.paths[1] == model.paths[1]
    assert replace(opened.paths[0], r_cross1=model.paths[0].r_cross1) == model.paths[0]


def test_real_loop_holds_the_complex_poles(q2m):
    a, _, _ = predict.real_loop(q2m.coefficients)
    complex_a, _, _ = loop._feed_forward(q2m.coefficients, 1.0)
    poles = np.linalg.eigvals(complex_a)
    expected = np.sort_complex(np.concatenate([poles, poles.conj()]))
    assert np.sort_complex(np.linalg.eigvals(a)) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("rc_factor", [1.0, 1.28])
def test_symmetric_linear_loop_is_the_stf_of_loop_py(q2m, rc_factor):
    frequencies = np.array([1, 4, 7, -3]) / 512
    tones, images = predict.linear_tone_and_image(q2m.coefficients, frequencies, rc_factor)
    expected = loop.stf_response(q2m.coefficients, frequencies, rc_factor)
    assert tones == pytest.approx(expected, rel=1e-9)
    assert np.max(np.abs(images)) < 1e-12


def test_open_cross_resistor_against_the_linear_loop(q2m):
    # bin 1 of a 512-period record as 16 of 8,192, where the image stands well clear of the
    # loop's own spurs; at bins 4 and 7 these sit 57 to 70 dB below the tones over the RC
    # range, do not fall with a longer record, and move the image by up to 3 dB
    model = predict.cross_open(predict.mode_model(q2m), 0)
    run = predict.image_ratios(model, q2m, record=8192, bins=(16,))
    linear = predict.linear_image_ratios(q2m.coefficients, [1 / 512], cross1=(0.0, 1.0))
    assert run[0] == pytest.approx(linear[0], abs=1.0)
    assert 60 < linear[0] < 66


def test_open_cross_resistor_short_record(q2m):
    ratios = predict.image_ratios(predict.cross_open(predict.mode_model(q2m), 0), q2m)
    assert ratios == pytest.approx((64.13, 60.21, 74.42), abs=0.01)
    assert min(ratios) > predict.IMAGE_ROW_DB


# V7: the clear switch

def test_report_runs_for_the_cheap_parts(capsys, tmp_path):
    assert predict.main(["v7", "--out", str(tmp_path)]) == 0
    assert "ss -40 C 1.62 V: 30.6 kOhm" in capsys.readouterr().out


def test_report_fails_without_the_kit(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert predict.main(["v7", "--out", str(tmp_path)]) == 1
    assert "predict:" in capsys.readouterr().err
