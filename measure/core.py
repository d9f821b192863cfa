"""Waveform reading and the measurements that .meas cannot make."""

import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


class NotSettled(MeasureError):
    """The signal is still outside its band at the end of the record."""


def load(path, names, scale="time"):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays, one for the scale (time, or v-sweep of a DC
    sweep) and one for each name asked.
    Leading lines starting with '#' are comments. Anything else that is not a
    full row of numbers is an error, so a truncated or garbled file never
    yields a figure.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    while lines and lines[0].lstrip().startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: first line is not a header starting with '{scale}'")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    first = data[:, 0]
    if np.any(np.diff(first) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")

    result = {scale: first}
    for name in names:
        result[name] = data[:, header.index(name)]
    return result


def crossing(time, values, level, edge="rise", after=None):
    """First time that values cross level in the given direction, interpolated.

    A rising crossing is where a sample below the level is followed by one at
    or above it, so a ramp that ends exactly on the level counts.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    above = values >= level if edge == "rise" else values <= level
    start = 1
    if after is not None:
        start = max(1, int(np.searchsorted(time, after, side="left")))
    for index in range(start, len(time)):
        if above[index] and not above[index - 1]:
            v0, v1 = values[index - 1], values[index]
            t0, t1 = time[index - 1], time[index]
            if v1 == v0:
                return t1
            return t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return None


def window_mean(time, values, start, stop):
    """Time-weighted mean of values over [start, stop]."""
    if stop <= start:
        raise MeasureError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    return integral(time, values, start, stop) / (stop - start)


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], ends interpolated."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def settle_time(time, values, start, band=0.02, final_window=2e-6):
    """Time from start until values stay within band of their final value.

    The final value is the mean over the last final_window of the record. The
    answer is the interpolated instant at which the signal last enters the
    band, less start, and zero if it never leaves the band after start.
    """
    stop = time[-1]
    if stop - final_window <= start:
        raise MeasureError("the record ends before a final value can be taken")
    final = window_mean(time, values, stop - final_window, stop)
    tolerance = band * abs(final)
    if tolerance == 0:
        raise MeasureError("final value is zero, so a relative band means nothing")

    after = time >= start
    outside = np.abs(values - final) > tolerance
    candidates = np.nonzero(outside & after)[0]
    if len(candidates) == 0:
        return 0.0
    last = candidates[-1]
    if last >= len(time) - 1 or time[last] >= stop - final_window:
        raise NotSettled("the signal is still outside the band at the end of the record")

    # band edge crossing between the last outside sample and the next one
    edge = final + tolerance if values[last] > final else final - tolerance
    t0, t1 = time[last], time[last + 1]
    v0, v1 = values[last], values[last + 1]
    entry = t1 if v1 == v0 else t0 + (edge - v0) * (t1 - t0) / (v1 - v0)
    return max(0.0, entry - start)


def worst_departure(values, target):
    """Largest |value - target| as a share of target, in percent."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(np.max(np.abs(values - target)) / abs(target) * 100.0)


def rising_crossings(time, values, level):
    """Every rising crossing of level, interpolated, in one pass over the record."""
    above = values >= level
    index = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, values, level, start, stop):
    """Number of rising crossings of level inside [start, stop]."""
    inside = (time >= start) & (time <= stop)
    above = values[inside] >= level
    return int(np.count_nonzero(above[1:] & ~above[:-1]))


def run_folder(argv):
    """Folder of the run: the first argument, else $SIGNOFF_DIR, else here."""
    if len(argv) > 1:
        return argv[1]
    return os.environ.get("SIGNOFF_DIR", ".")


def report(name, value):
    print(f"{name} = {value:.6g}")


def main_wrapper(function):
    """Run a measurement main, turning a MeasureError into exit status 2."""
    try:
        function(sys.argv)
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(2)
