#!/usr/bin/env python3
"""halsh model bench: model parameters from block runs, then the model against the transistors"""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

import numpy as np  # noqa: E402

from halsh import held, holdpoint, model, ngspice, noise, spectrum  # noqa: E402
from halsh.rawfile import read_single  # noqa: E402

ROOT = ngspice.project_root()
PERIOD = 1e-6
CLOCK_FALL = 500.5e-9
READ_DELAY = 450e-9
CODE_IN_FORCE = 16
OTHER_CODE = 0
REFERENCE = 0.4
LEAD_IN = 3

# input levels and ramps of the parameter run, differential volts and V/s
DC_LEVELS = (-0.5, -1 / 3, -1 / 6, 0.0, 1 / 6, 1 / 3, 0.5)
RAMPS = ((-0.25, 1.5e6), (-0.25, -1.5e6), (0.0, 1.5e6), (0.0, -1.5e6), (0.25, 1.5e6), (0.25, -1.5e6))
RAMP_HALF = 100e-9
INPUT_CHANGE = 120e-9
EDGE = 1e-9

# sine records
SINE_FREQUENCY = 468.75e3
SINE_LEAD_IN = 2
SINE_COUNT = 32
SINE_PARTS = 2
LONG_COUNT = 4096
LONG_BIN = 1919
LONG_GRID_NS = 1.0
FINE_GRID_NS = 0.1
MODEL_SEED = 1


PARAMETER_DECK = """* halsh model parameter run
{head}
* test mux, trim code and input by period
{sources}
rsel1 sel1_source sel1 1k
rsel0 sel0_source sel0 1k
rinp inp_source inp 2k
rinn inn_source inn 2k

{control}"""

SINE_DECK = """* halsh model sine run {name}
{head}
.include {root}/benches/include/normal_mode.spice

* 1 Vpp differential at 468.75 kHz through 2 kohm a side
vinp inp_source 0 sin({{vdd/2}} {amplitude} 468.75k 0 0 0)
vinn inn_source 0 sin({{vdd/2}} {negative} 468.75k 0 0 0)
rinp inp_source inp 2k
rinn inn_source inn 2k

{control}"""

SAVED = "v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a) v(xdut.ph1) v(xdut.ph2)"


def schedule():
    """(sel, code, level, slope) for every period of the parameter run."""
    periods = [("01", CODE_IN_FORCE, 0.0, 0.0)] * LEAD_IN
    periods += [("01", CODE_IN_FORCE, 0.0, 0.0)] * 2
    periods += [("01", OTHER_CODE, 0.0, 0.0)] * 2
    periods += [("10", CODE_IN_FORCE, 0.0, 0.0)] * 2
    periods += [("11", CODE_IN_FORCE, 0.0, 0.0)] * 2
    periods += [("00", CODE_IN_FORCE, level, 0.0) for level in DC_LEVELS]
    periods += [("00", CODE_IN_FORCE, level, slope) for level, slope in RAMPS]
    return periods


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.9g}" for time, value in points) + ")"


def digital_points(bits, vdd):
    """Levels changing 50 ns after each CLK rise, as the controller would change them."""
    points = []
    for period, bit in enumerate(bits):
        level = vdd if bit else 0.0
        if period == 0:
            points.append((0.0, level))
        elif bit != bits[period - 1]:
            change = period * PERIOD + 50e-9
            points += [(change, vdd - level), (change + EDGE, level)]
    return points


def input_points(periods):
    """Differential source by period: DC levels, or ramps through their level at the CLK fall."""
    points = [(0.0, 0.0)]
    for period, (_, _, level, slope) in enumerate(periods):
        fall = period * PERIOD + CLOCK_FALL
        if period:
            change = fall - PERIOD + INPUT_CHANGE
            points += [(change, points[-1][1]), (change + 10e-9, level - slope * RAMP_HALF)]
        if slope:
            points += [(fall - RAMP_HALF, level - slope * RAMP_HALF), (fall + RAMP_HALF, level + slope * RAMP_HALF)]
    return points


