import math
from dataclasses import dataclass

import numpy as np

from nisqal import grid

BOLTZMANN = 1.380649e-23
# A path's noise counts from this fraction of the bandwidth above a band edge at DC, because the SNDR
# leaves the DC bins out.
NOISE_BAND_START = 0.01

# stage 3 and its feed-forward and direct paths carry half the coefficient,
# so that the quantizer sees ±0.5 V differential at -4 dBFS (review R5)
STAGE3_SCALE = 0.5

# stages 2 and 3 are impedance-scaled up from stage 1 so that OTA1 sees a light load
IMPEDANCE_SCALE = {2: 5.0, 3: 5.0}

# the smallest C1 of the fastest mode, against the parasitics at the stage-1 virtual ground
C1_MIN = 1e-12
STAGE_C_MIN = 50e-15
# 1,000 squares of res_xhigh_po; longer bodies add distributed capacitance that delays a path
R_MAX = 2e6
R1_AREA_MIN_UM2 = 160.0
WIRING_F = 50e-15
# stage-1 noise of a differential path: the two R1 bodies, DAC1 at the plan's degenerated figure
# in R1 bodies until the rebuilt DAC1 measures its own, and OTA1's input-referred density as
# measured on the first landed OTA1 (14.8 uV rms over 2 to 200 kHz at 125 C)
R1_BODIES = 2.0
DAC1_NOISE_BODIES = 6.0
OTA1_NOISE_V2_HZ = 14.8e-6 ** 2 / 198e3
NOISE_MARGIN_DB = 6.0
WORST_NOISE_TEMP_C = 125.0
FULL_SCALE_V = 1.0
TEST_LEVEL_DBFS = -6.0
SNDR_ROWS_DB = {"quadrature-2M": 60.0, "narrowband-real": 70.0}


@dataclass(frozen=True)
class StageOne:
    mode: str
    r1: float
    c1: float
    load_ohms: float
    load_farads: float
    elements: object


def allowed_noise(mode):
    """In-band input noise power that leaves the mode's SNDR row the margin, in V^2."""
    amplitude = FULL_SCALE_V * 10 ** (TEST_LEVEL_DBFS / 20)
    signal = amplitude ** 2 if mode.band == "complex" else amplitude ** 2 / 2
    return signal / 10 ** (SNDR_ROWS_DB[mode.name] / 10) / 10 ** (NOISE_MARGIN_DB / 10)


def four_kt(temp_c=WORST_NOISE_TEMP_C):
    return 4 * BOLTZMANN * (temp_c + 273.15)


def noise_gain(mode):
    """Cross-resistor bodies in R1 bodies, and OTA1's noise gain to the input at the band's far edge.

    Rcross1 adds its own current noise at each virtual ground, R1/Rcross1 = kc1/s1 R1 bodies a side,
    and OTA1's input noise reaches the input through 1 + R1/Rcross1 + j w R1 C1, with R1 C1 = 1/(s1 fs).
    """
    cross = abs(mode.coefficients.kc1) / mode.scales[0] if mode.cross_coupling else 0.0
    edge = max(abs(f) for f in mode.band_edges_hz)
    gain = abs(1 + cross + 2j * math.pi * edge / (mode.scales[0] * mode.fs_hz))
    return 2 * cross, gain


def noise_band(mode):
    """The positive frequencies over which a path's noise counts, one-sided, as (start, stop)."""
    low, high = mode.band_edges_hz
    start = 0.0 if low <= 0.0 <= high else min(abs(low), abs(high))
    return max(start, NOISE_BAND_START * mode.bandwidth_hz), max(abs(low), abs(high))


def noise_density(r1, temp_c=WORST_NOISE_TEMP_C, ota1=OTA1_NOISE_V2_HZ, dac1_bodies=DAC1_NOISE_BODIES, mode=None):
    """One-sided differential input noise of R1, DAC1, OTA1 and, with a mode, Rcross1, in V^2/Hz.

    DAC1's current noise is counted in R1 bodies (4kT/R1), so at the input it reads as that many
    times 4kT R1.
    """
    cross, gain = noise_gain(mode) if mode is not None else (0.0, 1.0)
    return (R1_BODIES + cross + dac1_bodies) * four_kt(temp_c) * r1 + ota1 * gain ** 2


