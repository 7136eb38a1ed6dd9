import argparse
import math
import multiprocessing
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nisqal import loop, modes

STUDY_RC = (0.59, 0.65, 0.76, 0.87, 1.0, 1.15, 1.3, 1.5)
# Ts/2 and the DLL rows' limits (review T6); the plan widens them by DAC1's own delay spread once measured
DAC_DELAYS = (0.47, 0.5, 0.53)
NOMINAL_DELAY = 0.5
OOB_LIMITS = {1: 1.6, 3: 3.5}
SQNR_MARGIN_DB = 10.0
SQNR_DBFS = -6.0
HOLD_DBFS = -4.0
HOLD_PERIODS = 2048
DRAWS = 200
SEED = 1
LONG_RECORDS = {"quadrature-2M": 16384, "narrowband-real": 32768}
TONES_HZ = {"quadrature-2M": 1e6, "narrowband-real": 3 * 64.8e6 / 1024}
# The SQNR tones sit at an eighth, a half and seven eighths of each band, each moved to the nearest
# whole bin of its record. In quadrature-2M they fall on the image-rejection bench's 0.25, 1 and 1.75 MHz.
SQNR_TONES_HZ = {"quadrature-2M": (0.25e6, 1.0e6, 1.75e6), "narrowband-real": (25e3, 100e3, 175e3)}
# Q 135 degrees behind I in narrowband-real, so that each path changes code on its own (review C5)
NBR_PHASE = 135.0
POLE_LIMIT = 1.0

# the out-of-band gains tried in turn, highest first, until a set is accepted
OOB_TARGETS = {1: (1.3, 1.25, 1.2, 1.15), 3: (1.5, 1.45, 1.4, 1.35)}
# the worst pole radius over the study range that the complex synthesis aims below
POLE_AIM = 0.97
# the mean zero frequency is kept within this share of the bandwidth from the centre, inside the 5 % rule
ZERO_CENTRE_AIM = 0.045
ZERO_CENTRE_LIMIT = 0.05


class SetError(ValueError):
    pass


def hertz(value):
    return f"{value / 1e6:.4g} MHz" if value >= 1e6 else f"{value / 1e3:.4g} kHz"


def _least(values):
    """Index of the least value, a NaN counting as less than any number."""
    return min(range(len(values)), key=lambda i: (not math.isnan(values[i]), values[i]))


@dataclass(frozen=True)
class Factor:
    """One RC factor and DAC delay of the acceptance study, with the SQNR of each tone."""
    rc: float
    delay: float
    pole: float
    oob_gain: float
    tones_hz: tuple
    tone_sqnr_db: tuple
    overloaded: int
    draws: int
    peaks: tuple

    @property
    def label(self):
        return f"RC {self.rc}, delay {self.delay} Ts"

    def worst_tone(self):
        """The tone of least SQNR and its SQNR."""
        if not self.tone_sqnr_db or len(self.tone_sqnr_db) != len(self.tones_hz):
            raise SetError(f"{self.label}: {len(self.tone_sqnr_db)} SQNR figures for {len(self.tones_hz)} tones")
        index = _least(self.tone_sqnr_db)
        return self.tones_hz[index], self.tone_sqnr_db[index]

    @property
    def sqnr_db(self):
        """The SQNR that the rule takes, the worst over the tones."""
        return self.worst_tone()[1]

    def failures(self, mode):
        found = []
        if self.pole >= POLE_LIMIT:
            found.append(f"{self.label}: NTF pole at |z| = {self.pole:.3f}")
        if not self.draws > 0:
            found.append(f"{self.label}: no draws held at {HOLD_DBFS:g} dBFS")
        if self.overloaded:
            found.append(f"{self.label}: {self.overloaded} of {self.draws} draws overload at {HOLD_DBFS:g} dBFS")
        floor = loop.SNDR_ROWS_DB[mode] + SQNR_MARGIN_DB
        try:
            tone, sqnr = self.worst_tone()
        except SetError as error:
            return found + [str(error)]
        if not sqnr >= floor:
            found.append(f"{self.label}: SQNR {sqnr:.2f} dB at {SQNR_DBFS:g} dBFS for the tone at {hertz(tone)}, "
                         f"the worst of {len(self.tones_hz)}, below {floor:g} dB")
        return found