def source_lines(periods, vdd):
    lines = []
    sel = [(int(select[0]), int(select[1])) for select, _, _, _ in periods]
    for index, name in ((0, "vsel1 sel1_source"), (1, "vsel0 sel0_source")):
        lines.append(f"{name} 0 {pwl(digital_points([pair[index] for pair in sel], vdd))}")
    for bit in range(5):
        bits = [code >> bit & 1 for _, code, _, _ in periods]
        lines.append(f"vtrim{bit} trim{bit}_source 0 {pwl(digital_points(bits, vdd))}")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")
    differential = input_points(periods)
    plus = [(time, vdd / 2 + value / 2) for time, value in differential]
    minus = [(time, vdd / 2 - value / 2) for time, value in differential]
    lines.append(f"vinp inp_source 0 {pwl(plus)}")
    lines.append(f"vinn inn_source 0 {pwl(minus)}")
    return "\n".join(lines)


def head_text(folder):
    return ngspice.circuit_includes(folder / "model.header.spice", os.environ["SIGNOFF_NETLIST"])


def run_parameters(folder, vdd):
    periods = schedule()
    deck = folder / "parameters.sp"
    control = ngspice.transient_control("parameters", SAVED, len(periods) + 0.05)
    deck.write_text(PARAMETER_DECK.format(head=head_text(folder), sources=source_lines(periods, vdd),
                                          control=control))
    ngspice.run(deck, folder)
    return periods, read_single(folder / "parameters.raw")


