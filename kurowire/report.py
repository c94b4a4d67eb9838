import json
import subprocess
from pathlib import Path

from .kit import short_name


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
    lines = ["| Variant | Corner | Cell | Edge | Slews x loads | Transients | Worst midpoint (%) | Bound ratio |",
             "|---|---|---|---|---|---|---|---|"]
    for record in _records(build):
        for cell in record["cells"]:
            for arc in cell["arcs"]:
                lines.append(f"| {record['variant']} | {record['corner']} | {short_name(cell['cell'])} | "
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
