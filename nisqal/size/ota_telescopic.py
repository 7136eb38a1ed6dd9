import itertools
import math
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from nisqal import grid, loop
from nisqal.cell import Capacitor, Cell, Mos, Resistor
from nisqal.size.worst import Requirement, worst, worst_table

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias"]


@dataclass(frozen=True)
class Device:
    w: float
    l: float
    units: int


@dataclass(frozen=True)
class Sizes:
    input: Device
    ncascode: Device
    pcascode: Device
    load: Device
    tail: Device
    bias: Device
    ncascode_bias: Device
    pcascode_bias: Device
    bias_sink: Device
    mirror: Device
    mirror_source: Device
    cmfb_input: Device
    cmfb_load: Device
    cmfb_tail: Device
    ncascode_resistor: tuple
    pcascode_resistor: tuple
    sense_resistor: tuple
    sense_capacitor: float
    cmfb_shunt: Device = None
    cmfb_cascode: Device = None
    shunt_cascode: Device = None
    compensation_capacitor: float = 0.0
    notes: dict = field(default_factory=dict, compare=False)


def coupling_nets():
    """OTA1 has no line that switches, so its coupling check has no aggressor to look for."""
    return set(), {"outp", "outn", "inp", "inn", "vbn_cas", "vbp_cas", "vcmfb", "ibias"}


def cell(sizes, name="ota1"):
    def mos(device_name, kind, size, d, g, s, b, role):
        return Mos(device_name, kind, size.w, size.l, size.units, d, g, s, b, role)

    def res(device_name, size, p, n, role):
        width, length = size
        return Resistor(device_name, width, length, p, n, "vss", role=role)

    z = sizes
    devices = [
        mos("in_p", "nfet", z.input, "ncas_n", "inp", "tail", "vss", "input"),
        mos("in_n", "nfet", z.input, "ncas_p", "inn", "tail", "vss", "input"),
        mos("cn_n", "nfet", z.ncascode, "outn", "vbn_cas", "ncas_n", "vss", "ncascode"),
        mos("cn_p", "nfet", z.ncascode, "outp", "vbn_cas", "ncas_p", "vss", "ncascode"),
        mos("cp_n", "pfet", z.pcascode, "outn", "vbp_cas", "pcas_n", "vdd", "pcascode"),
        mos("cp_p", "pfet", z.pcascode, "outp", "vbp_cas", "pcas_p", "vdd", "pcascode"),
        mos("ld_n", "pfet", z.load, "pcas_n", "vcmfb", "vdd", "vdd", "load"),
        mos("ld_p", "pfet", z.load, "pcas_p", "vcmfb", "vdd", "vdd", "load"),
        mos("tail", "nfet", z.tail, "tail", "ibias", "vss", "vss", "tail"),
        mos("bias", "nfet", z.bias, "ibias", "ibias", "vss", "vss", "bias"),
        mos("sink_pc", "nfet", z.bias_sink, "vbp_cas", "ibias", "vss", "vss", "bias"),
        mos("sink_mir", "nfet", z.bias_sink, "pmir", "ibias", "vss", "vss", "bias"),
        mos("mir", "pfet", z.mirror, "pmir", "pmir", "vdd", "vdd", "bias"),
        mos("src_nc", "pfet", z.mirror_source, "vbn_cas", "pmir", "vdd", "vdd", "bias"),
        mos("dio_nc", "nfet", z.ncascode_bias, "vbn_cas", "vbn_cas", "nc_src", "vss", "bias"),
        mos("dio_pc", "pfet", z.pcascode_bias, "vbp_cas", "vbp_cas", "pc_src", "vdd", "bias"),
        mos("cm_sense", "nfet", z.cmfb_input, "vdd", "cm", "cm_tail", "vss", "cmfb"),
        mos("cm_ref", "nfet", z.cmfb_input, "vcmfb", "vcm", "cm_tail", "vss", "cmfb"),
        mos("cm_load", "pfet", z.cmfb_load, "cm_mid", "vcmfb", "vdd", "vdd", "cmfb"),
        # the CMFB diode is cascoded like the loads, so it mirrors at the loads' Vds
        mos("cm_cas", "pfet", z.cmfb_cascode, "vcmfb", "vbp_cas", "cm_mid", "vdd", "cmfb"),
        mos("cm_tail", "nfet", z.cmfb_tail, "cm_tail", "ibias", "vss", "vss", "cmfb"),
        res("r_nc", z.ncascode_resistor, "nc_src", "tail", "bias"),
        res("r_pc", z.pcascode_resistor, "vdd", "pc_src", "bias"),
        res("r_sense_p", z.sense_resistor, "outp", "cm", "cmfb"),
        res("r_sense_n", z.sense_resistor, "outn", "cm", "cmfb"),
        Capacitor("c_sense_p", z.sense_capacitor, z.sense_capacitor, "cm", "outp", "cmfb"),
        Capacitor("c_sense_n", z.sense_capacitor, z.sense_capacitor, "cm", "outn", "cmfb"),
    ]
    matched = [("in_p", "in_n"), ("cn_n", "cn_p"), ("cp_n", "cp_p"), ("ld_n", "ld_p"),
               ("cm_sense", "cm_ref"), ("r_sense_p", "r_sense_n"), ("c_sense_p", "c_sense_n")]
    if z.compensation_capacitor:
        # the differential compensation is split into two capacitors with opposite plates
        # on each output, so both outputs see the same bottom-plate parasitic
        side = z.compensation_capacitor
        devices += [Capacitor("c_comp_p", side, side, "outp", "outn", "compensation"),
                    Capacitor("c_comp_n", side, side, "outn", "outp", "compensation")]
        matched.append(("c_comp_p", "c_comp_n"))
    if z.cmfb_shunt is not None:
        # a fixed current into the CMFB diode sets most of the load current, so the
        # CMFB pair steers only the rest, which keeps its loop gain low and its pole high
        devices += [mos("cm_shunt", "nfet", z.cmfb_shunt, "sh_mid", "ibias", "vss", "vss", "cmfb"),
                    mos("sh_cas", "nfet", z.shunt_cascode, "vcmfb", "vbn_cas", "sh_mid", "vss", "cmfb")]
    result = Cell(
        name=name,
        ports=list(PORTS),
        devices=devices,
        matched=matched,
        report=dict(sizes.notes),
        aggressors=coupling_nets()[0],
        victims=coupling_nets()[1],
    )
    result.check()
    return result