@dataclass(frozen=True)
class Acceptance:
    mode: str
    bits: int
    factors: tuple
    screened: tuple

    def nominal(self, delay=NOMINAL_DELAY):
        return next(f for f in self.factors if f.rc == 1.0 and f.delay == delay)

    def failures(self):
        found = list(self.screened)
        found += [text for factor in self.factors for text in factor.failures(self.mode)]
        limit = OOB_LIMITS[self.bits]
        for factor in self.factors:
            if factor.rc == 1.0 and not factor.oob_gain <= limit:
                found.append(f"{factor.label}: out-of-band gain {factor.oob_gain:.3f} above {limit} for {self.bits} bits")
        return found

    @property
    def accepted(self):
        wanted = {(rc, delay) for rc in STUDY_RC for delay in DAC_DELAYS}
        return not self.failures() and {(f.rc, f.delay) for f in self.factors} == wanted

    def worst(self):
        """The factor whose worst tone has the least SQNR of the study."""
        return self.factors[_least([f.sqnr_db for f in self.factors])]

    def peaks(self):
        """Largest output of each stage over every factor and delay, in full-scale units at unit state scale."""
        return tuple(max(f.peaks[j] for f in self.factors) for j in range(3))


def oob_gain(coefficients, rc_factor=1.0, delay=NOMINAL_DELAY, points=4001):
    return float(np.abs(loop.ntf_response(coefficients, np.linspace(-0.5, 0.5, points), rc_factor, delay)).max())


def largest_pole(coefficients, rc_factor=1.0, delay=NOMINAL_DELAY):
    return float(np.max(np.abs(loop.ntf_poles(coefficients, rc_factor, delay))))


def unit_model(mode, coefficients, rc_factor, bits, delay=NOMINAL_DELAY):
    """The behavioural loop with every state at unit scale, so that its outputs read in full-scale units."""
    from nisqal import behave

    # any R1 gives the same loop at unit scale
    r1, _ = loop.choose_r1([mode])
    return behave.design(coefficients, mode.fs_hz, r1, bits, rc_factor=rc_factor, delay=delay,
                         scales=(1.0, 1.0, 1.0))


def unstudied(mode, bits):
    """The mode field that the acceptance study cannot run with and the reason, or None."""
    from nisqal import behave

    if not all(mode.name in table for table in (LONG_RECORDS, TONES_HZ, SQNR_TONES_HZ, behave.SHORT_FORMS)):
        return "name", (f"the acceptance study has no tones or records for {mode.name!r} "
                        f"(have {', '.join(sorted(LONG_RECORDS))})")
    if bits not in OOB_LIMITS:
        return "quantizer_bits", (f"the acceptance study has no out-of-band gain limit for {bits} bits "
                                  f"(have {', '.join(str(b) for b in OOB_LIMITS)})")
    return None


def tone_bins(mode, length):
    """The SQNR tones of a mode as whole bins of a record of `length` periods."""
    bins = tuple(round(f * length / mode.fs_hz) for f in SQNR_TONES_HZ[mode.name])
    low, high = mode.band_edges_hz
    if len(set(bins)) != len(bins) or not all(low < k * mode.fs_hz / length < high for k in bins):
        raise SetError(f"{mode.name}: the SQNR tones fall on bins {bins} of {length} periods, "
                       f"which are not distinct bins inside the band")
    return bins


