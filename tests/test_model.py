import math
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from halsh.model import ModelError, Static, aperture_delays, read_record, rms_error, settling, static_fit

ROOT = pathlib.Path(__file__).resolve().parent.parent
FREQUENCY = 468.75e3
PERIOD = 1e-6


def sine_record(shift=0.0, count=32, amplitude=0.5):
    instants = np.arange(count) * PERIOD
    return amplitude * np.sin(2 * np.pi * FREQUENCY * (instants - shift))


def test_one_nanosecond_shift_reads_1_04_mv():
    error = rms_error(sine_record(1e-9), sine_record())
    assert error == pytest.approx(1.04e-3, rel=0.01)


def test_rms_error_is_symmetric_and_exact():
    base = sine_record()
    assert rms_error(base + 0.3e-3, base) == pytest.approx(0.3e-3)
    assert rms_error(base, base - 0.3e-3) == pytest.approx(0.3e-3)


def test_rms_error_refuses_unequal_or_bad_records():
    with pytest.raises(ModelError):
        rms_error(np.zeros(32), np.zeros(31))
    with pytest.raises(ModelError):
        rms_error(np.full(32, np.nan), np.zeros(32))
    with pytest.raises(ModelError):
        rms_error([], [])


def test_static_fit_recovers_a_cubic():
    truth = Static(offset=0.3e-3, gain=0.9995, a2=2e-4, a3=-1e-4)
    levels = np.linspace(-0.5, 0.5, 7)
    fit = static_fit(levels, truth.value(levels))
    assert fit.offset == pytest.approx(truth.offset, rel=1e-6)
    assert fit.gain == pytest.approx(truth.gain, rel=1e-9)
    assert fit.a2 == pytest.approx(truth.a2, rel=1e-6)
    assert fit.a3 == pytest.approx(truth.a3, rel=1e-6)
    assert fit.inverse(truth.value(levels)) == pytest.approx(levels, abs=1e-12)


def test_static_fit_needs_five_levels():
    with pytest.raises(ModelError):
        static_fit([-0.5, 0.0, 0.5, 0.5], [-0.5, 0.0, 0.5, 0.5])


def test_aperture_delays_from_ramps_of_both_signs():
    static = Static(offset=0.2e-3, gain=1.0001, a2=1e-4, a3=-1e-4)
    levels = np.array([-0.25, -0.25, 0.0, 0.0, 0.25, 0.25])
    slopes = np.array([1.5e6, -1.5e6] * 3)
    delay = -6.4e-9
    held = static.value(levels + slopes * delay)
    assert aperture_delays(levels, slopes, held, static) == pytest.approx([delay] * 6, abs=1e-15)


def test_aperture_delays_need_both_slopes():
    static = Static(offset=0.0, gain=1.0, a2=0.0, a3=0.0)
    with pytest.raises(ModelError):
        aperture_delays([0.0, 0.1], [1e6, 1e6], [0.0, 0.1], static)


def hold_wave(target, slew, tau, jump=0.03):
    """A hold from 0: a jump, a slew at slew V/s, then an exponential of tau from slew*tau away."""
    time = np.linspace(0.0, 450e-9, 4501)
    edge = slew * tau
    slew_time = (abs(target) - jump - edge) / slew
    distance = np.where(time < slew_time, abs(target) - jump - slew * time,
                        edge * np.exp(-(time - slew_time) / tau))
    return time, math.copysign(1.0, target) * (abs(target) - distance)


def test_settling_reads_slew_and_time_constant():
    for target in (0.5, -0.5):
        time, wave = hold_wave(target, 5e6, 20e-9)
        slew, tau = settling(time, wave, 0.0, 450e-9)
        assert slew == pytest.approx(5e6, rel=0.01)
        assert tau == pytest.approx(20e-9, rel=0.02)


def test_settling_refuses_a_flat_output():
    time = np.linspace(0.0, 450e-9, 4501)
    with pytest.raises(ModelError):
        settling(time, np.full_like(time, 1e-3), 0.0, 450e-9)


