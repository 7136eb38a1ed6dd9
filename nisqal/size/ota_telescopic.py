from dataclasses import dataclass, field

from nisqal.cell import Cell, Mos, Resistor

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
    ncascode_resistor: float
    pcascode_resistor: float
    sense_resistor: float
    resistor_width: float = 0.35
    notes: dict = field(default_factory=dict, compare=False)


def cell(sizes, name="ota1"):
    def mos(device_name, kind, size, d, g, s, b, role):
        return Mos(device_name, kind, size.w, size.l, size.units, d, g, s, b, role)

    def res(device_name, length, p, n, role):
        return Resistor(device_name, sizes.resistor_width, length, p, n, "vss", role=role)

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
        mos("cm_load", "pfet", z.cmfb_load, "vcmfb", "vcmfb", "vdd", "vdd", "cmfb"),
        mos("cm_tail", "nfet", z.cmfb_tail, "cm_tail", "ibias", "vss", "vss", "cmfb"),
        res("r_nc", z.ncascode_resistor, "nc_src", "tail", "bias"),
        res("r_pc", z.pcascode_resistor, "vdd", "pc_src", "bias"),
        res("r_sense_p", z.sense_resistor, "outp", "cm", "cmfb"),
        res("r_sense_n", z.sense_resistor, "outn", "cm", "cmfb"),
    ]
    result = Cell(
        name=name,
        ports=list(PORTS),
        devices=devices,
        matched=[("in_p", "in_n"), ("cn_n", "cn_p"), ("cp_n", "cp_p"), ("ld_n", "ld_p"),
                 ("cm_sense", "cm_ref"), ("r_sense_p", "r_sense_n")],
        report=dict(sizes.notes),
    )
    result.check()
    return result


def provisional():
    """Hand sizes that start the layout before the tables exist; the sizer replaces them."""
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
        cmfb_tail=Device(2.0, 1.0, 2),
        ncascode_resistor=20.0,
        pcascode_resistor=20.0,
        sense_resistor=80.0,
    )
