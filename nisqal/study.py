import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from nisqal import behave, grid, loop, modes, sets, spectrum
from nisqal.size import switch

AMPLITUDES_DBFS = (-5.0, -4.0, -3.0, -2.0, -1.0, 0.0)
MSI_LIMIT_DBFS = -4.0
# the longest end-code run of the stable loop at -4 dBFS is 12 periods (narrowband-real,
# RC 0.59, 200 draws of 8,192 periods), and the run length keeps half again above it
RUN_LENGTH = 18
RUN_MARGIN = 1.5
PLAN_RUN_LENGTH = 16
# the -4 dBFS hold of the study, long enough to show the tail of the end-code runs
STUDY_HOLD = 8192
PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"
DRIFT_ROW = "nisqal:study:rc_drift"


@dataclass(frozen=True)
class Drift:
    """The figures of one mode at one RC factor."""
    mode: str
    rc: float
    sndr_db: float
    msi_dbfs: float
    swings: tuple
    longest_run: int
    oob_gain: float
    bits: int

    def misses(self):
        found = []
        if not self.sndr_db >= loop.SNDR_ROWS_DB[self.mode]:
            found.append(f"SNDR {self.sndr_db:.1f} dB")
        if self.rc == 1.0 and not self.oob_gain <= sets.OOB_LIMITS[self.bits]:
            found.append(f"out-of-band gain {self.oob_gain:.2f} above {sets.OOB_LIMITS[self.bits]:g}")
        if not self.msi_dbfs >= MSI_LIMIT_DBFS:
            found.append(f"maximum stable input {self.msi_dbfs:g} dBFS")
        for j, (swing, budget) in enumerate(zip(self.swings, loop.OTA_SWING_V)):
            if not swing <= budget:
                found.append(f"stage {j + 1} swing {swing:.3f} V over {budget} V")
        if not self.longest_run * RUN_MARGIN <= RUN_LENGTH:
            found.append(f"end-code run {self.longest_run} against a run length of {RUN_LENGTH}")
        return found


def longest_runs(codes, bits):
    """Longest run of one end code in each path, as the overload counter counts it, over a run's records."""
    counters = behave.Counters(codes[:, 0], bits, RUN_LENGTH)
    longest = np.zeros(codes.shape[2], dtype=int)
    for n in range(codes.shape[1]):
        counters.update(codes[:, n])
        longest = np.maximum(longest, counters.run.max(axis=0))
    return longest


def c1_connected(r1):
    """The part of the C1 bank that is always connected, the smallest C1 of any mode."""
    return min(loop.elements(m.coefficients, m.fs_hz, r1, m.scales).c1 for m in modes.load_all().values())


def mode_model(mode, rc, r1, clip=False, mode_switch_ohms=0.0):
    """The loop of a mode, with the rest of its C1 behind a mode switch of mode_switch_ohms when that is given."""
    model = behave.design(mode.coefficients, mode.fs_hz, r1, mode.quantizer_bits, rc_factor=rc, scales=mode.scales)
    if mode_switch_ohms:
        model = behave.with_bank(model, c1_connected(r1), mode_switch_ohms)
    if not clip:
        return model
    paths = tuple(replace(path, stages=tuple(replace(stage, swing=limit) for stage, limit in
                                             zip(path.stages, clip_levels())))
                  for path in model.paths)
    return replace(model, paths=paths)


def clip_levels():
    """Where each OTA output saturates, twice the swing that it carries with its headroom kept."""
    return tuple(2 * swing for swing in loop.OTA_SWING_V)


