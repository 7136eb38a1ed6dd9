import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KIT_VARIANTS = {"sky130": "sky130A"}
BANDS = ("real", "complex")


class ModeError(ValueError):
    def __init__(self, source, field, message):
        self.field = field
        super().__init__(f"{source}: {field}: {message}")


def _shown(value):
    return str(value).lower() if isinstance(value, bool) else f"{value:g}"


class ModeConflict(ModeError):
    """Every cross-field rule that a mode breaks, each with the fields involved and their values."""

    def __init__(self, source, problems):
        self.problems = problems
        self.fields = tuple(dict.fromkeys(name for fields, _ in problems for name in fields))
        lines = [", ".join(f"{name} = {_shown(value)}" for name, value in fields.items()) + f": {rule}"
                 for fields, rule in problems]
        ValueError.__init__(self, f"{source}: " + "; ".join(lines))
        self.field = ", ".join(self.fields)


@dataclass(frozen=True)
class Coefficients:
    a1: float
    a2: complex
    a3: float
    d1: float
    d2: float
    kc1: float
    kc2: float


@dataclass(frozen=True)
class Mode:
    name: str
    kit: str
    mode_pin: int
    fs_hz: float
    band: str
    bandwidth_hz: float
    centre_hz: float
    quantizer_bits: int
    dac_delay: float
    cross_coupling: bool
    coefficients: Coefficients
    scales: tuple = (1.0, 1.0, 0.5)

    @property
    def band_edges_hz(self):
        if self.band == "real":
            return (0.0, self.bandwidth_hz)
        return (self.centre_hz - self.bandwidth_hz / 2, self.centre_hz + self.bandwidth_hz / 2)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(kit):
    return pdk_root() / KIT_VARIANTS[kit]


