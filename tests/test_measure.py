import filecmp
import importlib.util
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from jeslar_measure import (
    MeasureError,
    band,
    crossings,
    edge_delays,
    excursion,
    highpass,
    read,
    ringing_pp,
    ripple_pp,
    switching_frequency,
    trip_points,
    window_mean,
)
from jeslar_measure.cli import comparator, igamma, main, output, plain, steady, step
from jeslar_measure import cli, waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


def figures(text):
    result = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


def run(capsys, *argv):
    code = main([str(argument) for argument in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def square(period, duty, periods, high=1.7, points=200):
    t = np.linspace(0, period * periods, points * periods + 1)
    phase = (t / period) % 1
    return t, np.where(phase < duty, high, 0.0)


def triangle_record(trips, slope=0.025e6, low=-0.1, high=0.15, level=0.85):
    """Input triangles with output edges placed exactly at the given (up, down) trips."""
    inp, out = [(0.0, low)], [(0.0, 0.0)]
    start = 0.0
    rise = (high - low) / slope
    for up, down in trips:
        up_time = start + (up - low) / slope
        down_time = start + rise + (high - down) / slope
        inp += [(start + rise, high), (start + 2 * rise, low)]
        out += [(up_time - 1e-9, 0.0), (up_time + 1e-9, 2 * level),
                (down_time - 1e-9, 2 * level), (down_time + 1e-9, 0.0)]
        start += 2 * rise
    times = np.array(sorted({time for time, _ in inp + out}))
    return times, np.interp(times, *zip(*inp)), np.interp(times, *zip(*out))


def ramp_record(events, up=0.07, down=-0.062, ramp=100e-9, level=0.85):
    """Fast input ramps with the output following each trip after its own delay."""
    low, high = -0.1, 0.15
    slope = (high - low) / ramp
    inp, out = [(0.0, low)], [(0.0, 0.0)]
    for start, direction, delay in events:
        if direction > 0:
            inp += [(start, low), (start + ramp, high)]
            crossing = start + (up - low) / slope
            out += [(crossing + delay - 1e-9, 0.0), (crossing + delay + 1e-9, 2 * level)]
        else:
            inp += [(start, high), (start + ramp, low)]
            crossing = start + (high - down) / slope
            out += [(crossing + delay - 1e-9, 2 * level), (crossing + delay + 1e-9, 0.0)]
    end = events[-1][0] + 2e-6
    inp.append((end, inp[-1][1]))
    out.append((end, out[-1][1]))
    times = np.array(sorted({time for time, _ in inp + out}))
    return times, np.interp(times, *zip(*inp)), np.interp(times, *zip(*out))


# reading wrdata files

def test_read_header_and_columns():
    data = read(CASES / "igamma.dat")
    assert list(data) == ["time", "iload", "cmp", "vin"]
    assert data["iload"].max() == pytest.approx(6e-3)


def test_read_keeps_last_of_repeated_times():
    data = read(CASES / "igamma_repeated_time.dat")
    plain_data = read(CASES / "igamma.dat")
    for name in plain_data:
        assert np.array_equal(data[name], plain_data[name]), name


@pytest.mark.parametrize("name, message", [
    ("steady_truncated.dat", "fields"),
    ("comparator_garbled.dat", "could not convert"),
    ("igamma_time_back.dat", "goes back"),
    ("missing.dat", "no such file"),
])
def test_read_rejects_bad_files(name, message):
    with pytest.raises(MeasureError, match=message):
        read(CASES / name)


def test_case_files_match_their_generator(tmp_path):
    make_cases.main(tmp_path)
    generated = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.glob("*.dat"))
    assert generated == committed
    for name in generated:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name


def test_case_files_are_small():
    assert sum(path.stat().st_size for path in CASES.iterdir() if path.is_file()) < 50_000


# crossings, frequency and window figures

def test_crossings_rising_and_falling_times():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    rising, _ = crossings(t, x, 0.25, 1)
    falling, _ = crossings(t, x, 0.25, -1)
    assert rising == pytest.approx([0.25, 2.25])
    assert falling == pytest.approx([1.75, 3.75])


def test_crossings_hysteresis_ignores_glitch():
    t = np.arange(8.0)
    x = np.array([0.0, 1.0, 0.4, 1.0, 0.0, 1.0, 0.0, 0.0])
    assert len(crossings(t, x, 0.5, 1)[0]) == 3
    assert len(crossings(t, x, 0.5, 1, hysteresis=0.3)[0]) == 2


@pytest.mark.parametrize("period, duty", [(1e-6, 0.3), (0.5e-6, 0.7), (0.31e-6, 0.5)])
def test_switching_frequency_of_square_wave(period, duty):
    t, lx = square(period, duty, 8)
    assert switching_frequency(t, lx, 1.275, cycles=5) == pytest.approx(1 / period, rel=1e-6)


def test_switching_frequency_uses_last_cycles_either_order():
    fast_t, fast = square(0.5e-6, 0.4, 4)
    slow_t, slow = square(1e-6, 0.4, 4)
    first = np.concatenate([slow_t, slow_t[-1] + fast_t[1:]])
    second = np.concatenate([fast_t, fast_t[-1] + slow_t[1:]])
    # each record ends low, so one last rising edge is added to close the last period
    for t, lx, expected in [(first, np.concatenate([slow, fast[1:]]), 2e6),
                            (second, np.concatenate([fast, slow[1:]]), 1e6)]:
        t = np.append(t, [t[-1] + 1e-9, t[-1] + 2e-9])
        lx = np.append(lx, [1.7, 1.7])
        assert switching_frequency(t, lx, 1.275, cycles=3) == pytest.approx(expected, rel=1e-3)


def test_switching_frequency_too_few_cycles():
    t, lx = square(1e-6, 0.4, 4)
    with pytest.raises(MeasureError, match="5 asked for"):
        switching_frequency(t, lx, 1.275, cycles=5)


def test_window_mean_ripple_and_band():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, -1.0, 3.0, 0.0])
    assert window_mean(t, v, (0.0, 2.0)) == pytest.approx(0.75)
    assert window_mean(t, v, (1.0, 1.5)) == pytest.approx(1.25)
    assert ripple_pp(t, v, (0.5, 3.0)) == pytest.approx(4.0)
    assert ripple_pp(t, v[::-1], (0.5, 3.0)) == pytest.approx(4.0)
    result = band(t, v, (0.5, 3.5))
    assert (result.low, result.high) == pytest.approx((-1.0, 3.0))
    assert (result.centre, result.width) == pytest.approx((1.0, 4.0))
    result = band(t, -v, (0.5, 3.5))
    assert (result.low, result.high) == pytest.approx((-3.0, 1.0))


