import argparse
import math
import os
import subprocess
import sys
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nisqal.cell import MOS_MODELS
from nisqal.grid import PROCESSES, TEMPERATURES
from nisqal.modes import kit_path

LENGTHS = (0.15, 0.25, 0.5, 1.0, 2.0)
WIDTHS = (4.0,)
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
MAKE_TARGET = "make gmid"
FORMAT = 1

# One finger is drawn with its contacted diffusion 0.29 um long on each side of the gate,
# the geometry the kit's schematic symbols assume, so the tables carry its junctions.
DIFFUSION = 0.29

NGSPICE_TIMEOUT = 900
POLARITY = {"nfet": 1.0, "pfet": -1.0}
TERMINALS = "gdsb"
DEVICE_FIELDS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "vgs", "vds",
                 *(f"c{row}{column}" for row in TERMINALS for column in TERMINALS),
                 "capbd", "capbs", "cgso", "cgdo", "cgbo")
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb", "cdd")
LOGARITHMIC = ("id", "gm", "gds", "gmb")
AXES = ("vgs", "vds", "vsb")


class SweepError(RuntimeError):
    pass


class TableError(RuntimeError):
    pass


def _count(start, stop, step):
    steps = (stop - start) / step
    if steps < 0 or abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{start} to {stop} is not a whole number of {step} steps")
    return int(round(steps)) + 1


@dataclass(frozen=True)
class Sweep:
    vgs_start: float = 0.0
    vgs_stop: float = 1.98
    vgs_step: float = 0.01
    vds_start: float = 0.02
    vds_stop: float = 1.98
    vds_step: float = 0.04
    vsb: tuple = VSB

    @property
    def vgs(self):
        return self.vgs_start + self.vgs_step * np.arange(_count(self.vgs_start, self.vgs_stop, self.vgs_step))

    @property
    def vds(self):
        return self.vds_start + self.vds_step * np.arange(_count(self.vds_start, self.vds_stop, self.vds_step))

    def as_array(self):
        return np.array([self.vgs_start, self.vgs_stop, self.vgs_step,
                         self.vds_start, self.vds_stop, self.vds_step, *self.vsb])


def table_name(kind, process, temp, l, w):
    return f"{kind}_{process}_{temp:g}C_l{l:g}_w{w:g}"


def table_path(kind, process, temp, l, w=WIDTHS[0], directory="build/gmid"):
    return Path(directory) / f"{table_name(kind, process, temp, l, w)}.npz"


def _check_corner(kind, process):
    if kind not in MOS_MODELS:
        raise ValueError(f"kind {kind!r} is not one of {sorted(MOS_MODELS)}")
    if process not in PROCESSES:
        raise ValueError(f"process {process!r} is not one of {PROCESSES}")


def _device(kind):
    return f"@m.xm1.m{MOS_MODELS[kind]}"


def _columns(kind):
    device = _device(kind)
    return ["v(g)", "v(d)", "v(b)", "i(vd)"] + [f"{device}[{name}]" for name in DEVICE_FIELDS]


