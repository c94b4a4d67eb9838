import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import bounds, characterize, corners, grid, spice
from . import kit as kit_module
from .cells import CELLS, VARIANT_CELLS
from .kit import full_name, short_name
from .pending import pending_rows

ROOT = Path(__file__).resolve().parent.parent
SAMPLE_CONFIG = ROOT / "signoff" / "sample_rc.toml"
SAMPLE = (
    ("rc", ("buf_2", "inv_4", "buf_8", "clkbuf_4", "nand2_1"), corners.SAMPLE, "sample_rc"),
    ("plain", ("buf_2", "nand2_1", "inv_4"), corners.SAMPLE_PLAIN, "sample_plain"),
    ("boost", ("kurowire__boost_drv", "kurowire__conv_drv", "nand2_1", "inv_4"), corners.SAMPLE_BOOST, "sample_boost"),
)
RELEASE = (("rc", "chains"), ("plain", "chains_plain"), ("boost", "boost"))


def _corners(text, variant):
    if text == "all":
        return list(corners.variant_corners(variant))
    return [corners.parse(name) for name in text.split(",")]


def _cells(text, variant="rc"):
    if text == "all":
        return list(VARIANT_CELLS[variant])
    return [full_name(name) for name in text.split(",")]


def command_extract(arguments):
    cells = _cells(arguments.cells) if arguments.cells else list(CELLS)
    characterize.extract(cells, arguments.config, arguments.build)
    return 0


def command_bounds(arguments):
    corner_list = _corners(arguments.corners, arguments.variant)
    path = bounds.generate(corner_list, arguments.out, build=arguments.build, jobs=arguments.jobs,
                           variant=arguments.variant)
    print(f"wrote {path} and {bounds.basis_path(path)}")
    return 0


def command_characterize(arguments):
    corner_list = _corners(arguments.corners, arguments.variant)
    cells = _cells(arguments.cells, arguments.variant)
    if arguments.variant in ("rc", "boost"):
        characterize.extract(cells, arguments.config, arguments.build)
    written, records = characterize.characterise(cells, arguments.variant, corner_list,
                                                 build=arguments.build, jobs=arguments.jobs)
    _summarise(written, records)
    return 1 if any(record["failures"] for record in records) else 0


def _summarise(written, records):
    """Prints a line a cell and corner, and the libraries written."""
    for record in records:
        status = "left out" if record["failures"] else "written"
        print(f"{record['variant']:6} {record['corner']:14} {short_name(record['cell']):10} {status:8} "
              f"{record['transients']:4d} transients  {record['seconds']:7.1f} s")
        for failure in record["failures"]:
            print(f"    {failure}")
        for entry in record.get("left_out_arcs", []):
            print(f"    edge {entry['arc']} left out: {entry['reason']}")
    for path in written:
        print(f"liberty {path}")


def _libraries_written(build, variants, count):
    folders = " and ".join(str(Path(build) / "lib" / variant) for variant in variants)
    return f"wrote {count} libraries under {folders}, records beside them"


def listed_cells(config, rows):
    """Cells that stand on the list under signoff's key, {(cell, corner): reason}, and edges under the project's
    characterize key, {(cell, corner, arc): reason}."""
    listed = {}
    prefix = f"{config}:liberty:"
    for key, reason in rows.items():
        if key.startswith(prefix) and key.endswith("/present") and key.count("/") == 2:
            cell, corner = key[len(prefix):-len("/present")].split("/")
            listed[(cell, corner)] = reason
        elif key.startswith("characterize:") and key.count("/") == 3:
            cell, corner, pins, edge = key[len("characterize:"):].split("/")
            listed[(cell, corner, f"{pins}/{edge}")] = reason
    return listed


def listed_corners(config, rows):
    prefix = f"{config}:liberty:"
    return {key[len(prefix):-len("/present")]: reason for key, reason in rows.items()
            if key.startswith(prefix) and key.endswith("/present") and key.count("/") == 1}


