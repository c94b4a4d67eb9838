import csv
import json
import shutil
from pathlib import Path

import pytest

from kurowire import chains, cli, configs, corners, extract, grid, histograms, inversion, layout, reduce, spice
from kurowire.cells import CELLS, cell_def
from kurowire.kit import short_name, subckt_ports
from kurowire.pending import pending_rows

CASES = Path(__file__).resolve().parent / "cases"
CORNER = "tt_025C_1v80"
BUF_2 = "sky130_fd_sc_hd__buf_2"
BUF_8 = "sky130_fd_sc_hd__buf_8"


def kurowire(build, *arguments):
    return cli.main(["--build", str(build), "--jobs", "2", *arguments])


def read_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(row for row in handle if not row.startswith("#")))


# BUILD FOLDER
@pytest.fixture
def build(tmp_path, kit):
    """A build folder with an empty extracted subcircuit of every kit cell."""
    folder = tmp_path / "build"
    (folder / "extracted").mkdir(parents=True)
    for cell in CELLS:
        ports = " ".join(subckt_ports(kit.cell_spice, cell))
        (folder / "extracted" / f"{cell}.spice").write_text(f".subckt {cell} {ports}\n.ends\n")
    return folder


def write_wire(build, name, layer, pieces=10):
    """A wire cell's extraction as kurowire wires leaves it: a ladder of equal pieces on its layer."""
    folder = build / "wires" / name
    folder.mkdir(parents=True, exist_ok=True)
    data = dict(name=name, layer=layer, driver_pin="n0", receiver_pin=f"n{pieces}",
                elements=[[f"n{k}", f"n{k + 1}", 30.0, layer] for k in range(pieces)],
                capacitance={f"n{k}": 10e-15 for k in range(pieces + 1)}, positions={})
    (folder / f"{name}.rc.json").write_text(json.dumps(data))


# EXTRACT
def test_extract_writes_every_kit_cell(tools, tmp_path):
    assert kurowire(tmp_path / "build", "extract", "--cells", "buf_2") == 0
    written = sorted(path.name for path in (tmp_path / "build" / "extracted").iterdir())
    assert written == sorted(f"{cell}.spice" for cell in CELLS)


