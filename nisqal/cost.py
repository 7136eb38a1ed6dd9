import argparse
import os
import re
import shlex
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nisqal import spice

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
NGSPICE_TIMEOUT = 3600
MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet_\w+$")
KIT_DEVICE = re.compile(r"sky130_fd_(pr|sc)_\w+$")
NUMBER = spice.NUMBER

# The CPU time of a one-thread run can't exceed its wall time. OpenMP threads that ngspice
# starts by default (two) spin while they wait, so they show up as CPU time above wall time.
CPU_OVER_WALL = 1.02
CPU_GRACE = 0.1
LEAST_SWING = 0.1

# Repeated runs of one deck have ended a few tenths of a percent apart in Newton iterations,
# with the same time points. One count more or less is allowed on top, for rejected points.
COUNT_SPREAD = 0.02
LOAD_INSTANCES = 1000
ELAPSED = "Total elapsed time (seconds)"

TRAN_COUNTERS = ("Netlist loading time", ELAPSED, "Circuit Equations",
                 "Transient iterations", "Transient timepoints", "Accepted timepoints",
                 "Rejected timepoints", "Transient analysis time", "Transient load time", "solver")
LOAD_COUNTERS = ("Netlist loading time", ELAPSED)
SWINGS = ("swing_p", "swing_n")

COUNTER_LINE = re.compile(rf"(?P<key>[A-Za-z][^=]*?)\s*=\s*(?P<value>{NUMBER})\s*(MB\.|bytes\.)?")
MEASURE_LINE = re.compile(rf"(?P<key>\w+)\s*=\s*(?P<value>{NUMBER})(\s+(from|to|at)=\s*{NUMBER})*")
THREADS_LINE = re.compile(r"num_threads(\s+(?P<value>\S+))?")
SOLVER_LINE = re.compile(r"Using (?P<solver>.+) as Direct Linear Solver")
KNOWN_LINES = [re.compile(pattern) for pattern in (
    r"Note: .*",
    r"ngspice-\d+ done",
    r"Circuit: .*",
    r"option SCALE: Scale is set to \S+ for instance and model parameters",
    r"Doing analysis at TEMP = \S+ and TNOM = \S+",
    r"Initial Transient Solution",
    r"Measurements for Transient Analysis",
    r"-+",
    r"-+\s+-+",
    r"Node\s+Voltage",
    r"Source\s+Current",
    rf"Reference value\s*:\s*{NUMBER}",
    r"No\. of Data Rows\s*:\s*\d+",
    rf"\S+\s+{NUMBER}",
)]
PROBLEM = re.compile(r"\b(error|fatal|abort\w*|warning|singular|too small)\b", re.IGNORECASE)


class CostError(Exception):
    pass


@dataclass
class Run:
    kind: str
    periods: int
    counters: dict
    cpu: float
    wall: float


@dataclass
class Count:
    devices: int
    instances: int
    models: dict


def parse_log(text, required, name="log"):
    counters = {}
    for raw in re.split(r"[\r\n]+", text):
        line = raw.strip()
        if not line:
            continue
        if PROBLEM.search(line):
            raise CostError(f"{name}: ngspice reported {line!r}")
        threads = THREADS_LINE.fullmatch(line)
        solver = SOLVER_LINE.fullmatch(line)
        counter = COUNTER_LINE.fullmatch(line)
        measure = MEASURE_LINE.fullmatch(line)
        if threads:
            counters["num_threads"] = threads["value"]
        elif solver:
            counters["solver"] = solver["solver"]
        elif counter:
            counters[counter["key"]] = float(counter["value"])
        elif measure:
            counters[measure["key"]] = float(measure["value"])
        elif not any(pattern.fullmatch(line) for pattern in KNOWN_LINES):
            raise CostError(f"{name}: unparsed line {line!r}")

    missing = [key for key in (*required, "num_threads") if key not in counters]
    if missing:
        raise CostError(f"{name}: no {missing[0]!r} in the ngspice output")
    if counters["num_threads"] != "1":
        raise CostError(f"{name}: ngspice ran with num_threads {counters['num_threads'] or 'unset'}, not 1")
    return counters


def check_one_thread(cpu, wall, name="run"):
    if cpu > CPU_OVER_WALL * wall + CPU_GRACE:
        raise CostError(f"{name}: {cpu:.2f} s of CPU time in {wall:.2f} s of wall time, so ngspice "
                        f"used more than one thread")