def drift_factor(mode, rc, r1, draws=sets.DRAWS, hold=STUDY_HOLD, mode_switch_ohms=0.0):
    """SNDR with R1 noise, maximum stable input, stage swings, end-code runs and out-of-band gain
    at one RC factor, with the mode switch in the C1 bank."""
    model = mode_model(mode, rc, r1, mode_switch_ohms=mode_switch_ohms)
    oob_gain = behave.out_of_band_gain(model, mode.band == "complex")
    form = behave.SHORT_FORMS[mode.name]
    length = sets.LONG_RECORDS[mode.name]
    periods = form.settle + length
    stimulus = behave.tone(-6.0, form.tone_bin * periods / form.record, periods, mode.band == "complex")
    run = behave.simulate(model, stimulus, periods, noise=(loop.noise_density(r1, mode=mode), 1))
    sndr = float(behave.sndr_of_records(run, mode, form, record_length=length)[0])

    # each amplitude held for a full tone cycle from each path's zero crossing
    tone_hz = sets.TONES_HZ[mode.name]
    phase = sets.NBR_PHASE
    verdicts = {}
    for amplitude in AMPLITUDES_DBFS:
        verdicts[amplitude], _ = behave.stability_run(model, mode, amplitude, tone_hz, loop.OTA_SWING_V,
                                                      phase_degrees=phase, hold_cycles=1.0)
    msi = spectrum.max_stable_input_dbfs(verdicts)

    # swings and end-code runs of the stable loop at -4 dBFS over many draws
    complex_band = mode.band == "complex"
    settle = 64
    periods = settle + hold
    cycles = tone_hz / mode.fs_hz * periods
    stimulus = behave.tone(-4.0, cycles, periods, complex_band, phase, settle)
    first = math.floor(min(behave.path_starts(cycles, periods, complex_band, phase, settle)))
    held = behave.simulate(model, stimulus, periods, initial=behave.initial_states(model, draws, 1e-3, sets.SEED),
                           records=draws)
    swings = tuple(float(v) for v in np.abs(held.states[:, first:]).max(axis=(0, 1, 2)))
    longest = int(longest_runs(held.codes[:, first:], model.bits).max())
    return Drift(mode.name, rc, sndr, msi, swings, longest, oob_gain, model.bits)


def _drift_job(arguments):
    mode, rc, r1, mode_switch_ohms = arguments
    return drift_factor(mode, rc, r1, mode_switch_ohms=mode_switch_ohms)


def pool(workers):
    # spawn, because a forked child of a process whose BLAS runs threads can deadlock
    return ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("spawn"))


def drift(chosen, workers=1, factors=sets.STUDY_RC, mode_switch_ohms=0.0):
    """The drift table over the RC factors; mode_switch_ohms is one value or a map from factor to value."""
    r1, _ = loop.choose_r1(modes.load_all().values())
    if not isinstance(mode_switch_ohms, dict):
        mode_switch_ohms = {rc: mode_switch_ohms for rc in factors}
    jobs = [(mode, rc, r1, mode_switch_ohms[rc]) for mode in chosen for rc in factors]
    if workers > 1:
        with pool(workers) as executor:
            return list(executor.map(_drift_job, jobs))
    return [_drift_job(job) for job in jobs]


def drift_table(results):
    lines = ["mode              RC    SNDR dB  MSI dBFS  swings V (stages 1, 2, 3)   longest run  OOB gain  misses"]
    for d in results:
        misses = "; ".join(d.misses()) or "none"
        lines.append(f"{d.mode:16s} {d.rc:5.2f} {d.sndr_db:8.1f} {d.msi_dbfs:8g}  "
                     + " ".join(f"{v:6.3f}" for v in d.swings) + f"   {d.longest_run:11d}  {d.oob_gain:8.2f}  {misses}")
    return "\n".join(lines)


def drift_misses(results):
    return [f"{d.mode} at RC {d.rc:g}: {text}" for d in results for text in d.misses()]


def pending_drift_row(path=PENDING):
    """The drift row of the pending list, or None when it is not on the list."""
    for line in Path(path).read_text().splitlines():
        if line.split(maxsplit=1)[:1] == [DRIFT_ROW]:
            return line
    return None


def check_pending(results, path=PENDING):
    """The drift study as a test: every miss is named on the pending row, and the row goes when none is left."""
    misses = drift_misses(results)
    row = pending_drift_row(path)
    if not misses:
        return [] if row is None else [f"{DRIFT_ROW} is on the pending list, but every figure holds"]
    if row is None:
        return [f"not on the pending list: {miss}" for miss in misses]
    return [f"not named on {DRIFT_ROW}: {miss}" for miss in misses if miss not in row]


