import math
import tempfile
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from multiprocessing import get_context
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from nisqal import grid, loop, spice
from nisqal.modes import kit_path

FINGER_WIDTH = 5.0
LENGTH = 0.15
LEVEL = 1.0
STEP = 0.01
# A swing is measured every 5 mV and at its ends, so that the dead zone of the gate inside
# it is found and not only its ends. Levels are set to the microvolt.
LEVEL_STEP = 0.005
LEVEL_DIGITS = 6
NGSPICE_TIMEOUT = 600

# the mode switch at most a tenth of R1, against the direct path that it adds (review W3)
MODE_SHARE = 0.1
# the largest stable input, which the switched part of C1 carries against the full-scale DAC
PEAK_INPUT_DBFS = -4.0
MOST_FINGERS = 200

RESIDUE = 0.01
# A clear is no longer than the counter's run length of 18 periods, so that the loop is held
# off for no longer than an overload takes to be detected.
CLEAR_LENGTHS = tuple(range(1, 19))
# The clear gate is held to 500 um a device. It loads the same virtual ground as the mode gate,
# with its capacitance and its leakage at 125 C.
MOST_CLEAR_FINGERS = 100


class SwitchError(ValueError):
    pass


# ngspice

def deck(process, temp, supplies, levels, width=FINGER_WIDTH, length=LENGTH, step=STEP, fingers=1):
    """A transmission gate, gates at vdd and 0, with its terminals `step` apart around each level
    at each supply. Each reading is printed as ohms_<supply>_<level> by index."""
    supplies, levels = tuple(supplies), tuple(levels)
    if not (width > 0 and length > 0 and step > 0 and fingers >= 1 and supplies and levels):
        raise SwitchError("switch: width, length, step, fingers, supplies and levels must be given and positive")
    if not all(step / 2 < level < vdd - step / 2 for level in levels for vdd in supplies):
        raise SwitchError(f"switch: levels {levels} must lie inside every supply {supplies}")
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    units = f" m={fingers}" if fingers > 1 else ""
    lines = [f"transmission gate at {process} {temp:g} C", f".lib {library} {process}", f".temp {temp:g}",
             f"vdd vdd 0 {supplies[0]:g}",
             f"va a 0 {levels[0] + step / 2:g}", f"vb b 0 {levels[0] - step / 2:g}",
             f"xn a vdd b 0 sky130_fd_pr__nfet_01v8 w={width:g} l={length:g}{units}",
             f"xp a 0 b vdd sky130_fd_pr__pfet_01v8 w={width:g} l={length:g}{units}",
             ".control"]
    for i, vdd in enumerate(supplies):
        for k, level in enumerate(levels):
            lines += [f"alter vdd dc={vdd:g}", f"alter va dc={level + step / 2:g}", f"alter vb dc={level - step / 2:g}",
                      "op", f"let {name(i, k)} = (v(a) - v(b)) / i(vb)", f"print {name(i, k)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def name(supply, level):
    return f"ohms_{supply}_{level}"


def read(log, supplies, levels):
    """Ron at each (supply, level) from an ngspice log; a missing, repeated, garbled or
    non-positive value, or an error line, fails."""
    names = {name(i, k): (vdd, level) for i, vdd in enumerate(supplies) for k, level in enumerate(levels)}
    try:
        values = spice.printed_values(log, list(names))
    except spice.SpiceError as error:
        raise SwitchError(str(error)) from None
    for key, value in values.items():
        if not value > 0:
            raise SwitchError(f"{key} reads {value} ohm; no current flows from a to b")
    return {names[key]: value for key, value in values.items()}


def measure(process, temp, supplies, levels, run_dir, **sizes):
    try:
        log = spice.run(deck(process, temp, supplies, levels, **sizes), run_dir, NGSPICE_TIMEOUT)
    except spice.SpiceError as error:
        raise SwitchError(str(error)) from None
    return read(log, supplies, levels)


def gate_ohms(process, temp, vdd, run_dir, level=LEVEL, **sizes):
    """Ron of one gate at one supply, with its terminals around one level."""
    return measure(process, temp, (vdd,), (level,), run_dir, **sizes)[vdd, level]


# readings over the grid

@dataclass(frozen=True)
class Reading:
    """Ron of one finger at a grid point, with both terminals near `level`."""
    process: str
    temp: float
    vdd: float
    level: float
    ohms: float

    @property
    def point(self):
        return point_name(self.process, self.temp, self.vdd)

    def __str__(self):
        return f"{self.point}, terminals at {self.level:.3f} V"


def point_name(process, temp, vdd):
    return f"{process} {temp:g} C {vdd:.2f} V"


def levels_for(swing, step=LEVEL_STEP):
    if not (swing >= 0 and math.isfinite(swing)):
        raise SwitchError(f"a swing must be a finite positive number or zero, not {swing}")
    inner = math.floor(swing / step + 1e-9)
    levels = {LEVEL + k * step for k in range(-inner, inner + 1)} | {LEVEL - swing, LEVEL + swing}
    return tuple(sorted({round(level, LEVEL_DIGITS) for level in levels}))


def _measure_job(job):
    process, temp, supplies, levels, run_dir = job
    values = measure(process, temp, supplies, levels, run_dir)
    return [Reading(process, temp, vdd, level, ohms) for (vdd, level), ohms in values.items()]


def sweep(levels, workers=1, run_root=None, processes=grid.PROCESSES, temps=grid.TEMPERATURES,
          supplies=grid.SUPPLIES):
    """One finger's Ron at every process, temperature, supply and level, one ngspice run a
    process and temperature."""
    levels = tuple(sorted(set(levels)))
    with tempfile.TemporaryDirectory(dir=run_root) as scratch:
        jobs = [(process, temp, supplies, levels, Path(scratch) / f"{process}_{temp:g}")
                for process in processes for temp in temps]
        if workers > 1:
            with ProcessPoolExecutor(workers, mp_context=get_context("spawn")) as pool:
                results = list(pool.map(_measure_job, jobs))
        else:
            results = [_measure_job(job) for job in jobs]
    return [reading for readings in results for reading in readings]


def worst(readings, swing, point=None):
    """The reading of the largest Ron among levels within `swing` of 1.0 V, at one point or at all."""
    reach = swing + 10 ** -LEVEL_DIGITS
    inside = [r for r in readings if abs(r.level - LEVEL) <= reach and (point is None or r.point == point)]
    if not inside:
        raise SwitchError(f"no reading within {swing:g} V of {LEVEL:g} V" + (f" at {point}" if point else ""))
    for r in inside:
        if not (math.isfinite(r.ohms) and r.ohms > 0):
            raise SwitchError(f"{r} reads {r.ohms} ohm")
    return max(inside, key=lambda r: r.ohms)


def fingers_for(finger_ohms, limit, most=MOST_FINGERS):
    """Fewest fingers in parallel whose Ron is at most `limit`."""
    if not (finger_ohms > 0 and limit > 0 and math.isfinite(finger_ohms)):
        raise SwitchError(f"no finger count for {finger_ohms} ohm against {limit} ohm")
    count = max(1, math.ceil(finger_ohms / limit))
    while count > 1 and finger_ohms / (count - 1) <= limit:
        count -= 1
    if count > most:
        raise SwitchError(f"{finger_ohms:.4g} ohm a finger needs {count} fingers for {limit:.4g} ohm, "
                          f"more than {most}")
    return count


# the mode switch

# the virtual grounds may sit this far from vcm (review R3), and every switch terminal with them
COMMON_MODE_TOLERANCE = 0.05


def mode_swing(switched_share, share=MODE_SHARE, peak_dbfs=PEAK_INPUT_DBFS, full_scale=loop.FULL_SCALE_V,
               common_mode=COMMON_MODE_TOLERANCE):
    """Largest distance from vcm of a mode switch's terminals, in series with the switched part of C1.

    The stage-1 current peaks at (1 + peak) full scale over R1, with the input at its peak against
    the full-scale DAC, and the switched part takes switched_share of it within a period. Half of
    the differential drop falls on each side, on top of the virtual ground's common-mode error.
    """
    return share * switched_share * (1 + 10 ** (peak_dbfs / 20)) * full_scale / 2 + common_mode


@dataclass(frozen=True)
class ModeSwitch:
    fingers: int
    worst: Reading
    limit: float
    swing: float

    @property
    def width(self):
        return self.fingers * FINGER_WIDTH

    @property
    def ohms(self):
        return self.worst.ohms / self.fingers


def mode_switch(readings, r1, switched_share, share=MODE_SHARE, most=MOST_FINGERS):
    """The narrowest gate whose Ron at the worst point, over the levels its node sees, is at most share R1."""
    swing = mode_swing(switched_share, share)
    found = worst(readings, swing)
    limit = share * r1
    return ModeSwitch(fingers_for(found.ohms, limit, most), found, limit, swing)


# the clear

@dataclass(frozen=True)
class Capacitor:
    """A capacitor that the clear switch discharges, at high capacitance, and the swing of its OTA a side.

    switched is the part behind the mode switch, which the clear reaches through it.
    """
    mode: str
    stage: int
    fs_hz: float
    farads: float
    swing: float
    switched: float = 0.0

    def __str__(self):
        return f"{self.mode} C{self.stage}"


def clear_residue(length, fs_hz, farads, clear_ohms, switched=0.0, mode_ohms=0.0):
    """Largest share of any state left after a clear of `length` periods, with an ideal OTA holding
    the virtual ground.

    The clear switch sits across the bank. The switched part discharges through the mode switch
    in series with it, so the bank has two states, and the share left is the largest row sum of
    the magnitudes of their transition over the clear. Without a switched part it is
    exp(-L Ts / (R C)).
    """
    if not (length >= 0 and fs_hz > 0 and farads > 0 and clear_ohms > 0 and 0 <= switched < farads
            and mode_ohms >= 0):
        raise SwitchError(f"no residue for a clear of {length} periods through {clear_ohms} ohm into {farads} F "
                          f"with {switched} F behind {mode_ohms} ohm")
    duration = length / fs_hz
    if not (switched > 0 and mode_ohms > 0):
        return math.exp(-duration / (clear_ohms * farads))
    connected = farads - switched
    rates = np.array([[-1 / clear_ohms - 1 / mode_ohms, 1 / mode_ohms], [1 / mode_ohms, -1 / mode_ohms]])
    transition = expm(rates / np.array([[connected], [switched]]) * duration)
    return float(np.abs(transition).sum(axis=1).max())


@dataclass(frozen=True)
class Clear:
    length: int
    fingers: int
    residue: float
    capacitor: Capacitor
    clear: Reading
    mode_ohms: float
    options: tuple

    @property
    def width(self):
        return self.fingers * FINGER_WIDTH

    @property
    def ohms(self):
        return self.clear.ohms / self.fingers


def clear_cases(readings, capacitors, mode_swing):
    """For every point and capacitor, the clear gate's worst reading over the levels within the
    capacitor's swing, and for a bank the mode gate's worst over its own swing.

    During a clear the virtual ground sits at 1.0 V and the output side moves from the state
    to it, so the clear gate sees the swing of the stage it clears. The mode gate keeps the
    drop that it was sized for.
    """
    cases = []
    for point in sorted({r.point for r in readings}):
        mode = worst(readings, mode_swing, point) if any(c.switched for c in capacitors) else None
        for capacitor in capacitors:
            cases.append((capacitor, worst(readings, capacitor.swing, point), mode if capacitor.switched else None))
    if not cases:
        raise SwitchError("no point or capacitor to clear")
    return cases


def worst_residue(cases, length, fingers, mode_fingers):
    """(residue, capacitor, clear reading, mode switch ohms) of the largest residue over the cases."""
    found = None
    for capacitor, clear, mode in cases:
        mode_ohms = mode.ohms / mode_fingers if mode else 0.0
        left = clear_residue(length, capacitor.fs_hz, capacitor.farads, clear.ohms / fingers, capacitor.switched,
                             mode_ohms)
        if found is None or left > found[0]:
            found = (left, capacitor, clear, mode_ohms)
    return found


def clear_switch(readings, capacitors, mode, lengths=CLEAR_LENGTHS, most=MOST_CLEAR_FINGERS, residue=RESIDUE):
    """The shortest clear that a gate of at most `most` fingers makes leave less than `residue`
    of every state at the worst point, with the fewest fingers for it.

    mode is the chosen mode switch. options lists the fewest fingers at each length, None
    where `most` is not enough.
    """
    cases = clear_cases(readings, capacitors, mode.swing)
    options = []
    for length in lengths:
        if not worst_residue(cases, length, most, mode.fingers)[0] < residue:
            options.append((length, None))
            continue
        low, high = 0, most
        while high - low > 1:
            middle = (low + high) // 2
            if worst_residue(cases, length, middle, mode.fingers)[0] < residue:
                high = middle
            else:
                low = middle
        options.append((length, high))
    chosen = next(((length, count) for length, count in options if count is not None), None)
    if chosen is None:
        raise SwitchError(f"no clear of {lengths[0]} to {lengths[-1]} periods leaves less than {residue:.0%} "
                          f"with {most} fingers")
    length, count = chosen
    left, capacitor, clear, mode_ohms = worst_residue(cases, length, count, mode.fingers)
    return Clear(length, count, left, capacitor, clear, mode_ohms, tuple(options))