def noise_limited_snr_db(mode, r1, **noise):
    """SNR of the -6 dBFS test tone against the stage-1 noise alone, over the mode's band."""
    amplitude = FULL_SCALE_V * 10 ** (TEST_LEVEL_DBFS / 20)
    signal = amplitude ** 2 if mode.band == "complex" else amplitude ** 2 / 2
    return 10 * math.log10(signal / (noise_density(r1, mode=mode, **noise) * mode.bandwidth_hz))


def in_band_noise_limit(mode):
    """Largest R1 for which R1, Rcross1, DAC1 and OTA1 noise at 125 C stay the margin below the SNDR row."""
    cross, gain = noise_gain(mode)
    room = allowed_noise(mode) / mode.bandwidth_hz - OTA1_NOISE_V2_HZ * gain ** 2
    if room <= 0:
        raise ValueError(f"{mode.name}: OTA1's noise alone fills the noise budget")
    return room / ((R1_BODIES + cross + DAC1_NOISE_BODIES) * four_kt())


def choose_r1(modes):
    """The largest R1 that keeps C1 at C1_MIN in every mode and meets the noise limit of every mode.

    C1 = 1/(s1 fs R1), so the mode with the largest s1 fs sets the C1 floor.
    """
    noise_limit = min(in_band_noise_limit(m) for m in modes)
    floor = min(1.0 / (m.scales[0] * m.fs_hz * C1_MIN) for m in modes)
    return min(noise_limit, floor), noise_limit


def r1_width(r1_ohms):
    """Narrowest kit width whose body of r1_ohms has at least the area that R12 asks for."""
    for width in (0.35, 0.69, 1.41, 2.85, 5.73):
        length = resistor_length(r1_ohms, width)
        if width * length >= R1_AREA_MIN_UM2:
            return width, length
    raise ValueError(f"no res_xhigh_po width gives {R1_AREA_MIN_UM2} um2 for {r1_ohms:.0f} ohm")


def resistor_length(ohms, width, res="nominal"):
    """Body length that gives the resistance at 27 C, found by bisection on the model card."""
    low, high = 0.5, 5000.0
    if grid.xhigh_po_ohms(width, high, res, 27.0) < ohms:
        raise ValueError(f"{ohms:.0f} ohm needs more than {high} um at width {width}")
    for _ in range(60):
        middle = (low + high) / 2
        if grid.xhigh_po_ohms(width, middle, res, 27.0) < ohms:
            low = middle
        else:
            high = middle
    return round(high, 2)


def stage_one(mode, r1):
    """OTA1's load in a mode: the resistors it drives and C1 at the mode's state scales."""
    table = elements(mode.coefficients, mode.fs_hz, r1, mode.scales)
    return StageOne(mode.name, r1, table.c1, table.stage_one_load(), table.c1 + WIRING_F, table)


# differential peak that each OTA carries: OTA1 as sized (+-0.15 V a side), OTA2 and OTA3
# the folded cascode of review R5 (+-0.29 V a side at ss, 1.62 V)
OTA_SWING_V = (0.30, 0.58, 0.58)
SWING_MARGIN = 1.3
CELLS = 7


@dataclass(frozen=True)
class Resistors:
    """The resistors of one path in ohms, inf where a path is absent.

    r_ff1 feeds the input to stage 3, r_ff2 stage 1 to stage 3, r_ff_cross the other
    path's stage 1 to stage 3 (the imaginary part of a2).
    """
    r1: float
    r2: float
    r3: float
    r_ff1: float
    r_ff2: float
    r_cross1: float
    r_cross2: float
    r_ff_cross: float


@dataclass(frozen=True)
class Elements(Resistors):
    """R, C and DAC units of one path."""
    c1: float
    c2: float
    c3: float
    dac1_unit: float
    dac3_unit: float
    direct_unit: float
    thresholds: tuple
    scales: tuple

    def stage_one_load(self):
        """Resistance that OTA1 drives: stage 2, the other path's stage 1 and stage 3 through a2."""
        return 1.0 / sum(1.0 / r for r in (self.r2, self.r_cross1, self.r_ff2, self.r_ff_cross) if math.isfinite(r))


