# generated every .dat file in this folder: python3 tests/cases/make_cases.py
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

PVIN = 1.7
VIN = 1.7
EDGE = 4e-9

# steady: two start-up cycles, then 1 us cycles with a 3 mA band and 20 mV ripple
STEADY_ILOAD = 15e-3
STEADY_CYCLES = [(1.25e-6, 0.5, 10e-3, 15e-3, 40e-3)] * 2 + [(1e-6, 0.4, 11.5e-3, 14.5e-3, 20e-3)] * 7
IVIN = 0.5e-3
IPVIN = 12e-3

# comparator: triangle trips, then ramps with their cmp delays
TRIP_UP = 0.070
TRIP_DOWN = -0.062
INN = 0.1
SPLIT = 25e-6
RAMPS = [(30e-6, 1, 12e-9), (35e-6, -1, 9e-9), (40e-6, 1, 15e-9), (45e-6, -1, 7e-9)]
RAMP_TIME = 100e-9
CMP_EDGE = 2e-9

# step: 0 to 15 mA and back with 100 ns edges, a 50 MHz burst after each
# edge and a 10 MHz ring once the inductor has emptied
STEP_RISE = 1e-6
STEP_FALL = 3e-6
STEP_EDGE = 100e-9
STEP_BURSTS = [(1.2e-6, 6e-3), (3.2e-6, 14e-3)]
STEP_STRAY = (2.2e-6, 40e-3)
STEP_BURST_TIME = 100e-9
STEP_EMPTY = 4.65e-6
STEP_RING = 16e-3
STEP_END = 7e-6

