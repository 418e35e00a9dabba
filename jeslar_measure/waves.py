import math
import os
from collections import namedtuple

import numpy as np


class MeasureError(Exception):
    pass


Band = namedtuple("Band", "low high centre width")


def read(path, min_rows=10):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [(number, line) for number, line in enumerate(handle.read().splitlines(), start=1)
                 if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = [_plain_name(name) for name in lines[0][1].split()]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated vector name in header {names}")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: first line is numbers, not vector names (set wr_vecnames)")
    if len(lines) == 1:
        raise MeasureError(f"{path}: header but no rows")

    rows = []
    for number, line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)} "
                "(truncated row, or a complex vector)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    numbers = [number for number, _ in lines[1:]]

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise MeasureError(f"{path}:{numbers[row]}: value is not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        row = int(np.flatnonzero(steps < 0)[0]) + 1
        raise MeasureError(f"{path}:{numbers[row]}: {names[0]} goes back")

    # wrdata prints too few digits to tell apart the close time points near a
    # breakpoint, so of a run of equal times only the last row is kept
    keep = np.append(steps > 0, True)
    data = data[keep]
    if len(data) < min_rows:
        raise MeasureError(f"{path}: {len(data)} rows, at least {min_rows} needed")
    return {name: data[:, column] for column, name in enumerate(names)}


def _plain_name(name):
    if name.lower().startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def require(data, names, path=""):
    missing = [name for name in names if name not in data]
    if missing:
        where = f"{path}: " if path else ""
        raise MeasureError(f"{where}missing vectors {missing}, the data holds {sorted(data)}")
    return [data[name] for name in names]


def _check_pair(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise MeasureError(f"time and signal differ in shape: {t.shape} and {x.shape}")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasureError("signal holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, x


def _crossing_times(t, x, level, index):
    return t[index] + (level - x[index]) / (x[index + 1] - x[index]) * (t[index + 1] - t[index])


def crossings(t, x, level, direction, hysteresis=0.0):
    # a crossing counts only if x has gone beyond level -/+ hysteresis since the last one
    t, x = _check_pair(t, x)
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    if hysteresis < 0:
        raise MeasureError("hysteresis must not be negative")
    if direction > 0:
        candidates = np.flatnonzero((x[:-1] < level) & (x[1:] >= level))
        armed = np.flatnonzero(x < level - hysteresis)
    else:
        candidates = np.flatnonzero((x[:-1] > level) & (x[1:] <= level))
        armed = np.flatnonzero(x > level + hysteresis)

    kept = []
    previous = -1
    for index in candidates:
        position = np.searchsorted(armed, previous, side="right")
        if position < len(armed) and armed[position] <= index:
            kept.append(index)
            previous = index
    kept = np.array(kept, dtype=int)
    return _crossing_times(t, x, level, kept), kept


def _last_periods(t, lx, threshold, cycles, hysteresis):
    if cycles < 1:
        raise MeasureError("cycle count must be at least 1")
    edges, _ = crossings(t, lx, threshold, 1, hysteresis)
    periods = max(len(edges) - 1, 0)
    if periods < cycles:
        raise MeasureError(
            f"{periods} whole switching periods through {threshold:g}, {cycles} asked for")
    return edges[-1 - cycles], edges[-1], cycles


def switching_frequency(t, lx, threshold, cycles=5, hysteresis=0.0):
    start, end, count = _last_periods(t, lx, threshold, cycles, hysteresis)
    return count / (end - start)


def cycle_window(t, lx, threshold, cycles=5, hysteresis=0.0):
    start, end, _ = _last_periods(t, lx, threshold, cycles, hysteresis)
    return start, end


def _clip(t, v, window):
    t, v = _check_pair(t, v)
    start, end = window
    if not start < end:
        raise MeasureError(f"empty window {start:g} to {end:g}")
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"window {start:g} to {end:g} is outside the record {t[0]:g} to {t[-1]:g}")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))
    return times, values


def window_mean(t, v, window):
    times, values = _clip(t, v, window)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return area / (times[-1] - times[0])


def extremes(t, v, window):
    _, values = _clip(t, v, window)
    return float(values.min()), float(values.max())


def ripple_pp(t, v, window):
    low, high = extremes(t, v, window)
    return high - low


def excursion(t, v, window):
    # largest departure from the mean over the same window
    mean = window_mean(t, v, window)
    _, values = _clip(t, v, window)
    return float(np.max(np.abs(values - mean)))


def resample(t, v, window, step):
    t, v = _check_pair(t, v)
    start, end = window
    if not step > 0:
        raise MeasureError("resampling step must be positive")
    if not start < end:
        raise MeasureError(f"empty window {start:g} to {end:g}")
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"window {start:g} to {end:g} is outside the record {t[0]:g} to {t[-1]:g}")
    times = start + step * np.arange(int(np.floor((end - start) / step)) + 1)
    return times, np.interp(times, t, v)


