#!/usr/bin/env python3
"""halsh datasheet from a whole signoff run"""
import argparse
import csv
import hashlib
import json
import pathlib
import re
import string
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from halsh import held, noise, spectrum  # noqa: E402
from halsh.rawfile import read_raw, read_single  # noqa: E402

CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.MULTILINE)
POINTS = re.compile(r"^Transient timepoints = ([0-9]+)", re.MULTILINE)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.MULTILINE)
PLACED = re.compile(r"^placed x(\S+) at (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)
OUTLINE = re.compile(r"^halsh_top outline (\S+) (\S+) (\S+) (\S+)$", re.MULTILINE)

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
LEAF_CELLS = ("halsh_bias", "halsh_ota", "halsh_clkgen", "halsh_switches", "halsh_caps", "halsh_trimdac")
MACRO = "halsh_top"
SCHEMATIC_NOTE = ": simulated from the SPICE netlist"
MODEL_BENCHES = {"model"}
LOGIC_BENCHES = {"logic": "RTL and gates in Icarus", "flow": "routed controller"}
UNITS = {"us": "µs", "uV": "µV", "deg": "°"}
PERIOD = 1e-6


class DatasheetError(RuntimeError):
    pass


def fail(message):
    raise DatasheetError(message)


# Run and its inputs

def load_report(run):
    path = run / "report.json"
    if not path.is_file():
        fail(f"no report at {path}: run make signoff first")
    return json.loads(path.read_text())


def run_commit(run):
    """The commit that the run was made on, checked against the files it read."""
    path = run.parent / f"{run.name}.commit"
    if not path.is_file():
        fail(f"no {path}: the run must be started by make signoff or .ci/run, which record the commit")
    commit = path.read_text().strip()
    if not commit or commit.endswith("-dirty"):
        fail(f"the run was made on {commit or 'an unknown commit'}, not on a clean commit")
    return commit


# Files that a whole run does not read, which may change between the run and its datasheet
UNREAD = ("doc/", "tools/", "README.md", "tests/test_")


def changed_since(commit):
    """Files of the working tree that differ from the run's commit and that a run could read."""
    result = subprocess.run(["git", "diff", "--name-only", commit], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"git cannot compare the working tree with {commit}: {result.stderr.strip()}")
    untracked = subprocess.run(["git", "ls-files", "--others", "--exclude-standard"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.split()
    return [name for name in result.stdout.split() + untracked if not name.startswith(UNREAD)]


def changed_inputs(report):
    """Committed files whose content differs from what the run read."""
    tracked = set(subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.split())
    changed = []
    for name, digest in report["inputs"].items():
        if name not in tracked:
            continue
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def transistor_view(report):
    """The cells that the run simulated from extracted layouts, from the run's own notes."""
    schematic = set()
    for note in report["checks"]["spec"]["notes"]:
        if SCHEMATIC_NOTE in note:
            schematic.update(name.strip() for name in note.split(SCHEMATIC_NOTE)[0].split(","))
    if schematic:
        fail(f"the run simulated {', '.join(sorted(schematic))} from the schematic, not the drawn macro")
    return [MACRO], []


def rows():
    """Every row of the configuration, locked ones first, in file order."""
    found = []
    for name in ("signoff/halsh.limits.toml", "signoff/halsh.toml"):
        found.extend(tomllib.loads((ROOT / name).read_text()).get("spec", []))
    return found


def values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        fail(f"no {path}")
    table = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            table.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return table


def bench_figures(run, bench):
    """Every figure that a command bench printed, from each of its runs."""
    folders = sorted(path for path in (run / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        fail(f"no runs of bench {bench} in {run}")
    figures = {}
    for folder in folders:
        log = folder / "command.log"
        if not log.is_file():
            fail(f"no command.log in {folder}")
        figures[folder.name] = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    return figures


# Tables

def number(value, digits=4):
    return f"{value:.{digits}g}"


def unit_of(row):
    unit = row.get("unit", "")
    return UNITS.get(unit, unit)


def limit_text(row):
    if "min" in row:
        return f"≥ {row['min']:g}"
    if "max" in row:
        return f"≤ {row['max']:g}"
    return "printed"


def worst(row, found):
    if "min" in row:
        return min(found)
    return max(found, key=abs)


def row_view(row, drawn):
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    return "extracted macro" if drawn else "schematic"


def status_of(report):
    status = {}
    for item in report["checks"]["spec"]["items"]:
        if item["name"].startswith("pending/"):
            continue
        text = {"pass": "met", "fail": "not met"}.get(item["status"], item["status"])
        status[item["name"]] = "open" if "pending" in item else text

    # stretch rows are notes such as "stretch row droop, met on the schematic: ..."
    for note in report["checks"]["spec"]["notes"]:
        if note.startswith("stretch row "):
            name, _, text = note[len("stretch row "):].partition(", ")
            verdict = text.split(" on the ")[0].split(":")[0]
            status[name] = f"{verdict} (stretch)"
    return status


def results_table(report, table, drawn):
    status = status_of(report)
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Unit | View | Result |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for row in rows():
        bench = row["figure"].split(".")[0]
        if bench in LOGIC_BENCHES:
            continue
        cells = []
        for corner in CORNERS:
            found = table.get(row["name"], {}).get(corner)
            cells.append(number(worst(row, found)) if found else "")
        result = status.get(row["name"], "open")
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {unit_of(row)} | {row_view(row, drawn)} | {result} |")
    return "\n".join(lines)


def corner_table():
    corners = tomllib.loads((ROOT / "signoff/halsh.limits.toml").read_text())["corner"]
    lines = ["| Corner | Process | VDD | Temperature | Resistors, capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} °C "
                     f"| {passives} |")
    return "\n".join(lines)


def controller_table(report, table):
    status = status_of(report)
    lines = ["| Row | Limit | Figure | Unit | View | Result |", "|---|---|---|---|---|---|"]
    for row in rows():
        bench = row["figure"].split(".")[0]
        if bench not in LOGIC_BENCHES:
            continue
        found = table.get(row["name"], {}).get("tt")
        figure = number(worst(row, found)) if found else ""
        lines.append(f"| {row['name']} | {limit_text(row)} | {figure} | {unit_of(row)} "
                     f"| {LOGIC_BENCHES[bench]} | {status.get(row['name'], 'open')} |")
    return "\n".join(lines)


def cell_areas(build):
    """Each drawn cell's area and verdict from its own signoff run, and its size from the macro's log."""
    log = build / "layout" / f"{MACRO}.log"
    if not log.is_file():
        fail(f"no {log}: run make layout first")
    text = log.read_text()
    placed = {f"halsh_{name}": [float(value) for value in box] for name, *box in PLACED.findall(text)}
    outline = OUTLINE.search(text)
    if not outline or set(placed) != set(LEAF_CELLS):
        fail(f"{log} lacks the outline or a placed cell")
    x1, y1, x2, y2 = (float(value) for value in outline.groups())
    placed[MACRO] = [x1, y1, x2, y2]
    areas = {}
    for cell in (*LEAF_CELLS, MACRO):
        report = load_report(build / "signoff" / cell)
        area = report["figures"].get(f"{cell}.area_um2")
        if area is None:
            fail(f"the {cell} run has no area figure")
        x1, y1, x2, y2 = placed[cell]
        areas[cell] = (area, x2 - x1, y2 - y1, report["verdict"])
    return areas


def area_table(areas):
    lines = ["| Cell | Area | Size | Its own signoff run |", "|---|---|---|---|"]
    for cell, (area, width, height, verdict) in areas.items():
        lines.append(f"| {cell} | {area:.0f} µm² | {width:.1f} × {height:.1f} µm | SIGNOFF {verdict} |")
    return "\n".join(lines)


def tally(logs):
    """ngspice's CPU seconds and time points over some logs, and whether any of them ran ngspice."""
    cpu = points = 0.0
    spice = False
    for log in logs:
        text = log.read_text(errors="replace")
        times = [float(value) for value in CPU.findall(text)]
        spice = spice or bool(times)
        cpu += sum(times)
        points += sum(int(value) for value in POINTS.findall(text))
    return cpu, points, spice


def cost(run):
    """Each bench's ngspice cost over its runs, then each planted fault's reruns."""
    lines = ["| Bench | Runs | CPU seconds | Time points |", "|---|---|---|---|"]
    entries = []
    for bench in sorted(path for path in (run / "spec").iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        entries.append((bench.name, len(runs), tally(log for folder in runs for log in folder.glob("*.log"))))
    faults = run / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            runs = sorted(path for path in (fault / "run" / "spec").glob("*/*") if path.is_dir())
            entries.append((f"fault {fault.name}", len(runs),
                            tally(log for folder in runs for log in folder.glob("*.log"))))
    total_cpu = 0.0
    for name, count, (cpu, points, spice) in entries:
        total_cpu += cpu
        if spice:
            lines.append(f"| {name} | {count} | {cpu:.0f} | {points:.0f} |")
        else:
            lines.append(f"| {name} | {count} | no ngspice run | |")
    lines.append(f"| all | | {total_cpu:.0f} ({total_cpu / 60:.1f} minutes) | |")
    return "\n".join(lines)


# Plots

def raw_of(run, bench, folder, name=None):
    path = run / "spec" / bench / folder / f"{name or bench}.raw"
    if not path.is_file():
        fail(f"no {path}")
    return read_single(path)


def save(figure, path, caption):
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Comment": f"Generated by tools/datasheet.py; {caption}"})
    print(f"wrote {path}", file=sys.stderr)


def plot_held(plt, run, vdd, target):
    plot = raw_of(run, "hold", "tt")
    instants, inputs, outputs, falls = held.bench_samples(plot, vdd, 2, 8)
    time = plot["time"]
    shown = time >= falls[0] - 1e-6
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(1e6 * time[shown], plot["v(inp)"][shown] - plot["v(inn)"][shown], label="input INP − INN")
    axis.plot(1e6 * time[shown], plot["v(outp)"][shown] - plot["v(outn)"][shown], label="output OUTP − OUTN")
    axis.plot(1e6 * (falls + 450e-9), outputs, "o", label="held value read")
    axis.set_xlabel("time (µs)")
    axis.set_ylabel("differential voltage (V)")
    axis.legend(loc="lower left", fontsize=8)
    error = 1e3 * np.max(np.abs(outputs - inputs))
    axis.set_title(f"62.5 kHz, 1 Vpp: largest held error {error:.2f} mV", fontsize=10)
    save(figure, target, "bench hold at tt")


def model_record(run):
    path = run / "spec" / "model" / "tt" / "model_long.txt"
    if not path.is_file():
        fail(f"no {path}")
    return np.loadtxt(path)


def plot_spectra(plt, run, vdd, target):
    plot = raw_of(run, "sfdr", "tt")
    _, _, outputs, _ = held.bench_samples(plot, vdd, 2, 32)
    record = model_record(run)
    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.2))
    for axis, samples, name in ((axes[0], outputs, "transistors, 32 samples"),
                                (axes[1], record, f"model, {record.size} samples")):
        amplitudes = spectrum.amplitudes(samples - np.mean(samples))
        carrier = amplitudes.max()
        level = 20 * np.log10(np.maximum(amplitudes, 1e-12) / carrier)
        bins = np.arange(level.size) / samples.size
        if samples.size > 64:
            axis.plot(bins[1:], level[1:], linewidth=0.5)
        else:
            axis.plot(bins[1:], level[1:], marker="o", markersize=3)
        axis.set_ylim(-160, 5)
        axis.set_xlabel("frequency / sample rate")
        axis.set_ylabel("dBc")
        axis.set_title(name, fontsize=10)
    save(figure, target, "benches sfdr and model at tt")


def plot_settling(plt, run, vdd, corner, target):
    plot = raw_of(run, "settle", corner)
    time = plot["time"]
    output = plot["v(outp)"] - plot["v(outn)"]
    falls = held.crossings(time, plot["v(clk)"], vdd / 2, falling=True)
    rises = held.crossings(time, plot["v(clk)"], vdd / 2, falling=False)
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for fall in falls[2:4]:
        end = rises[rises > fall][0]
        window = (time >= fall) & (time <= end)
        final = held.at(time, output, end)[0]
        axis.semilogy(1e9 * (time[window] - fall), 1e3 * np.maximum(np.abs(output[window] - final), 1e-6))
    axis.axhline(0.5, color="black", linestyle="--", linewidth=1, label="0.5 mV")
    axis.set_xlabel("time after CLK falls (ns)")
    axis.set_ylabel("|error| (mV)")
    axis.set_ylim(1e-3, 2e3)
    axis.legend(fontsize=8)
    axis.set_title(f"hold settling of a full-scale step at {corner}", fontsize=10)
    save(figure, target, f"bench settle at {corner}")


def plot_trim(plt, run, vdd, target):
    plot = raw_of(run, "trim", "tt")
    codes = np.array([0, 1, 2, 4, 8, 16, 31])
    _, _, outputs, _ = held.bench_samples(plot, vdd, 2, codes.size)
    weights = [outputs[list(codes).index(1 << bit)] - outputs[0] for bit in range(5)]
    every = np.arange(32)
    levels = outputs[0] + np.array([sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in every])
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.plot(every, 1e3 * levels, ".-", linewidth=0.8, label="every code, from the group weights")
    axis.plot(codes, 1e3 * outputs, "o", label="held, shorted input")
    axis.axhline(0.0, color="black", linewidth=0.6)
    axis.set_xlabel("trim code")
    axis.set_ylabel("output offset (mV)")
    axis.legend(fontsize=8)
    axis.set_title("offset against trim code at tt", fontsize=10)
    save(figure, target, "bench trim at tt")


def plot_noise(plt, run, folder, target):
    path = run / "spec" / "noise" / folder / "noise.raw"
    if not path.is_file():
        fail(f"no {path}")
    spectra = [plot for plot in read_raw(path) if "onoise_spectrum" in plot.names]
    if len(spectra) != 1:
        fail(f"{path} has no single output noise spectrum")
    frequency = np.real(spectra[0]["frequency"])
    density = np.real(spectra[0]["onoise_spectrum"])
    # take out the a/f^2 leakage of the never-reset hold nodes, as the noise bench does
    corner_frequency = 1e3
    power = density ** 2
    leak, _, _ = noise.low_frequency_fit(frequency, power, corner_frequency, 100 * corner_frequency)
    hold = np.sqrt(np.maximum(power - leak / frequency ** 2, 0.0))
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    axis.loglog(frequency, 1e9 * density, linewidth=0.8, label=".noise as simulated")
    shown = frequency >= corner_frequency
    axis.loglog(frequency[shown], 1e9 * hold[shown], label="leakage term taken out, as integrated")
    axis.legend(fontsize=8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/√Hz)")
    axis.set_title(f"hold-phase output noise density, {folder.replace('_temp_', ', ')} °C", fontsize=10)
    save(figure, target, f"bench noise at {folder}")


def plots(run, commit):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = ROOT / "doc" / "plots"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = {corner["name"]: corner["vdd"] for corner in
           tomllib.loads((ROOT / "signoff/halsh.limits.toml").read_text())["corner"]}
    table = values(run)
    slowest = max(table["settling"], key=lambda corner: max(table["settling"][corner]))
    noisiest = max(table["noise"], key=lambda corner: max(table["noise"][corner]))
    entries = [
        ("held.png", "Held output against input", lambda target: plot_held(plt, run, vdd["tt"], target),
         "bench hold at tt, extracted macro"),
        ("spectra.png", "Spectrum of the 32-sample transistor record beside the 4096-point model record",
         lambda target: plot_spectra(plt, run, vdd["tt"], target),
         "benches sfdr and model at tt, the transistor record from the extracted macro and the model record with its noise on"),
        ("settling.png", "Settling of the hold", lambda target: plot_settling(plt, run, vdd[slowest], slowest, target),
         f"bench settle at {slowest}, the slowest corner, extracted macro"),
        ("trim.png", "Offset against trim code", lambda target: plot_trim(plt, run, vdd["tt"], target),
         "bench trim at tt, extracted macro"),
        ("noise.png", "Output noise spectral density in hold",
         lambda target: plot_noise(plt, run, f"{noisiest}_temp_85", target),
         f"bench noise at {noisiest} and 85 °C, the noisiest corner, extracted macro"),
    ]
    lines = []
    for name, title, draw, source in entries:
        draw(folder / name)
        plt.close("all")
        lines.append(f"**{title}** ({source}, run on {commit})\n\n![{title}](plots/{name})\n")
    return "\n".join(lines)


def layout_plots():
    lines = []
    for cell in (*LEAF_CELLS, MACRO):
        path = ROOT / "doc" / "layout" / f"{cell}.png"
        if not path.is_file():
            fail(f"no {path}: run make pictures")
        lines.append(f"**{cell}** (drawn by make layout, pictured by make pictures)\n\n![{cell}](layout/{cell}.png)\n")
    return "\n".join(lines)


# Datasheet

def controller_text(run):
    figures = bench_figures(run, "flow")
    if len(figures) != 1:
        fail(f"expected one run of the flow bench, found {len(figures)}")
    flow = next(iter(figures.values()))
    needed = ("core_area_um2", "die_area_um2", "cell_count")
    missing = [name for name in needed if name not in flow]
    if missing:
        fail(f"the flow bench printed no {', '.join(missing)}")
    return (f"halsh_ctrl is taken through the kit's stock OpenROAD flow with sg13g2_stdcell at the slow and "
            f"fast Liberty corners with a 5 % derate. It has {flow['cell_count']:.0f} cells (fillers not counted) on a core of "
            f"{flow['core_area_um2']:.0f} µm² in a die of {flow['die_area_um2']:.0f} µm². Its logic bench "
            f"runs the RTL in Icarus around the real-number model.")


def testmode_table(run):
    figures = bench_figures(run, "testmode")
    names = (("trimmed_offset_mv", "Offset after trim (mV)"), ("offset_mv", "Offset before trim (mV)"),
             ("gain", "Gain"), ("code", "Trim code"), ("group_spread_mv", "Widest group spread (mV)"))
    samples = sorted(figures)
    lines = ["| Figure | " + " | ".join(sample.replace("_", " ") for sample in samples) + " |",
             "|---|" + "---|" * len(samples)]
    for name, label in names:
        missing = [sample for sample in samples if name not in figures[sample]]
        if missing:
            fail(f"the testmode bench printed no {name} in {', '.join(missing)}")
        digits = 6 if name == "gain" else 4
        lines.append(f"| {label} | " + " | ".join(number(figures[sample][name], digits) for sample in samples) + " |")
    return "\n".join(lines)


def model_table(run):
    figures = bench_figures(run, "model")
    if set(figures) != {"tt"}:
        fail(f"expected one model run at tt, found {', '.join(sorted(figures))}")
    found = figures["tt"]
    names = (("gain", "Gain G", ""), ("offset_mv", "Offset V_os at code 15.5", "mV"),
             ("step_mv", "Trim step s", "mV"), ("a2_per_v", "a2", "1/V"), ("a3_per_v2", "a3", "1/V²"),
             ("aperture_ns", "Sample instant after the CLK fall", "ns"), ("tau_ns", "Settling time constant", "ns"),
             ("slew_v_per_us", "Slew rate", "V/µs"), ("beta", "Feedback factor β", ""),
             ("cs_pf", "Sampling capacitance Cs", "pF"), ("ktc_uv", "Sampled noise, sqrt(2kT/(β·Cs))", "µV"),
             ("rms_error_mv", "Model against transistors, rms over 32 samples", "mV"),
             ("transistor_sfdr_db", "Transistors' SFDR, 32 samples", "dB"),
             ("sfdr_4096_db", "Model's SFDR, 4096 samples with noise", "dB"))
    lines = ["| Parameter or figure | Value | Unit |", "|---|---|---|"]
    for name, label, unit in names:
        if name not in found:
            fail(f"the model bench printed no {name}")
        lines.append(f"| {label} | {number(found[name], 7 if name == 'gain' else 4)} | {unit} |")
    return "\n".join(lines)


def write(run, build):
    report = load_report(run)
    commit = run_commit(run)
    changed = changed_inputs(report) + changed_since(commit)
    if changed:
        fail(f"files changed since the run: {', '.join(sorted(set(changed)))}")
    drawn, schematic = transistor_view(report)
    table = values(run)
    areas = cell_areas(build)
    blocks = sum(area for cell, (area, *_) in areas.items() if cell != MACRO)
    macro_area, width, height, _ = areas[MACRO]

    run_line = (f"Every figure here comes from the whole `signoff run signoff/halsh.toml` on commit {commit}, "
                f"which ended SIGNOFF {report['verdict']}, and this page was written from that run by "
                f"tools/datasheet.py.")
    intro = ("Each row is the worst value at each corner, over the mismatch samples where the row has them. "
             "\"Extracted macro\" means the whole circuit simulated from the extraction of the drawn macro "
             f"{MACRO}, every block and the routes between them, with capacitance only and parallel fingers "
             "merged. \"Model\" rows come from the real-number model, whose parameters the model bench takes "
             "from runs of the extracted macro at the same corner.")
    notes = ("The noise row is an estimate: ngspice has no periodic noise analysis, so the hold-phase noise "
             "comes from .noise to 100 MHz at the hold operating point, and the sampled kT/C is added as "
             "2kT/(β·Cs). Stretch rows are printed and gate nothing.")
    area_text = (f"Every block is drawn, and the six take {blocks / 1e6:.4f} mm². The macro {MACRO} places them "
                 f"with its routing channel, summing-node routes and supply rings in an outline of "
                 f"{width:.1f} × {height:.1f} µm ({macro_area / 1e6:.4f} mm²), against a budget of 0.08 mm² "
                 f"with four channels.")
    fields = {
        "run_line": run_line,
        "corner_table": corner_table(),
        "results_intro": intro,
        "results_table": results_table(report, table, drawn),
        "results_notes": notes,
        "testmode_table": testmode_table(run),
        "model_table": model_table(run),
        "controller_text": controller_text(run),
        "controller_table": controller_table(report, table),
        "area_text": area_text,
        "area_table": area_table(areas),
        "plots": plots(run, commit),
        "layout_plots": layout_plots(),
    }
    template = string.Template((ROOT / "tools" / "datasheet_template.md").read_text())
    text = "<!-- Generated by tools/datasheet.py from a whole signoff run; do not edit by hand. -->\n"
    text += template.substitute(fields)
    target = ROOT / "doc" / "datasheet.md"
    target.write_text(text)
    print(f"wrote {target.relative_to(ROOT)}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build",
                        help="build folder of the run (default: this checkout's)")
    parser.add_argument("--tables", action="store_true", help="print the README's row and CPU tables only")
    arguments = parser.parse_args()
    run = arguments.build / "signoff" / "halsh"
    try:
        if arguments.tables:
            report = load_report(run)
            drawn, _ = transistor_view(report)
            print(f"verdict: {report['verdict']}\n")
            print(results_table(report, values(run), drawn))
            print()
            print(controller_table(report, values(run)))
            print()
            print(cost(run))
        else:
            write(run, arguments.build)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
