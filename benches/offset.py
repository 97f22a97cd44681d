#!/usr/bin/env python3
"""halsh offset bench: trim at 27 C and 1.2 V, then shorted samples at the corner"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from halsh import held, ngspice, trim  # noqa: E402
from halsh.rawfile import read_single  # noqa: E402

CODE_IN_FORCE = 16
LEAD_IN = 2
SAMPLES = 3
TRIM_TEMP = 27
TRIM_VDD = 1.2
PROBES = "v(inp) v(inn) v(outp) v(outn) v(clk) v(xdut.ph1a)"
# Steps of at most 5 ns move no figure by more than 0.2 uV against 1 ns steps, at half the time points.
MAX_STEP_NS = 5

DECK = """* halsh offset run {name}
{includes}

* shorted input (SEL = 01), input pins at mid-supply
vsel1 sel1_source 0 0
vsel0 sel0_source 0 {{vdd}}
rsel1 sel1_source sel1 1k
rsel0 sel0_source sel0 1k
vinp inp_source 0 {{vdd/2}}
vinn inn_source 0 {{vdd/2}}
rinp inp_source inp 2k
rinn inn_source inn 2k

* trim code by period
{trim}

{control}"""


def trim_sources(first, second=None, change_period=None):
    """TRIM4..0 drivers holding code first, then code second from change_period on."""
    if second is None:
        return ngspice.trim_sources(first)
    lines = []
    for bit in range(5):
        start = "{vdd}" if first >> bit & 1 else "0"
        end = "{vdd}" if second >> bit & 1 else "0"
        edge = change_period + 0.05
        lines.append(f"vtrim{bit} trim{bit}_source 0 pwl(0 {start} {edge}u {start} {edge + 0.001:.3f}u {end})")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")
    return "\n".join(lines)


def held_values(folder, name, header_text, trim_text, periods, vdd):
    header = folder / f"{name}.header.spice"
    header.write_text(header_text)
    deck = folder / f"{name}.sp"
    includes = ngspice.circuit_includes(header, os.environ["SIGNOFF_NETLIST"])
    # the last held value is read 450 ns after the last CLK fall, so the run ends 10 ns after that
    control = ngspice.transient_control(name, PROBES, periods - 0.04, max_step_ns=MAX_STEP_NS)
    deck.write_text(DECK.format(name=name, includes=includes, trim=trim_text, control=control))
    ngspice.run(deck, folder)
    plot = read_single(folder / f"{name}.raw")
    count = periods - LEAD_IN
    return held.bench_samples(plot, vdd, LEAD_IN, count)[2]


def mean(values):
    return sum(values) / len(values)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    ngspice.write_spiceinit(folder)
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    same_conditions = float(os.environ["SIGNOFF_TEMP"]) == TRIM_TEMP and vdd == TRIM_VDD

    # measure at the production test conditions with the code in force
    print(f"trim reading at {TRIM_TEMP} C and {TRIM_VDD} V, code {CODE_IN_FORCE}", file=sys.stderr)
    reading = held_values(folder, "production", ngspice.corner_header(header, TRIM_TEMP, TRIM_VDD),
                          trim_sources(CODE_IN_FORCE), LEAD_IN + SAMPLES, TRIM_VDD)
    code = trim.trim_code(mean(reading), CODE_IN_FORCE)
    print(f"code {code} from a mean reading of {1e3 * mean(reading):.4f} mV", file=sys.stderr)

    # hold shorted samples at the corner, untrimmed and then trimmed
    corner_text = ngspice.corner_header(header)
    if same_conditions:
        untrimmed = reading
        trimmed = held_values(folder, "corner", corner_text, trim_sources(code), LEAD_IN + SAMPLES, vdd)
    else:
        periods = LEAD_IN + 2 * SAMPLES
        both = held_values(folder, "corner", corner_text,
                           trim_sources(CODE_IN_FORCE, code, LEAD_IN + SAMPLES), periods, vdd)
        untrimmed, trimmed = both[:SAMPLES], both[SAMPLES:]

    offset = trim.untrimmed_offset(mean(untrimmed), CODE_IN_FORCE)
    print(f"untrimmed_mv = {1e3 * abs(offset):.6g}")
    print(f"trimmed_mv = {1e3 * abs(mean(trimmed)):.6g}")
    print(f"code = {code}")


if __name__ == "__main__":
    main()
