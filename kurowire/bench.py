import shutil
import time
from pathlib import Path

from . import corners, grid, spice
from .characterize import ROOT, characterise_group, netlist_for, open_session
from .kit import Kit, full_name, short_name
from .liberty import read_header

CORNERS = ("tt_025C_0v60", "ss_100C_1v60")   # one ladder corner, one shipped corner
GROUP = "tt_025C"                            # and every supply of one session, as the release runs them
TARGET = 1.10


def replay(session, journal):
    """ngspice CPU time of every point in a journal, sent again to a session that is already loaded."""
    total, points = 0.0, 0
    chunk = []
    for line in Path(journal).read_text().splitlines():
        if line == spice.JOURNAL_END:
            _, seconds = session.send(chunk)
            total += seconds
            points += 1
            chunk = []
        else:
            chunk.append(line)
    return total, points


def bench(build, cell, corner_names=CORNERS, group=GROUP):
    kit = Kit.open()
    header = read_header(kit.shipped_liberty("tt_025C_1v80"))
    bounds_table = grid.read_bounds(ROOT / "lib" / "index_bounds.csv")
    cell = full_name(cell)
    netlist = Path(netlist_for(cell, "rc", kit, build)).resolve()
    print("| Cell | Corners | Points | Whole characterisation CPU (s) | Transients alone CPU (s) | Ratio | "
          "Model load (s) | Points in the run (s) | Python (s) | Wall (s) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    runs = [[corners.parse(name)] for name in corner_names]
    runs.append([corner for corner in corners.variant_corners("rc") if corner.name.startswith(group + "_")])
    for corner_list in runs:
        label = corner_list[0].name if len(corner_list) == 1 else f"{group}, {len(corner_list)} supplies"
        folder = (Path(build) / "bench" / label.split(",")[0]).resolve()
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "extracted").symlink_to(Path(build).resolve() / "extracted")

        # WHOLE CHARACTERISATION, EMPTY CACHE
        started, cpu, own = time.time(), spice.process_cpu(), spice.process_cpu(children=False)
        outcomes = characterise_group(cell, "rc", corner_list, kit, header, bounds_table, folder,
                                      spice.Cache(folder / "cache"))
        whole, wall, python = spice.process_cpu() - cpu, time.time() - started, spice.process_cpu(children=False) - own
        load = sum(record["session_load_cpu_s"] for _, _, record in outcomes)
        in_run = sum(record["point_cpu_s"] for _, _, record in outcomes)
        left_out = [record["corner"] for _, model, record in outcomes if model is None]
        if left_out:
            raise RuntimeError(f"{short_name(cell)} was left out at {', '.join(left_out)}")

        # THE SAME POINTS IN A LOADED SESSION
        journal = next((folder / "run").rglob("points.cmd"))
        first = corner_list[0]
        session = open_session(cell, "rc", netlist, kit, first.process, first.temp, folder / "replay",
                               spice.Cache(folder / "replay_cache"))
        with session:
            transients, points = replay(session, journal)
        print(f"| {short_name(cell)} | {label} | {points} | {whole:.1f} | {transients:.1f} | {whole / transients:.3f} | "
              f"{load:.1f} | {in_run:.1f} | {python:.1f} | {wall:.1f} |")
    print(f"\ntarget: whole over transients under {TARGET:.2f}")
    return 0