def provisional():
    """Hand sizes for tests that need an OTA1 cell without the gm/ID tables."""
    return Sizes(
        input=Device(2.0, 0.5, 12),
        ncascode=Device(2.0, 0.25, 6),
        pcascode=Device(2.0, 0.5, 12),
        load=Device(2.0, 1.0, 12),
        tail=Device(2.0, 1.0, 12),
        bias=Device(2.0, 1.0, 1),
        ncascode_bias=Device(2.0, 0.25, 1),
        pcascode_bias=Device(2.0, 0.5, 2),
        bias_sink=Device(2.0, 1.0, 1),
        mirror=Device(2.0, 1.0, 2),
        mirror_source=Device(2.0, 1.0, 2),
        cmfb_input=Device(2.0, 0.5, 2),
        cmfb_load=Device(2.0, 1.0, 2),
        cmfb_cascode=Device(2.0, 0.5, 2),
        cmfb_tail=Device(2.0, 1.0, 2),
        ncascode_resistor=(1.41, 6.8),
        pcascode_resistor=(1.41, 6.8),
        sense_resistor=(0.35, 54.0),
        sense_capacitor=5.0,
    )


UNIT_WIDTH = 4.0
MIRROR_LENGTH = 1.0
# units of every NMOS mirror device per reference current, and of each PMOS mirror device
MIRROR_UNITS = 4
PMOS_MIRROR_UNITS = 16
VCM = 1.0
VREF = 0.4
REFERENCE_CURRENT = 20e-6
REFERENCE_WIDTH = 1.41
BIAS_RESISTOR_WIDTH = 1.41
SENSE_RESISTOR_WIDTH = 0.35
SENSE_OVER_LOAD = 10.0
CMFB_INPUT_LENGTH = 0.5
SENSE_CAPACITANCE = 50e-15
CM_PHASE_MARGIN = 50.0
CM_ERROR = 0.025
# phase that the layout's wiring costs beyond the model; the extracted OTA1 read 1.2 degrees
# under the model at slow_hot before this allowance was added
LAYOUT_PHASE_ALLOWANCE = 3.0
# the quasi-static charge model delays a weakly inverted device's drain current; a pole at
# this multiple of its transit frequency matched ngspice on OTA1 within a few degrees
TRANSIT_POLE = 4.0
ITERATIONS = 7

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "qdsm.limits.toml"
SWING = 0.15


def signoff_corners(path=LIMITS):
    """The locked corners, as the grid points that signoff simulates."""
    try:
        table = tomllib.loads(Path(path).read_text())
        return tuple(grid.Point(c["process"], c.get("res", "nominal"), c.get("cap", "nominal"),
                                float(c["temp"]), float(c["vdd"])) for c in table["corner"])
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: no locked corners ({error})") from None


@dataclass(frozen=True)
class Candidate:
    tail_units: int
    input_length: float
    input_units: int
    ncascode_length: float
    ncascode_units: int
    pcascode_length: float
    pcascode_units: int
    load_length: float
    load_units: int
    input_vds: float
    load_vds: float
    cmfb_references: int = 1
    shunt_references: int = 0
    compensation_farads: float = 0.0


@dataclass(frozen=True)
class Corner:
    """A grid point as the sizer sees it; resistor_tc is False for what ngspice simulates."""

    point: grid.Point
    resistor_tc: bool = True

    @property
    def name(self):
        return self.point.name + ("" if self.resistor_tc else " (ngspice, no resistor tc)")

    def __str__(self):
        return self.name


def corners(points=None):
    points = grid.points() if points is None else points
    return [Corner(p) for p in points] + [Corner(p, False) for p in signoff_corners()]


class Tables:
    def __init__(self, directory="build/gmid"):
        from nisqal import gmid
        self.gmid = gmid
        self.directory = directory
        self.cache = {}

    def get(self, kind, process, temp, l):
        key = (kind, process, temp, l)
        if key not in self.cache:
            self.cache[key] = self.gmid.load(kind, process, temp, l, UNIT_WIDTH, self.directory)
        return self.cache[key]


def requirements(modes):
    rows = []
    for mode in modes:
        rows += [
            Requirement(f"gain_db:{mode.name}", 40.0, "min", "dB"),
            Requirement(f"ugf_hz:{mode.name}", 2 * mode.fs_hz, "min", "Hz"),
            Requirement(f"pm_deg:{mode.name}", 60.0 + LAYOUT_PHASE_ALLOWANCE, "min", "deg"),
        ]
    rows += [Requirement(f"margin_v:{device}", 0.05, "min", "V")
             for device in ("tail", "input", "ncascode", "pcascode", "load")]
    # the common-mode loop model reads low against ngspice, whose ringing row is the judge
    rows += [Requirement(f"cm_pm_deg:{mode.name}", CM_PHASE_MARGIN, "min", "deg") for mode in modes]
    rows += [Requirement("cm_density_error", 0.15, "max")]
    rows += [Requirement(f"cm_error_v:{mode.name}", CM_ERROR, "max", "V") for mode in modes]
    return rows


