#!/usr/bin/env python3
"""halsh datasheet tables from a whole signoff run"""
import json
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "signoff" / "halsh"
CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
POINTS = re.compile(r"^Transient timepoints = ([0-9]+)", re.MULTILINE)


LEAF_CELLS = ("halsh_bias", "halsh_ota", "halsh_clkgen", "halsh_switches", "halsh_caps", "halsh_trimdac")
SCHEMATIC_NOTE = ": simulated from the SPICE netlist"


def view(spec):
    """The cells that the run simulated from extracted layouts, from the run's own notes."""
    schematic = set()
    for note in spec["notes"]:
        if SCHEMATIC_NOTE in note:
            schematic.update(name.strip() for name in note.split(SCHEMATIC_NOTE)[0].split(","))
    unknown = schematic - set(LEAF_CELLS)
    if unknown:
        sys.exit(f"the report names cells that are not leaf blocks: {', '.join(sorted(unknown))}")
    drawn = [name for name in LEAF_CELLS if name not in schematic]
    return "extracted " + ", ".join(drawn) if drawn else "schematic"


def results(report):
    spec = report["checks"]["spec"]
    seen = view(spec)
    lines = ["| Row | Result | Worst case | View |", "|---|---|---|---|"]
    for item in spec["items"]:
        if item["name"].startswith("pending/"):
            continue
        status = {"pass": "met", "fail": "not met"}.get(item["status"], item["status"])
        if "pending" in item:
            status = "open"
        lines.append(f"| {item['name']} | {status} | {item['text']} | {seen if 'pending' not in item else ''} |")
    for note in spec["notes"]:
        if note.startswith("stretch row"):
            name, _, text = note[len("stretch row "):].partition(", ")
            lines.append(f"| {name} (stretch) | printed | {text} | {seen} |")
    return "\n".join(lines)


def cost():
    lines = ["| Bench | Runs | CPU seconds | Time points |", "|---|---|---|---|"]
    total_cpu = 0.0
    for bench in sorted(path for path in (RUN / "spec").iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        cpu = points = 0.0
        for run in runs:
            found = False
            for log in run.glob("*.log"):
                text = log.read_text(errors="replace")
                times = [float(value) for value in CPU.findall(text)]
                if times:
                    found = True
                cpu += sum(times)
                points += sum(int(value) for value in POINTS.findall(text))
            if not found:
                sys.exit(f"no analysis time in any log of {run}")
        total_cpu += cpu
        lines.append(f"| {bench.name} | {len(runs)} | {cpu:.0f} | {points:.0f} |")
    lines.append(f"| all | | {total_cpu:.0f} ({total_cpu / 60:.1f} minutes) | |")
    return "\n".join(lines)


def main():
    report_path = RUN / "report.json"
    if not report_path.is_file():
        sys.exit(f"no report at {report_path}: run make signoff first")
    report = json.loads(report_path.read_text())
    print(f"verdict: {report['verdict']}\n")
    print(results(report))
    print()
    print(cost())


if __name__ == "__main__":
    main()