def run_sine(folder, part):
    """One part of the sfdr stimulus's 32 samples, each part after its own lead-in.

    Each part covers 16 samples, 7.5 periods of the sine, so the second part is the first one's
    stimulus inverted. The two run side by side to halve the bench's longest run.
    """
    name = f"sine_{part + 1}"
    amplitude = 0.25 if part % 2 == 0 else -0.25
    deck = folder / f"{name}.sp"
    control = ngspice.transient_control(name, SAVED, SINE_LEAD_IN + SINE_COUNT // SINE_PARTS + 0.6)
    deck.write_text(SINE_DECK.format(name=name, head=head_text(folder), root=ROOT, amplitude=amplitude,
                                     negative=-amplitude, control=control))
    ngspice.run(deck, folder)
    return read_single(folder / f"{name}.raw")


def run_beta(folder):
    """Feedback factor at 10 kHz from the hold operating point, as the noise bench takes it."""
    voltages = holdpoint.snapshot(folder)
    results = holdpoint.loop_runs(folder, voltages, points=5, start=1e3, stop=1e4, modes=("differential",))
    return float(np.real(results["beta"][-1]))


def phase_delays(plot, vdd, falls):
    """Mean PH1A fall, PH1 fall and PH2 rise after the CLK falls, in seconds."""
    delays = []
    for name, falling in (("v(xdut.ph1a)", True), ("v(xdut.ph1)", True), ("v(xdut.ph2)", False)):
        edges = held.crossings(plot["time"], plot[name], vdd / 2, falling=falling)
        after = []
        for fall in falls:
            near = edges[(edges > fall - 5e-9) & (edges < fall + 20e-9)]
            if near.size != 1:
                raise held.WaveformError(f"no single {name} edge near the CLK fall at {fall:.4g} s")
            after.append(near[0] - fall)
        delays.append(float(np.mean(after)))
    return delays


def extract(periods, plot, vdd):
    """Model parameters from the parameter run, SI units."""
    count = len(periods) - LEAD_IN
    _, _, outputs, falls = held.bench_samples(plot, vdd, LEAD_IN, count, READ_DELAY)
    rows = periods[LEAD_IN:]
    nominal = (LEAD_IN + np.arange(count)) * PERIOD + CLOCK_FALL

    def select(wanted):
        return [index for index, row in enumerate(rows) if wanted(*row)]

    def mean_of(indices):
        return float(np.mean(outputs[indices]))

    # trim step and the test mux readings
    short = select(lambda sel, code, level, slope: sel == "01" and code == CODE_IN_FORCE)
    other = select(lambda sel, code, level, slope: sel == "01" and code == OTHER_CODE)
    plus = select(lambda sel, code, level, slope: sel == "10")
    minus = select(lambda sel, code, level, slope: sel == "11")
    step = (mean_of(short) - mean_of(other)) / (CODE_IN_FORCE - OTHER_CODE)
    repeat = max(np.ptp(outputs[indices]) for indices in (short, other, plus, minus))

    # static transfer through the input path
    dc = select(lambda sel, code, level, slope: sel == "00" and slope == 0.0)
    static = model.static_fit([rows[index][2] for index in dc], outputs[dc])

    # sample instant from the ramps
    ramps = select(lambda sel, code, level, slope: sel == "00" and slope != 0.0)
    delays = model.aperture_delays([rows[index][2] for index in ramps], [rows[index][3] for index in ramps],
                                   outputs[ramps], static)
    apertures = nominal[ramps] + delays - falls[ramps]

    # clock phases and hold settling of the full-scale levels
    ph1a, ph1, ph2 = phase_delays(plot, vdd, falls)
    output = plot["v(outp)"] - plot["v(outn)"]
    slews, taus = [], []
    for index in select(lambda sel, code, level, slope: sel == "00" and slope == 0.0 and abs(level) == 0.5):
        slew, tau = model.settling(plot["time"], output, falls[index] + ph2, falls[index] + READ_DELAY)
        slews.append(slew)
        taus.append(tau)

    return {
        "static": static,
        "step": step,
        "offset": static.offset - (CODE_IN_FORCE - 15.5) * step,
        "short_offset": mean_of(short) - (CODE_IN_FORCE - 15.5) * step,
        "reference_gain": (mean_of(plus) - mean_of(minus)) / (2 * REFERENCE),
        "repeat": repeat,
        "aperture": float(np.mean(apertures)),
        "aperture_spread": float(np.ptp(apertures)),
        "ph1a": ph1a, "ph1": ph1, "ph2": ph2,
        "slew": float(np.mean(slews)), "tau": float(np.mean(taus)),
    }


def model_parameters(found, beta, sampling, temp):
    """Testbench parameters in the model's units."""
    static = found["static"]
    return {
        "GAIN": static.gain, "OFFSET": found["offset"], "STEP": found["step"], "A2": static.a2, "A3": static.a3,
        "APERTURE": found["aperture"] * 1e9, "PH1A_DELAY": found["ph1a"] * 1e9, "PH1_DELAY": found["ph1"] * 1e9,
        "PH2_DELAY": found["ph2"] * 1e9, "TAU": found["tau"] * 1e9, "SLEW": found["slew"] * 1e-6,
        "BETA": beta, "CS": sampling, "TEMPERATURE": temp,
    }


def model_record(folder, name, parameters, settings, count):
    """Held values of the model testbench in Icarus."""
    image = folder / f"{name}.vvp"
    record = folder / f"{name}.txt"
    options = [f"-Phalsh_model_tb.{key}={value!r}" for key, value in {**parameters, **settings}.items()]
    sources = [str(ROOT / "model" / "halsh_model.sv"), str(ROOT / "model" / "halsh_model_tb.sv")]
    log = folder / f"{name}.log"
    print(f"running the model testbench {name} in Icarus", file=sys.stderr)
    with open(log, "w") as handle:
        for command in (["iverilog", "-g2012", "-o", str(image)] + options + sources,
                        ["vvp", "-n", str(image), f"+record={record}"]):
            handle.write(" ".join(command) + "\n")
            handle.flush()
            result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=600)
            if result.returncode != 0:
                raise ngspice.SimulationError(f"{command[0]} failed (exit {result.returncode}), see {log}")
    errors = [line for line in log.read_text().splitlines() if re.match(r"\s*(ERROR|FATAL)", line)]
    if errors:
        raise ngspice.SimulationError(f"the model reported {len(errors)} errors: {errors[0]}; see {log}")
    return model.read_record(record, count)