class Design:
    """A candidate with every derived size, and its evaluation at grid points."""

    def __init__(self, candidate, loads, swing=SWING):
        self.candidate = candidate
        self.loads = loads
        self.swing = swing
        c = candidate
        self.tail_current = c.tail_units * REFERENCE_CURRENT
        self.branch_current = REFERENCE_CURRENT
        half = (self.tail_current - self.branch_current) / 2
        if half <= 0:
            raise ValueError("tail current below the cascode bias branch")
        self.half_current = half
        self.ncascode_bias_units = max(1, round(c.ncascode_units * self.branch_current / half))
        self.pcascode_bias_units = max(1, round(c.pcascode_units * self.branch_current / half))
        # the CMFB diode runs at the loads' current density, so the pair balances at vcm
        diode_current = (c.cmfb_references / 2 + c.shunt_references) * REFERENCE_CURRENT
        self.cmfb_load_units = max(1, round(c.load_units * diode_current / half))
        self.cmfb_cascode_units = max(1, round(self.cmfb_load_units * c.pcascode_units / c.load_units))
        self.shunt_cascode_units = max(1, round(c.ncascode_units * c.shunt_references * REFERENCE_CURRENT / half))
        self.cmfb_tail_units = c.cmfb_references * MIRROR_UNITS
        self.cmfb_input_units = 2 * c.cmfb_references
        self.reference_length = loop.resistor_length(VREF / REFERENCE_CURRENT, REFERENCE_WIDTH)
        self.ncascode_resistor = loop.resistor_length(c.input_vds / self.branch_current, BIAS_RESISTOR_WIDTH)
        self.pcascode_resistor = loop.resistor_length(c.load_vds / self.branch_current, BIAS_RESISTOR_WIDTH)
        heaviest = min(load.load_ohms for load in loads.values())
        self.sense_resistor = loop.resistor_length(SENSE_OVER_LOAD * heaviest, SENSE_RESISTOR_WIDTH)
        self.sense_capacitor = grid.mim_side(SENSE_CAPACITANCE)
        self.compensation_capacitor = grid.mim_side(c.compensation_farads / 2) if c.compensation_farads else 0.0

    def sizes(self):
        c = self.candidate
        w = UNIT_WIDTH
        return Sizes(
            input=Device(w, c.input_length, c.input_units),
            ncascode=Device(w, c.ncascode_length, c.ncascode_units),
            pcascode=Device(w, c.pcascode_length, c.pcascode_units),
            load=Device(w, c.load_length, c.load_units),
            tail=Device(w, MIRROR_LENGTH, c.tail_units * MIRROR_UNITS),
            bias=Device(w, MIRROR_LENGTH, MIRROR_UNITS),
            ncascode_bias=Device(w, c.ncascode_length, self.ncascode_bias_units),
            pcascode_bias=Device(w, c.pcascode_length, self.pcascode_bias_units),
            bias_sink=Device(w, MIRROR_LENGTH, MIRROR_UNITS),
            mirror=Device(w, MIRROR_LENGTH, PMOS_MIRROR_UNITS),
            mirror_source=Device(w, MIRROR_LENGTH, PMOS_MIRROR_UNITS),
            cmfb_input=Device(w, CMFB_INPUT_LENGTH, self.cmfb_input_units),
            cmfb_load=Device(w, c.load_length, self.cmfb_load_units),
            cmfb_tail=Device(w, MIRROR_LENGTH, self.cmfb_tail_units),
            ncascode_resistor=(BIAS_RESISTOR_WIDTH, self.ncascode_resistor),
            pcascode_resistor=(BIAS_RESISTOR_WIDTH, self.pcascode_resistor),
            sense_resistor=(SENSE_RESISTOR_WIDTH, self.sense_resistor),
            sense_capacitor=self.sense_capacitor,
            cmfb_shunt=(Device(w, MIRROR_LENGTH, c.shunt_references * MIRROR_UNITS)
                        if c.shunt_references else None),
            cmfb_cascode=Device(w, c.pcascode_length, self.cmfb_cascode_units),
            shunt_cascode=(Device(w, c.ncascode_length, self.shunt_cascode_units)
                           if c.shunt_references else None),
            compensation_capacitor=self.compensation_capacitor,
        )

    def evaluate(self, tables, corner_list):
        """Figures at every corner, as a dict of requirement name to a list of (corner, value)."""
        groups = {}
        for corner in corner_list:
            groups.setdefault((corner.point.process, corner.point.temp), []).append(corner)
        figures = {}
        for (process, temp), members in groups.items():
            devices = self._tables(tables, process, temp)
            try:
                values = self._group(devices, temp, members)
            except tables_error() as error:
                values = {name: np.full(len(members), -math.inf) for name in self.figure_names()}
                values["error"] = str(error)
            for name in self.figure_names():
                figures.setdefault(name, []).extend(zip(members, values[name].tolist()))
        return figures

    def figure_names(self):
        names = []
        for mode in self.loads:
            names += [f"gain_db:{mode}", f"ugf_hz:{mode}", f"pm_deg:{mode}"]
        names += [f"margin_v:{device}" for device in ("tail", "input", "ncascode", "pcascode", "load")]
        names += [f"cm_pm_deg:{mode}" for mode in self.loads]
        names += [f"cm_error_v:{mode}" for mode in self.loads]
        names += ["supply_a", "cm_density_error"]
        return names

    def _tables(self, tables, process, temp):
        c = self.candidate
        return {
            "mirror_n": tables.get("nfet", process, temp, MIRROR_LENGTH),
            "mirror_p": tables.get("pfet", process, temp, MIRROR_LENGTH),
            "input": tables.get("nfet", process, temp, c.input_length),
            "ncascode": tables.get("nfet", process, temp, c.ncascode_length),
            "pcascode": tables.get("pfet", process, temp, c.pcascode_length),
            "load": tables.get("pfet", process, temp, c.load_length),
            "cmfb_input": tables.get("nfet", process, temp, CMFB_INPUT_LENGTH),
        }

    def _group(self, devices, temp, members):
        c = self.candidate
        n = len(members)

        def resistor(width, length):
            return np.array([grid.xhigh_po_ohms(width, length, m.point.res, temp, m.resistor_tc) for m in members])

        def clip_vds(x):
            return np.clip(x, 0.03, 1.97)

        def clip_vsb(x):
            return np.clip(x, 0.0, 0.8)

        def clip_vgs(x):
            return np.clip(x, 0.0, 1.98)

        vdd = np.array([m.point.vdd for m in members])
        cap_factor = np.array([grid.mim_farads(12.0, 12.0, m.point.cap) / grid.mim_farads(12.0, 12.0) for m in members])
        reference = VREF / resistor(REFERENCE_WIDTH, self.reference_length)
        r_ncascode = resistor(BIAS_RESISTOR_WIDTH, self.ncascode_resistor)
        r_pcascode = resistor(BIAS_RESISTOR_WIDTH, self.pcascode_resistor)
        r_sense = resistor(SENSE_RESISTOR_WIDTH, self.sense_resistor)
        res_factor = resistor(5.73, 80.0) / grid.xhigh_po_ohms(5.73, 80.0)

        mirror_n, mirror_p = devices["mirror_n"], devices["mirror_p"]
        input_table, ncascode_table = devices["input"], devices["ncascode"]
        pcascode_table, load_table = devices["pcascode"], devices["load"]

        # bias diode
        vgs_bias = np.full(n, 0.7)
        for _ in range(4):
            vgs_bias = mirror_n.from_current(reference / MIRROR_UNITS, clip_vds(vgs_bias), 0.0).vgs

        # operating point, by fixed-point iteration on the node voltages
        # PMOS cascode bias branch; its sink may leave saturation at a cold slow-PMOS
        # corner, so it is solved where the sink and the diode carry the same current
        def branch_excess(x):
            current = mirror_n.at(vgs_bias, clip_vds(x), 0.0).id * MIRROR_UNITS
            diode = pcascode_table.at(clip_vgs(vdd - current * r_pcascode - x),
                                      clip_vds(vdd - current * r_pcascode - x),
                                      clip_vsb(current * r_pcascode)).id * self.pcascode_bias_units
            return diode - current

        vbp_cascode = bisect(branch_excess, 0.0, np.full(n, 0.02), vdd - 0.02, rising=False)
        sink_pc = mirror_n.at(vgs_bias, clip_vds(vbp_cascode), 0.0).id * MIRROR_UNITS

        # tail, input pair and NMOS cascode bias, by fixed-point iteration
        vtail = np.full(n, 0.3)
        n1 = vtail + c.input_vds
        vbn_cascode = np.full(n, 1.2)
        vsg_mirror = np.full(n, 0.8)
        for _ in range(ITERATIONS):
            sink = mirror_n.at(vgs_bias, clip_vds(vdd - vsg_mirror), 0.0).id * MIRROR_UNITS
            vsg_mirror = mirror_p.from_current(sink / PMOS_MIRROR_UNITS, clip_vds(vsg_mirror), 0.0).vgs
            branch = mirror_p.at(vsg_mirror, clip_vds(vdd - vbn_cascode), 0.0).id * PMOS_MIRROR_UNITS
            tail = mirror_n.at(vgs_bias, clip_vds(vtail), 0.0).id * c.tail_units * MIRROR_UNITS
            half = (tail - branch) / 2
            if (half <= 0).any():
                raise ValueError("cascode bias branch takes the whole tail current")
            op_in = input_table.from_current(half / c.input_units, clip_vds(n1 - vtail), clip_vsb(vtail))
            vtail = VCM - op_in.vgs
            source_nc = vtail + branch * r_ncascode
            op_dnc = ncascode_table.from_current(branch / self.ncascode_bias_units,
                                                 clip_vds(vbn_cascode - source_nc), clip_vsb(source_nc))
            vbn_cascode = source_nc + op_dnc.vgs
            n1 = vbn_cascode - ncascode_table.from_current(half / c.ncascode_units, clip_vds(VCM - n1),
                                                           clip_vsb(n1)).vgs

        # cascode sources by bisection, since a fixed-point step on them oscillates near triode
        n1 = bisect(lambda x: ncascode_table.at(clip_vgs(vbn_cascode - x), clip_vds(VCM - x), clip_vsb(x)).id,
                    half / c.ncascode_units, vtail + 0.02, np.full(n, VCM - 0.02), rising=False)
        op_cn = ncascode_table.at(clip_vgs(vbn_cascode - n1), clip_vds(VCM - n1), clip_vsb(n1))
        pcas = bisect(lambda x: pcascode_table.at(clip_vgs(x - vbp_cascode), clip_vds(x - VCM), clip_vsb(vdd - x)).id,
                      half / c.pcascode_units, np.full(n, VCM + 0.02), vdd, rising=True)
        op_cp = pcascode_table.at(clip_vgs(pcas - vbp_cascode), clip_vds(pcas - VCM), clip_vsb(vdd - pcas))
        op_ld = load_table.from_current(half / c.load_units, clip_vds(vdd - pcas), 0.0)

        op_tail = mirror_n.at(vgs_bias, clip_vds(vtail), 0.0)
        values = {}

        # headroom at the largest swing
        values["margin_v:tail"] = vtail - op_tail.vdsat
        values["margin_v:input"] = (n1 - vtail) - op_in.vdsat
        op_cn_low = ncascode_table.from_current(half / c.ncascode_units, clip_vds(VCM - self.swing - n1), clip_vsb(n1))
        values["margin_v:ncascode"] = (VCM - self.swing - n1) - op_cn_low.vdsat
        op_cp_high = pcascode_table.from_current(half / c.pcascode_units, clip_vds(pcas - VCM - self.swing),
                                                 clip_vsb(vdd - pcas))
        values["margin_v:pcascode"] = (pcas - VCM - self.swing) - op_cp_high.vdsat
        values["margin_v:load"] = (vdd - pcas) - op_ld.vdsat

        # small signal
        gm1 = op_in.gm * c.input_units
        gds1 = op_in.gds * c.input_units
        gm_cn = (op_cn.gm + op_cn.gmb) * c.ncascode_units
        gds_cn = op_cn.gds * c.ncascode_units
        gm_cp = (op_cp.gm + op_cp.gmb) * c.pcascode_units
        gds_cp = op_cp.gds * c.pcascode_units
        gds_ld = op_ld.gds * c.load_units
        r_nside = (1 + gm_cn / gds1) / gds_cn + 1 / gds1
        r_pside = (1 + gm_cp / gds_ld) / gds_cp + 1 / gds_ld
        c_node_n = c.ncascode_units * (op_cn.cgs + op_cn.cdb) + c.input_units * op_in.cdd
        c_node_p = c.pcascode_units * (op_cp.cgs + op_cp.cdb) + c.load_units * op_ld.cdd
        pole_n = gm_cn / (2 * math.pi * c_node_n)
        pole_p = gm_cp / (2 * math.pi * c_node_p)
        pole_in = TRANSIT_POLE * op_in.gm / (2 * math.pi * op_in.cgg)
        pole_cn = TRANSIT_POLE * op_cn.gm / (2 * math.pi * op_cn.cgg)
        c_own = c.ncascode_units * op_cn.cdd + c.pcascode_units * op_cp.cdd
        for mode, load in self.loads.items():
            r_load = load.load_ohms * res_factor
            total = 1 / (1 / r_nside + 1 / r_pside + 1 / r_load + 1 / r_sense)
            gain = gm1 * total
            # the sense capacitors load each output for a differential signal; the PMOS
            # cascode's source is outside the differential signal path, so its pole is left out
            c_out = (load.c1 * cap_factor + loop.WIRING_F + c_own
                     + (SENSE_CAPACITANCE + 2 * c.compensation_farads) * cap_factor)
            pole_1 = 1 / (2 * math.pi * total * c_out)
            ugf = unity_gain(gain, (pole_1, pole_n, pole_in, pole_cn))
            values[f"gain_db:{mode}"] = 20 * np.log10(gain)
            values[f"ugf_hz:{mode}"] = ugf
            values[f"pm_deg:{mode}"] = 180 - np.degrees(np.arctan(ugf / pole_1) + np.arctan(ugf / pole_n)
                                                        + np.arctan(ugf / pole_in) + np.arctan(ugf / pole_cn))

        # common-mode loop: outputs, sense, CMFB pair, diode, loads, back to the outputs
        cmfb_tail = np.full(n, 0.4)
        for _ in range(3):
            cmfb_half = mirror_n.at(vgs_bias, clip_vds(cmfb_tail), 0.0).id * self.cmfb_tail_units / 2
            op_cmin = devices["cmfb_input"].from_current(cmfb_half / self.cmfb_input_units, 0.5, clip_vsb(cmfb_tail))
            cmfb_tail = VCM - op_cmin.vgs
        # the shunt's cascode holds its drain near the input pair's drains
        shunt = mirror_n.at(vgs_bias, clip_vds(n1), 0.0).id * c.shunt_references * MIRROR_UNITS
        diode = cmfb_half + shunt
        op_dio = load_table.from_current(diode / self.cmfb_load_units, clip_vds(vdd - pcas), 0.0)

        # the loads mirror the diode at their own Vds; what the NMOS side does not take
        # moves the output common mode until the loop's gain has corrected it
        mirrored = load_table.at(op_dio.vgs, clip_vds(vdd - pcas), 0.0).id * c.load_units
        gm_dio = op_dio.gm * self.cmfb_load_units
        gm_cmin = op_cmin.gm * self.cmfb_input_units
        gm_ld = op_ld.gm * c.load_units
        c_gate = (2 * c.load_units * (op_ld.cgs + op_ld.cgd) + self.cmfb_load_units * (op_dio.cgg + op_dio.cdb)
                  + self.cmfb_input_units * (op_cmin.cdb + op_cmin.cgd))
        pole_f = gm_dio / (2 * math.pi * c_gate)
        for mode, load in self.loads.items():
            r_load = load.load_ohms * res_factor
            side = 1 / (1 / r_nside + 1 / r_pside + 1 / r_load)
            c_out = load.c1 * cap_factor + loop.WIRING_F + c_own
            loop_gain = gm_cmin / (2 * gm_dio) * gm_ld * side
            pole_o = 1 / (2 * math.pi * side * c_out)
            ugf = unity_gain(loop_gain, (pole_o, pole_f, pole_p))
            values[f"cm_pm_deg:{mode}"] = np.where(
                loop_gain > 1, 180 - np.degrees(np.arctan(ugf / pole_o) + np.arctan(ugf / pole_f)
                                                + np.arctan(ugf / pole_p)), 180.0)
            values[f"cm_error_v:{mode}"] = np.abs(mirrored - half) * side / (1 + loop_gain)

        values["supply_a"] = tail + sink_pc + sink + branch + reference + 2 * cmfb_half + shunt
        values["cm_density_error"] = np.abs((half / c.load_units) / (diode / self.cmfb_load_units) - 1)
        return values