def elements(coefficients, fs_hz, r1, scales=(1.0, 1.0, STAGE3_SCALE), rc_factor=1.0, full_scale=FULL_SCALE_V,
             capacitors=None):
    """Every R and C of one path for a set, with stage j's output at scales[j] of the normalised state.

    A path that carries coefficient k from a stage of scale s_i into a stage of scale s_j
    and capacitor C has R = s_i / (s_j fs k C); from the input s_i is 1. R1 is given and
    C1 = 1/(s1 fs R1). C2 and C3 put a unit-coefficient path from stage 1 at IMPEDANCE_SCALE
    times R1, which keeps OTA1's load light. They are at least STAGE_C_MIN, so that the wiring at
    a virtual ground stays a small part of them, and large enough that no resistor into their
    stage exceeds R_MAX, unless `capacitors` gives C2 and C3. The DAC reference follows R1's
    type, so an RC factor k multiplies every R by k and divides every DAC current by k.
    """
    k = coefficients
    if k.a2.real < 0 or k.a1 < 0 or k.a3 < 0:
        raise ValueError("a1, a3 and the real part of a2 must not be negative")
    if any(not scale > 0 for scale in scales) or len(scales) != 3:
        raise ValueError(f"three positive state scales are needed, not {scales}")
    s1, s2, s3 = scales
    c1 = 1.0 / (s1 * fs_hz * r1)

    def resistor(source_scale, target_scale, coefficient, capacitance):
        if coefficient == 0:
            return math.inf
        return rc_factor * source_scale / (target_scale * fs_hz * abs(coefficient) * capacitance)

    def capacitor(target_scale, paths):
        # the impedance rule, the floor, and no resistor into the stage above R_MAX
        wanted = s1 / (target_scale * fs_hz * IMPEDANCE_SCALE[2] * r1)
        for source_scale, coefficient in paths:
            if coefficient:
                wanted = max(wanted, source_scale / (target_scale * fs_hz * abs(coefficient) * R_MAX))
        return max(STAGE_C_MIN, wanted)

    c2 = capacitor(s2, ((s1, 1.0), (s2, k.kc2)))
    c3 = capacitor(s3, ((s2, k.a1), (s1, k.a2.real), (s1, k.a2.imag), (1.0, k.a3)))
    if capacitors is not None:
        c2, c3 = capacitors

    direct = k.d2 / 2
    levels = np.arange(1, CELLS + 1)
    return Elements(
        c1=c1, c2=c2, c3=c3,
        r1=r1 * rc_factor,
        r2=resistor(s1, s2, 1.0, c2),
        r3=resistor(s2, s3, k.a1, c3),
        r_ff1=resistor(1.0, s3, k.a3, c3),
        r_ff2=resistor(s1, s3, k.a2.real, c3),
        r_cross1=resistor(s1, s1, k.kc1, c1),
        r_cross2=resistor(s2, s2, k.kc2, c2),
        r_ff_cross=resistor(s1, s3, k.a2.imag, c3),
        dac1_unit=s1 * full_scale * fs_hz * c1 / CELLS / rc_factor,
        dac3_unit=s3 * full_scale * fs_hz * k.a3 * c3 / CELLS / rc_factor,
        direct_unit=s3 * full_scale * direct / CELLS,
        thresholds=tuple(float(t) for t in s3 * full_scale * (2 * levels - CELLS - 1) / CELLS),
        scales=tuple(scales),
    )


def state_scales(peaks, margin=SWING_MARGIN, swings=OTA_SWING_V, ceiling=(1.0, 1.0, STAGE3_SCALE)):
    """Scale of each stage so that its peak times the margin fits its OTA, rounded down to two digits."""
    scales = []
    for peak, swing, top in zip(peaks, swings, ceiling):
        if not peak > 0 or not math.isfinite(peak):
            raise ValueError(f"a stage peak of {peak} gives no scale")
        wanted = min(top, swing / (margin * peak))
        digits = 1 - math.floor(math.log10(wanted))
        scales.append(math.floor(wanted * 10 ** digits) / 10 ** digits)
    return tuple(scales)