def test_window_outside_record_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="outside"):
        ripple_pp(t, t, (0.5, 1.5))


# steady

STEADY = {
    "ripple_mv": 20.0,
    "fsw_mhz": 1.0,
    "buck_share_pct": 100 * 13 / 15,
    "band_centre_ma": 2.0,
    "band_width_ma": 3.0,
    "efficiency_pct": 100 * 1.1 * 15e-3 / (1.7 * 0.5e-3 + 1.7 * 12e-3),
    "vout_excursion_mv": 10.0,
}


def test_steady_file(capsys):
    code, out, err = run(capsys, "steady", CASES / "steady.dat", "--iload", 0.015)
    assert code == 0, err
    result = figures(out)
    assert list(result) == list(STEADY)
    for name, value in STEADY.items():
        assert result[name] == pytest.approx(value, rel=1e-5), name


def test_steady_reads_signoff_dir(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    code, out, _ = run(capsys, "steady", "--iload", 0.015)
    assert code == 0
    assert figures(out)["ripple_mv"] == pytest.approx(20.0, rel=1e-5)


def test_steady_window_reaches_start_up_cycle(capsys):
    code, out, _ = run(capsys, "steady", CASES / "steady.dat", "--iload", 0.015, "--cycles", 8)
    assert code == 0
    result = figures(out)
    assert result["fsw_mhz"] == pytest.approx(8 / 8.25, rel=1e-5)
    # the window opens where lx passes 3/4 of pvin, 3 ns into the 4 ns edge,
    # when vout and il have risen 3/625 of their start-up swing
    late = 3e-9 / 625e-9
    assert result["ripple_mv"] == pytest.approx(40.0 * (1 - late), rel=1e-5)
    start_up = (12.5e-3 + 13.25e-3) * 0.625e-6
    shift = 3e-9 * ((11.5e-3 + 0.5 * 3e-3 * 3e-9 / 0.4e-6) - (10e-3 + 0.5 * 5e-3 * late))
    charge = start_up + 7 * 13e-3 * 1e-6 + shift
    assert result["buck_share_pct"] == pytest.approx(100 * charge / 8.25e-6 / 15e-3, rel=1e-5)
    assert result["band_width_ma"] == pytest.approx(5.0 * (1 - late), rel=1e-5)


def test_steady_too_few_cycles(capsys):
    assert run(capsys, "steady", CASES / "steady.dat", "--iload", 0.015, "--cycles", 9)[0] == 0
    code, out, err = run(capsys, "steady", CASES / "steady.dat", "--iload", 0.015, "--cycles", 10)
    assert code == 1
    assert out == ""
    assert "9 whole switching periods" in err


def test_steady_ignores_ringing_near_vout():
    data = make_cases.steady()
    t, lx = data["time"], data["lx"].copy()
    # after each off-time lx rings about vout (1.1 V) as if Mn had opened at zero current
    ringing = np.zeros_like(t)
    for start in np.flatnonzero(np.diff(lx) < 0):
        ringing[start + 1] = 1
    rung = dict(data)
    times, values = [], []
    for index in range(len(t) - 1):
        times.append(t[index])
        values.append(lx[index])
        if ringing[index]:
            gap = t[index + 1] - t[index]
            for step, level in enumerate([1.25, 0.95, 1.2, 1.0, 1.1], start=1):
                times.append(t[index] + gap * step / 12)
                values.append(level)
            times.append(t[index] + gap * 0.9)
            values.append(1.1)
    times.append(t[-1])
    values.append(lx[-1])
    times = np.array(times)
    for name, column in data.items():
        rung[name] = np.interp(times, t, column)
    rung["time"] = times
    rung["lx"] = np.array(values)
    result = steady(rung, 15e-3)
    assert result["fsw_mhz"] == pytest.approx(1.0, rel=1e-3)


def test_steady_input_power_sign():
    data = make_cases.steady()
    data["ipvin"] = -data["ipvin"]
    with pytest.raises(MeasureError, match="not positive"):
        steady(data, 15e-3)


def test_steady_missing_column():
    data = make_cases.steady()
    del data["ipvin"]
    with pytest.raises(MeasureError, match="ipvin"):
        steady(data, 15e-3)


def post_command(bench):
    config = tomllib.loads((ROOT / "signoff" / "jeslar.toml").read_text())
    return next(entry["post"] for entry in config["bench"] if entry["name"] == bench)


@pytest.mark.parametrize("iload, expected", [(None, 15e-3), ("0.0036", 3.6e-3)])
def test_steady_post_takes_load_from_signoff(iload, expected):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES))
    environment.pop("SIGNOFF_ILOAD", None)
    if iload is not None:
        environment["SIGNOFF_ILOAD"] = iload
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post_command("steady")],
                            cwd=ROOT, env=environment, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    share = 100 * 13e-3 / expected
    assert figures(result.stdout)["buck_share_pct"] == pytest.approx(share, rel=1e-5)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("reverse", [False, True])
def test_excursion_takes_the_larger_side(sign, reverse):
    t = np.arange(5.0)
    v = sign * np.array([0.0, 8.0, 0.0, -3.0, 0.0])
    if reverse:
        v = v[::-1]
    # the mean is 1.25 toward the larger peak, which then stands 6.75 off it
    assert excursion(t, v, (0.0, 4.0)) == pytest.approx(6.75)


# step

STEP = {
    # the slow dip of 20 mV and the 40 mV stray burst between the edges, then
    # the 30 mV dip before the inductor empties and the 30 mV rise at the end
    "undershoot_rise_mv": 20.0,
    "overshoot_rise_mv": 20.0,
    "undershoot_fall_mv": 30.0,
    "overshoot_fall_mv": 30.0,
    "undershoot_mv": 30.0,
    "overshoot_mv": 30.0,
    "ringing_rise_mv": 6.0,
    "ringing_fall_mv": 14.0,
    "ringing_mv": 14.0,
    "release_ringing_mv": 16.0,
    # 14 mA falls to zero in 1.65 us, and the inductor counts as empty 10 uA
    # above zero, 1.56 us after the load edge ends
    "empty_us": 1.56 - 1e6 * 10e-6 * 1.65e-6 / 14e-3,
}