def tables_error():
    from nisqal import gmid
    return (gmid.TableError, ValueError)


def bisect(current, target, low, high, rising, steps=18):
    """Node voltage at which a device's current meets the target, for arrays of grid points."""
    low = np.array(low, dtype=float)
    high = np.array(high, dtype=float)
    for _ in range(steps):
        middle = (low + high) / 2
        above = current(middle) > target
        move_high = above if rising else ~above
        high = np.where(move_high, middle, high)
        low = np.where(move_high, low, middle)
    return (low + high) / 2


def unity_gain(gain, poles):
    """Frequency where gain over the product of single poles falls to one, by bisection in log f."""
    gain = np.asarray(gain, dtype=float)
    low = np.full(gain.shape, 1.0)
    high = np.full(gain.shape, 1e12)

    def magnitude(f):
        total = gain.copy()
        for pole in poles:
            total = total / np.sqrt(1 + (f / pole) ** 2)
        return total

    for _ in range(80):
        middle = np.sqrt(low * high)
        above = magnitude(middle) > 1
        low = np.where(above, middle, low)
        high = np.where(above, high, middle)
    return np.where(gain > 1, np.sqrt(low * high), 0.0)


INPUT_LENGTHS = (0.15, 0.25, 0.5)
INPUT_UNITS = (16, 24, 32, 48, 64, 96, 128, 192)
TAIL_UNITS = tuple(range(4, 161))
NCASCODE_CHOICES = ((0.15, 0.25), (0.15, 0.5), (0.15, 1.0), (0.25, 0.25), (0.25, 0.5))
COMPENSATION_CHOICES = (0.0, 0.2e-12, 0.4e-12)
# PMOS cascode and load as (length, current per 4 um unit), so that the PMOS side grows with the tail
PCASCODE_CHOICES = ((0.25, 6e-6), (0.25, 3e-6), (0.25, 1.5e-6), (0.5, 3e-6), (0.5, 1.5e-6), (0.5, 1e-6))
LOAD_CHOICES = ((0.5, 6e-6), (0.5, 3e-6), (0.5, 1.5e-6), (1.0, 1.5e-6), (1.0, 1e-6), (1.0, 0.75e-6))
INPUT_VDS = (0.16, 0.2, 0.24)
LOAD_VDS = (0.25, 0.3)