def highpass(values, step, corner, order=4):
    # zero-phase: the squared magnitude of a Butterworth high-pass, applied in
    # the frequency domain after the line through the end points is taken
    # out, so the record's wrap-around adds no step
    values = np.asarray(values, dtype=float)
    if len(values) < 4:
        raise MeasureError("fewer than four samples to filter")
    line = np.linspace(values[0], values[-1], len(values))
    spectrum = np.fft.rfft(values - line)
    ratio = np.fft.rfftfreq(len(values), step) / corner
    spectrum *= ratio ** (2 * order) / (1 + ratio ** (2 * order))
    return np.fft.irfft(spectrum, len(values))


def ringing_pp(t, v, window, corner, step=0.25e-9, margin=200e-9):
    # the filter runs over a margin either side, which holds its end effects
    # outside the window that is judged
    t, v = _check_pair(t, v)
    start, end = window
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"window {start:g} to {end:g} is outside the record {t[0]:g} to {t[-1]:g}")
    times, values = resample(t, v, (max(start - margin, t[0]), min(end + margin, t[-1])), step)
    filtered = highpass(values, step, corner)
    inside = (times >= start) & (times <= end)
    if inside.sum() < 2:
        raise MeasureError(f"window {start:g} to {end:g} holds fewer than two samples")
    return float(filtered[inside].max() - filtered[inside].min())


def band(t, i_linear, window):
    _, values = _clip(t, i_linear, window)
    low = float(values.min())
    high = float(values.max())
    return Band(low, high, (low + high) / 2, high - low)


def _turning_points(x, delta):
    # direction 0 is the start, before the first swing of delta either way
    turns = []
    direction = 0
    high = low = 0
    for index in range(1, len(x)):
        value = x[index]
        if direction >= 0 and value > x[high]:
            high = index
        if direction <= 0 and value < x[low]:
            low = index
        if direction <= 0 and value - x[low] > delta:
            turns.append(low)
            direction = 1
            high = index
        elif direction >= 0 and x[high] - value > delta:
            turns.append(high)
            direction = -1
            low = index
    if direction > 0:
        turns.append(high)
    elif direction < 0:
        turns.append(low)
    return turns


def _triangles(x, fraction=0.1):
    span = float(x.max() - x.min())
    if span <= 0:
        raise MeasureError("input is flat, no triangle")
    delta = fraction * span
    turns = _turning_points(x, delta)
    triangles = []
    for first, peak, last in zip(turns, turns[1:], turns[2:]):
        rises = x[peak] > x[first]
        complete = x[last] <= x[first] + delta
        if rises and complete:
            triangles.append((first, peak, last))
    return triangles


def _first_crossing(t, out, level, direction, begin, end):
    times, indices = crossings(t, out, level, direction)
    inside = (indices >= begin) & (indices < end)
    if not np.any(inside):
        return None
    return times[np.flatnonzero(inside)[0]]


def trip_points(t, x, out, level):
    t, x = _check_pair(t, x)
    _, out = _check_pair(t, out)
    triangles = _triangles(x)
    if not triangles:
        raise MeasureError("no complete triangle (rise and fall) in the input")
    first, peak, last = triangles[-1]

    rise_time = _first_crossing(t, out, level, 1, first, peak)
    if rise_time is None:
        raise MeasureError(
            f"output never rises through {level:g} while the input rises "
            f"from {x[first]:g} to {x[peak]:g} (last triangle)")
    fall_time = _first_crossing(t, out, level, -1, peak, last)
    if fall_time is None:
        raise MeasureError(
            f"output never falls through {level:g} while the input falls "
            f"from {x[peak]:g} to {x[last]:g} (last triangle)")
    return float(np.interp(rise_time, t, x)), float(np.interp(fall_time, t, x))


def edge_delays(t, x, out, level, x_up, x_down):
    t, x = _check_pair(t, x)
    _, out = _check_pair(t, out)
    ups, _ = crossings(t, x, x_up, 1)
    downs, _ = crossings(t, x, x_down, -1)
    events = sorted([(time, 1) for time in ups] + [(time, -1) for time in downs])

    state = 1 if x[0] >= (x_up + x_down) / 2 else -1
    accepted = []
    for time, direction in events:
        if direction != state:
            accepted.append((time, direction))
            state = direction
    if not any(direction > 0 for _, direction in accepted):
        raise MeasureError(f"input never rises through {x_up:g}")
    if not any(direction < 0 for _, direction in accepted):
        raise MeasureError(f"input never falls through {x_down:g}")

    out_edges = {1: crossings(t, out, level, 1)[0], -1: crossings(t, out, level, -1)[0]}
    worst = {1: -math.inf, -1: -math.inf}
    for number, (time, direction) in enumerate(accepted):
        following = accepted[number + 1][0] if number + 1 < len(accepted) else math.inf
        edges = out_edges[direction]
        position = np.searchsorted(edges, time, side="left")
        if position >= len(edges) or edges[position] >= following:
            name = "rise" if direction > 0 else "fall"
            raise MeasureError(
                f"no output {name} through {level:g} after the input edge at {time:g} s "
                "and before the next input edge")
        worst[direction] = max(worst[direction], edges[position] - time)
    return worst[1], worst[-1]


