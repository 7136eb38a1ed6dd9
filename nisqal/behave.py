import math
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.linalg import expm

from nisqal import loop

CELLS = 7
STAGES = 3
PATHS = 2

# the cross inputs of the I path are inverted, so that both resonators sit at positive frequencies
CROSS_SIGN = (-1.0, 1.0)


@dataclass(frozen=True)
class Stage:
    """One integrator. switched_capacitance is the part of its capacitance that sits behind a
    mode switch of switch_ohms, at the virtual-ground side; with either at zero the whole
    capacitance is connected directly."""
    capacitance: float
    gain: float = math.inf
    unity_gain_hz: float = math.inf
    swing: float = math.inf
    input_capacitance: float = 0.0
    switched_capacitance: float = 0.0
    switch_ohms: float = 0.0

    @property
    def banked(self):
        return self.switched_capacitance > 0 and self.switch_ohms > 0


@dataclass(frozen=True)
class Path(loop.Resistors):
    """Elements of one path: its resistors, stages and DAC units per cell.

    dac1 and dac3 are the unit currents of the cells into stages 1 and 3, direct the
    unit voltages of the direct path at the quantizer, thresholds the comparator
    thresholds in volts.
    """
    stages: tuple
    dac1: tuple
    dac3: tuple
    direct: tuple
    thresholds: tuple


@dataclass(frozen=True)
class Loop:
    fs_hz: float
    paths: tuple
    bits: int
    delay: float = 0.5
    ff_cross_sign: float = 1.0
    clear_ohms: float = math.inf
    switch_off_ohms: float = math.inf
    run_length: int = 18
    clear_length: int = 4
    substeps: int = 1


@dataclass
class Run:
    """One batch of records; arrays are indexed [record, period, path, ...]."""
    codes: np.ndarray
    quantizer_inputs: np.ndarray
    states: np.ndarray
    fired: np.ndarray
    cleared: np.ndarray

    @property
    def levels(self):
        return (2.0 * self.codes - CELLS) / CELLS

    def complex_levels(self):
        levels = self.levels
        return levels[..., 0] + 1j * levels[..., 1]


def design(coefficients, fs_hz, r1, bits, rc_factor=1.0, delay=0.5, stage=None, scales=(1.0, 1.0, loop.STAGE3_SCALE),
           full_scale=loop.FULL_SCALE_V):
    """Both paths built from the R and C table of `loop.elements` for a set, every R C product
    scaled by rc_factor and each stage output at its state scale."""
    table = loop.elements(coefficients, fs_hz, r1, scales, rc_factor, full_scale)
    template = stage or Stage(capacitance=0.0)
    path = Path(
        stages=tuple(replace(template, capacitance=c) for c in (table.c1, table.c2, table.c3)),
        r1=table.r1, r2=table.r2, r3=table.r3, r_ff1=table.r_ff1, r_ff2=table.r_ff2,
        r_cross1=table.r_cross1, r_cross2=table.r_cross2, r_ff_cross=table.r_ff_cross,
        dac1=(table.dac1_unit,) * CELLS,
        dac3=(table.dac3_unit,) * CELLS,
        direct=(table.direct_unit,) * CELLS,
        thresholds=table.thresholds,
    )
    sign = -1.0 if coefficients.a2.imag < 0 else 1.0
    return Loop(fs_hz=fs_hz, paths=(path, path), bits=bits, delay=delay, ff_cross_sign=sign)


def with_bank(model, connected, switch_ohms):
    """The loop with each path's C1 split into `connected` farads and the rest behind a mode switch.

    A C1 at or below `connected` is left whole, as in the mode whose switch is off.
    """
    if not connected > 0:
        raise ValueError(f"the connected part of C1 must be positive, not {connected}")
    paths = []
    for path in model.paths:
        first = path.stages[0]
        switched = max(0.0, first.capacitance - connected)
        first = replace(first, switched_capacitance=switched, switch_ohms=switch_ohms if switched else 0.0)
        paths.append(replace(path, stages=(first,) + path.stages[1:]))
    return replace(model, paths=tuple(paths))


