import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from nisqal import gmid
from nisqal.modes import kit_path

CASES = Path(__file__).parent / "cases"
POINTS = (("nfet", 0.853, 0.87, 0.3), ("nfet", 1.234, 1.13, 0.1),
          ("pfet", 0.913, 0.77, 0.3), ("pfet", 1.317, 1.05, 0.1))
OMEGA = 2 * math.pi * 1e6
WIDTH = gmid.WIDTHS[0]


def reference_deck():
    # Terminal voltages are written out here, not taken from gmid's deck, so that a sign
    # or geometry slip in the sweep shows up as a difference.
    library = kit_path("sky130") / "libs.tech" / "combined" / "sky130.lib.spice"
    devices, nudges, drains, gates, drain_ac, gate_ac = [], [], [], [], [], []
    for k, (kind, vgs, vds, vsb) in enumerate(POINTS):
        sign = 1 if kind == "nfet" else -1
        area, perimeter = WIDTH * gmid.DIFFUSION, 2 * (WIDTH + gmid.DIFFUSION)
        devices += [f"XM{k} d{k} g{k} 0 b{k} sky130_fd_pr__{kind}_01v8 w={WIDTH:g} l=0.15 m=1 "
                    f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
                    f"vd{k} d{k} 0 dc {sign * vds} ac 0",
                    f"vg{k} g{k} 0 dc {sign * vgs} ac 0",
                    f"vb{k} b{k} 0 dc {-sign * vsb} ac 0"]
        nudges.append([f"alter vg{k} dc = {sign * (vgs + step):.4f}" for step in (0.001, -0.001, 0.0)])
        drains.append(f"i(vd{k})")
        gates.append(f"imag(i(vg{k}))")
        drain_ac.append(f"imag(i(vd{k}))")
        gate_ac.append((f"alter vg{k} ac = 1", f"alter vg{k} ac = 0", f"alter vd{k} ac = 1",
                        f"alter vd{k} ac = 0", f"alter vb{k} ac = 1"))
    control = ["set numdgt=10", "op", f"print {' '.join(drains)}"]
    for n in range(2):
        control += [nudge[n] for nudge in nudges] + ["op", f"print {' '.join(drains)}"]
    control += [nudge[2] for nudge in nudges] + [ac[0] for ac in gate_ac]
    control += ["ac lin 1 1e6 1e6", f"print {' '.join(gates)}"]
    control += [ac[1] for ac in gate_ac] + [ac[2] for ac in gate_ac]
    control += ["ac lin 1 1e6 1e6", f"print {' '.join(gates + drain_ac)}"]
    control += [ac[3] for ac in gate_ac] + [ac[4] for ac in gate_ac]
    control += ["ac lin 1 1e6 1e6", f"print {' '.join(drain_ac)}"]
    lines = ["* direct operating points of single fingers", f".lib {library} tt", ".temp 27", *devices,
             ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def reference(folder):
    folder.mkdir(parents=True)
    (folder / "reference.sp").write_text(reference_deck())
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "reference.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    values = [float(match.group(1)) for match in re.finditer(r"^\S+ = (\S+)$", result.stdout, re.MULTILINE)]
    n = len(POINTS)
    assert len(values) == 7 * n, result.stdout
    drain, up, down, gate, miller, drain_self, bulk = (values[i * n:(i + 1) * n] for i in range(7))
    found = []
    for k, (kind, *_) in enumerate(POINTS):
        sign = 1 if kind == "nfet" else -1
        found.append({"id": -sign * drain[k], "gm": -sign * (up[k] - down[k]) / 0.002,
                      "cgg": -gate[k] / OMEGA, "cgd": miller[k] / OMEGA,
                      "cdd": -drain_self[k] / OMEGA, "cdb": bulk[k] / OMEGA})
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    directory = tmp_path_factory.mktemp("gmid")
    with ThreadPoolExecutor(max_workers=1) as pool:
        direct = pool.submit(reference, directory / "reference")
        paths = gmid.build(directory, workers=2, processes=("tt",), temps=(27.0,), lengths=(0.15,))
        return directory, paths, direct.result()


@pytest.fixture(scope="module")
def nfet(built):
    return gmid.load("nfet", "tt", 27, 0.15, directory=built[0])


@pytest.fixture(scope="module")
def pfet(built):
    return gmid.load("pfet", "tt", 27, 0.15, directory=built[0])


@pytest.mark.parametrize("point", range(len(POINTS)))
def test_look_up_matches_direct_operating_point(built, point):
    kind, vgs, vds, vsb = POINTS[point]
    table = gmid.load(kind, "tt", 27, 0.15, directory=built[0])
    direct = built[2][point]

    forward = table.at(vgs, vds, vsb)
    assert forward.id == pytest.approx(direct["id"], rel=0.02, abs=0)
    assert forward.gm == pytest.approx(direct["gm"], rel=0.02, abs=0)
    assert forward.cgg == pytest.approx(direct["cgg"], rel=0.02, abs=0)
    assert forward.cdb == pytest.approx(direct["cdb"], rel=0.02, abs=0)
    assert forward.cdd == pytest.approx(direct["cdd"], rel=0.02, abs=0)
    assert forward.cgd == pytest.approx(direct["cgd"], rel=0.02, abs=0)
    assert forward.ft == pytest.approx(forward.gm / (2 * math.pi * forward.cgg), abs=0)

    inverse = table.from_current(direct["id"], vds, vsb)
    assert abs(inverse.vgs - vgs) < 0.005
    assert inverse.gm == pytest.approx(direct["gm"], rel=0.02, abs=0)


def test_current_beyond_table_fails(nfet):
    top = nfet.at(1.98, 0.9, 0.2).id
    bottom = nfet.at(0.0, 0.9, 0.2).id
    assert nfet.from_current(top * 0.999, 0.9, 0.2).vgs < 1.98
    assert nfet.from_current(bottom * 1.001, 0.9, 0.2).vgs > 0.0
    with pytest.raises(gmid.TableError, match="outside the table"):
        nfet.from_current(top * 1.001, 0.9, 0.2)
    with pytest.raises(gmid.TableError, match="outside the table"):
        nfet.from_current(bottom * 0.999, 0.9, 0.2)
    with pytest.raises(gmid.TableError, match="outside the table"):
        nfet.from_current([1e-6, top * 1.001], 0.9, 0.2)
    with pytest.raises(gmid.TableError, match="positive"):
        nfet.from_current(-1e-6, 0.9, 0.2)


def test_bias_beyond_table_fails(nfet):
    nfet.at(0.5, 1.98, 0.8)
    for vgs, vds, vsb in ((1.99, 0.9, 0.0), (0.5, 0.01, 0.0), (0.5, 1.99, 0.0), (0.5, 0.9, 0.81), (0.5, 0.9, -0.01)):
        with pytest.raises(gmid.TableError, match="outside the table"):
            nfet.at(vgs, vds, vsb)
    with pytest.raises(gmid.TableError, match="vsb"):
        nfet.from_current(1e-5, 0.9, 0.9)


def test_vectorised_look_up_matches_single_points(nfet):
    currents = np.array([[1e-7, 3e-6], [4e-5, 2e-4]])
    vds = np.array([[0.3, 0.9], [1.2, 1.7]])
    many = nfet.from_current(currents, vds, 0.5)
    assert many.vgs.shape == (2, 2)
    for index in np.ndindex(currents.shape):
        one = nfet.from_current(currents[index], vds[index], 0.5)
        assert many.vgs[index] == pytest.approx(one.vgs, rel=1e-12, abs=0)
        assert many.gm[index] == pytest.approx(one.gm, rel=1e-12, abs=0)
    assert many.id == pytest.approx(currents, rel=1e-9, abs=0)
    assert nfet.at(many.vgs, vds, 0.5).id == pytest.approx(currents, rel=1e-9, abs=0)


def test_gm_id_falls_as_current_density_rises(nfet, pfet):
    currents = np.logspace(-6.5, -3.5, 13) * WIDTH / 2
    gm_id = nfet.from_current(currents, 0.9, 0.0).gm_id
    assert (np.diff(gm_id) < 0).all()
    assert gm_id[0] > 15 and gm_id[-1] < 5

    for current in np.array((5e-6, 2e-5, 1e-4)) * WIDTH / 2:
        n = nfet.from_current(current, 0.9, 0.0)
        p = pfet.from_current(current, 0.9, 0.0)
        assert n.gm > p.gm
        assert n.vgs < p.vgs


def test_missing_table_names_make_target(tmp_path):
    with pytest.raises(gmid.TableError, match="make gmid"):
        gmid.load("nfet", "tt", 27, 0.15, directory=tmp_path)


def test_garbled_table_fails(tmp_path):
    shutil.copy(CASES / "gmid_garbled.npz", gmid.table_path("nfet", "tt", 27, 0.15, directory=tmp_path))
    with pytest.raises(gmid.TableError, match="not a readable table"):
        gmid.load("nfet", "tt", 27, 0.15, directory=tmp_path)


def test_table_with_bad_contents_fails(built, tmp_path):
    source = gmid.table_path("nfet", "tt", 27, 0.15, directory=built[0])
    with np.load(source) as archive:
        contents = {key: archive[key] for key in archive.files}
    target = gmid.table_path("nfet", "tt", 27, 0.15, directory=tmp_path)

    def write(**changes):
        values = dict(contents, **changes)
        values = {key: value for key, value in values.items() if value is not None}
        with open(target, "wb") as handle:
            np.savez_compressed(handle, **values)

    gm = contents["gm"].copy()
    gm[40, 10, 2] = np.nan
    write(gm=gm)
    with pytest.raises(gmid.TableError, match="gm holds a value that is not a number"):
        gmid.load("nfet", "tt", 27, 0.15, directory=tmp_path)

    write(cdb=None)
    with pytest.raises(gmid.TableError, match="lacks cdb"):
        gmid.load("nfet", "tt", 27, 0.15, directory=tmp_path)

    write(gds=-contents["gds"])
    with pytest.raises(gmid.TableError, match="gds is not positive"):
        gmid.load("nfet", "tt", 27, 0.15, directory=tmp_path)

    write(cgg=contents["cgg"][:, :-1, :])
    with pytest.raises(gmid.TableError, match="shape"):
        gmid.load("nfet", "tt", 27, 0.15, directory=tmp_path)

    shutil.copy(source, gmid.table_path("pfet", "tt", 27, 0.15, directory=tmp_path))
    with pytest.raises(gmid.TableError, match="kind = nfet"):
        gmid.load("pfet", "tt", 27, 0.15, directory=tmp_path)


def test_built_table_is_kept_until_stale(built):
    directory, paths, _ = built
    path = paths[0]
    assert gmid._up_to_date(path, gmid.Sweep())
    assert not gmid._up_to_date(path, gmid.Sweep(vgs_step=0.02))

    stamp = path.stat().st_mtime
    assert gmid.build(directory, workers=1, processes=("tt",), temps=(27.0,), lengths=(0.15,)) == paths
    assert path.stat().st_mtime == stamp

    source = Path(gmid.__file__).stat().st_mtime
    os.utime(path, (source - 10, source - 10))
    try:
        assert not gmid._up_to_date(path, gmid.Sweep())
    finally:
        os.utime(path, (stamp, stamp))


def test_parser_reads_a_whole_sweep():
    data = gmid.read_wrdata(CASES / "gmid_nfet_sweep.txt", gmid._columns("nfet"), 6, "case")
    assert data["v(d)"].tolist() == [0.5, 0.5, 0.5, 0.54, 0.54, 0.54]
    assert (data["i(vd)"] < 0).all()


@pytest.mark.parametrize("case, message", [
    ("gmid_nfet_sweep_truncated.txt", "does not parse"),
    ("gmid_nfet_sweep_short.txt", "has 4 rows"),
    ("gmid_nfet_sweep_nan.txt", "not a number"),
    ("gmid_nfet_sweep_no_vth.txt", "columns"),
    ("gmid_nfet_sweep_absent.txt", "was not written"),
])
def test_parser_rejects_garbled_output(case, message):
    with pytest.raises(gmid.SweepError, match=f"case-run: .*{message}"):
        gmid.read_wrdata(CASES / case, gmid._columns("nfet"), 6, "case-run")


def test_parser_rejects_output_off_the_sweep():
    with pytest.raises(gmid.SweepError, match="has 6 rows"):
        gmid.read_wrdata(CASES / "gmid_nfet_sweep.txt", gmid._columns("nfet"), 7, "case-run")
    with pytest.raises(gmid.SweepError, match="lacks column"):
        gmid.read_wrdata(CASES / "gmid_nfet_sweep.txt", gmid._columns("pfet"), 6, "case-run")


def test_failed_ngspice_run_names_the_run(tmp_path):
    deck = "* wrong kit\n.include /nonexistent/nokit/models.spice\nr1 a 0 1\n.end\n"
    with pytest.raises(gmid.SweepError, match="nokit-run: ngspice failed"):
        gmid.run_ngspice(deck, tmp_path / "run", "nokit-run")


def test_unknown_corner_is_refused():
    with pytest.raises(ValueError, match="process"):
        gmid.deck("nfet", "nokit", 27, 0.15, 2.0)
    with pytest.raises(ValueError, match="kind"):
        gmid.load("nmos", "tt", 27, 0.15)


def test_show_prints_a_table_and_names_a_missing_one(built, tmp_path, capsys):
    assert gmid.main(["show", "nfet", "tt", "27", "0.15", "--directory", str(built[0])]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2 + 20
    assert lines[2].split()[0] == "0.00" and lines[-1].split()[0] == "1.90"

    assert gmid.main(["show", "pfet", "ss", "-40", "2", "--directory", str(tmp_path)]) == 1
    assert "make gmid" in capsys.readouterr().err
