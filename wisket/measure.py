import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names, scale="time"):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read().split()
    except FileNotFoundError:
        raise MeasureError(f"ngspice wrote no data: {path}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not text") from None

    # wrdata with wr_singlescale and wr_vecnames writes one scale column, time or the swept source, then each vector
    wanted = [scale, *names]
    if [name.lower() for name in header] != [name.lower() for name in wanted]:
        raise MeasureError(f"{path}: columns {header}, expected {wanted}")
    try:
        values = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number") from None
    if values.size == 0 or values.size % len(wanted):
        raise MeasureError(f"{path}: {values.size} values do not fill {len(wanted)} columns")
    table = values.reshape(-1, len(wanted)).T
    if not np.isfinite(table).all():
        raise MeasureError(f"{path}: a value that is not finite")
    if table.shape[1] < 3 or np.any(np.diff(table[0]) < 0):
        raise MeasureError(f"{path}: {scale} does not run forward")

    # wrdata prints nine digits, so two time points closer than that print as one. The first is kept.
    table = table[:, np.concatenate(([True], np.diff(table[0]) > 0))]
    return {name: column for name, column in zip(wanted, table)}


# last crossing in the window, interpolated between samples
def crossing(time, value, level, rising, start, end):
    inside = np.flatnonzero((time >= start) & (time <= end))
    if inside.size < 2:
        raise MeasureError(f"no samples between {start:.4g} s and {end:.4g} s")
    t, v = time[inside], value[inside] - level
    if rising:
        found = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    else:
        found = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    if found.size == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.4g} between {start:.4g} s and {end:.4g} s")
    k = found[-1]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def delay(time, source, target, vdd, source_rising, target_rising, start, end):
    half = 0.5 * vdd
    begin = crossing(time, source, half, source_rising, start, end)
    return crossing(time, target, half, target_rising, start, end) - begin


def transition(time, value, vdd, rising, start, end, low=0.2, high=0.8):
    first, second = (low, high) if rising else (high, low)
    at_second = crossing(time, value, second * vdd, rising, start, end)
    at_first = crossing(time, value, first * vdd, rising, start, at_second)
    return at_second - at_first


# Times written with nine digits miss a computed time by rounding, so allow that much.
def inside_run(time, at):
    slack = 1e-8 * (time[-1] - time[0])
    return time[0] - slack <= at <= time[-1] + slack


def value_at(time, value, at):
    if not inside_run(time, at):
        raise MeasureError(f"{at:.4g} s lies outside the run, {time[0]:.4g} s to {time[-1]:.4g} s")
    return float(np.interp(at, time, value))


def integral(time, value, start, end):
    if not (inside_run(time, start) and inside_run(time, end) and start < end):
        raise MeasureError(f"cannot integrate from {start:.4g} s to {end:.4g} s over a run of {time[0]:.4g} s to {time[-1]:.4g} s")
    start, end = max(start, time[0]), min(end, time[-1])
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, end)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))