def tone_sqnr(model, mode, length, amplitude_dbfs=SQNR_DBFS):
    """The tones and the ideal SQNR of each, the tones run as the records of one batch."""
    from nisqal import behave, spectrum

    form = behave.SHORT_FORMS[mode.name]
    periods = form.settle + length
    bins = tone_bins(mode, length)
    complex_band = mode.band == "complex"
    stimuli = [behave.tone(amplitude_dbfs, k * periods / length, periods, complex_band) for k in bins]

    def stimulus(t):
        return np.stack([each(t) for each in stimuli], axis=1)

    initial = behave.initial_states(model, len(bins), 1e-3, SEED)
    run = behave.simulate(model, stimulus, periods, initial=initial, records=len(bins))
    taps = spectrum.decimation_filter(mode.fs_hz, mode.band_edges_hz, complex_band, form.taps)
    levels = run.complex_levels() if complex_band else run.levels
    figures = []
    for r, k in enumerate(bins):
        records = [levels[r]] if complex_band else [levels[r, :, 0], levels[r, :, 1]]
        figures.append(float(spectrum.sndr_db(records, mode.fs_hz, mode.band_edges_hz, k, complex_band, taps,
                                              form.settle)))
    return tuple(k * mode.fs_hz / length for k in bins), tuple(figures)


def study_factor(mode, coefficients, bits, rc, delay=NOMINAL_DELAY, draws=DRAWS, hold=HOLD_PERIODS,
                 long_record=None):
    """Poles, gain, the SQNR of each tone at -6 dBFS and a held -4 dBFS tone over `draws` initial states
    at one RC factor and DAC delay."""
    from nisqal import behave

    pole = largest_pole(coefficients, rc, delay)
    gain = oob_gain(coefficients, rc, delay)
    length = long_record or LONG_RECORDS[mode.name]
    if pole >= POLE_LIMIT:
        tones = tuple(k * mode.fs_hz / length for k in tone_bins(mode, length))
        return Factor(rc, delay, pole, gain, tones, (-math.inf,) * len(tones), draws, draws, (math.inf,) * 3)
    model = unit_model(mode, coefficients, rc, bits, delay)

    # held tone, each path from its own zero crossing
    tone_hz = TONES_HZ[mode.name]
    complex_band = mode.band == "complex"
    settle = 64
    periods = settle + hold
    phase = 90.0 if complex_band else NBR_PHASE
    stimulus = behave.tone(HOLD_DBFS, tone_hz / mode.fs_hz * periods, periods, complex_band, phase, settle)
    first = math.floor(min(behave.path_starts(tone_hz / mode.fs_hz * periods, periods, complex_band, phase, settle)))
    initial = behave.initial_states(model, draws, 1e-3, SEED)
    run = behave.simulate(model, stimulus, periods, initial=initial, records=draws)
    overloaded = int(np.sum(run.fired[:, first:].any(axis=(1, 2))))
    peaks = tuple(float(p) for p in np.abs(run.states[:, first:]).max(axis=(0, 1, 2)))

    tones, sqnr = tone_sqnr(model, mode, length)
    return Factor(rc, delay, pole, gain, tones, sqnr, overloaded, draws, peaks)


def _factor_job(arguments):
    return study_factor(*arguments)


def screen(coefficients, bits, factors=STUDY_RC, delays=DAC_DELAYS):
    """The checks that need no behavioural run: poles at every factor and delay, the gain at nominal RC."""
    found = []
    for rc in factors:
        for delay in delays:
            pole = largest_pole(coefficients, rc, delay)
            if pole >= POLE_LIMIT:
                found.append(f"RC {rc}, delay {delay} Ts: NTF pole at |z| = {pole:.3f}")
    for delay in delays:
        gain = oob_gain(coefficients, 1.0, delay)
        if not gain <= OOB_LIMITS[bits]:
            found.append(f"RC 1.0, delay {delay} Ts: out-of-band gain {gain:.3f} above {OOB_LIMITS[bits]} "
                         f"for {bits} bits")
    return found


def accept(mode, coefficients=None, bits=None, workers=1, factors=STUDY_RC, delays=DAC_DELAYS):
    """The acceptance study of a set at every RC factor and DAC delay, in parallel over both.

    A set that fails the screen is refused without behavioural runs.
    """
    coefficients = coefficients or mode.coefficients
    bits = bits or mode.quantizer_bits
    problem = unstudied(mode, bits)
    if problem:
        raise SetError(f"{mode.name}: " + ": ".join(problem))
    screened = screen(coefficients, bits, factors, delays)
    if screened:
        return Acceptance(mode.name, bits, (), tuple(screened))
    jobs = [(mode, coefficients, bits, rc, delay) for rc in factors for delay in delays]
    if workers > 1:
        # spawn, because a forked child of a process whose BLAS runs threads can deadlock
        with ProcessPoolExecutor(max_workers=workers, mp_context=multiprocessing.get_context("spawn")) as pool:
            results = list(pool.map(_factor_job, jobs))
    else:
        results = [_factor_job(job) for job in jobs]
    return Acceptance(mode.name, bits, tuple(results), ())


