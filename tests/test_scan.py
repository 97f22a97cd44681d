import importlib.util
import pathlib

import numpy as np
import pytest

from halsh.rawfile import RawFileError
from halsh.scan import ScanError, channel_codes, deviation_from_mean, late_windows, pin_currents, scan_samples

ROOT = pathlib.Path(__file__).resolve().parent.parent
SUPPLY = 1.2
PERIOD = 1e-6
STEP = 1e-9
PERIODS = 27
RESISTANCE = 2e3
OFF_PINS = ("in1p", "in1n", "in2p", "in2n", "in3p", "in3n")


def scan_waves(held, inputs, track_na=1.0, hold_na=1.0, pin_na=None, scan_until=24):
    """Waves of the scan bench, CLK high for the first half of each period and sampled 1 ns after it falls.

    held[p] is the differential output from 300 ns after CLK falls to the period's end, and
    inputs[p] the differential input of channel p mod 4 over period p. CH steps 3 ns after each
    CLK rise up to period scan_until and is 0 after it. Each off pin draws track_na late in a
    track and hold_na late in a hold (pin_na gives a pin its own pair), and 1 uA just after each edge.
    """
    time = np.arange(PERIODS * 1000 + 11) * STEP
    period = np.floor(time / PERIOD + 1e-9).astype(int)
    phase = time - period * PERIOD
    waves = {"time": time}
    waves["v(clk)"] = np.where(phase < 500e-9 - STEP / 2, SUPPLY, 0.0)
    waves["v(xdut.ph1a)"] = np.where((phase > 2e-9) & (phase < 501e-9 - STEP / 2), SUPPLY, 0.0)

    # step CH 3 ns after each rise
    code_period = np.where(phase < 3e-9, period - 1, period)
    code = np.where((code_period >= 0) & (code_period <= scan_until), np.mod(code_period, 4), 0)
    waves["v(ch1)"] = SUPPLY * (code >> 1 & 1)
    waves["v(ch0)"] = SUPPLY * (code & 1)

    # hold each value from 300 ns after the fall, and show a wrong one before it
    later = phase >= 800e-9
    output = np.where(later, np.asarray(held)[np.minimum(period, len(held) - 1)], 0.3)
    waves["v(outp)"] = SUPPLY / 2 + output / 2
    waves["v(outn)"] = SUPPLY / 2 - output / 2

    # drive each channel's input in its own periods only
    for channel in (1, 2, 3):
        mine = np.mod(period, 4) == channel
        value = np.where(mine, np.asarray(inputs)[np.minimum(period, len(inputs) - 1)], -0.7)
        waves[f"v(in{channel}p)"] = SUPPLY / 2 + value / 2
        waves[f"v(in{channel}n)"] = SUPPLY / 2 - value / 2

    # draw the off-pin currents, with a spike after each edge
    spike = ((phase >= 5e-9) & (phase < 50e-9)) | ((phase >= 505e-9) & (phase < 550e-9))
    track = (phase >= 50e-9) & (phase < 505e-9)
    pin_na = pin_na or {}
    for pin in OFF_PINS:
        track_value, hold_value = pin_na.get(pin, (track_na, hold_na))
        current = np.where(spike, 1e-6, np.where(track, track_value * 1e-9, hold_value * 1e-9))
        waves[f"v({pin}_source)"] = waves[f"v({pin})"] + RESISTANCE * current
    return waves