def mismatched(base, rng, resistor=0.0, capacitor=0.0, dac=0.0):
    """A copy of the loop with every element of each path drawn with its relative sigma."""
    def scaled(value, sigma):
        return value * (1.0 + sigma * rng.standard_normal())

    paths = []
    for path in base.paths:
        stages = []
        for s in path.stages:
            capacitance = scaled(s.capacitance, capacitor)
            # the switched part takes the same draw, so that the bank keeps its split
            switched = s.switched_capacitance * capacitance / s.capacitance if s.switched_capacitance else 0.0
            stages.append(replace(s, capacitance=capacitance, switched_capacitance=switched))
        stages = tuple(stages)
        resistors = {name: scaled(getattr(path, name), resistor)
                     for name in (f.name for f in fields(loop.Resistors))}
        cells = {name: tuple(scaled(unit, dac) for unit in getattr(path, name)) for name in ("dac1", "dac3")}
        paths.append(replace(path, stages=stages, **resistors, **cells))
    return replace(base, paths=tuple(paths))


class Counters:
    """Overload counters, one per path, each restarted by its own path's code change.

    A period counts when the path sits at an end code (0 or 7 with 3 bits; with 1 bit
    every code is an end code) equal to its code of the period before. A counter that
    reaches the run length fires. Counters held during a clear stay at zero.
    """

    def __init__(self, codes, bits, run_length):
        self.last = np.array(codes, dtype=int)
        self.bits = bits
        self.run_length = run_length
        self.run = np.zeros(self.last.shape, dtype=int)

    def update(self, codes, held=None):
        codes = np.asarray(codes, dtype=int)
        if codes.shape != self.last.shape or np.any((codes < 0) | (codes > CELLS)):
            raise ValueError(f"codes must be {self.last.shape} counts from 0 to {CELLS}")
        end = (codes == 0) | (codes == CELLS)
        self.run = np.where(end & (codes == self.last), self.run + 1, np.where(end, 1, 0))
        if held is not None:
            self.run[np.asarray(held)] = 0
        self.last = codes
        return self.run >= self.run_length

    def restart(self, records):
        self.run[np.asarray(records)] = 0