def require(acceptance):
    failures = acceptance.failures()
    if failures or not acceptance.accepted:
        raise SetError(f"{acceptance.mode}: the coefficient set is refused: " + "; ".join(failures or ["study incomplete"]))
    return acceptance


# zeros on the band

def band_noise(zeros_hz, mode, points=401):
    """In-band power of the NTF numerator with these zeros, the quantity the zero placement minimises."""
    low, high = mode.band_edges_hz
    frequencies = np.linspace(low, high, points)
    z = np.exp(2j * np.pi * frequencies / mode.fs_hz)
    roots = np.exp(2j * np.pi * np.asarray(zeros_hz) / mode.fs_hz)
    return float(np.mean(np.abs(np.prod(z[:, None] - roots[None, :], axis=1)) ** 2))


def place_zeros(mode):
    """kc1 and kc2 that put the resonator zeros on the band, stage 3 keeping its zero at DC.

    The two zeros minimise the in-band power of the NTF numerator while the mean of all
    three zero frequencies stays within 4.5 % of the bandwidth from the band centre.
    """
    from scipy import optimize

    if mode.band != "complex":
        return 0.0, 0.0
    low, high = mode.band_edges_hz
    centre, width = mode.centre_hz, mode.bandwidth_hz

    def cost(x):
        mean = (0.0 + x[0] + x[1]) / 3
        excess = max(0.0, abs(mean - centre) - ZERO_CENTRE_AIM * width) / width
        outside = sum(max(0.0, low - f, f - high) for f in x) / width
        return band_noise((0.0, x[0], x[1]), mode) * (1 + 1e6 * (excess + outside) ** 2)

    start = (low + 0.5 * width, low + 0.875 * width)
    found = optimize.minimize(cost, start, method="Nelder-Mead",
                              options={"xatol": 1.0, "fatol": 1e-18, "maxiter": 4000})
    first, second = sorted(found.x)
    return 2 * math.pi * first / mode.fs_hz, 2 * math.pi * second / mode.fs_hz


def zero_frequencies(coefficients, fs_hz, rc_factor=1.0):
    return tuple(sorted(f * fs_hz for f in loop.ntf_zeros(coefficients, rc_factor)))


def zeros_on_band(coefficients, mode):
    """Whether every NTF zero lies in the band and their mean within 5 % of the bandwidth from the centre."""
    zeros = zero_frequencies(coefficients, mode.fs_hz)
    low, high = mode.band_edges_hz
    inside = all(low - 1.0 <= f <= high + 1.0 for f in zeros)
    centred = abs(np.mean(zeros) - (low + high) / 2) <= ZERO_CENTRE_LIMIT * mode.bandwidth_hz
    return inside and centred, zeros


# synthesis

def synthesise_real(oob):
    return loop.ct_coefficients(loop.butterworth_ntf(3, oob))


def synthesise_complex(mode, oob):
    """A complex set on the block's structure: kc from the zero placement, the rest fitted.

    a1, a2 (complex), a3 and the direct path start from the real Butterworth set of the
    same gain and are moved to minimise the in-band NTF power, with the out-of-band gain
    at nominal RC held to `oob` and the largest pole over the study range below 0.97.
    """
    from scipy import optimize

    kc1, kc2 = place_zeros(mode)
    real = synthesise_real(oob)
    start = np.array([real.a1, real.a2.real, 0.0, real.a3, real.d2 / 2])
    low, high = mode.band_edges_hz
    band = np.linspace(low, high, 41) / mode.fs_hz

    def build(x):
        return modes.Coefficients(a1=float(x[0]), a2=complex(x[1], x[2]), a3=float(x[3]), d1=0.0,
                                  d2=float(2 * x[4]), kc1=kc1, kc2=kc2)

    def cost(x):
        trial = build(x)
        noise = 10 * np.log10(np.mean(np.abs(loop.ntf_response(trial, band)) ** 2))
        gain = oob_gain(trial, points=2001)
        worst = max(largest_pole(trial, rc) for rc in STUDY_RC)
        return noise + 2e4 * max(0.0, gain - oob) ** 2 + 1e5 * max(0.0, worst - POLE_AIM) ** 2

    found = optimize.minimize(cost, start, method="Nelder-Mead",
                              options={"xatol": 1e-6, "fatol": 1e-4, "maxiter": 3000})
    return build(found.x)