def test_step_file(capsys):
    code, out, err = run(capsys, "step", CASES / "step.dat")
    assert code == 0, err
    result = figures(out)
    assert list(result) == list(STEP)
    # the 50 MHz bursts are triangles, whose fundamental the filter trims by 2 %
    for name in ("ringing_rise_mv", "ringing_fall_mv", "ringing_mv"):
        assert result[name] == pytest.approx(STEP[name], rel=0.05), name
    for name in ("release_ringing_mv", "empty_us", "undershoot_mv", "overshoot_mv",
                 "undershoot_rise_mv", "overshoot_rise_mv", "undershoot_fall_mv",
                 "overshoot_fall_mv"):
        assert result[name] == pytest.approx(STEP[name], rel=1e-6), name


def excursion_record(edge_dip, after_step, release_rise, empty_dip, settled=1.1):
    """A load step whose output dips on the edge, rises after it, rises on the
    release and dips once the inductor empties, each by its own amount in V."""
    load = [(0.0, 0.0), (1e-6, 0.0), (1.1e-6, 15e-3), (3e-6, 15e-3), (3.1e-6, 0.0), (7e-6, 0.0)]
    vout = [(0.0, settled), (1e-6, settled), (1.02e-6, settled - edge_dip), (1.3e-6, settled),
            (1.8e-6, settled + after_step), (2.3e-6, settled),
            (3e-6, settled), (3.03e-6, settled + release_rise), (3.4e-6, settled),
            (4.6e-6, settled), (4.62e-6, settled - empty_dip), (4.8e-6, settled), (7e-6, settled)]
    il = [(0.0, 0.0), (1.5e-6, 0.0), (2.5e-6, 14e-3), (3e-6, 14e-3), (4.6e-6, 0.0), (7e-6, 0.0)]
    time, (load, vout, il) = make_cases.sample([load, vout, il])
    return {"time": time, "vout": vout, "il": il, "iload": load}


# each order puts the worst of each figure on the other edge
@pytest.mark.parametrize("edge_dip, after_step, release_rise, empty_dip, undershoot, overshoot", [
    (0.040, 0.055, 0.030, 0.050, 50.0, 55.0),
    (0.050, 0.030, 0.055, 0.040, 50.0, 55.0),
])
def test_step_excursions_over_both_edges(edge_dip, after_step, release_rise, empty_dip,
                                         undershoot, overshoot):
    result = step(excursion_record(edge_dip, after_step, release_rise, empty_dip))
    assert result["undershoot_rise_mv"] == pytest.approx(1e3 * edge_dip, rel=1e-6)
    assert result["overshoot_rise_mv"] == pytest.approx(1e3 * after_step, rel=1e-6)
    assert result["overshoot_fall_mv"] == pytest.approx(1e3 * release_rise, rel=1e-6)
    assert result["undershoot_fall_mv"] == pytest.approx(1e3 * empty_dip, rel=1e-6)
    assert result["undershoot_mv"] == pytest.approx(undershoot, rel=1e-6)
    assert result["overshoot_mv"] == pytest.approx(overshoot, rel=1e-6)


def test_step_excursions_from_settled_level():
    # a settled level of 1.08 V: the figures are taken from it, not from 1.1 V
    result = step(excursion_record(0.040, 0.020, 0.030, 0.010, settled=1.08))
    assert result["undershoot_mv"] == pytest.approx(40.0, rel=1e-6)
    assert result["overshoot_mv"] == pytest.approx(30.0, rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(6e-3, 14e-3), (14e-3, 6e-3)])
def test_step_ringing_keeps_each_edge_and_worst(monkeypatch, rise, fall):
    monkeypatch.setattr(make_cases, "STEP_BURSTS", [(1.2e-6, rise), (3.2e-6, fall)])
    result = step(make_cases.step())
    assert result["ringing_rise_mv"] == pytest.approx(1e3 * rise, rel=0.05)
    assert result["ringing_fall_mv"] == pytest.approx(1e3 * fall, rel=0.05)
    assert result["ringing_mv"] == pytest.approx(14.0, rel=0.05)


@pytest.mark.parametrize("frequency, gain", [(10e6, 0.0), (30e6, 0.5), (100e6, 1.0)])
def test_highpass_corner(frequency, gain):
    step_time = 0.25e-9
    t = np.arange(8000) * step_time
    filtered = highpass(np.sin(2 * np.pi * frequency * t), step_time, 30e6)
    middle = filtered[2000:6000]
    assert (middle.max() - middle.min()) / 2 == pytest.approx(gain, abs=0.01)


def test_ringing_ignores_slow_ramp():
    t = np.linspace(0, 2e-6, 2001)
    v = 1.1 - 0.05 * t / 2e-6 + 0.002 * np.sin(2 * np.pi * 60e6 * t)
    assert ringing_pp(t, v, (0.5e-6, 1.5e-6), 30e6) == pytest.approx(4e-3, rel=0.02)


def test_step_release_needs_empty_inductor():
    data = make_cases.step()
    data["il"] = np.maximum(data["il"], 0.1e-3)
    with pytest.raises(MeasureError, match="falling through"):
        step(data)


def test_step_release_of_damped_inductor():
    # the inductor current decays toward zero without crossing it
    data = make_cases.step()
    t = data["time"]
    tail = t > make_cases.STEP_EMPTY - 100e-9
    start = t[tail][0]
    data["il"] = np.where(tail, 0.2e-3 * np.exp(-(t - start) / 40e-9), data["il"])
    result = step(data)
    expected = start + 40e-9 * np.log(0.2e-3 / 10e-6) - (make_cases.STEP_FALL + 0.09e-6)
    assert result["empty_us"] == pytest.approx(1e6 * expected, rel=0.02)


def test_step_record_ends_inside_a_window():
    data = make_cases.step()
    short = data["time"] <= 5e-6
    with pytest.raises(MeasureError, match="outside"):
        step({name: column[short] for name, column in data.items()})


def test_step_flat_load():
    data = make_cases.step()
    data["iload"] = np.zeros_like(data["iload"])
    with pytest.raises(MeasureError, match="never steps"):
        step(data)


# output stage answer and K

def test_output_file(capsys):
    code, out, err = run(capsys, "output", CASES / "output.dat", "--rise", 1e-6,
                         "--fall", 3e-6, "--edge", 100e-9)
    assert code == 0, err
    result = figures(out)
    assert result == pytest.approx({"answer_rise_ns": 6.0, "k_rise_ms_per_ns": 6.0,
                                    "answer_fall_ns": 10.0, "k_fall_ms_per_ns": 6.0}, rel=1e-3)


