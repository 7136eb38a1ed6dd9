import functools
import math
import numbers
from collections.abc import Sequence
from dataclasses import dataclass

import numpy as np
from scipy import signal

from nisqal import loop

REJECTION_DB = 100.0
RIPPLE_DB = 0.05
GRID_POINTS = 1 << 17
PASS_POINTS = 1025
EDGE_STEP_HZ = 1e3
REMEZ_ITERATIONS = 100

# a tone bin or band bin must see the peak gain of the taps within this much,
# which the 0.05 dB ripple meets and a bin on the transition band does not
PASS_TOLERANCE_DB = 0.1

# Half-width of the rectangular window's main lobe, in bins. The SNDR leaves out the bins nearer
# DC than this, which an offset reaches; the lobe's edge is a null, so only DC itself here.
MAIN_LOBE_HALF_WIDTH = 1


class SpectrumError(ValueError):
    pass


# input checks

def _fail(message):
    raise SpectrumError(message)


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        _fail(f"{name}: not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        _fail(f"{name}: not finite: {value!r}")
    return value


def _integer(value, name, minimum=None):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        _fail(f"{name}: not an integer: {value!r}")
    value = int(value)
    if minimum is not None and value < minimum:
        _fail(f"{name}: must be at least {minimum}, not {value}")
    return value


def _frequency(value, name="fs_hz"):
    value = _number(value, name)
    if value <= 0:
        _fail(f"{name}: must be positive, not {value:g}")
    return value


def _kind(complex_band):
    if not isinstance(complex_band, (bool, np.bool_)):
        _fail(f"complex_band: unknown band kind {complex_band!r}; give True or False")
    return bool(complex_band)


def _pair(values, name):
    if isinstance(values, (str, bytes)) or not isinstance(values, (Sequence, np.ndarray)):
        _fail(f"{name}: not a pair of numbers: {values!r}")
    if len(values) != 2:
        _fail(f"{name}: needs two values, not {len(values)}")
    low, high = (_number(value, name) for value in values)
    if not low < high:
        _fail(f"{name}: the lower edge {low:g} must lie below the upper edge {high:g}")
    return low, high


def _edges(values, fs, name):
    low, high = _pair(values, name)
    if low < -fs / 2 or high > fs / 2:
        _fail(f"{name}: {low:g} to {high:g} Hz leaves -fs/2 to fs/2 ({fs / 2:g} Hz)")
    return low, high


def _array(values, name):
    if isinstance(values, (str, bytes)):
        _fail(f"{name}: a string, not numbers")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        _fail(f"{name}: not an array of numbers ({error})")
    if array.dtype.kind not in "iufc":
        _fail(f"{name}: not numbers (dtype {array.dtype})")
    if array.size == 0:
        _fail(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        _fail(f"{name}: holds NaN or infinite values")
    return array


def _record(values, name):
    array = _array(values, name)
    if array.ndim != 1:
        _fail(f"{name}: must be 1-D, not of shape {array.shape}")
    return array.astype(complex if array.dtype.kind == "c" else float)


def _taps(taps):
    taps = _record(taps, "taps")
    if not np.any(taps):
        _fail("taps: all zero")
    return taps


def _exact_ceil(value):
    # k fs / N lands on a band edge in exact arithmetic but not always in floating point
    nearest = round(value)
    if abs(value - nearest) <= 1e-9 * max(1.0, abs(value)):
        return int(nearest)
    return math.ceil(value)


# decimation filter

def _passband_ripple_db(taps, fs, pass_edge):
    _, response = signal.freqz(taps, worN=np.linspace(0.0, pass_edge, PASS_POINTS), fs=fs)
    gain = np.abs(response)
    if gain.min() == 0:
        return math.inf
    return 20 * math.log10(gain.max() / gain.min())


def _peak_gain(taps, fs):
    _, response = signal.freqz(taps, worN=GRID_POINTS, whole=True, fs=fs)
    return np.abs(response).max()


def lowpass_taps(fs_hz, pass_edge_hz, stop_edge_hz, length):
    """Equiripple real low-pass of odd length, unit gain, stop band weighted 100 dB against 0.05 dB."""
    fs = _frequency(fs_hz)
    pass_edge = _frequency(pass_edge_hz, "pass_edge_hz")
    stop_edge = _frequency(stop_edge_hz, "stop_edge_hz")
    length = _integer(length, "length", 3)
    if length % 2 == 0:
        _fail(f"length: must be odd, not {length}")
    if not pass_edge < stop_edge < fs / 2:
        _fail(f"edges: need pass {pass_edge:g} < stop {stop_edge:g} < fs/2 {fs / 2:g} Hz")

    # the weight is the ratio of the two deviations, so that 0.05 dB peak to peak
    # and 100 dB are reached at the same stop edge
    ratio = 10 ** (RIPPLE_DB / 20)
    pass_deviation = (ratio - 1) / (ratio + 1)
    stop_deviation = 10 ** (-REJECTION_DB / 20)
    try:
        return signal.remez(length, [0.0, pass_edge, stop_edge, fs / 2], [1.0, 0.0],
                            weight=[1.0, pass_deviation / stop_deviation], fs=fs,
                            maxiter=REMEZ_ITERATIONS)
    except ValueError as error:
        raise SpectrumError(f"remez: {length} taps, stop edge {stop_edge:g} Hz: {error}") from None


def _meets(fs, pass_edge, stop_edge, length):
    try:
        taps = lowpass_taps(fs, pass_edge, stop_edge, length)
    except SpectrumError:
        return False
    _, pass_response = signal.freqz(taps, worN=np.array([0.0, pass_edge]), fs=fs)
    transition_bump = _peak_gain(taps, fs) > np.abs(pass_response).max() * 10 ** (RIPPLE_DB / 20)
    return (not transition_bump
            and _passband_ripple_db(taps, fs, pass_edge) <= RIPPLE_DB
            and stopband_rejection_db(taps, fs, (-stop_edge, stop_edge)) >= REJECTION_DB)


@functools.lru_cache(maxsize=64)
def _stop_edge(fs, pass_edge, length, widest):
    # remez stops converging on very wide transition bands, so the bracket grows
    # from a narrow transition until the design holds, and bisection takes it from there
    low = math.floor(pass_edge / EDGE_STEP_HZ)
    transition = max(1, math.ceil(pass_edge / 4 / EDGE_STEP_HZ))
    while True:
        high = min(low + transition, math.floor(widest / EDGE_STEP_HZ))
        if _meets(fs, pass_edge, high * EDGE_STEP_HZ, length):
            break
        if high * EDGE_STEP_HZ >= widest - EDGE_STEP_HZ:
            _fail(f"{length} taps do not reach {REJECTION_DB:g} dB with {RIPPLE_DB} dB ripple "
                  f"for any stop edge up to {widest:g} Hz; use more taps")
        low, transition = high, 2 * transition

    # whole steps; low fails and high holds
    while high - low > 1:
        middle = (low + high) // 2
        if _meets(fs, pass_edge, middle * EDGE_STEP_HZ, length):
            high = middle
        else:
            low = middle
    return high * EDGE_STEP_HZ


def _design(fs_hz, band_edges_hz, complex_band, length):
    fs = _frequency(fs_hz)
    complex_band = _kind(complex_band)
    low, high = _edges(band_edges_hz, fs, "band_edges_hz")
    length = _integer(length, "length", 3)
    if length % 2 == 0:
        _fail(f"length: must be odd, not {length}")
    if complex_band:
        centre, pass_edge = (low + high) / 2, (high - low) / 2
    else:
        if low != 0:
            _fail(f"band_edges_hz: a real band starts at 0 Hz, not {low:g}")
        centre, pass_edge = 0.0, high
    widest = min(fs / 4, fs / 2 - abs(centre) - EDGE_STEP_HZ)
    return fs, centre, pass_edge, _stop_edge(fs, pass_edge, length, widest), length


def stop_edges_hz(fs_hz, band_edges_hz, complex_band, length):
    """Stop edges of the decimation filter as (low, high) in Hz, for stopband_rejection_db."""
    _, centre, _, stop_edge, _ = _design(fs_hz, band_edges_hz, complex_band, length)
    return centre - stop_edge, centre + stop_edge


def decimation_filter(fs_hz, band_edges_hz, complex_band, length):
    """FIR taps that keep the band and reject everything past the stop edge by 100 dB.

    The prototype is a real low-pass whose pass band is the band's half width (the
    whole band for a real band) with at most 0.05 dB ripple. Its stop band starts at
    the lowest whole kHz at which the design, measured on a dense grid, still holds
    100 dB, so it moves in as the length grows. For a complex band the prototype is
    moved to the band centre by exp(j 2 pi f_centre n / fs), and the stop band is then
    every frequency further than that edge from the centre. stop_edges_hz gives it.
    With 161 taps at 128 MHz it starts 4.723 MHz from the centre, with 225 taps at
    64.8 MHz at 1.445 MHz.
    """
    fs, centre, pass_edge, stop_edge, length = _design(fs_hz, band_edges_hz, complex_band, length)
    taps = lowpass_taps(fs, pass_edge, stop_edge, length)
    if not _kind(complex_band):
        return taps
    return taps * np.exp(2j * np.pi * centre * np.arange(length) / fs)


def stopband_rejection_db(taps, fs_hz, stop_edges):
    """Least attenuation outside stop_edges, against the gain midway between them.

    stop_edges is (low, high) in Hz within -fs/2 to fs/2. The stop band is every
    frequency on the whole circle at or below low and at or above high, so a real
    low-pass with stop edge f has (-f, f).
    """
    taps = _taps(taps)
    fs = _frequency(fs_hz)
    low, high = _edges(stop_edges, fs, "stop_edges")

    frequencies, response = signal.freqz(taps, worN=GRID_POINTS, whole=True, fs=fs)
    frequencies = np.where(frequencies >= fs / 2, frequencies - fs, frequencies)
    stop = (frequencies <= low) | (frequencies >= high)
    _, points = signal.freqz(taps, worN=np.array([low, high, (low + high) / 2]), fs=fs)

    worst = max(np.abs(response[stop]).max(initial=0.0), np.abs(points[:2]).max())
    reference = abs(points[2])
    if reference == 0:
        _fail(f"taps: no gain at {(low + high) / 2:g} Hz, midway between the stop edges")
    if worst == 0:
        return math.inf
    return 20 * math.log10(reference / worst)


def filtered(samples, taps, discard):
    """Filter from a zero state and drop the first discard outputs."""
    samples = _record(samples, "samples")
    taps = _taps(taps)
    discard = _integer(discard, "discard")
    if discard < len(taps) - 1:
        _fail(f"discard: {discard} leaves filter start-up; {len(taps)} taps need at least {len(taps) - 1}")
    if discard >= len(samples):
        _fail(f"samples: {len(samples)} periods are no longer than the start-up of {discard}")
    return signal.lfilter(taps, [1.0], samples)[discard:]


# spectrum figures

def band_bins(fs_hz, length, band_edges_hz):
    """FFT bins k with f_low <= k fs / length < f_high, signed, so they index numpy's FFT order."""
    fs = _frequency(fs_hz)
    length = _integer(length, "length", 1)
    low, high = _edges(band_edges_hz, fs, "band_edges_hz")
    bins = np.arange(_exact_ceil(low * length / fs), _exact_ceil(high * length / fs))
    if bins.size == 0:
        _fail(f"band_edges_hz: no bin of {fs / length:g} Hz lies in {low:g} to {high:g} Hz")
    return bins


def _check_passes(taps, fs, frequencies, what):
    peak = _peak_gain(taps, fs)
    _, response = signal.freqz(taps, worN=np.asarray(frequencies, dtype=float), fs=fs)
    with np.errstate(divide="ignore"):
        loss = 20 * np.log10(peak / np.abs(response))
    worst = int(np.argmax(loss))
    if loss[worst] > PASS_TOLERANCE_DB:
        _fail(f"taps: {what} at {frequencies[worst]:g} Hz is {loss[worst]:.3g} dB below the peak gain, "
              f"more than {PASS_TOLERANCE_DB} dB; the filter does not pass it")


def _spectra(records, complex_band, taps, discard):
    if isinstance(records, (str, bytes)) or not isinstance(records, Sequence):
        _fail(f"records: a list of 1-D records, not {type(records).__name__}")
    if not records:
        _fail("records: empty")
    arrays = [_record(record, f"record {i}") for i, record in enumerate(records)]
    if complex_band:
        if len(arrays) != 1:
            _fail(f"records: a complex band takes one complex record, not {len(arrays)}")
        if arrays[0].dtype.kind != "c":
            _fail("record 0: a complex band needs the complex record I + jQ")
    elif any(array.dtype.kind == "c" for array in arrays):
        _fail("records: a real band takes real records")
    lengths = {len(array) for array in arrays}
    if len(lengths) != 1:
        _fail(f"records: unequal lengths {sorted(lengths)}")
    return [np.fft.fft(filtered(array, taps, discard)) for array in arrays]


def sndr_db(records, fs_hz, band_edges_hz, tone_bin, complex_band, taps, discard):
    """Tone bin over the other in-band bins of the filtered records, rectangular window.

    Real records are pooled, the sum of tone powers over the sum of noise powers.
    DC and the bins inside the window's main lobe about it are left out of tone and
    noise alike, since the offset of a path is not noise. A real band starts at DC,
    and so does the 0 to 2 MHz band of quadrature-2M.
    """
    complex_band = _kind(complex_band)
    fs = _frequency(fs_hz)
    low, high = _edges(band_edges_hz, fs, "band_edges_hz")
    if not complex_band and low < 0:
        _fail(f"band_edges_hz: a real band has no negative edge, not {low:g}")
    taps = _taps(taps)
    tone_bin = _integer(tone_bin, "tone_bin")
    spectra = _spectra(records, complex_band, taps, discard)

    length = len(spectra[0])
    bins = band_bins(fs, length, (low, high))
    if tone_bin not in bins:
        _fail(f"tone_bin: {tone_bin} ({tone_bin * fs / length:g} Hz) lies outside the band "
              f"{low:g} to {high:g} Hz, bins {bins[0]} to {bins[-1]}")
    if abs(tone_bin) < MAIN_LOBE_HALF_WIDTH:
        _fail(f"tone_bin: {tone_bin} lies inside the main lobe about DC, which the SNDR leaves out")
    counted = bins[np.abs(bins) >= MAIN_LOBE_HALF_WIDTH]
    noise_bins = counted[counted != tone_bin]
    if noise_bins.size == 0:
        _fail("band_edges_hz: the band holds the tone bin only, no noise bin clear of DC")
    _check_passes(taps, fs, bins * fs / length, "an in-band bin")

    tone = sum(abs(spectrum[tone_bin]) ** 2 for spectrum in spectra)
    noise = sum(np.sum(np.abs(spectrum[noise_bins]) ** 2) for spectrum in spectra)
    if noise == 0:
        _fail("records: no noise in band, so the ratio is unbounded; not a modulator output")
    if tone == 0:
        return -math.inf
    return 10 * math.log10(tone / noise)


def image_ratios_db(record, fs_hz, tone_bins, taps, discard):
    """Bin k over bin -k of the filtered complex record, in dB, for each tone bin k.

    The images of tones in a 0 to f_high band lie at negative frequencies, which a
    band-pass on the band would remove. The taps must be a real low-pass with edge
    f_high, passing -f_high to f_high. Taps that do not pass each tone and its image
    within 0.1 dB of their peak gain are refused.
    """
    fs = _frequency(fs_hz)
    record = _record(record, "record")
    if record.dtype.kind != "c":
        _fail("record: image rejection needs the complex record I + jQ")
    taps = _taps(taps)
    if isinstance(tone_bins, (str, bytes)) or not isinstance(tone_bins, (Sequence, np.ndarray)):
        _fail(f"tone_bins: a list of bins, not {tone_bins!r}")
    bins = [_integer(k, "tone_bins") for k in tone_bins]
    if not bins:
        _fail("tone_bins: empty")
    spectrum = np.fft.fft(filtered(record, taps, discard))
    length = len(spectrum)

    if len(set(bins)) != len(bins):
        _fail(f"tone_bins: repeated bins in {bins}")
    for k in bins:
        if not 0 < abs(k) < length / 2:
            _fail(f"tone_bins: {k} is DC or past fs/2 for {length} periods")
        if -k in bins:
            _fail(f"tone_bins: {k} is the image of another tone")
    frequencies = [sign * k * fs / length for k in bins for sign in (1, -1)]
    _check_passes(taps, fs, frequencies, "a tone or its image")

    ratios = []
    for k in bins:
        tone, image = abs(spectrum[k]) ** 2, abs(spectrum[-k]) ** 2
        if tone == 0 and image == 0:
            _fail(f"record: neither bin {k} nor its image holds power")
        if image == 0:
            ratios.append(math.inf)
        elif tone == 0:
            ratios.append(-math.inf)
        else:
            ratios.append(10 * math.log10(tone / image))
    return tuple(ratios)


def image_rejection_db(record, fs_hz, tone_bins, taps, discard):
    """Worst (least) of image_ratios_db; the taps must pass -f_high to f_high."""
    return min(image_ratios_db(record, fs_hz, tone_bins, taps, discard))


# noise transfer

def ntf_from_run(levels, quantizer_inputs, frequencies, complex_band, segment=2048,
                 input_full_scale=loop.STAGE3_SCALE * loop.FULL_SCALE_V):
    """|NTF| in dB from the cross spectrum of the quantization error and the output.

    levels are the output levels (-1 to 1) of one record, I + jQ for a complex band, and
    quantizer_inputs the quantizer's input in volts, which reads as level 1 at
    input_full_scale. frequencies are fractions of fs. Each is read at the nearest point of
    the Welch grid of the segment length, and that grid is returned with the figures.
    """
    complex_band = _kind(complex_band)
    levels = _record(levels, "levels")
    inputs = _record(quantizer_inputs, "quantizer_inputs")
    for array, name in ((levels, "levels"), (inputs, "quantizer_inputs")):
        if complex_band and array.dtype.kind != "c":
            _fail(f"{name}: a complex band needs the complex record I + jQ")
        if not complex_band and array.dtype.kind == "c":
            _fail(f"{name}: a real band takes a real record")
    if len(levels) != len(inputs):
        _fail(f"quantizer_inputs: {len(inputs)} periods against {len(levels)} of levels")
    segment = _integer(segment, "segment", 16)
    if segment > len(levels):
        _fail(f"segment: {segment} periods are longer than the record of {len(levels)}")
    full_scale = _number(input_full_scale, "input_full_scale")
    if full_scale <= 0:
        _fail(f"input_full_scale: must be positive, not {full_scale:g}")
    wanted = _array(frequencies, "frequencies")
    if wanted.ndim != 1 or wanted.dtype.kind == "c":
        _fail(f"frequencies: a 1-D list of fractions of fs, not of shape {wanted.shape}")
    lowest = -0.5 if complex_band else 0.0
    if np.any(wanted < lowest) or np.any(wanted > 0.5):
        _fail(f"frequencies: {wanted.tolist()} leave {lowest:g} to 0.5 of fs")

    error = levels - inputs / full_scale
    freqs, cross = signal.csd(error, levels, fs=1.0, nperseg=segment, return_onesided=not complex_band)
    _, power = signal.welch(error, fs=1.0, nperseg=segment, return_onesided=not complex_band)
    figures = []
    for f in wanted:
        point = int(np.argmin(np.abs(freqs - f)))
        if not power[point] > 0 or cross[point] == 0:
            _fail(f"levels: no error or no output power at {freqs[point]:g} fs, so the NTF is undefined there")
        figures.append(float(20 * np.log10(abs(cross[point] / power[point]))))
    return figures, freqs


# stability

def hold_window(settle, tone_hz, fs_hz):
    """Periods (first, last), inclusive, from a tone that starts at a zero crossing at settle
    through its first positive and first negative peak."""
    settle = _integer(settle, "settle", 0)
    fs = _frequency(fs_hz)
    tone = _frequency(tone_hz, "tone_hz")
    if tone >= fs / 2:
        _fail(f"tone_hz: {tone:g} is not below fs/2 = {fs / 2:g} Hz")
    return settle, settle + _exact_ceil(0.75 * fs / tone)


@dataclass(frozen=True)
class Verdict:
    stable: bool
    reason: str
    period: int | None


def stability(fired, states, budgets, window):
    """First period in the inclusive window where an overload counter fires or a stage
    output leaves its budget (|state| > budget)."""
    if isinstance(fired, (str, bytes)):
        _fail("fired: a string, not a bool array")
    try:
        fired = np.asarray(fired)
    except (TypeError, ValueError) as error:
        _fail(f"fired: not a bool array ({error})")
    if fired.dtype.kind != "b":
        _fail(f"fired: must be a bool array, not dtype {fired.dtype}")
    if fired.ndim not in (1, 2) or fired.size == 0:
        _fail(f"fired: must be (periods,) or (periods, paths) and not empty, not {fired.shape}")
    states = _array(states, "states")
    if states.dtype.kind == "c":
        _fail("states: stage outputs are real volts, not complex")
    if states.ndim != 3:
        _fail(f"states: must be (periods, paths, stages), not {states.shape}")
    budgets = _array(budgets, "budgets")
    if budgets.ndim != 1 or budgets.dtype.kind == "c":
        _fail(f"budgets: one real budget per stage, not shape {budgets.shape}")
    if np.any(budgets <= 0):
        _fail(f"budgets: must be positive volts, not {budgets.tolist()}")

    periods, paths, stages = states.shape
    if fired.shape[0] != periods:
        _fail(f"fired: {fired.shape[0]} periods against {periods} of states")
    if fired.ndim == 2 and fired.shape[1] != paths:
        _fail(f"fired: {fired.shape[1]} paths against {paths} of states")
    if len(budgets) != stages:
        _fail(f"budgets: {len(budgets)} against {stages} stages")
    first, last = _window(window, periods)

    inside = slice(first, last + 1)
    over = np.abs(states[inside]) > budgets
    counter = fired[inside] if fired.ndim == 2 else fired[inside, np.newaxis]
    events = np.flatnonzero(counter.any(axis=1) | over.any(axis=(1, 2)))
    if events.size == 0:
        return Verdict(True, f"no overload counter fired and every stage held its budget "
                             f"in periods {first} to {last}", None)

    row = events[0]
    period = first + int(row)
    parts = []
    for path in np.flatnonzero(counter[row]):
        parts.append(f"the overload counter of path {path} fired" if fired.ndim == 2
                     else "the overload counter fired")
    for path, stage in zip(*np.nonzero(over[row])):
        value = states[period, path, stage]
        parts.append(f"stage {stage + 1} of path {path} left its budget, "
                     f"|{value:.4g}| V > {budgets[stage]:.4g} V")
    return Verdict(False, f"period {period}: " + "; ".join(parts), period)


def _window(window, periods):
    if isinstance(window, (str, bytes)) or not isinstance(window, (Sequence, np.ndarray)) or len(window) != 2:
        _fail(f"window: a (first, last) pair of periods, not {window!r}")
    first, last = (_integer(value, "window", 0) for value in window)
    if not first <= last < periods:
        _fail(f"window: {first} to {last} must be ordered and end before period {periods}")
    return first, last


def max_stable_input_dbfs(results):
    """Highest amplitude below the first unstable one in ascending order, the highest if all
    are stable, -inf if the lowest is unstable."""
    if not isinstance(results, dict):
        _fail(f"results: a dict of amplitude to Verdict, not {type(results).__name__}")
    if not results:
        _fail("results: empty")
    table = []
    for amplitude, verdict in results.items():
        if not isinstance(verdict, Verdict):
            _fail(f"results: {amplitude!r} maps to {verdict!r}, not a Verdict")
        table.append((_number(amplitude, "results amplitude"), verdict))

    table.sort(key=lambda item: item[0])
    highest = -math.inf
    for amplitude, verdict in table:
        if not verdict.stable:
            return highest
        highest = amplitude
    return highest


# spread

@dataclass(frozen=True)
class Band:
    low: float
    high: float
    count: int

    def contains(self, value, name="value"):
        value = _number(value, name)
        return self.low <= value <= self.high

    def check(self, value, name):
        if not self.contains(value, name):
            _fail(f"{name}: {float(value)!r} lies outside {self.low!r} to {self.high!r} "
                  f"(percentile band of {self.count} values)")


def percentile_band(values, low=0.5, high=99.5):
    """Band between the low and high percentiles of at least 20 finite values."""
    values = _record(values, "values")
    if values.dtype.kind == "c":
        _fail("values: complex values have no percentile")
    if len(values) < 20:
        _fail(f"values: {len(values)} values, fewer than 20")
    low = _number(low, "low")
    high = _number(high, "high")
    if not 0 <= low < high <= 100:
        _fail(f"percentiles: need 0 <= low < high <= 100, not {low:g} and {high:g}")
    bottom, top = np.percentile(values, [low, high])
    return Band(float(bottom), float(top), len(values))
