"""Hold-phase operating point for small-signal benches"""
import os
import pathlib
import re
import sys

import numpy as np

from halsh import ngspice, netlist
from halsh.loopgain import double_injection
from halsh.rawfile import read_single

ROOT = ngspice.project_root()
SNAPSHOT_TIME = 2.75e-6
TIE_INDUCTANCE = "1e15"

COMMON = """.include {header}
.include {netlist}
.include {root}/benches/include/options.spice
.include {root}/benches/include/harness.spice
.include {root}/benches/include/channel0.spice
.include {root}/benches/include/reference.spice
.include {root}/benches/include/normal_mode.spice

* input held about mid-supply through 2 kohm a side
vinp inp_source 0 dc {{vdd/2 + {offset}}} ac {input_ac}
vinn inn_source 0 dc {{vdd/2 - {offset}}} ac {input_ac} 180
rinp inp_source inp 2k
rinn inn_source inn 2k
"""

# tmax is given because ngspice otherwise caps the step at (stop - start)/50, 0.1 ns for the 5 ns written.
TRANSIENT = """* halsh hold operating point
{common}
.include {root}/benches/include/power_up.spice

* master clock, stopped in the middle of the third hold
vclk clk_source 0 pulse(0 {{vdd}} 0 1n 1n 499n 1u)
rclk clk_source clk 50

.control
set num_threads=1
tran 1n {stop} {start} 1n uic
rusage time tranpoints
write {name}.raw
.endc
.end
"""


# Nets of the macro's flat extraction, named as in the schematic with / written as _
TOP = "halsh_top"
SUMMING = ("xcore_sump", "xcore_sumn")
DRIVES = ("outp_drive", "outn_drive")


def cells():
    """The macro's subcircuits as signoff supplies them."""
    return netlist.parse(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())


def common_text(folder, macro=None, input_ac=0, offset=0.0):
    """Deck head: corner, the macro, bench pins and an input held offset volts a side from mid-supply."""
    header = folder / "holdpoint.header.spice"
    header.write_text(ngspice.corner_header(os.environ["SIGNOFF_HEADER"]))
    return COMMON.format(header=header, netlist=macro or os.environ["SIGNOFF_NETLIST"], root=ROOT,
                         input_ac=input_ac, offset=f"{offset:.6g}")


def snapshot(folder, offset=0.0, name="holdpoint"):
    """Node voltages of the whole circuit in the middle of a hold, by a short transient.

    The input is held offset volts a side from mid-supply, so the held output sits near
    2*offset differential.
    """
    deck = folder / f"{name}.sp"
    deck.write_text(TRANSIENT.format(common=common_text(folder, offset=offset), root=ROOT, stop=SNAPSHOT_TIME,
                                     start=SNAPSHOT_TIME - 5e-9, name=name))
    ngspice.run(deck, folder)
    plot = read_single(folder / f"{name}.raw")
    voltages = {vector[2:-1]: float(plot[vector][-1]) for vector in plot.names if vector.startswith("v(")}
    print(f"hold operating point: {len(voltages)} node voltages at {SNAPSHOT_TIME * 1e6:.2f} us, "
          f"output {voltages.get('outp', 0.0) - voltages.get('outn', 0.0):+.4f} V", file=sys.stderr)
    return voltages


def ties(voltages, subcircuits, skip=()):
    """Inductor ties holding every own net at its hold-phase voltage at DC, open at AC.

    Nets in skip are left free, where a probe's DC path already fixes them.
    """
    nets = netlist.internal_nets(subcircuits, "halsh_top", "xdut") + ["outp", "outn", "vcm"]
    lines = ["* hold-phase ties, open at every analysis frequency"]
    missing = []
    for index, net in enumerate(nets):
        if net in skip:
            continue
        if net not in voltages:
            missing.append(net)
            continue
        lines.append(f"ltie{index} {net} tie{index} {TIE_INDUCTANCE}")
        lines.append(f"vtie{index} tie{index} 0 {voltages[net]:.9g}")
    if missing:
        raise ngspice.SimulationError(f"no transient voltage for nets {', '.join(missing[:5])}")
    return "\n".join(lines)


def hold_levels():
    """Steady supply, and CLK held low so that the clock generator holds PH2 high and PH1, PH1A low."""
    return "vsupply vdd 0 {vdd}\nvclk clk_source 0 0\nrclk clk_source clk 50"