def output_record(rise_delay, rise_lag, fall_delay, fall_lag, slope=0.15e-3 / 1e-9,
                  edge=100e-9, rest=1.1, rise=1e-6, fall=3e-6):
    """Load ramps of the given slope. The stage's current follows each ramp at
    the same slope after its own delay, and the output lags its rest level by
    a constant error over each ramp's second half."""
    high = slope * edge
    t = np.arange(0, 4e-6, 0.25e-9)
    load = np.interp(t, [0, rise, rise + edge, fall, fall + edge, 4e-6], [0, 0, high, high, 0, 0])
    stage = np.interp(t, [0, rise + rise_delay, rise + rise_delay + edge, fall + fall_delay,
                          fall + fall_delay + edge, 4e-6], [0, 0, high, high, 0, 0])
    vout = np.full_like(t, rest)
    vout[(t > rise + edge / 4) & (t < rise + edge * 1.25)] = rest - rise_lag
    vout[(t > fall + edge / 4) & (t < fall + edge * 1.25)] = rest + fall_lag
    return {"time": t, "vout": vout, "iload": load, "istage": stage}


@pytest.mark.parametrize("rise_delay, fall_delay", [(3e-9, 7e-9), (7e-9, 3e-9)])
def test_output_answer_time_each_edge(rise_delay, fall_delay):
    # a stage that follows the ramp's slope after a delay d reaches half the
    # load's added current at 2 d
    result = output(output_record(rise_delay, 0.025, fall_delay, 0.040), 1e-6, 3e-6, 100e-9)
    assert result["answer_rise_ns"] == pytest.approx(2e9 * rise_delay, rel=1e-3)
    assert result["answer_fall_ns"] == pytest.approx(2e9 * fall_delay, rel=1e-3)


@pytest.mark.parametrize("rise_lag, fall_lag", [(0.025, 0.040), (0.040, 0.025)])
def test_output_k_each_edge(rise_lag, fall_lag):
    # the stage's slope over a constant error: 0.15 mA/ns over 25 mV is 6 mS/ns
    result = output(output_record(3e-9, rise_lag, 5e-9, fall_lag), 1e-6, 3e-6, 100e-9)
    assert result["k_rise_ms_per_ns"] == pytest.approx(0.15 / rise_lag, rel=1e-3)
    assert result["k_fall_ms_per_ns"] == pytest.approx(0.15 / fall_lag, rel=1e-3)


def test_output_truncated_file(capsys, tmp_path):
    lines = (CASES / "output.dat").read_text().splitlines()
    path = tmp_path / "output.dat"
    path.write_text("\n".join(lines[:12]) + "\n" + lines[12][:-20])
    code, out, err = run(capsys, "output", path, "--rise", 1e-6, "--fall", 3e-6, "--edge", 100e-9)
    assert code == 1
    assert out == ""
    assert "fields" in err


def test_output_stage_never_answers():
    data = output_record(3e-9, 0.025, 5e-9, 0.025)
    t = data["time"]
    data["istage"] = np.where(t < 2e-6, 0.0, data["istage"])
    with pytest.raises(MeasureError, match="stays under half"):
        output(data, 1e-6, 3e-6, 100e-9)


def test_output_without_lag_has_no_k():
    data = output_record(3e-9, 0.025, 5e-9, 0.025)
    data["vout"] = np.full_like(data["vout"], 1.1)
    with pytest.raises(MeasureError, match="does not lag"):
        output(data, 1e-6, 3e-6, 100e-9)


def test_output_edges_out_of_order():
    with pytest.raises(MeasureError, match="after the rising edge"):
        output(output_record(3e-9, 0.025, 5e-9, 0.025), 3e-6, 1e-6, 100e-9)


def test_step_missing_column():
    data = make_cases.step()
    del data["il"]
    with pytest.raises(MeasureError, match="il"):
        step(data)


# output stage gates

GATE_EDGES = ["--rise", 1e-6, "--fall", 3e-6, "--edge", 100e-9]
GATES = ["--gate", "ad=ad,drive_ad", "--gate", "bd=bd,drive_bd"]

# every drive triggers 1 ns into its ramp, where vout has left 1.1 V at
# 1 mV/ns since the rising edge began and at 2 mV/ns since the falling one
OUTPUT_GATES = {
    "answer_rise_ns": 6.0,
    "k_rise_ms_per_ns": 5.0,
    "answer_fall_ns": 10.0,
    "k_fall_ms_per_ns": 3.75,
    "ad_slew_rise_mv_per_ns": 20.0,
    "ad_drive_peak_rise_ua": 102.0,
    "ad_drive_100ns_rise_ua": 59.0,
    "ad_window_rise_mv": 5.0,
    "ad_slew_fall_mv_per_ns": 8.0,
    "ad_drive_peak_fall_ua": 82.0,
    "ad_drive_100ns_fall_ua": 38.0,
    "ad_window_fall_mv": 6.0,
    "bd_slew_rise_mv_per_ns": 5.0,
    "bd_drive_peak_rise_ua": 51.0,
    "bd_drive_100ns_rise_ua": 11.0,
    "bd_window_rise_mv": 11.0,
    "bd_slew_fall_mv_per_ns": 12.0,
    "bd_drive_peak_fall_ua": 31.0,
    "bd_drive_100ns_fall_ua": 10.0,
    "bd_window_fall_mv": 14.0,
}

# vout leaves 1.1 V at 1 mV/ns on the rising edge and at 2 mV/ns on the
# falling one, so the moment of each trigger sets its window. Gate ad slews
# at 20 and 8 mV/ns and gate bd at 5 and 12 mV/ns, each the other way on the
# falling edge, and ad jumps 50 mV in 1 ns at 2 us, outside both spans. The
# drive of bd dips in the off direction before it rises
GATE_VOUT = [(0.0, 1.1), (1e-6, 1.1), (1.03e-6, 1.07), (1.13e-6, 1.07), (1.16e-6, 1.1),
             (3e-6, 1.1), (3.02e-6, 1.14), (3.12e-6, 1.14), (3.15e-6, 1.1), (4e-6, 1.1)]