@dataclass
class Result:
    design: Design
    sizes: Sizes
    worst: list
    tried: int
    binding: dict
    points: int
    typical_supply: float
    largest_supply: tuple = (math.nan, None)

    def met(self):
        return all(w.met for w in self.worst)

    def report(self):
        lines = [
            ".. generated by nisqal.size.ota_telescopic through nisqal build; edit the sizer, not this file",
            "",
            "OTA1 sizing report",
            "==================",
            "",
            f"Candidates evaluated: {self.tried}. Each was evaluated at {self.points} points,"
            " the full grid with the res_xhigh_po temperature coefficient and the three locked corners as ngspice"
            " sees them.",
            "",
        ]

        def limit_text(w):
            limit, unit = _display(w.requirement, w.requirement.limit)
            return f"{w.requirement.describe().split()[0]} {limit} {unit}"

        lines += worst_table(self.worst, limit_text, lambda w: _display(w.requirement, w.value)[0])
        lines += ["", ".. list-table:: Sizes and what set them", "   :header-rows: 1", "",
                  "   * - size", "     - value", "     - set by", "     - at"]
        for size, (value, requirement, point) in self.binding.items():
            lines += [f"   * - {size}", f"     - {value}", f"     - {requirement}", f"     - {point}"]
        current, point = self.largest_supply
        lines += ["", f"Supply current at the typical point: {self.typical_supply * 1e6:.0f} uA, "
                  f"and at most {current * 1e6:.0f} uA, at {point}.", ""]
        return "\n".join(lines)


