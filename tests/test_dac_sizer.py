import math

import pytest

from nisqal.size import dac

R1 = 119563.54
GOOD = {"iu": 0.1, "unit_margin": 0.2, "cascode_margin": 0.2, "tau": 0.1e-9, "return_margin": 0.3}
POINTS = (dac.TYPICAL_POINT, "ss res-low 125C 1.62V")


def fake_figures(values_of):
    """A stand-in for the ngspice sweep: each design's quantities at two points, from values_of(candidate)."""
    def figures(designs, workers=1, run_root=None):
        table = {}
        for d, design in enumerate(designs):
            worst_point = values_of(design.candidate)
            table[d] = {q: [(POINTS[0], GOOD[q]), (POINTS[1], worst_point.get(q, GOOD[q]))] for q in dac.QUANTITIES}
        return table
    return figures


def sized(monkeypatch, sigmas, values_of):
    monkeypatch.setattr(dac, "unit_sigma", lambda unit, current, run_dir: sigmas[unit[1]])
    monkeypatch.setattr(dac, "figures", fake_figures(values_of))
    return dac.size(R1)


def test_a_unit_just_past_the_sigma_budget_is_passed_over(monkeypatch):
    # 0.77 % times 1.3 is 1.001 %, just past the 1 % budget; 0.76 % times 1.3 is 0.988 %
    result = sized(monkeypatch, {8.0: 0.77, 12.0: 0.76, 16.0: 0.5}, lambda c: {})
    assert result.met() and result.design.candidate.unit_length == 12.0
    assert result.sigma == 0.76


def test_headroom_just_past_its_limit_takes_the_next_candidate(monkeypatch):
    def values(candidate):
        return {"unit_margin": 0.0499} if candidate.cascode_bias_length == dac.CASCODE_BIAS_LENGTHS[0] else {
            "unit_margin": 0.0501}
    result = sized(monkeypatch, {8.0: 0.5, 12.0: 0.5, 16.0: 0.5}, values)
    assert result.met()
    assert result.design.candidate.cascode_bias_length == dac.CASCODE_BIAS_LENGTHS[1]
    assert result.tried == 1 + len(dac.SWITCH_WIDTHS)


def test_settling_just_past_a_quarter_period_is_refused(monkeypatch):
    # seven time constants of 279.1 ps are 1.954 ns, past the 1.953 ns of a quarter period at 128 MHz
    limit = 1 / (4 * dac.FASTEST_FS) / dac.SETTLING_TAUS

    def values(candidate):
        return {"tau": limit * 1.0005} if candidate.switch_width == dac.SWITCH_WIDTHS[0] else {"tau": limit * 0.9995}
    result = sized(monkeypatch, {8.0: 0.5, 12.0: 0.5, 16.0: 0.5}, values)
    assert result.design.candidate.switch_width == dac.SWITCH_WIDTHS[1]


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_point_is_named_whichever_comes_first(monkeypatch, order):
    def figures(designs, workers=1, run_root=None):
        pairs = [(POINTS[0], 0.3), (POINTS[1], 0.08)]
        if order:
            pairs.reverse()
        return {d: {q: (pairs if q == "cascode_margin" else [(POINTS[0], GOOD[q]), (POINTS[1], GOOD[q])])
                    for q in dac.QUANTITIES} for d in range(len(designs))}
    monkeypatch.setattr(dac, "unit_sigma", lambda length, current, run_dir: 0.5)
    monkeypatch.setattr(dac, "figures", figures)
    result = dac.size(R1)
    cascode = next(w for w in result.worst if w.requirement.name == "cascode_margin")
    assert (cascode.value, cascode.point) == (0.08, POINTS[1])


def test_a_figure_that_is_not_a_number_fails_every_candidate(monkeypatch):
    result = sized(monkeypatch, {8.0: 0.5, 12.0: 0.5, 16.0: 0.5}, lambda c: {"return_margin": math.nan})
    assert not result.met()
    assert [w.requirement.name for w in result.worst if not w.met] == ["return_margin"]


def test_the_mirror_error_counts_either_sign(monkeypatch):
    result = sized(monkeypatch, {8.0: 0.5, 12.0: 0.5, 16.0: 0.5}, lambda c: {"iu": -0.51})
    assert not result.met()
    assert next(w for w in result.worst if w.requirement.name == "mirror_error_pct").value == 0.51


def mismatch_log(values):
    return "\n".join(f"unit{k} = {value}" for k, value in enumerate(values))


def unit_sigma_of(monkeypatch, log, tmp_path):
    monkeypatch.setattr(dac, "unit_gate", lambda unit, current, run_dir: 0.8)
    monkeypatch.setattr(dac.spice, "run", lambda text, run_dir, timeout: log)
    return dac.unit_sigma((2.0, 12.0), 1.19e-6, tmp_path)


def test_unit_sigma_by_hand(monkeypatch, tmp_path):
    # half the draws 1 % high and half 1 % low: the sample sigma is 1 % times sqrt(n / (n - 1))
    n = dac.MISMATCH_DRAWS
    log = mismatch_log([1.01e-6 if k % 2 else 0.99e-6 for k in range(n)])
    assert unit_sigma_of(monkeypatch, log, tmp_path) == pytest.approx(math.sqrt(n / (n - 1)))


@pytest.mark.parametrize("log", [
    mismatch_log([1.19e-6] * (dac.MISMATCH_DRAWS - 1)),
    mismatch_log([1.19e-6] * (dac.MISMATCH_DRAWS - 1) + ["nan"]),
    mismatch_log([1.19e-6] * dac.MISMATCH_DRAWS) + "\nunit0 = 1.2e-06",
    "Error: no such vector unit0",
], ids=["short", "nan", "repeated", "error"])
def test_a_short_garbled_or_failed_mismatch_run_fails(monkeypatch, tmp_path, log):
    with pytest.raises(dac.spice.SpiceError):
        unit_sigma_of(monkeypatch, log, tmp_path)


def test_widths_follow_the_unit_current():
    first = dac.Design(R1, next(dac.candidates()))
    # 1/(7 x 119.56 kOhm) is the 1.1948 uA at which the widths were sized
    assert first.unit_current == pytest.approx(dac.PROVEN_UNIT_CURRENT, rel=1e-4)
    assert first.unit[0] == dac.UNIT_WIDTH and first.cascode == dac.CASCODE and first.return_unit == dac.RETURN
    quarter = dac.Design(R1 / 4, first.candidate)
    assert quarter.unit == (8.0, first.candidate.unit_length)
    assert quarter.cascode == (8.0, 1.0) and quarter.return_unit == (8.0, 4.0)
    assert quarter.cascode_bias == (1.68, first.candidate.cascode_bias_length)
