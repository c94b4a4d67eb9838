import resource
import shutil
import time
from pathlib import Path

from . import corners, grid, spice
from .characterize import ROOT, characterise_group, netlist_for, open_session
from .kit import Kit, full_name, short_name
from .liberty import read_header

CORNERS = ("tt_025C_0v60", "ss_100C_1v60")   # one ladder corner, one shipped corner
TARGET = 1.10


def _cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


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


def bench(build, cell, corner_names=CORNERS):
    kit = Kit.open()
    header = read_header(kit.shipped_liberty("tt_025C_1v80"))
    bounds_table = grid.read_bounds(ROOT / "lib" / "index_bounds.csv")
    cell = full_name(cell)
    netlist = Path(netlist_for(cell, "rc", kit, build)).resolve()
    print(f"| Cell | Corner | Points | Whole characterisation CPU (s) | Transients alone CPU (s) | Ratio | Wall (s) |")
    print("|---|---|---|---|---|---|---|")
    worst = 0.0
    for name in corner_names:
        corner = corners.parse(name)
        folder = (Path(build) / "bench" / corner.name).resolve()
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "extracted").symlink_to(Path(build).resolve() / "extracted")

        # WHOLE CHARACTERISATION, EMPTY CACHE
        started, cpu = time.time(), _cpu()
        ((_, model, record),) = characterise_group(cell, "rc", [corner], kit, header, bounds_table, folder,
                                                    spice.Cache(folder / "cache"))
        whole, wall = _cpu() - cpu, time.time() - started
        if model is None:
            raise RuntimeError(f"{short_name(cell)} at {corner.name} was left out: {record['failures']}")

        # THE SAME POINTS IN A LOADED SESSION
        journal = next((folder / "run").rglob("points.cmd"))
        session = open_session(cell, "rc", netlist, kit, corner.process, corner.temp, folder / "replay",
                               spice.Cache(folder / "replay_cache"))
        with session:
            transients, points = replay(session, journal)
        ratio = whole / transients
        worst = max(worst, ratio)
        print(f"| {short_name(cell)} | {corner.name} | {points} | {whole:.1f} | {transients:.1f} | {ratio:.3f} | {wall:.1f} |")
    print(f"\ntarget: whole over transients under {TARGET:.2f}; worst {worst:.3f}")
    return 0
