import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from nisqal import dacbench, spice
from nisqal.modes import kit_path

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "design" / "reports" / "dac1_sizing.rst"
DECK = ROOT / "benches" / "dac1.sp"
NETLIST = ROOT / "build" / "extracted" / "own" / "dac1.spice"
SEEDS = range(1, 9)
PREDICTED = re.compile(r"unit sigma (?P<sigma>[\d.]+) %, full-scale current (?P<full_scale>[\d.]+) uA a side")
AGREEMENT = 0.10


def predicted():
    match = PREDICTED.search(REPORT.read_text())
    assert match, f"{REPORT} has no predicted unit sigma and full scale"
    return float(match["sigma"]), float(match["full_scale"])


def run(run_dir, seed=None):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run make extract")
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    title, *body = DECK.read_text().splitlines()
    header = [title, f".lib {library} {'tt' if seed is None else 'tt_mm'}", ".param vdd=1.8", ".temp 27",
              f".include {NETLIST}"]
    if seed is not None:
        header.append(f".options seed={seed}")
    spice.run("\n".join(header + body) + "\n", run_dir, 600)
    data = dacbench.read_wrdata(Path(run_dir) / "dac1_static.txt", dacbench.bench_columns("static"),
                                scale=dacbench.STEP)
    return data


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("dac1_prediction")
    jobs = [(root / "typical", None)] + [(root / f"seed{seed}", seed) for seed in SEEDS]
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(lambda job: run(*job), jobs))
    return results[0], results[1:]


def test_full_scale_agrees_with_the_sizer(runs):
    typical, _ = runs
    r1_current = -float(np.median(typical["i(vr1_top)"]))
    figures = dacbench.static_figures(typical, r1_current)
    _, full_scale = predicted()
    assert figures["full_scale_ua"] == pytest.approx(full_scale, rel=AGREEMENT)


def test_unit_sigma_agrees_with_the_sizer(runs):
    # each sample's units are taken relative to their own mean, so that the reference diode's
    # share, common to all units of a sample, is left out as the sizer leaves it out
    _, samples = runs
    pooled = []
    for data in samples:
        units = np.array(list(dacbench.units(dacbench.static_levels(data)).values()))
        pooled.extend(units / units.mean() - 1)
    sigma = 100 * np.std(pooled, ddof=len(samples))
    predicted_sigma, _ = predicted()
    assert sigma == pytest.approx(predicted_sigma, rel=AGREEMENT)