class _Network:
    """Node equations of both paths: M ds/dt = K s + B_current i + B_input u.

    x is a stage output, n its virtual ground when the OTA has a pole, and w the voltage on
    the switched part of a banked stage, which reaches the virtual ground through the mode
    switch. The clear switch sits across the whole bank, from n to x.
    """

    def __init__(self, model, clearing):
        self.model = model
        self.index = {}
        count = 0
        for p, path in enumerate(model.paths):
            for j, stage in enumerate(path.stages):
                self.index[p, j, "x"] = count
                count += 1
                if math.isfinite(stage.unity_gain_hz):
                    self.index[p, j, "n"] = count
                    count += 1
                if stage.banked:
                    self.index[p, j, "w"] = count
                    count += 1
        self.size = count
        mass = np.zeros((count, count))
        state = np.zeros((count, count))
        current = np.zeros((count, 2 * PATHS))
        inputs = np.zeros((count, PATHS))

        switch = 1.0 / model.switch_off_ohms + (1.0 / model.clear_ohms if clearing else 0.0)
        for p, path in enumerate(model.paths):
            other = 1 - p
            cross = CROSS_SIGN[p]
            sources = {
                0: [("u", p, path.r1, 1.0), ("x", (other, 0), path.r_cross1, cross)],
                1: [("x", (p, 0), path.r2, 1.0), ("x", (other, 1), path.r_cross2, cross)],
                2: [("x", (p, 1), path.r3, 1.0), ("x", (p, 0), path.r_ff2, 1.0),
                    ("x", (other, 0), path.r_ff_cross, cross * model.ff_cross_sign), ("u", p, path.r_ff1, 1.0)],
            }
            dac_column = {0: 2 * p, 2: 2 * p + 1}
            for j, stage in enumerate(path.stages):
                if not stage.capacitance > 0:
                    raise ValueError(f"path {p} stage {j + 1}: capacitance must be positive")
                x = self.index[p, j, "x"]
                n = self.index.get((p, j, "n"))
                # the equation row is the virtual-ground node, held in n's row when it is a state
                row = x if n is None else n
                total = 0.0
                for kind, source, ohms, sign in sources[j]:
                    if not ohms > 0:
                        raise ValueError(f"path {p} stage {j + 1}: a resistance must be positive, not {ohms}")
                    if math.isinf(ohms):
                        continue
                    conductance = 1.0 / ohms
                    total += conductance
                    if kind == "u":
                        inputs[row, source] += sign * conductance
                    else:
                        state[row, self.index[source[0], source[1], "x"]] += sign * conductance
                if j in dac_column:
                    current[row, dac_column[j]] = -1.0
                if not (0.0 <= stage.switched_capacitance <= stage.capacitance and 0.0 <= stage.switch_ohms < math.inf):
                    raise ValueError(f"path {p} stage {j + 1}: the switched part must lie within the capacitance "
                                     f"and its switch must have a finite resistance")
                c = stage.capacitance
                w = self.index.get((p, j, "w"))
                if w is not None:
                    c -= stage.switched_capacitance
                    if not c > 0:
                        raise ValueError(f"path {p} stage {j + 1}: a bank needs a part that is always connected")
                    series = 1.0 / stage.switch_ohms
                    mass[w, w] = stage.switched_capacitance
                    state[w, w] -= series
                if n is None:
                    # virtual ground n = x / gain, with no OTA pole
                    inverse = 0.0 if math.isinf(stage.gain) else 1.0 / stage.gain
                    mass[x, x] = c * (1.0 + inverse) + stage.input_capacitance * inverse
                    state[x, x] -= total * inverse + switch * (1.0 + inverse)
                    if w is not None:
                        # the mode switch carries (n + x - w) / Ron from the virtual ground into the switched part
                        state[x, x] -= series * (1.0 + inverse)
                        state[x, w] += series
                        state[w, x] += series * (1.0 + inverse)
                else:
                    unity = 2.0 * math.pi * stage.unity_gain_hz
                    mass[x, x] = 1.0
                    state[x, n] = unity
                    state[x, x] = -unity / stage.gain
                    mass[n, n] = c + stage.input_capacitance
                    mass[n, x] = c
                    state[n, n] -= total + switch
                    state[n, x] -= switch
                    if w is not None:
                        state[n, n] -= series
                        state[n, x] -= series
                        state[n, w] += series
                        state[w, n] += series
                        state[w, x] += series

        period = 1.0 / model.fs_hz
        self.a = np.linalg.solve(mass, state) * period
        self.b_current = np.linalg.solve(mass, current) * period
        self.b_input = np.linalg.solve(mass, inputs) * period

    def step(self, length):
        """Exact update over `length` periods with the currents held and the input linear in time."""
        n = self.size
        currents = 2 * PATHS
        width = n + currents + 2 * PATHS
        augmented = np.zeros((width, width))
        augmented[:n, :n] = self.a
        augmented[:n, n:n + currents] = self.b_current
        augmented[:n, n + currents:n + currents + PATHS] = self.b_input
        augmented[n + currents:n + currents + PATHS, n + currents + PATHS:] = np.eye(PATHS)
        exponential = expm(augmented * length)[:n]
        transition = exponential[:, :n]
        by_current = exponential[:, n:n + currents]
        by_input = exponential[:, n + currents:n + currents + PATHS]
        # the last block is the response to the input slope per period, so divide by the length
        by_slope = exponential[:, n + currents + PATHS:] / length
        return transition, by_current, by_input, by_slope


def _segments(model):
    edges = [0.0, model.delay, 1.0]
    segments = []
    for half, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
        if stop > start:
            width = (stop - start) / model.substeps
            segments += [(half, start + i * width, width) for i in range(model.substeps)]
    return segments


