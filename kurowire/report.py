import json
import subprocess
from pathlib import Path

from .corners import parse
from .kit import short_name


def extrapolated(corner_name):
    """From the corner's temperature, never from its name's text."""
    return "yes" if parse(corner_name).extrapolated else "no"


def _records(build):
    for path in sorted(Path(build).glob("lib/*/*/record.json")):
        yield json.loads(path.read_text())


def _worst_arc(report):
    worst = None
    for item in report["checks"].get("arcs", {}).get("items", []):
        if "table_ps" not in item or not item.get("ngspice_ps"):
            continue
        reference = max(item["ngspice_ps"], key=lambda value: abs(value - item["table_ps"]))
        error = 100.0 * (item["table_ps"] - reference) / reference
        if worst is None or abs(error) > abs(worst[1]):
            worst = (item["name"], error, item["table_ps"], reference)
    return worst


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return (result.stdout.strip() or "unknown") + ("+changes" if dirty.stdout.strip() else "")


def summary(build="build"):
    lines = ["| Variant | Corner | Extrapolated | Cell | Edge | Slews x loads | Transients | Worst midpoint (%) | Bound ratio |",
             "|---|---|---|---|---|---|---|---|---|"]
    for record in _records(build):
        for cell in record["cells"]:
            for arc in cell["arcs"]:
                lines.append(f"| {record['variant']} | {record['corner']} | {extrapolated(record['corner'])} | "
                             f"{short_name(cell['cell'])} | "
                             f"{arc['related_pin']} {arc['out_edge']} | {arc['slews']} x {arc['loads']} | "
                             f"{arc['transients']} | {arc['worst_midpoint_pct']:.2f} | {arc['worst_bound_ratio']:.2f} |")
    lines += ["", "| Configuration | Verdict | Kit median (%) | Worst arc | Error (%) |", "|---|---|---|---|---|"]
    for path in sorted(Path(build).glob("signoff/*/report.json")):
        report = json.loads(path.read_text())
        medians = ", ".join(f"{value:.2f}" for name, value in sorted(report["figures"].items())
                            if name.startswith("kit_median_error"))
        worst = _worst_arc(report)
        name, error = (worst[0], f"{worst[1]:+.2f}") if worst else ("none", "")
        lines.append(f"| {report['name']} | {report['verdict']} | {medians or 'none'} | {name} | {error} |")
    return "\n".join(lines) + "\n"


# RELEASE
def _arc_errors(report):
    """Worst delay or slew item of each cell and corner, by its miss over the bound of 5% or 2 ps."""
    worst = {}
    for item in report["checks"].get("arcs", {}).get("items", []):
        if "table_ps" not in item or not item.get("ngspice_ps"):
            continue
        cell, corner = item["name"].split("/")[:2]
        reference = max(item["ngspice_ps"], key=lambda value: abs(value - item["table_ps"]))
        miss = item["table_ps"] - reference
        ratio = abs(miss) / max(0.05 * abs(reference), 2.0)
        if (cell, corner) not in worst or ratio > worst[(cell, corner)]["ratio"]:
            worst[(cell, corner)] = dict(name=item["name"], miss_ps=miss, error_pct=100.0 * miss / reference,
                                         ratio=ratio, status=item["status"])
    return worst


def release(build="build", configs=("chains", "chains_plain", "boost")):
    run = json.loads((Path(build) / "lib" / "release.json").read_text())
    lines = [f"Run: `{run['command']}` on commit {run['commit']}, {run['cores']} cores, "
             f"{run['seconds'] / 60:.1f} min of wall time and {run['cpu_s']:.0f} s of CPU.", "",
             "| Variant | Corners | Libraries | Wall (s) | CPU (s) | Transients | Sessions | ngspice CPU in points (s) | ngspice CPU loading models (s) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for variant in run["variants"]:
        lines.append(f"| {variant['variant']} | {variant['corners']} | {variant['libraries']} | {variant['seconds']:.0f} | "
                     f"{variant['cpu_s']:.0f} | {variant['transients']} | {variant['sessions']} | "
                     f"{variant['point_cpu_s']:.0f} | {variant['load_cpu_s']:.0f} |")
    reports = {}
    for name in configs:
        path = Path(build) / "signoff" / name / "report.json"
        reports[name] = json.loads(path.read_text())
    lines += ["", "| Configuration | Verdict |", "|---|---|"]
    lines += [f"| `signoff/{name}.toml` | SIGNOFF {report['verdict'].upper()} |" for name, report in reports.items()]

    medians = {}
    for name, report in reports.items():
        for item in report["checks"].get("reference", {}).get("items", []):
            corner, kind = item["name"].split("/")
            medians[(corner, kind)] = (report["figures"].get(f"kit_median_error_{corner}_{kind}_pct"), item["status"])
    corners = sorted({corner for corner, _ in medians})
    lines += ["", "| Shipped corner | Extrapolated | Kit median, extracted (%) | Kit median, plain (%) |",
              "|---|---|---|---|"]
    for corner in corners:
        cells = []
        for kind in ("extracted", "plain"):
            value, status = medians.get((corner, kind), (None, ""))
            cells.append("not judged" if value is None else f"{value:.2f}" + ("" if status == "pass" else " (left out)"))
        lines.append(f"| {corner} | {extrapolated(corner)} | {cells[0]} | {cells[1]} |")

    for name, report in reports.items():
        worst = _arc_errors(report)
        cells = sorted({cell for cell, _ in worst})
        lines += ["", f"Worst delay or slew item of each cell and corner in `{name}`: its error, and its miss over the "
                      f"bound of 5% or 2 ps in parentheses.", "",
                  "| Corner | Extrapolated | " + " | ".join(short_name(cell) for cell in cells) + " |",
                  "|---" * (len(cells) + 2) + "|"]
        for corner in sorted({corner for _, corner in worst}):
            entries = []
            for cell in cells:
                entry = worst.get((cell, corner))
                entries.append("" if entry is None else f"{entry['error_pct']:+.2f}% ({entry['ratio']:.2f})"
                               + ("" if entry["status"] == "pass" else f" {entry['status']}"))
            lines.append(f"| {corner} | {extrapolated(corner)} | " + " | ".join(entries) + " |")
        top = max(worst.values(), key=lambda entry: entry["ratio"])
        lines += ["", f"Worst of `{name}`: {top['name']}, {top['error_pct']:+.2f}% ({top['miss_ps']:+.2f} ps), "
                      f"{top['ratio']:.2f} of the bound, {top['status']}."]
    return "\n".join(lines) + "\n"
