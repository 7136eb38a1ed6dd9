import argparse
import heapq
import sys
from dataclasses import dataclass

CI_MINUTES = 60


@dataclass(frozen=True)
class Bench:
    name: str
    cell: str
    periods: int
    runs: int


# the record plan of the architecture, one entry per run length
PLAN = (
    Bench("q2m", "qdsm", 704, 6),
    Bench("q2m stability, -5 to -1 dBFS", "qdsm", 160, 15),
    Bench("q2m stability, 0 dBFS and return", "qdsm", 416, 3),
    Bench("nbr", "qdsm", 1280, 3),
    Bench("nbr stability, -5 to -1 dBFS", "qdsm", 320, 15),
    Bench("nbr stability, 0 dBFS and return", "qdsm", 576, 3),
    Bench("irr", "frontend", 320, 24),
    Bench("dll", "dll", 300, 24),
)


@dataclass(frozen=True)
class Cost:
    seconds_per_instance_iteration: float
    iterations_per_period: float
    library_seconds: float
    load_seconds_per_instance: float


def run_seconds(periods, instances, cost):
    simulation = periods * cost.iterations_per_period * instances * cost.seconds_per_instance_iteration
    return simulation + cost.library_seconds + instances * cost.load_seconds_per_instance


def makespan(durations, cores):
    """Wall time of runs of one thread each, given to the first free core longest first."""
    if cores < 1:
        raise ValueError("at least one core is needed")
    finish = [0.0] * cores
    for duration in sorted(durations, reverse=True):
        if duration < 0:
            raise ValueError(f"a run of {duration} s")
        heapq.heapreplace(finish, finish[0] + duration)
    return max(finish)


def durations(instances, cost, plan=PLAN):
    """Seconds of every run of the plan; instances maps each cell to its simulated instances."""
    missing = sorted({bench.cell for bench in plan} - set(instances))
    if missing:
        raise ValueError(f"no instance count for {', '.join(missing)}")
    return [run_seconds(bench.periods, instances[bench.cell], cost) for bench in plan for _ in range(bench.runs)]


def largest_block(instances, cost, cores, minutes, plan=PLAN, top="qdsm"):
    """The most instances of the top cell whose runs still end within the given minutes."""
    def fits(count):
        return makespan(durations({**instances, top: count}, cost, plan), cores) <= minutes * 60

    if not fits(1):
        return 0
    low, high = 1, 2
    while fits(high):
        low, high = high, high * 2
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if fits(middle) else (low, middle)
    return low


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.budget",
                                     description="CI time of the record plan at a measured cost per instance")
    parser.add_argument("--seconds", type=float, required=True, help="seconds per instance per iteration")
    parser.add_argument("--iterations", type=float, default=210, help="Newton iterations per period")
    parser.add_argument("--qdsm", type=int, default=1100, help="simulated instances of qdsm")
    parser.add_argument("--frontend", type=int, default=300, help="simulated instances of frontend and its back end")
    parser.add_argument("--dll", type=int, default=150, help="simulated instances of dll")
    parser.add_argument("--library", type=float, default=8.0, help="seconds to load the kit library")
    parser.add_argument("--load", type=float, default=3e-3, help="load seconds per instance")
    parser.add_argument("--other", type=float, default=13, help="minutes of CI outside the benches")
    args = parser.parse_args(argv)

    cost = Cost(args.seconds, args.iterations, args.library, args.load)
    instances = {"qdsm": args.qdsm, "frontend": args.frontend, "dll": args.dll}
    print(f"{'bench':<36}{'periods':>8}{'runs':>6}{'minutes per run':>17}")
    for bench in PLAN:
        minutes = run_seconds(bench.periods, instances[bench.cell], cost) / 60
        print(f"{bench.name:<36}{bench.periods:>8}{bench.runs:>6}{minutes:>17.2f}")
    runs = durations(instances, cost)
    print(f"{'total':<36}{sum(b.periods * b.runs for b in PLAN if b.cell == 'qdsm'):>8} qdsm periods, "
          f"{sum(runs) / 3600:.2f} core-hours")
    for cores in (8, 2):
        print(f"{cores} cores: {makespan(runs, cores) / 60:.1f} minutes of benches")
    budget = CI_MINUTES - args.other
    print(f"largest qdsm within {budget:g} minutes of benches on 8 cores: "
          f"{largest_block(instances, cost, 8, budget)} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
