import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from nisqal.bench import SETTLE_FS, dac_columns, dac1_settle_steps, dac1_static_steps
from nisqal.size import dac

SETTLE_BAND = 0.5
SETTLE_END = 0.45
DELAY_STEP_UNITS = 7
STEP = "v-sweep"


class BenchError(Exception):
    pass


def read_wrdata(path, columns, scale="time"):
    """The named columns of an ngspice wrdata file with vector names and a single rising scale."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if not lines:
        raise BenchError(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0] != scale:
        raise BenchError(f"{path}: the first line is not a header that starts with {scale}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise BenchError(f"{path}: a row is not all numbers") from None
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise BenchError(f"{path}: rows do not match the header of {len(header)} columns")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise BenchError(f"{path}: a value is not finite")
    if not (np.diff(table[:, 0]) > 0).all():
        raise BenchError(f"{path}: {scale} does not rise")
    return {name: table[:, header.index(name)] for name in [scale] + list(columns)}


def point(data, name, k):
    """The value at step number k of the static sweep."""
    index = np.flatnonzero(np.abs(data[STEP] - k) < 1e-6)
    if len(index) != 1:
        raise BenchError(f"step {k} is recorded {len(index)} times")
    return float(data[name][index[0]])


def sinks(data, k):
    """Current drawn out of each virtual ground, which the bench's sources read as negative."""
    return {output: -point(data, f"i(v{output})", k) for output in dac.OUTPUTS}


def static_levels(data, steps=None):
    steps = dac1_static_steps() if steps is None else steps
    return [sinks(data, k) for k in range(len(steps))]