def deck(kind, process, temp, l, w, sweep=Sweep()):
    _check_corner(kind, process)
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    sign = POLARITY[kind]
    area = w * DIFFUSION
    perimeter = 2 * (w + DIFFUSION)
    columns = " ".join(_columns(kind))
    lines = [
        f"* gm/ID sweep of one {MOS_MODELS[kind]} finger, {process} {temp:g} C, l={l:g} w={w:g}",
        f".lib {library} {process}",
        f".temp {temp:g}",
        f"XM1 d g s b {MOS_MODELS[kind]} w={w:g} l={l:g} m=1 "
        f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}",
        "vg g 0 dc 0",
        "vd d 0 dc 0",
        "vs s 0 dc 0",
        "vb b 0 dc 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {columns}",
    ]
    # one nested dc sweep per vsb
    for k, vsb in enumerate(sweep.vsb):
        lines += [
            f"alter vb dc = {-sign * vsb:.6g}",
            f"dc vg {sign * sweep.vgs_start:.6g} {sign * sweep.vgs_stop:.6g} {sign * sweep.vgs_step:.6g} "
            f"vd {sign * sweep.vds_start:.6g} {sign * sweep.vds_stop:.6g} {sign * sweep.vds_step:.6g}",
            f"wrdata vsb{k}.txt {columns}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(text, run_dir, name, timeout=NGSPICE_TIMEOUT):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)

    # no data left from an earlier run
    for old in run_dir.glob("vsb*.txt"):
        old.unlink()
    (run_dir / "deck.sp").write_text(text)
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = run_dir / "ngspice.log"
    try:
        with open(log, "w") as output:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, stdout=output,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    env=environment, timeout=timeout)
    except FileNotFoundError:
        raise SweepError(f"{name}: ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SweepError(f"{name}: ngspice ran longer than {timeout} s, see {log}") from None
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0:
        detail = errors[0] if errors else f"exit {result.returncode}"
        raise SweepError(f"{name}: ngspice failed ({detail}), see {log}")
    if errors:
        raise SweepError(f"{name}: ngspice reported {errors[0]!r}, see {log}")
    return log


def read_wrdata(path, columns, rows, name):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{name}: {path.name} was not written")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SweepError(f"{name}: {path.name} does not parse: {error}") from None
    # with wr_singlescale the sweep scale comes first and is not asked for
    if not header or len(header) != len(columns) + 1:
        raise SweepError(f"{name}: {path.name} has columns {header[1:]}, expected {columns}")
    missing = [column for column in columns if column not in header[1:]]
    if missing:
        raise SweepError(f"{name}: {path.name} lacks column {missing[0]}")
    if data.shape != (rows, len(header)):
        raise SweepError(f"{name}: {path.name} has {data.shape[0]} rows of {data.shape[1] if data.size else 0} "
                         f"values, expected {rows} of {len(header)}")
    if not np.isfinite(data).all():
        raise SweepError(f"{name}: {path.name} holds a value that is not a number")
    return {column: data[:, header.index(column)] for column in columns}


def _series_resistance(name, id, drop):
    # The kit's models put nrs and nrd as fixed resistors outside the intrinsic device,
    # so the drop over them divided by the current must be the same at every strong point.
    strong = id >= 0.25 * id.max()
    estimates = drop[strong] / id[strong]
    value = float(np.median(estimates))
    low, high = np.percentile(estimates, [5, 95])
    if value < 0 or high - low > 0.02 * abs(value) + 0.05:
        raise SweepError(f"{name}: series resistance is not constant ({low:.4g} to {high:.4g} ohm)")
    return value


def sweep_table(kind, process, temp, l, w, run_dir, sweep=Sweep(), keep_raw=False):
    name = table_name(kind, process, temp, l, w)
    run_ngspice(deck(kind, process, temp, l, w, sweep), run_dir, name)

    vgs = sweep.vgs
    vds = sweep.vds
    shape = (len(vds), len(vgs))
    sign = POLARITY[kind]
    device = _device(kind)
    columns = _columns(kind)

    # one plane per vsb
    planes = []
    for k, vsb in enumerate(sweep.vsb):
        data = read_wrdata(Path(run_dir) / f"vsb{k}.txt", columns, len(vgs) * len(vds), name)
        grid = {"v(g)": np.broadcast_to(sign * vgs, shape),
                "v(d)": np.broadcast_to(sign * vds[:, None], shape),
                "v(b)": np.full(shape, -sign * vsb)}
        for column, expected in grid.items():
            if not np.allclose(data[column].reshape(shape), expected, rtol=0, atol=1e-6):
                raise SweepError(f"{name}: vsb{k}.txt column {column} does not follow the sweep")
        planes.append({key: value.reshape(shape).T for key, value in data.items()})

    def stack(column):
        return np.stack([plane[column] for plane in planes], axis=-1)

    def model(field):
        return stack(f"{device}[{field}]")

    # The model's channel current leaves out the drain junction's leakage and ngspice's gmin,
    # which reach a few pA and would make the terminal current fall with vgs in weak inversion.
    id = model("id")
    source_current = -sign * stack("i(vd)")
    strong = id > 1e-6
    if not np.allclose(source_current[strong], id[strong], rtol=0.01, atol=0):
        raise SweepError(f"{name}: the device's drain current and its source's current disagree")

    # source and drain resistors
    grid_vgs = vgs[:, None, None]
    grid_vds = vds[None, :, None]
    rs = _series_resistance(name, id, grid_vgs - model("vgs"))
    rd = _series_resistance(name, id, grid_vds - model("vds")) - rs

    # intrinsic dQx/dVy, then overlaps and junctions
    gm, gds, gmb = model("gm"), model("gds"), model("gmbs")
    g, d, s, b = (TERMINALS.index(terminal) for terminal in "gdsb")
    capacitance = np.stack([np.stack([model(f"c{row}{column}") for column in TERMINALS], axis=-1)
                            for row in TERMINALS], axis=-2)
    for i, j, value in ((g, s, model("cgso")), (g, d, model("cgdo")), (g, b, model("cgbo")),
                        (b, d, model("capbd")), (b, s, model("capbs"))):
        capacitance[..., i, i] += value
        capacitance[..., j, j] += value
        capacitance[..., i, j] -= value
        capacitance[..., j, i] -= value
    conductance = np.zeros_like(capacitance)
    conductance[..., d, [g, d, s, b]] = np.stack([gm, gds, -(gm + gds + gmb), gmb], axis=-1)
    conductance[..., s, :] = -conductance[..., d, :]

    # Terminal matrices, to first order in frequency, of the intrinsic device seen through
    # the fixed source and drain resistors. Without them gm and cgg read up to 5 % high at
    # large currents, and a saturated pfet's small cgd is off by half.
    resistance = np.zeros((4, 4))
    resistance[d, d] = rd
    resistance[s, s] = rs
    identity = np.eye(4)
    left = np.linalg.inv(identity + conductance @ resistance)
    right = np.linalg.inv(identity + resistance @ conductance)
    terminal_g = left @ conductance
    terminal_c = left @ capacitance @ right
    table = {
        "id": id,
        "gm": terminal_g[..., d, g],
        "gds": terminal_g[..., d, d],
        "gmb": terminal_g[..., d, b],
        "vth": model("vth"),
        "vdsat": model("vdsat"),
        "cgg": terminal_c[..., g, g],
        "cgs": -terminal_c[..., g, s],
        "cgd": -terminal_c[..., g, d],
        "cdb": -terminal_c[..., d, b],
        "cdd": terminal_c[..., d, d],
    }
    _check_values(name, table)

    # raw data is kept only for a failed run
    if not keep_raw:
        for k in range(len(sweep.vsb)):
            (Path(run_dir) / f"vsb{k}.txt").unlink()
    meta = {"kind": kind, "process": process, "temp": float(temp), "l": float(l), "w": float(w),
            "rs": rs, "rd": rd, "diffusion": DIFFUSION, "format": FORMAT}
    return table, meta


def _check_values(name, table):
    for quantity in LOGARITHMIC:
        if not (table[quantity] > 0).all():
            raise SweepError(f"{name}: {quantity} is not positive everywhere")
    if not (np.diff(np.log(table["id"]), axis=0) > 0).all():
        raise SweepError(f"{name}: id does not rise with vgs everywhere")


def save(path, table, meta, sweep):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as handle:
        np.savez_compressed(handle, vgs=sweep.vgs, vds=sweep.vds, vsb=np.array(sweep.vsb, dtype=float),
                            sweep=sweep.as_array(),
                            kind=meta["kind"], process=meta["process"],
                            **{key: np.array(value) for key, value in meta.items() if key not in ("kind", "process")},
                            **table)
    os.replace(partial, path)
    return path


def _up_to_date(path, sweep):
    if not path.is_file() or path.stat().st_mtime <= Path(__file__).stat().st_mtime:
        return False
    try:
        with np.load(path) as archive:
            return np.array_equal(archive["sweep"], sweep.as_array())
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile):
        return False


