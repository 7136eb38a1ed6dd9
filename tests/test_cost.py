from pathlib import Path

import pytest

from nisqal import cost

CASES = Path(__file__).parent / "cases"
BENCH = Path(__file__).parent.parent / "benches" / "cost" / "integrator.sp"
TRAN = (CASES / "cost_tran128_ngspice.txt").read_text()
LIBRARY = cost.Run("library", 0, {cost.ELAPSED: 7.0}, 7.0, 7.0)
LOAD = cost.Run("load", 0, {cost.ELAPSED: 12.0}, 12.0, 12.0)


def tran_run(periods, iterations, seconds):
    counters = {"Transient iterations": iterations, "Transient analysis time": seconds,
                "Accepted timepoints": iterations / 3, "Rejected timepoints": 0,
                "Transient load time": 0.75 * seconds, "Netlist loading time": 8.0}
    return cost.Run("tran", periods, counters, seconds + 8.0, seconds + 8.0)


def test_saved_output_parses():
    counters = cost.parse_log(TRAN, cost.TRAN_COUNTERS)
    assert counters["Transient iterations"] == 8799
    assert counters["Accepted timepoints"] == 2599
    assert counters["Transient analysis time"] == pytest.approx(2.23122)
    assert counters["Netlist loading time"] == pytest.approx(7.99355)
    assert counters["swing_p"] == pytest.approx(0.2385357)
    assert counters["num_threads"] == "1"
    assert counters["solver"] == "SPARSE 1.3"
    library = cost.parse_log((CASES / "cost_library_ngspice.txt").read_text(), cost.LOAD_COUNTERS)
    assert library["Netlist loading time"] > 1


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Transient iterations = 8799\n", ""), "Transient iterations"),
    (lambda text: text.replace("num_threads 1", "num_threads"), "num_threads unset"),
    (lambda text: text.replace("Using SPARSE 1.3 as Direct Linear Solver", ""), "solver"),
    (lambda text: text.replace("Circuit Equations = 217", "Circuit Equations = 217\nnodeset ignored"), "unparsed"),
    (lambda text: text + "Error: timestep too small\n", "reported"),
    (lambda text: text.replace("Transient iterations = 8799", "Transient iterations = many"), "unparsed"),
])
def test_garbled_output_fails(change, message):
    with pytest.raises(cost.CostError, match=message):
        cost.parse_log(change(TRAN), cost.TRAN_COUNTERS)


def test_per_period_arithmetic():
    # 640 more iterations and 1.6 s more over 64 more periods: 10 iterations and 25 ms a period
    # 5 s more to load 1,000 instances than the library alone: 5 ms an instance, 7.125 s for 25
    short, long = tran_run(64, 1000, 2.0), tran_run(128, 1640, 3.6)
    count = cost.Count(devices=100, instances=25, models={})
    for first, second in ((short, long), (long, short)):
        result = cost.figures(first, second, LIBRARY, LOAD, count, cost.Count(4000, 1000, {}))
        assert result["iterations per period"] == pytest.approx(10)
        assert result["seconds per period"] == pytest.approx(0.025)
        assert result["seconds per MOSFET per iteration"] == pytest.approx(2.5e-5)
        assert result["seconds per instance per iteration"] == pytest.approx(1e-4)
        assert result["fixed transient seconds"] == pytest.approx(0.4)
        assert result["load seconds per instance"] == pytest.approx(5e-3)
        assert result["model load seconds"] == pytest.approx(7.125)


def test_longer_run_that_costs_less_fails():
    with pytest.raises(cost.CostError, match="does not cost more"):
        cost.figures(tran_run(64, 1000, 2.0), tran_run(128, 1000, 3.6), LIBRARY, LOAD,
                     cost.Count(1, 1, {}), cost.Count(1000, 1000, {}))