def test_failed_extraction_exits_2(tools, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_SIGNOFF", "fail")
    assert kurowire(tmp_path / "build", "extract") == 2
    assert not (tmp_path / "build" / "extracted").exists()


# BOUNDS
def test_bounds_writes_a_row_for_every_cell(tools, build, tmp_path, capsys):
    out = tmp_path / "index_bounds.csv"
    assert kurowire(build, "bounds", "--corners", CORNER, "--out", str(out)) == 0
    assert set(grid.read_bounds(out)) == {(short_name(cell), CORNER) for cell in CELLS}
    basis = read_rows(tmp_path / "index_bounds_basis.csv")
    assert {row["cell"] for row in basis} == {short_name(cell) for cell in CELLS}
    assert str(out) in capsys.readouterr().out


# CHARACTERIZE
def library(build, variant):
    return build / "lib" / variant / CORNER / f"kurowire_{variant}__{CORNER}.lib"


def test_characterize_writes_the_library(tools, tmp_path, capsys):
    build = tmp_path / "build"
    assert kurowire(build, "characterize", "--variant", "plain", "--cells", "buf_2", "--corners", CORNER) == 0
    assert f'cell ("{BUF_2}")' in library(build, "plain").read_text()
    record = json.loads((library(build, "plain").parent / "record.json").read_text())
    assert [(cell["cell"], cell["failures"]) for cell in record["cells"]] == [(BUF_2, [])]
    assert str(library(build, "plain")) in capsys.readouterr().out


def test_characterize_with_garbled_points_exits_1(tools, tmp_path, monkeypatch):
    monkeypatch.setenv("FAKE_NGSPICE", "garbled")
    build = tmp_path / "build"
    assert kurowire(build, "characterize", "--variant", "plain", "--cells", "buf_2", "--corners", CORNER) == 1
    assert not library(build, "plain").exists()
    record = json.loads((library(build, "plain").parent / "record.json").read_text())
    assert record["library"] is None and record["cells"][0]["failures"]


# RUN AND LIBRARY
def test_run_characterises_both_variants(tools, tmp_path, monkeypatch):
    corner = corners.parse(CORNER)
    monkeypatch.setattr(cli, "SAMPLE", (("rc", ("buf_2",), (corner,), "sample_rc"),
                                        ("plain", ("buf_2",), (corner,), "sample_plain")))
    called = []
    monkeypatch.setattr(cli, "sample_ring", lambda arguments: called.append(arguments.build) or [])
    build = tmp_path / "build"
    assert kurowire(build, "run") == 0
    assert (build / "extracted" / f"{BUF_8}.spice").is_file()
    for variant in ("rc", "plain"):
        assert f'cell ("{BUF_2}")' in library(build, variant).read_text()
    assert called == [str(build)]


def test_run_fails_on_a_problem_of_the_sample_ring(tools, tmp_path, monkeypatch):
    corner = corners.parse(CORNER)
    monkeypatch.setattr(cli, "SAMPLE", (("plain", ("buf_2",), (corner,), "sample_plain"),))
    monkeypatch.setattr(cli, "sample_ring", lambda arguments: ["r_buf2_m2 at tt_025C_1v80: past the path bound"])
    assert kurowire(tmp_path / "build", "run") == 1


def test_library_writes_the_release_record(tools, tmp_path, monkeypatch):
    monkeypatch.setattr(cli, "CELLS", {BUF_2: CELLS[BUF_2]})
    monkeypatch.setattr(cli, "VARIANT_CELLS", {"rc": (BUF_2,), "plain": (BUF_2,)})
    for variant in ("rc", "plain"):
        monkeypatch.setitem(corners.LOCKED, variant, CASES / "locked_one_corner.toml")
    build = tmp_path / "build"
    assert kurowire(build, "library", "--variants", "rc,plain") == 0
    record = json.loads((build / "lib" / "release_rc_plain.json").read_text())
    assert record["cores"] == 2 and record["command"] == "kurowire library --variants rc,plain"
    variants = [(found["variant"], found["corners"], found["libraries"], found["left_out"])
                for found in record["variants"]]
    assert variants == [("rc", 1, 1, []), ("plain", 1, 1, [])]
    assert all(found["transients"] > 0 for found in record["variants"])


# a session holds one cell at one process and temperature, whatever the supply
def test_release_record_counts_a_session_a_cell_process_and_temperature(tmp_path, monkeypatch):
    from kurowire import boost, characterize

    monkeypatch.setattr(characterize, "extract", lambda cells, config, build: None)
    monkeypatch.setattr(boost, "run", lambda build, corner_list, jobs: (
        [dict(corner=corner.name, outside=[]) for corner in corner_list], {}))

    def characterise(cells, variant, corner_list, build, jobs, listed):
        records = [dict(cell=cell, corner=name, variant=variant, failures=[], transients=10, seconds=1.0)
                   for cell in (BUF_2, BUF_8) for name in ("tt_025C_1v80", "tt_025C_0v60", "tt_100C_1v60")]
        return [], records

    monkeypatch.setattr(characterize, "characterise", characterise)
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    assert kurowire(build, "library", "--variants", "rc,plain,boost") == 0
    record = json.loads((build / "lib" / "release.json").read_text())
    assert [found["sessions"] for found in record["variants"]] == [4, 4, 4]


def test_library_of_an_unknown_variant_exits_2(tmp_path, capsys):
    assert kurowire(tmp_path / "build", "library", "--variants", "rc,nokit") == 2
    assert "unknown variant nokit" in capsys.readouterr().err


def test_boost_release_keeps_the_corners_inside_the_range(monkeypatch):
    from kurowire import boost

    window = corners.variant_corners("boost")
    outside = {window[0].name: ["idle low output at 11.9% of VDD"], window[-1].name: ["P2 d-g sees 2.250 V"]}
    monkeypatch.setattr(boost, "run", lambda build, corner_list, jobs: (
        [dict(corner=corner.name, outside=outside.get(corner.name, [])) for corner in corner_list], {}))
    rows = {f"boost:liberty:{window[0].name}/present": "outside the range"}
    kept, problems = cli.release_corners("boost", "boost", rows, "build", 1)
    assert [corner.name for corner in kept] == [corner.name for corner in window[1:-1]]
    assert problems == [f"boost:liberty:{window[-1].name}/present is outside the working range (P2 d-g sees 2.250 V) "
                        f"and not on signoff/pending"]


def test_release_corners_of_the_ladder_are_the_locked_ones():
    kept, problems = cli.release_corners("rc", "chains", {}, "build", 1)
    assert kept == list(corners.variant_corners("rc")) and problems == []


# SPREAD
def test_spread_writes_the_table_and_the_plot(tmp_path, monkeypatch, capsys):
    from kurowire import spread

    build = tmp_path / "build"
    write_wire(build, "w_met4_10mm", "met4")
    delays = {"kurowire__boost_drv": (2e-6, 1.5e-6), "kurowire__conv_drv": (15e-6, 120e-6)}

    def stage(cell, netlist, wire, corner, kit, folder, cache):
        assert Path(wire).is_file() and Path(netlist).name == f"{cell}.sp"
        rise, fall = delays[cell]
        return dict(delay_rise_s=rise * (1 + corner.temp / 100), delay_fall_s=fall, ramp_s=1e-7, edge_s=1e-6,
                    input_slew_rise_s=6e-8, input_slew_fall_s=6e-8, settled=True)

    monkeypatch.setattr(spread, "stage", stage)
    assert kurowire(build, "spread", "--plot") == 0
    printed = capsys.readouterr().out
    assert "| tt_025C_0v40 | centre | 2500 | 1500 | 1.875e+04 | 1.2e+05 | 7.50 | 80.00 |" in printed
    assert "| boosted | 800 | 0 | 50.2 | 45.1 |" in printed
    assert "| ratio, conventional over boosted | 7.50 | no boosted spread | 3.34 | 3.57 |" in printed
    assert "not computed" in printed and (build / "report" / "boost_spread.png").is_file()
    rows = read_rows(build / "spread" / "spread.csv")
    assert len(rows) == 18


def test_spread_at_a_corner_outside_the_window_exits_2(tmp_path, capsys):
    assert kurowire(tmp_path / "build", "spread", "--corners", "tt_025C_1v80") == 2
    assert "not a corner of the boost window" in capsys.readouterr().err


# CONFIGS
def test_configs_writes_both_release_configurations(tmp_path, monkeypatch, capsys):
    # into tmp_path, because the configurations under signoff/ are committed
    monkeypatch.setattr(configs.write_release_configs, "__defaults__", (tmp_path,))
    assert kurowire(tmp_path / "build", "configs") == 0
    printed = capsys.readouterr().out
    for name in configs.RELEASE:
        assert (tmp_path / f"{name}.toml").read_text() == configs.release_config(name, pending_rows())
        assert str(tmp_path / f"{name}.toml") in printed


# BENCH
def test_bench_prints_a_row_for_each_run(tools, build, monkeypatch, capsys):
    monkeypatch.setitem(corners.LOCKED, "rc", CASES / "locked_two_supplies.toml")
    # the stand-in can use less CPU than one clock tick, so each reading moves on by a fixed step
    clock = iter(range(1, 1_000_000))
    monkeypatch.setattr(spice, "cpu_seconds", lambda pid: float(next(clock)))
    assert kurowire(build, "bench", "--cell", "buf_2") == 0
    rows = [line.split("|")[1:3] for line in capsys.readouterr().out.splitlines() if line.startswith("| buf_2 |")]
    assert [label.strip() for _, label in rows] == ["tt_025C_0v60", "ss_100C_1v60", "tt_025C, 2 supplies"]
    assert (build / "bench" / "tt_025C_0v60" / "replay" / "points.cmd").is_file()


# FAKE MAGIC
RUN_PIECES = 10
RUN_OHMS = 89.0              # a piece of the run
RUN_ATTOFARADS = 78000.0     # the whole net
MAG_UNIT = 0.005             # um


def fake_magic(kit, script, folder):
    """Writes what Magic extracts from a wire cell: the pin's li1, the via stack on each landing with the
    tech's contact values, and the run in equal pieces."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wire = next(wire for wire in layout.read_wire_cells() if wire.name == folder.name)
    drawn = layout.geometry(kit, wire)
    contacts = extract.tech_contacts(kit.base / "libs.tech" / "magic" / f"{kit.name}.tech")
    order = extract.STACK_ORDER[wire.layer]
    where, resistors = {}, []
    for side, pin, at in (("drv", f"drv/{cell_def(wire.repeater).output}", drawn["drv_pin"]),
                          ("rcv", "rcv/A", drawn["rcv_pin"])):
        stack = [pin] + [f"{side}_{layer}" for layer in order[0::2]]
        where.update({node: at for node in stack})
        resistors.append((pin, stack[1], 0.5))
        resistors += [(stack[k], stack[k + 1], contacts[contact]) for k, contact in enumerate(order[1::2], start=1)]

    run = [f"drv_{wire.layer}"] + [f"run_{k}" for k in range(RUN_PIECES - 1)] + [f"rcv_{wire.layer}"]
    (x0, y0), (x1, y1) = drawn["drv_pin"], drawn["rcv_pin"]
    for k, node in enumerate(run[1:-1], start=1):
        where[node] = (x0 + (x1 - x0) * k / RUN_PIECES, y0 + (y1 - y0) * k / RUN_PIECES)
    resistors += [(first, second, RUN_OHMS) for first, second in zip(run, run[1:])]

    lines = ["scale 1000 1 500000"]
    lines += [f'rnode "{node}" 0 0 {round(x / MAG_UNIT)} {round(y / MAG_UNIT)} 0' for node, (x, y) in where.items()]
    lines += [f'resist "{first}" "{second}" {ohms}' for first, second, ohms in resistors]
    (folder / f"{wire.name}.res.ext").write_text("\n".join(lines) + "\n")
    (folder / f"{wire.name}.ext").write_text(f'scale 1000 1 500000\nnode "run_0" 0 {RUN_ATTOFARADS} 0 0 m2 0 0 0 0\n')
    return ""


# WIRES
def test_wires_report_copies_both_tables(tools, build, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(layout, "run_magic", fake_magic)
    # the report copies go to tmp_path/reports, so the committed reports/ stays as it is
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    (tmp_path / "reports").mkdir()
    assert kurowire(build, "wires", "--cells", "w_met2_1mm", "--report") == 0
    for name in ("wire_table.csv", "wire_findings.csv"):
        assert (tmp_path / "reports" / name).read_text() == (build / "wires" / name).read_text()
    (row,) = read_rows(tmp_path / "reports" / "wire_table.csv")
    assert (row["name"], row["segments"]) == ("w_met2_1mm", str(RUN_PIECES))
    assert "w_met2_1mm" in capsys.readouterr().out


# REDUCE
@pytest.fixture
def sta_reads(monkeypatch):
    """OpenSTA stands in: every set it is handed reads cleanly, and the sets are kept."""
    read = []

    def read_checks(liberty, sets, folder, name="read"):
        read.extend(sets)
        return ["" for _ in sets]

    monkeypatch.setattr(reduce, "read_checks", read_checks)
    return read


def playback_wire(build):
    """One wire drawn for playback only, and a sample library of its repeater alone, which OpenSTA reads its SPEF with."""
    write_wire(build, "w_met2_3mm", "met2")
    library(build, "rc").parent.mkdir(parents=True)
    shutil.copy(CASES / "buf_2_rc.lib", library(build, "rc"))


def test_reduce_writes_and_reads_every_form(tools, build, sta_reads, monkeypatch, capsys):
    playback_wire(build)
    monkeypatch.setattr(reduce, "pending_rows", lambda path: {})
    assert kurowire(build, "reduce") == 0
    folder = build / "reduce"
    forms = read_rows(folder / "forms.csv")
    assert {(row["form"], row["written"]) for row in forms} == {(form, "True") for form in reduce.FORMS}
    written = read_rows(folder / "spef.csv")
    assert len(written) == len(corners.variant_corners("rc")) * (1 + len(reduce.FORMS))
    assert sorted(str(one.spef) for one in sta_reads) == sorted(row["spef"] for row in written)
    assert len(read_rows(folder / "playback.csv")) == len(corners.PLAYBACK) * reduce.SLEWS_PER_CELL * 4
    assert "npi5" in capsys.readouterr().out


def test_reduce_exits_1_when_a_listed_form_passes(tools, build, sta_reads, monkeypatch):
    playback_wire(build)
    monkeypatch.setattr(reduce, "pending_rows", lambda path: {"reduce:npi5/met2": "not written"})
    assert kurowire(build, "reduce") == 1
    assert (build / "reduce" / "forms.csv").is_file()


# THERMAL
def test_thermal_runs_three_configurations_a_chain(tools, build, capsys):
    for chain in chains.GRADIENT_CHAINS:
        write_wire(build, chain.wire, chain.layer)
    assert kurowire(build, "thermal") == 0
    rows = read_rows(build / "thermal" / "gradient.csv")
    assert sorted((row["chain"], row["configuration"]) for row in rows) == sorted(
        (chain.name, configuration) for chain in chains.GRADIENT_CHAINS
        for configuration in ("gradient", "uniform_base", "uniform_mean"))
    printed = capsys.readouterr().out
    assert all(f"| {chain.name} |" in printed for chain in chains.GRADIENT_CHAINS)


# INVERSION
INVERTS = 0.95    # V, where the stand-in chain's temperature coefficient changes sign


class ChainSession:
    """A chain whose far end follows its input and whose delay's temperature coefficient is 1e-3 (V - INVERTS)
    per kelvin; flat, it has none at all. Each deck and point is rendered as a session would render it."""

    def __init__(self, context, flat):
        spice.render("chain.sp.j2", context, [])
        self.label, self.temp, self.flat = context["chain"], context["temp"], flat

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def run(self, template, context, points, where=""):
        for point in points:
            spice.render(template, context, [point])
            if "level" in point.params:
                point.values = {"far": point.params["level"]}
            else:
                slope = 0.0 if self.flat else 1e-3 * (context["vdd"] - INVERTS)
                delay = 1e-9 * (1 + slope * (self.temp - 25.0))
                point.values = dict(delayrise=delay, delayfall=delay, npts=200.0)
            point.error = ""
        return points, len(points)

    run_with_retry = run


@pytest.mark.parametrize("flat_check, status", [(False, 0), (True, 1)])
def test_inversion_finds_the_supply_and_checks_its_sign(build, monkeypatch, capsys, flat_check, status):
    def open_chain_session(context, folder, cache, kit):
        return ChainSession(context, flat=flat_check and "check" in Path(folder).parts)

    monkeypatch.setattr(inversion, "open_chain_session", open_chain_session)
    write_wire(build, "w_met4_10mm", "met4")
    assert kurowire(build, "inversion", "--chains", "c_buf8_m4_10mm", "--step", "0.1") == status
    assert len(read_rows(build / "inversion" / "sweep.csv")) == 3 * 15
    found = json.loads((build / "inversion" / "figures.json").read_text())["c_buf8_m4_10mm"]
    assert found["mean"]["supply"] == pytest.approx(INVERTS, abs=1e-9)
    assert found["check"]["flips"] is not flat_check
    assert "0.950" in capsys.readouterr().out


# SIGN-OFF RESULTS
def write_signoff(build, name):
    folder = build / "signoff" / name
    (folder / "models").mkdir(parents=True)
    items = [dict(name=f"{BUF_2}/{CORNER}/A rise delay", table_ps=102.0, ngspice_ps=[100.0, 101.0], status="pass"),
             dict(name=f"{BUF_8}/{CORNER}/A fall slew", table_ps=57.0, ngspice_ps=[60.0], status="pass")]
    report = dict(name=name, verdict="pass", figures={f"kit_median_error_{CORNER}_extracted_pct": 1.25},
                  checks=dict(arcs=dict(items=items), reference=dict(items=[dict(name=f"{CORNER}/extracted",
                                                                                 status="pass")])))
    (folder / "report.json").write_text(json.dumps(report))
    (folder / "models" / f"reference.{CORNER}.csv").write_text(f"cell,own_ps,kit_ps\n{BUF_2},101.0,100.0\n"
                                                               f"{BUF_8},48.0,50.0\n")


def write_record(build, variant):
    arc = dict(related_pin="A", out_edge="rise", slews=8, loads=9, transients=117, worst_midpoint_pct=0.5,
               worst_bound_ratio=0.2, midpoint_errors_pct={"delay": [0.5, -0.2], "slew": [0.1]})
    folder = build / "lib" / variant / CORNER
    folder.mkdir(parents=True)
    (folder / "record.json").write_text(json.dumps(dict(variant=variant, corner=CORNER,
                                                        cells=[dict(cell=BUF_2, arcs=[arc])])))


def signed_off(build, names):
    for name, variant in zip(names, ("rc", "plain", "boost")):
        write_signoff(build, name)
        write_record(build, variant)
    return build


# REPORT
def test_report_writes_rows_and_figures(tmp_path):
    build = signed_off(tmp_path / "build", ("sample_rc", "sample_plain", "sample_boost"))
    assert kurowire(build, "report") == 0
    rows = read_rows(build / "report" / "histograms.csv")
    assert {(row["configuration"], row["source"]) for row in rows} == {
        (name, source) for name in ("sample_rc", "sample_plain", "sample_boost") for source in histograms.SOURCES}
    assert all(Path(row["png"]).is_file() for row in rows)


def empty_figure(errors, key, title, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).touch()
    return path


# the figures are drawn as in the sample's report; only the configurations and the table differ
def test_release_report_reads_the_release_configurations(tmp_path, monkeypatch):
    monkeypatch.setattr(histograms, "plot", empty_figure)
    build = signed_off(tmp_path / "build", ("chains", "chains_plain", "boost"))
    assert kurowire(build, "report", "--release") == 0
    rows = read_rows(build / "report" / "histograms_release.csv")
    assert {(row["configuration"], row["source"]) for row in rows} == {
        (name, source) for name in ("chains", "chains_plain", "boost") for source in histograms.SOURCES}


# SUMMARY
def test_summary_prints_each_arc_and_verdict(tmp_path, capsys):
    assert kurowire(signed_off(tmp_path / "build", ("sample_rc", "sample_plain")), "summary") == 0
    printed = capsys.readouterr().out
    assert printed.count(f"| {CORNER} | no | buf_2 | A rise | 8 x 9 | 117 | 0.50 | 0.20 |") == 2
    assert "| sample_rc | pass | 1.25 |" in printed


def test_summary_release_prints_cost_and_verdicts(tmp_path, capsys):
    build = tmp_path / "build"
    for name in ("chains", "chains_plain", "boost"):
        write_signoff(build, name)
    variant = dict(corners=1, libraries=1, seconds=61.0, cpu_s=118.0, transients=950, sessions=1, point_cpu_s=90.0,
                   load_cpu_s=4.0)
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "release.json").write_text(json.dumps(dict(
        command="kurowire library", commit="0000000", cores=2, seconds=130.0, cpu_s=240.0,
        variants=[dict(variant, variant="rc"), dict(variant, variant="plain"), dict(variant, variant="boost")])))
    assert kurowire(build, "summary", "--release") == 0
    printed = capsys.readouterr().out
    assert "| rc | 1 | 1 | 61 | 118 | 950 | 1 | 90 | 4 |" in printed
    assert "| `signoff/chains_plain.toml` | SIGNOFF PASS |" in printed
