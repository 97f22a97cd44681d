#!/usr/bin/env python3
"""halsh test mode bench"""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from halsh import ngspice, testmode, trim  # noqa: E402
from halsh.held import at, crossings  # noqa: E402
from halsh.rawfile import read_single  # noqa: E402

ROOT = ngspice.project_root()
CODE_IN_FORCE = 16
RESET_END = 1.25
TEST_RISE = 1.75
SEQUENCE_STOP = 28.1
LEAD_IN = 2
SAMPLES = 3
READ_DELAY = 450e-9
PROBES = "v(clk) v(sel1) v(sel0) v(busy) v(outp) v(outn)"

# ngspice exits 0 and prints no error when d_cosim cannot load ivlng or the compiled controller.
COSIM_FAILED = re.compile(r"failed to load|unable to open input file|cannot open shared library", re.IGNORECASE)

DECK = """* halsh test mode run {name}
{includes}

* input pins at mid-supply
vinp inp_source 0 {{vdd/2}}
vinn inn_source 0 {{vdd/2}}
rinp inp_source inp 2k
rinn inn_source inn 2k

* trim code
{trim}

{select}

{control}"""

# The SEL drivers copy sg13g2_dfrbp_1 in sg13g2_stdcell_typ_1p20V_25C at a 0.1 ns clock slew:
# CLK to Q of 0.21 to 0.23 ns at no load (d_cosim delay plus half the ramp), its intrinsic
# 20-80 % transitions taken to 0-100 %, and 2.5 kOhm, between its rising and falling output
# resistance (2.9 and 2.1 kOhm from the growth of the transition with load).
CONTROLLER = """* controller in Icarus, clocked from the CLK pin
actrl_in [clk rst_n test] [clk_d rst_n_d test_d] ctrl_input
.model ctrl_input adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
actrl [clk_d rst_n_d test_d] [sel1_d sel0_d busy_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=0.2n
actrl_out [sel1_d sel0_d busy_d] [sel1_drive sel0_drive busy_drive] ctrl_output
.model ctrl_output dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=33p t_fall=27p
rsel1 sel1_drive sel1 2.5k
rsel0 sel0_drive sel0 2.5k
rbusy busy_drive busy 2.5k
cbusy busy 0 5f

* reset for the first period, then TEST rising in a hold
vrst rst_n 0 pwl(0 0 {reset}u 0 {reset_edge}u {{vdd}})
vtest test 0 pwl(0 0 {test}u 0 {test_edge}u {{vdd}})
"""

SHORTED = """* shorted input (SEL = 01) from the same drive as the controller's
vsel1 sel1_drive 0 0
vsel0 sel0_drive 0 {vdd}
vbusy busy_drive 0 0
rsel1 sel1_drive sel1 2.5k
rsel0 sel0_drive sel0 2.5k
rbusy busy_drive busy 2.5k
cbusy busy 0 5f
"""


class BenchError(RuntimeError):
    pass


def compile_controller(folder):
    """The controller's RTL in a timescaled wrapper, compiled for ivlng."""
    target = folder / "halsh_ctrl.vvp"
    command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(target),
               str(ROOT / "benches" / "testmode" / "halsh_ctrl_cosim.sv")]
    print("compiling the controller: " + " ".join(command), file=sys.stderr)
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed") from None
    log = result.stdout + result.stderr
    (folder / "iverilog.log").write_text(log)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed (exit {result.returncode}): {log.strip()}")
    if log.strip():
        print(log.strip(), file=sys.stderr)
    return target