def analysis_seconds(folder):
    total = 0.0
    for log in folder.glob("*.log"):
        for match in re.finditer(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log.read_text(errors="replace")):
            total += float(match.group(1))
    return total


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    ngspice.write_spiceinit(folder)
    (folder / "model.header.spice").write_text(ngspice.corner_header(os.environ["SIGNOFF_HEADER"]))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    sampling = holdpoint.sampling_capacitance(holdpoint.cells(), os.environ.get("SIGNOFF_CAP"))

    # run the four transistor runs side by side, so that the bench takes about as long as its longest run
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        parameter_run = pool.submit(run_parameters, folder, vdd)
        sine_runs = [pool.submit(run_sine, folder, part) for part in range(SINE_PARTS)]
        beta_run = pool.submit(run_beta, folder)
        periods, parameter_plot = parameter_run.result()
        sine_plots = [run.result() for run in sine_runs]
        beta = beta_run.result()

    # model parameters
    found = extract(periods, parameter_plot, vdd)
    parameters = model_parameters(found, beta, sampling, temp)
    for key, value in parameters.items():
        print(f"model parameter {key} = {value:.9g}", file=sys.stderr)
    print(f"repeated readings within {1e6 * found['repeat']:.2f} uV, ramps' sample instants within "
          f"{1e12 * found['aperture_spread']:.1f} ps", file=sys.stderr)

    # transistor sine record
    transistor, falls = [], []
    for part, plot in enumerate(sine_plots):
        _, _, outputs, part_falls = held.bench_samples(plot, vdd, SINE_LEAD_IN, SINE_COUNT // SINE_PARTS, READ_DELAY)
        transistor.append(outputs)
        falls.append(part_falls)
    transistor, falls = np.concatenate(transistor), np.concatenate(falls)
    clock_fall = float(np.mean(falls - np.round(falls / PERIOD - 0.5) * PERIOD))

    # model records: the same sine without noise, then a long one with noise
    common = {"CLOCK_FALL": clock_fall * 1e9, "READ_DELAY": READ_DELAY * 1e9, "CODE": CODE_IN_FORCE,
              "LEAD_IN": SINE_LEAD_IN, "SEED": MODEL_SEED}
    short_record = model_record(folder, "model_sine", parameters,
                                {**common, "FREQUENCY": SINE_FREQUENCY, "GRID": FINE_GRID_NS, "NOISE": 0,
                                 "COUNT": SINE_COUNT}, SINE_COUNT)
    long_record = model_record(folder, "model_long", parameters,
                               {**common, "FREQUENCY": LONG_BIN / LONG_COUNT / PERIOD, "GRID": LONG_GRID_NS,
                                "NOISE": 1, "COUNT": LONG_COUNT}, LONG_COUNT)
    difference = short_record - transistor

    figure("rms_error_mv", 1e3 * model.rms_error(short_record, transistor))
    figure("max_error_mv", 1e3 * np.max(np.abs(difference)))
    figure("sfdr_4096_db", spectrum.sfdr_db(long_record, LONG_BIN))
    figure("transistor_sfdr_db", spectrum.sfdr_db(transistor, 15))
    figure("gain", parameters["GAIN"])
    figure("offset_mv", 1e3 * abs(parameters["OFFSET"]))
    figure("step_mv", 1e3 * parameters["STEP"])
    figure("mux_offset_mv", 1e3 * abs(found["short_offset"]))
    figure("mux_gain", found["reference_gain"])
    figure("a2_per_v", parameters["A2"])
    figure("a3_per_v2", parameters["A3"])
    figure("aperture_ns", parameters["APERTURE"])
    figure("ph1a_ns", parameters["PH1A_DELAY"])
    figure("ph1_ns", parameters["PH1_DELAY"])
    figure("ph2_ns", parameters["PH2_DELAY"])
    figure("tau_ns", parameters["TAU"])
    figure("slew_v_per_us", parameters["SLEW"])
    figure("beta", beta)
    figure("cs_pf", sampling * 1e12)
    figure("ktc_uv", 1e6 * noise.ktc_rms(sampling, beta, temp))
    print(f"ngspice analysis time {analysis_seconds(folder):.1f} s", file=sys.stderr)


if __name__ == "__main__":
    main()
