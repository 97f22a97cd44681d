"""Hold-phase operating point for small-signal benches"""
import os
import pathlib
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
{core}
.include {root}/spice/halsh_top.spice
.include {root}/benches/include/harness.spice
.include {root}/benches/include/reference.spice
.include {root}/benches/include/normal_mode.spice

* input held at mid-supply through 2 kohm a side
vinp inp_source 0 dc {{vdd/2}} ac {input_ac}
vinn inn_source 0 dc {{vdd/2}} ac {input_ac} 180
rinp inp_source inp 2k
rinn inn_source inn 2k
"""

TRANSIENT = """* halsh hold operating point
{common}
.include {root}/benches/include/power_up.spice

* master clock, stopped in the middle of the third hold
vclk clk_source 0 pulse(0 {{vdd}} 0 1n 1n 499n 1u)
rclk clk_source clk 50

.control
set num_threads=1
tran 1n {stop} {start} uic
rusage time tranpoints
write holdpoint.raw
.endc
.end
"""


def cells():
    """The project's subcircuits as signoff supplies them, with the two upper levels."""
    texts = [pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()]
    for level in ("halsh_core", "halsh_top"):
        texts.append((ROOT / "spice" / f"{level}.spice").read_text())
    return netlist.parse(*texts)


def common_text(folder, core_include=None, input_ac=0):
    header = folder / "holdpoint.header.spice"
    header.write_text(ngspice.corner_header(os.environ["SIGNOFF_HEADER"]))
    core = core_include or f".include {ROOT}/spice/halsh_core.spice"
    return COMMON.format(header=header, netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, core=core,
                         input_ac=input_ac)


def snapshot(folder):
    """Node voltages of the whole circuit in the middle of a hold, by a short transient."""
    deck = folder / "holdpoint.sp"
    deck.write_text(TRANSIENT.format(common=common_text(folder), root=ROOT, stop=SNAPSHOT_TIME,
                                     start=SNAPSHOT_TIME - 5e-9))
    ngspice.run(deck, folder)
    plot = read_single(folder / "holdpoint.raw")
    voltages = {name[2:-1]: float(plot[name][-1]) for name in plot.names if name.startswith("v(")}
    print(f"hold operating point: {len(voltages)} node voltages at {SNAPSHOT_TIME * 1e6:.2f} us", file=sys.stderr)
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
    for tokens in netlist.instances_of(subcircuits, "halsh_caps", "cap_cmim"):
        nodes, _ = netlist.element_nodes(tokens)
        if "sump" in nodes:
            width = netlist.size_of(tokens, "w") * 1e6
            length = netlist.size_of(tokens, "l") * 1e6
            total += density * 1.5e-15 * width * length + 40e-18 * 2 * (width + length)
    if total <= 0.0:
        raise netlist.NetlistError("no cap_cmim unit on SUMP in halsh_caps")
    return total


CLOCK_PHASES = ("ph1", "ph1b", "ph1a", "ph1ab", "ph2", "ph2b")


def broken_ota(subcircuits):
    """halsh_ota with its output devices' drains brought out apart from OUTP and OUTN.

    The break sits between the devices that drive each output and everything the output
    loads (feedback network, CMFB sense, wire load), so both the hold loop and the
    common-mode loop pass through it.
    """
    cell = subcircuits["halsh_ota"]
    lines = [".subckt halsh_ota_break " + " ".join(cell.ports) + " outp_drive outn_drive"]
    moved = {"outp": 0, "outn": 0}
    for tokens in cell.lines:
        tokens = list(tokens)
        if tokens[0].startswith("x") and netlist.element_nodes(tokens)[1] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate = tokens[1], tokens[2]
            if drain in moved and gate not in CLOCK_PHASES:
                tokens[1] = f"{drain}_drive"
                moved[drain] += 1
        lines.append(" ".join(tokens))
    lines.append(".ends halsh_ota_break")
    if min(moved.values()) < 1:
        raise netlist.NetlistError(f"no output device found to break at: {moved}")
    return "\n".join(lines)


