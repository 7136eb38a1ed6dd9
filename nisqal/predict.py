import argparse
import copy
import math
import re
import sys
import tomllib
import typing
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from nisqal import behave, bench, grid, loop, modes, spectrum, spice
from nisqal.size import ota_telescopic as ota
from nisqal.size import switch

ROOT = Path(__file__).resolve().parents[1]
SIZING_REPORT = ROOT / "design" / "reports" / "ota1_sizing.rst"
OTA1_NETLIST = ROOT / "design" / "spice" / "ota1.spice"
GMID_TABLES = ROOT / "build" / "gmid"
MODE = "quadrature-2M"

TAIL_FRACTION = 0.25
LONG_RECORD = 16384
BAND_RECORDS = 200
SNDR_ROW_DB = loop.SNDR_ROWS_DB[MODE]

IMAGE_ROW_DB = 40.0
IMAGE_LEVEL_DBFS = -12.0
IMAGE_BINS = (1, 4, 7)
IMAGE_SETTLE = 192
IMAGE_RECORD = 512
IMAGE_TAPS = 161
# the RC range that ngspice reaches without the resistor's temperature coefficient (R13)
IMAGE_RC_FACTORS = (0.76, 1.0, 1.28)

SWITCH_CORNERS = (("tt", 27.0, 1.8), ("ss", -40.0, 1.62), ("ff", 125.0, 1.98))
# the gate of review V7
SWITCH_WIDTH = 10.0
NGSPICE_TIMEOUT = 600

RESCAP_LEVELS = {"low": "low", "nominal": "typical", "high": "high"}


class PredictError(ValueError):
    pass


# ngspice output

def ngspice_values(log, names):
    try:
        return spice.printed_values(log, names)
    except spice.SpiceError as error:
        raise PredictError(str(error)) from None


def run_deck(text, run_dir, names):
    try:
        log = spice.run(text, run_dir, NGSPICE_TIMEOUT)
    except spice.SpiceError as error:
        raise PredictError(str(error)) from None
    return ngspice_values(log, names)


def combined_library():
    return modes.kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"


def corner_library(process, res="nominal", cap="nominal", library=None):
    """The kit's section for a process with the res and cap levels of a grid point, as deck lines.

    The legacy discrete models (RF, vpp, SONOS, SRAM) are left out, because no device here
    uses them and they take most of ngspice's five seconds of loading.
    """
    library = Path(library or combined_library())
    if res not in RESCAP_LEVELS or cap not in RESCAP_LEVELS:
        raise PredictError(f"res and cap levels are low, nominal or high, not {res!r} and {cap!r}")
    try:
        text = library.read_text()
    except OSError as error:
        raise PredictError(f"no kit library: {error}") from None
    match = re.search(rf"^\.lib {re.escape(process)}\n(.*?)^\.endl {re.escape(process)}$", text, re.M | re.S)
    if not match:
        raise PredictError(f"{library} has no section {process!r}")
    base = library.parent
    lines = []
    for line in match[1].splitlines():
        if line.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip('"')
            if name.startswith("corners/"):
                continue
            name = name.replace("parameters_res_nom", f"parameters_res_{grid.LEVEL_FILES[res]}")
            name = name.replace("parameters_cap_nom", f"parameters_cap_{grid.LEVEL_FILES[cap]}")
            name = name.replace("res_typical__cap_typical", f"res_{RESCAP_LEVELS[res]}__cap_{RESCAP_LEVELS[cap]}")
            if not (base / name).is_file():
                raise PredictError(f"the kit has no {base / name}")
            lines.append(f".include {base / name}")
        elif line.startswith(".param"):
            lines.append(line)
    if not any("models_fet" in line for line in lines):
        raise PredictError(f"section {process!r} of {library} includes no transistor models")
    return lines


# verdicts