def arc_key(record, entry):
    return f"characterize:{record['cell']}/{record['corner']}/{entry['arc']}"


def check_left_out(config, records, rows):
    """A cell left out at a corner stands on the list under signoff's key, or its whole corner does; an edge
    left out of a written cell stands under the project's own key."""
    problems = []
    for record in records:
        key = f"{config}:liberty:{record['cell']}/{record['corner']}/present"
        corner_key = f"{config}:liberty:{record['corner']}/present"
        if record["failures"] and key not in rows and corner_key not in rows:
            problems.append(f"{key} is left out ({'; '.join(record['failures'])}) and not on signoff/pending")
        if record["failures"] or key in rows or corner_key in rows:
            continue
        for entry in record.get("left_out_arcs", []):
            if arc_key(record, entry) not in rows:
                problems.append(f"{arc_key(record, entry)} is left out ({entry['reason']}) and not on signoff/pending")
    return problems


def command_run(arguments):
    started = time.time()
    cells = sorted({full_name(cell) for _, names, _, _ in SAMPLE for cell in names})
    characterize.extract(cells, SAMPLE_CONFIG, arguments.build)
    rows = pending_rows()
    problems, libraries = [], 0
    for variant, names, corner_list, config in SAMPLE:
        written, records = characterize.characterise([full_name(name) for name in names], variant, list(corner_list),
                                                     build=arguments.build, jobs=arguments.jobs,
                                                     listed=listed_cells(config, rows))
        _summarise(written, records)
        problems += check_left_out(config, records, rows)
        libraries += len(written)
    print(f"sample characterised in {time.time() - started:.0f} s; "
          f"{_libraries_written(arguments.build, [variant for variant, *_ in SAMPLE], libraries)}")
    problems += sample_ring(arguments)
    for problem in problems:
        print(f"kurowire: {problem}", file=sys.stderr)
    print(f"sample run in {time.time() - started:.0f} s" + (f"; {len(problems)} problems above" if problems else ""))
    return 1 if problems else 0


SAMPLE_RING = "r_buf2_m2"


def sample_ring(arguments):
    """The wire cells and the sample ring drawn and extracted, the reduced forms with their SPEF, and the sample
    ring in ngspice and OpenSTA at the sample corners; returns the problems."""
    from . import reduce, rings, wires

    wire_rows, found, _ = wires.run(arguments.build, jobs=arguments.jobs)
    wires.run_rings(arguments.build, [SAMPLE_RING], jobs=arguments.jobs)
    print(f"{len(wire_rows)} wire cells and {SAMPLE_RING} drawn and extracted; {len(found)} findings against the kit")
    outcome = reduce.run(arguments.build, jobs=arguments.jobs)
    print(f"{len(outcome['written'])} SPEF files written under {Path(arguments.build) / 'reduce' / 'spef'}")
    rows, _, timing_problems = rings.run(arguments.build, [SAMPLE_RING], [corner.name for corner in corners.SAMPLE],
                                         arguments.jobs)
    print(rings.ring_table([row for row in rows if row["ring"] == SAMPLE_RING
                            and row["corner"] in {corner.name for corner in corners.SAMPLE}]), end="")
    return outcome["problems"] + rings.problems(rows) + timing_problems


def release_corners(variant, config, rows, build, jobs):
    """The variant's corners that the release characterises; the boost window keeps those inside the driver's
    measured range, and a corner outside must stand on the list by signoff's key."""
    corner_list = list(corners.variant_corners(variant))
    if variant != "boost":
        return corner_list, []
    from . import boost

    figures, _ = boost.run(build, corner_list, jobs)
    outside = {row["corner"]: row["outside"] for row in figures if row["outside"]}
    problems = [f"{config}:liberty:{name}/present is outside the working range ({'; '.join(failed)}) and not on "
                f"signoff/pending" for name, failed in outside.items() if f"{config}:liberty:{name}/present" not in rows]
    return [corner for corner in corner_list if corner.name not in outside], problems