def rounded(coefficients):
    """The set to four significant digits, with an imaginary a2 under 0.01 dropped.

    Below 0.01 the cross resistor for Im(a2) would exceed 500 times R1.
    """
    def digits(value):
        return float(f"{value:.4g}")

    k = coefficients
    imaginary = digits(k.a2.imag) if abs(k.a2.imag) >= 0.01 else 0.0
    return modes.Coefficients(a1=digits(k.a1), a2=complex(digits(k.a2.real), imaginary), a3=digits(k.a3),
                              d1=digits(k.d1), d2=digits(k.d2), kc1=digits(k.kc1), kc2=digits(k.kc2))


def synthesise(mode, workers=1):
    """The first set, in falling out-of-band gain, that the acceptance study takes, rounded."""
    bits = mode.quantizer_bits
    tried = []
    for oob in OOB_TARGETS[bits]:
        if mode.band == "complex":
            coefficients = rounded(synthesise_complex(mode, oob))
        else:
            coefficients = rounded(synthesise_real(oob))
        acceptance = accept(mode, coefficients, bits, workers)
        if acceptance.accepted:
            return coefficients, oob, acceptance
        tried.append(f"gain {oob}: " + "; ".join(acceptance.failures()))
    raise SetError(f"{mode.name}: no set accepted. " + " | ".join(tried))


def swing_failures(scales, peaks):
    """Stages whose peak at its scale, with the margin, does not fit its OTA."""
    found = []
    for j, (scale, peak, swing) in enumerate(zip(scales, peaks, loop.OTA_SWING_V)):
        need = loop.SWING_MARGIN * scale * peak
        if not need <= swing * (1 + 1e-9):
            found.append(f"stage {j + 1} needs {need:.3f} V differential at scale {scale}, "
                         f"its OTA carries {swing} V")
    return found


def check_build(mode, acceptance):
    """Refuse a mode whose set or state scales the acceptance study does not bear out."""
    require(acceptance)
    failures = swing_failures(mode.scales, acceptance.peaks())
    if failures:
        raise SetError(f"{mode.name}: state scales {mode.scales} refused: " + "; ".join(failures))
    return acceptance


def coefficients_toml(coefficients, scales, command):
    k = coefficients
    return "\n".join([
        f"# written by `{command}`",
        "[coefficients]",
        f"a1 = {k.a1:.6g}",
        f"a2 = {{ re = {k.a2.real:.6g}, im = {k.a2.imag:.6g} }}",
        f"a3 = {k.a3:.6g}",
        f"d1 = {k.d1:.6g}",
        f"d2 = {k.d2:.6g}",
        f"kc1 = {k.kc1:.6g}",
        f"kc2 = {k.kc2:.6g}",
        "",
        "[scaling]",
        f"stage1 = {scales[0]:.6g}",
        f"stage2 = {scales[1]:.6g}",
        f"stage3 = {scales[2]:.6g}",
    ])