# per-path counters (V3)

V3_LEVELS_DBFS = (-6.0, -4.0)
V3_PHASES = (0.0, 45.0, 90.0, 135.0)
V3_BINS = (1, 2, 3)


def tone_batch(tones, periods):
    """One stimulus giving each record its own tone, from (amplitude, cycles, complex, phase, start) tuples."""
    stimuli = [behave.tone(amplitude, cycles, periods, complex_band, phase, start)
               for amplitude, cycles, complex_band, phase, start in tones]

    def stimulus(t):
        return np.stack([each(t) for each in stimuli], axis=1)

    return stimulus


def counter_runs(mode, rc, r1, run_length=RUN_LENGTH):
    """Firings and longest single-path end-code run over the V3 matrix of levels, phases and low bins.

    Each record holds one tone from each path's own zero crossing after 512 settling
    periods, which the latest start of a lagging path needs, for one short record.
    """
    model = replace(mode_model(mode, rc, r1), run_length=run_length, clear_length=0)
    form = behave.SHORT_FORMS[mode.name]
    start = 512
    periods = start + form.record
    tones, labels = [], []
    for level in V3_LEVELS_DBFS:
        for phase in V3_PHASES:
            for tone_bin in V3_BINS:
                # the complex mode takes the same real tones, so that its paths are driven out of quadrature too
                tones.append((level, tone_bin * periods / form.record, False, phase, start))
                labels.append((level, phase, tone_bin))
    run = behave.simulate(model, tone_batch(tones, periods), periods, records=len(tones))
    fired = run.fired.any(axis=(1, 2))
    longest = [int(longest_runs(run.codes[r:r + 1], model.bits).max()) for r in range(len(tones))]
    return [(label, bool(f), n) for label, f, n in zip(labels, fired, longest)]


def _counter_job(arguments):
    return arguments[0].name, arguments[1], counter_runs(*arguments)


def counter_study(chosen, workers=1, factors=sets.STUDY_RC, run_length=RUN_LENGTH):
    r1, _ = loop.choose_r1(modes.load_all().values())
    jobs = [(mode, rc, r1, run_length) for mode in chosen for rc in factors]
    if workers > 1:
        with pool(workers) as executor:
            return list(executor.map(_counter_job, jobs))
    return [_counter_job(job) for job in jobs]


def chosen_run_length(results, margin=RUN_MARGIN):
    """The run length that the longest stable end-code run at -4 dBFS needs with the margin, the
    plan's 16 at least, and that run."""
    longest = max(n for _, _, rows in results for (level, _, _), _, n in rows if level == -4.0)
    return max(PLAN_RUN_LENGTH, math.ceil(margin * longest)), longest


# overload and recovery (S5)

OVERLOAD_DBFS = (0.0, 2.0)
OVERLOAD_PERIODS = 256
RETURN_PERIODS = 512
QUIET_AFTER = 64
RECOVERY_DRAWS = 20