def check_swing(counters, name="run"):
    for key in SWINGS:
        if key not in counters:
            raise CostError(f"{name}: no {key!r} in the ngspice output")
        if counters[key] < LEAST_SWING:
            raise CostError(f"{name}: {key} is {counters[key]:.3g} V, below {LEAST_SWING} V, "
                            f"so the integrator does not move every period")


def spice_number(text):
    try:
        return spice.number(text)
    except ValueError as error:
        raise CostError(str(error)) from None


def logical_lines(path):
    try:
        return spice.logical_lines(Path(path).read_text())
    except ValueError as error:
        raise CostError(f"{path}: {error}") from None


def read_circuit(path, circuit=None, seen=None):
    """Subcircuit definitions and top-level element lines of a deck and the files that it includes.

    The kit's .lib is not read: its devices are the leaves of the count.
    """
    circuit = circuit if circuit is not None else {"top": [], "subckts": {}, "ports": {}}
    seen = seen if seen is not None else set()
    path = Path(path).resolve()
    if path in seen:
        return circuit
    seen.add(path)
    if not path.is_file():
        raise CostError(f"{path} does not exist")

    body = circuit["top"]
    in_control = False
    for line in logical_lines(path):
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        keyword = words[0]
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword in (".include", ".inc"):
            read_circuit(path.parent / line.split()[1].strip("\"'"), circuit, seen)
        elif keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            circuit["ports"][words[1]] = ports
            body = circuit["subckts"].setdefault(words[1], [])
        elif keyword == ".ends":
            body = circuit["top"]
        elif not keyword.startswith("."):
            body.append(words)
    return circuit


def multiplier(words, name):
    value = 1.0
    for word in words:
        key, _, text = word.partition("=")
        # mult and mf only scale the kit's mismatch, so m alone multiplies
        if key == "m":
            try:
                value *= spice_number(text)
            except CostError:
                raise CostError(f"{name}: can't count {word!r}") from None
    if value < 1 or value != int(value):
        raise CostError(f"{name}: multiplier {value:g} is not a whole number of devices")
    return int(value)


def count_body(lines, circuit, stack=()):
    count = Count(0, 0, {})
    for words in lines:
        name = words[0]
        nodes = [word for word in words if "=" not in word]
        if name.startswith("m"):
            if len(nodes) < 6:
                raise CostError(f"{name}: MOSFET line without a model")
            model = nodes[5]
            if not MOSFET.match(model):
                raise CostError(f"{name}: MOSFET of model {model}, which is not a kit MOSFET")
            inner = Count(1, 1, {model: 1})
        elif name.startswith("x"):
            if len(nodes) < 2:
                raise CostError(f"{name}: instance without a subcircuit")
            subckt = nodes[-1]
            if subckt in stack:
                raise CostError(f"{name}: {subckt} instantiates itself")
            if subckt in circuit["subckts"]:
                inner = count_body(circuit["subckts"][subckt], circuit, stack + (subckt,))
            elif MOSFET.match(subckt):
                inner = Count(1, 1, {subckt: 1})
            elif KIT_DEVICE.match(subckt):
                continue
            else:
                raise CostError(f"{name}: subcircuit {subckt} is neither defined nor a kit device")
        else:
            continue

        # ngspice passes m down into one device instance, so m multiplies devices, not instances
        units = multiplier(words, name)
        count.devices += units * inner.devices
        count.instances += inner.instances
        for model, devices in inner.models.items():
            count.models[model] = count.models.get(model, 0) + units * devices
    return count


def count_mosfets(deck):
    circuit = read_circuit(deck)
    return count_body(circuit["top"], circuit)


def one_line(lines, pattern, what):
    hits = [k for k, line in enumerate(lines) if re.match(pattern, line.strip(), re.IGNORECASE)]
    if len(hits) != 1:
        raise CostError(f"the bench has {len(hits)} {what} lines, expected one")
    return hits[0]


def subckt_ports(path):
    return read_circuit(path)["ports"]