def test_record_reads_its_values(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1.5e-01\n-2.0e-01\n")
    assert read_record(path, 2) == pytest.approx([0.15, -0.2])


def test_garbled_short_or_missing_record_fails(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1.5e-01\nERROR: x\n")
    short = tmp_path / "short.txt"
    short.write_text("1.5e-01\n")
    for path in (garbled, short, tmp_path / "missing.txt"):
        with pytest.raises(ModelError):
            read_record(path, 2)


def icarus(tmp_path, sources, options=()):
    """Compile and run sources in Icarus; return the simulation's output."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    image = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *options, *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+record={tmp_path / 'record.txt'}"], check=True,
                            capture_output=True, text=True)
    return result.stdout


def test_model_follows_its_equation(tmp_path):
    settings = {"GAIN": 0.999, "OFFSET": 0.2e-3, "STEP": 0.5e-3, "A2": 1e-3, "A3": -2e-3, "APERTURE": -6.0,
                "CLOCK_FALL": 500.5}
    options = [f"-Phalsh_model_tb.{key}={value!r}" for key, value in settings.items()]
    output = icarus(tmp_path, [ROOT / "model" / "halsh_model.sv", ROOT / "model" / "halsh_model_tb.sv"], options)
    assert "ERROR" not in output
    held = read_record(tmp_path / "record.txt", 32)

    # code 16 is in force
    instants = (np.arange(2, 34) * 1000.0 + 500.5 - 6.0) * 1e-9
    source = 0.5 * np.sin(2 * np.pi * FREQUENCY * instants)
    static = Static(offset=0.2e-3 + 0.5 * 0.5e-3, gain=0.999, a2=1e-3, a3=-2e-3)
    assert held == pytest.approx(static.value(source), abs=1e-6)


SEL_BENCH = """`timescale 1ns / 1ps
module sel_bench;
    logic clk = 1'b1;
    logic [1:0] sel = 2'b00;
    real vout;
    halsh_model dut (.clk(clk), .sel(sel), .ch(2'b00), .trim(5'd16), .vin0(0.0), .vin1(0.0), .vin2(0.0),
                     .vin3(0.0), .vref(0.4), .vout(vout));
    initial begin
        #300 sel = 2'b01;
        #150 sel = 2'b10;
        #50 clk = 1'b0;
        #1 sel = 2'b11;
        #200 sel = 2'b00;
        #249 clk = 1'b1;
        #500 clk = 1'b0;
        #10 $display("violations %0d", dut.sel_violations);
        $finish;
    end
endmodule
"""


def test_model_counts_sel_changes_near_the_sample(tmp_path):
    bench = tmp_path / "sel_bench.sv"
    bench.write_text(SEL_BENCH)
    output = icarus(tmp_path, [ROOT / "model" / "halsh_model.sv", bench])

    # the change 50 ns before the fall and the one 1 ns after it, not those 200 ns away
    assert "violations 2" in output
    assert output.count("ERROR") == 2


CH_BENCH = """`timescale 1ns / 1ps
module ch_bench;
    logic clk = 1'b1;
    logic [1:0] ch = 2'b00;
    real vout;
    halsh_model dut (.clk(clk), .sel(2'b01), .ch(ch), .trim(5'd16), .vin0(0.0), .vin1(0.0), .vin2(0.0),
                     .vin3(0.0), .vref(0.4), .vout(vout));
    initial begin
        #300 ch = 2'b01;
        #150 ch = 2'b10;
        #50 clk = 1'b0;
        #1 ch = 2'b11;
        #200 ch = 2'b00;
        #249 clk = 1'b1;
        #500 clk = 1'b0;
        #10 $display("violations %0d %0d", dut.sel_violations, dut.ch_violations);
        $finish;
    end
endmodule
"""


def test_model_counts_ch_changes_near_the_sample(tmp_path):
    bench = tmp_path / "ch_bench.sv"
    bench.write_text(CH_BENCH)
    output = icarus(tmp_path, [ROOT / "model" / "halsh_model.sv", bench])

    # counted as for SEL, although SEL = 01 leaves the channels out
    assert "violations 0 2" in output
    assert output.count("ERROR") == 2


LEVELS = [0.1, -0.2, 0.3, -0.4]
SLOPES = [1e-5, -2e-5, 3e-5, -4e-5]

CHANNEL_BENCH = """`timescale 1ns / 1ps
module channel_bench;
    logic clk = 1'b1;
    logic [1:0] sel = 2'b00;
    logic [1:0] ch = 2'b00;
    real levels [4] = '{{{levels}}};
    real slopes [4] = '{{{slopes}}};
    real vin [4];
    real vout;
    halsh_model #(.GAIN(1.0), .OFFSET(0.0), .STEP(0.0), .A2(0.0), .A3(0.0), .APERTURE(-6.0), .TAU(5.0)) dut (
        .clk(clk), .sel(sel), .ch(ch), .trim(5'd16), .vin0(vin[0]), .vin1(vin[1]), .vin2(vin[2]), .vin3(vin[3]),
        .vref(0.4), .vout(vout));
    always #500 clk = ~clk;
    initial forever begin
        for (int k = 0; k < 4; k++) vin[k] = levels[k] + slopes[k] * $realtime;
        #1;
    end
    initial begin
        for (int period = 0; period < 10; period++) begin
            #50 ch = 2'(period);
            sel = period == 9 ? 2'b01 : 2'b00;
            #900 $display("held %b %0d %.9f", sel, ch, vout);
            #50;
        end
        $finish;
    end
endmodule
"""


def test_model_holds_the_selected_channel(tmp_path):
    bench = tmp_path / "channel_bench.sv"
    bench.write_text(CHANNEL_BENCH.format(levels=", ".join(map(repr, LEVELS)), slopes=", ".join(map(repr, SLOPES))))
    output = icarus(tmp_path, [ROOT / "model" / "halsh_model.sv", bench])
    assert "ERROR" not in output
    held = [line.split()[1:] for line in output.splitlines() if line.startswith("held ")]
    assert len(held) == 10

    # each channel's own ramp 6 ns before its CLK fall, and zero for the shorted input in the last period
    for period, (sel, channel, value) in enumerate(held):
        instant = period * 1000.0 + 500.0 - 6.0
        assert int(channel) == period % 4
        expected = 0.0 if sel == "01" else LEVELS[period % 4] + SLOPES[period % 4] * instant
        assert float(value) == pytest.approx(expected, abs=1e-9)