def simulate(folder, name, select, code, stop):
    deck = folder / f"{name}.sp"
    includes = ngspice.circuit_includes(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    # ngspice lowers trtol from 7 to 1 for the whole circuit once an XSPICE device is in, so set it back
    control = ngspice.transient_control(name, PROBES, stop, options=("set xtrtol=7",))
    deck.write_text(DECK.format(name=name, includes=includes, trim=ngspice.trim_sources(code), select=select,
                                control=control))
    log = ngspice.run(deck, folder)
    failed = [line for line in log.splitlines() if COSIM_FAILED.search(line)]
    if failed:
        raise BenchError(f"{deck} ran without the controller: {' | '.join(failed[:2])}")
    seconds = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    points = re.search(r"Transient timepoints = (\d+)", log)
    if seconds and points:
        print(f"{name}: {float(seconds.group(1)):.1f} s of analysis, {points.group(1)} time points", file=sys.stderr)
    return read_single(folder / f"{name}.raw")


def held_output(plot, falls):
    return at(plot["time"], plot["v(outp)"] - plot["v(outn)"], falls + READ_DELAY)


def check_busy(plot, group_falls, instants, vdd):
    """BUSY high at every sample of the sequence and low once SEL has returned to 00."""
    time, busy = plot["time"], plot["v(busy)"]
    falls = np.concatenate(list(group_falls.values()))
    if np.any(at(time, busy, falls) < vdd / 2):
        raise BenchError("BUSY is low during the test sequence")
    end = instants[-1] + 20e-9
    if end > time[-1] or at(time, busy, end)[0] > vdd / 2:
        raise BenchError("BUSY is not low after SEL has returned to 00")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    ngspice.write_spiceinit(folder)
    compiled = compile_controller(folder)

    # ngspice lowercases the deck's text, so name the compiled controller from the run folder, where ngspice runs
    vvp = compiled.name

    # run the test sequence with the controller in the loop and TRIM at the code in force
    print(f"test sequence with TRIM = {CODE_IN_FORCE}", file=sys.stderr)
    select = CONTROLLER.format(vvp=vvp, reset=RESET_END, reset_edge=f"{RESET_END + 0.001:.4f}",
                               test=TEST_RISE, test_edge=f"{TEST_RISE + 0.001:.4f}")
    plot = simulate(folder, "sequence", select, CODE_IN_FORCE, SEQUENCE_STOP)
    time = plot["time"]
    group_falls, instants = testmode.groups(time, plot["v(clk)"], plot["v(sel1)"], plot["v(sel0)"], vdd)
    check_busy(plot, group_falls, instants, vdd)
    rises = crossings(time, plot["v(clk)"], vdd / 2, falling=False)
    for instant in instants:
        edge = rises[rises <= instant][-1]
        print(f"SEL change at {1e6 * instant:.6f} us, {1e9 * (instant - edge):.3f} ns after CLK rises",
              file=sys.stderr)

    # group readings and trim
    values = testmode.readings(time, plot["v(outp)"] - plot["v(outn)"], group_falls, READ_DELAY)
    for name, readings in values.items():
        print(f"{name}: " + " ".join(f"{1e3 * value:.4f}" for value in readings) + " mV", file=sys.stderr)
    worst, spread = testmode.worst_spread(values)
    result = trim.trim(values["short"], values["plus"], values["minus"], CODE_IN_FORCE)
    print(f"code {result.code}, widest group {worst}", file=sys.stderr)

    # shorted samples at the trimmed code
    print(f"shorted samples with TRIM = {result.code}", file=sys.stderr)
    plot = simulate(folder, "trimmed", SHORTED, result.code, LEAD_IN + SAMPLES + 0.05)
    falls = crossings(plot["time"], plot["v(clk)"], vdd / 2, falling=True)
    if falls.size < LEAD_IN + SAMPLES:
        raise BenchError(f"only {falls.size} CLK falls in the trimmed run")
    trimmed = held_output(plot, falls[LEAD_IN:LEAD_IN + SAMPLES])
    print("trimmed: " + " ".join(f"{1e3 * value:.4f}" for value in trimmed) + " mV", file=sys.stderr)

    print(f"trimmed_offset_mv = {1e3 * abs(trimmed.mean()):.6g}")
    print(f"group_spread_mv = {1e3 * spread:.6g}")
    print(f"offset_mv = {1e3 * abs(result.offset):.6g}")
    print(f"gain = {result.gain:.6g}")
    print(f"code = {result.code}")


if __name__ == "__main__":
    main()