def _check(model):
    if model.bits not in (1, 3):
        raise ValueError(f"a {model.bits}-bit quantizer is not modelled (1 or 3 bits)")
    if not 0.0 <= model.delay < 1.0:
        raise ValueError(f"DAC delay {model.delay} is outside [0, 1) periods")
    if len(model.paths) != PATHS:
        raise ValueError("the loop has two paths")
    if model.run_length < 1 or model.clear_length < 0 or model.substeps < 1:
        raise ValueError("run length and substeps must be at least 1 and the clear length not negative")
    for p, path in enumerate(model.paths):
        if len(path.stages) != STAGES:
            raise ValueError(f"path {p} has {len(path.stages)} stages, not {STAGES}")
        for name in ("dac1", "dac3", "direct", "thresholds"):
            values = np.asarray(getattr(path, name), dtype=float)
            if values.shape != (CELLS,) or not np.all(np.isfinite(values)):
                raise ValueError(f"path {p}: {name} must be {CELLS} finite values")
        if np.any(np.diff(path.thresholds) <= 0):
            raise ValueError(f"path {p}: thresholds must rise")


def state_size(model):
    return _Network(model, clearing=False).size


def _linear_loop(model):
    """The loop over one period in [states, previous levels], linearised with v = k y + e.

    k is the level step over the threshold step of each path, the gain that the normalised
    loop of `loop.ntf_response` gives its quantizer. Returns the closed loop, its drive by e
    and its output v without e.
    """
    _check(model)
    network = _Network(model, clearing=False)
    size = network.size
    transition = np.eye(size)
    early = np.zeros((size, 2 * PATHS))
    late = np.zeros((size, 2 * PATHS))
    updates = {}
    for half, _, width in _segments(model):
        if width not in updates:
            updates[width] = network.step(width)
        step, by_current, _, _ = updates[width]
        transition, early, late = step @ transition, step @ early, step @ late
        if half == 0:
            early += by_current
        else:
            late += by_current

    levels = np.zeros((2 * PATHS, PATHS))
    output = np.zeros((PATHS, size))
    gain = np.zeros(PATHS)
    direct = np.zeros(PATHS)
    for p, path in enumerate(model.paths):
        levels[2 * p, p] = sum(path.dac1)
        levels[2 * p + 1, p] = sum(path.dac3)
        output[p, network.index[p, STAGES - 1, "x"]] = 1.0
        gain[p] = (2.0 / CELLS) / np.mean(np.diff(path.thresholds))
        direct[p] = sum(path.direct)
    k = np.diag(gain)
    by_early, by_late = early @ levels, late @ levels
    closed = np.block([[transition + by_late @ k @ output, by_early - by_late @ k @ np.diag(direct)],
                       [k @ output, -k @ np.diag(direct)]])
    drive = np.vstack([by_late, np.eye(PATHS)])
    reading = np.hstack([k @ output, -k @ np.diag(direct)])
    return closed, drive, reading


def linear_ntf(model, frequencies, complex_band):
    """NTF of the linearised loop at frequencies given as fractions of fs.

    For a complex band it is the response of I + jQ at +f to noise e^(j 2 pi f n) in I + jQ,
    which is [1, j] H [1, -j] / 2 of the 2 x 2 NTF H; for a real band it is H of the I path.
    """
    closed, drive, reading = _linear_loop(model)
    identity = np.eye(closed.shape[0])
    combine = np.array([1.0, 1.0j])
    values = []
    for f in np.atleast_1d(frequencies):
        h = reading @ np.linalg.solve(np.exp(2j * np.pi * f) * identity - closed, drive) + np.eye(PATHS)
        values.append(combine @ h @ combine.conj() / 2 if complex_band else h[0, 0])
    return np.array(values)


def out_of_band_gain(model, complex_band, points=4001):
    """Largest NTF magnitude over the whole circle, as `sets.oob_gain` reads it."""
    return float(np.abs(linear_ntf(model, np.linspace(-0.5, 0.5, points), complex_band)).max())