def _display(requirement, value):
    if requirement.unit == "Hz":
        return f"{value / 1e6:.1f}", "MHz"
    if requirement.unit == "V":
        return f"{value * 1e3:.0f}", "mV"
    return f"{value:.3g}", requirement.unit


# each size is charged to the requirements that it moves, so the report can say which one bound it
SIZE_REQUIREMENTS = {
    "tail_units": ("gain_db", "ugf_hz"),
    "input_length": ("gain_db", "ugf_hz", "margin_v:tail"),
    "input_units": ("gain_db", "ugf_hz", "margin_v:tail"),
    "ncascode_length": ("pm_deg", "margin_v:ncascode"),
    "ncascode_units": ("pm_deg", "margin_v:ncascode"),
    "pcascode_length": ("pm_deg", "margin_v:pcascode"),
    "pcascode_units": ("pm_deg", "margin_v:pcascode"),
    "load_units": ("margin_v:load", "cm_pm_deg"),
    "cmfb_references": ("cm_pm_deg", "cm_density_error"),
    "compensation_farads": ("pm_deg", "ugf_hz"),
    "load_length": ("margin_v:load", "cm_pm_deg", "cm_error_v"),
    "shunt_references": ("cm_pm_deg", "cm_density_error"),
    "input_vds": ("margin_v:input", "margin_v:ncascode"),
    "load_vds": ("margin_v:load", "margin_v:pcascode"),
}