def plain_inputs():
    return [0.5 * (-1) ** (index // 4) for index in range(PERIODS)]


def write_raw(path, waves):
    names = list(waves)
    data = np.column_stack([waves[name] for name in names])
    lines = ["Title: scan case", "Date: today", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Binary:")
    path.write_bytes(("\n".join(lines) + "\n").encode("ascii") + data.astype("<f8").tobytes())


def load_post():
    spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_post(tmp_path, monkeypatch, capsys, waves):
    write_raw(tmp_path / "scan.raw", waves)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    load_post().scan()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def arguments(waves):
    output = waves["v(outp)"] - waves["v(outn)"]
    return (waves["time"], waves["v(clk)"], waves["v(xdut.ph1a)"], waves["v(ch1)"], waves["v(ch0)"], output, SUPPLY)


def test_samples_carry_channel_instant_and_held_value():
    held = [0.01 * index for index in range(PERIODS)]
    waves = scan_waves(held, plain_inputs())
    channels, instants, outputs = scan_samples(*arguments(waves), 4e-6, 0, 9)
    assert list(channels) == [0, 1, 2, 3, 0, 1, 2, 3, 0]
    assert instants == pytest.approx((np.arange(4, 13) + 0.5005) * PERIOD, abs=0.1e-9)
    assert outputs == pytest.approx(held[4:13])


def test_samples_from_a_later_channel():
    held = [0.01 * index for index in range(PERIODS)]
    channels, _, outputs = scan_samples(*arguments(scan_waves(held, plain_inputs())), 13e-6, 1, 12)
    assert list(channels) == [1, 2, 3, 0] * 3
    assert outputs == pytest.approx(held[13:25])


def test_swapped_channel_bits_fail():
    waves = scan_waves([0.0] * PERIODS, plain_inputs())
    waves["v(ch1)"], waves["v(ch0)"] = waves["v(ch0)"], waves["v(ch1)"]
    with pytest.raises(ScanError, match="CH ran 0 2 1 3"):
        scan_samples(*arguments(waves), 4e-6, 0, 9)


def test_channel_bit_between_rails_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(ScanError, match="neither low nor high"):
        channel_codes(time, np.array([0.0, 0.0]), np.array([0.6, 0.6]), [0.5], SUPPLY)
    with pytest.raises(ScanError):
        channel_codes(time, np.array([np.nan, np.nan]), np.array([0.0, 0.0]), [0.5], SUPPLY)
    assert list(channel_codes(time, np.array([1.2, 1.2]), np.array([0.0, 0.0]), [0.5], SUPPLY)) == [2]


def test_too_few_holds_fail():
    waves = scan_waves([0.0] * PERIODS, plain_inputs())
    with pytest.raises(ScanError, match="only"):
        scan_samples(*arguments(waves), 20e-6, 0, 9)


@pytest.mark.parametrize("values", [[1.0, 1.0, 4.0], [4.0, 1.0, 1.0], [-1.0, -4.0, -1.0]])
def test_deviation_from_mean_in_any_order(values):
    assert deviation_from_mean(values) == pytest.approx(2.0)


@pytest.mark.parametrize("values", [[1.0], [], [1.0, np.nan]])
def test_deviation_needs_two_finite_values(values):
    with pytest.raises(ScanError):
        deviation_from_mean(values)


def test_windows_end_at_each_fall_and_rise():
    waves = scan_waves([0.0] * PERIODS, plain_inputs())
    windows = late_windows(waves["time"], waves["v(clk)"], SUPPLY, 24.96e-6, 2)
    ends = np.array([25.4995, 25.9995, 26.4995, 26.9995]) * 1e-6
    assert windows[:, 1] == pytest.approx(ends, abs=1e-12)
    assert windows[:, 0] == pytest.approx(ends - 300e-9, abs=1e-12)


def test_windows_past_the_run_fail():
    waves = scan_waves([0.0] * PERIODS, plain_inputs())
    with pytest.raises(ScanError, match="CLK rises"):
        late_windows(waves["time"], waves["v(clk)"], SUPPLY, 24.96e-6, 3)


def test_pin_currents_leave_out_the_edges():
    waves = scan_waves([0.0] * PERIODS, plain_inputs(), track_na=3.0, hold_na=-7.0)
    windows = late_windows(waves["time"], waves["v(clk)"], SUPPLY, 24.96e-6, 2)
    currents = pin_currents(waves["time"], waves["v(in1p_source)"], waves["v(in1p)"], RESISTANCE, windows)
    assert currents * 1e9 == pytest.approx([3.0, -7.0, 3.0, -7.0], abs=1e-6)


def test_pin_current_not_finite_fails():
    time = np.linspace(0.0, 1e-6, 11)
    pin = np.full_like(time, 0.5)
    pin[4] = np.nan
    with pytest.raises(ScanError):
        pin_currents(time, np.full_like(time, 0.6), pin, RESISTANCE, [(0.1e-6, 0.5e-6)])


def case_held(first, second):
    """Held values: channel 0 at first in pass 1 and second in pass 2, others 0.1 mV off their inputs."""
    inputs = plain_inputs()
    held = [value + 0.1e-3 for value in inputs]
    for period, value in zip((4, 8, 12), first):
        held[period] = value
    for period, value in zip((16, 20, 24), second):
        held[period] = value
    return held, inputs


@pytest.mark.parametrize("first, second, expected", [
    ((0.0, 0.3e-3, 0.0), (-0.5, -0.5 + 0.05e-3, -0.5), 0.2),
    ((0.0, 0.05e-3, 0.0), (-0.5, -0.5 - 0.3e-3, -0.5), 0.2),
])
def test_post_crosstalk_is_the_worse_pass(tmp_path, monkeypatch, capsys, first, second, expected):
    held, inputs = case_held(first, second)
    figures = run_post(tmp_path, monkeypatch, capsys, scan_waves(held, inputs))
    assert figures["crosstalk_mv"] == pytest.approx(expected, rel=1e-4)
    assert figures["error_mv"] == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("period, error", [(6, -2.5e-3), (21, 2.5e-3)])
def test_post_error_is_the_largest_of_channels_1_to_3(tmp_path, monkeypatch, capsys, period, error):
    held, inputs = case_held((0.0, 0.0, 0.0), (-0.5, -0.5, -0.5))
    held[period] = inputs[period] + error
    held[17] = inputs[17] - 1.0e-3
    figures = run_post(tmp_path, monkeypatch, capsys, scan_waves(held, inputs))
    assert figures["error_mv"] == pytest.approx(2.5, rel=1e-4)
    assert figures["crosstalk_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("pin_na, expected", [
    ({"in2n": (2.0, -6.0), "in3p": (5.0, 1.0)}, 6.0),
    ({"in2n": (2.0, 1.0), "in3p": (-6.5, 4.0)}, 6.5),
])
def test_post_off_current_is_the_largest_magnitude(tmp_path, monkeypatch, capsys, pin_na, expected):
    held, inputs = case_held((0.0, 0.0, 0.0), (-0.5, -0.5, -0.5))
    figures = run_post(tmp_path, monkeypatch, capsys, scan_waves(held, inputs, pin_na=pin_na))
    assert figures["off_input_na"] == pytest.approx(expected, rel=1e-4)


def test_post_scan_still_running_in_pass_3_fails(tmp_path, monkeypatch, capsys):
    held, inputs = case_held((0.0, 0.0, 0.0), (-0.5, -0.5, -0.5))
    with pytest.raises(ScanError, match="CH"):
        run_post(tmp_path, monkeypatch, capsys, scan_waves(held, inputs, scan_until=PERIODS))


def test_post_missing_vector_fails(tmp_path, monkeypatch, capsys):
    held, inputs = case_held((0.0, 0.0, 0.0), (-0.5, -0.5, -0.5))
    waves = scan_waves(held, inputs)
    del waves["v(in3n_source)"]
    with pytest.raises(RawFileError, match="in3n_source"):
        run_post(tmp_path, monkeypatch, capsys, waves)


def test_post_truncated_raw_file_fails(tmp_path, monkeypatch, capsys):
    held, inputs = case_held((0.0, 0.0, 0.0), (-0.5, -0.5, -0.5))
    write_raw(tmp_path / "scan.raw", scan_waves(held, inputs))
    blob = (tmp_path / "scan.raw").read_bytes()
    (tmp_path / "scan.raw").write_bytes(blob[:-800])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(SUPPLY))
    with pytest.raises(RawFileError, match="truncated"):
        load_post().scan()