def build_one(kind, process, temp, l, w, out_dir="build/gmid", sweep=Sweep(), keep_raw=False):
    name = table_name(kind, process, temp, l, w)
    table, meta = sweep_table(kind, process, temp, l, w, Path(out_dir) / "runs" / name, sweep, keep_raw)
    return save(table_path(kind, process, temp, l, w, out_dir), table, meta, sweep)


def build(out_dir="build/gmid", workers=4, kinds=("nfet", "pfet"), processes=PROCESSES,
          temps=TEMPERATURES, lengths=LENGTHS, widths=WIDTHS, sweep=Sweep(), force=False,
          keep_raw=False, progress=None):
    jobs = [(kind, process, temp, l, w) for kind in kinds for process in processes
            for temp in temps for l in lengths for w in widths]
    for kind, process, *_ in jobs:
        _check_corner(kind, process)

    # skip up-to-date tables
    paths = [table_path(*job, directory=out_dir) for job in jobs]
    pending = [(job, path) for job, path in zip(jobs, paths) if force or not _up_to_date(path, sweep)]

    def work(job):
        start = time.monotonic()
        path = build_one(*job, out_dir=out_dir, sweep=sweep, keep_raw=keep_raw)
        if progress:
            progress(f"built {path.name} in {time.monotonic() - start:.1f} s")
        return path

    # one thread per ngspice run
    failures = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(work, job) for job, _ in pending]
        for future in futures:
            try:
                future.result()
            except SweepError as error:
                failures.append(str(error))
    if failures:
        raise SweepError(f"{len(failures)} of {len(pending)} sweeps failed:\n" + "\n".join(failures))
    return paths