def recovery_run(mode, rc, r1, level, run_length, clear_length, clear_ohms, draws=RECOVERY_DRAWS,
                 mode_switch_ohms=0.0):
    """Overload at `level` for 256 periods, then -6 dBFS; firings after the first 64 periods of the return.

    The OTA outputs clip at clip_levels(). With clear_length 0 the counters still count
    but nothing is cleared, which is the loop without the detector. The clear reaches the
    switched part of C1 through the mode switch.
    """
    model = replace(mode_model(mode, rc, r1, clip=True, mode_switch_ohms=mode_switch_ohms), run_length=run_length,
                    clear_length=clear_length, clear_ohms=clear_ohms)
    complex_band = mode.band == "complex"
    tone_hz = sets.TONES_HZ[mode.name]
    periods = OVERLOAD_PERIODS + RETURN_PERIODS
    cycles = tone_hz / mode.fs_hz * periods
    loud = behave.tone(level, cycles, periods, complex_band, sets.NBR_PHASE)
    quiet = behave.tone(-6.0, cycles, periods, complex_band, sets.NBR_PHASE)

    def stimulus(t):
        t = np.asarray(t, dtype=float)
        return np.where((t < OVERLOAD_PERIODS)[:, None], loud(t), quiet(t))

    run = behave.simulate(model, stimulus, periods, initial=behave.initial_states(model, draws, 1e-3, sets.SEED),
                          records=draws)
    overloaded = run.fired[:, :OVERLOAD_PERIODS].any(axis=(1, 2))
    after = run.fired[:, OVERLOAD_PERIODS + QUIET_AFTER:].any(axis=(1, 2))
    events = run.fired[:, OVERLOAD_PERIODS:].any(axis=2) | run.cleared[:, OVERLOAD_PERIODS:]
    last = [int(np.flatnonzero(row)[-1]) + 1 if row.any() else 0 for row in events]
    return {"overloaded": int(overloaded.sum()), "unrecovered": int(after.sum()), "draws": draws,
            "periods_to_recover": max(last)}


def switch_for_clear(clear_length, capacitance, fs_hz, residue=0.01):
    """Largest switch resistance that leaves less than `residue` of the state in `clear_length` periods."""
    return clear_length / (fs_hz * capacitance * math.log(1 / residue))


def _recovery_job(arguments):
    mode, rc, r1, level, run_length, clear_length, corner, clear_ohms, mode_switch_ohms = arguments
    result = recovery_run(mode, rc, r1, level, run_length, clear_length, clear_ohms, mode_switch_ohms=mode_switch_ohms)
    return dict(result, mode=mode.name, rc=rc, level=level, clear_length=clear_length, corner=corner)


def recovery_study(chosen, corners, clear_length, workers=1, factors=sets.STUDY_RC, run_length=RUN_LENGTH):
    """Recovery from 0 and +2 dBFS at each corner, without the detector and with the clear.

    corners maps a corner name to the clear switch's and the mode switch's resistance there.
    """
    r1, _ = loop.choose_r1(modes.load_all().values())
    jobs = []
    for mode in chosen:
        for rc in factors:
            for level in OVERLOAD_DBFS:
                for corner, (clear_ohms, mode_switch_ohms) in corners.items():
                    for length in (0, clear_length):
                        jobs.append((mode, rc, r1, level, run_length, length, corner, clear_ohms, mode_switch_ohms))
    if workers > 1:
        with pool(workers) as executor:
            return list(executor.map(_recovery_job, jobs))
    return [_recovery_job(job) for job in jobs]


CAP_HIGH = 1.136


def clear_table(chosen, switch_ohms, residue=0.01, mode_switch_ohms=0.0):
    """For each mode and clear length, the largest residue of its capacitors with the given switches
    at the worst point, the residue of its largest capacitor by exp(-L Ts / (R C)) alone, and the
    switch resistance that this formula allows for `residue`."""
    r1, _ = loop.choose_r1(modes.load_all().values())
    capacitors = switch_capacitors(r1)
    rows = []
    for mode in chosen:
        own = [c for c in capacitors if c.mode == mode.name]
        largest = max(c.farads for c in own)
        for length in switch.CLEAR_LENGTHS:
            left = max(switch.clear_residue(length, c.fs_hz, c.farads, switch_ohms, c.switched, mode_switch_ohms)
                       for c in own)
            rows.append((mode.name, length, left, switch.clear_residue(length, mode.fs_hz, largest, switch_ohms),
                         switch_for_clear(length, largest, mode.fs_hz, residue)))
    return rows


# the mode and clear switches

def switched_share(r1):
    """The largest share of a mode's C1 that sits behind the mode switch."""
    connected = c1_connected(r1)
    c1 = [loop.elements(m.coefficients, m.fs_hz, r1, m.scales).c1 for m in modes.load_all().values()]
    return max((c - connected) / c for c in c1)