GATE_COLUMNS = {
    "ad": [(0.0, 0.9), (1.005e-6, 0.9), (1.015e-6, 1.1), (2e-6, 1.1), (2.001e-6, 1.15),
           (2.002e-6, 1.1), (3.004e-6, 1.1), (3.029e-6, 0.9), (4e-6, 0.9)],
    "drive_ad": [(0.0, 2e-6), (1.004e-6, 2e-6), (1.014e-6, 102e-6), (1.214e-6, 2e-6),
                 (3.002e-6, 2e-6), (3.012e-6, 82e-6), (3.172e-6, 2e-6), (4e-6, 2e-6)],
    "bd": [(0.0, 0.6), (1.006e-6, 0.6), (1.026e-6, 0.5), (3.005e-6, 0.5), (3.015e-6, 0.62),
           (4e-6, 0.62)],
    "drive_bd": [(0.0, 1e-6), (1.002e-6, 1e-6), (1.003e-6, -60e-6), (1.004e-6, 1e-6),
                 (1.01e-6, 1e-6), (1.02e-6, 51e-6), (1.12e-6, 1e-6), (3.006e-6, 1e-6),
                 (3.016e-6, 31e-6), (3.136e-6, 1e-6), (4e-6, 1e-6)],
}


def output_gates(**changes):
    # load and stage as in make_cases.output()
    edge = 100e-9
    high = 0.15e-3 / 1e-9 * edge
    load = [(0.0, 0.0), (1e-6, 0.0), (1e-6 + edge, high), (3e-6, high), (3e-6 + edge, 0.0), (4e-6, 0.0)]
    stage = [(0.0, 0.0), (1e-6 + 3e-9, 0.0), (1e-6 + 3e-9 + edge, high),
             (3e-6 + 5e-9, high), (3e-6 + 5e-9 + edge, 0.0), (4e-6, 0.0)]
    columns = {"vout": GATE_VOUT, "iload": load, "istage": stage, **GATE_COLUMNS, **changes}
    time, values = make_cases.sample(list(columns.values()))
    return {"time": time, **dict(zip(columns, values))}


@pytest.fixture
def gate_file(tmp_path):
    path = tmp_path / "output_gates.dat"
    make_cases.write(path, output_gates())
    return path


def test_output_gate_file(capsys, gate_file):
    code, out, err = run(capsys, "output", gate_file, *GATE_EDGES, *GATES)
    assert code == 0, err
    result = figures(out)
    assert list(result) == list(OUTPUT_GATES)
    for name, value in OUTPUT_GATES.items():
        assert result[name] == pytest.approx(value, rel=1e-5), name


def test_output_without_gates_prints_only_answer_and_k(capsys, gate_file):
    code, out, err = run(capsys, "output", gate_file, *GATE_EDGES)
    assert code == 0, err
    assert list(figures(out)) == list(OUTPUT_GATES)[:4]


def gate_figures(**changes):
    gates = [cli.Gate("ad", "ad", "drive_ad"), cli.Gate("bd", "bd", "drive_bd")]
    return output(output_gates(**changes), 1e-6, 3e-6, 100e-9, gates=gates)


@pytest.mark.parametrize("first, second", [(70e-6, 90e-6), (90e-6, 70e-6)])
def test_output_gate_drive_takes_the_larger_peak(first, second):
    drive = [(0.0, 2e-6), (1.004e-6, 2e-6), (1.014e-6, first), (1.05e-6, 40e-6),
             (1.09e-6, second), (1.3e-6, 2e-6), (3.002e-6, 2e-6), (3.012e-6, second),
             (3.05e-6, 40e-6), (3.09e-6, first), (3.3e-6, 2e-6), (4e-6, 2e-6)]
    result = gate_figures(drive_ad=drive)
    assert result["ad_drive_peak_rise_ua"] == pytest.approx(90.0, rel=1e-9)
    assert result["ad_drive_peak_fall_ua"] == pytest.approx(90.0, rel=1e-9)
    # the trigger is a tenth of the way from 2 to 90 uA, on the first ramp
    level = 2e-6 + 0.1 * 88e-6
    assert result["ad_window_rise_mv"] == pytest.approx(
        4.0 + 10.0 * (level - 2e-6) / (first - 2e-6), rel=1e-9)


@pytest.mark.parametrize("drive", [
    [(0.0, 1e-6), (4e-6, 1e-6)],
    [(0.0, 1e-6), (1.002e-6, 1e-6), (1.02e-6, -60e-6), (1.2e-6, 1e-6), (4e-6, 1e-6)],
])
def test_output_gate_drive_that_never_triggers(drive):
    with pytest.raises(MeasureError, match="bd, rise edge|drive_bd never rises"):
        gate_figures(drive_bd=drive)


def test_output_gate_drive_already_past_its_trigger():
    # the drive steps up just before the edge, so its rest barely moves
    drive = [(0.0, 2e-6), (0.999e-6, 2e-6), (1e-6, 102e-6), (1.2e-6, 2e-6), (4e-6, 2e-6)]
    with pytest.raises(MeasureError, match="already at or above"):
        gate_figures(drive_ad=drive)


def test_output_gate_span_outside_record():
    data = output_gates()
    short = data["time"] <= 3.15e-6
    data = {name: column[short] for name, column in data.items()}
    with pytest.raises(MeasureError, match="outside"):
        output(data, 1e-6, 3e-6, 100e-9, gates=[cli.Gate("ad", "ad", "drive_ad")])


def test_output_gate_span_reaches_the_falling_edge():
    data = output_gates()
    with pytest.raises(MeasureError, match="gate span"):
        output(data, 1e-6, 1.15e-6, 100e-9, gates=[cli.Gate("ad", "ad", "drive_ad")])


@pytest.mark.parametrize("gates", [
    ["--gate", "ad=ad,drive_x"],
    ["--gate", "ad=x_ad,drive_ad"],
    ["--gate", "ad=ad"],
    ["--gate", "ad"],
    ["--gate", "=ad,drive_ad"],
    ["--gate", "ad=ad,drive_ad,bd"],
    ["--gate", "ad=ad,drive_ad", "--gate", "ad=bd,drive_bd"],
    ["--gate", "ad=ad,drive_ad@both"],
    ["--gate", "ad=ad,drive_ad@"],
])
def test_output_bad_gate_fails(capsys, gate_file, gates):
    code, out, err = run(capsys, "output", gate_file, *GATE_EDGES, *gates)
    assert code == 1
    assert out == ""
    assert err.startswith("jeslar_measure output: ")


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_output_gate_on_one_edge(capsys, gate_file, edge, other):
    code, out, err = run(capsys, "output", gate_file, *GATE_EDGES, "--gate", f"ad=ad,drive_ad@{edge}")
    assert code == 0, err
    result = figures(out)
    for figure in ("slew", "drive_peak", "drive_100ns", "window"):
        unit = {"slew": "mv_per_ns", "window": "mv"}.get(figure, "ua")
        assert result[f"ad_{figure}_{edge}_{unit}"] == pytest.approx(OUTPUT_GATES[f"ad_{figure}_{edge}_{unit}"], rel=1e-3)
        assert f"ad_{figure}_{other}_{unit}" not in result


