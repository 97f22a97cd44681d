#!/usr/bin/env python3
"""Run each block's shortest testbench at the crossings and write doc/crossings.md"""
import concurrent.futures
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "benches/blocks/crossings.toml"
OUT = ROOT / "build" / "crossings"
REPORT = ROOT / "doc" / "crossings.md"
WORKERS = 4
NOMINAL_STEP = 0.5
STEP_LIMIT = 0.8
STEP_BUDGET = 0.05

CROSSINGS = [
    ("fast_hot_low", "ff, 1.08 V, 85 °C, bcs"),
    ("slow_bcs_cold", "ss, 1.08 V, -20 °C, bcs"),
    ("slow_bcs_hot", "ss, 1.08 V, 85 °C, bcs"),
    ("fast_wcs_cold", "ff, 1.32 V, -20 °C, wcs"),
    ("fast_wcs_hot", "ff, 1.32 V, 85 °C, wcs"),
]

# block, its shortest testbench, and the figures shown in the tables
BENCHES = [
    ("halsh_bias", "bias_startup", ["time_us", "sink_settle_us", "unit_settle_us", "idd_end_ua"]),
    ("halsh_ota", "ota_ac", ["gain_db", "gain_hi_db", "gain_lo_db", "pm_hold_deg", "pm_cm_deg", "gm1_us"]),
    ("halsh_clkgen", "clkgen_timing", ["ph1_after_clk_ns", "ph1a_lead_ns", "ph2_after_ph1_ns", "ph2_nonoverlap_ns"]),
    ("halsh_switches", "switches_ron", ["boot_p_max_ohm", "boot_spread_pct", "hold_max_ohm", "short_vcm_ohm",
                                        "mux_cm_max_ohm"]),
    ("halsh_switches", "switches_stress", ["max_device_v", "max_vgs_v", "max_vds_v", "boot_mn7_vds_v", "hold_input_na"]),
    ("halsh_caps", "caps_ac", ["cs_p_pf", "cs_n_pf", "cout_pf"]),
    ("halsh_trimdac", "trimdac_dc", ["step_mv", "iunit_na"]),
]

FIGURES = re.compile(r"^(\S+) (\S+)(?: \S+)?: (.*)$")
ROW = re.compile(r"^row (\S+), (.*)$")


def run(bench, corner):
    """One signoff sim run; returns its command, exit code, figures, row lines and output tail."""
    folder = OUT / f"{bench}_{corner}"
    subprocess.run(["rm", "-rf", str(folder)], check=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder.relative_to(ROOT))]
    print(f"running {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    figures, rows = {}, []
    for line in result.stdout.splitlines():
        match = FIGURES.match(line)
        if match and match.group(1) == bench and "=" in match.group(3):
            for pair in match.group(3).split(", "):
                name, _, value = pair.partition("=")
                figures[name] = value
        elif ROW.match(line):
            rows.append(line)
    tail = (result.stdout + result.stderr).strip().splitlines()[-3:]
    return " ".join(command), result.returncode, figures, rows, tail


def main():
    jobs = [(bench, corner) for _, bench, _ in BENCHES for corner, _ in CROSSINGS]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))

    lines = ["# Crossings", "",
             "Each block's shortest testbench was run once at the crossings that the operating ranges allow beyond "
             "the four sign-off corners. The runs are outside CI: `make crossings` (tools/crossings.py) runs "
             f"`signoff sim {CONFIG} BENCH --corner CROSSING` for each and writes this page. Every block is "
             "simulated from its extracted layout. Rows named x_* are the project's own block rows in that configuration, taken "
             "from the plan's timing targets and budgets; signoff sim judges them.", "",
             "| Crossing | Process, supply, temperature, passives |", "|---|---|"]
    lines += [f"| {corner} | {about} |" for corner, about in CROSSINGS]
    failures = []
    for block, bench, shown in BENCHES:
        lines += ["", f"## {block} ({bench})", "", "| Crossing | " + " | ".join(shown) + " |",
                  "|---|" + "---|" * len(shown)]
        for corner, _ in CROSSINGS:
            command, code, figures, rows, tail = results[(bench, corner)]
            lines.append(f"| {corner} | " + " | ".join(figures.get(name, "none") for name in shown) + " |")
            unmet = [row for row in rows if ", met" not in row]
            if code != 0 or unmet or not figures:
                failures.append((bench, corner, command, code, unmet or tail))
        lines += ["", f"Command: `signoff sim {CONFIG} {bench} --corner CROSSING`."]
    steps = [float(results[("trimdac_dc", corner)][2].get("step_mv", "nan")) for corner, _ in CROSSINGS]
    row = "holds" if max(steps) <= STEP_LIMIT else "does not hold"
    budget = "holds" if max(abs(step / NOMINAL_STEP - 1) for step in steps) <= STEP_BUDGET else "does not"
    lines += ["", "## Trim step", "",
              f"The trim step ranges from {min(steps):.3f} to {max(steps):.3f} mV over the crossings, "
              f"{100 * (min(steps) / NOMINAL_STEP - 1):+.0f} % to {100 * (max(steps) / NOMINAL_STEP - 1):+.0f} % "
              f"from the nominal {NOMINAL_STEP} mV that the production trim assumes. The trim_step row "
              f"(at most {STEP_LIMIT} mV) {row}, and the plan's budget of ±{100 * STEP_BUDGET:.0f} % {budget}. "
              "The residual after trim grows by the step's error times the offset being corrected."]
    lines += ["", "## Failures", ""]
    if failures:
        for bench, corner, command, code, detail in failures:
            lines.append(f"- {bench} at {corner} (exit {code}), from `{command}`:")
            lines += [f"  - {text}" for text in detail]
    else:
        lines.append("None: every run exited 0, printed its figures and met its rows.")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"wrote {REPORT.relative_to(ROOT)}: {len(jobs)} runs, {len(failures)} with a failure")
    return 0


if __name__ == "__main__":
    sys.exit(main())