# igamma: one load triangle
IGAMMA_PEAK = 6e-3
IGAMMA_UP = 3.6e-3
IGAMMA_DOWN = 0.42e-3


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:>15}" for name in names)]
    lines += [" ".join(f"{value:15.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def sample(breakpoints, extra=()):
    times = sorted({round(time, 15) for points in breakpoints for time, _ in points} | set(extra))
    times = np.array(times)
    return times, [np.interp(times, *zip(*points)) for points in breakpoints]


def edge(time, rising, width=CMP_EDGE, high=VIN):
    low_value, high_value = (0.0, high) if rising else (high, 0.0)
    return [(time - width / 2, low_value), (time + width / 2, high_value)]


def steady():
    lx, il, vout = [(0.0, 0.0)], [], []
    start = 0.0
    for period, duty, low, high, ripple in STEADY_CYCLES:
        on = duty * period
        lx += [(start, 0.0), (start + EDGE, PVIN), (start + on, PVIN), (start + on + EDGE, 0.0)]
        il += [(start, low), (start + on, high)]
        vout += [(start, 1.1 - ripple / 2), (start + on, 1.1 + ripple / 2)]
        start += period

    # the record closes with the on-time of one more cycle, so the last cycle is whole
    period, duty, low, high, ripple = STEADY_CYCLES[-1]
    on = duty * period
    lx += [(start, 0.0), (start + EDGE, PVIN), (start + on, PVIN)]
    il += [(start, low), (start + on, high)]
    vout += [(start, 1.1 - ripple / 2), (start + on, 1.1 + ripple / 2)]

    time, (lx, il, vout) = sample([lx, il, vout])
    flat = np.ones_like(time)
    return {
        "time": time, "vout": vout, "lx": lx, "il": il,
        "vin": VIN * flat, "ivin": IVIN * flat, "pvin": PVIN * flat, "ipvin": IPVIN * flat,
        "ilin": STEADY_ILOAD - il,
    }


def burst(start, pp, frequency=50e6, length=STEP_BURST_TIME):
    half = 0.5 / frequency
    count = int(round(length / half))
    return [(start + index * half, 0.0 if index in (0, count) else pp / 2 * (-1) ** index)
            for index in range(count + 1)]


def step():
    load = [(0.0, 0.0), (STEP_RISE, 0.0), (STEP_RISE + STEP_EDGE, 15e-3),
            (STEP_FALL, 15e-3), (STEP_FALL + STEP_EDGE, 0.0), (STEP_END, 0.0)]
    il = [(0.0, 0.0), (1.5e-6, 0.0), (2.5e-6, 14e-3), (STEP_FALL, 14e-3), (STEP_EMPTY, 0.0),
          (STEP_EMPTY + 50e-9, -0.1e-3), (STEP_EMPTY + 100e-9, 0.0), (STEP_END, 0.0)]

    # slow dip and rise around the edges, which the high-pass must remove
    slow = [(0.0, 0.0), (STEP_RISE, 0.0), (STEP_RISE + 0.5e-6, -20e-3), (STEP_RISE + 1e-6, 0.0),
            (STEP_FALL, 0.0), (STEP_FALL + 0.5e-6, 20e-3), (STEP_FALL + 1e-6, 0.0),
            (STEP_EMPTY - 170e-9, 0.0), (STEP_EMPTY - 70e-9, -30e-3), (STEP_EMPTY - 20e-9, 0.0),
            (STEP_EMPTY + 2.1e-6, 0.0), (STEP_EMPTY + 2.2e-6, 30e-3), (STEP_END, 30e-3)]
    fast = [(0.0, 0.0)]
    for start, pp in STEP_BURSTS + [STEP_STRAY]:
        fast += burst(start, pp)
    fast += burst(STEP_EMPTY, STEP_RING, frequency=10e6, length=2e-6)
    fast.append((STEP_END, 0.0))
    # interpolation needs the breakpoints in time order, and the stray burst
    # comes between the two edges' bursts
    fast.sort()

    time, (load, il, slow, fast) = sample([load, il, slow, fast])
    return {"time": time, "vout": 1.1 + slow + fast, "il": il, "iload": load}


def output(rise_delay=3e-9, fall_delay=5e-9, lag=25e-3, slope=0.15e-3 / 1e-9, edge=100e-9):
    # load ramps at 1 and 3 us; the stage follows at the ramp's slope after
    # its delay, and the output lags by a constant error over each ramp
    high = slope * edge
    load = [(0.0, 0.0), (1e-6, 0.0), (1e-6 + edge, high), (3e-6, high), (3e-6 + edge, 0.0), (4e-6, 0.0)]
    stage = [(0.0, 0.0), (1e-6 + rise_delay, 0.0), (1e-6 + rise_delay + edge, high),
             (3e-6 + fall_delay, high), (3e-6 + fall_delay + edge, 0.0), (4e-6, 0.0)]
    vout = [(0.0, 1.1)]
    for start, sign in ((1e-6, -1), (3e-6, 1)):
        vout += [(start + edge / 4, 1.1), (start + edge / 4 + 1e-9, 1.1 + sign * lag),
                 (start + 1.25 * edge, 1.1 + sign * lag), (start + 1.25 * edge + 1e-9, 1.1)]
    vout.append((4e-6, 1.1))
    time, (load, stage, vout) = sample([load, stage, vout])
    return {"time": time, "vout": vout, "iload": load, "istage": stage}


def comparator():
    slope = 0.25 / 10e-6
    up_time = (INN + TRIP_UP) / slope
    down_time = 10e-6 + (0.25 - (INN + TRIP_DOWN)) / slope
    inp = [(0.0, 0.0), (10e-6, 0.25), (20e-6, 0.0)]
    cmp = [(0.0, 0.0)] + edge(up_time, True) + edge(down_time, False)

    ramp_slope = 0.25 / RAMP_TIME
    for start, direction, delay in RAMPS:
        if direction > 0:
            inp += [(start, 0.0), (start + RAMP_TIME, 0.25)]
            crossing = start + (INN + TRIP_UP) / ramp_slope
        else:
            inp += [(start, 0.25), (start + RAMP_TIME, 0.0)]
            crossing = start + (0.25 - (INN + TRIP_DOWN)) / ramp_slope
        cmp += edge(crossing + delay, direction > 0)
    inp.append((50e-6, 0.0))
    cmp.append((50e-6, 0.0))

    time, (inp, cmp) = sample([inp, cmp], extra=np.arange(51) * 1e-6)
    flat = np.ones_like(time)
    return {"time": time, "inp": inp, "inn": INN * flat, "cmp": cmp, "vin": VIN * flat}


def igamma(trips=True):
    slope = IGAMMA_PEAK / 100e-6
    iload = [(0.0, 0.0), (100e-6, IGAMMA_PEAK), (200e-6, 0.0), (210e-6, 0.0)]
    cmp = [(0.0, 0.0), (210e-6, 0.0)]
    if trips:
        up_time = IGAMMA_UP / slope
        down_time = 100e-6 + (IGAMMA_PEAK - IGAMMA_DOWN) / slope
        cmp = [(0.0, 0.0)] + edge(up_time, True) + edge(down_time, False) + [(210e-6, 0.0)]
    time, (iload, cmp) = sample([iload, cmp], extra=np.arange(22) * 10e-6)
    flat = np.ones_like(time)
    return {"time": time, "iload": iload, "cmp": cmp, "vin": VIN * flat}


def main(folder=HERE):
    folder = Path(folder)
    write(folder / "steady.dat", steady())
    write(folder / "step.dat", step())
    write(folder / "comparator.dat", comparator())
    write(folder / "igamma.dat", igamma())
    write(folder / "igamma_no_trip.dat", igamma(trips=False))

    columns = comparator()
    del columns["cmp"]
    write(folder / "comparator_no_cmp.dat", columns)

    # cut inside a row, as a run stopped while writing would leave it
    text = (folder / "steady.dat").read_text()
    (folder / "steady_truncated.dat").write_text(text[: len(text) * 2 // 3].rstrip("\n")[:-20])

    write(folder / "output.dat", output())

    lines = (folder / "step.dat").read_text().splitlines()
    (folder / "step_truncated.dat").write_text("\n".join(lines[:20]) + "\n" + lines[20][:-20])

    # repeated times, as wrdata prints them near a breakpoint, then one that goes back
    lines = (folder / "igamma.dat").read_text().splitlines()
    fields = lines[5].split()
    values = [float(field) for field in fields]
    values[1] *= 0.99
    early = " ".join(f"{value:15.8e}" for value in values)
    repeated = lines[:5] + [early] + lines[5:]
    (folder / "igamma_repeated_time.dat").write_text("\n".join(repeated) + "\n")
    back = lines[:6] + [lines[7], lines[6]] + lines[8:]
    (folder / "igamma_time_back.dat").write_text("\n".join(back) + "\n")

    lines = (folder / "comparator.dat").read_text().splitlines()
    fields = lines[12].split()
    fields[1] = fields[1].replace("0", "O", 1)
    lines[12] = " ".join(fields)
    (folder / "comparator_garbled.dat").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