@dataclass
class Operating:
    vgs: np.ndarray
    vds: np.ndarray
    vsb: np.ndarray
    id: np.ndarray
    gm: np.ndarray
    gds: np.ndarray
    gmb: np.ndarray
    vth: np.ndarray
    vdsat: np.ndarray
    cgg: np.ndarray
    cgs: np.ndarray
    cgd: np.ndarray
    cdb: np.ndarray
    cdd: np.ndarray
    ft: np.ndarray

    @property
    def gm_id(self):
        return self.gm / self.id


class Table:
    """Quantities of one finger of width w, all as source-referred magnitudes for either kind.

    id is the channel current, which is the drain terminal current less a few pA of
    junction leakage and ngspice's gmin. gm, gds, gmb and the capacitances are taken at the
    terminals, through the kit's source and drain resistors, and the capacitances include
    the overlaps and the junctions of ad = as = w*0.29 um2, pd = ps = 2*(w + 0.29) um.
    cgs and cgd are -dQg/dVs and -dQg/dVd, and a saturated short pfet's cgd is slightly
    negative, as the model gives it. cdb is -dQd/dVb, the drain junction with the intrinsic
    drain-bulk part. cdd is dQd/dVd, the whole capacitance of the drain node with the
    other terminals held, which is what loads a drain.
    """

    def __init__(self, path, axes, values, meta):
        self.path = Path(path)
        self.axes = axes
        self.values = values
        self.meta = meta
        self.kind = meta["kind"]
        self.process = meta["process"]
        self.temp = meta["temp"]
        self.l = meta["l"]
        self.w = meta["w"]
        self._log = {quantity: np.log(values[quantity]) for quantity in LOGARITHMIC}
        # every quantity stacked on a last axis, logarithmic ones as logs, so that one
        # trilinear gather serves them all
        self._stack = np.stack([self._log[q] if q in LOGARITHMIC else values[q] for q in QUANTITIES], axis=-1)

    def _range_check(self, **coordinates):
        for axis, x in coordinates.items():
            grid = self.axes[axis]
            outside = (x < grid[0] - 1e-9) | (x > grid[-1] + 1e-9) | ~np.isfinite(x)
            if outside.any():
                value = x[outside].flat[0]
                raise TableError(f"{self.path.name}: {axis} = {value:g} V is outside the table "
                                 f"({grid[0]:g} to {grid[-1]:g} V)")

    def _cells(self, axis, x):
        grid = self.axes[axis]
        index = np.clip(np.searchsorted(grid, x, side="right") - 1, 0, len(grid) - 2)
        fraction = (x - grid[index]) / (grid[index + 1] - grid[index])
        return index, fraction

    def _interpolate(self, array, cells):
        (i, ti), (j, tj), (k, tk) = cells
        total = 0.0
        for di, wi in ((0, 1 - ti), (1, ti)):
            for dj, wj in ((0, 1 - tj), (1, tj)):
                for dk, wk in ((0, 1 - tk), (1, tk)):
                    total = total + wi * wj * wk * array[i + di, j + dj, k + dk]
        return total

    def at(self, vgs, vds, vsb):
        coordinates = [np.asarray(value, dtype=float) for value in np.broadcast_arrays(vgs, vds, vsb)]
        self._range_check(**dict(zip(AXES, coordinates)))
        cells = [self._cells(axis, x) for axis, x in zip(AXES, coordinates)]
        (i, ti), (j, tj), (k, tk) = [(index[..., None], fraction[..., None]) for index, fraction in cells]
        stacked = self._interpolate(self._stack, ((i[..., 0], ti), (j[..., 0], tj), (k[..., 0], tk)))
        result = {}
        for n, quantity in enumerate(QUANTITIES):
            value = stacked[..., n]
            result[quantity] = np.exp(value) if quantity in LOGARITHMIC else value
        result["ft"] = result["gm"] / (2 * math.pi * result["cgg"])
        shaped = {key: value[()] for key, value in result.items()}
        return Operating(vgs=coordinates[0][()], vds=coordinates[1][()], vsb=coordinates[2][()], **shaped)

    def from_current(self, id, vds, vsb):
        id, vds, vsb = [np.asarray(value, dtype=float) for value in np.broadcast_arrays(id, vds, vsb)]
        if not (id > 0).all():
            raise TableError(f"{self.path.name}: drain current must be positive, got {id[~(id > 0)].flat[0]:g} A")
        self._range_check(vds=vds, vsb=vsb)

        # log(id) along vgs at each query's vds and vsb
        (j, tj), (k, tk) = self._cells("vds", vds), self._cells("vsb", vsb)
        log = self._log["id"]

        # Trilinear interpolation keeps log(id) linear in vgs between grid points, so this
        # inverse is exact for at().
        def plane(dj, dk):
            return np.moveaxis(log[:, j + dj, k + dk], 0, -1)

        column = ((1 - tj) * (1 - tk))[..., None] * plane(0, 0) + ((1 - tj) * tk)[..., None] * plane(0, 1) \
            + (tj * (1 - tk))[..., None] * plane(1, 0) + (tj * tk)[..., None] * plane(1, 1)

        # bracket each current on the vgs grid
        target = np.log(id)
        low, high = column[..., 0], column[..., -1]
        outside = (target < low) | (target > high)
        if outside.any():
            n = np.flatnonzero(outside)[0]
            raise TableError(f"{self.path.name}: {id.flat[n]:.4g} A is outside the table at vds = {vds.flat[n]:g} V, "
                             f"vsb = {vsb.flat[n]:g} V ({math.exp(low.flat[n]):.4g} to {math.exp(high.flat[n]):.4g} A)")
        index = np.clip((column <= target[..., None]).sum(axis=-1) - 1, 0, column.shape[-1] - 2)
        below = np.take_along_axis(column, index[..., None], axis=-1)[..., 0]
        above = np.take_along_axis(column, index[..., None] + 1, axis=-1)[..., 0]
        grid = self.axes["vgs"]
        vgs = grid[index] + (target - below) / (above - below) * (grid[index + 1] - grid[index])
        return self.at(vgs, vds, vsb)


