from dataclasses import dataclass, field

MOS_MODELS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
RES_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


@dataclass(frozen=True)
class Mos:
    """A transistor drawn as `units` equal single-finger devices of width w in parallel."""

    name: str
    kind: str
    w: float
    l: float
    units: int
    d: str
    g: str
    s: str
    b: str
    role: str = ""

    def __post_init__(self):
        if self.kind not in MOS_MODELS:
            raise ValueError(f"{self.name}: kind {self.kind!r} is not nfet or pfet")
        if self.units < 1 or self.w <= 0 or self.l <= 0:
            raise ValueError(f"{self.name}: w, l and units must be positive")

    @property
    def model(self):
        return MOS_MODELS[self.kind]

    @property
    def total_width(self):
        return self.w * self.units

    @property
    def terminals(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclass(frozen=True)
class Resistor:
    """A res_xhigh_po body of width w and length l, or `units` such bodies in series."""

    name: str
    w: float
    l: float
    p: str
    n: str
    b: str
    units: int = 1
    role: str = ""

    def __post_init__(self):
        if self.w not in RES_WIDTHS:
            raise ValueError(f"{self.name}: width {self.w} is not one of the kit's {RES_WIDTHS}")
        if self.units < 1 or self.l <= 0:
            raise ValueError(f"{self.name}: l and units must be positive")

    @property
    def model(self):
        return f"sky130_fd_pr__res_xhigh_po_{str(self.w).replace('.', 'p')}"

    @property
    def terminals(self):
        return {"p": self.p, "n": self.n, "b": self.b}


@dataclass(frozen=True)
class Capacitor:
    """A MIM capacitor of w by l um; top is the capm plate (model pin c0), bottom is metal3 (c1)."""

    name: str
    w: float
    l: float
    top: str
    bottom: str
    role: str = ""

    def __post_init__(self):
        if self.w < 2.0 or self.l < 2.0:
            raise ValueError(f"{self.name}: a MIM capacitor side is at least 2 um")

    @property
    def model(self):
        return "sky130_fd_pr__cap_mim_m3_1"

    @property
    def units(self):
        return 1

    @property
    def terminals(self):
        return {"top": self.top, "bottom": self.bottom}


@dataclass
class Cell:
    name: str
    ports: list
    devices: list
    matched: list = field(default_factory=list)
    report: dict = field(default_factory=dict)
    arrays: list = field(default_factory=list)
    order: dict = field(default_factory=dict)
    aggressors: set = field(default_factory=set)
    victims: set = field(default_factory=set)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    def nets(self):
        names = set(self.ports)
        for device in self.devices:
            names.update(device.terminals.values())
        return names

    def mosfets(self):
        return [device for device in self.devices if isinstance(device, Mos)]

    def resistors(self):
        return [device for device in self.devices if isinstance(device, Resistor)]

    def capacitors(self):
        return [device for device in self.devices if isinstance(device, Capacitor)]

    def check(self):
        seen = set()
        for device in self.devices:
            if device.name in seen:
                raise ValueError(f"{self.name}: device {device.name} appears twice")
            seen.add(device.name)
        for group in self.matched:
            first = self.device(group[0])
            for name in group[1:]:
                other = self.device(name)
                if (other.model, other.w, other.l, other.units) != (first.model, first.w, first.l, first.units):
                    raise ValueError(f"{self.name}: matched devices {group[0]} and {name} differ in size")
        connected = set()
        for device in self.devices:
            connected.update(device.terminals.values())
        for port in self.ports:
            if port not in connected:
                raise ValueError(f"{self.name}: port {port} reaches no device")