def test_output_gate_on_one_edge_ignores_the_other():
    # a drive that never rises on the falling edge fails on both edges and
    # passes when judged on the rising edge alone
    data = output_gates()
    t = data["time"]
    data["drive_ad"] = np.where(t > 2.5e-6, data["drive_ad"].min(), data["drive_ad"])
    with pytest.raises(MeasureError):
        output(data, 1e-6, 3e-6, 100e-9, gates=[cli.gate("ad=ad,drive_ad")])
    result = output(data, 1e-6, 3e-6, 100e-9, gates=[cli.gate("ad=ad,drive_ad@rise")])
    assert result["ad_slew_rise_mv_per_ns"] == pytest.approx(OUTPUT_GATES["ad_slew_rise_mv_per_ns"], rel=1e-3)
    assert "ad_slew_fall_mv_per_ns" not in result


def test_peak_slew_of_ramps_either_order():
    # 20 mV/ns up, then 35 mV/ns down, and the other way round in time
    t = np.array([0.0, 1.0, 11.0, 12.0, 16.0, 20.0]) * 1e-9
    v = np.array([0.0, 0.0, 0.2, 0.2, 0.06, 0.06])
    assert waves.peak_slew(t, v, (0.0, 20e-9)) == pytest.approx(35e6, rel=1e-9)
    assert waves.peak_slew(20e-9 - t[::-1], v[::-1], (0.0, 20e-9)) == pytest.approx(35e6, rel=1e-9)
    assert waves.peak_slew(t, v, (0.0, 11e-9)) == pytest.approx(20e6, rel=1e-9)


def test_peak_slew_spreads_one_solver_step():
    # 1 mV in one 10 ps step reads as 1 mV over the 0.5 ns span
    t = np.array([0.0, 5.0, 5.01, 10.0]) * 1e-9
    v = np.array([0.0, 0.0, 1e-3, 1e-3])
    assert waves.peak_slew(t, v, (0.0, 10e-9)) == pytest.approx(2e6, rel=1e-9)


def test_peak_slew_between_record_points():
    # a window edge between two points of a ramp still finds the ramp's slope
    t = np.array([0.0, 10.0]) * 1e-9
    assert waves.peak_slew(t, 0.02e9 * t, (2.3e-9, 2.9e-9)) == pytest.approx(20e6, rel=1e-9)
    with pytest.raises(MeasureError, match="shorter"):
        waves.peak_slew(t, t, (2.3e-9, 2.6e-9))


# stage 2 wind-up in the step record

# stage 2 settles from its start-up level, winds up in two bumps while the
# load is high, then further after the release
STEP_V2_REST = 0.5
STEP_V2_BUMPS = [(1.5e-6, 0.12), (2.4e-6, 0.08)]
STEP_V2_RELEASE = 0.3


def step_with_v2(bumps=STEP_V2_BUMPS):
    points = [(0.0, 0.3), (0.7e-6, STEP_V2_REST)]
    for time, height in bumps:
        points += [(time - 50e-9, STEP_V2_REST), (time, STEP_V2_REST + height),
                   (time + 50e-9, STEP_V2_REST)]
    points += [(3.3e-6, STEP_V2_REST), (3.4e-6, STEP_V2_REST + STEP_V2_RELEASE),
               (3.6e-6, STEP_V2_REST), (make_cases.STEP_END, STEP_V2_REST)]

    # every step column is piecewise linear between its samples, so it can be
    # resampled onto the added v2 breakpoints without change
    data = make_cases.step()
    times = np.union1d(data["time"], [round(time, 15) for time, _ in points])
    record = {"time": times}
    record.update({name: np.interp(times, data["time"], values)
                   for name, values in data.items() if name != "time"})
    record["v2"] = np.interp(times, *zip(*points))
    return record


@pytest.mark.parametrize("bumps", [[(1.5e-6, 0.12), (2.4e-6, 0.08)], [(1.5e-6, 0.08), (2.4e-6, 0.12)]])
def test_step_v2_rise_takes_the_larger_bump(bumps):
    # the 300 mV after the release lies in the falling edge's part
    result = step(step_with_v2(bumps))
    assert result["v2_rise_mv"] == pytest.approx(120.0, rel=1e-9)
    assert list(result)[-1] == "v2_rise_mv"


def test_step_v2_from_file(capsys, tmp_path):
    path = tmp_path / "step.dat"
    make_cases.write(path, step_with_v2())
    code, out, err = run(capsys, "step", path)
    assert code == 0, err
    result = figures(out)
    assert result["v2_rise_mv"] == pytest.approx(120.0, rel=1e-6)
    assert result["undershoot_mv"] == pytest.approx(STEP["undershoot_mv"], rel=1e-6)


def test_step_without_v2_prints_no_v2_figure(capsys):
    code, out, err = run(capsys, "step", CASES / "step.dat")
    assert code == 0, err
    assert not any(name.startswith("v2") for name in figures(out))


@pytest.mark.parametrize("damage, message", [
    (lambda v2: v2[:-1], "differ in shape"),
    (lambda v2: np.where(np.arange(len(v2)) == 30, np.nan, v2), "not finite"),
])
def test_step_bad_v2_fails(damage, message):
    data = step_with_v2()
    data["v2"] = damage(data["v2"])
    with pytest.raises(MeasureError, match=message):
        step(data)


# comparator

COMPARATOR = {
    "trip_up_mv": 70.0,
    "trip_down_mv": -62.0,
    "offset_mv": 4.0,
    "hysteresis_mv": 66.0,
    "delay_rise_ns": 15.0,
    "delay_fall_ns": 9.0,
}


def test_comparator_file(capsys):
    code, out, err = run(capsys, "comparator", CASES / "comparator.dat", "--split", 25e-6)
    assert code == 0, err
    result = figures(out)
    assert list(result) == list(COMPARATOR)
    for name, value in COMPARATOR.items():
        assert result[name] == pytest.approx(value, rel=1e-5), name


def test_comparator_split_without_ramps(capsys):
    code, _, err = run(capsys, "comparator", CASES / "comparator.dat", "--split", 60e-6)
    assert code == 1
    assert "--split" in err


@pytest.mark.parametrize("trips", [[(0.07, -0.062), (0.05, -0.04)], [(0.05, -0.04), (0.07, -0.062)]])
def test_trip_points_use_last_triangle(trips):
    t, x, out = triangle_record(trips)
    assert trip_points(t, x, out, 0.85) == pytest.approx(trips[-1], abs=1e-9)