def run_deck(deck, netlist, periods, max_step=None, klu=False):
    """The bench deck with the given netlist and periods, ready to run from any folder."""
    deck = Path(deck).resolve()
    lines = deck.read_text().splitlines()

    include = one_line(lines, r"\.inc(lude)?\s", ".include")
    reference = (deck.parent / lines[include].split()[1].strip("\"'")).resolve()
    netlist = Path(netlist).resolve()
    lines[include] = f".include {netlist}"
    remap_instances(lines, subckt_ports(reference), subckt_ports(netlist))

    lines[one_line(lines, r"\.param\s+periods\s*=", ".param periods")] = f".param periods={periods}"
    tran = one_line(lines, r"tran\s", "tran")
    if max_step:
        words = lines[tran].split()
        words += ["0"] * max(0, 4 - len(words))
        lines[tran] = " ".join(words[:4] + [max_step])
    control = one_line(lines, r"\.control$", ".control")
    lines.insert(control + 1, "echo num_threads $num_threads")
    if klu:
        lines.insert(control, ".options klu")
    return "\n".join(lines) + "\n"


def remap_instances(lines, reference_ports, ports):
    """Reorders the nodes of each instance of a subcircuit whose ports come in another order."""
    for k, line in enumerate(lines):
        words = line.split()
        nodes = [word for word in words if "=" not in word]
        if not words or not words[0].lower().startswith("x") or nodes[-1].lower() not in reference_ports:
            continue
        subckt = nodes[-1].lower()
        order = reference_ports[subckt]
        if subckt not in ports:
            raise CostError(f"the netlist has no subcircuit {subckt}")
        if sorted(ports[subckt]) != sorted(order):
            raise CostError(f"{subckt} has ports {' '.join(ports[subckt])}, the bench expects {' '.join(order)}")
        connection = dict(zip(order, nodes[1:-1]))
        params = [word for word in words if "=" in word]
        lines[k] = " ".join([words[0], *(connection[port] for port in ports[subckt]), nodes[-1], *params])


# ngspice in batch mode fails a deck that runs no analysis unless it quits first
def library_deck(deck):
    lines = Path(deck).read_text().splitlines()
    return "\n".join([
        "kit library alone, for the fixed part of the load time",
        lines[one_line(lines, r"\.lib\s", ".lib")],
        "rload node 0 1k",
        ".control",
        "echo num_threads $num_threads",
        "rusage all",
        "quit 0",
        ".endc",
        ".end",
    ]) + "\n"


def load_deck(text, netlist, copies):
    """The run deck with each instance of the netlist's subcircuits repeated, loaded and not simulated.

    The copies have nodes of their own and float, which does not matter when nothing is analysed.
    """
    subckts = subckt_ports(netlist)
    lines = []
    in_control = False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".control":
            in_control = True
            lines += [line, "echo num_threads $num_threads", "rusage all", "quit 0"]
            continue
        if keyword == ".endc":
            in_control = False
        if in_control:
            continue
        lines.append(line)
        nodes = [word for word in words if "=" not in word]
        if keyword.startswith("x") and nodes[-1].lower() in subckts:
            params = [word for word in words if "=" in word]
            for k in range(1, copies):
                lines.append(" ".join([f"{words[0]}_copy{k}", *(f"{node}_copy{k}" for node in nodes[1:-1]),
                                       nodes[-1], *params]))
    return "\n".join(lines) + "\n"


def run_ngspice(text, run_dir, timeout=NGSPICE_TIMEOUT):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.sp").write_text(text)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = run_dir / "ngspice.log"
    with open(log, "w") as output:
        start = time.perf_counter()
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run_dir, stdout=output,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        except FileNotFoundError:
            raise CostError("ngspice is not installed") from None
        # os.wait4 gives this child's own CPU time, which the parallel runs would mix in RUSAGE_CHILDREN
        timer = threading.Timer(timeout, process.send_signal, (signal.SIGKILL,))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        wall = time.perf_counter() - start
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode == -signal.SIGKILL:
        raise CostError(f"ngspice ran longer than {timeout} s, see {log}")
    if process.returncode != 0:
        raise CostError(f"ngspice failed with exit {process.returncode}, see {log}")
    return log.read_text(errors="replace"), usage.ru_utime + usage.ru_stime, wall


def measure_run(kind, text, run_dir, periods=0):
    output, cpu, wall = run_ngspice(text, run_dir)
    name = str(Path(run_dir) / "ngspice.log")
    counters = parse_log(output, TRAN_COUNTERS if kind == "tran" else LOAD_COUNTERS, name)
    check_one_thread(cpu, wall, name)
    if kind == "tran":
        check_swing(counters, name)
    return Run(kind, periods, counters, cpu, wall)