def load(kind, process, temp, l, w=WIDTHS[0], directory="build/gmid"):
    _check_corner(kind, process)
    path = table_path(kind, process, temp, l, w, directory)
    if not path.is_file():
        raise TableError(f"{path} is missing; build the gm/ID tables with `{MAKE_TARGET}` "
                         f"(python -m nisqal.gmid build)")
    try:
        with np.load(path, allow_pickle=False) as archive:
            contents = {key: archive[key] for key in archive.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path} is not a readable table ({error}); rebuild it with `{MAKE_TARGET}`") from None

    # metadata
    needed = AXES + QUANTITIES + ("kind", "process", "temp", "l", "w", "rs", "rd", "format")
    missing = [key for key in needed if key not in contents]
    if missing:
        raise TableError(f"{path} lacks {missing[0]}; rebuild it with `{MAKE_TARGET}`")
    if int(contents["format"]) != FORMAT:
        raise TableError(f"{path} has format {int(contents['format'])}, expected {FORMAT}; "
                         f"rebuild it with `{MAKE_TARGET}`")
    meta = {"kind": str(contents["kind"]), "process": str(contents["process"]),
            **{key: float(contents[key]) for key in ("temp", "l", "w", "rs", "rd")}}
    asked = {"kind": kind, "process": process, "temp": float(temp), "l": float(l), "w": float(w)}
    for key, value in asked.items():
        if meta[key] != value:
            raise TableError(f"{path} holds {key} = {meta[key]}, expected {value}")

    # axes and arrays
    axes = {axis: contents[axis].astype(float) for axis in AXES}
    for axis, grid in axes.items():
        if grid.ndim != 1 or len(grid) < 2 or not (np.diff(grid) > 0).all():
            raise TableError(f"{path}: axis {axis} is not a rising list of at least two voltages")
    shape = tuple(len(axes[axis]) for axis in AXES)
    values = {}
    for quantity in QUANTITIES:
        array = contents[quantity].astype(float)
        if array.shape != shape:
            raise TableError(f"{path}: {quantity} has shape {array.shape}, expected {shape}")
        if not np.isfinite(array).all():
            raise TableError(f"{path}: {quantity} holds a value that is not a number")
        values[quantity] = array
    for quantity in LOGARITHMIC:
        if not (values[quantity] > 0).all():
            raise TableError(f"{path}: {quantity} is not positive everywhere")
    if not (np.diff(values["id"], axis=0) > 0).all():
        raise TableError(f"{path}: id does not rise with vgs everywhere")
    return Table(path, axes, values, meta)