def report(results, r1):
    """The loop report of the build: each mode's set, its study, its state scales and its R and C."""
    lines = [".. generated by nisqal.sets through nisqal build; edit the mode files or the tool, not this file",
             "", "Loop sets report", "================", ""]
    for mode, acceptance in results:
        k = mode.coefficients
        table = loop.elements(k, mode.fs_hz, r1, mode.scales)
        zeros = zero_frequencies(k, mode.fs_hz)
        peaks = acceptance.peaks()
        nominal = acceptance.nominal()
        gains = [f for f in acceptance.factors if f.rc == 1.0]
        worst = acceptance.worst()
        tone, sqnr = worst.worst_tone()
        tones = acceptance.factors[0].tones_hz
        title = f"{mode.name}, {mode.quantizer_bits} bits"
        lines += [title, "-" * len(title), "",
                  f"a1 = {k.a1:.6g}, a2 = {k.a2.real:.6g} + j{k.a2.imag:.6g}, a3 = {k.a3:.6g}, "
                  f"d2 = {k.d2:.6g}, kc1 = {k.kc1:.6g}, kc2 = {k.kc2:.6g}.",
                  f"At nominal RC and a DAC delay of Ts/2 the largest NTF pole is {nominal.pole:.3f}. "
                  "At nominal RC the out-of-band gain is "
                  + ", ".join(f"{f.oob_gain:.3f} at {f.delay} Ts" for f in gains[:-1])
                  + f" and {gains[-1].oob_gain:.3f} at {gains[-1].delay} Ts. The NTF zeros lie at "
                  + ", ".join(f"{f / 1e6:.3f}" for f in zeros) + " MHz. "
                  f"The least SQNR of the study is {sqnr:.1f} dB, for the tone at {hertz(tone)} "
                  f"at RC {worst.rc} and a delay of {worst.delay} Ts.", "",
                  f"At R1 = {r1 / 1e3:.2f} kOhm the stage-1 noise at {loop.WORST_NOISE_TEMP_C:g} C, the two R1 "
                  f"bodies, {loop.noise_gain(mode)[0]:.3g} R1 bodies of Rcross1, DAC1 at "
                  f"{loop.DAC1_NOISE_BODIES:g} R1 bodies and OTA1 at {loop.OTA1_NOISE_V2_HZ:.3g} V^2/Hz through a "
                  f"noise gain of {loop.noise_gain(mode)[1]:.3f}, leaves a noise-limited SNR of "
                  f"{loop.noise_limited_snr_db(mode, r1):.1f} dB for the -6 dBFS tone, where the SNDR row and the "
                  f"{loop.NOISE_MARGIN_DB:g} dB margin ask for "
                  f"{loop.SNDR_ROWS_DB[mode.name] + loop.NOISE_MARGIN_DB:g} dB.", "",
                  ".. list-table:: Acceptance study", "   :header-rows: 1", "",
                  "   * - RC factor", "     - DAC delay (Ts)", "     - largest pole", "     - out-of-band gain"]
        lines += [f"     - SQNR at -6 dBFS, {hertz(f)}" for f in tones]
        lines += ["     - draws overloaded at -4 dBFS", "     - stage peaks at unit scale (V)"]
        for f in acceptance.factors:
            lines += [f"   * - {f.rc:g}", f"     - {f.delay:g}", f"     - {f.pole:.3f}", f"     - {f.oob_gain:.2f}"]
            lines += [f"     - {value:.1f} dB" for value in f.tone_sqnr_db]
            lines += [f"     - {f.overloaded} of {f.draws}", "     - " + ", ".join(f"{p:.2f}" for p in f.peaks)]
        lines += ["", ".. list-table:: State scales and swing requirements", "   :header-rows: 1", "",
                  "   * - stage", "     - scale", "     - peak at the scale (V)", "     - requirement with 30 % margin (V a side)",
                  "     - OTA carries (V a side)"]
        for j in range(3):
            peak = mode.scales[j] * peaks[j]
            lines += [f"   * - {j + 1}", f"     - {mode.scales[j]:g}", f"     - {peak:.3f}",
                      f"     - ±{loop.SWING_MARGIN * peak / 2:.3f}", f"     - ±{loop.OTA_SWING_V[j] / 2:.3f}"]
        lines += ["", ".. list-table:: R and C of one path", "   :header-rows: 1", "",
                  "   * - element", "     - value"]
        for name, value, unit in (("C1", table.c1 * 1e15, "fF"), ("C2", table.c2 * 1e15, "fF"),
                                  ("C3", table.c3 * 1e15, "fF"), ("R1", table.r1 / 1e3, "kOhm"),
                                  ("R2", table.r2 / 1e3, "kOhm"), ("R3", table.r3 / 1e3, "kOhm"),
                                  ("RFF1", table.r_ff1 / 1e3, "kOhm"), ("RFF2", table.r_ff2 / 1e3, "kOhm"),
                                  ("RFF cross", table.r_ff_cross / 1e3, "kOhm"),
                                  ("Rcross1", table.r_cross1 / 1e3, "kOhm"), ("Rcross2", table.r_cross2 / 1e3, "kOhm"),
                                  ("DAC1 unit", table.dac1_unit * 1e6, "uA"), ("DAC3 unit", table.dac3_unit * 1e6, "uA"),
                                  ("direct unit", table.direct_unit * 1e3, "mV"),
                                  ("top threshold", table.thresholds[-1] * 1e3, "mV")):
            text = "none" if not math.isfinite(value) else f"{value:.4g} {unit}"
            lines += [f"   * - {name}", f"     - {text}"]
        lines.append("")
    return "\n".join(lines)


