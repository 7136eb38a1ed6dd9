import itertools
import math
import re
from dataclasses import dataclass
from functools import lru_cache

from nisqal.modes import kit_path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("low", "nominal", "high")
TEMPERATURES = (-40.0, 27.0, 125.0)
SUPPLIES = (1.62, 1.8, 1.98)

LEVEL_FILES = {"low": "low", "nominal": "nom", "high": "high"}


@dataclass(frozen=True, order=True)
class Point:
    process: str
    res: str
    cap: str
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.process} res-{self.res} cap-{self.cap} {self.temp:g}C {self.vdd:.2f}V"

    def __str__(self):
        return self.name


def points(processes=PROCESSES, res=LEVELS, cap=LEVELS, temps=TEMPERATURES, supplies=SUPPLIES):
    return [Point(*values) for values in itertools.product(processes, res, cap, temps, supplies)]


TYPICAL = Point("tt", "nominal", "nominal", 27.0, 1.8)


def _continuous(name):
    return kit_path("sky130") / "libs.tech" / "combined" / "continuous" / name


def _corner_value(text, parameter):
    match = re.search(r"\.param\s+" + re.escape(parameter) + r"\s*=\s*\{\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*\+\s*corner_factor\s*\*\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*\}", text)
    if not match:
        raise ValueError(f"{parameter} not found in the kit's parameter file")
    return float(match.group(1)) + float(match.group(2))


@lru_cache(maxsize=None)
def xhigh_po_card():
    sheet = {}
    head = {}
    for level, suffix in LEVEL_FILES.items():
        text = _continuous(f"parameters_res_{suffix}.spice").read_text()
        sheet[level] = _corner_value(text, "sw_sky130_fd_pr__res_xhigh_po_rs")
        head[level] = _corner_value(text, "sw_poly_head_res")
    models = _continuous("models_resistors.spice").read_text()
    block = models[models.index(".subckt  sky130_fd_pr__res_xhigh_po "):]
    block = block[:block.index(".ends")]
    number = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    tc = re.search(rf"\.model resbody r tc1 = \{{{number}{number}\*sw_sky130_fd_pr__res_xhigh_po_rs\}} tc2 = {number} tnom = {number}", block)
    head_tc = re.search(rf"\.model reshead r tc1 = {number} tc2 = {number} tnom = {number}", block)
    if not tc or not head_tc:
        raise ValueError("temperature coefficients of res_xhigh_po not found in the kit's model card")
    return {
        "sheet": sheet,
        "head": head,
        "tc1": (float(tc.group(1)), float(tc.group(2))),
        "tc2": float(tc.group(3)),
        "tnom": float(tc.group(4)),
        "head_tc": (float(head_tc.group(1)), float(head_tc.group(2)), float(head_tc.group(3))),
    }


def xhigh_po_ohms(w, l, res="nominal", temp=27.0, with_tc=True):
    """Resistance of one res_xhigh_po body with its two heads, as the model card gives it.

    ngspice drops the temperature coefficient of the body, so the default here
    applies it and with_tc=False gives what a transistor-level run sees.
    """
    card = xhigh_po_card()
    sheet = card["sheet"][res]
    leff = l - 0.0592
    weff = w - 0.056
    crowd = 0.0672 * max(0.69 - w, 0.0)
    body = sheet * leff / (weff - crowd)
    head = 188.2 / (weff - crowd + 1.41) * card["head"][res]
    if with_tc:
        dt = temp - card["tnom"]
        tc1 = card["tc1"][0] + card["tc1"][1] * sheet
        body *= 1 + tc1 * dt + card["tc2"] * dt * dt
        htc1, htc2, hnom = card["head_tc"]
        dh = temp - hnom
        head *= 1 + htc1 * dh + htc2 * dh * dh
    return body + 2 * head


@lru_cache(maxsize=None)
def mim_card():
    area = {}
    grow = {}
    for level, suffix in LEVEL_FILES.items():
        text = _continuous(f"parameters_cap_{suffix}.spice").read_text()
        area[level] = _corner_value(text, "sw_cap_mim_ca")
        grow[level] = _corner_value(text, "sw_cap_mim_dw") * 1e6
    return {"area": area, "grow": grow}


def mim_farads(w, l, cap="nominal"):
    card = mim_card()
    dw = card["grow"][cap]
    return card["area"][cap] * (w + dw) * (l + dw)


def mim_side(farads, cap="nominal"):
    """Side of a square MIM capacitor of the given value, on the 10 nm grid."""
    card = mim_card()
    return round(math.sqrt(farads / card["area"][cap]) - card["grow"][cap], 2)


def rc_factor(point, w=5.73, l=80.0, cap_side=12.0, with_tc=True):
    """RC product at a grid point over the product at the typical point, for one resistor and one capacitor."""
    r = xhigh_po_ohms(w, l, point.res, point.temp, with_tc)
    c = mim_farads(cap_side, cap_side, point.cap)
    r0 = xhigh_po_ohms(w, l, "nominal", 27.0, with_tc)
    c0 = mim_farads(cap_side, cap_side, "nominal")
    return r * c / (r0 * c0)