def fault_verdict(bands, limit):
    """Whether a lower limit catches a fault from the (low, high) spread of its figure at each corner.

    The row fails when any corner fails, so one band wholly below the limit catches the fault,
    and every band at or above it lets the fault pass. Anything else is uncertain.
    """
    try:
        bands = [(float(low), float(high)) for low, high in bands]
    except (TypeError, ValueError) as error:
        raise PredictError(f"figures {bands!r} are not pairs of numbers ({error})") from None
    if not bands:
        raise PredictError("no figures to judge")
    if any(math.isnan(value) for band in bands for value in band) or any(low > high for low, high in bands):
        raise PredictError(f"figures {bands} are not bands of numbers")
    if any(high < limit for _, high in bands):
        return "caught"
    if all(low >= limit for low, _ in bands):
        return "missed"
    return "uncertain"


# R9: quartered OTA1 tail

def locked_corners(path=ota.LIMITS):
    """(name, grid point) of each locked corner."""
    try:
        names = [c["name"] for c in tomllib.loads(Path(path).read_text())["corner"]]
        return list(zip(names, ota.signoff_corners(path), strict=True))
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise PredictError(f"{path}: no locked corners ({error})") from None


def chosen_candidate(path=SIZING_REPORT):
    """The candidate of the committed sizing, from the report's table of sizes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PredictError(f"no sizing report: {error}") from None
    heading = ".. list-table:: Sizes and what set them"
    if text.count(heading) != 1:
        raise PredictError(f"{path}: {text.count(heading)} tables of sizes, not one")
    body = []
    for line in text[text.index(heading):].splitlines()[1:]:
        if line.startswith("   ") and not line.startswith("   :"):
            body.append(line)
        elif line.strip() and not line.startswith("   :"):
            break
    rows = []
    for line in body:
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[len("     - "):].strip())
        else:
            raise PredictError(f"{path}: line {line!r} is not a cell of the table of sizes")
    if not rows or rows[0][:2] != ["size", "value"]:
        raise PredictError(f"{path}: the table of sizes has no size and value header")

    types = typing.get_type_hints(ota.Candidate)
    # only a size whose default is zero may be zero
    defaults = {f.name: f.default for f in fields(ota.Candidate)}
    values = {}
    for row in rows[1:]:
        if len(row) != len(rows[0]):
            raise PredictError(f"{path}: row {row} has {len(row)} cells, not {len(rows[0])}")
        name, text_value = row[0], row[1]
        if name not in types:
            raise PredictError(f"{path}: {name!r} is not a size of the candidate")
        if name in values:
            raise PredictError(f"{path}: {name} appears twice")
        try:
            value = float(text_value)
        except ValueError:
            raise PredictError(f"{path}: {name} = {text_value!r} is not a number") from None
        if not math.isfinite(value) or value < 0 or (value == 0 and defaults.get(name) != 0):
            raise PredictError(f"{path}: {name} = {text_value} is out of range")
        if types[name] is int:
            if value != int(value):
                raise PredictError(f"{path}: {name} = {text_value} is not a whole number")
            value = int(value)
        values[name] = value
    missing = [f.name for f in fields(ota.Candidate) if f.name not in values]
    if missing:
        raise PredictError(f"{path}: no {', '.join(missing)} in the table of sizes")
    return ota.Candidate(**values)


def ota1_loads():
    all_modes = modes.load_all()
    r1, _ = loop.choose_r1(all_modes.values())
    return {m.name: loop.stage_one(m, r1) for m in all_modes.values()}


def scaled_tail(design, fraction=TAIL_FRACTION):
    """The design with its tail mirror alone scaled; every size derived from the tail stays as built."""
    if not 0 < fraction:
        raise PredictError(f"a tail fraction must be positive, not {fraction}")
    faulty = copy.copy(design)
    faulty.candidate = replace(design.candidate, tail_units=design.candidate.tail_units * fraction)
    faulty.tail_current = faulty.candidate.tail_units * ota.REFERENCE_CURRENT
    faulty.half_current = (faulty.tail_current - design.branch_current) / 2
    return faulty


@dataclass(frozen=True)
class OtaFigures:
    gain_db: float
    unity_gain_hz: float
    phase_margin_deg: float
    cm_error_v: float


def ota1_figures(design, corners, tables=None, mode=MODE):
    """The sizer's loaded figures of a design at each (name, point), as ngspice sees the point."""
    tables = tables or ota.Tables(str(GMID_TABLES))
    try:
        figures = design.evaluate(tables, [ota.Corner(point, False) for _, point in corners])
    except ota.tables_error() as error:
        raise PredictError(f"the sizer has no figures: {error}") from None
    result = {}
    for k, (name, _) in enumerate(corners):
        values = [figures[f"{key}:{mode}"][k][1] for key in ("gain_db", "ugf_hz", "pm_deg", "cm_error_v")]
        if not all(math.isfinite(v) for v in values):
            raise PredictError(f"the sizer gives no figures at {name}")
        result[name] = OtaFigures(*values)
    return result