def load_mode(path):
    """A mode file that the acceptance study can run, or a ModeError that names the file and the field."""
    mode = modes.load(path)
    problem = unstudied(mode, mode.quantizer_bits)
    if problem:
        raise modes.ModeError(Path(path).name, *problem)
    return mode


def named_mode(name):
    """The mode of that name among the mode files, or a ModeError that names the field."""
    all_modes = modes.load_all()
    if name not in all_modes:
        raise modes.ModeError(str(modes.mode_dir()), "name",
                              f"no mode file with name {name!r} (have {', '.join(sorted(all_modes))})")
    problem = unstudied(all_modes[name], all_modes[name].quantizer_bits)
    if problem:
        raise modes.ModeError(name, *problem)
    return all_modes[name]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.sets")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("synthesise", help="synthesise and accept a mode's set, print its TOML table")
    make.add_argument("mode")
    check = commands.add_parser("accept", help="run the acceptance study on the set of a mode file")
    check.add_argument("file")
    for each in (make, check):
        each.add_argument("--workers", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        mode = named_mode(arguments.mode) if arguments.command == "synthesise" else load_mode(arguments.file)
    except modes.ModeError as error:
        print(f"python -m nisqal.sets: {' '.join(str(error).split())}", file=sys.stderr)
        return 2

    if arguments.command == "synthesise":
        try:
            coefficients, oob, acceptance = synthesise(mode, arguments.workers)
        except SetError as error:
            print(f"python -m nisqal.sets: {error}", file=sys.stderr)
            return 1
        scales = loop.state_scales(acceptance.peaks())
        print(coefficients_toml(coefficients, scales, f"python -m nisqal.sets synthesise {mode.name}"))
        print(f"# out-of-band gain aimed at {oob}")
        print(report_table(acceptance))
        return 0
    acceptance = accept(mode, workers=arguments.workers)
    print(report_table(acceptance))
    failures = acceptance.failures()
    if acceptance.factors:
        failures += swing_failures(mode.scales, acceptance.peaks())
    if failures:
        print(f"{mode.name}: refused: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


def report_table(acceptance):
    lines = [f"{acceptance.mode}, {acceptance.bits} bits"]
    if not acceptance.factors:
        return "\n".join(lines + ["   refused before the behavioural runs"])
    tones = acceptance.factors[0].tones_hz
    lines.append("   RC  delay  pole   gain   SQNR dB at " + ", ".join(hertz(f) for f in tones)
                 + "   overloaded  peaks (FS, unit scale)")
    for f in acceptance.factors:
        lines.append(f"{f.rc:5.2f} {f.delay:6.2f} {f.pole:5.3f} {f.oob_gain:6.2f} "
                     + " ".join(f"{value:7.1f}" for value in f.tone_sqnr_db)
                     + f"   {f.overloaded:5d}/{f.draws:<5d} " + " ".join(f"{p:6.2f}" for p in f.peaks))
    worst = acceptance.worst()
    tone, sqnr = worst.worst_tone()
    lines.append(f"worst SQNR {sqnr:.1f} dB for the tone at {hertz(tone)}, at RC {worst.rc} and delay {worst.delay} Ts")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