def _pulse_halves(a, b, delay):
    """Transition over one period and the state moved by a unit drive held before and after the DAC edge."""
    from scipy.linalg import expm

    order = a.shape[0]

    def input_over(start, stop):
        # exact integral of exp(a (1 - t)) b over [start, stop] from the augmented exponential
        augmented = np.zeros((order + 1, order + 1), dtype=a.dtype)
        augmented[:order, :order] = a
        augmented[:order, order] = b
        span = expm(augmented * (stop - start))[:order, order]
        return expm(a * (1 - stop)) @ span

    return expm(a), input_over(0.0, delay), input_over(delay, 1.0)


def _closed_loop(a, b, c, direct, delay):
    """Closed loop in [x, previous code], linearised with v = y + e, and its drive and output for e."""
    order = a.shape[0]
    transition, early, late = _pulse_halves(a, b, delay)

    # the quantizer adds e and the loop filter sees -v
    closed = np.zeros((order + 1, order + 1), dtype=a.dtype)
    closed[:order, :order] = transition - np.outer(late, c)
    closed[:order, order] = -early + late * direct
    closed[order, :order] = c
    closed[order, order] = -direct
    drive = np.concatenate([-late, [1.0]])
    output = np.concatenate([c, [-direct]])
    return closed, drive, output


def real_ntf(coefficients, direct, rc_factor=1.0, delay=0.5, points=2048):
    """NTF poles and out-of-band gain of the real prototype with its NRZ DAC delayed by `delay` periods.

    coefficients are the feed-forward weights on the outputs of integrators one, two and
    three (2.0537, 1.3958, 0.4576 for the published set), direct is the weight of the
    path from the DAC straight to the quantizer, and each integrator's gain scales with
    1/rc_factor. The loop is discretised exactly over the two halves of the period.
    """
    order = len(coefficients)
    a = np.diag(np.full(order - 1, 1.0 / rc_factor), -1)
    b = np.zeros(order)
    b[0] = 1.0 / rc_factor
    c = np.asarray(coefficients, dtype=float)
    closed, drive, output = _closed_loop(a, b, c, direct, delay)
    poles = np.linalg.eigvals(closed)

    gain = 0.0
    for w in np.linspace(0, np.pi, points):
        z = np.exp(1j * w)
        response = output @ np.linalg.solve(z * np.eye(order + 1) - closed, drive) + 1.0
        gain = max(gain, abs(response))
    return poles, gain


def _feed_forward(coefficients, rc_factor):
    """The block's loop in state-space form, states the three stage outputs of one complex path.

    Stage 1 is a resonator at j kc1 fed with e = u - v, stage 2 a resonator at j kc2 fed
    from stage 1, and stage 3 integrates a1 times stage 2, a2 times stage 1 and a3 times e.
    With kc1 = kc2 = 0 this is the prototype of `real_ntf`.
    """
    k = coefficients
    a = np.array([[1j * k.kc1, 0, 0], [1, 1j * k.kc2, 0], [k.a2, k.a1, 0]], dtype=complex) / rc_factor
    b = np.array([1, 0, k.a3], dtype=complex) / rc_factor
    c = np.array([0, 0, 1], dtype=complex)
    return a, b, c


def ntf_response(coefficients, frequencies, rc_factor=1.0, delay=0.5):
    """Complex NTF at frequencies given as fractions of fs, with the direct path d2/2."""
    a, b, c = _feed_forward(coefficients, rc_factor)
    closed, drive, output = _closed_loop(a, b, c, coefficients.d2 / 2, delay)
    identity = np.eye(closed.shape[0])
    return np.array([output @ np.linalg.solve(np.exp(2j * np.pi * f) * identity - closed, drive) + 1.0
                     for f in np.atleast_1d(frequencies)])


def stf_response(coefficients, frequencies, rc_factor=1.0, delay=0.5, weights=(1.0, 1.0)):
    """Complex STF at frequencies given as fractions of fs.

    The input reaches stage 1 through R1 and stage 3 through the a3 path, and weights
    scales each of the two, as a mismatch of R1 or of the a3 resistor would. In steady
    state the sampled filter output is c (j w - A)^-1 b u, and the loop shapes it by the NTF.
    """
    a, b, c = _feed_forward(coefficients, rc_factor)
    drive = b * np.array([weights[0], 1.0, weights[1]])
    identity = np.eye(a.shape[0])
    frequencies = np.atleast_1d(frequencies)
    filtered = np.array([c @ np.linalg.solve(2j * np.pi * f * identity - a, drive) for f in frequencies])
    return filtered * ntf_response(coefficients, frequencies, rc_factor, delay)