def simulate(model, stimulus, periods, initial=None, records=1, noise=None):
    """Run `records` copies of the loop for `periods` periods from their initial states.

    stimulus(t) gives the differential inputs of both paths at times t in periods, shape
    (len(t), 2) for all records or (len(t), records, 2) for each. initial is an array
    (records, state size) or None for rest. noise is (density in V^2/Hz, seed) of white
    noise added to each path's input, one draw per record.
    """
    _check(model)
    if periods < 1:
        raise ValueError("at least one period")
    normal = _Network(model, clearing=False)
    clear = _Network(model, clearing=True) if model.clear_length and math.isfinite(model.clear_ohms) else None
    size = normal.size
    state = np.zeros((records, size)) if initial is None else np.array(initial, dtype=float)
    if state.shape != (records, size):
        raise ValueError(f"initial states must have shape {(records, size)}, not {state.shape}")

    segments = _segments(model)
    widths = sorted({width for _, _, width in segments})
    updates = {width: normal.step(width) for width in widths}
    clearing_updates = {width: clear.step(width) for width in widths} if clear else None

    # input at every segment edge, shared by all records unless the stimulus gives one per record
    starts = np.array([start for _, start, _ in segments])
    edge_times = np.append((np.arange(periods)[:, None] + starts[None, :]).ravel(), float(periods))
    signal = np.asarray(stimulus(edge_times), dtype=float)
    if signal.shape not in ((len(edge_times), PATHS), (len(edge_times), records, PATHS)):
        raise ValueError(f"the stimulus gives shape {signal.shape}, not ({len(edge_times)}, [{records},] {PATHS})")
    if noise is not None:
        density, seed = noise
        # white noise of one-sided density S at edges spaced Ts / (2 substeps) has variance S f_edge / 2
        spacing = 1.0 / (len(segments) * model.fs_hz)
        sigma = math.sqrt(density / (2 * spacing))
        rng = np.random.default_rng(seed)
        if signal.ndim == 2:
            signal = np.repeat(signal[:, None, :], records, axis=1)
        signal = signal + sigma * rng.standard_normal(signal.shape)
    if not np.all(np.isfinite(signal)):
        raise ValueError("the stimulus is not finite")
    count = len(segments)

    def drive(table):
        contributions = []
        for k, (_, _, width) in enumerate(segments):
            _, _, by_input, by_slope = table[width]
            start = signal[k:len(edge_times) - 1:count]
            stop = signal[k + 1::count]
            contributions.append(start @ by_input.T + (stop - start) @ by_slope.T)
        return contributions

    driven = drive(updates)
    driven_clear = drive(clearing_updates) if clear else None

    x_index = np.array([[normal.index[p, j, "x"] for j in range(STAGES)] for p in range(PATHS)])
    swing = np.array([[s.swing for s in path.stages] for path in model.paths])
    thresholds = np.array([path.thresholds for path in model.paths])
    dac = np.array([[path.dac1, path.dac3] for path in model.paths])
    direct = np.array([path.direct for path in model.paths])
    clipped = np.any(np.isfinite(swing))

    codes = np.zeros((records, periods, PATHS), dtype=np.int8)
    quantizer = np.zeros((records, periods, PATHS))
    stages = np.zeros((records, periods, PATHS, STAGES))
    fired = np.zeros((records, periods, PATHS), dtype=bool)
    cleared = np.zeros((records, periods), dtype=bool)

    def decide(level_input):
        above = level_input[:, :, None] > thresholds[None]
        if model.bits == 1:
            above = np.repeat(above[:, :, CELLS // 2:CELLS // 2 + 1], CELLS, axis=2)
        return above

    def currents(cells):
        signs = 2.0 * cells - 1.0
        return np.einsum("rpc,pkc->rpk", signs, dac).reshape(records, 2 * PATHS)

    def direct_volts(cells):
        return np.einsum("rpc,pc->rp", 2.0 * cells - 1.0, direct)

    # the DAC before the first sample holds the code of the initial stage-3 outputs
    previous = decide(state[:, x_index[:, 2]])
    counters = Counters(np.sum(previous, axis=2), model.bits, model.run_length)
    clear_left = np.zeros(records, dtype=int)

    for n in range(periods):
        y = state[:, x_index[:, 2]] - direct_volts(previous)
        present = decide(y)
        code = np.sum(present, axis=2)
        codes[:, n] = code
        quantizer[:, n] = y
        stages[:, n] = state[:, x_index]

        hit = counters.update(code, held=clear_left > 0)
        fired[:, n] = hit
        start = np.any(hit, axis=1)
        if model.clear_length:
            clear_left[start] = model.clear_length
        counters.restart(start)
        active = clear_left > 0
        cleared[:, n] = active

        held = (currents(previous), currents(present))
        for k, (half, _, width) in enumerate(segments):
            transition, by_current, _, _ = updates[width]
            following = state @ transition.T + held[half] @ by_current.T + driven[k][n]
            if clear is not None and np.any(active):
                transition, by_current, _, _ = clearing_updates[width]
                during = state @ transition.T + held[half] @ by_current.T + driven_clear[k][n]
                following = np.where(active[:, None], during, following)
            state = following
            if clipped:
                limited = np.clip(state[:, x_index], -swing, swing)
                state[:, x_index] = limited
        clear_left = np.maximum(clear_left - 1, 0)
        previous = present

    return Run(codes=codes, quantizer_inputs=quantizer, states=stages, fired=fired, cleared=cleared)


def initial_states(model, records, scale, seed):
    """Random stage outputs of up to `scale` volts, one set per record, from a fixed seed."""
    rng = np.random.default_rng(seed)
    return rng.uniform(-scale, scale, size=(records, state_size(model)))


def tone(amplitude_dbfs, cycles, periods, complex_band, phase_degrees=90.0, start=None, full_scale=loop.FULL_SCALE_V):
    """A coherent tone of `cycles` cycles in `periods` periods.

    I is A sin(w (t - start)) and Q lags it by `phase_degrees` (always 90 for a complex
    band, which gives a positive-frequency tone). Without a start the tone runs from
    t = 0 on, and the settling periods absorb the step that Q makes there. With a start
    each path is held at zero until its own zero crossing nearest to it (`path_starts`),
    so that no path starts with a step.
    """
    amplitude = full_scale * 10 ** (amplitude_dbfs / 20)
    omega = 2 * math.pi * cycles / periods
    lag = math.radians(90.0 if complex_band else phase_degrees)
    lags = (0.0, lag)
    if start is not None:
        begins = path_starts(cycles, periods, complex_band, phase_degrees, start)

    def stimulus(t):
        t = np.asarray(t, dtype=float)
        phase = omega * (t - (start or 0))
        paths = [amplitude * np.sin(phase - each) for each in lags]
        if start is not None:
            paths = [np.where(t >= begin, path, 0.0) for path, begin in zip(paths, begins)]
        return np.stack(paths, axis=-1)

    return stimulus


def path_starts(cycles, periods, complex_band, phase_degrees, start):
    """Period at which each path of `tone` starts: I at `start`, Q at its zero crossing nearest to it.

    Of two crossings equally near, the earlier is taken, so Q 90 degrees behind I starts
    a quarter cycle before I, at its falling zero crossing, and both paths pass both of
    their peaks within three quarters of a cycle from `start`.
    """
    lag = (90.0 if complex_band else phase_degrees) % 180.0
    offset = lag if lag < 90.0 else lag - 180.0
    return (float(start), start + offset / 360.0 * periods / cycles)


def image_tones(amplitude_dbfs, bins, record, full_scale=loop.FULL_SCALE_V):
    """Complex tones at the given bins of a `record`-period record, each at the given level.

    Tone k of N starts at the Newman phase pi k^2 / N. In phase, three tones at -12 dBFS
    add to a peak of -2.5 dBFS, and these phases bring it to -3.6 dBFS.
    """
    amplitude = full_scale * 10 ** (amplitude_dbfs / 20)
    count = len(bins)
    phases = [math.pi * k * k / count for k in range(count)]

    def stimulus(t):
        t = np.asarray(t, dtype=float)
        total = sum(amplitude * np.exp(1j * (2 * math.pi * b * t / record + phase)) for b, phase in zip(bins, phases))
        return np.stack([total.real, total.imag], axis=-1)

    if any(b != int(b) or b == 0 for b in bins) or len(set(bins)) != count:
        raise ValueError(f"tone bins must be distinct nonzero whole bins, not {bins}")
    return stimulus


def stability_run(model, mode, amplitude_dbfs, tone_hz, budgets, settle=64, phase_degrees=90.0, hold_cycles=None):
    """Verdict of one amplitude held from each path's zero crossing through both its peaks.

    The window runs from the first path's start to the second peak of the later path, or
    for `hold_cycles` tone cycles after the later path's start.
    """
    from nisqal import spectrum

    complex_band = mode.band == "complex"
    cycle = mode.fs_hz / tone_hz
    starts = path_starts(1.0, cycle, complex_band, phase_degrees, settle)
    first = math.floor(min(starts))
    if hold_cycles is None:
        last = max(spectrum.hold_window(math.ceil(begin), tone_hz, mode.fs_hz)[1] for begin in starts)
    else:
        last = math.ceil(max(starts) + hold_cycles * cycle)
    if first < 0:
        raise ValueError(f"a path would start at period {first}; settle {settle} periods is too short")
    periods = last + 1
    stimulus = tone(amplitude_dbfs, periods / cycle, periods, complex_band, phase_degrees, settle)
    run = simulate(model, stimulus, periods)
    return spectrum.stability(run.fired[0], run.states[0], budgets, (first, last)), run


@dataclass(frozen=True)
class ShortForm:
    """The short SNDR record of a mode: settling and filter start-up, record, tone bin, filter taps."""
    settle: int
    record: int
    tone_bin: int
    taps: int


# each filter leaves 31 periods of the settling to the loop itself
SHORT_FORMS = {
    "quadrature-2M": ShortForm(settle=192, record=512, tone_bin=4, taps=161),
    "narrowband-real": ShortForm(settle=256, record=1024, tone_bin=3, taps=225),
}


def sndr_of_records(run, mode, form, record_length=None):
    """SNDR of each record of a run, I + jQ for a complex band and I and Q pooled for a real one."""
    from nisqal import spectrum

    length = record_length or form.record
    if length % form.record:
        raise ValueError(f"a record of {length} periods is not a whole number of short records")
    tone_bin = form.tone_bin * length // form.record
    complex_band = mode.band == "complex"
    taps = spectrum.decimation_filter(mode.fs_hz, mode.band_edges_hz, complex_band, form.taps)
    if run.codes.shape[1] != form.settle + length:
        raise ValueError(f"the run has {run.codes.shape[1]} periods, not {form.settle} + {length}")
    values = []
    for r in range(run.codes.shape[0]):
        records = [run.complex_levels()[r]] if complex_band else [run.levels[r, :, 0], run.levels[r, :, 1]]
        values.append(spectrum.sndr_db(records, mode.fs_hz, mode.band_edges_hz, tone_bin, complex_band,
                                       taps, form.settle))
    return np.array(values)


def sndr_run(model, mode, form, amplitude_dbfs=-6.0, record_length=None, records=1, scale=1e-3, seed=1):
    """Runs of the SNDR record from initial states that differ only by a seeded draw."""
    length = record_length or form.record
    periods = form.settle + length
    cycles = form.tone_bin * periods / form.record
    stimulus = tone(amplitude_dbfs, cycles, periods, mode.band == "complex")
    initial = initial_states(model, records, scale, seed)
    return simulate(model, stimulus, periods, initial=initial, records=records)


def short_form_band(model, mode, records=200, seed=1, amplitude_dbfs=-6.0):
    """The 0.5 to 99.5 percentile band of the short-form SNDR over records that differ only in their initial state."""
    from nisqal import spectrum

    form = SHORT_FORMS[mode.name]
    run = sndr_run(model, mode, form, amplitude_dbfs, records=records, seed=seed)
    values = sndr_of_records(run, mode, form)
    return spectrum.percentile_band(values), values


def mode_loops():
    """The loop of each mode file, on its own set and state scales, with the chosen R1."""
    from nisqal import modes

    all_modes = modes.load_all()
    r1, _ = loop.choose_r1(all_modes.values())
    return {name: (mode, design(mode.coefficients, mode.fs_hz, r1, mode.quantizer_bits, scales=mode.scales))
            for name, mode in all_modes.items()}


def report():
    import time

    from nisqal import spectrum

    lines = []
    for name, (mode, model) in mode_loops().items():
        form = SHORT_FORMS[name]
        taps = spectrum.decimation_filter(mode.fs_hz, mode.band_edges_hz, mode.band == "complex", form.taps)
        low, high = spectrum.stop_edges_hz(mode.fs_hz, mode.band_edges_hz, mode.band == "complex", form.taps)
        rejection = spectrum.stopband_rejection_db(taps, mode.fs_hz, (low, high))
        timings = {}
        for label, length in (("short", form.record), ("long", 16384)):
            start = time.perf_counter()
            run = sndr_run(model, mode, form, record_length=length)
            timings[label] = time.perf_counter() - start
        long_figure = sndr_of_records(run, mode, form, record_length=16384)[0]
        start = time.perf_counter()
        band, values = short_form_band(model, mode)
        timings["band"] = time.perf_counter() - start
        from scipy import signal

        # how little the filter takes off just past the band, where the 1-bit noise climbs (review B3)
        points = mode.band_edges_hz[1] + np.array([0.2e6, 0.6e6])
        _, response = signal.freqz(taps, worN=points, fs=mode.fs_hz)
        lines += [
            f"{name}: filter {form.taps} taps, stop band beyond {low / 1e6:.3f} and {high / 1e6:.3f} MHz, "
            f"{rejection:.1f} dB, " + ", ".join(f"{-20 * np.log10(abs(r)):.1f} dB down at {f / 1e6:g} MHz"
                                             for f, r in zip(points, response)),
            f"{name}: one record of {form.settle} + {form.record} periods {timings['short']:.2f} s, "
            f"of {form.settle} + 16384 periods {timings['long']:.2f} s, 200 records with figures {timings['band']:.2f} s",
            f"{name}: SNDR at -6 dBFS, 16384 periods {long_figure:.1f} dB, short form median "
            f"{np.median(values):.1f} dB, band {band.low:.1f} to {band.high:.1f} dB",
        ]
    return "\n".join(lines)


def band_coverage(model, mode, seeds=(1, 2, 3, 4, 5), records=1000, sizes=(200, 1000)):
    """Share of fresh records inside a percentile band built from `size` records of another seed.

    For each size, the mean and the least share over every ordered pair of seeds.
    """
    from nisqal import spectrum

    form = SHORT_FORMS[mode.name]
    values = {seed: sndr_of_records(sndr_run(model, mode, form, records=records, seed=seed), mode, form)
              for seed in seeds}
    found = {}
    for size in sizes:
        shares = []
        for a in seeds:
            band = spectrum.percentile_band(values[a][:size])
            shares += [np.mean([band.contains(v) for v in values[b]]) for b in seeds if b != a]
        found[size] = (float(np.mean(shares)), float(np.min(shares)))
    return found


if __name__ == "__main__":
    import sys

    if sys.argv[1:] == ["coverage"]:
        mode, model = mode_loops()["quadrature-2M"]
        for size, (mean, least) in band_coverage(model, mode).items():
            print(f"{mode.name}: a band from {size} records holds {100 * mean:.1f} % of fresh records on average, "
                  f"{100 * least:.1f} % at worst over 20 pairs of seeds")
    else:
        print(report())