class _Reader:
    def __init__(self, source, table, prefix=""):
        self.source = source
        self.table = table
        self.prefix = prefix

    def fail(self, key, message):
        raise ModeError(self.source, self.prefix + key, message)

    def raw(self, key):
        if key not in self.table:
            self.fail(key, "missing")
        return self.table[key]

    def number(self, key, positive=False, allow_zero=True):
        value = self.raw(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            self.fail(key, f"not a finite number: {value!r}")
        if positive and (value < 0 or (value == 0 and not allow_zero)):
            self.fail(key, f"must be {'positive' if not allow_zero else 'zero or positive'}: {value!r}")
        return float(value)

    def integer(self, key, choices):
        value = self.raw(key)
        if isinstance(value, bool) or not isinstance(value, int) or value not in choices:
            self.fail(key, f"must be one of {list(choices)}: {value!r}")
        return value

    def text(self, key, choices=None):
        value = self.raw(key)
        if not isinstance(value, str) or not value:
            self.fail(key, f"not a name: {value!r}")
        if choices is not None and value not in choices:
            self.fail(key, f"must be one of {list(choices)}: {value!r}")
        return value

    def flag(self, key):
        value = self.raw(key)
        if not isinstance(value, bool):
            self.fail(key, f"must be true or false: {value!r}")
        return value

    def complex_number(self, key):
        value = self.raw(key)
        if isinstance(value, dict):
            inner = _Reader(self.source, value, f"{self.prefix}{key}.")
            unknown = set(value) - {"re", "im"}
            if unknown:
                inner.fail(sorted(unknown)[0], "unknown field")
            return complex(inner.number("re"), inner.number("im"))
        return complex(self.number(key), 0.0)

    def table_of(self, key):
        value = self.raw(key)
        if not isinstance(value, dict):
            self.fail(key, "must be a table")
        return _Reader(self.source, value, f"{self.prefix}{key}.")

    def no_unknown(self, known):
        unknown = set(self.table) - set(known)
        if unknown:
            self.fail(sorted(unknown)[0], "unknown field")


MODE_FIELDS = ("name", "kit", "mode_pin", "fs_hz", "band", "bandwidth_hz", "centre_hz",
               "quantizer_bits", "dac_delay", "cross_coupling", "coefficients", "scaling")
SCALING_FIELDS = ("stage1", "stage2", "stage3")
COEFFICIENT_FIELDS = ("a1", "a2", "a3", "d1", "d2", "kc1", "kc2")


def parse(table, source="mode"):
    top = _Reader(source, table)
    top.no_unknown(MODE_FIELDS)

    kit = top.text("kit")
    if kit not in KIT_VARIANTS:
        top.fail("kit", f"{kit!r} is not a kit that nisqal supports ({', '.join(KIT_VARIANTS)})")
    if not kit_path(kit).is_dir():
        top.fail("kit", f"{kit!r} is not on this machine (no {kit_path(kit)})")

    fs = top.number("fs_hz", positive=True, allow_zero=False)
    band = top.text("band", BANDS)
    bandwidth = top.number("bandwidth_hz", positive=True, allow_zero=False)
    centre = top.number("centre_hz")
    delay = top.number("dac_delay")

    coefficients = top.table_of("coefficients")
    coefficients.no_unknown(COEFFICIENT_FIELDS)
    values = Coefficients(
        a1=coefficients.number("a1"),
        a2=coefficients.complex_number("a2"),
        a3=coefficients.number("a3"),
        d1=coefficients.number("d1"),
        d2=coefficients.number("d2"),
        kc1=coefficients.number("kc1"),
        kc2=coefficients.number("kc2"),
    )

    cross = top.flag("cross_coupling")
    if not cross and (values.kc1 or values.kc2 or values.a2.imag):
        top.fail("cross_coupling", "false, but kc1, kc2 or the imaginary part of a2 is not zero")
    problems = conflicts(fs, band, bandwidth, centre, delay, cross, values)
    if problems:
        raise ModeConflict(source, problems)

    scales = (1.0, 1.0, 0.5)
    if "scaling" in table:
        scaling = top.table_of("scaling")
        scaling.no_unknown(SCALING_FIELDS)
        scales = tuple(scaling.number(key, positive=True, allow_zero=False) for key in SCALING_FIELDS)

    return Mode(
        name=top.text("name"),
        kit=kit,
        mode_pin=top.integer("mode_pin", (0, 1)),
        fs_hz=fs,
        band=band,
        bandwidth_hz=bandwidth,
        centre_hz=centre,
        quantizer_bits=top.integer("quantizer_bits", (1, 2, 3, 4)),
        dac_delay=delay,
        cross_coupling=cross,
        coefficients=values,
        scales=scales,
    )


MIN_OVERSAMPLING = 16


def conflicts(fs, band, bandwidth, centre, delay, cross, coefficients):
    """The cross-field rules that a mode breaks, as (fields and values, rule) pairs.

    The resonator zeros lie at kc fs / 2 pi, so the signs of kc1 and kc2 give the side of a
    complex band. A complex band without cross coupling has its zeros at DC and may lie on either side.
    """
    problems = []
    if band == "real":
        if bandwidth >= fs / 2:
            problems.append(({"bandwidth_hz": bandwidth, "fs_hz": fs},
                             f"a real band must lie below fs/2 = {fs / 2:g} Hz"))
        if centre != 0:
            problems.append(({"centre_hz": centre}, "a real band is centred at 0"))
        if cross:
            problems.append(({"cross_coupling": cross}, "a real band has no cross coupling"))
        oversampling = fs / (2 * bandwidth)
    else:
        low, high = centre - bandwidth / 2, centre + bandwidth / 2
        band_fields = {"centre_hz": centre, "bandwidth_hz": bandwidth}
        if low <= -fs / 2 or high >= fs / 2:
            problems.append(({**band_fields, "fs_hz": fs},
                             f"the band {low:g} to {high:g} Hz must lie inside +-fs/2 = {fs / 2:g} Hz"))
        sides = {math.copysign(1, kc) for kc in (coefficients.kc1, coefficients.kc2) if kc}
        zero_fields = {**band_fields, "coefficients.kc1": coefficients.kc1, "coefficients.kc2": coefficients.kc2}
        if len(sides) > 1:
            problems.append((zero_fields, "kc1 and kc2 place the zeros on both sides of DC"))
        elif sides == {1} and low < 0:
            problems.append((zero_fields, f"the zeros lie above DC, but the band reaches down to {low:g} Hz"))
        elif sides == {-1} and high > 0:
            problems.append((zero_fields, f"the zeros lie below DC, but the band reaches up to {high:g} Hz"))
        oversampling = fs / bandwidth
    if oversampling < MIN_OVERSAMPLING:
        rule = "fs / bandwidth" if band == "complex" else "fs / (2 bandwidth)"
        problems.append(({"fs_hz": fs, "bandwidth_hz": bandwidth},
                         f"the {band} band's oversampling ratio {rule} = {oversampling:.6g} is below {MIN_OVERSAMPLING}"))
    if not 0 <= delay < 1:
        problems.append(({"dac_delay": delay}, "the DAC delay must lie in [0, 1) periods"))
    return problems


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModeError(path.name, "file", str(error)) from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        # the line that the parser points at names the field, and this Python gives it only in the message
        lines = text.splitlines()
        place = re.search(r"at line (\d+), column \d+\)$", str(error))
        number = int(place.group(1)) if place else 0
        quoted = f": {lines[number - 1].strip()!r}" if 0 < number <= len(lines) else ""
        raise ModeError(path.name, "file", f"not TOML: {error}{quoted}") from None
    return parse(table, path.name)


def mode_dir():
    return Path(__file__).resolve().parent.parent / "modes"


def load_all(directory=None):
    directory = Path(directory) if directory else mode_dir()
    modes = {}
    for path in sorted(directory.glob("*.toml")):
        mode = load(path)
        modes[mode.name] = mode
    if not modes:
        raise ModeError(str(directory), "file", "no mode files")
    return modes