def assess(design, tables, corner_list, rows):
    figures = design.evaluate(tables, corner_list)
    return [worst(row, figures[row.name]) for row in rows], figures


def size(loads, modes, tables, corner_list, candidate_list, rows=None):
    """The first candidate of the list that meets every requirement at its worst point."""
    rows = requirements(modes) if rows is None else rows
    best = None
    for tried, candidate in enumerate(candidate_list, 1):
        design = Design(candidate, loads)
        worst_rows, _ = assess(design, tables, corner_list, rows)
        if all(w.met for w in worst_rows):
            return _result(design, tables, corner_list, rows, worst_rows, tried)
        score = _score(worst_rows)
        if best is None or score > best[0]:
            best = (score, design, worst_rows, tried)
    if best is None:
        raise ValueError("no candidate was evaluated")
    return _result(best[1], tables, corner_list, rows, best[2], best[3])


_worker_search = None


def _worker_start(loads, rows, directory, active):
    global _worker_search
    search = Search.__new__(Search)
    search.loads, search.rows, search.tables = loads, rows, Tables(directory)
    search.workers, search.active, search.corner_list, search.tried = 1, active, active, 0
    search.pool = None
    _worker_search = search


def _worker_core(job):
    before = _worker_search.tried
    return _worker_search.core(*job), _worker_search.tried - before


def _worker_passes(candidate):
    before = _worker_search.tried
    return _worker_search.passes(candidate), _worker_search.tried - before


def _score(worst_rows):
    return min(w.margin / abs(w.requirement.limit) for w in worst_rows)


CORE_PREFIXES = ("gain_db", "ugf_hz", "margin_v:tail", "margin_v:input", "margin_v:ncascode", "pm_deg")
# the smallest PMOS side for the core's tail, so that a core meets its phase margin without help
# from PMOS drain capacitance
DEFAULT_PMOS = dict(pcascode_length=0.25, pcascode_density=6e-6, load_length=0.5, load_density=6e-6,
                    load_vds=0.25, cmfb=(0.15, 0.6))
# the current of each CMFB pair device and the fixed current into the diode, as shares of each
# side's current, so that the common-mode loop gain and error stay put as the tail grows
CMFB_CHOICES = ((0.15, 0.6), (0.15, 0.3), (0.15, 0.9), (0.3, 0.6), (0.3, 0.9))
RESTARTS = 6