def test_trip_points_missing_fall():
    t, x, out = triangle_record([(0.07, -0.062)])
    out = np.where(t > t[np.argmax(out)], 1.7, out)
    with pytest.raises(MeasureError, match="never falls"):
        trip_points(t, x, out, 0.85)


def test_trip_points_missing_rise():
    t, x, _ = triangle_record([(0.07, -0.062)])
    with pytest.raises(MeasureError, match="never rises"):
        trip_points(t, x, np.zeros_like(t), 0.85)


@pytest.mark.parametrize("rises, falls", [((12e-9, 15e-9), (9e-9, 7e-9)),
                                          ((15e-9, 12e-9), (7e-9, 9e-9))])
def test_edge_delays_take_worst_of_each_edge(rises, falls):
    events = [(1e-6, 1, rises[0]), (2e-6, -1, falls[0]), (3e-6, 1, rises[1]), (4e-6, -1, falls[1])]
    t, x, out = ramp_record(events)
    rise, fall = edge_delays(t, x, out, 0.85, 0.07, -0.062)
    assert rise == pytest.approx(15e-9, rel=1e-6)
    assert fall == pytest.approx(9e-9, rel=1e-6)


def test_edge_delays_missing_output_edge():
    t, x, out = ramp_record([(1e-6, 1, 12e-9), (2e-6, -1, 9e-9)])
    out = np.where(t > 1.5e-6, 1.7, out)
    with pytest.raises(MeasureError, match="no output fall"):
        edge_delays(t, x, out, 0.85, 0.07, -0.062)


# igamma

def test_igamma_file(capsys):
    code, out, err = run(capsys, "igamma", CASES / "igamma.dat")
    assert code == 0, err
    result = figures(out)
    assert result == pytest.approx({"trip_up_ma": 3.6, "trip_down_ma": 0.42,
                                    "igamma_ma": 2.01, "band_ma": 3.18}, rel=1e-5)


def test_igamma_missing_trip(capsys):
    code, out, err = run(capsys, "igamma", CASES / "igamma_no_trip.dat")
    assert code == 1
    assert out == ""
    assert "never rises" in err


def test_igamma_from_arrays_in_amperes():
    t, x, out = triangle_record([(3.6e-3, 0.42e-3)], slope=60.0, low=0.0, high=6e-3)
    result = igamma({"time": t, "iload": x, "cmp": out, "vin": np.full_like(t, 1.7)})
    assert result["igamma_ma"] == pytest.approx(2.01, rel=1e-6)
    assert result["band_ma"] == pytest.approx(3.18, rel=1e-6)


def test_comparator_from_arrays():
    t, x, out = triangle_record([(0.07, -0.062)])
    split = t[-1] + 1e-6
    ramp_t, ramp_x, ramp_out = ramp_record([(1e-6, 1, 12e-9), (2e-6, -1, 9e-9)])
    t = np.concatenate([t, split + ramp_t])
    x = np.concatenate([x, ramp_x])
    out = np.concatenate([out, ramp_out])
    data = {"time": t, "inp": x + 0.1, "inn": np.full_like(t, 0.1), "cmp": out,
            "vin": np.full_like(t, 1.7)}
    result = comparator(data, split)
    assert result["offset_mv"] == pytest.approx(4.0, rel=1e-6)
    assert result["delay_rise_ns"] == pytest.approx(12.0, rel=1e-6)
    assert result["delay_fall_ns"] == pytest.approx(9.0, rel=1e-6)


# command line

@pytest.mark.parametrize("argv", [
    ["steady", CASES / "steady_truncated.dat", "--iload", 0.015],
    ["comparator", CASES / "comparator_garbled.dat", "--split", 25e-6],
    ["comparator", CASES / "comparator_no_cmp.dat", "--split", 25e-6],
    ["igamma", CASES / "igamma_time_back.dat"],
    ["igamma", CASES / "missing.dat"],
    ["steady", CASES / "steady.dat", "--iload", 0],
    ["steady", CASES / "steady.dat", "--iload", 0.015, "--cycles", 0],
    ["step", CASES / "step_truncated.dat"],
    ["step", CASES / "step.dat", "--release", 0],
    ["step", CASES / "missing.dat"],
    ["output", CASES / "step.dat", "--rise", 1e-6, "--fall", 3e-6, "--edge", 100e-9],
])
def test_bad_input_fails_with_message(capsys, argv):
    code, out, err = run(capsys, *argv)
    assert code == 1
    assert out == ""
    assert err.startswith("jeslar_measure ")


def test_no_file_and_no_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run(capsys, "igamma")
    assert code == 2
    assert "SIGNOFF_DIR" in err


def test_module_runs_from_root_without_install():
    result = subprocess.run(
        [sys.executable, "-m", "jeslar_measure", "igamma", "tests/cases/igamma.dat"],
        cwd=ROOT, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["igamma_ma"] == pytest.approx(2.01, rel=1e-5)


@pytest.mark.parametrize("value, text", [(20.0, "20"), (86.66666667, "86.6667"),
                                         (1e-3, "0.001"), (2.5e7, "25000000"),
                                         (-62.0, "-62")])
def test_plain_numbers(value, text):
    assert plain(value) == text
    assert math.isclose(float(plain(value)), value, rel_tol=1e-5)


# steady plot and gm/ID interpolation

def load_tool(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "tools" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_plot_steady(tmp_path):
    import matplotlib  # noqa: F401  (a missing plot library fails the test)
    plot = load_tool("plot_steady")
    picture = tmp_path / "steady.png"
    assert plot.main([str(CASES / "steady.dat"), str(picture)]) == 0
    assert 1_000 < picture.stat().st_size < 100_000
    assert plot.main([str(CASES / "igamma.dat"), str(tmp_path / "bad.png")]) == 1


def test_gmid_interpolates_on_falling_side():
    gmid = load_tool("gmid")
    vgs = np.linspace(0, 1.8, 181)
    gm_id = np.interp(vgs, [0, 0.5, 1.8], [15, 25, 5])
    table = {"vgs": vgs, "gm_id": gm_id, "id_w": vgs * 1e-6}
    point = gmid.at_gm_id(table, 20)
    assert point["vgs"] == pytest.approx(0.5 + 1.3 * 5 / 20, abs=1e-9)
    assert point["id_w"] == pytest.approx(point["vgs"] * 1e-6, rel=1e-9)
    assert gmid.at_gm_id(table, 26) is None
    assert gmid.at_gm_id(table, 4) is None


def two_pole_loop(gain, first, second, points=40):
    frequency = np.logspace(3, 9, 6 * points + 1)
    t = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return frequency, 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))