def check_counts(runs, name):
    """Counts of repeated runs of one deck must agree, within a spread for Newton iterations."""
    for key in TRAN_COUNTERS:
        values = [run.counters[key] for run in runs if key in run.counters]
        if not values or key.endswith("time") or key == ELAPSED:
            continue
        if isinstance(values[0], str):
            if len(set(values)) > 1:
                raise CostError(f"{name}: {key} differs between repeated runs ({' and '.join(values)})")
        elif max(values) - min(values) > COUNT_SPREAD * max(values) + 1:
            raise CostError(f"{name}: {key} spreads from {min(values):g} to {max(values):g} over repeated runs, "
                            f"more than {COUNT_SPREAD:.0%}")


def fastest_and_slowest(repeats):
    ordered = sorted(repeats, key=lambda result: result["seconds per period"])
    return ordered[0], ordered[-1]


def figures(short, long, library, load, count, load_count):
    if long.periods < short.periods:
        short, long = long, short
    span = long.periods - short.periods
    if span <= 0:
        raise CostError(f"two different period counts are needed, got {short.periods} twice")
    iterations = (long.counters["Transient iterations"] - short.counters["Transient iterations"]) / span
    points = (long.counters["Accepted timepoints"] - short.counters["Accepted timepoints"]) / span
    rejected = (long.counters["Rejected timepoints"] - short.counters["Rejected timepoints"]) / span
    seconds = (long.counters["Transient analysis time"] - short.counters["Transient analysis time"]) / span
    if iterations <= 0 or seconds <= 0:
        raise CostError(f"the longer run ({long.periods} periods) does not cost more than the shorter "
                        f"({short.periods} periods)")
    if count.devices <= 0:
        raise CostError("the bench has no MOSFETs")

    library_load = library.counters[ELAPSED]
    per_instance = (load.counters[ELAPSED] - library_load) / load_count.instances
    return {
        "iterations per period": iterations,
        "time points per period": points,
        "rejected time points per period": rejected,
        "seconds per period": seconds,
        "seconds per iteration": seconds / iterations,
        "seconds per MOSFET per iteration": seconds / iterations / count.devices,
        "seconds per instance per iteration": seconds / iterations / count.instances,
        "fixed transient seconds": short.counters["Transient analysis time"] - short.periods * seconds,
        "device load share": (long.counters["Transient load time"] / long.counters["Transient analysis time"]),
        "library load seconds": library_load,
        "load seconds per instance": per_instance,
        "load instances": load_count.instances,
        "load seconds": load.counters[ELAPSED],
        "model load seconds": library_load + per_instance * count.instances,
    }