def ntf_poles(coefficients, rc_factor=1.0, delay=0.5):
    a, b, c = _feed_forward(coefficients, rc_factor)
    return np.linalg.eigvals(_closed_loop(a, b, c, coefficients.d2 / 2, delay)[0])


def ntf_zeros(coefficients, rc_factor=1.0, delay=0.5):
    """NTF zeros on the unit circle, as fractions of fs, from the discrete-time equivalent.

    The zeros of output (zI - A)^-1 drive + 1 are the eigenvalues of A - drive output. The
    one at the origin, which the DAC delay adds, is left out.
    """
    a, b, c = _feed_forward(coefficients, rc_factor)
    closed, drive, output = _closed_loop(a, b, c, coefficients.d2 / 2, delay)
    zeros = np.linalg.eigvals(closed - np.outer(drive, output))
    return tuple(float(np.angle(z) / (2 * np.pi)) for z in zeros if abs(z) > 0.5)


def butterworth_ntf(order, oob_gain):
    """Poles of a high-pass Butterworth NTF with its zeros at DC and the given out-of-band gain."""
    from scipy import signal

    def gain(cutoff):
        _, poles, _ = signal.butter(order, cutoff, "high", output="zpk")
        return abs((-2.0) ** order / np.prod(-1.0 - poles)), poles

    low, high = 1e-4, 0.999
    if not gain(low)[0] < oob_gain < gain(high)[0]:
        raise ValueError(f"no order-{order} Butterworth NTF has an out-of-band gain of {oob_gain}")
    for _ in range(80):
        middle = (low + high) / 2
        if gain(middle)[0] < oob_gain:
            low = middle
        else:
            high = middle
    return gain(high)[1]


def ct_coefficients(poles, delay=0.5, zeros=None, samples=40):
    """a1, a2, a3 and the direct weight of the real loop whose NTF has these poles.

    The target loop filter L = 1/NTF - 1 is matched sample by sample to the pulse
    responses of the three feed-forward paths and the direct path, which span every
    third-order NTF with zeros at DC and the half-period NRZ DAC.
    """
    from scipy import signal

    from nisqal.modes import Coefficients

    poles = np.asarray(poles)
    zeros = np.ones(len(poles)) if zeros is None else np.asarray(zeros)
    numerator = np.real(np.poly(zeros))
    denominator = np.real(np.poly(poles))
    impulse = np.zeros(samples)
    impulse[0] = 1.0
    target = signal.lfilter(denominator - numerator, numerator, impulse)

    basis = []
    for unit in ((1, 0, 0, 0), (0, 1, 0, 0), (0, 0, 1, 0), (0, 0, 0, 1)):
        trial = Coefficients(a1=unit[0], a2=complex(unit[1]), a3=unit[2], d1=0.0, d2=2.0 * unit[3],
                             kc1=0.0, kc2=0.0)
        basis.append(_pulse_response(trial, delay, samples))
    solution, residual, _, _ = np.linalg.lstsq(np.array(basis).T, target, rcond=None)
    if np.max(np.abs(np.array(basis).T @ solution - target)) > 1e-6 * np.max(np.abs(target)):
        raise ValueError("the poles are not reachable with this loop and DAC delay")
    a1, a2, a3, direct = solution
    return Coefficients(a1=float(a1), a2=complex(a2), a3=float(a3), d1=0.0, d2=2.0 * float(direct),
                        kc1=0.0, kc2=0.0)


def _pulse_response(coefficients, delay, samples):
    """Loop filter L sampled after one unit DAC level in period 0, so that y = -L v."""
    a, b, c = _feed_forward(coefficients, 1.0)
    transition, early, late = _pulse_halves(a, b, delay)
    direct = coefficients.d2 / 2
    response = np.zeros(samples)
    state = -late
    response[1] = -np.real(c @ state) + direct
    state = transition @ state - early
    for n in range(2, samples):
        response[n] = -np.real(c @ state)
        state = transition @ state
    return response