def tail_netlist(text, fraction=TAIL_FRACTION, device="XMtail"):
    """The OTA1 netlist with the tail device's multiplier scaled, mismatch multiplier too."""
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [device]]
    if len(found) != 1:
        raise PredictError(f"{len(found)} lines of {device}, not one")
    line = lines[found[0]]
    units = {key: re.search(rf"\s{key}=(\d+)(\s|$)", line) for key in ("m", "mult")}
    if not all(units.values()) or units["m"][1] != units["mult"][1]:
        raise PredictError(f"{device} has no equal m and mult: {line!r}")
    scaled = int(units["m"][1]) * fraction
    if scaled != int(scaled) or scaled < 1:
        raise PredictError(f"{units['m'][1]} units of {device} times {fraction} is not a whole number")
    for key in ("m", "mult"):
        line = re.sub(rf"(\s){key}=\d+(?=\s|$)", rf"\g<1>{key}={int(scaled)}", line)
    lines[found[0]] = line
    return "\n".join(lines) + "\n"


def ota1_deck(netlist_text, point, load):
    """Open-loop AC of OTA1 on one mode's load, as in benches/ota1.sp, at a grid point."""
    lines = [f"ota1 fault prediction at {point}"]
    lines += corner_library(point.process, point.res, point.cap)
    lines += [f".param vdd={point.vdd:g}", f".temp {point.temp:g}", *netlist_text.strip().splitlines()]
    lines += bench._header("* bench", ota.REFERENCE_CURRENT, "q")[1:]
    lines += ["vinp inp 0 dc {vcm_v} ac 0.5", "vinn inn 0 dc {vcm_v} ac -0.5",
              "xq vdd vss inp inn outp_q outn_q vcm ibias_q ota1"]
    lines += bench._load("q", load)
    lines += [bench.SHUNT, ".control", "op",
              "let output_cm_v = (v(outp_q) + v(outn_q)) / 2",
              "print output_cm_v",
              "ac dec 40 1e3 1e10",
              "let gain = v(outp_q) - v(outn_q)",
              "meas ac gain_db find vdb(gain) at=1e3",
              "let edge = gain_db - 3",
              "meas ac bandwidth_hz when vdb(gain)=$&edge fall=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class BenchFigures:
    output_cm_v: float
    gain_db: float
    bandwidth_hz: float

    @property
    def unity_gain_hz(self):
        """Gain-bandwidth of the one-pole amplifier with this gain and -3 dB edge."""
        return 10 ** (self.gain_db / 20) * self.bandwidth_hz


def ota1_ngspice(netlist_text, corners, load, run_dir):
    result = {}
    for name, point in corners:
        values = run_deck(ota1_deck(netlist_text, point, load), Path(run_dir) / name,
                          ("output_cm_v", "gain_db", "bandwidth_hz"))
        result[name] = BenchFigures(**values)
    return result


def mode_model(mode, rc_factor=1.0):
    r1, _ = loop.choose_r1(modes.load_all().values())
    return behave.design(mode.coefficients, mode.fs_hz, r1, mode.quantizer_bits, rc_factor=rc_factor,
                         scales=mode.scales)


def with_stage_one(model, gain, unity_gain_hz):
    """The loop with OTA1 of both paths at a finite gain and unity-gain frequency."""
    paths = tuple(replace(p, stages=(replace(p.stages[0], gain=gain, unity_gain_hz=unity_gain_hz),) + p.stages[1:])
                  for p in model.paths)
    return replace(model, paths=paths)


@dataclass(frozen=True)
class SndrFigures:
    long_db: float
    band: spectrum.Band
    median_db: float
    fired: bool


def sndr_figures(model, mode, long_record=LONG_RECORD, records=BAND_RECORDS):
    """The long-record SNDR at -6 dBFS and the short-form band of `records` records."""
    form = behave.SHORT_FORMS[mode.name]
    run = behave.sndr_run(model, mode, form, record_length=long_record)
    long_db = float(behave.sndr_of_records(run, mode, form, record_length=long_record)[0])
    band, values = behave.short_form_band(model, mode, records=records)
    return SndrFigures(long_db, band, float(np.median(values)), bool(run.fired.any()))


def leak_per_period(mode, gain, rc_factor=1.0):
    """Decay rate of stage 1's state per period for an OTA1 of DC gain `gain`.

    The virtual ground sits at x/A and draws (x/A)(1/R1 + 1/Rcross1), which over C1 fs is
    (s1 + kc1)/(k A) with s1 the stage-1 scale. C1 then sees x (1 + 1/A), which slows every
    rate of the stage by A/(A + 1).
    """
    if not gain > 0:
        raise PredictError(f"an OTA gain must be positive, not {gain}")
    return (mode.scales[0] + mode.coefficients.kc1) / (rc_factor * (gain + 1))


def leaky_noise_rise_db(mode, leak, points=4001):
    """In-band rise of the quantization noise when the stage-1 NTF zero leaves the unit circle by `leak`.

    The NTF of loop.py is weighted by |e^jw - e^(-leak) e^jkc1|^2 / |e^jw - e^jkc1|^2, which
    moves that zero inward and leaves the poles where they are.
    """
    low, high = mode.band_edges_hz
    f = np.linspace(low, high, points) / mode.fs_hz
    ntf = np.abs(loop.ntf_response(mode.coefficients, f)) ** 2
    w = 2 * np.pi * f
    zero = np.exp(1j * mode.coefficients.kc1)
    weight = np.abs(np.exp(1j * w) - math.exp(-leak) * zero) ** 2 / np.abs(np.exp(1j * w) - zero) ** 2
    finite = np.isfinite(weight)
    return 10 * math.log10(np.sum(ntf[finite] * weight[finite]) / np.sum(ntf[finite]))


@dataclass(frozen=True)
class CornerPrediction:
    name: str
    rc_factor: float
    ideal: SndrFigures
    ota: dict
    sndr: dict


def r9_prediction(corners=None, long_record=LONG_RECORD, records=BAND_RECORDS, candidate=None, tables=None):
    """OTA1 figures from the sizer, healthy and with the tail quartered, and the loop's SNDR with them."""
    mode = modes.load_all()[MODE]
    corners = corners or locked_corners()
    healthy = ota.Design(candidate or chosen_candidate(), ota1_loads())
    designs = {"healthy": healthy, "faulty": scaled_tail(healthy)}
    figures = {label: ota1_figures(design, corners, tables) for label, design in designs.items()}
    return _loop_figures(mode, corners, figures, long_record, records)


def r9_ngspice_prediction(run_dir, corners=None, long_record=LONG_RECORD, records=BAND_RECORDS):
    """The same with OTA1's gain and bandwidth from ngspice on the committed netlist, healthy and faulty."""
    mode = modes.load_all()[MODE]
    corners = corners or locked_corners()
    load = ota1_loads()[MODE]
    text = OTA1_NETLIST.read_text()
    figures = {label: ota1_ngspice(netlist, corners, load, Path(run_dir) / f"ota1_{label}")
               for label, netlist in (("healthy", text), ("faulty", tail_netlist(text)))}
    return _loop_figures(mode, corners, figures, long_record, records)


def _loop_figures(mode, corners, figures, long_record, records):
    result = []
    for name, point in corners:
        rc_factor = grid.rc_factor(point, with_tc=False)
        model = mode_model(mode, rc_factor)
        sndr = {}
        for label, by_corner in figures.items():
            amplifier = by_corner[name]
            sndr[label] = sndr_figures(with_stage_one(model, 10 ** (amplifier.gain_db / 20), amplifier.unity_gain_hz),
                                       mode, long_record, records)
        ideal = sndr_figures(model, mode, long_record, records)
        result.append(CornerPrediction(name, rc_factor, ideal, {label: figures[label][name] for label in figures},
                                       sndr))
    return result


# R8: one stage-1 cross resistor open

def cross_open(model, path=0, factor=math.inf):
    """The loop with r_cross1 of one path multiplied by `factor`; inf opens it."""
    paths = list(model.paths)
    paths[path] = replace(paths[path], r_cross1=paths[path].r_cross1 * factor)
    return replace(model, paths=tuple(paths))


def image_ratios(model, mode, settle=IMAGE_SETTLE, record=IMAGE_RECORD, bins=IMAGE_BINS):
    """Tone over image of each of three -12 dBFS tones, with the real low-pass of edge f_high."""
    run = behave.simulate(model, behave.image_tones(IMAGE_LEVEL_DBFS, bins, record), settle + record)
    taps = spectrum.decimation_filter(mode.fs_hz, (0.0, mode.band_edges_hz[1]), False, IMAGE_TAPS)
    return spectrum.image_ratios_db(run.complex_levels()[0], mode.fs_hz, bins, taps, settle)


def real_loop(coefficients, rc_factor=1.0, cross1=(1.0, 1.0)):
    """The two paths as one real state space, states x1 x2 x3 of I then of Q, inputs e of I and Q.

    cross1 weights the stage-1 cross input of each path, 0 for an open resistor.
    """
    k = coefficients
    a = np.zeros((6, 6))
    b = np.zeros((6, 2))
    for p, sign in ((0, -1.0), (1, 1.0)):
        own, other = 3 * p, 3 * (1 - p)
        a[own, other] = sign * k.kc1 * cross1[p]
        a[own + 1, own] = 1.0
        a[own + 1, other + 1] = sign * k.kc2
        a[own + 2, own + 1] = k.a1
        a[own + 2, own] = k.a2.real
        a[own + 2, other] = sign * k.a2.imag
        b[own, p] = 1.0
        b[own + 2, p] = k.a3
    c = np.zeros((2, 6))
    c[0, 2] = c[1, 5] = 1.0
    return a / rc_factor, b / rc_factor, c


def linear_tone_and_image(coefficients, frequencies, rc_factor=1.0, delay=0.5, cross1=(1.0, 1.0)):
    """Output I + jQ at +f and at -f of the linearised loop for a unit complex tone at each f (fraction of fs).

    The input I + jQ = e^(jwt) is the real pair [1, -j] e^(jwt) / 2 + [1, j] e^(-jwt) / 2. Each part
    passes the sampled filter c (jw - A)^-1 b and then the 2 x 2 NTF of the loop, and the output
    I + jQ at +w and -w is [1, j] times each.
    """
    a, b, c = real_loop(coefficients, rc_factor, cross1)
    direct = coefficients.d2 / 2
    order, inputs = b.shape

    def held(start, stop):
        augmented = np.zeros((order + inputs, order + inputs))
        augmented[:order, :order] = a
        augmented[:order, order:] = b
        span = expm(augmented * (stop - start))[:order, order:]
        return expm(a * (1 - stop)) @ span

    # closed loop in [x, previous code] with v = y + e, as loop._closed_loop for two paths
    transition, early, late = expm(a), held(0.0, delay), held(delay, 1.0)
    closed = np.zeros((order + inputs, order + inputs))
    closed[:order, :order] = transition - late @ c
    closed[:order, order:] = -early + late * direct
    closed[order:, :order] = c
    closed[order:, order:] = -direct * np.eye(inputs)
    drive = np.vstack([-late, np.eye(inputs)])
    output = np.hstack([c, -direct * np.eye(inputs)])
    identity = np.eye(order + inputs)

    def ntf(z):
        return output @ np.linalg.solve(z * identity - closed, drive) + np.eye(inputs)

    combine = np.array([1.0, 1.0j])
    tones, images = [], []
    for f in np.atleast_1d(frequencies):
        w = 2 * np.pi * f
        parts = []
        for sign in (1, -1):
            filtered = c @ np.linalg.solve(sign * 1j * w * np.eye(order) - a, b @ np.array([1.0, -sign * 1j]) / 2)
            parts.append(combine @ ntf(np.exp(sign * 1j * w)) @ filtered)
        tones.append(parts[0])
        images.append(parts[1])
    return np.array(tones), np.array(images)


def linear_image_ratios(coefficients, frequencies, rc_factor=1.0, delay=0.5, cross1=(1.0, 1.0)):
    """Tone over image in dB of the linearised loop at each frequency; a symmetric loop gives inf."""
    tones, images = linear_tone_and_image(coefficients, frequencies, rc_factor, delay, cross1)
    with np.errstate(divide="ignore"):
        return tuple(float(r) for r in 20 * np.log10(np.abs(tones) / np.abs(images)))


def r8_prediction(rc_factors=IMAGE_RC_FACTORS, factor=math.inf, long_record=LONG_RECORD):
    """Image ratios with I's r_cross1 multiplied by `factor`: the short record, a long record at
    the same tone frequencies, and the linear loop."""
    mode = modes.load_all()[MODE]
    weight = 0.0 if math.isinf(factor) else 1.0 / factor
    if long_record % IMAGE_RECORD:
        raise PredictError(f"a long record of {long_record} periods is not a whole number of {IMAGE_RECORD}")
    scale = long_record // IMAGE_RECORD
    long_bins = tuple(scale * k for k in IMAGE_BINS)
    frequencies = np.array(IMAGE_BINS) / IMAGE_RECORD
    result = {}
    for rc_factor in rc_factors:
        model = cross_open(mode_model(mode, rc_factor), 0, factor)
        result[rc_factor] = (image_ratios(model, mode),
                             image_ratios(model, mode, record=long_record, bins=long_bins),
                             linear_image_ratios(mode.coefficients, frequencies, rc_factor, cross1=(weight, 1.0)))
    return result


# report

def _band(figures):
    return f"{figures.long_db:5.1f} dB, band {figures.band.low:5.1f} to {figures.band.high:5.1f} dB"


def _fired(sndr):
    return ", counters fired" if sndr.fired else ""


def report_r9(long_record, records, run_dir):
    lines = [f"R9, OTA1 tail quartered, quadrature-2M at -6 dBFS ({long_record} periods, band of {records} records)",
             "  sizer figures at the corners as ngspice sees them"]
    sizer = r9_prediction(long_record=long_record, records=records)
    for p in sizer:
        lines.append(f"  {p.name}: RC {p.rc_factor:.3f}, ideal OTA1 {_band(p.ideal)}")
        for label in ("healthy", "faulty"):
            amplifier, sndr = p.ota[label], p.sndr[label]
            lines.append(f"    {label:8s} {amplifier.gain_db:5.1f} dB, {amplifier.unity_gain_hz / 1e6:5.0f} MHz, "
                         f"cm error {amplifier.cm_error_v * 1e3:5.0f} mV: SNDR {_band(sndr)}{_fired(sndr)}")

    lines.append("  ngspice on the schematic OTA1 with the quadrature-2M load")
    measured = r9_ngspice_prediction(run_dir, long_record=long_record, records=records)
    for p in measured:
        for label in ("healthy", "faulty"):
            amplifier, sndr = p.ota[label], p.sndr[label]
            lines.append(f"    {label:8s} {p.name}: output cm {amplifier.output_cm_v:.3f} V, {amplifier.gain_db:5.1f} dB, "
                         f"-3 dB at {amplifier.bandwidth_hz / 1e6:6.2f} MHz: SNDR {_band(sndr)}{_fired(sndr)}")

    for source, predictions in (("sizer", sizer), ("ngspice", measured)):
        verdict = fault_verdict([(p.sndr["faulty"].band.low, p.sndr["faulty"].band.high) for p in predictions],
                                SNDR_ROW_DB)
        lines.append(f"  sndr_q2m >= {SNDR_ROW_DB:g} dB with the {source} figures: {verdict}")

    mode = modes.load_all()[MODE]
    gain = 10.0
    leak = leak_per_period(mode, gain)
    ideal = sndr_figures(mode_model(mode), mode, long_record, 20)
    finite = sndr_figures(with_stage_one(mode_model(mode), gain, math.inf), mode, long_record, 20)
    lines.append(f"  leaky integrator, A = {gain:g}: leak {leak:.4f} per period, noise up "
                 f"{leaky_noise_rise_db(mode, leak):.1f} dB by hand, {ideal.long_db - finite.long_db:.1f} dB in the loop")
    return lines


def report_r8(long_record):
    lines = [f"R8, I path's r_cross1 open, tone over image at bins {IMAGE_BINS} of {IMAGE_RECORD} "
             f"(short record, {long_record} periods, linear loop)"]
    for label, factor in (("open", math.inf), ("doubled", 2.0)):
        worst = []
        for rc_factor, (short, long, linear) in r8_prediction(factor=factor, long_record=long_record).items():
            cells = ", ".join(f"{s:.2f}/{r:.2f}/{x:.2f}" for s, r, x in zip(short, long, linear))
            lines.append(f"  {label:8s} RC {rc_factor:.2f}: {cells} dB, worst of the short record {min(short):.2f} dB")
            worst.append((min(short), min(short)))
        lines.append(f"  image_rejection >= {IMAGE_ROW_DB:g} dB, {label}: {fault_verdict(worst, IMAGE_ROW_DB)}")
    return lines


def report_v7(run_dir):
    mode = modes.load_all()[MODE]
    c1 = ota1_loads()[MODE].c1
    lines = [f"V7, transmission gate {SWITCH_WIDTH:g}/{switch.LENGTH:g} um each, terminals at {switch.LEVEL:g} V"]
    for process, temp, vdd in SWITCH_CORNERS:
        ohms = switch.gate_ohms(process, temp, vdd, Path(run_dir) / f"switch_{process}", width=SWITCH_WIDTH)
        cleared = 1 - math.exp(-1 / (mode.fs_hz * ohms * c1))
        lines.append(f"  {process} {temp:g} C {vdd:g} V: {ohms / 1e3:.3g} kOhm, one period clears "
                     f"{100 * cleared:.0f} % of C1 ({c1 * 1e15:.0f} fF)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.predict", description="fault predictions R8, R9 and V7")
    parser.add_argument("parts", nargs="*", choices=("r8", "r9", "v7"), default=None)
    parser.add_argument("--records", type=int, default=BAND_RECORDS)
    parser.add_argument("--long", type=int, default=LONG_RECORD)
    parser.add_argument("--out", default=str(ROOT / "build" / "predict"))
    args = parser.parse_args(argv)
    parts = args.parts or ["r8", "r9", "v7"]
    try:
        for part in parts:
            lines = {"r8": lambda: report_r8(args.long), "r9": lambda: report_r9(args.long, args.records, args.out),
                     "v7": lambda: report_v7(args.out)}[part]()
            print("\n".join(lines), flush=True)
    except (PredictError, switch.SwitchError, modes.ModeError, spectrum.SpectrumError) as error:
        print(f"predict: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
