#!/usr/bin/env python3
"""halsh_ctrl logic bench"""
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "halsh_ctrl.sv"
MODEL = ROOT / "model" / "halsh_model.sv"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELLS = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [CELLS / "verilog" / "sg13g2_stdcell.v", CELLS / "verilog" / "sg13g2_udp.v"]
FINISHED = re.compile(r"\$finish called at")


class BenchError(Exception):
    pass


def count_after(label, text):
    """The number after 'label:' on exactly one line of a testbench's output."""
    found = re.findall(rf"^{re.escape(label)}: (\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"'{label}' printed {len(found)} times")
    return int(found[0])


def sequence_failures(text):
    """The testbench's own failures, which include the model's SEL and CH window violations, plus any other model
    error."""
    if not FINISHED.search(text):
        raise BenchError("the sequence testbench did not finish")
    counted = count_after("failures counted", text)
    window = count_after("SEL window violations", text) + count_after("CH window violations", text)
    errors = len(re.findall(r"^ERROR:", text, re.MULTILINE))
    return counted + max(0, errors - window)


def reset_unknowns(text):
    """Unknown outputs counted by the reset testbench, which must start from unknown registers."""
    if not FINISHED.search(text):
        raise BenchError("the reset testbench did not finish")
    if re.search(r"^known before reset", text, re.MULTILINE):
        raise BenchError("outputs were known before the reset, so the reset test shows nothing")
    return count_after("unknown outputs", text)


def reset_failures(text):
    """Wrong output values that the reset testbench saw while RST_N was low."""
    if not FINISHED.search(text):
        raise BenchError("the reset testbench did not finish")
    return count_after("reset values wrong", text)


def simulate(label, top, sources, work):
    """Compile with Icarus, run, echo the output and return it."""
    program = work / f"{label}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(program)] + [str(s) for s in sources],
                              capture_output=True, text=True)
    (work / f"{label}.iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not program.is_file():
        print(compiled.stdout + compiled.stderr, end="")
        raise BenchError(f"iverilog failed on {label}")
    result = subprocess.run(["vvp", "-n", str(program)], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"{label}.log").write_text(output)
    for line in output.splitlines():
        print(f"logic {label}: {line}", flush=True)
    if result.returncode != 0 or re.search(r"^(FATAL|VVP error)", output, re.MULTILINE):
        raise BenchError(f"vvp failed on {label}")
    return output


def synthesise(work):
    """Gate netlist of the controller in sg13g2_stdcell, mapped to the typical Liberty."""
    netlist = work / "halsh_ctrl_gates.v"
    script = (f"read_slang {RTL} --top halsh_ctrl; synth -top halsh_ctrl -flatten; "
              f"dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; opt_clean; "
              f"write_verilog -noattr {netlist}")
    result = subprocess.run(["yosys", "-q", "-l", str(work / "yosys.log"), "-p", script], capture_output=True,
                            text=True)
    if result.returncode != 0 or not netlist.is_file():
        print(result.stdout + result.stderr, end="")
        raise BenchError("yosys failed")
    text = netlist.read_text()
    if re.search(r"\\\$_", text) or "sg13g2_dfrbpq" not in text:
        raise BenchError("the gate netlist is not mapped to sg13g2_stdcell")
    return netlist


def main():
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} not found")
            return 1
    for path in [RTL, MODEL, LIBERTY] + CELL_MODELS:
        if not path.is_file():
            print(f"logic: missing {path}")
            return 1

    # Work in the run's own folder, or in build/logic by hand.
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "logic"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    try:
        # sequence and reset on the RTL
        print("logic: sequence on the RTL", flush=True)
        failures = sequence_failures(simulate("rtl", "halsh_ctrl_tb", [RTL, MODEL, BENCH / "halsh_ctrl_tb.sv"], work))
        print("logic: reset on the RTL", flush=True)
        output = simulate("rtl_reset", "halsh_ctrl_reset_tb", [RTL, BENCH / "halsh_ctrl_reset_tb.sv"], work)
        unknowns = reset_unknowns(output)
        failures += reset_failures(output)

        # the same on the synthesised gates
        print("logic: synthesis with yosys", flush=True)
        gates = [synthesise(work)] + CELL_MODELS
        print("logic: sequence on the gates", flush=True)
        failures += sequence_failures(simulate("gates", "halsh_ctrl_tb",
                                               gates + [MODEL, BENCH / "halsh_ctrl_tb.sv"], work))
        print("logic: reset on the gates", flush=True)
        output = simulate("gates_reset", "halsh_ctrl_reset_tb", gates + [BENCH / "halsh_ctrl_reset_tb.sv"], work)
        unknowns += reset_unknowns(output)
        failures += reset_failures(output)
    except BenchError as error:
        print(f"logic: {error}")
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