def broken_core(subcircuits):
    """halsh_core calling the broken OTA; the drive nets stay internal to the core."""
    cell = subcircuits["halsh_core"]
    lines = [".subckt halsh_core " + " ".join(cell.ports)]
    for tokens in cell.lines:
        tokens = list(tokens)
        if tokens[0].startswith("x") and netlist.element_nodes(tokens)[1] == "halsh_ota":
            tokens = tokens[:-1] + ["outp_drive", "outn_drive", "halsh_ota_break"]
        lines.append(" ".join(tokens))
    lines.append(".ends halsh_core")
    return "\n".join(lines)


PROBES = """* loop probes: series source from the drive side to the output, current into the output
vprobep xdut.xcore.outp_drive outp dc 0 ac {vp} {vp_phase}
vproben xdut.xcore.outn_drive outn dc 0 ac {vn} {vn_phase}
iprobep 0 outp dc 0 ac {ip} {ip_phase}
iproben 0 outn dc 0 ac {in_} {in_phase}
"""

AC_DECK = """* halsh hold loop, {mode} {injection} injection
{common}
{ties}
{levels}
{probes}
.control
set num_threads=1
ac dec {points} {start} {stop}
rusage time
write {name}.raw v(xdut.xcore.outp_drive) v(xdut.xcore.outn_drive) v(outp) v(outn) v(xdut.xcore.sump) v(xdut.xcore.sumn) i(vprobep) i(vproben)
.endc
.end
"""


def loop_runs(folder, voltages, points=20, start=10, stop=1e9):
    """Differential and common-mode loop gains at the hold operating point, by double injection."""
    subcircuits = cells()
    break_file = folder / "core_break.spice"
    break_file.write_text(broken_ota(subcircuits) + "\n" + broken_core(subcircuits) + "\n")
    broken = netlist.parse(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text(), break_file.read_text(),
                           (ROOT / "spice" / "halsh_top.spice").read_text())
    common = common_text(folder, core_include=f".include {break_file}")
    tie_text = ties(voltages, broken, skip=("xdut.xcore.outp_drive", "xdut.xcore.outn_drive"))

    results = {}
    for mode, sign in (("differential", 180), ("common", 0)):
        ratios = {}
        for injection in ("voltage", "current"):
            on_v = 1 if injection == "voltage" else 0
            on_i = 1 - on_v
            probes = PROBES.format(vp=on_v, vp_phase=0, vn=on_v, vn_phase=sign,
                                   ip=on_i, ip_phase=0, in_=on_i, in_phase=sign)
            name = f"loop_{mode}_{injection}"
            deck = folder / f"{name}.sp"
            deck.write_text(AC_DECK.format(mode=mode, injection=injection, common=common, ties=tie_text,
                                           levels=hold_levels(), probes=probes, points=points, start=start,
                                           stop=stop, name=name))
            ngspice.run(deck, folder)
            plot = read_single(folder / f"{name}.raw")
            weight = -1.0 if mode == "differential" else 1.0

            def combine(p_name, n_name):
                return plot[p_name] + weight * plot[n_name]

            drive = combine("v(xdut.xcore.outp_drive)", "v(xdut.xcore.outn_drive)")
            load = combine("v(outp)", "v(outn)")
            through = combine("i(vprobep)", "i(vproben)")
            if injection == "voltage":
                ratios["voltage"] = -drive / load
                ratios["frequency"] = np.real(plot["frequency"])
                if mode == "differential":
                    results["beta"] = combine("v(xdut.xcore.sump)", "v(xdut.xcore.sumn)") / load
            else:
                # the two injected currents add to 2 in either mode
                injected = 2.0
                ratios["current"] = -through / (through + injected)
        results[mode] = (ratios["frequency"], double_injection(ratios["voltage"], ratios["current"]))
    return results