Margins = namedtuple("Margins", "phase_margin ugf gain_margin")


def loop_margins(frequency, gain_db, phase_deg):
    # return ratio t in dB and continuous phase in degrees; None for a loop
    # whose gain never falls through 0 dB, which is open at that load
    f, db = _check_pair(frequency, gain_db)
    _, phase = _check_pair(frequency, phase_deg)
    down = np.flatnonzero((db[:-1] > 0) & (db[1:] <= 0))
    if len(down) == 0:
        if np.any(db > 0):
            raise MeasureError("loop gain stays above 0 dB to the end of the sweep")
        return None

    # phase and log frequency interpolated at every unity crossing
    logf = np.log10(f)
    margins = []
    for index in down:
        share = db[index] / (db[index] - db[index + 1])
        at = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(((180.0 + at + 180.0) % 360.0) - 180.0)
    last = down[-1]
    share = db[last] / (db[last] - db[last + 1])
    ugf = 10 ** (logf[last] + share * (logf[last + 1] - logf[last]))

    # gain margin where the phase passes -180 above the last unity crossing
    wrapped = phase + 180.0
    beyond = np.arange(last, len(f) - 1)
    turns = beyond[np.sign(wrapped[beyond]) != np.sign(wrapped[beyond + 1])]
    gain_margin = math.inf
    for index in turns:
        share = wrapped[index] / (wrapped[index] - wrapped[index + 1])
        gain_margin = min(gain_margin, -(db[index] + share * (db[index + 1] - db[index])))
    return Margins(min(margins), ugf, gain_margin)


def answer_time(t, load, stage, start, length, sign=1):
    # time from the load edge's start until the stage's added current reaches
    # half the load's; the output capacitor carries the rest until then
    t, load = _check_pair(t, load)
    _, stage = _check_pair(t, stage)
    if sign not in (1, -1):
        raise MeasureError("sign must be +1 or -1")
    if not length > 0:
        raise MeasureError("edge length must be positive")
    if start < t[0] or start + length > t[-1]:
        raise MeasureError(f"edge {start:g} to {start + length:g} is outside the record")
    added_load = sign * (load - np.interp(start, t, load))
    added_stage = sign * (stage - np.interp(start, t, stage))
    behind = added_stage - 0.5 * added_load
    inside = np.flatnonzero((t > start) & (t <= start + length))
    lagging = inside[behind[inside] < 0]
    if len(lagging) == 0:
        raise MeasureError(f"the stage never falls behind the load on the edge at {start:g} s")
    later = inside[inside > lagging[0]]
    caught = later[behind[later] >= 0]
    if len(caught) == 0:
        raise MeasureError(
            f"the stage's added current stays under half the load's for {length:g} s "
            f"after the edge at {start:g} s")
    index = caught[0]
    moment = _crossing_times(t, behind, 0.0, np.array([index - 1]))[0]
    return float(moment - start)


def tracking_rate(t, vout, stage, window, rest, sign=1):
    # K in S/s: the stage's current change over the window divided by the
    # integral of the output's error over it, since dI/dt = K * error
    t, vout = _check_pair(t, vout)
    _, stage = _check_pair(t, stage)
    if sign not in (1, -1):
        raise MeasureError("sign must be +1 or -1")
    times, error = _clip(t, sign * (rest - vout), window)
    area = float(np.sum(0.5 * (error[1:] + error[:-1]) * np.diff(times)))
    if not area > 0:
        raise MeasureError(
            f"the output does not lag over {window[0]:g} to {window[1]:g} s, so K is undefined")
    start, end = window
    change = sign * (np.interp(end, t, stage) - np.interp(start, t, stage))
    return change / area


def peak_slew(t, v, window, span=0.5e-9):
    # the slope averaged over span, at its largest, so that one short solver
    # step does not set it. Over a piecewise-linear record that average peaks
    # where the span starts or ends on a record point, so only those spans are tried
    t, v = _check_pair(t, v)
    start, end = window
    if not span > 0:
        raise MeasureError("slew span must be positive")
    if not end - start >= span:
        raise MeasureError(f"window {start:g} to {end:g} is shorter than the slew span {span:g} s")
    if start < t[0] or end > t[-1]:
        raise MeasureError(f"window {start:g} to {end:g} is outside the record {t[0]:g} to {t[-1]:g}")
    points = t[(t >= start) & (t <= end)]
    begins = np.clip(np.concatenate(([start, end - span], points, points - span)), start, end - span)
    change = np.interp(begins + span, t, v) - np.interp(begins, t, v)
    return float(np.max(np.abs(change)) / span)


def rise_through(t, x, level, window):
    # first moment in the window at which x rises through level
    times, values = _clip(t, x, window)
    if values[0] >= level:
        raise MeasureError(f"signal is already at or above {level:g} at {window[0]:g} s")
    above = np.flatnonzero(values >= level)
    if len(above) == 0:
        raise MeasureError(f"signal never rises through {level:g} from {window[0]:g} to {window[1]:g} s")
    return float(_crossing_times(times, values, level, above[:1] - 1)[0])