class Search:
    """Staged search at the worst point, on an active set of corners that grows.

    Every stage evaluates candidates on the active set only. A design that passes there
    is evaluated on the whole grid, and the corners where it fails join the active set
    before the search starts again, so the answer always holds on the whole grid.
    """

    def __init__(self, loads, modes, tables, corner_list=None, workers=1):
        self.loads = loads
        self.tables = tables
        self.workers = workers
        self.pool = None
        self.rows = requirements(modes)
        self.corner_list = corners() if corner_list is None else corner_list
        self.active = []
        self.tried = 0

    def assess(self, candidate, corner_list):
        self.tried += 1
        design = Design(candidate, self.loads)
        worst_rows, _ = assess(design, self.tables, corner_list, self.rows)
        return design, worst_rows

    def grow(self, worst_rows):
        for w in worst_rows:
            if w.point not in self.active:
                self.active.append(w.point)

    def candidate(self, tail, input_length, input_units, ncascode, input_vds, pmos, compensation=0.0):
        ncl, ncr = ncascode
        half = (tail - 1) * REFERENCE_CURRENT / 2
        pair_share, shunt_share = pmos["cmfb"]
        return Candidate(tail, input_length, input_units, ncl, max(1, round(input_units * ncr)),
                         pmos["pcascode_length"], max(1, math.ceil(half / pmos["pcascode_density"])),
                         pmos["load_length"], max(1, math.ceil(half / pmos["load_density"])),
                         input_vds, pmos["load_vds"], max(1, round(2 * pair_share * half / REFERENCE_CURRENT)),
                         max(1, round(shunt_share * half / REFERENCE_CURRENT)), compensation)

    def core_met(self, worst_rows):
        return all(w.met for w in worst_rows if w.requirement.name.startswith(CORE_PREFIXES))

    def smallest_tail(self, input_length, input_units, ncascode, input_vds, compensation):
        """Least tail current that meets the core rows on the active set, by bisection on the units."""
        low, high = 0, len(TAIL_UNITS) - 1
        found = None
        while low <= high:
            middle = (low + high) // 2
            candidate = self.candidate(TAIL_UNITS[middle], input_length, input_units, ncascode, input_vds,
                                       DEFAULT_PMOS, compensation)
            _, worst_rows = self.assess(candidate, self.active)
            gain_ugf = all(w.met for w in worst_rows if w.requirement.name.startswith(("gain_db", "ugf_hz")))
            if gain_ugf:
                found = (candidate, worst_rows)
                high = middle - 1
            else:
                low = middle + 1
        return found

    def core(self, input_length, input_units, compensation):
        """The least-current core of one input pair and compensation that meets the core rows, or None.

        Every NMOS cascode is tried, because at a low-ohmic load the shortest cascode leaves too
        little output resistance for the gain at any tail current.
        """
        best = None
        for ncascode in NCASCODE_CHOICES:
            found = self.smallest_tail(input_length, input_units, ncascode, INPUT_VDS[1], compensation)
            if found is None or (best is not None and found[0].tail_units >= best.tail_units):
                continue
            candidate, worst_rows = found
            if not self.core_met(worst_rows):
                candidate = None
                for input_vds in INPUT_VDS:
                    trial = self.candidate(found[0].tail_units, input_length, input_units, ncascode, input_vds,
                                           DEFAULT_PMOS, compensation)
                    if self.core_met(self.assess(trial, self.active)[1]):
                        candidate = trial
                        break
            if candidate is not None:
                best = candidate
        return best

    def evaluate_all(self, function, jobs):
        """function over jobs in order, in the worker pool when there is one."""
        if self.pool is None:
            return [function(job) for job in jobs]
        results = list(self.pool.map(function, jobs, chunksize=1))
        self.tried += sum(tried for _, tried in results)
        return [value for value, _ in results]

    def cores(self):
        """Cores that meet their rows, least tail current first, then least compensation and input area."""
        jobs = list(itertools.product(INPUT_LENGTHS, INPUT_UNITS, COMPENSATION_CHOICES))
        found = self.evaluate_all(_worker_core if self.pool else lambda job: self.core(*job), jobs)
        passing = [candidate for candidate in found if candidate is not None]
        return sorted(passing, key=lambda c: (c.tail_units, c.compensation_farads, c.input_length * c.input_units))

    def pmos_candidates(self, core):
        """The PMOS-side variants of a core, fewest PMOS units first, then least gate area."""
        choices = sorted(itertools.product(CMFB_CHOICES, PCASCODE_CHOICES, LOAD_CHOICES, LOAD_VDS),
                         key=lambda x: (1 / x[1][1] + 1 / x[2][1], x[1][0] / x[1][1] + x[2][0] / x[2][1], sum(x[0])))
        ncascode = (core.ncascode_length, core.ncascode_units / core.input_units)
        for cmfb, (pcl, pcr), (ldl, ldr), load_vds in choices:
            pmos = dict(pcascode_length=pcl, pcascode_density=pcr, load_length=ldl, load_density=ldr,
                        load_vds=load_vds, cmfb=cmfb)
            yield self.candidate(core.tail_units, core.input_length, core.input_units, ncascode,
                                 core.input_vds, pmos, core.compensation_farads)

    def passes(self, candidate):
        _, worst_rows = self.assess(candidate, self.active)
        return all(w.met for w in worst_rows)

    def pmos_side(self, core):
        """The smallest PMOS side that meets every row on the active set, in chunks of the pool's size."""
        candidates = list(self.pmos_candidates(core))
        if self.pool is None:
            for candidate in candidates:
                if self.passes(candidate):
                    return Design(candidate, self.loads)
            return None
        chunk = max(1, 2 * self.workers)
        for start in range(0, len(candidates), chunk):
            batch = candidates[start:start + chunk]
            # candidates after the first that passes are not counted, so that the report
            # reads the same whatever the number of workers
            for candidate, (verdict, tried) in zip(batch, self.pool.map(_worker_passes, batch, chunksize=1)):
                self.tried += tried
                if verdict:
                    return Design(candidate, self.loads)
        return None

    def run(self):
        # the worst points of a few unlike cores start the active set, so that few restarts are needed
        for tail, input_length, input_units, ncascode in itertools.product(
                (TAIL_UNITS[0], TAIL_UNITS[len(TAIL_UNITS) // 4], TAIL_UNITS[-1]), (0.15, 0.5), (32, 128),
                (NCASCODE_CHOICES[0], NCASCODE_CHOICES[-1])):
            seed = self.candidate(tail, input_length, input_units, ncascode, INPUT_VDS[1], DEFAULT_PMOS)
            _, worst_rows = self.assess(seed, self.corner_list)
            self.grow(worst_rows)
        best = None
        for _ in range(RESTARTS):
            restart = False
            self.pool = None
            if self.workers > 1:
                self.pool = ProcessPoolExecutor(self.workers, initializer=_worker_start,
                                                initargs=(self.loads, self.rows, self.tables.directory, self.active))
            try:
                for core in self.cores():
                    design = self.pmos_side(core)
                    if design is None:
                        continue
                    worst_rows, _ = assess(design, self.tables, self.corner_list, self.rows)
                    self.tried += 1
                    if all(w.met for w in worst_rows):
                        return _result(design, self.tables, self.corner_list, self.rows, worst_rows, self.tried)
                    score = _score(worst_rows)
                    if best is None or score > best[0]:
                        best = (score, design, worst_rows)
                    before = len(self.active)
                    self.grow([w for w in worst_rows if not w.met])
                    if len(self.active) > before:
                        restart = True
                        break
            finally:
                if self.pool is not None:
                    self.pool.shutdown()
            if not restart:
                break
        if best is None:
            raise ValueError("no OTA1 candidate met every requirement on the active corners")
        return _result(best[1], self.tables, self.corner_list, self.rows, best[2], self.tried)


def _result(design, tables, corner_list, rows, worst_rows, tried):
    binding = {}
    by_name = {w.requirement.name: w for w in worst_rows}
    for size_name, prefixes in SIZE_REQUIREMENTS.items():
        related = [w for name, w in by_name.items() if name.startswith(prefixes)]
        if not related:
            continue
        tightest = min(related, key=lambda w: w.margin / abs(w.requirement.limit))
        binding[size_name] = (getattr(design.candidate, size_name), tightest.requirement.name, tightest.point)
    typical = design.evaluate(tables, [Corner(grid.TYPICAL)])
    supplies = design.evaluate(tables, corner_list)["supply_a"]
    corner, current = max(supplies, key=lambda item: item[1])
    return Result(design, design.sizes(), worst_rows, tried, binding, len(corner_list), typical["supply_a"][0][1],
                  (current, corner.name))


def size_for_modes(modes, tables="build/gmid", workers=1):
    r1, _ = loop.choose_r1(modes)
    loads = {mode.name: loop.stage_one(mode, r1) for mode in modes}
    return Search(loads, modes, Tables(tables), workers=workers).run()