def sampling_capacitance(subcircuits, corner_cap):
    """One side's sampling capacitance from the cap_cmim units on SUMP, at the corner's density."""
    density = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}.get(corner_cap or "typ")
    if density is None:
        raise netlist.NetlistError(f"capacitor corner {corner_cap!r} not known")
    total = 0.0
    for tokens in netlist.instances_of(subcircuits, TOP, "cap_cmim"):
        nodes, _ = netlist.element_nodes(tokens)
        if SUMMING[0] in nodes:
            width = netlist.size_of(tokens, "w") * 1e6
            length = netlist.size_of(tokens, "l") * 1e6
            total += density * 1.5e-15 * width * length + 40e-18 * 2 * (width + length)
    if total <= 0.0:
        raise netlist.NetlistError("no cap_cmim unit on SUMP in the macro")
    return total


CLOCK_PHASES = ("ph1", "ph1b", "ph1a", "ph1ab", "ph2", "ph2b")


def rewired_macro(folder, name, rewire):
    """A copy of the macro's netlist, folder/name, with each MOS device's tokens passed through rewire.

    rewire returns new tokens, or None to keep the device as it is.
    """
    source = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cell = netlist.parse(source)[TOP]
    lines = [f".subckt {TOP} " + " ".join(cell.ports)]
    for tokens in cell.lines:
        tokens = list(tokens)
        if tokens[0].startswith("x") and netlist.element_nodes(tokens)[1] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            tokens = rewire(tokens) or tokens
        lines.append(" ".join(tokens))
    lines.append(f".ends {TOP}")
    block = re.compile(rf"^\.subckt\s+{TOP}\b.*?^\.ends\b[^\n]*\n?", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    rest, count = block.subn("", source)
    if count != 1:
        raise netlist.NetlistError(f"{count} definitions of {TOP} in {os.environ['SIGNOFF_NETLIST']}")
    path = folder / name
    path.write_text(rest + "\n" + "\n".join(lines) + "\n")
    return path


def broken_macro(folder):
    """The macro with the OTA's output devices moved from OUTP and OUTN to OUTP_DRIVE and OUTN_DRIVE.

    The break sits between the devices that drive each output and everything the output
    loads (feedback network, CMFB sense, switches, wiring), so both the hold loop and the
    common-mode loop pass through it. Every other MOS device on an output is a switch gated
    by a phase, which stays. An extracted device may name its drain as source, so either
    terminal is moved.
    """
    moved = {"outp": 0, "outn": 0}

    def rewire(tokens):
        if tokens[2] in CLOCK_PHASES:
            return None
        for index in (1, 3):
            if tokens[index] in moved:
                moved[tokens[index]] += 1
                return tokens[:index] + [f"{tokens[index]}_drive"] + tokens[index + 1:]
        return None

    path = rewired_macro(folder, "macro_break.spice", rewire)
    if min(moved.values()) < 1:
        raise netlist.NetlistError(f"no output device found to break at: {moved}")
    return path


BOOST_OUTPUTS = ("xcore_xota_gbp", "xcore_xota_gbn")


def boost_broken_macro(folder):
    """The macro with each cascode's gate moved from the boost output GBx to GBx_GATE."""
    moved = dict.fromkeys(BOOST_OUTPUTS, 0)

    def rewire(tokens):
        gate = tokens[2]
        if gate in moved and netlist.element_nodes(tokens)[1] == "sg13_lv_nmos" and gate not in (tokens[1], tokens[3]):
            moved[gate] += 1
            return tokens[:2] + [f"{gate}_gate"] + tokens[3:]
        return None

    path = rewired_macro(folder, "macro_boost.spice", rewire)
    if min(moved.values()) < 1:
        raise netlist.NetlistError(f"no cascode gate found on the boost outputs: {moved}")
    return path


PROBES = """* loop probes: series source from the drive side to the output, current into the output
vprobep xdut.outp_drive outp dc 0 ac {vp} {vp_phase}
vproben xdut.outn_drive outn dc 0 ac {vn} {vn_phase}
iprobep 0 outp dc 0 ac {ip} {ip_phase}
iproben 0 outn dc 0 ac {in_} {in_phase}
"""

AC_DECK = """* halsh {title}, {injection} injection
{common}
{ties}
{levels}
{probes}
.control
set num_threads=1
ac dec {points} {start} {stop}
rusage time
write {name}.raw {saved}
.endc
.end
"""

LOOP_SAVED = ("v(xdut.outp_drive) v(xdut.outn_drive) v(outp) v(outn) v(xdut.xcore_sump) "
              "v(xdut.xcore_sumn) i(vprobep) i(vproben)")


def injection_run(folder, name, title, injection, common, tie_text, probes, saved, points, start, stop):
    """One .ac run of a double-injection pair; returns its plot."""
    deck = folder / f"{name}.sp"
    deck.write_text(AC_DECK.format(title=title, injection=injection, common=common, ties=tie_text,
                                   levels=hold_levels(), probes=probes, points=points, start=start, stop=stop,
                                   name=name, saved=saved))
    ngspice.run(deck, folder)
    return read_single(folder / f"{name}.raw")


def loop_runs(folder, voltages, points=20, start=10, stop=1e9, modes=("differential", "common"), tag="loop",
              offset=0.0):
    """Hold and common-mode loop gains at a hold operating point, by double injection.

    offset must be the input offset that the operating point was taken with.
    """
    break_file = broken_macro(folder)
    broken = netlist.parse(break_file.read_text())
    common = common_text(folder, macro=break_file, offset=offset)
    tie_text = ties(voltages, broken, skip=tuple(f"xdut.{net}" for net in DRIVES))

    results = {}
    for mode in modes:
        sign = 180 if mode == "differential" else 0
        weight = -1.0 if mode == "differential" else 1.0
        ratios = {}
        for injection in ("voltage", "current"):
            on_v = 1 if injection == "voltage" else 0
            on_i = 1 - on_v
            probes = PROBES.format(vp=on_v, vp_phase=0, vn=on_v, vn_phase=sign,
                                   ip=on_i, ip_phase=0, in_=on_i, in_phase=sign)
            plot = injection_run(folder, f"{tag}_{mode}_{injection}", f"hold loop, {mode}", injection, common,
                                 tie_text, probes, LOOP_SAVED, points, start, stop)

            def combine(p_name, n_name):
                return plot[p_name] + weight * plot[n_name]

            drive = combine("v(xdut.outp_drive)", "v(xdut.outn_drive)")
            load = combine("v(outp)", "v(outn)")
            through = combine("i(vprobep)", "i(vproben)")
            if injection == "voltage":
                ratios["voltage"] = -drive / load
                ratios["frequency"] = np.real(plot["frequency"])
                if mode == "differential":
                    results["beta"] = combine("v(xdut.xcore_sump)", "v(xdut.xcore_sumn)") / load
            else:
                # the two injected currents add to 2 in either mode
                ratios["current"] = -through / (through + 2.0)
        results[mode] = (ratios["frequency"], double_injection(ratios["voltage"], ratios["current"]))
    return results


BOOST_PROBES = """* boost loop probe: series source from the boost output to the cascode gate, current into the gate
vboost {drive} {gate} dc 0 ac {v}
iboost 0 {gate} dc 0 ac {i}
"""


def boost_runs(folder, voltages, points=20, start=10, stop=1e9):
    """Loop gain of each gain-boost loop, broken at its cascode gate, at the hold operating point."""
    break_file = boost_broken_macro(folder)
    broken = netlist.parse(break_file.read_text())
    common = common_text(folder, macro=break_file)
    prefix = "xdut"
    gates = [f"{prefix}.{output}_gate" for output in BOOST_OUTPUTS]
    tie_text = ties(voltages, broken, skip=gates)

    results = {}
    for output in BOOST_OUTPUTS:
        drive, gate = f"{prefix}.{output}", f"{prefix}.{output}_gate"
        ratios = {}
        for injection in ("voltage", "current"):
            on_v = 1 if injection == "voltage" else 0
            probes = BOOST_PROBES.format(drive=drive, gate=gate, v=on_v, i=1 - on_v)
            plot = injection_run(folder, f"boost_{output}_{injection}", f"boost loop {output}", injection, common,
                                 tie_text, probes, f"v({drive}) v({gate}) i(vboost)", points, start, stop)
            if injection == "voltage":
                ratios["voltage"] = -plot[f"v({drive})"] / plot[f"v({gate})"]
                ratios["frequency"] = np.real(plot["frequency"])
            else:
                through = plot["i(vboost)"]
                ratios["current"] = -through / (through + 1.0)
        results[output] = (ratios["frequency"], double_injection(ratios["voltage"], ratios["current"]))
    return results
