from types import SimpleNamespace

import numpy as np

THERMAL = 1.380649e-23 / 1.602176634e-19
SHIFT = {"tt": 0.0, "ss": 0.06, "ff": -0.06, "sf": 0.03, "fs": -0.03}
MOBILITY = {"tt": 1.0, "ss": 0.85, "ff": 1.15, "sf": 0.95, "fs": 1.05}


class FakeTable:
    """A smooth EKV-like device, so sizing logic can be tested without ngspice tables."""

    def __init__(self, kind, process, temp, l, w=2.0):
        self.kind, self.l, self.w = kind, l, w
        kelvin = temp + 273.15
        self.phi = THERMAL * kelvin
        self.n = 1.3
        base = 0.45 if kind == "nfet" else 0.6
        self.vth0 = base + SHIFT[process] - 1e-3 * (temp - 27)
        mobility = (270e-6 if kind == "nfet" else 60e-6) * MOBILITY[process] * (kelvin / 300) ** -1.5
        self.beta = mobility * w / l
        self.lam = 0.08 / l
        self.cox = 8.5e-15 * w * l

    def _id(self, vgs, vds, vsb):
        vth = self.vth0 + 0.15 * vsb
        x = (vgs - vth) / (2 * self.n * self.phi)
        spec = 2 * self.n * self.beta * self.phi ** 2
        return spec * np.log1p(np.exp(x)) ** 2 * (1 - np.exp(-vds / self.phi)) * (1 + self.lam * vds)

    def at(self, vgs, vds, vsb):
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (vgs, vds, vsb)))
        h = 1e-4
        current = self._id(vgs, vds, vsb)
        spec = 2 * self.n * self.beta * self.phi ** 2
        inversion = current / spec
        return SimpleNamespace(
            vgs=vgs, vds=vds, vsb=vsb, id=current,
            gm=(self._id(vgs + h, vds, vsb) - self._id(vgs - h, vds, vsb)) / (2 * h),
            gds=(self._id(vgs, vds + h, vsb) - self._id(vgs, vds - h, vsb)) / (2 * h),
            gmb=(self._id(vgs, vds, vsb - h) - self._id(vgs, vds, vsb + h)) / (2 * h),
            vth=self.vth0 + 0.15 * vsb,
            vdsat=2 * self.phi * np.sqrt(inversion + 0.25) + 3 * self.phi,
            cgg=np.full(vgs.shape, self.cox), cgs=np.full(vgs.shape, 0.6 * self.cox),
            cgd=np.full(vgs.shape, 0.1 * self.cox), cdb=np.full(vgs.shape, 1e-15 * self.w),
            cdd=np.full(vgs.shape, 1e-15 * self.w + 0.1 * self.cox),
        )

    def from_current(self, id, vds, vsb):
        id, vds, vsb = np.broadcast_arrays(*(np.asarray(v, dtype=float) for v in (id, vds, vsb)))
        low = np.zeros(id.shape)
        high = np.full(id.shape, 3.0)
        for _ in range(60):
            middle = (low + high) / 2
            above = self._id(middle, vds, vsb) > id
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return self.at((low + high) / 2, vds, vsb)


class FakeTables:
    def __init__(self):
        self.cache = {}

    def get(self, kind, process, temp, l):
        key = (kind, process, temp, l)
        if key not in self.cache:
            self.cache[key] = FakeTable(kind, process, temp, l)
        return self.cache[key]
