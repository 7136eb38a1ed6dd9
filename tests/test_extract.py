import os
import re
from pathlib import Path

import pytest

from nisqal import compare, extract

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
GDS = ROOT / "build" / "gds" / "ota1.gds"
SCHEMATIC = ROOT / "design" / "spice" / "ota1.spice"
MOST_INSTANCES = 40


@pytest.fixture(scope="module")
def merged(tmp_path_factory):
    assert GDS.is_file(), f"{GDS} is missing; make gds builds it"
    out = tmp_path_factory.mktemp("own") / "ota1.spice"
    extract.extract("ota1", GDS, SCHEMATIC, out)
    return out.read_text()


@pytest.fixture(scope="module")
def unmerged(tmp_path_factory):
    out = tmp_path_factory.mktemp("unmerged") / "ota1.spice"
    extract.unmerged("ota1", GDS, SCHEMATIC, out)
    return out.read_text()


def summary(instances=10, mosfets=100, mims=4, femtofarads=1000.0):
    return extract.Summary(instances, mosfets, mims, mims, 4, 100, femtofarads * 1e-15)


def test_merged_ota1_against_signoff_extraction(merged, unmerged):
    own = extract.summary(merged, "merged")
    reference = extract.summary(unmerged, "signoff")
    assert own.mosfet_instances <= MOST_INSTANCES
    assert reference.mosfet_instances == reference.mosfets
    assert extract.disagreements(own, reference, "ota1") == []


def test_merged_devices_carry_the_kit_multiplier(merged):
    devices = [line for line in merged.splitlines() if line.startswith("X")]
    assert devices
    for line in devices:
        multiplier = re.search(r"\bM=(\d+)", line)
        count = multiplier[1] if multiplier else "1"
        if "_fet_" in line:
            assert f" mult={count}" in line
        elif "cap_mim" in line:
            assert f" mult={count} mf={count}" in line
    assert merged.splitlines()[1] == SCHEMATIC.read_text().splitlines()[1]


@pytest.mark.parametrize("own, reference", [
    (summary(femtofarads=1049.0), summary()),
    (summary(femtofarads=951.0), summary()),
    (summary(), summary(femtofarads=1052.0)),
])
def test_capacitance_just_inside_agrees(own, reference):
    assert extract.disagreements(own, reference) == []


@pytest.mark.parametrize("own, reference, message", [
    (summary(femtofarads=1051.0), summary(), "more than 5% apart"),
    (summary(femtofarads=949.0), summary(), "more than 5% apart"),
    (summary(), summary(femtofarads=1054.0), "more than 5% apart"),
    (summary(mosfets=99), summary(), "99 MOSFETs"),
    (summary(), summary(mosfets=99), "100 MOSFETs"),
    (summary(mims=3), summary(), "MIM units"),
    (summary(), summary(femtofarads=0.0), "no capacitance"),
])
def test_disagreement_is_named(own, reference, message):
    problems = extract.disagreements(own, reference, "ota1")
    assert len(problems) == 1 and message in problems[0] and problems[0].startswith("ota1:")


def test_missing_gds_names_the_cell(tmp_path):
    with pytest.raises(extract.ExtractError, match=r"^ota1: the layout .* is missing"):
        extract.extract("ota1", tmp_path / "ota1.gds", SCHEMATIC, tmp_path / "ota1.spice")


def test_magic_crash_names_the_cell(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "magic"
    fake.write_text("#!/bin/sh\nkill -SEGV $$\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    gds = tmp_path / "ota1.gds"
    gds.write_bytes(b"\0")
    with pytest.raises(extract.ExtractError, match=r"^ota1: Magic failed"):
        extract.extract("ota1", gds, SCHEMATIC, tmp_path / "ota1.spice")
    assert not (tmp_path / "ota1.spice").exists()


@pytest.mark.parametrize("case, message", [
    ("", "empty"),
    ("extract_truncated.spice", "truncated"),
    ("extract_garbled.spice", "not a number"),
    ("extract_no_device.spice", "no device"),
])
def test_bad_netlist_names_the_cell(case, message):
    text = (CASES / case).read_text() if case else ""
    with pytest.raises(extract.ExtractError, match=rf"^ota1: .*{message}"):
        extract.summary(text, "ota1")


@pytest.mark.parametrize("case, message", [
    ("extract_raw_truncated.spice", "truncated"),
    ("extract_raw_unknown_device.spice", "not a kit device"),
    ("extract_raw_two_subckts.spice", "2 subcircuits"),
])
def test_bad_magic_output_names_the_cell(case, message):
    ports = extract.schematic_ports(SCHEMATIC, "ota1")
    with pytest.raises(extract.ExtractError, match=rf"^ota1: .*{message}"):
        extract.finish((CASES / case).read_text(), "ota1", ports)


def test_port_that_reaches_nothing_is_named():
    raw = (CASES / "extract_raw_small.spice").read_text()
    assert "mult=4" in extract.finish(raw, "small", ["a", "b", "vss"])
    with pytest.raises(extract.ExtractError, match=r"^small: ports vdd reach no device"):
        extract.finish(raw, "small", ["a", "b", "vss", "vdd"])


def test_ota1_bench_agrees_on_both_netlists(merged, unmerged, tmp_path):
    results = []
    for name, text in (("merged", merged), ("unmerged", unmerged)):
        netlist = tmp_path / f"{name}.spice"
        netlist.write_text(text)
        log = compare.run(compare.corner_deck(ROOT / "benches" / "ota1.sp", netlist), tmp_path / name)
        results.append(compare.figures(log, compare.TOLERANCES, name))
    outside = [row for row in compare.compare(*results) if not row[-1]]
    assert outside == []