def measure(deck, netlist, periods, out, repeat=3, jobs=1, max_step=None, klu=False):
    if len(set(periods)) != 2:
        raise CostError(f"two different period counts are needed, got {periods}")
    if not 1 <= jobs <= 2:
        raise CostError("at most two ngspice runs in parallel")
    out = Path(out)
    bench = run_deck(deck, netlist, periods[0], max_step, klu)
    count = count_mosfets(_write(out / "bench.sp", bench))

    # enough copies of the netlist's cells to load about a thousand MOSFETs
    doubled = count_mosfets(_write(out / "load.sp", load_deck(bench, netlist, 2)))
    cell = doubled.instances - count.instances
    if cell <= 0:
        raise CostError(f"the bench instantiates no MOSFET of {netlist}")
    copies = max(1, 1 + -(-(LOAD_INSTANCES - count.instances) // cell))
    loading = load_deck(bench, netlist, copies)
    load_count = count_mosfets(_write(out / "load.sp", loading))

    plan = [("library", 0, library_deck(deck)), ("load", 0, loading)]
    plan += [("tran", n, run_deck(deck, netlist, n, max_step, klu)) for n in periods]

    tasks = [(kind, n, text, out / f"{kind}{n or ''}_{k}") for k in range(repeat) for kind, n, text in plan]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = list(pool.map(lambda task: measure_run(task[0], task[2], task[3], task[1]), tasks))

    grouped = {}
    for run in runs:
        grouped.setdefault((run.kind, run.periods), []).append(run)
    for (kind, n), group in grouped.items():
        check_counts(group, f"{n} periods" if n else kind)

    # each repeat is a whole measurement, so that a busy spell on the machine shows as spread
    repeats = []
    for k in range(repeat):
        short, long = (grouped[("tran", n)][k] for n in periods)
        repeats.append((short, long, figures(short, long, grouped[("library", 0)][k], grouped[("load", 0)][k],
                                             count, load_count)))
    fastest, slowest = fastest_and_slowest([result for _, _, result in repeats])
    short, long, _ = next(repeat for repeat in repeats if repeat[2] is fastest)
    return count, short, long, fastest, slowest


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def report(netlist, count, short, long, fastest, slowest, command):
    models = ", ".join(f"{devices} {model}" for model, devices in sorted(count.models.items()))
    rows = [
        ("command", command),
        ("netlist", str(netlist)),
        ("MOSFETs, m expanded", f"{count.devices} ({models})"),
        ("MOSFET instances", f"{count.instances}"),
        ("circuit equations", f"{long.counters['Circuit Equations']:.0f}"),
        ("solver and threads", f"{long.counters['solver']}, num_threads {long.counters['num_threads']}"),
        ("output swing, V peak to peak", f"{long.counters['swing_p']:.3f} and {long.counters['swing_n']:.3f}"),
    ]
    for run in (short, long):
        rows.append((f"{run.periods} periods", (
            f"{run.counters['Transient iterations']:.0f} iterations, "
            f"{run.counters['Accepted timepoints']:.0f} accepted and "
            f"{run.counters['Rejected timepoints']:.0f} rejected points, "
            f"analysis {run.counters['Transient analysis time']:.3f} s, "
            f"device load {run.counters['Transient load time']:.3f} s, "
            f"CPU {run.cpu:.2f} s in {run.wall:.2f} s")))
    rows += [
        ("iterations per period", f"{fastest['iterations per period']:.1f}"),
        ("time points per period", f"{fastest['time points per period']:.1f}"),
        ("rejected points per period", f"{fastest['rejected time points per period']:.2f}"),
    ]
    for label, key, form in (
            ("seconds per period", "seconds per period", ".4g"),
            ("seconds per MOSFET per iteration", "seconds per MOSFET per iteration", ".3g"),
            ("seconds per instance per iteration", "seconds per instance per iteration", ".3g"),
            ("fixed transient seconds", "fixed transient seconds", ".3f"),
            ("device load share", "device load share", ".2f"),
            ("library load seconds", "library load seconds", ".2f"),
            (f"load seconds, {fastest['load instances']} instances", "load seconds", ".2f"),
            ("load seconds per instance", "load seconds per instance", ".2e"),
            ("model load seconds of the bench", "model load seconds", ".2f")):
        rows.append((label, f"{fastest[key]:{form}} (slowest repeat {slowest[key]:{form}})"))
    width = max(len(label) for label, _ in rows)
    return "\n".join(f"{label:<{width}}  {value}" for label, value in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.cost",
                                     description="ngspice cost per period of a clocked bench")
    parser.add_argument("deck", nargs="?", default="benches/cost/integrator.sp")
    parser.add_argument("--netlist", default="design/spice/ota1.spice")
    parser.add_argument("--periods", type=int, nargs=2, default=[64, 256])
    parser.add_argument("--repeat", type=int, default=3)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--max-step", help="largest transient step, in place of the bench's")
    parser.add_argument("--klu", action="store_true", help="solve with KLU (.options klu)")
    parser.add_argument("--out", help="folder for the runs (default build/cost/FOLDER_NETLIST)")
    args = parser.parse_args(argv)

    netlist = Path(args.netlist)
    name = (f"{netlist.parent.name}_{netlist.stem}" + (f"_{args.max_step}" if args.max_step else "")
            + ("_klu" if args.klu else ""))
    out = args.out or Path("build/cost") / name
    try:
        count, short, long, fastest, slowest = measure(args.deck, args.netlist, args.periods, out,
                                                       args.repeat, args.jobs, args.max_step, args.klu)
    except CostError as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    command = "python -m nisqal.cost " + shlex.join(argv if argv is not None else sys.argv[1:])
    print(report(args.netlist, count, short, long, fastest, slowest, command.strip()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