def linearity(levels):
    """Integral and differential nonlinearity, in LSB, of one sweep of eight differential levels.

    The line runs through the end points; the LSB is a seventh of their distance.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (dac.LINES + 1,) or not np.isfinite(levels).all():
        raise BenchError(f"a sweep needs {dac.LINES + 1} finite levels")
    lsb = (levels[-1] - levels[0]) / dac.LINES
    if not lsb > 0:
        raise BenchError("the sweep does not rise, so its sense or its codes are wrong")
    line = levels[0] + lsb * np.arange(dac.LINES + 1)
    inl = np.abs(levels - line).max() / lsb
    dnl = np.abs(np.diff(levels) - lsb).max() / lsb
    return float(inl), float(dnl)


def sweeps(levels):
    """The four sweeps of the static bench as differential levels of the swept path."""
    count = dac.LINES + 1
    if len(levels) != 4 * count:
        raise BenchError(f"{len(levels)} static levels, not {4 * count}")
    result = []
    for k, (p, n) in enumerate((("ip", "in"), ("ip", "in"), ("qp", "qn"), ("qp", "qn"))):
        result.append([level[p] - level[n] for level in levels[k * count:(k + 1) * count]])
    return result


def offsets(levels):
    """The midpoint of each sweep's end-point line, (level at code 0 + level at code 7) / 2, which
    ideal units and balanced return cells hold at zero."""
    return [(sweep[0] + sweep[-1]) / 2 for sweep in sweeps(levels)]


def units(levels):
    """Each cell's current, from the first sweep: turning on line n moves cell 2n from qn to ip
    and cell 2n+1 from in to qn."""
    count = dac.LINES + 1
    first = levels[:count]
    found = {}
    for n in range(dac.LINES):
        before, after = first[n], first[n + 1]
        found[2 * n] = after["ip"] - before["ip"]
        found[2 * n + 1] = before["in"] - after["in"]
    return found


def swap_errors(data, steps=None):
    """Code pairs and lines where the swapper node or a retimed line disagrees with equation 11."""
    steps = dac1_static_steps() if steps is None else steps
    errors = []
    for k, (i_code, q_code) in enumerate(steps):
        half = point(data, "v(vdd)", k) / 2
        for n, (i, q) in enumerate(zip(dac.thermometer(i_code), dac.thermometer(q_code))):
            seen = {"s": point(data, f"v(xdut.s{n})", k) > half,
                    "i": point(data, f"v(ri{n})", k) > half,
                    "q": point(data, f"v(rq{n})", k) > half}
            if seen != {"s": i == q, "i": bool(i), "q": bool(q)}:
                errors.append((i_code, q_code, n))
    return errors


def static_figures(data, r1_current):
    if not r1_current > 0:
        raise BenchError("R1 carries no current in the sense that the bench drives it")
    levels = static_levels(data)
    inl, dnl = zip(*(linearity(sweep) for sweep in sweeps(levels)))
    full_scale = [(sweep[-1] - sweep[0]) / 4 for sweep in sweeps(levels)]
    worst_full_scale = max(full_scale, key=lambda value: abs(value / r1_current - 1))
    common = max(abs(level[p] + level[n]) / 2 for level in levels for p, n in (("ip", "in"), ("qp", "qn")))
    offset = max(offsets(levels), key=abs)
    cells = list(units(levels).values())
    mean = sum(cells) / len(cells)
    spread = math.sqrt(sum((c - mean) ** 2 for c in cells) / (len(cells) - 1))
    return {
        "fs_error_pct": 100 * (worst_full_scale / r1_current - 1),
        "full_scale_ua": worst_full_scale * 1e6,
        "inl_lsb": max(inl),
        "dnl_lsb": max(dnl),
        "cm_shift_mv": 1e3 * common * 0.5 / r1_current,
        "offset_mv": 1e3 * abs(offset) * 0.5 / r1_current,
        "swap_errors": len(swap_errors(data)),
        "unit_ua": mean * 1e6,
        "unit_spread_pct": 100 * spread / mean,
    }


def settle_times(data, r1_current, steps=None, fs=SETTLE_FS):
    """For each clock edge that brings new codes, the time after it at which any output last leaves
    a band of half a unit about the level that its code sets. Seven units carry twice the R1
    current, and the return cells take three and a half units from each output.

    The window ends a twentieth of a period before the falling edge, whose feedthrough is a glitch
    of its own and not part of the settling of the new code. An output still outside the band at
    the end of the window reads the whole window.
    """
    steps = dac1_settle_steps() if steps is None else steps
    if not r1_current > 0:
        raise BenchError("R1 carries no current in the sense that the bench drives it")
    period = 1 / fs
    time = data["time"]
    edges = _rising_edges(data)
    if len(edges) < len(steps):
        raise BenchError(f"{len(edges)} rising clock edges for {len(steps)} steps")
    unit = 2 * r1_current / dac.LINES
    band = SETTLE_BAND * unit
    times = []
    for k in range(1, len(steps)):
        edge = edges[k]
        window = (time >= edge) & (time < edge + SETTLE_END * period)
        if window.sum() < 10:
            raise BenchError(f"period {k} is recorded with too few points")
        levels = dac.output_units(*steps[k])
        worst = 0.0
        for output in dac.OUTPUTS:
            current = -data[f"i(v{output})"]
            final = (levels[output] - dac.LINES / 2) * unit
            outside = np.flatnonzero(window & (np.abs(current - final) > band))
            if len(outside):
                last = outside[-1]
                worst = max(worst, time[min(last + 1, len(time) - 1)] - edge)
        times.append(worst)
    return times


def _column(data, name):
    if name not in data:
        raise BenchError(f"no column {name}")
    return data[name]


def _rising_edges(data):
    time = _column(data, "time")
    clock = _column(data, "v(clk)")
    half = _column(data, "v(vdd)") / 2
    rising = np.flatnonzero((clock[:-1] < half[:-1]) & (clock[1:] >= half[1:]))
    return [time[k] + (half[k] - clock[k]) / (clock[k + 1] - clock[k]) * (time[k + 1] - time[k]) for k in rising]


def _periods(data, r1_current, steps):
    """The steps, the rising clock edges that bring them and the unit current of a settling run."""
    steps = dac1_settle_steps() if steps is None else steps
    if not r1_current > 0:
        raise BenchError("R1 carries no current in the sense that the bench drives it")
    edges = _rising_edges(data)
    if len(edges) < len(steps) + 1:
        raise BenchError(f"{len(edges)} rising clock edges for {len(steps)} steps and the edge after them")
    return steps, edges, 2 * r1_current / dac.LINES


def charge_errors(data, r1_current, steps=None, fs=SETTLE_FS):
    """For each clock period that brings new codes, the differential charge of each path against the
    level its code sets, from one rising edge to the next, in percent of one unit over one period.

    Charge that the edges inject alike into both outputs of a path cancels; charge that a line couples
    into one output, or a level left short, does not.
    """
    steps, edges, unit = _periods(data, r1_current, steps)
    period = 1 / fs
    time = data["time"]
    errors = []
    for k in range(1, len(steps)):
        window = (time >= edges[k]) & (time <= edges[k + 1])
        if window.sum() < 10:
            raise BenchError(f"period {k} is recorded with too few points")
        levels = dac.output_units(*steps[k])
        charge = {}
        for output in dac.OUTPUTS:
            error = -data[f"i(v{output})"][window] - (levels[output] - dac.LINES / 2) * unit
            charge[output] = np.trapezoid(error, time[window])
        for p, n in (("ip", "in"), ("qp", "qn")):
            errors.append(100 * (charge[p] - charge[n]) / (unit * period))
    return errors


def delays(data, r1_current, steps=None, least=DELAY_STEP_UNITS):
    """The charge centroid of each step of a path's differential current by `least` units or more,
    after the rising edge that brings it. It is the integral of (final - current) from the edge to the
    next one, divided by (final - initial), so an ideal step at tau after the edge gives tau.

    The levels are those that the codes set, as in charge_errors, so the centroid is the path's
    charge error over the period with its sign turned, divided by the step. Charge that the edges
    couple into one output reads as delay, the more so the smaller the step, which is why only steps
    of half the full swing or more count; the charge row bounds the rest.
    """
    steps, edges, unit = _periods(data, r1_current, steps)
    paths = {}
    for p, n in (("ip", "in"), ("qp", "qn")):
        paths[p, n] = _column(data, f"i(v{n})") - _column(data, f"i(v{p})")
    time = data["time"]
    found = []
    for k in range(1, len(steps)):
        start, end = edges[k], edges[k + 1]
        inside = (time > start) & (time < end)
        if inside.sum() < 10:
            raise BenchError(f"period {k} is recorded with too few points")
        before, after = dac.output_units(*steps[k - 1]), dac.output_units(*steps[k])
        for (p, n), current in paths.items():
            step = (after[p] - after[n]) - (before[p] - before[n])
            if abs(step) < least:
                continue
            final = (after[p] - after[n]) * unit

            # the period's ends are interpolated, so that the integral starts on the edge itself
            span = np.concatenate(([start], time[inside], [end]))
            shortfall = final - np.interp(span, time, current)
            found.append(float(np.trapezoid(shortfall, span) / (step * unit)))
    if not found:
        raise BenchError(f"no step of a path by {least} units or more, so there is no delay to read")
    if not np.isfinite(found).all():
        raise BenchError("a delay is not finite")
    return found


def settle_figures(data):
    r1_current = -float(np.median(data["i(vr1_top)"]))
    times = settle_times(data, r1_current)
    errors = charge_errors(data, r1_current)
    centroids = delays(data, r1_current)
    return {"settle_ns": max(times) * 1e9, "charge_error_pct": max(abs(e) for e in errors),
            "delay_ns": max(centroids) * 1e9, "delay_least_ns": min(centroids) * 1e9}


BENCHES = {
    "static": ("dac1_static.txt", static_figures),
    "settle": ("dac1_settle.txt", settle_figures),
}


def figures(kind, folder):
    name, compute = BENCHES[kind]
    if kind == "static":
        data = read_wrdata(Path(folder) / name, bench_columns(kind), scale=STEP)
        return compute(data, -float(np.median(data["i(vr1_top)"])))
    return compute(read_wrdata(Path(folder) / name, bench_columns(kind)))


def bench_columns(kind):
    return dac_columns() + (["v(clk)"] if kind == "settle" else [])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.dacbench")
    parser.add_argument("kind", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="where the deck wrote its data (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        values = figures(arguments.kind, arguments.folder)
    except BenchError as error:
        print(f"dacbench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
