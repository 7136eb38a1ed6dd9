import argparse
import os
import sys
from pathlib import Path

from nisqal import modes


def _report(out, name, result):
    """Writes a cell's sizing report and stops the build when a requirement is missed at its worst point."""
    report = out / "reports" / f"{name}_sizing.rst"
    report.write_text(result.report())
    if not result.met():
        missed = ", ".join(w.requirement.name for w in result.worst if not w.met)
        raise SystemExit(f"nisqal build: {name.upper()} misses {missed} at its worst point, see {report}")


def build(arguments):
    from nisqal import bench, loop, netlist, sets
    from nisqal.layout import write_tcl
    from nisqal.size import dac, ota_telescopic

    all_modes = modes.load_all(arguments.modes_dir)
    for name in arguments.modes:
        if name not in all_modes:
            raise SystemExit(f"nisqal build: no mode {name!r} (have {', '.join(sorted(all_modes))})")
    chosen = [all_modes[name] for name in arguments.modes] or list(all_modes.values())

    # each set and its state scales must stand the acceptance study before anything is sized from them
    out = Path(arguments.out)
    (out / "reports").mkdir(parents=True, exist_ok=True)
    studies = []
    for mode in chosen:
        try:
            studies.append((mode, sets.check_build(mode, sets.accept(mode, workers=arguments.workers))))
        except sets.SetError as error:
            raise SystemExit(f"nisqal build: {error}") from None
    r1, _ = loop.choose_r1(chosen)
    (out / "reports" / "loop_sets.rst").write_text(sets.report(studies, r1))

    result = ota_telescopic.size_for_modes(chosen, tables=arguments.tables, workers=arguments.workers)
    _report(out, "ota1", result)
    ota1 = ota_telescopic.cell(result.sizes)
    netlist.write(ota1, out / "spice" / "ota1.spice", "nisqal.size.ota_telescopic")
    write_tcl(ota1, out / "tcl" / "ota1.tcl")
    reference = ota_telescopic.REFERENCE_CURRENT
    bench.write(out / "benches" / "ota1.sp", bench.ota1_deck(ota1, result.design.loads, reference))
    bench.write(out / "benches" / "ota1_headroom.sp", bench.ota1_headroom_deck(ota1, result.design.loads, reference))
    units = sum(device.units for device in ota1.mosfets())
    print(f"ota1: {units} MOSFET units, views in {out}")

    dac_result = dac.size(r1, workers=arguments.workers)
    _report(out, "dac1", dac_result)
    dac1 = dac.cell(dac_result.design)
    netlist.write(dac1, out / "spice" / "dac1.spice", "nisqal.size.dac")
    write_tcl(dac1, out / "tcl" / "dac1.tcl")
    bench.write(out / "benches" / "dac1.sp", bench.dac1_static_deck(dac1, dac_result.design))
    bench.write(out / "benches" / "dac1_settle.sp", bench.dac1_settle_deck(dac1, dac_result.design))
    units = sum(device.units for device in dac1.mosfets())
    print(f"dac1: {units} MOSFET units, views in {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nisqal")
    commands = parser.add_subparsers(dest="command", required=True)

    build_parser = commands.add_parser("build", help="size the cells and write netlists and layout scripts")
    build_parser.add_argument("modes", nargs="*", help="mode names (default: every mode file)")
    build_parser.add_argument("--modes-dir", default=None, help="folder of the mode files (default: modes/)")
    build_parser.add_argument("--tables", default="build/gmid", help="folder of the gm/ID tables")
    build_parser.add_argument("--out", default="build/design",
                              help="folder of the views; `make views` copies them to design/ and benches/")
    build_parser.add_argument("--workers", type=int, default=os.cpu_count() or 1,
                              help="processes for the sizing search")
    build_parser.set_defaults(run=build)

    # the study parses its own options, so its arguments pass through whole
    commands.add_parser("study", help="the behavioural RC drift, counter and recovery study (nisqal study -h)")
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["study"]:
        from nisqal import study
        return study.main(argv[1:])

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except modes.ModeError as error:
        print(f"nisqal: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