def switch_capacitors(r1):
    """Every capacitor that the clear discharges, at high capacitance, with the swing of its OTA a side."""
    connected = c1_connected(r1)
    found = []
    for mode in modes.load_all().values():
        table = loop.elements(mode.coefficients, mode.fs_hz, r1, mode.scales)
        for j, c in enumerate((table.c1, table.c2, table.c3)):
            switched = (c - connected) * CAP_HIGH if j == 0 else 0.0
            found.append(switch.Capacitor(mode.name, j + 1, mode.fs_hz, c * CAP_HIGH,
                                          loop.OTA_SWING_V[j] / 2 + switch.COMMON_MODE_TOLERANCE,
                                          switched))
    return found


@dataclass(frozen=True)
class Switches:
    """The chosen gates, and (clear ohms, mode ohms) at the typical point and at the clear's worst point.

    centre is the worst reading with the terminals at 1.0 V alone, and later_stages the clear of
    C2 and C3 alone at the chosen length.
    """
    r1: float
    mode: switch.ModeSwitch
    clear: switch.Clear
    corners: dict
    centre: switch.Reading
    later_stages: switch.Clear
    mode_by_factor: dict


RC_TOLERANCE = 0.01


def rc_range(temp):
    """Least and greatest RC factor over res and cap at one temperature, with the card's coefficient."""
    nominal = grid.xhigh_po_ohms(5.73, 80.0) * grid.mim_farads(12.0, 12.0)
    values = [grid.xhigh_po_ohms(5.73, 80.0, res, temp) * grid.mim_farads(12.0, 12.0, cap) / nominal
              for res in grid.LEVELS for cap in grid.LEVELS]
    return min(values), max(values)


def temperatures_at(factor, tolerance=RC_TOLERANCE):
    """The grid temperatures that bracket every temperature at which the RC product can take this factor.

    The span is found in 1 C steps, and the grid temperature at or below its cold end is kept, since
    a switch's resistance rises as the temperature falls.
    """
    span = [t for t in range(int(grid.TEMPERATURES[0]), int(grid.TEMPERATURES[-1]) + 1)
            if rc_range(t)[0] - tolerance <= factor <= rc_range(t)[1] + tolerance]
    if not span:
        raise switch.SwitchError(f"no temperature of the grid's range gives an RC factor of {factor}")
    below = max(t for t in grid.TEMPERATURES if t <= span[0])
    above = min(t for t in grid.TEMPERATURES if t >= span[-1])
    return [t for t in grid.TEMPERATURES if below <= t <= above]


def mode_ohms_by_factor(readings, mode, factors=sets.STUDY_RC):
    """The mode switch's Ron at each RC factor, the worst over the temperatures that give that factor.

    The RC product falls with temperature, so the smallest factors occur only near 125 C, where the
    gate conducts best, and pairing them with the cold gate would study a loop that cannot occur.
    """
    found = {}
    for rc in factors:
        temps = temperatures_at(rc)
        at = [r for r in readings if r.temp in temps]
        found[rc] = switch.worst(at, mode.swing).ohms / mode.fingers
    return found


def switch_sizes(workers=1, readings=None, run_root=None):
    """The mode switch and the clear from ngspice readings over the grid, or from `readings` when given."""
    r1, _ = loop.choose_r1(modes.load_all().values())
    share = switched_share(r1)
    capacitors = switch_capacitors(r1)
    if readings is None:
        levels = set(switch.levels_for(switch.mode_swing(share)))
        for capacitor in capacitors:
            levels |= set(switch.levels_for(capacitor.swing))
        readings = switch.sweep(levels, workers, run_root)
    mode = switch.mode_switch(readings, r1, share)
    clear = switch.clear_switch(readings, capacitors, mode)
    later_stages = switch.clear_switch(readings, [c for c in capacitors if c.stage > 1], mode,
                                       lengths=(clear.length,))
    typical = switch.point_name(grid.TYPICAL.process, grid.TYPICAL.temp, grid.TYPICAL.vdd)
    corners = {
        "typical": (switch.worst(readings, clear.capacitor.swing, typical).ohms / clear.fingers,
                    switch.worst(readings, mode.swing, typical).ohms / mode.fingers),
        "worst": (clear.ohms, clear.mode_ohms),
    }
    return Switches(r1, mode, clear, corners, switch.worst(readings, 0.0), later_stages,
                    mode_ohms_by_factor(readings, mode))


