"""Running ngspice from the command benches"""
import os
import pathlib
import re
import subprocess
import sys

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FATAL = re.compile(r"(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|no simulations run",
                   re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def project_root():
    return pathlib.Path(__file__).resolve().parents[2]


def write_spiceinit(folder):
    """The kit's OSDI models and the project root on the source path, for decks run in folder."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in OSDI_MODELS:
        path = kit / model
        if not path.is_file():
            raise SimulationError(f"missing kit model {path}")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{project_root()}' )")
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def corner_header(header, temp=None, vdd=None):
    """The signoff header with its temperature and supply replaced, all else kept."""
    text = pathlib.Path(header).read_text()
    if temp is not None:
        text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError(f"header has {count} .temp lines, expected one")
    if vdd is not None:
        text, count = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError(f"header has {count} vdd lines, expected one")
    return text


BENCH_PARTS = ("benches/include/options.spice", "benches/include/harness.spice", "benches/include/channel0.spice",
               "benches/include/power_up.spice", "benches/include/reference.spice", "benches/include/clock.spice")


def circuit_includes(header, netlist):
    """The .include lines of a whole-circuit deck: signoff's header and the macro's netlist, then the bench parts."""
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {project_root() / part}" for part in BENCH_PARTS]
    return "\n".join(lines)


def transient_control(name, probes, stop_us, options=(), max_step_ns=None):
    """The .control block of a transient from power-up that writes its probes to NAME.raw."""
    step = f" 0 {max_step_ns}n" if max_step_ns else ""
    lines = [".control", "set num_threads=1", *options, f"save {probes}", f"tran 1n {stop_us}u{step} uic",
             "rusage time tranpoints", f"write {name}.raw {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def trim_sources(code):
    """TRIM4..0 drivers holding one code through 1 kohm."""
    lines = []
    for bit in range(5):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines.append(f"vtrim{bit} trim{bit}_source 0 {level}")
        lines.append(f"rtrim{bit} trim{bit}_source trim{bit} 1k")
    return "\n".join(lines)


def run(deck, folder, timeout=1800):
    """Run one deck in batch mode in folder; raise on any error in its log."""
    folder = pathlib.Path(folder)
    log = folder / (pathlib.Path(deck).stem + ".log")
    print(f"running ngspice on {deck}", file=sys.stderr)
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck} timed out after {timeout} s") from None
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if FATAL.search(line) and "no error" not in line.lower()]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck} failed (exit {result.returncode}): {' | '.join(bad[:3])}; see {log}")
    return text
