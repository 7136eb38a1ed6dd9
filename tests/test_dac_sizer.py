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


def quiet(design, run_dir, bands=None):
    return {("narrowband-real", "balanced"): 4.0, ("narrowband-real", "one_side"): 4.5}


def sized(monkeypatch, sigmas, values_of, noise=quiet):
    monkeypatch.setattr(dac, "unit_sigma", lambda unit, resistor, current, run_dir: sigmas[unit[1]])
    monkeypatch.setattr(dac, "figures", fake_figures(values_of))
    monkeypatch.setattr(dac, "noise_bodies", noise)
    return dac.size(R1)


def test_a_unit_just_past_the_sigma_budget_is_passed_over(monkeypatch):
    # 0.77 % times 1.3 is 1.001 %, just past the 1 % budget; 0.76 % times 1.3 is 0.988 %
    result = sized(monkeypatch, {1.0: 0.77, 2.0: 0.76, 4.0: 0.5}, lambda c: {})
    assert result.met() and result.design.candidate.unit_length == 2.0
    assert result.sigma == 0.76


def test_headroom_just_past_its_limit_takes_the_next_candidate(monkeypatch):
    def values(candidate):
        return {"unit_margin": 0.0499} if candidate.cascode_bias_length == dac.CASCODE_BIAS_LENGTHS[0] else {
            "unit_margin": 0.0501}
    result = sized(monkeypatch, {1.0: 0.5, 2.0: 0.5, 4.0: 0.5}, values)
    assert result.met()
    assert result.design.candidate.cascode_bias_length == dac.CASCODE_BIAS_LENGTHS[1]
    assert result.tried == 1 + len(dac.SWITCH_WIDTHS)


def test_headroom_just_past_its_limit_at_the_largest_drop_takes_a_smaller_one(monkeypatch):
    def values(candidate):
        return {"cascode_margin": 0.0499 if candidate.drop == dac.DROPS[0] else 0.0501}
    result = sized(monkeypatch, {1.0: 0.5, 2.0: 0.5, 4.0: 0.5}, values)
    assert result.met() and result.design.candidate.drop == dac.DROPS[1]


@pytest.mark.parametrize("order", [0, 1])
def test_noise_just_past_the_budget_takes_the_next_return_drop(monkeypatch, order):
    budget = dac.loop.DAC1_NOISE_BODIES

    def noise(design, run_dir, bands=None):
        high = design.candidate.return_drop == dac.RETURN_DROPS[0]
        values = [budget + 0.001 if high else budget - 0.001, 3.0]
        if order:
            values.reverse()
        return {("narrowband-real", "balanced"): values[0], ("quadrature-2M", "one_side"): values[1]}
    result = sized(monkeypatch, {1.0: 0.5, 2.0: 0.5, 4.0: 0.5}, lambda c: {}, noise)
    assert result.met() and result.design.candidate.return_drop == dac.RETURN_DROPS[1]
    row = next(w for w in result.worst if w.requirement.name == "noise_bodies")
    worst_key = ("quadrature-2M, one_side", "narrowband-real, balanced")[order == 0]
    assert row.value == budget - 0.001 and row.point.startswith(worst_key)


def test_settling_just_past_a_quarter_period_is_refused(monkeypatch):
    # seven time constants of 279.1 ps are 1.954 ns, past the 1.953 ns of a quarter period at 128 MHz
    limit = 1 / (4 * dac.FASTEST_FS) / dac.SETTLING_TAUS

    def values(candidate):
        return {"tau": limit * 1.0005} if candidate.switch_width == dac.SWITCH_WIDTHS[0] else {"tau": limit * 0.9995}
    result = sized(monkeypatch, {1.0: 0.5, 2.0: 0.5, 4.0: 0.5}, values)
    assert result.design.candidate.switch_width == dac.SWITCH_WIDTHS[1]


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_point_is_named_whichever_comes_first(monkeypatch, order):
    def figures(designs, workers=1, run_root=None):
        pairs = [(POINTS[0], 0.3), (POINTS[1], 0.08)]
        if order:
            pairs.reverse()
        return {d: {q: (pairs if q == "cascode_margin" else [(POINTS[0], GOOD[q]), (POINTS[1], GOOD[q])])
                    for q in dac.QUANTITIES} for d in range(len(designs))}
    monkeypatch.setattr(dac, "unit_sigma", lambda unit, resistor, current, run_dir: 0.5)
    monkeypatch.setattr(dac, "figures", figures)
    monkeypatch.setattr(dac, "noise_bodies", quiet)
    result = dac.size(R1)
    cascode = next(w for w in result.worst if w.requirement.name == "cascode_margin")
    assert (cascode.value, cascode.point) == (0.08, POINTS[1])


def test_a_figure_that_is_not_a_number_fails_every_candidate(monkeypatch):
    result = sized(monkeypatch, {1.0: 0.5, 2.0: 0.5, 4.0: 0.5}, lambda c: {"return_margin": math.nan})
    assert not result.met()
    assert [w.requirement.name for w in result.worst if not w.met] == ["return_margin"]


def test_the_mirror_error_counts_either_sign(monkeypatch):
    result = sized(monkeypatch, {1.0: 0.5, 2.0: 0.5, 4.0: 0.5}, lambda c: {"iu": -0.51})
    assert not result.met()
    assert next(w for w in result.worst if w.requirement.name == "mirror_error_pct").value == 0.51


def mismatch_log(values):
    return "\n".join(f"unit{k} = {value}" for k, value in enumerate(values))


def unit_sigma_of(monkeypatch, log, tmp_path):
    monkeypatch.setattr(dac, "unit_gate", lambda unit, resistor, current, run_dir: 0.8)
    monkeypatch.setattr(dac.spice, "run", lambda text, run_dir, timeout: log)
    return dac.unit_sigma((2.0, 12.0), (0.69, 22.7), 1.19e-6, tmp_path)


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
    assert first.unit_current == pytest.approx(dac.BASE_UNIT_CURRENT, rel=1e-4)
    assert first.unit[0] == dac.UNIT_WIDTH and first.cascode == dac.CASCODE and first.return_unit == dac.RETURN
    quarter = dac.Design(R1 / 4, first.candidate)
    assert quarter.unit == (4 * dac.UNIT_WIDTH, first.candidate.unit_length)
    assert quarter.cascode == (4 * dac.CASCODE[0], dac.CASCODE[1])
    assert quarter.return_unit == (4 * dac.RETURN[0], dac.RETURN[1])
    assert quarter.cascode_bias == (1.68, first.candidate.cascode_bias_length)