def show(table, vds=0.9, vsb=0.0, step=0.1):
    lines = [f"{table.kind} {table.process} {table.temp:g} C, l = {table.l:g} um, w = {table.w:g} um, "
             f"vds = {vds:g} V, vsb = {vsb:g} V",
             f"{'vgs V':>7} {'id A':>10} {'gm/id 1/V':>10} {'gm S':>10} {'gds S':>10} {'gm/gds':>8} "
             f"{'vth V':>7} {'vdsat V':>8} {'cgg F':>10} {'cgd F':>10} {'cdd F':>10} {'ft Hz':>10}"]
    grid = table.axes["vgs"]
    for vgs in np.arange(math.ceil(grid[0] / step) * step, grid[-1] + 1e-9, step):
        point = table.at(vgs, vds, vsb)
        lines.append(f"{vgs:7.2f} {point.id:10.3e} {point.gm_id:10.2f} {point.gm:10.3e} {point.gds:10.3e} "
                     f"{point.gm / point.gds:8.1f} {point.vth:7.3f} {point.vdsat:8.3f} {point.cgg:10.3e} "
                     f"{point.cgd:10.3e} {point.cdd:10.3e} {point.ft:10.3e}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m nisqal.gmid")
    commands = parser.add_subparsers(dest="command", required=True)
    builder = commands.add_parser("build", help="sweep every missing or stale table")
    builder.add_argument("--workers", type=int, default=4)
    builder.add_argument("--out", default="build/gmid")
    builder.add_argument("--force", action="store_true")
    builder.add_argument("--keep-raw", action="store_true")
    viewer = commands.add_parser("show", help="print one table at a fixed vds and vsb")
    viewer.add_argument("kind", choices=sorted(MOS_MODELS))
    viewer.add_argument("process", choices=PROCESSES)
    viewer.add_argument("temp", type=float)
    viewer.add_argument("l", type=float)
    viewer.add_argument("--w", type=float, default=WIDTHS[0])
    viewer.add_argument("--vds", type=float, default=0.9)
    viewer.add_argument("--vsb", type=float, default=0.0)
    viewer.add_argument("--directory", default="build/gmid")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "build":
            start = time.monotonic()
            paths = build(arguments.out, workers=arguments.workers, force=arguments.force,
                          keep_raw=arguments.keep_raw, progress=lambda line: print(line, flush=True))
            print(f"{len(paths)} tables up to date in {arguments.out} after {time.monotonic() - start:.0f} s")
        else:
            table = load(arguments.kind, arguments.process, arguments.temp, arguments.l, arguments.w,
                         arguments.directory)
            print(show(table, arguments.vds, arguments.vsb))
    except (SweepError, TableError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
