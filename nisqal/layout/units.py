import math
from dataclasses import dataclass

from nisqal.cell import Capacitor, Resistor

GRID = 5

GATE_TO_POLYCONT = {"nfet": 275, "pfet": 320}
GATE_TO_DIFFCONT = 145
DIFF_END = 290
POLY_PAD_HALF = 165
GATE_EXTENSION = 130
UNIT_GAP = 300

RES_PAD_OFFSET = 1000
RES_END = 2280
RES_SIDE = 460
RES_GAP = 1200

# The kit draws the capm plate with 0.2 um of metal3 round it and the bottom plate's
# via3 column 1.4 um right of the capm, 0.26 um from that metal3's far edge.
CAP_PLATE = 200
CAP_COLUMN = 1400
CAP_COLUMN_EDGE = 260
CAP_SHIFT = (CAP_COLUMN + CAP_COLUMN_EDGE - CAP_PLATE) // 2
CAP_PIN_INSET = 400
# Room past the capm, so that the metal3 of via stacks in the channel below keeps capm.11's 1.34 um.
CAP_MARGIN = 1200
CAP_GAP = 1200
CAP_LIMITS = (2.0, 30.0)
CAP_MODEL = Capacitor("unit", 2.0, 2.0, "top", "bottom").model
CAPM_TO_M3 = 1340
M3_SPACE = 300
M3_WIDE_SPACE = 400


def nm(value_um):
    """Microns to integer nanometres on the 5 nm grid of the kit's Magic tech."""
    return int(round(value_um * 1000 / GRID)) * GRID


def on_grid(value_um):
    return abs(value_um * 1000 / GRID - round(value_um * 1000 / GRID)) < 1e-6


def snap(value_nm):
    return int(round(value_nm / GRID)) * GRID


def um(value_nm):
    return f"{value_nm / 1000:.3f}".rstrip("0").rstrip(".") if value_nm % 1000 else str(value_nm // 1000)


@dataclass(frozen=True)
class Pin:
    terminal: str
    dx: int
    dy: int
    side: str
    layer: str = "m1"


@dataclass(frozen=True)
class Unit:
    """One drawn device cell: its footprint around its centre and where its terminals are reached."""

    cell: str
    gencell: str
    params: tuple
    half_width: int
    top: int
    bottom: int
    origin_dy: int
    orient: str
    pins: tuple
    keepout: tuple = ()

    @property
    def width(self):
        return 2 * self.half_width


def mos_unit(prefix, kind, w, l):
    """A single-finger transistor, gate contact on top, source and drain reached from below.

    The kit draws the device centred on its bounding box, so the diffusion
    centre sits origin_dy below the cell origin.
    """
    w_nm, l_nm = nm(w), nm(l)
    gtp = GATE_TO_POLYCONT[kind]
    half_l = l_nm / 2
    contact_x = snap(half_l + GATE_TO_DIFFCONT)
    gate_y = snap(w_nm / 2 + gtp)
    overlap = min(100, w_nm // 2)
    pins = (
        Pin("d", -contact_x, snap(-w_nm / 2 + overlap), "bottom"),
        Pin("s", contact_x, snap(-w_nm / 2 + overlap), "bottom"),
        Pin("g", 0, gate_y, "top"),
    )
    model = f"sky130_fd_pr__{kind}_01v8"
    params = (("w", um(w_nm)), ("l", um(l_nm)), ("nf", "1"), ("m", "1"), ("guard", "0"),
              ("topc", "1"), ("botc", "0"), ("full_metal", "1"), ("viasrc", "100"), ("viadrn", "100"),
              ("viagate", "100"), ("diffcov", "100"), ("polycov", "100"))
    name = f"{prefix}_{kind}_w{_tag(w_nm)}_l{_tag(l_nm)}"
    return Unit(
        cell=name,
        gencell=model,
        params=params,
        half_width=snap(half_l + DIFF_END),
        top=snap(w_nm / 2 + gtp + POLY_PAD_HALF),
        bottom=snap(w_nm / 2 + GATE_EXTENSION),
        origin_dy=GRID * math.ceil((gtp + 35) / 2 / GRID),
        orient="0",
        pins=pins,
    )


def res_unit(prefix, w, l, flipped=False):
    """A res_xhigh_po body turned to lie along x, its ends reached from below and above.

    flipped turns the ends round, so that series segments meet in one channel.
    """
    w_nm, l_nm = nm(w), nm(l)
    pad = snap(l_nm / 2 + RES_PAD_OFFSET)
    low, high = ("top", "bottom") if flipped else ("bottom", "top")
    pins = (Pin("p", -pad, 0, low), Pin("n", pad, 0, high))
    model = Resistor("unit", w, l, "p", "n", "b").model
    params = (("w", um(w_nm)), ("l", um(l_nm)), ("m", "1"), ("nx", "1"), ("guard", "0"), ("vias", "1"))
    name = f"{prefix}_res_w{_tag(w_nm)}_l{_tag(l_nm)}"
    side = snap(w_nm / 2 + RES_SIDE)
    return Unit(
        cell=name,
        gencell=model,
        params=params,
        half_width=snap(l_nm / 2 + RES_END),
        top=side,
        bottom=side,
        origin_dy=0,
        orient="90",
        pins=pins,
    )


def cap_unit(prefix, w, l):
    """A MIM capacitor with both plates reached from below on metal4.

    The top plate is taken from the metal4 over its via3 array, the bottom plate
    from the metal4 of the kit's via3 column. The kit centres the drawing on the
    cell origin, so the capm sits CAP_SHIFT left of it. keepout is where no
    other metal3 may come: capm.11 wants 1.34 um from the capm, met3.3d 0.4 um from
    a plate over 3 um wide.
    """
    w_nm, l_nm = nm(w), nm(l)
    half_w, half_l = w_nm // 2, l_nm // 2
    column = half_w + CAP_COLUMN - CAP_SHIFT
    pins = (
        Pin("top", -CAP_SHIFT, -half_l + CAP_PIN_INSET, "bottom", "m4"),
        Pin("bottom", column, -half_l, "bottom", "m4"),
    )
    params = (("w", um(w_nm)), ("l", um(l_nm)), ("nx", "1"), ("ny", "1"), ("square", "0"), ("ccov", "100"))
    name = f"{prefix}_cap_w{_tag(w_nm)}_l{_tag(l_nm)}"
    half_width = half_w + CAP_PLATE + CAP_SHIFT
    keepout = (-CAP_SHIFT - half_w - CAPM_TO_M3, -half_l - CAPM_TO_M3, half_width + M3_WIDE_SPACE, half_l + CAPM_TO_M3)
    return Unit(
        cell=name,
        gencell=CAP_MODEL,
        params=params,
        half_width=half_width,
        top=half_l + CAP_MARGIN,
        bottom=half_l + CAP_MARGIN,
        origin_dy=0,
        orient="0",
        pins=pins,
        keepout=keepout,
    )


def _tag(value_nm):
    return um(value_nm).replace(".", "p")


def gap_for(unit):
    if unit.gencell == CAP_MODEL:
        return CAP_GAP
    return RES_GAP if unit.orient == "90" else UNIT_GAP