def test_loop_margin_of_two_pole_loop():
    # unity crossing of 1000/((1+jf/1k)(1+jf/1M)) near 786 kHz, margin 51.8 deg
    frequency, db, phase = two_pole_loop(1000.0, 1e3, 1e6)
    margins = waves.loop_margins(frequency, db, phase)
    fine = np.logspace(5, 7, 200001)
    t = 1000.0 / ((1 + 1j * fine / 1e3) * (1 + 1j * fine / 1e6))
    index = np.argmin(np.abs(np.abs(t) - 1))
    assert margins.ugf == pytest.approx(fine[index], rel=0.01)
    assert margins.phase_margin == pytest.approx(180 + np.degrees(np.angle(t[index])), abs=0.5)
    assert margins.phase_margin == pytest.approx(51.8, abs=0.5)
    assert math.isinf(margins.gain_margin)


def test_loop_margin_moves_with_the_second_pole():
    low = waves.loop_margins(*two_pole_loop(1000.0, 1e3, 0.5e6))
    high = waves.loop_margins(*two_pole_loop(1000.0, 1e3, 2e6))
    assert low.phase_margin < 45 < high.phase_margin


def test_loop_gain_margin_of_three_pole_loop():
    frequency = np.logspace(3, 9, 241)
    t = 4.0 / (1 + 1j * frequency / 1e5) ** 3
    db, phase = 20 * np.log10(np.abs(t)), np.degrees(np.unwrap(np.angle(t)))
    margins = waves.loop_margins(frequency, db, phase)
    # phase -180 at sqrt(3) times the pole, where |t| = 4/8; unity gain at
    # 1.233 times the pole, 180 - 3*atan(1.233) = 27.1 deg
    assert margins.gain_margin == pytest.approx(20 * np.log10(2), abs=0.1)
    assert margins.phase_margin == pytest.approx(27.1, abs=0.5)


def test_open_loop_has_no_margin():
    frequency, db, phase = two_pole_loop(0.1, 1e3, 1e6)
    assert waves.loop_margins(frequency, db, phase) is None


def test_loop_gain_above_unity_to_the_end_fails():
    frequency, db, phase = two_pole_loop(1e9, 1e3, 1e10)
    with pytest.raises(waves.MeasureError):
        waves.loop_margins(frequency, db, phase)


def test_loop_figures_take_the_smaller_margin_of_closed_loops():
    frequency, db_wide, ph_wide = two_pole_loop(1000.0, 1e3, 2e6)
    _, db_narrow, ph_narrow = two_pole_loop(1000.0, 1e3, 0.5e6)
    _, db_open, ph_open = two_pole_loop(0.1, 1e3, 1e6)
    for first, second in ((db_wide, db_narrow), (db_narrow, db_wide)):
        data = {"frequency": frequency,
                "outer_db": first, "outer_ph": ph_wide if first is db_wide else ph_narrow,
                "x_db": second, "x_ph": ph_narrow if second is db_narrow else ph_wide,
                "mn_db": db_open, "mn_ph": ph_open,
                "ep_source_db": db_open, "ep_source_ph": ph_open,
                "ep_sink_db": db_wide, "ep_sink_ph": ph_wide}
        figures = cli.loop(data)
        narrow = waves.loop_margins(frequency, db_narrow, ph_narrow).phase_margin
        assert figures["phase_margin_deg"] == pytest.approx(narrow)
        assert figures["mn_closed"] == 0
        assert "mn_pm_deg" not in figures


def test_enhancement_margin_is_kept_apart_from_the_linear_loops():
    frequency, db_wide, ph_wide = two_pole_loop(1000.0, 1e3, 2e6)
    _, db_narrow, ph_narrow = two_pole_loop(1000.0, 1e3, 0.5e6)
    wide = waves.loop_margins(frequency, db_wide, ph_wide).phase_margin
    narrow = waves.loop_margins(frequency, db_narrow, ph_narrow).phase_margin
    for source, sink in (((db_wide, ph_wide), (db_narrow, ph_narrow)),
                         ((db_narrow, ph_narrow), (db_wide, ph_wide))):
        data = {"frequency": frequency,
                "outer_db": db_wide, "outer_ph": ph_wide,
                "x_db": db_wide, "x_ph": ph_wide,
                "mn_db": db_wide, "mn_ph": ph_wide,
                "ep_source_db": source[0], "ep_source_ph": source[1],
                "ep_sink_db": sink[0], "ep_sink_ph": sink[1]}
        figures = cli.loop(data)
        assert figures["phase_margin_deg"] == pytest.approx(wide)
        assert figures["enhancement_pm_deg"] == pytest.approx(narrow)


def test_loop_without_the_enhancement_readings_gives_no_enhancement_figure():
    # sinking loads: the bench does not read the enhancement loops there
    frequency, db, phase = two_pole_loop(1000.0, 1e3, 2e6)
    data = {"frequency": frequency, "outer_db": db, "outer_ph": phase,
            "x_db": db, "x_ph": phase, "mn_db": db, "mn_ph": phase}
    figures = cli.loop(data)
    assert "enhancement_pm_deg" not in figures
    assert figures["phase_margin_deg"] == pytest.approx(
        waves.loop_margins(frequency, db, phase).phase_margin)


def test_loop_with_one_enhancement_reading_missing_fails():
    frequency, db, phase = two_pole_loop(1000.0, 1e3, 2e6)
    data = {"frequency": frequency, "outer_db": db, "outer_ph": phase,
            "x_db": db, "x_ph": phase, "mn_db": db, "mn_ph": phase,
            "ep_source_db": db, "ep_source_ph": phase}
    with pytest.raises(waves.MeasureError):
        cli.loop(data)


def test_enhancement_loops_both_open_fail():
    frequency, db, phase = two_pole_loop(1000.0, 1e3, 2e6)
    _, db_open, ph_open = two_pole_loop(0.1, 1e3, 1e6)
    data = {"frequency": frequency, "outer_db": db, "outer_ph": phase,
            "x_db": db, "x_ph": phase, "mn_db": db, "mn_ph": phase,
            "ep_source_db": db_open, "ep_source_ph": ph_open,
            "ep_sink_db": db_open, "ep_sink_ph": ph_open}
    with pytest.raises(waves.MeasureError):
        cli.loop(data)