def command_library(arguments):
    """Every cell of each variant at its release corners: the release build."""
    from .report import commit

    # the commit as the build starts, since the work tree may move on while it runs
    started, cpu, built_from = time.time(), spice.process_cpu(), commit()
    release = [(variant, config) for variant, config in RELEASE if variant in arguments.variants.split(",")]
    unknown = set(arguments.variants.split(",")) - {variant for variant, _ in RELEASE}
    if unknown:
        raise corners.CornerError(f"unknown variant {', '.join(sorted(unknown))}; expected "
                                  f"{', '.join(variant for variant, _ in RELEASE)}")
    cells = sorted({cell for variant, _ in release for cell in VARIANT_CELLS[variant] if cell in CELLS})
    characterize.extract(cells, SAMPLE_CONFIG, arguments.build)
    rows = pending_rows()
    problems, summary = [], []
    for variant, config in release:
        variant_started, variant_cpu = time.time(), spice.process_cpu()
        corner_list, outside = release_corners(variant, config, rows, arguments.build, arguments.jobs)
        problems += outside
        written, records = characterize.characterise(list(VARIANT_CELLS[variant]), variant, corner_list,
                                                     build=arguments.build, jobs=arguments.jobs,
                                                     listed=listed_cells(config, rows))
        _summarise(written, records)
        problems += check_left_out(config, records, rows)
        summary.append(dict(variant=variant, config=config, corners=len(corner_list), libraries=len(written),
                            seconds=round(time.time() - variant_started, 1), cpu_s=round(spice.process_cpu() - variant_cpu, 1),
                            transients=sum(r["transients"] for r in records),
                            simulated=sum(r.get("simulated", 0) for r in records),
                            sessions=len({(r["cell"], r["corner"].rsplit("_", 1)[0]) for r in records}),
                            point_cpu_s=round(sum(r.get("point_cpu_s", 0.0) for r in records), 1),
                            load_cpu_s=round(sum(r.get("session_load_cpu_s", 0.0) for r in records), 1),
                            left_out=[f"{short_name(r['cell'])}/{r['corner']}" for r in records
                                      if r["failures"] or r.get("listed")],
                            left_out_arcs=[f"{short_name(r['cell'])}/{r['corner']}/{entry['arc']}" for r in records
                                           if not r["failures"] and not r.get("listed")
                                           for entry in r.get("left_out_arcs", [])]))
    outcome = dict(command=f"kurowire library --variants {arguments.variants}", commit=built_from,
                   cores=arguments.jobs or len(os.sched_getaffinity(0)),
                   seconds=round(time.time() - started, 1), cpu_s=round(spice.process_cpu() - cpu, 1), variants=summary)
    everything = [variant for variant, _ in release] == [variant for variant, _ in RELEASE]
    path = Path(arguments.build) / "lib" / ("release.json" if everything else
                                            f"release_{'_'.join(variant for variant, _ in release)}.json")
    path.write_text(json.dumps(outcome, indent=2) + "\n")
    for problem in problems:
        print(f"kurowire: {problem}", file=sys.stderr)
    libraries = sum(entry["libraries"] for entry in summary)
    print(f"release build in {outcome['seconds']:.0f} s on {outcome['cores']} cores, {outcome['cpu_s']:.0f} s of CPU; "
          f"{_libraries_written(arguments.build, [variant for variant, _ in release], libraries)}; "
          f"record of the build in {path}")
    return 1 if problems else 0


def command_configs(arguments):
    from .configs import write_release_configs, write_study_configs

    for path in write_release_configs(pending_rows()) + write_study_configs():
        print(f"wrote {path}")
    return 0


def command_bench(arguments):
    from .bench import bench

    return bench(arguments.build, arguments.cell)