def _ohms(value):
    return f"{value / 1e3:.3g} kOhm"


def switch_table(sizes):
    mode, clear, centre, later = sizes.mode, sizes.clear, sizes.centre, sizes.later_stages
    short = [length for length, count in clear.options if count is None]
    lines = [f"switches at R1 {sizes.r1 / 1e3:.2f} kOhm, transmission gates of {switch.FINGER_WIDTH:g} um fingers at "
             f"L {switch.LENGTH:g} um, NMOS and PMOS alike",
             "switch  fingers  width   Ron at the worst point  a finger     worst point",
             f"mode    {mode.fingers:7d}  {mode.width:3g} um  {_ohms(mode.ohms):22s}  "
             f"{_ohms(mode.worst.ohms):11s}  {mode.worst}",
             f"clear   {clear.fingers:7d}  {clear.width:3g} um  {_ohms(clear.ohms):22s}  "
             f"{_ohms(clear.clear.ohms):11s}  {clear.clear}",
             f"mode switch: at most {_ohms(mode.limit)}, R1/10, over terminals within {mode.swing * 1e3:.0f} mV "
             f"of {switch.LEVEL:g} V; with the terminals at {switch.LEVEL:g} V alone the worst point is "
             f"{centre.point}, {_ohms(centre.ohms)} a finger, {switch.fingers_for(centre.ohms, mode.limit)} fingers",
             f"clear: {clear.length} periods leave {100 * clear.residue:.2f} % of {clear.capacitor} at high "
             f"capacitance, through {_ohms(clear.ohms)} and a mode switch of {_ohms(clear.mode_ohms)}",
             "fewest clear fingers for 1 % at each clear length: "
             + (f"{short[0]} to {short[-1]} periods over {switch.MOST_CLEAR_FINGERS}, " if short else "")
             + ", ".join(f"{length}: {count}" for length, count in clear.options if count is not None),
             f"C2 and C3 alone: {later.fingers} fingers leave {100 * later.residue:.2g} % of {later.capacitor} "
             f"in {later.length} periods"]
    for corner, (clear_ohms, mode_ohms) in sizes.corners.items():
        lines.append(f"recovery at the {corner} point: clear {_ohms(clear_ohms)}, mode {_ohms(mode_ohms)}")
    return "\n".join(lines)


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(prog="nisqal study")
    parser.add_argument("modes", nargs="*", help="mode names (default: every mode file)")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--recovery", action="store_true", help="also run the overload and recovery study")
    parser.add_argument("--long", action="store_true", help="also give the long-record SQNR and stable input")
    parser.add_argument("--switch-ohms", type=float, nargs=2, metavar=("TYPICAL", "WORST"),
                        help="clear switch resistance at the typical and the worst point in the recovery study, "
                             "in place of the measured gate's")
    arguments = parser.parse_args(argv)
    all_modes = modes.load_all()
    chosen = [all_modes[name] for name in arguments.modes] if arguments.modes else list(all_modes.values())

    try:
        sizes = switch_sizes(arguments.workers)
    except switch.SwitchError as error:
        print(f"nisqal study: {error}", file=sys.stderr)
        return 1
    print(switch_table(sizes))

    results = drift(chosen, arguments.workers, mode_switch_ohms=sizes.mode_by_factor)
    print("\ndrift with the mode switch in the C1 bank at its worst Ron over the temperatures of each RC factor: "
          + ", ".join(f"{rc:g}: {ohms / 1e3:.3g} kOhm" for rc, ohms in sizes.mode_by_factor.items()))
    print(drift_table(results))
    counters = counter_study(chosen, arguments.workers)
    fired = [(name, rc, label) for name, rc, rows in counters for label, f, _ in rows if f]
    length, longest = chosen_run_length(counters)
    print(f"\ncounters: {len(fired)} firings over levels {V3_LEVELS_DBFS}, phases {V3_PHASES}, bins {V3_BINS}; "
          f"longest single-path run at -4 dBFS {longest}, run length {RUN_LENGTH}")
    if arguments.recovery:
        corners = dict(sizes.corners)
        if arguments.switch_ohms:
            corners = {name: (ohms, corners[name][1])
                       for name, ohms in zip(("typical", "worst"), arguments.switch_ohms)}
        rows = recovery_study(chosen, corners, sizes.clear.length, arguments.workers)
        print("\nmode              RC   level  clear  corner   overloaded  unrecovered  periods to recover")
        for r in rows:
            print(f"{r['mode']:16s} {r['rc']:5.2f} {r['level']:5g} {r['clear_length']:6d}  {r['corner']:8s} "
                  f"{r['overloaded']:5d}/{r['draws']:<5d} {r['unrecovered']:6d}  {r['periods_to_recover']:8d}")
        worst_clear, worst_mode = corners["worst"]
        print("\nmode              clear  residue at the worst point  by exp(-L Ts / (R C))  switch for 1 %")
        for name, length, left, single, ohms in clear_table(chosen, worst_clear, mode_switch_ohms=worst_mode):
            print(f"{name:16s} {length:6d}  {left:10.3g}  {single:22.3g}  {ohms / 1e3:10.2f} kOhm")
    if arguments.long:
        print("\nmode              ideal SQNR at -6 dBFS, nominal RC and DAC delay, worst of three tones"
              "   maximum stable input, 200 long holds")
        for mode in chosen:
            sqnr = sets.study_factor(mode, mode.coefficients, mode.quantizer_bits, 1.0).sqnr_db
            msi, _ = long_msi(mode, arguments.workers)
            print(f"{mode.name:16s}  {sqnr:6.1f} dB over {sets.LONG_RECORDS[mode.name]} periods"
                  f"             {msi:g} dBFS")
    problems = check_pending(results)
    for problem in problems:
        print(f"nisqal study: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())


UNSTABLE_SHARE = 0.01


def held_share(mode, amplitude, r1, draws=sets.DRAWS, hold=sets.HOLD_PERIODS):
    """Share of draws in which a held tone fires a counter or takes a stage past its OTA's swing."""
    model = mode_model(mode, 1.0, r1)
    complex_band = mode.band == "complex"
    tone_hz = sets.TONES_HZ[mode.name]
    settle = 64
    periods = settle + hold
    cycles = tone_hz / mode.fs_hz * periods
    stimulus = behave.tone(amplitude, cycles, periods, complex_band, sets.NBR_PHASE, settle)
    first = math.floor(min(behave.path_starts(cycles, periods, complex_band, sets.NBR_PHASE, settle)))
    run = behave.simulate(model, stimulus, periods, initial=behave.initial_states(model, draws, 1e-3, sets.SEED),
                          records=draws)
    fired = run.fired[:, first:].any(axis=(1, 2))
    over = (np.abs(run.states[:, first:]) > np.array(loop.OTA_SWING_V)).any(axis=(1, 2, 3))
    return float(np.mean(fired | over))


def _share_job(arguments):
    return arguments[1], held_share(*arguments)


def long_msi(mode, workers=1, amplitudes=AMPLITUDES_DBFS):
    """Highest amplitude, at nominal RC, below the first at which more than 1 % of 200 long holds fail."""
    r1, _ = loop.choose_r1(modes.load_all().values())
    jobs = [(mode, amplitude, r1) for amplitude in amplitudes]
    if workers > 1:
        with pool(workers) as executor:
            shares = dict(executor.map(_share_job, jobs))
    else:
        shares = dict(_share_job(job) for job in jobs)
    best = -math.inf
    for amplitude in sorted(shares):
        if shares[amplitude] > UNSTABLE_SHARE:
            break
        best = amplitude
    return best, shares
