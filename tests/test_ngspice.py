"""Deck parts of the command benches"""
import sys
import pathlib

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "python"))

from halsh import ngspice  # noqa: E402


def test_trim_sources_set_each_bit_of_the_code():
    lines = ngspice.trim_sources(0b10010).splitlines()
    sources = [line for line in lines if line.startswith("vtrim")]
    assert sources == ["vtrim0 trim0_source 0 0", "vtrim1 trim1_source 0 {vdd}", "vtrim2 trim2_source 0 0",
                       "vtrim3 trim3_source 0 0", "vtrim4 trim4_source 0 {vdd}"]


def test_circuit_includes_put_signoff_files_first():
    lines = ngspice.circuit_includes("h.spice", "n.spice").splitlines()
    assert lines[:2] == [".include h.spice", ".include n.spice"]
    assert len(lines) == 2 + len(ngspice.BENCH_PARTS)
    assert all(pathlib.Path(line.split()[1]).is_file() for line in lines[2:])


def test_transient_control_writes_its_probes_to_its_own_raw_file():
    text = ngspice.transient_control("run", "v(a) v(b)", 5.05, options=("set xtrtol=7",))
    lines = text.splitlines()
    assert lines[0] == ".control" and lines[-1] == ".end"
    assert "set num_threads=1" in lines and "set xtrtol=7" in lines
    assert "tran 1n 5.05u uic" in lines
    assert "write run.raw v(a) v(b)" in lines