def command_thermal(arguments):
    from .chains import DEVICE_NOTE, gradient_study, gradient_table

    rows, path = gradient_study(arguments.build, jobs=arguments.jobs)
    print(gradient_table(rows), end="")
    print(f"\n{DEVICE_NOTE}; rows in {path}")
    return 0


def command_inversion(arguments):
    from . import inversion

    names = arguments.chains.split(",") if arguments.chains else None
    chain_list, rows, result = inversion.run(arguments.build, names, arguments.step, arguments.jobs)
    print(inversion.report(chain_list, result, arguments.step), end="")
    folder = Path(arguments.build) / "inversion"
    print(f"\nwrote {folder / 'sweep.csv'} and {folder / 'figures.json'}")
    failed = [chain.name for chain in chain_list if "check" in result[chain.name]
              and not result[chain.name]["check"]["flips"]]
    for name in failed:
        print(f"kurowire: {name}: the direct runs 25 mV around the inversion supply show no sign change",
              file=sys.stderr)
    return 1 if failed else 0


def command_report(arguments):
    import csv

    from . import histograms

    configurations = (("chains", "rc"), ("chains_plain", "plain"), ("boost", "boost")) if arguments.release else \
        (("sample_rc", "rc"), ("sample_plain", "plain"), ("sample_boost", "boost"))
    rows = histograms.write(arguments.build, configurations)
    path = Path(arguments.build) / "report" / ("histograms_release.csv" if arguments.release else "histograms.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    for source, label in histograms.SOURCES.items():
        print(f"{source}: {label}")
    for name, _ in configurations:
        print(f"\n{name}\n")
        print(histograms.matrix(rows, name), end="")
    print(f"\nfigures in {Path(arguments.build) / 'report'}; rows in {path}")
    return 0


def command_wires(arguments):
    from . import wires

    names = arguments.cells.split(",") if arguments.cells else None
    rows, found, _ = wires.run(arguments.build, names, jobs=arguments.jobs)
    for row in rows:
        print(f"{row['name']:14} {row['segments']:3d} segments  r {row['r_ohm_per_um']:.5f} ohm/um  "
              f"c {row['c_ff_per_um']:.5f} fF/um  {row['seconds']:5.2f} s")
    print(f"{len(found)} findings in {arguments.build}/wires/wire_findings.csv")
    status = 0
    chosen = arguments.rings or ("none" if arguments.cells else "all")
    if chosen != "none":
        records = wires.run_rings(arguments.build, chosen.split(",") if chosen != "all" else None, jobs=arguments.jobs)
        for record in records:
            worst = max(record["coupling"][1:], key=lambda row: row["share"])
            print(f"{record['ring']:16} {len(record['nets'])} stage wires  worst coupling {worst['share']:.3%} "
                  f"({worst['wire']} to {worst['nearest']}) with a {record['halo_um']:g} um halo  {record['seconds']:5.1f} s")
            over = [row for row in record["coupling"][1:] if row["share"] >= wires.COUPLING_LIMIT]
            for row in over:
                print(f"kurowire: {record['ring']} {row['wire']} couples {row['share']:.3%} of its capacitance to the "
                      f"ring's other wires, at least {wires.COUPLING_LIMIT:.0%}", file=sys.stderr)
            status = status or (1 if over else 0)
        print(f"ring wires and coupling in {arguments.build}/wires/RING and {arguments.build}/wires/ring_coupling.csv")
    if arguments.report:
        for name in ("wire_findings.csv", "wire_table.csv"):
            (ROOT / "reports" / name).write_text((Path(arguments.build) / "wires" / name).read_text())
            print(f"wrote reports/{name}")
    return status


def command_reduce(arguments):
    from . import reduce

    outcome = reduce.run(arguments.build, jobs=arguments.jobs)
    for (form, layer), passed in sorted(outcome["verdicts"].items()):
        entry = outcome["worst"].get((form, layer))
        detail = f"worst {entry['error_pct']:+.2f}% ({entry['ratio']:.2f} of the bound) at {reduce._where(entry)}" if entry else "no point"
        print(f"{form:10} {layer}  {'written' if passed else 'not written'}  {detail}")
    for refused in outcome["refused"]:
        print(f"refused {refused['wire']} {refused['form']}: {refused['reason']}")
    for (form, layer, corner), entry in sorted(outcome["worst_by_corner"].items()):
        flag = "  extrapolated" if entry["extrapolated"] else ""
        print(f"  {form:10} {layer} {corner:13} worst {entry['error_pct']:+.3f}% ({entry['ratio']:.2f} of the bound){flag}")
    corner_count = len({row["corner"] for row in outcome["written"]})
    folder = Path(arguments.build) / "reduce"
    print(f"{len(outcome['written'])} SPEF files at {corner_count} corners written under {folder / 'spef'} and read by "
          f"{outcome['processes']} OpenSTA processes; SPICE under {folder / 'spice'}, tables in {folder}")
    for problem in outcome["problems"]:
        print(f"kurowire: {problem}", file=sys.stderr)
    return 1 if outcome["problems"] else 0


def command_boost(arguments):
    from . import boost, startup

    if arguments.bench:
        lines, _ = boost.bench(arguments.build)
        print("\n".join(lines))
        return 0
    groups = {"ladder": boost.ladder_corners, "window": boost.window_corners}
    if arguments.corners == "all":
        corner_list = [*boost.ladder_corners(), *boost.window_corners()]
    elif arguments.corners in groups:
        corner_list = list(groups[arguments.corners]())
    else:
        corner_list = [corners.parse(name) for name in arguments.corners.split(",")]
    rows, cox = boost.run(arguments.build, corner_list, arguments.jobs,
                          held={corner.name for corner in boost.window_corners()})
    print(boost.table(rows))
    print(boost.cox_table(cox))
    print(startup.table(rows), end="")
    outside = [row["corner"] for row in rows if row["outside"]]
    print(f"\n{len(rows) - len(outside)} of {len(rows)} corners inside the range; "
          f"wrote {arguments.build}/boost/figures.json and {arguments.build}/boost/range_efficiency.csv")
    return 0


def command_spread(arguments):
    from . import spread

    names = arguments.corners.split(",") if arguments.corners != "all" else None
    outcome = spread.run(arguments.build, spread.window_corners(names), arguments.jobs, arguments.liberty)
    print(spread.table(outcome), end="")
    if arguments.plot:
        print(f"plot in {spread.plot(outcome['rows'], Path(arguments.build) / 'report')}")
    print(f"wrote {arguments.build}/spread/spread.json and {arguments.build}/spread/spread.csv")
    return 0


def command_energy(arguments):
    from . import energy, spread

    names = arguments.corners.split(",") if arguments.corners != "all" else None
    outcome = energy.run(arguments.build, spread.window_corners(names), arguments.jobs, arguments.liberty)
    print(energy.table(outcome), end="")
    return 0 if energy.passed(outcome) else 1


def command_htree(arguments):
    from . import htree_runs, htree_stats

    if arguments.ci:
        outcome = htree_runs.ci(arguments.build, arguments.jobs)
        print(htree_runs.ci_table(outcome), end="")
        return 0 if outcome["timed"]["passed"] else 1
    names = arguments.trees.split(",") if arguments.trees != "all" else list(htree_runs.TREES)
    if arguments.samples:
        first, last = htree_runs.sample_range(arguments.samples)
        found, _ = htree_runs.slices(arguments.build, names, first, last, arguments.jobs)
        for name, (path, cost) in found.items():
            print(f"{name}: wrote {path} ({cost['sample_cpu_s']:.0f} s of sample CPU)")
        return 0
    if arguments.merge:
        figures = htree_runs.merged_figures(arguments.build, names)
        print(htree_runs.figures_table(figures), end="")
        if set(names) == set(htree_runs.TREES):
            print(htree_stats.report(figures, "the merged slices"), end="")
            print(f"histograms in {htree_stats.histogram(figures, Path(arguments.build) / 'report')}")
        return 0
    outcome = htree_runs.study(arguments.build, names, arguments.jobs)
    print(htree_runs.study_table(outcome), end="")
    return 0 if htree_runs.study_passed(outcome) else 1


def command_rings(arguments):
    from . import lab, rings
    from .report import commit

    started, cpu, built_from = time.time(), spice.process_cpu(), commit()
    names = arguments.rings.split(",") if arguments.rings != "all" else None
    corner_names = arguments.corners.split(",") if arguments.corners != "all" else None
    rows, kept, timing_problems = rings.run(arguments.build, names, corner_names, arguments.jobs)
    print(rings.table(rows), end="")
    print(rings.sta_table(rows), end="")
    plots = rings.plot(rows, Path(arguments.build) / "report")
    print(f"{len(plots)} plots of frequency against supply under {Path(arguments.build) / 'report'}")
    folder = Path(arguments.build) / "rings"
    path = folder / "rings_lab.csv"
    lab.write_lab_csv(path, lab.lab_rows(rings.lab_results(rows)))
    problems = rings.problems(rows) + timing_problems
    for problem in problems:
        print(f"kurowire: {problem}", file=sys.stderr)
    if arguments.report:
        (ROOT / "reports" / "rings_lab.csv").write_text(path.read_text())
        print("wrote reports/rings_lab.csv")
    outcome = dict(command="kurowire rings" + (f" --rings {arguments.rings}" if names else "") +
                   (f" --corners {arguments.corners}" if corner_names else ""), commit=built_from,
                   cores=arguments.jobs or len(os.sched_getaffinity(0)), seconds=round(time.time() - started, 1),
                   cpu_s=round(spice.process_cpu() - cpu, 1), rows=len(rows) - kept, kept_from_earlier_runs=kept,
                   measured=sum(1 for row in rows if row["status"] == "measured"))
    (folder / "run.json").write_text(json.dumps(outcome, indent=2) + "\n")
    print(f"rings in {outcome['seconds']:.0f} s on {outcome['cores']} cores, {outcome['cpu_s']:.0f} s of CPU; "
          f"rows in {folder / 'rings.json'} and {path}")
    return 1 if problems else 0


def command_map(arguments):
    from .mapping import map_all

    paths = [Path(path) for path in arguments.liberty] or sorted((Path(arguments.build) / "lib").glob("*/*/*.lib"))
    if not paths:
        raise RuntimeError(f"no Liberty under {Path(arguments.build) / 'lib'} to map")
    records = map_all(paths, Path(arguments.build) / "mapping")
    for record in records:
        cells = ", ".join(f"{count} {cell.split('__')[-1]}" for cell, count in sorted(record.cells.items()))
        print(f"{_shown(Path(record.library))}  {record.route}  {cells}  proved equal to yosys/parity_mux.v")
    print(f"{len(records)} libraries mapped and proved; logs under {Path(arguments.build) / 'mapping'}")
    return 0


def command_cells(arguments):
    from . import owncells

    cells = (owncells.BOOST, owncells.CONV)
    if not arguments.check:
        for path in owncells.write(owncells.TABLE, owncells.CELLS_DIR):
            print(f"wrote {_shown(path)}")
        return 0

    devices = owncells.read_table(owncells.TABLE)
    differing = []
    for cell in cells:
        path = owncells.netlist_path(cell)
        if not path.is_file():
            differing.append(f"{_shown(path)} is missing")
        elif path.read_text() != owncells.netlist(cell, devices):
            differing.append(f"{_shown(path)} differs from what kurowire cells writes from {_shown(owncells.TABLE)}")
    for problem in differing:
        print(f"kurowire: {problem}", file=sys.stderr)
    if not differing:
        print(f"{' and '.join(_shown(owncells.netlist_path(cell)) for cell in cells)} match {_shown(owncells.TABLE)}")
    return 1 if differing else 0


def _shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def command_summary(arguments):
    from .report import commit, release, summary

    if arguments.release:
        print(release(arguments.build), end="")
        return 0
    print(f"Run: commit {commit()}, build folder {arguments.build}\n")
    print(summary(arguments.build), end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kurowire")
    parser.add_argument("--build", default="build", help="build folder (default build)")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: one a core)")
    parser.add_argument("--models", default="combined", choices=sorted(kit_module.MODEL_SETS),
                        help="device model set (default combined); another set serves a study in its own --build "
                             "folder, with characterize and extract only")
    sub = parser.add_subparsers(dest="command", required=True)

    extract = sub.add_parser("extract", help="extracted cell netlists from signoff extract")
    extract.add_argument("--cells", default="")
    extract.add_argument("--config", default=str(SAMPLE_CONFIG))
    extract.set_defaults(handler=command_extract)

    bound = sub.add_parser("bounds", help="regenerate lib/index_bounds.csv, or with --variant boost "
                                          "lib/index_bounds_boost.csv, from probes")
    bound.add_argument("--variant", choices=("rc", "boost"), default="rc",
                       help="whose structures, cells and table; the rows of other cells and corners are kept")
    bound.add_argument("--corners", default="all")
    bound.add_argument("--out", default=None, help="the table to write (default: the variant's under lib/)")
    bound.set_defaults(handler=command_bounds)

    char = sub.add_parser("characterize", help="NLDM Liberty per corner")
    char.add_argument("--variant", choices=("rc", "plain", "boost"), default="rc")
    char.add_argument("--cells", default="buf_2,inv_4", help="cells by name, or all")
    char.add_argument("--corners", default="tt_025C_1v80")
    char.add_argument("--config", default=str(SAMPLE_CONFIG))
    char.set_defaults(handler=command_characterize)

    run = sub.add_parser("run", help="characterise the built-in sample")
    run.set_defaults(handler=command_run)

    library = sub.add_parser("library", help="every cell of each variant at its release corners")
    library.add_argument("--variants", default=",".join(variant for variant, _ in RELEASE),
                         help="rc, plain and boost by default; the boost window keeps the corners inside the range")
    library.set_defaults(handler=command_library)

    configs = sub.add_parser("configs", help="write signoff/chains.toml, chains_plain.toml and boost.toml")
    configs.set_defaults(handler=command_configs)

    benchmark = sub.add_parser("bench", help="CPU time of a characterisation over that of its transients alone")
    benchmark.add_argument("--cell", default="buf_2")
    benchmark.set_defaults(handler=command_bench)

    wire = sub.add_parser("wires", help="draw and extract the wire cells, and compare r and c with the kit")
    wire.add_argument("--cells", default="", help="wire cells by name (default: the whole table)")
    wire.add_argument("--rings", default=None,
                      help="rings by name to draw and extract, all, or none (default: all, or none with --cells)")
    wire.add_argument("--report", action="store_true", help="copy the findings and the table into reports/")
    wire.set_defaults(handler=command_wires)

    reduction = sub.add_parser("reduce", help="reduced forms, SPEF and playback against the full RC")
    reduction.set_defaults(handler=command_reduce)

    gradient = sub.add_parser("thermal", help="chain delays under the stepped gradient, the uniform base and mean")
    gradient.set_defaults(handler=command_thermal)

    invert = sub.add_parser("inversion", help="temperature-inversion supply of each chain, swept in ngspice")
    invert.add_argument("--chains", default="", help="chains by name (default: every chain of the ring table)")
    invert.add_argument("--step", type=float, default=0.025, help="supply step of the sweep, V")
    invert.set_defaults(handler=command_inversion)

    reporting = sub.add_parser("report", help="error histograms per cell and per corner of the signoff runs")
    reporting.add_argument("--release", action="store_true", help="the release configurations, after make signoff")
    reporting.set_defaults(handler=command_report)

    boosting = sub.add_parser("boost", help="working range and boosting efficiency of the boosted driver")
    boosting.add_argument("--corners", default="all", help="all, ladder, window, or corner names")
    boosting.add_argument("--bench", action="store_true", help="one corner for signoff's [[bench]], from its environment")
    boosting.set_defaults(handler=command_boost)

    spreading = sub.add_parser("spread", help="delay spread of the boosted and the conventional driver over the "
                                              "boost window, one stage into the 10 mm met4 run")
    spreading.add_argument("--corners", default="all", help="all, or window corners by name")
    spreading.add_argument("--liberty", default=None,
                           help="Liberty for OpenSTA's stage delay at tt_025C_0v40 (default: the build's boost library)")
    spreading.add_argument("--plot", action="store_true", help="delay against supply at 0 and 40 C, into build/report")
    spreading.set_defaults(handler=command_spread)

    energising = sub.add_parser("energy", help="the boosted driver's rise plus fall energy against one cycle of A "
                                               "in ngspice, within 5%")
    energising.add_argument("--corners", default="all", help="all, or window corners by name")
    energising.add_argument("--liberty", default=None, help="one Liberty for every corner named (default: the "
                                                            "build's boost library of each corner)")
    energising.set_defaults(handler=command_energy)

    tree = sub.add_parser("htree", help="Monte Carlo clock skew of the boosted, conventional and clkbuf_4 H-trees "
                                         "at tt_025C_0v40, and the nominal tree timed by OpenSTA")
    tree.add_argument("--trees", default="all", help="all, or boost, conv and clkbuf by name")
    tree.add_argument("--samples", default="", help="A:B runs samples A to B - 1 of each tree into a slice CSV")
    tree.add_argument("--merge", action="store_true", help="join each tree's slices and print the figures")
    tree.add_argument("--ci", action="store_true", help="the two-level boost tree of make test: nominal run, "
                                                         "8 samples and the OpenSTA check")
    tree.set_defaults(handler=command_htree)

    ringing = sub.add_parser("rings", help="period of each ring at every corner of its set, in ngspice and OpenSTA")
    ringing.add_argument("--rings", default="all", help="all, or rings by name")
    ringing.add_argument("--corners", default="all", help="all, or corner names")
    ringing.add_argument("--report", action="store_true", help="copy the lab CSV into reports/")
    ringing.set_defaults(handler=command_rings)

    mapping = sub.add_parser("map", help="map yosys/parity_mux.v onto every Liberty of the build with Yosys and "
                                         "prove it equal to the RTL")
    mapping.add_argument("liberty", nargs="*", help="Liberty files (default: every one under BUILD/lib)")
    mapping.set_defaults(handler=command_map)

    own = sub.add_parser("cells", help="regenerate the own cells' netlists from their design table")
    own.add_argument("--check", action="store_true",
                     help="write nothing; exit 1 naming each committed netlist that differs from the table's")
    own.set_defaults(handler=command_cells)

    summarise = sub.add_parser("summary", help="table sizes, transients and sign-off verdicts of a build")
    summarise.add_argument("--release", action="store_true",
                           help="the release build's cost, verdicts, kit medians and worst arcs")
    summarise.set_defaults(handler=command_summary)

    arguments = parser.parse_args(argv)
    if arguments.models != "combined":
        if arguments.command not in ("characterize", "extract") or Path(arguments.build) == Path("build"):
            print(f"kurowire: the {arguments.models} model set serves a study: characterize or extract only, in a "
                  f"--build folder of its own", file=sys.stderr)
            return 2
        kit_module.models = arguments.models
    try:
        return arguments.handler(arguments)
    except (characterize.CharacterisationError, grid.BoundsError, corners.CornerError, KeyError,
            RuntimeError) as error:
        print(f"kurowire: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