def test_fastest_and_slowest_repeat_in_both_orders():
    fast, slow = {"seconds per period": 0.02}, {"seconds per period": 0.03}
    assert cost.fastest_and_slowest([fast, slow]) == (fast, slow)
    assert cost.fastest_and_slowest([slow, fast]) == (fast, slow)


def test_counts_of_repeats_must_agree():
    base = tran_run(64, 1000, 2.0)
    cost.check_counts([base, tran_run(64, 1021, 2.5)], "64")
    for runs in ([base, tran_run(64, 1022, 2.0)], [tran_run(64, 1022, 2.0), base]):
        with pytest.raises(cost.CostError, match="spreads"):
            cost.check_counts(runs, "64")


def test_one_thread_limit():
    cost.check_one_thread(10.29, 10.0)
    with pytest.raises(cost.CostError, match="more than one thread"):
        cost.check_one_thread(10.31, 10.0)


def test_swing_limit():
    cost.check_swing({"swing_p": 0.1, "swing_n": 0.2})
    for swings in ({"swing_p": 0.0999, "swing_n": 0.2}, {"swing_p": 0.2, "swing_n": 0.0999}, {"swing_p": 0.2}):
        with pytest.raises(cost.CostError, match="swing_n|swing_p"):
            cost.check_swing(swings)


def test_count_through_hierarchy():
    count = cost.count_mosfets(CASES / "cost_count.sp")
    assert (count.devices, count.instances) == (17, 6)
    assert count.models == {"sky130_fd_pr__nfet_01v8": 13, "sky130_fd_pr__pfet_01v8": 4}


def test_kit_mismatch_multiplier_does_not_count(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nxq a b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 mult=8\n"
                    "xc a vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4 mf=4\n.end\n")
    count = cost.count_mosfets(deck)
    assert (count.devices, count.instances) == (8, 1)


@pytest.mark.parametrize("line, message", [
    ("xq a b vss vss nokit_nfet w=1 l=1", "neither defined nor a kit device"),
    ("xq a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={2*n}", "can't count"),
    ("xq a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=1.5", "whole number"),
    ("mq a b vss vss nmos_plain w=1 l=0.15", "not a kit MOSFET"),
])
def test_uncountable_line_fails(tmp_path, line, message):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n{line}\n.end\n")
    with pytest.raises(cost.CostError, match=message):
        cost.count_mosfets(deck)


def test_run_deck():
    text = cost.run_deck(BENCH, CASES / "cost_ota1_ports.spice", 96, "50p")
    lines = text.splitlines()
    assert "xota outp outn sum_p sum_n vdd vss vcm ibias ota1" in lines
    assert ".param periods=96" in lines
    assert "tran 100p $&tstop 0 50p" in lines
    assert lines[lines.index(".control") + 1] == "echo num_threads $num_threads"
    assert f".include {(CASES / 'cost_ota1_ports.spice').resolve()}" in lines
    assert ".options klu" not in lines
    with pytest.raises(cost.CostError, match="ports"):
        cost.run_deck(BENCH, CASES / "cost_ota1_renamed.spice", 96)
    lines = cost.run_deck(BENCH, CASES / "cost_ota1_ports.spice", 96, klu=True).splitlines()
    assert lines[lines.index(".control") - 1] == ".options klu"


def test_load_deck_repeats_the_cell():
    bench = cost.run_deck(BENCH, CASES / "cost_ota1_ports.spice", 64)
    lines = cost.load_deck(bench, CASES / "cost_ota1_ports.spice", 3).splitlines()
    assert "xota_copy2 outp_copy2 outn_copy2 sum_p_copy2 sum_n_copy2 vdd_copy2 vss_copy2 vcm_copy2 ibias_copy2 ota1" \
        in lines
    assert sum(line.startswith("xota") for line in lines) == 3
    assert lines[lines.index(".control") + 1:] == ["echo num_threads $num_threads", "rusage all", "quit 0",
                                                   ".endc", ".end"]
